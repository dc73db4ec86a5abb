"""Known answers for the transfer bench's count of wrong states."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from transfer import RELEASE_WINDOW_C, TRIP_WINDOW_C, first_edge, foldback, wrong_states  # noqa: E402


def rising(edge):
    temperatures = [-40.0 + 0.5 * index for index in range(401)]
    return temperatures, [temperature >= edge for temperature in temperatures]


def falling(edge):
    temperatures = [160.0 - 0.5 * index for index in range(401)]
    return temperatures, [temperature > edge for temperature in temperatures]


class WrongStatesTest(unittest.TestCase):
    def test_clean_sweeps_have_none(self):
        self.assertEqual(wrong_states(*rising(140.0), TRIP_WINDOW_C, rising=True), 0)
        self.assertEqual(wrong_states(*falling(120.0), RELEASE_WINDOW_C, rising=False), 0)

    def test_early_trip_counts_each_point(self):
        # Tripping at 120 C reads hot at 120.0 to 131.5, 24 points below the window
        self.assertEqual(wrong_states(*rising(120.0), TRIP_WINDOW_C, rising=True), 24)

    def test_late_release_counts_each_point(self):
        # Hot down to 100 C reads hot at 100.5 to 107.5, 15 points below the window
        self.assertEqual(wrong_states(*falling(100.0), RELEASE_WINDOW_C, rising=False), 15)

    def test_chatter_counts_extra_edges(self):
        temperatures, states = rising(140.0)
        index = temperatures.index(142.0)
        states[index] = False
        self.assertEqual(wrong_states(temperatures, states, TRIP_WINDOW_C, rising=True), 2)

    def test_inverted_output_is_caught(self):
        temperatures, states = rising(140.0)
        inverted = [not state for state in states]
        self.assertGreater(wrong_states(temperatures, inverted, TRIP_WINDOW_C, rising=True), 300)

    def test_never_trips_is_caught(self):
        temperatures, _ = rising(140.0)
        self.assertEqual(wrong_states(temperatures, [False] * 401, TRIP_WINDOW_C, rising=True), 24)

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            wrong_states([], [], TRIP_WINDOW_C, rising=True)
        with self.assertRaises(ValueError):
            wrong_states([1.0, 2.0], [True], TRIP_WINDOW_C, rising=True)
        temperatures, states = falling(120.0)
        with self.assertRaises(ValueError):
            wrong_states(temperatures, states, RELEASE_WINDOW_C, rising=True)


class FirstEdgeTest(unittest.TestCase):
    def test_edges_of_both_directions(self):
        self.assertAlmostEqual(first_edge(*rising(140.0)), 139.75)
        self.assertAlmostEqual(first_edge(*falling(120.0)), 120.25)

    def test_no_edge(self):
        temperatures, _ = rising(140.0)
        self.assertIsNone(first_edge(temperatures, [False] * 401))


if __name__ == "__main__":
    unittest.main()


class FoldbackTest(unittest.TestCase):
    def hot_between(self, trip, fold):
        temperatures = [100.0 + 5.0 * index for index in range(33)]
        return temperatures, [trip <= temperature < fold for temperature in temperatures]

    def test_fall_above_the_window_is_found(self):
        self.assertEqual(foldback(*self.hot_between(140.0, 192.0), 148.0), 192.5)

    def test_trip_itself_is_no_foldback(self):
        temperatures, states = self.hot_between(140.0, 300.0)
        self.assertIsNone(foldback(temperatures, states, 148.0))

    def test_early_fall_inside_the_window_is_not_taken(self):
        # A fall at 147.5 C starts below the window's top, so the later fall is the fold-back
        temperatures = [140.0, 145.0, 150.0, 155.0, 160.0, 165.0]
        states = [True, False, True, True, False, False]
        self.assertEqual(foldback(temperatures, states, 148.0), 157.5)

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            foldback([], [], 148.0)
        with self.assertRaises(ValueError):
            foldback([150.0, 155.0], [True], 148.0)
