"""The session's change from KLU to Sparse after a failed analysis."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402


class ScriptedSession(spice.Session):
    """A session without ngspice, whose commands fail where the script says."""

    def __init__(self, failing, klu=True):
        self.klu = klu
        self.solver = "klu" if klu else "sparse"
        self.failing = failing
        self.sources = {}
        self.options = {}
        self.sent = []

    def load(self):
        self.sent.append("load")
        self.solver = "klu"

    def send(self, text):
        self.sent.append(text)
        if text in ("option klu", "option sparse"):
            self.solver = text.split()[1]
        elif (self.solver, text) in self.failing:
            raise spice.SpiceError(f"'{text}' failed")


class SolverFallbackTest(unittest.TestCase):
    def test_failed_analysis_runs_again_with_sparse(self):
        session = ScriptedSession({("klu", "op")})
        session.command("op")
        self.assertEqual(session.sent, ["op", "remcirc", "load", "option sparse", "op"])
        self.assertFalse(session.klu)

    def test_reloaded_deck_takes_the_last_sources_and_options(self):
        session = ScriptedSession({("klu", "dc v.xdut.vknob -0.03 0.03 0.00025")})
        for text in ("alter vcal dc=1.2", "option temp=139 reltol=1e-3", "alter vcal dc=0", "option temp=141"):
            session.command(text)
        session.command("dc v.xdut.vknob -0.03 0.03 0.00025")
        replayed = session.sent[session.sent.index("option sparse") + 1:-1]
        self.assertEqual(sorted(replayed), ["alter vcal dc=0", "option reltol=1e-3", "option temp=141"])
        self.assertEqual(session.sent[-1], "dc v.xdut.vknob -0.03 0.03 0.00025")

    def test_sparse_stays_for_the_rest(self):
        session = ScriptedSession({("klu", "op")})
        session.command("op")
        session.command("dc temp 80 175 5")
        self.assertEqual(session.sent[-1], "dc temp 80 175 5")
        self.assertEqual(session.solver, "sparse")
        self.assertEqual(session.sent.count("option sparse"), 1)

    def test_analysis_that_passes_with_klu_runs_once(self):
        session = ScriptedSession(set())
        session.command("op")
        self.assertEqual(session.sent, ["op"])
        self.assertTrue(session.klu)

    def test_failure_with_sparse_too_is_raised(self):
        session = ScriptedSession({("klu", "op"), ("sparse", "op")})
        with self.assertRaises(spice.SpiceError):
            session.command("op")
        self.assertEqual(session.sent[-1], "op")
        self.assertEqual(session.sent.count("op"), 2)

    def test_sparse_session_is_not_retried(self):
        session = ScriptedSession({("sparse", "op")}, klu=False)
        with self.assertRaises(spice.SpiceError):
            session.command("op")
        self.assertEqual(session.sent, ["op"])

    def test_other_commands_keep_klu(self):
        session = ScriptedSession({("klu", "alter vcal dc=1.2")})
        with self.assertRaises(spice.SpiceError):
            session.command("alter vcal dc=1.2")
        self.assertTrue(session.klu)
        self.assertEqual(session.sent, ["alter vcal dc=1.2"])


if __name__ == "__main__":
    unittest.main()
