"""Known answers for the datasheet plots' readers, and the power-up bench's waveform table."""

import contextlib
import io
import shutil
import struct
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import plot_datasheet  # noqa: E402
import spice  # noqa: E402
from plot_datasheet import (InputError, read_figures, read_power_up, read_supply_current, read_transfer,  # noqa: E402
                            same_state_runs, sample_trips, sigma, trip_against_supply)
from startup import write_waveforms  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUN = CASES / "datasheet_run"
TRIP_LOG = RUN / "spec" / "trip" / "typical_vdd_3.3" / "command.log"
PNGS = ("transfer.png", "trip_supply.png", "trip_histogram.png", "supply_current.png", "power_up.png")


@contextlib.contextmanager
def copied_run():
    """A copy of the test run that a test may spoil."""
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "run"
        shutil.copytree(RUN, copy)
        yield copy


def png_size(path):
    header = path.read_bytes()[:24]
    return struct.unpack(">II", header[16:24])


class ReadFiguresTest(unittest.TestCase):
    def test_known_answer(self):
        figures = read_figures(TRIP_LOG, ("trip_c", "release_c"))
        self.assertEqual(figures, {"trip_c": 140.0, "release_c": 119.41})

    def test_failed_run_names_its_failure(self):
        with self.assertRaisesRegex(InputError, "gives no trip_c.*trip bench failed"):
            read_figures(CASES / "datasheet_failed_log.txt", ("trip_c",))

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(InputError, "140.2.1"):
            read_figures(CASES / "datasheet_garbled_log.txt", ("trip_c",))

    def test_figure_twice_fails(self):
        with self.assertRaisesRegex(InputError, "twice"):
            read_figures(CASES / "datasheet_twice_log.txt", ("trip_c",))

    def test_not_a_number_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "command.log"
            path.write_text("trip_c = nan\n")
            with self.assertRaises(InputError):
                read_figures(path, ("trip_c",))

    def test_missing_log_fails(self):
        with self.assertRaisesRegex(InputError, "missing"):
            read_figures(CASES / "datasheet_no_such_log.txt", ("trip_c",))


class TripAgainstSupplyTest(unittest.TestCase):
    def test_known_answers_keep_trip_and_release_apart(self):
        trips = trip_against_supply(RUN)
        self.assertEqual(trips["slow_cold"][3.0], (142.38, 121.68))
        self.assertEqual(trips["typical"][3.6], (140.0, 119.41))
        self.assertEqual(trips["fast_hot"][3.3], (140.1, 119.32))
        self.assertEqual(sorted(trips), ["fast_hot", "slow_cold", "typical"])
        self.assertTrue(all(sorted(supplies) == [3.0, 3.3, 3.6] for supplies in trips.values()))

    def test_missing_supply_fails(self):
        with copied_run() as run:
            shutil.rmtree(run / "spec" / "trip" / "fast_hot_vdd_3.0")
            with self.assertRaisesRegex(InputError, "fast_hot_vdd_3.0"):
                trip_against_supply(run)

    def test_release_above_trip_fails(self):
        with copied_run() as run:
            (run / "spec" / "trip" / "typical_vdd_3.0" / "command.log").write_text("trip_c = 119.41\nrelease_c = 140.05\n")
            with self.assertRaisesRegex(InputError, "release at or above the trip"):
                trip_against_supply(run)

    def test_failed_run_fails(self):
        with copied_run() as run:
            shutil.copy(CASES / "datasheet_failed_log.txt", run / "spec" / "trip" / "slow_cold_vdd_3.6" / "command.log")
            with self.assertRaisesRegex(InputError, "slow_cold_vdd_3.6"):
                trip_against_supply(run)


