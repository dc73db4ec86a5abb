"""The one-point trip bench: kit instances, mm_ok, slope, conversion and printed figures."""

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


class ConversionTest(unittest.TestCase):
    def test_slope(self):
        self.assertAlmostEqual(trip_point.slope_of(-15.0, 11.0), 2.6)
        self.assertAlmostEqual(trip_point.slope_of(11.0, -15.0), -2.6)
        with self.assertRaises(ValueError):
            trip_point.slope_of(-15.0, 11.0, low_c=145.0, high_c=135.0)

    def test_higher_offset_trips_cooler(self):
        self.assertAlmostEqual(trip_point.trip_error_c(5.0, -2.0, 2.5), -2.8)
        self.assertAlmostEqual(trip_point.trip_error_c(-9.0, -2.0, 2.5), 2.8)
        self.assertEqual(trip_point.trip_error_c(-2.0, -2.0, 2.5), 0.0)

    def test_slope_not_positive_fails(self):
        for slope in (0.0, -2.5, float("nan")):
            with self.assertRaises(ValueError):
                trip_point.trip_error_c(5.0, -2.0, slope)


class FiguresTest(unittest.TestCase):
    def test_printed_figures(self):
        found = trip_point.figures((CASES / "trip_point_log.txt").read_text())
        self.assertEqual(found["trip_error_c"], -1.60588207)
        self.assertEqual(found["slope_mv_per_k"], 2.62439394)
        self.assertEqual(len(found), 4)

    def test_two_values_of_one_name_fail(self):
        with self.assertRaises(ValueError):
            trip_point.figures((CASES / "trip_point_twice_log.txt").read_text())


if __name__ == "__main__":
    unittest.main()
