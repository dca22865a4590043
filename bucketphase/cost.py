"""CPU cost of a signoff run"""

import argparse
import json
import re
import sys
from pathlib import Path

from . import sim

CPU_LINE = re.compile(r"^cpu_s = (\S+)\s*$")
REFERENCE_LINE = re.compile(r"^reference_cpu_s = (\S+)\s*$")


class CostError(ValueError):
    pass


def read_report(folder):
    """Return the verdict and the spec check's wall seconds from the run's report.json."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        return str(verdict), float(spec["seconds"])
    except OSError as error:
        raise CostError(f"no report of the run: {error}") from error
    except (ValueError, KeyError, TypeError) as error:
        raise CostError(f"{path}: not a signoff report with a spec check ({error!r})") from error


def positive_number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if not value > 0 or value == float("inf"):
        raise CostError(f"{where}: {text!r} is not a positive number of seconds")
    return value


def run_cpu(log):
    """Return the last cpu_s figure a command bench printed in its log."""
    values = [match.group(1) for line in log.read_text(errors="replace").splitlines() if (match := CPU_LINE.match(line))]
    if not values:
        raise CostError(f"{log}: no cpu_s printed, so the run failed or timed out and its cost is not known")
    return positive_number(values[-1], log)


def bench_cpu(folder):
    """Return {bench: {point: CPU seconds}} from every command bench run under the run's spec folder."""
    logs = sorted((Path(folder) / "spec").glob("*/*/command.log"))
    if not logs:
        raise CostError(f"no command bench logs under {Path(folder) / 'spec'}")
    benches = {}
    for log in logs:
        benches.setdefault(log.parent.parent.name, {})[log.parent.name] = run_cpu(log)
    return benches


def deck_benches(folder):
    """Return the benches of the run that have no command log, being plain decks."""
    return sorted(path.name for path in (Path(folder) / "spec").glob("*/") if not list(path.glob("*/command.log")))


def read_reference(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CostError(f"no reference run: {error}") from error
    values = [match.group(1) for line in lines if (match := REFERENCE_LINE.match(line))]
    if len(values) != 1:
        raise CostError(f"{path}: expected one reference_cpu_s line, found {len(values)}")
    return positive_number(values[0], path)


def table(benches, reference_s):
    """Return the cost table's lines: each bench's runs, longest run and sum in CPU minutes, and the totals."""
    lines = ["| bench | runs | longest run (CPU min) | all runs (CPU min) |", "|---|---|---|---|"]
    total = 0.0
    for bench, runs in sorted(benches.items()):
        total += sum(runs.values())
        lines.append(f"| {bench} | {len(runs)} | {max(runs.values()) / 60:.1f} | {sum(runs.values()) / 60:.1f} |")
    lines.append(f"| total | {sum(len(runs) for runs in benches.values())} | | {total / 60:.1f} |")
    lines.append(f"reference run: {reference_s:.1f} CPU s; total / reference = {total / reference_s:.0f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bucketphase.cost")
    parser.add_argument("--run", type=Path, default=sim.ROOT / "build" / "signoff" / "bucketphase")
    parser.add_argument("--reference", type=Path, default=sim.ROOT / "build" / "reference" / "reference.txt")
    arguments = parser.parse_args(argv)
    try:
        verdict, seconds = read_report(arguments.run)
        lines = table(bench_cpu(arguments.run), read_reference(arguments.reference))
    except CostError as error:
        sim.fail(str(error))
    print(f"run in {arguments.run}: {verdict}, spec check {seconds / 60:.1f} min wall")
    print("\n".join(lines))
    print(f"plain decks, which print no cpu_s: {', '.join(deck_benches(arguments.run)) or 'none'}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
