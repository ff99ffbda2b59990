# lobbyclock

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Share the cores between sign-off runs, the ngspice runs that each bench script
# starts and the flow's threads. Only the model, loop, lock_gain and spur benches start
# two ngspice runs at once, so signoff gets three runs for every four cores.
CORES ?= $(shell nproc)
NGSPICE_JOBS ?= $(shell [ $(CORES) -ge 6 ] && echo 2 || echo 1)
FLOW_THREADS ?= $(shell [ $(CORES) -ge 6 ] && echo 4 || echo $(CORES))

# Expand both once, because a recursive exported variable that calls the shell is
# expanded again inside every later shell call
NGSPICE_JOBS := $(NGSPICE_JOBS)
FLOW_THREADS := $(FLOW_THREADS)
export NGSPICE_JOBS FLOW_THREADS
SIGNOFF_JOBS ?= $(shell jobs=$$(( $(CORES) * 3 / (2 * $(NGSPICE_JOBS)) )); \
  [ $$jobs -gt $(CORES) ] && jobs=$(CORES); [ $$jobs -lt 1 ] && jobs=1; echo $$jobs)

RTL := $(shell cat rtl/sources.f)
LOGIC_VVP := build/logic/lobbyclock_cosim.vvp
BENCH_VVP := build/logic/logic_bench.vvp
PLANT := model/plant_models.sv model/plant.sv

.PHONY: all build test unit logic-check signoff loop corners control-setup model osc-review budget div2-layout bist datasheet plots clean

all: build

# Build the co-simulation image of the logic and draw the divide-by-2
build: $(LOGIC_VVP) div2-layout

$(LOGIC_VVP): $(RTL) benches/lobbyclock_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s lobbyclock_cosim -c rtl/sources.f benches/lobbyclock_cosim.sv

$(BENCH_VVP): $(RTL) $(PLANT) benches/lobbyclock_cosim.sv tb/logic_bench.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s logic_bench -c rtl/sources.f $(PLANT) benches/lobbyclock_cosim.sv tb/logic_bench.sv

# Run the logic bench around the real-number plant, with the reset test
bist: $(BENCH_VVP)
	@vvp -n $(BENCH_VVP) +plant=tests/cases/plant_tt.txt +plant_slow=tests/cases/plant_slow.txt \
	  +plant_fast=tests/cases/plant_fast.txt

# Run every test, then sign off each configuration
test: build unit logic-check signoff

unit:
	$(PYTHON) -m pytest -q tests

logic-check: build
	$(MAKE) -C tb check

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || status=1; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# Run the whole loop on transistors at one corner, which takes about an hour at tt
loop: build
	$(SIGNOFF) sim benches/whole_loop.toml whole --corner $(CORNER) --out build/loop/$(CORNER)

# Run every bench at every corner, then the block benches at the crossings
corners: build
	$(SIGNOFF) run signoff/lobbyclock.toml -j $(SIGNOFF_JOBS)
	$(SIGNOFF) run benches/crossings.toml -j $(SIGNOFF_JOBS)

# Find the code's and balance's output delays against the DTC and the pump
control-setup:
	$(SIGNOFF) sim benches/control_setup.toml control_setup --corner slow,tt,fast -j $(SIGNOFF_JOBS) --out build/control_setup

# Fit the model to the block benches at one corner and close the loop over the lock targets
model:
	$(SIGNOFF) sim signoff/lobbyclock.toml model --corner $(CORNER) --out build/model/$(CORNER)

# Run the oscillator's 2 us held-vtune and vtune-step runs at one corner
osc-review:
	$(SIGNOFF) sim benches/oscillator_review.toml vco_review --corner $(CORNER) --out build/osc/review_$(CORNER)

# Print the noise budget by source
budget:
	$(PYTHON) -m model.budget

# Draw the divide-by-2 into build/div2.gds with the Python that has the klayout module
div2-layout:
	$${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module} layout/div2.py

# Write doc/datasheet.md from the last sign-off run of every configuration
datasheet: $(CONFIGS:signoff/%.toml=build/signoff/%/report.json)
	$(PYTHON) doc/datasheet.py

build/signoff/%/report.json:
	@echo "make datasheet: $@ is missing; 'signoff run signoff/$*.toml' (or make signoff) writes it" >&2; exit 1

plots:
	$(PYTHON) doc/plots/tuning_curves.py
	$(PYTHON) doc/plots/lock_transient.py
	$(PYTHON) doc/plots/phase_noise.py

clean:
	rm -rf build
