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

BITS = 5
FIT_CODES = (0,) + tuple(1 << bit for bit in range(BITS)) + (31,)
CHECK_CODES = (3, 7, 12, 15, 23, 24, 27)
# The second current runs the fit's ends and one single bit at ibias 10% above nominal, and the check runs code
# 16 at 10% below and above, so that no check shares a run with the fit.
SECOND = 1.1
SECOND_CODES = (0, 8, 31)
CHECK_BIAS_CODE = 16
CHECK_BIAS = (0.9, 1.1)
TEMPERATURES = (-40, -15, 10, 27, 50, 75, 100, 125)
LOAD_DROP = 0.3
SETTLE = 16e-9
CORE_STOP = 50e-9
MIN_CYCLES = 8
CORE_PERIODS = 4
MODEL_CYCLES = 2000
CURVATURE_STEPS = 400
KEYS = ("r0", "alpha", "beta", "c_fixed") + tuple(f"c_bit{bit}" for bit in range(BITS)) + \
       ("mirror", "loss", "curvature", "t_d", "exponent", "fit_current", "temperature")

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

# The p side is held as at mid-ramp, with its drain at vdd and M1 nearly off, and s_p is tied to s_n through a
# zero-volt source, which then carries the tail current of the p side.
TAIL_DECK = """pearc tail current
.include "{header}"
.include "{probe}"
.include "{root}/benches/sources.spice"
.param code=0

ven_core en_core 0 {{vdd}}
xosc vdd 0 ibias en_core trim4 trim3 trim2 trim1 trim0 drn_p drn_n s_p s_n pearc_osc_probe
vdrn_p drn_p 0 {{vdd}}
chold_drn_n drn_n 0 1
chold_s_n s_n 0 1
vsense s_n s_p 0

.control
set num_threads=1
op
let tail = i(vsense)
print tail
.endc
.end
"""

CORE_DECK = """pearc model core code {code} bias {scale}
.include "{header}"
.include "{netlist}"
.include "{root}/benches/trim_core.spice"
.param code={code}
.param ibias_scale={scale}

.control
set num_threads=1
save v(en_core) v(drn_p) v(drn_n) v(xosc.s_p) v(xosc.s_n)
tran 5p {stop} 0 5p
let difference = v(drn_p) - v(drn_n)
let capacitor = v(xosc.s_p) - v(xosc.s_n)
wrdata {wave} v(en_core) difference capacitor
.endc
.end
"""

MACRO_DECK = """pearc model check code {code} bias {scale}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/pearc.spice"
.include "{root}/benches/fixture.spice"
.param t_on=2n t_off=1u
.param code={code}
.param ibias_scale={scale}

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


# core waveform

def core_waveform(times, enable, difference, capacitor):
    """Period, capacitor swing and capacitor slope at mid-swing of the core, over every whole period from SETTLE
    after en_core rises.

    The swing is the peak-to-peak of v(s_p) - v(s_n). The slope is taken where the capacitor voltage crosses the
    middle of its swing, as the difference over a hundredth of a period on either side.
    """
    start = clockwave.enable_edges(times, enable, max(enable))[0][0] + SETTLE
    edges = [t for t in clockwave.crossings(times, difference, 0.0, True) if t > start]
    if len(edges) < CORE_PERIODS + 1:
        raise FitError(f"only {len(edges)} rising crossings of the drains after {start * 1e9:.2f} ns")
    first, last = edges[0], edges[-1]
    period = (last - first) / (len(edges) - 1)
    inside = [v for t, v in zip(times, capacitor) if first <= t <= last]
    high, low = max(inside), min(inside)
    middle = (high + low) / 2
    step = period / 100

    def at(t):
        k = next(k for k in range(1, len(times)) if times[k] >= t)
        share = (t - times[k - 1]) / (times[k] - times[k - 1])
        return capacitor[k - 1] + share * (capacitor[k] - capacitor[k - 1])

    slopes = [abs(at(t + step) - at(t - step)) / (2 * step)
              for rising in (True, False) for t in clockwave.crossings(times, capacitor, middle, rising)
              if first <= t - step and t + step <= last]
    if not slopes:
        raise FitError("the capacitor voltage does not cross the middle of its swing")
    return period, high - low, sum(slopes) / len(slopes)


# fit

def capacitance_at(parameters, code):
    return parameters["c_fixed"] + sum(parameters[f"c_bit{bit}"] for bit in range(BITS) if code >> bit & 1)


def model_period(parameters, code, ibias):
    """The model's period in s at a trim code and bias current, as model/pearc_model.sv computes it."""
    capacitance = capacitance_at(parameters, code)
    current = parameters["mirror"] * ibias
    swing = 4 * current * resistance(parameters, parameters["temperature"]) * \
        (1 - parameters["loss"] - parameters["curvature"] * (capacitance - parameters["c_fixed"])) * \
        (current / parameters["fit_current"]) ** (parameters["exponent"] - 1)
    return 2 * capacitance * swing / current + 2 * parameters["t_d"]


