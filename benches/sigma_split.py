"""Trip sigma split: fixed seeds at typical with mismatch on one group of kit instances at a time.

Each group runs in a copy of the project under build/split/GROUP, whose cells carry mm_ok=0 on every
kit instance outside the group. The one-point bench gives every group's trip spread without the
comparator. Its calibrated form, in a configuration written into the copy, gives the calibrated trip
for the groups that reach the comparator.
"""

import argparse
import csv
import fnmatch
import math
import re
import resource
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trip_point  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "split"
# The one-point bench lives in the design configuration, and the cells in the sign-off's
CONFIG = "benches/design.toml"
CELLS_CONFIG = "signoff/tomtrip.toml"
CALIBRATED_CONFIG = "split.toml"
CORNER = "typical"
SAMPLES = 30
CORES = 2

# Groups by cell and instance-name pattern. Every kit instance that no group names is in rest.
GROUPS = {
    "core_pair": {"core": ["xq3_*", "xq4_*", "xq4d_*"]},
    "comparator_pair": {"core": ["xq1_*", "xq2_*", "xq1d_*"]},
    "ptat_mirror": {
        "core": ["xm1a", "xm1b", "xm2a", "xm2b", "xm3",
                 "xrsm1a_*", "xrsm1b_*", "xrsm2a_*", "xrsm2b_*", "xrsm3_*"],
        "ptat": ["xm1c", "xm2c", "xm3c", "xm4", "xrm4", "xm4c", "xm5", "xrm5", "xm5c",
                 "xm6", "xrm6", "xm6c", "xmv", "xrmv", "xmvc", "xmr", "xrmr", "xmrc"],
    },
    "comparator_mirror": {"core": ["xma", "xmb", "xrsma_*", "xrsmb_*"]},
    "resistors": {"core": ["xr3_*", "xrt_*", "xr4_*", "xr5_*", "xr1_*", "xr2_*"], "ptat": ["xrv"],
                  "comparator": ["xload_*"]},
    "trim": {"comparator": ["xtrim_*", "xfix", "xfix_sw", "xbit?", "xbit?_sw", "xquarter", "xquarter_sw"]},
}

# Every resistor is in the resistor group or is a mirror leg's source resistor
RESISTOR_MODELS = ("rhigh", "rppd")
RESISTOR_HOMES = ("resistors", "ptat_mirror", "comparator_mirror")

# Groups that reach the comparator, whose calibrated trip is run as well
CALIBRATED = ("comparator_pair", "comparator_mirror", "resistors", "trim")

# Bench, figure and signoff's sigma row of each measurement
ONE_POINT = ("trip_point", "trip_c", "trip_sigma_point")
TRIP_CALIBRATED = ("trip_point_calibrated", "trip_calibrated_c", "trip_sigma_calibrated_point")
FOLLOWER = "follower_share_pct"

# The calibrated one-point bench and its sigma row, outside the sign-off
CALIBRATED_TEXT = f"""# Sigma split only: the one-point bench calibrated first, written by benches/sigma_split.py
include = "{CONFIG}"

[[bench]]
name = "{TRIP_CALIBRATED[0]}"
command = "python3 benches/trip_point.py --calibrated"
cell = ["core", "ptat", "startup", "comparator", "ladder", "buffer", "level_up"]

[[spec]]
name = "{TRIP_CALIBRATED[2]}"
about = "Calibrated trip sigma from the first stage's balance at 140 C and 145 C, transistors"
figure = "{TRIP_CALIBRATED[0]}.{TRIP_CALIBRATED[1]}"
samples = {SAMPLES}
statistic = "sigma"
unit = "C"
stretch = true
"""


class SplitError(RuntimeError):
    pass


def kit_instances(root, cells, subcircuits):
    """Kit subcircuit of every kit instance, by (cell, instance)."""
    found = {}
    for cell in cells:
        text = (root / "circuits" / f"{cell}.spice").read_text()
        for owner, name, model, _, _ in trip_point.kit_instances(text, subcircuits):
            if owner != cell:
                raise SplitError(f"circuits/{cell}.spice holds subcircuit {owner}")
            found[(cell, name)] = model
    return found


def resolve(table, instances):
    """Members of each group, then rest. A pattern that matches nothing, or two groups that share an instance, fail."""
    groups = {}
    owner = {}
    for group, cells in table.items():
        members = set()
        for cell, patterns in cells.items():
            names = [name for instance_cell, name in instances if instance_cell == cell]
            for pattern in patterns:
                matched = [name for name in names if fnmatch.fnmatchcase(name, pattern)]
                if not matched:
                    raise SplitError(f"group {group}: pattern {cell}/{pattern} matches no kit instance")
                members.update((cell, name) for name in matched)
        for member in members:
            if member in owner:
                raise SplitError(f"{member[0]}/{member[1]} is in groups {owner[member]} and {group}")
            owner[member] = group
        groups[group] = members
    groups["rest"] = set(instances) - set(owner)
    if not groups["rest"]:
        raise SplitError("group rest is empty")
    return groups


