"""One-half benches: ring and startup"""

import sys
from pathlib import Path

import numpy as np

from . import measure, search, sim
from .capture import read_capture

# ring bench levels: differential input (V) and time held (ns), the slow end held longest
INPUT_LEVELS = ((0.0, 70), (-0.4, 130), (-0.2, 80), (0.2, 70), (0.4, 70))
# then the N pin tied to each rail through the driver; only ring_rail_max reads these, and it
# has no mismatch samples, so runs on mismatch draws leave them out
RAIL_LEVELS = (("vss", 60), ("vdd", 150))
# Only the sub-ring lag rows read the inner inputs, and their mismatch draws are at the typical
# corner, so draws at other corners take zero input and the two ends alone.
PHASE_CORNER = "tt"
END_INPUTS = (0.0, -measure.FULL_SCALE_V, measure.FULL_SCALE_V)
SETTLE_NS = 20
RAMP_NS = 1
RAMP_UP_NS = 50
# input at each end and the time watched after the ramp, longest at the slow end
# A lock is read once the lag has held for five cycles of a four-cycle average. In the last
# sign-off run the fast end locked by 20 ns and the wrong modes by 31 ns, so their windows
# leave that and nine cycles with 40 ns to spare; the slow end locked by 109 ns.
RAMP_ENDS = {"low": (0.4, 350), "high": (-0.4, 120)}
MODE_WINDOW_NS = 120
# Reported when the ring never locks within its window. It lies far above any lock-time limit,
# so a window shorter than the limit can only fail.
NO_LOCK_NS = 1e6
RING_NODES = tuple(f"ph{j}" for j in range(sim.PHASES))
RING_VECTORS = " ".join(f"v({node})" for node in RING_NODES)
# zero-input ring frequency at 27 C over the supply range, read on the nominal part after the btrim search
SUPPLY_ENDS = (1.71, 1.89)
# inputs at which the V/I's gm times its degeneration is printed
DEGENERATION_INPUTS = (-measure.FULL_SCALE_V, 0.0, measure.FULL_SCALE_V)
# wrong modes: sub-ring B's lag behind A (deg) and the harmonic the ring is caught in
WRONG_MODES = {"in_phase": (0, 1), "opposite": (180, 1), "minus_90": (-90, 1), "third_harmonic": (90, 3)}


def bench_levels(corner_name, draw):
    """Return the ring bench's levels for a run: every input and both rails on the nominal part."""
    if not draw:
        return INPUT_LEVELS + RAIL_LEVELS
    if corner_name == PHASE_CORNER:
        return INPUT_LEVELS
    return tuple(level for level in INPUT_LEVELS if level[0] in END_INPUTS)


def ring(corner):
    """Return ring frequencies and sub-ring phase of V/I N over five inputs, after the btrim search.

    The nominal part's run also ties the pin to both rails, and a mismatch draw away from the
    typical corner takes zero input and the two ends alone.
    """
    levels = bench_levels(corner.name, corner.is_draw)
    fingers = vi_fingers(corner.netlist)
    tagged = sim.run(ring_deck(corner, levels, supply_ends=not corner.is_draw), corner.folder, "ring")
    btrim = sim.tagged_value(tagged, "btrim")
    capture = read_capture(corner.folder / "ring.txt",
                           required=RING_NODES + ("vsd", "vdsat", "rail_n", "vcm", "vinn", "gm", "drop", "ivi"))
    capture["gm"] = capture["gm"] * fingers
    figures = ring_figures(capture, btrim, levels)
    if not corner.is_draw:
        figures.update(supply_figures({vdd: sim.tagged_value(tagged, f"f0_{label}")
                                       for vdd, label in zip((1.8,) + SUPPLY_ENDS, ("nominal", "low", "high"))}))
    return figures


def vi_fingers(netlist):
    """Return how many V/I devices vi_ring holds; the extracted netlist splits the transistor by finger."""
    text = Path(netlist).read_text(errors="replace").replace("\n+", " ").lower()
    inside = False
    count = 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "bucketphase_vi_ring"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].startswith("x") and words[1:6] == ["rail", "vin", "src", "src",
                                                                              "sky130_fd_pr__pfet_01v8"]:
            count += int(next((word.split("=")[1] for word in words if word.startswith("nf=")), "1"))
    if count == 0:
        raise sim.SimulationError(f"no V/I transistor in bucketphase_vi_ring of {netlist}")
    return count


