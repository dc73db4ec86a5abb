#!/usr/bin/env python3
"""Measures two of the kit's rules on a GDS: substrate ties near N+ areas (LU.b) and the space beside wide metal."""

import argparse
import functools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
GATPOLY = (5, 0)
CONT = (6, 0)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    metal: str
    wider_than_um: float
    run_above_um: float
    space_um: float


SPACING_RULES = [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22), SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _number in range(2, 6):
    SPACING_RULES.append(SpacingRule(f"M{_number}.e", f"Metal{_number}", 0.39, 1.0, 0.24))
    SPACING_RULES.append(SpacingRule(f"M{_number}.f", f"Metal{_number}", 10.0, 10.0, 0.6))
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class RuleError(Exception):
    pass


@dataclass
class Result:
    rule: str
    violations: int
    figure: str
    places: list = field(default_factory=list)
    value: float = None


def load(path, cell_name=None):
    """The flattened top cell of a GDS, with the layout it came from."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable layout: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


@functools.lru_cache(maxsize=64)
def disk(radius_dbu):
    """A 128-gon inside the circle of this radius, so that growing by it never reaches further (6 nm short at 20 um)."""
    points = 128
    inner = radius_dbu - 1
    return db.Polygon([db.Point(round(inner * math.cos(2 * math.pi * step / points)),
                                round(inner * math.sin(2 * math.pi * step / points))) for step in range(points)])


def convex_points(polygon):
    """Hull points counter-clockwise, starting at the lowest (then leftmost) one."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if area < 0:
        points.reverse()
    first = min(range(len(points)), key=lambda index: (points[index][1], points[index][0]))
    return points[first:] + points[:first]


def convex_sum(first, second):
    """Minkowski sum of two convex polygons, their edges merged in order of angle."""
    a, b = convex_points(first), convex_points(second)
    a += a[:2]
    b += b[:2]
    i = j = 0
    points = []
    while i < len(a) - 2 or j < len(b) - 2:
        points.append(db.Point(a[i][0] + b[j][0], a[i][1] + b[j][1]))
        edge_a = (a[i + 1][0] - a[i][0], a[i + 1][1] - a[i][1])
        edge_b = (b[j + 1][0] - b[j][0], b[j + 1][1] - b[j][1])
        cross = edge_a[0] * edge_b[1] - edge_a[1] * edge_b[0]
        if cross >= 0 and i < len(a) - 2:
            i += 1
        if cross <= 0 and j < len(b) - 2:
            j += 1
    return db.Polygon(points)


def gap(first, second):
    """Distance between two boxes, zero where they touch or overlap."""
    across = max(0, first.left - second.right, second.left - first.right)
    up = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(across, up)


