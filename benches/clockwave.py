import bisect
import os
import subprocess
import sys
from pathlib import Path


class WaveError(Exception):
    pass


class ShortWave(WaveError):
    pass


class SimulationError(WaveError):
    pass


def read(path):
    """Columns of an ngspice wrdata file as lists: time, then one list for each vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number} is not a row of numbers: {line[:60]!r}")
        if len(values) < 2 or len(values) % 2 or (rows and len(values) != len(rows[-1])):
            raise WaveError(f"{path}:{number} has {len(values)} columns")
        rows.append(values)
    if len(rows) < 10:
        raise WaveError(f"{path} holds {len(rows)} rows")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveError(f"{path}: time does not rise")
    return [times] + [[row[k] for row in rows] for k in range(1, len(rows[0]), 2)]


def crossings(times, values, level, rising):
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * before / (before - after))
    return found


def enable_edges(times, enable, vdd):
    rises, falls = crossings(times, enable, vdd / 2, True), crossings(times, enable, vdd / 2, False)
    if not rises:
        raise WaveError("en never rises")
    return rises, falls


def steady_cycles(times, clock, vdd, start, skip=3, count=4):
    """Rising edges at vdd/2 of count whole cycles, after skipping the first edges past start."""
    edges = [t for t in crossings(times, clock, vdd / 2, True) if t > start][skip:skip + count + 1]
    if len(edges) < count + 1:
        raise ShortWave(f"only {len(edges)} of {count + 1} rising edges after {start * 1e9:.2f} ns")
    return edges


def frequency(times, clock, vdd, start, **window):
    edges = steady_cycles(times, clock, vdd, start, **window)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(times, clock, vdd, start, **window):
    edges = steady_cycles(times, clock, vdd, start, **window)
    falls = crossings(times, clock, vdd / 2, False)
    high = 0.0
    for rise, next_rise in zip(edges, edges[1:]):
        fall = next((t for t in falls if rise < t < next_rise), None)
        if fall is None:
            raise WaveError(f"no falling edge between {rise * 1e9:.3f} and {next_rise * 1e9:.3f} ns")
        high += fall - rise
    return high / (edges[-1] - edges[0])


def swing(times, clock, vdd, start, **window):
    edges = steady_cycles(times, clock, vdd, start, **window)
    inside = [v for t, v in zip(times, clock) if edges[0] <= t <= edges[-1]]
    return (max(inside) - min(inside)) / vdd


def full_swing_frequency(times, clock, vdd, start, stop):
    """Frequency over the whole cycles that rise through vdd/2 between start and stop, or 0 unless there are at least
    two, each swinging below 10% and above 90% of vdd, with the first and the last edge within 1.5 periods of the
    ends."""
    edges = [t for t in crossings(times, clock, vdd / 2, True) if start <= t <= stop]
    if len(edges) < 3:
        return 0.0
    for first, last in zip(edges, edges[1:]):
        inside = clock[bisect.bisect_left(times, first):bisect.bisect_right(times, last)]
        if min(inside) > 0.1 * vdd or max(inside) < 0.9 * vdd:
            return 0.0
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if edges[0] - start > 1.5 * period or stop - edges[-1] > 1.5 * period:
        return 0.0
    return 1 / period


def peak_to_peak(times, values, start, stop):
    inside = values[bisect.bisect_left(times, start):bisect.bisect_right(times, stop)]
    if not inside:
        raise WaveError(f"no point between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return max(inside) - min(inside)


def first_full_cycle(times, clock, vdd, start):
    """Time of the first rise past 90% of vdd after start that later falls below 10%, having begun below 10%."""
    low, high = 0.1 * vdd, 0.9 * vdd
    armed, rise = False, None
    for t, v in zip(times, clock):
        if t < start:
            continue
        if rise is None:
            armed = armed or v < low
            if armed and v > high:
                rise = t
        elif v < low:
            return rise
    raise WaveError(f"no full-swing cycle after {start * 1e9:.2f} ns")


def pulses(times, clock, vdd, start, stop):
    """Widths of the high and the low phases at vdd/2 that begin and end inside (start, stop)."""
    edges = sorted([(t, True) for t in crossings(times, clock, vdd / 2, True)] +
                   [(t, False) for t in crossings(times, clock, vdd / 2, False)])
    edges = [edge for edge in edges if start < edge[0] < stop]
    high = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] and not b[1]]
    low = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if not a[1] and b[1]]
    return high, low


def narrowest(times, clock, vdd, start, stop):
    high, low = pulses(times, clock, vdd, start, stop)
    if not high:
        raise WaveError(f"no whole high phase between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return min(high + low)


def say(name, value):
    print(f"{name} = {value:.6g}")


def run_checked(command, folder, log, what):
    """Run a simulator in folder, keep its output in log, and return its stdout.

    ngspice exits 0 after many of its errors, so any line that names an error fails the run as well.
    """
    result = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode or "error" in (result.stdout + result.stderr).lower().replace("errors: 0", ""):
        raise SimulationError(f"{what} failed; see {log}")
    return result.stdout


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(place)


def measure_clock(place):
    times, clock, enable, supply = read(place / "clock.txt")
    vdd = supply[0]
    start = enable_edges(times, enable, vdd)[0][0]
    say("freq_mhz", frequency(times, clock, vdd, start) / 1e6)
    say("swing_pct", 100 * swing(times, clock, vdd, start))
    say("duty_pct", 100 * duty(times, clock, vdd, start))


def measure_duty(place):
    times, clock, enable, supply = read(place / "clock.txt")
    vdd = supply[0]
    start = enable_edges(times, enable, vdd)[0][0]
    say("freq_mhz", frequency(times, clock, vdd, start) / 1e6)
    say("duty_pct", 100 * duty(times, clock, vdd, start))


def stop_seen(times, clock, core, vdd, off, period):
    """Times of the last clk_out fall and of en_core falling, once clk_out has stayed low for two periods
    with en_core low."""
    falls = crossings(times, clock, vdd / 2, False)
    if clock[-1] > vdd / 2 or not falls:
        raise WaveError("clk_out is high at the end")
    last = falls[-1]
    if last < off:
        raise WaveError("clk_out stops before en falls")
    if times[-1] - last < 2 * period:
        raise WaveError(f"clk_out is low for only {(times[-1] - last) * 1e9:.2f} ns after its last pulse, "
                        f"less than two periods of {period * 1e9:.2f} ns")
    rest = [v for t, v in zip(times, clock) if t > last + period / 4]
    if max(rest) > 0.1 * vdd:
        raise WaveError(f"clk_out rises to {100 * max(rest) / vdd:.0f}% of vdd after its last pulse")
    core_falls = [t for t in crossings(times, core, vdd / 2, False) if t > off]
    if not core_falls:
        raise WaveError("en_core stays high after en falls")
    if times[-1] - core_falls[-1] < period:
        raise WaveError(f"en_core falls only {(times[-1] - core_falls[-1]) * 1e9:.2f} ns before the end")
    if max(v for t, v in zip(times, core) if t > core_falls[-1] + period / 4) > 0.1 * vdd:
        raise WaveError("en_core does not stay low after it falls")
    return last, core_falls[-1]


def measure_startup(place, runs="1"):
    """Start-up time, narrowest phase and stop over runs startup_0 to startup_N-1, each with one rising and one
    falling en."""
    if not runs.isdigit() or int(runs) < 1:
        raise WaveError(f"the number of runs must be a positive count, not {runs!r}")
    starts, shortest, stops = [], [], []
    for run in range(int(runs)):
        columns = read(place / f"startup_{run}")
        if len(columns) != 5:
            raise WaveError(f"run {run}: {len(columns) - 1} signals, not clk_out, en, vdd and en_core")
        times, clock, enable, supply, core = columns
        vdd = supply[0]
        rises, falls = enable_edges(times, enable, vdd)
        if not rises or not falls or falls[0] < rises[0]:
            raise WaveError(f"run {run}: en must rise once and then fall once")
        on, off = rises[0], falls[0]
        period = 1 / frequency(times, clock, vdd, on, skip=1, count=3)
        starts.append(first_full_cycle(times, clock, vdd, on) - on)
        around_on = narrowest(times, clock, vdd, on, off - period)
        around_off = narrowest(times, clock, vdd, off - 4 * period, times[-1])
        shortest.append((around_on, around_off, period))
        try:
            last, core_off = stop_seen(times, clock, core, vdd, off, period)
        except WaveError as error:
            raise WaveError(f"run {run}: {error}")
        stops.append((last - off, core_off - off))
    say("t_start_ns", 1e9 * max(starts))
    say("pulse_on_ns", 1e9 * min(item[0] for item in shortest))
    say("pulse_off_ns", 1e9 * min(item[1] for item in shortest))
    say("pulse_min_pct", 100 * min(min(item[0], item[1]) / item[2] for item in shortest))
    say("stop_ns", 1e9 * max(item[0] for item in stops))
    say("core_off_ns", 1e9 * max(item[1] for item in stops))


def power_run(path):
    """Columns of a power-up run, with the supply checked to ramp from 0."""
    columns = read(path)
    if len(columns) != 6:
        raise WaveError(f"{path.name}: {len(columns) - 1} signals, not clk_out, en, vdd, en_core and en_late")
    supply = columns[3]
    if supply[-1] <= 0 or supply[0] > 0.1 * supply[-1]:
        raise WaveError(f"{path.name}: the supply does not ramp up from 0")
    return columns


def measure_powerup(place):
    """Pulses while en stays low through a supply ramp (powerup_0), then the supply at which en_core rises, the
    start, the stop and the late clear with en high from the start (powerup_1). vdd is the supply's final value."""
    times, clock, enable, supply, core, late = power_run(place / "powerup_0")
    vdd = supply[-1]
    if max(enable) > vdd / 2:
        raise WaveError("powerup_0: en must stay low")
    count = len(crossings(times, clock, vdd / 2, True)) + (clock[0] > vdd / 2)
    core_peak = max(core) / vdd

    times, clock, enable, supply, core, late = power_run(place / "powerup_1")
    vdd = supply[-1]
    ready = crossings(times, supply, 0.9 * vdd, True)[0]
    rises, falls = enable_edges(times, enable, vdd)
    if not falls or falls[0] < rises[0]:
        raise WaveError("powerup_1: en must rise with the supply and then fall once")
    off = falls[0]
    core_on = crossings(times, core, vdd / 2, True)
    if not core_on:
        raise WaveError("powerup_1: en_core never rises")
    k = next(k for k, t in enumerate(times) if t >= core_on[0])
    on_supply = supply[k - 1] + (supply[k] - supply[k - 1]) * (core_on[0] - times[k - 1]) / (times[k] - times[k - 1])
    start = first_full_cycle(times, clock, vdd, ready)
    if start > off:
        raise WaveError("powerup_1: no full-swing cycle before en falls")
    core_off = [t for t in crossings(times, core, vdd / 2, False) if t > off]
    clear = [t for t in crossings(times, late, vdd / 2, False) if t > off]
    if not core_off:
        raise WaveError("powerup_1: en_core does not fall after en")
    if not clear:
        raise WaveError("powerup_1: en_late does not fall after en")
    say("pulses", count)
    say("en_core_max_pct", 100 * core_peak)
    say("core_on_supply_pct", 100 * on_supply / vdd)
    say("t_start_ns", 1e9 * (start - ready))
    say("core_off_ns", 1e9 * (core_off[0] - off))
    say("clear_ns", 1e9 * (clear[0] - off))
    say("clear_margin_ns", 1e9 * (clear[0] - core_off[0]))


