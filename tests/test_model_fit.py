import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
from model_fit import FitError, Run  # noqa: E402

PARAMETERS = {"r0": 1500.0, "alpha": -3e-4, "beta": 2e-6, "r_upper": 600.0, "r_lower": 950.0, "r_leg0": 64000.0,
              "r_leg1": 32000.0, "r_leg2": 16000.0, "r_leg3": 8000.0, "r_leg4": 4000.0,
              "c_fixed": 250e-15, "c_bit0": 12e-15, "c_bit1": 22e-15, "c_bit2": 43e-15, "c_bit3": 85e-15,
              "c_bit4": 170e-15, "mirror": 10.0, "mirror_tc": 5e-5, "loss": 0.4, "loss_tc": 1e-3, "loss_exponent": 0.8,
              "curvature": 3e11, "t_d": 120e-12, "t_d_tc": 2e-3, "delay_exponent": 1.3, "exponent": 1.05,
              "fit_current": 200e-6, "temperature": 125.0, "mirror_tc2": 2e-7, "loss_tc2": -2e-6, "t_d_tc2": 3e-6,
              "ramp_tc": -3e-4, "ramp_tc2": 3e-6, "rise_tc": -1.5e-3, "rise_tc2": 2e-6, "bend_tc": -4e-3,
              "bend_tc2": 4e-6}


def growth(parameters, key, temperature):
    delta = temperature - 27
    return 1 + parameters[f"{key}_tc"] * delta + parameters[f"{key}_tc2"] * delta * delta


def linear(parameters, key, temperature):
    return parameters[key] * growth(parameters, key, temperature)


def at(parameters, temperature):
    """C(0), the loss, the bits' scale against 27 C and the curvature from the laws of the loss and the terms
    C(0) (1 - loss), s (1 - loss - curvature C(0)) and curvature s^2."""
    c_fixed, loss, curvature = parameters["c_fixed"], parameters["loss"], parameters["curvature"]
    ramp = c_fixed * (1 - loss) * growth(parameters, "ramp", temperature)
    rise = (1 - loss - curvature * c_fixed) * growth(parameters, "rise", temperature)
    bend = curvature * growth(parameters, "bend", temperature)
    kept = 1 - linear(parameters, "loss", temperature)
    scale = (rise + math.sqrt(rise ** 2 + 4 * bend * ramp)) / (2 * kept)
    return {"c_fixed": ramp / kept, "loss": 1 - kept, "scale": scale, "curvature": bend / scale ** 2}


def ibias_of(parameters):
    return parameters["fit_current"] / linear(parameters, "mirror", parameters["temperature"])


def period(parameters, code, scale=1.0, dac=16, temperature=None):
    """The model's period, written out here from its formula."""
    temperature = parameters["temperature"] if temperature is None else temperature
    delta = temperature - 27
    middle = parameters["r0"] * (1 + parameters["alpha"] * delta + parameters["beta"] * delta ** 2)

    def network(code_ssc):
        conductance = 1 / parameters["r_upper"] + sum(1 / parameters[f"r_leg{bit}"] for bit in range(5)
                                                      if code_ssc >> bit & 1)
        return 1 / conductance + parameters["r_lower"]

    resistance = middle * network(dac) / network(16)
    here = at(parameters, temperature)
    added = sum(parameters[f"c_bit{bit}"] for bit in range(5) if code >> bit & 1) * here["scale"]
    capacitance = here["c_fixed"] + added
    current = scale * ibias_of(parameters) * linear(parameters, "mirror", temperature)
    share = (here["loss"] + here["curvature"] * added) * (resistance / middle) ** (parameters["loss_exponent"] - 1)
    swing = 4 * current * resistance * (1 - share) * (current / parameters["fit_current"]) ** \
        (parameters["exponent"] - 1)
    delay = linear(parameters, "t_d", temperature) * (resistance / middle) ** parameters["delay_exponent"]
    return 2 * capacitance * swing / current + 2 * delay


def waveform(parameters, code, scale=1.0, dac=16, temperature=None):
    """A core run as the fit takes it: the period, and the swing and slope that code 0 would give."""
    temperature = parameters["temperature"] if temperature is None else temperature
    current = scale * ibias_of(parameters) * linear(parameters, "mirror", temperature)
    resistance = model_fit.resistance(parameters, temperature)
    swing = 4 * current * resistance * (1 - linear(parameters, "loss", temperature)) * \
        (current / parameters["fit_current"]) ** (parameters["exponent"] - 1)
    return (period(parameters, code, scale, dac, temperature), swing,
            current / at(parameters, temperature)["c_fixed"])


