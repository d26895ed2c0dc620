import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockwave  # noqa: E402
import trim_search  # noqa: E402

DAC_CODES = range(32)
TRIANGLE = range(1, 32)
MIDDLE = 16
# Each kind of carry once, the ends and the mid code at the middle trim code, and the ends at both ends of the array.
RUNS = [(16, dac) for dac in (1, 2, 3, 4, 7, 8, 15, 16, 24, 31)] + [(0, 1), (0, 31), (31, 1), (31, 31)]
SPREAD_TRIMS = (0, 16, 31)
WORKERS = 4
SETTLE = 16e-9
STOPS = (46e-9, 92e-9)

RUN_DECK = """pearc load shunt trim {trim} dac {dac}
.include "{header}"
.include "{netlist}"
.include "{root}/benches/trim_core.spice"
.param code={trim}
.param ssc_code={dac}

.control
save v(en_core) v(drn_p) v(drn_n)
tran 5p {stop} 0 5p
let difference = v(drn_p) - v(drn_n)
wrdata {wave} v(en_core) difference
.endc
.end
"""


class SweepError(Exception):
    pass


def label(trim, dac):
    return f"t{trim}_d{dac}"


def relative_step(low, high):
    """Step from low to high as a share of their mean."""
    return 2 * (high - low) / (high + low)


def spread_pct(frequencies, trim):
    """Sweep from DAC code 1 to 31 at one trim code, in per cent of the frequency at code 1."""
    return 100 * (frequencies[(trim, 31)] / frequencies[(trim, 1)] - 1)


def triangle_mean(codes):
    """Mean frequency over one triangle from code 1 to 31 and back, each code held for one step.

    codes maps DAC codes to frequencies. Codes between two that were run take the straight line between them.
    """
    known = sorted(codes)
    if known[0] > TRIANGLE[0] or known[-1] < TRIANGLE[-1]:
        raise SweepError(f"the triangle needs codes {TRIANGLE[0]} and {TRIANGLE[-1]}, not only {known[0]} to {known[-1]}")

    def at(code):
        if code in codes:
            return codes[code]
        upper = next(k for k in known if k > code)
        lower = max(k for k in known if k < code)
        return codes[lower] + (codes[upper] - codes[lower]) * (code - lower) / (upper - lower)

    # The triangle holds each end once and each code between them twice, on the way up and on the way down.
    weights = {code: 1 if code in (TRIANGLE[0], TRIANGLE[-1]) else 2 for code in TRIANGLE}
    return sum(weights[code] * at(code) for code in TRIANGLE) / sum(weights.values())


def figures(frequencies):
    """Every figure that the runs allow, as (name, value) pairs in order.

    frequencies maps (trim, dac) to Hz for the runs that gave one. A figure whose runs are missing is left out, so
    its row fails rather than the bench.
    """
    found = []
    for (trim, dac) in sorted(frequencies):
        found.append((f"freq_{label(trim, dac)}_mhz", frequencies[(trim, dac)] / 1e6))

    spreads = {trim: spread_pct(frequencies, trim) for trim in SPREAD_TRIMS
               if (trim, 1) in frequencies and (trim, 31) in frequencies}
    for trim, spread in spreads.items():
        found.append((f"spread_t{trim}_pct", spread))
    if len(spreads) == len(SPREAD_TRIMS):
        found.append(("spread_min_pct", min(spreads.values())))
        found.append(("spread_max_pct", max(spreads.values())))

    middle = {dac: hz for (trim, dac), hz in frequencies.items() if trim == MIDDLE}
    if MIDDLE in middle and 1 in middle and 31 in middle:
        centre = 100 * (triangle_mean(middle) / middle[MIDDLE] - 1)
        found.append(("centre_signed_pct", centre))
        found.append(("centre_pct", abs(centre)))

    if 1 in middle and 31 in middle:
        mean = relative_step(middle[1], middle[31]) / (31 - 1)
        steps = {dac: relative_step(middle[dac], middle[dac + 1]) / mean
                 for dac in sorted(middle) if dac + 1 in middle}
        for dac, ratio in steps.items():
            found.append((f"step_{dac}_{dac + 1}_ratio", ratio))
        if steps and mean != 0:
            found.append(("step_min_ratio", min(steps.values())))
            found.append(("step_min_code", min(steps, key=lambda dac: (steps[dac], dac))))
            found.append(("step_max_ratio", max(steps.values())))
            found.append(("step_max_code", max(steps, key=lambda dac: (steps[dac], -dac))))
    return found


