import tempfile
import unittest
from pathlib import Path

from whinchat import flow
from whinchat.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


class Figures(unittest.TestCase):
    def test_last_value_of_each_name(self):
        text = "setup_slack_slow_ns = -0.5\ncells = 12\nsetup_slack_slow_ns = 1.25e-1\n"
        found = flow.figures(text, ["setup_slack_slow_ns", "cells"])
        self.assertEqual(found, {"setup_slack_slow_ns": 0.125, "cells": 12.0})

    def test_a_longer_name_is_not_taken(self):
        with self.assertRaises(FlowError):
            flow.figures("decision_setup_slack_slow_ns = 3.0\n", ["setup_slack_slow_ns"])

    def test_missing_and_garbled_values_fail(self):
        for text in ("", "cells =\n", "cells = many\n", "cells = 3 4\n"):
            with self.assertRaises(FlowError):
                flow.figures(text, ["cells"])


class RouterViolations(unittest.TestCase):
    def files(self, report, log):
        folder = Path(tempfile.mkdtemp())
        (folder / "drc.rpt").write_text(report)
        (folder / "route.log").write_text(log)
        return folder / "drc.rpt", folder / "route.log"

    def test_listed_violations_are_counted(self):
        report = (CASES / "route_drc_two.rpt").read_text()
        log = "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 2.\n"
        self.assertEqual(flow.router_violations(*self.files(report, log)), 2)

    def test_clean_route_is_zero(self):
        self.assertEqual(flow.router_violations(*self.files("", "[INFO DRT-0199]   Number of violations = 0.\n")), 0)

    def test_report_that_disagrees_with_the_log_fails(self):
        report = (CASES / "route_drc_two.rpt").read_text()
        with self.assertRaises(FlowError):
            flow.router_violations(*self.files(report, "[INFO DRT-0199]   Number of violations = 0.\n"))
        with self.assertRaises(FlowError):
            flow.router_violations(*self.files("", "[INFO DRT-0199]   Number of violations = 2.\n"))

    def test_missing_files_and_a_log_without_a_count_fail(self):
        report, log = self.files("", "detailed_route ran\n")
        with self.assertRaises(FlowError):
            flow.router_violations(report, log)
        with self.assertRaises(FlowError):
            flow.router_violations(report.with_name("none.rpt"), log)
        log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
        with self.assertRaises(FlowError):
            flow.router_violations(report, log.with_name("none.log"))


class WorstSlack(unittest.TestCase):
    def test_smaller_slack_in_both_orders(self):
        self.assertEqual(flow.worst_slack(0.4, -0.2), -0.2)
        self.assertEqual(flow.worst_slack(-0.2, 0.4), -0.2)
        self.assertEqual(flow.worst_slack(1.5, 0.3), 0.3)

    def test_not_a_number_fails(self):
        with self.assertRaises(FlowError):
            flow.worst_slack(float("nan"), 0.1)
        with self.assertRaises(ValueError):
            flow.worst_slack("slack", 0.1)
