"""Model block runs and the model bench"""

import json
import sys
from dataclasses import asdict

import numpy as np

from . import half, measure, model, search, sim
from .capture import read_capture

# differential inputs (V): the curves are fitted at FIT_LEVELS and compared at CHECK_LEVELS; zero
# input is read in the opening stretch and the fit levels come next, so that the run at 27 C and 1.8 V
# can stop after them
FIT_LEVELS = (-0.42, -0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35, 0.42)
# levels of the run at 27 C and 1.8 V: the fit levels and zero input, the pins' reference
PRODUCTION_LEVELS = FIT_LEVELS + (0.0,)
CHECK_LEVELS = (0.0, 0.4, 0.3, 0.2, 0.1, -0.1, -0.2, -0.3, -0.4)
# correction fit: mean codes of the curves at 27 C and 1.8 V over full scale; the fit over the
# record's own range is printed beside the row for comparison
CORRECTION_POINTS = 41
NARROW_FIT_V = 0.3
# held-input timing: zero input while the btrim search's transients run, read as the zero-input
# level once the ring has settled from its start, then each level after its ramp and settling,
# read over whole clock periods, so that the sampler's kicks and the supply current's clock spikes
# fall alike into every window
CLOCK_NS = 4.0
OPENING_NS = search.SEARCH_NS
OPENING_SETTLED_NS = 11
OPENING_END_NS = OPENING_NS - 1
SETTLE_NS = 5
LONG_SETTLE_NS = 10
LONG_STEP_V = 0.2
WINDOW_CLOCKS = 6
LONG_WINDOW_CLOCKS = 8
# clock-periodic terms of the ring phase fit
CLOCK_HARMONICS = 4
RING_VECTORS = half.RING_NODES + ("vinn",)

# sampler threshold ramp: differential ends (V), clocks per ramp, start (ns)
SAMPLER_RAMP_V = 0.002
SAMPLER_RAMP_CLOCKS = 32
SAMPLER_START_NS = 10
SAMPLER_COMMON_V = 0.4

# corrected record: -3 dBFS, 137 cycles in 32768 codes (1.045 MHz), band fs/64 (512 bins)
# A record of 4096 codes, 63 bins of band, read 62.3 to 64.2 dB at tt for one model as the rings'
# start phases and the noise draw changed, so the record is eight times as long.
RECORD_CODES = 32768
CORRECTED_AMPLITUDE_V = measure.FULL_SCALE_V * 10 ** (-3 / 20)
CORRECTED_CYCLES = 137
# noise band: the record's lowest bin to the band edge
NOISE_POINTS_PER_DECADE = 20
# raw record as the whole-circuit sndr bench: -6 dBFS, 1 cycle in 256 codes (976.5625 kHz)
RAW_AMPLITUDE_V = 0.2
RAW_CODES = 256
RAW_CYCLES = 1
PRODUCTION = (1.8, 27.0)
RUN_FILE = "model_run.json"


