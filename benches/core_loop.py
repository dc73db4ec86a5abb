"""core_loop: runs the PTAT loop-gain deck, or with --replica the base-current replica's, and prints its phase margin."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import phase_margin  # noqa: E402
import spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
TEMPLATES = {"core": BENCHES / "core_loop.sp.in", "replica": BENCHES / "replica_loop.sp.in"}

# The operating point must be the running state, not the zero-current one
TAP_MINIMUM_V = 0.9


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def printed(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    return float(match.group(1))


# Each loop is broken at the source of its follower: the follower alone drives the new port, and
# every other device on the node stays on the side that the probe drives.
BREAKS = {"core": ("xmf", "tap"), "replica": ("xmfr", "br")}


def probed_ptat(netlist_text, follower, node):
    """The PTAT cell as ptat_probed, with one follower's source brought out apart from its node.

    The follower then drives port NODE_drive, and NODE becomes a port where it is not one already,
    so a probe between the two breaks the loop at the follower's output alone.
    """
    lines, inside, found = [], False, 0
    for line in netlist_text.splitlines():
        lowered = line.lower()
        if lowered.startswith(".subckt ptat "):
            inside = True
            ports = line.split()[2:]
            added = [f"{node}_drive"] + ([] if node in ports else [node])
            line = " ".join([".subckt", "ptat_probed"] + ports + added)
        elif inside and lowered.startswith(".ends"):
            lines.append(".ends ptat_probed")
            inside = False
            continue
        elif inside and lowered.startswith(follower + " "):
            fields = line.split()
            if fields[3] != node:
                raise BenchError(f"unexpected follower: {line}")
            fields[3] = f"{node}_drive"
            line = " ".join(fields)
            found += 1
        if inside:
            lines.append(line)
    if found != 1 or inside:
        raise BenchError(f"no whole ptat cell with one follower {follower} in the netlist")
    return "\n".join(lines)


def run(loop):
    folder = Path(environment("SIGNOFF_DIR"))
    deck = TEMPLATES[loop].read_text()
    netlist = str(spice.lumped_netlist({name: environment(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}))
    replacements = [
        ("@HEADER@", environment("SIGNOFF_HEADER")),
        ("@NETLIST@", netlist),
        ("@TEMP@", environment("SIGNOFF_TEMP")),
        ("@VDD@", environment("SIGNOFF_VDD")),
    ]
    replacements.append(("@PROBED_PTAT@", probed_ptat(Path(netlist).read_text(), *BREAKS[loop])))
    for key, value in replacements:
        deck = deck.replace(key, value)
    (folder / "core_loop.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    result_path = folder / "loop_gain.txt"
    if result_path.exists():
        result_path.unlink()

    completed = subprocess.run(
        ["ngspice", "-b", "core_loop.sp"], cwd=folder, capture_output=True, text=True
    )
    log = completed.stdout + completed.stderr
    (folder / "core_loop.log").write_text(log)
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode}")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError("ngspice reported: " + errors[0])

    tap = printed(log, "tap_v")
    if tap < TAP_MINIMUM_V:
        raise BenchError(f"operating point has tap at {tap:.3f} V, the core is not running")

    margin, frequency, gain_db = phase_margin.phase_margin(*phase_margin.read_loop_gain(result_path))
    print(f"tap_v = {tap:.4f}")
    print(f"dc_loop_gain_db = {gain_db:.2f}")
    print(f"unity_gain_khz = {frequency / 1e3:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--replica", action="store_true", help="the base-current replica's loop instead of the PTAT loop")
    options = parser.parse_args(arguments)
    try:
        run("replica" if options.replica else "core")
    except (BenchError, spice.SpiceError, phase_margin.LoopGainError, OSError) as failure:
        print(f"core_loop: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
