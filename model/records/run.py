#!/usr/bin/env python3
"""Long records on the model, the trip over seeded die offsets and the closed-loop transfer over supply and temperature."""

import argparse
import csv
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RECORDS = ROOT / "model" / "records"
SOURCES = (ROOT / "rtl" / "tomtrip_cal.sv", ROOT / "model" / "tomtrip_model.sv")
OUTPUT = ROOT / "build" / "records"

# Pair offsets of the transfer dice in mV, the block runs' die and two at twice the pair sigma
TRANSFER_PAIRS_MV = (0.0, 32.0, -32.0)

# The transfer bench's fine step. Grid points closer than this to an edge are not judged.
FINE_STEP_C = 0.001

# The specification's trip limits, and band edges for the distributions
TRIP_LIMITS_C = (132.0, 148.0)
TRIP_BANDS_C = (132, 136, 140, 144, 148)
RELEASE_BANDS_C = (112, 116, 120, 124, 128)
CODE_BAND = 4

DIE = re.compile(
    r"^die (\d+): pair_mv (\S+) mirror_mv (\S+) s (\d+) w (\d+) code (\d+) cal_fault ([01]) "
    r"trip_c (\S+) release_c (\S+) open_trip_c (\S+)$"
)
POINT = re.compile(r"^point: vdd (\S+) direction (up|down) temperature (\S+) otp ([01])$")
EDGES = re.compile(r"^edges: vdd (\S+) s (\d+) w (\d+) code (\d+) cal_fault ([01]) trip_c (\S+) release_c (\S+)$")
COUNT = re.compile(r"^(dies|supplies) run: (\d+)$", re.MULTILINE)
TIMEOUTS = re.compile(r"^timeouts = (\d+)$", re.MULTILINE)


class RecordError(Exception):
    """A bench failed, or its log can't be read."""


def simulate(bench, plusargs, folder, name):
    """Compile one record bench with the controller and the model, run it, and return its log."""
    image = folder / f"{name}.vvp"
    sources = [str(path) for path in SOURCES] + [str(RECORDS / f"{bench}.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(RECORDS), "-o", str(image)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RecordError(f"{bench} did not compile: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)] + [f"+{key}={value}" for key, value in plusargs.items()],
                         capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RecordError(f"{bench} failed: {(run.stdout + run.stderr).strip()[-500:]}")
    return run.stdout


def edge(text):
    return None if text == "none" else float(text)


def check_end(text, kind, expected):
    """The bench's own count and timeouts."""
    counts = [int(count) for name, count in COUNT.findall(text) if name == kind]
    timeouts = TIMEOUTS.findall(text)
    if counts != [expected]:
        raise RecordError(f"the log gives {counts} for {kind} run, expected {expected}")
    if timeouts != ["0"]:
        raise RecordError(f"the log gives timeouts {timeouts}")


def parse_spread(text, dies):
    """One row a die from the spread bench's log."""
    rows = []
    for line in text.splitlines():
        match = DIE.match(line)
        if match:
            number, pair, mirror, s, w, code, fault, trip, release, open_trip = match.groups()
            rows.append({
                "die": int(number), "pair_mv": float(pair), "mirror_mv": float(mirror),
                "s": int(s), "w": int(w), "code": int(code), "cal_fault": int(fault),
                "trip_c": edge(trip), "release_c": edge(release), "open_trip_c": edge(open_trip),
            })
    check_end(text, "dies", dies)
    if len(rows) != dies:
        raise RecordError(f"the log has {len(rows)} dice, expected {dies}")
    return rows


