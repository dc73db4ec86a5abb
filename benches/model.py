"""Model bench: the model's parameters from held runs of the blocks, tomtrip_cal calibrating the model, and its trip against the transistors'."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import calibration  # noqa: E402
import spice  # noqa: E402
import trip  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Beside the corner's own temperature, two block runs bracket the release and the trip
BLOCK_TEMPERATURES_C = (120.0, 150.0)
TRIM_TEMPERATURE_C = 150.0
TRIM_CODES = (0, 1, 2, 4, 8, 16, 24, 31)
STEP_CODES = (16, 24)

# A threshold sweep first finds the flip within 80 mV of the guess in 2 mV steps, then places it
# within 0.05 mV, a fiftieth of a trim step at 27 C.
COARSE_RANGE_V = 0.08
COARSE_STEP_V = 0.002
FINE_RANGE_V = 0.003
FINE_STEP_V = 0.0001
GMIN_RETRIES = (spice.GMIN_DEFAULT, 1e-13, 1e-14)

# The supply's other end for the supply coefficient
SUPPLY_ENDS_V = (3.0, 3.6)

FIGURE = re.compile(r"^(model_[a-z_]+) = ([-+0-9.eE]+)$", re.MULTILINE)
MODEL_FIGURES = ("model_code", "model_code_straight", "model_code_swapped", "model_cal_fault",
                 "model_trip_c", "model_release_c")


def flip_input(knobs, levels, inputs, threshold):
    """Comparator input voltage at the flip of a knob sweep, interpolated at the knob's flip."""
    if len(inputs) != len(knobs):
        raise ValueError("input vector and knob sweep of unequal length")
    knob = trip.knob_flip(knobs, levels, threshold)
    if knob in (float("inf"), float("-inf")):
        raise ValueError("no flip within the sweep")
    for index in range(1, len(knobs)):
        if knobs[index] >= knob:
            share = (knob - knobs[index - 1]) / (knobs[index] - knobs[index - 1])
            return inputs[index - 1] + share * (inputs[index] - inputs[index - 1])
    raise ValueError("flip outside the sweep")


