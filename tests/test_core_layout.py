"""Placement rules of the core layout script, and the drawn core against the generator's records."""

import sys
import unittest
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402
import core_gen  # noqa: E402


def centroid(plan, device):
    slots = [slot for slot, owner in plan.items() if owner is device]
    return (sum(row for row, _ in slots) / len(slots), sum(column for _, column in slots) / len(slots))


class CentroidTest(unittest.TestCase):
    def plan(self, units, rows, columns):
        small = core_gen.Bipolar("q4", "c4", "tap", "ecore", units)
        large = core_gen.Bipolar("q3", "c3", "tap", "e3", 8 * units)
        dummy = core_gen.Bipolar("q4d", "c4", "vss", "vss", 7 * units)
        return core.centroid_plan(rows, columns, [small, large], [dummy]), small, large, dummy

    def test_every_device_shares_the_array_centre(self):
        for units, rows, columns in ((8, 8, 16), (48, 16, 48), (2, 4, 8)):
            plan, *devices = self.plan(units, rows, columns)
            for device in devices:
                self.assertEqual(centroid(plan, device), ((rows - 1) / 2, (columns - 1) / 2), device.name)

    def test_counts_and_dummies_outside(self):
        plan, small, large, dummy = self.plan(8, 8, 16)
        counts = Counter(owner.name for owner in plan.values())
        self.assertEqual(counts, {"q3": 64, "q4": 8, "q4d": 56})
        edge = [owner.name for (row, column), owner in plan.items() if row in (0, 7) or column in (0, 15)]
        self.assertEqual(set(edge), {"q4d"})

    def test_small_device_is_spread_not_clustered(self):
        plan, small, *_ = self.plan(8, 8, 16)
        rows = {row for (row, _), owner in plan.items() if owner is small}
        self.assertGreaterEqual(len(rows), 4)

    def test_odd_count_is_refused(self):
        small = core_gen.Bipolar("q4", "c4", "tap", "ecore", 3)
        large = core_gen.Bipolar("q3", "c3", "tap", "e3", 24)
        with self.assertRaises(core.LayoutError):
            core.centroid_plan(6, 6, [small, large], [])

    def test_columns_fill_every_row(self):
        self.assertEqual(core.columns_for([128, 128, 64]), 16)
        self.assertEqual(core.columns_for([768, 768, 384]), 48)


class InterleaveTest(unittest.TestCase):
    def test_mirror_symmetric_with_counts_kept(self):
        order = core.interleave([("ra", 8), ("rb", 8)])
        self.assertEqual(order, order[::-1])
        self.assertEqual(Counter(order), {"ra": 8, "rb": 8})
        self.assertNotEqual(order[:8], ["ra"] * 8)

    def test_odd_counts_sit_in_the_middle(self):
        order = core.interleave([("r3", 3), ("rt", 12)])
        self.assertEqual(order, order[::-1])
        self.assertEqual(Counter(order), {"r3": 3, "rt": 12})
        self.assertEqual(order[len(order) // 2], "r3")


class StripChainTest(unittest.TestCase):
    def test_chains_join_their_nodes_in_one_channel(self):
        _, resistors, _, _ = core.records(core_gen.UNITS)
        rows = core.resistor_rows(resistors, core.RESISTOR_ROWS)
        channels = {}
        for index, row in enumerate(rows):
            for strip in row:
                channels.setdefault(strip.bottom, set()).add(index)
                channels.setdefault(strip.top, set()).add(index + 1)
        for resistor in resistors:
            strips = [strip for row in rows for strip in row if strip.owner == resistor.name]
            self.assertEqual(len(strips), resistor.segments)
            ends = Counter(net for strip in strips for net in (strip.bottom, strip.top))
            self.assertEqual(ends[resistor.node_a], 1)
            self.assertEqual(ends[resistor.node_b], 1)
            for index in range(1, resistor.segments):
                node = f"{resistor.name}_{index}"
                self.assertEqual(ends[node], 2, node)
                self.assertEqual(len(channels[node]), 1, node)

    def test_rows_end_in_shorted_dummies(self):
        _, resistors, _, _ = core.records(core_gen.UNITS)
        for row in core.resistor_rows(resistors, core.RESISTOR_ROWS):
            for strip in (row[0], row[-1]):
                self.assertEqual((strip.owner, strip.bottom, strip.top), ("", "vss", "vss"))


class DrawnCoreTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.drawing = core.CoreLayout(core_gen.UNITS).build()
        cls.layout = cls.drawing.layout

    def instances(self, prefix):
        return sum(1 for instance in self.drawing.top.each_inst()
                   if self.layout.cell(instance.cell_index).name.startswith(prefix))

    def test_one_unit_for_every_bipolar(self):
        expected = sum(device.count for device in core.records(core_gen.UNITS)[0])
        self.assertEqual(self.instances("npn13G2"), expected)

    def test_one_strip_for_every_segment_and_two_dummies_a_row(self):
        _, resistors, mirror, _ = core.records(core_gen.UNITS)
        segments = sum(resistor.segments for resistor in resistors + mirror)
        self.assertEqual(self.instances("rhigh"), segments + 2 * (core.RESISTOR_ROWS + 1))

    def test_two_fingers_for_every_transistor(self):
        self.assertEqual(self.instances("pmosHV"), 2 * len(core.records(core_gen.UNITS)[3]))

    def test_every_port_labelled_once_on_metal4(self):
        layer = self.layout.find_layer(*core.METAL4_PIN)
        labels = [shape.text.string for shape in self.drawing.top.shapes(layer).each() if shape.is_text()]
        ports = core_gen.netlist(core_gen.UNITS).split(".subckt core ")[1].split("\n")[0].split()
        self.assertEqual(sorted(labels), sorted(ports))


if __name__ == "__main__":
    unittest.main()
