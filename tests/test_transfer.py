"""Known answers for the transfer bench's count of wrong states."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from transfer import RELEASE_WINDOW_C, TRIP_WINDOW_C, first_edge, foldback, walk_to_foldback, wrong_states  # noqa: E402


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


class FoldbackSession:
    """OTP high up to a fold-back temperature, and no operating point past a failing one."""

    def __init__(self, fold, failing):
        self.fold = fold
        self.failing = failing
        self.temperatures = []

    def operating_point(self, temperature):
        if temperature >= self.failing:
            raise RuntimeError(f"no operating point at {temperature}")
        self.temperatures.append(temperature)

    def voltage(self, node):
        return 1.2 if self.temperatures[-1] < self.fold else 0.0


class FoldbackBench:
    vdd_logic = 1.2

    def __init__(self, fold, failing=1000.0):
        self.session = FoldbackSession(fold, failing)


class WalkToFoldbackTest(unittest.TestCase):
    def test_stops_at_the_first_cold_point(self):
        bench = FoldbackBench(fold=188.0, failing=195.0)
        temperatures, states = walk_to_foldback(bench, 175.0, 260.0, 5.0)
        self.assertEqual(temperatures, [175.0, 180.0, 185.0, 190.0])
        self.assertEqual(states, [True, True, True, False])
        self.assertEqual(foldback(temperatures, states, TRIP_WINDOW_C[1]), 187.5)

    def test_no_foldback_walks_to_the_end(self):
        temperatures, states = walk_to_foldback(FoldbackBench(fold=300.0), 175.0, 260.0, 5.0)
        self.assertEqual(len(temperatures), 18)
        self.assertTrue(all(states))

    def test_failing_point_before_the_foldback_fails(self):
        with self.assertRaises(RuntimeError):
            walk_to_foldback(FoldbackBench(fold=200.0, failing=195.0), 175.0, 260.0, 5.0)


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
