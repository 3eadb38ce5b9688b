# sky130_ulvls: build the library from source (make) and run every check (make test).
# Build output goes to build/; nothing here writes into the source folders.
SHELL := /bin/bash
.DELETE_ON_ERROR:
.SUFFIXES:
.SECONDEXPANSION:
.SECONDARY:          # keep intermediate netlists: checks stay incremental

# no kit, no build: one line and nothing written (make clean needs no kit)
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the directory holding sky130A)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc),)
$(error PDK_ROOT=$(PDK_ROOT) holds no sky130A kit (no $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc))
endif
endif

LIB    := sky130_ulvls
B      := build
LEAF   := tap_1 tie_1 fill_1 fill_2 fill_4 lsbuf_wcm_1 lsbuf_rwcm_1 lsbuf_rwcm_iso_1
CELLS  := $(addprefix $(LIB)__,$(LEAF))
# (comments on their own lines: make keeps the spaces before a trailing comment
# in the value, which once turned $(R)/iso/$(ISO).done into two bogus targets)
# DC-checked cells (no logic)
PHYS   := $(addprefix $(LIB)__,tap_1 tie_1 fill_1 fill_2 fill_4)
SHIFT  := $(addprefix $(LIB)__,lsbuf_wcm_1 lsbuf_rwcm_1 lsbuf_rwcm_iso_1)
# the isolation cell (SLEEP clamp checks)
ISO    := $(LIB)__lsbuf_rwcm_iso_1
MUT    := $(B)/mutants/fbcut
FRAME  := tech/tech.tcl scripts/magic/ulvls.tcl
# The spec (corners, limits, constraints; spec/sky130_ulvls.yaml), read through
# scripts/spec.py.
SPECPY     := python3 scripts/spec.py
# the corners characterised (runs: characterise in the spec)
LIBCORNERS := $(shell $(SPECPY) corners characterise)
ifeq ($(LIBCORNERS),)
$(error no characterisation corners from the spec ($(SPECPY) corners characterise))
endif

# One cell or one corner by name: make cell CELL=sky130_ulvls__tie_1, make
# corner CORNER=ss_025C_1v60_lv0v27. A bad name stops make while it reads this
# file: one line, nothing written. $(call need_name,VAR,goal,what,names)
define need_name
ifneq ($(filter $(2),$(MAKECMDGOALS)),)
ifeq ($($(1)),)
$$(error usage: make $(2) $(1)=<name>; $(3)s: $(4))
endif
endif
ifneq ($($(1)),)
ifeq ($(filter $($(1)),$(4)),)
$$(error unknown $(3) '$($(1))'; $(3)s: $(4))
endif
endif
endef
$(eval $(call need_name,CELL,cell,cell,$(CELLS)))
$(eval $(call need_name,CORNER,corner,corner,$(LIBCORNERS)))

# What reads a part of the spec depends on that part's stamp, a JSON copy of
# the part rewritten (here, while make reads this file) only when the part
# changed: a new limit re-runs the checks, not the characterisation, and make -n
# sees nothing to do when nothing changed.
SPEC_CHAR  := $(B)/spec/char.json
SPEC_CHECK := $(B)/spec/check.json
SPEC_BLOCK := $(B)/spec/block.json
SPEC       := $(SPEC_CHECK) scripts/spec.py
# the build folder, for the scripts that write beside make's outputs (scripts/kit.py)
export ULVLS_BUILD := $(abspath $(B))
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
SPEC_STAMPS := $(shell $(SPECPY) stamp $(SPEC_CHAR) corners processes cells conditions characterisation runs.characterise \
    && $(SPECPY) stamp $(SPEC_CHECK) corners processes cells conditions characterisation groups limits tolerances runs \
    && $(SPECPY) stamp $(SPEC_BLOCK) block corners rc_corners runs.block_sta groups limits tolerances && echo ok)
