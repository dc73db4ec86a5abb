"""The replica loop bench's probed copy of the PTAT cell."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from core_loop import BREAKS, BenchError, probed_ptat  # noqa: E402


class ProbedPtatTest(unittest.TestCase):
    def test_core_follower_alone_drives_the_new_port(self):
        lines = probed_ptat((ROOT / "circuits" / "ptat.spice").read_text(), *BREAKS["core"]).splitlines()
        self.assertTrue(lines[0].endswith(" vcas tap_drive"))
        self.assertEqual(lines[0].split().count("tap"), 1)
        follower = next(line for line in lines if line.startswith("xmf "))
        self.assertEqual(follower.split()[3], "tap_drive")
        sink = next(line for line in lines if line.startswith("xms "))
        self.assertEqual(sink.split()[1], "tap")

    def test_replica_follower_drives_the_new_port(self):
        lines = probed_ptat((ROOT / "circuits" / "ptat.spice").read_text(), *BREAKS["replica"]).splitlines()
        self.assertTrue(lines[0].startswith(".subckt ptat_probed vdd vss tap "))
        self.assertTrue(lines[0].endswith(" br_drive br"))
        follower = next(line for line in lines if line.startswith("xmfr "))
        self.assertEqual(follower.split()[1:4], ["pr", "nc", "br_drive"])
        bases = [line for line in lines if line.startswith(("xqr0 ", "xqr1 "))]
        self.assertTrue(all(line.split()[2] == "br" for line in bases))
        self.assertEqual(lines[-1], ".ends ptat_probed")

    def test_other_cells_left_out(self):
        text = ".subckt other a\nxmfr a b br c m\n.ends other\n" + (ROOT / "circuits" / "ptat.spice").read_text()
        lines = probed_ptat(text, *BREAKS["replica"]).splitlines()
        self.assertEqual(sum(1 for line in lines if line.startswith("xmfr ")), 1)
        self.assertNotIn(".subckt other a", lines)

    def test_missing_follower_fails(self):
        with self.assertRaises(BenchError):
            probed_ptat(".subckt ptat vdd vss\nxmf vdd drive tap vss m\n.ends ptat\n", *BREAKS["replica"])

    def test_unended_cell_fails(self):
        with self.assertRaises(BenchError):
            probed_ptat(".subckt ptat vdd vss\nxmfr pr nc br vss m\n", *BREAKS["replica"])


if __name__ == "__main__":
    unittest.main()
