"""Whole-circuit benches: sndr, step, trim, power"""

import subprocess
import sys

import numpy as np

from . import measure, search, sim
from .capture import read_capture

PERIOD_NS = 4.0
TONE_HZ = sim.FS / 256
CODES_SNDR = 256
CODES_MEAN = 64
FILL_CYCLES = 8
RESET_NS = 10
CODE_NODES = [f"code{bit}" for bit in range(6)]
SKIP_CODES = 4
POWER_WINDOW_NS = 256
HALF_SCALE_V = 0.2
ZERO_INPUT = "vsigp inp drv 0\nvsign inn drv 0"
# The clock rises at 0.5 + 4k ns and reset is released at 10.1 ns, so valid rises with the edge at
# 32.5 ns and is first read high at the falling edge at 34.5 ns. A session stops a little after
# the falling edge of the last code it reads.
FIRST_CODE_NS = 34.5
READ_MARGIN_NS = 1.5
# A code counts the rings' advance over the clock period that ended 3.5 periods before it is read.
LATENCY_NS = 3.5 * PERIOD_NS
SWITCH_MARGIN_NS = 3.5
STEP_SETTLE_NS = 22
# The held zero-input codes of the trim bench step up to 500 ps with ngspice's trtol at 14, in place
# of 100 ps and 7. Both rings run at one frequency there and the coarser steps move them alike, so
# the mean codes moved by one code in 64 at most. The step bench keeps the finer steps: its rings
# run apart, and the same setting moved its code step by 0.2 LSB (README, Simulation cost).
HELD_MAX_STEP = "500p"
HELD_TRTOL = 14


def read_stop_ns(codes):
    """Return the stop time of a session that reads codes valid codes from its first."""
    return FIRST_CODE_NS + (codes - 1) * PERIOD_NS + READ_MARGIN_NS


# Both rings start from one state and run at one frequency at zero input, so whatever settles in
# the first valid codes settles alike in both, and the held sessions average from the first code.
HELD_SKIP_CODES = 0
HELD_STOP_NS = read_stop_ns(HELD_SKIP_CODES + CODES_MEAN)

# held trim codes read again at the supply and temperature range's ends, typical corner's draws only
RANGE_CORNER = "tt"
RANGE_ENDS = {"cold": (0, 1.71), "hot": (85, 1.89)}


def analog_top():
    return sim.ROOT / "spice" / "bucketphase_analog.spice"


def whole_deck(corner, session, source, control, vcd=None, top=None, supplies="", meters=""):
    """Return benches/whole.sp filled in: analog top, logic through d_cosim, pins driven as on a board.

    A metered copy of the top can stand in for it, with its block supplies as extra ports.
    """
    return sim.fill("whole", session=session, header=corner.header, netlist=corner.netlist, top=top or analog_top(),
                    source=source, supplies=supplies, root=sim.ROOT, dump=f' "+vcd+{vcd}"' if vcd else "",
                    start=ring_start(), meters=meters, control=control)


def ring_start():
    return sim.ring_start("xdut.php") + "\n" + sim.ring_start("xdut.phn")


def capture_codes(path):
    capture = read_capture(path, required=("clk", "valid", *CODE_NODES))
    vdd = float(np.max(capture["clk"]))
    return measure.sample_codes(capture["time"], capture["clk"], [capture[node] for node in CODE_NODES],
                                capture["valid"], vdd)


def run_codes(corner, name, source, stop_ns, control_before="", vdd=None, temp=None, nodes=(),
              max_step=sim.MAX_STEP, trtol=sim.TRTOL):
    """Run the whole circuit at a supply and temperature, the corner's unless given, and return its valid codes.

    The capture also holds the voltages of any extra nodes.
    """
    deck = codes_deck(corner, name, source, stop_ns, control_before, vdd, temp, nodes, max_step, trtol)
    tagged = sim.run(deck, corner.folder, name)
    return capture_codes(corner.folder / f"{name}.txt"), tagged


def codes_deck(corner, name, source, stop_ns, control_before="", vdd=None, temp=None, nodes=(),
               max_step=sim.MAX_STEP, trtol=sim.TRTOL):
    vectors = " ".join(f"v({node})" for node in (*CODE_NODES, *nodes))
    control = f"""set wr_singlescale
set wr_vecnames
{control_before}
alterparam vdd={corner.vdd if vdd is None else vdd}
reset
option temp={corner.temp if temp is None else temp}
save v(clk) v(valid) {vectors}
{sim.tran(stop_ns, max_step=max_step, trtol=trtol)}
wrdata {name}.txt v(clk) v(valid) {vectors}
echo "{sim.TAG} done = 1\""""
    return whole_deck(corner, f"{name} bench", source, control)


