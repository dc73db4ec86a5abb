#!/usr/bin/env python3
"""Types out circuits/core.spice, the matched array of both 8:1 pairs, their resistors and the comparator mirror."""

import sys
from dataclasses import dataclass
from pathlib import Path

# Array size: units in Q4 and in Q1 (the large devices have 8 times as many)
UNITS = 8

# Resistor ratios to R3: RT from the vtr search, R4 and R5 from the trip bench at typical, UNITS = 8
RATIO_RT = 5.30
RATIO_R4 = 16.07
RATIO_R5 = 0.73

# R3 sets the core current, I = VT ln8 / R3, about 1.0 uA at 140 C
R3_OHM = 100e3

# rhigh geometry: sheet resistance, width and the longest segment we draw
RHIGH_OHM_PER_SQUARE = 1360.0
RHIGH_WIDTH_UM = 2.0
RHIGH_SEGMENT_MAX_UM = 60.0

# Comparator mirror MA/MB and their rhigh source degeneration
MIRROR_W_UM = 2.0
MIRROR_L_UM = 4.0
MIRROR_DEGENERATION_OHM = 300e3

# Junction estimate for the mirror devices: 0.5 um of diffusion beside the gate
DIFFUSION_UM = 0.5


@dataclass
class Bipolar:
    """count separate npn13G2 units with Nx = 1, all on the same three nets."""
    name: str
    collector: str
    base: str
    emitter: str
    count: int


@dataclass
class Resistor:
    """rhigh segments in series from node_a to node_b, each of the same width and length."""
    name: str
    node_a: str
    node_b: str
    segments: int
    width_um: float
    length_um: float


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    width_um: float
    length_um: float
    model: str = "sg13_hv_pmos"
    bulk: str = "vdd"


@dataclass
class Section:
    comment: list
    devices: list


def rhigh(name, node_a, node_b, ohms):
    """Series rhigh segments of equal length that add up to ohms."""
    width_effective = RHIGH_WIDTH_UM - 0.04
    total_um = ohms / RHIGH_OHM_PER_SQUARE * width_effective
    count = max(1, int(-(-total_um // RHIGH_SEGMENT_MAX_UM)))
    return Resistor(name, node_a, node_b, count, RHIGH_WIDTH_UM, round(total_um / count, 3))


def design(units):
    """The core as sections of devices, in netlist order. The layout script draws the same records."""
    large = 8 * units
    return [
        Section(
            [f"PTAT core pair: Q3 ({large} units, R3) and Q4 ({units} units), common RT"],
            [
                Bipolar("q3", "c3", "tap", "e3", large),
                Bipolar("q4", "c4", "tap", "ecore", units),
            ],
        ),
        Section(
            ["Q4 collector dummies, so both collector nodes carry the same junction count"],
            [
                Bipolar("q4d", "c4", "vss", "vss", large - units),
                rhigh("r3", "e3", "ecore", R3_OHM),
                rhigh("rt", "ecore", "vss", R3_OHM * RATIO_RT),
            ],
        ),
        Section(
            ["", f"Comparator pair: Q2 ({large} units, R1) and Q1 ({units} units), common R2"],
            [
                Bipolar("q2", "c2", "inp", "e2", large),
                Bipolar("q1", "c1", "inp", "ecmp", units),
            ],
        ),
        Section(
            ["Q1 collector dummies"],
            [
                Bipolar("q1d", "c1", "vss", "vss", large - units),
                rhigh("r1", "e2", "ecmp", R3_OHM),
                rhigh("r2", "ecmp", "vss", R3_OHM * RATIO_RT),
            ],
        ),
        Section(
            ["", "Ladder R4 and R5, and the dummies that take the core mirror's leakage back out of A"],
            [
                rhigh("r4", "a", "mid", R3_OHM * RATIO_R4),
                rhigh("r5", "mid", "vss", R3_OHM * RATIO_R5),
                Bipolar("qad", "a", "vss", "vss", large),
            ],
        ),
        Section(
            ["", "Comparator mirror, degenerated so that its ratio is a resistor ratio"],
            [
                Mos("ma", "da", "g", "sa", MIRROR_W_UM, MIRROR_L_UM),
                rhigh("ra", "vdd", "sa", MIRROR_DEGENERATION_OHM),
                Mos("mb", "db", "g", "sb", MIRROR_W_UM, MIRROR_L_UM),
                rhigh("rb", "vdd", "sb", MIRROR_DEGENERATION_OHM),
            ],
        ),
    ]


def lines_of(device):
    if isinstance(device, Bipolar):
        return [
            f"x{device.name}_{index} {device.collector} {device.base} {device.emitter} vss npn13G2 Nx=1 selft=0"
            for index in range(device.count)
        ]
    if isinstance(device, Resistor):
        nodes = [device.node_a] + [f"{device.name}_{index}" for index in range(1, device.segments)] + [device.node_b]
        return [
            f"x{device.name}_{index} {nodes[index]} {nodes[index + 1]} vss rhigh "
            f"w={device.width_um:g}u l={device.length_um:.3f}u b=0"
            for index in range(device.segments)
        ]
    area = device.width_um * DIFFUSION_UM
    perimeter = 2 * (device.width_um + DIFFUSION_UM)
    return [
        f"x{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
        f"w={device.width_um:g}u l={device.length_um:g}u ng=1 "
        f"as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u"
    ]


def netlist(units):
    lines = [
        "* core: both 8:1 npn13G2 pairs, their rhigh resistors and the comparator mirror",
        f"* Generated by circuits/core_gen.py with UNITS = {units}. Edit the script, not this file.",
        "",
        ".subckt core vdd vss tap inp a mid c1 c2 c3 c4 g da db",
        "",
        "* Self-heating is off on every unit: at 100 nA it is far below a millikelvin,",
        "* and the thermal node makes the solver stall at zero current.",
        "",
    ]
    for section in design(units):
        lines += [f"* {text}" if text else "" for text in section.comment]
        for device in section.devices:
            lines += lines_of(device)
    lines += ["", ".ends core", ""]
    return "\n".join(lines)


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("core.spice")
    output.write_text(netlist(UNITS))


if __name__ == "__main__":
    main()
