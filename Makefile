# Bowdac build and test

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test sweep ramp clean

all: build sweep

build: build/ctrl/ctrl.sp

build/ctrl/ctrl_synth.v: rtl/ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl

build/ctrl/ctrl.sp: build/ctrl/ctrl_synth.v scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py build/ctrl/ctrl_synth.v build/ctrl/ctrl.sp

# typical code sweep and its table
sweep: build
	signoff sim signoff/bowdac.toml codes --corner tt

test: build
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# loss breakdown at code 31, outside CI
CORNER ?= tt
.PHONY: losses
losses:
	env PYTHONPATH=. $(PYTHON) scripts/losses.py $(CORNER)
