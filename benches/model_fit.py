import math
import os
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockwave  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "benches" / "model_clock.sv", ROOT / "model" / "pearc_model.sv",
                 ROOT / "rtl" / "pearc_testmode.sv", ROOT / "rtl" / "pearc_ssc.sv"]

BITS = 5
FIT_CODES = (0,) + tuple(1 << bit for bit in range(BITS)) + (31,)
CHECK_CODES = (3, 7, 12, 15, 23, 24, 27)
# The second current runs the fit's ends and one single bit at ibias 10% above nominal, and the check runs code
# 16 at 10% below and above, so that no check shares a run with the fit.
SECOND = 1.1
SECOND_CODES = (0, 8, 31)
CHECK_BIAS_CODE = 16
CHECK_BIAS = (0.9, 1.1)
# Codes 0, 16 and 31 at both ends of the temperature range and at 27 C give the temperature coefficients, and the
# check runs the whole circuit at codes 0 and 31 at 27 C. Each corner runs the two of these that are not its own.
FIT_TEMPERATURES = (-40.0, 27.0, 125.0)
END_CODES = (0, 31)
SCALE_CODE = 16
END_FIT_CODES = (0, SCALE_CODE, 31)
ROOM = 27.0
# The fit takes only a few codes away from the corner's own temperature, so the check runs the whole circuit at
# middle codes at those temperatures too, and at two of them at 75 C, where the laws in temperature interpolate
# across the widest gap between the fit temperatures.
MIDDLE_CODES = (3, 12, 20, 28)
BETWEEN = 75.0
BETWEEN_CODES = (3, 20)
# The load shunt DAC's ends at both ends of the array give the exponents by which the loss and the delay follow R,
# and the check runs the whole circuit at those DAC codes at the middle trim code.
MID_CODE = 16
SWEEP_DACS = (1, 31)
DAC_FIT_TRIMS = (0, 31)
SWEEP_TRIMS = (0, 16, 31)
CHECK_DAC_TRIM = 16
TEMPERATURES = (-40.0, -15.0, 10.0, 27.0, 50.0, 75.0, 100.0, 125.0)
PARTS = ("upper", "lower") + tuple(f"leg{bit}" for bit in range(BITS))
LOAD_DROP = 0.3
SETTLE = 16e-9
# A run's length grows from the first time at trim code 0 to the second at code 31, so that a run at the slow
# corner still holds MIN_CYCLES whole cycles after SETTLE, and the fast codes take less time.
CORE_STOPS = (36e-9, 48e-9)
MACRO_STOPS = (40e-9, 60e-9)
MIN_CYCLES = 6
CORE_PERIODS = 4
MODEL_CYCLES = 2000
CURVATURE_STEPS = 400
# A loss that falls as the load rises fails the fit. The delay may fall as R rises, because each leg that a higher
# code turns on hangs the capacitance of its upper half on the tap, and on the extracted core it does at the fast
# codes. Either one that follows R more steeply than R^2 or 1/R^2 fails.
LOSS_EXPONENTS = (0.0, 2.0)
DELAY_EXPONENTS = (-2.0, 2.0)
DAC_FIT_STEPS = 50
DAC_FIT_DELTA = 1e-4
# The laws in temperature act on the loss, t_d, the mirror and the period's three terms in the bits, ramp, rise and
# bend (see terms).
MOVING = ("mirror", "loss", "t_d", "ramp", "rise", "bend")
LOAD_KEYS = ("r0", "alpha", "beta", "r_upper", "r_lower") + tuple(f"r_leg{bit}" for bit in range(BITS))
KEYS = LOAD_KEYS + ("c_fixed",) + tuple(f"c_bit{bit}" for bit in range(BITS)) + \
       ("mirror", "mirror_tc", "mirror_tc2", "loss", "loss_tc", "loss_tc2", "loss_exponent", "curvature", "t_d",
        "t_d_tc", "t_d_tc2", "ramp_tc", "ramp_tc2", "rise_tc", "rise_tc2", "bend_tc", "bend_tc2", "delay_exponent",
        "exponent", "fit_current", "temperature")

# One core or macro run: trim code, ibias scale, load shunt code, and temperature (None at the corner's own).
Run = namedtuple("Run", "code scale dac temperature", defaults=(1.0, MID_CODE, None))

# The load runs with every leg on, its drain held LOAD_DROP below vdd, so that each part carries a current of the
# order it carries in the core. Every part but the lower one has a zero-volt source of its own from vdd.
LOAD_DECK = """pearc load network
.include "{header}"
vsupply vdd 0 {{vdd}}
vdrain drain 0 {{vdd-{drop}}}
{sources}
{devices}

.control
set num_threads=1
set numdgt=10
foreach temperature {temperatures}
option temp=$temperature
op
{lets}
echo "temperature $temperature"
print {names}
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
xosc {ports} pearc_osc_probe
vdrn_p drn_p 0 {{vdd}}
chold_drn_n drn_n 0 1
chold_s_n s_n 0 1
vsense s_n s_p 0

.control
set num_threads=1
set numdgt=10
foreach temperature {temperatures}
option temp=$temperature
op
let tail = i(vsense)
echo "temperature $temperature"
print tail
end
.endc
.end
"""

