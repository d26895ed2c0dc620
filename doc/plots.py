import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clockwave  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SIZE = (5.6, 3.4)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing; the run holds no {bench} bench at {corner}")
    return folder


def figures(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure_or_fail(found, name, path):
    if name not in found:
        raise PlotError(f"{path} prints no {name}")
    return found[name]


def sweep(run, corner):
    path = bench_folder(run, "trim", corner) / "trim_sweep.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 32:
        raise PlotError(f"{path} holds {len(rows)} codes, not 32")
    return [int(row[0]) for row in rows], [float(row[1]) for row in rows]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def plot_code(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        codes, megahertz = sweep(run, corner)
        axes.plot(codes, megahertz, ".-", color=COLOURS[corner], label=corner)
    axes.axhline(400, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("frequency against code, core with its converter")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, out / "frequency_code.png")


def plot_setting(run, out, bench, settings, label, name, title, filename):
    figure, axes = plt.subplots(figsize=SIZE)
    highest = 0.0
    for corner in CORNERS:
        path = bench_folder(run, bench, corner) / "post.log"
        found = figures(path)
        for code, style in ((0, "o-"), (31, "s--")):
            values = [figure_or_fail(found, name.format(setting=key, code=code), path) for key, _ in settings]
            highest = max(highest, *values)
            axes.plot([value for _, value in settings], values, style, color=COLOURS[corner],
                      label=f"{corner}, code {code}")
    # headroom for the legend
    axes.set_ylim(0, 1.3 * highest)
    axes.set_xlabel(label)
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, out / filename)


def plot_startup(run, out, corner="tt"):
    times, clock, enable, supply, core = clockwave.read(bench_folder(run, "startup", corner) / "startup_0")
    figure, axes = plt.subplots(figsize=SIZE)
    nanoseconds = [t * 1e9 for t in times]
    axes.plot(nanoseconds, clock, color="tab:blue", label="clk_out")
    axes.plot(nanoseconds, core, color="tab:orange", label="en_core")
    axes.plot(nanoseconds, enable, color="black", linestyle="--", label="en")
    axes.set_ylim(-0.1, 1.35 * max(supply))
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"start and stop at code 12, {corner} corner")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    save(figure, out / "startup.png")


def main(arguments):
    parser = argparse.ArgumentParser(description="datasheet curves from the bench outputs of a sign-off run")
    parser.add_argument("run", help="folder that holds spec/BENCH/CORNER, such as build/signoff/pearc")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    options = parser.parse_args(arguments)
    out = Path(options.out)
    try:
        plot_code(options.run, out)
        plot_setting(options.run, out, "tempco", (("m40", -40), ("27", 27), ("125", 125)), "temperature (C)",
                     "freq_{setting}_c{code}_mhz", "frequency against temperature", "frequency_temperature.png")
        plot_setting(options.run, out, "psens", (("1v62", 1.62), ("1v80", 1.80), ("1v98", 1.98)), "supply (V)",
                     "freq_{setting}_c{code}_mhz", "frequency against supply", "frequency_supply.png")
        plot_startup(options.run, out)
    except (PlotError, clockwave.WaveError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
