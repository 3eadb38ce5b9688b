# Mutation stage (issue 7): damaged copies of the built library, each of which
# must be rejected by the check meant to catch it (scripts/mutate/run_stage.py,
# table in build/mutate/table.md); plus the kit XOR on the tile and the macro.
# Run after the lvs and tran stages: the feedback-cut rows read their results.
MUTATE_SRC := $(wildcard scripts/mutate/*.py scripts/mutate/*.tcl)
# Liberty whose cell_rise tables get halved (scripts/mutate/libmut.py): the typical
# corner of the library built by mk/10_lib.mk (LIBFILES); one re-simulation per shifter
MUTATE_LIBS := $(if $(wildcard scripts/checks/lib_arc.py),$(filter %__tt_025C_1v80_lv0v30.lib,$(LIBFILES)))
# tiles and macro, built by mk/20_bank.mk (BANKS)
BANK_GDS := $(foreach b,$(or $(BANKS),$(LIB)__bank8 $(LIB)__bank32),$(B)/$(b)/$(b).gds)

$(R)/mutate.done: cells lef $(foreach c,$(SHIFT),$(R)/mutlvs/$(c).done $(R)/tran/$(c).done) $(MUTATE_SRC) $(MUTATE_LIBS) $(SPEC) tech/tech.tcl scripts/lef_assemble.py
	@$(CHECK) $(R)/mutate python3 scripts/mutate/run_stage.py $(B) $(B)/mutate --jobs $${JOBS:-3} \
	    $(foreach l,$(MUTATE_LIBS),--lib $(l))
	@touch $@

ifneq ($(wildcard mk/20_bank.mk),)
$(R)/xor_macro.done: $(BANK_GDS) $(SPEC) scripts/checks/xor_kit.py
	@$(CHECK) $(R)/xor_macro scripts/mutate/timed.sh python3 scripts/checks/xor_kit.py $(BANK_GDS)
	@touch $@
else
$(R)/xor_macro.done:
	@$(CHECK) $(R)/xor_macro sh -c 'echo "XOR tile/macro FAIL: no mk/20_bank.mk, so no rule builds $(BANK_GDS)"; exit 1'
endif

.PHONY: test-mutate
test-mutate: $(R)/mutate.done $(R)/xor_macro.done
STAGES += mutate
