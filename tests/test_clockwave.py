import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import clockwave  # noqa: E402

VDD = 1.8
STEP = 5e-12


def square(period, high, start, stop, end, vdd=VDD, runt=None):
    """A clock of the given period and high time with 20 ps edges between start and stop, and en high over the same span.

    runt = (time, width) adds one more high pulse.
    """
    edge = 20e-12
    times = [k * STEP for k in range(int(end / STEP))]

    def level(t):
        if runt and runt[0] <= t < runt[0] + runt[1] + edge:
            return min(1, (t - runt[0]) / edge, (runt[0] + runt[1] + edge - t) / edge)
        if not start <= t < stop:
            return 0
        phase = (t - start) % period
        return min(1, phase / edge, max(0, (high + edge - phase) / edge))

    clock = [vdd * level(t) for t in times]
    enable = [vdd * min(1, max(0, (t - start + 100e-12) / 50e-12)) * (t < stop - 1e-9) for t in times]
    return times, clock, enable, [vdd] * len(times)


def write(folder, name, columns):
    times = columns[0]
    rows = (" ".join(f"{times[k]:.6e} {column[k]:.6e}" for column in columns[1:]) for k in range(len(times)))
    (Path(folder) / name).write_text("\n".join(rows) + "\n")


def measure(mode, files, *extra):
    with tempfile.TemporaryDirectory() as folder:
        for name, columns in files.items():
            write(folder, name, columns)
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "clockwave.py"), mode, *extra], capture_output=True,
                              text=True, env=os.environ | {"SIGNOFF_DIR": folder})
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    return done.returncode, figures, done.stderr


class KnownWaves(unittest.TestCase):
    def test_clock(self):
        code, figures, errors = measure("clock", {"clock.txt": square(2.5e-9, 1.0e-9, 2e-9, 40e-9, 40e-9)})
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["freq_mhz"], 400, delta=0.5)
        self.assertAlmostEqual(figures["duty_pct"], 40, delta=0.5)
        self.assertAlmostEqual(figures["swing_pct"], 100, delta=0.1)

    def test_duty_above_half(self):
        code, figures, errors = measure("duty", {"clock.txt": square(2.5e-9, 1.5e-9, 2e-9, 40e-9, 40e-9)})
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["duty_pct"], 60, delta=0.5)

    def test_startup_and_runts(self):
        wave = square(2.5e-9, 1.25e-9, 20e-9, 45e-9, 60e-9, runt=(46.5e-9, 0.3e-9))
        code, figures, errors = measure("startup", {"startup_0": wave})
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["t_start_ns"], 0.1, delta=0.03)
        self.assertAlmostEqual(figures["pulse_on_ns"], 1.25, delta=0.03)
        self.assertAlmostEqual(figures["pulse_off_ns"], 0.3, delta=0.03)
        self.assertAlmostEqual(figures["pulse_min_pct"], 12, delta=1.5)

    def test_runt_in_either_run(self):
        clean = square(2.5e-9, 1.25e-9, 20e-9, 45e-9, 60e-9)
        runt = square(2.5e-9, 1.25e-9, 21e-9, 45.4e-9, 60e-9, runt=(46.8e-9, 0.5e-9))
        for first, second in ((clean, runt), (runt, clean)):
            code, figures, errors = measure("startup", {"startup_0": first, "startup_1": second}, "2")
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["pulse_off_ns"], 0.5, delta=0.03)
            self.assertAlmostEqual(figures["pulse_min_pct"], 20, delta=1.5)
            self.assertAlmostEqual(figures["t_start_ns"], 0.1, delta=0.03)

    def test_missing_run(self):
        clean = square(2.5e-9, 1.25e-9, 20e-9, 45e-9, 60e-9)
        code, figures, errors = measure("startup", {"startup_0": clean}, "2")
        self.assertNotEqual(code, 0)
        self.assertNotIn("pulse_min_pct", figures)

    def test_garbled_run_count(self):
        clean = square(2.5e-9, 1.25e-9, 20e-9, 45e-9, 60e-9)
        code, figures, errors = measure("startup", {"startup_0": clean}, "two")
        self.assertNotEqual(code, 0)
        self.assertNotIn("pulse_min_pct", figures)

    def test_supply_slope_in_either_half(self):
        for low, high, slope in ((380e6, 401e6, 100 * 20e6 / 0.18 / 400e6), (399e6, 430e6, 100 * 30e6 / 0.18 / 400e6)):
            files = {f"psens_{name}.txt": square(1 / f, 0.5 / f, 2e-9, 40e-9, 40e-9, vdd=v)
                     for name, f, v in (("1v62", low, 1.62), ("1v80", 400e6, 1.8), ("1v98", high, 1.98))}
            code, figures, errors = measure("psens", files)
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["sens_pct_per_v"], slope, delta=slope * 0.01)

    def test_drift_at_either_end(self):
        for cold, hot, drift in ((360e6, 410e6, 10), (395e6, 448e6, 12)):
            files = {f"tempco_{name}.txt": square(1 / f, 0.5 / f, 2e-9, 40e-9, 40e-9)
                     for name, f in (("m40", cold), ("27", 400e6), ("125", hot))}
            code, figures, errors = measure("tempco", files)
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["drift_pct"], drift, delta=0.1)


class BadWaves(unittest.TestCase):
    def test_missing_file(self):
        code, figures, errors = measure("clock", {})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("missing", errors)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "clock.txt", square(2.5e-9, 1.25e-9, 2e-9, 40e-9, 40e-9))
            path = Path(folder) / "clock.txt"
            lines = path.read_text().splitlines()
            lines[100] = lines[100].replace("e", "x", 1)
            path.write_text("\n".join(lines))
            with self.assertRaises(clockwave.WaveError):
                clockwave.read(path)

    def test_no_enable(self):
        code, figures, errors = measure("clock", {"clock.txt": square(2.5e-9, 1.25e-9, 2e-9, 2.1e-9, 40e-9)})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("en never rises", errors)

    def test_no_clock(self):
        times, clock, enable, supply = square(2.5e-9, 1.25e-9, 2e-9, 40e-9, 40e-9)
        code, figures, errors = measure("clock", {"clock.txt": (times, [0.0] * len(times), enable, supply)})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("rising edges", errors)


if __name__ == "__main__":
    unittest.main()