ifneq ($(SPEC_STAMPS),ok)
$(error cannot read the spec: $(SPECPY) stamp failed)
endif
# the kit's models as every ngspice deck loads them (scripts/kit.py, spec kit:),
# rewritten here only when they differ, as the stamps; empty without a kit (the
# scripts that simulate then stop with their own one-line error)
# (what every simulation reads besides its own scripts)
KIT_MODELS := $(shell ULVLS_BUILD=$(ULVLS_BUILD) python3 scripts/kit.py models 2>/dev/null)
endif
MAGIC  := scripts/magic/run.sh
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
export PDK_ROOT

.PHONY: all cells lef lef-update test clean cell
all: cells lef

cells: $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds $(B)/$(c)/$(c)_lvs.spice $(B)/$(c)/$(c)_rc.spice $(B)/$(c)/xschem/$(c).spice)

cell:
	$(MAKE) $(B)/$(CELL)/$(CELL).gds $(B)/$(CELL)/$(CELL)_lvs.spice $(B)/$(CELL)/$(CELL)_rc.spice $(B)/$(CELL)/xschem/$(CELL).spice

# layout: Magic Tcl -> .mag + .gds
$(B)/$(LIB)__%.gds: cells/$$(notdir $$*)/$$(notdir $$*).tcl $(FRAME)
	@mkdir -p $(B)/$(notdir $*); rm -f $(B)/$(notdir $*)/*.mag $@
	@echo "layout  $(notdir $*)"
	@ULVLS_OUT=$(abspath $(B)/$(notdir $*)) $(MAGIC) $< $(B)/$(notdir $*)/layout.log
	@[ -s $@ ] || { echo "layout $(notdir $*): no GDS written"; exit 1; }

# damaged copy (feedback gate cut and tied off), from the same source
$(MUT)/%.gds: cells/$$(notdir $$*)/$$(notdir $$*).tcl $(FRAME)
	@mkdir -p $(dir $@); rm -f $(dir $@)*.mag $@
	@echo "mutant  fbcut $(notdir $*)"
	@ULVLS_MUTANT=fbcut ULVLS_OUT=$(abspath $(dir $@)) $(MAGIC) $< $(dir $@)layout.log
	@[ -s $@ ] || { echo "mutant $(notdir $*): no GDS written"; exit 1; }

$(B)/%_lvs.spice: $(B)/%.gds scripts/magic/extract.tcl
	@ULVLS_DIR=$(abspath $(dir $@)) ULVLS_CELL=$(notdir $*) ULVLS_FLAVOUR=lvs $(MAGIC) scripts/magic/extract.tcl $(dir $@)extract_lvs.log
	@[ -s $@ ]
$(B)/%_rc.spice: $(B)/%.gds scripts/magic/extract.tcl scripts/magic/canon_spice.py
	@ULVLS_DIR=$(abspath $(dir $@)) ULVLS_CELL=$(notdir $*) ULVLS_FLAVOUR=rc $(MAGIC) scripts/magic/extract.tcl $(dir $@)extract_rc.log
	@[ -s $@ ] && python3 scripts/magic/canon_spice.py $@
$(B)/%.lef: $(B)/%.gds scripts/magic/lef.tcl
	@ULVLS_DIR=$(abspath $(dir $@)) ULVLS_CELL=$(notdir $*) $(MAGIC) scripts/magic/lef.tcl $(dir $@)lef.log
	@[ -s $@ ]

# schematic netlist (the source of truth for LVS)
$(B)/%.spice: cells/$$(notdir $$*)/$$(notdir $$*).sch scripts/sim/xschem_netlist.sh
	@scripts/sim/xschem_netlist.sh $< $(dir $@) lvs

# library LEF, regenerated from the layouts; lef/ holds the committed copy
$(B)/lef/$(LIB).lef: $(foreach c,$(CELLS),$(B)/$(c)/$(c).lef) scripts/lef_assemble.py tech/tech.tcl
	@mkdir -p $(dir $@)
	@python3 scripts/lef_assemble.py tech/tech.tcl $@ $(filter %.lef,$^)
lef: $(B)/lef/$(LIB).lef
lef-update: lef
	cp $(B)/lef/$(LIB).lef lef/$(LIB).lef

# ---------------------------------------------------------------- checks
R := $(B)/results
CHECK := scripts/checks/record.sh

$(R)/drc.done: cells lef scripts/checks/drc.sh scripts/checks/drc_arrangements.py scripts/checks/arrange_gds.py scripts/checks/drc_gds_magic.tcl scripts/checks/drc_gate.sh scripts/checks/drc_klayout.sh tech/tech.tcl $(SPEC)
	@$(CHECK) $(R)/drc scripts/checks/drc.sh $(CELLS)
	@touch $@
LVSCHK := scripts/checks/lvs.sh scripts/checks/lvs_verdict.py scripts/checks/lvs_ports.py
$(R)/lvs/%.done: $(B)/%/$$*_lvs.spice $(B)/%/xschem/$$*.spice $(LVSCHK) $(SPEC)
	@$(CHECK) $(R)/lvs/$* scripts/checks/lvs.sh $* $(B)/$*/$*_lvs.spice $(B)/$*/xschem/$*.spice $(B)/$*/lvs
	@touch $@