CORE_DECK = """pearc model core code {code} bias {scale} dac {dac}
.include "{header}"
.include "{netlist}"
.include "{root}/benches/trim_core.spice"
.param code={code}
.param ibias_scale={scale}
.param ssc_code={dac}

.control
set num_threads=1
{temperature}
save v(en_core) v(drn_p) v(drn_n) v(xosc.s_p) v(xosc.s_n)
tran 5p {stop} 0 5p
let difference = v(drn_p) - v(drn_n)
let capacitor = v(xosc.s_p) - v(xosc.s_n)
wrdata {wave} v(en_core) difference capacitor
.endc
.end
"""

MACRO_DECK = """pearc model check code {code} bias {scale} dac {dac}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/pearc.spice"
.include "{root}/benches/fixture.spice"
.param t_on=2n t_off=1u
.param code={code}
.param ibias_scale={scale}
.param ssc_code={dac}

.control
set num_threads=1
{temperature}
save v(clk_out) v(en) v(vdd)
tran 10p {stop} 0 10p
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


def kit_devices(body):
    """Kit devices of a subcircuit body as (name, nodes, model, parameter words)."""
    found = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 3 or not positional[-1].startswith("sky130_fd_pr__"):
            continue
        found.append((words[0], positional[:-1], positional[-1], [word for word in words[1:] if "=" in word]))
    return found


def reachable(edges, start, avoid):
    """Nodes reached from start over edges, each a pair of nodes, passing through no node in avoid.

    A node in avoid is reached but not passed."""
    seen, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for a, b in edges:
            for here, there in ((a, b), (b, a)):
                if here == node and there not in seen:
                    seen.add(there)
                    if there not in avoid:
                        frontier.append(there)
    return seen


def load_network(text, cell="pearc_osc", side="p"):
    """The load of one drain from the core's netlist, split as the model takes it.

    The load is every kit resistor, and every PMOS between two resistor nodes, on a path from vdd to drn_p (or
    drn_n). The tap is the node nearest vdd that every such path passes. The lower part lies between the tap and
    the drain, each group of devices that joins vdd to the tap through a switch is a leg, and what else joins vdd
    to the tap is the upper part. A leg's bit is the ssc port whose inverter drives its switches' gate.

    Returns the tap, the gate net of each bit, and the devices of each group as (name, nodes, model, parameter
    words) in {"upper": [...], "lower": [...], 0: [...], ..., 4: [...]}.
    """
    header, body = subckt(text, cell)
    drain = f"drn_{side}"
    for port in ["vdd", drain] + [f"ssc{bit}" for bit in reversed(range(BITS))]:
        if port not in header[2:]:
            raise FitError(f"{cell} has no port {port}")
    devices = kit_devices(body)
    resistors = [d for d in devices if d[2].startswith("sky130_fd_pr__res_") and len(d[1]) == 3]
    resistor_nodes = {node for d in resistors for node in d[1][:2]}
    switches = [d for d in devices if d[2].startswith("sky130_fd_pr__pfet_") and len(d[1]) == 4 and
                {d[1][0], d[1][2]} <= resistor_nodes]
    ends = {d[0]: (d[1][0], d[1][1]) for d in resistors}
    ends.update({d[0]: (d[1][0], d[1][2]) for d in switches})
    edges = [pair for pair in ends.values() if pair[0] != pair[1]]
    network = reachable(edges, drain, {"vdd"})
    if "vdd" not in network:
        raise FitError(f"no kit resistor joins vdd to {drain} in {cell}")

    # tap
    cuts = {}
    for node in sorted(network - {drain, "vdd"}):
        side_of_drain = reachable(edges, drain, {node, "vdd"})
        if "vdd" not in side_of_drain:
            cuts[node] = side_of_drain
    if not cuts:
        raise FitError(f"the load of {drain} has no tap that every path to vdd passes")
    tap = max(cuts, key=lambda node: len(cuts[node]))
    lower = cuts[tap]

    # groups
    upper_edges = [pair for pair in edges if not set(pair) <= lower]
    drivers = {f"ssc{bit}": bit for bit in range(BITS)}
    groups, gates = {"upper": [], "lower": []}, {}
    for device in resistors + switches:
        a, b = ends[device[0]]
        if a == b or not {a, b} <= network:
            continue
        if {a, b} <= lower:
            groups["lower"].append(device)
            continue
        inner = {a, b} - {"vdd", tap}
        part = reachable(upper_edges, inner.pop(), {"vdd", tap}) - {"vdd", tap} if inner else set()
        gate_nets = {d[1][1] for d in switches if {d[1][0], d[1][2]} & part}
        if not gate_nets:
            groups["upper"].append(device)
            continue
        if len(gate_nets) != 1:
            raise FitError(f"a leg of {drain} has switches on {len(gate_nets)} gate nets")
        gate = gate_nets.pop()
        bits = {drivers[d[1][1]] for d in devices
                if len(d[1]) == 4 and d[1][1] in drivers and gate in (d[1][0], d[1][2])}
        if len(bits) != 1:
            raise FitError(f"the gate {gate} of a leg of {drain} is driven from {len(bits)} ssc ports")
        bit = bits.pop()
        if gates.setdefault(bit, gate) != gate:
            raise FitError(f"ssc{bit} drives two legs of {drain}")
        groups.setdefault(bit, []).append(device)
    if not groups["upper"]:
        raise FitError(f"the load of {drain} has no upper part beside its legs")
    if sorted(gates) != list(range(BITS)):
        raise FitError(f"the load of {drain} has legs for bits {sorted(gates)}, not 0 to {BITS - 1}")
    return tap, gates, groups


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


def probe_ports(text, cell="pearc_osc"):
    """The nodes of the tail deck for the probe's ports: the core's own by name, vss at ground, then s_p and s_n."""
    ports = [word for word in subckt(text, cell)[0][2:] if "=" not in word]
    return " ".join("0" if port == "vss" else port for port in ports + ["s_p", "s_n"])


# load

def load_deck(header, network, drain="drn_p", drop=LOAD_DROP, temperatures=TEMPERATURES):
    """The load deck for one drain's network from load_network, with its inner nodes renamed for ngspice."""
    tap, gates, groups = network
    inner = {}

    def node(name, supply):
        if name == "vdd":
            return supply
        if name == drain:
            return "drain"
        if name == tap:
            return "tap"
        return inner.setdefault(name, f"n{len(inner)}")

    sources, devices, lets = [], [], []
    for group, members in groups.items():
        label = group if group in ("upper", "lower") else f"leg{group}"
        supply = f"vdd_{label}"
        if group != "lower":
            sources.append(f"v{label} vdd {supply} 0")
            lets.append(f"let {label} = (v(vdd) - v(tap)) / i(v{label})")
        for name, nodes, model, parameters in members:
            if model.startswith("sky130_fd_pr__res_"):
                wired = [node(nodes[0], supply), node(nodes[1], supply), "0"]
            else:
                wired = [node(nodes[0], supply), f"gate{group}", node(nodes[2], supply), "vdd"]
            devices.append(" ".join([name] + wired + [model] + parameters))
    sources += [f"vgate{bit} gate{bit} 0 0" for bit in sorted(gates)]
    lets.append("let lower = (v(tap) - v(drain)) / i(vdrain)")
    return LOAD_DECK.format(header=header, drop=drop, sources="\n".join(sources), devices="\n".join(devices),
                            lets="\n".join(lets), names=" ".join(PARTS),
                            temperatures=" ".join(f"{t:g}" for t in temperatures))


