"""The RTL testbench's cases against the calibration reference in benches/calibration.py.

The bench prints, for each case, the trial codes and the model's decisions behind its own reference
sequence, and the controller's results. Fed the same decisions, benches/calibration.py must ask for
the same trial codes and reach the same results.
"""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import calibration  # noqa: E402

CASE = re.compile(
    r"^case (\d+) (\w+): temperature (\S+) vdd (\S+) pair_mv (\S+) mirror_mv (\S+) "
    r"trials ((?:\d+ ){10})decisions ([01]{10}) gives s (\d+) w (\d+) code (\d+) fault ([01]) otp ([01])$"
)
CASES_RUN = re.compile(r"^cases run: (\d+)$")
FAILURES = re.compile(r"^failures = (\d+)$")
SOURCES = ("rtl/tomtrip_cal.sv", "model/tomtrip_model.sv", "tests/logic/tomtrip_cal_tb.sv")


def parse_cases(text):
    """Case lines of the testbench log as dictionaries; the count must match and the bench must pass."""
    cases = []
    declared = None
    failures = None
    for line in text.splitlines():
        match = CASE.match(line)
        if match:
            groups = match.groups()
            cases.append({
                "group": groups[1],
                "temperature": float(groups[2]),
                "vdd": float(groups[3]),
                "pair_mv": float(groups[4]),
                "mirror_mv": float(groups[5]),
                "trials": [int(code) for code in groups[6].split()],
                "decisions": [bit == "1" for bit in groups[7]],
                "result": (int(groups[8]), int(groups[9]), int(groups[10]), groups[11] == "1"),
                "otp": groups[12] == "1",
            })
            continue
        match = CASES_RUN.match(line)
        if match:
            declared = int(match.group(1))
            continue
        match = FAILURES.match(line)
        if match:
            failures = int(match.group(1))
    if declared is None:
        raise ValueError("testbench log has no case count")
    if failures is None:
        raise ValueError("testbench log has no failures line")
    if len(cases) != declared:
        raise ValueError(f"testbench log has {len(cases)} results for {declared} cases")
    return cases, failures


def replay(decisions):
    """benches/calibration.py fed the printed decisions; returns its trial codes and result."""
    trials = []
    remaining = list(decisions)

    def decide(code, swapped):
        trials.append(code)
        if not remaining:
            raise ValueError("the reference asked for more decisions than the bench printed")
        return remaining.pop(0)

    result = calibration.calibrate(decide)
    if remaining:
        raise ValueError("the reference asked for fewer decisions than the bench printed")
    return trials, result


LINE = ("case 3 temperature: temperature 27.000 vdd 3.300 pair_mv 0.000 mirror_mv 0.000 "
        "trials 16 8 12 14 15 16 24 20 18 17 decisions 0111101111 gives s 15 w 16 code 15 fault 0 otp 0")


class ParseTest(unittest.TestCase):
    def test_known_line(self):
        cases, failures = parse_cases(LINE + "\ncases run: 1\nfailures = 0\n")
        self.assertEqual(failures, 0)
        self.assertEqual(cases[0]["trials"], [16, 8, 12, 14, 15, 16, 24, 20, 18, 17])
        self.assertEqual(cases[0]["result"], (15, 16, 15, False))
        self.assertFalse(cases[0]["otp"])

    def test_missing_count_fails(self):
        with self.assertRaises(ValueError):
            parse_cases(LINE + "\nfailures = 0\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            parse_cases(LINE.replace("decisions 0111101111", "decisions 011110111") + "\ncases run: 1\nfailures = 0\n")

    def test_replay_of_known_decisions(self):
        trials, result = replay([False, True, True, True, True, False, True, True, True, True])
        self.assertEqual(trials, [16, 8, 12, 14, 15, 16, 24, 20, 18, 17])
        self.assertEqual(result, (15, 16, 15, False))


class RtlAgainstReferenceTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as work:
            image = Path(work) / "tb.vvp"
            subprocess.run(
                ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES],
                check=True, capture_output=True, text=True,
            )
            run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
        cls.cases, cls.failures = parse_cases(run.stdout)

    def test_bench_passes(self):
        self.assertEqual(self.failures, 0)

    def test_every_case_matches_the_reference(self):
        self.assertGreaterEqual(len(self.cases), 60)
        for case in self.cases:
            with self.subTest(case=case):
                trials, result = replay(case["decisions"])
                self.assertEqual(trials, case["trials"])
                self.assertEqual(result, case["result"])

    def test_cases_cover_the_range(self):
        temperatures = [case["temperature"] for case in self.cases]
        supplies = {case["vdd"] for case in self.cases}
        self.assertLessEqual(min(temperatures), -40.0)
        self.assertGreaterEqual(max(temperatures), 160.0)
        self.assertTrue({3.0, 3.3, 3.6} <= supplies)
        self.assertTrue(any(case["result"][3] for case in self.cases))
        self.assertTrue(any(not case["result"][3] for case in self.cases))
        self.assertTrue(any(case["otp"] for case in self.cases))
        self.assertTrue(any(not case["otp"] and 125.0 <= case["temperature"] <= 138.0 for case in self.cases))
        self.assertIn("reset", {case["group"] for case in self.cases})


if __name__ == "__main__":
    unittest.main()
