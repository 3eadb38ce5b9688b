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
.PHONY: test-gates
test-gates: $(R)/gates.done
STAGES += gates
