"""One-point trip bench: V(A) - V(tap) in the trip state at 140 C and 145 C, as a trip temperature.

With --calibrated it first calibrates at the corner temperature, and gives the temperature where the
comparator's first stage falls through its balance as well. It also gives the tap follower's current
as a share of the core current I at 140 C.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import calibration  # noqa: E402
import spice  # noqa: E402
import trip  # noqa: E402

POINT_C = 140.0
SLOPE_C = 145.0
CODE = 16
NODE_A = "xdut.a"
NODE_TAP = "xdut.tap"
NODE_OUTPUT = "xdut.xcomparator.d1"
NODE_DIODE = "xdut.g"
NODE_DECISION = "cmp_logic"
SWEEP_SCALE = "temp-sweep"

# Drain currents of the tap follower and of the core's four collector units, two on each collector
FOLLOWER = "@n.xdut.xptat.xmf.nsg13_hv_nmos[ids]"
CORE_LEGS = tuple(f"@n.xdut.xcore.{leg}.nsg13_hv_pmos[ids]" for leg in ("xm1a", "xm1b", "xm2a", "xm2b"))
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^[a-z_][a-z0-9_]*=\S+$", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


def kit_models_folder(environment):
    return Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def kit_subcircuits(folder):
    """Every subcircuit of the kit's model libraries, by lowercase name: True where it takes mm_ok."""
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.lib")):
        name = None
        for line in path.read_text(errors="replace").splitlines():
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) > 1:
                name = fields[1].lower()
                subcircuits.setdefault(name, False)
            elif keyword == ".ends":
                name = None
            elif name and re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
                subcircuits[name] = True
    if not subcircuits:
        raise NetlistError(f"no subcircuits in the kit's libraries under {folder}")
    return subcircuits


def statements(lines):
    """Index ranges of the logical lines: a first line and the '+' lines that continue it."""
    start = None
    for index, line in enumerate(lines):
        if line.startswith("+") and start is not None:
            continue
        if start is not None:
            yield start, index
        start = index
    if start is not None:
        yield start, len(lines)


def instance_fields(text):
    """Nodes and subcircuit, and the parameters, of one instance statement."""
    tokens = text.replace("\n+", " ").split()
    positional = []
    parameters = []
    for token in tokens:
        if PARAMETER.match(token):
            parameters.append(token)
        elif "=" in token or parameters:
            raise NetlistError(f"unparsed instance: {text}")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise NetlistError(f"instance without nodes: {text}")
    return positional, parameters


def kit_instances(text, subcircuits):
    """(cell, instance, kit subcircuit, first line, last line) for every kit instance in a netlist."""
    lines = text.splitlines()
    cell = None
    found = []
    for start, end in statements(lines):
        fields = lines[start].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            cell = fields[1].lower()
        elif keyword == ".ends":
            cell = None
        elif keyword.startswith("x"):
            positional, _ = instance_fields("\n".join(lines[start:end]))
            model = positional[-1].lower()
            if model not in subcircuits:
                continue
            if not subcircuits[model]:
                raise NetlistError(f"kit subcircuit {model} takes no mm_ok: {lines[start]}")
            if cell is None:
                raise NetlistError(f"kit instance outside a subcircuit: {lines[start]}")
            found.append((cell, keyword, model, start, end))
    return found


def quiet(text, subcircuits, silenced):
    """The netlist with mm_ok=0 on every kit instance for which silenced(cell, instance) holds."""
    lines = text.splitlines()
    for cell, name, model, start, end in kit_instances(text, subcircuits):
        if not silenced(cell, name):
            continue
        for index in range(start, end):
            lines[index] = re.sub(r"\s+mm_ok=\S+", "", lines[index], flags=re.IGNORECASE)
        lines[end - 1] += " mm_ok=0"
    return "\n".join(lines) + "\n"


def zero_crossing(first, second, falling=False):
    """Temperature where the line through two (temperature, value) points crosses zero, and its slope per K.

    The line must rise through zero, or fall through it when falling is set.
    """
    (first_c, first_value), (second_c, second_value) = first, second
    if not second_c > first_c:
        raise ValueError(f"points at {first_c} and {second_c} C are not in rising order")
    slope = (second_value - first_value) / (second_c - first_c)
    if not (slope < 0 if falling else slope > 0) or not math.isfinite(slope):
        direction = "falling" if falling else "rising"
        raise ValueError(f"slope {slope} per K where a {direction} line is expected")
    return first_c - first_value / slope, slope


def follower_share_pct(follower, legs):
    """Follower drain current in percent of the core current I, the mean of the two collector currents.

    Each collector carries two of the four matched units, so I is half their sum.
    """
    if len(legs) != len(CORE_LEGS):
        raise ValueError(f"{len(legs)} collector unit currents, not {len(CORE_LEGS)}")
    if not math.isfinite(follower):
        raise ValueError(f"follower current is {follower}")
    if not all(math.isfinite(current) and current > 0 for current in legs):
        raise ValueError(f"collector unit currents {legs} are not all positive")
    return 100 * follower / (sum(legs) / 2)


