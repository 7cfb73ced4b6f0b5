# =============================================================================
# Makefile   Benches, tests and sign-off of ka_driver
# =============================================================================

SHELL   := /bin/bash
CONFIG  := signoff/ka_driver.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise power transient stability compression model detector loading
TCLSH   ?= tclsh
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2

CROSSED := fast_hot_low,fast_hbt_slow_passives,slow_hbt_fast_passives

.PHONY: all table test unit signoff pending crossed layout extract logic flow logic-smoke layout-png step-sweep detector-sweep datasheet clean

all: test

# -----------------------------------------------------------------------------
# Main benches at the typical corner
# -----------------------------------------------------------------------------
# The benches run side by side in one signoff sim. A missed row that stands
# in signoff/pending is printed as open with its reason; any other miss, and
# any row that a bench could not measure, makes the target fail.
JOBS ?= $(shell nproc)

table: extract logic
	@signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) --out build/table 2>&1 | tee build/table.log; \
	status=$${PIPESTATUS[0]}; \
	if [ $$status -gt 1 ]; then exit $$status; fi; \
	cat build/table/spec/table.md && \
	$(TCLSH) meas/open_rows.tcl build/table.log signoff/pending

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# The kit's PCells load only through KLAYOUT_PATH and only without -b. The
# kit's PCell library writes each preprocessed PCell to one fixed name in
# the temporary folder and deletes it after loading, so two builds at once
# (two planted faults) take each other's files; each build gets its own.

layout:
	@tmp=$$(mktemp -d) && \
	TMPDIR=$$tmp $(KLAYOUT) -r layout/ka_driver_core.py -rd out=build/gds; \
	status=$$?; rm -rf $$tmp; exit $$status

# The amplifier's benches simulate the reduced netlist, in which parallel MOS
# fingers are merged and shorted dummies dropped (layout/reduce.tcl). That
# extraction holds capacitance only. The stage straps' resistances come from
# a second, RC extraction (layout/straps.tcl), and the top level places them
# in series at the HBT terminals.
extract: layout
	signoff extract signoff/ka_driver_core.toml ka_driver_core
	$(TCLSH) layout/reduce.tcl build/extracted/ka_driver_core.spice build/extracted/ka_driver_core.reduced.spice
	signoff extract layout/ka_driver_core_rc.toml ka_driver_core --to build/extracted/rc
	$(TCLSH) layout/straps.tcl build/extracted/rc/ka_driver_core.spice build/extracted/ka_driver_core.straps.sp

layout-png: layout
	$(KLAYOUT) -r layout/render.py -rd gds=build/gds/ka_driver_core.gds \
	    -rd png=doc/ka_driver_core.png -rd width=900

# -----------------------------------------------------------------------------
# Range logic for ngspice's d_cosim
# -----------------------------------------------------------------------------
# Only the first top-level module is connected, so the logic is compiled
# alone. The benches name the image as $ROOT/build/range_ctrl/range_ctrl.vvp.
LOGIC := build/range_ctrl/range_ctrl.vvp

logic: $(LOGIC)

$(LOGIC): rtl/range_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/range_ctrl.sv

# The kit's OpenROAD flow on the logic, into build/flow. flow is phony,
# because the folder of that name would make it look up to date.
flow:
	$(TCLSH) flow/flow.tcl

# Loop decisions at hold 0 between the kit's cells. The corners run one at a
# time, because signoff sim wants a deck run at several corners to use vdd,
# and the logic runs on vddd alone. The deck counts its own misses, and a
# run that prints no count fails.
SMOKE_RUNS := build/signoff/logic.sim.range_ctrl_smoke/spec/range_ctrl_smoke

logic-smoke: logic
	@for corner in tt slow_hot slow_cold fast_cold; do \
	    signoff sim benches/logic.toml range_ctrl_smoke --corner $$corner || exit 1; \
	    grep -Eq '^smoke_misses = 0\.0+e\+00$$' $(SMOKE_RUNS)/$$corner/run.log || \
	        { echo "range_ctrl_smoke misses at $$corner"; exit 1; }; \
	done

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
# The Tcl suite runs on one thread beside sign-off, which takes the other
# cores, and its log is printed when both have ended. Every configuration is
# signed off even when an earlier one fails.
test:
	@mkdir -p build; \
	$(MAKE) --no-print-directory unit > build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$unit || status=1; \
	echo "== Tcl tests (build/unit.log)"; cat build/unit.log; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	$(TCLSH) tests/all.tcl

signoff: extract logic
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# -----------------------------------------------------------------------------
# Crossed corners, outside CI
# -----------------------------------------------------------------------------
# Every bench once at each crossing of benches/crossed.toml, mismatch left out.
crossed: extract
	signoff sim benches/crossed.toml $(BENCHES) --corner $(CROSSED) --samples 0 -j 3 \
	    --out build/signoff/crossed