def core_runs(parameters, codes=None):
    """Core runs at the corner for fit, {(code, scale): (period, swing, slope)}."""
    keys = codes or [(code, 1.0) for code in model_fit.FIT_CODES] + \
        [(code, model_fit.SECOND) for code in model_fit.SECOND_CODES]
    return {key: waveform(parameters, *key) for key in keys}


def fitted(parameters, runs):
    return model_fit.fit(runs, model_fit.resistance(parameters, parameters["temperature"]), parameters["fit_current"])


def block_and_cores(parameters):
    """What simulate would return for a core that follows the model exactly."""
    corner = parameters["temperature"]
    ibias = ibias_of(parameters)
    temperatures = set(model_fit.FIT_TEMPERATURES)
    block = {key: parameters[key] for key in model_fit.LOAD_KEYS}
    block.update(temperature=corner, ibias=ibias,
                 tails={t: ibias * linear(parameters, "mirror", t) for t in temperatures})
    cores = {run: waveform(parameters, run.code, run.scale, run.dac, run.temperature)
             for run in model_fit.fit_runs(corner)}
    return block, cores


def netlist(name):
    return (CASES / name).read_text()


class Network(unittest.TestCase):
    def test_groups_of_the_p_load(self):
        tap, gates, groups = model_fit.load_network(netlist("model_load_netlist.spice"))
        self.assertEqual(tap, "tap_p")
        self.assertEqual(gates, {4: "a_4_b#", 3: "ssc_b3", 2: "ssc_b2", 1: "ssc_b1", 0: "ssc_b0"})
        names = {group: sorted(device[0] for device in devices) for group, devices in groups.items()}
        self.assertEqual(names["upper"], ["Xra_p0", "Xra_p1"])
        self.assertEqual(names["lower"], ["Xrb_p0", "Xrb_p1", "Xrb_p2"])
        self.assertEqual(names[4], ["Xleg_p4l0", "Xleg_p4l1", "Xleg_p4u0", "Xleg_p4u1", "Xsw_p4a", "Xsw_p4b"])
        self.assertEqual(names[0], ["Xleg_p0l0", "Xleg_p0l1", "Xleg_p0u0", "Xleg_p0u1", "Xsw_p0"])

    def test_n_load_alone(self):
        with self.assertRaisesRegex(FitError, r"drn_n has legs for bits \[4\]"):
            model_fit.load_network(netlist("model_load_netlist.spice"), side="n")

    def test_missing_leg(self):
        with self.assertRaisesRegex(FitError, r"legs for bits \[0, 2, 3, 4\]"):
            model_fit.load_network(netlist("model_load_missing_leg.spice"))

    def test_gate_not_from_a_code_port(self):
        with self.assertRaisesRegex(FitError, "driven from 0 ssc ports"):
            model_fit.load_network(netlist("model_load_undriven.spice"))

    def test_leg_past_the_tap(self):
        with self.assertRaisesRegex(FitError, "no tap"):
            model_fit.load_network(netlist("model_load_no_tap.spice"))

    def test_leg_on_two_gates(self):
        with self.assertRaisesRegex(FitError, "2 gate nets"):
            model_fit.load_network(netlist("model_load_two_gates.spice"))

    def test_core_without_code_ports(self):
        with self.assertRaisesRegex(FitError, "no port ssc4"):
            model_fit.load_network(netlist("model_netlist.spice"))

    def test_no_core(self):
        with self.assertRaisesRegex(FitError, "0 subcircuits"):
            model_fit.load_network(netlist("model_load_netlist.spice").replace("pearc_osc", "other"))

    def test_network_resistance(self):
        parts = {"upper": 600.0, "lower": 900.0, "leg0": 6000.0, "leg1": 1e9, "leg2": 1e9, "leg3": 1e9, "leg4": 300.0}
        self.assertAlmostEqual(model_fit.network_resistance(parts, 0), 1500.0)
        self.assertAlmostEqual(model_fit.network_resistance(parts, 16), 200.0 + 900.0)
        self.assertAlmostEqual(model_fit.network_resistance(parts, 17), 1 / (1 / 600 + 1 / 6000 + 1 / 300) + 900)