def read_temperatures(text, names):
    """{temperature: {name: value}} from the 'temperature T' and 'name = value' lines of a log, every name at
    every temperature, each value positive."""
    found, temperature = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["temperature"]:
            try:
                temperature = float(words[1])
            except (IndexError, ValueError):
                raise FitError(f"the temperature is not a number: {line.strip()!r}")
            if len(words) != 2 or temperature in found:
                raise FitError(f"a second or garbled temperature line: {line.strip()!r}")
            found[temperature] = {}
        elif words[:1] and words[0] in names and words[1:2] == ["="]:
            if temperature is None:
                raise FitError(f"{words[0]} before any temperature: {line.strip()!r}")
            try:
                value = float(words[2])
            except (IndexError, ValueError):
                raise FitError(f"{words[0]} is not a number: {line.strip()!r}")
            if not value > 0 or len(words) != 3 or words[0] in found[temperature]:
                raise FitError(f"{words[0]} at {temperature:g} C is garbled or not positive: {line.strip()!r}")
            found[temperature][words[0]] = value
    if not found:
        raise FitError("the log holds no temperature")
    for temperature, values in found.items():
        missing = [name for name in names if name not in values]
        if missing:
            raise FitError(f"no {missing[0]} at {temperature:g} C")
    return found


def network_resistance(parts, code):
    """R_a in parallel with the legs that code turns on, plus R_b."""
    conductance = 1 / parts["upper"] + sum(1 / parts[f"leg{bit}"] for bit in range(BITS) if code >> bit & 1)
    return 1 / conductance + parts["lower"]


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


# model

