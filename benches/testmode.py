import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SETS = ROOT / "model"
LIMITS = ROOT / "signoff" / "pearc.limits.toml"
MODEL = [ROOT / "model" / "pearc_model.sv", ROOT / "rtl" / "pearc_testmode.sv", ROOT / "rtl" / "pearc_ssc.sv"]
BENCH = ROOT / "benches" / "testmode_bench.sv"
RESET = ROOT / "benches" / "testmode_reset.sv"

TARGET_HZ = 400e6
PRODUCTION_TCK_NS = 1e4
OUTPUT_BITS = 17
PLACEMENT_TOLERANCE = 1e-5
PLACEMENT_STEPS = 12
WORKERS = 2

# 8·R·C with no fold and no switching time is exactly 2.5 ns, so counts are exact multiples of the window.
EXACT_SET = {"pearc_r0": "1000", "pearc_c_fixed": "312.5e-15", "pearc_loss": "0", "pearc_curvature": "0",
             "pearc_t_d": "0", "pearc_exponent": "1", "pearc_temperature": "27", "pearc_mirror": "10"}
EXACT_IBIAS = 20e-6

# name, corner, what fixes R0 (None keeps the corner's), whether a code must bring it within 2%
# A placement (a, b, hz) scales R0 until the mean of the frequencies at codes a and b is hz.
PARTS = [
    ("tt", "tt", None, True),
    ("slow", "slow", None, True),
    ("fast", "fast", None, True),
    ("slow_0_1", "slow", (0, 1, TARGET_HZ), True),
    ("slow_3_4", "slow", (3, 4, TARGET_HZ), True),
    ("tt_7_8", "tt", (7, 8, TARGET_HZ), True),
    ("tt_15_16", "tt", (15, 16, TARGET_HZ), True),
    ("fast_15_16", "fast", (15, 16, TARGET_HZ), True),
    ("fast_23_24", "fast", (23, 24, TARGET_HZ), True),
    ("fast_30_31", "fast", (30, 31, TARGET_HZ), True),
    ("slow_beyond_0", "slow", (0, 0, 0.97 * TARGET_HZ), False),
    ("fast_beyond_31", "fast", (31, 31, 1.03 * TARGET_HZ), False),
]


class BenchError(Exception):
    pass


def read_set(path):
    """Plusargs of one model parameter set, one '+name=value' a line, with # comments."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, equals, value = text[1:].partition("=")
        try:
            float(value)
        except ValueError:
            equals = ""
        if not text.startswith("+pearc_") or not equals or name in values:
            raise BenchError(f"{path}:{number} is not a new '+pearc_name=number': {line!r}")
        values[name] = value
    if "pearc_r0" not in values:
        raise BenchError(f"{path} sets no pearc_r0")
    return values


def corner_bias(name, limits=LIMITS):
    """The bias current that the locked limits give a corner, in amperes."""
    with open(limits, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    try:
        return float(corners[name]["params"]["ibias"])
    except KeyError:
        raise BenchError(f"{limits} gives no ibias for corner {name}")


def read_records(text, record, take):
    """Records of one run of an Icarus bench, every line known, the last one 'done'.

    The lines 'check', 'timeout' and 'done' are common to every bench. take(record, kind, fields, number) files
    any other kind of line, given as a dict of its name=value words, and returns False for a kind it does not know.
    """
    record.update(checks=[], done=None)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if record["done"] is not None:
            raise BenchError(f"line {number} follows 'done': {line!r}")
        kind = words[0]
        if kind == "check":
            if len(words) < 3 or words[1] not in ("pass", "fail"):
                raise BenchError(f"line {number} is not a check: {line!r}")
            record["checks"].append((words[2], words[1] == "pass", " ".join(words[3:])))
            continue
        if kind == "timeout":
            raise BenchError(f"the bench ran out of simulated time: {line!r}")
        fields = {}
        for word in words[1:]:
            key, equals, value = word.partition("=")
            if not equals or key in fields:
                raise BenchError(f"line {number} is not a list of name=value: {line!r}")
            fields[key] = value
        try:
            if kind == "done":
                record["done"] = dict(fields)
                for key in ("failures", "unknown"):
                    if key in fields:
                        record["done"][key] = int(fields[key])
            elif not take(record, kind, fields, number):
                raise BenchError(f"line {number} is not a known record: {line!r}")
        except (KeyError, ValueError):
            raise BenchError(f"line {number} lacks a field or a number: {line!r}")
    if record["done"] is None:
        raise BenchError("the bench stopped before 'done'")
    failed = sum(1 for check in record["checks"] if not check[1])
    if record["done"].get("failures", failed) != failed:
        raise BenchError(f"the bench counted {record['done']['failures']} failures and printed {failed}")
    return record


def take_testmode(record, kind, fields, number):
    if kind == "reading":
        record["readings"].append((int(fields["code"]), int(fields["count"]), fields["valid"] == "1",
                                   float(fields["freq_hz"])))
    elif kind == "result":
        record["results"].append((int(fields["code"]), int(fields["count"]), fields["accepted"] == "1",
                                  float(fields["freq_hz"])))
    elif kind == "sweep":
        code = int(fields["code"])
        if code in record["sweep"]:
            raise BenchError(f"line {number} repeats code {code}")
        record["sweep"][code] = float(fields["freq_hz"])
    elif kind == "frequency":
        record["frequencies"].append((int(fields["code"]), float(fields["freq_hz"])))
    elif kind == "outputs":
        record["outputs"].append((fields["when"], fields["count"], fields["valid"]))
    else:
        return False
    return True


def parse(text):
    """Records of one run of the test mode's bench or reset test."""
    record = {"readings": [], "results": [], "sweep": {}, "frequencies": [], "outputs": []}
    return read_records(text, record, take_testmode)


