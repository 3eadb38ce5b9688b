# Stage "cases": the cases handed over with the issues (tests/fixtures/cases/,
# byte-equal copies of ../shared/cases/, tests/fixtures/cases/ORIGIN.md), each
# run against this build with its expected verdicts.
#   sync  every case of ../shared/cases/ has its equal committed copy
#   c-1   (issue 32) arrangements from the cells' own GDS: kit deck and Magic
#         drc(full) counts as expected.txt says (scripts/checks/case_abutment.py)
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

test-cases: $(CASER)/sync.done $(CASER)/c-1.done
STAGES += cases
