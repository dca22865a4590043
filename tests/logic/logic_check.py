#!/usr/bin/env python3
# Logic check runner

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")


def run_simulation(vvp, log):
    print(f"logic-check: running {vvp}", file=sys.stderr, flush=True)
    figures = {}
    with open(log, "w") as log_file:
        process = subprocess.Popen(
            ["vvp", "-n", str(vvp)],
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
        for line in process.stdout:
            log_file.write(line)
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = int(match.group(2))
            else:
                print(f"  {line.rstrip()}", file=sys.stderr, flush=True)
        status = process.wait()
    if status != 0:
        sys.exit(f"logic-check: {vvp} exited with status {status}, see {log}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", required=True, type=Path)
    parser.add_argument("--reset", required=True, type=Path)
    parser.add_argument("--logs", required=True, type=Path)
    arguments = parser.parse_args()

    arguments.logs.mkdir(parents=True, exist_ok=True)
    bench = run_simulation(arguments.bench, arguments.logs / "bucketphase_logic_tb.log")
    reset = run_simulation(arguments.reset, arguments.logs / "bucketphase_reset_tb.log")

    # Every figure must have been printed
    wanted = [
        ("failures", bench),
        ("cycles_checked", bench),
        ("unknown_outputs", reset),
    ]
    missing = [name for name, figures in wanted if name not in figures]
    if missing:
        sys.exit(f"logic-check: no figure for {', '.join(missing)} in {arguments.logs}")

    for name, figures in wanted:
        print(f"{name} = {figures[name]}")

    # CPU of both simulations, for the cost table
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.3f}")


if __name__ == "__main__":
    main()
