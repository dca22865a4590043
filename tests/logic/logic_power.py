#!/usr/bin/env python3
# Logic power from simulated activity

import argparse
import math
import os
import re
import sys
from pathlib import Path

from logic_synthesis import run

HERE = Path(__file__).resolve().parent
TAG = "logic-power"
SCOPE = "bucketphase_cosim/logic_core"
GATE_TOP = "bucketphase_logic_gates"
GATE_SCOPE = f"{GATE_TOP}/dut"
INPUTS = ("clk", "rst_n", "q_p", "q_n")
OUTPUTS = ("code", "valid")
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
    names = {}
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
            names["/".join([*path, body[3]])] = body[2]
    else:
        raise VcdError("has no $enddefinitions")
    if unit is None:
        raise VcdError("has no $timescale")
    if not widths:
        raise VcdError("declares no variables")
    return header, widths, names, scopes, unit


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
    header, widths, _, scopes, unit = read_header(stream)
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


def port_trace(source, scope):
    """Return the VCD's time unit, its last time and the changes of the logic's ports, each as (tick, port, bits)."""
    stream = tokens(source)
    _, widths, names, scopes, unit = read_header(stream)
    if scope not in scopes:
        raise VcdError(f"has no scope {scope}")
    ports = {}
    for port in INPUTS + OUTPUTS:
        identifier = names.get(f"{scope}/{port}")
        if identifier is None:
            raise VcdError(f"has no port {port} in {scope}")
        ports[identifier] = port

    changes = []
    time = None
    for stamp, identifier, value in value_changes(stream):
        if stamp is not None:
            if time is not None and stamp < time:
                raise VcdError(f"goes back in time at #{stamp}")
            time = stamp
        elif identifier in ports:
            if time is None:
                raise VcdError("changes a port before its first time")
            bits = value[1:] if value[0] in "bB" else value
            changes.append((time, ports[identifier], full_width(bits, widths[identifier][1])))
    if time is None:
        raise VcdError("has no value changes")
    return unit, time, changes


