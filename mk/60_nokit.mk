# Stage "nokit": make and make test without a kit (PDK_ROOT unset, pointing at
# an empty folder, at a folder whose kit is named nokit) and a user-facing
# target given an unknown cell or corner: each in a fresh copy of the sources,
# one line naming the problem, a non-zero exit and nothing under build/
# (scripts/checks/nokit.sh).
NOKIT_CASES := unset-make unset-test empty-make empty-test nokit-make nokit-test badcell badcorner
$(R)/nokit/%.done: scripts/checks/nokit.sh Makefile $(wildcard mk/*.mk)
	@$(CHECK) $(R)/nokit/$* scripts/checks/nokit.sh $* $(B)/checks/nokit/$*
	@touch $@
.PHONY: test-nokit
test-nokit: $(foreach c,$(NOKIT_CASES),$(R)/nokit/$(c).done)
STAGES += nokit
