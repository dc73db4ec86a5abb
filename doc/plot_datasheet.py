#!/usr/bin/env python3
"""Draws the datasheet's plots into doc/ from a sign-off run, the supply-current runs and a power-up run."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow_cold", "fast_hot")
SUPPLIES_V = ("3.0", "3.3", "3.6")
SAMPLES = 30
SAMPLE_FOLDER = re.compile(r"^typical_sample_(\d+)$")
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S*)\s*$")
POWER_UP_COLUMNS = ("time_s", "vdd_v", "tap_v", "code", "hold_v", "otp_v")

# The supply current's stretch row, drawn as a reference line
SUPPLY_CURRENT_LIMIT_UA = 10.0

SIZE_IN = (6.4, 3.6)
POWER_UP_SIZE_IN = (6.4, 5.2)
DPI = 100
COLOURS = {"typical": "#1f4e79", "slow_cold": "#2e8b57", "fast_hot": "#c0392b"}
# Marker, its size, line width and marker face of each corner in the trip plot
MARKERS = {"typical": ("o", 10, 3.0, "white"), "slow_cold": ("^", 6, 1.5, None), "fast_hot": ("s", 4, 1.2, None)}
STYLE = {
    "font.size": 9,
    "axes.spines.top": False,
    "axes.spines.right": False,
    "axes.grid": True,
    "grid.color": "#dddddd",
    "grid.linewidth": 0.6,
    "legend.frameon": False,
    "savefig.dpi": DPI,
}


class InputError(RuntimeError):
    pass


def finite(word, complaint):
    """A finite number, or InputError with the complaint."""
    try:
        value = float(word)
    except ValueError:
        raise InputError(complaint) from None
    if not math.isfinite(value):
        raise InputError(complaint)
    return value


def read_figures(path, names):
    """The named figures of a bench's log, each printed once as 'name = number'."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    found = {}
    failures = []
    for line in path.read_text(errors="replace").splitlines():
        if "failed" in line:
            failures.append(line.strip())
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise InputError(f"{path} gives {name} twice")
        found[name] = finite(word, f"{path} gives {name} as '{word}'")
    missing = [name for name in names if name not in found]
    if missing:
        reason = f" ({failures[0]})" if failures else ""
        raise InputError(f"{path} gives no {', '.join(missing)}{reason}")
    return found


def run_folder(run, bench, name):
    return Path(run) / "spec" / bench / name


def trip_against_supply(run):
    """Trip and release at each corner and supply: {corner: {vdd: (trip, release)}}."""
    trips = {}
    for corner in CORNERS:
        trips[corner] = {}
        for vdd in SUPPLIES_V:
            log = run_folder(run, "trip", f"{corner}_vdd_{vdd}") / "command.log"
            figures = read_figures(log, ("trip_c", "release_c"))
            if figures["release_c"] >= figures["trip_c"]:
                raise InputError(f"{log} gives a release at or above the trip")
            trips[corner][float(vdd)] = (figures["trip_c"], figures["release_c"])
    return trips


def sample_trips(run, count=SAMPLES):
    """Trip before and after calibration of each mismatch sample, in the order of the samples' numbers."""
    folder = Path(run) / "spec" / "trip"
    if not folder.is_dir():
        raise InputError(f"{folder} is missing")
    numbered = sorted((int(match.group(1)), path) for path in folder.iterdir()
                      if (match := SAMPLE_FOLDER.match(path.name)))
    if len(numbered) != count:
        raise InputError(f"{folder} holds {len(numbered)} mismatch samples, expected {count}")
    uncalibrated, calibrated = [], []
    for _, path in numbered:
        figures = read_figures(path / "command.log", ("trip_uncalibrated_c", "trip_c"))
        uncalibrated.append(figures["trip_uncalibrated_c"])
        calibrated.append(figures["trip_c"])
    return uncalibrated, calibrated


def sigma(values):
    """Sample standard deviation, as signoff's sigma rows take it."""
    if len(values) < 2:
        raise InputError("a sigma needs two values or more")
    return statistics.stdev(values)


