# =============================================================================
# Makefile   Benches, tests and sign-off of ka_driver
# =============================================================================

CONFIG  := signoff/ka_driver.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise power transient stability compression
TCLSH   ?= tclsh
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2

CROSSED := fast_hot_low,fast_hbt_slow_passives,slow_hbt_fast_passives

.PHONY: all table test unit signoff pending crossed layout layout-png clean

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
# Layout
# -----------------------------------------------------------------------------
# The kit's PCells load only through KLAYOUT_PATH and only without -b.

layout:
	$(KLAYOUT) -r layout/ka_driver_core.py -rd out=build/gds

layout-png: layout
	$(KLAYOUT) -r layout/render.py -rd gds=build/gds/ka_driver_core.gds \
	    -rd png=doc/ka_driver_core.png -rd width=900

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

# -----------------------------------------------------------------------------
# Crossed corners, outside CI
# -----------------------------------------------------------------------------
# Every bench once at each crossing of benches/crossed.toml, mismatch left out.
crossed:
	signoff sim benches/crossed.toml $(BENCHES) --corner $(CROSSED) --samples 0 -j 3 \
	    --out build/signoff/crossed

clean:
	rm -rf build