class LoadDeck(unittest.TestCase):
    def deck(self):
        network = model_fit.load_network(netlist("model_load_netlist.spice"))
        return model_fit.load_deck(CASES / "model_load_header.spice", network, temperatures=(27.0, 125.0))

    def test_lines(self):
        lines = self.deck().splitlines()
        self.assertIn("vupper vdd vdd_upper 0", lines)
        self.assertIn("vgate4 gate4 0 0", lines)
        self.assertIn("let leg3 = (v(vdd) - v(tap)) / i(vleg3)", lines)
        self.assertIn("let lower = (v(tap) - v(drain)) / i(vdrain)", lines)
        self.assertIn("Xra_p1 tap vdd_upper 0 sky130_fd_pr__res_high_po w=1.41 l=3.7", lines)
        switch = next(line for line in lines if line.startswith("Xsw_p4a ")).split()
        self.assertEqual([switch[2], switch[4], switch[5]], ["gate4", "vdd", "sky130_fd_pr__pfet_01v8"])
        self.assertTrue(switch[1].startswith("n") and switch[3].startswith("n") and switch[1] != switch[3])
        self.assertIn("foreach temperature 27 125", lines)

    def test_known_resistances_from_ngspice(self):
        with tempfile.TemporaryDirectory() as place:
            deck = Path(place) / "load.spice"
            deck.write_text(self.deck())
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=place, capture_output=True, text=True)
        parts = model_fit.read_temperatures(done.stdout, model_fit.PARTS)
        self.assertEqual(sorted(parts), [27.0, 125.0])
        strip = 300 / 1.41
        found = parts[27.0]
        self.assertAlmostEqual(found["upper"] / (strip * 3.7 / 2), 1, delta=1e-6)
        self.assertAlmostEqual(found["lower"] / (1 / (1 / (strip * 6.65) + 1 / (strip * 6.65))), 1, delta=1e-6)
        self.assertAlmostEqual(found["leg4"] / (300 * 7.17 / 0.35 + 1000 / 28), 1, delta=1e-6)
        self.assertAlmostEqual(found["leg0"] / (4 * 300 * 28.68 / 0.35 + 1000 / 1.75), 1, delta=1e-6)

    def test_probe_ports(self):
        self.assertEqual(model_fit.probe_ports(netlist("model_load_netlist.spice")),
                         "vdd 0 ibias en_core trim4 trim3 trim2 trim1 trim0 ssc4 ssc3 ssc2 ssc1 ssc0 drn_p drn_n "
                         "s_p s_n")


class Temperatures(unittest.TestCase):
    def test_load_log(self):
        parts = model_fit.read_temperatures(netlist("model_load.log"), model_fit.PARTS)
        self.assertEqual(sorted(parts), [-40.0, 27.0, 125.0])
        self.assertEqual(parts[27.0]["leg3"], 8348.1)
        self.assertEqual(parts[-40.0]["upper"], 552.05)

    def test_tail_log_in_any_order(self):
        tails = model_fit.read_temperatures(netlist("model_tail.log"), ("tail",))
        self.assertEqual(tails, {125.0: {"tail": 1.87166716e-4}, -40.0: {"tail": 1.85512034e-4}})

    def test_garbled(self):
        with self.assertRaisesRegex(FitError, "leg3 is not a number"):
            model_fit.read_temperatures(netlist("model_load_garbled.log"), model_fit.PARTS)

    def test_missing_part(self):
        with self.assertRaisesRegex(FitError, "no leg2 at 125 C"):
            model_fit.read_temperatures(netlist("model_load_missing.log"), model_fit.PARTS)

    def test_repeated_temperature(self):
        with self.assertRaisesRegex(FitError, "second or garbled temperature"):
            model_fit.read_temperatures(netlist("model_load_repeated.log"), model_fit.PARTS)

    def test_empty(self):
        with self.assertRaisesRegex(FitError, "no temperature"):
            model_fit.read_temperatures("", model_fit.PARTS)

    def test_value_before_temperature(self):
        with self.assertRaisesRegex(FitError, "before any temperature"):
            model_fit.read_temperatures("tail = 2e-4\ntemperature 27\n", ("tail",))

    def test_fit_recovers_a_falling_quadratic(self):
        points = [(t, values["resistance"]) for t, values in
                  model_fit.read_temperatures(netlist("model_resistor.log"), ("resistance",)).items()]
        self.assertEqual([t for t, _ in points], [-40, -15, 10, 27, 50, 75, 100, 125])
        r0, alpha, beta = model_fit.quadratic_fit(points)
        self.assertAlmostEqual(r0, 1500.0, delta=1e-6)
        self.assertAlmostEqual(alpha / -3e-4, 1, delta=1e-6)
        self.assertAlmostEqual(beta / 2e-6, 1, delta=1e-6)

    def test_quadratic_fit_in_any_order(self):
        points = [(t, values["resistance"]) for t, values in
                  model_fit.read_temperatures(netlist("model_resistor.log"), ("resistance",)).items()]
        forward, backward = model_fit.quadratic_fit(points), model_fit.quadratic_fit(points[::-1])
        for a, b in zip(forward, backward):
            self.assertAlmostEqual(a / b, 1, delta=1e-9)

    def test_two_temperatures(self):
        with self.assertRaisesRegex(FitError, "three"):
            model_fit.quadratic_fit([(27, 1500.0), (125, 1600.0), (27, 1500.0)])

    def test_garbled_resistor_log(self):
        with self.assertRaisesRegex(FitError, "not a number"):
            model_fit.read_temperatures(netlist("model_resistor_garbled.log"), ("resistance",))

    def test_unpaired_resistor_log(self):
        with self.assertRaisesRegex(FitError, "no resistance at 50 C"):
            model_fit.read_temperatures(netlist("model_resistor_unpaired.log"), ("resistance",))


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


