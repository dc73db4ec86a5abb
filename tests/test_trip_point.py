"""The one-point trip bench: kit instances, mm_ok, the zero crossing, the follower share and printed figures."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import trip_point  # noqa: E402


def kit():
    return trip_point.kit_subcircuits(CASES / "split_kit")


class KitTest(unittest.TestCase):
    def test_mm_ok_found_in_either_form(self):
        subcircuits = kit()
        self.assertEqual(subcircuits, {"npn13g2": True, "rhigh": True, "sg13_hv_pmos": True, "ptap1": False})

    def test_empty_folder_fails(self):
        with self.assertRaises(trip_point.NetlistError):
            trip_point.kit_subcircuits(CASES / "split_run")

    def test_real_kit_devices_take_mm_ok(self):
        subcircuits = trip_point.kit_subcircuits(trip_point.kit_models_folder({}))
        for name in ("npn13g2", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "cap_cmim"):
            self.assertTrue(subcircuits[name], name)


class InstancesTest(unittest.TestCase):
    def test_kit_instances_by_cell(self):
        found = trip_point.kit_instances((CASES / "split_cells.spice").read_text(), kit())
        self.assertEqual([(cell, name, model) for cell, name, model, _, _ in found], [
            ("pair", "xq_0", "npn13g2"), ("pair", "xq_1", "npn13g2"), ("pair", "xr_0", "rhigh"),
            ("inner", "xm", "sg13_hv_pmos"), ("inner", "xr", "rhigh")])

    def test_kit_device_without_mm_ok_fails(self):
        with self.assertRaises(trip_point.NetlistError):
            trip_point.kit_instances((CASES / "split_no_mm_ok.spice").read_text(), kit())

    def test_garbled_instance_fails(self):
        with self.assertRaises(trip_point.NetlistError):
            trip_point.kit_instances((CASES / "split_garbled.spice").read_text(), kit())


class QuietTest(unittest.TestCase):
    def setUp(self):
        text = (CASES / "split_cells.spice").read_text()
        keep = {("pair", "xq_0"), ("inner", "xr")}
        self.lines = trip_point.quiet(text, kit(), lambda cell, name: (cell, name) not in keep).splitlines()

    def line(self, start):
        return next(line for line in self.lines if line.startswith(start))

    def test_outside_the_group_silenced_once(self):
        self.assertTrue(self.line("xq_1 ").endswith("selft=0 mm_ok=0"))
        self.assertEqual(self.line("xq_1 ").count("mm_ok"), 1)
        self.assertTrue(self.line("xm ").endswith(" mm_ok=0"))

    def test_continued_line_silenced_on_its_last_line(self):
        self.assertNotIn("mm_ok", self.line("xr_0 "))
        self.assertEqual(self.line("+ l=50u"), "+ l=50u b=0 mm_ok=0")

    def test_group_and_own_lines_untouched(self):
        for start in ("xq_0 ", "xr ", "xown ", "cwire "):
            self.assertNotIn("mm_ok", self.line(start), start)


class CrossingTest(unittest.TestCase):
    def test_rising_line(self):
        trip, slope = trip_point.zero_crossing((140.0, -2.6), (145.0, 10.4))
        self.assertAlmostEqual(slope, 2.6)
        self.assertAlmostEqual(trip, 141.0)
        trip, slope = trip_point.zero_crossing((140.0, 5.2), (145.0, 18.2))
        self.assertAlmostEqual(trip, 138.0)

    def test_falling_line(self):
        trip, slope = trip_point.zero_crossing((140.0, 2.5), (145.0, -22.5), falling=True)
        self.assertAlmostEqual(slope, -5.0)
        self.assertAlmostEqual(trip, 140.5)

    def test_wrong_direction_fails(self):
        with self.assertRaises(ValueError):
            trip_point.zero_crossing((140.0, 10.4), (145.0, -2.6))
        with self.assertRaises(ValueError):
            trip_point.zero_crossing((140.0, -2.6), (145.0, 10.4), falling=True)
        with self.assertRaises(ValueError):
            trip_point.zero_crossing((140.0, 1.0), (145.0, 1.0))

    def test_points_out_of_order_fail(self):
        with self.assertRaises(ValueError):
            trip_point.zero_crossing((145.0, 10.4), (140.0, -2.6))

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            trip_point.zero_crossing((140.0, float("nan")), (145.0, 10.4))

    def test_difference_in_millivolts(self):
        points = {"a": [(140.0, 1.2430), (145.0, 1.2590)], "tap": [(140.0, 1.2400), (145.0, 1.2440)]}
        difference = trip_point.difference_mv(points, "a", "tap")
        self.assertEqual([temperature for temperature, _ in difference], [140.0, 145.0])
        self.assertAlmostEqual(difference[0][1], 3.0)
        self.assertAlmostEqual(difference[1][1], 15.0)
        self.assertAlmostEqual(trip_point.difference_mv(points, "tap", "a")[0][1], -3.0)


class FollowerTest(unittest.TestCase):
    def test_share_of_the_core_current(self):
        legs = [0.8e-6, 0.8e-6, 0.9e-6, 0.9e-6]
        self.assertAlmostEqual(trip_point.follower_share_pct(0.68e-6, legs), 40.0)
        self.assertAlmostEqual(trip_point.follower_share_pct(0.17e-6, legs), 10.0)

    def test_leg_order_does_not_matter(self):
        for legs in ([0.8e-6, 0.9e-6, 0.8e-6, 0.9e-6], [0.9e-6, 0.9e-6, 0.8e-6, 0.8e-6]):
            self.assertAlmostEqual(trip_point.follower_share_pct(0.51e-6, legs), 30.0)

    def test_reversed_leg_fails(self):
        with self.assertRaises(ValueError):
            trip_point.follower_share_pct(0.68e-6, [0.8e-6, -0.8e-6, 0.9e-6, 0.9e-6])
        with self.assertRaises(ValueError):
            trip_point.follower_share_pct(0.68e-6, [0.8e-6, 0.0, 0.9e-6, 0.9e-6])

    def test_missing_or_garbled_current_fails(self):
        with self.assertRaises(ValueError):
            trip_point.follower_share_pct(0.68e-6, [0.8e-6, 0.8e-6, 0.9e-6])
        with self.assertRaises(ValueError):
            trip_point.follower_share_pct(float("nan"), [0.8e-6, 0.8e-6, 0.9e-6, 0.9e-6])
        with self.assertRaises(ValueError):
            trip_point.follower_share_pct(0.68e-6, [0.8e-6, float("inf"), 0.9e-6, 0.9e-6])


class FiguresTest(unittest.TestCase):
    def test_printed_figures(self):
        found = trip_point.figures((CASES / "trip_point_log.txt").read_text())
        self.assertEqual(found["trip_c"], 138.995939)
        self.assertEqual(found["follower_share_pct"], 38.6697361)
        self.assertEqual(found["operating_points"], 2)
        self.assertEqual(len(found), 6)

    def test_two_values_of_one_name_fail(self):
        with self.assertRaises(ValueError):
            trip_point.figures((CASES / "trip_point_twice_log.txt").read_text())


if __name__ == "__main__":
    unittest.main()
