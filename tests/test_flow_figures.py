"""Known-answer and failure tests of the figures that flow/run.sh prints."""

import os
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "flow", "run.sh")
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def call(function, *arguments):
    """Runs one function of run.sh on case files; returns (exit code, stdout)."""
    paths = [os.path.join(CASES, name) if name.endswith((".log", ".rpt")) else name for name in arguments]
    result = subprocess.run(
        ["bash", "-c", 'source "$1" && shift && "$@"', "bash", RUN, function, *paths],
        capture_output=True,
        text=True,
    )
    return result.returncode, result.stdout.strip()


class RouteViolations(unittest.TestCase):
    def test_last_count(self):
        self.assertEqual(call("route_violations", "route_dirty.log", "route_dirty.rpt"), (0, "3"))

    def test_clean(self):
        self.assertEqual(call("route_violations", "route_clean.log", "route_clean.rpt"), (0, "0"))

    def test_count_disagrees_with_report(self):
        self.assertNotEqual(call("route_violations", "route_clean.log", "route_dirty.rpt")[0], 0)
        self.assertNotEqual(call("route_violations", "route_dirty.log", "route_clean.rpt")[0], 0)

    def test_garbled_log(self):
        self.assertNotEqual(call("route_violations", "route_garbled.log", "route_clean.rpt")[0], 0)

    def test_missing_report(self):
        self.assertNotEqual(call("route_violations", "route_clean.log", "missing.rpt")[0], 0)
        self.assertNotEqual(call("route_violations", "missing.log", "route_clean.rpt")[0], 0)


class WorstSlack(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for logs in (("timing_slow.log", "timing_fast.log"), ("timing_fast.log", "timing_slow.log")):
            self.assertEqual(call("worst_slack", "setup", *logs), (0, "45.6605"))
            self.assertEqual(call("worst_slack", "hold", *logs), (0, "0.0918"))
            self.assertEqual(call("worst_slack", "count", *logs), (0, "60.9876"))

    def test_negative_wins(self):
        for logs in (("timing_slow.log", "timing_negative.log"), ("timing_negative.log", "timing_slow.log")):
            self.assertEqual(call("worst_slack", "setup", *logs), (0, "-1.2500"))
            self.assertEqual(call("worst_slack", "count", *logs), (0, "-0.7500"))

    def test_garbled(self):
        self.assertNotEqual(call("worst_slack", "setup", "timing_slow.log", "timing_garbled.log")[0], 0)
        self.assertNotEqual(call("worst_slack", "hold", "timing_garbled.log", "timing_slow.log")[0], 0)
        self.assertNotEqual(call("worst_slack", "count", "timing_slow.log", "timing_garbled.log")[0], 0)

    def test_missing(self):
        self.assertNotEqual(call("worst_slack", "setup", "timing_slow.log", "missing.log")[0], 0)
        self.assertNotEqual(call("worst_slack", "hold")[0], 0)
        self.assertNotEqual(call("worst_slack", "count", "timing_no_count.log", "timing_slow.log")[0], 0)
        self.assertNotEqual(call("worst_slack", "count", "timing_slow.log", "timing_no_count.log")[0], 0)


if __name__ == "__main__":
    unittest.main()
