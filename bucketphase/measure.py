"""Converter and ring measurements"""

from dataclasses import dataclass

import numpy as np

FULL_SCALE_V = 0.4
CODE_BITS = 6


@dataclass
class Spectrum:
    sndr_db: float
    hd3_dbc: float | None
    amplitude_lsb: float
    signal_bin: int


def crossings(time, x, level=0.0, rising=True):
    """Return the interpolated times where x crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    x = np.asarray(x, dtype=float)
    above = x >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - x[index]) / (x[index + 1] - x[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_codes(time, clk, bits, valid, vdd):
    """Return the two's-complement codes sampled at falling clk edges from the first valid one."""
    return timed_codes(time, clk, bits, valid, vdd)[1]


def timed_codes(time, clk, bits, valid, vdd):
    """Return the falling clk edges from the first valid one and the two's-complement codes read there."""
    if len(bits) != CODE_BITS:
        raise ValueError(f"{len(bits)} code bits given, the code has {CODE_BITS}")
    instants = crossings(time, clk, vdd / 2, rising=False)
    valid_levels = np.interp(instants, time, valid)
    high = np.flatnonzero(valid_levels > vdd / 2)
    if high.size == 0:
        raise ValueError(f"valid never rises at any of {instants.size} falling clock edges")
    instants = instants[high[0]:]

    # resolve valid and every bit, refusing undecided levels
    logic_level(time, valid, instants, vdd, "valid")
    code = np.zeros(instants.size, dtype=int)
    for position, node in enumerate(bits):
        code += logic_level(time, node, instants, vdd, f"bit {position}").astype(int) << position

    # fold to two's complement
    half = 1 << (CODE_BITS - 1)
    return instants, np.where(code >= half, code - 2 * half, code)


def logic_level(time, node, instants, vdd, label):
    """Return node as booleans at the instants; raise if it sits between 20 % and 80 % of vdd."""
    levels = np.interp(instants, time, node)
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise ValueError(f"{label} at {levels[first]:.3f} V is undecided at t = {instants[first] * 1e9:.3f} ns")
    return levels > vdd / 2


