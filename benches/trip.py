"""Trip bench: calibration by operating points, then trip and release from the comparator's flip in temperature."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import calibration  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONTROLS = ("trim0", "trim1", "trim2", "trim3", "trim4", "swap", "cal", "hold")
SEARCH_LOW_C = 80.0
SEARCH_HIGH_C = 175.0
SEARCH_STEP_C = 5.0

# Knob in series with the comparator's A input: at each of two temperatures around an edge, the
# knob voltage that flips the comparator. A millivolt is about a third of a kelvin, so 30 mV
# reaches 10 C from the guess, and quarter-millivolt steps place the flip within 0.05 C.
KNOB_RANGE_V = 0.03
KNOB_STEP_V = 0.00025
EDGE_SPAN_C = 2.0
# At slow_cold and fast_hot Newton could not follow the comparator's jump within a knob sweep at
# the sign-off's reltol of 1e-4, and the fallback stepping failed there. The sweeps run at the
# default 1e-3, which moves no flip by a step of the knob.
SWEEP_RELTOL = 1e-3
GLITCH_STEPS = 4

# The flip moves about 2.75 mV/K at typical. A pair of flips outside 1 to 6 mV/K is a failed path.
SLOPE_RANGE_V_PER_K = (1e-3, 6e-3)
RELTOL = re.compile(r"\breltol\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)

FLIP_RETRIES = ((0.0, spice.GMIN_DEFAULT), (0.25, 1e-13), (-0.25, 1e-14), (0.5, spice.GMIN_DEFAULT), (-0.5, 1e-13))

# Before calibration a seed can trip beyond the window, where the core folds back. That edge is
# projected from the first stage's output at the window's hot end (TripBench.beyond_window).
EDGE_GUESS = {"trip": 140.0, "release": 120.0}

# The trip moves about 1.7 C a code at typical. This only places the first knob sweeps of the
# uncalibrated edge, inside the search window.
TRIM_STEP_GUESS_C = 1.7


def uncalibrated_guess(trip, code):
    """Where the trip at the centre code should lie, from the trip at the applied code."""
    guess = trip + (calibration.CODE_CENTRE - code) * TRIM_STEP_GUESS_C
    return min(max(guess, SEARCH_LOW_C + EDGE_SPAN_C), SEARCH_HIGH_C - EDGE_SPAN_C)


def rewired(line, node, new_node, port=1):
    """An instance line with one port (the first is 1) moved from node to new_node."""
    fields = line.split()
    if len(fields) <= port or fields[port] != node:
        raise spice.SpiceError(f"unexpected instance: {line}")
    fields[port] = new_node
    return " ".join(fields)


def held_top_level(text, tap_knob=False):
    """The top level with the ladder gate brought out as a port, and the knob before the comparator's A input.

    With tap_knob, a second knob stands before the comparator's tap input, which it reads while calibrating.
    """
    lines = []
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith(".subckt tomtrip "):
            line = line.replace(".subckt tomtrip ", ".subckt tomtrip_held ", 1) + " ladder_gate"
        elif lowered.startswith(".ends"):
            lines.append("vknob a_knob a dc 0")
            if tap_knob:
                lines.append("vknob_tap tap_knob tap dc 0")
            line = ".ends tomtrip_held"
        elif lowered.startswith("xladder "):
            line = rewired(line, "cmp_b", "ladder_gate", port=3)
        elif lowered.startswith("xcomparator "):
            line = rewired(line, "a", "a_knob", port=3)
            if tap_knob:
                line = rewired(line, "tap", "tap_knob", port=4)
        lines.append(line)
    for name, node in (("xladder", "ladder_gate"), ("xcomparator", "a_knob")):
        if not any(line.startswith(name + " ") and node in line.split() for line in lines):
            raise spice.SpiceError(f"no {name} instance in the top level")
    return lines


def bench_deck(environment, held, tap_knob=False):
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])
    vdd_logic = float(environment["SIGNOFF_VDD_LOGIC"])
    top_text = (ROOT / "circuits" / "tomtrip.spice").read_text()
    lines = ["* trip bench", f".include {header}", f".include {netlist}"]
    if held:
        lines += held_top_level(top_text, tap_knob)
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

    # On the extracted core Sparse met singular pivots in the sweeps (rppd string nodes) and fell
    # back to stepping at many points. A 1 Tohm shunt on every node ends that, and adds about 1 pA
    # against the replica's 0.3 nA base current.
    lines.append(".option rshunt=1e12")
    return lines


def knob_flip(knobs, levels, threshold):
    """Knob voltage where the comparator turns hot, midway across the step where it does.

    The comparator reads hot above the flip, and turns within one step, so the midpoint is the
    unbiased guess. Returns -inf when hot everywhere, +inf when cold everywhere.
    """
    if not knobs or len(knobs) != len(levels):
        raise ValueError("knob sweep missing or of unequal length")
    if any(later <= earlier for earlier, later in zip(knobs, knobs[1:])):
        raise ValueError("knob sweep does not rise")
    hot = [level > threshold for level in levels]
    changes = [index for index in range(1, len(hot)) if hot[index] != hot[index - 1]]
    if not changes:
        return float("-inf") if hot[0] else float("inf")
    if hot[0] or not hot[-1]:
        raise ValueError(f"comparator changes state {len(changes)} times, from {'hot' if hot[0] else 'cold'} to {'hot' if hot[-1] else 'cold'}")

    # Where Newton cannot follow the jump, the fallback's transient operating point can settle on
    # either side, which leaves a glitch of a step or two at the flip. Changes that close together
    # give their middle, and any wider pattern fails.
    first, last = changes[0], changes[-1]
    if last - first > GLITCH_STEPS:
        raise ValueError(f"comparator changes state {len(changes)} times over {last - first} steps")
    return 0.5 * (knobs[first - 1] + knobs[last])


def edge_temperature(cool, cool_flip, warm, warm_flip):
    """Temperature where the flip voltage crosses zero, on the line through two (temperature, flip) points."""
    if not warm > cool:
        raise ValueError(f"edge points out of order: {cool} and {warm}")
    if cool_flip == warm_flip:
        raise ValueError("flip voltage does not move with temperature")
    return cool + (warm - cool) * cool_flip / (cool_flip - warm_flip)


def check_slope(cool_flip, warm_flip, span):
    """A pair of flips whose slope no comparator input has is a failed path, not an edge.

    A sweep that stopped short of the flip once gave a pair that put the release at -101 C.
    """
    if all(abs(flip) < KNOB_RANGE_V for flip in (cool_flip, warm_flip)):
        slope = (cool_flip - warm_flip) / span
        if not SLOPE_RANGE_V_PER_K[0] <= slope <= SLOPE_RANGE_V_PER_K[1]:
            raise ValueError(f"flip moves {1e3 * slope:.3f} mV/K, outside {SLOPE_RANGE_V_PER_K}")


def deck_reltol(header_text):
    """The reltol that the sign-off's header sets, or ngspice's default."""
    found = RELTOL.findall(header_text)
    return float(found[-1]) if found else 1e-3


def projected_edge(cool, cool_margin, warm, warm_margin):
    """Temperature where the first stage's margin d1 - g reaches zero, on the line through two points."""
    if not warm > cool:
        raise ValueError(f"projection points out of order: {cool} and {warm}")
    if not warm_margin < cool_margin:
        raise calibration.SearchError("the first stage does not approach its decision with temperature")
    if warm_margin <= 0:
        raise calibration.SearchError("the first stage has passed its decision, yet the comparator reads cold")
    return warm + warm_margin * (warm - cool) / (cool_margin - warm_margin)