# damaged copies of the day's two netlists (ports exchanged, W/L just past and
# inside the kit setup's tolerance): LVS alone must fail each past, pass each inside
$(R)/lvsdmg/%.done: $(B)/%/$$*_lvs.spice $(B)/%/xschem/$$*.spice scripts/checks/lvs_damage.py $(LVSCHK) $(SPEC)
	@$(CHECK) $(R)/lvsdmg/$* python3 scripts/checks/lvs_damage.py $* $(B)/$*/$*_lvs.spice $(B)/$*/xschem/$*.spice $(B)/$*/lvsdmg
	@touch $@
$(R)/dc/%.done: $(B)/%/$$*_rc.spice $(B)/%/xschem/$$*.spice $$(wildcard cells/$$*/$$*_dc.spice) $(SPEC) scripts/checks/dc.py scripts/sim/spice.py $(KIT_MODELS)
	@$(CHECK) $(R)/dc/$* python3 scripts/checks/dc.py $* $(B)/$*/$*_rc.spice $(B)/$*/xschem/$*.spice $(B)/$*/sim
	@touch $@
$(R)/iso/%.done: $(B)/%/$$*_rc.spice $(B)/%/xschem/$$*.spice cells/%/$$*_iso.spice $(SPEC) scripts/checks/dc.py scripts/sim/spice.py $(KIT_MODELS)
	@$(CHECK) $(R)/iso/$* python3 scripts/checks/dc.py $* $(B)/$*/$*_rc.spice $(B)/$*/xschem/$*.spice $(B)/$*/sim --bench iso
	@touch $@
$(R)/logic/%.done: $(B)/%/$$*_rc.spice $(B)/%/xschem/$$*.spice verilog/$(LIB).v $(SPEC) scripts/checks/logic_vs_verilog.py scripts/sim/spice.py $(KIT_MODELS)
	@$(CHECK) $(R)/logic/$* python3 scripts/checks/logic_vs_verilog.py $* $(B)/$*/$*_rc.spice $(B)/$*/xschem/$*.spice $(B)/$*/logic
	@touch $@
$(R)/tran/%.done: $(B)/%/$$*_rc.spice $(MUT)/%/$$*_rc.spice cells/%/$$*_tb.spice $(SPEC) scripts/checks/shifter_tran.py scripts/sim/spice.py $(KIT_MODELS)
	@$(CHECK) $(R)/tran/$* python3 scripts/checks/shifter_tran.py $* $(B)/$*/$*_rc.spice $(B)/$*/tran --mutant $(MUT)/$*/$*_rc.spice
	@touch $@
# the mutant must fail LVS against the real schematic
$(R)/mutlvs/%.done: $(MUT)/%/$$*_lvs.spice $(B)/%/xschem/$$*.spice $(LVSCHK) $(SPEC)
	@$(CHECK) $(R)/mutlvs/$* scripts/checks/expect_fail.sh scripts/checks/lvs.sh $* $(MUT)/$*/$*_lvs.spice $(B)/$*/xschem/$*.spice $(MUT)/$*/lvs
	@touch $@
