"""Reference loop bench: stability and start-up"""

import re
import sys

import numpy as np

from . import sim
from .capture import read_capture

CELL = "bucketphase_replica_bias"
# feed device whose gate closes the reference's loop, and the node that drives it
FEED = ("xm6",)
LOOP_NODE = "nfd"
BREAK_NODE = "loop_break"
AC_START_HZ = 10
AC_STOP_HZ = 1e10
# supply ramps from 0 V: the benches' fast edge and a slow one that a start-up circuit can miss,
# each with its largest time step
RAMPS_NS = {50: "100p", 5000: "2n"}
SETTLED_FRACTION = 0.02
# Reported when the reference never settles in its window; far above any limit.
NO_START_NS = 1e6


def broken_netlist(text):
    """Return the netlist with the reference's loop opened at the feed's gates by a series AC source.

    The source has no DC value, so the operating point stays that of the closed loop.
    """
    match = re.search(rf"^\.subckt\s+{CELL}\b.*?^\.ends\b", text, flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise sim.SimulationError(f"no subcircuit {CELL} in the netlist")
    body = match.group(0).replace("\n+", " ")
    lines = body.splitlines()
    opened = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in FEED:
            if len(words) < 5 or words[2].lower() != LOOP_NODE:
                raise sim.SimulationError(f"{words[0]} has its gate on {words[2] if len(words) > 2 else 'nothing'}, "
                                          f"not {LOOP_NODE}")
            words[2] = BREAK_NODE
            lines[index] = " ".join(words)
            opened += 1
    if opened != len(FEED):
        raise sim.SimulationError(f"found {opened} of the feed devices {', '.join(FEED)} in {CELL}")
    lines.insert(-1, f"vloop {BREAK_NODE} {LOOP_NODE} dc 0 ac 1")
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def loop_gain(frequency, returned):
    """Return the largest loop-gain magnitude, its frequency and the loop gain at the lowest frequency.

    returned is the complex response at the loop node to one volt at the opened gates, so it
    is the loop gain itself, positive at DC for this loop.
    """
    frequency = np.asarray(frequency, dtype=float)
    returned = np.asarray(returned, dtype=complex)
    if frequency.size < 2 or frequency.shape != returned.shape:
        raise ValueError(f"{frequency.size} frequencies for {returned.size} responses")
    if not np.all(np.isfinite(returned)):
        raise ValueError("a loop-gain point is not a number")
    peak = int(np.argmax(np.abs(returned)))
    return float(np.abs(returned[peak])), float(frequency[peak]), float(returned[0].real)


def settle_time(time, values, ramp_end):
    """Return the time after ramp_end from which values stay within SETTLED_FRACTION of their final mean.

    The final mean is taken over the last tenth of the capture.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 10 or time.shape != values.shape:
        raise ValueError(f"{time.size} times for {values.size} values")
    if time[-1] <= ramp_end:
        raise ValueError(f"the capture ends at {time[-1]:.4g} s, before the ramp ends at {ramp_end:.4g} s")
    tail = time >= time[-1] - 0.1 * (time[-1] - ramp_end)
    final = float(np.mean(values[tail]))
    if not final > 0:
        raise ValueError(f"the reference ends at {final:.4g}, not running")
    outside = np.flatnonzero(np.abs(values - final) > SETTLED_FRACTION * final)
    if outside.size == 0:
        return 0.0
    last = time[outside[-1]]
    return float(max(last - ramp_end, 0.0))


def circuit(corner, netlist, supply):
    pins = " ".join(f"bt{k}" for k in range(5)) + " " + " ".join(f"tr{k}" for k in range(8))
    drivers = "\n".join(f"e{name} {name}_drv 0 vdd 0 {{floor({code}/{2 ** bit})-2*floor({code}/{2 ** (bit + 1)})}}\n"
                        f"r{name} {name}_drv {name} 1k"
                        for code, prefix, bits in (("btrim", "bt", 5), ("trim", "tr", 8))
                        for bit, name in ((bit, f"{prefix}{bit}") for bit in range(bits)))
    return f"""Reference loop: {corner.name}

.include {corner.header}
.include {netlist}
.param btrim=16 trim=128

* supply
vsup vdd 0 {supply}

* production trim pins
{drivers}

* bias block, its loads as in the halves
xbias vdd 0 vcm vlim rail_p rail_n {pins} {CELL}
rrailp rail_p 0 7k
rrailn rail_n 0 7k
cvcm vcm 0 1p
clim vlim 0 1p
"""


def stability(corner):
    netlist = corner.folder / "reference_loop_cells.spice"
    netlist.write_text(broken_netlist(corner.netlist.read_text(errors="replace")))
    control = f""".control
option temp={corner.temp}
ac dec 20 {AC_START_HZ} {AC_STOP_HZ:g}
let returned = v(xbias.{LOOP_NODE}) / v(xbias.{BREAK_NODE})
let real_part = real(returned)
let imaginary_part = imag(returned)
set wr_singlescale
set wr_vecnames
wrdata reference_loop.txt real_part imaginary_part
echo "{sim.TAG} done = 1"
.endc
.end
"""
    sim.run(circuit(corner, netlist, "{vdd}") + control, corner.folder, "reference_loop")
    capture = read_capture(corner.folder / "reference_loop.txt", required=("real_part", "imaginary_part"),
                           scale="frequency")
    peak, at_hz, dc = loop_gain(capture["frequency"], capture["real_part"] + 1j * capture["imaginary_part"])
    print(f"loop gain: {dc:+.3f} at {AC_START_HZ} Hz, largest {peak:.3f} at {at_hz:.3g} Hz", flush=True)
    return peak, dc


def startup(corner, ramp_ns):
    stop_ns = ramp_ns + max(500, ramp_ns)
    control = f""".control
option temp={corner.temp}
set wr_singlescale
set wr_vecnames
save v(xbias.nx)
{sim.tran(stop_ns, uic=True, max_step=RAMPS_NS[ramp_ns])}
wrdata reference_start_{ramp_ns}.txt v(xbias.nx)
echo "{sim.TAG} done = 1"
.endc
.end
"""
    supply = f"pwl(0 0 {ramp_ns}n {corner.vdd})"
    sim.run(circuit(corner, corner.netlist, supply) + control, corner.folder, f"reference_start_{ramp_ns}")
    capture = read_capture(corner.folder / f"reference_start_{ramp_ns}.txt", required=("xbias.nx",))
    try:
        settled = 1e9 * settle_time(capture["time"], capture["xbias.nx"], ramp_ns * 1e-9)
    except ValueError as error:
        print(f"ramp of {ramp_ns} ns: reference not settled ({error})", flush=True)
        return NO_START_NS
    print(f"ramp of {ramp_ns} ns: reference within {SETTLED_FRACTION:.0%} {settled:.1f} ns after the ramp", flush=True)
    return settled


def reference(corner):
    peak, dc = stability(corner)
    start = max(startup(corner, ramp_ns) for ramp_ns in RAMPS_NS)
    return {"loop_gain_max": peak, "loop_gain_dc": dc, "start_ns": start}


def main(argv):
    sim.bench_main({"reference": reference}, argv, "bucketphase.bias")


if __name__ == "__main__":
    main(sys.argv[1:])
