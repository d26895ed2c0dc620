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

PARAMETERS = {"r0": 1500.0, "alpha": -3e-4, "beta": 2e-6, "c_fixed": 250e-15, "c_bit0": 12e-15, "c_bit1": 22e-15,
              "c_bit2": 43e-15, "c_bit3": 85e-15, "c_bit4": 170e-15, "mirror": 10.0, "loss": 0.4,
              "curvature": 3e11, "t_d": 120e-12, "exponent": 1.05, "fit_current": 200e-6, "temperature": 125.0}


def period(parameters, code, scale=1.0):
    """The model's period, written out here from its formula."""
    capacitance = parameters["c_fixed"] + sum(parameters[f"c_bit{bit}"] for bit in range(5) if code >> bit & 1)
    current = scale * parameters["fit_current"]
    delta = parameters["temperature"] - 27
    resistance = parameters["r0"] * (1 + parameters["alpha"] * delta + parameters["beta"] * delta ** 2)
    swing = 4 * current * resistance * (1 - parameters["loss"] - parameters["curvature"] *
                                        (capacitance - parameters["c_fixed"])) * scale ** (parameters["exponent"] - 1)
    return 2 * capacitance * swing / current + 2 * parameters["t_d"]


def core_runs(parameters, codes=None):
    """Core runs as the fit takes them, with the swing and slope of code 0 at the fit current made to match."""
    resistance = model_fit.resistance(parameters, parameters["temperature"])
    current = parameters["fit_current"]
    swing = 4 * current * resistance * (1 - parameters["loss"])
    keys = codes or [(code, 1.0) for code in model_fit.FIT_CODES] + \
        [(code, model_fit.SECOND) for code in model_fit.SECOND_CODES]
    return {key: (period(parameters, *key), swing, current / parameters["c_fixed"]) for key in keys}


def fitted(parameters, runs):
    return model_fit.fit(runs, model_fit.resistance(parameters, parameters["temperature"]), parameters["fit_current"])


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

    def test_printed_tail(self):
        self.assertAlmostEqual(model_fit.read_printed("x\ntail = 2.0271693284e-04\n", "tail"), 2.0271693284e-04)
        with self.assertRaisesRegex(FitError, "0 values"):
            model_fit.read_printed("tail 2.0271693284e-04\n", "tail")


class Fit(unittest.TestCase):
    FOUND = ("c_fixed", "c_bit0", "c_bit1", "c_bit2", "c_bit3", "c_bit4", "loss", "curvature", "t_d", "exponent")

    def assertRecovers(self, parameters, found):
        for key in self.FOUND:
            self.assertAlmostEqual(found[key] / parameters[key], 1, delta=1e-6, msg=key)

    def test_recovers_a_known_set(self):
        self.assertRecovers(PARAMETERS, fitted(PARAMETERS, core_runs(PARAMETERS)))

    def test_recovers_a_cold_set_with_runs_in_reverse(self):
        parameters = dict(PARAMETERS, temperature=-40.0, loss=0.25, curvature=1e11, t_d=20e-12, exponent=0.9)
        runs = core_runs(parameters)
        self.assertRecovers(parameters, fitted(parameters, dict(reversed(list(runs.items())))))

    def test_model_period_follows_the_formula(self):
        for code, scale in ((0, 1.0), (21, 0.9), (31, 1.1)):
            self.assertAlmostEqual(model_fit.model_period(PARAMETERS, code, scale * PARAMETERS["fit_current"] / 10)
                                   / period(PARAMETERS, code, scale), 1, delta=1e-12)

    def test_convex_period_fails(self):
        with self.assertRaisesRegex(FitError, "curvature is negative"):
            fitted(PARAMETERS, core_runs(dict(PARAMETERS, curvature=-3e11)))

    def test_swing_beyond_4ir_fails(self):
        with self.assertRaisesRegex(FitError, "outside 0 to 4IR"):
            fitted(PARAMETERS, core_runs(dict(PARAMETERS, loss=-0.1)))

    def test_negative_delay_fails(self):
        with self.assertRaisesRegex(FitError, "negative"):
            fitted(PARAMETERS, core_runs(dict(PARAMETERS, t_d=-20e-12)))

    def test_missing_run_fails(self):
        runs = core_runs(PARAMETERS)
        del runs[(8, model_fit.SECOND)]
        with self.assertRaisesRegex(FitError, "no core run at code 8"):
            fitted(PARAMETERS, runs)

    def test_codes_swapped_fail(self):
        runs = core_runs(PARAMETERS)
        runs[(0, 1.0)], runs[(31, 1.0)] = runs[(31, 1.0)], runs[(0, 1.0)]
        with self.assertRaises(FitError):
            fitted(PARAMETERS, runs)

    def test_bias_sensitivity_sign(self):
        self.assertAlmostEqual(model_fit.bias_sensitivity(400e6, 395e6, 390e6), -10 / 395 * 100 / 20)
        self.assertAlmostEqual(model_fit.bias_sensitivity(390e6, 395e6, 400e6), 10 / 395 * 100 / 20)
        with self.assertRaisesRegex(FitError, "not positive"):
            model_fit.bias_sensitivity(0.0, 395e6, 400e6)


