# Stage "gates": every gate seen to fail one step past its limit and to pass
# one step inside it (scripts/checks/gate_table.py): every limit row of the
# spec through the comparison the checks call and the gate command of the
# shell and Tcl checks, netgen report damage through lvs_verdict.py, LEF and
# Liberty copies through lib_equal.py, and the physical cases of the mutate
# stage (met1/poly spacing, met1 width, mcon enclosure one grid step past and
# at the rule; build/mutate/physical.json). Every row of the table is a test.
GATE_SHIFTER := $(LIB)__lsbuf_rwcm_1
$(R)/gates.done: $(SPEC) spec/unmet.yaml scripts/checks/gate_table.py scripts/checks/lvs_verdict.py \
                 scripts/checks/lib_equal.py $(R)/lvs/$(GATE_SHIFTER).done lef/$(LIB).lef $(wildcard liberty/*.lib) \
                 $(wildcard $(B)/mutate/physical.json)
	@$(CHECK) $(R)/gates/table python3 scripts/checks/gate_table.py $(R)/gates/rows $(B)/checks/gates \
	    $(B)/mutate/physical.json
	@touch $@
# Every worst / least / greatest selection that a script judges, reports or
# writes to Liberty, fed unequal inputs in every order (scripts/checks/extremes.py,
# the Liberty writers on this build's char data); then each flip of
# tests/cases/extremes/flips.txt (min for max, position for extreme) applied
# alone to a copy of scripts/ and spec/ must make those cases fail.
EXT_SRC := scripts/checks/extremes.py scripts/checks/block_pick.tcl scripts/char/bank_lib.py scripts/char/libfmt.py \
           scripts/spec.py scripts/char/char_cell.py scripts/sim/kitbench.py scripts/report_compare_kit.py \
           scripts/bench/kit_compare.py scripts/checks/lib_arc.py scripts/bench/report_check.py $(SPEC)
EXT_DATA := $(foreach k,$(LIBCORNERS),$(B)/$(LIB)__lsbuf_rwcm_iso_1/char/$(k).json) \
            $(B)/$(LIB)__bank8_iso/$(LIB)__bank8_iso.lef $(call BANK_CHAR,$(firstword $(LIBCORNERS)))
$(R)/extremes.done: $(EXT_SRC) $(EXT_DATA) tests/cases/extremes/flips.txt
	@$(CHECK) $(R)/extremes/cases python3 scripts/checks/extremes.py --build $(B)
	@$(CHECK) $(R)/extremes/flips python3 scripts/checks/extremes.py --build $(B) --flips tests/cases/extremes/flips.txt \
	    --work $(B)/checks/extremes
	@touch $@
.PHONY: test-gates
test-gates: $(R)/gates.done $(R)/extremes.done
STAGES += gates