def sndr(codes, band_bins=4):
    """Return SNDR, HD3 and tone amplitude of a coherent record, over bins 1 to band_bins."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 16 or count & (count - 1):
        raise ValueError(f"record of {count} codes: need a power of two of at least 16")
    if not 1 <= band_bins < count // 2:
        raise ValueError(f"band of {band_bins} bins does not fit a record of {count} codes")

    spectrum = np.fft.rfft(codes)
    power = np.abs(spectrum) ** 2
    band = power[1:band_bins + 1]
    signal_bin = int(np.argmax(band)) + 1
    signal = power[signal_bin]
    if signal == 0:
        raise ValueError("no signal power in the band")

    noise = band.sum() - signal
    sndr_db = 10 * np.log10(signal / noise) if noise > 0 else np.inf
    hd3_dbc = None
    if 3 * signal_bin <= band_bins:
        hd3_dbc = decibels(power[3 * signal_bin] / signal)
    amplitude = 2 * np.abs(spectrum[signal_bin]) / count
    return Spectrum(float(sndr_db), hd3_dbc, float(amplitude), signal_bin)


def decibels(ratio):
    return float(10 * np.log10(ratio)) if ratio > 0 else -np.inf


def window_crossings(time, vpos, vneg, t_start, t_stop):
    """Return the rising zero crossings of vpos - vneg between t_start and t_stop."""
    differential = np.asarray(vpos, dtype=float) - np.asarray(vneg, dtype=float)
    times = crossings(time, differential)
    return times[(times >= t_start) & (times <= t_stop)]


def ring_frequency(time, vpos, vneg, t_start, t_stop):
    """Return the frequency of vpos - vneg from its rising zero crossings in the window."""
    times = window_crossings(time, vpos, vneg, t_start, t_stop)
    if times.size < 3:
        raise ValueError(f"{times.size} rising crossings between {t_start:.4g} and {t_stop:.4g} s, need 3")
    return (times.size - 1) / (times[-1] - times[0])


def hysteresis_crossings(time, x, threshold):
    """Return the times where x rises through +threshold after last being below -threshold."""
    upper = crossings(time, x, threshold)
    lower = crossings(time, x, -threshold, rising=False)
    events = sorted([(t, True) for t in upper] + [(t, False) for t in lower])
    armed = bool(np.asarray(x)[0] < -threshold)
    kept = []
    for t, is_upper in events:
        if is_upper and armed:
            kept.append(t)
        armed = not is_upper
    return np.asarray(kept)


def pair_frequency(time, pairs, t_start, t_stop, hysteresis_v=0.1):
    """Return the mean frequency over node pairs and both edge directions, each from its own crossings.

    A slow ring shows two crossings of every pair within one period, so this reads a window
    too short for ring_frequency's three rising crossings of one pair. Its slow edges cross
    zero several times as the sampler kicks them, hence the hysteresis.
    """
    estimates = []
    for vpos, vneg in pairs:
        differential = np.asarray(vpos, dtype=float) - np.asarray(vneg, dtype=float)
        for sign in (1, -1):
            times = hysteresis_crossings(time, sign * differential, hysteresis_v)
            times = times[(times >= t_start) & (times <= t_stop)]
            if times.size >= 2:
                estimates.append((times.size - 1) / (times[-1] - times[0]))
    if not estimates:
        raise ValueError(f"no node pair crosses twice between {t_start:.4g} and {t_stop:.4g} s")
    return float(np.mean(estimates))


def confirmed_crossings(time, x, hysteresis_v):
    """Return the rising zero crossings of x that go on through +hysteresis_v before x falls below -hysteresis_v.

    A sampler kick on a slow edge can take it through zero several times; the last of them is kept.
    """
    confirmed = hysteresis_crossings(time, x, hysteresis_v)
    zeros = crossings(time, x, 0.0)
    index = np.searchsorted(zeros, confirmed, side="right") - 1
    return zeros[index[index >= 0]]


def ring_events(time, pairs, t_start, t_stop, hysteresis_v=0.1):
    """Return the times and phase steps j of every node-pair crossing in the window, in time order.

    pairs holds the node pairs (ph[k], ph[k + 14]) of a ring of 2 len(pairs) phases. Pair k rising
    is step k of the ring's cycle and pair k falling is step k + len(pairs).
    """
    times, steps = [], []
    for k, (vpos, vneg) in enumerate(pairs):
        differential = np.asarray(vpos, dtype=float) - np.asarray(vneg, dtype=float)
        for sign, step in ((1, k), (-1, k + len(pairs))):
            found = confirmed_crossings(time, sign * differential, hysteresis_v)
            found = found[(found >= t_start) & (found <= t_stop)]
            times.append(found)
            steps.append(np.full(found.size, step))
    times, steps = np.concatenate(times), np.concatenate(steps)
    order = np.argsort(times, kind="stable")
    return times[order], steps[order]


def clocked_frequency(times, steps, phases, clock_period, harmonics=4):
    """Return the ring frequency from its crossing events, with the clock's pull on its phase fitted out.

    Event i lies at ring phase steps[i]/phases plus whole cycles. The sampler's kicks move the
    ring's phase to and fro within every clock period (about 1 % of a cycle), so the phase is
    fitted as a straight line in time plus a Fourier series of the clock phase, and an offset of
    the odd steps for the second sub-ring's lag. A window of whole clock periods suits the fit best.
    """
    times = np.asarray(times, dtype=float)
    steps = np.asarray(steps)
    unknowns = 3 + 2 * harmonics
    if times.shape != steps.shape or times.ndim != 1:
        raise ValueError(f"{times.size} event times for {steps.size} phase steps")
    if times.size < 2 * unknowns or np.unique(steps % 2).size < 2:
        raise ValueError(f"{times.size} ring crossings, need {2 * unknowns} on both sub-rings")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise ValueError("ring crossing times are not finite and rising")

    # regressors: time, offset, odd steps, clock harmonics
    middle = (times[0] + times[-1]) / 2
    columns = [(times - middle) / clock_period, np.ones_like(times), (steps % 2).astype(float)]
    for k in range(1, harmonics + 1):
        angle = 2 * np.pi * k * times / clock_period
        columns += [np.cos(angle), np.sin(angle)]
    design = np.column_stack(columns)

    # count whole cycles along the line, then again along the fitted line
    frequency = (times.size - 1) / phases / (times[-1] - times[0])
    start = steps[0] / phases - frequency * (times[0] - middle)
    for _ in range(3):
        cycles = np.round(frequency * (times - middle) + start - steps / phases)
        phase = steps / phases + cycles
        terms, *_ = np.linalg.lstsq(design, phase, rcond=None)
        frequency, start = terms[0] / clock_period, terms[1]
    residual = phase - design @ terms
    if np.max(np.abs(residual)) > 0.25 or not frequency > 0:
        raise ValueError(f"the ring's crossings do not follow one running phase (residual up to "
                         f"{np.max(np.abs(residual)):.2f} cycle)")
    return float(frequency)


def window_average(time, values, t_start, t_stop):
    """Return the exact time average of a piecewise-linear waveform from t_start to t_stop.

    The ends fall between time points, so the area is taken up to them, not to the nearest point;
    the supply current's spikes at the clock edges make the difference.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise ValueError(f"{time.size} time points for {values.size} values")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s is empty or outside {time[0]:.4g} to {time[-1]:.4g} s")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))

    def area_to(instant):
        k = min(int(np.searchsorted(time, instant, side="right")) - 1, time.size - 2)
        elapsed = instant - time[k]
        slope = (values[k + 1] - values[k]) / (time[k + 1] - time[k])
        return area[k] + values[k] * elapsed + slope * elapsed ** 2 / 2

    return float((area_to(t_stop) - area_to(t_start)) / (t_stop - t_start))


