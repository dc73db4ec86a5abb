"""Known answers for the figures that flow/run.py reads from the routed controller."""

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return flow.read_text(CASES / name)


class Slacks(unittest.TestCase):
    def test_worst_paths_last(self):
        setup, hold = flow.read_slacks(case("flow_timing_worst_last.rpt"))
        self.assertAlmostEqual(setup, 12.5, delta=1e-6)
        self.assertAlmostEqual(hold, 0.0746, delta=1e-6)

    def test_worst_paths_first_and_violated(self):
        setup, hold = flow.read_slacks(case("flow_timing_worst_first.rpt"))
        self.assertAlmostEqual(setup, -1.25, delta=1e-6)
        self.assertAlmostEqual(hold, -0.0312, delta=1e-6)

    def test_sign_against_status_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_slacks(case("flow_timing_sign_garbled.rpt"))

    def test_truncated_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_slacks(case("flow_timing_truncated.rpt"))

    def test_report_without_hold_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_slacks(case("flow_timing_no_hold.rpt"))

    def test_empty_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_slacks("")

    def test_missing_report_fails(self):
        with self.assertRaises(flow.FlowError):
            case("flow_timing_absent.rpt")


class Corners(unittest.TestCase):
    def test_slow_worse_in_setup(self):
        setup, hold = flow.worst_corner({"slow": (10.0, 0.3), "fast": (12.0, 0.1)})
        self.assertEqual((setup, hold), (10.0, 0.1))

    def test_fast_worse_in_setup(self):
        setup, hold = flow.worst_corner({"slow": (12.0, 0.1), "fast": (10.0, 0.3)})
        self.assertEqual((setup, hold), (10.0, 0.1))

    def test_negative_slack_wins(self):
        setup, hold = flow.worst_corner({"slow": (-0.5, 0.2), "fast": (0.5, -0.2)})
        self.assertEqual((setup, hold), (-0.5, -0.2))

    def test_no_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_corner({})


class Design(unittest.TestCase):
    def test_known_answer(self):
        design = flow.read_design(case("flow_timing_worst_last.rpt"))
        self.assertAlmostEqual(design["area_um2"], 10287.65, delta=0.01)
        self.assertAlmostEqual(design["die_area_um2"], 20803.91, delta=0.01)
        self.assertEqual(design["cells"], 258)

    def test_missing_lines_fail(self):
        with self.assertRaises(flow.FlowError):
            flow.read_design(case("flow_timing_truncated.rpt"))


class RouteViolations(unittest.TestCase):
    def test_last_count_of_three(self):
        count = flow.read_route_violations(case("flow_route_drc_3.rpt"), case("flow_route_3.log"))
        self.assertEqual(count, 3)

    def test_clean_route(self):
        count = flow.read_route_violations(case("flow_route_drc_clean.rpt"), case("flow_route_clean.log"))
        self.assertEqual(count, 0)

    def test_report_against_log_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_route_violations(case("flow_route_drc_3.rpt"), case("flow_route_clean.log"))
        with self.assertRaises(flow.FlowError):
            flow.read_route_violations(case("flow_route_drc_clean.rpt"), case("flow_route_3.log"))

    def test_garbled_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_route_violations(case("flow_route_drc_garbled.rpt"), case("flow_route_3.log"))

    def test_log_without_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_route_violations(case("flow_route_drc_clean.rpt"), "")

    def test_missing_report_fails(self):
        with self.assertRaises(flow.FlowError):
            case("flow_route_drc_absent.rpt")


class NetlistTestbench(unittest.TestCase):
    def test_failures_read(self):
        self.assertEqual(flow.read_failures(case("flow_netlist_tb.log")), 2)

    def test_timed_out_run_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_failures(case("flow_netlist_tb_timeout.log"))


if __name__ == "__main__":
    unittest.main()
