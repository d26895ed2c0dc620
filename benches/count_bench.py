import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clockwave  # noqa: E402

CODE = 16
BITS = 16
WINDOW = 100e-9
PRESCALE = 4
T_RESET = 1e-9
T_ON = 2e-9
T_TCK = 25e-9
MODEL_WORKERS = 3
LAG_LIMIT = 10e-12
LAG_MESSAGE = "XSPICE time is behind vtime:"
SIGNALS = ["clk_out", "tck", "count_valid", "vdd"] + [f"count{bit}" for bit in reversed(range(BITS))]

# The test mode's ports are wired by name, so that the order of the bridges does not follow the order of the
# module's port list.
WRAPPER = """`timescale 1ns / 1ps

module count_logic (
    input  wire        clk_test,
    input  wire        rst_n,
    input  wire        test_en,
    input  wire        tck,
    output wire [15:0] count,
    output wire        count_valid
);

    pearc_testmode logic_under_test (
        .clk_test   (clk_test),
        .rst_n      (rst_n),
        .test_en    (test_en),
        .tck        (tck),
        .count      (count),
        .count_valid(count_valid)
    );

endmodule
"""

DECK = """pearc count at code {code}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/pearc.spice"
.include "{root}/benches/count.spice"
.param code={code}
.param t_reset={t_reset} t_on={t_on} t_tck={t_tck} t_window={window}

.control
set num_threads=1
save {saved} v(count_seen)
stop when v(count_seen) > {stop_level}
tran 10p {finish} 0 10p
wrdata {wave} {saved}
.endc
.end
"""


class CountError(Exception):
    pass


def level(value, vdd, name):
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise CountError(f"{name} is at {value:.3f} V, between the rails of {vdd:.3f} V")


def latched_count(bits, vdd):
    """Value of the count outputs at one instant, given most significant bit first."""
    if len(bits) != BITS:
        raise CountError(f"{len(bits)} count bits, not {BITS}")
    value = 0
    for position, voltage in enumerate(bits):
        value = 2 * value + level(voltage, vdd, f"count{BITS - 1 - position}")
    return value


def read_count(path):
    """Count latched at the end of the run and the clk_out frequency over the window that it counts.

    The wave holds clk_out, tck, count_valid, vdd and count15 to count0. The first latch after reset must close
    the window between the first two rising edges of tck, and the run ends with count_valid high.
    """
    columns = clockwave.read(path)
    if len(columns) != len(SIGNALS) + 1:
        raise CountError(f"{path} holds {len(columns) - 1} signals, not {len(SIGNALS)}")
    times, clock, tck, valid, supply = columns[:5]
    vdd = supply[-1]
    if not vdd > 0:
        raise CountError(f"{path}: the supply is at {vdd} V")
    edges = clockwave.crossings(times, tck, vdd / 2, True)
    if len(edges) < 2:
        raise CountError(f"{path}: a window needs two rising edges of tck, and the wave has {len(edges)}")
    latches = clockwave.crossings(times, valid, vdd / 2, True)
    if not latches:
        raise CountError(f"{path}: count_valid never rises")
    if latches[0] < edges[1]:
        raise CountError(f"{path}: count_valid rises at {latches[0] * 1e9:.2f} ns, before the second rising edge "
                         f"of tck at {edges[1] * 1e9:.2f} ns, so the first window is partial")
    if level(valid[-1], vdd, "count_valid") != 1:
        raise CountError(f"{path}: count_valid is low at the end")
    try:
        count = latched_count([column[-1] for column in columns[5:]], vdd)
    except CountError as error:
        raise CountError(f"{path}: {error}")
    rises = [t for t in clockwave.crossings(times, clock, vdd / 2, True) if edges[0] <= t <= edges[1]]
    if len(rises) < 2:
        raise CountError(f"{path}: clk_out rises {len(rises)} times within the window")
    return count, (len(rises) - 1) / (rises[-1] - rises[0])


def expected_count(frequency, window=WINDOW):
    """Whole clk_div cycles in one window at the given clk_test frequency, rounded half up."""
    if not frequency > 0:
        raise CountError(f"the model's frequency is {frequency}")
    return math.floor(frequency * window / PRESCALE + 0.5)


def report_count(count, frequency):
    clockwave.say("count", count)
    clockwave.say("freq_mhz", frequency / 1e6)


def report_model(count, model):
    expected = expected_count(model)
    clockwave.say("expected", expected)
    clockwave.say("count_error", abs(count - expected))
    clockwave.say("model_mhz", model / 1e6)