def read_table(path, columns):
    """Rows of a CSV with exactly these columns, as numbers."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != tuple(columns):
            raise InputError(f"{path} does not have the columns {', '.join(columns)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            if len(row) != len(columns):
                raise InputError(f"{path} line {number} has {len(row)} fields, expected {len(columns)}")
            rows.append([finite(field, f"{path} line {number} holds '{field}'") for field in row])
    if len(rows) < 2:
        raise InputError(f"{path} holds fewer than two rows")
    return rows


def read_transfer(path):
    """Both sweeps of transfer.csv: {'up': [(temperature, otp)], 'down': [...]}."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    sweeps = {"up": [], "down": []}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["direction", "temperature_c", "otp"]:
            raise InputError(f"{path} does not have the columns direction, temperature_c, otp")
        for number, row in enumerate(reader, start=2):
            if row["direction"] not in sweeps or row["otp"] not in ("0", "1"):
                raise InputError(f"{path} line {number} is garbled")
            try:
                temperature = float(row["temperature_c"])
            except (TypeError, ValueError):
                raise InputError(f"{path} line {number} is garbled") from None
            sweeps[row["direction"]].append((temperature, int(row["otp"])))
    for direction, rising in (("up", True), ("down", False)):
        temperatures = [temperature for temperature, _ in sweeps[direction]]
        if len(temperatures) < 2:
            raise InputError(f"{path} lacks the {direction} sweep")
        steps = [later - earlier for earlier, later in zip(temperatures, temperatures[1:])]
        if any(step <= 0 for step in steps) if rising else any(step >= 0 for step in steps):
            raise InputError(f"{path}: the {direction} sweep does not run {direction}")
    return sweeps


def read_supply_current(run):
    """Supply current against temperature at each corner: {corner: (temperatures, currents, states)}."""
    currents = {}
    for corner in CORNERS:
        path = run_folder(run, "supply_current", corner) / "supply_current.csv"
        rows = read_table(path, ("temperature_c", "idd_ua", "otp"))
        temperatures = [row[0] for row in rows]
        if any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
            raise InputError(f"{path}: temperatures do not rise")
        if any(row[1] <= 0 for row in rows) or any(row[2] not in (0, 1) for row in rows):
            raise InputError(f"{path} holds a current of zero or less, or an OTP state other than 0 or 1")
        currents[corner] = (temperatures, [row[1] for row in rows], [bool(row[2]) for row in rows])
    return currents


def read_power_up(run):
    """Power-up waveforms at typical, as columns."""
    path = run_folder(run, "startup", "typical") / "power_up.csv"
    rows = read_table(path, POWER_UP_COLUMNS)
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise InputError(f"{path}: time runs backwards")
    return {name: [row[index] for row in rows] for index, name in enumerate(POWER_UP_COLUMNS)}


def same_state_runs(temperatures, values, states):
    """Consecutive points of one OTP state, so that a line does not join the two states."""
    runs = []
    for temperature, value, state in zip(temperatures, values, states):
        if not runs or runs[-1][0] != state:
            runs.append((state, [], []))
        runs[-1][1].append(temperature)
        runs[-1][2].append(value)
    return runs


def figure(pyplot, size=SIZE_IN, rows=1, sharex=False):
    return pyplot.subplots(rows, 1, figsize=size, sharex=sharex, layout="constrained")


def save(pyplot, shape, path):
    shape.savefig(path, metadata={"Software": None})
    pyplot.close(shape)
    print(f"wrote {path}")


def draw_transfer(pyplot, sweeps, path):
    shape, axis = figure(pyplot)
    for direction, colour, style, width, label in (("up", "#c0392b", "-", 2.2, "rising sweep"),
                                                   ("down", "#1f4e79", "--", 1.4, "falling sweep")):
        temperatures = [temperature for temperature, _ in sweeps[direction]]
        levels = [level for _, level in sweeps[direction]]
        axis.plot(temperatures, levels, drawstyle="steps-mid", color=colour, linestyle=style, linewidth=width, label=label)
    axis.set_xticks(range(-40, 181, 20))
    axis.set_xlabel("die temperature (°C)")
    axis.set_ylabel("OTP")
    axis.set_yticks([0, 1], ["low", "high"])
    axis.set_ylim(-0.15, 1.25)
    axis.legend(loc="upper left")
    save(pyplot, shape, path)


def draw_trip_supply(pyplot, trips, path):
    shape, axis = figure(pyplot)

    # Corners often trip within a tenth of a kelvin of each other, so the first is drawn wide
    # and hollow beneath the others
    for corner in CORNERS:
        supplies = sorted(trips[corner])
        marker, size, width, face = MARKERS[corner]
        for index, style in ((0, "-"), (1, "--")):
            axis.plot(supplies, [trips[corner][vdd][index] for vdd in supplies], linestyle=style, linewidth=width,
                      marker=marker, markersize=size, markerfacecolor=face or COLOURS[corner], color=COLOURS[corner],
                      label=corner if index == 0 else None)
    axis.set_xticks([float(vdd) for vdd in SUPPLIES_V])
    axis.set_xlim(2.9, 3.7)
    axis.set_xlabel("supply vdd (V)")
    axis.set_ylabel("temperature (°C)")
    low = min(trips[corner][vdd][1] for corner in CORNERS for vdd in trips[corner])
    high = max(trips[corner][vdd][0] for corner in CORNERS for vdd in trips[corner])
    axis.set_ylim(low - 5, high + 8)
    axis.text(3.62, high + 1, "trip, solid", ha="right", va="bottom")
    axis.text(3.62, low - 1, "release, dashed", ha="right", va="top")
    axis.legend(loc="center right", ncol=1)
    save(pyplot, shape, path)


