#!/usr/bin/env python3
"""Draws the matched core, from the device records of circuits/core_gen.py, into build/gds/core.gds."""

import argparse
import math
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "circuits"))

import core_gen  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_PYTHON = KIT / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402

# Kit layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)

GRID = 0.005
VIA = 0.19
CONTACT = 0.16

# npn13G2 units share their substrate-tie rings, so the pitch is the ring's centre-to-centre size
UNIT_PITCH_X = 5.8
UNIT_PITCH_Y = 6.21
RING_X = 2.9
RING_BOTTOM = -2.88
RING_TOP = 3.33
RING_METAL = 0.3
RING_IMPLANT = 0.45

# Unit terminals in the kit cell: collector and base bars on Metal1, emitter pad on Metal2
COLLECTOR_Y = 1.13
BASE_Y = -1.14
STUB_X = 0.6
COLLECTOR_STUB_START = 1.03
BASE_STUB_START = -1.04

# Tracks inside a row of units, relative to the unit's origin
COLLECTOR_TRACKS = [1.8, 2.5]
BASE_TRACKS = [-1.8, -2.5]
EMITTER_TRACKS = [-0.5, 0.0, 0.5]
EMITTER_TRACK_WIDTH = 0.26

# Wiring
WIRE = 0.3
TRACK_PITCH = 0.7
CHANNEL_MARGIN = 0.9
TRUNK_PITCH = 0.8
TRUNK_GAP = 2.0

# Resistor strips (rhigh and rppd), their contact bars 0.28 um beyond the body
STRIP_GAP = 1.0
RATIO_ROWS = 2
STRIP_PIN = 0.28
WIDE_STRIP_OFFSET = 0.5
SLIDE_STEP = 0.1

# hv PMOS fingers, measured from the PCell's diffusion edge
FINGERS = 2
FINGER_GAP = 1.5
GATE_START = 0.34
CONTACT_COLUMN = 0.15
WELL_ENCLOSURE = 0.62
TIE_HALF = 0.2
TIE_CLEARANCE = 0.6
SELECT_OVERHANG = 0.18


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def load_kit_pcells():
    """Registers the kit's SG13_dev PCell library once.

    The library writes its preprocessed modules under fixed names in the temporary folder, so two
    layout runs at once, as in the planted faults' builds, race there. Each run gets a folder of its own.
    """
    if "sg13g2_pycell_lib" in sys.modules:
        return
    folder = tempfile.mkdtemp(prefix="core_pycells_")
    previous = tempfile.tempdir
    tempfile.tempdir = folder
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
    finally:
        tempfile.tempdir = previous
        shutil.rmtree(folder, ignore_errors=True)

class LayoutError(Exception):
    pass


@dataclass
class Stub:
    """A Metal2 stub from a Metal1 pin into a channel, where it meets its net's Metal3 track."""
    x: float
    net: str
    from_above: bool
    pin_y: float = None


@dataclass
class Channel:
    name: str
    stubs: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    bottom: float = 0.0

    def height(self):
        return 2 * CHANNEL_MARGIN + max(0, len(set(self.tracks.values())) - 1) * TRACK_PITCH

    def place(self, bottom):
        """Puts the channel at bottom and returns the height above it."""
        self.bottom = snap(bottom)
        return self.bottom + self.height()

    def clashes(self):
        """Pairs of stubs, one from each side, that would meet on Metal2, or stand too close on one net's track."""
        found = []
        for upper in (stub for stub in self.stubs if stub.from_above):
            for lower in (stub for stub in self.stubs if not stub.from_above):
                if abs(upper.x - lower.x) >= WIRE + 0.25:
                    continue
                if upper.net == lower.net:
                    if upper.x != lower.x:
                        found.append((upper, lower))
                elif self.tracks[upper.net] <= self.tracks[lower.net]:
                    found.append((upper, lower))
        return found

    def check(self):
        for upper, lower in self.clashes():
            raise LayoutError(f"stubs of {upper.net} and {lower.net} cross in channel {self.name} at x = {upper.x}")

    def track_y(self, net):
        return snap(self.bottom + CHANNEL_MARGIN + self.tracks[net] * TRACK_PITCH)

    def assign(self, trunk_x):
        """Gives every net its own track, reusing a track once the last span on it has ended.

        A net with a trunk has its track reach the trunk.

        Nets reached only from below take the lowest tracks and nets reached only from above the
        highest, so that their stubs never cross. Only nets reached from both sides can clash.
        """
        spans, sides = {}, {}
        for stub in self.stubs:
            low, high = spans.get(stub.net, (stub.x, stub.x))
            spans[stub.net] = (min(low, stub.x), max(high, stub.x))
            sides.setdefault(stub.net, set()).add(stub.from_above)
        for net in spans:
            if net in trunk_x:
                spans[net] = (min(spans[net][0], trunk_x[net]), max(spans[net][1], trunk_x[net]))
        self.tracks = {}
        first = 0
        for side in ({False}, {False, True}, {True}):
            ends = []
            for net in sorted((net for net in spans if sides[net] == side), key=lambda net: (spans[net][0], net)):
                low, high = spans[net]
                for index, end in enumerate(ends):
                    if end + 1.0 < low:
                        ends[index] = high
                        self.tracks[net] = first + index
                        break
                else:
                    ends.append(high)
                    self.tracks[net] = first + len(ends) - 1
            first += len(ends)
        self.spans = spans