def sine_input(amplitude_v):
    """Return a differential tone of amplitude_v peak, half on each pin."""
    return (f"vsigp inp drv dc 0 sin(0 {amplitude_v / 2} {TONE_HZ})\n"
            f"vsign inn drv dc 0 sin(0 {-amplitude_v / 2} {TONE_HZ})")


def dc_input(points):
    """Return a differential input stepping through (time ns, volts) points."""
    pwl_p = " ".join(f"{t}n {v / 2}" for t, v in points)
    pwl_n = " ".join(f"{t}n {-v / 2}" for t, v in points)
    return f"vsigp inp drv pwl({pwl_p})\nvsign inn drv pwl({pwl_n})"


def sndr(corner):
    btrim = search.btrim_search(corner)
    stop_ns = (FILL_CYCLES + SKIP_CODES + CODES_SNDR + 2) * PERIOD_NS + RESET_NS
    codes, _ = run_codes(corner, "sndr", sine_input(HALF_SCALE_V), stop_ns, f"alterparam btrim={btrim}",
                         max_step=sim.SNDR_MAX_STEP)
    if codes.size < SKIP_CODES + CODES_SNDR:
        raise sim.SimulationError(f"{codes.size} valid codes, need {SKIP_CODES + CODES_SNDR}")
    record = codes[SKIP_CODES:SKIP_CODES + CODES_SNDR]
    np.savetxt(corner.folder / "sndr_codes.txt", record, fmt="%d")
    spectrum = measure.sndr(record)
    return {"btrim": btrim, "raw_sndr_db": spectrum.sndr_db, "hd3_dbc": spectrum.hd3_dbc,
            "amplitude_lsb": spectrum.amplitude_lsb}


def step_times():
    """Return the switch from +0.2 V to -0.2 V and the stop, in ns.

    The input switches once the clock period of the last code averaged at +0.2 V has ended, and
    the codes averaged at -0.2 V, the last before the stop, start counting STEP_SETTLE_NS or more
    after the switch.
    """
    last_high_ns = FIRST_CODE_NS + (SKIP_CODES + CODES_MEAN - 1) * PERIOD_NS
    switch_ns = last_high_ns - LATENCY_NS + SWITCH_MARGIN_NS
    first_low_ns = switch_ns + STEP_SETTLE_NS + LATENCY_NS + PERIOD_NS
    stop_ns = FIRST_CODE_NS + np.ceil((first_low_ns - FIRST_CODE_NS) / PERIOD_NS + CODES_MEAN - 1) * PERIOD_NS
    return switch_ns, float(stop_ns + READ_MARGIN_NS)


def step(corner):
    btrim = search.btrim_search(corner)
    switch_ns, stop_ns = step_times()
    points = [(0, 0.2), (switch_ns, 0.2), (switch_ns + 1, -0.2), (stop_ns, -0.2)]
    codes, _ = run_codes(corner, "step", dc_input(points), stop_ns, f"alterparam btrim={btrim}")
    positive, negative = split_codes(codes, CODES_MEAN)
    return {"btrim": btrim, "code_step_lsb": measure.mean_code(positive) - measure.mean_code(negative),
            "code_high": measure.mean_code(positive), "code_low": measure.mean_code(negative)}


def trim(corner):
    """Return the mean zero-input code after both production searches, on one mismatch draw.

    The searches run at 27 C and 1.8 V, and the codes are taken at the corner's supply and
    temperature with both trim codes held, as a shipped part is. The logic's co-simulation
    does not survive ngspice's reset, so the searches run in a first session without the
    logic and each set of codes in a session of its own. Every session reads the same netlist
    text with the same seed, and the bench fails unless their device mismatch is the same.
    On the typical corner's mismatch draws the held codes are also read at both ends of the
    supply and temperature range.
    """
    tagged = sim.run(trim_search_deck(corner), corner.folder, "trim_search")
    btrim = int(sim.tagged_value(tagged, "btrim"))
    trim_code = int(sim.tagged_value(tagged, "trim"))
    print(f"searches: btrim {btrim}, trim {trim_code}", flush=True)
    difference = sim.tagged_value(tagged, "trim_f_difference")
    figures = {"btrim": btrim, "trim": trim_code, "predicted_code_lsb": difference * sim.PHASES / sim.FS}

    # held codes at the corner, then at the range's ends
    held = f"alterparam btrim={btrim}\nalterparam trim={trim_code}\n{fingerprint_control(corner.netlist)}"
    for figure, (name, temp, vdd) in held_sets(corner.name, corner.is_draw).items():
        codes, confirmed = run_codes(corner, name, ZERO_INPUT, HELD_STOP_NS, held, vdd=vdd, temp=temp,
                                     max_step=HELD_MAX_STEP, trtol=HELD_TRTOL)
        same_draw(tagged, confirmed)
        figures[figure] = zero_code(codes)
        print(f"{name}: mean code {figures[figure]:+.4f} LSB", flush=True)
    return figures


