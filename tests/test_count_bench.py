import os
import subprocess
import sys
import tempfile
import types
import unittest
from contextlib import redirect_stderr, redirect_stdout
from io import StringIO
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import count_bench  # noqa: E402


def run(wave, model_mhz):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "count_bench.py"), "--wave", str(CASES / wave),
                           "--model-mhz", str(model_mhz)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def lag(log):
    return count_bench.cosim_lag((CASES / log).read_text())


def model_figures(count, model):
    text = StringIO()
    with redirect_stdout(text):
        count_bench.report_model(count, model)
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.getvalue().splitlines())}


class Waves(unittest.TestCase):
    def assertFails(self, wave, words):
        code, figures, errors = run(wave, 440)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn(words, errors)

    def test_known_count(self):
        count, frequency = count_bench.read_count(CASES / "count_known.txt")
        self.assertEqual(count, 11)
        self.assertAlmostEqual(frequency, 440e6, delta=1e3)

    def test_known_figures(self):
        code, figures, errors = run("count_known.txt", 400)
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures, {"count": 11, "freq_mhz": 440, "expected": 10, "count_error": 1, "model_mhz": 400})

    def test_missing(self):
        self.assertFails("count_no_such_wave.txt", "missing")

    def test_garbled(self):
        self.assertFails("count_garbled.txt", "not a row of numbers")

    def test_signal_missing(self):
        self.assertFails("count_columns.txt", "19 signals")

    def test_partial_window(self):
        self.assertFails("count_partial.txt", "partial")

    def test_never_valid(self):
        self.assertFails("count_no_valid.txt", "never rises")

    def test_one_tck_edge(self):
        self.assertFails("count_one_edge.txt", "two rising edges")

    def test_bit_between_rails(self):
        self.assertFails("count_midway.txt", "count1 is at 0.900 V")

    def test_model_missing(self):
        code = subprocess.run([sys.executable, str(ROOT / "benches" / "count_bench.py"), "--wave",
                               str(CASES / "count_known.txt")], capture_output=True, text=True).returncode
        self.assertEqual(code, 2)


class Bits(unittest.TestCase):
    def test_most_significant_first(self):
        high, low = 1.8, 0.0
        self.assertEqual(count_bench.latched_count([low] * 12 + [high, low, high, high], 1.8), 11)
        self.assertEqual(count_bench.latched_count([high] + [low] * 15, 1.8), 32768)

    def test_wrong_width(self):
        with self.assertRaisesRegex(count_bench.CountError, "15 count bits"):
            count_bench.latched_count([0.0] * 15, 1.8)


class Expected(unittest.TestCase):
    def test_quarter_of_the_cycles(self):
        self.assertEqual(count_bench.expected_count(400e6), 10)
        self.assertEqual(count_bench.expected_count(467.6e6), 12)

    def test_rounding(self):
        self.assertEqual(count_bench.expected_count(418e6), 10)
        self.assertEqual(count_bench.expected_count(422e6), 11)

    def test_no_frequency(self):
        for frequency in (0.0, -400e6, float("nan")):
            with self.assertRaises(count_bench.CountError):
                count_bench.expected_count(frequency)

    def test_error_either_side(self):
        self.assertEqual(model_figures(9, 400e6)["count_error"], 1)
        self.assertEqual(model_figures(11, 400e6)["count_error"], 1)
        self.assertEqual(model_figures(8, 400e6)["count_error"], 2)
        self.assertEqual(model_figures(12, 400e6)["count_error"], 2)

    def test_model_figures(self):
        self.assertEqual(model_figures(9, 368.5e6), {"expected": 9, "count_error": 0, "model_mhz": 368.5})


class Lag(unittest.TestCase):
    def test_small(self):
        self.assertAlmostEqual(lag("count_lag_small.log"), 0.963e-12, delta=1e-15)

    def test_longest_either_order(self):
        self.assertAlmostEqual(lag("count_lag_large.log"), 50e-12, delta=1e-15)
        self.assertAlmostEqual(lag("count_lag_large_first.log"), 50e-12, delta=1e-15)

    def test_none(self):
        self.assertEqual(count_bench.cosim_lag("No. of Data Rows : 100\n"), 0.0)

    def test_garbled(self):
        with self.assertRaisesRegex(count_bench.CountError, "no two times"):
            lag("count_lag_garbled.log")


class Threads(unittest.TestCase):
    def simulate(self, extract):
        calls = []

        def frequency(parameters, code, place):
            calls.append((parameters, code, place))
            return 440e6

        fit = types.ModuleType("model_fit")
        fit.extract, fit.model_frequency = extract, frequency
        with tempfile.TemporaryDirectory() as place:
            settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": place,
                        "SIGNOFF_VDD": "1.8"}
            text = StringIO()
            with mock.patch.dict(os.environ, settings), mock.patch.dict(sys.modules, {"model_fit": fit}), \
                    mock.patch.object(count_bench, "transient", return_value=(11, 440e6)), \
                    redirect_stdout(text), redirect_stderr(StringIO()):
                code = count_bench.main([])
            figures = {name: float(value) for name, _, value in
                       (line.partition(" = ") for line in text.getvalue().splitlines())}
            return code, figures, calls, Path(place).resolve()

    def test_both_parts_reported(self):
        code, figures, calls, place = self.simulate(lambda folder, workers: {"workers": workers, "folder": folder})
        self.assertEqual(code, 0)
        self.assertEqual(figures, {"count": 11, "freq_mhz": 440, "expected": 11, "count_error": 0, "model_mhz": 440})
        self.assertEqual(calls, [({"workers": count_bench.MODEL_WORKERS, "folder": place / "model"}, 16, place / "model")])

    def test_model_not_written(self):
        def extract(folder, workers):
            raise NotImplementedError

        code, figures, calls, place = self.simulate(extract)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {"count": 11, "freq_mhz": 440})


if __name__ == "__main__":
    unittest.main()
