"""Runs a plain ngspice deck on the run's netlist with its parallel units lumped, and prints its figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402

FIGURE = re.compile(r"^([a-z_][a-z_0-9]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b", re.IGNORECASE)
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|\bfailed!", re.IGNORECASE)


def run_deck(deck_text, environment):
    """Full run deck: the deck's title, the sign-off's header, the lumped netlist, then the deck's body."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise spice.SpiceError("the deck has no title line")
    body = [line for line in lines[1:] if not re.match(r"\s*\.(lib|include)\b", line, re.IGNORECASE)]
    netlist = spice.lumped_netlist(environment)
    return "\n".join([lines[0], f".include {environment['SIGNOFF_HEADER']}", f".include {netlist}"] + body) + "\n"


def figures(log):
    """Figures as printed, after checking that no analysis or measure failed."""
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if failures:
        raise spice.SpiceError(f"{len(failures)} failures, first: {failures[0]}")
    found = [(match.group(1), match.group(2)) for match in map(FIGURE.match, log.splitlines()) if match]
    if not found:
        raise spice.SpiceError("the deck printed no figures")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    options = parser.parse_args(arguments)
    environment = dict(os.environ)
    try:
        folder = Path(environment.get("SIGNOFF_DIR", "."))
        (folder / "run.sp").write_text(run_deck(options.deck.read_text(), environment))
        (folder / ".spiceinit").write_text(spice.spiceinit())
        completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = completed.stdout + completed.stderr
        (folder / "run.log").write_text(log)
        if completed.returncode != 0:
            raise spice.SpiceError(f"ngspice exited with {completed.returncode}, see run.log")
        for name, value in figures(log):
            print(f"{name} = {value}")
    except (spice.SpiceError, KeyError, OSError) as error:
        print(f"{options.deck.stem}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