def trim_search_deck(corner):
    """Return the deck of both searches in one session on the whole circuit without the logic, fingerprint first."""
    control = (fingerprint_control(corner.netlist) + "\n"
               + search.btrim_search_control(search.half_frequency_control("xdut.phn"))
               + search.trim_search_control(search.pair_difference_control("xdut.phn", "xdut.php")))
    return sim.fill("trim_search", header=corner.header, netlist=corner.netlist, root=sim.ROOT, start=ring_start(),
                    control=control)


def held_sets(corner_name, draw):
    """Return the sessions of held codes: figure, session name, temperature and supply (None for the corner's).

    The range ends are read only where their rows judge them, on the typical corner's mismatch
    draws; the nominal part's run would spend two whole-circuit sessions on figures no row reads.
    """
    sets = {"zero_code_lsb": ("trim", None, None)}
    if corner_name == RANGE_CORNER and draw:
        sets.update({f"zero_code_{end}_lsb": (f"trim_{end}", temp, vdd) for end, (temp, vdd) in RANGE_ENDS.items()})
    return sets


def zero_code(codes):
    """Return the mean of CODES_MEAN codes from the first valid one, HELD_SKIP_CODES left out."""
    if codes.size < HELD_SKIP_CODES + CODES_MEAN:
        raise sim.SimulationError(f"{codes.size} valid codes, need {HELD_SKIP_CODES + CODES_MEAN}")
    return measure.mean_code(codes[HELD_SKIP_CODES:HELD_SKIP_CODES + CODES_MEAN])


# devices whose threshold offsets identify a mismatch draw; the vi_ring ones are found by connection
FINGERPRINT = (
    ("xdut.xhalfn", ("rail", "vin", "src", "src"), "sky130_fd_pr__pfet_01v8"),
    ("xdut.xhalfp", ("rail", "vin", "src", "src"), "sky130_fd_pr__pfet_01v8"),
    "xdut.xbias.xrep.msky130_fd_pr__pfet_01v8",
    ("xdut.xhalfn", ("ph16", "ph0", "rail", "vdd"), "sky130_fd_pr__pfet_01v8_lvt"),
    ("xdut.xhalfp", ("ph15", "ph27", "foot", "vss"), "sky130_fd_pr__nfet_01v8_lvt"),
    "xdut.xsamplen.xflop0.xinplus.msky130_fd_pr__pfet_01v8",
    "xdut.xsamplep.xflop13.xinminus.msky130_fd_pr__pfet_01v8",
)


def fingerprint_devices(netlist):
    devices = []
    for entry in FINGERPRINT:
        if isinstance(entry, str):
            devices.append(entry)
        else:
            path, pins, model = entry
            devices.append(f"{path}.{sim.block_device(netlist, 'bucketphase_vi_ring', pins, model)}.m{model}")
    return devices


def fingerprint_control(netlist):
    lines = []
    for index, device in enumerate(fingerprint_devices(netlist)):
        lines.append(f"let fingerprint_{index} = @m.{device}[delvto]")
        lines.append(f'echo "{sim.TAG} fingerprint_{index} = $&fingerprint_{index}"')
    return "\n".join(lines)


def same_draw(first, second):
    """Raise unless two sessions printed the same threshold offsets for every fingerprint device."""
    for index in range(len(FINGERPRINT)):
        name = f"fingerprint_{index}"
        if sim.tagged_value(first, name) != sim.tagged_value(second, name):
            raise sim.SimulationError(f"the sessions drew different mismatch: fingerprint device {index} delvto "
                                      f"{sim.tagged_value(first, name)} and {sim.tagged_value(second, name)}")