ABORTED_AT = re.compile(r"v\.xdut\.vknob = ([-+0-9.eE]+)")


def aborted_flip(message, knobs, levels, threshold):
    """Flip of a knob sweep that stopped where Newton could not follow the comparator's jump.

    At some corners the sweep reaches the flip and no stepping converges there. The points before
    it must all read cold, and the flip is then midway between the last of them and the point
    that failed. A sweep that stopped anywhere else, or on its first point, is a failure.
    """
    match = ABORTED_AT.search(message)
    if not match:
        raise spice.SpiceError(message)
    failed = float(match.group(1))
    index = min(range(len(knobs)), key=lambda position: abs(knobs[position] - failed))
    if abs(knobs[index] - failed) > 0.01 * (knobs[1] - knobs[0]) or index == 0:
        raise spice.SpiceError(message)
    done = levels[:index]
    if len(done) != index or any(level > threshold for level in done):
        raise spice.SpiceError(f"knob sweep stopped at {failed} V away from the flip: {message}")
    return 0.5 * (knobs[index - 1] + knobs[index])


class TripBench:
    def __init__(self, environment, held=True, tap_knob=False):
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.vdd_logic = float(environment["SIGNOFF_VDD_LOGIC"])
        self.temperature = float(environment["SIGNOFF_TEMP"])
        self.held = held
        folder = Path(environment.get("SIGNOFF_DIR", "."))
        # KLU gave the same figures as Sparse about a fifth faster, and Sparse takes over where it fails
        self.session = spice.Session(bench_deck(environment, held, tap_knob), folder / "ngspice.log", klu=True)
        self.sweeps = 0
        self.reltol = deck_reltol(Path(environment["SIGNOFF_HEADER"]).read_text())
        self.last_sweep = ([], [])
        self.projected = False

    def set_supply(self, vdd):
        self.vdd = vdd
        self.session.set_source("vvdd", vdd)

    def set_controls(self, code, swap, cal, hold):
        for bit in range(calibration.CODE_BITS):
            self.session.set_source(f"vtrim{bit}", self.vdd_logic if code >> bit & 1 else 0)
        self.session.set_source("vswap", self.vdd_logic if swap else 0)
        self.session.set_source("vcal", self.vdd_logic if cal else 0)
        self.session.set_source("vhold", self.vdd_logic if hold else 0)

    def set_ladder(self, closed):
        self.session.set_source("vladder", self.vdd if closed else 0)

    def run(self, command):
        self.session.command(command)
        self.sweeps += 1

    def decide(self, code, swapped):
        """Comparator decision at one code, from a fresh operating point at the bench's temperature.

        A code change flips level shifters, whose latches no continuation follows, so every
        decision starts afresh.
        """
        self.set_controls(code, swapped, cal=True, hold=True)
        self.session.operating_point(self.temperature)
        self.sweeps += 1
        return self.session.voltage("cmp_logic") > 0.5 * self.vdd_logic

    def calibrate(self, temperature=None):
        """Calibration at the bench's temperature, or at another die temperature."""
        if self.held:
            self.set_ladder(True)
        bench_temperature = self.temperature
        if temperature is not None:
            self.temperature = temperature
        try:
            return calibration.calibrate(self.decide)
        finally:
            self.temperature = bench_temperature

    def flip_at(self, temperature):
        """Flip voltage of the knob at one temperature, from one sweep of the knob."""
        steps = round(2 * KNOB_RANGE_V / KNOB_STEP_V)
        knobs = [-KNOB_RANGE_V + index * KNOB_STEP_V for index in range(steps + 1)]
        threshold = 0.5 * self.vdd_logic
        self.session.command(f"option temp={temperature} reltol={SWEEP_RELTOL}")
        try:
            self.run(f"dc v.xdut.vknob {-KNOB_RANGE_V} {KNOB_RANGE_V} {KNOB_STEP_V}")
        except spice.SpiceError as error:
            return aborted_flip(str(error), knobs, self.session.vector("cmp_logic"), threshold)
        finally:
            self.session.command(f"option reltol={self.reltol}")
        levels = self.session.vector("cmp_logic")
        if len(levels) != len(knobs):
            raise spice.SpiceError(f"knob sweep gave {len(levels)} points, expected {len(knobs)}")
        return knob_flip(knobs, levels, threshold)

    def flips(self, cool, warm):
        """Flip voltage of the knob at two temperatures."""
        return self.flip_at(cool), self.flip_at(warm)

    def flips_retried(self, cool, warm):
        """flips, retried a quarter kelvin away and with a smaller gmin when a sweep fails.

        Which point fails depends on the stepping path, as for single operating points. A sweep
        can also come back from a failed point in another state and read cold again after its
        flip, which the retry's other path avoids.
        """
        failure = None
        for shift, gmin in FLIP_RETRIES:
            self.session.command(f"option gmin={gmin}")
            try:
                cool_flip, warm_flip = self.flips(cool + shift, warm + shift)
                check_slope(cool_flip, warm_flip, warm - cool)
                return cool + shift, warm + shift, cool_flip, warm_flip
            except (spice.SpiceError, ValueError) as error:
                failure = error
            finally:
                self.session.command(f"option gmin={spice.GMIN_DEFAULT}")
        raise failure

    def bracket(self):
        """Midpoint of the 5 C step where the comparator turns hot, from a temperature sweep with the knob at zero."""
        self.session.set_source("v.xdut.vknob", 0)
        self.run(f"dc temp {SEARCH_LOW_C} {SEARCH_HIGH_C} {SEARCH_STEP_C}")
        levels = self.session.vector("cmp_logic")
        temperatures = [SEARCH_LOW_C + index * SEARCH_STEP_C for index in range(len(levels))]
        first_stage = self.session.vector("xdut.xcomparator.d1")
        mirror = self.session.vector("xdut.g")
        self.last_sweep = (temperatures, [d1 - g for d1, g in zip(first_stage, mirror)])
        hot = [level > 0.5 * self.vdd_logic for level in levels]
        if hot[0]:
            raise calibration.SearchError(f"already hot at {SEARCH_LOW_C}")
        for index in range(1, len(hot)):
            if hot[index]:
                return 0.5 * (temperatures[index - 1] + temperatures[index])
        raise calibration.SearchError(f"still cold at {SEARCH_HIGH_C}")

    def beyond_window(self):
        """Flip temperature past the search window, projected from the first stage's output.

        The first stage's output d1 against the mirror diode g falls nearly linearly with
        temperature and decides at about zero, so the line through the search sweep's last two
        points gives the edge. Fresh operating points at the window's end failed for such seeds.
        """
        temperatures, margins = self.last_sweep
        return projected_edge(temperatures[-2], margins[-2], temperatures[-1], margins[-1])

    def edge(self, code, ladder_closed, guess, extrapolate=False):
        """Temperature of the comparator's flip with the ladder held, near a guess.

        With extrapolate, an edge beyond the search window is projected from the window's hot end
        instead of failing the run.
        """
        self.set_controls(code, swap=False, cal=False, hold=False)
        self.set_ladder(ladder_closed)
        for attempt in range(3):
            cool, warm = guess - 0.5 * EDGE_SPAN_C, guess + 0.5 * EDGE_SPAN_C
            cool, warm, cool_flip, warm_flip = self.flips_retried(cool, warm)
            if all(abs(flip) < KNOB_RANGE_V for flip in (cool_flip, warm_flip)):
                found = edge_temperature(cool, cool_flip, warm, warm_flip)
                if abs(found - guess) <= EDGE_SPAN_C:
                    return found
                guess = found
            elif attempt == 0:
                try:
                    guess = self.bracket()
                except calibration.SearchError as error:
                    if not (extrapolate and str(error).startswith("still cold")):
                        raise
                    self.projected = True
                    return self.beyond_window()
            else:
                break
        raise calibration.SearchError(f"no edge found near {guess:.2f} C")


