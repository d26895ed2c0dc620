import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "benches" / "flow"
CORNER_SCRIPT = FLOW / "corner_slack.tcl"
BLOCKS = ("pearc_testmode", "pearc_ssc")
PLATFORM = "sky130hd"
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def corner_slack(path):
    """Worst setup and hold slack in ns from one corner's report of corner_slack.tcl, where every register is clocked."""
    names = ("unclocked_registers", "setup_slack_ns", "hold_slack_ns")
    found = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in names:
            if words[0] in found:
                raise FlowError(f"{path} gives {words[0]} twice")
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                raise FlowError(f"{path}: {words[0]} is not a number: {line.strip()!r}")
    for name in names:
        if name not in found:
            raise FlowError(f"{path} gives no {name}")
    if found["unclocked_registers"]:
        raise FlowError(f"{path}: {found['unclocked_registers']:.0f} registers have no clock, so their paths are untimed")
    for name in names[1:]:
        # The timer reports an unconstrained design with an infinite slack.
        if not abs(found[name]) < 1e6:
            raise FlowError(f"{path}: {name} {found[name]} times no path")
    return found["setup_slack_ns"], found["hold_slack_ns"]


def worst_slack(reports):
    """Worst setup and worst hold slack over the corners' reports, and the corner of each."""
    slacks = {corner: corner_slack(path) for corner, path in reports.items()}
    if not slacks:
        raise FlowError("no corner reports")
    setup = min(slacks, key=lambda corner: slacks[corner][0])
    hold = min(slacks, key=lambda corner: slacks[corner][1])
    return slacks[setup][0], setup, slacks[hold][1], hold


def route_violations(report, log):
    """Violations left by the detailed router: the entries of its report, which must match the log's last count.

    The router writes an empty report when nothing is left.
    """
    entries = sum(1 for line in read_text(report).splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)", read_text(log))
    if not counts:
        raise FlowError(f"{log} gives no count of violations")
    if int(counts[-1]) != entries:
        raise FlowError(f"{report} lists {entries} violations where {log} ends with {counts[-1]}")
    return entries


def antenna_violations(path):
    """Nets that break the antenna rule after routing, from the last check in the router's log."""
    counts = re.findall(r"ANT-0002\] Found (\d+) net violations", read_text(path))
    if not counts:
        raise FlowError(f"{path} gives no count of antenna violations")
    return int(counts[-1])


def layout_violations(path):
    """Markers of the kit's KLayout rule deck on the final layout."""
    words = read_text(path).split()
    if len(words) != 1 or not words[0].isdigit():
        raise FlowError(f"{path} is not one count: {' '.join(words)[:60]!r}")
    return int(words[0])


def environment():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise FlowError(f"{missing[0]} is not set")
    home = Path(os.environ["FLOW_HOME"])
    if not (home / "Makefile").is_file():
        raise FlowError(f"{home} holds no flow Makefile")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the path")
    return home, Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"


def block_files(block):
    """The flow configuration and the constraints of one block."""
    files = FLOW / f"{block}.mk", FLOW / f"{block}.sdc"
    for path in files:
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    return files


def make(home, config, work, target, folder):
    log = folder / f"make_{target}.log"
    with open(log, "w") as output:
        run = subprocess.run(["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
                              target], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if run.returncode:
        raise FlowError(f"make {target} failed; see {log}")


def corner_report(corner, liberty, results, constraints, folder):
    report = folder / f"slack_{corner}.rpt"
    log = folder / f"slack_{corner}.log"
    settings = {**os.environ, "PEARC_LIB": str(liberty / LIBERTY[corner]), "PEARC_ODB": str(results / "6_final.odb"),
                "PEARC_SPEF": str(results / "6_final.spef"), "PEARC_SDC": str(constraints),
                "PEARC_CORNER": corner, "PEARC_REPORT": str(report)}
    report.unlink(missing_ok=True)
    with open(log, "w") as output:
        run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(CORNER_SCRIPT)], cwd=folder,
                             env=settings, stdout=output, stderr=subprocess.STDOUT)
    if run.returncode or "[ERROR" in read_text(log):
        raise FlowError(f"timing at the {corner} corner failed; see {log}")
    return report


def flow(block, folder):
    home, liberty = environment()
    config, constraints = block_files(block)
    work = folder / "orfs"
    # Start from nothing, since make would keep the results of an earlier run.
    shutil.rmtree(work, ignore_errors=True)
    make(home, config, work, "finish", folder)
    make(home, config, work, "drc", folder)
    results, reports, logs = (work / kind / PLATFORM / block / "base" for kind in ("results", "reports", "logs"))
    corners = {corner: corner_report(corner, liberty, results, constraints, folder) for corner in LIBERTY}
    setup, setup_corner, hold, hold_corner = worst_slack(corners)
    routed = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    antenna = antenna_violations(logs / "5_2_route.log")
    layout = layout_violations(reports / "6_drc_count.rpt")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}; violations: {routed} routing, "
          f"{antenna} antenna, {layout} KLayout", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {routed + antenna + layout}")


def main(arguments):
    parser = argparse.ArgumentParser(description="stock OpenROAD flow on one logic block, slow and fast corners")
    parser.add_argument("block", choices=BLOCKS)
    parser.add_argument("--out", type=Path, help="working folder, in place of $SIGNOFF_DIR")
    options = parser.parse_args(arguments)
    folder = options.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if folder is None:
            raise FlowError("SIGNOFF_DIR is not set; run this bench through signoff, or give --out")
        folder = folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        flow(options.block, folder)
    except (FlowError, OSError) as error:
        print(f"{options.block} flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
