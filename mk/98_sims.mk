# The long simulations of the later stages (bench, bankbench, reports, cases),
# started together right after the build stage by scripts/run_tests.sh
# (`JOBS=1 make -k -j sims`, not a stage of its own: one ngspice per job, so
# never more ngspice processes than jobs): one pool, longest first, keeps
# every core busy where each stage alone would end on one long run. Each is
# the same make target its stage asks for, so the stage then finds it made
# (or, where it failed, runs and records it again). Nothing here is a check
# that a stage would not run. The tran stage's and the bank stage's ngspice
# checks join the pool too (they read only the build's netlists).
SIMS_BANK := $(foreach c,$(call reverse_words,$(BB_CELLS)),$(foreach k,$(call reverse_words,$(BANK_CORNERS)),$(BBW)/$(c)/$(k).json))
SIMS_FUNC := $(foreach k,$(call reverse_words,$(or $(BANK_CORNERS),$(LIBCORNERS))),$(foreach c,$(call reverse_words,$(FUNC_BANK)),$(FUNCW)/$(c)__$(k).json)) \
             $(foreach k,$(call reverse_words,$(LIBCORNERS)),$(foreach c,$(FUNC_LEAF),$(FUNCW)/$(c)__$(k).json))
SIMS_LEAF := $(foreach k,$(call reverse_words,$(LIBCORNERS)),$(foreach c,$(SHIFT),$(BENCHW)/$(c)/$(k).json))
.PHONY: sims
sims: $(RPTB)/sim.json $(SIMS_BANK) $(SIMS_FUNC) $(SIMS_LEAF) $(CASER)/c-4.done \
      $(TRAN_CHECKS) $(BANK_TRAN)
