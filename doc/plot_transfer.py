#!/usr/bin/env python3
"""Draws the closed-loop transfer curve from the transfer bench's transfer.csv into doc/transfer.png with ImageMagick."""

import csv
import subprocess
import sys
from pathlib import Path

WIDTH = 640
HEIGHT = 300
LEFT = 60
RIGHT = 20
TOP = 40
BOTTOM = 50
LOW_C = -40.0
HIGH_C = 160.0
COLOURS = {"up": "#c0392b", "down": "#2471a3"}


def read_sweeps(path):
    sweeps = {"up": [], "down": []}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            sweeps[row["direction"]].append((float(row["temperature_c"]), int(row["otp"])))
    if not sweeps["up"] or not sweeps["down"]:
        raise ValueError(f"{path} lacks a sweep")
    return sweeps


def x_of(temperature):
    return LEFT + (temperature - LOW_C) / (HIGH_C - LOW_C) * (WIDTH - LEFT - RIGHT)


def y_of(level, offset=0):
    base = HEIGHT - BOTTOM
    return base - level * (base - TOP - 20) - offset


def text(x, y, words, colour="black"):
    return ["-stroke", "none", "-fill", colour, "-annotate", f"+{x:.0f}+{y:.0f}", words]


def drawing_arguments(sweeps, title):
    base = HEIGHT - BOTTOM
    arguments = ["-size", f"{WIDTH}x{HEIGHT}", "xc:white", "-font", "DejaVu-Sans", "-pointsize", "12"]

    # Temperature grid
    arguments += ["-stroke", "#dddddd", "-strokewidth", "1", "-fill", "none"]
    for temperature in range(-40, 161, 20):
        x = x_of(temperature)
        arguments += ["-draw", f"line {x:.1f},{TOP} {x:.1f},{base}"]

    # Both sweeps, the falling one drawn 3 px lower so the two stay apart
    for direction, offset in (("up", 0), ("down", -3)):
        points = " ".join(f"{x_of(t):.1f},{y_of(level, offset):.1f}" for t, level in sweeps[direction])
        arguments += ["-stroke", COLOURS[direction], "-strokewidth", "2", "-fill", "none", "-draw", f"polyline {points}"]

    # Labels
    arguments += text(WIDTH / 2 - 4 * len(title), 20, title)
    for temperature in range(-40, 161, 20):
        arguments += text(x_of(temperature) - 10, base + 18, str(temperature))
    arguments += text(WIDTH / 2 - 60, HEIGHT - 10, "die temperature (C)")
    arguments += text(8, y_of(1) + 4, "OTP 1") + text(8, y_of(0) + 4, "OTP 0")
    arguments += text(x_of(-30), TOP + 30, "rising sweep", COLOURS["up"])
    arguments += text(x_of(-30), TOP + 46, "falling sweep", COLOURS["down"])
    return arguments


def main():
    if len(sys.argv) != 3:
        print("usage: plot_transfer.py TRANSFER_CSV TITLE", file=sys.stderr)
        return 2
    sweeps = read_sweeps(sys.argv[1])
    output = Path(__file__).resolve().parent / "transfer.png"
    subprocess.run(["magick", *drawing_arguments(sweeps, sys.argv[2]), str(output)], check=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
