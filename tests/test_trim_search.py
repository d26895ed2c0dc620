import math
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import trim_search  # noqa: E402


def run(*arguments):
    """Exit code, the figures printed as 'name = number' with the lines 'name word' as words, and stderr."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim_search.py"), *arguments],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
        else:
            name, value = line.split()
            figures[name] = value
    return done.returncode, figures, done.stderr


def search(table):
    return run("--table", str(CASES / table))


def sweep(table):
    return run("--sweep", str(CASES / table))


class Figures(unittest.TestCase):
    def assertFigures(self, result, **expected):
        code, figures, errors = result
        self.assertEqual(code, 0, errors)
        self.assertEqual(set(figures), set(expected))
        for name, value in expected.items():
            if isinstance(value, str):
                self.assertEqual(figures[name], value, msg=name)
            else:
                self.assertAlmostEqual(figures[name], value, delta=abs(value) * 1e-3 + 1e-3, msg=name)

    def assertFails(self, result, words):
        code, figures, errors = result
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn(words, errors)


class SearchTables(Figures):
    def test_upper_neighbour_wins(self):
        self.assertFigures(search("trim_linear.txt"), code=15, freq_mhz=396.825, error_pct=0.794)

    def test_rows_in_reverse_order(self):
        self.assertEqual(search("trim_linear.txt")[:2], search("trim_linear_reversed.txt")[:2])

    def test_search_code_wins(self):
        self.assertFigures(search("trim_near_below.txt"), code=14, freq_mhz=403.226, error_pct=0.806)

    def test_every_code_fast(self):
        self.assertFigures(search("trim_all_fast.txt"), code=31, freq_mhz=518.135, error_pct=29.534)

    def test_every_code_slow(self):
        self.assertFigures(search("trim_all_slow.txt"), code=0, freq_mhz=384.615, error_pct=3.846)

    def test_missing(self):
        self.assertFails(search("no_such_table.txt"), "missing")

    def test_garbled(self):
        self.assertFails(search("trim_garbled.txt"), "not 'code frequency'")

    def test_duplicate(self):
        self.assertFails(search("trim_duplicate.txt"), "new code")

    def test_code_missing(self):
        self.assertFails(search("trim_short.txt"), "no code 16")


class SweepTables(Figures):
    def test_linear(self):
        self.assertFigures(sweep("trim_sweep_linear.txt"), freq_code0_mhz=617.284, freq_code31_mhz=287.356,
                           span=2.14815, half_step_pct=1.81819, half_step_code=0, plate_max_v=1.45, plate_max_code=9,
                           plate_excess_v=-0.35, plate_excess_code=9,
                           plate_excess_bit=2, plate_excess_plate="plate_n2")

    def test_rows_in_reverse_order(self):
        self.assertEqual(sweep("trim_sweep_linear.txt")[:2], sweep("trim_sweep_linear_reversed.txt")[:2])

    def test_widest_step_inside_array(self):
        self.assertFigures(sweep("trim_sweep_gap.txt"), freq_code0_mhz=609.756, freq_code31_mhz=277.778,
                           span=2.19512, half_step_pct=3.125, half_step_code=14, plate_max_v=1.26, plate_max_code=6,
                           plate_excess_v=-0.54, plate_excess_code=6,
                           plate_excess_bit=2, plate_excess_plate="plate_n2")

    def test_worst_at_the_low_code(self):
        self.assertFigures(sweep("trim_sweep_wide_low.txt"), freq_code0_mhz=617.284, freq_code31_mhz=270.270,
                           span=2.28395, half_step_pct=4.2553, half_step_code=3, plate_max_v=1.62, plate_max_code=5,
                           plate_excess_v=-0.18, plate_excess_code=5,
                           plate_excess_bit=2, plate_excess_plate="plate_n2")

    def test_worst_at_the_high_code(self):
        self.assertFigures(sweep("trim_sweep_wide_high.txt"), freq_code0_mhz=617.284, freq_code31_mhz=269.542,
                           span=2.29012, half_step_pct=4.3624, half_step_code=20, plate_max_v=1.62, plate_max_code=27,
                           plate_excess_v=-0.18, plate_excess_code=27,
                           plate_excess_bit=2, plate_excess_plate="plate_n2")

    def test_frequency_rising_at_one_code(self):
        self.assertFails(sweep("trim_sweep_rising.txt"), "does not fall with the code at 15:")

    def test_frequency_flat_at_one_code(self):
        self.assertFails(sweep("trim_sweep_flat.txt"), "does not fall with the code at 23:")

    def test_missing(self):
        self.assertFails(sweep("no_such_sweep.txt"), "missing")

    def test_garbled(self):
        self.assertFails(sweep("trim_sweep_garbled.txt"), "not 'code frequency plate excess worst'")

    def test_plate_column_missing(self):
        self.assertFails(sweep("trim_sweep_two_columns.txt"), "not 'code frequency plate excess worst'")

    def test_code_missing(self):
        self.assertFails(sweep("trim_sweep_short.txt"), "no code 17")


class ExcessTables(Figures):
    def excess(self, table):
        code, figures, errors = sweep(table)
        self.assertEqual(code, 0, errors)
        return {name: figures[name] for name in figures if name.startswith("plate_excess")}

    def test_worst_at_the_high_code(self):
        self.assertEqual(self.excess("trim_sweep_excess_high.txt"), {
            "plate_excess_v": 0.082, "plate_excess_code": 31, "plate_excess_bit": 4, "plate_excess_plate": "plate_n4"})

    def test_worst_at_the_low_code(self):
        self.assertEqual(self.excess("trim_sweep_excess_low.txt"), {
            "plate_excess_v": 0.09, "plate_excess_code": 5, "plate_excess_bit": 0, "plate_excess_plate": "plate_p0"})

    def test_rows_in_reverse_order(self):
        for table in ("trim_sweep_excess_high", "trim_sweep_excess_low"):
            self.assertEqual(self.excess(f"{table}.txt"), self.excess(f"{table}_reversed.txt"))

    def test_plate_not_in_the_array(self):
        self.assertFails(sweep("trim_sweep_excess_garbled.txt"), "code 12 is not 'code frequency plate excess worst'")

    def test_plate_missing(self):
        self.assertFails(sweep("trim_sweep_excess_missing.txt"), "not 'code frequency plate excess worst'")


class CoreWaves(unittest.TestCase):
    def wave(self, hertz, stop=40e-9, step=5e-12):
        times = [k * step for k in range(int(stop / step) + 1)]
        return times, [0.3 * math.sin(2 * math.pi * hertz * t + 0.4) for t in times]

    def test_known_frequency(self):
        times, difference = self.wave(400e6)
        self.assertAlmostEqual(trim_search.core_frequency(times, difference, 18e-9) / 1e6, 400.0, delta=0.02)

    def test_twice_the_frequency(self):
        times, difference = self.wave(800e6)
        self.assertAlmostEqual(trim_search.core_frequency(times, difference, 18e-9) / 1e6, 800.0, delta=0.04)

    def test_too_few_periods(self):
        times, difference = self.wave(400e6)
        with self.assertRaisesRegex(trim_search.SearchError, "rising crossings"):
            trim_search.core_frequency(times, difference, 33e-9)

    def test_crossings_after_the_end_left_out(self):
        times, difference = self.wave(400e6)
        slower = [value if t < 30e-9 else 0.3 * math.sin(2 * math.pi * 200e6 * t) for t, value in zip(times, difference)]
        self.assertAlmostEqual(trim_search.core_frequency(times, slower, 18e-9, 30e-9) / 1e6, 400.0, delta=0.02)

    def test_too_few_periods_before_the_end(self):
        times, difference = self.wave(400e6)
        with self.assertRaisesRegex(trim_search.SearchError, "rising crossings"):
            trim_search.core_frequency(times, difference, 18e-9, 25e-9)


class PlateMeasures(unittest.TestCase):
    def values(self, supply=1.8):
        """Each plate's lowest and highest voltage inside the rails, a different pair for each plate."""
        found = {"supply": supply}
        for k, plate in enumerate(trim_search.PLATES):
            found[f"{plate}_low"] = 0.02 + 0.001 * k
            found[f"{plate}_high"] = supply - 0.05 - 0.001 * k
        return found

    def log(self, values):
        return "\n".join(f"{name:<20}=  {value:.6e} at=  2.040000e-09" for name, value in values.items())

    def test_extremes_in_any_order(self):
        values = self.values()
        supply, plates = trim_search.plate_extremes(self.log(dict(reversed(list(values.items())))))
        self.assertEqual(supply, 1.8)
        self.assertEqual(plates["plate_n3"], (values["plate_n3_low"], values["plate_n3_high"]))
        self.assertEqual(list(plates), trim_search.PLATES)

    def test_inside_the_rails_is_negative(self):
        supply, plates = trim_search.plate_extremes(self.log(self.values()))
        excess, plate = trim_search.plate_excess(plates, supply)
        self.assertAlmostEqual(excess, -0.02, delta=1e-9)
        self.assertEqual(plate, "plate_p0")

    def test_below_vss_beats_above_vdd(self):
        values = self.values() | {"plate_p4_low": -0.08, "plate_n0_high": 1.83}
        supply, plates = trim_search.plate_extremes(self.log(values))
        excess, plate = trim_search.plate_excess(plates, supply)
        self.assertAlmostEqual(excess, 0.08, delta=1e-9)
        self.assertEqual(plate, "plate_p4")

    def test_above_vdd_beats_below_vss(self):
        values = self.values(1.62) | {"plate_p4_low": -0.03, "plate_n0_high": 1.71}
        supply, plates = trim_search.plate_extremes(self.log(values))
        excess, plate = trim_search.plate_excess(plates, supply)
        self.assertAlmostEqual(excess, 0.09, delta=1e-9)
        self.assertEqual(plate, "plate_n0")

    def test_worst_plate_in_either_order(self):
        values = self.values() | {"plate_p1_low": -0.03, "plate_n3_low": -0.07}
        for order in (values, dict(reversed(list(values.items())))):
            supply, plates = trim_search.plate_extremes(self.log(order))
            self.assertEqual(trim_search.plate_excess(plates, supply)[1], "plate_n3")
            self.assertEqual(trim_search.plate_excess(dict(reversed(list(plates.items()))), supply)[1], "plate_n3")

    def test_plate_missing(self):
        values = self.values()
        del values["plate_n3_low"]
        with self.assertRaisesRegex(trim_search.SearchError, "no measure of plate_n3_low"):
            trim_search.plate_extremes(self.log(values))

    def test_supply_missing(self):
        values = self.values()
        del values["supply"]
        with self.assertRaisesRegex(trim_search.SearchError, "no measure of supply"):
            trim_search.plate_extremes(self.log(values))

    def test_plate_garbled(self):
        values = self.values()
        text = self.log(values).replace(f"{values['plate_p2_high']:.6e}", "failed", 1)
        with self.assertRaisesRegex(trim_search.SearchError, "not a number"):
            trim_search.plate_extremes(text)

    def test_plate_not_finite(self):
        text = self.log(self.values() | {"plate_n1_low": float("nan")})
        with self.assertRaisesRegex(trim_search.SearchError, "plate_n1_low is not a number"):
            trim_search.plate_extremes(text)



