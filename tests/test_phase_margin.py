"""Known answers for the loop-gain reader and phase margin of the core_loop bench."""

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import phase_margin  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def margin_of(name):
    return phase_margin.phase_margin(*phase_margin.read_loop_gain(CASES / name))


class TwoPole(unittest.TestCase):
    """1000 / ((1 + s/p1)(1 + s/p2)) with p1 = 100 Hz and p2 = 100 kHz, 20 points a decade."""

    gain = 1000.0
    pole_low = 100.0
    pole_high = 1e5

    def analytic(self):
        # |T| = 1 is a quadratic in the squared crossing frequency
        a = 1 / (self.pole_low * self.pole_high) ** 2
        b = 1 / self.pole_low**2 + 1 / self.pole_high**2
        c = 1 - self.gain**2
        square = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
        crossing = math.sqrt(square)
        margin = 180 - math.degrees(math.atan(crossing / self.pole_low) + math.atan(crossing / self.pole_high))
        return margin, crossing

    def test_margin_and_crossing(self):
        expected_margin, expected_crossing = self.analytic()
        margin, crossing, gain_db = margin_of("phase_margin_two_pole.txt")
        self.assertAlmostEqual(margin, expected_margin, delta=0.3)
        self.assertAlmostEqual(crossing / expected_crossing, 1, delta=0.01)
        self.assertAlmostEqual(gain_db, 60, delta=0.01)

    def test_analytic_answer(self):
        margin, crossing = self.analytic()
        self.assertAlmostEqual(margin, 51.90, delta=0.05)
        self.assertAlmostEqual(crossing, 78600, delta=100)

    def test_swapped_sign_fails(self):
        with self.assertRaises(phase_margin.LoopGainError):
            margin_of("phase_margin_swapped_sign.txt")


class Crossings(unittest.TestCase):
    """Piecewise loops, log-linear between rows, with three crossings each."""

    def test_worst_crossing_last(self):
        margin, crossing, _ = margin_of("phase_margin_worst_last.txt")
        self.assertAlmostEqual(margin, 20, delta=1e-6)
        self.assertAlmostEqual(crossing, 10**2.5, delta=1e-3)

    def test_worst_crossing_first(self):
        margin, crossing, _ = margin_of("phase_margin_worst_first.txt")
        self.assertAlmostEqual(margin, 40, delta=1e-6)
        self.assertAlmostEqual(crossing, 10**0.5, delta=1e-6)

    def test_no_crossing_fails(self):
        with self.assertRaises(phase_margin.LoopGainError):
            margin_of("phase_margin_no_crossing.txt")


class Inputs(unittest.TestCase):
    def test_garbled_file_fails(self):
        with self.assertRaises(phase_margin.LoopGainError):
            margin_of("phase_margin_garbled.txt")

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            margin_of("phase_margin_absent.txt")

    def test_empty_file_fails(self):
        with self.assertRaises(phase_margin.LoopGainError):
            phase_margin.read_loop_gain("/dev/null")


if __name__ == "__main__":
    unittest.main()
