# Rinwin build and runs

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
BUILD := build
CORNER ?= tt
SIGNOFF_CONFIG := signoff/rinwin.toml
WIRES_CONFIG := signoff/rinwin-wires.toml
JOBS ?= $(shell nproc)
CROSSINGS_JOBS ?= 2

.PHONY: all build meas rtl unit-test rtl-test logic-test test signoff model cold-starts loop loop-full loop-wires spur spur-shared counter-full crossings crossings-limits wires-limits table lock flow plots-layout clean

# Run the main job: every bench at one corner, then the table
#   The benches run side by side, each into a folder of its own. A bench that misses a row
#   or fails does not stop the others; the job names it after the table and exits non-zero.
STAGES := dco tdc counter noise model loop spur

all: build
	@mkdir -p $(BUILD)/runs
	@echo "make: running $(STAGES) at $(CORNER) side by side, about 15 minutes on eight cores" >&2
	@failed=""; pids=""; \
	for stage in $(STAGES); do \
	    signoff sim $(SIGNOFF_CONFIG) $$stage --corner $(CORNER) --out $(BUILD)/runs/$$stage \
	        > $(BUILD)/runs/$$stage.$(CORNER).txt 2>&1 & pids="$$pids $$!"; \
	done; \
	set -- $$pids; \
	for stage in $(STAGES); do \
	    if wait $$1; then echo "make: $$stage passed" >&2; else echo "make: $$stage did not pass" >&2; failed="$$failed $$stage"; fi; \
	    shift; \
	done; \
	$(MAKE) --no-print-directory table; \
	if [ -n "$$failed" ]; then echo "make: stages that did not pass at $(CORNER):$$failed (their logs are in $(BUILD)/runs)"; exit 1; fi; \
	echo "make: every stage passed at $(CORNER)"

build: meas rtl

# Build the C++ measurements and the loop model
meas:
	@echo "building rinwin-meas and rinwin-model" >&2
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/model -j $(JOBS)
	mkdir -p $(BUILD)/bin
	cp $(BUILD)/model/rinwin-meas $(BUILD)/model/rinwin-model $(BUILD)/bin/

# Build the control harness for co-simulation
rtl:
	bash benches/harness.sh $(BUILD)/rtl

unit-test: meas
	ctest --test-dir $(BUILD)/model --output-on-failure

rtl-test:
	bash tests/rtl/run.sh $(BUILD)/rtl

# Close the control's loops around the model
logic-test:
	bash tests/logic/run.sh $(BUILD)/logic

# Run the model bench at one corner: characterisation, fit, cold starts, bandwidth, jitter
model: build
	mkdir -p $(BUILD)/runs
	signoff sim $(SIGNOFF_CONFIG) model --corner $(CORNER) --out $(BUILD)/runs/model | tee $(BUILD)/runs/model.$(CORNER).txt

# Count the noisy cold starts that fail at each corner, every N from 32 start phases and four seed sets
#   Each corner takes the fit of its own model bench run (make model CORNER=...). A model bench run
#   replaces build/runs/model, so this target first keeps the fit it finds there in
#   build/cold-starts/fits, one file a corner. A corner without a kept fit, or a fit without the
#   noise bench's figures, stops the target.
COLD_CORNERS ?= tt ss ff
COLD_SEEDS := 1000 2000 3000 4000
COLD_FITS ?= $(BUILD)/cold-starts/fits

