import math
import os
import shutil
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


def startup_run(start, fall, stop, end, core_off=None, runt=None):
    """A 400 MHz clock from start to stop, en from start to fall and en_core from start to core_off
    (by default past the end)."""
    times, clock, _, supply = square(2.5e-9, 1.25e-9, start, stop, end, runt=runt)
    enable = [VDD * max(0, min(1, (t - start + 100e-12) / 50e-12, (fall - t) / 50e-12)) for t in times]
    core_off = core_off or 2 * end
    core = [VDD * max(0, min(1, (t - start) / 50e-12, (core_off - t) / 50e-12)) for t in times]
    return times, clock, enable, supply, core


RAMP_STEP = 20e-12


def ramp(end, ramp_time=50e-9):
    times = [k * RAMP_STEP for k in range(int(end / RAMP_STEP))]
    return times, [VDD * min(1, t / ramp_time) for t in times]


def quiet_run(pulses=(), follow=None, end=150e-9):
    """Supply ramp with en low. pulses are (time, width, height) on clk_out, and follow = (start, stop) lets clk_out
    follow the supply."""
    times, supply = ramp(end)

    def level(t, v):
        if follow and follow[0] <= t < follow[1]:
            return v
        return max([0] + [height * max(0, min(1, (t - at) / 20e-12, (at + width - t) / 20e-12))
                          for at, width, height in pulses])

    clock = [level(t, v) for t, v in zip(times, supply)]
    zero = [0.0] * len(times)
    return times, clock, zero, supply, [0.1 * v for v in supply], zero


def enabled_run(clock_start, fall, core_off, clear, end=160e-9, core_on=0):
    """Supply ramp with en following it until fall. clk_out runs at 400 MHz from clock_start to three cycles past
    fall, en_core follows the supply from core_on and falls at core_off, and en_late falls at clear."""
    times, supply = ramp(end)
    clock = square(2.5e-9, 1.25e-9, clock_start, fall + 7.5e-9, end)[1][::4]
    enable = [v * max(0, min(1, (fall - t) / 50e-12)) for t, v in zip(times, supply)]
    core = [v * (core_on <= t < core_off) for t, v in zip(times, supply)]
    late = [v * (t < clear) for t, v in zip(times, supply)]
    return times, clock[:len(times)], enable, supply, core, late


def shrink(columns, start, stop, vdd=VDD):
    """The clock of a run with its swing about vdd/2 narrowed linearly from whole at start to nothing at stop."""
    times, clock = columns[0], columns[1]
    scale = [min(1, max(0, (stop - t) / (stop - start))) for t in times]
    return (times, [vdd / 2 + (v - vdd / 2) * a for v, a in zip(clock, scale)]) + tuple(columns[2:])


def with_drains(columns, period, drain=0.4, fade=None):
    """A run with drains added after its other columns, whose difference is a sine of drain volts peak to peak in
    phase with a clock of the given period from 2 ns. fade = (time, tau) scales it by exp(-(t - time)/tau) after
    time."""
    times = columns[0]

    def swing(t):
        return drain * (math.exp(-(t - fade[0]) / fade[1]) if fade and t > fade[0] else 1)

    difference = [swing(t) / 2 * math.sin(2 * math.pi * (t - 2e-9) / period) for t in times]
    return tuple(columns) + ([1.2 + d / 2 for d in difference], [1.2 - d / 2 for d in difference])


SETTLE_STEP = 10e-12
SETTLE_VDD = 1.62