class Ties:
    """Substrate ties as convex parts, found by a coarse grid so that each N+ area meets only its neighbours."""

    BUCKET = 10000

    def __init__(self, region):
        self.parts = list(region.decompose_convex_to_region().each())
        self.buckets = {}
        for index, part in enumerate(self.parts):
            for key in self.keys(part.bbox()):
                self.buckets.setdefault(key, []).append(index)

    def keys(self, box):
        for column in range(box.left // self.BUCKET, box.right // self.BUCKET + 1):
            for row in range(box.bottom // self.BUCKET, box.top // self.BUCKET + 1):
                yield column, row

    def near(self, box):
        found = {index for key in self.keys(box) for index in self.buckets.get(key, ())}
        return [self.parts[index] for index in sorted(found) if self.parts[index].bbox().touches(box)]

    def uncovered(self, part, radius_dbu):
        """The piece of one N+ polygon further than radius_dbu from every tie, nearest ties first."""
        remaining = db.Region(part)
        box = part.bbox()
        window = box.enlarged(radius_dbu + 1, radius_dbu + 1)
        for tie in sorted(self.near(window), key=lambda tie: gap(tie.bbox(), box)):
            remaining -= db.Region(convex_sum(tie, disk(radius_dbu)) if radius_dbu > 1 else tie)
            if remaining.is_empty():
                break
        return remaining


def substrate_ties(layout, cell):
    """P+ active outside every well, not under a gate, with a contact on it."""
    activ = region(layout, cell, ACTIV)
    plus = activ & region(layout, cell, PSD)
    outside = plus - region(layout, cell, NWELL) - region(layout, cell, GATPOLY)
    return outside.interacting(region(layout, cell, CONT)).merged()


def n_plus_outside_wells(layout, cell):
    activ = region(layout, cell, ACTIV)
    return (activ - region(layout, cell, PSD) - region(layout, cell, NWELL)).merged()


def check_tie_reach(layout, cell, reach_um=TIE_REACH_UM):
    """LU.b: the N+ areas outside wells with a part further than reach_um from every substrate tie."""
    n_plus = n_plus_outside_wells(layout, cell)
    if n_plus.is_empty():
        return Result("LU.b", 0, "no N+ area outside a well")
    ties = Ties(substrate_ties(layout, cell))
    reach = round(reach_um / layout.dbu)
    places, distances = [], []
    for part in n_plus.each():
        covered = ties.uncovered(part, reach).is_empty()
        if not covered:
            places.append(part.bbox().to_dtype(layout.dbu).center())
        distances.append(worst_distance(part, ties, reach if covered else round(CEILING_UM / layout.dbu)))
    worst = None if None in distances else max(distances) * layout.dbu
    worst_text = f"a part further than {CEILING_UM:g} um" if worst is None else f"worst {worst:.2f} um"
    return Result("LU.b", len(places), f"{n_plus.count()} N+ areas, {worst_text} (at most {reach_um:g})", places, worst)


CEILING_UM = 200.0
RESOLUTION_DBU = 2


def worst_distance(part, ties, high):
    """The smallest growth of the ties, in dbu to 2 nm, that covers this N+ polygon, or None beyond high."""
    if not ties.uncovered(part, high).is_empty():
        return None
    low = 0
    while high - low > RESOLUTION_DBU:
        middle = (low + high) // 2
        if ties.uncovered(part, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def wide_spacing_errors(metal, wide, space, run):
    """Edge pairs closer than space between a wide part and any metal, itself included, over a run of at least run."""
    rest = metal - wide
    options = (False, db.Metrics.Euclidian, None, run, None)
    return wide.space_check(space, *options) + wide.separation_check(rest, space, *options)


def check_wide_spacing(layout, cell, rule):
    """Space between a line wider than the rule's width and any other metal, over a run above its length."""
    metal = region(layout, cell, METALS[rule.metal])
    half = round(rule.wider_than_um / 2 / layout.dbu)
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        return Result(rule.name, 0, f"no {rule.metal} line wider than {rule.wider_than_um:g} um")
    space = round(rule.space_um / layout.dbu)
    run = round(rule.run_above_um / layout.dbu) + 1
    errors = wide_spacing_errors(metal, wide, space, run)
    closest = min((pair.distance() for pair in wide_spacing_errors(metal, wide, 2 * space, run).each()), default=None)
    if closest is None:
        closest_text = "nothing nearer than twice the space"
    else:
        closest_text = f"closest {closest * layout.dbu:.3f} um"
    places = [pair.bbox().to_dtype(layout.dbu).center() for pair in errors.each()]
    value = None if closest is None else closest * layout.dbu
    return Result(rule.name, errors.count(), f"{wide.count()} wide parts, {closest_text} (at least {rule.space_um:g})",
                  places, value)


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    results = [check_tie_reach(layout, cell)]
    results += [check_wide_spacing(layout, cell, rule) for rule in SPACING_RULES]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    try:
        results = check(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for result in results:
        status = "pass" if result.violations == 0 else "FAIL"
        print(f"{result.rule:7} {status}  violations = {result.violations}  {result.figure}")
        for place in result.places[:5]:
            print(f"          at ({place.x:.3f}, {place.y:.3f})")
    failed = sum(result.violations for result in results)
    print(f"rule_violations = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
