"""The trip bench's held copy of the top level, and its flip and edge arithmetic."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import calibration  # noqa: E402
from trip import TripBench, aborted_flip, measure, check_slope, deck_reltol, edge_temperature, held_top_level, knob_flip, projected_edge, uncalibrated_guess  # noqa: E402


class HeldTopLevelTest(unittest.TestCase):
    def test_ladder_gate_comes_out(self):
        lines = held_top_level((ROOT / "circuits" / "tomtrip.spice").read_text())
        header = next(line for line in lines if line.startswith(".subckt"))
        self.assertTrue(header.startswith(".subckt tomtrip_held "))
        self.assertTrue(header.endswith(" ladder_gate"))
        ladder = next(line for line in lines if line.startswith("xladder"))
        self.assertEqual(ladder.split()[3], "ladder_gate")
        self.assertNotIn("cmp_b", ladder.split())
        self.assertIn(".ends tomtrip_held", lines)

    def test_knob_before_comparator(self):
        lines = held_top_level((ROOT / "circuits" / "tomtrip.spice").read_text())
        comparator = next(line for line in lines if line.startswith("xcomparator"))
        self.assertEqual(comparator.split()[3], "a_knob")
        self.assertIn("vknob a_knob a dc 0", lines)

    def test_tap_knob_before_comparator(self):
        lines = held_top_level((ROOT / "circuits" / "tomtrip.spice").read_text(), tap_knob=True)
        comparator = next(line for line in lines if line.startswith("xcomparator"))
        self.assertEqual(comparator.split()[3:5], ["a_knob", "tap_knob"])
        self.assertIn("vknob_tap tap_knob tap dc 0", lines)
        core = next(line for line in lines if line.startswith("xcore"))
        self.assertEqual(core.split()[3], "tap")

    def test_no_tap_knob_by_default(self):
        lines = held_top_level((ROOT / "circuits" / "tomtrip.spice").read_text())
        comparator = next(line for line in lines if line.startswith("xcomparator"))
        self.assertEqual(comparator.split()[4], "tap")
        self.assertFalse(any("tap_knob" in line for line in lines))

    def test_other_gate_fails(self):
        text = ".subckt tomtrip a b\nxladder vss mid cmp hold_h ladder\n.ends tomtrip\n"
        with self.assertRaises(spice.SpiceError):
            held_top_level(text)

    def test_missing_ladder_fails(self):
        with self.assertRaises(spice.SpiceError):
            held_top_level(".subckt tomtrip a b\n.ends tomtrip\n")


class KnobFlipTest(unittest.TestCase):
    KNOBS = [-0.002, -0.001, 0.0, 0.001, 0.002]

    def test_midway_across_the_step(self):
        self.assertAlmostEqual(knob_flip(self.KNOBS, [0.0, 0.0, 0.3, 1.2, 1.2], 0.6), 0.0005, places=9)
        self.assertAlmostEqual(knob_flip(self.KNOBS, [0.0, 1.2, 1.2, 1.2, 1.2], 0.6), -0.0015, places=9)

    def test_never_hot_or_always_hot(self):
        self.assertEqual(knob_flip(self.KNOBS, [0.0] * 5, 0.6), float("inf"))
        self.assertEqual(knob_flip(self.KNOBS, [1.2] * 5, 0.6), float("-inf"))

    def test_glitch_at_the_flip_gives_its_middle(self):
        self.assertAlmostEqual(knob_flip(self.KNOBS, [0.0, 1.2, 0.0, 1.2, 1.2], 0.6), -0.0005, places=9)
        self.assertAlmostEqual(knob_flip(self.KNOBS, [0.0, 0.0, 1.2, 0.0, 1.2], 0.6), 0.0005, places=9)

    def test_falling_or_wide_pattern_fails(self):
        with self.assertRaises(ValueError):
            knob_flip(self.KNOBS, [1.2, 1.2, 0.0, 0.0, 0.0], 0.6)
        with self.assertRaises(ValueError):
            knob_flip(self.KNOBS, [0.0, 1.2, 1.2, 1.2, 0.0], 0.6)
        wide = [-0.003 + 0.001 * index for index in range(8)]
        with self.assertRaises(ValueError):
            knob_flip(wide, [0.0, 1.2, 0.0, 0.0, 0.0, 0.0, 0.0, 1.2], 0.6)

    def test_garbled_sweep_fails(self):
        with self.assertRaises(ValueError):
            knob_flip([], [], 0.6)
        with self.assertRaises(ValueError):
            knob_flip(self.KNOBS, [0.0, 1.2], 0.6)
        with self.assertRaises(ValueError):
            knob_flip(list(reversed(self.KNOBS)), [0.0, 0.0, 1.2, 1.2, 1.2], 0.6)


class EdgeTemperatureTest(unittest.TestCase):
    def test_known_edge(self):
        # 1 mV needed at 139 C, -1.75 mV at 141 C: zero at 139 + 2 * 1 / 2.75
        self.assertAlmostEqual(edge_temperature(139.0, 0.001, 141.0, -0.00175), 139.727273, places=5)

    def test_edge_outside_the_points(self):
        self.assertAlmostEqual(edge_temperature(139.0, 0.004, 141.0, 0.002), 143.0, places=9)
        self.assertAlmostEqual(edge_temperature(139.0, -0.002, 141.0, -0.004), 137.0, places=9)

    def test_bad_points_fail(self):
        with self.assertRaises(ValueError):
            edge_temperature(141.0, -0.00175, 139.0, 0.001)
        with self.assertRaises(ValueError):
            edge_temperature(139.0, 0.001, 141.0, 0.001)


class ProjectedEdgeTest(unittest.TestCase):
    def test_known_projection(self):
        # 90 mV at 170 C, 45 mV at 175 C: zero at 180 C
        self.assertAlmostEqual(projected_edge(170.0, 0.090, 175.0, 0.045), 180.0, places=9)
        self.assertAlmostEqual(projected_edge(170.0, 0.180, 175.0, 0.045), 176.666667, places=5)

    def test_margin_that_grows_or_has_passed_fails(self):
        with self.assertRaises(calibration.SearchError):
            projected_edge(170.0, 0.045, 175.0, 0.090)
        with self.assertRaises(calibration.SearchError):
            projected_edge(170.0, 0.010, 175.0, -0.005)

    def test_points_out_of_order_fail(self):
        with self.assertRaises(ValueError):
            projected_edge(175.0, 0.045, 170.0, 0.090)


class AbortedFlipTest(unittest.TestCase):
    KNOBS = [-0.002, -0.001, 0.0, 0.001, 0.002]
    MESSAGE = "stderr doAnalyses: DC:  Timestep too small;  v.xdut.vknob = {}:  trouble with q1"

    def test_flip_before_the_failed_point(self):
        flip = aborted_flip(self.MESSAGE.format("0.001"), self.KNOBS, [0.0, 0.0, 0.0], 0.6)
        self.assertAlmostEqual(flip, 0.0005, places=9)

    def test_hot_point_before_the_failure_fails(self):
        with self.assertRaises(spice.SpiceError):
            aborted_flip(self.MESSAGE.format("0.001"), self.KNOBS, [0.0, 1.2, 1.2], 0.6)

    def test_first_point_missing_data_or_no_point_fails(self):
        with self.assertRaises(spice.SpiceError):
            aborted_flip(self.MESSAGE.format("-0.002"), self.KNOBS, [], 0.6)
        with self.assertRaises(spice.SpiceError):
            aborted_flip(self.MESSAGE.format("0.001"), self.KNOBS, [0.0], 0.6)
        with self.assertRaises(spice.SpiceError):
            aborted_flip("stderr Error: no convergence", self.KNOBS, [0.0, 0.0, 0.0], 0.6)


class CheckSlopeTest(unittest.TestCase):
    def test_comparator_slope_passes(self):
        check_slope(0.00375, -0.00175, 2.0)
        check_slope(float("inf"), 0.001, 2.0)

    def test_flat_or_reversed_slope_fails(self):
        with self.assertRaises(ValueError):
            check_slope(0.001, 0.0009, 2.0)
        with self.assertRaises(ValueError):
            check_slope(-0.00175, 0.00375, 2.0)
        with self.assertRaises(ValueError):
            check_slope(0.02, -0.02, 2.0)


class DeckReltolTest(unittest.TestCase):
    def test_reads_the_header(self):
        self.assertEqual(deck_reltol(".option seed=1 method=gear reltol=1e-4\n"), 1e-4)
        self.assertEqual(deck_reltol(".option reltol=2e-3\n.option RELTOL = 5e-5\n"), 5e-5)
        self.assertEqual(deck_reltol("* no options\n"), 1e-3)


class UncalibratedGuessTest(unittest.TestCase):
    def test_a_step_a_code_towards_the_centre(self):
        self.assertAlmostEqual(uncalibrated_guess(141.0, 19), 141.0 - 3 * 1.7, places=9)
        self.assertAlmostEqual(uncalibrated_guess(140.0, 10), 140.0 + 6 * 1.7, places=9)
        self.assertEqual(uncalibrated_guess(140.0, 16), 140.0)

    def test_kept_inside_the_window(self):
        self.assertEqual(uncalibrated_guess(150.0, 0), 173.0)
        self.assertEqual(uncalibrated_guess(100.0, 31), 82.0)


class FakeSession:
    """Vectors of one temperature sweep, and the sources the bench sets."""

    def __init__(self, vectors):
        self.vectors = vectors
        self.sources = {}

    def set_source(self, name, value):
        self.sources[name] = value

    def command(self, text):
        pass

    def vector(self, name):
        return self.vectors[name]


def fake_bench(vectors, flips):
    """A trip bench on a fake session whose knob sweeps give flips in turn."""
    bench = TripBench.__new__(TripBench)
    bench.session = FakeSession(vectors)
    bench.vdd_logic = 1.2
    bench.sweeps = 0
    bench.last_sweep = ([], [])
    bench.projected = False
    bench.set_controls = lambda *arguments, **keywords: None
    bench.set_ladder = lambda closed: None
    remaining = list(flips)
    bench.flips_retried = lambda cool, warm: (cool, warm) + remaining.pop(0)
    return bench


class BracketTest(unittest.TestCase):
    TEMPERATURES = [80.0 + 5.0 * index for index in range(20)]

    def sweep(self, hot_from, margins=None):
        levels = [1.2 if index >= hot_from else 0.0 for index in range(20)]
        margins = margins or [0.1 - 0.005 * index for index in range(20)]
        return {"cmp_logic": levels, "xdut.xcomparator.d1": [2.0 + margin for margin in margins], "xdut.g": [2.0] * 20}

    def test_midpoint_of_the_step_that_turns_hot(self):
        bench = fake_bench(self.sweep(13), [])
        self.assertEqual(bench.bracket(), 142.5)
        self.assertEqual(bench.session.sources["v.xdut.vknob"], 0)
        self.assertAlmostEqual(bench.last_sweep[1][0], 0.1, places=9)

    def test_hot_at_the_start_or_cold_to_the_end_fails(self):
        with self.assertRaises(calibration.SearchError):
            fake_bench(self.sweep(0), []).bracket()
        with self.assertRaisesRegex(calibration.SearchError, "still cold"):
            fake_bench(self.sweep(20), []).bracket()

    def test_edge_out_of_knob_range_brackets_first(self):
        out_of_range = (float("inf"), float("inf"))
        bench = fake_bench(self.sweep(13), [out_of_range, (0.00275, -0.00275)])
        self.assertAlmostEqual(bench.edge(15, True, 120.0), 142.5, places=9)

    def test_edge_beyond_the_window_is_projected(self):
        margins = [0.2 - 0.01 * index for index in range(20)]
        bench = fake_bench(self.sweep(20, margins), [(float("inf"), float("inf"))])
        self.assertAlmostEqual(bench.edge(16, True, 140.0, extrapolate=True), 180.0, places=6)
        self.assertTrue(bench.projected)
        with self.assertRaises(calibration.SearchError):
            fake_bench(self.sweep(20, margins), [(float("inf"), float("inf"))]).edge(16, True, 140.0)


class EdgesBench:
    """Calibrates to a fixed code and gives each edge from its code and ladder state."""

    projected = False

    def __init__(self, code):
        self.code = code
        self.edges = []

    def calibrate(self):
        return self.code + 1, 33 - self.code, self.code, False

    def edge(self, code, ladder_closed, guess, extrapolate=False):
        self.edges.append((code, ladder_closed, extrapolate))
        return {(12, True): 141.5, (12, False): 120.25, (16, True): 148.0}[(code, ladder_closed)]


class MeasureTest(unittest.TestCase):
    def test_calibrated_edges_without_mismatch(self):
        bench = EdgesBench(12)
        figures = measure(bench, uncalibrated=False)
        self.assertEqual(figures["trip_c"], 141.5)
        self.assertEqual(figures["release_c"], 120.25)
        self.assertEqual(figures["hysteresis_c"], 21.25)
        self.assertNotIn("trip_uncalibrated_c", figures)
        self.assertEqual(bench.edges, [(12, True, False), (12, False, False)])
        self.assertEqual((figures["code"], figures["code_straight"], figures["code_swapped"]), (12, 13, 21))

    def test_centre_code_edge_under_mismatch(self):
        bench = EdgesBench(12)
        figures = measure(bench, uncalibrated=True)
        self.assertEqual(figures["trip_uncalibrated_c"], 148.0)
        self.assertEqual(figures["trip_uncalibrated_projected"], 0)
        self.assertEqual(bench.edges[-1], (16, True, True))


if __name__ == "__main__":
    unittest.main()