def parse_transfer(text, supplies):
    """Grid points and each supply's edges from the transfer bench's log."""
    points, edges = [], []
    for line in text.splitlines():
        match = POINT.match(line)
        if match:
            vdd, direction, temperature, otp = match.groups()
            points.append({"vdd": float(vdd), "direction": direction, "temperature_c": float(temperature),
                           "otp": int(otp)})
            continue
        match = EDGES.match(line)
        if match:
            vdd, s, w, code, fault, trip, release = match.groups()
            edges.append({"vdd": float(vdd), "s": int(s), "w": int(w), "code": int(code), "cal_fault": int(fault),
                          "trip_c": edge(trip), "release_c": edge(release)})
    check_end(text, "supplies", supplies)
    if len(edges) != supplies:
        raise RecordError(f"the log has edges for {len(edges)} supplies, expected {supplies}")
    return points, edges


def spread(values):
    """Mean, sigma, minimum and maximum."""
    if len(values) < 2:
        raise RecordError("too few values for a spread")
    return statistics.mean(values), statistics.stdev(values), min(values), max(values)


def bands(values, edges):
    """Counts below the first edge, between each pair of edges and above the last, by name."""
    names = [f"below_{edges[0]}"] + [f"{low}_{high}" for low, high in zip(edges, edges[1:])] + [f"above_{edges[-1]}"]
    counts = dict.fromkeys(names, 0)
    for value in values:
        place = sum(1 for edge_c in edges if value >= edge_c)
        counts[names[place]] += 1
    return counts


def summarise_spread(rows, prefix):
    """Summary figures of one spread run."""
    summary = {f"{prefix}_dies": len(rows), f"{prefix}_cal_fault": sum(row["cal_fault"] for row in rows)}
    complete = [row for row in rows if None not in (row["trip_c"], row["release_c"], row["open_trip_c"])]
    summary[f"{prefix}_edges_missing"] = len(rows) - len(complete)
    columns = {
        "trip": [row["trip_c"] for row in complete],
        "release": [row["release_c"] for row in complete],
        "hysteresis": [row["trip_c"] - row["release_c"] for row in complete],
        "open_trip": [row["open_trip_c"] for row in complete],
    }
    for name, values in columns.items():
        for figure, value in zip(("mean", "sigma", "min", "max"), spread(values)):
            summary[f"{prefix}_{name}_{figure}_c"] = round(value, 3)
    calibrated = [row for row in complete if not row["cal_fault"]]
    summary[f"{prefix}_trip_sigma_without_fault_c"] = round(spread([row["trip_c"] for row in calibrated])[1], 3)
    low, high = TRIP_LIMITS_C
    summary[f"{prefix}_trip_outside_limits"] = sum(1 for row in complete if not low <= row["trip_c"] <= high)
    summary[f"{prefix}_code_min"] = min(row["code"] for row in rows)
    summary[f"{prefix}_code_max"] = max(row["code"] for row in rows)
    for name, count in bands(columns["trip"], TRIP_BANDS_C).items():
        summary[f"{prefix}_trip_band_{name}"] = count
    for name, count in bands(columns["release"], RELEASE_BANDS_C).items():
        summary[f"{prefix}_release_band_{name}"] = count
    for low in range(0, 32, CODE_BAND):
        summary[f"{prefix}_codes_{low}_{low + CODE_BAND - 1}"] = sum(
            1 for row in rows if low <= row["code"] < low + CODE_BAND)
    summary[f"{prefix}_pair_sigma_mv"] = round(spread([row["pair_mv"] for row in rows])[1], 3)
    summary[f"{prefix}_mirror_sigma_mv"] = round(spread([row["mirror_mv"] for row in rows])[1], 3)
    return summary


def judge(points, trip, release):
    """Wrong grid points against the model's own edges, points too near an edge to judge, and extra edges."""
    wrong = unjudged = extra = 0
    for direction, edge_c in (("up", trip), ("down", release)):
        sweep = [point for point in points if point["direction"] == direction]
        if edge_c is None:
            raise RecordError(f"no {direction} edge to judge the sweep against")
        for point in sweep:
            if abs(point["temperature_c"] - edge_c) <= FINE_STEP_C:
                unjudged += 1
            elif point["otp"] != (point["temperature_c"] > edge_c):
                wrong += 1
        changes = sum(1 for earlier, later in zip(sweep, sweep[1:]) if earlier["otp"] != later["otp"])
        extra += max(0, changes - 1)
    return wrong, unjudged, extra