def settle_wave(period=2.5e-9, drain=0.4, fade=None, stop=None, narrow=None, end=80e-9):
    """A settle run at 1.62 V with en rising at 2 ns, a clk_out square of the given period from 2 ns, and drains as
    with_drains makes them. stop holds clk_out high from then on, and narrow = (start, stop) shrinks clk_out's swing
    about vdd/2 between the two.
    """
    vdd = SETTLE_VDD
    times = [k * SETTLE_STEP for k in range(round(end / SETTLE_STEP))]
    edge = 20e-12

    def level(t):
        if t < 2e-9:
            return 0
        if stop and t >= stop:
            return 1
        phase = (t - 2e-9) % period
        return min(1, phase / edge, max(0, (period / 2 + edge - phase) / edge))

    clock = [vdd * level(t) for t in times]
    enable = [vdd * min(1, max(0, (t - 1.9e-9) / 50e-12)) for t in times]
    columns = with_drains((times, clock, enable, [vdd] * len(times)), period, drain, fade)
    return shrink(columns, *narrow, vdd=vdd) if narrow else columns


def fading_swing(drain, tau, peak, dip):
    """Drain swing in mV of settle_wave's drains faded from 10 ns, from the times of their peak and dip."""
    return 1000 * drain / 2 * (math.exp(-(peak - 10e-9) / tau) + math.exp(-(dip - 10e-9) / tau))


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
        self.assertAlmostEqual(figures["freq_mhz"], 400, delta=0.5)

    def test_duty_at_another_frequency(self):
        code, figures, errors = measure("duty", {"clock.txt": square(3.2e-9, 1.5e-9, 2e-9, 50e-9, 50e-9)})
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["freq_mhz"], 312.5, delta=0.5)
        self.assertAlmostEqual(figures["duty_pct"], 46.9, delta=0.5)

    def test_startup_and_runts(self):
        wave = startup_run(20e-9, 44e-9, 45e-9, 60e-9, core_off=48e-9, runt=(46.5e-9, 0.3e-9))
        code, figures, errors = measure("startup", {"startup_0": wave})
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["t_start_ns"], 0.1, delta=0.03)
        self.assertAlmostEqual(figures["pulse_on_ns"], 1.25, delta=0.03)
        self.assertAlmostEqual(figures["pulse_off_ns"], 0.3, delta=0.03)
        self.assertAlmostEqual(figures["pulse_min_pct"], 12, delta=1.5)

    def test_runt_in_either_run(self):
        clean = startup_run(20e-9, 44e-9, 50e-9, 60e-9, core_off=51e-9)
        runt = startup_run(21e-9, 44.4e-9, 45.4e-9, 60e-9, core_off=48e-9, runt=(46.8e-9, 0.5e-9))
        for first, second in ((clean, runt), (runt, clean)):
            code, figures, errors = measure("startup", {"startup_0": first, "startup_1": second}, "2")
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["pulse_off_ns"], 0.5, delta=0.03)
            self.assertAlmostEqual(figures["pulse_min_pct"], 20, delta=1.5)
            self.assertAlmostEqual(figures["t_start_ns"], 0.1, delta=0.03)

    def test_missing_run(self):
        clean = startup_run(20e-9, 44e-9, 50e-9, 60e-9, core_off=51e-9)
        code, figures, errors = measure("startup", {"startup_0": clean}, "2")
        self.assertNotEqual(code, 0)
        self.assertNotIn("pulse_min_pct", figures)

    def test_garbled_run_count(self):
        clean = startup_run(20e-9, 44e-9, 50e-9, 60e-9, core_off=51e-9)
        code, figures, errors = measure("startup", {"startup_0": clean}, "two")
        self.assertNotEqual(code, 0)
        self.assertNotIn("pulse_min_pct", figures)

    def psens_files(self, code, low, high):
        return {f"psens_{name}_c{code}": with_drains(square(1 / f, 0.5 / f, 2e-9, 40e-9, 40e-9, vdd=v), 1 / f)
                for name, f, v in (("1v62", low, 1.62), ("1v80", 400e6, 1.8), ("1v98", high, 1.98))}

    def tempco_files(self, code, cold, hot):
        return {f"tempco_{name}_c{code}": with_drains(square(1 / f, 0.5 / f, 2e-9, 40e-9, 40e-9), 1 / f)
                for name, f in (("m40", cold), ("27", 400e6), ("125", hot))}

    def test_supply_slope_in_either_half(self):
        steady = self.psens_files(31, 399e6, 401e6)
        for low, high, slope in ((380e6, 401e6, 100 * 20e6 / 0.18 / 400e6), (399e6, 430e6, 100 * 30e6 / 0.18 / 400e6)):
            code, figures, errors = measure("psens", self.psens_files(0, low, high) | steady)
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["sens_pct_per_v"], slope, delta=slope * 0.01)
            self.assertEqual(figures["worst_code"], 0)

    def test_supply_worse_code_in_either_order(self):
        for first, second, worst in ((0, 31, 31), (31, 0, 0)):
            files = self.psens_files(first, 390e6, 410e6) | self.psens_files(second, 380e6, 420e6)
            code, figures, errors = measure("psens", files)
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["sens_pct_per_v"], 100 * 20e6 / 0.18 / 400e6, delta=0.2)
            self.assertEqual(figures["worst_code"], worst)

    def test_drift_at_either_end(self):
        steady = self.tempco_files(0, 399e6, 401e6)
        for cold, hot, drift in ((360e6, 410e6, 10), (395e6, 448e6, 12)):
            code, figures, errors = measure("tempco", self.tempco_files(31, cold, hot) | steady)
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["drift_pct"], drift, delta=0.1)
            self.assertEqual(figures["worst_code"], 31)

    def test_drift_worse_code_in_either_order(self):
        for first, second, worst in ((0, 31, 31), (31, 0, 0)):
            files = self.tempco_files(first, 380e6, 404e6) | self.tempco_files(second, 372e6, 420e6)
            code, figures, errors = measure("tempco", files)
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["drift_pct"], 7, delta=0.1)
            self.assertEqual(figures["worst_code"], worst)

    def test_drift_without_one_code(self):
        code, figures, errors = measure("tempco", self.tempco_files(0, 380e6, 404e6))
        self.assertEqual(code, 1)
        self.assertNotIn("drift_pct", figures)
        self.assertIn("tempco_m40_c31 is missing", errors)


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


