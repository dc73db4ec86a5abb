"""Self-heating off on the extracted core's npn13G2 units."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from extracted import NetlistError, without_self_heating  # noqa: E402

NETLIST = """* core, extracted by Magic
.subckt core vdd vss a
X0 net_1 net_2 vss rhigh l=69.6u w=3u b=0
X272 a vss vss vss npn13g2 nx=1
X273 c b e vss npn13G2 Nx=1 selft=1
Cw0 a vss 4.4e-15
.ends core
"""


class WithoutSelfHeatingTest(unittest.TestCase):
    def test_every_npn_gets_selft_zero(self):
        text, count = without_self_heating(NETLIST)
        lines = text.splitlines()
        self.assertEqual(count, 2)
        self.assertIn("X272 a vss vss vss npn13g2 nx=1 selft=0", lines)
        self.assertIn("X273 c b e vss npn13G2 Nx=1 selft=0", lines)

    def test_other_lines_unchanged(self):
        text, _ = without_self_heating(NETLIST)
        kept = [line for line in text.splitlines() if "npn13" not in line.lower()]
        self.assertEqual(kept, [line for line in NETLIST.splitlines() if "npn13" not in line.lower()])

    def test_no_npn_fails(self):
        with self.assertRaises(NetlistError):
            without_self_heating(".subckt core a\nX0 a b vss rhigh l=1u w=1u b=0\n.ends core\n")
        with self.assertRaises(NetlistError):
            without_self_heating("")


if __name__ == "__main__":
    unittest.main()