def added_capacitance(period, resistance, c_fixed, loss, curvature, t_d):
    """Capacitance x above C(0) that gives the period at the fit current, the smaller root of
    8 R (C0 + x) (1 - loss - curvature x) + 2 t_d = period, or None where there is none."""
    a = 8 * resistance * curvature
    b = 8 * resistance * (1 - loss - curvature * c_fixed)
    c = period - 8 * resistance * c_fixed * (1 - loss) - 2 * t_d
    disc = b * b - 4 * a * c
    if disc < 0 or b <= 0:
        return None
    return 2 * c / (b + math.sqrt(disc))


def fit(runs, resistance, current):
    """Parameters of the model's period from core runs, {(code, ibias scale): (period, swing, slope)}.

    Code 0 at the fit current sets C(0) = I / slope, loss = 1 - swing / 4IR and t_d = T/2 - swing / slope. Each
    single-bit code then gives its bit, and code 31 the curvature. The runs at the second current give the swing's
    exponent in I. Returns c_fixed, c_bit0 to c_bit4, loss, curvature, t_d and exponent.
    """
    needed = [(code, 1.0) for code in FIT_CODES] + [(code, SECOND) for code in SECOND_CODES]
    missing = [key for key in needed if key not in runs]
    if missing:
        raise FitError(f"no core run at code {missing[0][0]} with ibias times {missing[0][1]:g}")
    if not resistance > 0 or not current > 0:
        raise FitError(f"the load is {resistance} Ohm and the tail {current} A")
    if any(not value > 0 for key in needed for value in runs[key]):
        raise FitError("a period, swing or slope is not positive")
    period, swing, slope = runs[(0, 1.0)]
    swing_ideal = 4 * current * resistance
    found = {"c_fixed": current / slope, "loss": 1 - swing / swing_ideal, "t_d": period / 2 - swing / slope}
    if not 0 <= found["loss"] < 1:
        raise FitError(f"V_L is {swing_ideal - swing:.4f} V, outside 0 to 4IR ({swing_ideal:.4f} V)")
    if found["t_d"] < 0:
        raise FitError(f"t_d is {found['t_d'] * 1e12:.1f} ps, negative")
    periods = {code: runs[(code, 1.0)][0] for code in FIT_CODES}

    def bits(curvature):
        return [added_capacitance(periods[1 << bit], resistance, found["c_fixed"], found["loss"], curvature,
                                  found["t_d"]) for bit in range(BITS)]

    def excess(curvature):
        added = bits(curvature)
        if None in added:
            return None
        total = found["c_fixed"] + sum(added)
        return 8 * resistance * total * (1 - found["loss"] - curvature * sum(added)) + 2 * found["t_d"] - periods[31]

    start = excess(0.0)
    if start is None or start <= 0:
        raise FitError("the period at code 31 is not below the sum of the single bits, so the curvature is negative")
    # The swing share must stay positive at code 31, which bounds the curvature.
    top = (1 - found["loss"]) / sum(bits(0.0))
    low = 0.0
    for step in range(1, CURVATURE_STEPS + 1):
        high = top * step / CURVATURE_STEPS
        value = excess(high)
        if value is not None and value <= 0:
            break
        if value is not None:
            low = high
    else:
        raise FitError("no curvature below the swing's collapse gives the period at code 31")
    for _ in range(100):
        middle = (low + high) / 2
        value = excess(middle)
        if value is not None and value > 0:
            low = middle
        else:
            high = middle
    found["curvature"] = (low + high) / 2
    for bit, farads in enumerate(bits(found["curvature"])):
        if farads is None or not farads > 0:
            raise FitError(f"bit {bit} gives no positive capacitance")
        found[f"c_bit{bit}"] = farads

    shares = []
    for code in SECOND_CODES:
        ratio = (runs[(code, SECOND)][0] - 2 * found["t_d"]) / (periods[code] - 2 * found["t_d"])
        if not ratio > 0:
            raise FitError(f"code {code} at the second current runs faster than 2 t_d allows")
        shares.append(math.log(ratio) / math.log(SECOND))
    found["exponent"] = 1 + sum(shares) / len(shares)
    if found["exponent"] < 0:
        raise FitError(f"the swing falls as the tail current rises (exponent {found['exponent']:.3f})")
    return found


