# =============================================================================
# Makefile   Benches, tests and sign-off of ka_driver
# =============================================================================

CONFIG  := signoff/ka_driver.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise power transient stability compression
TCLSH   ?= tclsh

.PHONY: all table test unit signoff pending clean

all: test

# -----------------------------------------------------------------------------
# Main benches at the typical corner
# -----------------------------------------------------------------------------
# A bench with a missed row still prints its table; the exit status is set
# once every bench has run.
table:
	@status=0; \
	for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done; \
	for bench in $(BENCHES); do \
	    cat build/signoff/ka_driver.sim.$$bench/spec/table.md || status=1; \
	done; \
	exit $$status

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: unit signoff pending

unit:
	$(TCLSH) tests/all.tcl

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
