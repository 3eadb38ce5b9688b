# Stage "bankbench": the independent bench (scripts/bench/, issue 14) on the
# bank Liberty and on the figures of reports/liberty.md and reports/block.md.
# 1. bank_bench.py sim: ngspice on each extracted macro (bank8, bank8_iso,
#    bank32; two bits of the bench's own choosing each, three table points, the
#    SLEEP arc of bank8_iso too) per corner of the spec's run bank_liberty ->
#    build/bench/<macro>/<corner>.json, rebuilt only when the netlist, the bench
#    scripts it runs or the spec's corners/grid change (the table points come
#    from the bank Liberty; the check fails on a json simulated at other points).
#    Then bank_bench.py check of every arc of each macro in
#    liberty/sky130_ulvls_bank__<corner>.lib against its own macro's json (spec
#    check bankbench), and a damaged copy (one arc's cell_rise doubled) that
#    must fail on an entry the clean copy passes.
# 2. report_check.py: every figure of each report against its source (the leaf
#    bench of mk/90_bench.mk, the Liberty, the block flow's results, LEF/GDS, the
#    spec; spec check reports), and a copy with one figure doubled that must
#    fail on that figure.
BBW     := $(B)/bench
BBR     := $(R)/bankbench
BBPY    := python3 scripts/bench/bank_bench.py
RCPY    := python3 scripts/bench/report_check.py
BB_SRC  := scripts/bench/bank_bench.py scripts/bench/ngs.py scripts/bench/libread.py scripts/spec.py $(SPEC_CHAR) $(KIT_MODELS)
BB_CHK  := $(SPEC) scripts/bench/bank_bench.py scripts/bench/libread.py
BB_FAIL := scripts/checks/expect_fail.sh
BB_CELLS := $(BANKS)
# the damaged bank Liberty: bank32's arc at the first corner
BB_K1   := $(firstword $(BANK_CORNERS))
BB_MUTCELL := $(LIB)__bank32

# one simulation per macro and corner; a failed one is recorded as a failed test
define ULVLS_BANKBENCH_RULE
$(BBW)/$(1)/%.json: $(B)/$(1)/$(1)_rc.spice $(BB_SRC)
	@mkdir -p $$(dir $$@)
	@echo "bankbench $(1) $$*"
	@$(BBPY) sim $(1) $$* $$< liberty/$(LIB)_bank__$$*.lib $$@ >$(BBW)/$(1)/$$*.log 2>&1 || { tail -5 $(BBW)/$(1)/$$*.log; \
	    rm -f $$@; mkdir -p $(BBR)/sim && cp $(BBW)/$(1)/$$*.log $(BBR)/sim/$(1)_$$*.log && touch $(BBR)/sim/$(1)_$$*.fail; exit 1; }
	@tail -1 $(BBW)/$(1)/$$*.log
$(BBR)/$(1)/%.done: liberty/$(LIB)_bank__%.lib $(BBW)/$(1)/%.json $(BB_CHK)
	@$(CHECK) $(BBR)/$(1)/$$* $(BBPY) check $$< $(1) $(BBW)/$(1)/$$*.json
	@touch $$@
endef
$(foreach c,$(BB_CELLS),$(eval $(call ULVLS_BANKBENCH_RULE,$(c))))

$(BBR)/mut_cell_rise.done: liberty/$(LIB)_bank__$(BB_K1).lib $(BBW)/$(BB_MUTCELL)/$(BB_K1).json $(BB_CHK) $(BB_FAIL)
	@mkdir -p $(BBW)/damage
	@$(CHECK) $(BBR)/mut_cell_rise sh -c '$(BBPY) damage $< $(BB_MUTCELL) $(BBW)/damage/cell_rise.lib \
	    && $(BB_FAIL) $(BBPY) check $(BBW)/damage/cell_rise.lib $(BB_MUTCELL) $(BBW)/$(BB_MUTCELL)/$(BB_K1).json --clean $<'
	@touch $@

# ---- reports. liberty.md: its sources are the committed Liberty, the leaf bench
# (mk/90_bench.mk), the characterisation's decks and the lib_arc verdicts of stage lib.
RPW      := $(B)/bench/reports
RP_DEPS  := $(SPEC) scripts/bench/report_check.py scripts/bench/bank_bench.py scripts/bench/libread.py scripts/bench/ngs.py $(KIT_MODELS)
RP_LIB   := reports/liberty.md $(wildcard liberty/$(LIB)__*.lib) \
            $(foreach k,$(LIBCORNERS),$(foreach c,$(SHIFT),$(B)/bench/$(c)/$(k).json $(B)/$(c)/char/$(k).json)) \
            $(foreach c,$(SHIFT),$(R)/lib/arc/$(c).done) lef/$(LIB)__bank32.lef
RP_BLOCK := reports/block.md $(foreach t,flow route drc lvs sta,$(R)/block/$(t).done) lef/$(LIB)__bank32.lef \
            lef/$(LIB).lef $(B)/$(LIB)__bank32/$(LIB)__bank32.gds
$(BBR)/report_liberty.done: $(RP_LIB) $(RP_DEPS) scripts/char/report.py scripts/checks/report_inputs.py
	@$(CHECK) $(BBR)/report_liberty_remade python3 scripts/checks/report_inputs.py reports/liberty.md $(RPW)/remade
	@$(CHECK) $(BBR)/report_liberty $(RCPY) liberty reports/liberty.md
	@touch $@
$(BBR)/report_block.done: $(RP_BLOCK) $(RP_DEPS)
	@$(CHECK) $(BBR)/report_block $(RCPY) block reports/block.md
	@touch $@
# one figure doubled: lsbuf_rwcm_1's cell_rise at tt (liberty.md), u_wcm's A->X at tt (block.md)
$(BBR)/report_liberty_x2.done: $(RP_LIB) $(RP_DEPS) $(BB_FAIL)
	@mkdir -p $(RPW)
	@$(CHECK) $(BBR)/report_liberty_x2 sh -c '$(RCPY) damage reports/liberty.md $(RPW)/liberty_x2.md "^\| lsbuf_rwcm_1 \| tt_" 1 \
	    && $(BB_FAIL) $(RCPY) liberty $(RPW)/liberty_x2.md --clean reports/liberty.md'
	@touch $@
$(BBR)/report_block_x2.done: $(RP_BLOCK) $(RP_DEPS) $(BB_FAIL)
	@mkdir -p $(RPW)
	@$(CHECK) $(BBR)/report_block_x2 sh -c '$(RCPY) damage reports/block.md $(RPW)/block_x2.md "^\| tt \|" 1 \
	    && $(BB_FAIL) $(RCPY) block $(RPW)/block_x2.md --clean reports/block.md'
	@touch $@

.PHONY: test-bankbench
# longest simulations first (bank32, then the slow corner), so that make -j keeps every slot busy to the end
test-bankbench: $(foreach c,$(call reverse_words,$(BB_CELLS)),$(foreach k,$(call reverse_words,$(BANK_CORNERS)),$(BBR)/$(c)/$(k).done)) \
                $(BBR)/mut_cell_rise.done \
                $(foreach r,liberty block,$(BBR)/report_$(r).done $(BBR)/report_$(r)_x2.done)
STAGES += bankbench