TRIM_ENDS = (0, 31)


END_WINDOW = 20e-9
FADE_WINDOW = 10e-9
FADE_LIMIT = 0.9
DRAIN_FLOOR = 1e-3


def drain_swings(times, positive, negative, stop, window):
    """Peak-to-peak of drn_p - drn_n over the last window before stop and over the window before that. A core that
    has stopped leaves microvolts in both, so the earlier counts as at least 1 mV and their ratio reads near 0."""
    drain = [p - n for p, n in zip(positive, negative)]
    last = peak_to_peak(times, drain, stop - window, stop)
    before = peak_to_peak(times, drain, stop - 2 * window, stop - window)
    return last, last / max(before, DRAIN_FLOOR)


def drain_run(path, span):
    """Columns of a run that writes clk_out, en, vdd, drn_p and drn_n, and its vdd, checked to go on for span
    seconds after en rises."""
    columns = read(path)
    if len(columns) != 6:
        raise WaveError(f"{path.name}: {len(columns) - 1} signals, not clk_out, en, vdd, drn_p and drn_n")
    vdd = columns[3][0]
    start = enable_edges(columns[0], columns[2], vdd)[0][0]
    if columns[0][-1] - span < start:
        raise WaveError(f"{path.name} ends {(columns[0][-1] - start) * 1e9:.2f} ns after en, "
                        f"within the {span * 1e9:.0f} ns that its measure takes")
    return columns, vdd


