"""Placement rules of the core layout script, and the drawn core against the generator's records."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402
import core_gen  # noqa: E402
import klayout.db as db  # noqa: E402
import rules  # noqa: E402


def centroid(plan, device):
    slots = [slot for slot, owner in plan.items() if owner is device]
    return (sum(row for row, _ in slots) / len(slots), sum(column for _, column in slots) / len(slots))


def mean(values):
    values = list(values)
    return sum(values) / len(values)


class CentroidTest(unittest.TestCase):
    def plan(self, units, rows, columns):
        small = core_gen.Bipolar("q4", "c4", "tap", "ecore", units)
        large = core_gen.Bipolar("q3", "c3", "tap", "e3", 8 * units)
        dummy = core_gen.Bipolar("q4d", "c4", "vss", "vss", 7 * units)
        return core.centroid_plan(rows, columns, [small, large], [dummy]), small, large, dummy

    def test_every_device_shares_the_array_centre(self):
        for units, rows, columns in ((8, 8, 16), (48, 24, 32), (16, 8, 32), (2, 4, 8)):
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
        self.assertEqual(core.columns_for([768, 256, 192]), 32)

    def test_pairs_and_their_collector_dummies(self):
        arrays, fillers = core.bipolar_arrays(core.records().bipolars)
        names = sorted(sorted(device.name for device in pair + dummies) for pair, dummies in arrays)
        self.assertEqual(names, [["q1", "q1d", "q2"], ["q3", "q4", "q4d"]])
        self.assertEqual([device.name for device in fillers], ["qad"])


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


def strip_ends(rows):
    """Each node's strip ends, and the channels (0 below the first row) where they lie."""
    ends, channels = Counter(), {}
    for index, row in enumerate(rows):
        for strip in row:
            for net, channel in ((strip.bottom, index), (strip.top, index + 1)):
                ends[net] += 1
                channels.setdefault(net, set()).add(channel)
    return ends, channels


class StripChainTest(unittest.TestCase):
    def assert_chained(self, resistors, rows):
        """The strips are the netlist's segments, and each inner node joins two strips in one channel."""
        drawn = Counter((strip.owner, frozenset((strip.bottom, strip.top)), strip.length)
                        for row in rows for strip in row if strip.owner)
        wanted = Counter((resistor.name, frozenset(string.nodes[index:index + 2]), string.lengths[index])
                         for resistor in resistors for string in core_gen.strings_of(resistor)
                         for index in range(len(string.lengths)))
        self.assertEqual(drawn, wanted)
        ends, channels = strip_ends(rows)
        for resistor in resistors:
            for string in core_gen.strings_of(resistor):
                for node in string.nodes[1:-1]:
                    self.assertEqual(ends[node], 2, node)
                    self.assertEqual(len(channels[node]), 1, node)
        return ends, channels

    def test_ratio_strings_join_their_nodes_in_one_channel(self):
        resistors = core.records().ratio
        rows = core.resistor_rows(resistors, core.RATIO_ROWS)
        self.assert_chained(resistors, rows)
        tails = [strip.length for row in rows for strip in row if strip.owner == "r4" and strip.length < 69.6]
        self.assertEqual(tails, [29.23])

    def test_strings_split_over_two_rows(self):
        resistor = core_gen.Resistor("rx", "p", "n", 3, 3, 1.0, 10.0)
        rows = core.resistor_rows([resistor], 2)
        self.assertEqual([sum(1 for strip in row if strip.owner) for row in rows], [5, 4])
        ends, channels = self.assert_chained([resistor], rows)
        self.assertEqual(ends["p"], 3)
        self.assertEqual(ends["n"], 3)

        # The second string crosses from row one to row two at the channel between them
        self.assertEqual(channels["rx_1_2"], {1})
        self.assertEqual(channels["rx_0_2"], {0})

    def test_source_strings_end_at_the_top(self):
        for transistors, sources in core.records().legs:
            rows = core.resistor_rows(sources, 1, end_at_top=True)
            ends, channels = self.assert_chained(sources, rows)
            for resistor in sources:
                self.assertEqual(channels[resistor.node_b], {1}, resistor.name)

    def test_rows_end_in_shorted_dummies(self):
        for row in core.resistor_rows(core.records().ratio, core.RATIO_ROWS):
            for strip in (row[0], row[-1]):
                self.assertEqual((strip.owner, strip.bottom, strip.top), ("", "vss", "vss"))

    def test_source_rows_end_in_dummies_on_their_bulk(self):
        for _, sources in core.records().legs:
            row = core.resistor_rows(sources, 1, end_at_top=True)[0]
            for strip in (row[0], row[-1]):
                self.assertEqual((strip.owner, strip.bottom, strip.top), ("", "vdd", "vdd"))

    def test_mixed_bulks_are_refused(self):
        substrate = core_gen.Resistor("ra", "p", "n", 1, 2, 1.0, 10.0, model="rppd")
        well = core_gen.Resistor("rb", "p", "n", 1, 2, 1.0, 10.0, model="rppd", bulk="vdd")
        with self.assertRaises(core.LayoutError):
            core.resistor_rows([substrate, well], 1)

    def test_mixed_widths_are_refused(self):
        narrow = core_gen.Resistor("ra", "p", "n", 1, 2, 1.0, 10.0)
        wide = core_gen.Resistor("rb", "p", "n", 1, 2, 3.0, 10.0)
        with self.assertRaises(core.LayoutError):
            core.resistor_rows([narrow, wide], 1)