# Level schedule
def schedule(levels, window_clocks=WINDOW_CLOCKS):
    """Return (level, hold start, window start, window stop) in ns for the zero-input opening, then levels held in turn.

    Zero input, where it is one of the levels, is read at the end of the opening, over as many of
    window_clocks clock periods as fit there; every other level follows a ramp of half.RAMP_NS,
    settles longer after a step of more than LONG_STEP_V, and is read over window_clocks periods.
    """
    if window_clocks < 1 or window_clocks != int(window_clocks):
        raise ValueError(f"a window of {window_clocks} clock periods is not a whole number of at least one")
    opening_clocks = min(window_clocks, int((OPENING_END_NS - OPENING_SETTLED_NS) // CLOCK_NS))
    rows = [(0.0, 0.0, OPENING_END_NS - opening_clocks * CLOCK_NS, float(OPENING_END_NS))] if 0.0 in levels else []
    start = float(OPENING_NS)
    previous = 0.0
    for level in (level for level in levels if level != 0.0):
        settle = LONG_SETTLE_NS if abs(level - previous) > LONG_STEP_V else SETTLE_NS
        previous = level
        window = window_clocks * CLOCK_NS
        rows.append((level, start, start + settle, start + settle + window))
        start = float(np.ceil(start + settle + window))
    return rows


def held_source(rows):
    """Return the N pin's source: vcm at first, then less half of each level, ramped over half.RAMP_NS."""
    held = [row for row in rows if row[1] >= OPENING_NS]
    starts = [0.0] + [row[1] for row in held] + [held[-1][3]]
    return f"vsig inn drv {half.level_pwl([0.0] + [-level / 2 for level, *_ in held], starts)}"


def half_circuit(corner, source):
    """Return the one-half circuit of benches/half.sp without its title, ring start and control block."""
    text = sim.fill("half", session="", header=corner.header, netlist=corner.netlist, supply="{vdd}",
                    source=source, clock_start=0.5, start="", control="")
    body = text.split("\n", 1)[1]
    return body[:body.index("\n.control")]


def metered_half(corner, source):
    """Return the one-half netlist with V/I N fed from its own supply source, so its current can be read."""
    return half.metered(half_circuit(corner, source))


# Held-input measurements
def level_figures(capture, rows):
    """Return, for each held level, its ring frequency, V/I current, pin, sub-ring lag and crossing slope."""
    time = capture["time"]
    if time[-1] < rows[-1][3] * 1e-9 * (1 - 1e-6):
        raise sim.SimulationError(f"the capture ends at {time[-1] * 1e9:.1f} ns, before the last window ends at "
                                  f"{rows[-1][3]:.1f} ns")
    pairs = [(capture[f"ph{k}"], capture[f"ph{k + model.PAIRS}"]) for k in range(model.PAIRS)]
    figures = []
    for level, _, start_ns, stop_ns in rows:
        start, stop = start_ns * 1e-9, min(stop_ns * 1e-9, time[-1])
        inside = (time >= start) & (time <= stop)
        events = measure.ring_events(time, pairs, start, stop)
        frequency = measure.clocked_frequency(*events, model.PHASES, CLOCK_NS * 1e-9, CLOCK_HARMONICS)
        figures.append({
            "level": level,
            "frequency": frequency,
            "current": measure.window_average(time, capture["ivi"], start, stop),
            "pin": float(np.mean(capture["vinn"][inside])),
            "lag": subring_lag(time, pairs, frequency, start, stop),
            "slope": crossing_slope(time, pairs, start, stop) / frequency,
        })
    return figures


def subring_lag(time, pairs, frequency, start, stop):
    """Return the lag in degrees of sub-ring B behind A from every rising crossing of the 28 node pairs.

    Pair j (ph[j] against ph[j + 14], and its reverse as j + 14) crosses j/28 cycle after ph0; the
    crossings of the odd pairs (sub-ring B) sit a further lag - 90 degrees later.
    """
    residual = {0: [], 1: []}
    for k, (positive, negative) in enumerate(pairs):
        for j, sign in ((k, 1), (k + model.PAIRS, -1)):
            times = measure.window_crossings(time, sign * positive, sign * negative, start, stop)
            residual[j % 2].extend(np.exp(2j * np.pi * (frequency * times - j / model.PHASES)))
    if not residual[0] or not residual[1]:
        raise sim.SimulationError(f"no crossing of one sub-ring between {start:.4g} and {stop:.4g} s")
    shift = np.angle(np.mean(residual[1]) / np.mean(residual[0]))
    return float(90.0 + np.degrees(shift))


def crossing_slope(time, pairs, start, stop):
    """Return the mean rate (V/s) at which the pair differentials pass through zero."""
    slopes = []
    for positive, negative in pairs:
        differential = np.asarray(positive) - np.asarray(negative)
        rate = np.gradient(differential, time)
        for rising in (True, False):
            at = measure.crossings(time, differential, rising=rising)
            at = at[(at >= start) & (at <= stop)]
            slopes.extend(np.abs(np.interp(at, time, rate)))
    if not slopes:
        raise sim.SimulationError(f"no pair crosses zero between {start:.4g} and {stop:.4g} s")
    return float(np.mean(slopes))


def ring_error_hz(model_hz, measured_hz):
    """Return the largest difference of the model's ring frequency from the transistors'."""
    model_hz = np.asarray(model_hz, dtype=float)
    measured_hz = np.asarray(measured_hz, dtype=float)
    if model_hz.shape != measured_hz.shape or model_hz.ndim != 1 or model_hz.size == 0:
        raise ValueError(f"{model_hz.size} model frequencies against {measured_hz.size} measured")
    if not (np.all(np.isfinite(model_hz)) and np.all(np.isfinite(measured_hz))):
        raise ValueError("a ring frequency is not a number")
    return float(np.max(np.abs(model_hz - measured_hz)))


def ring_error_pct_fs(model_hz, measured_hz):
    """Return the largest difference of the model's ring frequency from the transistors', in % of fs."""
    return ring_error_hz(model_hz, measured_hz) / model.FS * 100


def ring_error_lsb(model_hz, measured_hz):
    """Return the largest difference of the model's ring frequency from the transistors', in code LSB.

    One ring's advance of one phase step in a clock period is one code, so 1 LSB is fs/28.
    """
    return ring_error_hz(model_hz, measured_hz) * model.PHASES / model.FS


# Parameters and correction
def parameters(figures, thresholds=(0.0, 0.0), noise_density=0.0):
    """Return the model parameters of one corner from its held levels, sampler thresholds and noise.

    The V/I's curve takes each level's pin as measured, less the pin at zero input. vcm, and the
    pin that follows it, settles by a few tenths of a millivolt after every step of the one-half
    bench's single ring. In the converter both rings load the bias, and the shift is common to
    both pins, so it is taken out of the curve.
    """
    fit = [row for row in figures if row["level"] in FIT_LEVELS]
    missing = [level for level in FIT_LEVELS if level not in [row["level"] for row in fit]]
    if missing:
        raise sim.SimulationError(f"no held level at {missing} V for the model's curves")
    pins = np.array([row["pin"] for row in fit]) - zero_pin(figures)
    currents = np.array([row["current"] for row in fit])
    vi_terms = model.fit_vi_terms(pins, currents)
    ring_terms = model.fit_ring_terms(currents, [row["frequency"] for row in fit], vi_terms[0])
    ordered = sorted(figures, key=lambda row: -row["level"])
    zero = min(figures, key=lambda row: abs(row["level"]))
    return model.Parameters(
        vi_terms=vi_terms,
        ring_terms=ring_terms,
        lag_inputs_v=tuple(-row["level"] / 2 for row in ordered),
        lag_deg=tuple(row["lag"] for row in ordered),
        swing_v=zero["slope"] / (2 * np.pi),
        threshold_one_v=thresholds[0],
        threshold_zero_v=thresholds[1],
        noise_density_v2hz=noise_density,
    )


def zero_pin(figures):
    """Return the pin voltage held at zero input."""
    zero = [row["pin"] for row in figures if row["level"] == 0.0]
    if len(zero) != 1:
        raise sim.SimulationError(f"{len(zero)} held levels at zero input, need 1 for the pin's reference")
    return zero[0]


def correction(production, limit_v=measure.FULL_SCALE_V):
    """Return G, a2 and a3 fitted to the mean codes of the curves at 27 C and 1.8 V, evenly over +/-limit_v."""
    inputs = np.linspace(-limit_v, limit_v, CORRECTION_POINTS)
    codes = model.mean_code(model.half_frequency(production, -inputs / 2), model.half_frequency(production, inputs / 2))
    return model.fit_correction(inputs, codes)


def gain_drift(corner_values, fitted):
    """Return the corner's own code gain over the gain of the 27 C fit, and the corner's own a3."""
    own = correction(corner_values)
    return own.gain / fitted.gain, own.a3


# Sampler thresholds
def sampler_ramp():
    """Return the PWL points of the differential ramp: up over SAMPLER_RAMP_CLOCKS clocks, then down."""
    ramp_ns = SAMPLER_RAMP_CLOCKS * CLOCK_NS
    times = [0, SAMPLER_START_NS, SAMPLER_START_NS + ramp_ns, SAMPLER_START_NS + 2 * ramp_ns]
    values = [-SAMPLER_RAMP_V, -SAMPLER_RAMP_V, SAMPLER_RAMP_V, -SAMPLER_RAMP_V]
    return times, values


def sampler_thresholds(capture, vdd):
    """Return the flip-flop's threshold (V) after a 1 and after a 0 from the up and down ramps."""
    time = capture["time"]
    edges = measure.crossings(time, capture["clk_p"], vdd / 2)
    differential = np.interp(edges, time, capture["plus_source"] - capture["minus_source"])
    decided = measure.logic_level(time, capture["q"], edges[:-1] + 0.75 * CLOCK_NS * 1e-9, vdd, "sampler q")
    differential = differential[:-1]
    turn = int(np.argmax(differential))

    # first 1 on the way up, first 0 on the way down
    up = np.flatnonzero(decided[:turn + 1])
    down = np.flatnonzero(~decided[turn:]) + turn
    if up.size == 0 or up[0] == 0 or decided[up[0] - 1] or down.size == 0 or not decided[down[0] - 1]:
        raise sim.SimulationError(f"the sampler threshold lies outside +/-{SAMPLER_RAMP_V * 1e3:.0f} mV")
    after_zero = (differential[up[0]] + differential[up[0] - 1]) / 2
    after_one = (differential[down[0]] + differential[down[0] - 1]) / 2
    return float(after_one), float(after_zero)


def run_sampler(corner):
    times, values = sampler_ramp()
    plus = " ".join(f"{t}n {SAMPLER_COMMON_V + v / 2:.6f}" for t, v in zip(times, values))
    minus = " ".join(f"{t}n {SAMPLER_COMMON_V - v / 2:.6f}" for t, v in zip(times, values))
    stop_ns = times[-1] + CLOCK_NS
    text = sim.fill("model_sampler", header=corner.header, netlist=corner.netlist, plus=plus, minus=minus,
                stop=f"{stop_ns}n")
    sim.run(text, corner.folder, "model_sampler")
    capture = read_capture(corner.folder / "model_sampler.txt", required=("clk_p", "q", "plus_source", "minus_source"))
    return sampler_thresholds(capture, corner.vdd)


# Noise
def quiet_common_mode_half(corner, source):
    """Return the one-half netlist with the driver's common mode from a source at the parameter common_mode.

    vcm's noise reaches both pins alike through the driver and cancels in the code, so the
    noise run holds the driver at vcm's operating point instead.
    """
    text = half_circuit(corner, source)
    driver = "edrv drv 0 vcm 0 1"
    if text.count(driver) != 1:
        raise sim.SimulationError(f"the one-half netlist holds {text.count(driver)} copies of '{driver}', need 1")
    return text.replace(driver, ".param common_mode=0.6\nvdrv drv 0 {common_mode}")


def run_noise(corner, btrim):
    text = sim.fill("model_noise", circuit=quiet_common_mode_half(corner, "vsig inn drv dc 0 ac 1"), btrim=btrim,
                points_per_decade=NOISE_POINTS_PER_DECADE, start=f"{model.FS / RECORD_CODES:.6g}",
                stop=f"{model.FS / model.BAND_FRACTION:.6g}")
    tagged = sim.run(text, corner.folder, "model_noise")
    sim.tagged_value(tagged, "common_mode")
    density = sim.tagged_value(tagged, "input_density")
    if not density > 0:
        raise sim.SimulationError(f"input noise density {density:.3g} V^2/Hz is not positive")
    return density


# Ring runs
def run_rings(corner, window_clocks=WINDOW_CLOCKS):
    """Return the btrim code and the held-level figures at 27 C and 1.8 V and at the corner."""
    rows = schedule(CHECK_LEVELS[:1] + FIT_LEVELS + CHECK_LEVELS[1:], window_clocks)
    production_rows = [row for row in rows if row[0] in PRODUCTION_LEVELS]
    separate = (corner.vdd, corner.temp) != PRODUCTION
    vectors = " ".join(f"v({node})" for node in RING_VECTORS)
    text = sim.fill("model_ring", circuit=metered_half(corner, held_source(rows)),
                ring_start=sim.ring_start("ph"),
                btrim_search=search.btrim_search_control(search.half_frequency_control("ph")),
                production_run=int(separate), vectors=vectors,
                production_transient=sim.tran(max(row[3] for row in production_rows)), corner_transient=sim.tran(rows[-1][3]),
                vdd=corner.vdd, temp=corner.temp)
    tagged = sim.run(text, corner.folder, "model_ring")
    btrim = int(sim.tagged_value(tagged, "btrim"))
    required = RING_VECTORS + ("ivi",)
    at_corner = level_figures(read_capture(corner.folder / "model_corner.txt", required=required), rows)
    if separate:
        production = level_figures(read_capture(corner.folder / "model_production.txt", required=required),
                                   production_rows)
    else:
        production = [row for row in at_corner if row["level"] in PRODUCTION_LEVELS]
    return btrim, production, at_corner


def write_run(path, values, production, fitted, checks):
    """Write the corner's model, its 27 C and 1.8 V curves, the correction and the check frequencies for the plots."""
    record = {"parameters": asdict(values), "production": asdict(production), "correction": asdict(fitted),
              "checks": [{"level": row["level"], "frequency": row["frequency"]} for row in checks]}
    path.write_text(json.dumps(record, indent=1))


def read_run(path):
    """Return the model, production curves, correction and check frequencies written by write_run."""
    try:
        record = json.loads(path.read_text())
        values, production = (model.Parameters(**{key: tuple(value) if isinstance(value, list) else value
                                                  for key, value in record[part].items()})
                              for part in ("parameters", "production"))
        fitted = model.Correction(**record["correction"])
        checks = [(float(row["level"]), float(row["frequency"])) for row in record["checks"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise sim.SimulationError(f"{path}: missing or garbled model run ({error})") from None
    return values, production, fitted, checks


def model_bench(corner, window_clocks=WINDOW_CLOCKS):
    btrim, production, at_corner = run_rings(corner, window_clocks)
    noise_density = run_noise(corner, btrim)
    thresholds = run_sampler(corner)
    print(f"sampler threshold: {thresholds[0] * 1e3:+.3f} mV after a 1, {thresholds[1] * 1e3:+.3f} mV after a 0",
          flush=True)
    for row in at_corner:
        print(f"input {row['level']:+.2f} V: {row['frequency'] / 1e6:7.2f} MHz, V/I {row['current'] * 1e6:6.2f} uA, "
              f"sub-ring lag {row['lag']:6.2f} deg", flush=True)

    # model and correction
    values = parameters(at_corner, thresholds, noise_density)
    production_values = parameters(production)
    fitted = correction(production_values)
    narrow = correction(production_values, NARROW_FIT_V)
    print(f"correction: G {fitted.gain:.4f} LSB, a2 {fitted.a2:+.5f}, a3 {fitted.a3:+.5f}", flush=True)
    gain_ratio, corner_a3 = gain_drift(values, fitted)
    print(f"at the corner: gain {gain_ratio:.4f} of the 27 C fit's, a3 {corner_a3:+.5f}", flush=True)

    # agreement at the check levels
    checks = [row for row in at_corner if row["level"] in CHECK_LEVELS]
    reference_pin = zero_pin(at_corner)
    predicted = [model.half_frequency(values, row["pin"] - reference_pin) for row in checks]
    measured = [row["frequency"] for row in checks]

    # corrected record and the raw record of the whole-circuit sndr bench
    record = model.convert(values, model.tone(CORRECTED_AMPLITUDE_V, RECORD_CODES, CORRECTED_CYCLES), RECORD_CODES)
    np.savetxt(corner.folder / "model_codes.txt", record, fmt="%d")
    band = model.band_bins(RECORD_CODES)
    corrected = model.corrected_sndr(record, fitted, band)
    corrected_narrow = model.corrected_sndr(record, narrow, band)
    raw_long = measure.sndr(record, band)
    raw = measure.sndr(model.convert(values, model.tone(RAW_AMPLITUDE_V, RAW_CODES, RAW_CYCLES), RAW_CODES),
                       model.band_bins(RAW_CODES))

    band_hz = model.FS / model.BAND_FRACTION - model.FS / RECORD_CODES
    frequencies = {row["level"]: row["frequency"] for row in checks}
    write_run(corner.folder / RUN_FILE, values, production_values, fitted, checks)
    return {
        "btrim": btrim,
        "sndr_db": corrected.sndr_db,
        "hd3_dbc": corrected.hd3_dbc,
        "sndr_narrow_fit_db": corrected_narrow.sndr_db,
        "raw_sndr_long_db": raw_long.sndr_db,
        "raw_hd3_long_dbc": raw_long.hd3_dbc,
        "raw_sndr_db": raw.sndr_db,
        "raw_amplitude_lsb": raw.amplitude_lsb,
        "ring_error_pct_fs": ring_error_pct_fs(predicted, measured),
        "ring_error_lsb": ring_error_lsb(predicted, measured),
        "window_clocks": window_clocks,
        "gain_lsb": fitted.gain,
        "a2": fitted.a2,
        "a3": fitted.a3,
        "gain_ratio": gain_ratio,
        "corner_a3": corner_a3,
        "noise_uv_rms": 1e6 * np.sqrt(2 * noise_density * band_hz),
        "f0_mhz": frequencies[0.0] / 1e6,
        "span_mhz": (frequencies[measure.FULL_SCALE_V] - frequencies[-measure.FULL_SCALE_V]) / 1e6,
        "lag_min_deg": min(values.lag_deg),
        "lag_max_deg": max(values.lag_deg),
        "swing_v": values.swing_v,
        "threshold_one_mv": 1e3 * thresholds[0],
        "threshold_zero_mv": 1e3 * thresholds[1],
    }


def long_window_bench(corner):
    """Return the model bench's figures with every level read over LONG_WINDOW_CLOCKS, to check their repeatability."""
    return model_bench(corner, LONG_WINDOW_CLOCKS)


def main(argv):
    sim.bench_main({"model": model_bench, "model_long": long_window_bench}, argv, "bucketphase.blocks")


if __name__ == "__main__":
    main(sys.argv[1:])