def bias_sensitivity(low, nominal, high, span=CHECK_BIAS):
    """Signed frequency change per change of ibias, in %/%, from the frequencies at the two ends of the span."""
    if not min(low, nominal, high) > 0:
        raise FitError("a frequency is not positive")
    return clockwave.sensitivity(low, nominal, high, 100 * span[0], 100 * span[1])


# agreement

def error_figure(model, transistors):
    """Largest |f_model - f_transistors| / f_transistors in percent, and its key (the lower on a tie).

    Keys are codes, or (code, ibias scale) pairs."""
    if not transistors or set(model) != set(transistors):
        raise FitError(f"the model has codes {sorted(model)} and the transistors {sorted(transistors)}")
    if any(not f > 0 for f in list(model.values()) + list(transistors.values())):
        raise FitError("a frequency is not positive")
    errors = {code: 100 * abs(model[code] - transistors[code]) / transistors[code] for code in transistors}
    worst = max(sorted(errors), key=lambda code: errors[code])
    return errors[worst], worst


def plusargs(parameters):
    """The model's run-time parameters, one plusarg a line."""
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise FitError(f"no parameter {missing[0]}")
    return [f"+pearc_{key}={parameters[key]:.9g}" for key in KEYS]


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


def run_tail(place, header, probe):
    deck = folder(place, "tail") / "tail.spice"
    deck.write_text(TAIL_DECK.format(header=header, probe=probe, root=ROOT))
    return read_printed(ngspice(deck, "on the tail"), "tail")


def run_core(place, header, netlist, code, scale):
    run = folder(place, f"core_{code}_{scale:g}")
    deck, wave = run / "core.spice", run / "core.txt"
    deck.write_text(CORE_DECK.format(code=code, scale=scale, header=header, netlist=netlist, root=ROOT, wave=wave,
                                     stop=CORE_STOP))
    ngspice(deck, f"on the core at code {code}, ibias times {scale:g}")
    try:
        return core_waveform(*clockwave.read(wave))
    except clockwave.WaveError as error:
        raise FitError(f"core at code {code}, ibias times {scale:g}: {error}")


def run_macro(place, header, netlist, code, scale=1.0):
    run = folder(place, f"macro_{code}_{scale:g}")
    deck, wave = run / "macro.spice", run / "macro.txt"
    deck.write_text(MACRO_DECK.format(code=code, scale=scale, header=header, netlist=netlist, root=ROOT, wave=wave))
    ngspice(deck, f"on the whole macro at code {code}, ibias times {scale:g}")
    try:
        return clock_frequency(*clockwave.read(wave))
    except clockwave.WaveError as error:
        raise FitError(f"code {code}, ibias times {scale:g}: {error}")