class Stop(unittest.TestCase):
    def test_stop_in_either_run(self):
        early = startup_run(20e-9, 44e-9, 50e-9, 60e-9, core_off=51e-9)
        late = startup_run(20e-9, 44e-9, 52.5e-9, 65e-9, core_off=53e-9)
        for first, second in ((early, late), (late, early)):
            code, figures, errors = measure("startup", {"startup_0": first, "startup_1": second}, "2")
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["stop_ns"], 7.28, delta=0.03)
            self.assertAlmostEqual(figures["core_off_ns"], 9.0, delta=0.03)

    def test_clock_never_stops(self):
        running = startup_run(20e-9, 44e-9, 60e-9, 60e-9, core_off=51e-9)
        code, figures, errors = measure("startup", {"startup_0": running})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("after its last pulse", errors)

    def test_clock_stops_before_en_falls(self):
        code, figures, errors = measure("startup", {"startup_0": startup_run(20e-9, 44e-9, 42e-9, 60e-9, core_off=45e-9)})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("stops before en falls", errors)

    def test_run_ends_inside_a_pulse(self):
        code, figures, errors = measure("startup", {"startup_0": startup_run(20e-9, 44e-9, 60e-9, 58.1e-9)})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("high at the end", errors)

    def test_core_left_on(self):
        code, figures, errors = measure("startup", {"startup_0": startup_run(20e-9, 44e-9, 50e-9, 60e-9)})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("en_core stays high", errors)

    def test_no_core_column(self):
        code, figures, errors = measure("startup", {"startup_0": square(2.5e-9, 1.25e-9, 20e-9, 50e-9, 60e-9)})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("not clk_out, en, vdd and en_core", errors)