def subring_phase(time, a_pos, a_neg, b_pos, b_neg, t_start, t_stop):
    """Return the circular mean lag in degrees (0 to 360) of sub-ring B behind sub-ring A."""
    frequency = ring_frequency(time, a_pos, a_neg, t_start, t_stop)
    a_times = window_crossings(time, a_pos, a_neg, t_start, t_stop)
    b_times = window_crossings(time, b_pos, b_neg, t_start, t_stop)

    # pair each B crossing with the latest A crossing before it
    previous = np.searchsorted(a_times, b_times, side="right") - 1
    paired = previous >= 0
    if np.count_nonzero(paired) < 3:
        raise ValueError(f"{np.count_nonzero(paired)} pairs of sub-ring crossings in the window, need 3")
    lag = (b_times[paired] - a_times[previous[paired]]) * frequency * 2 * np.pi

    mean = np.angle(np.mean(np.exp(1j * lag)))
    return float(np.degrees(mean) % 360.0)


def ring_figures(freqs_by_input):
    """Return the ring span and end frequencies in MHz from frequencies keyed by input volts."""
    f_negative = frequency_at(freqs_by_input, -FULL_SCALE_V)
    f_positive = frequency_at(freqs_by_input, FULL_SCALE_V)
    f_zero = frequency_at(freqs_by_input, 0.0)
    return {
        "span_mhz": (f_positive - f_negative) / 1e6,
        "f_low_mhz": min(f_negative, f_positive) / 1e6,
        "f_high_mhz": max(f_negative, f_positive) / 1e6,
        "f0_mhz": f_zero / 1e6,
    }


def rail_figures(freqs_by_rail):
    """Return the higher and lower ring frequency in MHz with the pin at either rail."""
    missing = [rail for rail in ("vss", "vdd") if rail not in freqs_by_rail]
    if missing:
        raise ValueError(f"no ring frequency with the pin at {', '.join(missing)}")
    frequencies = [float(freqs_by_rail[rail]) for rail in ("vss", "vdd")]
    return {"f_rail_max_mhz": max(frequencies) / 1e6, "f_rail_min_mhz": min(frequencies) / 1e6}


def frequency_at(freqs_by_input, volts):
    for key, frequency in freqs_by_input.items():
        if abs(float(key) - volts) < 1e-6:
            return float(frequency)
    raise ValueError(f"no ring frequency at {volts:+.1f} V input")


def phase_figures(phases):
    """Return the smallest and largest sub-ring lag in degrees."""
    if len(phases) == 0:
        raise ValueError("no sub-ring phases")
    return {"phase_min_deg": float(min(phases)), "phase_max_deg": float(max(phases))}


def mean_code(codes):
    if len(codes) == 0:
        raise ValueError("no codes to average")
    return float(np.mean(codes))


