# lobbyclock

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL := rtl/mash1.sv rtl/dtc_code.sv rtl/lobbyclock_logic.sv
LOGIC_VVP := build/logic/lobbyclock_logic.vvp

.PHONY: all build test unit logic-check signoff loop corners model budget div2-layout bist datasheet plots clean

all: build

# Build the co-simulation image of the logic
build: $(LOGIC_VVP)

$(LOGIC_VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s lobbyclock_logic $(RTL)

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
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# Run the whole transistor loop at one corner
loop: build
	$(SIGNOFF) sim signoff/lobbyclock.toml loop --corner $(CORNER)

# Run every bench at every corner
corners: build
	$(SIGNOFF) run signoff/lobbyclock.toml

model budget div2-layout bist datasheet:
	@echo "make $@: not built yet; the open items are in signoff/pending" >&2; exit 1

plots:
	$(PYTHON) doc/plots/tuning_curves.py
	$(PYTHON) doc/plots/lock_transient.py

clean:
	rm -rf build