def spread(bench, place, settings, code, window=None):
    """Frequencies at one trim code over several settings, one file for each, named by the setting and the code.

    With a window, each is taken over the full-swing cycles of that many seconds at the end of its run, beside the
    drains' swing over the last 10 ns against the 10 ns before. It is 0 if the clock has stopped or falls short of a
    rail, or if the drain swing has fallen by more than a tenth, since a swing that dies away stops the clock later.
    """
    found = {}
    for setting, suffix in settings.items():
        path = place / f"{bench}_{suffix}_c{code}"
        if window:
            (times, clock, enable, supply, positive, negative), vdd = drain_run(path, max(window, 2 * FADE_WINDOW))
            stop = times[-1]
            ratio = drain_swings(times, positive, negative, stop, FADE_WINDOW)[1]
            say(f"drain_ratio_{suffix}_c{code}", ratio)
            found[setting] = 0.0 if ratio < FADE_LIMIT else full_swing_frequency(times, clock, vdd, stop - window, stop)
        else:
            times, clock, enable, supply = read(path)
            vdd = supply[0]
            found[setting] = frequency(times, clock, vdd, enable_edges(times, enable, vdd)[0][0])
        say(f"freq_{suffix}_c{code}_mhz", found[setting] / 1e6)
    return found


def worst_code(name, figures, badness=lambda value: value, label="worst_code"):
    """Prints each code's figure and then the worst one under the plain name, with its code under label. By default
    the larger is the worse."""
    for code, value in figures.items():
        say(f"{name}_c{code}", value)
    code = max(figures, key=lambda code: badness(figures[code]))
    say(label, code)
    say(name, figures[code])