def solve(matrix, vector):
    """Solution of a small dense linear system by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise ValueError("singular system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for position in range(column, size + 1):
                rows[row][position] -= factor * rows[column][position]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][position] * solution[position] for position in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


def trim_weights(thresholds, step):
    """Bit weights in steps and the compression, from thresholds at TRIM_CODES, by least squares.

    The threshold is an offset plus a weight for each set bit, less the compression times the code
    squared. thresholds maps code to volts; step is the trim step in volts.
    """
    codes = sorted(thresholds)
    if len(codes) < 7:
        raise ValueError(f"{len(codes)} trim thresholds, at least 7 are needed")
    if step <= 0:
        raise ValueError(f"trim step {step} V does not rise")
    rows = [[1.0] + [float(code >> bit & 1) for bit in range(calibration.CODE_BITS)] + [-float(code * code)]
            for code in codes]
    values = [thresholds[code] / step for code in codes]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(len(rows[0]))] for i in range(len(rows[0]))]
    right = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(len(rows[0]))]
    solution = solve(normal, right)
    return solution[1:1 + calibration.CODE_BITS], solution[-1]


class ModelBench(trip.TripBench):
    def __init__(self, environment):
        super().__init__(environment, held=True, tap_knob=True)

    def threshold(self, code, swapped, calibrating, temperature, guess, node_voltage):
        """Comparator input at the flip, with the knob before the input it reads, near a guess in volts.

        node_voltage is that input's node at the same temperature from the block run's operating
        points, and places the first sweep.
        """
        knob = "v.xdut.vknob_tap" if calibrating else "v.xdut.vknob"
        self.set_controls(code, swapped, cal=calibrating, hold=calibrating)
        self.set_ladder(True)
        self.session.set_source("v.xdut.vknob", 0)
        self.session.set_source("v.xdut.vknob_tap", 0)
        centre = guess - node_voltage
        for span, step in ((COARSE_RANGE_V, COARSE_STEP_V), (FINE_RANGE_V, FINE_STEP_V)):
            flip, node_at_flip = self.sweep(knob, centre - span, centre + span, step, temperature)
            centre = flip - node_at_flip
        self.session.set_source(knob, 0)
        return flip

    def sweep(self, knob, low, high, step, temperature):
        """Comparator input and the knob's own node at the flip of one knob sweep.

        The sweep is retried with a smaller gmin where Newton loses the comparator's jump.
        """
        count = round((high - low) / step)
        knobs = [low + index * step for index in range(count + 1)]
        threshold = 0.5 * self.vdd_logic
        failure = None
        self.session.command(f"option temp={temperature} reltol={trip.SWEEP_RELTOL}")
        try:
            for gmin in GMIN_RETRIES:
                self.session.command(f"option gmin={gmin}")
                try:
                    self.run(f"dc {knob} {low} {low + count * step} {step}")
                    levels = self.session.vector("cmp_logic")
                    inputs = self.session.vector("xdut.inp")
                    nodes = self.session.vector("xdut.tap" if "tap" in knob else "xdut.a")
                    if len(levels) != len(knobs) or len(nodes) != len(knobs):
                        raise spice.SpiceError(f"knob sweep gave {len(levels)} points, expected {len(knobs)}")
                    return flip_input(knobs, levels, inputs, threshold), flip_input(knobs, levels, nodes, threshold)
                except (spice.SpiceError, ValueError) as error:
                    failure = error
        finally:
            self.session.command(f"option gmin={spice.GMIN_DEFAULT} reltol={self.reltol}")
        raise spice.SpiceError(f"threshold sweep of {knob} at {temperature} C failed: {failure}")

    def node_voltages(self, temperature, with_open=True):
        """Node A with R5 shorted and, with with_open, open, and the tap, from operating points in operation at code 16."""
        self.set_controls(calibration.CODE_CENTRE, False, cal=False, hold=False)
        self.set_ladder(True)
        self.session.operating_point(temperature)
        closed, tap = self.session.voltage("xdut.a"), self.session.voltage("xdut.tap")
        if not with_open:
            return closed, None, tap
        self.set_ladder(False)
        self.session.operating_point(temperature)
        return closed, self.session.voltage("xdut.a"), tap

    def block_run(self, temperature, with_open):
        closed, opened, tap = self.node_voltages(temperature, with_open)
        straight = self.threshold(16, False, False, temperature, tap, closed)
        swapped = self.threshold(16, True, False, temperature, straight, closed)
        above = self.threshold(24, False, False, temperature, straight + 0.03, closed)
        step = (above - straight) / (STEP_CODES[1] - STEP_CODES[0])
        return {
            "a": closed,
            "a_open": opened,
            "tap": tap,
            "balance": 0.5 * (straight + swapped),
            "mirror": 0.5 * (straight - swapped),
            "step": step,
            "straight": straight,
            "above": above,
        }

    def parameters(self):
        """Model parameters at the bench's corner."""
        corner = self.temperature
        temperatures = sorted(set((corner,) + BLOCK_TEMPERATURES_C))
        if len(temperatures) != 3:
            raise ValueError(f"block-run temperatures {temperatures} are not three")
        # Node A with R5 open only where the hysteresis ratio is taken
        runs = {temperature: self.block_run(temperature, temperature in BLOCK_TEMPERATURES_C) for temperature in temperatures}

        # Quarter step while calibrating, at the corner's temperature
        own = runs[corner]
        calibrating = self.threshold(16, False, True, corner, own["straight"], own["tap"])
        quarter = (own["straight"] - calibrating) / own["step"]

        # Trim weights
        hot = runs[TRIM_TEMPERATURE_C]
        thresholds = {16: hot["straight"], 24: hot["above"]}
        for code in TRIM_CODES:
            if code not in thresholds:
                thresholds[code] = self.threshold(code, False, False, TRIM_TEMPERATURE_C,
                                                  hot["straight"] + (code - 16) * hot["step"], hot["a"])
        weights, compression = trim_weights(thresholds, hot["step"])

        # Supply coefficient of the threshold less node A
        other = SUPPLY_ENDS_V[1] if self.vdd < sum(SUPPLY_ENDS_V) / 2 else SUPPLY_ENDS_V[0]
        vdd = self.vdd
        self.set_supply(other)
        try:
            closed_other = self.node_voltages(TRIM_TEMPERATURE_C, with_open=False)[0]
            straight_other = self.threshold(16, False, False, TRIM_TEMPERATURE_C, hot["straight"], closed_other)
        finally:
            self.set_supply(vdd)
        supply = ((straight_other - closed_other) - (hot["straight"] - hot["a"])) / (other - vdd)

        ratios = [run["a_open"] / run["a"] for temperature, run in runs.items() if temperature in BLOCK_TEMPERATURES_C]
        values = {f"T{index}_C": temperature for index, temperature in enumerate(temperatures, 1)}
        for name, key in (("A", "a"), ("TAP", "tap"), ("BALANCE", "balance"), ("MIRROR", "mirror"), ("STEP", "step")):
            for index, temperature in enumerate(temperatures, 1):
                values[f"{name}{index}_V"] = runs[temperature][key]
        for bit, weight in enumerate(weights):
            values[f"BIT{bit}"] = weight
        values["COMPRESSION"] = compression
        values["QUARTER"] = quarter
        values["HYSTERESIS_RATIO"] = sum(ratios) / len(ratios)
        values["SUPPLY_V_PER_V"] = supply
        values["VDD_RUN_V"] = vdd
        return values


