import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockwave  # noqa: E402
import model_fit  # noqa: E402

CHECKS = [(code, 1.0) for code in model_fit.CHECK_CODES] + \
         [(model_fit.CHECK_BIAS_CODE, scale) for scale in model_fit.CHECK_BIAS]
WORKERS = 4


def label(key):
    code, scale = key
    return f"{code}" if scale == 1.0 else f"{code}_bias_{round(100 * scale)}"


def report_transistors(transistors):
    for key in CHECKS:
        clockwave.say(f"freq_mhz_{label(key)}", transistors[key] / 1e6)


def report_parameters(parameters):
    current, ohms = parameters["fit_current"], model_fit.resistance(parameters, parameters["temperature"])
    clockwave.say("r0_ohm", parameters["r0"])
    clockwave.say("alpha_per_k", parameters["alpha"])
    clockwave.say("beta_per_k2", parameters["beta"])
    clockwave.say("c_fixed_ff", parameters["c_fixed"] * 1e15)
    for bit in range(model_fit.BITS):
        clockwave.say(f"c_bit{bit}_ff", parameters[f"c_bit{bit}"] * 1e15)
    clockwave.say("tail_ua", current * 1e6)
    clockwave.say("mirror", parameters["mirror"])
    clockwave.say("loss", parameters["loss"])
    clockwave.say("v_l_v", parameters["loss"] * 4 * current * ohms)
    clockwave.say("swing_4ir_v", 4 * current * ohms)
    clockwave.say("curvature_per_ff", parameters["curvature"] * 1e-15)
    clockwave.say("t_d_ps", parameters["t_d"] * 1e12)
    clockwave.say("exponent", parameters["exponent"])


def report_agreement(model, transistors, sensitivity):
    error, (code, scale) = model_fit.error_figure(model, transistors)
    clockwave.say("freq_error_pct", error)
    clockwave.say("worst_code", code)
    clockwave.say("worst_bias_scale", scale)
    for key in CHECKS:
        clockwave.say(f"model_mhz_{label(key)}", model[key] / 1e6)
    low, high = (transistors[(model_fit.CHECK_BIAS_CODE, scale)] for scale in model_fit.CHECK_BIAS)
    clockwave.say("bias_sens_model", sensitivity)
    clockwave.say("bias_sens_checked", model_fit.bias_sensitivity(low, (low + high) / 2, high))


def main():
    started = time.monotonic()
    try:
        place = clockwave.folder().resolve()
        block, cores, transistors = model_fit.simulate(place, WORKERS, CHECKS)
        report_transistors(transistors)
        parameters = model_fit.fit_parameters(block, cores)
        report_parameters(parameters)
        (place / "pearc_model.args").write_text("\n".join(model_fit.plusargs(parameters)) + "\n")
        program = model_fit.compile_model(place / "model")
        model = {(code, scale): model_fit.model_frequency(parameters, code, place / "model", scale, program)
                 for code, scale in CHECKS}
        code = model_fit.CHECK_BIAS_CODE
        nominal = model_fit.model_frequency(parameters, code, place / "model", program=program)
        sensitivity = model_fit.bias_sensitivity(model[(code, model_fit.CHECK_BIAS[0])], nominal,
                                                 model[(code, model_fit.CHECK_BIAS[1])])
        report_agreement(model, transistors, sensitivity)
    except (model_fit.FitError, clockwave.WaveError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print(f"model_bench: {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