class Model(unittest.TestCase):
    def test_period_follows_the_formula(self):
        ibias = ibias_of(PARAMETERS)
        for code, scale, dac, temperature in ((0, 1.0, 16, None), (21, 0.9, 1, -40.0), (31, 1.1, 31, 27.0)):
            self.assertAlmostEqual(model_fit.model_period(PARAMETERS, code, scale * ibias, dac, temperature) /
                                   period(PARAMETERS, code, scale, dac, temperature), 1, delta=1e-12)

    def test_mid_code_ignores_the_dac(self):
        ibias = ibias_of(PARAMETERS)
        other = dict(PARAMETERS, r_upper=300.0, r_leg4=100.0, loss_exponent=0.0, delay_exponent=2.0)
        self.assertAlmostEqual(model_fit.model_period(other, 12, ibias) / model_fit.model_period(PARAMETERS, 12, ibias),
                               1, delta=1e-12)

    def test_more_legs_run_faster(self):
        ibias = ibias_of(PARAMETERS)
        periods = [model_fit.model_period(PARAMETERS, 12, ibias, dac) for dac in (0, 1, 16, 31)]
        self.assertEqual(periods, sorted(periods, reverse=True))

    def test_temperature_coefficients_enter_about_27(self):
        flat = dict(PARAMETERS, alpha=0.0, beta=0.0, **{f"{key}_tc": 0.0 for key in model_fit.MOVING},
                    **{f"{key}_tc2": 0.0 for key in model_fit.MOVING})
        ibias = ibias_of(flat)
        self.assertAlmostEqual(model_fit.model_period(flat, 5, ibias, temperature=-40.0) /
                               model_fit.model_period(flat, 5, ibias, temperature=125.0), 1, delta=1e-12)
        hot = dict(flat, t_d_tc=1e-3)
        added = model_fit.model_period(hot, 5, ibias, temperature=125.0) - model_fit.model_period(flat, 5, ibias, 16,
                                                                                                  125.0)
        self.assertAlmostEqual(added / (2 * flat["t_d"] * 1e-3 * 98), 1, delta=1e-9)

    def test_corner_ibias(self):
        self.assertAlmostEqual(model_fit.corner_ibias(PARAMETERS) / (200e-6 / (10 * (1 + 5e-5 * 98 + 2e-7 * 98 ** 2))), 1,
                               delta=1e-12)


class Fit(unittest.TestCase):
    FOUND = ("c_fixed", "c_bit0", "c_bit1", "c_bit2", "c_bit3", "c_bit4", "loss", "curvature", "t_d", "exponent")
    AT_CORNER = ("c_fixed", "loss", "curvature", "t_d")

    def assertRecovers(self, parameters, found):
        here = at(parameters, parameters["temperature"])
        for key in self.FOUND:
            if key == "t_d":
                expected = linear(parameters, key, parameters["temperature"])
            elif key in self.AT_CORNER:
                expected = here[key]
            elif key.startswith("c_bit"):
                expected = parameters[key] * here["scale"]
            else:
                expected = parameters[key]
            self.assertAlmostEqual(found[key] / expected, 1, delta=1e-6, msg=key)

    def test_recovers_a_known_set(self):
        self.assertRecovers(PARAMETERS, fitted(PARAMETERS, core_runs(PARAMETERS)))

    def test_recovers_a_cold_set_with_runs_in_reverse(self):
        parameters = dict(PARAMETERS, temperature=-40.0, loss=0.25, curvature=1e11, t_d=20e-12, exponent=0.9)
        runs = core_runs(parameters)
        self.assertRecovers(parameters, fitted(parameters, dict(reversed(list(runs.items())))))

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


