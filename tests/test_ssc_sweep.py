import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import ssc_sweep  # noqa: E402


def run(table):
    """Exit code, the figures printed, and stderr, of the bench on a table."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ssc_sweep.py"), "--table", str(CASES / table)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise AssertionError(f"unparsed line {line!r}")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


class KnownSweep(unittest.TestCase):
    def test_spreads(self):
        code, figures, _ = run("ssc_linear.txt")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["spread_t0_pct"], 8.0, places=4)
        self.assertAlmostEqual(figures["spread_t16_pct"], 100 * (431 / 401 - 1), places=4)
        self.assertAlmostEqual(figures["spread_t31_pct"], 7.0, places=4)
        self.assertAlmostEqual(figures["spread_min_pct"], 7.0, places=4)
        self.assertAlmostEqual(figures["spread_max_pct"], 8.0, places=4)

    def test_spreads_either_order(self):
        code, figures, _ = run("ssc_linear_reversed.txt")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["spread_t0_pct"], 7.0, places=4)
        self.assertAlmostEqual(figures["spread_min_pct"], 7.0, places=4)
        self.assertAlmostEqual(figures["spread_max_pct"], 8.0, places=4)

    def test_centre_of_straight_sweep(self):
        code, figures, _ = run("ssc_linear.txt")
        self.assertAlmostEqual(figures["centre_pct"], 0.0, places=9)

    def test_steps(self):
        code, figures, _ = run("ssc_linear.txt")
        mean = 2 * 30 / 832 / 30
        self.assertAlmostEqual(figures["step_1_2_ratio"], 2 / 803 / mean, places=4)
        self.assertAlmostEqual(figures["step_15_16_ratio"], 2 / 831 / mean, places=4)
        self.assertAlmostEqual(figures["step_max_ratio"], 2 / 803 / mean, places=4)
        self.assertAlmostEqual(figures["step_min_ratio"], 2 / 831 / mean, places=4)
        self.assertEqual(figures["step_max_code"], 1)
        self.assertEqual(figures["step_min_code"], 15)

    def test_backward_step_is_a_figure(self):
        code, figures, _ = run("ssc_backward.txt")
        self.assertEqual(code, 0)
        self.assertLess(figures["step_min_ratio"], -0.5)
        self.assertEqual(figures["step_min_code"], 15)
        self.assertGreater(figures["step_7_8_ratio"], 0)

    def test_missing_run_leaves_out_its_figures(self):
        code, figures, _ = run("ssc_missing_run.txt")
        self.assertEqual(code, 0)
        self.assertIn("spread_t0_pct", figures)
        self.assertNotIn("spread_t31_pct", figures)
        self.assertNotIn("spread_min_pct", figures)
        self.assertNotIn("spread_max_pct", figures)
        self.assertIn("step_min_ratio", figures)


class TriangleMean(unittest.TestCase):
    def test_straight_line(self):
        self.assertAlmostEqual(ssc_sweep.triangle_mean({1: 10.0, 31: 40.0}), 25.0, places=9)

    def test_two_segments(self):
        # The ends count once and every other code twice: (2 * 850 - 10 - 40) / 60.
        self.assertAlmostEqual(ssc_sweep.triangle_mean({1: 10.0, 16: 30.0, 31: 40.0}), 27.5, places=9)

    def test_needs_both_ends(self):
        with self.assertRaises(ssc_sweep.SweepError):
            ssc_sweep.triangle_mean({2: 10.0, 31: 40.0})


class ChosenRuns(unittest.TestCase):
    def test_default(self):
        self.assertEqual(ssc_sweep.chosen_runs(False, ""), ssc_sweep.RUNS)

    def test_all(self):
        runs = ssc_sweep.chosen_runs(False, "all")
        self.assertEqual(len(runs), len(ssc_sweep.RUNS) + 32 - 10)
        self.assertEqual(sorted(dac for trim, dac in runs if trim == 16), list(range(32)))

    def test_pairs(self):
        self.assertEqual(ssc_sweep.chosen_runs(False, "16:15,16:16"), [(16, 15), (16, 16)])

    def test_garbled_pairs(self):
        for choice in ("16-15", "16:32", "x:1"):
            with self.assertRaises(ssc_sweep.SweepError):
                ssc_sweep.chosen_runs(False, choice)


class BadTables(unittest.TestCase):
    def test_garbled(self):
        code, figures, error = run("ssc_table_garbled.txt")
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("is not 'trim dac frequency'", error)

    def test_repeated(self):
        code, figures, error = run("ssc_table_repeated.txt")
        self.assertEqual(code, 1)
        self.assertIn("not a new pair", error)

    def test_missing(self):
        code, figures, error = run("ssc_no_such_table.txt")
        self.assertEqual(code, 1)
        self.assertIn("is missing", error)


if __name__ == "__main__":
    unittest.main()
