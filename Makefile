# Bowdac build and test

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test sweep ramp power skew rc-check ring clean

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

# Run the configurations side by side, because bowdac's takes most of the time, then print each log in turn.
test: build
	$(PYTHON) -m pytest -q tests
	mkdir -p build/test
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/test/$$(basename $$config .toml).log; done; \
	exit $$status
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# full 32-code ramp at typical on the extracted array, outside CI
ramp: build
	rm -rf build/ramp
	signoff sim scripts/ramp.toml ramp --corner tt --out build/ramp > build/ramp.log 2>&1 || { tail -20 build/ramp.log; exit 1; }
	grep "^ramp tt:" build/ramp.log
	cp build/ramp/spec/ramp/tt/ramp_table.csv doc/ramp_tt.csv

# driver and clock power by block at typical on the extracted core, outside CI
power: build
	rm -rf build/power
	signoff sim scripts/power.toml power --corner tt --out build/power > build/power.log 2>&1 || { tail -20 build/power.log; exit 1; }
	grep -E "_(mw|pct) = " build/power/spec/power/tt/command.log
	cp build/power/spec/power/tt/power_table.csv doc/power_tt.csv

# Elmore skew of the drivers' ck line, from an extraction with wire resistance, outside CI
# It is written to build/skew, apart from the build's own extraction of the drivers.
skew: build/drivers/drivers.gds
	rm -rf build/skew
	signoff extract scripts/drivers_rc.toml drivers --to build/skew --out build/skew/signoff > build/skew.log 2>&1 || { tail -20 build/skew.log; exit 1; }
	$(PYTHON) scripts/ck_skew.py build/skew/drivers.spice

# code 31 with and without the wire resistance of the array's drain, vss and vcas, outside CI
# The resistance extraction is written to build/rc, apart from the build's own extraction of the array.
rc-check: build build/rc/array_kept.spice
	rm -rf build/rc/$(CORNER)
	signoff sim scripts/rc_check.toml rc --corner $(CORNER) --out build/rc/$(CORNER) > build/rc-$(CORNER).log 2>&1 || { tail -20 build/rc-$(CORNER).log; exit 1; }
	grep -h " = " build/rc/$(CORNER)/spec/rc/$(CORNER)/command.log

build/rc/array_kept.spice: build/array/array.gds scripts/keep_resistance.py scripts/array_rc.toml
	rm -rf build/rc
	signoff extract scripts/array_rc.toml array --to build/rc --out build/rc/signoff > build/rc.log 2>&1 || { tail -20 build/rc.log; exit 1; }
	$(PYTHON) scripts/keep_resistance.py build/rc/array.spice $@ drain vss vcas

# code steps at ss_cold for the datasheet's vdd ring, outside CI
ring: build
	rm -rf build/ring
	signoff sim signoff/bowdac.toml step --corner ss_cold --out build/ring > build/ring.log 2>&1 || { tail -20 build/ring.log; exit 1; }
	grep -h " = " build/ring/spec/step/ss_cold/*.log

# datasheet plots from the CI run's folders and the ramp
RUN ?= build/signoff/bowdac
RUN_NAME ?=
.PHONY: plots
plots:
	$(PYTHON) scripts/plots.py $(RUN) build doc/plots "$(RUN_NAME)"

# loss breakdown at code 31 and the floor over the array width, outside CI
CORNER ?= tt
.PHONY: losses loss-floor
losses:
	env PYTHONPATH=. $(PYTHON) scripts/losses.py $(CORNER)
	$(PYTHON) scripts/loss_floor.py build/losses/$(CORNER)/losses.csv

# the floor alone, from the table of the last make losses
loss-floor:
	$(PYTHON) scripts/loss_floor.py build/losses/$(CORNER)/losses.csv

# drawn leaf blocks, each from its own Magic script, the drivers placed against the array's dr pins
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := array clkrx drivers

define draw
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$(1).log 2>&1
	test -s $@ || { tail -20 build/layout/$(1).log; exit 1; }
	grep '^$(1):' build/layout/$(1).log
endef

.PHONY: layout
layout: $(foreach block,$(LAYOUTS),build/$(block)/$(block).gds)
build: layout $(foreach block,$(LAYOUTS),build/extracted/$(block)_merged.spice)

build/array/array.gds: scripts/array_layout.tcl
	$(call draw,array)

build/clkrx/clkrx.gds: scripts/clkrx_layout.tcl
	$(call draw,clkrx)

build/drivers/drivers.gds: scripts/drivers_layout.tcl build/array/array.gds
	$(call draw,drivers)

# each block's shortest testbench at the crossed corners, outside CI
CROSSED := ff_hot_low ss_bcs ff_wcs
CROSSED_BENCHES := receiver codes testmode
.PHONY: crossed
crossed: build
	for corner in $(CROSSED); do for bench in $(CROSSED_BENCHES); do \
	    signoff sim scripts/crossed.toml $$bench --corner $$corner --out build/crossed/$$bench-$$corner \
	    --samples 0 > build/crossed-$$bench-$$corner.log 2>&1 & done; \
	    signoff sim scripts/crossed_array.toml segments --corner $$corner --out build/crossed/segments-$$corner \
	    --samples 0 > build/crossed-segments-$$corner.log 2>&1 & done; wait
	grep -h "^row\|: .*=" build/crossed-*.log

# extracted leaves with each device's parallel fingers merged, so that a code run takes seconds, not minutes
define extract
	rm -f $@
	signoff extract signoff/$(1).toml $(1) -D merged=
	$(PYTHON) scripts/merge_fingers.py build/extracted/$(1).spice $@
endef

build/extracted/array_merged.spice: build/array/array.gds scripts/merge_fingers.py signoff/array.toml cells/array.sp cells/vcasdec.sp cells/shunt.sp cells/testgate.sp cells/supplydec.sp
	$(call extract,array)

build/extracted/clkrx_merged.spice: build/clkrx/clkrx.gds scripts/merge_fingers.py signoff/clkrx.toml cells/clkrx.sp
	$(call extract,clkrx)

build/extracted/drivers_merged.spice: build/drivers/drivers.gds scripts/merge_fingers.py signoff/drivers.toml cells/drivers.sp cells/clktree.sp cells/supplydec.sp
	$(call extract,drivers)
