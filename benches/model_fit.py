import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockwave  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "benches" / "model_clock.sv", ROOT / "model" / "pearc_model.sv", ROOT / "rtl" / "pearc_testmode.sv"]

FIT_CODES = (0, 31)
BITS = 5
ARRAY_CODES = (0,) + tuple(1 << bit for bit in range(BITS))
TEMPERATURES = (-40, -15, 10, 27, 50, 75, 100, 125)
LOAD_DROP = 0.3
AC_FREQUENCY = 400e6
SETTLE = 16e-9
MIN_CYCLES = 8
MODEL_CYCLES = 2000
KEYS = ("r0", "alpha", "beta", "c_fixed") + tuple(f"c_bit{bit}" for bit in range(BITS)) + \
       ("mirror", "v_l", "t_d", "temperature", "tail_current")

RESISTOR_DECK = """pearc load resistor
.include "{header}"
vtop top 0 {{vdd}}
vload top middle 0
xload middle bottom 0 {model} {parameters}
vbottom bottom 0 {{vdd-{drop}}}

.control
set num_threads=1
foreach temperature {temperatures}
option temp=$temperature
op
let resistance = {drop} / i(vload)
echo "temperature $temperature"
print resistance
end
.endc
.end
"""

# The p side is held mid-ramp: M1 off with its drain at vdd, s_n held by M2, which carries both tails, and
# s_p level with s_n. ac drives s_p alone, so the admittance is that of the ramping node with the other held.
ARRAY_DECK = """pearc array code {code}
.include "{header}"
.include "{probe}"
.include "{root}/benches/sources.spice"
.param code={code}

ven_core en_core 0 {{vdd}}
xosc vdd 0 ibias en_core trim4 trim3 trim2 trim1 trim0 drn_p drn_n s_p s_n pearc_osc_probe
vdrn_p drn_p 0 {{vdd}}
chold_drn_n drn_n 0 1
chold_s_n s_n 0 1
eramp follow s_n ramp 0 1
vsense follow s_p 0
vramp ramp 0 dc 0 ac 1

.control
set num_threads=1
op
let tail = i(vsense)
print tail
ac lin 1 {frequency} {frequency}
wrdata {table} i(vsense)
.endc
.end
"""

MACRO_DECK = """pearc model check code {code}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/pearc.spice"
.include "{root}/benches/fixture.spice"
.param t_on=2n t_off=1u
.param code={code}

.control
set num_threads=1
save v(clk_out) v(en) v(vdd)
tran 10p 60n 0 10p
wrdata {wave} v(clk_out) v(en) v(vdd)
.endc
.end
"""


class FitError(Exception):
    pass


# netlist

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FitError(f"a continuation line opens the netlist: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(text, name):
    """Header words and body lines of one subcircuit."""
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == name]
    if len(starts) != 1:
        raise FitError(f"the netlist holds {len(starts)} subcircuits named {name}")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise FitError(f"subcircuit {name} has no .ends")
    return lines[start].split(), lines[start + 1:end]


def load_resistor(text, cell="pearc_osc"):
    """Model and parameters of the load between vdd and drn_p, a three-terminal kit poly resistor."""
    found = []
    for line in subckt(text, cell)[1]:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) == 4 and nodes[3].startswith("sky130_fd_pr__res_") and {nodes[0], nodes[1]} == {"vdd", "drn_p"}:
            found.append((nodes[3], [word for word in words[1:] if "=" in word]))
    if len(found) != 1:
        raise FitError(f"{cell} holds {len(found)} kit resistors between vdd and drn_p, not one")
    model, parameters = found[0]
    values = {}
    for word in parameters:
        key, _, value = word.partition("=")
        values[key.lower()] = value
    if "l" not in values:
        raise FitError(f"the load {model} has no length")
    for key, value in values.items():
        try:
            if not float(value) > 0:
                raise ValueError
        except ValueError:
            raise FitError(f"the load's {key} is not a positive number: {value!r}")
    return model, values


def probe_subckt(text, cell="pearc_osc", name="pearc_osc_probe"):
    """A copy of the extracted core with its source nodes s_p and s_n brought out as the last two ports."""
    header, body = subckt(text, cell)
    nets = {word for line in body for word in line.split()[1:] if "=" not in word}
    for net in ("s_p", "s_n"):
        if net not in nets:
            raise FitError(f"{cell} has no net {net}")
        if net in header:
            raise FitError(f"{cell} already has a port {net}")
    parameters = [word for word in header[2:] if "=" in word]
    ports = [word for word in header[2:] if "=" not in word]
    return "\n".join([" ".join([".subckt", name] + ports + ["s_p", "s_n"] + parameters)] + body +
                     [f".ends {name}"]) + "\n"