def metered_top(folder):
    """Write a copy of the analog top whose blocks take their supplies from extra ports."""
    lines = []
    blocks = []
    for line in analog_top().read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 1 and words[1] == "vdd":
            blocks.append(words[0])
            words[1] = f"vdd_{words[0]}"
            line = " ".join(words)
        lines.append(line)
    if not blocks:
        raise sim.SimulationError(f"no block supplies found in {analog_top()}")

    # add the supply ports after the subcircuit's last port line
    last_port = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    while lines[last_port + 1].startswith("+"):
        last_port += 1
    lines.insert(last_port + 1, "+ " + " ".join(f"vdd_{block}" for block in blocks))
    path = folder / "bucketphase_analog_metered.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, blocks


POWER_GROUPS = {
    "vi_rings": ("xhalfp", "xhalfn"),
    "bias_trim": ("xbias",),
    "samplers_clock": ("xsamplep", "xsamplen", "xclock"),
}


def power(corner):
    """Return supply power by block group over a -6 dBFS run, plus the logic's from its activity."""
    btrim = search.btrim_search(corner)
    top, blocks = metered_top(corner.folder)
    start_ns = RESET_NS + 30
    stop_ns = start_ns + POWER_WINDOW_NS
    vcd = corner.folder / "power.vcd"
    deck = power_deck(corner, btrim, top, blocks, vcd, start_ns, stop_ns)
    tagged = sim.run(deck, corner.folder, "power")
    figures = {"btrim": btrim}
    for group, members in POWER_GROUPS.items():
        figures[f"{group}_mw"] = 1e3 * corner.vdd * sum(sim.tagged_value(tagged, f"i_{block}") for block in members)
    figures["analog_mw"] = -1e3 * corner.vdd * sim.tagged_value(tagged, "i_total")
    covered = sum(figures[f"{group}_mw"] for group in POWER_GROUPS)
    if abs(covered - figures["analog_mw"]) > 0.02 * figures["analog_mw"]:
        raise sim.SimulationError(f"block supplies add to {covered:.3f} mW of {figures['analog_mw']:.3f} mW")
    # the VCD ends at the logic's last change, so the window stops two clocks early
    figures.update(logic_power(vcd, start_ns, stop_ns - 2 * PERIOD_NS))
    figures["total_mw"] = figures["analog_mw"] + figures["logic_mw"]
    return figures


def power_deck(corner, btrim, top, blocks, vcd, start_ns, stop_ns):
    supplies = " ".join(f"vdd_{block}" for block in blocks)
    meters = "\n".join(f"vmeter_{block} vdd vdd_{block} 0" for block in blocks)
    measures = "\n".join(f"meas tran i_{block} avg i(vmeter_{block}) from={start_ns}n to={stop_ns}n\n"
                          f"echo \"{sim.TAG} i_{block} = $&i_{block}\"" for block in blocks)
    control = f"""alterparam btrim={btrim}
alterparam vdd={corner.vdd}
reset
option temp={corner.temp}
save i(vsup) {' '.join(f'i(vmeter_{block})' for block in blocks)}
{sim.tran(stop_ns)}
meas tran i_total avg i(vsup) from={start_ns}n to={stop_ns}n
echo "{sim.TAG} i_total = $&i_total"
{measures}"""
    return whole_deck(corner, "power bench", sine_input(HALF_SCALE_V), control, vcd=vcd, top=top, supplies=supplies,
                      meters=meters)


def logic_power(vcd, start_ns, stop_ns):
    """Return the logic's power from its routed netlist at the typical library, with the run's inputs replayed on it."""
    command = ["make", "-s", "-C", str(sim.ROOT), "logic-power", f"VCD={vcd}", f"FROM_NS={start_ns}", f"TO_NS={stop_ns}"]
    print("running make logic-power", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise sim.SimulationError("make logic-power failed: " + " / ".join(result.stderr.strip().splitlines()[-3:]))
    tagged = [line.split() for line in result.stdout.splitlines()]
    return {"logic_mw": sim.tagged_value(tagged, "logic_mw"), "logic_annotated_pct": sim.tagged_value(tagged, "annotated_pct")}


def split_codes(codes, count):
    """Return count codes after the first few and the last count codes; the step lies between."""
    if codes.size < SKIP_CODES + 2 * count + 4:
        raise sim.SimulationError(f"{codes.size} valid codes, need {SKIP_CODES + 2 * count + 4}")
    return codes[SKIP_CODES:SKIP_CODES + count], codes[-count:]


def main(argv):
    sim.bench_main({"sndr": sndr, "step": step, "trim": trim, "power": power}, argv, "bucketphase.whole")


if __name__ == "__main__":
    main(sys.argv[1:])