def measure(bench, uncalibrated):
    """Calibrated trip and release, and with uncalibrated the trip at the centre code.

    The trip before calibration has a spread to show only under mismatch, so runs without it skip
    that edge.
    """
    straight, swapped, code, fault = bench.calibrate()
    trip = bench.edge(code, ladder_closed=True, guess=EDGE_GUESS["trip"])
    release = bench.edge(code, ladder_closed=False, guess=EDGE_GUESS["release"])
    figures = {"trip_c": trip, "release_c": release, "hysteresis_c": trip - release}
    if uncalibrated:
        guess = uncalibrated_guess(trip, code)
        figures["trip_uncalibrated_c"] = bench.edge(calibration.CODE_CENTRE, ladder_closed=True, guess=guess, extrapolate=True)
        figures["trip_uncalibrated_projected"] = int(bench.projected)
    figures.update(code_straight=straight, code_swapped=swapped, code=code, cal_fault=int(fault))
    return figures


def calibration_temperatures(bench, temperatures):
    """Trip with the code found at each power-up temperature, against the code found at the bench's."""
    straight, swapped, code, fault = bench.calibrate()
    trips = {code: bench.edge(code, ladder_closed=True, guess=EDGE_GUESS["trip"])}
    figures = {"trip_c": trips[code], "code": code}
    for label, temperature in temperatures.items():
        other = bench.calibrate(temperature)[2]
        if other not in trips:
            trips[other] = bench.edge(other, ladder_closed=True, guess=trips[code])
        figures[f"code_{label}"] = other
        figures[f"shift_{label}_c"] = trips[other] - trips[code]
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--supply-shift", action="store_true", help="trip at 3.0 V and 3.6 V in one run")
    parser.add_argument("--calibrate-at", action="append", type=float, default=[],
                        help="also calibrate at this die temperature and print the trip's shift")
    options = parser.parse_args(arguments)
    environment = dict(os.environ)
    try:
        environment["SIGNOFF_NETLIST"] = str(spice.lumped_netlist(environment))
        bench = TripBench(environment)
        if options.supply_shift:
            trips = {}
            for vdd in (3.0, 3.6):
                bench.set_supply(vdd)
                straight, swapped, code, fault = bench.calibrate()
                trips[vdd] = bench.edge(code, ladder_closed=True, guess=EDGE_GUESS["trip"])
            report({"trip_3v0_c": trips[3.0], "trip_3v6_c": trips[3.6], "shift_c": abs(trips[3.6] - trips[3.0])})
        elif options.calibrate_at:
            labels = {f"{'minus_' if value < 0 else ''}{abs(value):g}".replace(".", "p"): value for value in options.calibrate_at}
            report(calibration_temperatures(bench, labels))
        else:
            mismatch = spice.draws_mismatch(Path(environment["SIGNOFF_HEADER"]).read_text())
            report(measure(bench, uncalibrated=mismatch))
        print(f"sweeps {bench.sweeps}")
    except (spice.SpiceError, calibration.SearchError, KeyError, ValueError, OSError) as error:
        print(f"trip bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