# -----------------------------------------------------------------------------
# Range step against the two mirror ratios, recorded in doc/step_sweep.csv
# -----------------------------------------------------------------------------
# A sweep point whose operating point fails is recorded as failed, the rest
# is written, and the target then exits with the simulation's status.
SWEEP_CORNERS := tt,slow_hot,slow_cold,fast_cold
comma         := ,
SWEEP_RUNS    := build/step_sweep/spec/step_sweep

step-sweep: extract
	@status=0; \
	signoff sim benches/sweep.toml step_sweep --corner $(SWEEP_CORNERS) --samples 0 -j 3 --out build/step_sweep || status=1; \
	{ echo "# made by: make step-sweep (benches/step_sweep.sp on the schematic, high range with iref2/ratio2 and iref3/ratio3)"; \
	  echo "corner,ratio2,ratio3,ic2_ma,ic3_ma,gain28_db,step265_db,step28_db,step315_db"; \
	  for corner in $(subst $(comma), ,$(SWEEP_CORNERS)); do \
	      awk -v corner=$$corner 'NR > 1 && NF < 8 { printf "%s,%s,%s,failed,failed,failed,failed,failed,failed\n", corner, $$1, $$2; next } \
	          NR > 1 { printf "%s,%s,%s,%.3f,%.3f,%.2f,%.2f,%.2f,%.2f\n", corner, $$1, $$2, $$3, $$4, $$5, $$6, $$7, $$8 }' \
	          $(SWEEP_RUNS)/$$corner/step_sweep.dat || exit 1; \
	  done; } > $(SWEEP_RUNS)/step_sweep.csv || exit 1; \
	cp $(SWEEP_RUNS)/step_sweep.csv doc/step_sweep.csv; \
	exit $$status

# -----------------------------------------------------------------------------
# Detector thresholds over mismatch, recorded in doc/detector_sweep.csv
# -----------------------------------------------------------------------------
# A stepped 28 GHz tone on the detector alone at tt, nominal and over 30
# mismatch samples. Each threshold is the level at m1 of the first step at
# which the comparator reads strong, and the hysteresis is counted in input
# level with the 1.3 dB shift of m1 between ranges taken off. The nominal
# run's rise of vdet against the level at m1 is written to
# doc/detector_curve.csv, from which benches/detector.sp takes its table.
# A sample whose run fails or never trips is recorded as failed.
DETECTOR_RUNS := build/detector_sweep/spec/detector_sweep
DETECTOR_TRIPS := 'NR > 1 && $$5 > 0.6 && !($$1 in trip) { trip[$$1] = 8.685889638*log($$3/1000); rise[$$1] = $$4; ripple[$$1] = $$6 } \
	END { if (NR == 43 && (1 in trip) && (0 in trip)) printf "%.2f,%.2f,%.2f,%.2f,%.2f,%.3f,%.3f\n", trip[1], trip[0], rise[1], rise[0], trip[1] - trip[0] - 1.3, ripple[1], ripple[0]; \
	      else print "failed,failed,failed,failed,failed,failed,failed" }'

detector-sweep:
	@status=0; \
	signoff sim benches/sweep.toml detector_sweep --corner tt --samples 0 --out build/detector_nominal || status=1; \
	signoff sim benches/sweep.toml detector_sweep --corner tt --samples 30 -j 3 --out build/detector_sweep || status=1; \
	{ echo "# made by: make detector-sweep (benches/detector_sweep.sp, nominal block at tt)"; \
	  echo "state,m1_mv,m1_dbv,rise_mv"; \
	  awk 'NR > 1 { printf "%s,%.2f,%.2f,%.2f\n", $$1, $$3, 8.685889638*log($$3/1000), $$4 }' \
	      build/detector_nominal/spec/detector_sweep/tt/detector_sweep.dat || exit 1; } > doc/detector_curve.csv || status=1; \
	{ echo "# made by: make detector-sweep (benches/detector_sweep.sp, 30 mismatch samples at tt, levels at m1 in dBV)"; \
	  echo "sample,upper_dbv,lower_dbv,upper_rise_mv,lower_rise_mv,hysteresis_db,upper_ripple_mv,lower_ripple_mv"; \
	  for sample in $$(seq 1 30); do \
	      file=$(DETECTOR_RUNS)/tt_sample_$$sample/detector_sweep.dat; \
	      printf "%s," $$sample; \
	      if [ -f $$file ]; then awk $(DETECTOR_TRIPS) $$file; else echo "failed,failed,failed,failed,failed,failed,failed"; fi; \
	  done; } > build/detector_sweep.csv; \
	cp build/detector_sweep.csv doc/detector_sweep.csv; \
	exit $$status

# -----------------------------------------------------------------------------
# Datasheet plots and table, outside CI
# -----------------------------------------------------------------------------
# Drawn from the last full sign-off run; needs gnuplot (gnuplot-nox). RUN
# names that run in every generated table, for example its commit.
datasheet:
	$(TCLSH) doc/plots.tcl build/signoff/ka_driver $(if $(RUN),-label "$(RUN)")

clean:
	rm -rf build
