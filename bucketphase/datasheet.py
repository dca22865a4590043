"""Datasheet tables from a finished signoff run"""

import json
import re
import sys
import tomllib
from dataclasses import dataclass, replace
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

# rows of normal operation, in the datasheet's order; every other row is a special case
NORMAL_ROWS = (
    "raw_sndr", "corrected_sndr", "corrected_sndr_typical", "model_agreement", "code_step", "zero_code", "power",
    "ring_span", "ring_low_end", "ring_high_end", "subring_phase_low", "subring_phase_high", "startup",
    "sampler_clock_to_output", "logic_failures", "logic_cycles", "logic_reset",
    "flow_setup_slack", "flow_hold_slack", "flow_violations",
)

# where each bench's figures come from
SOURCES = {
    "sndr": "whole circuit: extracted vi_ring, schematic bias, samplers and clock buffer, RTL logic in co-simulation",
    "step": "whole circuit: extracted vi_ring, schematic bias, samplers and clock buffer, RTL logic in co-simulation",
    "trim": "whole circuit: extracted vi_ring, schematic bias, samplers and clock buffer, RTL logic in co-simulation",
    "power": "whole circuit: extracted vi_ring, schematic bias, samplers and clock buffer; logic from its netlist",
    "overload": "whole circuit: extracted vi_ring, schematic bias, samplers and clock buffer, RTL logic in co-simulation",
    "ring": "one half: extracted vi_ring, schematic bias, sampler and clock buffer",
    "startup": "one half: extracted vi_ring, schematic bias, sampler and clock buffer",
    "alone": "extracted vi_ring alone",
    "sampler": "schematic flip-flop and clock buffer",
    "reference": "schematic replica bias alone with its loads",
    "model": "model, from block runs on the extracted vi_ring and schematic blocks",
    "logic": "RTL in Icarus",
    "flow": "routed logic netlist",
}

# rows whose figure spreads with the simulator's step control: the spread of the project's own
# sndr runs (failure notes, CI over its CPU budget)
SPREAD = {
    "raw_hd3": "dBc in this run, -60.5 dBc with a 50 ps largest step and -64.5 dBc with trtol 10; about -60 dBc",
}

# rows that give a figure whose project row at a further point of supply and temperature is not
# met: the datasheet says so beside the figure
FURTHER_POINTS = {
    "corrected_sndr": "corrected_sndr_hot_low_supply",
}

# signoff's line for a judged row: value, unit, (limits), at where; more after a semicolon
JUDGED = re.compile(r"^(?:caught by \S+: )?(?P<value>[-+0-9.eE]+) ?(?P<unit>[^(]*?) ?\((?P<limits>[^)]*)\) at (?P<where>[^;]+)")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<text>.*)$")


@dataclass
class Row:
    name: str
    about: str
    limit: str
    unit: str
    figure: float | None
    margin: float | None
    status: str
    source: str
    run: str
    where: str = ""
    note: str = ""


def spec_rows(config):
    """Return the [[spec]] rows of a configuration and of every file it includes, in file order."""
    path = Path(config)
    data = tomllib.loads(path.read_text())
    rows = []
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += spec_rows(path.parent.parent / include if not Path(include).is_absolute() else include)
    return rows + data.get("spec", [])


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if not parts:
        raise ValueError(f"{spec['name']}: the row has neither min nor max")
    return ", ".join(parts)


def margin(spec, value):
    """Return the distance of value inside its nearer limit, negative outside."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def row_texts(report):
    """Return {row name: (status, text)} from a report's spec items and its stretch-row notes."""
    spec = report["checks"]["spec"]
    texts = {item["name"]: (item["status"], item["text"]) for item in spec["items"]}
    for note in spec["notes"]:
        match = STRETCH_NOTE.match(note)
        if match:
            text = match.group("text")
            status = "pass" if text.startswith("met") else "fail"
            texts[match.group("name")] = (status, text.split(": ", 1)[-1])
    return texts


def datasheet_rows(config, report, pending):
    """Return one Row for every [[spec]] row of a configuration, from its signoff report."""
    texts = row_texts(report)
    rows = []
    for spec in spec_rows(config):
        name = spec["name"]
        bench = spec["figure"].split(".", 1)[0]
        if bench not in SOURCES:
            raise ValueError(f"{name}: no source is known for the bench {bench}")
        if name not in texts:
            raise ValueError(f"{name}: the report has no line for this row")
        status, text = texts[name]
        value = report["figures"].get(f"spec.{name}")
        match = JUDGED.match(text)
        if value is None:
            verdict, where = "not measured: " + text, ""
        elif not match:
            raise ValueError(f"{name}: garbled report line {text!r}")
        else:
            where = match.group("where").strip()
            verdict = "met" if status == "pass" else ("open, listed as pending" if name in pending else "missed")
        if spec.get("stretch"):
            verdict = "stretch goal, " + verdict
        run = f"signoff run {config}, bench {bench}" + (f", {where}" if where else "")
        rows.append(Row(name, spec.get("about", ""), limit_text(spec), spec.get("unit", ""), value,
                        None if value is None else margin(spec, value), verdict, SOURCES[bench], run, where,
                        SPREAD.get(name, "") if value is not None else ""))
    return rows


def pending_names(path):
    """Return the row names listed in a pending file (the part after the configuration's spec: prefix)."""
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if ":spec:" in key:
            names.add(key.rsplit(":", 1)[1])
    return names


def number(value):
    if value is None:
        return ""
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def rows_table(rows):
    return table(["row", "limit", "figure", "margin", "unit", "status", "from", "run"],
                 [[f"{row.name}: {row.about}", row.limit, " ".join(filter(None, (number(row.figure), row.note))),
                   number(row.margin), row.unit,
                   row.status, row.source, row.run] for row in rows])


