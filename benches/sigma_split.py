"""Trip sigma split: fixed seeds at typical with mismatch on one group of kit instances at a time.

Each group runs in a copy of the project under build/split/GROUP, whose cells carry mm_ok=0 on every
kit instance outside the group. The one-point bench gives every group's trip spread without the
comparator, and the trip bench gives the calibrated trip for the groups on the comparator's side.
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
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trip_point  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "split"
CONFIG = "signoff/tomtrip.toml"
CORNER = "typical"
SAMPLES = 30
CORES = 2
SUPPLY = "vdd=3.3"

# Groups by cell and instance-name pattern. Every kit instance that no group names is in rest.
GROUPS = {
    "core_pair": {"core": ["xq3_*", "xq4_*", "xq4d_*"]},
    "comparator_pair": {"core": ["xq1_*", "xq2_*", "xq1d_*"]},
    "ptat_mirror": {"ptat": ["xm1", "xm1c", "xm2", "xm2c", "xm3", "xm3c", "xm4", "xm4c", "xm5", "xm5c",
                             "xmv", "xmr", "xmpr", "xmpo"]},
    "comparator_mirror": {"core": ["xma", "xmb"]},
    "resistors_ratio": {"core": ["xr1_*", "xr2_*", "xr3_*", "xr4_*", "xr5_*", "xrt_*"]},
    "resistors_other": {"core": ["xra_*", "xrb_*"], "ptat": ["xrb", "xrv"], "comparator": ["xload_*"]},
    "trim": {"comparator": ["xtrim_*", "xfix", "xfix_sw", "xbit?", "xbit?_sw"]},
}

# Every rhigh instance is in one of these, and their union runs as a group of its own
RESISTOR_PARTS = ("resistors_ratio", "resistors_other")
RESISTOR_MODEL = "rhigh"

# Groups that leave V(A) - V(tap) alone, so the calibrated trip is run for them too
CALIBRATED = ("comparator_pair", "comparator_mirror", "trim")

# The core pair moves tap against the comparator's threshold by a PTAT amount, which calibration
# at 27 C cancels only at 27 C. Its calibrated trip is run as well, to test the one-point figure.
CHECKED = ("core_pair",)

ONE_POINT = ("trip_point", "trip_error_c", "trip_sigma_point")
TRIP = ("trip", "trip_c", "trip_sigma")
UNCALIBRATED = ("trip", "trip_uncalibrated_c", "trip_sigma_uncalibrated")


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


def resistor_union(groups, instances):
    """Every rhigh instance, from the resistor parts, which must hold them all."""
    union = set().union(*(groups[part] for part in RESISTOR_PARTS))
    outside = sorted(f"{cell}/{name}" for (cell, name), model in instances.items()
                     if model == RESISTOR_MODEL and (cell, name) not in union)
    if outside:
        raise SplitError("rhigh instances in no resistor group: " + ", ".join(outside))
    return union


def project_files(root):
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=root,
                            capture_output=True, text=True, check=True).stdout.split()
    return [name for name in listed if not name.startswith("build/")]


def make_copy(root, folder, cells, subcircuits, members):
    """The project in folder, with mm_ok=0 on every kit instance outside members."""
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


def run_signoff(copy, bench, out, samples, extra=()):
    """signoff sim in a copy, with its CPU time in seconds."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(samples),
               "-j", str(CORES), "--out", out, *extra]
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


def measured(copy, out, bench, figure, row, samples, nominal=None):
    """Sigma, mean shift and seeds of one figure over the samples, checked against signoff's own sigma."""
    spec = copy / out / "spec"
    folders, plain = sample_folders(spec, bench, samples)
    values = [figure_of(folder, figure) for folder in folders]
    if nominal is None:
        if plain is None:
            raise SplitError(f"{bench}: no run without mismatch to take the nominal {figure} from")
        nominal = figure_of(plain, figure)
    sigma, shift = spread(values, nominal)
    reported = row_value((spec / "values.csv").read_text(), row)
    if not math.isclose(sigma, reported, rel_tol=1e-6, abs_tol=1e-9):
        raise SplitError(f"{row}: sigma {sigma} here, {reported} in signoff's values")
    return {"sigma": sigma, "shift": shift, "seeds": [seed_of(folder) for folder in folders],
            "shifts": [value - nominal for value in values]}