class SampleTripsTest(unittest.TestCase):
    def test_samples_in_number_order(self):
        # Sample 10 follows sample 3, not sample 1 as the folder names sort
        uncalibrated, calibrated = sample_trips(RUN, 4)
        self.assertEqual(uncalibrated, [149.08, 131.5, 138.0, 152.2])
        self.assertEqual(calibrated, [141.62, 139.1, 140.3, 138.9])

    def test_missing_sample_fails(self):
        with self.assertRaisesRegex(InputError, "holds 4 mismatch samples, expected 30"):
            sample_trips(RUN)
        with copied_run() as run:
            shutil.rmtree(run / "spec" / "trip" / "typical_sample_2")
            with self.assertRaises(InputError):
                sample_trips(run, 4)

    def test_sample_without_uncalibrated_trip_fails(self):
        with copied_run() as run:
            log = run / "spec" / "trip" / "typical_sample_10" / "command.log"
            log.write_text("trip_c = 138.9\n")
            with self.assertRaisesRegex(InputError, "trip_uncalibrated_c"):
                sample_trips(run, 4)

    def test_sigma_is_the_sample_deviation(self):
        self.assertAlmostEqual(sigma([1.0, 2.0, 3.0, 4.0]), 1.2909944, places=6)
        self.assertAlmostEqual(sigma([4.0, 3.0, 2.0, 1.0]), 1.2909944, places=6)
        self.assertAlmostEqual(sigma([140.0, 142.0]), 1.4142136, places=6)
        with self.assertRaises(InputError):
            sigma([140.0])


class ReadTransferTest(unittest.TestCase):
    def test_known_answer(self):
        sweeps = read_transfer(RUN / "spec" / "transfer" / "typical" / "transfer.csv")
        self.assertEqual(sweeps["up"], [(-40.0, 0), (100.0, 0), (138.0, 0), (140.0, 1), (175.0, 1)])
        self.assertEqual(sweeps["down"], [(175.0, 1), (120.0, 1), (118.0, 0), (-40.0, 0)])

    def test_garbled_tables_fail(self):
        tables = {
            "direction,temperature_c,otp\nup,-40,0\nup,175,1\nsideways,100,0\ndown,175,1\ndown,-40,0\n": "garbled",
            "direction,temperature_c,otp\nup,-40,0\nup,175,0.5\ndown,175,1\ndown,-40,0\n": "garbled",
            "direction,temperature_c,otp\nup,-40,0\nup,hot,1\ndown,175,1\ndown,-40,0\n": "garbled",
            "direction,temperature_c,otp\nup,175,1\nup,-40,0\ndown,175,1\ndown,-40,0\n": "does not run up",
            "direction,temperature_c,otp\nup,-40,0\nup,175,1\ndown,-40,0\ndown,175,1\n": "does not run down",
            "direction,temperature_c,otp\nup,-40,0\nup,175,1\n": "lacks the down sweep",
            "temperature_c,otp\n-40,0\n175,1\n": "columns",
        }
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "transfer.csv"
            for text, words in tables.items():
                path.write_text(text)
                with self.assertRaisesRegex(InputError, words):
                    read_transfer(path)

    def test_missing_table_fails(self):
        with self.assertRaisesRegex(InputError, "missing"):
            read_transfer(CASES / "datasheet_no_such_transfer.csv")


class ReadSupplyCurrentTest(unittest.TestCase):
    def test_known_answers(self):
        currents = read_supply_current(RUN)
        temperatures, values, states = currents["fast_hot"]
        self.assertEqual(temperatures, [-40.0, 27.0, 100.0, 150.0, 160.0])
        self.assertEqual(values[-1], 13.73)
        self.assertEqual(currents["slow_cold"][1][0], 1.86)
        self.assertEqual(currents["typical"][1][1], 3.74)
        self.assertEqual(states, [False, False, False, True, True])

    def test_spoilt_tables_fail(self):
        tables = {
            "temperature_c,idd_ua,otp\n-40,1.86,0\n27,-3.74,0\n": "zero or less",
            "temperature_c,idd_ua,otp\n27,3.74,0\n-40,1.86,0\n": "do not rise",
            "temperature_c,idd_ua,otp\n-40,1.86,0\n27,3.74,2\n": "OTP state",
            "temperature_c,idd_ua,otp\n-40,1.86,0\n27,,0\n": "holds ''",
            "temperature_c,idd_ua,otp\n-40,1.86,0\n27,3.74\n": "2 fields",
            "temperature_c,idd_ua,otp\n-40,1.86,0\n": "fewer than two rows",
            "temperature_c,idd_a,otp\n-40,1.86e-6,0\n27,3.74e-6,0\n": "columns",
        }
        for text, words in tables.items():
            with copied_run() as run:
                (run / "spec" / "supply_current" / "slow_cold" / "supply_current.csv").write_text(text)
                with self.assertRaisesRegex(InputError, words):
                    read_supply_current(run)

    def test_missing_corner_fails(self):
        with copied_run() as run:
            shutil.rmtree(run / "spec" / "supply_current" / "typical")
            with self.assertRaisesRegex(InputError, "typical"):
                read_supply_current(run)


