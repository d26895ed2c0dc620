import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockwave  # noqa: E402

TARGET_HZ = 400e6
CODES = range(32)
WORKERS = 4
SETTLE = 16e-9
PLATES = [f"plate_{side}{bit}" for bit in range(5) for side in "pn"]
# A run that holds too few cycles is repeated once at the longer time, which only a part far below the array's
# range needs, so that such a part is measured rather than lost.
SEARCH_STOPS = (46e-9, 138e-9)
# A sweep run disables the core at one of these times and runs on for DISABLE, so that the plates are seen
# through enable, running and disable. The plates peak within 10 ns of en_core falling.
SWEEP_DISABLES = (40e-9, 100e-9)
DISABLE = 15e-9
# en rises at 2 ns and the clock starts within 12 ns, and the frequency takes 8 rising edges after that, so 9
# periods leave one to spare.
SEARCH_START = 14e-9
SEARCH_CYCLES = 9

SEARCH_DECK = """pearc trim code {code}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/pearc.spice"
.include "{root}/benches/fixture.spice"
.param t_on=2n t_off=1u
.param code={code}

.control
save v(clk_out) v(en) v(vdd)
tran 10p {stop} 0 10p
wrdata {wave} v(clk_out) v(en) v(vdd)
.endc
.end
"""

SWEEP_DECK = """pearc trim sweep code {code}
.include "{header}"
.include "{netlist}"
.include "{root}/benches/trim_core.spice"
.param code={code}
.param t_off={disable}

.control
save v(vdd) v(en_core) v(drn_p) v(drn_n) {plates}
tran 5p {stop} 0 5p
meas tran supply avg v(vdd)
{extremes}
let difference = v(drn_p) - v(drn_n)
wrdata {wave} v(en_core) difference
.endc
.end
"""


class SearchError(Exception):
    pass


class ShortSweep(SearchError):
    pass


def longer_on_short(measure, stops):
    """measure(stop) at each stop time in turn, until one holds enough cycles."""
    for stop in stops[:-1]:
        try:
            return measure(stop)
        except (ShortSweep, clockwave.ShortWave):
            pass
    return measure(stops[-1])


def search_stops(hertz):
    """Stop times of a whole-circuit run at a code whose core runs at hertz in the sweep."""
    if not hertz > 0:
        raise SearchError(f"the sweep gives no frequency to size a run: {hertz!r}")
    first = max(SEARCH_STOPS[0], SEARCH_START + SEARCH_CYCLES / hertz)
    return first, first * SEARCH_STOPS[1] / SEARCH_STOPS[0]