def resistance(parameters, temperature):
    """The load at the mid DAC code, R0 (1 + alpha d + beta d^2) with d = T - 27 C."""
    delta = temperature - ROOM
    return parameters["r0"] * (1 + parameters["alpha"] * delta + parameters["beta"] * delta * delta)


def load(parameters, temperature, dac):
    """The load at a DAC code: the mid code's load scaled by R_a || R_s(code) + R_b against the mid code's."""
    parts = {"upper": parameters["r_upper"], "lower": parameters["r_lower"],
             **{f"leg{bit}": parameters[f"r_leg{bit}"] for bit in range(BITS)}}
    return resistance(parameters, temperature) * network_resistance(parts, dac) / network_resistance(parts, MID_CODE)


def law(parameters, key, temperature):
    """1 + tc d + tc2 d^2 of a parameter that moves with temperature, d = T - 27 C."""
    delta = temperature - ROOM
    return 1 + parameters[f"{key}_tc"] * delta + parameters[f"{key}_tc2"] * delta * delta


def at_temperature(parameters, key, temperature):
    return parameters[key] * law(parameters, key, temperature)


def terms(parameters, temperature):
    """The period's terms in the bits at a temperature, ramp, rise and bend.

    At the mid DAC code T = 8 R (ramp + rise b - bend b^2) (I / I_fit)^(exponent - 1) + 2 t_d, with b the bits at
    27 C, ramp = C(0) (1 - loss), rise = s (1 - loss - curvature C(0)) and bend = curvature s^2, s being the bits'
    scale against 27 C. Where the fast core nears the end of its swing, C(0), the loss and t_d trade the period
    between them quickly, while these terms and t_d stay smooth, so the laws act on them.
    """
    return (parameters["c_fixed"] * (1 - parameters["loss"]) * law(parameters, "ramp", temperature),
            (1 - parameters["loss"] - parameters["curvature"] * parameters["c_fixed"]) *
            law(parameters, "rise", temperature),
            parameters["curvature"] * law(parameters, "bend", temperature))


def from_terms(parameters, temperature):
    """C(0), the loss, the bits' scale against 27 C and the curvature at a temperature, from the law of the loss and
    the period's terms."""
    ramp, rise, bend = terms(parameters, temperature)
    kept = 1 - at_temperature(parameters, "loss", temperature)
    # s solves rise = s (1 - loss) - bend C(0) / s
    scale = (rise + math.sqrt(rise * rise + 4 * bend * ramp)) / (2 * kept)
    return ramp / kept, 1 - kept, scale, bend / (scale * scale)


def model_period(parameters, code, ibias, dac=MID_CODE, temperature=None):
    """The model's period in s at a trim code, bias current, DAC code and temperature, as model/pearc_model.sv
    computes it. The temperature defaults to the set's own."""
    temperature = parameters["temperature"] if temperature is None else temperature
    middle = resistance(parameters, temperature)
    ohms = load(parameters, temperature, dac)
    c_fixed, loss, scale, curvature = from_terms(parameters, temperature)
    added = scale * sum(parameters[f"c_bit{bit}"] for bit in range(BITS) if code >> bit & 1)
    capacitance = c_fixed + added
    current = at_temperature(parameters, "mirror", temperature) * ibias
    share = (loss + curvature * added) * (ohms / middle) ** (parameters["loss_exponent"] - 1)
    swing = 4 * current * ohms * (1 - share) * (current / parameters["fit_current"]) ** (parameters["exponent"] - 1)
    delay = at_temperature(parameters, "t_d", temperature) * (ohms / middle) ** parameters["delay_exponent"]
    return 2 * capacitance * swing / current + 2 * delay


def corner_ibias(parameters):
    """The bias current of the corner that the set was fitted at."""
    return parameters["fit_current"] / at_temperature(parameters, "mirror", parameters["temperature"])


# fit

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


