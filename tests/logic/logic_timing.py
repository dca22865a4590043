#!/usr/bin/env python3
# Logic synthesis and timing

import argparse
import os
import re
import sys
from pathlib import Path

from logic_synthesis import run, synthesise

HERE = Path(__file__).resolve().parent
TAG = "logic-timing"
SLACK = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (-?[0-9.]+)\s*$", re.MULTILINE)


def time_netlist(arguments, folder, netlist):
    environment = dict(
        os.environ,
        LIBERTY=str(arguments.liberty),
        NETLIST=str(netlist),
        CLOCK_PERIOD_NS=str(arguments.period_ns),
        INPUT_DELAY_NS=str(arguments.input_delay_ns),
    )
    log = folder / "sta.log"
    run(TAG, ["sta", "-no_init", "-no_splash", "-exit", str(HERE / "logic_timing.tcl")], log, environment)
    slacks = dict(SLACK.findall(log.read_text()))
    if set(slacks) != {"setup_slack_ns", "hold_slack_ns"}:
        sys.exit(f"logic-timing: no slack figures in {log}")
    return float(slacks["setup_slack_ns"]), float(slacks["hold_slack_ns"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--liberty", required=True, type=Path)
    parser.add_argument("--period-ns", required=True, type=float)
    parser.add_argument("--input-delay-ns", required=True, type=float)
    parser.add_argument("--abc-delay-ps", required=True, type=int)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("sources", nargs="+", type=Path)
    arguments = parser.parse_args()

    if not arguments.liberty.is_file():
        sys.exit(f"logic-timing: no Liberty file at {arguments.liberty}")
    arguments.out.mkdir(parents=True, exist_ok=True)

    netlist, cells, flops, area = synthesise(
        TAG, arguments.sources, arguments.liberty, arguments.abc_delay_ps, arguments.out
    )
    setup, hold = time_netlist(arguments, arguments.out, netlist)

    print(f"input_delay_ns = {arguments.input_delay_ns:g}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"cells = {cells}")
    print(f"flops = {flops}")
    print(f"area_um2 = {area:.1f}")


if __name__ == "__main__":
    main()
