"""The RTL testbench's cases against the calibration reference in benches/calibration.py."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import calibration  # noqa: E402
from test_calibration import comparator  # noqa: E402

CASE = re.compile(
    r"^case (\d+): distance (\S+) mirror (\S+) gives s (\d+) w (\d+) code (\d+) fault ([01])$"
)
CASES_RUN = re.compile(r"^cases run: (\d+)$")


def parse_cases(text):
    """Case lines of the testbench log as (distance, mirror, s, w, code, fault); the count must match."""
    cases = []
    declared = None
    for line in text.splitlines():
        match = CASE.match(line)
        if match:
            _, distance, mirror, s, w, code, fault = match.groups()
            cases.append((float(distance), float(mirror), int(s), int(w), int(code), fault == "1"))
            continue
        match = CASES_RUN.match(line)
        if match:
            declared = int(match.group(1))
    if declared is None:
        raise ValueError("testbench log has no case count")
    # One case of the count is the reset in mid-search, which prints no result.
    if len(cases) != declared - 1:
        raise ValueError(f"testbench log has {len(cases)} results for {declared} cases")
    return cases


class ParseTest(unittest.TestCase):
    def test_known_line(self):
        text = "case 1: distance 3.250000 mirror 1.500000 gives s 17 w 11 code 19 fault 0\ncases run: 2\n"
        self.assertEqual(parse_cases(text), [(3.25, 1.5, 17, 11, 19, False)])

    def test_missing_count_fails(self):
        with self.assertRaises(ValueError):
            parse_cases("case 1: distance 3.250000 mirror 1.500000 gives s 17 w 11 code 19 fault 0\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            parse_cases("case 1: distance 3.25 mirror gives s 17 w 11 code 19 fault 0\ncases run: 2\n")


class RtlAgainstReferenceTest(unittest.TestCase):
    def test_every_case_matches_the_reference(self):
        with tempfile.TemporaryDirectory() as work:
            image = Path(work) / "tb.vvp"
            subprocess.run(
                ["iverilog", "-g2012", "-o", str(image),
                 str(ROOT / "rtl" / "tomtrip_cal.sv"), str(ROOT / "tests" / "logic" / "tomtrip_cal_tb.sv")],
                check=True, capture_output=True, text=True,
            )
            run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
        cases = parse_cases(run.stdout)
        self.assertGreaterEqual(len(cases), 30)
        for distance, mirror, s, w, code, fault in cases:
            with self.subTest(distance=distance, mirror=mirror):
                self.assertEqual((s, w, code, fault), calibration.calibrate(comparator(distance, mirror)))


if __name__ == "__main__":
    unittest.main()