def measure_tempco(place):
    """Largest frequency change from 27 C at trim codes 0 and 31, each frequency taken at the end of its run. A run
    without a full-swing clock at its end reads 0 Hz and so a drift of 100%."""
    drifts = {}
    for code in TRIM_ENDS:
        found = spread("tempco", place, {-40: "m40", 27: "27", 125: "125"}, code, END_WINDOW)
        if found[27]:
            drifts[code] = 100 * max(abs(found[t] - found[27]) for t in found) / found[27]
        else:
            drifts[code] = 100
    worst_code("drift_pct", drifts)


def measure_psens(place):
    """Steeper of the two supply steps at trim codes 0 and 31, each frequency taken at the end of its run. A run
    without a full-swing clock at its end reads 0 Hz."""
    steps = ((1.62, 1.8), (1.8, 1.98))
    sensitivities = {}
    for code in TRIM_ENDS:
        found = spread("psens", place, {1.62: "1v62", 1.8: "1v80", 1.98: "1v98"}, code, END_WINDOW)
        if found[1.8]:
            sensitivities[code] = 100 * max(abs(found[b] - found[a]) / (b - a) for a, b in steps) / found[1.8]
        else:
            # A clock stopped at 1.8 V counts as the whole frequency lost over one step, as a stop at 1.62 V would.
            sensitivities[code] = 100 / min(b - a for a, b in steps)
    worst_code("sens_pct_per_v", sensitivities)


