import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"

sys.path.insert(0, str(ROOT / "benches"))
import testmode  # noqa: E402
import logic_flow  # noqa: E402


def bench_output(name):
    return testmode.parse((CASES / name).read_text())


def record(readings, result):
    """A procedure run with readings of (code, count, frequency in MHz) and a result of (code, accepted)."""
    hz = {code: mhz * 1e6 for code, _, mhz in readings}
    return {"readings": [(code, count, True, mhz * 1e6) for code, count, mhz in readings],
            "results": [(result[0], 0, result[1], hz[result[0]])]}


class BenchOutput(unittest.TestCase):
    def test_procedure(self):
        run = bench_output("testmode_procedure.txt")
        self.assertEqual([reading[:3] for reading in run["readings"]],
                         [(16, 937, True), (8, 1096, True), (12, 1005, False)])
        self.assertEqual(run["results"], [(12, 1005, True, 402210549.178281)])
        self.assertEqual([check[0] for check in run["checks"] if not check[1]], ["procedure_count", "procedure_valid"])
        self.assertEqual(run["done"]["failures"], 2)

    def test_stopped_before_done(self):
        with self.assertRaisesRegex(testmode.BenchError, "before 'done'"):
            bench_output("testmode_stopped.txt")

    def test_unknown_line(self):
        with self.assertRaisesRegex(testmode.BenchError, "not a known record"):
            bench_output("testmode_garbled.txt")

    def test_not_a_number(self):
        with self.assertRaisesRegex(testmode.BenchError, "lacks a field or a number"):
            bench_output("testmode_not_a_number.txt")

    def test_failures_miscounted(self):
        with self.assertRaisesRegex(testmode.BenchError, "counted 0 failures and printed 1"):
            bench_output("testmode_miscounted.txt")

    def test_timeout(self):
        with self.assertRaisesRegex(testmode.BenchError, "simulated time"):
            bench_output("testmode_timeout.txt")

    def test_line_after_done(self):
        with self.assertRaisesRegex(testmode.BenchError, "follows 'done'"):
            bench_output("testmode_after_done.txt")

    def test_sweep_repeats_a_code(self):
        with self.assertRaisesRegex(testmode.BenchError, "repeats code 1"):
            bench_output("testmode_sweep.txt")


class ResetOutput(unittest.TestCase):
    def test_unknown_bits_counted_once(self):
        runs = [bench_output("testmode_reset_known.txt"), bench_output("testmode_reset_clean.txt")]
        self.assertEqual(testmode.unknown_bits(runs), 3)
        self.assertEqual(testmode.unknown_bits(runs[::-1]), 3)

    def test_clean(self):
        self.assertEqual(testmode.unknown_bits([bench_output("testmode_reset_clean.txt")]), 0)

    def test_short_outputs(self):
        with self.assertRaisesRegex(testmode.BenchError, "not 17 bits"):
            testmode.unknown_bits([bench_output("testmode_reset_short.txt")])

    def test_no_outputs(self):
        with self.assertRaisesRegex(testmode.BenchError, "no outputs"):
            testmode.unknown_bits([bench_output("testmode_procedure.txt")])


class Procedure(unittest.TestCase):
    near = record([(16, 995, 398.0), (15, 1004, 401.6)], (15, True))
    far = record([(16, 1205, 482.0), (26, 1015, 406.0)], (26, True))
    untrimmable = record([(16, 1346, 538.4), (31, 1030, 412.0)], (31, False))

    def test_worst_error_and_highest_clock_in_both_orders(self):
        for order in ([("near", self.near), ("far", self.far)], [("far", self.far), ("near", self.near)]):
            parts = {name: (True, run) for name, run in order}
            error, highest, wrong = testmode.procedure_figures(parts)
            self.assertAlmostEqual(error, 1.5)
            self.assertAlmostEqual(highest, 482.0)
            self.assertEqual(wrong, [])

    def test_untrimmable_part(self):
        parts = {"near": (True, self.near), "beyond": (False, self.untrimmable)}
        error, highest, wrong = testmode.procedure_figures(parts)
        self.assertAlmostEqual(error, 0.4)
        self.assertAlmostEqual(highest, 538.4)
        self.assertEqual(wrong, [])
        accepted = record([(16, 1346, 538.4), (31, 1030, 412.0)], (31, True))
        self.assertEqual(testmode.procedure_figures({"near": (True, self.near), "beyond": (False, accepted)})[2],
                         ["beyond"])

    def test_no_result(self):
        silent = {"readings": self.near["readings"], "results": []}
        with self.assertRaisesRegex(testmode.BenchError, "gave 0 results"):
            testmode.procedure_figures({"silent": (True, silent)})

    def test_no_trimmable_part(self):
        with self.assertRaisesRegex(testmode.BenchError, "no part"):
            testmode.procedure_figures({"beyond": (False, self.untrimmable)})