class ChannelTest(unittest.TestCase):
    def channel(self, *stubs, trunk_x=None):
        channel = core.Channel("test", stubs=[core.Stub(x, net, above) for x, net, above in stubs])
        channel.assign(trunk_x or {})
        return channel

    def test_track_reused_after_a_span_ends_unless_it_reaches_a_trunk(self):
        stubs = [(1.0, "a", False), (3.0, "a", False), (5.0, "b", False), (7.0, "b", False)]
        self.assertEqual(self.channel(*stubs).tracks, {"a": 0, "b": 0})
        channel = self.channel(*stubs, trunk_x={"a": 20.0})
        self.assertEqual(channel.tracks, {"a": 0, "b": 1})
        self.assertEqual(channel.spans["a"], (1.0, 20.0))

    def test_nets_from_below_take_the_lower_tracks(self):
        for order in ((0, 1), (1, 0)):
            stubs = [(5.0, "up", True), (5.0, "down", False)]
            channel = self.channel(*(stubs[index] for index in order))
            self.assertLess(channel.tracks["down"], channel.tracks["up"])
            self.assertEqual(channel.clashes(), [])

    def test_nets_from_both_sides_can_clash(self):
        channel = self.channel((5.0, "a", True), (9.0, "a", False), (5.2, "b", False), (9.0, "b", True))
        self.assertEqual([(upper.x, upper.net, lower.x, lower.net) for upper, lower in channel.clashes()],
                         [(5.0, "a", 5.2, "b")])
        with self.assertRaises(core.LayoutError):
            channel.check()

    def test_one_net_too_close_to_itself(self):
        self.assertEqual(len(self.channel((5.0, "a", True), (5.4, "a", False)).clashes()), 1)
        self.assertEqual(self.channel((5.0, "a", True), (5.0, "a", False)).clashes(), [])
        self.assertEqual(self.channel((5.0, "a", True), (5.6, "a", False)).clashes(), [])


class RecordsTest(unittest.TestCase):
    def test_legs_by_gate_with_their_sources(self):
        legs = core.records().legs
        self.assertEqual([[device.name for device in group] for group, _ in legs],
                         [["m1a", "m1b", "m2a", "m2b", "m3"], ["ma", "mb"]])
        for group, sources in legs:
            self.assertEqual([resistor.node_b for resistor in sources], [device.source for device in group])

    def test_transistor_without_source_string_is_refused(self):
        design = core_gen.design

        def broken(*arguments):
            sections = design(*arguments)
            for section in sections:
                section.devices = [device for device in section.devices if device.name != "rsmb"]
            return sections

        core_gen.design = broken
        try:
            with self.assertRaises(core.LayoutError):
                core.records()
        finally:
            core_gen.design = design


class DrawnCoreTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.core = core.CoreLayout()
        cls.drawing = cls.core.build()
        cls.layout = cls.drawing.layout

    def instances(self, prefix):
        return sum(1 for instance in self.drawing.top.each_inst()
                   if self.layout.cell(instance.cell_index).name.startswith(prefix))

    def test_one_unit_for_every_bipolar(self):
        expected = sum(device.count for device in core.records().bipolars)
        self.assertEqual(expected, 1216)
        self.assertEqual(self.instances("npn13G2"), expected)

    def test_one_strip_for_every_segment_and_two_dummies_a_row(self):
        records = core.records()
        rhigh = sum(len(string.lengths) for resistor in records.ratio + records.comparator
                    for string in core_gen.strings_of(resistor))
        rppd = sum(len(string.lengths) for _, sources in records.legs for resistor in sources
                   for string in core_gen.strings_of(resistor))
        self.assertEqual((rhigh, rppd), (168, 80))
        self.assertEqual(self.instances("rhigh"), rhigh + 2 * (core.RATIO_ROWS + 1))
        self.assertEqual(self.instances("rppd"), rppd + 2 * len(records.legs))

    def test_two_fingers_for_every_transistor(self):
        self.assertEqual(self.instances("pmosHV"), 2 * 7)

    def test_legs_share_their_group_centre(self):
        rows = self.core.finger_row.fingers
        for transistors, _ in self.core.records.legs:
            fingers = [finger for finger in rows if finger.device in transistors]
            centre = mean(finger.gate_x for finger in fingers)
            for device in transistors:
                self.assertAlmostEqual(mean(finger.gate_x for finger in fingers if finger.device is device), centre,
                                       places=6, msg=device.name)

    def region(self, pair):
        index = self.layout.find_layer(*pair)
        return db.Region(self.drawing.top.begin_shapes_rec(index)).merged()

    def test_rppd_strings_lie_in_the_well_and_rhigh_outside(self):
        well = self.region(core.NWELL)
        for instance in self.drawing.top.each_inst():
            name = self.layout.cell(instance.cell_index).name
            if name.startswith(("rppd", "rhigh")):
                body = db.Region(instance.bbox())
                inside = (body - well).is_empty()
                self.assertEqual(inside, name.startswith("rppd"), name)

    def test_drawn_core_meets_both_rules(self):
        with tempfile.TemporaryDirectory() as folder:
            gds = Path(folder) / "core.gds"
            self.layout.write(str(gds))
            results = rules.check(gds)
        self.assertEqual({result.rule: result.violations for result in results if result.violations}, {})

    def test_every_port_labelled_once_on_metal4(self):
        layer = self.layout.find_layer(*core.METAL4_PIN)
        labels = [shape.text.string for shape in self.drawing.top.shapes(layer).each() if shape.is_text()]
        self.assertEqual(sorted(labels), sorted(core_gen.PORTS))


class PlantedFaultTest(unittest.TestCase):
    def test_rings_without_contacts_fail_the_tie_reach(self):
        patch = ROOT / "tests" / "faults" / "layout_untied_rings.patch"
        self.assertIn("deliberate test bug", patch.read_text().splitlines()[0].lower())
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder)
            (copy / "layout").mkdir()
            (copy / "circuits").mkdir()
            shutil.copy(ROOT / "layout" / "core.py", copy / "layout" / "core.py")
            shutil.copy(ROOT / "circuits" / "core_gen.py", copy / "circuits" / "core_gen.py")
            subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
            gds = copy / "core.gds"
            subprocess.run([sys.executable, str(copy / "layout" / "core.py"), "--output", str(gds)],
                           check=True, capture_output=True)
            results = {result.rule: result for result in rules.check(gds)}
        self.assertEqual(results["LU.b"].violations, 1216)
        self.assertEqual(results["M1.e"].violations, 0)


if __name__ == "__main__":
    unittest.main()