def parameter_file(values):
    """Parameter overrides for the model's instance, one a line."""
    lines = [f".{name}({value:.9g})" for name, value in values.items()]
    return ",\n".join(lines) + "\n"


def read_model_figures(text):
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = float(value)
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise ValueError("model run gave no " + ", ".join(missing))
    return figures


def run_model(values, temperature, vdd, folder):
    """The controller and the model in Icarus at the corner; returns the model's figures."""
    (folder / "model_parameters.svh").write_text(parameter_file(values))
    (folder / "model_corner.svh").write_text(
        f"localparam real CORNER_TEMPERATURE_C = {temperature:.6g};\nlocalparam real CORNER_VDD_V = {vdd:.6g};\n")
    image = folder / "model_trip.vvp"
    sources = [ROOT / "rtl" / "tomtrip_cal.sv", ROOT / "model" / "tomtrip_model.sv", ROOT / "benches" / "model_trip_tb.sv"]
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image)] + [str(path) for path in sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise spice.SpiceError("model bench did not compile: " + compile_run.stderr.strip())
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "model_trip.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise spice.SpiceError("model run failed: " + (simulation.stdout + simulation.stderr).strip()[-500:])
    return read_model_figures(simulation.stdout)


def main():
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    try:
        environment["SIGNOFF_NETLIST"] = str(spice.lumped_netlist(environment))
        bench = ModelBench(environment)

        # Transistors
        straight, swapped, code, fault = bench.calibrate()
        trip_c = bench.edge(code, ladder_closed=True, guess=trip.EDGE_GUESS["trip"])
        release_c = bench.edge(code, ladder_closed=False, guess=trip.EDGE_GUESS["release"])

        # Model
        values = bench.parameters()
        figures = run_model(values, bench.temperature, bench.vdd, folder)
    except (spice.SpiceError, calibration.SearchError, KeyError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    report = {
        "trip_error_c": figures["model_trip_c"] - trip_c,
        "release_error_c": figures["model_release_c"] - release_c,
        "trip_c": trip_c,
        "release_c": release_c,
        "model_trip_c": figures["model_trip_c"],
        "model_release_c": figures["model_release_c"],
        "code": code,
        "code_straight": straight,
        "code_swapped": swapped,
        "cal_fault": int(fault),
        "model_code": int(figures["model_code"]),
        "model_code_straight": int(figures["model_code_straight"]),
        "model_code_swapped": int(figures["model_code_swapped"]),
        "model_cal_fault": int(figures["model_cal_fault"]),
    }
    for name, value in values.items():
        report[f"parameter_{name.lower()}"] = value
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"sweeps {bench.sweeps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
