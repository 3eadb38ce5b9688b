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
SPEC_DEPS := $(SPEC) scripts/checks/spec_use.py

$(SPECCHK)/liberty.done: $(wildcard liberty/*.lib) $(SPEC_DEPS)
	@$(CHECK) $(SPECCHK)/liberty $(SPECUSE) liberty $(wildcard liberty/*.lib)
	@touch $@
$(SPECCHK)/libset.done: $(wildcard liberty/*.lib) $(SPEC_DEPS)
	@$(CHECK) $(SPECCHK)/libset $(SPECUSE) libset liberty
	@touch $@
$(SPECCHK)/char.done: $(foreach k,$(LIBCORNERS),$(foreach c,$(CELLS),$(B)/$(c)/char/$(k).json)) $(SPEC_DEPS)
	@$(CHECK) $(SPECCHK)/char $(SPECUSE) char $(foreach c,$(CELLS),$(B)/$(c))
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

# ---- damaged copies: each must be rejected
MUTFAIL := scripts/checks/expect_fail.sh
# the SDC clock period one unit longer
$(SPECCHK)/mut_period.done: $(BLK_SDC) $(BW)/flow.done $(SPEC_DEPS)
	@mkdir -p $(SPECW)
	@sed -E 's/(-period [0-9.]+)/\11/' $(BLK_SDC) >$(SPECW)/period.sdc; ! cmp -s $(BLK_SDC) $(SPECW)/period.sdc
	@$(CHECK) $(SPECCHK)/mut_period $(MUTFAIL) $(SPECUSE) sdc $(SPECW)/period.sdc $(BRES)/6_final.v ulvls_demo
	@touch $@
# one voltage_map (VDDL) 10 mV higher in the committed Liberty of the first corner
$(SPECCHK)/mut_vmap.done: liberty/$(LIB)__$(SPEC_K1).lib $(SPEC_DEPS)
	@mkdir -p $(SPECW)
	@python3 -c 'import re,sys; t=open(sys.argv[1]).read(); n=re.sub(r"(voltage_map \(\"VDDL\", )([0-9.]+)", lambda m: m.group(1)+"%g" % (float(m.group(2))+0.01), t, count=1); assert n!=t; open(sys.argv[2],"w").write(n)' \
	    $< $(SPECW)/$(LIB)__$(SPEC_K1).lib
	@$(CHECK) $(SPECCHK)/mut_vmap $(MUTFAIL) $(SPECUSE) liberty $(SPECW)/$(LIB)__$(SPEC_K1).lib
	@touch $@
# one timing derate 0.01 larger in what the block STA held
$(SPECCHK)/mut_derate.done: $(R)/block/sta.done $(SPEC_DEPS)
	@rm -rf $(SPECW)/derate; mkdir -p $(SPECW)/derate; cp $(BW)/sta/corners.txt $(SPECW)/derate/
	@python3 -c 'import re,sys; t=open(sys.argv[1]).read(); n=re.sub(r"(set_timing_derate -late )([0-9.]+)", lambda m: m.group(1)+"%.4f" % (float(m.group(2))+0.01), t, count=1); assert n!=t; open(sys.argv[2],"w").write(n)' \
	    $(BW)/sta/in_use.sdc $(SPECW)/derate/in_use.sdc
	@$(CHECK) $(SPECCHK)/mut_derate $(MUTFAIL) $(SPECUSE) sta $(SPECW)/derate
	@touch $@
# one corner's temperature 1 C higher: in a Liberty (nom and operating conditions) ...
$(SPECCHK)/mut_temp_lib.done: liberty/$(LIB)__$(SPEC_K1).lib $(SPEC_DEPS)
	@mkdir -p $(SPECW)/temp
	@python3 -c 'import re,sys; t=open(sys.argv[1]).read(); n=re.sub(r"((?:nom_)?temperature : )([-0-9.]+)", lambda m: m.group(1)+"%g" % (float(m.group(2))+1), t); assert n!=t; open(sys.argv[2],"w").write(n)' \
	    $< $(SPECW)/temp/$(LIB)__$(SPEC_K1).lib
	@$(CHECK) $(SPECCHK)/mut_temp_lib $(MUTFAIL) $(SPECUSE) liberty $(SPECW)/temp/$(LIB)__$(SPEC_K1).lib
	@touch $@
# ... and in one deck the characteriser ran
$(SPECCHK)/mut_temp_char.done: $(B)/$(SPEC_MUTCELL)/char/$(SPEC_K1).json $(SPEC_DEPS)
	@rm -rf $(SPECW)/tempchar; mkdir -p $(SPECW)/tempchar/$(SPEC_MUTCELL)/char
	@cp -r $(B)/$(SPEC_MUTCELL)/char/*.json $(B)/$(SPEC_MUTCELL)/char/*_runs $(SPECW)/tempchar/$(SPEC_MUTCELL)/char/
	@d=$$(ls $(SPECW)/tempchar/$(SPEC_MUTCELL)/char/$(SPEC_K1)_runs/*.spice | head -1); \
	    python3 -c 'import re,sys; t=open(sys.argv[1]).read(); n=re.sub(r"^(\.temp )([-0-9.]+)", lambda m: m.group(1)+"%g" % (float(m.group(2))+1), t, count=1, flags=re.M); assert n!=t; open(sys.argv[1],"w").write(n)' $$d
	@$(CHECK) $(SPECCHK)/mut_temp_char $(MUTFAIL) $(SPECUSE) char $(SPECW)/tempchar/$(SPEC_MUTCELL)
	@touch $@
# the parasitic corners of the first two library corners of the block STA swapped
$(SPECCHK)/mut_rcswap.done: $(R)/block/sta.done $(SPEC_DEPS)
	@rm -rf $(SPECW)/rcswap; mkdir -p $(SPECW)/rcswap; cp $(BW)/sta/in_use.sdc $(SPECW)/rcswap/
	@python3 -c 'import sys; L=open(sys.argv[1]).read().splitlines(); i=[k for k,l in enumerate(L) if l.startswith("corner ")][:2]; a,b=(L[k].split() for k in i); \
	    a[3],b[3],a[5],b[5]=b[3],a[3],b[5],a[5]; assert a[3]!=b[3]; L[i[0]],L[i[1]]=" ".join(a)," ".join(b); open(sys.argv[2],"w").write("\n".join(L)+"\n")' \
	    $(BW)/sta/corners.txt $(SPECW)/rcswap/corners.txt
	@$(CHECK) $(SPECCHK)/mut_rcswap $(MUTFAIL) $(SPECUSE) sta $(SPECW)/rcswap
	@touch $@

.PHONY: test-spec
test-spec: $(foreach t,$(SPEC_TESTS),$(SPECCHK)/$(t).done)
STAGES += spec
