# ------------------------------------------------------------------------------
# Makefile  Default libraries, tests and sign-off
# ------------------------------------------------------------------------------

# JOBS is the number of ngspice sessions side by side; left empty, the
# tool runs one a core. tt_1p20V_25C comes first, because the lowest-supply
# search measures its slew factors against that library. tt_0p26V_m40C is
# the grid's bottom at -40 C, as config/grid.tcl records it.
TCLSH   ?= tclsh
JOBS    ?=
CORNERS := tt_1p20V_25C tt_1p50V_25C ss_1p08V_125C ff_1p32V_m40C tt_1p20V_m40C tt_1p20V_125C \
           tt_0p26V_m40C

.PHONY: libs grid release axes vmin dropped mapping chain paths histograms test unit signoff pending clean

# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------

libs:
	@for corner in $(CORNERS); do \
	    $(TCLSH) bin/omniarc-scan lib --corner $$corner $(if $(JOBS),-j $(JOBS)) || exit 1; \
	done

# Every cell at every grid corner of config/grid.tcl is one job, run through
# mk/jobs.mk, and each grid library is then written from the cache.
GRID_LIST := build/grid/jobs.txt

grid:
	$(TCLSH) bin/omniarc-scan jobs --grid --out $(GRID_LIST)
	$(MAKE) -f mk/jobs.mk LIST=$(GRID_LIST) -j $(or $(JOBS),$(shell nproc))
	@for corner in $$(awk '{print $$5}' $(GRID_LIST) | uniq); do \
	    $(TCLSH) bin/omniarc-scan lib --corner $$corner $(if $(JOBS),-j $(JOBS)) || exit 1; \
	    $(TCLSH) bin/omniarc-scan dropped --corner $$corner || exit 1; \
	done

# The release's sign-off judges the grid and the kit's corners.
release: libs grid
	signoff run signoff/omniarc-grid.toml

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The search runs again at -40 C and fails when it finds another bottom
# than config/grid.tcl records.
vmin:
	$(TCLSH) bin/omniarc-scan vmin --temp -40 --check $(if $(JOBS),-j $(JOBS))

dropped:
	@for corner in $(CORNERS); do \
	    $(TCLSH) bin/omniarc-scan dropped --corner $$corner || exit 1; \
	done

# Every library is mapped, and the target fails after the last one when
# any of them failed or when there is none.
mapping:
	@libraries="$(wildcard build/lib/*/omniarc_sg13g2_*.lib)"; \
	if [ -z "$$libraries" ]; then \
	    echo "mapping: no library build/lib/*/omniarc_sg13g2_*.lib" >&2; exit 1; \
	fi; \
	status=0; \
	for library in $$libraries; do \
	    $(TCLSH) bin/omniarc-scan map --lib $$library || status=1; \
	done; \
	exit $$status

# Runs one omniarc-scan command at every corner that has a library, and
# fails after the last one when any of them failed or when there is none.
define each_corner
	@libraries="$(wildcard build/lib/*/omniarc_sg13g2_*.lib)"; \
	if [ -z "$$libraries" ]; then \
	    echo "$(1): no library build/lib/*/omniarc_sg13g2_*.lib" >&2; exit 1; \
	fi; \
	status=0; \
	for library in $$libraries; do \
	    corner=$$(basename $$(dirname $$library)); \
	    $(TCLSH) bin/omniarc-scan $(1) --corner $$corner $(if $(JOBS),-j $(JOBS)) || status=1; \
	done; \
	exit $$status
endef

# The timed chain, and the short paths and the seven-stage path.
chain:
	$(call each_corner,chain)

paths:
	$(call each_corner,paths)

# The committed reports/kit-histograms.md names the run that made it, so
# CI writes its own copy into build/ to show that the generator runs.
histograms:
	$(TCLSH) bin/omniarc-scan histograms --run "signoff run of this make test" \
	    --out build/kit-histograms.md

unit:
	$(TCLSH) tests/all.tcl

signoff: libs
	signoff run signoff/omniarc.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: libs
	$(MAKE) pending
	$(MAKE) vmin
	$(MAKE) dropped
	$(MAKE) mapping
	$(MAKE) chain
	$(MAKE) paths
	signoff run signoff/omniarc.toml
	$(MAKE) histograms
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
