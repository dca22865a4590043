"""Datasheet tables from a finished signoff run"""

import re
import sys
from pathlib import Path

from . import sim

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
RUN_ORDER = ("slow_cold", "tt", "fast_hot")


def read_runs(spec_folder, bench):
    """Return {run name: {figure: value}} from every run log of a bench; raise if there are none."""
    folder = Path(spec_folder) / bench
    runs = {}
    for log in sorted(folder.glob("*/command.log")):
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ValueError(f"{log}: garbled figure line {line!r}") from None
        if figures:
            runs[log.parent.name] = figures
    if not runs:
        raise ValueError(f"{folder}: no run printed any figure")
    return runs


def run_key(name):
    corner = next((index for index, prefix in enumerate(RUN_ORDER) if name.startswith(prefix)), len(RUN_ORDER))
    return corner, "sample" in name, name


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def ring_table(spec_folder):
    runs = read_runs(spec_folder, "ring")
    rows = []
    for name in sorted(runs, key=run_key):
        figures = runs[name]
        rows.append([name.replace("_temp_", ", ") + (" C" if "_temp_" in name else ""),
                     f"{figures['btrim']:.0f}", f"{figures['f0_mhz']:.1f}", f"{figures['span_mhz']:.1f}",
                     f"{figures['f_low_mhz']:.1f}", f"{figures['f_high_mhz']:.1f}",
                     f"{figures['phase_min_deg']:.2f} to {figures['phase_max_deg']:.2f}",
                     f"{figures['vi_saturation_margin_v']:.3f}", f"{figures['rail_max_v']:.3f}"])
    return table(["run", "btrim", "f0 (MHz)", "span (MHz)", "-FS end (MHz)", "+FS end (MHz)", "sub-ring lag (deg)",
                  "V/I saturation margin (V)", "highest rail (V)"], rows)


def trim_table(spec_folder):
    runs = read_runs(spec_folder, "trim")
    rows = [[name, f"{figures['btrim']:.0f}", f"{figures['trim']:.0f}", f"{figures['zero_code_lsb']:+.3f}",
             f"{figures['predicted_code_lsb']:+.3f}"] for name, figures in sorted(runs.items(), key=lambda item: run_key(item[0]))]
    return table(["run", "btrim", "trim", "mean zero-input code (LSB)", "predicted from the last search step (LSB)"], rows)


def power_table(spec_folder):
    figures = next(iter(read_runs(spec_folder, "power").values()))
    rows = [["V/I converters and rings", f"{figures['vi_rings_mw']:.3f}"],
            ["replica, reference and trim DAC", f"{figures['bias_trim_mw']:.3f}"],
            ["samplers and clock buffer", f"{figures['samplers_clock_mw']:.3f}"],
            [f"logic ({figures['logic_annotated_pct']:.1f} % of pins annotated)", f"{figures['logic_mw']:.3f}"],
            ["total", f"{figures['total_mw']:.3f}"]]
    return table(["part", "power (mW)"], rows)


def cpu_table(spec_folder):
    rows = []
    for bench in ("sndr", "step", "trim", "power", "ring", "startup"):
        runs = read_runs(spec_folder, bench)
        seconds = [figures["cpu_s"] for figures in runs.values() if "cpu_s" in figures]
        if len(seconds) != len(runs):
            raise ValueError(f"{bench}: {len(runs) - len(seconds)} runs printed no cpu_s")
        rows.append([bench, str(len(runs)), f"{max(seconds) / 60:.1f}", f"{sum(seconds) / 60:.1f}"])
    return table(["bench", "runs", "longest run (CPU min)", "all runs (CPU min)"], rows)


TABLES = {"ring": ring_table, "trim": trim_table, "power": power_table, "cpu": cpu_table}


def main(argv):
    if len(argv) != 2 or argv[0] not in TABLES:
        sim.fail(f"usage: python3 -m bucketphase.datasheet {'|'.join(TABLES)} build/signoff/bucketphase/spec")
    try:
        print(TABLES[argv[0]](argv[1]))
    except (ValueError, KeyError) as error:
        sim.fail(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
