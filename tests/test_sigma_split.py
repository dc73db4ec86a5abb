"""The sigma split: groups, signoff's per-sample figures, sigma, mean shift and root-sum-square."""

import shutil
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import sigma_split  # noqa: E402
import trip_point  # noqa: E402

TRIP = ("trip", "trip_c", "trip_sigma")


def case_instances():
    subcircuits = trip_point.kit_subcircuits(CASES / "split_kit")
    found = trip_point.kit_instances((CASES / "split_cells.spice").read_text(), subcircuits)
    return {(cell, name): model for cell, name, model, _, _ in found}


class ResolveTest(unittest.TestCase):
    def test_groups_and_rest(self):
        table = {"pairs": {"pair": ["xq_*"]}, "resistors": {"pair": ["xr_*"], "inner": ["xr"]}}
        groups = sigma_split.resolve(table, case_instances())
        self.assertEqual(groups["pairs"], {("pair", "xq_0"), ("pair", "xq_1")})
        self.assertEqual(groups["resistors"], {("pair", "xr_0"), ("inner", "xr")})
        self.assertEqual(groups["rest"], {("inner", "xm")})

    def test_pattern_matching_nothing_fails(self):
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.resolve({"pairs": {"pair": ["xq_*", "xz_*"]}}, case_instances())
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.resolve({"pairs": {"nocell": ["xq_*"]}}, case_instances())

    def test_shared_instance_fails_in_either_order(self):
        for table in ({"a": {"pair": ["xq_*"]}, "b": {"pair": ["xq_0"]}},
                      {"b": {"pair": ["xq_0"]}, "a": {"pair": ["xq_*"]}}):
            with self.assertRaises(sigma_split.SplitError):
                sigma_split.resolve(table, case_instances())

    def test_empty_rest_fails(self):
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.resolve({"all": {"pair": ["x*"], "inner": ["x*"]}}, case_instances())

    def test_every_resistor_in_a_resistor_home(self):
        instances = case_instances()
        table = {"resistors": {"pair": ["xr_*"]}, "ptat_mirror": {"inner": ["xr"]}, "comparator_mirror": {}}
        sigma_split.check_resistors(sigma_split.resolve(table, instances), instances)
        table = {"resistors": {"pair": ["xr_*"]}, "ptat_mirror": {"inner": ["xm"]}, "comparator_mirror": {}}
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.check_resistors(sigma_split.resolve(table, instances), instances)

    def test_project_table_fits_the_circuits(self):
        cells = tomllib.loads((ROOT / sigma_split.CELLS_CONFIG).read_text())["library"]["cells"]
        subcircuits = trip_point.kit_subcircuits(trip_point.kit_models_folder({}))
        instances = sigma_split.kit_instances(ROOT, cells, subcircuits)
        groups = sigma_split.resolve(sigma_split.GROUPS, instances)
        sigma_split.check_resistors(groups, instances)
        self.assertEqual(len(groups["core_pair"]), 16 * 48)
        self.assertEqual(len(groups["comparator_pair"]), 16 * 16)
        self.assertEqual(len(groups["comparator_mirror"]), 2 + 2 * 15)
        self.assertEqual(sum(len(members) for members in groups.values()), len(instances))
        self.assertTrue(all(name.startswith("xm") for cell, name in groups["ptat_mirror"]
                            if instances[(cell, name)] == "sg13_hv_pmos"))


class StatisticsTest(unittest.TestCase):
    def test_sigma_and_shift(self):
        for values in ([141.0, 138.0, 140.5], [140.5, 138.0, 141.0]):
            sigma, shift = sigma_split.spread(values, 139.5)
            self.assertAlmostEqual(sigma, 1.6072751268, places=9)
            self.assertAlmostEqual(shift, 0.3333333333, places=9)

    def test_one_value_fails(self):
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.spread([141.0], 139.5)

    def test_root_sum_square(self):
        self.assertAlmostEqual(sigma_split.root_sum_square([3.0, 4.0]), 5.0)
        self.assertAlmostEqual(sigma_split.root_sum_square([4.0, 3.0, 12.0]), 13.0)
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.root_sum_square([])

    def test_difference_seed_by_seed(self):
        calibrated = {"seeds": [1, 2, 3], "shifts": [2.0, -1.0, 0.5]}
        one_point = {"seeds": [1, 2, 3], "shifts": [1.0, -3.0, 0.5]}
        result = sigma_split.difference(calibrated, one_point)
        self.assertEqual(result["shifts"], [1.0, 2.0, 0.0])
        self.assertAlmostEqual(result["shift"], 1.0)
        self.assertAlmostEqual(result["sigma"], 1.0)
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.difference(calibrated, dict(one_point, seeds=[1, 2, 4]))


class CopyTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.root = self.folder / "root"
        self.copy = self.folder / "copy"
        (self.root / "circuits").mkdir(parents=True)
        shutil.copy(CASES / "split_cells.spice", self.root / "circuits" / "pair.spice")
        for name in ("trip_point.py", "trip.py", "calibration.py", "spice.py"):
            (self.root / "benches").mkdir(exist_ok=True)
            shutil.copy(ROOT / "benches" / name, self.root / "benches" / name)
        self.subcircuits = trip_point.kit_subcircuits(CASES / "split_kit")
        self.members = {("pair", "xq_0")}
        shutil.copytree(self.root, self.copy)
        cell = self.copy / "circuits" / "pair.spice"
        cell.write_text(trip_point.quiet(cell.read_text(), self.subcircuits,
                                         lambda owner, name: (owner, name) not in self.members))
        (self.copy / sigma_split.CALIBRATED_CONFIG).write_text(sigma_split.CALIBRATED_TEXT)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def check(self, members):
        sigma_split.check_copy(self.root, self.copy, ["pair"], self.subcircuits, members)

    def test_fresh_copy_passes(self):
        self.check(self.members)

    def test_other_group_fails(self):
        with self.assertRaises(sigma_split.SplitError):
            self.check({("pair", "xq_1")})

    def test_changed_bench_fails(self):
        bench = self.copy / "benches" / "trip_point.py"
        bench.write_text(bench.read_text().replace("POINT_C = 140.0", "POINT_C = 141.0"))
        with self.assertRaises(sigma_split.SplitError):
            self.check(self.members)

    def test_missing_configuration_fails(self):
        (self.copy / sigma_split.CALIBRATED_CONFIG).unlink()
        with self.assertRaises(sigma_split.SplitError):
            self.check(self.members)


class LowestTest(unittest.TestCase):
    def test_lowest_in_either_order(self):
        self.assertEqual(sigma_split.lowest([1, 2, 3], [38.0, 31.5, 40.0]), (31.5, 2))
        self.assertEqual(sigma_split.lowest([3, 2, 1], [40.0, 31.5, 38.0]), (31.5, 2))
        self.assertEqual(sigma_split.lowest([1, 2], [-5.0, 5.0]), (-5.0, 1))

    def test_missing_values_fail(self):
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.lowest([], [])
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.lowest([1, 2, 3], [38.0, 31.5])


class SignoffOutputTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        shutil.copytree(CASES / "split_run", self.folder / "run")
        self.copy = self.folder / "run"
        self.spec = self.copy / "out" / "spec"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_run(self):
        result = sigma_split.measured(self.copy, "out", *TRIP, 3, 139.5)
        self.assertAlmostEqual(result["sigma"], 1.6072751268, places=9)
        self.assertAlmostEqual(result["shift"], 0.3333333333, places=9)
        self.assertEqual(result["seeds"], [1, 2, 3])
        self.assertEqual(result["shifts"], [1.5, -1.5, 1.0])

    def test_other_nominal(self):
        result = sigma_split.measured(self.copy, "out", *TRIP, 3, 140.0)
        self.assertAlmostEqual(result["shift"], -0.1666666667, places=9)

    def test_missing_sample_fails(self):
        shutil.rmtree(self.spec / "trip" / "typical_vdd_3.3_sample_2")
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.measured(self.copy, "out", *TRIP, 3, 139.5)

    def test_more_samples_than_asked_fail(self):
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.measured(self.copy, "out", *TRIP, 2, 139.5)

    def test_garbled_figure_fails(self):
        (self.spec / "trip" / "typical_vdd_3.3_sample_3" / "command.log").write_text("trip_c = 140.5.1\n")
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.measured(self.copy, "out", *TRIP, 3, 139.5)

    def test_sigma_against_signoff(self):
        values = self.spec / "values.csv"
        values.write_text(values.read_text().replace("1.6072751268321592", "3.2145502536643184"))
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.measured(self.copy, "out", *TRIP, 3, 139.5)

    def test_missing_seed_fails(self):
        (self.spec / "trip" / "typical_vdd_3.3_sample_1" / "header.spice").write_text("* typical sample 1\n")
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.measured(self.copy, "out", *TRIP, 3, 139.5)

    def test_nominal_from_two_silenced_seeds(self):
        shutil.rmtree(self.spec / "trip" / "typical_vdd_3.3_sample_3")
        sample = self.spec / "trip" / "typical_vdd_3.3_sample_2" / "command.log"
        sample.write_text(sample.read_text().replace("trip_c = 138.0", "trip_c = 141.0"))
        self.assertEqual(sigma_split.nominal_of(self.copy, "out", "trip", "trip_c"), 141.0)

    def test_nominal_from_seeds_that_differ_fails(self):
        shutil.rmtree(self.spec / "trip" / "typical_vdd_3.3_sample_3")
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.nominal_of(self.copy, "out", "trip", "trip_c")


class ValuesTest(unittest.TestCase):
    def test_row_value(self):
        text = (CASES / "split_run" / "out" / "spec" / "values.csv").read_text()
        self.assertEqual(sigma_split.row_value(text, "trip_sigma"), 1.6072751268321592)
        self.assertEqual(sigma_split.row_value(text, "trip"), 139.5)

    def test_missing_row_fails(self):
        text = (CASES / "split_run" / "out" / "spec" / "values.csv").read_text()
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.row_value(text, "trip_sigma_point")

    def test_garbled_value_fails(self):
        with self.assertRaises(sigma_split.SplitError):
            sigma_split.row_value((CASES / "split_values_garbled.csv").read_text(), "trip_sigma")


if __name__ == "__main__":
    unittest.main()
