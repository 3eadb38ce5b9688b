# make release: a versioned archive of every view of every shipped cell
# (LEF, Liberty of every corner, Verilog, GDS, SPICE netlists, README,
# reports, spec) into $(RELEASE_DIR); refused, with one line naming the list,
# while spec/unmet.yaml holds a row (a figure not yet met or a promised item
# not built).
# Stage "release": it refuses now, and a copy of the repository with an empty
# unmet list builds the archive, which holds every view of every cell
# (scripts/checks/release_test.sh, scripts/release.py check).
VERSION     := $(shell $(SPECPY) get version)
RELEASE_DIR ?= $(B)/release
REL_CELLS   := $(CELLS) $(BANKS)
ifneq ($(filter release,$(MAKECMDGOALS)),)
UNMET_N := $(shell python3 scripts/unmet.py count)
ifneq ($(UNMET_N),0)
$(error release refused: spec/unmet.yaml lists $(UNMET_N) row(s): figures not yet met and promised items not built (python3 scripts/unmet.py print))
endif
endif
.PHONY: release test-release
release: all
	@python3 scripts/release.py build $(RELEASE_DIR)/$(LIB)-$(VERSION).tar.gz $(B) $(REL_CELLS)

$(R)/release/%.done: scripts/checks/release_test.sh scripts/release.py scripts/unmet.py spec/unmet.yaml mk/80_release.mk
	@$(CHECK) $(R)/release/$* scripts/checks/release_test.sh $* $(B)/checks/release/$* "$(REL_CELLS)"
	@touch $@
test-release: $(R)/release/refuse.done $(R)/release/build.done
STAGES += release