class LongerRuns(unittest.TestCase):
    def test_short_wave_repeats_at_the_longer_stop(self):
        stops = []

        def measure(stop):
            stops.append(stop)
            if stop < 100e-9:
                raise trim_search.clockwave.ShortWave("only 3 of 5 rising edges")
            return 150e6
        self.assertEqual(trim_search.longer_on_short(measure, (46e-9, 138e-9)), 150e6)
        self.assertEqual(stops, [46e-9, 138e-9])

    def test_short_sweep_repeats_at_the_longer_stop(self):
        stops = []

        def measure(stop):
            stops.append(stop)
            if stop < 100e-9:
                raise trim_search.ShortSweep("only 3 rising crossings")
            return 140e6, 1.8
        self.assertEqual(trim_search.longer_on_short(measure, (40e-9, 100e-9)), (140e6, 1.8))
        self.assertEqual(stops, [40e-9, 100e-9])

    def test_enough_cycles_runs_once(self):
        stops = []

        def measure(stop):
            stops.append(stop)
            return 400e6
        self.assertEqual(trim_search.longer_on_short(measure, (46e-9, 138e-9)), 400e6)
        self.assertEqual(stops, [46e-9])

    def test_short_at_every_stop_fails(self):
        def measure(stop):
            raise trim_search.clockwave.ShortWave("only 0 of 5 rising edges")
        with self.assertRaises(trim_search.clockwave.ShortWave):
            trim_search.longer_on_short(measure, (46e-9, 138e-9))

    def test_other_errors_are_not_repeated(self):
        stops = []

        def measure(stop):
            stops.append(stop)
            raise trim_search.clockwave.WaveError("en never rises")
        with self.assertRaises(trim_search.clockwave.WaveError):
            trim_search.longer_on_short(measure, (46e-9, 138e-9))
        self.assertEqual(stops, [46e-9])


class SearchStops(unittest.TestCase):
    def test_usual_part_keeps_the_short_run(self):
        self.assertEqual(trim_search.search_stops(400e6), (46e-9, 138e-9))

    def test_slow_part_runs_long_enough_at_once(self):
        first, second = trim_search.search_stops(130e6)
        self.assertAlmostEqual(first, 14e-9 + 9 / 130e6, delta=1e-12)
        self.assertAlmostEqual(second, 3 * first, delta=1e-12)

    def test_slower_part_runs_longer_in_either_order(self):
        self.assertGreater(trim_search.search_stops(100e6)[0], trim_search.search_stops(200e6)[0])
        self.assertLess(trim_search.search_stops(200e6)[0], trim_search.search_stops(100e6)[0])

    def test_no_frequency_fails(self):
        for hertz in (0.0, -1e6, float("nan")):
            with self.assertRaises(trim_search.SearchError):
                trim_search.search_stops(hertz)


if __name__ == "__main__":
    unittest.main()
