"""One-point trip bench: V(A) - V(tap) at 140 C in the trip state, as a trip error against the nominal circuit.

The nominal circuit is the same netlist with mm_ok = 0 on every kit instance, run in the same bench.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
import trip  # noqa: E402

POINT_C = 140.0
SLOPE_LOW_C = 135.0
SLOPE_HIGH_C = 145.0
CODE = 16
NODE_A = "xdut.a"
NODE_TAP = "xdut.tap"
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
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


def slope_of(low_mv, high_mv, low_c=SLOPE_LOW_C, high_c=SLOPE_HIGH_C):
    """Slope of V(A) - V(tap) in mV/K between two temperatures."""
    if not high_c > low_c:
        raise ValueError(f"slope between {low_c} and {high_c} C")
    return (high_mv - low_mv) / (high_c - low_c)


def trip_error_c(offset_mv, nominal_mv, slope_mv_per_k):
    """Trip shift from the nominal: a higher V(A) - V(tap) at 140 C trips cooler."""
    if not slope_mv_per_k > 0:
        raise ValueError(f"slope of V(A) - V(tap) is {slope_mv_per_k} mV/K, not positive")
    return -(offset_mv - nominal_mv) / slope_mv_per_k


def held_in_trip_state(environment, netlist, folder):
    """The trip bench's circuit with the ladder held closed, cal and hold low, code 16."""
    folder.mkdir(parents=True, exist_ok=True)
    bench = trip.TripBench(dict(environment, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder)))
    bench.set_controls(CODE, swap=False, cal=False, hold=False)
    bench.set_ladder(True)
    return bench


def offset_mv(bench, temperature):
    bench.session.operating_point(temperature)
    bench.points += 1
    return 1e3 * (bench.session.voltage(NODE_A) - bench.session.voltage(NODE_TAP))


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


def nominal_figures(environment, netlist, folder):
    """V(A) - V(tap) at 140 C and its slope, on the nominal netlist in a process of its own.

    A second circuit in one libngspice fails to find the kit's resistor models, so it gets its own.
    """
    command = [sys.executable, str(Path(__file__).resolve()), "--nominal", str(netlist)]
    run = subprocess.run(command, env=dict(environment, SIGNOFF_DIR=str(folder)),
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise spice.SpiceError(f"nominal run failed: {run.stderr.strip()}")
    found = figures(run.stdout)
    for name in ("nominal_offset_mv", "slope_mv_per_k"):
        if name not in found:
            raise spice.SpiceError(f"nominal run printed no {name}")
    return found["nominal_offset_mv"], found["slope_mv_per_k"]


def measure_nominal(environment, netlist):
    bench = held_in_trip_state(environment, netlist, Path(environment.get("SIGNOFF_DIR", ".")))
    nominal_mv = offset_mv(bench, POINT_C)
    low_mv = offset_mv(bench, SLOPE_LOW_C)
    high_mv = offset_mv(bench, SLOPE_HIGH_C)
    print(f"nominal_offset_mv = {nominal_mv:.9g}")
    print(f"slope_mv_per_k = {slope_of(low_mv, high_mv):.9g}")


def measure(environment):
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    netlist = Path(environment["SIGNOFF_NETLIST"])
    subcircuits = kit_subcircuits(kit_models_folder(environment))

    # Nominal circuit
    nominal_netlist = folder / "nominal_cells.spice"
    nominal_netlist.write_text(quiet(netlist.read_text(), subcircuits, lambda cell, name: True))
    nominal_mv, slope = nominal_figures(environment, nominal_netlist, folder / "nominal")

    # This sample
    sample = held_in_trip_state(environment, netlist, folder / "sample")
    sample_mv = offset_mv(sample, POINT_C)
    print(f"offset_mv = {sample_mv:.9g}")
    print(f"nominal_offset_mv = {nominal_mv:.9g}")
    print(f"slope_mv_per_k = {slope:.9g}")
    print(f"trip_error_c = {trip_error_c(sample_mv, nominal_mv, slope):.9g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", metavar="NETLIST", help="only the nominal figures, on this netlist")
    options = parser.parse_args(arguments)
    environment = dict(os.environ)
    try:
        if options.nominal:
            measure_nominal(environment, Path(options.nominal))
        else:
            measure(environment)
    except (spice.SpiceError, NetlistError, KeyError, ValueError, OSError) as failure:
        print(f"trip_point bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
