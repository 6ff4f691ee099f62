# ------------------------------------------------------------------------------
# Makefile  Default libraries, tests and sign-off
# ------------------------------------------------------------------------------

TCLSH   ?= tclsh
JOBS    ?= 0
CORNERS := tt_1p20V_25C
LIBS    := $(foreach corner,$(CORNERS),build/lib/$(corner)/omniarc_sg13g2_$(corner).lib)

.PHONY: libs test unit signoff pending clean

# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------

libs:
	@for corner in $(CORNERS); do \
	    $(TCLSH) bin/omniarc-scan lib --corner $$corner -j $(JOBS) || exit 1; \
	done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(TCLSH) tests/all.tcl

signoff: libs
	signoff run signoff/omniarc.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: libs
	$(MAKE) pending
	signoff run signoff/omniarc.toml
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