# resistor

def read_resistances(text):
    """Temperature and resistance pairs from a log of the resistor deck, in the order run."""
    points, temperature = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["temperature"]:
            if temperature is not None or len(words) != 2:
                raise FitError(f"unpaired temperature line: {line.strip()!r}")
            try:
                temperature = float(words[1])
            except ValueError:
                raise FitError(f"the temperature is not a number: {line.strip()!r}")
        elif words[:2] == ["resistance", "="]:
            if temperature is None or len(words) != 3:
                raise FitError(f"a resistance without its temperature: {line.strip()!r}")
            try:
                points.append((temperature, float(words[2])))
            except ValueError:
                raise FitError(f"the resistance is not a number: {line.strip()!r}")
            temperature = None
    if temperature is not None:
        raise FitError(f"no resistance at {temperature:g} C")
    return points


def quadratic_fit(points):
    """R0, alpha and beta of R = R0 (1 + alpha d + beta d^2), d = T - 27 C, by least squares."""
    if len({t for t, _ in points}) < 3:
        raise FitError(f"{len({t for t, _ in points})} distinct temperatures; a quadratic needs three")
    if any(not r > 0 for _, r in points):
        raise FitError("a resistance is not positive")
    rows = [[1.0, t - 27.0, (t - 27.0) ** 2] for t, _ in points]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] +
              [sum(row[i] * r for row, (_, r) in zip(rows, points))] for i in range(3)]
    for pivot in range(3):
        best = max(range(pivot, 3), key=lambda k: abs(normal[k][pivot]))
        normal[pivot], normal[best] = normal[best], normal[pivot]
        for k in range(3):
            if k != pivot:
                scale = normal[k][pivot] / normal[pivot][pivot]
                normal[k] = [a - scale * b for a, b in zip(normal[k], normal[pivot])]
    c0, c1, c2 = (normal[k][3] / normal[k][k] for k in range(3))
    return c0, c1 / c0, c2 / c0


def resistance(parameters, temperature):
    delta = temperature - 27.0
    return parameters["r0"] * (1 + parameters["alpha"] * delta + parameters["beta"] * delta * delta)


# array

def read_admittance(path):
    """Frequency and the complex current per volt, one 'frequency real imaginary' row a line of an ac wrdata."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise FitError(f"{path}:{number} is not a row of numbers: {line[:60]!r}")
        if len(values) != 3 or not values[0] > 0:
            raise FitError(f"{path}:{number} is not 'frequency real imaginary': {line[:60]!r}")
        rows.append((values[0], complex(values[1], values[2])))
    if not rows:
        raise FitError(f"{path} holds no rows")
    return rows


def capacitance(rows, frequency=AC_FREQUENCY):
    """Capacitance in F from the imaginary part of the admittance at the given frequency."""
    match = [y for f, y in rows if abs(f - frequency) <= 1e-6 * frequency]
    if len(match) != 1:
        raise FitError(f"{len(match)} rows at {frequency / 1e6:g} MHz")
    farads = match[0].imag / (2 * math.pi * frequency)
    if not farads > 0:
        raise FitError(f"the admittance at {frequency / 1e6:g} MHz is not capacitive: {match[0]}")
    return farads


def array_parts(by_code):
    """Fixed part (code 0) and each bit's part (code 2^k less code 0) from capacitances by code."""
    missing = [code for code in ARRAY_CODES if code not in by_code]
    if missing:
        raise FitError(f"no capacitance at code {missing[0]}")
    bits = [by_code[1 << bit] - by_code[0] for bit in range(BITS)]
    small = [bit for bit, farads in enumerate(bits) if not farads > 0]
    if small:
        raise FitError(f"bit {small[0]} adds {bits[small[0]] * 1e15:.3f} fF")
    return by_code[0], bits


def read_printed(text, name):
    """The value of one 'name = number' line of an ngspice log."""
    values = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [name, "="]:
            try:
                values.append(float(words[2]))
            except (IndexError, ValueError):
                raise FitError(f"{name} is not a number: {line.strip()!r}")
    if len(values) != 1:
        raise FitError(f"{len(values)} values of {name} in the log")
    return values[0]