def testbench(unit, stop, changes):
    """Return a testbench that replays the input changes on the routed netlist and checks its outputs.

    The outputs are compared 1 ps before each rising clock edge with the values that the
    traced logic held then.
    """
    ps = unit / 1e-12
    events = {}
    outputs = {port: None for port in OUTPUTS}
    clock = None
    for tick, port, bits in changes:
        at = round(tick * ps)
        if port in OUTPUTS:
            outputs[port] = (at, bits, outputs[port])
            continue
        events.setdefault(at, []).append(f"{port} = {len(bits)}'b{bits};")
        if port == "clk":
            if clock == "0" and bits == "1" and at > 0:
                expected = [held_before(outputs[name], at) for name in OUTPUTS]
                if all(value is not None and set(value) <= set("01") for value in expected):
                    condition = " || ".join(f"{name} !== {len(value)}'b{value}"
                                            for name, value in zip(OUTPUTS, expected))
                    events.setdefault(at - 1, []).append(
                        f"checked = checked + 1; if ({condition}) mismatches = mismatches + 1;")
            clock = bits

    lines = [
        "`timescale 1ps / 1ps",
        f"module {GATE_TOP};",
        "    reg clk, rst_n;",
        "    reg [13:0] q_p, q_n;",
        "    wire [5:0] code;",
        "    wire valid;",
        "    integer checked = 0;",
        "    integer mismatches = 0;",
        "    reg [1023:0] vcd;",
        "",
        "    bucketphase_logic dut (.clk(clk), .rst_n(rst_n), .q_p(q_p), .q_n(q_n), .code(code), .valid(valid));",
        "",
        "    initial begin",
        '        if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd= given");',
        "        $dumpfile(vcd);",
        "        $dumpvars(2, dut);",
    ]
    now = 0
    for at in sorted(events):
        if at < 0:
            continue
        if at > now:
            lines.append(f"        #{at - now};")
            now = at
        lines += [f"        {statement}" for statement in events[at]]
    lines += [
        f"        #{max(round(stop * ps) - now, 0)};",
        '        $display("checked = %0d", checked);',
        '        $display("mismatches = %0d", mismatches);',
        "        $finish;",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def held_before(history, at):
    """Return the value that a change history (at, bits, earlier) held just before time at."""
    while history is not None and history[0] >= at:
        history = history[2]
    return None if history is None else history[1]


def simulate_gates(arguments, folder):
    """Replay the traced ports on the routed netlist in Icarus and return the gate-level VCD."""
    try:
        unit, stop, changes = port_trace(arguments.vcd, arguments.scope)
    except VcdError as error:
        sys.exit(f"{TAG}: {arguments.vcd} {error}")
    bench = folder / f"{GATE_TOP}.v"
    bench.write_text(testbench(unit, stop, changes))

    # Flip-flops take 10 ps from the clock, so that a zero-delay tree cannot race them
    models = arguments.cell_models
    binary = folder / f"{GATE_TOP}.vvp"
    run(TAG, ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.01", "-s", GATE_TOP, "-o", str(binary),
              str(bench), str(arguments.netlist), str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
        folder / "iverilog.log")
    gates_vcd = folder / "gates.vcd"
    log = folder / "vvp.log"
    run(TAG, ["vvp", "-n", str(binary), f"+vcd={gates_vcd}"], log)

    figures = dict(re.findall(r"^(checked|mismatches) = (\d+)$", log.read_text(), re.MULTILINE))
    if set(figures) != {"checked", "mismatches"}:
        sys.exit(f"{TAG}: the gate-level run printed no check count, see {log}")
    checked, mismatches = int(figures["checked"]), int(figures["mismatches"])
    if checked == 0 or mismatches != 0:
        sys.exit(f"{TAG}: the routed netlist differed from the traced logic at {mismatches} of {checked} edges, see {log}")
    return gates_vcd, checked


def estimate_power(arguments, folder, vcd):
    environment = dict(
        os.environ,
        LIBERTY=str(arguments.liberty),
        NETLIST=str(arguments.netlist),
        SPEF=str(arguments.spef),
        SDC=str(arguments.sdc),
        VCD=str(vcd),
        VCD_SCOPE=GATE_SCOPE,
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
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--spef", required=True, type=Path)
    parser.add_argument("--sdc", required=True, type=Path)
    parser.add_argument("--cell-models", required=True, type=Path)
    parser.add_argument("--vcd", required=True)
    parser.add_argument("--scope", default=SCOPE)
    parser.add_argument("--from-ns", type=float)
    parser.add_argument("--to-ns", type=float)
    parser.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args()

    for name in ("liberty", "netlist", "spef", "sdc"):
        if not getattr(arguments, name).is_file():
            sys.exit(f"{TAG}: no {name} file at {getattr(arguments, name)}")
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

    # Check the traced window before the gate-level run, so a bad VCD fails early
    print(f"{TAG}: reading {arguments.vcd}", file=sys.stderr, flush=True)
    try:
        window_vcd(arguments.vcd, arguments.out / "traced.vcd", arguments.scope, arguments.from_ns, arguments.to_ns)
    except VcdError as error:
        sys.exit(f"{TAG}: {arguments.vcd} {error}")

    # Replay the traced ports on the routed netlist
    gates_vcd, checked = simulate_gates(arguments, arguments.out)
    window = arguments.out / "activity.vcd"
    try:
        start_ns, stop_ns = window_vcd(gates_vcd, window, GATE_SCOPE, arguments.from_ns, arguments.to_ns)
    except VcdError as error:
        sys.exit(f"{TAG}: {gates_vcd} {error}")

    internal, switching, leakage, total, origins = estimate_power(arguments, arguments.out, window)
    pins = sum(origins.values())

    print(f"logic_mw = {total * 1e3:.4g}")
    print(f"internal_mw = {internal * 1e3:.4g}")
    print(f"switching_mw = {switching * 1e3:.4g}")
    print(f"leakage_mw = {leakage * 1e3:.4g}")
    print(f"annotated_pct = {100.0 * origins['vcd'] / pins:.1f}")
    print(f"annotated_pins = {origins['vcd']}")
    print(f"pins = {pins}")
    print(f"edges_checked = {checked}")
    print(f"from_ns = {start_ns:g}")
    print(f"to_ns = {stop_ns:g}")


if __name__ == "__main__":
    main()
