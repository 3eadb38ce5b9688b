# Stage "reports" (issue 14): reports/compare_kit.md against an independent
# bench, scripts/bench/kit_compare.py (its own decks, stimulus and measurement;
# no code of scripts/report_compare_kit.py, scripts/sim/ or scripts/char/).
# sim: every simulated figure re-run at the report's stated conditions into
# build/bench/compare_kit/sim.json, again only when the R+C netlists, the
# report, the bench or the spec change; check: every figure of the report
# against it (relative error within the spec's tolerance bench_report, check
# reports; areas re-read from the layout, exact). Copies of the report with one
# figure doubled must fail the check: one copy per kind of figure (through
# expect_fail.sh), and every figure doubled alone (kit_compare.py every).
RPTCHK    := $(R)/reports
RPTB      := $(B)/bench/compare_kit
RPTPY     := python3 scripts/bench/kit_compare.py
RPT_MD    := reports/compare_kit.md
RPT_SRC   := scripts/bench/kit_compare.py scripts/bench/ngs.py $(SPEC) $(KIT_MODELS)
RPT_KINDS := delay energy leakage fo4 ratio area vmin target
RPT_CHK   := $(RPT_MD) $(RPTB)/sim.json $(foreach c,$(SHIFT),$(B)/$(c)/$(c).gds) spec/unmet.yaml $(RPT_SRC)

$(RPTB)/sim.json: $(RPT_MD) $(foreach c,$(SHIFT),$(B)/$(c)/$(c)_rc.spice) $(RPT_SRC)
	@mkdir -p $(RPTB)
	@$(CHECK) $(RPTCHK)/sim $(RPTPY) sim $(RPT_MD) $@

$(RPTCHK)/compare_kit.done: $(RPT_CHK)
	@$(CHECK) $(RPTCHK)/compare_kit $(RPTPY) check $(RPT_MD) $(RPTB)/sim.json
	@touch $@
# the first figure of each kind doubled in a copy: the check must reject it
$(RPTCHK)/doubled_%.done: $(RPT_CHK) scripts/checks/expect_fail.sh
	@mkdir -p $(RPTB)/doubled
	@$(CHECK) $(RPTCHK)/doubled_$* bash -c '$(RPTPY) double $(RPT_MD) $* $(RPTB)/doubled/$*.md && \
	    scripts/checks/expect_fail.sh $(RPTPY) check $(RPTB)/doubled/$*.md $(RPTB)/sim.json'
	@touch $@
$(RPTCHK)/every.done: $(RPT_CHK)
	@$(CHECK) $(RPTCHK)/every $(RPTPY) every $(RPT_MD) $(RPTB)/sim.json
	@touch $@

# the report is what its command writes at this checkout: the sha256 of every
# input it records (spec: reports) equals this checkout's (scripts/checks/report_inputs.py);
# a copy with one recorded digest changed must fail
$(RPTCHK)/inputs.done: $(RPT_MD) $(foreach c,$(SHIFT),$(B)/$(c)/$(c)_rc.spice) lef/$(LIB).lef spec/unmet.yaml \
        scripts/report_compare_kit.py scripts/sim/kitbench.py scripts/sim/spice.py scripts/checks/report_inputs.py $(SPEC) $(KIT_MODELS)
	@$(CHECK) $(RPTCHK)/inputs python3 scripts/checks/report_inputs.py $(RPT_MD) $(RPTB)/inputs
	@$(CHECK) $(RPTCHK)/inputs_stale sh -c 'python3 scripts/checks/report_inputs.py stale $(RPT_MD) $(RPTB)/inputs/compare_kit.md \
	    && scripts/checks/expect_fail.sh python3 scripts/checks/report_inputs.py $(RPTB)/inputs/compare_kit.md $(RPTB)/inputs'
	@touch $@

.PHONY: test-reports
test-reports: $(RPTCHK)/inputs.done $(RPTCHK)/compare_kit.done $(foreach k,$(RPT_KINDS),$(RPTCHK)/doubled_$(k).done) $(RPTCHK)/every.done
STAGES += reports
