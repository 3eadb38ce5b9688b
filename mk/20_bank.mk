# Issue 6: bank tiles. sky130_ulvls__bank8 (8 x lsbuf_rwcm_1 + taps),
# sky130_ulvls__bank8_iso (8 x lsbuf_rwcm_iso_1, common SLEEP) and
# sky130_ulvls__bank32 (4 x bank8), drawn by Magic Tcl from the leaf GDS.
# Stage "bank" (make test-bank): DRC, LVS, LEF, pin grid, Liberty, simulation.
# Sources (layout Tcl, schematics, bench) in cells/; the checks in scripts/checks/,
# the bank Liberty generator in scripts/char/.
BANK_D   := cells/$(LIB)__bank8
BANK32_D := cells/$(LIB)__bank32
BANKS    := $(LIB)__bank8 $(LIB)__bank8_iso $(LIB)__bank32
BANK_LEAF = $(foreach c,$(1) $(LIB)__tap_1,$(B)/$(c)/$(c).gds)
# the library LEF gives the tile its leaf pin positions
BANK8_SRC := $(BANK_D)/$(LIB)__bank8.tcl $(FRAME) scripts/magic/place.tcl lef/$(LIB).lef

.PHONY: banks test-bank
all: banks
banks: $(foreach c,$(BANKS),$(B)/$(c)/$(c).gds $(B)/$(c)/$(c).lef $(B)/$(c)/$(c)_lvs.spice $(B)/$(c)/xschem/$(c).spice \
       $(B)/$(c)/$(c)_rc.spice)

# layouts (+ LEF from the same Magic session)
$(B)/$(LIB)__bank8/$(LIB)__bank8.gds: $(BANK8_SRC) $(call BANK_LEAF,$(LIB)__lsbuf_rwcm_1)
	@mkdir -p $(dir $@); echo "layout  $(LIB)__bank8"
	@ULVLS_BANK_SHIFTER=rwcm ULVLS_OUT=$(abspath $(dir $@)) $(MAGIC) $< $(dir $@)layout.log
	@[ -s $@ ] && [ -s $(@:.gds=.lef) ]
$(B)/$(LIB)__bank8_iso/$(LIB)__bank8_iso.gds: $(BANK8_SRC) $(call BANK_LEAF,$(LIB)__lsbuf_rwcm_iso_1)
	@mkdir -p $(dir $@); echo "layout  $(LIB)__bank8_iso"
	@ULVLS_BANK_SHIFTER=iso ULVLS_OUT=$(abspath $(dir $@)) $(MAGIC) $< $(dir $@)layout.log
	@[ -s $@ ] && [ -s $(@:.gds=.lef) ]
$(B)/$(LIB)__bank32/$(LIB)__bank32.gds: $(BANK32_D)/$(LIB)__bank32.tcl $(BANK8_SRC) $(call BANK_LEAF,$(LIB)__lsbuf_rwcm_1)
	@mkdir -p $(dir $@); echo "layout  $(LIB)__bank32"
	@ULVLS_OUT=$(abspath $(dir $@)) $(MAGIC) $< $(dir $@)layout.log
	@[ -s $@ ] && [ -s $(@:.gds=.lef) ]
$(foreach c,$(BANKS),$(B)/$(c)/$(c).lef): %.lef: %.gds
	@[ -s $@ ] && touch $@

# extraction with the leaf cells' script, from the GDS (flat; lvs = devices, rc = R+C)
$(foreach c,$(BANKS),$(B)/$(c)/$(c)_lvs.spice): $(B)/%_lvs.spice: $(B)/%.gds scripts/magic/extract.tcl
	@ULVLS_EXTRACT_GDS=$(abspath $<) ULVLS_CELL=$(notdir $*) ULVLS_DIR=$(abspath $(dir $@)) ULVLS_FLAVOUR=lvs \
	    $(MAGIC) scripts/magic/extract.tcl $(dir $@)extract_lvs.log
	@[ -s $@ ]
