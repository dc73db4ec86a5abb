"""The trip bench's held copy of the top level."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
from trip import held_top_level  # noqa: E402


class HeldTopLevelTest(unittest.TestCase):
    def test_ladder_gate_comes_out(self):
        lines = held_top_level((ROOT / "circuits" / "tomtrip.spice").read_text())
        header = next(line for line in lines if line.startswith(".subckt"))
        self.assertTrue(header.startswith(".subckt tomtrip_held "))
        self.assertTrue(header.endswith(" ladder_gate"))
        ladder = next(line for line in lines if line.startswith("xladder"))
        self.assertEqual(ladder.split()[3], "ladder_gate")
        self.assertNotIn("cmp_b", ladder.split())
        self.assertIn(".ends tomtrip_held", lines)

    def test_other_gate_fails(self):
        text = ".subckt tomtrip a b\nxladder vss mid cmp hold_h ladder\n.ends tomtrip\n"
        with self.assertRaises(spice.SpiceError):
            held_top_level(text)

    def test_missing_ladder_fails(self):
        with self.assertRaises(spice.SpiceError):
            held_top_level(".subckt tomtrip a b\n.ends tomtrip\n")


if __name__ == "__main__":
    unittest.main()
