"""Overload bench"""

import sys

import numpy as np

from . import measure, search, sim, whole
from .capture import read_capture

# Every input edge starts 1.5 ns after a rising clock edge, so exactly one clock period holds it.
EDGE_NS = 1
FIRST_EDGE_NS = 58
LATENCY_PERIODS = 3.5
HOLD_CODES = 6
FULL_SCALE_V = measure.FULL_SCALE_V

# fast ring of each overload, as node and complement
FAST_RINGS = {"overload_positive": ("xdut.phn0", "xdut.phn14"), "overload_negative": ("xdut.php0", "xdut.php14")}

# input segments from the first edge: name, differential level (V), rails, codes
# Rails +1 puts vinp at vdd and vinn at 0 V, -1 the reverse.
SEGMENTS = (
    ("full_scale_positive", FULL_SCALE_V, 0, 16),
    ("full_scale_negative", -FULL_SCALE_V, 0, 16),
    ("zero", 0.0, 0, 12),
    ("overload_positive", 0.0, 1, 30),
    ("recovery_positive", 0.0, 0, 12),
    ("overload_negative", 0.0, -1, 30),
    ("recovery_negative", 0.0, 0, 12),
)


def edges_ns():
    """Return the start of every segment's input edge and the end of the last segment."""
    times = [FIRST_EDGE_NS]
    for _, _, _, codes in SEGMENTS:
        times.append(times[-1] + codes * whole.PERIOD_NS)
    return times


def input_lines():
    """Return the pin drivers: DC levels split half on each pin, and the pins switched to the rails.

    The drivers are referred to the driver's common mode drv, so a rail fraction of 1 moves a
    pin from drv to vdd or to 0 V whatever the corner's vcm.
    """
    level = [(0, 0.0)]
    upper = [(0, 0.0)]
    lower = [(0, 0.0)]
    for edge, (_, volts, rails, _) in zip(edges_ns(), SEGMENTS):
        for points, value in ((level, volts), (upper, float(rails == 1)), (lower, float(rails == -1))):
            points += [(edge, points[-1][1]), (edge + EDGE_NS, value)]

    def pwl(points):
        return " ".join(f"{time:g}n {value:g}" for time, value in points)

    return f"""vlevel level 0 pwl({pwl(level)})
vupper upper 0 pwl({pwl(upper)})
vlower lower 0 pwl({pwl(lower)})
bsigp inp 0 v = v(drv) + v(level)/2 + v(upper)*(v(vdd) - v(drv)) - v(lower)*v(drv)
bsign inn 0 v = v(drv) - v(level)/2 - v(upper)*v(drv) + v(lower)*(v(vdd) - v(drv))"""


def overload(corner):
    """Return the overload margin and recovery of the whole circuit, with full scale from the same run.

    The code read at a falling clock edge counts the rings' advance over the clock period that
    ended 3.5 periods earlier (sampler latch, decoder, advance and code registers). A segment's
    codes are those whose period lies wholly after its input edge is complete and before the next
    edge starts. The full-scale codes are the mean codes at +FS and -FS (0.4 V differential).
    margin_lsb is the smallest of sign(input) x code over both overload segments, less the
    full-scale code magnitude of that sign. recovery_codes is the larger count, after either
    return to zero, of codes before the code comes within 1 LSB of the settled code and stays
    there for 6 codes. The settled code is the mean zero-input code taken before the first
    overload, rounded to the nearest code. ring_max_mhz is the higher frequency
    of ring N with vinp at vdd and ring P with vinn at vdd, from one clock period after the edge.
    """
    btrim = search.btrim_search(corner)
    edges = edges_ns()
    stop_ns = edges[-1] + (LATENCY_PERIODS + 1) * whole.PERIOD_NS
    rings = [node for pair in FAST_RINGS.values() for node in pair]
    whole.run_codes(corner, "overload", input_lines(), stop_ns, f"alterparam btrim={btrim}", nodes=rings)
    capture = read_capture(corner.folder / "overload.txt", required=("clk", "valid", *whole.CODE_NODES, *rings))
    instants, codes = measure.timed_codes(capture["time"], capture["clk"],
                                          [capture[node] for node in whole.CODE_NODES],
                                          capture["valid"], float(np.max(capture["clk"])))
    figures = overload_figures(segment_codes(instants, codes, edges))
    figures.update(ring_figures(capture, edges))
    figures["btrim"] = btrim
    return figures


def ring_figures(capture, edges):
    """Return the frequency of the fast ring in each overload, from one clock period after its edge."""
    figures = {}
    for (name, _, _, _), start, stop in zip(SEGMENTS, edges[:-1], edges[1:]):
        if name in FAST_RINGS:
            node, complement = FAST_RINGS[name]
            settled = start + EDGE_NS + whole.PERIOD_NS
            frequency = measure.ring_frequency(capture["time"], capture[node], capture[complement],
                                               settled * 1e-9, stop * 1e-9)
            figures[f"ring_{name}_mhz"] = frequency / 1e6
            print(f"{name}: fast ring at {frequency / 1e6:.1f} MHz, {frequency / sim.FS:.3f} fs", flush=True)
    figures["ring_max_mhz"] = max(figures.values())
    return figures


def segment_codes(instants, codes, edges):
    """Return each segment's codes by name, printing them as it goes."""
    period = whole.PERIOD_NS * 1e-9
    segments = {}
    for (name, _, _, count), start, stop in zip(SEGMENTS, edges[:-1], edges[1:]):
        found = measure.window_codes(instants, codes, (start + EDGE_NS) * 1e-9, stop * 1e-9,
                                     period, LATENCY_PERIODS * period)
        print(f"{name}: {' '.join(str(code) for code in found)}", flush=True)

        # every period but the one that holds the edge
        if found.size != count - 1:
            raise ValueError(f"{name}: {found.size} whole codes, expected {count - 1}")
        segments[name] = found
    return segments


def overload_figures(segments):
    positive = measure.mean_code(segments["full_scale_positive"])
    negative = measure.mean_code(segments["full_scale_negative"])
    zero = measure.mean_code(segments["zero"])
    margins = [measure.overload_margin(segments["overload_positive"], positive, 1),
               measure.overload_margin(segments["overload_negative"], negative, -1)]

    # judge recovery against the nearest code, since a settled code dithers by 1 LSB about its mean
    settled = float(np.round(zero)) + 0.0
    recoveries = [measure.recovery_codes(segments[name], settled, HOLD_CODES)
                  for name in ("recovery_positive", "recovery_negative")]
    return {
        "margin_lsb": min(margins),
        "recovery_codes": max(recoveries),
        "margin_positive_lsb": margins[0],
        "margin_negative_lsb": margins[1],
        "recovery_positive_codes": recoveries[0],
        "recovery_negative_codes": recoveries[1],
        "code_full_scale_positive": positive,
        "code_full_scale_negative": negative,
        "code_zero": zero,
        "code_settled": settled,
        "code_overload_positive_min": int(np.min(segments["overload_positive"])),
        "code_overload_negative_max": int(np.max(segments["overload_negative"])),
    }


def main(argv):
    sim.bench_main({"overload": overload}, argv, "bucketphase.overload")


if __name__ == "__main__":
    main(sys.argv[1:])