def fit_end(runs, ohms, current, parameters):
    """c_fixed, loss, t_d, curvature and the bits' scale at one end of the temperature range, from core runs at codes
    0, 16 and 31, {code: (period, swing, slope)}, with that temperature's load and tail current.

    The bits' ratios and the swing's exponent in I are the corner's, and the bits scale together. Code 0 gives C(0),
    the loss and t_d as in fit. With b the corner's bits at a code and s their scale here, the period is
    8 R (ramp + rise b - bend b^2) (I / I_fit)^(exponent - 1) + 2 t_d with ramp, rise and bend as in terms. Codes 16
    and 31 give rise and bend, and these give s and the curvature.
    """
    missing = [code for code in END_FIT_CODES if code not in runs]
    if missing:
        raise FitError(f"no core run at code {missing[0]} at this temperature")
    if not ohms > 0 or not current > 0:
        raise FitError(f"the load is {ohms} Ohm and the tail {current} A")
    if any(not value > 0 for code in END_FIT_CODES for value in runs[code]):
        raise FitError("a period, swing or slope is not positive")
    scale = (current / parameters["fit_current"]) ** (parameters["exponent"] - 1)
    period, swing, slope = runs[0]
    ideal = 4 * current * ohms * scale
    found = {"c_fixed": current / slope, "loss": 1 - swing / ideal, "t_d": period / 2 - swing / slope}
    if not 0 <= found["loss"] < 1:
        raise FitError(f"V_L is {ideal - swing:.4f} V, outside 0 to 4IR ({ideal:.4f} V)")
    if found["t_d"] < 0:
        raise FitError(f"t_d is {found['t_d'] * 1e12:.1f} ps, negative")

    # terms of the period in the corner's bits
    kept = 1 - found["loss"]
    ramp = found["c_fixed"] * kept
    (low, excess_low), (high, excess_high) = (
        (sum(parameters[f"c_bit{bit}"] for bit in range(BITS) if code >> bit & 1),
         (runs[code][0] - 2 * found["t_d"]) / (8 * ohms * scale) - ramp)
        for code in (SCALE_CODE, 31))
    if not 0 < excess_low < excess_high:
        raise FitError(f"the period does not grow from code 0 to {SCALE_CODE} to 31")
    determinant = low * high * (high - low)
    rise = (excess_low * high * high - excess_high * low * low) / determinant
    bend = (excess_low * high - excess_high * low) / determinant
    if bend < 0:
        raise FitError(f"the period is convex in C, so the curvature is negative ({-bend:.4g} s per F^2 up)")
    # s solves rise = s (1 - loss) - bend C(0) / s, and its other root is negative.
    found["scale"] = (rise + math.sqrt(rise * rise + 4 * bend * ramp)) / (2 * kept)
    found["curvature"] = bend / found["scale"] ** 2
    return found


def temperature_coefficients(values):
    """Each moving parameter as its value at 27 C and its first and second coefficients about 27 C.

    values maps temperatures to {parameter: value} and holds -40, 27 and 125 C, and the quadratic passes through
    all three. At the fast corner a straight line between the ends left the model 10% slow at code 0 at 27 C.
    """
    missing = [t for t in FIT_TEMPERATURES if t not in values]
    if missing:
        raise FitError(f"no parameters at {missing[0]:g} C")
    low, middle, high = FIT_TEMPERATURES
    found = {}
    for key in MOVING:
        if any(key not in values[t] for t in FIT_TEMPERATURES):
            raise FitError(f"no {key} at every temperature")
        value = values[middle][key]
        if not value > 0:
            raise FitError(f"{key} at 27 C is {value:.4g}, not positive")
        below, above = (values[t][key] / value - 1 for t in (low, high))
        # 1 + a d + b d^2 through both ends, with d the distance from 27 C
        d_low, d_high = low - middle, high - middle
        second = (above / d_high - below / d_low) / (d_high - d_low)
        first = below / d_low - second * d_low
        found[key], found[f"{key}_tc"], found[f"{key}_tc2"] = value, first, second
    return found


def check_law(parameters, temperatures=TEMPERATURES):
    """Fails where the laws in temperature leave a parameter's bounds at one of temperatures.

    The mirror and C(0) stay positive, V_L stays within 0 to 4IR, t_d and the curvature stay at or above zero, and
    the period still grows with the bits at code 31, where its parabola in them is least steep.
    """
    bits = sum(parameters[f"c_bit{bit}"] for bit in range(BITS))
    for temperature in temperatures:
        where = f"at {temperature:g} C"
        mirror, loss, t_d = (at_temperature(parameters, key, temperature) for key in ("mirror", "loss", "t_d"))
        ramp, rise, bend = terms(parameters, temperature)
        if not mirror > 0:
            raise FitError(f"the mirror is {mirror:.4g} {where}, not positive")
        if not 0 <= loss < 1:
            raise FitError(f"the loss is {loss:.4f} of 4IR {where}, outside 0 to 1")
        if t_d < 0:
            raise FitError(f"t_d is {t_d * 1e12:.1f} ps {where}, negative")
        if not ramp > 0:
            raise FitError(f"C(0) (1 - loss) is {ramp * 1e15:.4g} fF {where}, not positive")
        if bend < 0:
            raise FitError(f"the curvature is negative {where}")
        if not rise - 2 * bend * bits > 0:
            raise FitError(f"the period falls as C rises toward code 31 {where}")


