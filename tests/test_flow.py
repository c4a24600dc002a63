import contextlib
import importlib.util
import io
import unittest
from pathlib import Path

root = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_report", root / "scripts" / "flow_report.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CASES = root / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class RouteViolationsTest(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(flow.route_violations(case("route_clean.json")), 0)

    def test_every_kind_counts(self):
        self.assertEqual(flow.route_violations(case("route_violations.json")), 6)

    def test_missing_metric_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(case("route_missing.json"))

    def test_truncated_metrics_fail(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(case("route_truncated.json"))

    def test_text_count_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(case("route_clean.json").replace('"detailedroute__route__drc_errors": 0',
                                                                     '"detailedroute__route__drc_errors": "0"'))


class CornerSlackTest(unittest.TestCase):
    def test_routed_log(self):
        text = case("timing_fast.txt")
        self.assertEqual(flow.worst_slack(text, "max"), 330.2702)
        self.assertEqual(flow.worst_slack(text, "min"), 0.1277)
        self.assertEqual(flow.corner_slack(text), 0.1277)

    def test_worse_check_wins_in_both_orders(self):
        self.assertEqual(flow.corner_slack(case("timing_setup_worse.txt")), -0.512)
        self.assertEqual(flow.corner_slack(case("timing_hold_worse.txt")), -0.04)

    def test_unconstrained_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slack(case("timing_unconstrained.txt"))

    def test_missing_hold_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slack(case("timing_no_hold.txt"))

    def test_garbled_number_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slack(case("timing_garbled.txt"))

    def test_repeated_line_fails(self):
        text = case("timing_fast.txt") + "worst slack min 5.0000\n"
        with self.assertRaises(flow.ReportError):
            flow.corner_slack(text)


class RuleViolationsTest(unittest.TestCase):
    def test_none(self):
        self.assertEqual(flow.rule_violations(case("timing_fast.txt")), 0)

    def test_each_violator_counts(self):
        self.assertEqual(flow.rule_violations(case("timing_violators.txt")), 2)

    def test_missing_section_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.rule_violations(case("timing_no_rules.txt"))


class DerateTest(unittest.TestCase):
    def test_applied(self):
        flow.check_derate(case("applied.sdc"))

    def test_missing_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.check_derate(case("no_derate.sdc"))

    def test_wrong_value_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.check_derate(case("wrong_derate.sdc"))


class DesignSizeTest(unittest.TestCase):
    def test_fill_left_out(self):
        self.assertEqual(flow.design_size(case("timing_fast.txt")), (97, 1383.0))

    def test_missing_report_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.design_size(case("timing_fast.txt").replace("Design area", "Area"))


class MainTest(unittest.TestCase):
    def run_main(self, slow, fast, route="route_clean.json", sdc="applied.sdc"):
        out, err = io.StringIO(), io.StringIO()
        args = ["--route", str(CASES / route), "--slow", str(CASES / slow), "--slow-sdc", str(CASES / sdc),
                "--fast", str(CASES / fast), "--fast-sdc", str(CASES / sdc)]
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = flow.main(args)
        return status, dict(line.split(" = ") for line in out.getvalue().splitlines())

    def test_corners_keep_their_logs(self):
        status, figures = self.run_main("timing_setup_worse.txt", "timing_hold_worse.txt")
        self.assertEqual(status, 0)
        self.assertEqual(float(figures["slack_slow_ns"]), -0.512)
        self.assertEqual(float(figures["slack_fast_ns"]), -0.04)
        status, figures = self.run_main("timing_hold_worse.txt", "timing_setup_worse.txt")
        self.assertEqual(float(figures["slack_slow_ns"]), -0.04)
        self.assertEqual(float(figures["slack_fast_ns"]), -0.512)

    def test_violations_add_up(self):
        status, figures = self.run_main("timing_violators.txt", "timing_fast.txt", route="route_violations.json")
        self.assertEqual(status, 0)
        self.assertEqual(int(figures["violations"]), 8)
        self.assertEqual(int(figures["cells"]), 97)

    def test_missing_file_fails(self):
        status, figures = self.run_main("timing_fast.txt", "no_such.txt")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_missing_derate_fails(self):
        status, figures = self.run_main("timing_fast.txt", "timing_fast.txt", sdc="no_derate.sdc")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
