import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockwave  # noqa: E402

TARGET_HZ = 400e6
CODES = range(32)

DECK = """pearc trim code {code}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/pearc.spice"
.include "{root}/benches/fixture.spice"
.param t_on=2n t_off=1u
.param code={code}

.control
save v(clk_out) v(en) v(vdd)
tran 10p 46n 0 10p
wrdata {wave} v(clk_out) v(en) v(vdd)
.endc
.end
"""


class SearchError(Exception):
    pass


def search(frequency):
    """Binary search from the top bit for the highest code still at or above the target, then its neighbours.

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
    candidates = [k for k in (code - 1, code, code + 1) if k in CODES]
    best = min(candidates, key=lambda k: (abs(at(k) - TARGET_HZ), k))
    for code in (0, 1, 31, best - 1, best + 1):
        if code in CODES:
            at(code)
    return best, seen


def half_step(seen):
    """Half the widest step between adjacent codes visited, as a share of their midpoint frequency."""
    steps = [(seen[k] - seen[k + 1]) / (seen[k] + seen[k + 1]) for k in sorted(seen) if k + 1 in seen]
    if not steps:
        raise SearchError("no two adjacent codes were visited")
    return max(steps)


def report(best, seen):
    if any(seen[k] <= seen[k + 1] for k in sorted(seen) if k + 1 in seen):
        raise SearchError("frequency does not fall with the code: " +
                          " ".join(f"{k}:{seen[k] / 1e6:.1f}" for k in sorted(seen)))
    clockwave.say("code", best)
    clockwave.say("freq_mhz", seen[best] / 1e6)
    clockwave.say("freq_code0_mhz", seen[0] / 1e6)
    clockwave.say("freq_code31_mhz", seen[31] / 1e6)
    clockwave.say("span", seen[0] / seen[31])
    clockwave.say("half_step_pct", 100 * half_step(seen))
    clockwave.say("error_pct", 100 * abs(seen[best] - TARGET_HZ) / TARGET_HZ)


def read_table(path):
    """Frequencies in MHz against codes, one 'code frequency' pair a line, in any order."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path} is missing")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            code, mhz = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise SearchError(f"{path}:{number} is not 'code frequency': {line!r}")
        if len(words) != 2 or code not in CODES or code in table or not mhz > 0:
            raise SearchError(f"{path}:{number} is not a new code with a positive frequency: {line!r}")
        table[code] = mhz * 1e6
    return table


def from_table(table):
    def frequency(code):
        if code not in table:
            raise SearchError(f"the table has no code {code}")
        return table[code]
    return frequency


def simulated():
    """Each code is one ngspice run of the whole macro, with the models and cells that signoff supplies."""
    try:
        header, netlist, place = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise SearchError(f"{missing} is not set; run this bench through signoff")
    place, root = Path(place), Path(__file__).resolve().parent.parent

    def frequency(code):
        deck, wave = place / f"trim_{code}.spice", place / f"trim_{code}.txt"
        deck.write_text(DECK.format(code=code, header=header, netlist=netlist, root=root, wave=wave))
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=place, capture_output=True, text=True)
        (place / f"trim_{code}.log").write_text(run.stdout + run.stderr)
        if run.returncode or "error" in (run.stdout + run.stderr).lower().replace("errors: 0", ""):
            raise SearchError(f"ngspice failed at code {code}; see {place / f'trim_{code}.log'}")
        times, clock, enable, supply = clockwave.read(wave)
        vdd = supply[0]
        return clockwave.frequency(times, clock, vdd, clockwave.enable_edges(times, enable, vdd)[0][0])
    return frequency


def main(arguments):
    parser = argparse.ArgumentParser(description="trim code search against 400 MHz")
    parser.add_argument("--table", help="take frequencies from a table of codes and MHz instead of simulating")
    options = parser.parse_args(arguments)
    try:
        frequency = from_table(read_table(options.table)) if options.table else simulated()
        report(*search(frequency))
    except (SearchError, clockwave.WaveError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
