import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clockwave import ShortWave, WaveError, crossings, duty, enable_edges, folder, read, say  # noqa: E402

SKIP = 3
COUNT = 4


def high_share(times, clock, level, start):
    """Share of the time after start that clock spends above level, for an output with too few edges to time."""
    high = total = 0.0
    for k in range(1, len(times)):
        if times[k] <= start:
            continue
        span = times[k] - max(times[k - 1], start)
        total += span
        high += span * ((clock[k - 1] + clock[k]) / 2 > level)
    if not total:
        raise WaveError(f"nothing after {start * 1e9:.2f} ns")
    return high / total


def converter_duty(times, out, vdd, start):
    try:
        return duty(times, out, vdd, start, skip=SKIP, count=COUNT)
    except ShortWave:
        return high_share(times, out, vdd / 2, start)


def delays(times, in_p, in_n, out, vdd, start):
    """Mean delays from the crossings of the inputs to out at vdd/2: out's rise after in_p rises through in_n, and its
    fall after in_p falls through in_n. Each out edge must come before the next crossing of the inputs."""
    difference = [p - n for p, n in zip(in_p, in_n)]
    ups, downs = crossings(times, difference, 0, True), crossings(times, difference, 0, False)
    inputs = sorted(ups + downs)
    found = []
    for edges, answers, verb in ((ups, crossings(times, out, vdd / 2, True), "rise"),
                                 (downs, crossings(times, out, vdd / 2, False), "fall")):
        chosen = [t for t in edges if t > start][SKIP:SKIP + COUNT]
        if len(chosen) < COUNT:
            raise ShortWave(f"only {len(chosen)} of {COUNT} input crossings after {start * 1e9:.2f} ns")
        lags = []
        for crossing in chosen:
            following = next((t for t in inputs if t > crossing), times[-1])
            edge = next((t for t in answers if crossing < t < following), None)
            if edge is None:
                raise WaveError(f"out does not {verb} between the input crossings at {crossing * 1e9:.3f} and "
                                f"{following * 1e9:.3f} ns")
            lags.append(edge - crossing)
        found.append(sum(lags) / len(lags))
    return found


def measure(place):
    """duty_pct always, and the delays where out answers each input crossing. A bad file fails."""
    columns = read(place / "converter.txt")
    if len(columns) != 6:
        raise WaveError(f"converter.txt: {len(columns) - 1} signals, not out, en_core, vdd, in_p and in_n")
    times, out, enable, supply, in_p, in_n = columns
    vdd = supply[0]
    start = enable_edges(times, enable, vdd)[0][0]
    say("duty_pct", 100 * converter_duty(times, out, vdd, start))
    try:
        rise, fall = delays(times, in_p, in_n, out, vdd, start)
    except WaveError as error:
        print(f"converter_wave: no delays: {error}", file=sys.stderr)
        return
    say("delay_rise_ps", 1e12 * rise)
    say("delay_fall_ps", 1e12 * fall)


def main(arguments):
    if arguments:
        print("usage: converter_wave.py", file=sys.stderr)
        return 2
    try:
        measure(folder())
    except WaveError as error:
        print(f"converter_wave: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
