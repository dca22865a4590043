"""Behavioural model of the converter"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from . import measure, sim

FS = sim.FS
PHASES = sim.PHASES
PAIRS = PHASES // 2
FULL_SCALE_V = measure.FULL_SCALE_V
# the band is fs/BAND_FRACTION
BAND_FRACTION = 64
# sub-steps of the phase integral in one clock period (Simpson's rule, so even)
SUBSTEPS = 8
# fixed start phases of the two rings, in cycles
START_PHASE_N = 0.137
START_PHASE_P = 0.611
# codes dropped after the pipeline fills, before a record starts
SKIP_CODES = 16
LATENCY_CODES = 3
SEED = 1


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """Block figures of one half at one corner; both halves are taken alike."""
    vi_terms: tuple           # I(u) = I0 + g1 u + g2 u^2 + g3 u^3, A and V, u the pin less vcm
    ring_terms: tuple         # f(I) = sum b_k ((I - I0) / I0)^k, Hz
    lag_inputs_v: tuple       # pin voltages u of the measured sub-ring lags, rising
    lag_deg: tuple            # lag of sub-ring B behind A at those pins
    swing_v: float            # differential ring swing whose sine has the ring's slope at a crossing
    threshold_one_v: float    # sampler threshold after a decision of 1
    threshold_zero_v: float   # and after a decision of 0
    noise_density_v2hz: float  # input-referred noise density of one V/I converter, one-sided


@dataclass
class Correction:
    gain: float
    a2: float
    a3: float


# V/I converter
def vi_current(parameters, u):
    """Return the V/I drain current for pin voltage u (V) above vcm."""
    i0, g1, g2, g3 = parameters.vi_terms
    u = np.asarray(u, dtype=float)
    return i0 + g1 * u + g2 * u ** 2 + g3 * u ** 3


def fit_vi_terms(u, current):
    """Return the third-order terms (I0, g1, g2, g3) of the V/I current, least squares over the points."""
    u, current = checked_points(u, current, 4, "V/I")
    g3, g2, g1, i0 = np.polyfit(u, current, 3)
    return (float(i0), float(g1), float(g2), float(g3))


# Ring
def ring_frequency(parameters, current):
    """Return the ring frequency for its V/I current."""
    i0 = parameters.vi_terms[0]
    relative = (np.asarray(current, dtype=float) - i0) / i0
    return np.polynomial.polynomial.polyval(relative, parameters.ring_terms)


def fit_ring_terms(current, frequency, i0, order=3):
    """Return the terms b_k of f(I) = sum b_k ((I - I0)/I0)^k, least squares over the points."""
    current, frequency = checked_points(current, frequency, order + 1, "ring")
    relative = (current - i0) / i0
    return tuple(float(b) for b in np.polynomial.polynomial.polyfit(relative, frequency, order))


def half_frequency(parameters, u):
    """Return the ring frequency of one half with its pin u above vcm."""
    return ring_frequency(parameters, vi_current(parameters, u))


def checked_points(x, y, needed, label):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ModelError(f"{label} fit: {x.size} inputs for {y.size} values")
    if np.unique(x).size < needed:
        raise ModelError(f"{label} fit: {np.unique(x).size} distinct points, need {needed}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{label} fit: a point is not a number")
    return x, y


# Phase
def ring_phases(parameters, pin, start_phase):
    """Return the ring phase in cycles at each clock edge, for pin voltages at SUBSTEPS + 1 points a period.

    pin has one row per clock period, sampled evenly from its start edge to its end edge,
    and the phase integral over each period uses Simpson's rule.
    """
    pin = np.asarray(pin, dtype=float)
    if pin.ndim != 2 or pin.shape[1] != SUBSTEPS + 1:
        raise ModelError(f"pin samples of shape {pin.shape}, need (periods, {SUBSTEPS + 1})")
    frequency = half_frequency(parameters, pin)
    weights = np.ones(SUBSTEPS + 1)
    weights[1:-1:2] = 4
    weights[2:-1:2] = 2
    advance = frequency @ weights / (3 * SUBSTEPS * FS)
    return start_phase + np.concatenate(([0.0], np.cumsum(advance)))


# Quantizer
def subring_lag(parameters, u):
    return np.interp(u, parameters.lag_inputs_v, parameters.lag_deg)


def sample_bits(parameters, phases, pin_at_edges):
    """Return the 14 sampler decisions at every edge, ph[k] against ph[k + 14].

    Node ph[j] sits j/28 cycle behind ph0, and the B nodes (odd j) a further lag - 90 degrees.
    Each flip-flop decides against the threshold that follows its own previous decision.
    """
    phases = np.asarray(phases, dtype=float)
    k = np.arange(PAIRS)
    odd = (k % 2).astype(float)
    lag_error = (subring_lag(parameters, np.asarray(pin_at_edges)) - 90.0) / 360.0
    place = phases[:, None] - k[None, :] / PHASES - odd[None, :] * lag_error[:, None]
    differential = parameters.swing_v * np.sin(2 * np.pi * place)

    bits = np.zeros(differential.shape, dtype=bool)
    previous = np.zeros(PAIRS, dtype=bool)
    for n, row in enumerate(differential):
        threshold = np.where(previous, parameters.threshold_one_v, parameters.threshold_zero_v)
        previous = row > threshold
        bits[n] = previous
    return bits


# Logic
def decode_position(bits):
    """Return the phase p (0 to 27, up to 31 for a word with several edges) of each 14-bit word, as the RTL does."""
    q = np.asarray(bits, dtype=bool)
    if q.ndim != 2 or q.shape[1] != PAIRS:
        raise ModelError(f"sampler words of shape {q.shape}, need (edges, {PAIRS})")
    level = np.concatenate((q, ~q), axis=1)

    # remove single bubbles
    before = np.roll(level, 1, axis=1)
    after = np.roll(level, -1, axis=1)
    low = (before & level | level & after | before & after)[:, :PAIRS]
    filtered = np.concatenate((low, ~low), axis=1)

    # encode the leading edge
    def edge(a, b):
        return filtered[:, a] & ~filtered[:, (b + 1) % PHASES]

    bit0 = np.zeros(q.shape[0], dtype=bool)
    for k in range(1, PHASES, 2):
        bit0 |= edge(k, k)
    bit1 = edge(2, 3) | edge(6, 7) | edge(10, 11) | edge(14, 15) | edge(18, 19) | edge(22, 23) | edge(26, 27)
    bit2 = edge(4, 7) | edge(12, 15) | edge(20, 23)
    bit3 = edge(8, 15) | edge(24, 27)
    bit4 = edge(16, 27)
    return bit0 + 2 * bit1.astype(int) + 4 * bit2.astype(int) + 8 * bit3.astype(int) + 16 * bit4.astype(int)


def advance(phase, previous):
    """Return the step modulo 28 from previous to phase in the RTL's 6-bit arithmetic."""
    direct = (phase - previous) & 0x3F
    wrapped = (phase + 28 - previous) & 0x3F
    return np.where(direct & 0x20, wrapped, direct) & 0x1F