class SameStateRunsTest(unittest.TestCase):
    def test_splits_where_the_state_changes(self):
        runs = same_state_runs([-40.0, 100.0, 150.0, 160.0], [2.0, 3.0, 5.0, 6.0], [False, False, True, True])
        self.assertEqual(runs, [(False, [-40.0, 100.0], [2.0, 3.0]), (True, [150.0, 160.0], [5.0, 6.0])])
        runs = same_state_runs([150.0, 160.0], [5.0, 6.0], [True, False])
        self.assertEqual(runs, [(True, [150.0], [5.0]), (False, [160.0], [6.0])])


class PowerUpTest(unittest.TestCase):
    def test_known_answer(self):
        waves = read_power_up(RUN)
        self.assertEqual(waves["time_s"][4], 1.3e-3)
        self.assertEqual(waves["code"][3], 15.0)
        self.assertEqual(waves["tap_v"][2], 1.1)
        self.assertEqual(waves["otp_v"][-1], 0.0)

    def test_spoilt_tables_fail(self):
        header = "time_s,vdd_v,tap_v,code,hold_v,otp_v\n"
        tables = {
            header + "0,0,0,0,0,0\n1e-3,3.3,1.1,15,0,inf\n": "holds 'inf'",
            header + "1e-3,3.3,1.1,15,0,0\n0,0,0,0,0,0\n": "time runs backwards",
            "time_s,vdd_v,tap_v,code,otp_v\n0,0,0,0,0\n1e-3,3.3,1.1,15,0\n": "columns",
        }
        for text, words in tables.items():
            with copied_run() as run:
                (run / "spec" / "startup" / "typical" / "power_up.csv").write_text(text)
                with self.assertRaisesRegex(InputError, words):
                    read_power_up(run)


class WriteWaveformsTest(unittest.TestCase):
    def test_known_table(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "power_up.csv"
            write_waveforms(CASES / "datasheet_power_up_waveforms.txt", target)
            lines = target.read_text().splitlines()
        self.assertEqual(lines[0], "time_s,vdd_v,tap_v,code,hold_v,otp_v")
        self.assertEqual(lines[2], "1e-05,3.2999967,0.9512345,16,1.1999988,1.1999988")
        self.assertEqual(lines[3], "0.0013002,3.2999962,1.103112,15,1.2e-05,1e-06")
        self.assertEqual(len(lines), 4)

    def test_spoilt_tables_fail(self):
        text = (CASES / "datasheet_power_up_waveforms.txt").read_text()
        lines = text.splitlines()
        spoilt = [
            text.replace("v(xdut.tap)", "v(tap)"),
            text.replace("1.60000000e+01", "1.6000000oe+01"),
            "\n".join(lines[:3] + [lines[3].rsplit(None, 1)[0]]) + "\n",
            "\n".join(lines[:2]) + "\n",
            "\n".join([lines[0], lines[3], lines[2]]) + "\n",
            "",
        ]
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "power_up_waveforms.txt"
            for words in spoilt:
                source.write_text(words)
                with self.assertRaises(spice.SpiceError):
                    write_waveforms(source, Path(folder) / "power_up.csv")


class MainTest(unittest.TestCase):
    def arguments(self, run, out):
        return ["--signoff", str(run), "--supply-current", str(run), "--samples", "4", "--out", str(out)]

    def test_draws_every_plot(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder)
            with contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(plot_datasheet.main(self.arguments(RUN, out)), 0)
            self.assertEqual(sorted(path.name for path in out.iterdir()), sorted(PNGS))
            self.assertEqual(png_size(out / "transfer.png"), (640, 360))
            self.assertEqual(png_size(out / "power_up.png"), (640, 520))

    def test_missing_input_draws_nothing(self):
        with copied_run() as run, tempfile.TemporaryDirectory() as folder:
            (run / "spec" / "startup" / "typical" / "power_up.csv").unlink()
            with contextlib.redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(plot_datasheet.main(self.arguments(run, folder)), 1)
            self.assertIn("power_up.csv is missing", errors.getvalue())
            self.assertEqual(list(Path(folder).iterdir()), [])


if __name__ == "__main__":
    unittest.main()
