#!/usr/bin/env python3
"""Types out circuits/core.spice, the matched array of both 8:1 pairs, their resistors and the matched PMOS legs."""

import sys
from dataclasses import dataclass
from pathlib import Path

# Array sizes: units in Q4 (n4) and in Q1 (n1). The large devices have 8 times as many.
CORE_UNITS = 48
COMPARATOR_UNITS = 16

# Ratio resistors, all rhigh, built from one unit segment so that their ratios hold at every corner.
# R3 sets the core current, I = VT ln8 / R3.
RATIO_UNIT_W_UM = 3.0
RATIO_UNIT_L_UM = 69.6
R3_STRINGS, R3_SEGMENTS = 3, 6
RT_STRINGS, RT_SEGMENTS = 2, 22
R4_SEGMENTS, R4_TAIL = 63, 0.42
R5_SEGMENTS, R5_TAIL = 3, 0.0

# The comparator's R1 and R2 are calibrated out, so they use a narrow unit of the same resistance
COMPARATOR_UNIT_W_UM = 1.0
COMPARATOR_UNIT_L_UM = 22.6

# Matched PMOS legs: one unit is W/L = 40/20 with an rppd source resistor of about 0.2 V at 140 C
PMOS_UNIT_W_UM = 40.0
PMOS_UNIT_L_UM = 20.0
PTAT_DEGENERATION = (10, 1.0, 98.5)
MIRROR_DEGENERATION = (15, 1.0, 98.7)

# Junction estimate for the PMOS units: 0.5 um of diffusion beside the gate
DIFFUSION_UM = 0.5

# Drawn lengths snap to the layout grid, so the netlist holds what the layout draws
GRID_UM = 0.005

PORTS = ("vdd", "vss", "tap", "inp", "a", "mid", "c1", "c2", "c3", "c4", "g", "da", "db", "pg", "s1", "s2", "s3")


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
    """strings in parallel from node_a to node_b, each of segments equal units in series.

    A single string may end in a tail, a shorter segment of tail units of length that trims the ratio.
    """
    name: str
    node_a: str
    node_b: str
    strings: int
    segments: int
    width_um: float
    length_um: float
    model: str = "rhigh"
    tail: float = 0.0
    bulk: str = "vss"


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


def ratio_resistor(name, node_a, node_b, strings, segments, tail=0.0):
    return Resistor(name, node_a, node_b, strings, segments, RATIO_UNIT_W_UM, RATIO_UNIT_L_UM, tail=tail)


def pmos_leg(name, drain, gate, degeneration):
    """One matched PMOS unit with its rppd source resistor from vdd, drawn over the unit's well.

    The resistor sits near vdd, and over the substrate the kit's model warns on every iteration.
    """
    segments, width, length = degeneration
    source = f"s{name}"
    return [
        Mos(name, drain, gate, source, PMOS_UNIT_W_UM, PMOS_UNIT_L_UM),
        Resistor(f"rs{name}", "vdd", source, 1, segments, width, length, model="rppd", bulk="vdd"),
    ]


