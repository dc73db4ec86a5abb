"""Known answers for the bench's calibration sequence."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import calibration  # noqa: E402


def comparator(distance, mirror):
    """Code-unit comparator: tap distance X from the threshold and mirror offset m."""

    def decide(code, swapped):
        if swapped:
            return code > 16 - distance - mirror
        return code < 16 + distance - mirror

    return decide


class SearchTest(unittest.TestCase):
    def test_straight_and_swapped_codes(self):
        straight, swapped, code, fault = calibration.calibrate(comparator(3.25, 1.5))
        self.assertEqual((straight, swapped, code, fault), (17, 11, 19, False))

    def test_mirror_offset_cancels(self):
        _, _, code, _ = calibration.calibrate(comparator(-4.25, 0.0))
        self.assertEqual(code, 11)
        for mirror in (-2.5, 2.5):
            _, _, code, _ = calibration.calibrate(comparator(-4.25, mirror))
            self.assertLessEqual(abs(code - 11.75), 1.0)

    def test_odd_difference_of_both_signs(self):
        self.assertEqual(calibration.apply_code(17, 12), (18, False))
        self.assertEqual(calibration.apply_code(12, 17), (13, False))

    def test_rail_in_one_search_is_a_fault(self):
        straight, swapped, code, fault = calibration.calibrate(comparator(20.0, 0.0))
        self.assertEqual(straight, 31)
        self.assertEqual((code, fault), (16, True))

    def test_rail_in_both_searches_is_a_fault(self):
        straight, swapped, code, fault = calibration.calibrate(comparator(0.0, 20.0))
        self.assertEqual((straight, swapped), (0, 0))
        self.assertEqual((code, fault), (16, True))

    def test_decisions_follow_the_controller_order(self):
        trials = []

        def decide(code, swapped):
            trials.append((code, swapped))
            return False

        calibration.calibrate(decide)
        self.assertEqual(trials[:5], [(16, False), (8, False), (4, False), (2, False), (1, False)])
        self.assertEqual(trials[5:], [(16, True), (24, True), (28, True), (30, True), (31, True)])


if __name__ == "__main__":
    unittest.main()