def cosim_lag(text):
    """Longest lag of ngspice behind the logic, in seconds, over the d_cosim messages of a log; 0 without any.

    d_cosim cannot step Icarus back when ngspice rejects a time step, and says so with the two times.
    """
    lines = text.splitlines()
    longest = 0.0
    for number, line in enumerate(lines):
        if LAG_MESSAGE not in line:
            continue
        found = {}
        for following in lines[number + 1:number + 3]:
            words = following.split()
            if len(words) == 2 and words[0] in ("XSPICE", "Cosim"):
                try:
                    found[words[0]] = float(words[1])
                except ValueError:
                    pass
        if len(found) != 2:
            raise CountError(f"the d_cosim message on line {number + 1} of the log has no two times")
        longest = max(longest, found["Cosim"] - found["XSPICE"])
    return longest


def signoff_files():
    try:
        header, netlist, place, vdd = (os.environ[name] for name in
                                       ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    except KeyError as missing:
        raise CountError(f"{missing} is not set; run this bench through signoff")
    return header, netlist, Path(place).resolve(), Path(__file__).resolve().parent.parent, float(vdd)


def transient(header, netlist, place, root, vdd):
    """The macro on transistors with the test mode in d_cosim, from reset to the first latched window."""
    folder = place / "count"
    folder.mkdir(exist_ok=True)
    wrapper = folder / "count_logic.sv"
    wrapper.write_text(WRAPPER)
    clockwave.run_checked(["iverilog", "-g2012", "-s", "count_logic", "-o", "testmode.vvp", wrapper,
                           root / "rtl" / "pearc_testmode.sv"], folder, folder / "iverilog.log", "iverilog")
    deck, wave = folder / "count.spice", folder / "count.txt"
    deck.write_text(DECK.format(code=CODE, header=header, netlist=netlist, root=root, t_reset=T_RESET, t_on=T_ON,
                                t_tck=T_TCK, window=WINDOW, finish=T_TCK + 2 * WINDOW, wave=wave,
                                stop_level=0.9 * vdd, saved=" ".join(f"v({name})" for name in SIGNALS)))
    log = deck.with_suffix(".log")
    clockwave.run_checked(["ngspice", "-b", deck], folder, log, "ngspice on the count deck")
    # A lag of a few picoseconds moves no edge of the logic by a count, and a longer one voids the run.
    lag = cosim_lag(log.read_text())
    if lag > LAG_LIMIT:
        raise CountError(f"the logic ran {lag * 1e12:.1f} ps ahead of ngspice; see {log}")
    return read_count(wave)


def model_frequency(place):
    """Frequency of the real-number model at the code under test, with parameters from this corner's blocks."""
    try:
        import model_fit
        extract, frequency = model_fit.extract, model_fit.model_frequency
    except (ImportError, AttributeError) as error:
        raise CountError(f"benches/model_fit.py gives no extract and model_frequency: {error}")
    folder = place / "model"
    folder.mkdir(exist_ok=True)
    try:
        return frequency(extract(folder, MODEL_WORKERS), CODE, folder)
    except NotImplementedError:
        raise CountError("benches/model_fit.py does not implement extract and model_frequency yet")
    except getattr(model_fit, "FitError", CountError) as error:
        raise CountError(f"the model's fit failed: {error}")


def timed(task, *arguments):
    start = time.monotonic()
    result = task(*arguments)
    return result, time.monotonic() - start


def simulated():
    """The count transient and the model's block simulations side by side, each in a thread of its own.

    The count and the frequency are printed as soon as the transient is read, so that they stand even when the
    model fails.
    """
    header, netlist, place, root, vdd = signoff_files()
    with ThreadPoolExecutor(max_workers=2) as pool:
        count_run = pool.submit(timed, transient, header, netlist, place, root, vdd)
        model_run = pool.submit(timed, model_frequency, place)
        (count, frequency), seconds = count_run.result()
        print(f"count_bench: the transient took {seconds:.0f} s", file=sys.stderr)
        report_count(count, frequency)
        model, seconds = model_run.result()
        print(f"count_bench: the model took {seconds:.0f} s", file=sys.stderr)
        report_model(count, model)


def main(arguments):
    parser = argparse.ArgumentParser(description="latched count of the test mode on transistors against the model")
    parser.add_argument("--wave", help="read the count from a wave of an earlier run instead of simulating")
    parser.add_argument("--model-mhz", type=float, help="the model's frequency, with --wave")
    options = parser.parse_args(arguments)
    if (options.wave is None) != (options.model_mhz is None):
        parser.error("--wave and --model-mhz go together")
    try:
        if options.wave:
            count, frequency = read_count(options.wave)
            report_count(count, frequency)
            report_model(count, options.model_mhz * 1e6)
        else:
            simulated()
    except (CountError, clockwave.WaveError) as error:
        print(f"count_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
