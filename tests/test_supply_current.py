"""Known answers for the supply-current bench's mean, settling check, OTP states and figure names."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from supply_current import (figure_name, mean_over, otp_high, supply_current_ua, write_table,  # noqa: E402
                            wrong_states)

CASES = Path(__file__).resolve().parent / "cases"


def ramp(start, stop, points):
    step = (stop - start) / (points - 1)
    return [start + index * step for index in range(points)]


class MeanOverTest(unittest.TestCase):
    def test_constant(self):
        times = ramp(0.0, 200e-6, 201)
        self.assertAlmostEqual(mean_over(times, [-3.74e-6] * 201, 100e-6, 200e-6), -3.74e-6, delta=1e-12)

    def test_ramp_gives_its_middle(self):
        times = [0.0, 1.0, 2.0, 4.0]
        self.assertAlmostEqual(mean_over(times, [0.0, 1.0, 2.0, 4.0], 0.5, 3.5), 2.0)

    def test_step_weighs_by_time(self):
        # 1 for a quarter of the window and 3 for the rest, with the step between samples
        times = [0.0, 1.0, 1.0, 4.0]
        self.assertAlmostEqual(mean_over(times, [1.0, 1.0, 3.0, 3.0], 0.0, 4.0), 2.5)

    def test_uneven_samples(self):
        times = [0.0, 0.1, 0.3, 1.0]
        self.assertAlmostEqual(mean_over(times, [2.0, 2.0, 2.0, 2.0], 0.05, 0.9), 2.0)

    def test_garbled_waveforms_fail(self):
        with self.assertRaises(ValueError):
            mean_over([], [], 0.0, 1.0)
        with self.assertRaises(ValueError):
            mean_over([0.0, 1.0], [1.0], 0.0, 1.0)
        with self.assertRaises(ValueError):
            mean_over([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)
        with self.assertRaises(ValueError):
            mean_over([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)
        with self.assertRaises(ValueError):
            mean_over([0.0, 1.0], [1.0, 1.0], 0.8, 0.2)

    def test_end_a_rounding_short_is_taken(self):
        times = ramp(0.0, 200e-6, 201)
        self.assertLess(times[-1], 200e-6)
        self.assertAlmostEqual(mean_over(times, [2.0] * 201, 100e-6, 200e-6), 2.0)
        with self.assertRaises(ValueError):
            mean_over(times, [2.0] * 201, 100e-6, 201e-6)


class SupplyCurrentTest(unittest.TestCase):
    def test_known_answer_in_microamps_and_positive(self):
        times = ramp(0.0, 200e-6, 201)
        self.assertAlmostEqual(supply_current_ua(times, [-3.74e-6] * 201, 100e-6, 200e-6), 3.74, places=6)
        self.assertAlmostEqual(supply_current_ua(times, [-13.73e-6] * 201, 100e-6, 200e-6), 13.73, places=6)

    def test_unsettled_current_fails_either_way(self):
        times = ramp(0.0, 200e-6, 201)
        rising = [-(1.0 + 0.1 * (time > 150e-6)) * 1e-6 for time in times]
        falling = [-(1.1 - 0.1 * (time > 150e-6)) * 1e-6 for time in times]
        for branch in (rising, falling):
            with self.assertRaises(ValueError):
                supply_current_ua(times, branch, 100e-6, 200e-6)

    def test_settling_before_the_window_is_left_out(self):
        times = ramp(0.0, 200e-6, 201)
        branch = [-(20e-6 if time < 50e-6 else 2e-6) for time in times]
        self.assertAlmostEqual(supply_current_ua(times, branch, 100e-6, 200e-6), 2.0, places=6)

    def test_not_a_number_fails(self):
        times = ramp(0.0, 200e-6, 201)
        with self.assertRaises(ValueError):
            supply_current_ua(times, [float("nan")] * 201, 100e-6, 200e-6)


class OtpTest(unittest.TestCase):
    def test_rails(self):
        self.assertTrue(otp_high(1.19, 1.2))
        self.assertFalse(otp_high(0.01, 1.2))
        self.assertTrue(otp_high(1.07, 1.08))

    def test_midway_fails(self):
        with self.assertRaises(ValueError):
            otp_high(0.6, 1.2)

    def test_wrong_states_count_both_ways(self):
        good = [(-40.0, 2.0, False), (100.0, 3.0, False), (150.0, 5.0, True), (160.0, 6.0, True)]
        self.assertEqual(wrong_states(good), 0)
        self.assertEqual(wrong_states([(100.0, 3.0, True), (150.0, 5.0, True)]), 1)
        self.assertEqual(wrong_states([(100.0, 3.0, False), (150.0, 5.0, False)]), 1)
        self.assertEqual(wrong_states([(100.0, 3.0, True), (150.0, 5.0, False)]), 2)

    def test_band_between_the_windows_is_not_judged(self):
        self.assertEqual(wrong_states([(120.0, 3.0, True), (140.0, 3.0, False)]), 0)


class NamesTest(unittest.TestCase):
    def test_figure_names(self):
        self.assertEqual(figure_name(-40.0), "idd_m40_ua")
        self.assertEqual(figure_name(27.0), "idd_27_ua")
        self.assertEqual(figure_name(0.0), "idd_0_ua")
        self.assertEqual(figure_name(160.0), "idd_160_ua")
        self.assertEqual(figure_name(-12.5), "idd_m12p5_ua")


class TableTest(unittest.TestCase):
    def test_table_equals_the_committed_case(self):
        points = [(-40.0, 1.86, False), (27.0, 3.74, False), (160.0, 13.73, True)]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "supply_current.csv"
            write_table(path, points)
            self.assertEqual(path.read_text(), (CASES / "supply_current_table.csv").read_text())


if __name__ == "__main__":
    unittest.main()