def check_silenced(copy):
    """Group none: two seeds give the nominal V(A) - V(tap) to the last digit."""
    run_signoff(copy, ONE_POINT[0], "out", 2)
    folders, _ = sample_folders(copy / "out" / "spec", ONE_POINT[0], 2)
    offsets = [figure_of(folder, "offset_mv") for folder in folders]
    nominal = [figure_of(folder, "nominal_offset_mv") for folder in folders]
    if len(set(offsets + nominal)) != 1:
        raise SplitError(f"mm_ok=0 everywhere still draws mismatch: offsets {offsets}, nominal {nominal}")
    return offsets[0]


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
        lines.append(f"{label:<56} {value:8.3f}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES, help="seeds 1 to this many")
    options = parser.parse_args(arguments)
    try:
        cells = tomllib.loads((ROOT / CONFIG).read_text())["library"]["cells"]
        subcircuits = trip_point.kit_subcircuits(trip_point.kit_models_folder({}))
        instances = kit_instances(ROOT, cells, subcircuits)
        groups = resolve(GROUPS, instances)
        groups["resistors"] = resistor_union(groups, instances)
        groups["full"] = set(instances)
        models = sorted(set(instances.values()))
        print("kit subcircuits, each with mm_ok: " + ", ".join(models))

        # Group none first: mm_ok=0 must leave no mismatch
        make_copy(ROOT, BUILD / "none", cells, subcircuits, set())
        check_silenced(BUILD / "none")
        print("group none: two seeds give the nominal V(A) - V(tap)")

        # One point for every group, calibrated trip for the comparator's side
        rows = []
        cpu = {}
        one_point = {}
        calibrated = {}
        order = [*GROUPS, "resistors", "rest", "full"]
        for group in order:
            copy = BUILD / group
            make_copy(ROOT, copy, cells, subcircuits, groups[group])
            cpu[group] = run_signoff(copy, ONE_POINT[0], "out", options.samples)
            one_point[group] = measured(copy, "out", *ONE_POINT, options.samples, nominal=0.0)
            rows.append((group, "one point", one_point[group]))
            if group in CALIBRATED + CHECKED + ("full",):
                cpu[group] += run_signoff(copy, TRIP[0], "out_trip", options.samples, ("--at", SUPPLY))
                calibrated[group] = measured(copy, "out_trip", *TRIP, options.samples)
                rows.append((group, "calibrated", calibrated[group]))
                rows.append((group, "cal - point", difference(calibrated[group], one_point[group])))
            print(f"{group}: {rows[-1][2]['sigma']:.3f} C, {cpu[group]:.0f} s of CPU", flush=True)
        before = measured(BUILD / "full", "out_trip", *UNCALIBRATED, options.samples)
        rows.append(("full", "uncalibrated", before))

        # Root-sum-square of the disjoint groups against the full run
        leaves = [*GROUPS, "rest"]
        best = [(calibrated.get(group) or one_point[group])["sigma"] for group in leaves]
        summary = [
            ("root-sum-square of the groups, one point", root_sum_square([one_point[g]["sigma"] for g in leaves])),
            ("full, one point", one_point["full"]["sigma"]),
            ("root-sum-square of the groups, calibrated where run", root_sum_square(best)),
            ("full, calibrated", calibrated["full"]["sigma"]),
        ]
        seeds = sorted({seed for _, _, result in rows for seed in result["seeds"]})
    except (SplitError, trip_point.NetlistError, OSError, KeyError, ValueError,
            subprocess.CalledProcessError, tomllib.TOMLDecodeError) as failure:
        print(f"sigma split failed: {failure}", file=sys.stderr)
        return 1

    # Table, and the same in build/split/split.csv
    with open(BUILD / "split.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["group", "figure", "sigma_c", "mean_shift_c", "seeds"])
        for group, figure, result in rows:
            writer.writerow([group, figure, f"{result['sigma']:.6g}", f"{result['shift']:.6g}", len(result["seeds"])])
        for label, value in summary:
            writer.writerow([label, "", f"{value:.6g}", "", ""])
    print("")
    print("\n".join(table_lines(rows, summary)))
    print("")
    print(f"corner {CORNER}, seeds {seed_range(seeds)}, CPU {sum(cpu.values()) / 60:.1f} min "
          + ", ".join(f"{group} {seconds:.0f} s" for group, seconds in cpu.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