def search(frequency):
    """Binary search from the top bit for the highest code still at or above the target, then the code above it.

    A higher code adds capacitance and lowers the frequency. Returns the best code and every frequency visited.
    """
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = frequency(code)
        return seen[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if at(code | bit) >= TARGET_HZ:
            code |= bit
    candidates = [k for k in (code, code + 1) if k in CODES]
    best = min(candidates, key=lambda k: (abs(at(k) - TARGET_HZ), k))
    return best, seen


def report_search(best, seen):
    clockwave.say("code", best)
    clockwave.say("freq_mhz", seen[best] / 1e6)
    clockwave.say("error_pct", 100 * abs(seen[best] - TARGET_HZ) / TARGET_HZ)


def half_step(frequencies):
    """Half the widest step between adjacent codes, as a share of their midpoint frequency, and the lower code of that pair."""
    steps = {k: (frequencies[k] - frequencies[k + 1]) / (frequencies[k] + frequencies[k + 1])
             for k in sorted(frequencies) if k + 1 in frequencies}
    if not steps:
        raise SearchError("no two adjacent codes")
    worst = max(steps, key=lambda k: (steps[k], -k))
    return steps[worst], worst


def report_sweep(sweep):
    """Figures of the array from every code.

    sweep holds for each code its frequency in Hz, its highest inner-plate voltage, and the furthest that a plate
    goes beyond a rail with that plate's name.
    """
    frequencies = {code: sweep[code][0] for code in CODES}
    rising = [k for k in CODES[:-1] if frequencies[k] <= frequencies[k + 1]]
    if rising:
        raise SearchError("frequency does not fall with the code at " +
                          " ".join(f"{k}:{frequencies[k] / 1e6:.2f}>{k + 1}:{frequencies[k + 1] / 1e6:.2f}" for k in rising))
    step, pair = half_step(frequencies)
    plate_code = max(CODES, key=lambda k: (sweep[k][1], -k))
    clockwave.say("freq_code0_mhz", frequencies[0] / 1e6)
    clockwave.say("freq_code31_mhz", frequencies[31] / 1e6)
    clockwave.say("span", frequencies[0] / frequencies[31])
    clockwave.say("half_step_pct", 100 * step)
    clockwave.say("half_step_code", pair)
    clockwave.say("plate_max_v", sweep[plate_code][1])
    clockwave.say("plate_max_code", plate_code)
    excess_code = max(CODES, key=lambda k: (sweep[k][2], -k))
    clockwave.say("plate_excess_v", sweep[excess_code][2])
    clockwave.say("plate_excess_code", excess_code)
    clockwave.say("plate_excess_bit", int(sweep[excess_code][3][-1]))
    # The plate is a name, so it is printed without an equals sign, which keeps readers of figures from taking it for one.
    print(f"plate_excess_plate {sweep[excess_code][3]}")


def read_rows(path, columns, names=0):
    """Rows of a table by code. The last names columns are kept as words and the others are read as numbers."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != len(columns.split()):
            raise SearchError(f"{path}:{number} is not {columns}: {line!r}")
        try:
            code, values = int(words[0]), [float(word) for word in words[1:len(words) - names]]
        except ValueError:
            raise SearchError(f"{path}:{number} is not {columns}: {line!r}")
        values += words[len(words) - names:]
        if code not in CODES or code in rows or not values[0] > 0:
            raise SearchError(f"{path}:{number} is not a new code with a positive frequency: {line!r}")
        rows[code] = values
    return rows


def read_table(path):
    """Frequencies in MHz against codes, one 'code frequency' pair a line, in any order."""
    return {code: values[0] * 1e6 for code, values in read_rows(path, "'code frequency'").items()}


def read_sweep(path):
    """Every code with its frequency in MHz, its highest inner-plate voltage, the furthest excess beyond a rail and
    the plate that has it, one 'code frequency plate excess worst' a line."""
    columns = "'code frequency plate excess worst'"
    rows = read_rows(path, columns, names=1)
    for code, values in rows.items():
        if values[3] not in PLATES or not all(math.isfinite(value) for value in values[:3]):
            raise SearchError(f"{path}: code {code} is not {columns} with a plate of the array: {values!r}")
    missing = [code for code in CODES if code not in rows]
    if missing:
        raise SearchError(f"{path} has no code {missing[0]}")
    return {code: (values[0] * 1e6, values[1], values[2], values[3]) for code, values in rows.items()}


def from_table(table):
    def frequency(code):
        if code not in table:
            raise SearchError(f"the table has no code {code}")
        return table[code]
    return frequency


def signoff_files():
    try:
        header, netlist, place = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise SearchError(f"{missing} is not set; run this bench through signoff")
    return header, netlist, Path(place).resolve(), Path(__file__).resolve().parent.parent


def ngspice(deck, folder, what):
    clockwave.run_checked(["ngspice", "-b", deck.resolve()], folder, deck.with_suffix(".log"), f"ngspice {what}")


def simulated(sweep):
    """Each code is one ngspice run of the whole macro, with the models and cells that signoff supplies.

    The sweep of every code sizes each run, so that a slow part is run long enough at once.
    """
    header, netlist, place, root = signoff_files()

    def run(code, stop):
        deck, wave = place / f"trim_{code}.spice", place / f"trim_{code}.txt"
        deck.write_text(SEARCH_DECK.format(code=code, header=header, netlist=netlist, root=root, wave=wave,
                                           stop=stop))
        ngspice(deck, place, f"at code {code}")
        times, clock, enable, supply = clockwave.read(wave)
        vdd = supply[0]
        return clockwave.frequency(times, clock, vdd, clockwave.enable_edges(times, enable, vdd)[0][0])

    def frequency(code):
        return longer_on_short(lambda stop: run(code, stop), search_stops(sweep[code][0]))
    return frequency


def core_frequency(times, difference, start, end=math.inf, periods=3):
    """Frequency from the rising zero crossings of the drain difference between start and end, over every whole
    period between them."""
    edges = [t for t in clockwave.crossings(times, difference, 0.0, True) if start < t < end]
    if len(edges) < periods + 1:
        raise ShortSweep(f"only {len(edges)} rising crossings of the drains after {start * 1e9:.2f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def plate_extremes(text):
    """The supply, and the lowest and highest voltage of each inner plate, from the measures in an ngspice log."""
    wanted = ["supply"] + [f"{plate}_{end}" for plate in PLATES for end in ("low", "high")]
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in wanted and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise SearchError(f"the measure of {words[0]} is not a number: {line.strip()!r}")
            if not math.isfinite(found[words[0]]):
                raise SearchError(f"the measure of {words[0]} is not a number: {line.strip()!r}")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SearchError(f"no measure of {missing[0]}")
    return found["supply"], {plate: (found[f"{plate}_low"], found[f"{plate}_high"]) for plate in PLATES}


def plate_excess(extremes, vdd, vss=0.0):
    """The furthest that any plate goes beyond either rail, and that plate.

    The excess of a plate is the larger of its highest voltage less vdd and vss less its lowest voltage, so it is
    negative while the plate stays inside the rails. The first plate in PLATES wins a tie.
    """
    excess = {plate: max(high - vdd, vss - low) for plate, (low, high) in extremes.items()}
    worst = max(PLATES, key=lambda plate: (excess[plate], -PLATES.index(plate)))
    return excess[worst], worst


def sweep_code(code, header, netlist, root, place):
    return longer_on_short(lambda disable: sweep_run(code, header, netlist, root, place, disable), SWEEP_DISABLES)


def sweep_run(code, header, netlist, root, place, disable):
    """Frequency, highest plate, and the furthest excess beyond a rail with its plate, at one code.

    The frequency is taken between the enable and the disable, and the plates over the whole run.
    """
    folder = place / f"sweep_{code}"
    folder.mkdir(exist_ok=True)
    deck, wave = folder / "sweep.spice", folder / "sweep.txt"
    extremes = "\n".join(f"meas tran {plate}_{end} {kind} v(xosc.{plate})"
                         for plate in PLATES for end, kind in (("low", "min"), ("high", "max")))
    deck.write_text(SWEEP_DECK.format(code=code, header=header, netlist=netlist, root=root, wave=wave,
                                      disable=disable, stop=disable + DISABLE,
                                      plates=" ".join(f"v(xosc.{plate})" for plate in PLATES), extremes=extremes))
    ngspice(deck, folder, f"in the sweep at code {code}")
    supply, plates = plate_extremes(deck.with_suffix(".log").read_text())
    excess, worst = plate_excess(plates, supply)
    times, enable, difference = clockwave.read(wave)
    rises, falls = clockwave.enable_edges(times, enable, supply)
    start = rises[0] + SETTLE
    end = next((t for t in falls if t > rises[0]), math.inf)
    return core_frequency(times, difference, start, end), max(high for _, high in plates.values()), excess, worst


def sweep_simulated():
    """Every code on the core and converter, in parallel runs of one folder each, written to one table."""
    header, netlist, place, root = signoff_files()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {code: pool.submit(sweep_code, code, header, netlist, root, place) for code in CODES}
        try:
            results = {code: run.result() for code, run in runs.items()}
        except BaseException:
            for run in runs.values():
                run.cancel()
            raise
    table = place / "trim_sweep.txt"
    table.write_text("".join(f"{code} {hz / 1e6:.6f} {volts:.6f} {excess:.6f} {plate}\n"
                             for code, (hz, volts, excess, plate) in results.items()))
    return table


def main(arguments):
    parser = argparse.ArgumentParser(description="trim code search against 400 MHz and the steps over every code")
    parser.add_argument("--table", help="take the search's frequencies from a table of codes and MHz instead of simulating")
    parser.add_argument("--sweep", help="take every code's frequency and plate voltages from a table instead of simulating")
    options = parser.parse_args(arguments)
    try:
        if options.table or options.sweep:
            if options.table:
                report_search(*search(from_table(read_table(options.table))))
            if options.sweep:
                report_sweep(read_sweep(options.sweep))
        else:
            sweep = read_sweep(sweep_simulated())
            report_sweep(sweep)
            report_search(*search(simulated(sweep)))
    except (SearchError, clockwave.WaveError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