@dataclass
class Strip:
    """One resistor segment standing upright, its bottom terminal on net bottom and its top on net top."""
    model: str
    width: float
    length: float
    bottom: str = "vss"
    top: str = "vss"
    owner: str = ""
    x: float = 0.0
    stubs: tuple = ()


@dataclass
class StripRow:
    """Strips side by side from x, bottoms into the channel below and tops into the one above.

    Wide strips put their bottom stubs right of the centre and their top stubs left of it, so that
    the stubs of two such rows never meet in the channel that they share.
    """
    strips: list
    below: Channel
    above: Channel
    x: float = 0.0

    @property
    def width(self):
        return self.strips[0].width

    @property
    def pitch(self):
        return self.width + STRIP_GAP

    @property
    def extent(self):
        return len(self.strips) * self.pitch - STRIP_GAP

    @property
    def longest(self):
        return max(strip.length for strip in self.strips)

    def stubs(self):
        offset = WIDE_STRIP_OFFSET if self.width >= 2 * (WIDE_STRIP_OFFSET + VIA) else 0.0
        for column, strip in enumerate(self.strips):
            strip.x = snap(self.x + column * self.pitch)
            centre = strip.x + self.width / 2
            strip.stubs = (Stub(snap(centre + offset), strip.bottom, True), Stub(snap(centre - offset), strip.top, False))
            yield self.below, strip.stubs[0]
            yield self.above, strip.stubs[1]


@dataclass
class Finger:
    """One hv PMOS finger, its diffusion starting at x."""
    device: object
    x: float
    width: float
    length: float
    stubs: list = field(default_factory=list)

    @property
    def right(self):
        return self.x + self.length + 2 * GATE_START

    @property
    def gate_x(self):
        return self.x + GATE_START + self.length / 2