def draw_histogram(pyplot, uncalibrated, calibrated, path):
    shape, axis = figure(pyplot)
    low = math.floor(min(uncalibrated + calibrated))
    high = math.ceil(max(uncalibrated + calibrated))
    edges = list(range(low, high + 2))
    axis.hist(calibrated, bins=edges, color="#1f4e79", alpha=0.8, edgecolor="white", linewidth=0.5,
              label=f"after calibration, σ = {sigma(calibrated):.2f} °C")
    axis.hist(uncalibrated, bins=edges, histtype="step", color="#555555", linewidth=1.5,
              label=f"before calibration, σ = {sigma(uncalibrated):.2f} °C")
    axis.set_xlabel("trip temperature (°C)")
    axis.set_ylabel("seeds")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.legend(loc="upper right")
    save(pyplot, shape, path)


def draw_supply_current(pyplot, currents, path):
    shape, axis = figure(pyplot)
    for corner in CORNERS:
        temperatures, values, states = currents[corner]
        for index, (_, points, amounts) in enumerate(same_state_runs(temperatures, values, states)):
            axis.plot(points, amounts, "o-", color=COLOURS[corner], markersize=4, label=corner if index == 0 else None)
    axis.axhline(SUPPLY_CURRENT_LIMIT_UA, color="#888888", linestyle=":", linewidth=1)
    axis.text(104, SUPPLY_CURRENT_LIMIT_UA + 0.2, f"{SUPPLY_CURRENT_LIMIT_UA:g} µA", color="#666666", va="bottom")
    axis.set_xticks(range(-40, 161, 20))
    axis.set_xlabel("die temperature (°C)")
    axis.set_ylabel("supply current (µA)")
    axis.set_ylim(bottom=0)
    axis.legend(loc="upper left")
    save(pyplot, shape, path)


def draw_power_up(pyplot, waves, path):
    panels = (("vdd_v", "vdd (V)"), ("tap_v", "tap (V)"), ("code", "trim code"), ("hold_v", "hold (V)"), ("otp_v", "OTP (V)"))
    shape, axes = figure(pyplot, POWER_UP_SIZE_IN, rows=len(panels), sharex=True)
    times = [time * 1e3 for time in waves["time_s"]]
    for axis, (name, label) in zip(axes, panels):
        axis.plot(times, waves[name], color="#1f4e79", linewidth=1.2)
        axis.set_ylabel(label)
    axes[2].set_yticks([0, 8, 16, 24, 31])
    axes[-1].set_xlabel("time (ms)")
    axes[-1].set_xlim(0, times[-1])
    shape.align_ylabels(axes)
    save(pyplot, shape, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=ROOT / "build" / "signoff" / "tomtrip", type=Path,
                        help="sign-off run folder, for trip, release and the mismatch samples (default build/signoff/tomtrip)")
    parser.add_argument("--supply-current", default=ROOT / "build" / "signoff" / "design.sim.supply_current", type=Path,
                        help="folder of the supply_current runs at the three corners (default build/signoff/design.sim.supply_current)")
    parser.add_argument("--startup", type=Path, help="folder of a startup run at typical (default the sign-off run)")
    parser.add_argument("--transfer", type=Path, help="folder of a transfer run at typical (default the sign-off run)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"mismatch samples of the trip bench (default {SAMPLES})")
    parser.add_argument("--out", default=ROOT / "doc", type=Path, help="folder for the PNGs (default doc)")
    options = parser.parse_args(arguments)

    # Every input read before any plot is drawn, so that a missing one leaves no partial set
    try:
        sweeps = read_transfer(run_folder(options.transfer or options.signoff, "transfer", "typical") / "transfer.csv")
        trips = trip_against_supply(options.signoff)
        uncalibrated, calibrated = sample_trips(options.signoff, options.samples)
        currents = read_supply_current(options.supply_current)
        waves = read_power_up(options.startup or options.signoff)
    except InputError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    options.out.mkdir(parents=True, exist_ok=True)
    with pyplot.style.context(STYLE):
        draw_transfer(pyplot, sweeps, options.out / "transfer.png")
        draw_trip_supply(pyplot, trips, options.out / "trip_supply.png")
        draw_histogram(pyplot, uncalibrated, calibrated, options.out / "trip_histogram.png")
        draw_supply_current(pyplot, currents, options.out / "supply_current.png")
        draw_power_up(pyplot, waves, options.out / "power_up.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
