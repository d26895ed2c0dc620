import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

PARAMETERS = {"r0": 1500.0, "alpha": -3e-4, "beta": 2e-6, "c_fixed": 300e-15, "c_bit0": 10e-15, "c_bit1": 20e-15,
              "c_bit2": 40e-15, "c_bit3": 80e-15, "c_bit4": 160e-15, "mirror": 10.0, "v_l": 0.4, "t_d": 60e-12,
              "temperature": 125.0, "tail_current": 200e-6}


def period(parameters, code):
    """The model's period, written out here from its formula."""
    capacitance = model_fit.capacitance_at(parameters, code)
    current = parameters["tail_current"]
    limit = parameters["v_l"] * (parameters["temperature"] + 273.15) / 300.15
    resistance = model_fit.resistance(parameters, parameters["temperature"])
    return 2 * capacitance * (4 * current * resistance - limit) / current + 2 * parameters["t_d"]


def netlist(name):
    return (CASES / name).read_text()


class Resistor(unittest.TestCase):
    def test_load_between_vdd_and_drn_p(self):
        self.assertEqual(model_fit.load_resistor(netlist("model_netlist.spice")),
                         ("sky130_fd_pr__res_high_po_1p41", {"l": "5.2"}))

    def test_terminals_reversed(self):
        self.assertEqual(model_fit.load_resistor(netlist("model_netlist_reversed.spice")),
                         ("sky130_fd_pr__res_high_po_1p41", {"l": "5.2", "mult": "2"}))

    def test_two_loads(self):
        with self.assertRaisesRegex(FitError, "2 kit resistors"):
            model_fit.load_resistor(netlist("model_netlist_two_loads.spice"))

    def test_no_length(self):
        with self.assertRaisesRegex(FitError, "no length"):
            model_fit.load_resistor(netlist("model_netlist_no_length.spice"))

    def test_garbled_length(self):
        with self.assertRaisesRegex(FitError, "not a positive number"):
            model_fit.load_resistor(netlist("model_netlist_garbled.spice"))

    def test_no_core(self):
        with self.assertRaisesRegex(FitError, "0 subcircuits"):
            model_fit.load_resistor(netlist("model_netlist.spice").replace("pearc_osc", "other"))

    def test_fit_recovers_a_falling_quadratic(self):
        points = model_fit.read_resistances(netlist("model_resistor.log"))
        self.assertEqual([t for t, _ in points], [-40, -15, 10, 27, 50, 75, 100, 125])
        r0, alpha, beta = model_fit.quadratic_fit(points)
        self.assertAlmostEqual(r0, 1500.0, delta=1e-6)
        self.assertAlmostEqual(alpha / -3e-4, 1, delta=1e-6)
        self.assertAlmostEqual(beta / 2e-6, 1, delta=1e-6)

    def test_fit_in_any_order(self):
        points = model_fit.read_resistances(netlist("model_resistor.log"))
        forward, backward = model_fit.quadratic_fit(points), model_fit.quadratic_fit(points[::-1])
        for a, b in zip(forward, backward):
            self.assertAlmostEqual(a / b, 1, delta=1e-9)

    def test_two_temperatures(self):
        with self.assertRaisesRegex(FitError, "three"):
            model_fit.quadratic_fit([(27, 1500.0), (125, 1600.0), (27, 1500.0)])

    def test_garbled_log(self):
        with self.assertRaisesRegex(FitError, "not a number"):
            model_fit.read_resistances(netlist("model_resistor_garbled.log"))

    def test_unpaired_log(self):
        with self.assertRaisesRegex(FitError, "unpaired temperature"):
            model_fit.read_resistances(netlist("model_resistor_unpaired.log"))