@dataclass
class FingerRow:
    """hv PMOS fingers in one well, sources and drains into the channel below, gates and ties above."""
    fingers: list
    below: Channel
    above: Channel
    ties: list

    @property
    def left(self):
        return self.fingers[0].x - SELECT_OVERHANG - TIE_CLEARANCE - 2 * TIE_HALF - WELL_ENCLOSURE

    @property
    def right(self):
        return self.fingers[-1].right + SELECT_OVERHANG + TIE_CLEARANCE + 2 * TIE_HALF + WELL_ENCLOSURE

    def stubs(self):
        for finger in self.fingers:
            yield self.below, finger.stubs[0]
            yield self.below, finger.stubs[1]
            yield self.above, finger.stubs[2]
        for stub in self.ties:
            yield self.above, stub


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.pcells = {}
        self.layers = {}

    def layer(self, pair):
        if pair not in self.layers:
            self.layers[pair] = self.layout.layer(*pair)
        return self.layers[pair]

    def box(self, pair, left, bottom, right, top):
        self.top.shapes(self.layer(pair)).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, pair, x, y, size):
        self.box(pair, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, pair, string, x, y):
        self.top.shapes(self.layer(pair)).insert(db.DText(string, db.DTrans(db.DVector(snap(x), snap(y)))))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def kit_cell(self, name):
        """A fixed cell of the kit's GDS library, copied with its subcells."""
        if name not in self.pcells:
            library = db.Layout()
            library.read(str(KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
            cell = self.layout.create_cell(name)
            cell.copy_tree(library.cell(name))
            self.pcells[name] = cell
        return self.pcells[name]

    def device(self, name, **parameters):
        """One variant of a kit PCell, built once and placed as often as needed."""
        key = (name,) + tuple(sorted(parameters.items()))
        if key not in self.pcells:
            load_kit_pcells()
            variant = self.layout.create_cell(name, "SG13_dev", parameters)
            if variant is None:
                raise LayoutError(f"the kit's PCell library gave no {name} for {parameters}")
            static = self.layout.create_cell(f"{name}_{len(self.pcells)}")
            static.copy_tree(variant)
            self.pcells[key] = static
        return self.pcells[key]

    def bbox(self):
        box = self.top.dbbox()
        return box.width(), box.height()



# Grouping of the generator's records

@dataclass
class Records:
    bipolars: list
    ratio: list
    comparator: list
    legs: list


def records(core_units=core_gen.CORE_UNITS, comparator_units=core_gen.COMPARATOR_UNITS):
    """The records by how they are drawn: units, ratio strips, comparator strips, and each gate's legs.

    A leg group holds the transistors on one gate and, in the same order, the rppd string on each source.
    """
    bipolars, rhigh, degeneration, transistors = [], [], [], []
    for section in core_gen.design(core_units, comparator_units):
        for device in section.devices:
            if isinstance(device, core_gen.Bipolar):
                bipolars.append(device)
            elif isinstance(device, core_gen.Resistor) and device.model == "rhigh":
                rhigh.append(device)
            elif isinstance(device, core_gen.Resistor) and device.model == "rppd":
                degeneration.append(device)
            elif isinstance(device, core_gen.Mos):
                transistors.append(device)
            else:
                raise LayoutError(f"no drawing for {device!r}")

    ratio = [device for device in rhigh if device.width_um == core_gen.RATIO_UNIT_W_UM]
    comparator = [device for device in rhigh if device.width_um != core_gen.RATIO_UNIT_W_UM]
    gates = {}
    for device in transistors:
        gates.setdefault(device.gate, []).append(device)
    legs = []
    for group in gates.values():
        sources = []
        for device in group:
            found = [resistor for resistor in degeneration if resistor.node_b == device.source]
            if len(found) != 1:
                raise LayoutError(f"{device.name} has {len(found)} source strings")
            sources += found
        legs.append((group, sources))
    if sum(len(sources) for _, sources in legs) != len(degeneration):
        raise LayoutError("an rppd string serves no transistor")
    return Records(bipolars, ratio, comparator, legs)


def bipolar_arrays(bipolars):
    """Each matched pair (two devices on one base) with the dummies on its collectors; the rest fill."""
    arrays, used = [], set()
    bases = {}
    for device in bipolars:
        if device.base != "vss":
            bases.setdefault(device.base, []).append(device)
    for base, pair in bases.items():
        if len(pair) != 2:
            raise LayoutError(f"base {base} has {len(pair)} devices, not a pair")
        small, large = sorted(pair, key=lambda device: device.count)
        collectors = {small.collector, large.collector}
        dummies = [device for device in bipolars if device.base == "vss" and device.collector in collectors]
        arrays.append(([small, large], dummies))
        used.update(id(device) for device in pair + dummies)
    fillers = [device for device in bipolars if id(device) not in used]
    return arrays, fillers


# Common-centroid placement of units

def columns_for(counts):
    """An even column count that leaves no slot empty if it can, with the block near square."""
    total = sum(counts)
    target = math.sqrt(total * UNIT_PITCH_Y / UNIT_PITCH_X)

    def cost(columns):
        empty = sum(-count % columns for count in counts)
        return (empty, abs(columns - target))

    return min(range(2, 2 * int(target) + 3, 2), key=cost)


def centroid_plan(rows, columns, inner, outer):
    """Slots of a rows x columns array for each device.

    inner holds the matched devices, interleaved at the centre, and outer the dummies around them.
    Every device takes slots in pairs that mirror through the centre, so its centroid is the array's.
    """
    slots = [(row, column) for row in range(rows) for column in range(columns)]

    def mirror(slot):
        return (rows - 1 - slot[0], columns - 1 - slot[1])

    def distance(slot):
        return max(abs(slot[0] - (rows - 1) / 2) / rows, abs(slot[1] - (columns - 1) / 2) / columns)

    pairs = sorted({tuple(sorted((slot, mirror(slot)))) for slot in slots}, key=lambda pair: (distance(pair[0]), pair))
    for device in inner + outer:
        if device.count % 2:
            raise LayoutError(f"{device.name} has an odd count {device.count}, which has no common centroid here")
    inner_pairs = sum(device.count for device in inner) // 2
    if sum(device.count for device in inner + outer) > rows * columns:
        raise LayoutError("array too small")

    plan = {}
    centre = sorted(pairs[:inner_pairs])
    small, large = inner
    chosen = {math.floor((index + 0.5) * len(centre) / (small.count // 2)) for index in range(small.count // 2)}
    for index, pair in enumerate(centre):
        for slot in set(pair):
            plan[slot] = small if index in chosen else large
    rest = iter(pairs[inner_pairs:])
    for device in outer:
        for _ in range(device.count // 2):
            for slot in set(next(rest)):
                plan[slot] = device
    return plan


def filler_plan(rows, columns, devices):
    plan = {}
    slots = iter((row, column) for row in range(rows) for column in range(columns))
    for device in devices:
        for _ in range(device.count):
            plan[next(slots)] = device
    return plan


# Interleaving of resistor strips

def spread(counts):
    """Keys spread evenly along a row, each key's slots as far apart as the others allow."""
    total = sum(count for _, count in counts)
    slots = []
    for order, (key, count) in enumerate(counts):
        slots += [((index + 0.5) * total / count, order, key) for index in range(count)]
    return [key for _, _, key in sorted(slots)]


def interleave(counts):
    """A mirror-symmetric order: one half spread evenly, the odd ones in the middle, the half reversed."""
    left = spread([(key, count // 2) for key, count in counts if count >= 2])
    middle = [key for key, count in counts if count % 2]
    return left + middle + left[::-1]


def resistor_rows(resistors, rows, end_at_top=False):
    """Strips of every resistor string, split over rows and chained so that each part ends where the next starts.

    A resistor's strings follow one another, the first half of its segments in the first row. A part
    that goes on in the next row ends at its top, in the channel between the two rows, and goes on
    from the bottom there. With end_at_top, a string that lies in one row ends at its top.
    """
    if rows > 2:
        raise LayoutError("more than two rows of strips need links across a row")
    widths = {resistor.width_um for resistor in resistors}
    models = {resistor.model for resistor in resistors}
    bulks = {resistor.bulk for resistor in resistors}
    if len(widths) != 1 or len(models) != 1 or len(bulks) != 1:
        raise LayoutError(f"one row of strips needs one width, model and bulk, not {widths} {models} {bulks}")
    width, model, bulk = widths.pop(), models.pop(), bulks.pop()

    segments, counts = {}, {}
    for resistor in resistors:
        segments[resistor.name] = [(string, index) for string in core_gen.strings_of(resistor)
                                   for index in range(len(string.lengths))]
        total = len(segments[resistor.name])
        counts[resistor.name] = [total // rows + (1 if row < total % rows else 0) for row in range(rows)]
    longest = max(length for resistor in resistors for string in core_gen.strings_of(resistor)
                  for length in string.lengths)

    strips = []
    for row in range(rows):
        order = interleave([(name, counts[name][row]) for name in counts if counts[name][row]])
        ends = [Strip(model, width, longest, bottom=bulk, top=bulk) for _ in range(2)]
        strips.append(ends[:1] + [Strip(model, width, longest, owner=name) for name in order] + ends[1:])

    for resistor in resistors:
        sequence = iter(segments[resistor.name])
        for row in range(rows):
            places = [strip for strip in strips[row] if strip.owner == resistor.name]
            if row % 2:
                places.reverse()
            part = [next(sequence) for _ in places]
            runs = []
            for string, index in part:
                if runs and runs[-1][0] is string:
                    runs[-1][1].append(index)
                else:
                    runs.append((string, [index]))
            place = iter(places)
            for string, indices in runs:
                goes_on = indices[-1] < len(string.lengths) - 1
                came_from = indices[0] > 0
                odd = len(indices) % 2 == 1
                if goes_on and came_from and not odd:
                    raise LayoutError(f"{string.prefix} crosses a row with an even part")
                if goes_on and not came_from:
                    start_at_bottom = odd
                elif came_from or not end_at_top:
                    start_at_bottom = True
                else:
                    start_at_bottom = odd
                for step, index in enumerate(indices):
                    strip = next(place)
                    first, second = string.nodes[index], string.nodes[index + 1]
                    at_bottom = start_at_bottom if step % 2 == 0 else not start_at_bottom
                    strip.length = string.lengths[index]
                    strip.bottom, strip.top = (first, second) if at_bottom else (second, first)
        if next(sequence, None) is not None:
            raise LayoutError(f"{resistor.name}: more segments than strips")
    return strips


class CoreLayout:
    def __init__(self, core_units=core_gen.CORE_UNITS, comparator_units=core_gen.COMPARATOR_UNITS):
        self.records = records(core_units, comparator_units)
        self.ports = list(core_gen.PORTS)
        self.drawing = Drawing()
        self.trunk_stubs = []
        self.usage = {}

    def use(self, net, place):
        self.usage.setdefault(net, set()).add(place)

    # Bipolar units

    def plan_bipolars(self, bipolars):
        """Rows of units from the bottom: half the fillers, each matched array, the other half."""
        arrays, fillers = bipolar_arrays(bipolars)
        counts = [sum(device.count for device in pair + dummies) for pair, dummies in arrays]
        counts.append(sum(device.count for device in fillers))
        columns = columns_for(counts)

        def rows_of(plan, rows):
            return [{column: plan[(row, column)] for column in range(columns) if (row, column) in plan} for row in rows]

        filler_rows = -(-counts[-1] // columns)
        fill = filler_plan(filler_rows, columns, fillers)
        self.unit_rows = rows_of(fill, range(filler_rows // 2))
        for (pair, dummies), count in zip(arrays, counts):
            rows = -(-count // columns)
            self.unit_rows += rows_of(centroid_plan(rows, columns, pair, dummies), range(rows))
        self.unit_rows += rows_of(fill, range(filler_rows // 2, filler_rows))
        self.columns = columns

    def row_tracks(self, row):
        """Track heights in one row for its collector, base and emitter nets."""
        collectors = sorted({device.collector for device in row.values()})
        bases = sorted({device.base for device in row.values()})
        emitters = ["vss"] + sorted({device.emitter for device in row.values()} - {"vss"})
        if len(collectors) > len(COLLECTOR_TRACKS) or len(bases) > len(BASE_TRACKS) or len(emitters) > len(EMITTER_TRACKS):
            raise LayoutError(f"a row of units needs more tracks than it has: {collectors} {bases} {emitters}")
        tracks = {}
        tracks["collector"] = dict(zip(collectors, COLLECTOR_TRACKS))
        tracks["base"] = dict(zip(bases, BASE_TRACKS))
        tracks["emitter"] = dict(zip(emitters, EMITTER_TRACKS))
        return tracks

    def draw_bipolars(self, origin_y):
        drawing = self.drawing
        npn = drawing.kit_cell("npn13G2")
        contacts, ring_stacks = set(), set()
        for row_index, row in enumerate(self.unit_rows):
            y = origin_y + row_index * UNIT_PITCH_Y
            tracks = self.row_tracks(row)
            for column, device in sorted(row.items()):
                x = column * UNIT_PITCH_X
                drawing.place(npn, x, y)

                # Substrate-tie ring
                for side in (-RING_X, RING_X):
                    drawing.box(METAL1, x + side - RING_METAL / 2, y + RING_BOTTOM - RING_METAL / 2,
                                x + side + RING_METAL / 2, y + RING_TOP + RING_METAL / 2)
                for level in (RING_BOTTOM, RING_TOP):
                    drawing.box(METAL1, x - RING_X - RING_METAL / 2, y + level - RING_METAL / 2,
                                x + RING_X + RING_METAL / 2, y + level + RING_METAL / 2)
                for step in range(11):
                    along_x = x - RING_X + step * 2 * RING_X / 10
                    along_y = y + RING_BOTTOM + step * (RING_TOP - RING_BOTTOM) / 10
                    contacts.update({(snap(along_x), snap(y + RING_BOTTOM)), (snap(along_x), snap(y + RING_TOP)),
                                     (snap(x - RING_X), snap(along_y)), (snap(x + RING_X), snap(along_y))})
                ring_stacks.update({(snap(x - RING_X), snap(y + tracks["emitter"]["vss"])),
                                    (snap(x + RING_X), snap(y + tracks["emitter"]["vss"]))})

                # Collector up, base down, emitter straight up from its pad
                collector_y = y + tracks["collector"][device.collector]
                drawing.square(VIA1, x + STUB_X, y + COLLECTOR_Y, VIA)
                drawing.box(METAL2, x + STUB_X - WIRE / 2, y + COLLECTOR_STUB_START,
                            x + STUB_X + WIRE / 2, collector_y + WIRE / 2)
                drawing.square(VIA2, x + STUB_X, collector_y, VIA)
                base_y = y + tracks["base"][device.base]
                drawing.square(VIA1, x + STUB_X, y + BASE_Y, VIA)
                drawing.box(METAL2, x + STUB_X - WIRE / 2, base_y - WIRE / 2,
                            x + STUB_X + WIRE / 2, y + BASE_STUB_START)
                drawing.square(VIA2, x + STUB_X, base_y, VIA)
                drawing.square(VIA2, x, y + tracks["emitter"][device.emitter], VIA)

            left = min(row) * UNIT_PITCH_X - RING_X - 0.2
            for kind, width in (("collector", WIRE), ("base", WIRE), ("emitter", EMITTER_TRACK_WIDTH)):
                for net, offset in tracks[kind].items():
                    self.trunk_stubs.append((net, left, left, y + offset, width))

        for x, y in contacts:
            drawing.square(CONT, x, y, CONTACT)
        for x, y in ring_stacks:
            drawing.square(VIA1, x, y, VIA)
            drawing.box(METAL2, x - WIRE / 2, y - 0.25, x + WIRE / 2, y + 0.25)
            drawing.square(VIA2, x, y, VIA)

    # Resistor strips

    def draw_strips(self, row, bottom, height):
        """Strips centred in a band, their contact bars the pins of their stubs."""
        for strip in row.strips:
            length = snap(strip.length)
            y = snap(bottom + (height - length) / 2)
            cell = self.drawing.device(strip.model, w=f"{strip.width:g}u", l=f"{length:g}u")
            self.drawing.place(cell, strip.x, y)
            strip.stubs[0].pin_y = y - STRIP_PIN
            strip.stubs[1].pin_y = y + length + STRIP_PIN

    # Transistor fingers

    def plan_fingers(self, legs, below, above):
        """Each gate's devices in a mirrored order, two fingers a device (A B C C B A), the second half turned round."""
        bulks = {device.bulk for transistors, _ in legs for device in transistors}
        if len(bulks) != 1:
            raise LayoutError(f"fingers in one well need one bulk net, not {bulks}")
        fingers, groups = [], []
        x = WELL_ENCLOSURE + 2 * TIE_HALF + TIE_CLEARANCE + SELECT_OVERHANG
        for transistors, _ in legs:
            order = list(transistors) + list(reversed(transistors))
            group = []
            for index, device in enumerate(order):
                turned = index >= len(transistors)
                left, right = (device.drain, device.source) if turned else (device.source, device.drain)
                finger = Finger(device, x, device.width_um / FINGERS, device.length_um)
                finger.stubs = [Stub(snap(x + CONTACT_COLUMN), left, True),
                                Stub(snap(finger.right - CONTACT_COLUMN), right, True),
                                Stub(snap(finger.gate_x), device.gate, False)]
                group.append(finger)
                x = finger.right + FINGER_GAP
            fingers += group
            groups.append(group)
        bulk = bulks.pop()
        ties = [Stub(snap(finger.right + FINGER_GAP / 2), bulk, False) for finger in fingers[:-1]]
        return FingerRow(fingers, below, above, ties), groups

    def tie(self, x0, y0, x1, y1):
        """A well tie strip of Activ and Metal1 from one centre point to another, contacts along it."""
        drawing = self.drawing
        left, right, bottom, top = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        drawing.box(ACTIV, left - TIE_HALF, bottom - TIE_HALF, right + TIE_HALF, top + TIE_HALF)
        drawing.box(METAL1, left - WIRE / 2, bottom - WIRE / 2, right + WIRE / 2, top + WIRE / 2)
        count = max(1, int(max(right - left, top - bottom) / 0.6))
        for step in range(count + 1):
            drawing.square(CONT, x0 + step * (x1 - x0) / count, y0 + step * (y1 - y0) / count, CONTACT)

    def draw_fingers(self, row, bottom):
        """hv PMOS fingers in one well inside a ring of well ties, a gate contact over each finger."""
        drawing = self.drawing
        tie_bottom = snap(bottom + WELL_ENCLOSURE + TIE_HALF)

        # The PCell's pSD reaches 0.4 um below its diffusion
        base = snap(tie_bottom + TIE_HALF + TIE_CLEARANCE + 0.4)
        for finger in row.fingers:
            cell = drawing.device("pmosHV", w=f"{finger.width:g}u", l=f"{finger.length:g}u", ng=1)
            drawing.place(cell, finger.x, base)

            # Gate contact above the channel
            top = base + finger.width
            drawing.box(GATPOLY, finger.x + GATE_START, top, finger.x + GATE_START + finger.length, top + 0.7)
            drawing.square(CONT, finger.gate_x, top + 0.53, CONTACT)
            drawing.box(METAL1, finger.gate_x - 0.3, top + 0.38, finger.gate_x + 0.3, top + 0.68)
            drawing.box(PSD, finger.x - SELECT_OVERHANG, top, finger.right + SELECT_OVERHANG, top + 0.9)
            finger.stubs[2].pin_y = top + 0.53

            # Source and drain pads below the channel
            for stub in finger.stubs[:2]:
                drawing.box(METAL1, stub.x - 0.15, base - 0.55, stub.x + 0.15, base + 0.05)
                stub.pin_y = base - 0.35

        # Ring of well ties
        tie_top = snap(base + max(finger.width for finger in row.fingers) + 0.9 + TIE_CLEARANCE + TIE_HALF)
        tie_left = row.left + WELL_ENCLOSURE + TIE_HALF
        tie_right = row.right - WELL_ENCLOSURE - TIE_HALF
        self.tie(tie_left, tie_bottom, tie_right, tie_bottom)
        self.tie(tie_left, tie_top, tie_right, tie_top)
        self.tie(tie_left, tie_bottom, tie_left, tie_top)
        self.tie(tie_right, tie_bottom, tie_right, tie_top)
        for stub in row.ties:
            stub.pin_y = tie_top

        well_top = tie_top + TIE_HALF + WELL_ENCLOSURE
        drawing.box(NWELL, row.left, bottom, row.right, well_top)
        drawing.box(THICK_OXIDE, row.left, bottom, row.right, well_top)
        return well_top

    # Channels and trunks

    def gather(self, rows, channels):
        for channel in channels:
            channel.stubs = []
        for row in rows:
            for channel, stub in row.stubs():
                channel.stubs.append(stub)

    def slide(self, row, rows, channels, trunk_x):
        """Moves a row of strips right in small steps until no stubs cross in its channels."""
        start = row.x
        for step in range(round(row.pitch / SLIDE_STEP) + 1):
            row.x = snap(start + step * SLIDE_STEP)
            self.gather(rows, channels)
            for channel in channels:
                channel.assign(trunk_x)
            if not row.below.clashes() and not row.above.clashes():
                return
        raise LayoutError(f"no place for the strips of {row.strips[1].owner} where their stubs miss the others")

    def draw_channel(self, channel, trunk_x):
        drawing = self.drawing
        for stub in channel.stubs:
            track_y = channel.track_y(stub.net)
            drawing.square(VIA1, stub.x, stub.pin_y, VIA)
            low, high = sorted((stub.pin_y, track_y))
            drawing.box(METAL2, stub.x - WIRE / 2, low - 0.15, stub.x + WIRE / 2, high + 0.15)
            drawing.square(VIA2, stub.x, track_y, VIA)
        for net, (low, high) in channel.spans.items():
            y = channel.track_y(net)
            if net in trunk_x:
                self.trunk_stubs.append((net, low - 0.3, high + 0.3, y, WIRE))
            else:
                drawing.box(METAL3, low - 0.3, y - WIRE / 2, high + 0.3, y + WIRE / 2)

    def draw_trunks(self, trunk_x):
        drawing = self.drawing
        reach = {}
        for net, left, right, y, width in self.trunk_stubs:
            x = trunk_x[net]
            drawing.box(METAL3, min(left, x - 0.15), y - width / 2, max(right, x + 0.15), y + width / 2)
            drawing.square(VIA3, x, y, VIA)
            low, high = reach.get(net, (y, y))
            reach[net] = (min(low, y), max(high, y))
        for net, x in trunk_x.items():
            if net not in reach:
                raise LayoutError(f"net {net} reaches its trunk from nowhere")
            low, high = reach[net]
            drawing.box(METAL4, x - WIRE / 2, low - 0.3, x + WIRE / 2, high + 0.3)
            if net in self.ports:
                drawing.box(METAL4_PIN, x - WIRE / 2, high - 0.3, x + WIRE / 2, high + 0.3)
                drawing.text(METAL4_PIN, net, x, high)

    def build(self):
        records = self.records
        legs_channels = [Channel("legs_below"), Channel("legs_middle"), Channel("legs_above")]
        ratio_channels = [Channel(f"ratio_{index}") for index in range(RATIO_ROWS + 2)]
        channels = legs_channels + ratio_channels

        # Plans, from which every channel knows its stubs
        self.plan_bipolars(records.bipolars)
        finger_row, groups = self.plan_fingers(records.legs, *legs_channels[1:])
        self.finger_row = finger_row
        source_rows = []
        for (_, sources), group in zip(records.legs, groups):
            row = StripRow(resistor_rows(sources, 1, end_at_top=True)[0], *legs_channels[:2])
            row.x = snap((group[0].x + group[-1].right - row.extent) / 2)
            source_rows.append(row)
        ratio_rows = [StripRow(strips, ratio_channels[index], ratio_channels[index + 1])
                      for index, strips in enumerate(resistor_rows(records.ratio, RATIO_ROWS))]
        comparator_row = StripRow(resistor_rows(records.comparator, 1)[0], *ratio_channels[-2:])
        strip_rows = source_rows + ratio_rows + [comparator_row]
        rows = strip_rows + [finger_row]

        # Trunks for the ports and for every net that meets more than one channel or row of units
        for index, row in enumerate(self.unit_rows):
            for device in row.values():
                for net in (device.collector, device.base, device.emitter):
                    self.use(net, ("units", index))
        self.gather(rows, channels)
        for channel in channels:
            for stub in channel.stubs:
                self.use(stub.net, channel.name)
        external = [net for net, places in self.usage.items() if len(places) > 1 or net in self.ports]

        # Trunks on Metal4 beside the units, over the strips and fingers, the nets of most rows nearest
        def rows_of_units(net):
            return sum(1 for place in self.usage[net] if isinstance(place, tuple))

        external.sort(key=lambda net: (-rows_of_units(net), net))
        trunk_x = {net: snap(self.columns * UNIT_PITCH_X + TRUNK_GAP + index * TRUNK_PITCH)
                   for index, net in enumerate(external)}

        # Rows of strips whose stubs share a channel with another row's
        for row in source_rows + [comparator_row]:
            self.slide(row, rows, channels, trunk_x)
        self.gather(rows, channels)
        for channel in channels:
            channel.assign(trunk_x)
            channel.check()

        # Source strings, their channel, the fingers and the channel over them
        y = legs_channels[0].place(0.0)
        band = max(row.longest for row in source_rows) + 1.3
        for row in source_rows:
            self.draw_strips(row, y + 0.7, band)
        strings_bottom = y + 0.2
        y = legs_channels[1].place(y + 0.7 + band + 0.7)
        well_top = self.draw_fingers(finger_row, y + 0.7)

        # The legs' well reaches down over their strings, whose bulk is then vdd as in the netlist
        self.drawing.box(NWELL, finger_row.left, strings_bottom, finger_row.right, y + 0.7)
        y = legs_channels[2].place(well_top + 0.7)

        # Units
        origin = snap(y + 0.6 - (RING_BOTTOM - RING_IMPLANT))
        self.draw_bipolars(origin)
        y = origin + (len(self.unit_rows) - 1) * UNIT_PITCH_Y + RING_TOP + RING_IMPLANT + 0.6

        # Ratio rows and the comparator's row between their channels
        for channel, row in zip(ratio_channels, ratio_rows + [comparator_row]):
            y = channel.place(y)
            band = row.longest + 1.3
            self.draw_strips(row, y + 0.7, band)
            y += 0.7 + band + 0.7
        ratio_channels[-1].place(y)

        for channel in channels:
            self.draw_channel(channel, trunk_x)
        self.draw_trunks(trunk_x)
        return self.drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "build" / "gds" / "core.gds"))
    arguments = parser.parse_args(argv)

    drawing = CoreLayout().build()
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    drawing.layout.write(str(output), options)
    width, height = drawing.bbox()
    print(f"core: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, {output}")


if __name__ == "__main__":
    main()
