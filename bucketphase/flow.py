"""Stock OpenROAD flow of the decoder logic"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "flow_report.tcl"
DESIGN = "sky130hd/bucketphase_logic/base"
NETLIST = "6_final.v"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}

PATH_TYPE = re.compile(r"^Path Type: (\w+)\s*$", re.MULTILINE)
CORNER = re.compile(r"^Corner: (\w+)\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
DRC_COUNT = re.compile(r"\A(\d+)\s*\Z")
CELL_ROW = re.compile(r"^  (\S.*?)\s+(\d+)\s+(\d+\.\d+)\s*$", re.MULTILINE)
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Total")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def worst_path_slack(text, path_type, corner, name="report"):
    """Return the smallest slack of a report_checks report, each path checked for its type and corner."""
    blocks = text.split("Startpoint:")
    if len(blocks) < 2:
        raise ReportError(f"{name} holds no path")
    if blocks[0].strip():
        raise ReportError(f"{name} does not start with a path")
    slacks = []
    for block in blocks[1:]:
        types = PATH_TYPE.findall(block)
        corners = CORNER.findall(block)
        values = SLACK.findall(block)
        if types != [path_type] or corners != [corner] or len(values) != 1:
            raise ReportError(f"{name} holds a path without one {path_type} slack at corner {corner}")
        slacks.append(float(values[0]))
    return min(slacks)


def worst(slacks):
    """Return the smallest of the corners' slacks."""
    if not slacks:
        raise ReportError("no corner reported")
    return min(slacks.values())


def last_count(pattern, text, name):
    counts = pattern.findall(text)
    if not counts:
        raise ReportError(f"{name} has no line matching '{pattern.pattern}'")
    return int(counts[-1])


def logic_cells(text, name):
    """Return the count and area of the cells that are not fill or tap cells, from report_cell_usage."""
    rows = {label: (int(count), float(area)) for label, count, area in CELL_ROW.findall(text)}
    if "Total" not in rows:
        raise ReportError(f"{name} has no cell usage table")
    count = rows["Total"][0] - sum(rows.get(label, (0, 0.0))[0] for label in PHYSICAL_ONLY[:-1])
    area = rows["Total"][1] - sum(rows.get(label, (0, 0.0))[1] for label in PHYSICAL_ONLY[:-1])
    return count, area


def figures(work):
    """Return the flow's figures from the reports and logs under its work folder."""
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    # Slack of each check at each corner
    slacks = {check: {} for check in CHECKS}
    for check, path_type in CHECKS.items():
        for corner in CORNERS:
            path = reports / f"{check}_{corner}.rpt"
            slacks[check][corner] = worst_path_slack(read(path), path_type, corner, str(path))

    # Router and antenna violations
    route_log = logs / "5_2_route.log"
    report_log = logs / "flow_report.log"
    route_text = read(route_log)
    report_text = read(report_log)
    drc = last_count(ROUTE_VIOLATIONS, route_text, str(route_log))
    antenna_nets = last_count(ANTENNA_NETS, report_text, str(report_log))
    antenna_pins = last_count(ANTENNA_PINS, report_text, str(report_log))
    cells, area = logic_cells(report_text, str(report_log))

    # Layout rule check of the GDS
    count_path = reports / "6_drc_count.rpt"
    count = DRC_COUNT.match(read(count_path))
    if not count:
        raise ReportError(f"{count_path} holds no violation count")

    result = {
        "setup_slack_ns": worst(slacks["setup"]),
        "hold_slack_ns": worst(slacks["hold"]),
        "route_violations": drc + antenna_nets,
        "drc_violations": drc,
        "antenna_nets": antenna_nets,
        "antenna_pins": antenna_pins,
        "klayout_drc_violations": int(count.group(1)),
    }
    for check in CHECKS:
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slacks[check][corner]
    result["cells"] = cells
    result["area_um2"] = area
    return result


def stale(work, inputs):
    """Return whether the routed netlist is missing or older than any input."""
    netlist = work / "results" / DESIGN / NETLIST
    if not netlist.is_file():
        return True
    built = netlist.stat().st_mtime
    for path in inputs:
        if not path.is_file():
            raise ReportError(f"no flow input {path}")
        if path.stat().st_mtime > built:
            return True
    return False


def run(command, log, environment):
    print(f"flow: running {' '.join(command[:3])} ..., log in {log}", file=sys.stderr, flush=True)
    with open(log, "w") as log_file:
        status = subprocess.call(command, stdout=log_file, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if status != 0:
        raise ReportError(f"{command[0]} exited with status {status}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=Path("build/flow"))
    parser.add_argument("--inputs", nargs="+", type=Path, required=True)
    parser.add_argument("--route-only", action="store_true")
    arguments = parser.parse_args(argv)

    work = arguments.work.resolve()
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    environment = dict(os.environ, BUCKETPHASE_ROOT=str(ROOT))

    try:
        # Run the flow from an empty folder unless its netlist is newer than every input
        if stale(work, arguments.inputs):
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            run(make, work / "flow.log", environment)
        else:
            print(f"flow: {work / 'results' / DESIGN / NETLIST} is up to date", file=sys.stderr, flush=True)
        if arguments.route_only:
            return

        # Check the GDS against the platform's KLayout rules
        # The rule deck asks for four threads, so a copy that asks for one is run.
        deck = Path(flow_home) / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
        single = work / "sky130hd_single_thread.lydrc"
        text = read(deck)
        if "threads(4)" not in text:
            raise ReportError(f"{deck} sets no thread count")
        single.write_text(text.replace("threads(4)", "threads(1)"))
        run([*make, "drc", f"KLAYOUT_DRC_FILE={single}"], work / "flow_drc.log", environment)

        # Time the routed design and check its antennas
        run([*make, "run", f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=flow_report"],
            work / "flow_report.log", environment)
        result = figures(work)
    except ReportError as error:
        print(f"error: flow: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()