class Array(unittest.TestCase):
    def test_probe_brings_out_the_sources(self):
        text = model_fit.probe_subckt(netlist("model_netlist.spice"))
        lines = text.splitlines()
        self.assertEqual(lines[0].split()[-3:], ["drn_n", "s_p", "s_n"])
        self.assertEqual(lines[0].split()[1], "pearc_osc_probe")
        self.assertIn("X4 vdd drn_p vss sky130_fd_pr__res_high_po_1p41 l=5.2", lines)
        self.assertEqual(lines[-1], ".ends pearc_osc_probe")
        self.assertNotIn("pearc_dtse", text)

    def test_probe_without_sources(self):
        with self.assertRaisesRegex(FitError, "no net s_p"):
            model_fit.probe_subckt(netlist("model_netlist_no_source.spice"))

    def test_capacitance_from_table(self):
        farads = model_fit.capacitance(model_fit.read_admittance(CASES / "model_ac.txt"))
        self.assertAlmostEqual(farads * 1e15, 311.6047, delta=1e-3)

    def test_inductive(self):
        with self.assertRaisesRegex(FitError, "not capacitive"):
            model_fit.capacitance(model_fit.read_admittance(CASES / "model_ac_inductive.txt"))

    def test_other_frequency(self):
        with self.assertRaisesRegex(FitError, "0 rows at 400 MHz"):
            model_fit.capacitance(model_fit.read_admittance(CASES / "model_ac_other_frequency.txt"))

    def test_garbled_table(self):
        with self.assertRaisesRegex(FitError, "not a row of numbers"):
            model_fit.read_admittance(CASES / "model_ac_garbled.txt")

    def test_short_row(self):
        with self.assertRaisesRegex(FitError, "not 'frequency real imaginary'"):
            model_fit.read_admittance(CASES / "model_ac_short.txt")

    def test_missing_table(self):
        with self.assertRaisesRegex(FitError, "missing"):
            model_fit.read_admittance(CASES / "model_ac_none.txt")

    def test_parts(self):
        fixed, bits = model_fit.array_parts({0: 300e-15, 1: 311e-15, 2: 318e-15, 4: 334e-15, 8: 367e-15, 16: 435e-15})
        self.assertAlmostEqual(fixed * 1e15, 300)
        for found, expected in zip(bits, (11, 18, 34, 67, 135)):
            self.assertAlmostEqual(found * 1e15, expected, delta=1e-9)

    def test_bit_below_fixed(self):
        with self.assertRaisesRegex(FitError, "bit 2 adds"):
            model_fit.array_parts({0: 300e-15, 1: 311e-15, 2: 318e-15, 4: 299e-15, 8: 367e-15, 16: 435e-15})

    def test_code_missing(self):
        with self.assertRaisesRegex(FitError, "code 16"):
            model_fit.array_parts({0: 300e-15, 1: 311e-15, 2: 318e-15, 4: 334e-15, 8: 367e-15})

    def test_printed_tail(self):
        self.assertAlmostEqual(model_fit.read_printed("x\ntail = 2.0271693284e-04\n", "tail"), 2.0271693284e-04)
        with self.assertRaisesRegex(FitError, "0 values"):
            model_fit.read_printed("tail 2.0271693284e-04\n", "tail")


class Limit(unittest.TestCase):
    def test_round_trip_hot(self):
        low, high = period(PARAMETERS, 0), period(PARAMETERS, 31)
        guess = dict(PARAMETERS, v_l=None, t_d=None)
        v_l, t_d = model_fit.solve_limit(guess, low, high)
        self.assertAlmostEqual(v_l / 0.4, 1, delta=1e-9)
        self.assertAlmostEqual(t_d / 60e-12, 1, delta=1e-9)

    def test_round_trip_cold_negative_delay(self):
        parameters = dict(PARAMETERS, temperature=-40.0, v_l=0.9, t_d=-20e-12)
        v_l, t_d = model_fit.solve_limit(parameters, period(parameters, 0), period(parameters, 31))
        self.assertAlmostEqual(v_l / 0.9, 1, delta=1e-9)
        self.assertAlmostEqual(t_d / -20e-12, 1, delta=1e-9)

    def test_codes_swapped(self):
        with self.assertRaisesRegex(FitError, "slower"):
            model_fit.solve_limit(PARAMETERS, period(PARAMETERS, 31), period(PARAMETERS, 0))