class PowerUp(unittest.TestCase):
    enabled = enabled_run(52e-9, 100e-9, 109e-9, 125e-9)

    def test_quiet(self):
        code, figures, errors = measure("powerup", {"powerup_0": quiet_run(), "powerup_1": self.enabled})
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures["pulses"], 0)
        self.assertAlmostEqual(figures["en_core_max_pct"], 10, delta=0.1)

    def test_pulses_after_the_ramp(self):
        quiet = quiet_run(pulses=((60e-9, 1.2e-9, VDD), (70e-9, 1.2e-9, VDD)))
        code, figures, errors = measure("powerup", {"powerup_0": quiet, "powerup_1": self.enabled})
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures["pulses"], 2)

    def test_half_of_the_final_supply(self):
        quiet = quiet_run(pulses=((60e-9, 1.2e-9, 0.8), (70e-9, 1.2e-9, 1.0)), follow=(5e-9, 20e-9))
        code, figures, errors = measure("powerup", {"powerup_0": quiet, "powerup_1": self.enabled})
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures["pulses"], 1)

    def test_following_the_supply(self):
        quiet = quiet_run(pulses=((57e-9, 0.8e-9, VDD),), follow=(34e-9, 56e-9))
        code, figures, errors = measure("powerup", {"powerup_0": quiet, "powerup_1": self.enabled})
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures["pulses"], 2)

    def test_pulse_to_the_end(self):
        quiet = quiet_run(follow=(30e-9, 150e-9))
        code, figures, errors = measure("powerup", {"powerup_0": quiet, "powerup_1": self.enabled})
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures["pulses"], 1)

    def test_start_stop_and_clear(self):
        code, figures, errors = measure("powerup", {"powerup_0": quiet_run(), "powerup_1": self.enabled})
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["core_on_supply_pct"], 50, delta=0.1)
        self.assertAlmostEqual(figures["t_start_ns"], 7.02, delta=0.03)
        self.assertAlmostEqual(figures["core_off_ns"], 9, delta=0.05)
        self.assertAlmostEqual(figures["clear_ns"], 25, delta=0.05)
        self.assertAlmostEqual(figures["clear_margin_ns"], 16, delta=0.05)

    def test_core_held_until_the_supply_is_up(self):
        held = enabled_run(52e-9, 100e-9, 109e-9, 125e-9, core_on=40e-9)
        code, figures, errors = measure("powerup", {"powerup_0": quiet_run(), "powerup_1": held})
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["core_on_supply_pct"], 80, delta=0.1)

    def test_core_never_rises(self):
        times, clock, enable, supply, core, late = self.enabled
        still = (times, clock, enable, supply, [0.0] * len(times), late)
        code, figures, errors = measure("powerup", {"powerup_0": quiet_run(), "powerup_1": still})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("en_core never rises", errors)

    def test_en_high_in_the_quiet_run(self):
        code, figures, errors = measure("powerup", {"powerup_0": self.enabled, "powerup_1": self.enabled})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("en must stay low", errors)

    def test_supply_not_ramped(self):
        times, clock, enable, supply, core, late = quiet_run()
        flat = (times, clock, enable, [VDD] * len(times), core, late)
        code, figures, errors = measure("powerup", {"powerup_0": flat, "powerup_1": self.enabled})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("does not ramp", errors)

    def test_clock_never_starts(self):
        times, clock, enable, supply, core, late = self.enabled
        still = (times, [0.0] * len(times), enable, supply, core, late)
        code, figures, errors = measure("powerup", {"powerup_0": quiet_run(), "powerup_1": still})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("no full-swing cycle", errors)

    def test_clear_never_comes(self):
        code, figures, errors = measure("powerup", {"powerup_0": quiet_run(),
                                                    "powerup_1": enabled_run(52e-9, 100e-9, 109e-9, 200e-9)})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("en_late does not fall", errors)

    def test_missing_run(self):
        code, figures, errors = measure("powerup", {"powerup_0": quiet_run()})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("powerup_1 is missing", errors)

    def test_missing_signal(self):
        code, figures, errors = measure("powerup", {"powerup_0": quiet_run()[:5], "powerup_1": self.enabled})
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("not clk_out, en, vdd, en_core and en_late", errors)

    def test_garbled_case(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(ROOT / "tests" / "cases" / "powerup_garbled", Path(folder) / "powerup_0")
            write(folder, "powerup_1", self.enabled)
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "clockwave.py"), "powerup"],
                                  capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": folder})
        self.assertEqual((done.returncode, done.stdout), (1, ""))
        self.assertIn("powerup_0:12 has 8 columns", done.stderr)


