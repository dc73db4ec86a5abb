"""Known answers for the rule script: substrate-tie reach (LU.b) and the space beside wide metal."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import rules  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Sketch:
    """A one-cell layout drawn in um and written to a temporary GDS."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("top")

    def box(self, pair, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*pair)).insert(db.DBox(left, bottom, right, top))
        return self

    def tie(self, x, y):
        """A 1 um square substrate tie with one contact."""
        self.box(rules.ACTIV, x, y, x + 1, y + 1).box(rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
        return self.box(rules.CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)

    def n_plus(self, left, bottom, right, top):
        return self.box(rules.ACTIV, left, bottom, right, top)

    def results(self, folder):
        path = Path(folder) / "sketch.gds"
        self.layout.write(str(path))
        return {result.rule: result for result in rules.check(path)}


def run(sketch):
    with tempfile.TemporaryDirectory() as folder:
        return sketch.results(folder)


class TieReachTest(unittest.TestCase):
    def test_area_near_a_tie_passes_with_its_distance(self):
        result = run(Sketch().tie(0, 0).n_plus(11, 0, 12, 1))["LU.b"]
        self.assertEqual(result.violations, 0)
        self.assertAlmostEqual(result.value, 11.0, delta=0.01)

    def test_area_beyond_reach_fails(self):
        result = run(Sketch().tie(0, 0).n_plus(21, 0, 22, 1))["LU.b"]
        self.assertEqual(result.violations, 1)
        self.assertAlmostEqual(result.value, 21.0, delta=0.01)

    def test_every_part_counts_so_a_long_strip_fails_at_its_far_end(self):
        result = run(Sketch().tie(0, 0).n_plus(2, 0, 30, 1))["LU.b"]
        self.assertEqual(result.violations, 1)
        self.assertAlmostEqual(result.value, 29.0, delta=0.01)

    def test_distance_is_euclidean_on_the_diagonal(self):
        # The far corner sits 15 um across and 15 um up from the tie's corner: 21.21 um, though 15 um on each axis
        result = run(Sketch().tie(0, 0).n_plus(15.5, 15.5, 16, 16))["LU.b"]
        self.assertEqual(result.violations, 1)
        self.assertAlmostEqual(result.value, 21.21, delta=0.01)

    def test_diagonal_within_reach_passes(self):
        # 14 um across and up is 19.80 um, though 28 um along the axes
        result = run(Sketch().tie(0, 0).n_plus(14.5, 14.5, 15, 15))["LU.b"]
        self.assertEqual(result.violations, 0)
        self.assertAlmostEqual(result.value, 19.80, delta=0.01)

    def test_worst_of_two_areas_in_either_order(self):
        near, far = (2, 0, 3, 1), (14, 0, 15, 1)
        for order in ((near, far), (far, near)):
            sketch = Sketch().tie(0, 0)
            for area in order:
                sketch.n_plus(*area)
            result = run(sketch)["LU.b"]
            self.assertEqual(result.violations, 0)
            self.assertAlmostEqual(result.value, 14.0, delta=0.01)

    def test_area_in_a_well_is_not_checked(self):
        sketch = Sketch().tie(0, 0).n_plus(40, 0, 41, 1).box(rules.NWELL, 39, -1, 42, 2)
        result = run(sketch)["LU.b"]
        self.assertEqual(result.violations, 0)
        self.assertEqual(result.figure, "no N+ area outside a well")

    def test_p_plus_without_a_contact_is_no_tie(self):
        sketch = Sketch().n_plus(2, 0, 3, 1).box(rules.ACTIV, 0, 0, 1, 1).box(rules.PSD, -0.2, -0.2, 1.2, 1.2)
        result = run(sketch)["LU.b"]
        self.assertEqual(result.violations, 1)
        self.assertIn("further than 200 um", result.figure)


class WideSpacingTest(unittest.TestCase):
    def pair(self, metal, width, length, gap, run_length=None):
        """A wide line and a 0.2 um line beside it, running alongside for run_length."""
        run_length = length if run_length is None else run_length
        sketch = Sketch().box(metal, 0, 0, length, width)
        return sketch.box(metal, 0, width + gap, run_length, width + gap + 0.2)

    def test_metal1_wide_line_too_close_fails(self):
        result = run(self.pair(rules.METALS["Metal1"], 0.4, 5, 0.2))["M1.e"]
        self.assertEqual(result.violations, 1)
        self.assertAlmostEqual(result.value, 0.2, delta=0.001)

    def test_metal1_wide_line_at_its_space_passes(self):
        self.assertEqual(run(self.pair(rules.METALS["Metal1"], 0.4, 5, 0.22))["M1.e"].violations, 0)

    def test_metal1_short_run_passes(self):
        self.assertEqual(run(self.pair(rules.METALS["Metal1"], 0.4, 5, 0.2, 0.9))["M1.e"].violations, 0)

    def test_metal1_line_of_exactly_the_width_is_not_wide(self):
        result = run(self.pair(rules.METALS["Metal1"], 0.3, 5, 0.2))["M1.e"]
        self.assertEqual(result.violations, 0)
        self.assertIn("no Metal1 line wider than 0.3 um", result.figure)

    def test_metal2_and_metal5_need_their_own_space(self):
        for name, rule in (("Metal2", "M2.e"), ("Metal5", "M5.e")):
            self.assertEqual(run(self.pair(rules.METALS[name], 0.5, 3, 0.22))[rule].violations, 1)
            self.assertEqual(run(self.pair(rules.METALS[name], 0.5, 3, 0.24))[rule].violations, 0)

    def test_metal2_space_for_metal1_width_is_not_wide(self):
        self.assertEqual(run(self.pair(rules.METALS["Metal2"], 0.35, 3, 0.22))["M2.e"].violations, 0)

    def test_very_wide_metal3_needs_more(self):
        results = run(self.pair(rules.METALS["Metal3"], 12, 20, 0.5))
        self.assertEqual(results["M3.f"].violations, 1)
        self.assertEqual(results["M3.e"].violations, 0)
        self.assertEqual(run(self.pair(rules.METALS["Metal3"], 12, 20, 0.6))["M3.f"].violations, 0)

    def test_very_wide_metal1_with_a_short_run_passes(self):
        self.assertEqual(run(self.pair(rules.METALS["Metal1"], 12, 20, 0.5, 9))["M1.f"].violations, 0)

    def test_top_metal2(self):
        self.assertEqual(run(self.pair(rules.METALS["TopMetal2"], 6, 60, 4))["TM2.bR"].violations, 1)
        self.assertEqual(run(self.pair(rules.METALS["TopMetal2"], 6, 60, 5))["TM2.bR"].violations, 0)
        self.assertEqual(run(self.pair(rules.METALS["TopMetal2"], 6, 60, 4, 45))["TM2.bR"].violations, 0)

    def test_notch_of_one_wide_shape_counts(self):
        sketch = Sketch().box(rules.METALS["Metal2"], 0, 0, 5, 0.5).box(rules.METALS["Metal2"], 0, 0.7, 5, 1.2)
        sketch.box(rules.METALS["Metal2"], 4.5, 0, 5, 1.2)
        self.assertEqual(run(sketch)["M2.e"].violations, 1)

    def test_narrow_stub_on_a_wide_pad_passes(self):
        sketch = Sketch().box(rules.METALS["Metal2"], 0, 0, 2, 2).box(rules.METALS["Metal2"], 0.9, 2, 1.1, 6)
        self.assertEqual(run(sketch)["M2.e"].violations, 0)

    def test_line_beside_a_narrow_stub_of_a_wide_pad_passes(self):
        sketch = Sketch().box(rules.METALS["Metal2"], 0, 0, 2, 2).box(rules.METALS["Metal2"], 0.9, 2, 1.1, 6)
        sketch.box(rules.METALS["Metal2"], 1.32, 2.5, 1.52, 6)
        self.assertEqual(run(sketch)["M2.e"].violations, 0)

    def test_line_beside_the_pad_of_a_stub_fails(self):
        sketch = Sketch().box(rules.METALS["Metal2"], 0, 0, 2, 2).box(rules.METALS["Metal2"], 0.9, 2, 1.1, 6)
        sketch.box(rules.METALS["Metal2"], 2.22, 0, 2.42, 2)
        self.assertEqual(run(sketch)["M2.e"].violations, 1)

    def test_lone_wide_line_passes(self):
        self.assertEqual(run(Sketch().box(rules.METALS["Metal4"], 0, 0, 20, 2))["M4.e"].violations, 0)


class InputTest(unittest.TestCase):
    def quiet_main(self, arguments):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = rules.main(arguments)
        return status, output.getvalue()

    def test_missing_layout_fails(self):
        status, text = self.quiet_main([str(CASES / "no_such_layout.gds")])
        self.assertEqual(status, 2)
        self.assertIn("no layout", text)

    def test_garbled_layout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.gds"
            path.write_text("HEADER 600\nthis file is text, written to stand for a broken layout\n")
            status, text = self.quiet_main([str(path)])
        self.assertEqual(status, 2)
        self.assertIn("not a readable layout", text)

    def test_missing_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sketch.gds"
            Sketch().tie(0, 0).layout.write(str(path))
            status, text = self.quiet_main([str(path), "--cell", "nocell"])
        self.assertEqual(status, 2)

    def test_failing_layout_exits_one_and_passing_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sketch.gds"
            Sketch().tie(0, 0).n_plus(25, 0, 26, 1).layout.write(str(path))
            self.assertEqual(self.quiet_main([str(path)])[0], 1)
            Sketch().tie(0, 0).n_plus(5, 0, 6, 1).layout.write(str(path))
            status, text = self.quiet_main([str(path)])
            self.assertEqual(status, 0)
            self.assertIn("rule_violations = 0", text)


if __name__ == "__main__":
    unittest.main()
