"""The model records' log readers and judges (model/records/run.py)."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model" / "records"))

from run import RecordError, bands, judge, parse_spread, parse_transfer, spread, summarise_spread  # noqa: E402

DIES = (
    "die 1: pair_mv 10.0 mirror_mv 0.5 s 17 w 13 code 18 cal_fault 0 trip_c 141.0 release_c 120.0 open_trip_c 150.0\n"
    "die 2: pair_mv -10.0 mirror_mv -0.5 s 12 w 18 code 13 cal_fault 0 trip_c 139.0 release_c 119.0 open_trip_c 130.0\n"
    "dies run: 2\ntimeouts = 0\n"
)


class ParseSpreadTest(unittest.TestCase):
    def test_known_rows(self):
        rows = parse_spread(DIES, 2)
        self.assertEqual([row["code"] for row in rows], [18, 13])
        self.assertEqual(rows[1]["trip_c"], 139.0)

    def test_missing_edge_reads_none(self):
        rows = parse_spread(DIES.replace("trip_c 139.0", "trip_c none"), 2)
        self.assertIsNone(rows[1]["trip_c"])

    def test_count_that_disagrees_fails(self):
        with self.assertRaises(RecordError):
            parse_spread(DIES, 3)

    def test_garbled_die_fails(self):
        with self.assertRaises(RecordError):
            parse_spread(DIES.replace("code 13", "code x13"), 2)

    def test_timeout_fails(self):
        with self.assertRaises(RecordError):
            parse_spread(DIES.replace("timeouts = 0", "timeouts = 1"), 2)


class SummaryTest(unittest.TestCase):
    def test_known_spread(self):
        mean, sigma, low, high = spread([139.0, 141.0])
        self.assertEqual((mean, low, high), (140.0, 139.0, 141.0))
        self.assertAlmostEqual(sigma, 2 ** 0.5, places=12)

    def test_extremes_in_either_order(self):
        self.assertEqual(spread([141.0, 139.0])[2:], spread([139.0, 141.0])[2:])

    def test_one_value_fails(self):
        with self.assertRaises(RecordError):
            spread([140.0])

    def test_bands_count_each_value_once(self):
        self.assertEqual(bands([131.0, 132.0, 139.9, 150.0], (132, 140, 148)),
                         {"below_132": 1, "132_140": 2, "140_148": 0, "above_148": 1})

    def test_summary_of_two_dice(self):
        summary = summarise_spread(parse_spread(DIES, 2), "spread")
        self.assertEqual(summary["spread_trip_mean_c"], 140.0)
        self.assertEqual(summary["spread_hysteresis_mean_c"], 20.5)
        self.assertEqual((summary["spread_code_min"], summary["spread_code_max"]), (13, 18))
        self.assertEqual(summary["spread_trip_outside_limits"], 0)


TRANSFER = (
    "point: vdd 3.3 direction up temperature 139.0 otp 0\n"
    "point: vdd 3.3 direction up temperature 141.0 otp 1\n"
    "point: vdd 3.3 direction down temperature 121.0 otp 1\n"
    "point: vdd 3.3 direction down temperature 119.0 otp 0\n"
    "edges: vdd 3.3 s 15 w 16 code 15 cal_fault 0 trip_c 140.0 release_c 120.0\n"
    "supplies run: 1\ntimeouts = 0\n"
)


class TransferTest(unittest.TestCase):
    def test_clean_sweep(self):
        points, edges = parse_transfer(TRANSFER, 1)
        self.assertEqual(judge(points, edges[0]["trip_c"], edges[0]["release_c"]), (0, 0, 0))

    def test_wrong_state_counts(self):
        points, edges = parse_transfer(TRANSFER.replace("temperature 141.0 otp 1", "temperature 141.0 otp 0"), 1)
        self.assertEqual(judge(points, edges[0]["trip_c"], edges[0]["release_c"])[0], 1)

    def test_swapped_edges_count_wrong(self):
        points, _ = parse_transfer(TRANSFER, 1)
        self.assertGreater(judge(points, 120.0, 140.0)[0], 0)

    def test_missing_edge_fails(self):
        points, _ = parse_transfer(TRANSFER, 1)
        with self.assertRaises(RecordError):
            judge(points, None, 120.0)

    def test_missing_supply_fails(self):
        with self.assertRaises(RecordError):
            parse_transfer(TRANSFER, 2)


if __name__ == "__main__":
    unittest.main()