def check_resistors(groups, instances):
    """Every rhigh and rppd instance lies in the resistor group or in a mirror group, never in rest."""
    homes = set().union(*(groups[group] for group in RESISTOR_HOMES))
    outside = sorted(f"{cell}/{name}" for (cell, name), model in instances.items()
                     if model in RESISTOR_MODELS and (cell, name) not in homes)
    if outside:
        raise SplitError("resistors outside " + ", ".join(RESISTOR_HOMES) + ": " + ", ".join(outside))


def project_files(root):
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=root,
                            capture_output=True, text=True, check=True).stdout.split()
    return [name for name in listed if not name.startswith("build/")]


def make_copy(root, folder, cells, subcircuits, members):
    """The project in folder, with mm_ok=0 on every kit instance outside members, and the calibrated bench."""
    if folder.exists():
        shutil.rmtree(folder)
    for name in project_files(root):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, target)
    for cell in cells:
        path = folder / "circuits" / f"{cell}.spice"
        path.write_text(trip_point.quiet(path.read_text(), subcircuits,
                                         lambda owner, name: (owner, name) not in members))
    (folder / CALIBRATED_CONFIG).write_text(CALIBRATED_TEXT)


def check_copy(root, folder, cells, subcircuits, members):
    """A copy left by an earlier split holds the cells and benches that make_copy would write now."""
    wanted = {f"circuits/{cell}.spice": trip_point.quiet((root / "circuits" / f"{cell}.spice").read_text(),
                                                         subcircuits,
                                                         lambda owner, name: (owner, name) not in members)
              for cell in cells}
    for name in ("benches/trip_point.py", "benches/trip.py", "benches/calibration.py", "benches/spice.py"):
        wanted[name] = (root / name).read_text()
    wanted[CALIBRATED_CONFIG] = CALIBRATED_TEXT
    for name, text in wanted.items():
        path = folder / name
        if not path.exists() or path.read_text() != text:
            raise SplitError(f"{path} differs from the project now, so its runs are stale")