def design(core_units=CORE_UNITS, comparator_units=COMPARATOR_UNITS):
    """The core as sections of devices, in netlist order. The layout script draws the same records."""
    n4, n1 = core_units, comparator_units
    return [
        Section(
            [f"PTAT core pair: Q3 ({8 * n4} units, R3) and Q4 ({n4} units), common RT",
             "Q4's collector dummies give both collector nodes the same junction count."],
            [
                Bipolar("q3", "c3", "tap", "e3", 8 * n4),
                Bipolar("q4", "c4", "tap", "ecore", n4),
                Bipolar("q4d", "c4", "vss", "vss", 7 * n4),
                ratio_resistor("r3", "e3", "ecore", R3_STRINGS, R3_SEGMENTS),
                ratio_resistor("rt", "ecore", "vss", RT_STRINGS, RT_SEGMENTS),
            ],
        ),
        Section(
            ["", f"Comparator pair: Q2 ({8 * n1} units, R1) and Q1 ({n1} units), common R2",
             "Q1 runs at Q4's current per unit, so R1 = R3 n4/n1 and R2 = RT n4/n1."],
            [
                Bipolar("q2", "c2", "inp", "e2", 8 * n1),
                Bipolar("q1", "c1", "inp", "ecmp", n1),
                Bipolar("q1d", "c1", "vss", "vss", 7 * n1),
                Resistor("r1", "e2", "ecmp", 1, R3_SEGMENTS * n4 // (R3_STRINGS * n1),
                         COMPARATOR_UNIT_W_UM, COMPARATOR_UNIT_L_UM),
                Resistor("r2", "ecmp", "vss", 1, RT_SEGMENTS * n4 // (RT_STRINGS * n1),
                         COMPARATOR_UNIT_W_UM, COMPARATOR_UNIT_L_UM),
            ],
        ),
        Section(
            ["", "Ladder R4 and R5 carry I/2, and A's dummies take half the core collector's leakage back out"],
            [
                ratio_resistor("r4", "a", "mid", 1, R4_SEGMENTS, tail=R4_TAIL),
                ratio_resistor("r5", "mid", "vss", 1, R5_SEGMENTS, tail=R5_TAIL),
                Bipolar("qad", "a", "vss", "vss", 4 * n4),
            ],
        ),
        Section(
            ["", "PTAT mirror: two units on each core collector, one on the ladder (I/2)"],
            pmos_leg("m1a", "s1", "pg", PTAT_DEGENERATION)
            + pmos_leg("m1b", "s1", "pg", PTAT_DEGENERATION)
            + pmos_leg("m2a", "s2", "pg", PTAT_DEGENERATION)
            + pmos_leg("m2b", "s2", "pg", PTAT_DEGENERATION)
            + pmos_leg("m3", "s3", "pg", PTAT_DEGENERATION),
        ),
        Section(
            ["", "Comparator mirror, degenerated so that its ratio is a resistor ratio"],
            pmos_leg("ma", "da", "g", MIRROR_DEGENERATION) + pmos_leg("mb", "db", "g", MIRROR_DEGENERATION),
        ),
    ]


def on_grid(length_um):
    return round(round(length_um / GRID_UM) * GRID_UM, 3)


@dataclass
class String:
    """One string of a resistor: its instance prefix, its nodes from node_a to node_b and its segment lengths."""
    prefix: str
    nodes: list
    lengths: list


def strings_of(device):
    tail = device.tail if device.strings == 1 else 0.0
    strings = []
    for string in range(device.strings):
        prefix = device.name if device.strings == 1 else f"{device.name}_{string}"
        lengths = [on_grid(device.length_um)] * device.segments + ([on_grid(device.length_um * tail)] if tail else [])
        nodes = [device.node_a] + [f"{prefix}_{index}" for index in range(1, len(lengths))] + [device.node_b]
        strings.append(String(prefix, nodes, lengths))
    return strings


def resistor_lines(device):
    lines = []
    for string in strings_of(device):
        for index, length in enumerate(string.lengths):
            first, second = string.nodes[index], string.nodes[index + 1]
            lines.append(
                f"x{string.prefix}_{index} {first} {second} {device.bulk} {device.model} "
                f"w={device.width_um:g}u l={length:.3f}u b=0"
            )
    return lines


def lines_of(device):
    if isinstance(device, Bipolar):
        return [
            f"x{device.name}_{index} {device.collector} {device.base} {device.emitter} vss npn13G2 Nx=1 selft=0"
            for index in range(device.count)
        ]
    if isinstance(device, Resistor):
        return resistor_lines(device)
    area = device.width_um * DIFFUSION_UM
    perimeter = 2 * (device.width_um + DIFFUSION_UM)
    return [
        f"x{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
        f"w={device.width_um:g}u l={device.length_um:g}u ng=1 "
        f"as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u"
    ]


def netlist(core_units=CORE_UNITS, comparator_units=COMPARATOR_UNITS):
    lines = [
        "* core: both 8:1 npn13G2 pairs, their rhigh resistors and the matched PMOS legs",
        f"* Generated by circuits/core_gen.py with n4 = {core_units} and n1 = {comparator_units}. "
        "Edit the script, not this file.",
        "",
        ".subckt core " + " ".join(PORTS),
        "",
        "* Self-heating is off on every unit: at 100 nA it is far below a millikelvin,",
        "* and the thermal node makes the solver stall at zero current.",
        "",
    ]
    for section in design(core_units, comparator_units):
        lines += [f"* {text}" if text else "" for text in section.comment]
        for device in section.devices:
            lines += lines_of(device)
    lines += ["", ".ends core", ""]
    return "\n".join(lines)


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("core.spice")
    output.write_text(netlist())


if __name__ == "__main__":
    main()
