"""Lumping of parallel units in the run's netlist, and the deck runner's figures."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lumped_deck  # noqa: E402
import spice  # noqa: E402

NETLIST = """.subckt core vdd vss tap a c4 e3
X1 c4 tap e3 vss npn13g2 nx=1 selft=0
X2 a vss vss vss npn13g2 nx=1 selft=0
X3 c4 tap e3 vss npn13g2 nx=1 selft=0
X4 a vss vss vss npn13g2 nx=1 selft=0 m=2
X5 c4 tap e3 vss npn13g2 nx=2 selft=0
X6 a tap e3 vss npn13g2 nx=1 selft=0
X7 a vss vss rhigh l=69.6u w=3u b=0
X8 a vss vss rhigh l=69.6u w=3u b=0
Cw0 a c4 4e-15
Cw1 a c4 4e-15
.ends core
"""

TYPICAL = ".lib /kit/cornerHBT.lib hbt_typ\n.option seed=1\n"
SAMPLE = ".lib /kit/cornerHBT.lib hbt_typ_mismatch\n.option seed=3\n"


def run_folder(folder, header_text):
    """A run folder with a header and NETLIST, and the sign-off's variables for it."""
    header = Path(folder) / "header.spice"
    header.write_text(header_text)
    netlist = Path(folder) / "cells.spice"
    netlist.write_text(NETLIST)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": folder}


class LumpedTest(unittest.TestCase):
    def test_identical_units_become_one(self):
        lines = spice.lumped(NETLIST, mismatch=False).splitlines()
        self.assertIn("X1 c4 tap e3 vss npn13g2 nx=1 selft=0 m=2", lines)
        self.assertIn("X2 a vss vss vss npn13g2 nx=1 selft=0 m=3", lines)
        self.assertIn("X5 c4 tap e3 vss npn13g2 nx=2 selft=0", lines)
        self.assertIn("X6 a tap e3 vss npn13g2 nx=1 selft=0", lines)
        self.assertIn("X7 a vss vss rhigh l=69.6u w=3u b=0 m=2", lines)
        self.assertEqual(sum(line.startswith("X") for line in lines), 5)
        self.assertEqual(sum(line.startswith("Cw") for line in lines), 2)

    def test_with_mismatch_only_units_switched_off(self):
        lines = spice.lumped(NETLIST, mismatch=True).splitlines()
        self.assertIn("X2 a vss vss vss npn13g2 nx=1 selft=0 mm_ok=0 m=3", lines)
        self.assertIn("X1 c4 tap e3 vss npn13g2 nx=1 selft=0", lines)
        self.assertIn("X3 c4 tap e3 vss npn13g2 nx=1 selft=0", lines)
        self.assertIn("X8 a vss vss rhigh l=69.6u w=3u b=0", lines)
        self.assertEqual(sum(line.startswith("X") for line in lines), 7)

    def test_lumping_twice_changes_nothing(self):
        for mismatch in (False, True):
            once = spice.lumped(NETLIST, mismatch)
            self.assertEqual(spice.lumped(once, mismatch), once)

    def test_units_of_two_subcircuits_stay_apart(self):
        text = ".subckt one a b\nX1 a b b b npn13g2\n.ends one\n.subckt two a b\nX1 a b b b npn13g2\n.ends two\n"
        self.assertEqual(spice.lumped(text, mismatch=False), text)
        doubled = text.replace("X1 a b b b npn13g2\n.ends one", "X1 a b b b npn13g2\nX2 a b b b npn13g2\n.ends one")
        self.assertEqual(spice.lumped(doubled, mismatch=False).splitlines()[1:5],
                         ["X1 a b b b npn13g2 m=2", ".ends one", ".subckt two a b", "X1 a b b b npn13g2"])

    def test_continued_line_is_left_alone(self):
        text = "X1 a b c d npn13g2\n+ nx=1\nX2 a b c d npn13g2\n+ nx=1\n"
        self.assertEqual(spice.lumped(text, mismatch=False), text)

    def test_instance_without_nodes_fails(self):
        with self.assertRaises(spice.SpiceError):
            spice.lumped("X1 nx=1\n", mismatch=False)

    def test_mismatch_from_the_header(self):
        self.assertFalse(spice.draws_mismatch(TYPICAL))
        self.assertTrue(spice.draws_mismatch(SAMPLE))
        with self.assertRaises(spice.SpiceError):
            spice.draws_mismatch(".option seed=3\n")

    def test_written_into_the_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = run_folder(folder, SAMPLE)
            path = spice.lumped_netlist(environment)
            self.assertEqual(path, Path(folder) / "lumped.spice")
            self.assertEqual(path.read_text().count("npn13g2"), 5)
            with self.assertRaises(spice.SpiceError):
                spice.lumped_netlist(dict(environment, SIGNOFF_NETLIST=str(path)))


class DeckTest(unittest.TestCase):
    def test_figures_as_printed(self):
        log = "flip_source         =  1.237000e+00\nsettle_us = 3.5e+00\nno figure here\nv(a) = 1\n"
        self.assertEqual(lumped_deck.figures(log), [("flip_source", "1.237000e+00"), ("settle_us", "3.5e+00")])

    def test_errors_or_no_figures_fail(self):
        for log in ("settle_us = 3.5\nError: measure  rise_time  when(WHEN) : out of interval\n",
                    "settle_us = 3.5\n meas tran rise_time when v(cmp)=vexprint2 rise=1 failed!\n",
                    "dc simulation(s) aborted\nsettle_us = 3.5\n",
                    "Warning: Dynamic gmin stepping failed\n"):
            with self.assertRaises(spice.SpiceError):
                lumped_deck.figures(log)

    def test_run_deck_includes_header_and_lumped_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = run_folder(folder, TYPICAL)
            header = environment["SIGNOFF_HEADER"]
            deck = lumped_deck.run_deck("* settle\n.lib models.lib tt\nvdd vdd 0 1\n.end\n", environment).splitlines()
            self.assertEqual(deck[:3], ["* settle", f".include {header}", f".include {Path(folder) / 'lumped.spice'}"])
            self.assertEqual(deck[3:], ["vdd vdd 0 1", ".end"])
            with self.assertRaises(spice.SpiceError):
                lumped_deck.run_deck("vdd vdd 0 1\n", environment)


if __name__ == "__main__":
    unittest.main()