class Bias(unittest.TestCase):
    def bias_files(self, low, high):
        return {f"bias_{percent}_c16": square(1 / f, 0.5 / f, 2e-9, 40e-9, 40e-9)
                for percent, f in ((90, low), (100, 400e6), (110, high))}

    def test_known_slope(self):
        code, figures, errors = measure("bias", self.bias_files(436e6, 364e6))
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["freq_90_c16_mhz"], 436, delta=0.1)
        self.assertAlmostEqual(figures["freq_100_c16_mhz"], 400, delta=0.1)
        self.assertAlmostEqual(figures["freq_110_c16_mhz"], 364, delta=0.1)
        for name in ("bias_sens", "bias_sens_below", "bias_sens_above"):
            self.assertAlmostEqual(figures[name], -0.9, delta=0.01)

    def test_sign_and_curvature(self):
        for low, high, below, above in ((420e6, 370e6, -0.5, -0.75), (430e6, 390e6, -0.75, -0.25),
                                        (370e6, 420e6, 0.75, 0.5), (390e6, 430e6, 0.25, 0.75)):
            code, figures, errors = measure("bias", self.bias_files(low, high))
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["bias_sens_below"], below, delta=0.01)
            self.assertAlmostEqual(figures["bias_sens_above"], above, delta=0.01)
            self.assertAlmostEqual(figures["bias_sens"], (below + above) / 2, delta=0.01)

    def test_missing_run(self):
        files = self.bias_files(436e6, 364e6)
        del files["bias_110_c16"]
        code, figures, errors = measure("bias", files)
        self.assertEqual(code, 1)
        self.assertEqual(set(figures), {"freq_90_c16_mhz", "freq_100_c16_mhz", "bias_sens_below"})
        self.assertIn("bias_110_c16 is missing", errors)

    def test_garbled_run(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, columns in self.bias_files(436e6, 364e6).items():
                write(folder, name, columns)
            path = Path(folder) / "bias_100_c16"
            lines = path.read_text().splitlines()
            lines[100] = lines[100].replace("e", "x", 1)
            path.write_text("\n".join(lines))
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "clockwave.py"), "bias"],
                                  capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": folder})
        self.assertEqual(done.returncode, 1)
        self.assertNotIn("bias_sens", done.stdout)
        self.assertIn("bias_100_c16:101 is not a row of numbers", done.stderr)


