import argparse
import os
import sys
from pathlib import Path

from testmode import BenchError, Simulator, in_parallel, read_records

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "pearc_ssc.sv"
BENCH = ROOT / "benches" / "ssc_bench.sv"
RESET = ROOT / "benches" / "ssc_reset.sv"

OUTPUT_BITS = 5
CASES = ["power_up", "triangle", "hold", "mode_changes", "disable_in_clear", "rise_during_return",
         "clear_mid_triangle"]

# image name and the step parameter it is compiled with; one step a divided cycle is the setting of the
# whole-circuit bench, and here it moves each change of ssc_en across many steps
IMAGES = {"step8": 8, "step1": 1}


def take_sequencer(record, kind, fields, number):
    if kind == "case":
        record["case"] = (fields["name"], int(fields["step_cycles"]), fields["gated"] == "1")
    elif kind == "step":
        record["steps"].append((int(fields["code"]), int(fields["edges"])))
    elif kind == "measure":
        for key, value in fields.items():
            if key in record["measures"]:
                raise BenchError(f"line {number} measures {key} again")
            record["measures"][key] = int(value)
    elif kind == "outputs":
        record["outputs"].append((fields["when"], fields["ssc"]))
    else:
        return False
    return True


def parse(text):
    """Records of one run of the sequencer's bench or reset test."""
    record = {"case": None, "steps": [], "measures": {}, "outputs": []}
    return read_records(text, record, take_sequencer)


def failed_checks(runs):
    """Failed checks over labelled runs, each as 'label: name detail'; a run that made no check fails the bench."""
    failures = []
    for label, record in runs.items():
        if not record["checks"]:
            raise BenchError(f"{label} made no checks")
        failures += [f"{label}: {name} {detail}" for name, passed, detail in record["checks"] if not passed]
    return failures


def unknown_bits(records):
    """Output bits that are X or Z at any look of any run, counted once each."""
    bits = set()
    for record in records:
        if not record["outputs"]:
            raise BenchError("a reset run printed no outputs")
        for when, value in record["outputs"]:
            if len(value) != OUTPUT_BITS or set(value) - set("01xzXZ"):
                raise BenchError(f"the outputs {when} are not {OUTPUT_BITS} bits: {value!r}")
            bits.update(k for k, bit in enumerate(value) if bit in "xzXZ")
    return len(bits)


def bench(folder):
    simulator = Simulator(folder, parse)
    images = {name: simulator.compile(f"ssc_bench_{name}", [DESIGN, BENCH], [f"-Pssc_bench.STEP_CYCLES={cycles}"])
              for name, cycles in IMAGES.items()}
    runs = [(f"{image}_{case}_{'gated' if gated else 'free'}", image, case, gated)
            for image in IMAGES for case in CASES for gated in (False, True)]

    def run(label, image, case, gated):
        return simulator.run(images[image], label, {"case": case, **({"gated": 1} if gated else {})})

    records = in_parallel([lambda entry=entry: run(*entry) for entry in runs])
    records = {entry[0]: record for entry, record in zip(runs, records)}
    failures = failed_checks(records)
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    # The triangle's period in clk_ssc cycles, from the free-running triangle with the default step.
    period = records["step8_triangle_free"]["measures"].get("triangle_cycles")
    if period is not None:
        print(f"triangle_cycles = {period}")


def reset(folder):
    simulator = Simulator(folder, parse)
    image = simulator.compile("ssc_reset", [DESIGN, RESET])
    records = [simulator.run(image, f"reset_enable_{enable}", {"enable": enable}) for enable in (0, 1)]
    print(f"unknown_outputs = {unknown_bits(records)}")


def main(arguments):
    parser = argparse.ArgumentParser(description="spread-spectrum sequencer bench and reset test in Icarus")
    parser.add_argument("what", choices=["bench", "reset"])
    parser.add_argument("--out", type=Path, help="working folder, in place of $SIGNOFF_DIR")
    options = parser.parse_args(arguments)
    folder = options.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if folder is None:
            raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff, or give --out")
        folder = folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if options.what == "bench":
            bench(folder)
        else:
            reset(folder)
    except (BenchError, OSError) as error:
        print(f"ssc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