# (in a canonical form, scripts/magic/canon_spice.py --macro: Magic extracts a flattened
# macro in an order, and with sub-node numbers, that change from run to run, and the
# macros' characterisation then moved in its 4th digit)
$(foreach c,$(BANKS),$(B)/$(c)/$(c)_rc.spice): $(B)/%_rc.spice: $(B)/%.gds scripts/magic/extract.tcl scripts/magic/canon_spice.py
	@ULVLS_EXTRACT_GDS=$(abspath $<) ULVLS_CELL=$(notdir $*) ULVLS_DIR=$(abspath $(dir $@)) ULVLS_FLAVOUR=rc \
	    $(MAGIC) scripts/magic/extract.tcl $(dir $@)extract_rc.log
	@[ -s $@ ] && python3 scripts/magic/canon_spice.py --macro $@

# schematic netlists: the tiles instantiate the leaf symbols (cells/ on the library path)
$(B)/$(LIB)__bank8/xschem/$(LIB)__bank8.spice: $(BANK_D)/$(LIB)__bank8.sch $(BANK_D)/$(LIB)__bank8.sym cells/$(LIB)__lsbuf_rwcm_1/$(LIB)__lsbuf_rwcm_1.sch
$(B)/$(LIB)__bank8_iso/xschem/$(LIB)__bank8_iso.spice: $(BANK_D)/$(LIB)__bank8_iso.sch cells/$(LIB)__lsbuf_rwcm_iso_1/$(LIB)__lsbuf_rwcm_iso_1.sch
$(B)/$(LIB)__bank32/xschem/$(LIB)__bank32.spice: $(BANK32_D)/$(LIB)__bank32.sch $(BANK_D)/$(LIB)__bank8.sch $(BANK_D)/$(LIB)__bank8.sym cells/$(LIB)__lsbuf_rwcm_1/$(LIB)__lsbuf_rwcm_1.sch
# (the recipe's schematic is the target's own: $< would be the wrapper)
$(foreach c,$(BANKS),$(B)/$(c)/xschem/$(c).spice): scripts/sim/xschem_netlist.sh
	@scripts/sim/xschem_netlist.sh $(filter %/$(basename $(notdir $@)).sch,$^) $(dir $@) lvs cells

# ---------------------------------------------------------------- checks
$(R)/bank/drc/%.done: $(B)/%/$$*.gds scripts/checks/bank_drc.sh scripts/checks/drc_gate.sh scripts/checks/drc_klayout.sh $(SPEC)
	@$(CHECK) $(R)/bank/drc/$* env ULVLS_BANK_SHIFTER=$(if $(findstring _iso,$*),iso,rwcm) \
	    scripts/checks/bank_drc.sh $(if $(findstring bank32,$*),$(BANK32_D),$(BANK_D))/$(subst _iso,,$*).tcl $< $(B)/checks/bank/$*
	@touch $@
$(R)/bank/lvs/%.done: $(B)/%/$$*_lvs.spice $(B)/%/xschem/$$*.spice $(LVSCHK) $(SPEC)
	@$(CHECK) $(R)/bank/lvs/$* scripts/checks/lvs.sh $* $(B)/$*/$*_lvs.spice $(B)/$*/xschem/$*.spice $(B)/$*/lvs
	@touch $@
$(R)/bank/lef/%.done: $(B)/%/$$*.lef $(B)/%/$$*_lvs.spice scripts/checks/lef_check.py scripts/checks/lef_antenna.py $(SPEC)
	@$(CHECK) $(R)/bank/lef/$* python3 scripts/checks/lef_check.py $(B)/$*/$*.lef $(B) --equal lef/$*.lef
	@$(CHECK) $(R)/bank/lef/antenna_$* python3 scripts/checks/lef_antenna.py lef/$*.lef $(B)
	@$(CHECK) $(R)/bank/lef/antenna_damage_$* python3 scripts/checks/lef_antenna.py damages lef/$*.lef $(B) $(B)/checks/lef_antenna/$*
	@touch $@

# router access: pins on sky130hd met3 tracks at the macro edges, power stripes on met4
$(R)/bank/pins/%.done: lef/$$*.lef scripts/checks/pin_grid.py
	@$(CHECK) $(R)/bank/pins/$* bash -c '[ -n "$$FLOW_HOME" ] || { echo "PINS FAIL FLOW_HOME not set (ORFS, for platforms/sky130hd/make_tracks.tcl)"; exit 1; }; \
	    python3 scripts/checks/pin_grid.py $< $$FLOW_HOME/platforms/sky130hd/make_tracks.tcl'
	@touch $@

