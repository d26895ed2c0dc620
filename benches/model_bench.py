import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockwave  # noqa: E402
import model_fit  # noqa: E402

CODES = (0, 8, 16, 24, 31)
WORKERS = 4


def report(parameters, transistors, model):
    error, worst = model_fit.error_figure(model, transistors)
    clockwave.say("freq_error_pct", error)
    clockwave.say("worst_code", worst)
    clockwave.say("r0_ohm", parameters["r0"])
    clockwave.say("alpha_per_k", parameters["alpha"])
    clockwave.say("beta_per_k2", parameters["beta"])
    clockwave.say("c_fixed_ff", parameters["c_fixed"] * 1e15)
    for bit in range(model_fit.BITS):
        clockwave.say(f"c_bit{bit}_ff", parameters[f"c_bit{bit}"] * 1e15)
    clockwave.say("tail_ua", parameters["tail_current"] * 1e6)
    clockwave.say("mirror", parameters["mirror"])
    clockwave.say("v_l_v", parameters["v_l"])
    clockwave.say("t_d_ps", parameters["t_d"] * 1e12)
    for code in CODES:
        clockwave.say(f"freq_mhz_{code}", transistors[code] / 1e6)
        clockwave.say(f"model_mhz_{code}", model[code] / 1e6)


def main():
    started = time.monotonic()
    try:
        place = clockwave.folder().resolve()
        parameters, transistors = model_fit.simulate(place, WORKERS, CODES)
        (place / "pearc_model.args").write_text("\n".join(model_fit.plusargs(parameters)) + "\n")
        model = {code: model_fit.model_frequency(parameters, code, place / "model") for code in CODES}
        report(parameters, {code: transistors[code] for code in CODES}, model)
    except (model_fit.FitError, clockwave.WaveError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print(f"model_bench: {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
