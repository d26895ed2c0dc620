import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

VDD = 1.8
PERIOD = 2.5e-9
STEP = 5e-12
EDGE = 20e-12
ENABLE = 3e-9
END = 25e-9


def level(t, rise_at, fall_at):
    """1 from rise_at to fall_at within each period, with linear edges of EDGE centred on those times."""
    rising, falling = (t - rise_at + EDGE / 2) % PERIOD, (t - fall_at + EDGE / 2) % PERIOD
    if rising < falling:
        return min(1, rising / EDGE)
    return max(0, 1 - falling / EDGE)


def bench_run(rise_delay=100e-12, fall_delay=150e-12, inverted=False, stuck=None):
    """Antiphase inputs swinging 0.56 V below vdd at 400 MHz, in_p rising through in_n at PERIOD/2 plus whole periods,
    and an out that answers each crossing after the given delays, once en_core has risen."""
    times = [k * STEP for k in range(int(END / STEP))]
    in_p = [VDD - 0.28 - 0.28 * math.sin(2 * math.pi * t / PERIOD) for t in times]
    in_n = [VDD - 0.28 + 0.28 * math.sin(2 * math.pi * t / PERIOD) for t in times]
    up, down = PERIOD / 2 + rise_delay, fall_delay
    if inverted:
        up, down = fall_delay, PERIOD / 2 + rise_delay
    out = [0 if t < ENABLE else VDD * level(t, up, down) for t in times]
    if stuck is not None:
        out = [stuck] * len(times)
    enable = [VDD * min(1, max(0, (t - ENABLE) / 50e-12)) for t in times]
    return times, out, enable, [VDD] * len(times), in_p, in_n


def write(folder, columns, name="converter.txt"):
    times = columns[0]
    rows = (" ".join(f"{times[k]:.6e} {column[k]:.6e}" for column in columns[1:]) for k in range(len(times)))
    (Path(folder) / name).write_text("\n".join(rows) + "\n")


def measure(columns=None, text=None):
    with tempfile.TemporaryDirectory() as folder:
        if columns is not None:
            write(folder, columns)
        if text is not None:
            (Path(folder) / "converter.txt").write_text(text)
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "converter_wave.py")], capture_output=True,
                              text=True, env=os.environ | {"SIGNOFF_DIR": folder})
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    return done.returncode, figures, done.stderr


class KnownWave(unittest.TestCase):
    def test_delays_and_duty(self):
        code, figures, _ = measure(bench_run(100e-12, 150e-12))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["delay_rise_ps"], 100, delta=1)
        self.assertAlmostEqual(figures["delay_fall_ps"], 150, delta=1)
        self.assertAlmostEqual(figures["duty_pct"], 52, delta=0.05)

    def test_double_delay(self):
        code, figures, _ = measure(bench_run(200e-12, 150e-12))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["delay_rise_ps"], 200, delta=1)
        self.assertAlmostEqual(figures["duty_pct"], 48, delta=0.05)

    def test_slower_rise_lowers_duty(self):
        code, figures, _ = measure(bench_run(150e-12, 100e-12))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["duty_pct"], 48, delta=0.05)
        self.assertAlmostEqual(figures["delay_fall_ps"], 100, delta=1)


class Misbehaving(unittest.TestCase):
    def test_swapped_edges_give_no_delays(self):
        code, figures, error = measure(bench_run(inverted=True))
        self.assertEqual(code, 0)
        self.assertNotIn("delay_rise_ps", figures)
        self.assertNotIn("delay_fall_ps", figures)
        self.assertIn("does not rise", error)
        self.assertAlmostEqual(figures["duty_pct"], 48, delta=0.05)

    def test_stuck_low(self):
        code, figures, _ = measure(bench_run(stuck=0.0))
        self.assertEqual(code, 0)
        self.assertEqual(figures["duty_pct"], 0)
        self.assertNotIn("delay_rise_ps", figures)

    def test_stuck_high(self):
        code, figures, _ = measure(bench_run(stuck=VDD))
        self.assertEqual(code, 0)
        self.assertEqual(figures["duty_pct"], 100)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        code, figures, error = measure()
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("missing", error)

    def test_garbled_file(self):
        code, figures, error = measure(text=(CASES / "converter_garbled.txt").read_text())
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("not a row of numbers", error)

    def test_missing_signal(self):
        code, figures, error = measure(bench_run()[:5])
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("4 signals", error)

    def test_enable_never_rises(self):
        times, out, _, supply, in_p, in_n = bench_run()
        code, figures, error = measure((times, out, [0] * len(times), supply, in_p, in_n))
        self.assertEqual(code, 1)
        self.assertIn("en never rises", error)


if __name__ == "__main__":
    unittest.main()