class Agreement(unittest.TestCase):
    def test_worst_at_second_code(self):
        error, code = model_fit.error_figure({0: 400e6, 8: 412e6}, {0: 404e6, 8: 400e6})
        self.assertAlmostEqual(error, 3.0)
        self.assertEqual(code, 8)

    def test_worst_of_bias_pairs(self):
        model = {(16, 0.9): 400e6, (16, 1.1): 412e6}
        error, key = model_fit.error_figure(model, {(16, 0.9): 404e6, (16, 1.1): 400e6})
        self.assertAlmostEqual(error, 3.0)
        self.assertEqual(key, (16, 1.1))
        error, key = model_fit.error_figure({(16, 0.9): 412e6, (16, 1.1): 400e6}, {(16, 0.9): 400e6, (16, 1.1): 404e6})
        self.assertEqual(key, (16, 0.9))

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
        self.assertIn("+pearc_c_bit4=1.7e-13", lines)
        self.assertIn("+pearc_alpha=-0.0003", lines)
        self.assertIn("+pearc_curvature=3e+11", lines)
        self.assertEqual(len(lines), 16)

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
    def core(self, period_s, swing, stop=60e-9):
        step = 5e-12
        times = [k * step for k in range(int(stop / step))]
        enable = [1.8 if t > 2e-9 else 0.0 for t in times]
        phase = [2 * math.pi * (t - 2e-9) / period_s for t in times]
        difference = [0.5 * math.sin(p) for p in phase]
        capacitor = [0.1 + swing / 2 * math.cos(p) for p in phase]
        return times, enable, difference, capacitor

    def test_core_waveform(self):
        period_s, swing = 2.2e-9, 0.64
        found, pp, slope = model_fit.core_waveform(*self.core(period_s, swing))
        self.assertAlmostEqual(found / period_s, 1, delta=1e-4)
        self.assertAlmostEqual(pp / swing, 1, delta=1e-3)
        self.assertAlmostEqual(slope / (math.pi * swing / period_s), 1, delta=2e-3)

    def test_core_too_short(self):
        with self.assertRaisesRegex(FitError, "rising crossings"):
            model_fit.core_waveform(*self.core(3.5e-9, 0.6, stop=30e-9))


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
            for code, scale in ((0, 1.0), (24, 1.0), (16, 1.1)):
                hertz = model_fit.model_frequency(PARAMETERS, code, Path(place), scale)
                self.assertAlmostEqual(hertz * period(PARAMETERS, code, scale), 1, delta=1e-5)

    def test_code_out_of_range(self):
        with tempfile.TemporaryDirectory() as place:
            with self.assertRaisesRegex(FitError, "outside"):
                model_fit.model_frequency(PARAMETERS, 32, Path(place))

    def test_clock_never_starts(self):
        with tempfile.TemporaryDirectory() as place:
            with self.assertRaisesRegex(FitError, "vvp failed"):
                model_fit.model_frequency(dict(PARAMETERS, loss=1.5), 0, Path(place))


if __name__ == "__main__":
    unittest.main()