class End(unittest.TestCase):
    def runs(self, parameters, temperature):
        return {code: waveform(parameters, code, temperature=temperature) for code in model_fit.END_FIT_CODES}

    def end(self, parameters, temperature, runs=None):
        current = ibias_of(parameters) * linear(parameters, "mirror", temperature)
        scale = at(parameters, parameters["temperature"])["scale"]
        corner = dict(parameters, **{f"c_bit{bit}": parameters[f"c_bit{bit}"] * scale for bit in range(5)})
        return model_fit.fit_end(runs or self.runs(parameters, temperature),
                                 model_fit.resistance(parameters, temperature), current, corner)

    def test_recovers_the_cold_end(self):
        found = self.end(PARAMETERS, -40.0)
        cold, hot = at(PARAMETERS, -40.0), at(PARAMETERS, 125.0)
        for key in ("c_fixed", "loss", "curvature"):
            self.assertAlmostEqual(found[key] / cold[key], 1, delta=1e-9, msg=key)
        self.assertAlmostEqual(found["t_d"] / linear(PARAMETERS, "t_d", -40.0), 1, delta=1e-9)
        self.assertAlmostEqual(found["scale"], cold["scale"] / hot["scale"], delta=1e-9)

    def test_scale_of_the_bits_either_way(self):
        # With the loss and C(0) flat and next to no curvature, the bits' scale follows the law of rise, 1 - 67 k at
        # -40 C and 1 + 98 k at 125 C.
        flat = dict(PARAMETERS, loss_tc=0.0, loss_tc2=0.0, ramp_tc=0.0, ramp_tc2=0.0, curvature=1e4, rise_tc2=0.0)
        for slope in (1 / 196, -1 / 196):
            found = self.end(dict(flat, rise_tc=slope), -40.0)
            self.assertAlmostEqual(found["scale"], (1 - 67 * slope) / (1 + 98 * slope), delta=1e-6)

    def test_swing_beyond_4ir_fails(self):
        with self.assertRaisesRegex(FitError, "outside 0 to 4IR"):
            self.end(dict(PARAMETERS, loss=-0.1, loss_tc=0.0), -40.0)

    def test_convex_end_fails(self):
        cold = self.runs(PARAMETERS, -40.0)
        cold[31] = (cold[31][0] * 1.4,) + cold[31][1:]
        with self.assertRaisesRegex(FitError, "convex in C, so the curvature is negative"):
            self.end(PARAMETERS, -40.0, cold)

    def test_codes_swapped_fail(self):
        cold = self.runs(PARAMETERS, -40.0)
        cold[16], cold[31] = cold[31], cold[16]
        with self.assertRaisesRegex(FitError, "does not grow from code 0 to 16 to 31"):
            self.end(PARAMETERS, -40.0, cold)

    def test_garbled_run_fails(self):
        cold = self.runs(PARAMETERS, -40.0)
        cold[16] = (float("nan"),) + cold[16][1:]
        with self.assertRaisesRegex(FitError, "not positive"):
            self.end(PARAMETERS, -40.0, cold)

    def test_missing_code_fails(self):
        for code in (16, 31):
            runs = self.runs(PARAMETERS, -40.0)
            del runs[code]
            with self.assertRaisesRegex(FitError, f"no core run at code {code}"):
                self.end(PARAMETERS, -40.0, runs)

    def test_coefficients_of_a_quadratic(self):
        # 2 (1 + 0.01 d + 1e-4 d^2) at d = -67, 0 and 98
        values = {t: {key: 2 * (1 + 0.01 * (t - 27) + 1e-4 * (t - 27) ** 2) for key in model_fit.MOVING}
                  for t in model_fit.FIT_TEMPERATURES}
        found = model_fit.temperature_coefficients(values)
        self.assertAlmostEqual(found["t_d"], 2.0)
        self.assertAlmostEqual(found["t_d_tc"], 0.01)
        self.assertAlmostEqual(found["t_d_tc2"], 1e-4)

    def test_coefficients_of_a_falling_line(self):
        values = {-40.0: {key: 3.67 for key in model_fit.MOVING}, 27.0: {key: 3.0 for key in model_fit.MOVING},
                  125.0: {key: 2.02 for key in model_fit.MOVING}}
        found = model_fit.temperature_coefficients(values)
        self.assertAlmostEqual(found["loss"], 3.0)
        self.assertAlmostEqual(found["loss_tc"], -0.01 / 3.0)
        self.assertAlmostEqual(found["loss_tc2"], 0.0)

    def test_coefficients_need_every_temperature(self):
        values = {t: {key: 1.0 for key in model_fit.MOVING} for t in (-40.0, 125.0)}
        with self.assertRaisesRegex(FitError, "no parameters at 27 C"):
            model_fit.temperature_coefficients(values)

    def test_coefficients_of_a_vanishing_value_fail(self):
        values = {t: {key: 1.0 for key in model_fit.MOVING} for t in (-40.0, 27.0, 125.0)}
        values[27.0]["t_d"] = 0.0
        with self.assertRaisesRegex(FitError, "t_d at 27 C is 0, not positive"):
            model_fit.temperature_coefficients(values)


