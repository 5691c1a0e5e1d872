# Rinwin build and runs

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
BUILD := build
CORNER ?= tt
SIGNOFF_CONFIG := signoff/rinwin.toml
JOBS ?= $(shell nproc)

.PHONY: all build meas rtl unit-test rtl-test logic-test test signoff blocks model loop loop-full counter-full table lock clean

# Run the main job: tt block benches, the loop model and the transistor loop
all: build blocks model loop table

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

# Run the block benches at one corner
blocks: build
	mkdir -p $(BUILD)/runs
	for bench in dco tdc counter noise; do \
	    signoff sim $(SIGNOFF_CONFIG) $$bench --corner $(CORNER) | tee $(BUILD)/runs/$$bench.$(CORNER).txt || exit 1; \
	done

# Run the model bench at one corner: characterisation, fit, cold starts, bandwidth, jitter
model: build
	mkdir -p $(BUILD)/runs
	signoff sim $(SIGNOFF_CONFIG) model --corner $(CORNER) | tee $(BUILD)/runs/model.$(CORNER).txt

# Run the 28-cycle transistor loop at one corner, as CI does at each
loop: build
	mkdir -p $(BUILD)/runs
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER) | tee $(BUILD)/runs/loop.$(CORNER).txt

# Run the 100-cycle transistor loop at tt, about two hours, with doubled time-outs
loop-full: build
	mkdir -p $(BUILD)/runs
	LOOP_CYCLES=100 signoff sim benches/loop_full.toml loop --corner tt | tee $(BUILD)/runs/loop-full.tt.txt

# Run the full 12-bit count and hold at ss, about 50 minutes
counter-full: build
	mkdir -p $(BUILD)/runs
	COUNTER_MODE=full signoff sim benches/counter_full.toml counter --corner ss | tee $(BUILD)/runs/counter.ss.txt

# Print what the runs measured
table:
	@for file in $(BUILD)/runs/*.txt; do echo "== $$file"; cat "$$file"; done

# Compare the locked limits
lock:
	signoff lock

signoff: build
	signoff run $(SIGNOFF_CONFIG)

test: unit-test rtl-test signoff

clean:
	rm -rf $(BUILD)