SETTLE_CODES = (0, 1)
SETTLE_WINDOW = 20e-9


def settle_run(path):
    """clk_out swing as a share of vdd, differential drain swing, its ratio to that of the window before, and the
    frequency over full-swing cycles, all over the last 20 ns of one run. The clk_out swing is the least of the four
    5 ns stretches of the window, so a clock that stops inside the window reads low."""
    (times, clock, enable, supply, positive, negative), vdd = drain_run(path, 2 * SETTLE_WINDOW)
    stop = times[-1]
    part = SETTLE_WINDOW / 4
    swing = min(peak_to_peak(times, clock, stop - k * part, stop - (k - 1) * part) for k in range(1, 5))
    last, ratio = drain_swings(times, positive, negative, stop, SETTLE_WINDOW)
    return {"swing_pct": 100 * swing / vdd, "drain_mv": 1000 * last, "drain_ratio": ratio,
            "freq_mhz": full_swing_frequency(times, clock, vdd, stop - SETTLE_WINDOW, stop) / 1e6}


SETTLE_BADNESS = {"swing_pct": lambda value: -value, "drain_mv": lambda value: -value,
                  "drain_ratio": lambda value: max(value, 1 / value) if value > 0 else float("inf"),
                  "freq_mhz": lambda value: -value}


def measure_settle(place):
    """Figures of the last 20 ns of each run settle_c0 and settle_c1, and the worst of each over the codes, which is
    the smaller swing or frequency, or the drain ratio further from 1. Every run that reads is printed before a
    missing or bad one fails the measure."""
    found, errors = {}, []
    for code in SETTLE_CODES:
        try:
            found[code] = settle_run(place / f"settle_c{code}")
        except WaveError as error:
            errors.append(str(error))
    for name, badness in SETTLE_BADNESS.items():
        figures = {code: found[code][name] for code in found}
        if errors:
            for code, value in figures.items():
                say(f"{name}_c{code}", value)
        else:
            worst_code(name, figures, badness, f"{name}_code")
    if errors:
        raise WaveError("; ".join(errors))


def sensitivity(low, nominal, high, low_pct, high_pct):
    """Signed frequency change per change of the setting in %/%, from the frequencies at low_pct and high_pct of
    the setting, against the frequency at its nominal value."""
    return 100 * (high - low) / nominal / (high_pct - low_pct)


BIAS_CODE = 16
BIAS_SPANS = {"bias_sens": (90, 110), "bias_sens_below": (90, 100), "bias_sens_above": (100, 110)}


def measure_bias(place):
    """Signed frequency change per change of ibias at code 16, in %/%, over ibias 90 to 110% of the corner's and over
    each half, all against the frequency at 100%. Every run that reads is printed before a missing or bad one fails
    the measure."""
    found, errors = {}, []
    for percent in (90, 100, 110):
        try:
            found |= spread("bias", place, {percent: str(percent)}, BIAS_CODE)
        except WaveError as error:
            errors.append(str(error))
    if 100 in found:
        for name, (low, high) in BIAS_SPANS.items():
            if low in found and high in found:
                say(name, sensitivity(found[low], found[100], found[high], low, high))
    if errors:
        raise WaveError("; ".join(errors))


MEASURES = {"clock": measure_clock, "duty": measure_duty, "startup": measure_startup, "powerup": measure_powerup,
            "tempco": measure_tempco, "psens": measure_psens, "bias": measure_bias, "settle": measure_settle}


def main(arguments):
    if not 1 <= len(arguments) <= 2 or arguments[0] not in MEASURES:
        print(f"usage: clockwave.py {'|'.join(MEASURES)} [runs]", file=sys.stderr)
        return 2
    try:
        MEASURES[arguments[0]](folder(), *arguments[1:])
    except WaveError as error:
        print(f"clockwave: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
