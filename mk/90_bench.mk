# Stage "bench": the independent bench (scripts/bench/, issue 14) re-simulates
# every Liberty entry type of each shifter at every characterised corner and
# compares the committed Liberty with it; damaged copies of that Liberty must
# each be rejected.
# Per shifter and corner: build/bench/<cell>/<corner>.json (lib_bench.py sim,
# its own decks on the R+C netlist), rebuilt only when the netlist, the bench
# scripts it runs or the spec's characterisation part change; then one check of
# liberty/<lib>__<corner>.lib against it (lib_bench.py check, spec check libbench).
BENCHW    := $(B)/bench
BENCHR    := $(R)/bench
BENCHPY   := python3 scripts/bench/lib_bench.py
# the simulation reads only lib_bench.py and ngs.py of scripts/bench/ (not the other benches there)
BENCH_SRC := scripts/bench/lib_bench.py scripts/bench/ngs.py $(SPEC_CHAR) scripts/spec.py $(KIT_MODELS)
BENCH_CHK := $(SPEC) scripts/bench/lib_bench.py scripts/bench/libread.py
# damaged copies: the iso cell (its SLEEP arc and four leakage states) at the first corner
BENCH_K1   := $(firstword $(LIBCORNERS))
BENCH_CELL := $(ISO)
BENCH_LIB  := liberty/$(LIB)__$(BENCH_K1).lib
BENCH_JSON := $(BENCHW)/$(BENCH_CELL)/$(BENCH_K1).json
BENCH_FAIL := scripts/checks/expect_fail.sh
BDAMAGE    := python3 scripts/bench/lib_damage.py
BENCH_MUTS := swap_delay swap_transition swap_power swap_leakage sense scale2 scale05 index_swap maxcap vrange
# the arc each damage edits (lib_damage.py's pin argument): SLEEP where the iso cell's SLEEP arc
# gives the sharper case (SLEEP rise/fall transitions differ 30x; its sense is negative_unate)
bench_pin = $(if $(filter swap_transition sense,$(1)),SLEEP,A)

# one rule per shifter, the stem is the corner; a failed simulation is recorded as a failed test
define ULVLS_BENCH_RULE
$(BENCHW)/$(1)/%.json: $(B)/$(1)/$(1)_rc.spice $(BENCH_SRC)
	@mkdir -p $$(dir $$@)
	@echo "bench   $(1) $$*"
	@$(BENCHPY) sim $(1) $$* $$< $$@ >$(BENCHW)/$(1)/$$*.log 2>&1 || { tail -5 $(BENCHW)/$(1)/$$*.log; rm -f $$@; \
	    mkdir -p $(BENCHR)/sim && cp $(BENCHW)/$(1)/$$*.log $(BENCHR)/sim/$(1)__$$*.log && touch $(BENCHR)/sim/$(1)__$$*.fail; exit 1; }
	@tail -1 $(BENCHW)/$(1)/$$*.log
$(BENCHR)/$(1)/%.done: liberty/$(LIB)__%.lib $(BENCHW)/$(1)/%.json $(BENCH_CHK)
	@$(CHECK) $(BENCHR)/$(1)/$$* $(BENCHPY) check $$< $(1) $$* $(BENCHW)/$(1)/$$*.json
	@touch $$@
endef
$(foreach c,$(SHIFT),$(eval $(call ULVLS_BENCH_RULE,$(c))))

# each damaged copy (lib_damage.py: no change made is a failure) must fail the check on an entry
# the clean copy passes (check --clean): a failure both share does not count as the damage caught
$(BENCHR)/mut_%.done: $(BENCH_LIB) $(BENCH_JSON) $(BENCH_CHK) scripts/bench/lib_damage.py $(BENCH_FAIL)
	@mkdir -p $(BENCHW)/damage
	@$(CHECK) $(BENCHR)/mut_$* sh -c '$(BDAMAGE) $* $(BENCH_LIB) $(BENCHW)/damage/$*.lib $(BENCH_CELL) $(call bench_pin,$*) \
	    && $(BENCH_FAIL) $(BENCHPY) check $(BENCHW)/damage/$*.lib $(BENCH_CELL) $(BENCH_K1) $(BENCH_JSON) --clean $(BENCH_LIB)'
	@touch $@

