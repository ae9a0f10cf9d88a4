"""Readers of the logic bench, the reset test and the flow."""
import unittest

from flow import run as flow_run
from tb import run as logic_run

FINISH = "tb/sequencer_tb.sv:232: $finish called at 163500000 (1ps)"
COUNTS = {"frames": 30, "vout_checks": 80}


class LogicFigures(unittest.TestCase):
    def read(self, text):
        return logic_run.read_figures("bench", text, "failures", COUNTS, r"FAIL ")

    def test_clean_run(self):
        text = f"frames = 30\nvout_checks = 80\nfailures = 0\n{FINISH}\n"
        self.assertEqual(self.read(text), 0)

    def test_failures_match_their_lines(self):
        text = ("FAIL 9000 ns: frame 2 T1: trk = 0010, wanted 0001\n"
                "FAIL 10000 ns: frame 2 T2: trk = 0100, wanted 0010\n"
                f"frames = 30\nvout_checks = 80\nfailures = 2\n{FINISH}\n")
        self.assertEqual(self.read(text), 2)

    def test_count_without_its_lines_fails(self):
        text = f"frames = 30\nvout_checks = 80\nfailures = 3\n{FINISH}\n"
        with self.assertRaises(logic_run.BenchError):
            self.read(text)

    def test_short_run_fails(self):
        text = f"frames = 12\nvout_checks = 80\nfailures = 0\n{FINISH}\n"
        with self.assertRaises(logic_run.BenchError):
            self.read(text)

    def test_missing_total_fails(self):
        with self.assertRaises(logic_run.BenchError):
            self.read(f"frames = 30\nvout_checks = 80\n{FINISH}\n")

    def test_unknown_line_fails(self):
        text = f"frames = 30\nvout_checks = 80\nWARNING: something\nfailures = 0\n{FINISH}\n"
        with self.assertRaises(logic_run.BenchError):
            self.read(text)

    def test_empty_output_fails(self):
        with self.assertRaises(logic_run.BenchError):
            self.read("")


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 32.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0002] Found {antennas} net violations.
"""

SLACK = """check_setup begin
check_setup end
worst slack max {setup}
worst slack min {hold}
"""


class FlowFigures(unittest.TestCase):
    def test_last_router_count_and_antennas(self):
        report = "violation type: Short\n  srcs: net:a\nviolation type: Metal Spacing\n  srcs: net:b\n"
        self.assertEqual(flow_run.count_violations(ROUTE_LOG.format(antennas=1), report), 3)

    def test_report_that_disagrees_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.count_violations(ROUTE_LOG.format(antennas=0), "")

    def test_missing_counts_fail(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.count_violations("[INFO DRT-0199]   Number of violations = 0.\n", "")

    def test_slack_of_both_signs(self):
        slacks = flow_run.read_slack(SLACK.format(setup="8.2426", hold="-0.0312"))
        self.assertEqual(slacks, {"max": 8.2426, "min": -0.0312})

    def test_infinite_slack_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_slack(SLACK.format(setup="INF", hold="0.2"))

    def test_warning_of_check_setup_fails(self):
        text = SLACK.format(setup="1.0", hold="0.2").replace(
            "check_setup end", "Warning: There are 3 unconstrained endpoints.\ncheck_setup end")
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_slack(text)

    def test_missing_check_setup_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_slack("worst slack max 1.0\nworst slack min 0.2\n")


if __name__ == "__main__":
    unittest.main()
