# Issue 6: bank tiles. sky130_ulvls__bank8 (8 x lsbuf_rwcm_1 + taps),
# sky130_ulvls__bank8_iso (8 x lsbuf_rwcm_iso_1, common SLEEP) and
# sky130_ulvls__bank32 (4 x bank8), drawn by Magic Tcl from the leaf GDS.
# Stage "bank" (make test-bank): DRC, LVS, LEF, pin grid, Liberty, simulation.
BANK_D   := cells/$(LIB)__bank8
BANK32_D := cells/$(LIB)__bank32
BANKS    := $(LIB)__bank8 $(LIB)__bank8_iso $(LIB)__bank32
BANK_LEAF = $(foreach c,$(1) $(LIB)__tap_1,$(B)/$(c)/$(c).gds)
# the library LEF gives the tile its leaf pin positions
BANK8_SRC := $(BANK_D)/$(LIB)__bank8.tcl $(FRAME) scripts/magic/place.tcl lef/$(LIB).lef
XSCHEM_BANK = xschem -n -s -q -x -r --rcfile $(XSCHEMRC) -o $(abspath $(dir $@)) \
    --tcl "set top_is_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$(abspath cells)" $< >$(dir $@)xschem.log 2>&1

.PHONY: banks test-bank
all: banks
banks: $(foreach c,$(BANKS),$(B)/$(c)/$(c).gds $(B)/$(c)/$(c).lef $(B)/$(c)/$(c)_lvs.spice $(B)/$(c)/xschem/$(c).spice) \
       $(B)/$(LIB)__bank8/$(LIB)__bank8_rc.spice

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

# extraction from the GDS (flat; lvs = devices, rc = R+C)
$(foreach c,$(BANKS),$(B)/$(c)/$(c)_lvs.spice): $(B)/%_lvs.spice: $(B)/%.gds $(BANK_D)/bank_extract.tcl
	@ULVLS_GDS=$(abspath $<) ULVLS_TOP=$(notdir $*) ULVLS_DIR=$(abspath $(dir $@)) ULVLS_FLAVOUR=lvs \
	    $(MAGIC) $(BANK_D)/bank_extract.tcl $(dir $@)extract_lvs.log
	@[ -s $@ ]
$(foreach c,$(BANKS),$(B)/$(c)/$(c)_rc.spice): $(B)/%_rc.spice: $(B)/%.gds $(BANK_D)/bank_extract.tcl
	@ULVLS_GDS=$(abspath $<) ULVLS_TOP=$(notdir $*) ULVLS_DIR=$(abspath $(dir $@)) ULVLS_FLAVOUR=rc \
	    $(MAGIC) $(BANK_D)/bank_extract.tcl $(dir $@)extract_rc.log
	@[ -s $@ ]

# schematic netlists: the tiles instantiate the leaf symbols (cells/ on the library path)
$(B)/$(LIB)__bank8/xschem/$(LIB)__bank8.spice: $(BANK_D)/$(LIB)__bank8.sch $(BANK_D)/$(LIB)__bank8.sym cells/$(LIB)__lsbuf_rwcm_1/$(LIB)__lsbuf_rwcm_1.sch
	@mkdir -p $(dir $@); $(XSCHEM_BANK)
	@grep -qi "^.subckt $(LIB)__bank8 " $@ || { echo "xschem: no .subckt in $@"; rm -f $@; exit 1; }
$(B)/$(LIB)__bank8_iso/xschem/$(LIB)__bank8_iso.spice: $(BANK_D)/$(LIB)__bank8_iso.sch cells/$(LIB)__lsbuf_rwcm_iso_1/$(LIB)__lsbuf_rwcm_iso_1.sch
	@mkdir -p $(dir $@); $(XSCHEM_BANK)
	@grep -qi "^.subckt $(LIB)__bank8_iso " $@ || { echo "xschem: no .subckt in $@"; rm -f $@; exit 1; }
