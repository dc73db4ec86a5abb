#!/usr/bin/env python3
"""tomtrip_cal through the stock OpenROAD flow on ihp-sg13g2, and its figures from the routed layout."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
TESTBENCH = ROOT / "tests" / "logic" / "tomtrip_cal_tb.sv"
MODEL = ROOT / "model" / "tomtrip_model.sv"
PLATFORM = "ihp-sg13g2"
DESIGN = "tomtrip_cal"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TOOLS = ("make", "openroad", "yosys", "klayout", "iverilog", "vvp")

PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATION = re.compile(r"^violation type: \S", re.MULTILINE)
LOGGED_VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or can't be read."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error


def read_slacks(text):
    """Worst setup and hold slack in one corner's report_checks output, in ns.

    Setup counts every max path (recovery too) and hold every min path (removal too).
    """
    worst = {}
    kind = None
    for line in text.splitlines():
        match = PATH_TYPE.match(line)
        if match:
            if kind is not None:
                raise FlowError("a path in the timing report has no slack line")
            kind = match.group(1)
            continue
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if match is None or kind is None:
            raise FlowError(f"garbled slack line in the timing report: {line.strip()}")
        number, status = match.groups()
        if number.startswith("-") != (status == "VIOLATED"):
            raise FlowError(f"slack {number} is marked {status}")
        value = float(number)
        worst[kind] = min(worst.get(kind, value), value)
        kind = None
    if kind is not None:
        raise FlowError("the timing report ends inside a path")
    for kind, name in (("max", "setup"), ("min", "hold")):
        if kind not in worst:
            raise FlowError(f"the timing report has no {name} path")
    return worst["max"], worst["min"]


def read_design(text):
    """Core area, die area and placed cells from the lines that timing.tcl prints."""
    figures = {}
    for name, pattern in (
        ("area_um2", r"^core_area_um2 = (\d+(?:\.\d+)?)$"),
        ("die_area_um2", r"^die_area_um2 = (\d+(?:\.\d+)?)$"),
        ("cells", r"^cells = (\d+)$"),
    ):
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the timing report has {len(found)} lines for {name}, not one")
        figures[name] = float(found[0]) if "area" in name else int(found[0])
    if figures["area_um2"] <= 0 or figures["cells"] <= 0:
        raise FlowError("the timing report gives an empty design")
    return figures


def worst_corner(slacks):
    """Worst setup and hold over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def read_route_violations(report, log):
    """Violations left by the detailed router, from its DRC report, checked against its log.

    The router writes an empty report when it ends clean, so the log's last count must agree.
    """
    counts = LOGGED_VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    listed = len(VIOLATION.findall(report))
    if report.strip() and not listed:
        raise FlowError("the detailed router's DRC report lists no violation it can be read for")
    if listed != int(counts[-1]):
        raise FlowError(f"the DRC report lists {listed} violations and the router's log ends at {counts[-1]}")
    return listed


def read_failures(text):
    """failures = N from the controller's testbench."""
    found = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the netlist testbench printed no failures line")
    return int(found[0])


def run(command, log, **options):
    """Run a command with its output in log, or fail with the log's end."""
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = "\n".join(read_text(log).splitlines()[-20:])
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}\n{tail}")


def check_tools():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tools: {' '.join(missing)}")
    return Path(flow_home)


def main():
    flow_home = check_tools()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Fresh flow folders
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Flow
    start = time.monotonic()
    run(
        [
            "make",
            "-f", str(flow_home / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"FLOW_HOME={flow_home}",
            f"WORK_HOME={work}",
            "FLOW_VARIANT=base",
            f"NUM_CORES={CORES}",
            "finish",
        ],
        work / "flow.log",
        cwd=work,
    )
    print(f"flow: {time.monotonic() - start:.0f} s on {CORES} cores", file=sys.stderr)

    suffix = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / suffix
    reports = work / "reports" / suffix
    logs = work / "logs" / suffix
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # Netlist against the controller's testbench
    simulation = work / "netlist_tb.vvp"
    run(
        [
            "iverilog", "-g2012", "-o", str(simulation),
            str(results / "6_final.v"),
            str(flow_home / "platforms" / PLATFORM / "verilog" / "sg13g2_stdcell.v"),
            str(MODEL),
            str(TESTBENCH),
        ],
        work / "netlist_tb.compile.log",
    )
    run(["vvp", "-n", str(simulation)], work / "netlist_tb.log")
    failures = read_failures(read_text(work / "netlist_tb.log"))
    if failures:
        raise FlowError(f"the routed netlist fails the controller's testbench {failures} times, see {work / 'netlist_tb.log'}")

    # Each corner with only its own Liberty
    slacks = {}
    design = None
    for corner, liberty in LIBERTY.items():
        report = work / f"timing_{corner}.rpt"
        environment = dict(
            os.environ,
            TIMING_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
            TIMING_ODB=str(results / "6_final.odb"),
            TIMING_SPEF=str(results / "6_final.spef"),
            TIMING_SDC=str(FLOW / "constraint.sdc"),
        )
        run(
            ["openroad", "-no_init", "-exit", "-threads", str(CORES), str(FLOW / "timing.tcl")],
            report,
            env=environment,
        )
        text = read_text(report)
        slacks[corner] = read_slacks(text)
        figures = read_design(text)
        design = design or figures

    setup, hold = worst_corner(slacks)
    violations = read_route_violations(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.log"))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {design['area_um2']:.2f}")
    print(f"die_area_um2 = {design['die_area_um2']:.2f}")
    print(f"cells = {design['cells']}")
    print(f"netlist_failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
