# Stage "cases": the cases handed over with the issues (tests/fixtures/cases/,
# byte-equal copies of ../shared/cases/, tests/fixtures/cases/ORIGIN.md), each
# run against this build with its expected verdicts.
#   sync  every case of ../shared/cases/ has its equal committed copy
#   c-1   (issue 32) arrangements from the cells' own GDS: kit deck and Magic
#         drc(full) counts as expected.txt says (scripts/checks/case_abutment.py)
#   c-2   (issue 34) the lvs stage's check on the day's netlists of lsbuf_rwcm_1,
#         each damaged as a line of damages.txt says, with its expected verdict
#         (scripts/checks/lvs_damage.py --case)
#   c-3   (issue 33) copies of the shipped Liberty files with one function or
#         power_down_function replaced, against the cells simulated
#         (scripts/bench/lib_function.py case), and every shipped file unedited
#   c-4   (issue 37) bank R+C netlists with two bits crossed, simulated, the
#         bank Liberty's function checked on them (lib_function.py crossings)
#   c-5   (issue 38) copies of the shipped Liberty files with a function or
#         power_down_function deleted or given per bit inside a bus
#         (lib_function.py case), and every shipped file unedited
CASES   := tests/fixtures/cases
CASER   := $(R)/cases
CASEW   := $(B)/checks/cases

.PHONY: test-cases cases-always
cases-always:
$(CASER)/sync.done: cases-always
	@$(CHECK) $(CASER)/sync scripts/checks/case_sync.sh ../shared/cases $(CASES)
	@touch $@
$(CASER)/c-1.done: cells lef $(wildcard $(CASES)/c-1/*) scripts/checks/case_abutment.py scripts/checks/arrange_gds.py \
        scripts/checks/drc_gds_magic.tcl scripts/checks/drc_klayout.sh
	@$(CHECK) $(CASER)/c-1 python3 scripts/checks/case_abutment.py $(CASES)/c-1 $(B) $(CASEW)/c-1
	@touch $@

C2CELL := $(LIB)__lsbuf_rwcm_1
$(CASER)/c-2.done: $(B)/$(C2CELL)/$(C2CELL)_lvs.spice $(B)/$(C2CELL)/xschem/$(C2CELL).spice $(wildcard $(CASES)/c-2/*) \
        scripts/checks/lvs_damage.py $(LVSCHK) $(SPEC)
	@$(CHECK) $(CASER)/c-2 python3 scripts/checks/lvs_damage.py $(C2CELL) $(B)/$(C2CELL)/$(C2CELL)_lvs.spice \
	    $(B)/$(C2CELL)/xschem/$(C2CELL).spice $(CASEW)/c-2 --case $(CASES)/c-2/damages.txt
	@touch $@

$(CASER)/c-3.done: $(wildcard liberty/*.lib) $(FUNC_SIMS) $(wildcard $(CASES)/c-3/*) $(FUNC_SRC)
	@$(CHECK) $(CASER)/c-3 $(FUNCPY) case $(CASES)/c-3 liberty $(FUNCW) $(CASEW)/c-3
	@touch $@

$(CASER)/c-4.done: $(foreach c,$(FUNC_BANK),$(B)/$(c)/$(c)_rc.spice $(B)/$(c)/xschem/$(c).spice) \
        $(wildcard liberty/$(LIB)_bank__*.lib) $(FUNC_SIMS) $(wildcard $(CASES)/c-4/*) $(FUNC_SRC)
	@$(CHECK) $(CASER)/c-4 $(FUNCPY) crossings $(CASES)/c-4 liberty $(FUNCW) $(B) $(CASEW)/c-4
	@touch $@
$(CASER)/c-5.done: $(wildcard liberty/*.lib) $(FUNC_SIMS) $(wildcard $(CASES)/c-5/*) $(FUNC_SRC)
	@$(CHECK) $(CASER)/c-5 $(FUNCPY) case $(CASES)/c-5 liberty $(FUNCW) $(CASEW)/c-5
	@touch $@

# c-4 first: its bank32 simulation is the longest run of the stage
test-cases: $(CASER)/c-4.done $(CASER)/sync.done $(CASER)/c-1.done $(CASER)/c-2.done $(CASER)/c-3.done $(CASER)/c-5.done
STAGES += cases