def fit_dac(parameters, periods):
    """The exponents by which the loss V_L and the delay t_d follow R, from core periods at the load shunt DAC's
    ends at both ends of the array, {(trim code, DAC code): period}.

    Gauss-Newton on the relative period errors, from both exponents at 1 (V_L a share of 4IR and t_d a time
    constant of the load). The delay takes a larger share of the period at trim code 0 and the swing at trim code
    31, which is what tells the two apart.
    """
    needed = [(trim, dac) for trim in DAC_FIT_TRIMS for dac in SWEEP_DACS]
    missing = [key for key in needed if key not in periods]
    if missing:
        raise FitError(f"no core run at trim code {missing[0][0]} and DAC code {missing[0][1]}")
    if any(not periods[key] > 0 for key in needed):
        raise FitError("a period at a DAC code is not positive")
    ibias = corner_ibias(parameters)

    def errors(exponents):
        trial = dict(parameters, loss_exponent=exponents[0], delay_exponent=exponents[1])
        return [model_period(trial, trim, ibias, dac) / periods[(trim, dac)] - 1 for trim, dac in needed]

    exponents = [1.0, 1.0]
    for _ in range(DAC_FIT_STEPS):
        error = errors(exponents)
        slopes = []
        for k in range(2):
            moved = list(exponents)
            moved[k] += DAC_FIT_DELTA
            slopes.append([(b - a) / DAC_FIT_DELTA for a, b in zip(error, errors(moved))])
        normal = [[sum(x * y for x, y in zip(slopes[i], slopes[j])) for j in range(2)] for i in range(2)]
        right = [-sum(x * e for x, e in zip(slopes[i], error)) for i in range(2)]
        determinant = normal[0][0] * normal[1][1] - normal[0][1] * normal[1][0]
        if not abs(determinant) > 1e-12 * normal[0][0] * normal[1][1]:
            raise FitError("the DAC runs cannot tell the loss's exponent in R from the delay's")
        step = [(right[0] * normal[1][1] - right[1] * normal[0][1]) / determinant,
                (right[1] * normal[0][0] - right[0] * normal[1][0]) / determinant]
        exponents = [value + change for value, change in zip(exponents, step)]
        if max(abs(change) for change in step) < 1e-9:
            break
    else:
        raise FitError(f"the exponents in R did not settle in {DAC_FIT_STEPS} steps")
    for name, value, (low, high) in zip(("loss", "delay"), exponents, (LOSS_EXPONENTS, DELAY_EXPONENTS)):
        if not low <= value <= high:
            raise FitError(f"the {name}'s exponent in R is {value:.3f}, outside {low:g} to {high:g}")
    return {"loss_exponent": exponents[0], "delay_exponent": exponents[1]}


def fit_runs(corner):
    """The core runs that the fit takes at a corner whose temperature is corner."""
    return [Run(code) for code in FIT_CODES] + [Run(code, SECOND) for code in SECOND_CODES] + \
        [Run(code, temperature=end) for end in FIT_TEMPERATURES if end != corner for code in END_FIT_CODES] + \
        [Run(trim, dac=dac) for trim in DAC_FIT_TRIMS for dac in SWEEP_DACS]


def temperature_checks(corner):
    """The whole-circuit runs at the middle codes at the two fit temperatures that are not corner, and between them."""
    return [Run(code, temperature=end) for end in FIT_TEMPERATURES if end != corner for code in MIDDLE_CODES] + \
        [Run(code, temperature=BETWEEN) for code in BETWEEN_CODES]


def fit_parameters(block, cores):
    """The model's parameters from the block parameters and the core runs that simulate returns.

    The runs at the mid DAC code give the parameters at the corner's temperature, codes 0, 16 and 31 at the other
    ends of the range give the coefficients of those that move with temperature, and the DAC's ends give the
    exponents in R. C(0), the bits and the curvature are returned at 27 C, like every parameter that moves.
    """
    corner = block["temperature"]
    missing = [run for run in fit_runs(corner) if run not in cores]
    if missing:
        raise FitError(f"no core run {missing[0]}")
    missing = [t for t in FIT_TEMPERATURES if t not in block["tails"]]
    if missing:
        raise FitError(f"no tail current at {missing[0]:g} C")
    parameters = {key: block[key] for key in LOAD_KEYS}
    parameters.update(temperature=corner, fit_current=block["tails"][corner])
    main = {(run.code, run.scale): value for run, value in cores.items()
            if run.dac == MID_CODE and run.temperature is None}
    parameters.update(fit(main, resistance(parameters, corner), parameters["fit_current"]))
    found = {corner: dict({key: parameters[key] for key in ("c_fixed", "loss", "curvature", "t_d")}, scale=1.0)}
    for end in FIT_TEMPERATURES:
        if end != corner:
            found[end] = fit_end({code: cores[Run(code, temperature=end)] for code in END_FIT_CODES},
                                 resistance(parameters, end), block["tails"][end], parameters)
    # terms against the bits at 27 C
    room = found[ROOM]
    values = {}
    for temperature, here in found.items():
        scale = here["scale"] / room["scale"]
        values[temperature] = {"mirror": block["tails"][temperature] / block["ibias"], "loss": here["loss"],
                               "t_d": here["t_d"], "ramp": here["c_fixed"] * (1 - here["loss"]),
                               "rise": scale * (1 - here["loss"] - here["curvature"] * here["c_fixed"]),
                               "bend": here["curvature"] * scale * scale}
    coefficients = temperature_coefficients(values)
    for key in ("ramp", "rise", "bend"):
        del coefficients[key]
    parameters.update(coefficients, c_fixed=room["c_fixed"], curvature=room["curvature"],
                      **{f"c_bit{bit}": parameters[f"c_bit{bit}"] * room["scale"] for bit in range(BITS)})
    check_law(parameters)
    parameters.update(fit_dac(parameters, {(run.code, run.dac): cores[run][0] for run in fit_runs(corner)
                                           if run.dac != MID_CODE}))
    return {key: parameters[key] for key in KEYS}