$(R)/vmin.done: $(foreach c,$(SHIFT),$(B)/$(c)/$(c)_rc.spice) $(SPEC) scripts/checks/vmin.py scripts/sim/kitbench.py scripts/sim/spice.py $(KIT_MODELS)
	@$(CHECK) $(R)/vmin python3 scripts/checks/vmin.py $(SHIFT)
	@touch $@
$(R)/lef.done: lef
	@$(CHECK) $(R)/lef python3 scripts/checks/lef_check.py $(B)/lef/$(LIB).lef $(B) --equal lef/$(LIB).lef
	@touch $@
# antenna areas of the committed LEF against the extracted layout, and its damages
$(R)/lef_antenna.done: lef/$(LIB).lef $(foreach c,$(CELLS),$(B)/$(c)/$(c)_lvs.spice) scripts/checks/lef_antenna.py $(SPEC)
	@$(CHECK) $(R)/lef_antenna python3 scripts/checks/lef_antenna.py $< $(B)
	@$(CHECK) $(R)/lef_antenna_damage python3 scripts/checks/lef_antenna.py damages $< $(B) $(B)/checks/lef_antenna
	@touch $@
$(R)/place.done: lef scripts/checks/place_rows.tcl
	@mkdir -p $(B)/checks/place
	@ULVLS_TMP=$(B)/checks/place ULVLS_LEF=lef/$(LIB).lef ULVLS_CELLS="$(CELLS)" \
	    $(CHECK) $(R)/place openroad -no_init -no_splash -exit scripts/checks/place_rows.tcl
	@touch $@
$(R)/xor.done: cells $(SPEC) scripts/checks/xor_kit.py
	@$(CHECK) $(R)/xor python3 scripts/checks/xor_kit.py $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds)
	@touch $@

.PHONY: test-build test-drc test-lvs test-dc test-tran test-lef test-xor
test-build: all
test-drc: $(R)/drc.done
test-lvs: $(foreach c,$(CELLS),$(R)/lvs/$(c).done $(R)/lvsdmg/$(c).done) $(foreach c,$(SHIFT),$(R)/mutlvs/$(c).done)
# the tran stage's checks (also started early by the simulation pool, mk/98_sims.mk)
# the kit's models as the decks load them solve every cell with devices as the
# kit's whole model library does (scripts/kit.py, scripts/checks/kit_models.py),
# and damaged copies of them must not
KIT_MODELS_CELLS := $(SHIFT) $(LIB)__tie_1
$(R)/kit_models.done: $(foreach c,$(KIT_MODELS_CELLS),$(B)/$(c)/$(c)_rc.spice) scripts/checks/kit_models.py scripts/sim/spice.py $(KIT_MODELS) $(SPEC)
	@$(CHECK) $(R)/kit_models python3 scripts/checks/kit_models.py check $(B)/checks/kit_models/check \
	    $(foreach c,$(KIT_MODELS_CELLS),$(B)/$(c)/$(c)_rc.spice:$(c))
	@$(CHECK) $(R)/kit_models_damage python3 scripts/checks/kit_models.py damages $(B)/checks/kit_models/damage \
	    $(foreach c,$(KIT_MODELS_CELLS),$(B)/$(c)/$(c)_rc.spice:$(c))
	@touch $@
TRAN_CHECKS := $(foreach c,$(SHIFT),$(R)/tran/$(c).done $(R)/logic/$(c).done) $(R)/iso/$(ISO).done $(R)/vmin.done \
               $(R)/kit_models.done
test-tran: $(TRAN_CHECKS)
test-dc: $(foreach c,$(PHYS),$(R)/dc/$(c).done)
test-lef: $(R)/lef.done $(R)/lef_antenna.done $(R)/place.done
test-xor: $(R)/xor.done

# test stages in order; mk/NN_<stage>.mk files append their own stages
STAGES := build drc lvs lef dc tran xor
-include $(sort $(wildcard mk/*.mk))

test:
	@scripts/run_tests.sh $(STAGES)

clean:
	rm -rf $(B)