def ring_deck(corner, bench_levels, supply_ends=False):
    """Return the ring bench's deck: the btrim search, then the levels at the corner.

    With supply_ends, the zero-input frequency is also read at 27 C at 1.8 V and at both ends of
    the supply range.
    """
    levels = [level for level, _ in bench_levels]
    starts = np.cumsum([0] + [hold_ns for _, hold_ns in bench_levels])
    stop_ns = starts[-1]

    # pin at vcm plus the input, or at a rail, blended over each ramp
    at_rails = [isinstance(level, str) for level in levels]
    controls = {
        "offset": [0.0 if at_rail else -level / 2 for level, at_rail in zip(levels, at_rails)],
        "at_rail": [float(at_rail) for at_rail in at_rails],
        "at_vdd": [float(level == "vdd") for level in levels],
    }
    source = "\n".join(f"v{name} {name} 0 {level_pwl(values, starts)}" for name, values in controls.items())
    source += "\nbsig inn 0 v = v(drv) * (1 - v(at_rail)) + v(vdd) * v(at_vdd) + v(offset)"

    vi = sim.block_device(corner.netlist, "bucketphase_vi_ring", ("rail", "vin", "src", "src"), "sky130_fd_pr__pfet_01v8")
    vdsat = f"@m.xvi.{vi}.msky130_fd_pr__pfet_01v8[vdsat]"
    gm = f"@m.xvi.{vi}.msky130_fd_pr__pfet_01v8[gm]"
    control = f"""set wr_singlescale
set wr_vecnames
{search.btrim_search_control(search.half_frequency_control("ph"))}
{supply_control() if supply_ends else ""}
* measurement at the corner
alterparam vdd={corner.vdd}
reset
option temp={corner.temp}
save {RING_VECTORS} v(rail_n) v(xvi.src) v(vcm) v(vinn) v(vdd) vsupvi#branch {vdsat} {gm}
{sim.tran(stop_ns)}
let vsd = v(xvi.src) - v(rail_n)
let vdsat = abs({vdsat})
let gm = {gm}
let drop = v(vdd) - v(xvi.src)
let ivi = -vsupvi#branch
wrdata ring.txt {RING_VECTORS} vsd vdsat v(rail_n) v(vcm) v(vinn) gm drop ivi"""
    text = sim.fill("half", session="ring bench", header=corner.header, netlist=corner.netlist, supply="{vdd}",
                    source=source, clock_start=0.5, start=sim.ring_start("ph"), control=control)
    return metered(text)


def metered(text):
    """Return the one-half deck or circuit with V/I N fed from its own supply source, so its current can be read.

    The source goes before the control block, or at the end of a circuit that has none.
    """
    instance = "xvi vdd 0 vinn"
    if text.count(instance) != 1:
        raise sim.SimulationError(f"the one-half netlist holds {text.count(instance)} copies of '{instance}', need 1")
    text = text.replace(instance, "xvi vdd_vi 0 vinn")
    source = "vsupvi vdd_vi 0 {vdd}\n"
    if "\n.control" in text:
        return text.replace("\n.control", "\n" + source + "\n.control", 1)
    return text + source


def supply_control():
    """Return control lines that read the zero-input frequency at 27 C at 1.8 V and at the supply's ends."""
    lines = ["* zero input at 27 C over the supply range, btrim held", "* The source holds zero input over the first level, which these transients stay within."]
    for vdd, label in zip((1.8,) + SUPPLY_ENDS, ("nominal", "low", "high")):
        lines += [f"alterparam vdd={vdd}", "reset", "option temp=27",
                  search.half_frequency_control("ph"), f'echo "{sim.TAG} f0_{label} = $&f_ring"']
    return "\n".join(lines)


def level_pwl(values, starts):
    """Return a PWL that holds values[k] from starts[k] and ramps to the next value over RAMP_NS."""
    points = [f"0 {values[0]}"]
    for start, previous, value in zip(starts[1:-1], values[:-1], values[1:]):
        points.append(f"{start}n {previous}")
        points.append(f"{start + RAMP_NS}n {value}")
    points.append(f"{starts[-1]}n {values[-1]}")
    return f"pwl({' '.join(points)})"