# limit and delay

def capacitance_at(parameters, code):
    return parameters["c_fixed"] + sum(parameters[f"c_bit{bit}"] for bit in range(BITS) if code >> bit & 1)


def solve_limit(parameters, period_low, period_high):
    """v_l (at 27 C) and t_d such that the model's period is exact at codes 0 and 31.

    T = 2 C (4 I R - V_L) / I + 2 t_d is affine in C, so the two codes give its slope and offset.
    """
    if not 0 < period_low < period_high:
        raise FitError(f"code 31 must be slower than code 0: {period_low:.4e} s and {period_high:.4e} s")
    low, high = capacitance_at(parameters, FIT_CODES[0]), capacitance_at(parameters, FIT_CODES[1])
    if not high > low:
        raise FitError("the array at code 31 is not larger than at code 0")
    current = parameters["tail_current"]
    if not current > 0:
        raise FitError("the tail current is not positive")
    slope = (period_high - period_low) / (high - low)
    limit = 4 * current * resistance(parameters, parameters["temperature"]) - slope * current / 2
    t_d = (period_low - slope * low) / 2
    return limit * 300.15 / (parameters["temperature"] + 273.15), t_d


# agreement

def error_figure(model, transistors):
    """Largest |f_model - f_transistors| / f_transistors in percent, and its code (the lower on a tie)."""
    if not transistors or set(model) != set(transistors):
        raise FitError(f"the model has codes {sorted(model)} and the transistors {sorted(transistors)}")
    if any(not f > 0 for f in list(model.values()) + list(transistors.values())):
        raise FitError("a frequency is not positive")
    errors = {code: 100 * abs(model[code] - transistors[code]) / transistors[code] for code in transistors}
    worst = max(sorted(errors), key=lambda code: errors[code])
    return errors[worst], worst


def plusargs(parameters):
    """The model's run-time parameters, one plusarg a line."""
    missing = [key for key in KEYS if key != "tail_current" and key not in parameters]
    if missing:
        raise FitError(f"no parameter {missing[0]}")
    return [f"+pearc_{key}={parameters[key]:.9g}" for key in KEYS if key != "tail_current"]


def read_frequency(text):
    found = [line for line in text.splitlines() if line.startswith("frequency = ")]
    if len(found) != 1:
        raise FitError(f"{len(found)} frequency lines from the model bench")
    try:
        hertz = float(found[0].split(" = ")[1])
    except ValueError:
        raise FitError(f"the model's frequency is not a number: {found[0]!r}")
    if not hertz > 0:
        raise FitError(f"the model's frequency is {hertz}")
    return hertz


def clock_frequency(times, clock, enable, supply):
    """clk_out frequency over every whole cycle from SETTLE after en rises to the end."""
    vdd = supply[0]
    start = clockwave.enable_edges(times, enable, vdd)[0][0] + SETTLE
    edges = [t for t in clockwave.crossings(times, clock, vdd / 2, True) if t > start]
    if len(edges) < MIN_CYCLES + 1:
        raise FitError(f"only {len(edges)} rising edges of clk_out after {start * 1e9:.2f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# simulation runs

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_IBIAS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"{missing[0]} is not set; run this bench through signoff")
    try:
        temperature, ibias = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_IBIAS"])
    except ValueError:
        raise FitError("SIGNOFF_TEMP or SIGNOFF_IBIAS is not a number")
    if not ibias > 0:
        raise FitError(f"SIGNOFF_IBIAS is {ibias}")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), temperature, ibias


def ngspice(deck, what):
    return clockwave.run_checked(["ngspice", "-b", deck.resolve()], deck.parent, deck.with_suffix(".log"),
                                 f"ngspice {what}")


def folder(place, name):
    path = place / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_resistor(place, header, netlist):
    model, values = load_resistor(netlist.read_text())
    deck = folder(place, "resistor") / "resistor.spice"
    deck.write_text(RESISTOR_DECK.format(header=header, model=model, drop=LOAD_DROP,
                                         parameters=" ".join(f"{key}={value}" for key, value in values.items()),
                                         temperatures=" ".join(str(t) for t in TEMPERATURES)))
    points = read_resistances(ngspice(deck, "on the load resistor"))
    if sorted(t for t, _ in points) != sorted(TEMPERATURES):
        raise FitError(f"the resistor runs gave temperatures {[t for t, _ in points]}")
    return quadratic_fit(points)


