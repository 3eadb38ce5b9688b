# Stage "block": the ulvls_demo block (blocks/ulvls_demo) through ORFS on
# sky130hd with the library's leaf cells as row cells and, with BLOCK_BANK=1,
# the bank32 hard macro; then its sign-off: router/antenna/placement/VDDL
# checks, Magic drc(full) and the kit KLayout deck on the merged GDS, Magic +
# netgen LVS against the power-pin netlist, OpenSTA at both corners.
# Everything goes to build/block/ (ORFS WORK_HOME), nothing into $FLOW_HOME.
BLK        := blocks/ulvls_demo
BW         := $(B)/block
BRES       := $(BW)/flow/results/sky130hd/ulvls_demo/base
BLOCK_BANK ?= 1
BANK       := $(LIB)__bank32
# library corners of the block STA and the parasitic corner each pairs with (spec)
BLK_CORNERS := $(shell $(SPECPY) corners block_sta)
BLK_RCS    := $(sort $(shell $(SPECPY) corners block_sta rc))
# our Liberty per corner (% = the corner); the flow reads the spec's flow_corner
BLK_LIBS   := liberty/$(LIB)__%.lib
BLK_LEFS   := lef/$(LIB).lef
BLK_GDS    := $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds)
BLK_SPICE  := $(foreach c,$(CELLS),$(B)/$(c)/xschem/$(c).spice)
ifeq ($(BLOCK_BANK),1)
BLK_LEFS   += lef/$(BANK).lef
BLK_LIBS   += liberty/$(LIB)_bank__%.lib
BLK_GDS    += $(B)/$(BANK)/$(BANK).gds
BLK_SPICE  += $(B)/$(BANK)/xschem/$(BANK).spice
BLK_DEFINES := -DULVLS_BANK
# bank32 is 6.9 x 174.08 um: a 110 x 200 um core
BLK_DIE    := 0 0 120 220
BLK_CORE   := 5.52 10.88 114.08 206.72
BLK_MACRO_TCL := $(abspath $(BLK)/macro_place.tcl)
else
BLK_DEFINES :=
BLK_DIE    := 0 0 90 90
BLK_CORE   := 5.52 10.88 84.64 79.12
BLK_MACRO_TCL :=
endif
BLK_FLOW_LIBS = $(subst %,$(shell $(SPECPY) get block.flow_corner),$(BLK_LIBS))
BLK_STA_LIBS  = $(foreach k,$(BLK_CORNERS),$(subst %,$(k),$(BLK_LIBS)))
# the block SDC is generated from the spec (block:)
BLK_SDC    := $(BW)/constraint.sdc
BLK_SRC := $(wildcard $(BLK)/*.v $(BLK)/*.sdc $(BLK)/*.tcl $(BLK)/*.mk $(BLK)/*.sh)

.PHONY: block test-block
block: $(BW)/flow.done

# Liberty through $(wildcard): a missing file is reported (and recorded as a
# failure) by run_flow.sh / block_sta.tcl instead of stopping make silently
$(BLK_SDC): $(SPEC_BLOCK)
	@mkdir -p $(dir $@)
	@$(SPECPY) sdc >$@.tmp && mv $@.tmp $@

$(BW)/flow.done: $(BLK_SRC) $(BLK_SDC) $(BLK_LEFS) $(wildcard $(BLK_FLOW_LIBS)) $(BLK_GDS) mk/30_block.mk
	@: "$${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts flow directory)}"
	@mkdir -p $(BW)
	@BLK_WORK=$(abspath $(BW)) BLK_LEFS="$(abspath $(BLK_LEFS))" BLK_LIB_TT="$(abspath $(BLK_FLOW_LIBS))" \
	    BLK_SDC=$(abspath $(BLK_SDC)) \
	    BLK_GDS="$(abspath $(BLK_GDS))" BLK_DEFINES="$(BLK_DEFINES)" BLK_DIE="$(BLK_DIE)" \
	    BLK_CORE="$(BLK_CORE)" BLK_MACRO_TCL="$(BLK_MACRO_TCL)" NUM_CORES=2 \
	    $(CHECK) $(BW)/flow_check $(BLK)/run_flow.sh \
	    || { mkdir -p $(R)/block; cp $(BW)/flow_check.log $(R)/block/flow.log; touch $(R)/block/flow.fail; exit 1; }
	@touch $@
# the flow's verdict is kept beside its results, so a make test that finds the
# flow up to date still reports (and counts) it
$(R)/block/flow.done: $(BW)/flow.done
	@mkdir -p $(dir $@)
	@[ -f $(BW)/flow_check.pass ] || { echo "block: no flow verdict in $(BW) (flow run by an older build): rm $(BW)/flow.done"; exit 1; }
	@cp $(BW)/flow_check.log $(R)/block/flow.log && cp $(BW)/flow_check.pass $(R)/block/flow.pass
	@echo "BLOCK flow: passed ($(BW)/flow_check.log)"
	@touch $@

# router DRC, antennas, check_placement, double rows, VDDL reach
$(R)/block/route.done: $(BW)/flow.done scripts/checks/block_route.tcl $(SPEC_BLOCK) scripts/spec.py
	@BLK_RES=$(BRES) BLK_LOGS=$(BW)/flow/logs/sky130hd/ulvls_demo/base BLK_BANK=$(BLOCK_BANK) \
	    $(CHECK) $(R)/block/route openroad -no_init -no_splash -exit scripts/checks/block_route.tcl
	@touch $@
$(R)/block/drc.done: $(BW)/flow.done scripts/checks/block_drc.sh scripts/checks/drc_gate.sh scripts/checks/drc_klayout.sh $(SPEC_BLOCK) scripts/spec.py
	@$(CHECK) $(R)/block/drc scripts/checks/block_drc.sh $(BRES)/6_final.gds ulvls_demo $(BW)/drc
	@touch $@
$(R)/block/lvs.done: $(BW)/flow.done scripts/checks/block_lvs.sh scripts/checks/lvs_verdict.py $(SPEC_BLOCK) scripts/spec.py $(BLK_SPICE)
	@$(CHECK) $(R)/block/lvs scripts/checks/block_lvs.sh $(BRES) ulvls_demo $(BW)/lvs $(BLK_SPICE)
	@touch $@
# parasitics per RC corner (OpenRCX with the kit deck the spec names)
$(BW)/rc/%.spef: $(BW)/flow.done scripts/checks/block_rc.tcl $(SPEC_BLOCK)
	@mkdir -p $(dir $@)
	@BLK_RES=$(BRES) RC_NAME=$* RC_OUT=$@ \
	    RC_RULES=$(PDK_ROOT)/sky130A/libs.tech/openlane/$(shell $(SPECPY) get rc_corners.$*) \
	    openroad -no_init -no_splash -exit scripts/checks/block_rc.tcl >$(BW)/rc/$*.log 2>&1 \
	    || { tail -5 $(BW)/rc/$*.log; rm -f $@; exit 1; }
	@[ -s $@ ]
$(R)/block/sta.done: $(BW)/flow.done scripts/checks/block_sta.tcl scripts/checks/block_pick.tcl $(SPEC_BLOCK) scripts/spec.py spec/unmet.yaml \
                     $(foreach r,$(BLK_RCS),$(BW)/rc/$(r).spef) $(wildcard $(BLK_STA_LIBS))
	@BLK_RES=$(BRES) BLK_RC=$(BW)/rc BLK_LIBS="$(BLK_LIBS)" BLK_OUT=$(BW)/sta \
	    $(CHECK) $(R)/block/sta sta -no_init -no_splash -exit scripts/checks/block_sta.tcl
	@touch $@

test-block: $(R)/block/flow.done $(R)/block/route.done $(R)/block/drc.done $(R)/block/lvs.done $(R)/block/sta.done

STAGES += block
