# Stage "spec": the flow runs with the values of spec/sky130_ulvls.yaml
# (scripts/checks/spec_use.py reads what is really in use: the committed
# Liberty, the decks the characteriser ran, the SDC as OpenSTA reads it, the
# Liberty, parasitic corner and derates the block STA used). Then damaged
# copies, each a test that passes only when the comparison rejects it.
SPECCHK := $(R)/spec
SPECW   := $(B)/checks/spec
SPECUSE := python3 scripts/checks/spec_use.py
SPEC_TESTS := liberty libset char sdc_gen sdc_flow sta rc \
              mut_period mut_vmap mut_derate mut_temp_lib mut_temp_char mut_rcswap
# the typical library corner and a cell whose characterisation decks are damaged
SPEC_K1 = $(firstword $(LIBCORNERS))
SPEC_MUTCELL := $(LIB)__lsbuf_rwcm_1
SPEC_DEPS := $(SPEC) scripts/checks/spec_use.py scripts/bench/libread.py

$(SPECCHK)/liberty.done: $(wildcard liberty/*.lib) $(SPEC_DEPS)
	@$(CHECK) $(SPECCHK)/liberty $(SPECUSE) liberty $(wildcard liberty/*.lib)
	@touch $@
$(SPECCHK)/libset.done: $(wildcard liberty/*.lib) $(SPEC_DEPS)
	@$(CHECK) $(SPECCHK)/libset $(SPECUSE) libset liberty
	@touch $@
$(SPECCHK)/char.done: $(foreach k,$(LIBCORNERS),$(foreach c,$(CELLS),$(B)/$(c)/char/$(k).json)) \
                      $(foreach k,$(BANK_CORNERS),$(call BANK_CHAR,$(k))) $(SPEC_DEPS)
	@$(CHECK) $(SPECCHK)/char $(SPECUSE) char $(foreach c,$(CELLS) $(BANKS),$(B)/$(c))
	@touch $@
# the generated SDC and the one the flow wrote (the block STA reads that one)
$(SPECCHK)/sdc_gen.done: $(BLK_SDC) $(BW)/flow.done $(SPEC_DEPS)
	@$(CHECK) $(SPECCHK)/sdc_gen $(SPECUSE) sdc $(BLK_SDC) $(BRES)/6_final.v ulvls_demo
	@touch $@
$(SPECCHK)/sdc_flow.done: $(BW)/flow.done $(SPEC_DEPS)
	@$(CHECK) $(SPECCHK)/sdc_flow $(SPECUSE) sdc $(BRES)/6_final.sdc $(BRES)/6_final.v ulvls_demo
	@touch $@
$(SPECCHK)/sta.done: $(R)/block/sta.done $(SPEC_DEPS)
	@$(CHECK) $(SPECCHK)/sta $(SPECUSE) sta $(BW)/sta
	@touch $@
$(SPECCHK)/rc.done: $(foreach r,$(BLK_RCS),$(BW)/rc/$(r).spef) $(SPEC_DEPS)
	@$(CHECK) $(SPECCHK)/rc $(SPECUSE) rc $(BW)/rc
	@touch $@

# ---- damaged copies (scripts/checks/spec_damage.py): each must be rejected
MUTFAIL := scripts/checks/expect_fail.sh
DAMAGE  := python3 scripts/checks/spec_damage.py
SPEC_DDEPS := $(SPEC_DEPS) scripts/checks/spec_damage.py $(MUTFAIL)
# the SDC clock period one unit longer
$(SPECCHK)/mut_period.done: $(BLK_SDC) $(BW)/flow.done $(SPEC_DDEPS)
	@mkdir -p $(SPECW) && $(DAMAGE) period $(BLK_SDC) $(SPECW)/period.sdc
	@$(CHECK) $(SPECCHK)/mut_period $(MUTFAIL) $(SPECUSE) sdc $(SPECW)/period.sdc $(BRES)/6_final.v ulvls_demo
	@touch $@
# one voltage_map (VDDL) 10 mV higher in the committed Liberty of the first corner
$(SPECCHK)/mut_vmap.done: liberty/$(LIB)__$(SPEC_K1).lib $(SPEC_DDEPS)
	@mkdir -p $(SPECW)/vmap && $(DAMAGE) vmap $< $(SPECW)/vmap/$(notdir $<)
	@$(CHECK) $(SPECCHK)/mut_vmap $(MUTFAIL) $(SPECUSE) liberty $(SPECW)/vmap/$(notdir $<)
	@touch $@
# one timing derate 0.01 larger in what the block STA held
$(SPECCHK)/mut_derate.done: $(R)/block/sta.done $(SPEC_DDEPS)
	@rm -rf $(SPECW)/derate && mkdir -p $(SPECW)/derate && cp $(BW)/sta/corners.txt $(SPECW)/derate/
	@$(DAMAGE) derate $(BW)/sta/in_use.sdc $(SPECW)/derate/in_use.sdc
	@$(CHECK) $(SPECCHK)/mut_derate $(MUTFAIL) $(SPECUSE) sta $(SPECW)/derate
	@touch $@
# one corner's temperature 1 C higher: in a Liberty (nom and operating conditions) ...
$(SPECCHK)/mut_temp_lib.done: liberty/$(LIB)__$(SPEC_K1).lib $(SPEC_DDEPS)
	@mkdir -p $(SPECW)/temp && $(DAMAGE) templib $< $(SPECW)/temp/$(notdir $<)
	@$(CHECK) $(SPECCHK)/mut_temp_lib $(MUTFAIL) $(SPECUSE) liberty $(SPECW)/temp/$(notdir $<)
	@touch $@
# ... and in one deck the characteriser ran
$(SPECCHK)/mut_temp_char.done: $(B)/$(SPEC_MUTCELL)/char/$(SPEC_K1).json $(SPEC_DDEPS)
	@rm -rf $(SPECW)/tempchar && mkdir -p $(SPECW)/tempchar/$(SPEC_MUTCELL)/char
	@cp -r $(B)/$(SPEC_MUTCELL)/char/*.json $(B)/$(SPEC_MUTCELL)/char/*_runs $(SPECW)/tempchar/$(SPEC_MUTCELL)/char/
	@d=$(SPECW)/tempchar/$(SPEC_MUTCELL)/char/$(SPEC_K1)_runs/a_s0.spice; $(DAMAGE) tempdeck $$d $$d
	@$(CHECK) $(SPECCHK)/mut_temp_char $(MUTFAIL) $(SPECUSE) char $(SPECW)/tempchar/$(SPEC_MUTCELL)
	@touch $@
# the parasitic corners of the first two library corners of the block STA swapped
$(SPECCHK)/mut_rcswap.done: $(R)/block/sta.done $(SPEC_DDEPS)
	@rm -rf $(SPECW)/rcswap && mkdir -p $(SPECW)/rcswap && cp $(BW)/sta/in_use.sdc $(SPECW)/rcswap/
	@$(DAMAGE) rcswap $(BW)/sta/corners.txt $(SPECW)/rcswap/corners.txt
	@$(CHECK) $(SPECCHK)/mut_rcswap $(MUTFAIL) $(SPECUSE) sta $(SPECW)/rcswap
	@touch $@

.PHONY: test-spec
test-spec: $(foreach t,$(SPEC_TESTS),$(SPECCHK)/$(t).done)
STAGES += spec