def collect(tasks):
    """Results of the submitted tasks by key, cancelling the rest when one fails."""
    try:
        return {key: task.result() for key, task in tasks.items()}
    except BaseException:
        for task in tasks.values():
            task.cancel()
        raise


def simulate(place: Path, workers: int, checks=()):
    """Block parameters of the model, its core runs, and the whole macro's clk_out frequency at each
    (code, ibias scale) in checks.

    Every run has a folder of its own under place, and at most workers of them run at once. fit_parameters turns
    the first two into the model's parameters.
    """
    header, netlist, temperature, ibias = environment()
    place = Path(place).resolve()
    place.mkdir(parents=True, exist_ok=True)
    probe = place / "pearc_osc_probe.spice"
    probe.write_text(probe_subckt(netlist.read_text()))
    cores = [(code, 1.0) for code in FIT_CODES] + [(code, SECOND) for code in SECOND_CODES]
    with ThreadPoolExecutor(max_workers=max(1, min(workers, 4))) as pool:
        tasks = {("macro", key): pool.submit(run_macro, place, header, netlist, *key) for key in checks}
        tasks.update({("core", key): pool.submit(run_core, place, header, netlist, *key) for key in cores})
        tasks["tail"] = pool.submit(run_tail, place, header, probe)
        tasks["resistor"] = pool.submit(run_resistor, place, header, netlist)
        results = collect(tasks)
    tail = results["tail"]
    if not tail > 0:
        raise FitError(f"the tail current is {tail} A")
    r0, alpha, beta = results["resistor"]
    block = {"r0": r0, "alpha": alpha, "beta": beta, "mirror": tail / ibias, "fit_current": tail,
             "temperature": temperature}
    return block, {key: results[("core", key)] for key in cores}, {key: results[("macro", key)] for key in checks}


def fit_parameters(block, cores):
    """The model's parameters from the block parameters and the core runs that simulate returns."""
    parameters = dict(block)
    parameters.update(fit(cores, resistance(block, block["temperature"]), block["fit_current"]))
    return {key: parameters[key] for key in KEYS}


def extract(place: Path, workers: int) -> dict:
    """Parameters of the real-number model at the corner under test, from block simulations in folders under place.

    Keys: r0, alpha, beta, c_fixed, c_bit0 to c_bit4, mirror, loss, curvature, t_d, exponent, fit_current and
    temperature (SI units, degrees C). R0, alpha and beta come from the drawn load alone over -40 to 125 C, the
    tail current from an operating point of the core, and the rest from core transients at the fit codes and at
    two bias currents.
    """
    return fit_parameters(*simulate(place, workers)[:2])


def compile_model(place: Path) -> Path:
    """The model with its clock bench, compiled by iverilog into place."""
    place = Path(place).resolve()
    place.mkdir(parents=True, exist_ok=True)
    program = place / "model_clock.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in MODEL_SOURCES],
                           capture_output=True, text=True)
    if build.returncode:
        raise FitError(f"iverilog failed: {(build.stdout + build.stderr).strip()}")
    return program


def model_frequency(parameters: dict, code: int, place: Path, scale: float = 1.0, program: Path = None) -> float:
    """Frequency in Hz of the model's clk_out at a trim code, from Icarus, with ibias at scale times the fit's.

    program is the model compiled by compile_model, which is compiled into place when none is given.
    """
    if code not in range(1 << BITS):
        raise FitError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
    place = Path(place).resolve()
    program = program or compile_model(place)
    ibias = scale * parameters["fit_current"] / parameters["mirror"]
    run = subprocess.run(["vvp", "-n", str(program), f"+code={code}", f"+ibias={ibias:.9g}",
                          f"+cycles={MODEL_CYCLES}"] + plusargs(parameters), cwd=place, capture_output=True, text=True)
    (place / f"model_{code}_{scale:g}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise FitError(f"vvp failed at code {code}: {(run.stdout + run.stderr).strip()[-300:]}")
    return read_frequency(run.stdout)