class Agreement(unittest.TestCase):
    def test_worst_at_second_code(self):
        error, code = model_fit.error_figure({0: 400e6, 8: 412e6}, {0: 404e6, 8: 400e6})
        self.assertAlmostEqual(error, 3.0)
        self.assertEqual(code, 8)

    def test_worst_at_first_code(self):
        error, code = model_fit.error_figure({0: 412e6, 8: 400e6}, {0: 400e6, 8: 404e6})
        self.assertAlmostEqual(error, 3.0)
        self.assertEqual(code, 0)

    def test_error_is_a_share_of_the_transistors(self):
        error, _ = model_fit.error_figure({16: 300e6}, {16: 400e6})
        self.assertAlmostEqual(error, 25.0)

    def test_codes_differ(self):
        with self.assertRaisesRegex(FitError, "codes"):
            model_fit.error_figure({0: 400e6, 8: 400e6}, {0: 400e6, 16: 400e6})

    def test_no_codes(self):
        with self.assertRaisesRegex(FitError, "codes"):
            model_fit.error_figure({}, {})

    def test_plusargs(self):
        lines = model_fit.plusargs(PARAMETERS)
        self.assertEqual(lines[0], "+pearc_r0=1500")
        self.assertIn("+pearc_c_bit4=1.6e-13", lines)
        self.assertIn("+pearc_alpha=-0.0003", lines)
        self.assertEqual(len(lines), 13)

    def test_plusargs_missing(self):
        with self.assertRaisesRegex(FitError, "no parameter t_d"):
            model_fit.plusargs({key: value for key, value in PARAMETERS.items() if key != "t_d"})

    def test_frequency_line(self):
        self.assertEqual(model_fit.read_frequency("frequency = 4.0e+08\n"), 4.0e8)
        with self.assertRaisesRegex(FitError, "not a number"):
            model_fit.read_frequency("frequency = 4.0e+0x\n")
        with self.assertRaisesRegex(FitError, "0 frequency lines"):
            model_fit.read_frequency("FATAL: no +code\n")


class Waves(unittest.TestCase):
    def test_clock_frequency(self):
        step, period_s, vdd = 5e-12, 2.5e-9, 1.8
        times = [k * step for k in range(int(60e-9 / step))]
        enable = [vdd if t > 2e-9 else 0.0 for t in times]
        clock = [vdd if t > 3e-9 and (t - 3.1e-9) % period_s < period_s / 2 else 0.0 for t in times]
        hertz = model_fit.clock_frequency(times, clock, enable, [vdd] * len(times))
        self.assertAlmostEqual(hertz / 400e6, 1, delta=1e-3)

    def test_too_few_cycles(self):
        step, vdd = 5e-12, 1.8
        times = [k * step for k in range(int(40e-9 / step))]
        enable = [vdd if t > 2e-9 else 0.0 for t in times]
        clock = [vdd if (t % 5e-9) < 2.5e-9 else 0.0 for t in times]
        with self.assertRaisesRegex(FitError, "rising edges"):
            model_fit.clock_frequency(times, clock, enable, [vdd] * len(times))


class Icarus(unittest.TestCase):
    def test_model_frequency_matches_formula(self):
        with tempfile.TemporaryDirectory() as place:
            for code in (0, 24):
                hertz = model_fit.model_frequency(PARAMETERS, code, Path(place))
                self.assertAlmostEqual(hertz * period(PARAMETERS, code), 1, delta=1e-5)

    def test_code_out_of_range(self):
        with tempfile.TemporaryDirectory() as place:
            with self.assertRaisesRegex(FitError, "outside"):
                model_fit.model_frequency(PARAMETERS, 32, Path(place))

    def test_clock_never_starts(self):
        with tempfile.TemporaryDirectory() as place:
            with self.assertRaisesRegex(FitError, "vvp failed"):
                model_fit.model_frequency(dict(PARAMETERS, mirror=1e6), 0, Path(place))


if __name__ == "__main__":
    unittest.main()