$(B)/$(LIB)__bank32/xschem/$(LIB)__bank32.spice: $(BANK32_D)/$(LIB)__bank32.sch $(BANK_D)/$(LIB)__bank8.sch $(BANK_D)/$(LIB)__bank8.sym cells/$(LIB)__lsbuf_rwcm_1/$(LIB)__lsbuf_rwcm_1.sch
	@mkdir -p $(dir $@); $(XSCHEM_BANK)
	@grep -qi "^.subckt $(LIB)__bank32 " $@ || { echo "xschem: no .subckt in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- checks
$(R)/bank/drc/%.done: $(B)/%/$$*.gds $(BANK_D)/bank_drc.sh
	@$(CHECK) $(R)/bank/drc/$* env ULVLS_BANK_SHIFTER=$(if $(findstring _iso,$*),iso,rwcm) \
	    $(BANK_D)/bank_drc.sh $(if $(findstring bank32,$*),$(BANK32_D),$(BANK_D))/$(subst _iso,,$*).tcl $< $(B)/checks/bank/$*
	@touch $@
$(R)/bank/lvs/%.done: $(B)/%/$$*_lvs.spice $(B)/%/xschem/$$*.spice scripts/checks/lvs.sh
	@$(CHECK) $(R)/bank/lvs/$* scripts/checks/lvs.sh $* $(B)/$*/$*_lvs.spice $(B)/$*/xschem/$*.spice $(B)/$*/lvs
	@touch $@
$(R)/bank/lef/%.done: $(B)/%/$$*.lef scripts/checks/lef_check.py
	@$(CHECK) $(R)/bank/lef/$* python3 scripts/checks/lef_check.py $(B)/$*/$*.lef $(B) --equal lef/$*.lef
	@touch $@

# router access: pins on sky130hd met3 tracks at the macro edges, power stripes on met4
$(R)/bank/pins/%.done: lef/$$*.lef $(BANK32_D)/pin_grid.py
	@$(CHECK) $(R)/bank/pins/$* bash -c '[ -n "$$FLOW_HOME" ] || { echo "PINS FAIL FLOW_HOME not set (ORFS, for platforms/sky130hd/make_tracks.tcl)"; exit 1; }; \
	    python3 $(BANK32_D)/pin_grid.py $< $$FLOW_HOME/platforms/sky130hd/make_tracks.tcl'
	@touch $@

# the power-pin Verilog models behave (iverilog)
$(R)/bank/models.done: verilog/$(LIB)_bank.v tests/cases/bank/bank_models_tb.v
	@mkdir -p $(B)/checks/bank
	@$(CHECK) $(R)/bank/models bash -c 'iverilog -o $(B)/checks/bank/models.vvp $^ && vvp -n $(B)/checks/bank/models.vvp \
	    | tee $(B)/checks/bank/models.log; ! grep -q "MODELS FAIL" $(B)/checks/bank/models.log && grep -q "^MODELS ok" $(B)/checks/bank/models.log'
	@touch $@

# OpenROAD routes all 64 A/X nets of bank32 from the die edges (0 DRT violations)
$(R)/bank/route.done: lef/$(LIB)__bank32.lef $(BANK32_D)/route_check.tcl $(BANK32_D)/route_check.sh tests/cases/bank/bank32_route.v
	@$(CHECK) $(R)/bank/route $(BANK32_D)/route_check.sh $(B)/checks/bank/route
	@touch $@

# ngspice on the R+C extracted bank8 at tt: all 8 bits, each its own pattern, full swing (1 %)
$(R)/bank/tran/%.done: $(B)/%/$$*_rc.spice $(BANK_D)/bank_tran.py $(BANK_D)/$(LIB)__bank8_tran.spice
	@$(CHECK) $(R)/bank/tran/$* python3 $(BANK_D)/bank_tran.py $* $< $(B)/$*/sim tt_025C_1v80_lv0v30
	@touch $@

# Liberty of the banks from the committed leaf Liberty (leaf arc A -> X per bit).
# The check generates it (a missing leaf Liberty is then a recorded failure).
BANK_CORNERS := tt_025C_1v80_lv0v30 ss_025C_1v60_lv0v27
BANK_SPECS := $(LIB)__bank8:8:6.90x43.52 $(LIB)__bank32:32:6.90x174.08
$(B)/liberty/$(LIB)_bank__%.lib: liberty/$(LIB)__%.lib $(BANK32_D)/bank_lib.py
	@mkdir -p $(dir $@)
	@python3 $(BANK32_D)/bank_lib.py $< $@ $(BANK_SPECS) >/dev/null
$(R)/bank/lib/%.done: $$(wildcard liberty/$(LIB)__$$*.lib) $(BANK32_D)/bank_lib.py $(BANK32_D)/bank_lib_check.py \
        $(BANK32_D)/bank_lib_sta.tcl tests/cases/bank/bank_sta.v
	@mkdir -p $(B)/liberty
	@$(CHECK) $(R)/bank/lib/$* bash -c 'leaf=liberty/$(LIB)__$*.lib out=$(B)/liberty/$(LIB)_bank__$*.lib; \
	    [ -s $$leaf ] || { echo "LIB FAIL leaf Liberty $$leaf missing"; exit 1; }; \
	    python3 $(BANK32_D)/bank_lib.py $$leaf $$out $(BANK_SPECS) || exit 1; \
	    cmp -s $$out liberty/$(LIB)_bank__$*.lib \
	    || { echo "LIB FAIL liberty/$(LIB)_bank__$*.lib differs from the one generated ($$out): make bank-lib-update"; st=1; }; \
	    python3 $(BANK32_D)/bank_lib_check.py $$leaf $$out $(B)/checks/bank/lib_$* && exit $${st:-0}'
	@touch $@
.PHONY: bank-lib-update
bank-lib-update: $(foreach k,$(BANK_CORNERS),$(B)/liberty/$(LIB)_bank__$(k).lib)
	cp $^ liberty/

test-bank: $(foreach c,$(BANKS),$(R)/bank/drc/$(c).done $(R)/bank/lvs/$(c).done) \
           $(foreach c,$(LIB)__bank8 $(LIB)__bank32,$(R)/bank/lef/$(c).done $(R)/bank/pins/$(c).done) \
           $(R)/bank/tran/$(LIB)__bank8.done $(R)/bank/route.done $(R)/bank/models.done $(foreach k,$(BANK_CORNERS),$(R)/bank/lib/$(k).done)

# committed LEF of the tiles from the layouts
.PHONY: bank-lef-update
bank-lef-update: $(foreach c,$(LIB)__bank8 $(LIB)__bank32,$(B)/$(c)/$(c).lef)
	cp $^ lef/

STAGES += bank