class EndWindow(unittest.TestCase):
    """tempco and psens take each frequency over the full-swing cycles of the last 20 ns of its run."""

    def tempco_files(self, code, cold=400e6, hot=400e6, end=40e-9):
        return {f"tempco_{name}_c{code}": with_drains(square(1 / f, 0.5 / f, 2e-9, end, end), 1 / f)
                for name, f in (("m40", cold), ("27", 400e6), ("125", hot))}

    def psens_files(self, code, end=40e-9):
        return {f"psens_{name}_c{code}": with_drains(square(2.5e-9, 1.25e-9, 2e-9, end, end, vdd=v), 2.5e-9)
                for name, v in (("1v62", 1.62), ("1v80", 1.8), ("1v98", 1.98))}

    def test_window_at_the_end(self):
        files = self.tempco_files(0, 380e6, 420e6, end=100e-9) | self.tempco_files(31, end=100e-9)
        files["tempco_27_c0"] = (files["tempco_27_c0"][0], square(2.5e-9, 1.25e-9, 2e-9, 100e-9, 100e-9)[1][:5000] +
                                 square(2e-9, 1e-9, 2e-9, 100e-9, 100e-9)[1][5000:]) + files["tempco_27_c0"][2:]
        code, figures, errors = measure("tempco", files)
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["freq_27_c0_mhz"], 500, delta=0.5)
        self.assertAlmostEqual(figures["drift_pct_c0"], 24, delta=0.1)

    def test_slow_clock(self):
        code, figures, errors = measure("tempco", self.tempco_files(0, 260e6, 440e6) | self.tempco_files(31))
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["freq_m40_c0_mhz"], 260, delta=0.5)
        self.assertAlmostEqual(figures["drift_pct"], 35, delta=0.1)

    def test_clock_stopped_in_the_window(self):
        for stop in (31e-9, 36e-9):
            files = self.tempco_files(0) | self.tempco_files(31)
            files["tempco_125_c31"] = with_drains(square(2.5e-9, 1.25e-9, 2e-9, stop, 40e-9), 2.5e-9)
            code, figures, errors = measure("tempco", files)
            self.assertEqual(code, 0, errors)
            self.assertEqual(figures["freq_125_c31_mhz"], 0)
            self.assertEqual(figures["drift_pct"], 100)
            self.assertEqual(figures["worst_code"], 31)

    def test_clock_stopped_high(self):
        files = self.tempco_files(0) | self.tempco_files(31)
        times, clock = files["tempco_m40_c0"][:2]
        held = [VDD if t > 34.1e-9 else v for t, v in zip(times, clock)]
        files["tempco_m40_c0"] = (times, held) + files["tempco_m40_c0"][2:]
        code, figures, errors = measure("tempco", files)
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures["drift_pct"], 100)
        self.assertEqual(figures["worst_code"], 0)

    def test_clock_short_of_the_rails(self):
        for start, stop, expected in ((20e-9, 60e-9, 0), (20e-9, 200e-9, 400)):
            files = self.tempco_files(0) | self.tempco_files(31)
            files["tempco_27_c0"] = shrink(files["tempco_27_c0"], start, stop)
            code, figures, errors = measure("tempco", files)
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["freq_27_c0_mhz"], expected, delta=0.5)
            self.assertEqual(figures["drift_pct_c0"], 100 if expected == 0 else 0)

    def test_supply_stop_at_either_end(self):
        for name in ("psens_1v62_c0", "psens_1v80_c0", "psens_1v98_c0"):
            files = self.psens_files(0) | self.psens_files(31)
            vdd = files[name][3][0]
            files[name] = shrink(files[name], 10e-9, 35e-9, vdd=vdd)
            code, figures, errors = measure("psens", files)
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["sens_pct_per_v"], 100 / 0.18, delta=0.1)
            self.assertEqual(figures["sens_pct_per_v_c31"], 0)
            self.assertEqual(figures["worst_code"], 0)

    def test_run_shorter_than_its_window(self):
        code, figures, errors = measure("tempco", self.tempco_files(0, end=11e-9) | self.tempco_files(31))
        self.assertEqual(code, 1)
        self.assertNotIn("drift_pct", figures)
        self.assertIn("tempco_m40_c0 ends 9.", errors)
        self.assertIn("within the 20 ns that its measure takes", errors)

    def test_fading_drains(self):
        for tau, ratio, expected in ((-50e-9, math.exp(0.2), 400), (200e-9, math.exp(-0.05), 400),
                                     (50e-9, math.exp(-0.2), 0), (4e-9, math.exp(-2.5), 0)):
            files = self.psens_files(0) | self.psens_files(31)
            files["psens_1v80_c31"] = with_drains(files["psens_1v80_c31"][:4], 2.5e-9, fade=(10e-9, tau))
            code, figures, errors = measure("psens", files)
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["drain_ratio_1v80_c31"], ratio, delta=0.005)
            self.assertAlmostEqual(figures["freq_1v80_c31_mhz"], expected, delta=0.5)
            self.assertAlmostEqual(figures["sens_pct_per_v"], 0 if expected else 100 / 0.18, delta=0.1)
            self.assertEqual(figures["worst_code"], 0 if expected else 31)

    def test_missing_drains(self):
        files = self.psens_files(0) | self.psens_files(31)
        files["psens_1v98_c31"] = files["psens_1v98_c31"][:4]
        code, figures, errors = measure("psens", files)
        self.assertEqual(code, 1)
        self.assertNotIn("sens_pct_per_v", figures)
        self.assertIn("psens_1v98_c31: 3 signals, not clk_out, en, vdd, drn_p and drn_n", errors)