def chosen_runs(every, choice):
    """The runs of the bench, every DAC code at trim code 16 added for 'all', or the pairs 'trim:dac,...' alone.

    The make targets outside sign-off choose through the environment, since signoff passes a bench no arguments.
    """
    if every or choice == "all":
        return RUNS + [(MIDDLE, dac) for dac in DAC_CODES if (MIDDLE, dac) not in RUNS]
    if not choice:
        return RUNS
    runs = []
    for word in choice.split(","):
        try:
            trim, dac = (int(part) for part in word.split(":"))
        except ValueError:
            raise SweepError(f"PEARC_SSC_RUNS holds {word!r}, not trim:dac")
        if trim not in trim_search.CODES or dac not in DAC_CODES:
            raise SweepError(f"PEARC_SSC_RUNS holds {word!r}, outside the codes")
        runs.append((trim, dac))
    return runs


def read_table(path):
    """Frequencies in MHz by trim and DAC code, one 'trim dac frequency' a line, in any order."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if len(words) != 3:
                raise ValueError
            trim, dac, megahertz = int(words[0]), int(words[1]), float(words[2])
        except ValueError:
            raise SweepError(f"{path}:{number} is not 'trim dac frequency': {line!r}")
        if trim not in trim_search.CODES or dac not in DAC_CODES or (trim, dac) in table:
            raise SweepError(f"{path}:{number} is not a new pair of codes: {line!r}")
        if not (math.isfinite(megahertz) and megahertz > 0):
            raise SweepError(f"{path}:{number} has no positive frequency: {line!r}")
        table[(trim, dac)] = megahertz * 1e6
    if not table:
        raise SweepError(f"{path} holds no frequency")
    return table


def run(trim, dac, header, netlist, root, place):
    """Core frequency at one pair of codes, or None where the core gives too few cycles even in the longer run."""
    folder = place / f"ssc_{label(trim, dac)}"
    folder.mkdir(exist_ok=True)
    for stop in STOPS:
        deck, wave = folder / "run.spice", folder / "run.txt"
        deck.write_text(RUN_DECK.format(trim=trim, dac=dac, header=header, netlist=netlist, root=root, wave=wave,
                                        stop=stop))
        trim_search.ngspice(deck, folder, f"at trim code {trim} and DAC code {dac}")
        times, enable, difference = clockwave.read(wave)
        start = clockwave.enable_edges(times, enable, max(enable))[0][0] + SETTLE
        try:
            return trim_search.core_frequency(times, difference, start)
        except trim_search.ShortSweep:
            continue
    print(f"ssc: no steady oscillation at trim code {trim} and DAC code {dac}", file=sys.stderr)
    return None


def simulated(runs):
    try:
        header, netlist, place = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise SweepError(f"{missing} is not set; run this bench through signoff")
    place, root = Path(place).resolve(), Path(__file__).resolve().parent.parent
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {pair: pool.submit(run, *pair, header, netlist, root, place) for pair in runs}
        try:
            found = {pair: job.result() for pair, job in jobs.items()}
        except BaseException:
            for job in jobs.values():
                job.cancel()
            raise
    table = place / "ssc_table.txt"
    table.write_text("".join(f"{trim} {dac} {hz / 1e6:.6f}\n" for (trim, dac), hz in sorted(found.items()) if hz))
    return {pair: hz for pair, hz in found.items() if hz}


def main(arguments):
    parser = argparse.ArgumentParser(description="load shunt DAC sweep on the core with its converter load")
    parser.add_argument("--table", help="take the frequencies from a table of trim code, DAC code and MHz")
    parser.add_argument("--all", action="store_true",
                        help="run every DAC code at trim code 16 as well, a sweep too long for sign-off")
    options = parser.parse_args(arguments)
    try:
        if options.table:
            frequencies = read_table(options.table)
        else:
            frequencies = simulated(chosen_runs(options.all, os.environ.get("PEARC_SSC_RUNS", "")))
        for name, value in figures(frequencies):
            clockwave.say(name, value)
    except (SweepError, clockwave.WaveError) as error:
        print(f"ssc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