def bias_sensitivity(low, nominal, high, span=CHECK_BIAS):
    """Signed frequency change per change of ibias, in %/%, from the frequencies at the two ends of the span."""
    if not min(low, nominal, high) > 0:
        raise FitError("a frequency is not positive")
    return clockwave.sensitivity(low, nominal, high, 100 * span[0], 100 * span[1])


# agreement

def error_figure(model, transistors):
    """Largest |f_model - f_transistors| / f_transistors in percent, and its key (the first of the transistors' on
    a tie)."""
    if not transistors or set(model) != set(transistors):
        raise FitError(f"the model has codes {sorted(map(str, model))} and the transistors "
                       f"{sorted(map(str, transistors))}")
    if any(not f > 0 for f in list(model.values()) + list(transistors.values())):
        raise FitError("a frequency is not positive")
    errors = {code: 100 * abs(model[code] - transistors[code]) / transistors[code] for code in transistors}
    worst = max(errors, key=lambda code: errors[code])
    return errors[worst], worst


def sweep_pct(frequencies, trim):
    """Sweep from DAC code 1 to 31 at one trim code, in per cent of the frequency at DAC code 1.

    frequencies maps (trim code, DAC code) to Hz."""
    missing = [dac for dac in SWEEP_DACS if (trim, dac) not in frequencies]
    if missing:
        raise FitError(f"no frequency at trim code {trim} and DAC code {missing[0]}")
    low, high = (frequencies[(trim, dac)] for dac in SWEEP_DACS)
    if not min(low, high) > 0:
        raise FitError("a frequency is not positive")
    return 100 * (high / low - 1)


def sweep_error(model, core):
    """Largest |model sweep - core sweep| in points, and its trim code (the first of the core's on a tie).

    Both map trim codes to sweeps in per cent."""
    if not core or set(model) != set(core):
        raise FitError(f"the model has sweeps at trim codes {sorted(model)} and the core at {sorted(core)}")
    errors = {trim: abs(model[trim] - core[trim]) for trim in core}
    worst = max(errors, key=lambda trim: errors[trim])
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


def label(run):
    """A run's name in folders and figures: the code, then whatever differs from the corner's plain run."""
    words = [f"{run.code}"]
    if run.scale != 1.0:
        words.append(f"bias_{round(100 * run.scale)}")
    if run.dac != MID_CODE:
        words.append(f"dac_{run.dac}")
    if run.temperature is not None:
        words.append(f"{run.temperature:g}c".replace("-", "minus_"))
    return "_".join(words)


def stop_time(stops, code):
    return stops[0] + (stops[1] - stops[0]) * code / ((1 << BITS) - 1)


def temperature_line(run):
    return "" if run.temperature is None else f"option temp={run.temperature:g}"


def run_load(place, header, network, temperatures):
    deck = folder(place, "load") / "load.spice"
    deck.write_text(load_deck(header, network, temperatures=temperatures))
    return read_temperatures(ngspice(deck, "on the load network"), PARTS)


def run_tail(place, header, probe, ports, temperatures):
    deck = folder(place, "tail") / "tail.spice"
    deck.write_text(TAIL_DECK.format(header=header, probe=probe, root=ROOT, ports=ports,
                                     temperatures=" ".join(f"{t:g}" for t in temperatures)))
    return {t: values["tail"] for t, values in read_temperatures(ngspice(deck, "on the tail"), ("tail",)).items()}


def run_core(place, header, netlist, run):
    where = folder(place, f"core_{label(run)}")
    deck, wave = where / "core.spice", where / "core.txt"
    deck.write_text(CORE_DECK.format(code=run.code, scale=run.scale, dac=run.dac, temperature=temperature_line(run),
                                     stop=stop_time(CORE_STOPS, run.code), header=header, netlist=netlist, root=ROOT,
                                     wave=wave))
    ngspice(deck, f"on the core, run {label(run)}")
    try:
        return core_waveform(*clockwave.read(wave))
    except clockwave.WaveError as error:
        raise FitError(f"core run {label(run)}: {error}")


