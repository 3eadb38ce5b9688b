# Stage "promises" (issue 26): everything the spec promises (promises: in
# spec/sky130_ulvls.yaml: cells and their views at their corners, banks, blocks,
# check stages, tools) is built and checked in this run, or has its row on
# spec/unmet.yaml (unbuilt:); a row for an item built and checked (stale) or for
# an id the spec does not promise fails (scripts/checks/promises.py). It reads
# the results and stage verdicts (build/results/stages/, scripts/run_tests.sh)
# of every stage before it, so it is the last stage: keep this file last in sort
# order. Its results are this run's, so it runs on every make test-promises.
# Then damaged copies (promises.py damage, under build/checks/promises), each a
# test that passes only when the check fails on its damage (--clean: a failure
# the real spec and list do not have):
#   extra_cell   the spec promises one more cell that nothing builds, with no row
#   row_removed  spec/unmet.yaml without one row of a promised item not built
#   stale_row    spec/unmet.yaml with a row for an item built and checked
#   unknown_row  spec/unmet.yaml with a row for an id the spec does not promise
PRR      := $(R)/promises
PRW      := $(B)/checks/promises
PRPY     := python3 scripts/checks/promises.py
PR_FAIL  := scripts/checks/expect_fail.sh
PR_MUTS  := extra_cell row_removed stale_row unknown_row

.PHONY: test-promises promises-always
promises-always:

$(PRR)/check.done: promises-always
	@$(CHECK) $(PRR)/check $(PRPY) check --stages "$(STAGES)" --record
	@touch $@
$(PRR)/mut_%.done: promises-always
	@rm -rf $(PRW)/$* && mkdir -p $(PRW)/$*
	@$(CHECK) $(PRR)/mut_$* sh -c '$(PRPY) damage $* $(PRW)/$* --stages "$(STAGES)" \
	    && $(PR_FAIL) $(PRPY) check --spec $(PRW)/$*/sky130_ulvls.yaml --unmet $(PRW)/$*/unmet.yaml --stages "$(STAGES)" --clean'
	@touch $@

test-promises: $(PRR)/check.done $(foreach m,$(PR_MUTS),$(PRR)/mut_$(m).done)
STAGES += promises
