#-------------------------------------------------------------------------------
# test_flow_reports.py  known-answer tests of flow/flow_reports.py
#-------------------------------------------------------------------------------
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "flow"))

from flow_reports import FlowReportError, read_figures, result_lines, route_violations  # noqa: E402

TIMING = ["constraints_clean", "setup_slack_ns", "hold_slack_ns"]


def case(name):
    with open(os.path.join(HERE, "cases", name)) as fh:
        return fh.read()


#---- route violations ------------------------------------------------------------

class RouteViolations(unittest.TestCase):

    def test_clean_route(self):
        # the earlier iterations' counts (1 at iteration 0) are not the result
        count = route_violations(case("flow_route_metrics_clean.json"), case("flow_route_drc_clean.rpt"))
        self.assertEqual(count, 0)

    def test_three_violations(self):
        count = route_violations(case("flow_route_metrics_three.json"), case("flow_route_drc_three.rpt"))
        self.assertEqual(count, 3)

    def test_report_and_metrics_disagree(self):
        for metrics, report in (("flow_route_metrics_clean.json", "flow_route_drc_three.rpt"),
                                ("flow_route_metrics_three.json", "flow_route_drc_clean.rpt")):
            with self.subTest(metrics):
                with self.assertRaises(FlowReportError):
                    route_violations(case(metrics), case(report))

    def test_missing_report(self):
        with self.assertRaises(FlowReportError):
            route_violations(case("flow_route_metrics_clean.json"), None)
        with self.assertRaises(FlowReportError):
            route_violations(None, case("flow_route_drc_clean.rpt"))

    def test_metric_absent(self):
        metrics = case("flow_route_metrics_clean.json").replace(
            '\t"detailedroute__route__drc_errors": 0,\n', "")
        with self.assertRaises(FlowReportError):
            route_violations(metrics, case("flow_route_drc_clean.rpt"))

    def test_metrics_garbled(self):
        truncated = case("flow_route_metrics_clean.json")[:60]
        with self.assertRaises(FlowReportError):
            route_violations(truncated, case("flow_route_drc_clean.rpt"))
        not_a_count = case("flow_route_metrics_clean.json").replace(
            '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "ERR"')
        with self.assertRaises(FlowReportError):
            route_violations(not_a_count, case("flow_route_drc_clean.rpt"))


#---- slack -----------------------------------------------------------------------

class Slack(unittest.TestCase):

    def test_known_answer(self):
        figures = read_figures(case("flow_timing_met.txt"), TIMING)
        self.assertEqual(figures, {"constraints_clean": 1, "setup_slack_ns": 30.03, "hold_slack_ns": 0.5946})

    def test_negative_slack_keeps_its_sign(self):
        figures = read_figures(case("flow_timing_hold_missed.txt"), TIMING)
        self.assertEqual(figures["hold_slack_ns"], -0.042)
        self.assertEqual(figures["setup_slack_ns"], 41.25)

    def test_garbled_line(self):
        with self.assertRaises(FlowReportError):
            read_figures(case("flow_timing_garbled.txt"), TIMING)

    def test_missing_report(self):
        with self.assertRaises(FlowReportError):
            read_figures(None, TIMING)

    def test_missing_figure(self):
        text = case("flow_timing_met.txt").replace("hold_slack_ns = 0.5946\n", "")
        with self.assertRaises(FlowReportError):
            read_figures(text, TIMING)

    def test_not_a_number(self):
        text = case("flow_timing_met.txt").replace("0.5946", "NaN")
        with self.assertRaises(FlowReportError):
            read_figures(text, TIMING)
        text = case("flow_timing_met.txt").replace("0.5946", "0.59.46")
        with self.assertRaises(FlowReportError):
            read_figures(text, TIMING)

    def test_no_path_timed(self):
        # the timer's infinity when no path reaches a check
        text = case("flow_timing_met.txt").replace("30.0300", "1000000000000000019884624838656.0000")
        with self.assertRaises(FlowReportError):
            read_figures(text, TIMING)

    def test_figure_twice(self):
        text = case("flow_timing_met.txt") + "hold_slack_ns = 1.0\n"
        with self.assertRaises(FlowReportError):
            read_figures(text, TIMING)


#---- printed figures -------------------------------------------------------------

class ResultLines(unittest.TestCase):

    def test_corners_keep_their_names(self):
        slack = {"slow": {"setup_slack_ns": 30.03, "hold_slack_ns": 0.5946},
                 "fast": {"setup_slack_ns": 41.25, "hold_slack_ns": -0.042}}
        self.assertEqual(result_lines(2, slack), [
            "route_violations = 2",
            "setup_slack_slow_ns = 30.0300",
            "hold_slack_slow_ns = 0.5946",
            "setup_slack_fast_ns = 41.2500",
            "hold_slack_fast_ns = -0.0420",
        ])


if __name__ == "__main__":
    unittest.main()
