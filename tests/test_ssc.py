import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import ssc  # noqa: E402
from testmode import BenchError, Simulator  # noqa: E402


def bench_output(name):
    return ssc.parse((CASES / name).read_text())


class BenchOutput(unittest.TestCase):
    def test_known(self):
        run = bench_output("ssc_mode_changes.txt")
        self.assertEqual(run["case"], ("mode_changes", 8, True))
        self.assertEqual(run["steps"], [(17, 32), (18, 32), (17, 32), (16, 32)])
        self.assertEqual(run["measures"], {"triangle_cycles": 1920})
        self.assertEqual([check[0] for check in run["checks"] if not check[1]], ["returns_from_above", "step_spacing"])
        self.assertEqual(run["done"]["failures"], 2)

    def test_unknown_line(self):
        with self.assertRaisesRegex(BenchError, "line 3 is not a known record"):
            bench_output("ssc_garbled.txt")

    def test_not_a_number(self):
        with self.assertRaisesRegex(BenchError, "lacks a field or a number"):
            bench_output("ssc_not_a_number.txt")

    def test_failures_miscounted(self):
        with self.assertRaisesRegex(BenchError, "counted 0 failures and printed 1"):
            bench_output("ssc_miscounted.txt")

    def test_stopped_before_done(self):
        with self.assertRaisesRegex(BenchError, "before 'done'"):
            bench_output("ssc_stopped.txt")

    def test_timeout(self):
        with self.assertRaisesRegex(BenchError, "simulated time"):
            bench_output("ssc_timeout.txt")

    def test_measure_repeated(self):
        with self.assertRaisesRegex(BenchError, "measures triangle_cycles again"):
            bench_output("ssc_measure_repeated.txt")


class Failures(unittest.TestCase):
    def test_counted_over_runs(self):
        runs = {"gated": bench_output("ssc_mode_changes.txt"), "free": bench_output("ssc_hold.txt")}
        self.assertEqual(ssc.failed_checks(runs), ["gated: returns_from_above ssc=10001 awaiting 16",
                                                   "gated: step_spacing 64 edges from 17 to 16",
                                                   "free: starts_up_from_hold ssc=01111 after 1 steps"])

    def test_run_without_checks(self):
        with self.assertRaisesRegex(BenchError, "silent made no checks"):
            ssc.failed_checks({"silent": bench_output("ssc_reset_clean.txt")})


class ResetOutput(unittest.TestCase):
    def test_unknown_bits_counted_once_in_both_orders(self):
        runs = [bench_output("ssc_reset_known.txt"), bench_output("ssc_reset_top_unknown.txt")]
        self.assertEqual(ssc.unknown_bits(runs), 3)
        self.assertEqual(ssc.unknown_bits(runs[::-1]), 3)
        self.assertEqual(ssc.unknown_bits(runs[:1]), 2)

    def test_clean(self):
        self.assertEqual(ssc.unknown_bits([bench_output("ssc_reset_clean.txt")]), 0)

    def test_short_outputs(self):
        with self.assertRaisesRegex(BenchError, "not 5 bits"):
            ssc.unknown_bits([bench_output("ssc_reset_short.txt")])

    def test_no_outputs(self):
        with self.assertRaisesRegex(BenchError, "no outputs"):
            ssc.unknown_bits([bench_output("ssc_mode_changes.txt")])


class Sources(unittest.TestCase):
    def test_missing_source(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(BenchError, "ssc_no_such.sv is missing"):
                Simulator(Path(folder), ssc.parse).compile("missing", [CASES / "ssc_no_such.sv"])


if __name__ == "__main__":
    unittest.main()