def unknown_bits(records):
    """Output bits that are X or Z at any look of any run, counted once each."""
    bits = set()
    for record in records:
        if not record["outputs"]:
            raise BenchError("a reset run printed no outputs")
        for when, count, valid in record["outputs"]:
            value = valid + count
            if len(value) != OUTPUT_BITS or set(value) - set("01xzXZ"):
                raise BenchError(f"the outputs {when} are not {OUTPUT_BITS} bits: {value!r}")
            bits.update(k for k, bit in enumerate(value) if bit in "xzXZ")
    return len(bits)


def procedure_figures(parts):
    """Worst trim error over the parts that a code can trim, highest clock visited, and wrong acceptances.

    parts maps a name to (trimmable, record of its procedure run).
    """
    errors, highest, wrong = [], 0.0, []
    for name, (trimmable, record) in parts.items():
        if len(record["results"]) != 1 or not record["readings"]:
            raise BenchError(f"the procedure on part {name} gave {len(record['results'])} results")
        code, count, accepted, frequency = record["results"][0]
        highest = max([highest] + [reading[3] for reading in record["readings"]])
        if trimmable:
            errors.append(abs(frequency - TARGET_HZ) / TARGET_HZ)
        elif accepted:
            wrong.append(name)
    if not errors:
        raise BenchError("no part that a code can trim")
    return 100 * max(errors), highest / 1e6, wrong


class Simulator:
    """Icarus runs in one folder, each run's output read by reader (parse by default)."""

    def __init__(self, folder, reader=None):
        self.folder = folder
        self.reader = reader or parse

    def compile(self, name, sources, options=()):
        image = self.folder / f"{name}.vvp"
        missing = [str(source) for source in sources if not Path(source).is_file()]
        if missing:
            raise BenchError(f"{missing[0]} is missing")
        run = subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), *map(str, sources)],
                             capture_output=True, text=True)
        (self.folder / f"{name}.compile.log").write_text(run.stdout + run.stderr)
        if run.returncode or not image.is_file():
            raise BenchError(f"iverilog failed on {name}; see {self.folder / (name + '.compile.log')}")
        return image

    def run(self, image, label, plusargs):
        """One run of a compiled bench, its log named by label. vvp reports its own errors on stderr and still exits 0."""
        arguments = [f"+{key}={value}" for key, value in plusargs.items()]
        run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                             cwd=self.folder)
        log = self.folder / f"{label}.log"
        log.write_text(" ".join(arguments) + "\n" + run.stdout + run.stderr)
        if run.returncode or run.stderr.strip():
            raise BenchError(f"vvp failed in {label}; see {log}")
        try:
            return self.reader(run.stdout)
        except BenchError as error:
            raise BenchError(f"{label}: {error}; see {log}")


def in_parallel(jobs):
    """Results of argument-free callables, two simulations at a time, in order; the first error stops the rest."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(job) for job in jobs]
        try:
            return [run.result() for run in runs]
        except BaseException:
            for run in runs:
                run.cancel()
            raise


def place(simulator, image, label, settings, placement):
    """Scale R0 by secant steps until the mean frequency of two codes is the placement's frequency."""
    first, second, hz = placement
    r0 = float(settings["pearc_r0"])
    steps = []

    def offset(scale):
        steps.append(scale)
        record = simulator.run(image, f"{label}_{len(steps)}",
                               {**settings, "pearc_r0": f"{r0 * scale:.12g}", "case": "sweep"})
        if set(record["sweep"]) != set(range(32)):
            raise BenchError("a sweep did not print every code")
        return (record["sweep"][first] + record["sweep"][second]) / 2 - hz

    start = offset(1.0)
    scales = [1.0, 1.0 + start / hz]
    offsets = [start, offset(scales[1])]
    for _ in range(PLACEMENT_STEPS):
        if abs(offsets[-1]) <= PLACEMENT_TOLERANCE * hz:
            return {**settings, "pearc_r0": f"{r0 * scales[-1]:.12g}"}
        if offsets[-1] == offsets[-2]:
            break
        scales.append(scales[-1] - offsets[-1] * (scales[-1] - scales[-2]) / (offsets[-1] - offsets[-2]))
        offsets.append(offset(scales[-1]))
    raise BenchError(f"R0 found no place for codes {first} and {second} at {hz / 1e6:.3f} MHz")