cold-starts: meas
	@mkdir -p $(COLD_FITS); \
	for fit in $(BUILD)/runs/model/spec/model/*/params.txt; do \
	    [ -f "$$fit" ] || continue; \
	    corner=$$(basename $$(dirname $$fit)); \
	    echo "make: keeping the model bench fit at $$corner from $$fit" >&2; \
	    cp $$fit $(COLD_FITS)/$$corner.txt; \
	done; \
	missing=""; for corner in $(COLD_CORNERS); do \
	    [ -f $(COLD_FITS)/$$corner.txt ] || missing="$$missing $$corner"; \
	done; \
	if [ -n "$$missing" ]; then echo "make: no model bench fit kept for:$$missing (run make model CORNER=... and then this target)" >&2; exit 1; fi; \
	summary=""; \
	for corner in $(COLD_CORNERS); do \
	    starts=0; failed=0; \
	    for seed in $(COLD_SEEDS); do \
	        out=$(BUILD)/cold-starts/$$corner.seed$$seed; \
	        echo "make: cold starts at $$corner, seed set $$seed" >&2; \
	        if ! $(BUILD)/bin/rinwin-model cold --params $(COLD_FITS)/$$corner.txt --phases 32 --seed $$seed \
	                --noise on --count-failures on > $$out.txt 2> $$out.log; then \
	            tail -n 1 $$out.log >&2; echo "make: the cold run at $$corner, seed set $$seed failed, see $$out.log" >&2; exit 1; \
	        fi; \
	        grep 'failed start' $$out.log | sed "s/^cold: /make: $$corner: /" >&2 || true; \
	        set -- $$(awk '$$1 == "cold_starts" {s = $$3} $$1 == "cold_starts_failed" {f = $$3} END {print s + 0, f + 0}' $$out.txt); \
	        [ "$$1" -gt 0 ] || { echo "make: the cold run at $$corner, seed set $$seed printed no starts" >&2; exit 1; }; \
	        starts=$$((starts + $$1)); failed=$$((failed + $$2)); \
	    done; \
	    summary="$$summary$$corner $$failed $$starts\n"; \
	done; \
	printf "$$summary" | while read corner failed starts; do \
	    echo "cold_starts_failed_$$corner = $$failed"; echo "cold_starts_$$corner = $$starts"; \
	done

# Run the 28-cycle transistor loop at one corner, as CI does at each
loop: build
	mkdir -p $(BUILD)/runs
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER) --out $(BUILD)/runs/loop | tee $(BUILD)/runs/loop.$(CORNER).txt

# Run the 100-cycle transistor loop at tt, about two hours, with doubled time-outs
loop-full: build
	mkdir -p $(BUILD)/runs
	LOOP_CYCLES=100 signoff sim benches/loop_full.toml loop --corner tt | tee $(BUILD)/runs/loop-full.tt.txt

# Run the 28-cycle transistor loop at tt with doubled wire loads, outside CI
loop-wires: build
	mkdir -p $(BUILD)/runs
	signoff sim benches/loop_wires.toml loop --corner tt --out $(BUILD)/runs/loop-wires | tee $(BUILD)/runs/loop-wires.tt.txt

# Run the reference spur bench at one corner, detector running and idle
spur: build
	mkdir -p $(BUILD)/runs
	signoff sim $(SIGNOFF_CONFIG) spur --corner $(CORNER) --out $(BUILD)/runs/spur | tee $(BUILD)/runs/spur.$(CORNER).txt

# Run the spur bench at tt with the detector on the DCO's supply domain, outside CI
spur-shared: build
	mkdir -p $(BUILD)/runs
	SPUR_SUPPLY=shared signoff sim $(SIGNOFF_CONFIG) spur --corner tt --out $(BUILD)/runs/spur-shared | tee $(BUILD)/runs/spur-shared.tt.txt

# Run the full 12-bit count and hold at ss, about 50 minutes
counter-full: build
	mkdir -p $(BUILD)/runs
	COUNTER_MODE=full signoff sim benches/counter_full.toml counter --corner ss | tee $(BUILD)/runs/counter.ss.txt

# Run the dco, tdc and counter benches at the four corner crossings, outside CI
#   Each run takes one core, two at a time by default (CROSSINGS_JOBS). The table of every row
#   at every crossing is printed and kept in build/crossings/table.md.
crossings: build crossings-limits
	CROSSINGS_JOBS=$(CROSSINGS_JOBS) bash benches/crossings.sh $(BUILD)/crossings

# Print the rows that the main job's runs judged
table:
	@missing=""; first=1; for stage in $(STAGES); do \
	    file=$(BUILD)/runs/$$stage/spec/table.md; \
	    if [ ! -f $$file ]; then missing="$$missing $$stage"; continue; fi; \
	    if [ $$first = 1 ]; then head -n 2 $$file; first=0; fi; \
	    tail -n +3 $$file; \
	done; \
	if [ -n "$$missing" ]; then echo "make: no table from:$$missing (see $(BUILD)/runs/STAGE.$(CORNER).txt)"; fi

# Take the control through the stock OpenROAD flow and time it at each corner
#   The run folder is made afresh whenever the RTL or the flow files change. FLOW_CORES sets
#   the flow's threads. The flow and power benches make this target under flock on
#   build/flow.lock, so that in CI the flow runs once and the second bench waits for it.
FLOW_CORES ?= 4
FLOW_SOURCES := $(wildcard rtl/*.sv) flow/config.mk flow/rinwin_control.sdc flow/signoff_timing.tcl flow/run.sh

flow: $(BUILD)/flow/flow.done

$(BUILD)/flow/flow.done: $(FLOW_SOURCES)
	NUM_CORES=$(FLOW_CORES) bash flow/run.sh $(BUILD)/flow
	touch $@

# Draw the routed control for the README
plots-layout: flow
	"$${PYTHON_EXE:?set PYTHON_EXE to a Python with klayout}" doc/plots/control_layout.py --flow $(BUILD)/flow

# Compare the locked limits
lock:
	signoff lock

# Check that the doubled-wire limits follow the specification's
wires-limits:
	python3 signoff/wires_limits.py --check

# Check that the crossing limits follow the specification's
crossings-limits:
	python3 signoff/crossings_limits.py --check

# Sign off both configurations
#   On six cores or more they run side by side, the doubled-wire one at a lower priority,
#   because the main configuration's loop benches leave most cores idle for their last
#   half hour. On fewer cores the lower-priority benches would wait past their time limits,
#   so the configurations run one after the other. Each log is printed when both are done.
signoff: build wires-limits crossings-limits
	@if [ $(JOBS) -ge 6 ]; then \
	    echo "make: signing off $(SIGNOFF_CONFIG) and $(WIRES_CONFIG) side by side on $(JOBS) cores" >&2; \
	    signoff run $(SIGNOFF_CONFIG) > $(BUILD)/signoff-main.log 2>&1 & main=$$!; \
	    nice -n 10 signoff run $(WIRES_CONFIG) > $(BUILD)/signoff-wires.log 2>&1 & wires=$$!; \
	    wait $$main; main_status=$$?; wait $$wires; wires_status=$$?; \
	else \
	    echo "make: signing off $(SIGNOFF_CONFIG), then $(WIRES_CONFIG), on $(JOBS) cores" >&2; \
	    signoff run $(SIGNOFF_CONFIG) > $(BUILD)/signoff-main.log 2>&1; main_status=$$?; \
	    signoff run $(WIRES_CONFIG) > $(BUILD)/signoff-wires.log 2>&1; wires_status=$$?; \
	fi; \
	echo "==== $(SIGNOFF_CONFIG) (exit $$main_status)"; cat $(BUILD)/signoff-main.log; \
	echo "==== $(WIRES_CONFIG) (exit $$wires_status)"; cat $(BUILD)/signoff-wires.log; \
	if [ $$main_status -ne 0 ] || [ $$wires_status -ne 0 ]; then \
	    echo "make: sign-off failed: $(SIGNOFF_CONFIG) exit $$main_status, $(WIRES_CONFIG) exit $$wires_status" >&2; exit 1; \
	fi

# Run the unit tests and sign off
#   The logic bench of the main configuration runs the RTL tests (tests/rtl/run.sh) itself,
#   so they are not run a second time here.
test: unit-test signoff

clean:
	rm -rf $(BUILD)
