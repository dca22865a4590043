"""Mismatch sweep summary"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

FIGURES = ("ring.span_mhz", "ring.phase_min_deg", "ring.phase_max_deg", "sampler.offset_mv", "sampler.threshold_shift_mv")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILED = re.compile(r"^\s*error\b", re.IGNORECASE)
SAMPLE = re.compile(r"_sample_(\d+)$")


def read_rows(config):
    """Return the [[spec]] rows of a configuration and the files it includes."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows += read_rows(path)
    return rows


def limits(rows, figure):
    """Return the distinct (min, max, stretch) bounds that rows put on a figure."""
    found = []
    for row in rows:
        if row.get("figure") == figure:
            bound = (row.get("min"), row.get("max"), bool(row.get("stretch")))
            if bound not in found:
                found.append(bound)
    return found


def printed_figures(log):
    """Return the last number printed under each name in a run's log, or {} for a missing log or a failed run."""
    figures = {}
    if not log.is_file():
        return figures
    for line in log.read_text(errors="replace").splitlines():
        if FAILED.match(line):
            return {}
        match = PRINTED.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def draws(folder, bench, samples):
    """Return the figures of every draw 1 to samples of a bench, {} for a draw that ran or printed nothing."""
    runs = {}
    root = Path(folder) / "spec" / bench
    for path in sorted(root.glob("*_sample_*")) if root.is_dir() else []:
        number = int(SAMPLE.search(path.name)[1])
        log = path / "command.log" if (path / "command.log").is_file() else path / "run.log"
        runs[number] = printed_figures(log)
    return {number: runs.get(number, {}) for number in range(1, samples + 1)}


def outside(value, bound):
    low, high, _ = bound
    return value is None or low is not None and value < low or high is not None and value > high


def summarise(figure, values, bounds):
    """Print the mean and sigma of one figure over the draws and return the draws that fail a binding row."""
    numbers = np.array([value for value in values.values() if value is not None])
    missing = [number for number, value in values.items() if value is None]
    line = f"{figure}: {numbers.size} of {len(values)} draws"
    if numbers.size:
        sigma = numbers.std(ddof=1) if numbers.size > 1 else float("nan")
        line += f", mean {numbers.mean():.4g}, sigma {sigma:.3g}, least {numbers.min():.4g}, greatest {numbers.max():.4g}"
    print(line)
    if missing:
        print(f"  no figure from draws {' '.join(map(str, missing))}")

    failed = set(missing)
    for bound in bounds:
        low, high, stretch = bound
        misses = sorted(number for number, value in values.items() if outside(value, bound))
        words = " and ".join(text for text in (f"min {low}" * (low is not None), f"max {high}" * (high is not None)) if text)
        print(f"  {words}{' (stretch)' * stretch}: {len(misses)} of {len(values)} draws fail"
              + (f" ({' '.join(map(str, misses))})" if misses else ""))
        if not stretch:
            failed |= set(misses)
    if not bounds:
        print("  no row limits this figure")
    return failed


def main(argv):
    parser = argparse.ArgumentParser(description="mean, sigma and failures of the mismatch draws of signoff sim runs")
    parser.add_argument("--config", default="signoff/bucketphase.toml")
    parser.add_argument("--samples", type=int, required=True, help="draws that each bench was asked for")
    parser.add_argument("folders", nargs="+", help="the --out folders of signoff sim")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more")

    rows = read_rows(args.config)
    failures = 0
    for figure in FIGURES:
        bench, name = figure.split(".")
        found = [folder for folder in args.folders if (Path(folder) / "spec" / bench).is_dir()]
        if len(found) != 1:
            print(f"error: {len(found)} of the folders hold runs of bench {bench}, need 1", file=sys.stderr)
            return 1
        values = {number: figures.get(name) for number, figures in draws(found[0], bench, args.samples).items()}
        failures += len(summarise(figure, values, limits(rows, figure)))
    print(f"{failures} failed figures over the draws")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