def figures(text):
    """Every "name = number" line of a bench's output, by name; a name printed twice must agree."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found and found[name] != value:
            raise ValueError(f"{name} printed twice, {found[name]} and {value}")
        found[name] = value
    return found


class PointBench:
    """The trip bench's held circuit, read at its first stage's balance d1 = g."""

    def __init__(self, environment):
        self.circuit = trip.TripBench(environment)
        self.session = self.circuit.session
        self.session.command("save all " + " ".join((FOLLOWER, *CORE_LEGS)))
        self.disagreements = 0

    def balance_mv(self):
        return 1e3 * (self.session.voltage(NODE_OUTPUT) - self.session.voltage(NODE_DIODE))

    def decide(self, code, swapped):
        """Hot when the first stage sits below balance, as the trip search reads it too."""
        self.circuit.set_controls(code, swapped, cal=True, hold=True)
        self.session.operating_point(self.circuit.temperature)
        self.circuit.points += 1
        hot = self.balance_mv() < 0
        if hot != (self.session.voltage(NODE_DECISION) > 0.5 * self.circuit.vdd_logic):
            self.disagreements += 1
        return hot

    def calibrate(self):
        self.circuit.set_ladder(True)
        return calibration.calibrate(self.decide)

    def sweep(self, code):
        """The trip state at POINT_C and SLOPE_C, one dc sweep so that the second point continues from the first."""
        self.circuit.set_controls(code, swap=False, cal=False, hold=False)
        self.circuit.set_ladder(True)
        failure = None
        for nudge, gmin in spice.RETRIES:
            temperatures = [POINT_C + nudge, SLOPE_C + nudge]
            self.session.command(f"option gmin={gmin}")
            try:
                self.session.command(f"dc temp {temperatures[0]} {temperatures[1]} {SLOPE_C - POINT_C}")
                scale = self.session.vector(SWEEP_SCALE)
                if len(scale) != 2 or any(abs(value - wanted) > 1e-6 for value, wanted in zip(scale, temperatures)):
                    raise spice.SpiceError(f"sweep ran at {scale}, not {temperatures}")
                self.circuit.points += 2
                return {name: list(zip(temperatures, self.session.vector(node)))
                        for name, node in (("a", NODE_A), ("tap", NODE_TAP),
                                           ("output", NODE_OUTPUT), ("diode", NODE_DIODE),
                                           ("follower", FOLLOWER), *enumerate(CORE_LEGS))}
            except spice.SpiceError as error:
                failure = error
            finally:
                if gmin != spice.GMIN_DEFAULT:
                    self.session.command(f"option gmin={spice.GMIN_DEFAULT}")
        raise failure


def difference_mv(points, plus, minus):
    return [(temperature, 1e3 * (value - other))
            for (temperature, value), (_, other) in zip(points[plus], points[minus])]


def measure(environment, calibrated):
    bench = PointBench(environment)
    found = {}
    code = CODE
    if calibrated:
        straight, swapped, code, fault = bench.calibrate()
        found.update(code_straight=straight, code_swapped=swapped, code=code, cal_fault=int(fault),
                     decisions_against_comparator=bench.disagreements)
    points = bench.sweep(code)

    # Without the comparator: V(A) rises through V(tap) as the die heats
    offset = difference_mv(points, "a", "tap")
    trip_c, slope = zero_crossing(*offset)
    found.update(offset_mv=offset[0][1], slope_mv_per_k=slope, trip_c=trip_c)

    # Tap follower at 140 C
    legs = [points[index][0][1] for index in range(len(CORE_LEGS))]
    found.update(core_current_ua=1e6 * sum(legs) / 2,
                 follower_share_pct=follower_share_pct(points["follower"][0][1], legs))

    # With the calibrated code: the first stage falls through its balance
    if calibrated:
        balance = difference_mv(points, "output", "diode")
        trip_calibrated_c, balance_slope = zero_crossing(*balance, falling=True)
        found.update(balance_mv=balance[0][1], balance_slope_mv_per_k=balance_slope,
                     trip_calibrated_c=trip_calibrated_c)
    found["operating_points"] = bench.circuit.points
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--calibrated", action="store_true",
                        help="calibrate at the corner temperature first, and give the calibrated trip as well")
    options = parser.parse_args(arguments)
    try:
        found = measure(dict(os.environ), options.calibrated)
    except (spice.SpiceError, calibration.SearchError, NetlistError, KeyError, ValueError, OSError) as failure:
        print(f"trip_point bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.9g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