def logic_codes(bits_n, bits_p):
    """Return the code register after every clock edge, from reset, for the words sampled at each edge.

    The code after edge n counts the rings' advance from edge n - 4 to edge n - 3.
    """
    positions_n = decode_position(bits_n)
    positions_p = decode_position(bits_p)
    if positions_n.size != positions_p.size:
        raise ModelError(f"{positions_n.size} words of ring N against {positions_p.size} of ring P")
    codes = np.zeros(positions_n.size, dtype=int)
    phase = {"n": 0, "p": 0}
    previous = {"n": 0, "p": 0}
    steps = {"n": 0, "p": 0}
    sampled = {"n": 0, "p": 0}
    for edge in range(positions_n.size):
        code = steps["n"] - steps["p"]
        codes[edge] = ((code + 32) & 0x3F) - 32
        for ring, positions in (("n", positions_n), ("p", positions_p)):
            steps[ring] = int(advance(phase[ring], previous[ring]))
            previous[ring] = phase[ring]
            phase[ring] = int(sampled[ring])
            sampled[ring] = positions[edge]
    return codes


# Converter
def pin_samples(source, periods):
    """Return the differential input at SUBSTEPS + 1 points in each clock period."""
    time = (np.arange(periods)[:, None] + np.arange(SUBSTEPS + 1)[None, :] / SUBSTEPS) / FS
    return source(time)


def convert(parameters, source, count, seed=SEED):
    """Return count valid codes of the model for the differential input source(t) in volts.

    Each V/I converter gets its own input-referred noise, drawn once a clock period.
    """
    periods = count + SKIP_CODES + LATENCY_CODES + 1
    differential = pin_samples(source, periods)
    generator = np.random.default_rng(seed)
    sigma = np.sqrt(parameters.noise_density_v2hz * FS / 2)
    rings = {}
    for ring, sign, start in (("n", -1, START_PHASE_N), ("p", 1, START_PHASE_P)):
        pin = sign * differential / 2 + sigma * generator.standard_normal(periods)[:, None]
        phases = ring_phases(parameters, pin, start)
        pin_at_edges = np.concatenate((pin[:, 0], pin[-1:, -1]))
        rings[ring] = sample_bits(parameters, phases, pin_at_edges)
    codes = logic_codes(rings["n"], rings["p"])
    return codes[LATENCY_CODES + 1 + SKIP_CODES:][:count]


def tone(amplitude_v, record, cycles):
    """Return a coherent differential tone: cycles periods in record codes."""
    return lambda time: amplitude_v * np.sin(2 * np.pi * cycles * FS / record * time)


# Correction
def correct(y, correction):
    """Return the input estimate, in full scales, of the normalised code y / G."""
    y = np.asarray(y, dtype=float) / correction.gain
    even = y - correction.a2 * y ** 2
    return even - (correction.a3 - 2 * correction.a2 ** 2) * even ** 3


def mean_code(frequency_n, frequency_p):
    """Return the mean code of the rings' frequencies: the difference of their advances per clock."""
    return PHASES * (np.asarray(frequency_n, dtype=float) - np.asarray(frequency_p, dtype=float)) / FS


def fit_correction(inputs_v, codes):
    """Return G, a2 and a3 whose correction best maps the mean codes back to the inputs over full scale."""
    inputs_v, codes = checked_points(inputs_v, codes, 3, "correction")
    target = inputs_v / FULL_SCALE_V
    slope = np.polyfit(target, codes, 1)[0]
    if slope <= 0:
        raise ModelError(f"mean code falls with the input (slope {slope:.3g} LSB per full scale)")

    def residual(terms):
        return correct(codes, Correction(*terms)) - target

    result = least_squares(residual, x0=(slope, 0.0, 0.0))
    return Correction(*(float(term) for term in result.x))


def band_limited(codes, band_bins):
    """Return the record with every bin above band_bins removed, as a decimator's filter would."""
    spectrum = np.fft.rfft(np.asarray(codes, dtype=float))
    spectrum[band_bins + 1:] = 0
    return np.fft.irfft(spectrum, n=len(codes))


def band_bins(count):
    """Return how many bins of a record of count codes lie in the band, fs/BAND_FRACTION."""
    return count // BAND_FRACTION


def corrected_sndr(codes, correction, band_bins):
    """Return the spectrum of a record corrected after band-limiting, in full scales."""
    return measure.sndr(correct(band_limited(codes, band_bins), correction), band_bins)