class Law(unittest.TestCase):
    def test_a_sound_set_passes(self):
        model_fit.check_law(PARAMETERS)

    def test_period_falling_toward_code_31_when_cold_fails(self):
        # bend grows threefold from 27 C to -40 C, which turns the period over before code 31 there and nowhere else.
        cold = dict(PARAMETERS, bend_tc=-0.0198, bend_tc2=1.5e-4)
        with self.assertRaisesRegex(FitError, "falls as C rises toward code 31 at -40 C"):
            model_fit.check_law(cold)
        model_fit.check_law(cold, [t for t in model_fit.TEMPERATURES if t > -40])

    def test_law_that_crosses_a_bound_between_the_fit_temperatures_fails(self):
        # t_d (1 - 0.048 d + 5e-4 d^2) is positive at -40, 27 and 125 C and negative from 58 to 92 C.
        dip = dict(PARAMETERS, t_d_tc=-0.048, t_d_tc2=5e-4)
        with self.assertRaisesRegex(FitError, "t_d is .* ps at 75 C, negative"):
            model_fit.check_law(dip)
        # Each of these at 1 + 0.02 d is negative at -40 C.
        for key, message in (("loss", "loss is .* outside 0 to 1"), ("ramp", r"C\(0\) \(1 - loss\) is .* not positive"),
                             ("bend", "curvature is negative at -40 C"), ("mirror", "mirror is .* not positive"),
                             ("rise", "falls as C rises toward code 31 at -40 C")):
            with self.assertRaisesRegex(FitError, message, msg=key):
                model_fit.check_law(dict(PARAMETERS, **{f"{key}_tc": 0.02, f"{key}_tc2": 0.0}))

    def test_period_follows_each_term(self):
        flat = dict(PARAMETERS, **{f"{key}_{order}": 0.0 for key in ("ramp", "rise", "bend")
                                   for order in ("tc", "tc2")})
        ibias, bits = ibias_of(flat), sum(flat[f"c_bit{bit}"] for bit in range(5))
        current = ibias * linear(flat, "mirror", 37.0)
        factor = 8 * model_fit.resistance(flat, 37.0) * (current / flat["fit_current"]) ** (flat["exponent"] - 1)
        delay = 2 * linear(flat, "t_d", 37.0)
        # each term 10% up at 37 C
        for key, code, added in (("ramp", 0, 0.1 * flat["c_fixed"] * (1 - flat["loss"])),
                                 ("rise", 31, 0.1 * (1 - flat["loss"] - flat["curvature"] * flat["c_fixed"]) * bits),
                                 ("bend", 31, -0.1 * flat["curvature"] * bits ** 2)):
            moved = model_fit.model_period(dict(flat, **{f"{key}_tc": 0.01}), code, ibias, temperature=37.0)
            still = model_fit.model_period(flat, code, ibias, temperature=37.0)
            self.assertAlmostEqual((moved - still) / (factor * added), 1, delta=1e-9, msg=key)
        # The loss's law moves C(0) and leaves the ramp.
        self.assertAlmostEqual((model_fit.model_period(flat, 0, ibias, temperature=37.0) - delay) /
                               (factor * flat["c_fixed"] * (1 - flat["loss"])), 1, delta=1e-9)


