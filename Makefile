# tomtrip: build, main job and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tomtrip.toml
BUILD := build

.PHONY: all main rtl netlists test logic codes vtr trim_step transfer sigma_split signoff clean

all: main

# Committed core netlist equals its generator's output
netlists: | $(BUILD)
	$(PYTHON) circuits/core_gen.py $(BUILD)/core.spice
	cmp $(BUILD)/core.spice circuits/core.spice

$(BUILD):
	mkdir -p $(BUILD)

# Controller compiled by Icarus, as a build check. The benches compile their own copies.
rtl: $(BUILD)/rtl/tomtrip_cal.vvp

$(BUILD)/rtl/tomtrip_cal.vvp: rtl/tomtrip_cal.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Whole circuit powering up and calibrating at typical, then its trip and release
main: rtl netlists
	$(SIGNOFF) sim $(CONFIG) startup --corner typical
	$(SIGNOFF) sim $(CONFIG) trip --corner typical --samples 0 --at vdd=3.3
	$(PYTHON) benches/codes.py

test: rtl netlists
	$(PYTHON) -m unittest discover -s tests
	sh benches/logic.sh

logic:
	sh benches/logic.sh

# Controller codes in the power-up run equal the operating-point calibration
codes:
	$(PYTHON) benches/codes.py

transfer:
	$(SIGNOFF) sim $(CONFIG) $@ --corner typical

# Held comparator benches and crossing corners live in a configuration of their own, outside the sign-off
vtr trim_step:
	$(SIGNOFF) sim benches/design.toml $@ --corner typical

# Trip sigma with mismatch on one group of devices at a time, 30 seeds at typical on two cores
sigma_split: netlists
	$(PYTHON) benches/sigma_split.py

signoff: rtl netlists
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
