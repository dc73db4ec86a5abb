"""Controller codes of the power-up run against the operating-point calibration of the trip run."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STARTUP_LOG = ROOT / "build" / "signoff" / "tomtrip.sim.startup" / "spec" / "startup" / "typical" / "command.log"
TRIP_LOG = ROOT / "build" / "signoff" / "tomtrip.sim.trip" / "spec" / "trip" / "typical_vdd_3.3" / "command.log"
NAMES = ("code_straight", "code_swapped")
LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class CodesError(RuntimeError):
    pass


def read_codes(text, source):
    """The straight and swapped codes printed in one command log, as integers."""
    codes = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in NAMES:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"[0-9]+", value):
            raise CodesError(f"{source}: {name} is not a code: {value}")
        if name in codes and codes[name] != int(value):
            raise CodesError(f"{source}: {name} printed twice, {codes[name]} and {value}")
        codes[name] = int(value)
    missing = [name for name in NAMES if name not in codes]
    if missing:
        raise CodesError(f"{source}: no " + ", ".join(missing))
    return codes


def compare(startup, trip):
    """Lines for the report and the names whose codes differ."""
    lines = [f"{'':15s} {'startup':>8s} {'trip':>8s}"]
    differ = []
    for name in NAMES:
        lines.append(f"{name:15s} {startup[name]:8d} {trip[name]:8d}")
        if startup[name] != trip[name]:
            differ.append(name)
    return lines, differ


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--startup", type=Path, default=STARTUP_LOG, help="command log of the startup run")
    parser.add_argument("--trip", type=Path, default=TRIP_LOG, help="command log of the trip run")
    options = parser.parse_args(arguments)
    try:
        logs = {}
        for name, path in (("startup", options.startup), ("trip", options.trip)):
            if not path.is_file():
                raise CodesError(f"no {name} log at {path}")
            logs[name] = read_codes(path.read_text(errors="replace"), path)
    except CodesError as error:
        print(f"codes failed: {error}", file=sys.stderr)
        return 1
    lines, differ = compare(logs["startup"], logs["trip"])
    print("\n".join(lines))
    for name in differ:
        print(f"wrong: {name} differs between the power-up and operating-point calibrations")
    print("codes equal" if not differ else "codes differ")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