def startup(corner):
    """Return the lock time after a supply ramp from 0 V, and after starts in the wrong modes."""
    btrim = search.btrim_search(corner)
    runs = []
    for end in RAMP_ENDS:
        sim.run(ramp_deck(corner, btrim, end), corner.folder, f"startup_{end}")
        runs.append((f"ramp, input {end}", corner.folder / f"startup_{end}.txt", RAMP_UP_NS))

    # starts caught in each wrong mode, at full supply
    for name in WRONG_MODES:
        sim.run(mode_deck(corner, btrim, name), corner.folder, f"mode_{name}")
        runs.append((f"mode {name}", corner.folder / f"mode_{name}.txt", 0))

    figures = {"btrim": btrim}
    for label, path, start_ns in runs:
        lock_ns = lock_time_ns(read_capture(path, required=RING_NODES), start_ns, label)
        key = "lock_ns" if label.startswith("ramp") else "wrong_mode_lock_ns"
        figures[key] = max(figures.get(key, 0.0), lock_ns)
    return figures


def ramp_deck(corner, btrim, end):
    """Return the deck of a start from 0 V, supply and clock rising together, at one end of the input."""
    volts, window_ns = RAMP_ENDS[end]
    control = f"""set wr_singlescale
set wr_vecnames
alterparam btrim={btrim}
reset
option temp={corner.temp}
save {RING_VECTORS}
{sim.tran(RAMP_UP_NS + window_ns, uic=True)}
wrdata startup_{end}.txt {RING_VECTORS}
echo "{sim.TAG} done = 1\""""
    return sim.fill("half", session=f"startup from 0 V, input {end}", header=corner.header, netlist=corner.netlist,
                    supply=f"pwl(0 0 {RAMP_UP_NS}n {corner.vdd})", source=f"vsig inn drv {volts / 2}",
                    clock_start=RAMP_UP_NS, start="* every node discharged", control=control)


def mode_deck(corner, btrim, name):
    """Return the deck of a start at full supply with the ring caught in a wrong mode."""
    lag, harmonic = WRONG_MODES[name]
    control = f"""set wr_singlescale
set wr_vecnames
alterparam btrim={btrim}
alterparam vdd={corner.vdd}
reset
option temp={corner.temp}
save {RING_VECTORS}
{sim.tran(MODE_WINDOW_NS)}
wrdata mode_{name}.txt {RING_VECTORS}
echo "{sim.TAG} done = 1\""""
    return sim.fill("half", session=f"startup in mode {name}", header=corner.header, netlist=corner.netlist,
                    supply="{vdd}", source="vsig inn drv 0", clock_start=0.5,
                    start=sim.ring_start("ph", b_lag_deg=lag, harmonic=harmonic), control=control)


def lock_time_ns(capture, start_ns, label):
    """Return the lock time in ns after start_ns, or NO_LOCK_NS when the ring never locks in the capture."""
    try:
        lock_ns = 1e9 * settle_time(capture, start_ns * 1e-9)
    except ValueError as error:
        window_ns = 1e9 * capture["time"][-1] - start_ns
        print(f"{label}: no lock within {window_ns:.0f} ns ({error})", flush=True)
        return NO_LOCK_NS
    print(f"{label}: locked {lock_ns:.1f} ns after the start", flush=True)
    return lock_ns


def settle_time(capture, t_start):
    """Return the time after t_start from which the seven-pair sub-ring lag holds 90 +/- 6 degrees.

    The lag is averaged over four ring cycles, because each sampler decision kicks the ring.
    """
    pairs = list(node_pairs())
    starts, first = measure.cycle_lags(capture["time"], *(capture[node] for node in pairs[0]), t_start)
    phasors = np.exp(1j * np.radians(first))
    for nodes in pairs[1:]:
        other_starts, lags = measure.cycle_lags(capture["time"], *(capture[node] for node in nodes), t_start)
        if other_starts.size < 2:
            raise ValueError("a node pair has no cycles after the start")
        phasors = phasors + np.interp(starts, other_starts, np.exp(1j * np.radians(lags)))
    return measure.settle_time(starts, np.degrees(np.angle(phasors)), t_start, average_cycles=4)


def node_pairs():
    """Yield the four nodes (A, A complement, B, B complement) of each of the seven A nodes."""
    for a in range(0, sim.PHASES, 4):
        yield tuple(f"ph{(a + offset) % sim.PHASES}" for offset in (0, 14, 7, 21))


def mean_subring_phase(capture, start, stop):
    """Return the lag of sub-ring B behind A averaged over the seven A nodes and their B neighbours.

    Every sampler decision kicks the ring nodes, so one pair of nodes over a few cycles is noisy.
    """
    lags = [measure.subring_phase(capture["time"], *(capture[node] for node in nodes), start, stop)
            for nodes in node_pairs()]
    return float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(lags))))) % 360.0)