# Liberty function / power_down_function of every cell that has one (tie,
# shifters, banks) against its R+C netlist simulated at the file's corner
# (scripts/bench/lib_function.py: truth table by transient, VDDL-off copies by
# DC operating point; pins and directions from the schematic netlist). One
# simulation per cell and corner, one check per shipped Liberty file.
FUNCW     := $(BENCHW)/function
FUNCPY    := python3 scripts/bench/lib_function.py
FUNC_SRC  := scripts/bench/lib_function.py scripts/bench/ngs.py scripts/bench/libread.py $(SPEC) $(KIT_MODELS)
FUNC_LEAF := $(LIB)__tie_1 $(SHIFT)
FUNC_BANK := $(or $(BANKS),$(LIB)__bank8 $(LIB)__bank8_iso $(LIB)__bank32)
define ULVLS_FUNC_RULE
$(FUNCW)/$(1)__%.json: $(B)/$(1)/$(1)_rc.spice $(B)/$(1)/xschem/$(1).spice $(FUNC_SRC)
	@mkdir -p $$(dir $$@)
	@echo "function $(1) $$*"
	@$(FUNCPY) sim $(1) $$< $(B)/$(1)/xschem/$(1).spice $$* $$@ >$(FUNCW)/$(1)__$$*.log 2>&1 || { tail -5 $(FUNCW)/$(1)__$$*.log; \
	    rm -f $$@; mkdir -p $(BENCHR)/function && cp $(FUNCW)/$(1)__$$*.log $(BENCHR)/function/sim_$(1)__$$*.log \
	    && touch $(BENCHR)/function/sim_$(1)__$$*.fail; exit 1; }
endef
$(foreach c,$(FUNC_LEAF) $(FUNC_BANK),$(eval $(call ULVLS_FUNC_RULE,$(c))))
FUNC_SIMS := $(foreach k,$(LIBCORNERS),$(foreach c,$(FUNC_LEAF),$(FUNCW)/$(c)__$(k).json)) \
             $(foreach k,$(or $(BANK_CORNERS),$(LIBCORNERS)),$(foreach c,$(FUNC_BANK),$(FUNCW)/$(c)__$(k).json))
$(BENCHR)/function/$(LIB)__%.done: liberty/$(LIB)__%.lib $(foreach c,$(FUNC_LEAF),$(FUNCW)/$(c)__%.json) $(FUNC_SRC)
	@$(CHECK) $(BENCHR)/function/$(LIB)__$* $(FUNCPY) check $< $(FUNCW)
	@touch $@
$(BENCHR)/function/$(LIB)_bank__%.done: liberty/$(LIB)_bank__%.lib $(foreach c,$(call reverse_words,$(FUNC_BANK)),$(FUNCW)/$(c)__%.json) $(FUNC_SRC)
	@$(CHECK) $(BENCHR)/function/$(LIB)_bank__$* $(FUNCPY) check $< $(FUNCW)
	@touch $@
# the banks' (longest) first, the slow corner first
FUNC_CHECKS := $(foreach k,$(call reverse_words,$(or $(BANK_CORNERS),$(LIBCORNERS))),$(BENCHR)/function/$(LIB)_bank__$(k).done) \
               $(foreach k,$(LIBCORNERS),$(BENCHR)/function/$(LIB)__$(k).done)

# Multi-voltage attributes of every shipped Liberty file (related power and
# ground pins, input_signal_level, level_shifter_*, isolation_*) against the
# schematic's supply domains and the simulated truth table
# (scripts/bench/lib_mv.py), then its generated damages, each of which must fail.
MVPY  := python3 scripts/bench/lib_mv.py
MV_SRC := scripts/bench/lib_mv.py $(FUNC_SRC)
$(BENCHR)/mv/$(LIB)__%.done: liberty/$(LIB)__%.lib $(foreach c,$(FUNC_LEAF),$(FUNCW)/$(c)__%.json $(B)/$(c)/xschem/$(c).spice) $(MV_SRC)
	@$(CHECK) $(BENCHR)/mv/$(LIB)__$* $(MVPY) $< $(B) $(FUNCW)
	@$(CHECK) $(BENCHR)/mv/dmg_$(LIB)__$* $(MVPY) damages $< $(B) $(FUNCW) $(BENCHW)/mv/$(LIB)__$*
	@touch $@
$(BENCHR)/mv/$(LIB)_bank__%.done: liberty/$(LIB)_bank__%.lib $(foreach c,$(FUNC_BANK),$(FUNCW)/$(c)__%.json $(B)/$(c)/xschem/$(c).spice) $(MV_SRC)
	@$(CHECK) $(BENCHR)/mv/$(LIB)_bank__$* $(MVPY) $< $(B) $(FUNCW)
	@$(CHECK) $(BENCHR)/mv/dmg_$(LIB)_bank__$* $(MVPY) damages $< $(B) $(FUNCW) $(BENCHW)/mv/$(LIB)_bank__$*
	@touch $@
MV_CHECKS := $(foreach k,$(or $(BANK_CORNERS),$(LIBCORNERS)),$(BENCHR)/mv/$(LIB)_bank__$(k).done) \
             $(foreach k,$(LIBCORNERS),$(BENCHR)/mv/$(LIB)__$(k).done)

.PHONY: test-bench
test-bench: $(FUNC_CHECKS) $(MV_CHECKS) $(foreach k,$(LIBCORNERS),$(foreach c,$(SHIFT),$(BENCHR)/$(c)/$(k).done)) \
            $(foreach m,$(BENCH_MUTS),$(BENCHR)/mut_$(m).done)
STAGES += bench
