# Rinwin build and runs

SHELL := /bin/bash
BUILD := build
CORNER ?= tt
SIGNOFF_CONFIG := signoff/rinwin.toml
JOBS ?= $(shell nproc)

.PHONY: all build meas rtl unit-test rtl-test test signoff blocks loop table lock clean

# Run the main job: tt block benches and the transistor loop
all: build blocks loop table

build: meas rtl

# Build the C++ measurements
meas:
	@echo "building rinwin-meas" >&2
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/model -j $(JOBS)
	mkdir -p $(BUILD)/bin
	cp $(BUILD)/model/rinwin-meas $(BUILD)/model/rinwin-warm $(BUILD)/bin/

# Build the control harness for co-simulation
rtl:
	@echo "building the control harness" >&2
	bash tests/rtl/run.sh --harness-only $(BUILD)/rtl

unit-test: meas
	ctest --test-dir $(BUILD)/model --output-on-failure

rtl-test:
	bash tests/rtl/run.sh $(BUILD)/rtl

# Run the block benches at one corner
blocks: build
	mkdir -p $(BUILD)/runs
	for bench in dco tdc counter; do \
	    signoff sim $(SIGNOFF_CONFIG) $$bench --corner $(CORNER) | tee $(BUILD)/runs/$$bench.$(CORNER).txt || exit 1; \
	done

# Run the whole transistor loop at one corner
loop: build
	mkdir -p $(BUILD)/runs
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER) | tee $(BUILD)/runs/loop.$(CORNER).txt

table:
	@cat $(BUILD)/signoff/rinwin.sim.*/spec/table.md 2>/dev/null || echo "no table yet" >&2

# Compare the locked limits
lock:
	signoff lock

signoff: build
	signoff run $(SIGNOFF_CONFIG)

test: unit-test rtl-test signoff

clean:
	rm -rf $(BUILD)