class Settle(unittest.TestCase):
    def test_steady(self):
        code, figures, errors = measure("settle", {"settle_c0": settle_wave(), "settle_c1": settle_wave(2e-9, 0.3)})
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["swing_pct_c0"], 100, delta=0.1)
        self.assertAlmostEqual(figures["drain_mv_c0"], 400, delta=1)
        self.assertAlmostEqual(figures["drain_ratio_c0"], 1, delta=0.001)
        self.assertAlmostEqual(figures["freq_mhz_c0"], 400, delta=0.5)
        self.assertAlmostEqual(figures["freq_mhz_c1"], 500, delta=0.5)
        self.assertAlmostEqual(figures["drain_mv"], 300, delta=1)
        self.assertEqual(figures["drain_mv_code"], 1)

    def test_drain_ratio_sign(self):
        # The fading drains peak 0.125 ns and dip 1.375 ns after the window opens at 60 ns, the growing ones 2.375
        # and 1.125 ns before it closes at 80 ns.
        for tau, ratio, peaks in ((20e-9, math.exp(-1), (60.125e-9, 61.375e-9)),
                                  (-40e-9, math.exp(0.5), (77.625e-9, 78.875e-9))):
            wave = settle_wave(fade=(10e-9, tau))
            code, figures, errors = measure("settle", {"settle_c0": wave, "settle_c1": settle_wave()})
            self.assertEqual(code, 0, errors)
            self.assertAlmostEqual(figures["drain_ratio"], ratio, delta=0.005)
            self.assertAlmostEqual(figures["drain_ratio_c1"], 1, delta=0.001)
            expected = fading_swing(0.4, tau, *peaks)
            self.assertAlmostEqual(figures["drain_mv_c0"], expected, delta=0.001 * expected)
            self.assertEqual(figures["drain_ratio_code"], 0)

    def test_worst_of_each_in_either_order(self):
        fading = settle_wave(2e-9, 0.3, fade=(10e-9, 100e-9))
        narrowing = settle_wave(fade=(10e-9, -200e-9), narrow=(70e-9, 150e-9))
        for first, second, worst in ((fading, narrowing, (1, 0, 0, 1)), (narrowing, fading, (0, 1, 1, 0))):
            code, figures, errors = measure("settle", {"settle_c0": first, "settle_c1": second})
            self.assertEqual(code, 0, errors)
            # The narrowing clock's least 5 ns stretch is its last, from a high phase at 93.75% of its swing at 75 ns
            # to a low one at 92.8% from 75.75 ns.
            self.assertAlmostEqual(figures["swing_pct"], 93.3, delta=0.3)
            self.assertAlmostEqual(figures["drain_mv"], fading_swing(0.3, 100e-9, 60.5e-9, 61.5e-9), delta=0.5)
            self.assertAlmostEqual(figures["drain_ratio"], math.exp(-0.2), delta=0.005)
            self.assertAlmostEqual(figures["freq_mhz"], 400, delta=0.5)
            self.assertEqual(tuple(figures[f"{name}_code"] for name in ("swing_pct", "drain_mv", "drain_ratio",
                                                                        "freq_mhz")), worst)

    def test_clock_stops_inside_the_window(self):
        dying = settle_wave(fade=(45e-9, 3e-9), stop=72e-9)
        code, figures, errors = measure("settle", {"settle_c0": settle_wave(), "settle_c1": dying})
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["swing_pct"], 0, delta=0.1)
        self.assertEqual(figures["freq_mhz"], 0)
        self.assertLess(figures["drain_ratio"], 0.02)
        self.assertEqual(figures["swing_pct_code"], 1)

    def test_clock_short_of_the_rails(self):
        code, figures, errors = measure("settle", {"settle_c0": settle_wave(narrow=(40e-9, 100e-9)),
                                                   "settle_c1": settle_wave()})
        self.assertEqual(code, 0, errors)
        self.assertLess(figures["swing_pct"], 60)
        self.assertEqual(figures["freq_mhz"], 0)
        self.assertEqual(figures["swing_pct_code"], 0)

    def test_stopped_core(self):
        times, clock, enable, supply = settle_wave(stop=30e-9)[:4]
        noise = [1.2 + 1e-6 * ((k % 7) - 3) for k in range(len(times))]
        still = (times, clock, enable, supply, noise, [1.2] * len(times))
        code, figures, errors = measure("settle", {"settle_c0": settle_wave(), "settle_c1": still})
        self.assertEqual(code, 0, errors)
        self.assertLess(figures["drain_ratio"], 0.01)
        self.assertLess(figures["drain_mv"], 0.01)
        self.assertEqual(figures["swing_pct"], 0)

    def test_missing_run(self):
        code, figures, errors = measure("settle", {"settle_c0": settle_wave()})
        self.assertEqual(code, 1)
        self.assertIn("swing_pct_c0", figures)
        self.assertNotIn("swing_pct", figures)
        self.assertIn("settle_c1 is missing", errors)

    def test_garbled_case(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(ROOT / "tests" / "cases" / "settle_garbled", Path(folder) / "settle_c1")
            write(folder, "settle_c0", settle_wave())
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "clockwave.py"), "settle"],
                                  capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": folder})
        self.assertEqual(done.returncode, 1)
        self.assertNotIn("swing_pct =", done.stdout)
        self.assertIn("settle_c1:10 is not a row of numbers", done.stderr)

    def test_missing_drain(self):
        code, figures, errors = measure("settle", {"settle_c0": settle_wave()[:5], "settle_c1": settle_wave()})
        self.assertEqual(code, 1)
        self.assertNotIn("swing_pct", figures)
        self.assertIn("not clk_out, en, vdd, drn_p and drn_n", errors)

    def test_run_too_short(self):
        code, figures, errors = measure("settle", {"settle_c0": settle_wave(end=40e-9), "settle_c1": settle_wave()})
        self.assertEqual(code, 1)
        self.assertNotIn("swing_pct", figures)
        self.assertIn("within the 40 ns that its measure takes", errors)


class Simulator(unittest.TestCase):
    def run_text(self, code, text):
        with tempfile.TemporaryDirectory() as place:
            log = Path(place) / "run.log"
            command = [sys.executable, "-c", f"import sys; print({text!r}); sys.exit({code})"]
            try:
                return clockwave.run_checked(command, place, log, "trial")
            finally:
                self.assertIn(text, log.read_text())

    def test_clean_run_returns_its_output(self):
        self.assertEqual(self.run_text(0, "Errors: 0, transient done"), "Errors: 0, transient done\n")

    def test_error_line_fails_although_the_exit_is_zero(self):
        with self.assertRaisesRegex(clockwave.SimulationError, "trial failed"):
            self.run_text(0, "Error: unknown subckt pearc_osc")

    def test_exit_code_fails(self):
        with self.assertRaisesRegex(clockwave.SimulationError, "trial failed"):
            self.run_text(1, "done")


if __name__ == "__main__":
    unittest.main()
