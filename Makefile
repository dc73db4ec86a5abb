# tomtrip: build, main job and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tomtrip.toml
BUILD := build

.PHONY: all main rtl netlists test logic codes vtr trim_step cal_temperature transfer sigma_split signoff layout extracted datasheet model_records model_spread model_transfer clean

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
main: rtl netlists extracted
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

# Drawn core from the generator's records, its area, and our own check of two kit rules
layout:
	$(PYTHON) layout/core.py --output $(BUILD)/gds/core.gds
	$(PYTHON) layout/rules.py $(BUILD)/gds/core.gds

# Magic's netlist of the drawn core, with the schematic's selft=0 put back on every npn13G2
extracted: layout
	$(SIGNOFF) extract signoff/tomtrip_core.toml core
	$(PYTHON) layout/extracted.py $(BUILD)/extracted/core.spice $(BUILD)/pex/core.spice

transfer: extracted
	$(SIGNOFF) sim $(CONFIG) $@ --corner typical

# Held comparator benches and crossing corners live in a configuration of their own, outside the sign-off
vtr trim_step: extracted
	$(SIGNOFF) sim benches/design.toml $@ --corner typical

# Ten seeds calibrated at -40 C and at 160 C, their trip against the code found at 27 C
cal_temperature: rtl netlists extracted
	$(SIGNOFF) sim benches/design.toml $@ --corner typical --samples 10 -j 2

# Trip sigma with mismatch on one group of devices at a time, 30 seeds at typical on two cores,
# on the schematic, where each group's mismatch can be switched off
sigma_split: netlists
	$(PYTHON) benches/sigma_split.py

signoff: rtl netlists extracted
	$(SIGNOFF) run $(CONFIG)

# Long records on the model, the trip over 1000 seeded dice and the closed-loop transfer over
# supply and temperature, into build/records (doc/model_records.rst)
model_records:
	$(PYTHON) model/records/run.py

model_spread:
	$(PYTHON) model/records/run.py spread

model_transfer:
	$(PYTHON) model/records/run.py transfer

# Datasheet plots in doc/: the supply current at the three corners, then every plot from those runs
# and the last whole sign-off run in build/signoff/tomtrip (make signoff first)
datasheet: netlists extracted
	$(SIGNOFF) sim benches/design.toml supply_current --corner typical,slow_cold,fast_hot -j 3
	$(PYTHON) doc/plot_datasheet.py

clean:
	rm -rf $(BUILD)