def cycle_lags(time, a_pos, a_neg, b_pos, b_neg, t_start):
    """Return the start time and the lag in degrees of sub-ring B behind A for every cycle of A.

    Each B crossing is paired with the latest A crossing before it, and its lag is taken over
    the A period that contains it.
    """
    a_times = window_crossings(time, a_pos, a_neg, t_start, time[-1])
    b_times = window_crossings(time, b_pos, b_neg, t_start, time[-1])
    previous = np.searchsorted(a_times, b_times, side="right") - 1
    usable = (previous >= 0) & (previous + 1 < a_times.size)
    start = a_times[previous[usable]]
    period = a_times[previous[usable] + 1] - start
    return start, (b_times[usable] - start) / period * 360.0


def settle_time(starts, lags, t_start, target_deg=90.0, tolerance_deg=6.0, hold_cycles=5, average_cycles=1):
    """Return the time after t_start from which the lag, averaged over average_cycles, stays in the window.

    Raise when the lag never settles for hold_cycles.
    """
    starts = np.asarray(starts, dtype=float)
    phasors = np.exp(1j * np.radians(np.asarray(lags, dtype=float)))
    if phasors.size < average_cycles + hold_cycles - 1:
        raise ValueError(f"{phasors.size} sub-ring cycles after the start, need {average_cycles + hold_cycles - 1}")

    # circular mean over a sliding window that ends at each cycle
    kernel = np.ones(average_cycles) / average_cycles
    mean = np.degrees(np.angle(np.convolve(phasors, kernel, mode="valid")))
    ends = starts[average_cycles - 1:]
    error = np.abs((mean - target_deg + 180.0) % 360.0 - 180.0)

    # first cycle after which no averaged lag leaves the window
    outside = np.flatnonzero(error > tolerance_deg)
    first = 0 if outside.size == 0 else outside[-1] + 1
    if mean.size - first < hold_cycles:
        raise ValueError(f"sub-ring lag not within {target_deg:g} +/- {tolerance_deg:g} deg for the last {hold_cycles} cycles")
    return float(ends[first] - t_start)


def net_capacitance(netlist_text):
    """Return the number of capacitors in an extracted netlist and each net's total in fF.

    A coupling capacitor counts in full on both of its nets, and a capacitor to ground on its one net.
    """
    scale = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}
    totals = {}
    count = 0
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC" or len(words) < 4:
            continue
        number = words[3].lower()
        if number[-1] in scale:
            femtofarads = float(number[:-1]) * scale[number[-1]]
        else:
            femtofarads = float(number) * 1e15
        count += 1
        for net in {words[1], words[2]} - {"0"}:
            totals[net] = totals.get(net, 0.0) + femtofarads
    return count, totals

def window_codes(instants, codes, start, stop, period, latency):
    """Return the codes whose ring period lies wholly between start and stop.

    The code read at instant t counts the rings' advance over the clock period that ends
    latency before t.
    """
    instants = np.asarray(instants, dtype=float)
    codes = np.asarray(codes)
    if instants.shape != codes.shape:
        raise ValueError(f"{instants.size} read instants for {codes.size} codes")
    ends = instants - latency
    inside = (ends - period >= start) & (ends <= stop)
    if not np.any(inside):
        raise ValueError(f"no code covers a whole clock period between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return codes[inside]


def overload_margin(overload_codes, full_scale_code, sign):
    """Return the smallest sign x code over the overload codes, less the magnitude of the full-scale code.

    sign is +1 for vinp at the upper rail and -1 for vinp at the lower one, and the full-scale
    code must have the same sign.
    """
    if sign not in (1, -1):
        raise ValueError(f"overload sign {sign} is neither +1 nor -1")
    if len(overload_codes) == 0:
        raise ValueError("no overload codes")
    if not np.sign(full_scale_code) == sign:
        raise ValueError(f"full-scale code {full_scale_code:+.3f} does not have the overload's sign {sign:+d}")
    return float(np.min(sign * np.asarray(overload_codes)) - abs(full_scale_code))


def recovery_codes(codes, settled, hold, tolerance=1.0):
    """Return how many codes pass before the code comes within tolerance of settled and stays there.

    The codes must then stay for at least hold codes, so a window that recovers too late to
    show it returns its own length.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.size < hold + 1:
        raise ValueError(f"{codes.size} codes after the overload, need more than {hold}")
    outside = np.flatnonzero(np.abs(codes - settled) > tolerance)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return first if codes.size - first >= hold else int(codes.size)