class ParameterSets(unittest.TestCase):
    def test_set(self):
        self.assertEqual(testmode.read_set(CASES / "testmode_set.args"),
                         {"pearc_r0": "1.83e3", "pearc_loss": "0.3", "pearc_temperature": "-40"})

    def test_garbled(self):
        with self.assertRaisesRegex(testmode.BenchError, ":2 is not"):
            testmode.read_set(CASES / "testmode_set_garbled.args")

    def test_repeated(self):
        with self.assertRaisesRegex(testmode.BenchError, ":2 is not a new"):
            testmode.read_set(CASES / "testmode_set_repeated.args")

    def test_no_r0(self):
        with self.assertRaisesRegex(testmode.BenchError, "no pearc_r0"):
            testmode.read_set(CASES / "testmode_set_no_r0.args")

    def test_missing(self):
        with self.assertRaisesRegex(testmode.BenchError, "missing"):
            testmode.read_set(CASES / "testmode_no_such.args")

    def test_corner_bias(self):
        self.assertEqual([testmode.corner_bias(name) for name in ("tt", "slow", "fast")], [20e-6, 22e-6, 18e-6])

    def test_unknown_corner(self):
        with self.assertRaisesRegex(testmode.BenchError, "no ibias for corner nocorner"):
            testmode.corner_bias("nocorner")


class FlowReports(unittest.TestCase):
    def test_corner(self):
        self.assertEqual(logic_flow.corner_slack(CASES / "testmode_slack_slow.rpt"), (0.412, 0.185))

    def test_worst_in_both_orders(self):
        slow, fast = CASES / "testmode_slack_slow.rpt", CASES / "testmode_slack_fast.rpt"
        expected = (0.412, "slow", 0.073, "fast")
        self.assertEqual(logic_flow.worst_slack({"slow": slow, "fast": fast}), expected)
        self.assertEqual(logic_flow.worst_slack({"fast": fast, "slow": slow}), expected)

    def test_negative(self):
        reports = {"slow": CASES / "testmode_slack_negative.rpt", "fast": CASES / "testmode_slack_fast.rpt"}
        self.assertEqual(logic_flow.worst_slack(reports), (-0.2877, "slow", -1.2777, "slow"))

    def test_real_reports(self):
        reports = {"slow": FIXTURES / "testmode_slack_slow.rpt", "fast": FIXTURES / "testmode_slack_fast.rpt"}
        self.assertEqual(logic_flow.worst_slack(reports), (0.196, "slow", 0.2133, "fast"))
        reports = {"fast": FIXTURES / "ssc_slack_fast.rpt", "slow": FIXTURES / "ssc_slack_slow.rpt"}
        self.assertEqual(logic_flow.worst_slack(reports), (0.2295, "slow", 0.2058, "fast"))

    def test_missing(self):
        with self.assertRaisesRegex(logic_flow.FlowError, "missing"):
            logic_flow.worst_slack({"slow": CASES / "testmode_slack_slow.rpt",
                                    "fast": CASES / "testmode_no_such.rpt"})

    def test_garbled(self):
        with self.assertRaisesRegex(logic_flow.FlowError, "not a number"):
            logic_flow.corner_slack(CASES / "testmode_slack_garbled.rpt")

    def test_no_hold(self):
        with self.assertRaisesRegex(logic_flow.FlowError, "no hold_slack_ns"):
            logic_flow.corner_slack(CASES / "testmode_slack_no_hold.rpt")

    def test_unconstrained(self):
        with self.assertRaisesRegex(logic_flow.FlowError, "times no path"):
            logic_flow.corner_slack(CASES / "testmode_slack_unconstrained.rpt")

    def test_unclocked(self):
        with self.assertRaisesRegex(logic_flow.FlowError, "37 registers have no clock"):
            logic_flow.corner_slack(CASES / "testmode_slack_unclocked.rpt")

    def test_route(self):
        self.assertEqual(logic_flow.route_violations(CASES / "testmode_route_drc.rpt",
                                                     CASES / "testmode_route_three.log"), 3)
        self.assertEqual(logic_flow.route_violations(CASES / "testmode_route_empty.rpt",
                                                     CASES / "testmode_route_clean.log"), 0)

    def test_route_disagrees(self):
        with self.assertRaisesRegex(logic_flow.FlowError, "lists 0 violations where"):
            logic_flow.route_violations(CASES / "testmode_route_empty.rpt", CASES / "testmode_route_three.log")

    def test_route_unfinished(self):
        with self.assertRaisesRegex(logic_flow.FlowError, "no count of violations"):
            logic_flow.route_violations(CASES / "testmode_route_empty.rpt",
                                        CASES / "testmode_route_unfinished.log")

    def test_route_report_missing(self):
        with self.assertRaisesRegex(logic_flow.FlowError, "missing"):
            logic_flow.route_violations(CASES / "testmode_no_such.rpt", CASES / "testmode_route_clean.log")

    def test_antennas(self):
        self.assertEqual(logic_flow.antenna_violations(CASES / "testmode_antennas.log"), 2)
        with self.assertRaisesRegex(logic_flow.FlowError, "no count"):
            logic_flow.antenna_violations(CASES / "testmode_antennas_garbled.log")

    def test_block_files(self):
        for block in logic_flow.BLOCKS:
            self.assertEqual([path.name for path in logic_flow.block_files(block)], [f"{block}.mk", f"{block}.sdc"])
        with self.assertRaisesRegex(logic_flow.FlowError, "pearc_no_such_block.mk is missing"):
            logic_flow.block_files("pearc_no_such_block")

    def test_layout(self):
        self.assertEqual(logic_flow.layout_violations(CASES / "testmode_drc_count.rpt"), 4)
        with self.assertRaisesRegex(logic_flow.FlowError, "not one count"):
            logic_flow.layout_violations(CASES / "testmode_drc_count_garbled.rpt")
        with self.assertRaisesRegex(logic_flow.FlowError, "missing"):
            logic_flow.layout_violations(CASES / "testmode_no_such.rpt")


if __name__ == "__main__":
    unittest.main()