def level_windows(levels=INPUT_LEVELS + RAIL_LEVELS):
    """Yield each ring bench level's input (V) or rail, and its measurement window in s."""
    start_ns = 0
    for level, hold_ns in levels:
        yield level, (start_ns + SETTLE_NS) * 1e-9, (start_ns + hold_ns) * 1e-9
        start_ns += hold_ns


def ring_figures(capture, btrim, levels=INPUT_LEVELS + RAIL_LEVELS):
    time = capture["time"]
    rails = any(isinstance(level, str) for level, _ in levels)
    last_stop = list(level_windows(levels))[-1][2]
    if time[-1] < last_stop * (1 - 1e-6):
        raise ValueError(f"the capture ends at {time[-1] * 1e9:.1f} ns, before the last level's window ends at "
                         f"{last_stop * 1e9:.1f} ns")
    frequencies = {}
    rail_frequencies = {}
    phases = []
    for level, start, stop in level_windows(levels):
        pin = np.mean(capture["vinn"][(time >= start) & (time <= stop)])

        # a cut-off V/I leaves the ring too slow for three crossings of one pair
        if isinstance(level, str):
            pairs = [(capture[f"ph{k}"], capture[f"ph{k + sim.PHASES // 2}"]) for k in range(sim.PHASES // 2)]
            rail_frequencies[level] = measure.pair_frequency(time, pairs, start, stop)
            print(f"N pin at {level} ({pin:.3f} V): {rail_frequencies[level] / 1e6:.2f} MHz", flush=True)
            continue

        frequency = measure.ring_frequency(time, capture["ph0"], capture["ph14"], start, stop)
        frequencies[level] = frequency
        phases.append(mean_subring_phase(capture, start, stop))
        print(f"input {level:+.1f} V (N pin {pin:.3f} V): {frequency / 1e6:.2f} MHz, sub-ring lag {phases[-1]:.2f} deg",
              flush=True)

    # headroom at the highest current within full scale, the +FS level
    _, start, stop = next(window for window in level_windows(levels) if window[0] == measure.FULL_SCALE_V)
    highest = (time >= start) & (time <= stop)
    margin = float(np.min(capture["vsd"][highest] - capture["vdsat"][highest]))

    figures = {"btrim": btrim}
    figures.update(measure.ring_figures(frequencies))
    if rails:
        figures.update(measure.rail_figures(rail_frequencies))
    figures.update(measure.phase_figures(phases))
    figures["vi_saturation_margin_v"] = margin
    for level, name in zip(DEGENERATION_INPUTS, ("low", "zero", "high")):
        _, start, stop = next(window for window in level_windows(levels) if window[0] == level)
        figures[f"gm_r_{name}"] = degeneration_ratio(capture, start, stop)
    figures["rail_max_v"] = float(np.max(capture["rail_n"][highest]))
    figures["vcm_v"] = float(np.mean(capture["vcm"][highest]))
    return figures


def degeneration_ratio(capture, start, stop):
    """Return the V/I's gm times its degeneration over a window, from the means of gm, drop and current.

    The current dips with every ring edge, so the ratio is taken of the means rather than averaged.
    """
    inside = (capture["time"] >= start) & (capture["time"] <= stop)
    gm, drop, current = (float(np.mean(capture[name][inside])) for name in ("gm", "drop", "ivi"))
    if not current > 0:
        raise ValueError(f"V/I current {current:.3g} A between {start:.4g} and {stop:.4g} s")
    return gm * drop / current


def supply_figures(frequencies):
    """Return the zero-input frequency at the supply's ends as a change in % from that at 1.8 V."""
    missing = [vdd for vdd in (1.8,) + SUPPLY_ENDS if vdd not in frequencies]
    if missing:
        raise ValueError(f"no zero-input frequency at {', '.join(f'{vdd} V' for vdd in missing)}")
    nominal = float(frequencies[1.8])
    if not nominal > 0:
        raise ValueError(f"zero-input frequency {nominal:.4g} Hz at 1.8 V")
    low, high = (100 * (float(frequencies[vdd]) / nominal - 1) for vdd in SUPPLY_ENDS)
    return {"f0_27c_mhz": nominal / 1e6, "f0_supply_low_pct": low, "f0_supply_high_pct": high}


def main(argv):
    sim.bench_main({"ring": ring, "startup": startup}, argv, "bucketphase.half")


if __name__ == "__main__":
    main(sys.argv[1:])