class Dac(unittest.TestCase):
    def periods(self, parameters):
        return {(trim, dac): period(parameters, trim, dac=dac) for trim in model_fit.DAC_FIT_TRIMS
                for dac in model_fit.SWEEP_DACS}

    def test_recovers_both_exponents(self):
        for loss_exponent, delay_exponent in ((0.8, 1.3), (1.3, 0.8), (0.1, -0.4)):
            parameters = dict(PARAMETERS, loss_exponent=loss_exponent, delay_exponent=delay_exponent)
            found = model_fit.fit_dac(dict(parameters, loss_exponent=None, delay_exponent=None),
                                      self.periods(parameters))
            self.assertAlmostEqual(found["loss_exponent"], loss_exponent, delta=1e-6)
            self.assertAlmostEqual(found["delay_exponent"], delay_exponent, delta=1e-6)

    def test_steep_delay_fails(self):
        with self.assertRaisesRegex(FitError, "delay's exponent in R is 2.500, outside -2 to 2"):
            model_fit.fit_dac(PARAMETERS, self.periods(dict(PARAMETERS, delay_exponent=2.5)))
        with self.assertRaisesRegex(FitError, "delay's exponent in R is -2.500, outside -2 to 2"):
            model_fit.fit_dac(PARAMETERS, self.periods(dict(PARAMETERS, delay_exponent=-2.5)))

    def test_loss_falling_with_the_load_fails(self):
        with self.assertRaisesRegex(FitError, "loss's exponent in R is -0.500"):
            model_fit.fit_dac(PARAMETERS, self.periods(dict(PARAMETERS, loss_exponent=-0.5)))

    def test_dac_that_moves_nothing_fails(self):
        dead = dict(PARAMETERS, **{f"r_leg{bit}": 1e30 for bit in range(5)})
        with self.assertRaisesRegex(FitError, "cannot tell"):
            model_fit.fit_dac(dead, self.periods(dead))

    def test_missing_run_fails(self):
        periods = self.periods(PARAMETERS)
        del periods[(31, 1)]
        with self.assertRaisesRegex(FitError, "trim code 31 and DAC code 1"):
            model_fit.fit_dac(PARAMETERS, periods)

    def test_whole_fit_recovers_a_hot_corner(self):
        found = model_fit.fit_parameters(*block_and_cores(PARAMETERS))
        self.assertEqual(set(found), set(model_fit.KEYS))
        for key in model_fit.KEYS:
            self.assertAlmostEqual(found[key] / PARAMETERS[key], 1, delta=1e-5, msg=key)

    def test_whole_fit_recovers_a_middle_corner(self):
        parameters = dict(PARAMETERS, temperature=27.0, loss_tc=-1e-3, t_d_tc=3e-3)
        found = model_fit.fit_parameters(*block_and_cores(parameters))
        for key in model_fit.KEYS:
            self.assertAlmostEqual(found[key] / parameters[key], 1, delta=1e-5, msg=key)

    def test_whole_fit_without_an_end_fails(self):
        block, cores = block_and_cores(PARAMETERS)
        del cores[Run(31, temperature=-40.0)]
        with self.assertRaisesRegex(FitError, "no core run"):
            model_fit.fit_parameters(block, cores)

    def test_whole_fit_without_a_tail_fails(self):
        block, cores = block_and_cores(PARAMETERS)
        del block["tails"][-40.0]
        with self.assertRaisesRegex(FitError, "no tail current at -40 C"):
            model_fit.fit_parameters(block, cores)

    def test_fit_runs(self):
        hot = model_fit.fit_runs(125.0)
        self.assertEqual([run for run in hot if run.temperature is not None],
                         [Run(code, temperature=t) for t in (-40.0, 27.0) for code in (0, 16, 31)])
        self.assertEqual(len(model_fit.fit_runs(27.0)), len(hot))
        self.assertIn(Run(31, dac=1), hot)

    def test_temperature_checks(self):
        self.assertEqual(model_fit.temperature_checks(-40.0),
                         [Run(code, temperature=t) for t in (27.0, 125.0) for code in (3, 12, 20, 28)] +
                         [Run(3, temperature=75.0), Run(20, temperature=75.0)])
        self.assertEqual({run.temperature for run in model_fit.temperature_checks(27.0)}, {-40.0, 75.0, 125.0})
        self.assertFalse(set(model_fit.temperature_checks(125.0)) & set(model_fit.fit_runs(125.0)))