def bench(folder, sets):
    simulator = Simulator(folder)
    image = simulator.compile("testmode_bench", [*MODEL, BENCH])
    corners = {name: ({**read_set(sets / f"{name}.args")}, corner_bias(name)) for name in ("tt", "slow", "fast")}

    def with_bias(settings, ibias, **extra):
        return {**settings, "ibias": f"{ibias:.6g}", **{key: str(value) for key, value in extra.items()}}

    exact = (EXACT_SET, EXACT_IBIAS)
    cases = [
        ("exact_100khz", exact, {"case": "windows", "trim": 0, "tck_ns": PRODUCTION_TCK_NS, "expect": 1000,
                                 "windows": 3}),
        ("exact_10mhz", exact, {"case": "windows", "trim": 0, "tck_ns": 100, "expect": 10, "windows": 20}),
        ("slowest_10mhz", corners["slow"], {"case": "windows", "trim": 31, "tck_ns": 100, "windows": 40}),
        ("saturation", corners["tt"], {"case": "windows", "trim": 0, "counts": 70000, "windows": 2}),
        ("full_scale", corners["tt"], {"case": "windows", "trim": 0, "counts": 65534.5, "windows": 2}),
        ("disturbances", corners["tt"], {"case": "disturbances", "trim": 12, "tck_ns": 1000}),
    ]

    def run_case(label, settings, ibias, plusargs):
        return simulator.run(image, label, with_bias(settings, ibias, **plusargs))

    def run_part(name, corner, placement):
        settings, ibias = corners[corner]
        if placement:
            settings = place(simulator, image, f"place_{name}", with_bias(settings, ibias), placement)
        return settings, simulator.run(image, f"part_{name}",
                                       with_bias(settings, ibias, case="procedure", tck_ns=PRODUCTION_TCK_NS))

    records = in_parallel([lambda case=case: run_case(case[0], *case[1], case[2]) for case in cases])
    failures = []
    for (label, _, _), record in zip(cases, records):
        if not record["checks"]:
            raise BenchError(f"{label} made no checks")
        failures += [f"{label}: {name} {detail}" for name, passed, detail in record["checks"] if not passed]

    runs = in_parallel([lambda part=part: run_part(*part[:3]) for part in PARTS])
    parts = {}
    for (name, _, _, trimmable), (settings, record) in zip(PARTS, runs):
        failures += [f"part {name}: {check} {detail}" for check, passed, detail in record["checks"] if not passed]
        parts[name] = (trimmable, record)
        code, count, accepted, frequency = record["results"][0] if record["results"] else (0, 0, False, 0.0)
        print(f"part {name}: R0 {float(settings['pearc_r0']):.1f}, code {code}, count {count}, "
              f"{frequency / 1e6:.3f} MHz, {'accepted' if accepted else 'rejected'}, visited "
              + " ".join(f"{reading[0]}:{reading[1]}" for reading in record["readings"]), file=sys.stderr)
    error_pct, highest_mhz, wrong = procedure_figures(parts)
    failures += [f"part {name}: accepted though no code brings it within 2%" for name in wrong]
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    print(f"trim_error_pct = {error_pct:.4f}")
    print(f"highest_mhz = {highest_mhz:.3f}")


def reset(folder):
    simulator = Simulator(folder)
    image = simulator.compile("testmode_reset", [MODEL[1], RESET])
    records = [simulator.run(image, f"reset_by_{line}", {"line": line}) for line in ("rst_n", "test_en")]
    print(f"unknown_outputs = {unknown_bits(records)}")


def main(arguments):
    parser = argparse.ArgumentParser(description="test-mode logic bench and reset test in Icarus")
    parser.add_argument("what", choices=["bench", "reset"])
    parser.add_argument("--sets", type=Path, default=SETS, help="folder of the corner sets tt.args, slow.args, fast.args")
    parser.add_argument("--out", type=Path, help="working folder, in place of $SIGNOFF_DIR")
    options = parser.parse_args(arguments)
    folder = options.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if folder is None:
            raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff, or give --out")
        folder = folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if options.what == "bench":
            bench(folder, options.sets.resolve())
        else:
            reset(folder)
    except (BenchError, OSError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