# the power-pin Verilog models behave (iverilog)
$(R)/bank/models.done: verilog/$(LIB)_bank.v tests/cases/bank/bank_models_tb.v
	@mkdir -p $(B)/checks/bank
	@$(CHECK) $(R)/bank/models bash -c 'iverilog -o $(B)/checks/bank/models.vvp $^ && vvp -n $(B)/checks/bank/models.vvp \
	    | tee $(B)/checks/bank/models.log; ! grep -q "MODELS FAIL" $(B)/checks/bank/models.log && grep -q "^MODELS ok" $(B)/checks/bank/models.log'
	@touch $@

# OpenROAD routes all 64 A/X nets of bank32 from the die edges (0 DRT violations)
$(R)/bank/route.done: lef/$(LIB)__bank32.lef scripts/checks/route_check.tcl scripts/checks/route_check.sh tests/cases/bank/bank32_route.v $(SPEC)
	@$(CHECK) $(R)/bank/route scripts/checks/route_check.sh $(B)/checks/bank/route
	@touch $@

# ngspice on the R+C extracted bank8 at each corner of the spec's run bank_tran:
# all 8 bits, each its own pattern, full swing (spec rows xhi/xlo of check bank_tran)
BANK_TRAN_CORNERS := $(shell $(SPECPY) corners bank_tran)
ifeq ($(BANK_TRAN_CORNERS),)
$(error no bank transient corners from the spec ($(SPECPY) corners bank_tran))
endif
BANK_TRAN := $(foreach k,$(BANK_TRAN_CORNERS),$(R)/bank/tran/$(LIB)__bank8_$(k).done)
$(BANK_TRAN): $(R)/bank/tran/$(LIB)__bank8_%.done: $(B)/$(LIB)__bank8/$(LIB)__bank8_rc.spice scripts/checks/bank_tran.py \
        $(BANK_D)/$(LIB)__bank8_tran.spice scripts/sim/spice.py $(SPEC) $(KIT_MODELS)
	@$(CHECK) $(R)/bank/tran/$(LIB)__bank8_$* python3 scripts/checks/bank_tran.py $(LIB)__bank8 $< $(B)/$(LIB)__bank8/sim/$* $*
	@touch $@

# Liberty of the banks, each characterised on its own R+C netlist (scripts/char/bank_char.py):
# per bank and corner of the spec's run bank_liberty, one part per ngspice process
# (leak: DC operating points; a<i>: the A -> X arcs at slew i; s<i>: SLEEP -> X at SLEEP
# slew i) in build/<bank>/char/<corner>/, rebuilt only when that bank's netlist or the
# characteriser changes; scripts/char/bank_lib.py assembles the library of each corner.
BANK_CORNERS := $(shell $(SPECPY) corners bank_liberty)
ifeq ($(BANK_CORNERS),)
$(error no bank Liberty corners from the spec ($(SPECPY) corners bank_liberty))
endif
BANK_NSLEW  := $(words $(shell $(SPECPY) get characterisation.slews))
BANK_APARTS := $(addprefix a,$(shell seq 0 $$(($(BANK_NSLEW) - 1))))
BANK_SPARTS := $(addprefix s,$(shell seq 0 $$(($(words $(shell $(SPECPY) get characterisation.sleep_slews)) - 1))))
# the parts of a bank: SLEEP arcs for the bank with SLEEP
bank_parts = leak $(BANK_APARTS) $(if $(findstring _iso,$(1)),$(BANK_SPARTS))
BANK_CHAR_SRC := scripts/char/bank_char.py scripts/char/char_cell.py scripts/sim/spice.py $(SPEC_CHAR) scripts/spec.py $(KIT_MODELS)
BANK_CHAR = $(foreach c,$(BANKS),$(foreach p,$(call bank_parts,$(c)),$(B)/$(c)/char/$(1)/$(p).json))

define ULVLS_BANK_CHAR_RULE
$(B)/$(1)/char/%/leak.json: $(B)/$(1)/$(1)_rc.spice $(BANK_CHAR_SRC)
	@mkdir -p $$(dir $$@); echo "char    $(1) $$* leak"
	@python3 scripts/char/bank_char.py $(1) $$< $$* leak $$@ >$$(@:.json=.log) 2>&1 || { tail -5 $$(@:.json=.log); exit 1; }
