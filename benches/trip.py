"""Trip bench: calibration by operating points, then trip and release by bisection in temperature."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import calibration  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONTROLS = ("trim0", "trim1", "trim2", "trim3", "trim4", "swap", "cal", "hold")
SEARCH_LOW_C = 80.0
SEARCH_HIGH_C = 175.0
SEARCH_TOLERANCE_C = 0.05


def held_top_level(text):
    """The top level with the ladder gate brought out as a port, so a bench can hold the switch."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".subckt tomtrip "):
            line = line.replace(".subckt tomtrip ", ".subckt tomtrip_held ", 1) + " ladder_gate"
        elif line.lower().startswith(".ends"):
            line = ".ends tomtrip_held"
        elif line.lower().startswith("xladder "):
            fields = line.split()
            if fields[3] != "cmp_b":
                raise spice.SpiceError(f"unexpected ladder instance: {line}")
            fields[3] = "ladder_gate"
            line = " ".join(fields)
        lines.append(line)
    if not any(line.startswith("xladder ") and "ladder_gate" in line for line in lines):
        raise spice.SpiceError("no ladder instance in the top level")
    return lines


def bench_deck(environment, held):
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])
    vdd_logic = float(environment["SIGNOFF_VDD_LOGIC"])
    top_text = (ROOT / "circuits" / "tomtrip.spice").read_text()
    lines = ["* trip bench", f".include {header}", f".include {netlist}"]
    if held:
        lines += held_top_level(top_text)
        lines.append("xdut vdd vdd_logic 0 " + " ".join(CONTROLS) + " otp cmp_logic ladder_gate tomtrip_held")
        lines.append("vladder ladder_drive 0 dc 0")
        lines.append("rladder ladder_drive ladder_gate 1k")
    else:
        lines += top_text.splitlines()
        lines.append("xdut vdd vdd_logic 0 " + " ".join(CONTROLS) + " otp cmp_logic tomtrip")
    lines.append(f"vvdd vdd 0 dc {vdd}")
    lines.append(f"vvdd_logic vdd_logic 0 dc {vdd_logic}")
    for name in CONTROLS:
        lines.append(f"v{name} {name}_drive 0 dc 0")
        lines.append(f"r{name} {name}_drive {name} 1k")
    lines.append("cotp otp 0 100f")
    lines.append("ccmp_logic cmp_logic 0 5f")

    # Direct Newton never converges from zero here, so go straight to gmin stepping
    lines.append(".option noopiter")
    return lines


class TripBench:
    def __init__(self, environment, held=True):
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.vdd_logic = float(environment["SIGNOFF_VDD_LOGIC"])
        self.temperature = float(environment["SIGNOFF_TEMP"])
        self.held = held
        folder = Path(environment.get("SIGNOFF_DIR", "."))
        self.session = spice.Session(bench_deck(environment, held), folder / "ngspice.log")
        self.points = 0

    def set_supply(self, vdd):
        self.vdd = vdd
        self.session.set_source("vvdd", vdd)

    def set_controls(self, code, swap, cal, hold):
        for bit in range(5):
            self.session.set_source(f"vtrim{bit}", self.vdd_logic if code >> bit & 1 else 0)
        self.session.set_source("vswap", self.vdd_logic if swap else 0)
        self.session.set_source("vcal", self.vdd_logic if cal else 0)
        self.session.set_source("vhold", self.vdd_logic if hold else 0)

    def set_ladder(self, closed):
        self.session.set_source("vladder", self.vdd if closed else 0)

    def hot(self, temperature):
        self.session.operating_point(temperature)
        self.points += 1
        return self.session.voltage("cmp_logic") > 0.5 * self.vdd_logic

    def decide(self, code, swapped):
        self.set_controls(code, swapped, cal=True, hold=True)
        return self.hot(self.temperature)

    def calibrate(self):
        if self.held:
            self.set_ladder(True)
        return calibration.calibrate(self.decide)

    def edge(self, code, ladder_closed):
        self.set_controls(code, swap=False, cal=False, hold=False)
        self.set_ladder(ladder_closed)
        return calibration.bisect(self.hot, SEARCH_LOW_C, SEARCH_HIGH_C, SEARCH_TOLERANCE_C)


def measure(bench):
    straight, swapped, code, fault = bench.calibrate()
    trip = bench.edge(code, ladder_closed=True)
    release = bench.edge(code, ladder_closed=False)
    uncalibrated = bench.edge(calibration.CODE_CENTRE, ladder_closed=True)
    return {
        "trip_c": trip,
        "release_c": release,
        "hysteresis_c": trip - release,
        "trip_uncalibrated_c": uncalibrated,
        "code_straight": straight,
        "code_swapped": swapped,
        "code": code,
        "cal_fault": int(fault),
    }


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--supply-shift", action="store_true", help="trip at 3.0 V and 3.6 V in one run")
    options = parser.parse_args(arguments)
    environment = dict(os.environ)
    try:
        bench = TripBench(environment)
        if options.supply_shift:
            trips = {}
            for vdd in (3.0, 3.6):
                bench.set_supply(vdd)
                straight, swapped, code, fault = bench.calibrate()
                trips[vdd] = bench.edge(code, ladder_closed=True)
            report({"trip_3v0_c": trips[3.0], "trip_3v6_c": trips[3.6], "shift_c": abs(trips[3.6] - trips[3.0])})
        else:
            report(measure(bench))
        print(f"operating points {bench.points}")
    except (spice.SpiceError, calibration.SearchError, KeyError, ValueError) as error:
        print(f"trip bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
