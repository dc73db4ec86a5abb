"""The model bench's own measurements: the threshold at a flip, the trim weights and the model's printed figures."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model import flip_input, parameter_file, read_model_figures, solve, trim_weights  # noqa: E402


class FlipInputTest(unittest.TestCase):
    KNOBS = [-0.002, -0.001, 0.0, 0.001, 0.002]

    def test_input_at_the_flip(self):
        # Input = 1.2 V + knob, flip between the second and third point, so at -0.5 mV
        inputs = [1.2 + knob for knob in self.KNOBS]
        levels = [0.0, 0.0, 1.2, 1.2, 1.2]
        self.assertAlmostEqual(flip_input(self.KNOBS, levels, inputs, 0.6), 1.1995, places=9)

    def test_later_flip_gives_higher_input(self):
        inputs = [1.2 + knob for knob in self.KNOBS]
        early = flip_input(self.KNOBS, [0.0, 1.2, 1.2, 1.2, 1.2], inputs, 0.6)
        late = flip_input(self.KNOBS, [0.0, 0.0, 0.0, 1.2, 1.2], inputs, 0.6)
        self.assertAlmostEqual(late - early, 0.002, places=9)

    def test_hot_to_cold_fails(self):
        with self.assertRaises(ValueError):
            flip_input(self.KNOBS, [1.2, 1.2, 0.0, 0.0, 0.0], [1.2] * 5, 0.6)

    def test_no_flip_fails(self):
        with self.assertRaises(ValueError):
            flip_input(self.KNOBS, [0.0] * 5, [1.2] * 5, 0.6)

    def test_short_input_fails(self):
        with self.assertRaises(ValueError):
            flip_input(self.KNOBS, [0.0, 0.0, 1.2, 1.2, 1.2], [1.2] * 4, 0.6)


class SolveTest(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual([round(value, 12) for value in solve([[2.0, 1.0], [1.0, 3.0]], [5.0, 10.0])], [1.0, 3.0])

    def test_needs_pivoting(self):
        self.assertEqual([round(value, 12) for value in solve([[0.0, 1.0], [1.0, 0.0]], [2.0, 3.0])], [3.0, 2.0])

    def test_singular_fails(self):
        with self.assertRaises(ValueError):
            solve([[1.0, 2.0], [2.0, 4.0]], [1.0, 2.0])


def thresholds_of(weights, compression, step, offset=1.2, codes=(0, 1, 2, 4, 8, 16, 24, 31)):
    return {code: offset + step * (sum(weight * (code >> bit & 1) for bit, weight in enumerate(weights))
                                   - compression * code * code)
            for code in codes}


class TrimWeightsTest(unittest.TestCase):
    WEIGHTS = [1.08, 2.19, 4.41, 8.84, 17.67]

    def test_known_weights_come_back(self):
        weights, compression = trim_weights(thresholds_of(self.WEIGHTS, 0.0025, 0.004), 0.004)
        for found, wanted in zip(weights, self.WEIGHTS):
            self.assertAlmostEqual(found, wanted, places=6)
        self.assertAlmostEqual(compression, 0.0025, places=8)

    def test_weights_are_in_steps(self):
        # The same die measured with twice the step in volts has the same weights in steps
        weights, _ = trim_weights(thresholds_of(self.WEIGHTS, 0.0025, 0.008), 0.008)
        self.assertAlmostEqual(weights[4], 17.67, places=6)
        halved, _ = trim_weights(thresholds_of(self.WEIGHTS, 0.0025, 0.008), 0.004)
        self.assertAlmostEqual(halved[4], 2 * 17.67, places=6)

    def test_falling_trim_gives_negative_weights(self):
        weights, _ = trim_weights(thresholds_of([-weight for weight in self.WEIGHTS], 0.0, 0.004), 0.004)
        self.assertAlmostEqual(weights[0], -1.08, places=6)

    def test_too_few_codes_fail(self):
        with self.assertRaises(ValueError):
            trim_weights(thresholds_of(self.WEIGHTS, 0.0, 0.004, codes=(0, 1, 2, 4, 8, 16)), 0.004)

    def test_step_that_does_not_rise_fails(self):
        with self.assertRaises(ValueError):
            trim_weights(thresholds_of(self.WEIGHTS, 0.0, 0.004), -0.004)


class ParameterFileTest(unittest.TestCase):
    def test_one_override_a_line(self):
        text = parameter_file({"T1_C": 27.0, "A1_V": 0.8708847})
        self.assertEqual(text, ".T1_C(27),\n.A1_V(0.8708847)\n")


class ModelFiguresTest(unittest.TestCase):
    TEXT = ("model_code = 15\nmodel_code_straight = 15\nmodel_code_swapped = 16\nmodel_cal_fault = 0\n"
            "model_trip_c = 140.0875\nmodel_release_c = 119.4575\n")

    def test_known_figures(self):
        figures = read_model_figures(self.TEXT)
        self.assertEqual(figures["model_trip_c"], 140.0875)
        self.assertEqual(figures["model_code"], 15.0)

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            read_model_figures(self.TEXT.replace("model_trip_c = 140.0875\n", ""))

    def test_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            read_model_figures(self.TEXT.replace("model_trip_c = 140.0875", "model_trip_c = 14o.0875"))

    def test_figure_twice_fails(self):
        with self.assertRaises(ValueError):
            read_model_figures(self.TEXT + "model_trip_c = 139.0\n")


if __name__ == "__main__":
    unittest.main()
