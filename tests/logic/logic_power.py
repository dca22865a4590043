#!/usr/bin/env python3
# Logic power from simulated activity

import argparse
import math
import os
import re
import sys
from pathlib import Path

from logic_synthesis import run, synthesise

HERE = Path(__file__).resolve().parent
TAG = "logic-power"
SCOPE = "bucketphase_cosim/logic_core"
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SCALARS = set("01xXzZ")
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.", re.MULTILINE)
ORIGIN = re.compile(r"^(vcd|saif|input|unannotated)\s+(\d+)\s*$", re.MULTILINE)
NUMBER = r"([-+0-9.eE]+)"
TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s", re.MULTILINE)


class VcdError(Exception):
    pass


def tokens(path):
    try:
        with open(path, encoding="ascii") as handle:
            for line in handle:
                yield from line.split()
    except UnicodeDecodeError:
        raise VcdError("is not a text file")


def statement(stream):
    words = []
    for word in stream:
        if word == "$end":
            return words
        words.append(word)
    raise VcdError("ends inside a $ statement")


def timescale_seconds(words):
    text = "".join(words)
    match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", text)
    if not match:
        raise VcdError(f"has an unreadable timescale '{' '.join(words)}'")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def read_header(stream):
    header = []
    widths = {}
    scopes = set()
    path = []
    unit = None
    for word in stream:
        if not word.startswith("$"):
            raise VcdError(f"has '{word}' outside a statement in its header")
        body = statement(stream)
        if word == "$enddefinitions":
            header.append("$enddefinitions $end")
            break
        header.append(" ".join([word, *body, "$end"]))
        if word == "$timescale":
            unit = timescale_seconds(body)
        elif word == "$scope" and len(body) == 2:
            path.append(body[1])
            scopes.add("/".join(path))
        elif word == "$upscope" and path:
            path.pop()
        elif word == "$var":
            if len(body) < 4 or not body[1].isdigit():
                raise VcdError(f"has a malformed variable '{' '.join(body)}'")
            widths[body[2]] = (body[0], int(body[1]))
    else:
        raise VcdError("has no $enddefinitions")
    if unit is None:
        raise VcdError("has no $timescale")
    if not widths:
        raise VcdError("declares no variables")
    return header, widths, scopes, unit


def full_width(value, width):
    # OpenSTA spreads a one-character vector value over every bit, which the
    # VCD format allows only for x and z, so shortened values are padded here.
    if len(value) > width:
        raise VcdError(f"has value {value} wider than its {width} bits")
    fill = value[0] if value[0] in "xXzZ" else "0"
    return fill * (width - len(value)) + value


def value_changes(stream):
    for word in stream:
        if word.startswith("#"):
            if not word[1:].isdigit():
                raise VcdError(f"has a malformed time '{word}'")
            yield int(word[1:]), None, None
        elif word == "$comment":
            statement(stream)
        elif word in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif word[0] in SCALARS and len(word) > 1:
            yield None, word[1:], word[0]
        elif word[0] in "bBrR" and len(word) > 1:
            identifier = next(stream, None)
            if identifier is None:
                raise VcdError("ends inside a value change")
            yield None, identifier, word
        else:
            raise VcdError(f"has an unreadable value change '{word}'")


def formatted(identifier, value, widths):
    if identifier not in widths:
        raise VcdError(f"changes undeclared variable '{identifier}'")
    width = widths[identifier][1]
    if value[0] in "rR":
        return f"{value} {identifier}"
    if value[0] in "bB":
        if not re.fullmatch(r"[01xXzZ]+", value[1:]):
            raise VcdError(f"has a malformed vector value '{value}'")
        return f"b{full_width(value[1:], width)} {identifier}"
    return value + identifier


def window_vcd(source, target, scope, from_ns, to_ns):
    stream = tokens(source)
    header, widths, scopes, unit = read_header(stream)
    if scope not in scopes:
        raise VcdError(f"has no scope {scope}")
    ticks_per_ns = 1e-9 / unit
    start = None if from_ns is None else round(from_ns * ticks_per_ns)
    stop = None if to_ns is None else round(to_ns * ticks_per_ns)

    # Replay the changes up to the window and copy those inside it
    current = {}
    body = []
    time = None
    last_written = None
    past_stop = False
    for stamp, identifier, value in value_changes(stream):
        if stamp is not None:
            if time is not None and stamp < time:
                raise VcdError(f"goes back in time at #{stamp}")
            if start is None:
                start = stamp
            if stop is not None and stamp > stop:
                past_stop = True
                break
            if stamp > start and last_written is None:
                snapshot = [formatted(name, current[name], widths) for name in sorted(current)]
                body += [f"#{start}", "$dumpvars", *snapshot, "$end"]
                last_written = start
            if last_written is not None:
                body.append(f"#{stamp}")
                last_written = stamp
            time = stamp
            continue
        line = formatted(identifier, value, widths)
        current[identifier] = value
        if last_written is not None:
            body.append(line)

    if time is None:
        raise VcdError("has no value changes")
    if last_written is None:
        raise VcdError(f"ends at {time / ticks_per_ns:g} ns, before the window starts")
    if stop is None:
        stop = time
    elif not past_stop and time < stop:
        raise VcdError(f"ends at {time / ticks_per_ns:g} ns, before the window ends")
    if last_written != stop:
        body.append(f"#{stop}")

    target.write_text("\n".join(header + body) + "\n")
    return start / ticks_per_ns, stop / ticks_per_ns


