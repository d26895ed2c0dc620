import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(table):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_search.py"), "--table", str(CASES / table)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


class KnownTables(unittest.TestCase):
    def assertFigures(self, table, **expected):
        code, figures, errors = run(table)
        self.assertEqual(code, 0, errors)
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=abs(value) * 1e-3 + 1e-3, msg=name)

    def test_upper_neighbour_wins(self):
        self.assertFigures("trim_linear.txt", code=15, freq_mhz=396.825, error_pct=0.794,
                           freq_code0_mhz=617.284, freq_code31_mhz=287.356, half_step_pct=1.818)

    def test_rows_in_reverse_order(self):
        self.assertEqual(run("trim_linear.txt")[:2], run("trim_linear_reversed.txt")[:2])

    def test_search_code_wins(self):
        self.assertFigures("trim_near_below.txt", code=14, freq_mhz=403.226, error_pct=0.806)

    def test_widest_step_inside_array(self):
        self.assertFigures("trim_gap.txt", code=14, half_step_pct=3.125)

    def test_every_code_fast(self):
        self.assertFigures("trim_all_fast.txt", code=31, freq_mhz=518.135, error_pct=29.534)

    def test_every_code_slow(self):
        self.assertFigures("trim_all_slow.txt", code=0, freq_mhz=384.615, error_pct=3.846)


class BadTables(unittest.TestCase):
    def assertFails(self, table, words):
        code, figures, errors = run(table)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn(words, errors)

    def test_missing(self):
        self.assertFails("no_such_table.txt", "missing")

    def test_garbled(self):
        self.assertFails("trim_garbled.txt", "not 'code frequency'")

    def test_duplicate(self):
        self.assertFails("trim_duplicate.txt", "new code")

    def test_frequency_rising_with_code(self):
        self.assertFails("trim_rising.txt", "does not fall")

    def test_code_missing(self):
        self.assertFails("trim_short.txt", "no code 16")


if __name__ == "__main__":
    unittest.main()
