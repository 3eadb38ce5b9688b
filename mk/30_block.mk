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
BLK_LIB_TT ?= liberty/$(LIB)__tt_025C_1v80_lv0v30.lib
BLK_LIB_SS ?= liberty/$(LIB)__ss_025C_1v60_lv0v27.lib
BLK_LEFS   := lef/$(LIB).lef
BLK_GDS    := $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds)
BLK_SPICE  := $(foreach c,$(CELLS),$(B)/$(c)/xschem/$(c).spice)
ifeq ($(BLOCK_BANK),1)
BLK_LEFS   += lef/$(BANK).lef
BLK_LIB_TT += liberty/$(LIB)_bank__tt_025C_1v80_lv0v30.lib
BLK_LIB_SS += liberty/$(LIB)_bank__ss_025C_1v60_lv0v27.lib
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
BLK_SRC := $(wildcard $(BLK)/*.v $(BLK)/*.sdc $(BLK)/*.tcl $(BLK)/*.mk $(BLK)/*.sh)

.PHONY: block test-block
block: $(BW)/flow.done

# Liberty through $(wildcard): a missing file is reported (and recorded as a
# failure) by run_flow.sh / block_sta.tcl instead of stopping make silently
$(BW)/flow.done: $(BLK_SRC) $(BLK_LEFS) $(wildcard $(BLK_LIB_TT)) $(BLK_GDS) mk/30_block.mk
	@: "$${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts flow directory)}"
	@mkdir -p $(BW)
	@BLK_WORK=$(abspath $(BW)) BLK_LEFS="$(abspath $(BLK_LEFS))" BLK_LIB_TT="$(abspath $(BLK_LIB_TT))" \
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
$(R)/block/route.done: $(BW)/flow.done scripts/checks/block_route.tcl
	@BLK_RES=$(BRES) BLK_LOGS=$(BW)/flow/logs/sky130hd/ulvls_demo/base BLK_BANK=$(BLOCK_BANK) \
	    $(CHECK) $(R)/block/route openroad -no_init -no_splash -exit scripts/checks/block_route.tcl
	@touch $@
$(R)/block/drc.done: $(BW)/flow.done scripts/checks/block_drc.sh
	@$(CHECK) $(R)/block/drc scripts/checks/block_drc.sh $(BRES)/6_final.gds ulvls_demo $(BW)/drc
	@touch $@
$(R)/block/lvs.done: $(BW)/flow.done scripts/checks/block_lvs.sh $(BLK_SPICE)
	@$(CHECK) $(R)/block/lvs scripts/checks/block_lvs.sh $(BRES) ulvls_demo $(BW)/lvs $(BLK_SPICE)
	@touch $@
$(R)/block/sta.done: $(BW)/flow.done scripts/checks/block_sta.tcl $(wildcard $(BLK_LIB_TT) $(BLK_LIB_SS))
	@BLK_RES=$(BRES) BLK_LIB_TT="$(BLK_LIB_TT)" BLK_LIB_SS="$(BLK_LIB_SS)" BLK_OUT=$(BW)/sta \
	    $(CHECK) $(R)/block/sta sta -no_init -no_splash -exit scripts/checks/block_sta.tcl
	@touch $@

test-block: $(R)/block/flow.done $(R)/block/route.done $(R)/block/drc.done $(R)/block/lvs.done $(R)/block/sta.done

STAGES += block