def run_array(place, header, probe, code):
    run = folder(place, f"array_{code}")
    deck, table = run / "array.spice", run / "array.txt"
    deck.write_text(ARRAY_DECK.format(code=code, header=header, probe=probe, root=ROOT, table=table,
                                      frequency=AC_FREQUENCY))
    log = ngspice(deck, f"on the array at code {code}")
    return capacitance(read_admittance(table)), read_printed(log, "tail")


def run_macro(place, header, netlist, code):
    run = folder(place, f"macro_{code}")
    deck, wave = run / "macro.spice", run / "macro.txt"
    deck.write_text(MACRO_DECK.format(code=code, header=header, netlist=netlist, root=ROOT, wave=wave))
    ngspice(deck, f"on the whole macro at code {code}")
    try:
        return clock_frequency(*clockwave.read(wave))
    except clockwave.WaveError as error:
        raise FitError(f"code {code}: {error}")


def simulate(place: Path, workers: int, codes=()):
    """Parameters of the model and the whole macro's clk_out frequency at codes 0, 31 and any others asked for.

    Every run has a folder of its own under place, and at most workers of them run at once.
    """
    header, netlist, temperature, ibias = environment()
    place = Path(place).resolve()
    place.mkdir(parents=True, exist_ok=True)
    probe = place / "pearc_osc_probe.spice"
    probe.write_text(probe_subckt(netlist.read_text()))
    macro_codes = sorted(set(FIT_CODES) | set(codes))
    with ThreadPoolExecutor(max_workers=max(1, min(workers, 4))) as pool:
        macros = {code: pool.submit(run_macro, place, header, netlist, code) for code in macro_codes}
        arrays = {code: pool.submit(run_array, place, header, probe, code) for code in ARRAY_CODES}
        resistor = pool.submit(run_resistor, place, header, netlist)
        runs = list(macros.values()) + list(arrays.values()) + [resistor]
        try:
            frequencies = {code: run.result() for code, run in macros.items()}
            array = {code: run.result() for code, run in arrays.items()}
            r0, alpha, beta = resistor.result()
        except BaseException:
            for run in runs:
                run.cancel()
            raise
    c_fixed, bits = array_parts({code: farads for code, (farads, _) in array.items()})
    tail = array[0][1]
    if not tail > 0:
        raise FitError(f"the tail current at code 0 is {tail} A")
    parameters = {"r0": r0, "alpha": alpha, "beta": beta, "c_fixed": c_fixed,
                  **{f"c_bit{bit}": farads for bit, farads in enumerate(bits)},
                  "mirror": tail / ibias, "temperature": temperature, "tail_current": tail}
    parameters["v_l"], parameters["t_d"] = solve_limit(parameters, 1 / frequencies[FIT_CODES[0]],
                                                       1 / frequencies[FIT_CODES[1]])
    return {key: parameters[key] for key in KEYS}, frequencies


def extract(place: Path, workers: int) -> dict:
    """Parameters of the real-number model at the corner under test, from block simulations in folders under place.

    Keys: r0, alpha, beta, c_fixed, c_bit0 to c_bit4, mirror, v_l, t_d, temperature, tail_current (SI units,
    degrees C). R0, alpha and beta come from the drawn load alone over -40 to 125 C, the capacitances from an ac
    run of the core held mid-ramp, the tail current from the same run's operating point, and v_l and t_d from the
    whole macro at codes 0 and 31.
    """
    return simulate(place, workers)[0]


def model_frequency(parameters: dict, code: int, place: Path) -> float:
    """Frequency in Hz of the model's clk_out at a trim code, from Icarus, with ibias at tail_current / mirror."""
    if code not in range(1 << BITS):
        raise FitError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
    place = Path(place).resolve()
    place.mkdir(parents=True, exist_ok=True)
    program = place / "model_clock.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in MODEL_SOURCES],
                           capture_output=True, text=True)
    if build.returncode:
        raise FitError(f"iverilog failed: {(build.stdout + build.stderr).strip()}")
    ibias = parameters["tail_current"] / parameters["mirror"]
    run = subprocess.run(["vvp", "-n", str(program), f"+code={code}", f"+ibias={ibias:.9g}",
                          f"+cycles={MODEL_CYCLES}"] + plusargs(parameters), cwd=place, capture_output=True, text=True)
    (place / f"model_{code}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise FitError(f"vvp failed at code {code}: {(run.stdout + run.stderr).strip()[-300:]}")
    return read_frequency(run.stdout)