def run_signoff(copy, config, bench, out, samples):
    """signoff sim in a copy, with its CPU time in seconds."""
    # The schematics, since the groups switch mismatch off in the cells' own files
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "--samples", str(samples),
               "-j", str(CORES), "--out", out, "--schematic"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(copy / f"{out}.log", "w") as log:
        finished = subprocess.run(command, cwd=copy, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if finished.returncode != 0:
        raise SplitError(f"{' '.join(command)} in {copy} exited with {finished.returncode}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def sample_folders(spec, bench, samples):
    """Run folders of samples 1 to samples, one each, and the run without mismatch if there is one."""
    folders = {}
    plain = []
    for folder in sorted((spec / bench).iterdir()):
        match = re.search(r"_sample_([0-9]+)$", folder.name)
        if not match:
            plain.append(folder)
            continue
        index = int(match.group(1))
        if index in folders:
            raise SplitError(f"sample {index} of {bench} ran twice: {folders[index].name}, {folder.name}")
        folders[index] = folder
    missing = [index for index in range(1, samples + 1) if index not in folders]
    if missing or len(folders) != samples:
        raise SplitError(f"{bench}: samples {missing} missing, or more than {samples} ran")
    if len(plain) > 1:
        raise SplitError(f"{bench}: more than one run without mismatch: {[folder.name for folder in plain]}")
    return [folders[index] for index in range(1, samples + 1)], (plain[0] if plain else None)


def figure_of(folder, name):
    try:
        found = trip_point.figures((folder / "command.log").read_text())
    except ValueError as failure:
        raise SplitError(f"{folder}: {failure}") from None
    if name not in found:
        raise SplitError(f"{folder}: no {name}")
    value = found[name]
    if not math.isfinite(value):
        raise SplitError(f"{folder}: {name} is {value}")
    return value


def seed_of(folder):
    match = re.search(r"^\.option\s.*\bseed=([0-9]+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if not match:
        raise SplitError(f"{folder}: no seed in the header")
    return int(match.group(1))


def row_value(text, row):
    """signoff's value of one row in values.csv."""
    values = [line["value"] for line in csv.DictReader(text.splitlines()) if line.get("row") == row]
    if len(values) != 1:
        raise SplitError(f"values.csv holds {len(values)} values of row {row}")
    try:
        return float(values[0])
    except ValueError:
        raise SplitError(f"values.csv: row {row} is {values[0]!r}") from None


def spread(values, nominal):
    """Sigma (n - 1) and mean shift from the nominal."""
    if len(values) < 2:
        raise SplitError(f"a sigma needs two values or more, not {len(values)}")
    return statistics.stdev(values), statistics.fmean(values) - nominal


def difference(calibrated, one_point):
    """Calibrated trip shift less the one-point figure, seed by seed, as sigma and mean."""
    if calibrated["seeds"] != one_point["seeds"]:
        raise SplitError(f"seeds differ: {calibrated['seeds']} and {one_point['seeds']}")
    values = [cal - point for cal, point in zip(calibrated["shifts"], one_point["shifts"])]
    sigma, shift = spread(values, 0.0)
    return {"sigma": sigma, "shift": shift, "seeds": calibrated["seeds"], "shifts": values}


def root_sum_square(sigmas):
    if not sigmas:
        raise SplitError("no sigmas to add")
    return math.sqrt(sum(sigma * sigma for sigma in sigmas))


def sample_values(copy, out, bench, figure, samples):
    """Seeds and values of one figure over samples 1 to samples."""
    folders, _ = sample_folders(copy / out / "spec", bench, samples)
    return [seed_of(folder) for folder in folders], [figure_of(folder, figure) for folder in folders]


def measured(copy, out, bench, figure, row, samples, nominal):
    """Sigma, mean shift from the nominal and seeds of one figure, checked against signoff's own sigma."""
    seeds, values = sample_values(copy, out, bench, figure, samples)
    sigma, shift = spread(values, nominal)
    reported = row_value((copy / out / "spec" / "values.csv").read_text(), row)
    if not math.isclose(sigma, reported, rel_tol=1e-6, abs_tol=1e-9):
        raise SplitError(f"{row}: sigma {sigma} here, {reported} in signoff's values")
    return {"sigma": sigma, "shift": shift, "seeds": seeds, "shifts": [value - nominal for value in values]}


def nominal_of(copy, out, bench, figure):
    """The figure without mismatch: two seeds with every kit instance silenced must agree to the last digit."""
    _, values = sample_values(copy, out, bench, figure, 2)
    if values[0] != values[1]:
        raise SplitError(f"mm_ok=0 everywhere still draws mismatch: {figure} is {values[0]} and {values[1]}")
    return values[0]


def lowest(seeds, values):
    """The lowest value and its seed."""
    if not values or len(seeds) != len(values):
        raise SplitError(f"{len(values)} values for {len(seeds)} seeds")
    index = min(range(len(values)), key=values.__getitem__)
    return values[index], seeds[index]


def seed_range(seeds):
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)


def table_lines(rows, summary):
    lines = [f"{'group':<20} {'figure':<13} {'sigma C':>8} {'mean shift C':>13} {'seeds':>6}"]
    for group, figure, result in rows:
        lines.append(f"{group:<20} {figure:<13} {result['sigma']:8.3f} {result['shift']:13.3f} "
                     f"{len(result['seeds']):6d}")
    lines.append("")
    for label, value in summary:
        lines.append(f"{label:<60} {value:8.3f}")
    return lines


def write_table(path, rows, summary):
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["group", "figure", "sigma_c", "mean_shift_c", "seeds"])
        for group, figure, result in rows:
            writer.writerow([group, figure, f"{result['sigma']:.6g}", f"{result['shift']:.6g}", len(result["seeds"])])
        for label, value in summary:
            writer.writerow([label, "", f"{value:.6g}", "", ""])


def summary_of(one_point, calibrated, follower):
    """Root-sum-square of the disjoint groups against the full run, and the follower's lowest share."""
    leaves = [*GROUPS, "rest"]
    summary = []
    if all(group in one_point for group in [*leaves, "full"]):
        summary += [("root-sum-square of the groups, one point",
                     root_sum_square([one_point[group]["sigma"] for group in leaves])),
                    ("full, one point", one_point["full"]["sigma"])]
    if all(group in calibrated for group in [*CALIBRATED, "full"]):
        best = [(calibrated.get(group) or one_point[group])["sigma"] for group in leaves]
        summary += [("root-sum-square of the groups, calibrated where run", root_sum_square(best)),
                    ("full, calibrated", calibrated["full"]["sigma"])]
    if "lowest" in follower:
        share, seed = follower["lowest"]
        summary += [("follower share %, nominal", follower["nominal"]),
                     (f"follower share %, lowest over the full run (seed {seed})", share)]
    return summary


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES, help="seeds 1 to this many")
    parser.add_argument("--one-point-only", action="store_true", help="leave out the calibrated runs")
    parser.add_argument("--tabulate", action="store_true",
                        help="simulate nothing, and give the table from the runs left in build/split")
    options = parser.parse_args(arguments)
    copy_project = check_copy if options.tabulate else make_copy
    simulate = (lambda *given: 0.0) if options.tabulate else run_signoff
    started = time.monotonic()
    rows = []
    one_point = {}
    calibrated = {}
    follower = {}
    faults = {}
    cpu = {}
    wall = {}
    try:
        cells = tomllib.loads((ROOT / CELLS_CONFIG).read_text())["library"]["cells"]
        subcircuits = trip_point.kit_subcircuits(trip_point.kit_models_folder({}))
        instances = kit_instances(ROOT, cells, subcircuits)
        groups = resolve(GROUPS, instances)
        check_resistors(groups, instances)
        groups["full"] = set(instances)
        models = sorted(set(instances.values()))
        print("kit subcircuits, each with mm_ok: " + ", ".join(models))
        for group, members in groups.items():
            print(f"group {group}: {len(members)} kit instances")
        BUILD.mkdir(parents=True, exist_ok=True)

        # Group none first: mm_ok=0 must leave no mismatch, and gives the nominal figures
        none = BUILD / "none"
        copy_project(ROOT, none, cells, subcircuits, set())
        cpu["none"] = simulate(none, CONFIG, ONE_POINT[0], "out", 2)
        nominal = nominal_of(none, "out", ONE_POINT[0], ONE_POINT[1])
        follower["nominal"] = nominal_of(none, "out", ONE_POINT[0], FOLLOWER)
        if not options.one_point_only:
            cpu["none"] += simulate(none, CALIBRATED_CONFIG, TRIP_CALIBRATED[0], "out_calibrated", 2)
            nominal_calibrated = nominal_of(none, "out_calibrated", TRIP_CALIBRATED[0], TRIP_CALIBRATED[1])
            print(f"group none: nominal trip {nominal:.3f} C one point, {nominal_calibrated:.3f} C calibrated")
        else:
            print(f"group none: nominal trip {nominal:.3f} C one point")

        # One point for every group, the full run last
        for group in [*GROUPS, "rest", "full"]:
            began = time.monotonic()
            copy = BUILD / group
            copy_project(ROOT, copy, cells, subcircuits, groups[group])
            cpu[group] = simulate(copy, CONFIG, ONE_POINT[0], "out", options.samples)
            one_point[group] = measured(copy, "out", *ONE_POINT, options.samples, nominal)
            rows.append((group, "one point", one_point[group]))
            if group == "full":
                follower["lowest"] = lowest(*sample_values(copy, "out", ONE_POINT[0], FOLLOWER, options.samples))
            wall[group] = time.monotonic() - began
            print(f"{group}: one point {one_point[group]['sigma']:.3f} C, {wall[group]:.0f} s", flush=True)
            write_table(BUILD / "split.csv", rows, summary_of(one_point, calibrated, follower))

        # Calibrated trip for the comparator's groups, the full run last
        for group in [] if options.one_point_only else [*CALIBRATED, "full"]:
            began = time.monotonic()
            copy = BUILD / group
            cpu[group] += simulate(copy, CALIBRATED_CONFIG, TRIP_CALIBRATED[0], "out_calibrated", options.samples)
            calibrated[group] = measured(copy, "out_calibrated", *TRIP_CALIBRATED, options.samples,
                                         nominal_calibrated)
            rows.append((group, "calibrated", calibrated[group]))
            rows.append((group, "cal - point", difference(calibrated[group], one_point[group])))
            faults[group] = sum(sample_values(copy, "out_calibrated", TRIP_CALIBRATED[0], "cal_fault",
                                              options.samples)[1])
            wall[group] += time.monotonic() - began
            print(f"{group}: {faults[group]:.0f} calibration faults, calibrated {calibrated[group]['sigma']:.3f} C, {wall[group]:.0f} s in all", flush=True)
            write_table(BUILD / "split.csv", rows, summary_of(one_point, calibrated, follower))
        summary = summary_of(one_point, calibrated, follower)
        seeds = sorted({seed for _, _, result in rows for seed in result["seeds"]})
    except (SplitError, trip_point.NetlistError, OSError, KeyError, ValueError,
            subprocess.CalledProcessError, tomllib.TOMLDecodeError) as failure:
        print(f"sigma split failed: {failure}", file=sys.stderr)
        return 1

    # Table, and the same in build/split/split.csv
    write_table(BUILD / "split.csv", rows, summary)
    print("")
    print("\n".join(table_lines(rows, summary)))
    print("")
    print(f"corner {CORNER}, seeds {seed_range(seeds)}, {(time.monotonic() - started) / 60:.1f} min on {CORES} cores, "
          f"CPU {sum(cpu.values()) / 60:.1f} min")
    if faults:
        print("seeds whose calibration ended on a rail: " + ", ".join(f"{group} {count:.0f}"
                                                                  for group, count in faults.items()))
    print("wall time by group: " + ", ".join(f"{group} {seconds / 60:.1f} min" for group, seconds in wall.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
