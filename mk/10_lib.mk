# Liberty of sky130_ulvls at both corners, characterised with ngspice on the
# Magic R+C netlists (scripts/char/), and its checks (stage lib).
# Per cell and corner: build/<cell>/char/<corner>.json (the fragment: rounded
# numbers), rebuilt only when that cell's rc netlist or the characterisation
# scripts change; the library build/liberty/sky130_ulvls__<corner>.lib is
# formatted (libfmt.py) and assembled from those fragments, so a change of the
# Liberty text alone re-runs no simulation.
reverse_words = $(if $(1),$(call reverse_words,$(wordlist 2,$(words $(1)),$(1))) $(firstword $(1)))
LIBFILES   := $(foreach k,$(LIBCORNERS),$(B)/liberty/$(LIB)__$(k).lib)
CHAR_SRC   := scripts/char/char_cell.py scripts/char/arc_tb.spice \
              scripts/sim/spice.py $(SPEC_CHAR) scripts/spec.py $(KIT_MODELS)

.PHONY: liberty lib-update test-lib corner
corner: $(B)/liberty/$(LIB)__$(CORNER).lib
all: liberty
# longest runs first (shifters, slow corner) so that make -j keeps every job slot busy to the end
liberty: $(foreach k,$(call reverse_words,$(LIBCORNERS)),$(foreach c,$(call reverse_words,$(SHIFT)),$(B)/$(c)/char/$(k).json)) $(LIBFILES)

# one rule per cell, the stem is the corner; ngspice single-threaded so make -j sets the parallelism
define ULVLS_CHAR_RULE
$(B)/$(1)/char/%.json: $(B)/$(1)/$(1)_rc.spice $(CHAR_SRC)
	@mkdir -p $$(dir $$@)
	@echo "char    $(1) $$*"
	@s=$$$$(date +%s.%N); OMP_NUM_THREADS=1 python3 scripts/char/char_cell.py $(1) $$< $$* $(B)/$(1)/char/$$* \
	    >$(B)/$(1)/char/$$*.log 2>&1 || { tail -5 $(B)/$(1)/char/$$*.log; rm -f $$@; exit 1; }; \
	    printf '%s %s %.1f s\n' $(1) $$* "$$$$(echo "$$$$(date +%s.%N) - $$$$s" | bc)" >$(B)/$(1)/char/$$*.time
endef
$(foreach c,$(CELLS),$(eval $(call ULVLS_CHAR_RULE,$(c))))

$(B)/liberty/$(LIB)__%.lib: $$(foreach c,$$(CELLS),$(B)/$$(c)/char/$$*.json $(B)/$$(c)/$$(c).lef) scripts/char/lib_assemble.py \
                            scripts/char/libfmt.py scripts/char/char_cell.py $(SPEC_CHAR)
	@mkdir -p $(dir $@)
	@python3 scripts/char/lib_assemble.py $* $@ $(filter %/char/$*.json,$^)
	@echo "liberty $@"

lib-update: liberty
	cp $(LIBFILES) liberty/

# ---------------------------------------------------------------- checks (stage lib)
LIBCHK := $(R)/lib
# 1. OpenSTA reads both libraries with the kit's hd Liberty: no warning about ours, every pg pin listed
$(LIBCHK)/sta.done: $(LIBFILES) scripts/checks/lib_sta.py scripts/checks/lib_sta.tcl
	@$(CHECK) $(LIBCHK)/sta python3 scripts/checks/lib_sta.py $(B)/checks/lib_sta $(LIBFILES) -- \
	    $(foreach c,$(CELLS),$(c):$(B)/$(c)/$(c)_rc.spice)
	@touch $@
# ... and it rejects a copy with an invalid level_shifter_type (sta warns)
$(LIBCHK)/staneg.done: $(LIBFILES) scripts/checks/lib_sta.py scripts/checks/lib_sta.tcl scripts/checks/lib_sta_neg.sh
	@$(CHECK) $(LIBCHK)/staneg scripts/checks/lib_sta_neg.sh $(B)/checks/lib_sta_neg $(firstword $(LIBFILES)) -- \
	    $(foreach c,$(SHIFT),$(c):$(B)/$(c)/$(c)_rc.spice)
	@touch $@