$(B)/$(1)/char/%.json: $(B)/$(1)/$(1)_rc.spice $(BANK_CHAR_SRC) $$$$(dir $$$$@)leak.json
	@echo "char    $(1) $$*"
	@s=$$$$(date +%s.%N); python3 scripts/char/bank_char.py $(1) $$< $$(patsubst %/,%,$$(dir $$*)) $$(notdir $$*) $$@ \
	    >$$(@:.json=.log) 2>&1 || { tail -5 $$(@:.json=.log); exit 1; }; \
	    printf '%s %s %.1f s\n' $(1) $$* "$$$$(echo "$$$$(date +%s.%N) - $$$$s" | bc)" >$$(@:.json=.time)
endef
$(foreach c,$(BANKS),$(eval $(call ULVLS_BANK_CHAR_RULE,$(c))))

.PHONY: bank-liberty bank-lib-update
all: bank-liberty
# longest first (bank32, the slow corner, the slow slews) so that make -j keeps every slot busy
bank-liberty: $(foreach k,$(call reverse_words,$(BANK_CORNERS)),$(foreach c,$(call reverse_words,$(BANKS)),\
                  $(foreach p,$(call reverse_words,$(call bank_parts,$(c))),$(B)/$(c)/char/$(k)/$(p).json))) \
              $(foreach k,$(BANK_CORNERS),$(B)/liberty/$(LIB)_bank__$(k).lib)
$(B)/liberty/$(LIB)_bank__%.lib: $$(call BANK_CHAR,$$*) $(foreach c,$(BANKS),$(B)/$(c)/$(c).lef) \
                                 scripts/char/bank_lib.py scripts/char/libfmt.py scripts/char/lib_assemble.py
	@mkdir -p $(dir $@)
	@python3 scripts/char/bank_lib.py $* $@ $(foreach c,$(BANKS),$(B)/$(c)/char/$*)
	@echo "liberty $@"
bank-lib-update: $(foreach k,$(BANK_CORNERS),$(B)/liberty/$(LIB)_bank__$(k).lib)
	cp $^ liberty/

# the bank Liberty: regenerated equals committed; OpenSTA reads it beside the leaf Liberty
# without a warning, every bit has its arc A[i] -> X[i] at its characterised delay, no cross-bit arc
$(R)/bank/lib/%.done: $(B)/liberty/$(LIB)_bank__%.lib $(LIBFILES) scripts/checks/bank_lib_check.py \
        scripts/checks/bank_lib_sta.tcl tests/cases/bank/bank_sta.v scripts/checks/lib_equal.py $(SPEC)
	@mkdir -p $(B)/checks/bank
	@$(CHECK) $(R)/bank/lib/$* bash -c 'st=0; python3 scripts/checks/lib_equal.py $<=liberty/$(LIB)_bank__$*.lib || st=1; \
	    python3 scripts/checks/bank_lib_check.py $(B)/liberty/$(LIB)__$*.lib $< $(B)/checks/bank/lib_$* || st=1; exit $$st'
	@touch $@

# incremental: a change of one macro's netlist re-characterises that macro alone
$(R)/bank/incr.done: $(foreach k,$(BANK_CORNERS),$(B)/liberty/$(LIB)_bank__$(k).lib) scripts/checks/lib_incr.sh
	@$(CHECK) $(R)/bank/incr scripts/checks/lib_incr.sh --bank $(words $(call bank_parts,$(LIB)__bank8)) \
	    $(LIB)__bank8 "$(BANKS)" "$(BANK_CORNERS)"
	@touch $@

test-bank: $(R)/bank/incr.done $(foreach c,$(BANKS),$(R)/bank/drc/$(c).done $(R)/bank/lvs/$(c).done) \
           $(foreach c,$(BANKS),$(R)/bank/lef/$(c).done $(R)/bank/pins/$(c).done) \
           $(BANK_TRAN) $(R)/bank/route.done $(R)/bank/models.done $(foreach k,$(BANK_CORNERS),$(R)/bank/lib/$(k).done)

# committed LEF of the tiles from the layouts
.PHONY: bank-lef-update
bank-lef-update: $(foreach c,$(BANKS),$(B)/$(c)/$(c).lef)
	cp $^ lef/

STAGES += bank
