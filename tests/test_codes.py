"""Known answers for the comparison of power-up and operating-point codes."""

import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from codes import CodesError, compare, main, read_codes  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run(startup, trip):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        status = main(["--startup", str(CASES / startup), "--trip", str(CASES / trip)])
    return status, output.getvalue()


class ReadCodesTest(unittest.TestCase):
    def test_reads_both_codes(self):
        text = (CASES / "codes_trip_log.txt").read_text()
        self.assertEqual(read_codes(text, "trip"), {"code_straight": 14, "code_swapped": 17})

    def test_reference_lines_are_not_the_codes(self):
        text = (CASES / "codes_startup_log.txt").read_text().replace("code_swapped = 17", "code_swapped = 18")
        self.assertEqual(read_codes(text, "startup")["code_swapped"], 18)

    def test_failed_run_has_no_codes(self):
        with self.assertRaises(CodesError):
            read_codes((CASES / "codes_startup_failed_log.txt").read_text(), "startup")

    def test_garbled_code_fails(self):
        with self.assertRaises(CodesError):
            read_codes((CASES / "codes_garbled_log.txt").read_text(), "startup")

    def test_code_printed_twice_differently_fails(self):
        with self.assertRaises(CodesError):
            read_codes((CASES / "codes_twice_log.txt").read_text(), "startup")


class CompareTest(unittest.TestCase):
    def test_equal_codes(self):
        codes = {"code_straight": 14, "code_swapped": 17}
        self.assertEqual(compare(codes, dict(codes))[1], [])

    def test_difference_of_one_either_way(self):
        startup = {"code_straight": 14, "code_swapped": 17}
        self.assertEqual(compare(startup, {"code_straight": 14, "code_swapped": 18})[1], ["code_swapped"])
        self.assertEqual(compare({"code_straight": 14, "code_swapped": 18}, startup)[1], ["code_swapped"])
        self.assertEqual(compare(startup, {"code_straight": 13, "code_swapped": 17})[1], ["code_straight"])

    def test_codes_swapped_between_runs_differ(self):
        self.assertEqual(compare({"code_straight": 14, "code_swapped": 17},
                                 {"code_straight": 17, "code_swapped": 14})[1], ["code_straight", "code_swapped"])


class MainTest(unittest.TestCase):
    def test_equal_logs_pass(self):
        status, output = run("codes_startup_log.txt", "codes_trip_log.txt")
        self.assertEqual(status, 0)
        self.assertIn("code_swapped          17       17", output)

    def test_unequal_logs_fail_in_both_orders(self):
        self.assertEqual(run("codes_startup_log.txt", "codes_trip_swapped_off_log.txt")[0], 1)
        self.assertEqual(run("codes_trip_swapped_off_log.txt", "codes_startup_log.txt")[0], 1)

    def test_missing_log_fails(self):
        self.assertEqual(run("codes_no_such_log.txt", "codes_trip_log.txt")[0], 1)
        self.assertEqual(run("codes_startup_log.txt", "codes_no_such_log.txt")[0], 1)

    def test_failed_run_fails(self):
        self.assertEqual(run("codes_startup_failed_log.txt", "codes_trip_log.txt")[0], 1)


if __name__ == "__main__":
    unittest.main()