def with_further_points(rows):
    """Return the rows with a note beside each figure whose further point is not met."""
    by_name = {row.name: row for row in rows}
    noted = []
    for row in rows:
        further = by_name.get(FURTHER_POINTS.get(row.name, ""))
        if further is not None and further.status != "met":
            figure = "not measured" if further.figure is None else f"{number(further.figure)} {further.unit}"
            where = f" at {further.where}" if further.where else ""
            text = f"({figure}{where}, row {further.name}, {further.status})"
            row = replace(row, note=" ".join(filter(None, (row.note, text))))
        noted.append(row)
    return noted


def datasheet(configs, build, pending_path):
    """Return the datasheet's markdown from the last signoff run of each configuration."""
    pending = pending_names(pending_path)
    rows = []
    verdicts = []
    for config in configs:
        name = tomllib.loads(Path(config).read_text()).get("name", Path(config).stem)
        report_path = Path(build) / name / "report.json"
        if not report_path.is_file():
            raise ValueError(f"{report_path}: no signoff report; run make test first")
        report = json.loads(report_path.read_text())
        rows += datasheet_rows(config, report, pending)
        verdicts.append(f"| {config} | SIGNOFF {report['verdict']} |")
    rows = with_further_points(rows)
    known = {row.name for row in rows}
    missing = [name for name in NORMAL_ROWS if name not in known]
    if missing:
        raise ValueError("rows of normal operation not in any configuration: " + ", ".join(missing))
    normal = sorted((row for row in rows if row.name in NORMAL_ROWS), key=lambda row: NORMAL_ROWS.index(row.name))
    special = [row for row in rows if row.name not in NORMAL_ROWS]
    return DATASHEET.format(normal=rows_table(normal), special=rows_table(special),
                            verdicts="\n".join(["| configuration | verdict |", "|---|---|"] + verdicts))


DATASHEET = """<!-- Generated by `make datasheet` (bucketphase/datasheet.py) from the last signoff run under build/signoff. Edit the generator, not this file. -->
# bucketphase datasheet

bucketphase is a 250 MS/s ring-oscillator delta-sigma ADC macro for a SKY130 microcontroller. Each
input pin drives a source-degenerated PMOS V/I converter whose current starves a quadrature-coupled
ring oscillator of 28 phases. Sense-amplifier flip-flops sample both rings on every clock edge, and
the logic turns the two rings' phase advances into one 6-bit code per clock. After production trim
and correction in the microcontroller it is meant to resolve a 3.9 MHz band (fs/64).

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, 0 to 85 C |
| vinp, vinn | input | vcm +/- 0.2 V at full scale (0.8 V peak to peak differential) |
| vcm | output | input common mode for the driver, to be sensed at high impedance |
| clk | input | 250 MHz sample clock |
| rst_n | input | logic reset, active low |
| trim[7:0] | input | offset trim, set in production |
| btrim[4:0] | input | bias trim, set in production |
| code[5:0] | output | two's complement, one code per rising clock edge |
| valid | output | high from the sixth rising clock edge after reset is released |

## Normal operation

Apply the supply and the clock, drive btrim and trim with the codes found in production, and
release rst_n. valid rises on the sixth rising edge after the release, and from then on code
carries one sample per clock. The driver holds its common mode on vcm and swings each pin by up
to 0.2 V about it. The code is the first difference of the rings' phase, so it is a first-order
noise-shaped signal: decimate it in the band of interest, and apply the correction
y - a2*y^2 - (a3 - 2*a2^2)*(y - a2*y^2)^3 with the part's own G, a2 and a3.

Each row below is a row of the specification or of the project's sign-off configuration, with the
figure of the last sign-off run. The margin is the distance inside the nearer limit, in the row's
unit, and is negative outside it.

{normal}

## Special cases

Mismatch draws, the ends of the supply and temperature range, overload and start-up.

{special}

## Production trim

Run both searches at 27 C and 1.8 V with a zero differential input (both pins on vcm).

1. Set trim to 128. Measure the zero-input frequency of ring N (or the code rate that the test
   program derives from it) and search btrim for the frequency nearest 132.5 MHz (0.53 fs). A
   higher btrim slows the ring by about 2 % a code. Start at code 16 and step along the line
   through the last two trials, keeping each trial between the highest code that ran fast and
   the lowest that ran slow, until those two codes are neighbours. Take the nearer of the two.
2. Hold btrim. Starting from trim = 0, try each bit from the top (128) down: set it, and keep it
   while ring N still runs slower than ring P. A high bit steers current to ring N. Eight trials
   leave the two rings' zero-input frequencies equal to within one step.
3. Hold both codes, release reset and read 64 codes at zero input. Their mean must lie within
   0.25 LSB of zero.
4. Apply DC inputs across the range, fit G, a2 and a3 to the mean codes, and store them with
   btrim and trim.

## Sign-off

{verdicts}

Only SIGNOFF PASS is signed off. A row marked open is listed with its reason in signoff/pending.
"""


def main(argv):
    if len(argv) >= 4 and argv[0] == "datasheet":
        *configs, build, pending_path, out = argv[1:]
        try:
            text = datasheet(configs, build, pending_path)
        except (ValueError, KeyError, OSError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
            sim.fail(f"datasheet: {error}")
        Path(out).write_text(text)
        print(f"wrote {out}")
        return
    if len(argv) != 2 or argv[0] not in TABLES:
        sim.fail(f"usage: python3 -m bucketphase.datasheet {'|'.join(TABLES)} build/signoff/bucketphase/spec\n"
                 "       python3 -m bucketphase.datasheet datasheet CONFIG... BUILD PENDING OUT")
    try:
        print(TABLES[argv[0]](argv[1]))
    except (ValueError, KeyError) as error:
        sim.fail(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