class Agreement(unittest.TestCase):
    def test_worst_at_second_code(self):
        error, code = model_fit.error_figure({0: 400e6, 8: 412e6}, {0: 404e6, 8: 400e6})
        self.assertAlmostEqual(error, 3.0)
        self.assertEqual(code, 8)

    def test_worst_of_runs(self):
        model = {Run(16, 0.9): 400e6, Run(16, dac=31): 412e6}
        error, key = model_fit.error_figure(model, {Run(16, 0.9): 404e6, Run(16, dac=31): 400e6})
        self.assertAlmostEqual(error, 3.0)
        self.assertEqual(key, Run(16, dac=31))
        error, key = model_fit.error_figure({Run(16, 0.9): 412e6, Run(0, temperature=27.0): 400e6},
                                            {Run(16, 0.9): 400e6, Run(0, temperature=27.0): 404e6})
        self.assertEqual(key, Run(16, 0.9))

    def test_worst_of_the_other_temperatures(self):
        cold, warm = Run(12, temperature=-40.0), Run(20, temperature=27.0)
        for model in ({cold: 388e6, warm: 404e6}, {cold: 404e6, warm: 388e6}):
            error, key = model_fit.error_figure(model, {cold: 400e6, warm: 400e6})
            self.assertAlmostEqual(error, 3.0)
            self.assertEqual(key, cold if model[cold] < 400e6 else warm)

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

    def test_sweep(self):
        self.assertAlmostEqual(model_fit.sweep_pct({(16, 1): 400e6, (16, 31): 432e6}, 16), 8.0)
        self.assertAlmostEqual(model_fit.sweep_pct({(16, 1): 432e6, (16, 31): 400e6}, 16), -100 * 32 / 432)
        with self.assertRaisesRegex(FitError, "DAC code 31"):
            model_fit.sweep_pct({(16, 1): 400e6, (0, 31): 432e6}, 16)
        with self.assertRaisesRegex(FitError, "not positive"):
            model_fit.sweep_pct({(16, 1): 0.0, (16, 31): 432e6}, 16)

    def test_sweep_error_either_order(self):
        error, trim = model_fit.sweep_error({0: 8.0, 16: 8.5, 31: 9.0}, {0: 8.1, 16: 8.2, 31: 9.0})
        self.assertAlmostEqual(error, 0.3)
        self.assertEqual(trim, 16)
        error, trim = model_fit.sweep_error({0: 8.5, 16: 8.0, 31: 9.0}, {0: 8.2, 16: 8.1, 31: 9.0})
        self.assertAlmostEqual(error, 0.3)
        self.assertEqual(trim, 0)

    def test_sweep_error_trims_differ(self):
        with self.assertRaisesRegex(FitError, "trim codes"):
            model_fit.sweep_error({0: 8.0, 16: 8.5}, {0: 8.0, 31: 8.5})

    def test_plusargs(self):
        lines = model_fit.plusargs(PARAMETERS)
        self.assertEqual(lines[0], "+pearc_r0=1500")
        self.assertIn("+pearc_c_bit4=1.7e-13", lines)
        self.assertIn("+pearc_alpha=-0.0003", lines)
        self.assertIn("+pearc_curvature=3e+11", lines)
        self.assertIn("+pearc_r_leg3=8000", lines)
        self.assertIn("+pearc_delay_exponent=1.3", lines)
        self.assertEqual(len(lines), len(model_fit.KEYS))

    def test_plusargs_missing(self):
        with self.assertRaisesRegex(FitError, "no parameter t_d_tc"):
            model_fit.plusargs({key: value for key, value in PARAMETERS.items() if key != "t_d_tc"})

    def test_frequency_line(self):
        self.assertEqual(model_fit.read_frequency("frequency = 4.0e+08\n"), 4.0e8)
        with self.assertRaisesRegex(FitError, "not a number"):
            model_fit.read_frequency("frequency = 4.0e+0x\n")
        with self.assertRaisesRegex(FitError, "0 frequency lines"):
            model_fit.read_frequency("FATAL: no +code\n")

    def test_labels(self):
        self.assertEqual(model_fit.label(Run(16, 1.1)), "16_bias_110")
        self.assertEqual(model_fit.label(Run(31, temperature=-40.0)), "31_minus_40c")
        self.assertEqual(model_fit.label(Run(0, dac=1, temperature=27.0)), "0_dac_1_27c")

    def test_stop_time(self):
        self.assertAlmostEqual(model_fit.stop_time((40e-9, 60e-9), 0), 40e-9)
        self.assertAlmostEqual(model_fit.stop_time((40e-9, 60e-9), 31), 60e-9)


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
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.place = Path(cls.folder.name)
        cls.program = model_fit.compile_model(cls.place)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def frequency(self, parameters, code, scale=1.0, dac=None, temperature=None):
        return model_fit.model_frequency(parameters, code, self.place, scale, self.program, dac, temperature)

    def test_model_frequency_matches_formula(self):
        for code, scale, dac, temperature in ((0, 1.0, None, None), (24, 1.0, 1, None), (16, 1.1, 31, -40.0),
                                              (7, 0.9, None, 27.0)):
            hertz = self.frequency(PARAMETERS, code, scale, dac, temperature)
            expected = period(PARAMETERS, code, scale, 16 if dac is None else dac, temperature)
            self.assertAlmostEqual(hertz * expected, 1, delta=1e-5)

    def test_triangle_with_the_mode_on(self):
        ibias = ibias_of(PARAMETERS)
        done = subprocess.run(["vvp", "-n", str(self.program), "+code=16", f"+ibias={ibias:.9g}", "+cycles=3000",
                               "+ssc_en=1"] + model_fit.plusargs(PARAMETERS), cwd=self.place, capture_output=True,
                              text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("ssc_lowest = 1", done.stdout.splitlines())
        self.assertIn("ssc_highest = 31", done.stdout.splitlines())
        mean = model_fit.read_frequency(done.stdout)
        self.assertLess(abs(mean * period(PARAMETERS, 16) - 1), 0.01)

    def test_clears_at_power_up_and_when_stopped(self):
        program = self.place / "power_up.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(CASES / "model_power_up.sv")] +
                               [str(source) for source in model_fit.MODEL_SOURCES[1:]], capture_output=True, text=True)
        self.assertEqual(build.returncode, 0, build.stderr)
        done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        self.assertEqual(figures["ssc_at_start"], "16")
        self.assertNotEqual(figures["ssc_running"], "16")
        self.assertEqual(figures["ssc_returned"], "16")
        self.assertEqual(figures["ssc_stopped"], "16")

    def test_code_out_of_range(self):
        with self.assertRaisesRegex(FitError, "outside"):
            self.frequency(PARAMETERS, 32)
        with self.assertRaisesRegex(FitError, "outside"):
            self.frequency(PARAMETERS, 3, dac=32)

    def test_clock_never_starts(self):
        with self.assertRaisesRegex(FitError, "vvp failed"):
            self.frequency(dict(PARAMETERS, loss=1.5), 0)


if __name__ == "__main__":
    unittest.main()