def write_csv(path, rows):
    with open(path, "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: "" if value is None else value for key, value in row.items()})


def run_spread(arguments, folder):
    plusargs = {
        "dies": arguments.dies,
        "seed": arguments.seed,
        "pair_sigma_uv": round(1000.0 * arguments.pair_sigma_mv),
        "mirror_sigma_uv": round(1000.0 * arguments.mirror_sigma_mv),
    }
    rows = parse_spread(simulate("trip_spread_tb", plusargs, folder, "trip_spread"), arguments.dies)
    write_csv(folder / "trip_spread.csv", rows)
    codes = [{"code": code, "dies": sum(1 for row in rows if row["code"] == code)} for code in range(32)]
    write_csv(folder / "trip_spread_codes.csv", codes)
    return summarise_spread(rows, "spread")


def run_transfer(arguments, folder):
    summary = {}
    table = []
    total = 0
    for pair_mv in TRANSFER_PAIRS_MV:
        plusargs = {"supply_points": arguments.supply_points, "grid_step_c": arguments.grid_step_c,
                    "pair_v": pair_mv / 1000.0}
        name = f"transfer_pair_{pair_mv:+.0f}mv".replace("+", "plus_").replace("-", "minus_")
        points, edges = parse_transfer(simulate("transfer_tb", plusargs, folder, name), arguments.supply_points)
        write_csv(folder / f"{name}.csv", points)
        for edges_row in edges:
            at_supply = [point for point in points if point["vdd"] == edges_row["vdd"]]
            wrong, unjudged, extra = judge(at_supply, edges_row["trip_c"], edges_row["release_c"])
            total += wrong + extra
            table.append(dict(pair_mv=pair_mv, **edges_row, points=len(at_supply), wrong=wrong, extra_edges=extra,
                              unjudged=unjudged))
        trips = [row["trip_c"] for row in table if row["pair_mv"] == pair_mv]
        releases = [row["release_c"] for row in table if row["pair_mv"] == pair_mv]
        summary[f"{name}_code"] = ",".join(sorted({str(row["code"]) for row in edges}))
        summary[f"{name}_trip_min_c"] = min(trips)
        summary[f"{name}_trip_max_c"] = max(trips)
        summary[f"{name}_release_min_c"] = min(releases)
        summary[f"{name}_release_max_c"] = max(releases)
        summary[f"{name}_trip_shift_c"] = round(trips[-1] - trips[0], 4)
    write_csv(folder / "transfer_edges.csv", table)
    summary["transfer_points"] = sum(row["points"] for row in table)
    summary["transfer_unjudged"] = sum(row["unjudged"] for row in table)
    summary["transfer_wrong_states"] = total
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="*", help="spread, transfer or both, both when none is named")
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--pair-sigma-mv", type=float, default=16.0)
    parser.add_argument("--mirror-sigma-mv", type=float, default=1.0)
    parser.add_argument("--supply-points", type=int, default=13)
    parser.add_argument("--grid-step-c", type=float, default=0.1)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    records = arguments.records or ["spread", "transfer"]
    unknown = set(records) - {"spread", "transfer"}
    if unknown:
        parser.error(f"unknown records: {' '.join(sorted(unknown))}")
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    summary = {}
    try:
        if "spread" in records:
            summary.update(run_spread(arguments, folder))
        if "transfer" in records:
            summary.update(run_transfer(arguments, folder))
    except (RecordError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    lines = [f"{name} = {value}" for name, value in summary.items()]
    for record in records:
        (folder / f"{record}_summary.txt").write_text(
            "\n".join(line for line in lines if line.startswith(record)) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
