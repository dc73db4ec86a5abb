"""Known answers for the power-up bench's judgement."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spice  # noqa: E402
from startup import judge, read_figures  # noqa: E402


GOOD_COLD = {
    "done_time": 0.93e-3, "otp_end": 0.0, "hold_end": 0.0, "done_end": 1.2, "fault_end": 0.0,
    "otp_low_before_done": 1.19, "code_end": 17.0, "straight_end": 19.0, "swapped_end": 15.0,
    "idd_average": -4.2e-6, "apply_time": 0.82e-3, "cmp_at_apply": 0.0,
}


class JudgeTest(unittest.TestCase):
    def test_good_cold_run(self):
        figures, wrong = judge(GOOD_COLD, 27.0, 1.2, 17)
        self.assertEqual(wrong, [])
        self.assertEqual(figures["wrong_otp"], 0)
        self.assertAlmostEqual(figures["valid_ms"], 0.93)
        self.assertAlmostEqual(figures["idd_ua"], 4.2)

    def test_cold_otp_on_a_hot_die_is_wrong(self):
        figures, _ = judge(GOOD_COLD, 160.0, 1.2, 17)
        self.assertEqual(figures["wrong_otp"], 1)

    def test_hot_die_reads_high(self):
        hot = dict(GOOD_COLD, otp_end=1.2)
        self.assertEqual(judge(hot, 160.0, 1.2, 17)[0]["wrong_otp"], 0)
        self.assertEqual(judge(hot, 130.0, 1.2, 17)[0]["wrong_otp"], 1)

    def test_each_fault_counts(self):
        stuck = dict(GOOD_COLD, done_end=0.0, hold_end=1.2, fault_end=1.2, otp_low_before_done=0.0)
        self.assertEqual(judge(stuck, 27.0, 1.2, 17)[0]["wrong_otp"], 4)

    def test_apply_figures_pass_through(self):
        figures, wrong = judge(dict(GOOD_COLD, cmp_at_apply=1.19), 130.0, 1.2, 17)
        self.assertEqual(wrong, [])
        self.assertAlmostEqual(figures["apply_ms"], 0.82)
        self.assertAlmostEqual(figures["cmp_at_apply"], 1.19)
        self.assertAlmostEqual(judge(GOOD_COLD, 27.0, 1.2, 17)[0]["cmp_at_apply"], 0.0)

    def test_code_within_one_step(self):
        self.assertEqual(judge(GOOD_COLD, 27.0, 1.2, 16)[0]["wrong_otp"], 0)
        self.assertEqual(judge(GOOD_COLD, 27.0, 1.2, 18)[0]["wrong_otp"], 0)
        self.assertEqual(judge(GOOD_COLD, 27.0, 1.2, 15)[0]["wrong_otp"], 1)
        self.assertEqual(judge(GOOD_COLD, 27.0, 1.2, 19)[0]["wrong_otp"], 1)


class ReadFiguresTest(unittest.TestCase):
    def test_reads_measure_lines(self):
        text = "\n".join(f"{name} = {value:e}" for name, value in GOOD_COLD.items())
        self.assertEqual(read_figures(text)["code_end"], 17.0)

    def test_missing_apply_measure_fails(self):
        text = "\n".join(f"{name} = {value:e}" for name, value in GOOD_COLD.items() if name != "cmp_at_apply")
        with self.assertRaises(spice.SpiceError):
            read_figures(text)

    def test_missing_measure_fails(self):
        text = "done_time = 9.3e-04\notp_end = 0\n"
        with self.assertRaises(spice.SpiceError):
            read_figures(text)

    def test_garbled_output_fails(self):
        with self.assertRaises(spice.SpiceError):
            read_figures("done_time = failed\n")


if __name__ == "__main__":
    unittest.main()
