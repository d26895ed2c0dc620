import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockwave  # noqa: E402
import model_fit  # noqa: E402
from model_fit import Run  # noqa: E402

CHECKS = [Run(code) for code in model_fit.CHECK_CODES] + \
         [Run(model_fit.CHECK_BIAS_CODE, scale) for scale in model_fit.CHECK_BIAS] + \
         [Run(code, temperature=model_fit.ROOM) for code in model_fit.END_CODES] + \
         [Run(model_fit.CHECK_DAC_TRIM, dac=dac) for dac in model_fit.SWEEP_DACS]
SWEEPS = [Run(trim, dac=dac) for trim in model_fit.SWEEP_TRIMS for dac in model_fit.SWEEP_DACS]
WORKERS = 4


def report_transistors(transistors, runs):
    for run in runs:
        clockwave.say(f"freq_mhz_{model_fit.label(run)}", transistors[run] / 1e6)


def report_parameters(parameters):
    corner = parameters["temperature"]
    current, ohms = parameters["fit_current"], model_fit.resistance(parameters, corner)
    c_fixed, loss, scale, curvature = model_fit.from_terms(parameters, corner)

    clockwave.say("r0_ohm", parameters["r0"])
    clockwave.say("alpha_per_k", parameters["alpha"])
    clockwave.say("beta_per_k2", parameters["beta"])
    clockwave.say("r_upper_ohm", parameters["r_upper"])
    clockwave.say("r_lower_ohm", parameters["r_lower"])
    for bit in range(model_fit.BITS):
        clockwave.say(f"r_leg{bit}_ohm", parameters[f"r_leg{bit}"])
    clockwave.say("c_fixed_ff", c_fixed * 1e15)
    for bit in range(model_fit.BITS):
        clockwave.say(f"c_bit{bit}_ff", parameters[f"c_bit{bit}"] * scale * 1e15)
    clockwave.say("tail_ua", current * 1e6)
    clockwave.say("mirror", model_fit.at_temperature(parameters, "mirror", corner))
    clockwave.say("loss", loss)
    clockwave.say("v_l_v", loss * 4 * current * ohms)
    clockwave.say("swing_4ir_v", 4 * current * ohms)
    clockwave.say("curvature_per_ff", curvature * 1e-15)
    clockwave.say("t_d_ps", model_fit.at_temperature(parameters, "t_d", corner) * 1e12)
    for key in model_fit.MOVING:
        clockwave.say(f"{key}_tc_ppm_per_k", parameters[f"{key}_tc"] * 1e6)
        clockwave.say(f"{key}_tc2_ppm_per_k2", parameters[f"{key}_tc2"] * 1e6)
    clockwave.say("loss_exponent", parameters["loss_exponent"])
    clockwave.say("delay_exponent", parameters["delay_exponent"])
    clockwave.say("exponent", parameters["exponent"])


def report_runs(model, transistors, runs):
    for run in runs:
        clockwave.say(f"model_mhz_{model_fit.label(run)}", model[run] / 1e6)
    for run in runs:
        clockwave.say(f"error_pct_{model_fit.label(run)}", 100 * (model[run] / transistors[run] - 1))


def report_agreement(model, transistors, sensitivity, corner):
    error, worst = model_fit.error_figure(model, transistors)
    clockwave.say("freq_error_pct", error)
    clockwave.say("worst_code", worst.code)
    clockwave.say("worst_bias_scale", worst.scale)
    clockwave.say("worst_dac", worst.dac)
    clockwave.say("worst_temperature_c", corner if worst.temperature is None else worst.temperature)
    report_runs(model, transistors, CHECKS)
    low, high = (transistors[Run(model_fit.CHECK_BIAS_CODE, scale)] for scale in model_fit.CHECK_BIAS)
    clockwave.say("bias_sens_model", sensitivity)
    clockwave.say("bias_sens_checked", model_fit.bias_sensitivity(low, (low + high) / 2, high))


def report_temperature(model, transistors, runs):
    error, worst = model_fit.error_figure({run: model[run] for run in runs}, {run: transistors[run] for run in runs})
    clockwave.say("temperature_error_pct", error)
    clockwave.say("temperature_worst_code", worst.code)
    clockwave.say("temperature_worst_c", worst.temperature)
    report_runs(model, transistors, runs)


def sweeps(frequencies, name):
    """Sweeps from DAC code 1 to 31 at the trim codes of SWEEP_TRIMS, printed as sweep_NAME_pct_TRIM."""
    found = {trim: model_fit.sweep_pct(frequencies, trim) for trim in model_fit.SWEEP_TRIMS}
    for trim, value in found.items():
        clockwave.say(f"sweep_{name}_pct_{trim}", value)
    return found


def report_sweep(model, core):
    error, trim = model_fit.sweep_error(model, core)
    clockwave.say("sweep_error_pt", error)
    clockwave.say("sweep_worst_trim", trim)


def main():
    started = time.monotonic()
    try:
        place = clockwave.folder().resolve()
        others = model_fit.temperature_checks(model_fit.environment()[2])
        block, cores, transistors = model_fit.simulate(place, WORKERS, CHECKS + others, SWEEPS)
        report_transistors(transistors, CHECKS + others)
        core_sweeps = sweeps({(run.code, run.dac): 1 / cores[run][0] for run in SWEEPS}, "core")
        parameters = model_fit.fit_parameters(block, cores)
        report_parameters(parameters)
        (place / "pearc_model.args").write_text("\n".join(model_fit.plusargs(parameters)) + "\n")
        program = model_fit.compile_model(place / "model")

        def frequency(run):
            dac = None if run.dac == model_fit.MID_CODE else run.dac
            return model_fit.model_frequency(parameters, run.code, place / "model", run.scale, program, dac,
                                             run.temperature)

        model = {run: frequency(run) for run in CHECKS + others}
        code = model_fit.CHECK_BIAS_CODE
        nominal = frequency(Run(code))
        sensitivity = model_fit.bias_sensitivity(model[Run(code, model_fit.CHECK_BIAS[0])], nominal,
                                                 model[Run(code, model_fit.CHECK_BIAS[1])])
        report_agreement({run: model[run] for run in CHECKS}, {run: transistors[run] for run in CHECKS}, sensitivity,
                         parameters["temperature"])
        report_temperature(model, transistors, others)
        model_sweeps = sweeps({(run.code, run.dac): model[run] if run in model else frequency(run) for run in SWEEPS},
                              "model")
        report_sweep(model_sweeps, core_sweeps)
    except (model_fit.FitError, clockwave.WaveError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print(f"model_bench: {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