def estimate_power(arguments, folder, netlist, vcd):
    environment = dict(
        os.environ,
        LIBERTY=str(arguments.liberty),
        NETLIST=str(netlist),
        CLOCK_PERIOD_NS=str(arguments.period_ns),
        VCD=str(vcd),
        VCD_SCOPE=arguments.scope,
    )
    log = folder / "sta.log"
    run(TAG, ["sta", "-no_init", "-no_splash", "-exit", str(HERE / "logic_power.tcl")], log, environment)
    report = log.read_text()

    for line in report.splitlines():
        if line.startswith(("Warning", "Error")):
            print(f"{TAG}: {line}", file=sys.stderr, flush=True)

    annotated = ANNOTATED.search(report)
    if not annotated or int(annotated.group(1)) == 0:
        sys.exit(f"{TAG}: OpenSTA annotated no pins from {vcd}, see {log}")
    origins = {name: int(count) for name, count in ORIGIN.findall(report)}
    if "vcd" not in origins or "unannotated" not in origins:
        sys.exit(f"{TAG}: no activity annotation table in {log}")
    totals = TOTAL.findall(report)
    if len(totals) != 1:
        sys.exit(f"{TAG}: no single Total row in {log}")
    try:
        internal, switching, leakage, total = (float(figure) for figure in totals[0])
    except ValueError:
        sys.exit(f"{TAG}: unreadable Total row in {log}")
    if not (math.isfinite(total) and total > 0):
        sys.exit(f"{TAG}: total power {total} in {log} is not positive")
    return internal, switching, leakage, total, origins


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--liberty", required=True, type=Path)
    parser.add_argument("--period-ns", required=True, type=float)
    parser.add_argument("--abc-delay-ps", required=True, type=int)
    parser.add_argument("--vcd", required=True)
    parser.add_argument("--scope", default=SCOPE)
    parser.add_argument("--from-ns", type=float)
    parser.add_argument("--to-ns", type=float)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("sources", nargs="+", type=Path)
    arguments = parser.parse_args()

    if not arguments.liberty.is_file():
        sys.exit(f"{TAG}: no Liberty file at {arguments.liberty}")
    if not arguments.vcd:
        sys.exit(f"{TAG}: no VCD given, pass one with VCD=path")
    arguments.vcd = Path(arguments.vcd)
    if not arguments.vcd.is_file():
        sys.exit(f"{TAG}: no VCD at {arguments.vcd}")
    if arguments.vcd.stat().st_size == 0:
        sys.exit(f"{TAG}: {arguments.vcd} is empty")
    if arguments.from_ns is not None and arguments.from_ns < 0:
        sys.exit(f"{TAG}: the window cannot start before 0 ns")
    if arguments.from_ns is not None and arguments.to_ns is not None and arguments.to_ns <= arguments.from_ns:
        sys.exit(f"{TAG}: the window ends at {arguments.to_ns:g} ns, before it starts")
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Cut the window before synthesis, so a bad VCD fails early
    print(f"{TAG}: reading {arguments.vcd}", file=sys.stderr, flush=True)
    window = arguments.out / "activity.vcd"
    try:
        start_ns, stop_ns = window_vcd(arguments.vcd, window, arguments.scope, arguments.from_ns, arguments.to_ns)
    except VcdError as error:
        sys.exit(f"{TAG}: {arguments.vcd} {error}")

    netlist, cells, _, _ = synthesise(TAG, arguments.sources, arguments.liberty, arguments.abc_delay_ps, arguments.out)
    internal, switching, leakage, total, origins = estimate_power(arguments, arguments.out, netlist, window)
    pins = sum(origins.values())

    print(f"logic_mw = {total * 1e3:.4g}")
    print(f"internal_mw = {internal * 1e3:.4g}")
    print(f"switching_mw = {switching * 1e3:.4g}")
    print(f"leakage_mw = {leakage * 1e3:.4g}")
    print(f"annotated_pct = {100.0 * origins['vcd'] / pins:.1f}")
    print(f"annotated_pins = {origins['vcd']}")
    print(f"pins = {pins}")
    print(f"cells = {cells}")
    print(f"from_ns = {start_ns:g}")
    print(f"to_ns = {stop_ns:g}")


if __name__ == "__main__":
    main()