# 2. committed LEF and Liberty equal the ones regenerated on this run
$(LIBCHK)/equal.done: $(LIBFILES) $(B)/lef/$(LIB).lef $(SPEC) scripts/checks/lib_equal.py
	@$(CHECK) $(LIBCHK)/equal python3 scripts/checks/lib_equal.py \
	    $(B)/lef/$(LIB).lef=lef/$(LIB).lef $(foreach f,$(LIBFILES),$(f)=liberty/$(notdir $(f)))
	@touch $@
# 3. one arc per shifter re-simulated off the grid, within 10 % of the table, both corners
$(LIBCHK)/arc/%.done: $(LIBFILES) scripts/checks/lib_arc.py $(CHAR_SRC) $(SPEC)
	@$(CHECK) $(LIBCHK)/arc/$* bash -c 'st=0; for k in $(LIBCORNERS); do \
	    python3 scripts/checks/lib_arc.py $(B)/liberty/$(LIB)__$$k.lib $* $(B)/$*/$*_rc.spice $(B)/$*/libarc || st=1; done; exit $$st'
	@touch $@
# 4. OpenSTA report_power on every shifter + tie with the kit's hd Liberty: no crash, a total power > 0,
#    internal power > 0 on each shifter (a power table axis sta cannot evaluate aborts report_power)
$(LIBCHK)/power.done: $(LIBFILES) scripts/checks/lib_power.sh tests/cases/lib_power/lib_power.tcl tests/cases/lib_power/lib_power.v
	@$(CHECK) $(LIBCHK)/power scripts/checks/lib_power.sh $(LIBFILES)
	@touch $@
# 5. incremental: what-if a cell's netlist changed -> only its fragments and the libraries are rebuilt
$(LIBCHK)/incr.done: $(LIBFILES) scripts/checks/lib_incr.sh
	@$(CHECK) $(LIBCHK)/incr scripts/checks/lib_incr.sh $(LIB)__lsbuf_rwcm_1 "$(CELLS)" "$(LIBCORNERS)"
	@touch $@

# 6. no negative leakage in any shipped Liberty (leaf and bank, every corner); a copy with one
#    value negated must fail where the clean file passes
SHIPPED_LIBS = $(sort $(wildcard liberty/*.lib))
$(LIBCHK)/leakage.done: $$(SHIPPED_LIBS) scripts/checks/lib_leakage.py $(SPEC)
	@$(CHECK) $(LIBCHK)/leakage python3 scripts/checks/lib_leakage.py $(SHIPPED_LIBS)
	@touch $@
$(LIBCHK)/leakage_neg.done: $$(SHIPPED_LIBS) scripts/checks/lib_leakage.py scripts/checks/expect_fail.sh $(SPEC)
	@mkdir -p $(B)/checks/lib_leakage
	@$(CHECK) $(LIBCHK)/leakage_neg sh -c 'python3 scripts/checks/lib_leakage.py $(firstword $(SHIPPED_LIBS)) \
	    && python3 scripts/checks/lib_leakage.py damage $(firstword $(SHIPPED_LIBS)) $(B)/checks/lib_leakage/negative.lib \
	    && scripts/checks/expect_fail.sh python3 scripts/checks/lib_leakage.py $(B)/checks/lib_leakage/negative.lib'
	@touch $@

test-lib: $(LIBCHK)/leakage.done $(LIBCHK)/leakage_neg.done $(LIBCHK)/sta.done $(LIBCHK)/staneg.done $(LIBCHK)/power.done $(LIBCHK)/equal.done $(LIBCHK)/incr.done $(foreach c,$(SHIFT),$(LIBCHK)/arc/$(c).done)

STAGES += lib