def run_macro(place, header, netlist, run):
    where = folder(place, f"macro_{label(run)}")
    deck, wave = where / "macro.spice", where / "macro.txt"
    deck.write_text(MACRO_DECK.format(code=run.code, scale=run.scale, dac=run.dac, temperature=temperature_line(run),
                                      stop=stop_time(MACRO_STOPS, run.code), header=header, netlist=netlist, root=ROOT,
                                      wave=wave))
    ngspice(deck, f"on the whole macro, run {label(run)}")
    try:
        return clock_frequency(*clockwave.read(wave))
    except clockwave.WaveError as error:
        raise FitError(f"macro run {label(run)}: {error}")


def collect(tasks):
    """Results of the submitted tasks by key, cancelling the rest when one fails."""
    try:
        return {key: task.result() for key, task in tasks.items()}
    except BaseException:
        for task in tasks.values():
            task.cancel()
        raise


def simulate(place: Path, workers: int, checks=(), extra=()):
    """Block parameters of the model, its core runs, and the whole macro's clk_out frequency at each Run in
    checks. extra lists core runs beyond the fit's.

    Every run has a folder of its own under place, and at most workers of them run at once. fit_parameters turns
    the first two into the model's parameters.
    """
    header, netlist, temperature, ibias = environment()
    place = Path(place).resolve()
    place.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    network = load_network(text)
    probe = place / "pearc_osc_probe.spice"
    probe.write_text(probe_subckt(text))
    ports = probe_ports(text)
    cores = fit_runs(temperature) + [run for run in extra if run not in fit_runs(temperature)]
    # The longest runs start first, so that the workers finish together.
    with ThreadPoolExecutor(max_workers=max(1, min(workers, 4))) as pool:
        tasks = {("macro", run): pool.submit(run_macro, place, header, netlist, run)
                 for run in sorted(checks, key=lambda run: -run.code)}
        tasks.update({("core", run): pool.submit(run_core, place, header, netlist, run)
                      for run in sorted(cores, key=lambda run: -run.code)})
        tasks["tail"] = pool.submit(run_tail, place, header, probe, ports,
                                    [temperature] + [end for end in FIT_TEMPERATURES if end != temperature])
        tasks["load"] = pool.submit(run_load, place, header, network,
                                    sorted(set(TEMPERATURES) | {temperature}))
        results = collect(tasks)
    parts = results["load"]
    r0, alpha, beta = quadratic_fit([(t, network_resistance(values, MID_CODE)) for t, values in parts.items()])
    block = {"r0": r0, "alpha": alpha, "beta": beta, "r_upper": parts[temperature]["upper"],
             "r_lower": parts[temperature]["lower"], "tails": results["tail"], "ibias": ibias,
             "temperature": temperature}
    block.update({f"r_leg{bit}": parts[temperature][f"leg{bit}"] for bit in range(BITS)})
    return block, {run: results[("core", run)] for run in cores}, {run: results[("macro", run)] for run in checks}


def extract(place: Path, workers: int) -> dict:
    """Parameters of the real-number model at the corner under test, from block simulations in folders under place.

    Keys as in KEYS, in SI units and degrees C. R0, alpha and beta are the load at the mid DAC code over -40 to
    125 C, and R_a, R_b and the legs come from the same runs of the drawn load network at the corner's
    temperature. The tail current comes from an operating point of the core, and the rest from core transients.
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


def model_frequency(parameters: dict, code: int, place: Path, scale: float = 1.0, program: Path = None,
                    dac: int = None, temperature: float = None) -> float:
    """Frequency in Hz of the model's clk_out at a trim code, from Icarus, with ibias at scale times the corner's.

    dac forces the model's load shunt code, which otherwise stays at the mid code with ssc_en low. temperature
    runs the set at another temperature than its own. program is the model compiled by compile_model, which is
    compiled into place when none is given.
    """
    if code not in range(1 << BITS) or (dac is not None and dac not in range(1 << BITS)):
        raise FitError(f"trim code {code} or DAC code {dac} is outside 0 to {(1 << BITS) - 1}")
    place = Path(place).resolve()
    program = program or compile_model(place)
    ibias = scale * corner_ibias(parameters)
    run = Run(code, scale, MID_CODE if dac is None else dac, temperature)
    arguments = plusargs(parameters if temperature is None else dict(parameters, temperature=temperature))
    forced = [] if dac is None else [f"+ssc={dac}"]
    done = subprocess.run(["vvp", "-n", str(program), f"+code={code}", f"+ibias={ibias:.9g}",
                           f"+cycles={MODEL_CYCLES}"] + forced + arguments, cwd=place, capture_output=True, text=True)
    (place / f"model_{label(run)}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FitError(f"vvp failed at run {label(run)}: {(done.stdout + done.stderr).strip()[-300:]}")
    return read_frequency(done.stdout)
