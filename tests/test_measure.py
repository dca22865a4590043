"""Measurement tests"""

import numpy as np
import pytest

from bucketphase.measure import (
    crossings,
    hysteresis_crossings,
    cycle_lags,
    mean_code,
    pair_frequency,


    net_capacitance,
    phase_figures,
    rail_figures,
    ring_figures,
    ring_frequency,
    sample_codes,
    settle_time,
    sndr,
    subring_phase,
    timed_codes,
)

VDD = 1.8
CLOCK_PERIOD = 4e-9
RING_PERIOD = 1 / 150e6


def trapezoid(time, rising, period, edge=0.1e-9):
    """Return a +/-1 square wave with a linear edge centred on every rising time."""
    knots = []
    for start in rising:
        fall = start + period / 2
        knots += [(start - edge / 2, -1), (start + edge / 2, 1), (fall - edge / 2, 1), (fall + edge / 2, -1)]
    knot_time, knot_level = zip(*knots)
    return np.interp(time, knot_time, knot_level)


def differential(wave):
    return 0.9 + 0.45 * wave, 0.9 - 0.45 * wave


def logic_wave(time, levels, change_times, ramp=0.2e-9):
    """Return a 0/VDD node that moves to levels[n] over a ramp starting at change_times[n]."""
    knot_time = [time[0]]
    knot_level = [levels[0]]
    for previous, level, start in zip(levels[:-1], levels[1:], change_times[1:]):
        knot_time += [start, start + ramp]
        knot_level += [previous, level]
    return VDD * np.interp(time, knot_time, knot_level)


def first_order_codes(amplitude, count=256, start=0.3):
    """Return codes of an ideal first-order modulator (phase counter) and its input."""
    sine = amplitude * np.sin(2 * np.pi * np.arange(count) / count)
    phase = start + np.cumsum(sine)
    codes = np.diff(np.floor(np.concatenate(([start], phase)))).astype(int)
    return codes, sine


# crossings

def test_crossings_of_sine():
    time = np.arange(0, 50e-9, 0.013e-9)
    x = np.sin(2 * np.pi * 100e6 * (time - 1.25e-9))

    rising = crossings(time, x)
    falling = crossings(time, x, rising=False)
    upper = crossings(time, x, level=0.5)

    assert rising == pytest.approx(1.25e-9 + 10e-9 * np.arange(5), abs=1e-13)
    assert falling == pytest.approx(6.25e-9 + 10e-9 * np.arange(5), abs=1e-13)
    assert upper == pytest.approx(1.25e-9 + 10e-9 / 12 + 10e-9 * np.arange(5), abs=2e-12)


# code sampling

def code_bench(codes, valid_from, step=0.037e-9):
    """Return clock, bits and valid for codes registered at rising clock edges."""
    cycles = len(codes)
    time = np.arange(0, cycles * CLOCK_PERIOD, step)
    clk = VDD * np.clip(0.5 + 4 * np.sin(2 * np.pi * (time - 1e-9) / CLOCK_PERIOD), 0, 1)

    # registers update 0.1 ns after each rising clock edge at 1 ns + n * 4 ns
    change = 1.1e-9 + CLOCK_PERIOD * np.arange(cycles)
    unsigned = np.asarray(codes) % 64
    bits = [logic_wave(time, (unsigned >> position) & 1, change) for position in range(6)]
    valid = logic_wave(time, (np.arange(cycles) >= valid_from).astype(int), change)
    return time, clk, bits, valid


def test_codes_sampled_mid_cycle():
    codes = [0, 0, 5, -32, 31, -1, 1, 0, 17, -17]
    time, clk, bits, valid = code_bench(codes, valid_from=2)

    assert list(sample_codes(time, clk, bits, valid, VDD)) == codes[2:]


def test_timed_codes_are_read_at_falling_edges():
    codes = [0, 0, 5, -32, 31, -1]
    time, clk, bits, valid = code_bench(codes, valid_from=2)

    instants, read = timed_codes(time, clk, bits, valid, VDD)

    assert list(read) == codes[2:]
    assert instants == pytest.approx(3e-9 + CLOCK_PERIOD * np.arange(2, 6), abs=5e-12)


def test_codes_refuse_undecided_bit():
    time, clk, bits, valid = code_bench([0, 3, 3, 3], valid_from=1)
    bits[4] = np.full_like(time, 0.5 * VDD)

    with pytest.raises(ValueError, match="bit 4 .* undecided"):
        sample_codes(time, clk, bits, valid, VDD)


def test_codes_refuse_valid_never_high():
    time, clk, bits, valid = code_bench([0, 3, 3, 3], valid_from=9)

    with pytest.raises(ValueError, match="valid never rises"):
        sample_codes(time, clk, bits, valid, VDD)


# spectrum

def tone(amplitude, frequency_bin, count=256, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency_bin * np.arange(count) / count + phase)


def test_sndr_and_hd3_of_known_tones():
    # out-of-band tone at bin 9 and the DC offset must both be ignored
    record = 3.0 + tone(10, 1) + tone(0.2, 2, phase=1.0) + tone(0.1, 3, phase=0.4) + tone(5, 9)
    result = sndr(record)

    assert result.signal_bin == 1
    assert result.amplitude_lsb == pytest.approx(10.0, abs=1e-9)
    assert result.hd3_dbc == pytest.approx(-40.0, abs=0.1)
    assert result.sndr_db == pytest.approx(10 * np.log10(100 / (0.04 + 0.01)), abs=0.1)


def test_sndr_signal_bin_is_largest_in_band():
    result = sndr(tone(1, 1) + tone(10, 2) + tone(0.1, 4))

    assert result.signal_bin == 2
    assert result.hd3_dbc is None
    assert result.sndr_db == pytest.approx(10 * np.log10(100 / (1 + 0.01)), abs=0.1)


def test_sndr_hd3_at_band_edge():
    result = sndr(tone(10, 2) + tone(0.1, 6), band_bins=6)

    assert result.hd3_dbc == pytest.approx(-40.0, abs=0.1)


def test_sndr_of_first_order_modulator():
    codes, sine = first_order_codes(amplitude=16)
    result = sndr(codes)

    # expected noise is the model's own quantisation residue in bins 2 to 4
    residue = np.abs(np.fft.rfft(codes - sine)[2:5]) ** 2
    expected = 10 * np.log10((16 * 256 / 2) ** 2 / residue.sum())

    assert result.signal_bin == 1
    assert result.amplitude_lsb == pytest.approx(16.0, abs=0.01)
    assert result.sndr_db == pytest.approx(expected, abs=0.1)
    assert 55 < result.sndr_db < 85


@pytest.mark.parametrize("record, message", [
    (tone(1, 1, count=8), "power of two"),
    (tone(1, 1, count=100), "power of two"),
    (np.zeros(256), "no signal power"),
])
def test_sndr_refuses_bad_record(record, message):
    with pytest.raises(ValueError, match=message):
        sndr(record)


# ring frequency and phase

def ring_bench(lags_deg, cycles=40):
    """Return time and the differential pairs of sub-rings A and B, B lagging by lags_deg in turn."""
    time = np.arange(0, cycles * RING_PERIOD, 0.011e-9)
    a_rising = (np.arange(cycles) + 0.3) * RING_PERIOD
    lags = np.resize(np.asarray(lags_deg, dtype=float), cycles)
    b_rising = a_rising + lags / 360 * RING_PERIOD
    return (time, *differential(trapezoid(time, a_rising, RING_PERIOD)),
            *differential(trapezoid(time, b_rising, RING_PERIOD)))


def test_ring_frequency_of_square_wave():
    time, a_pos, a_neg, _, _ = ring_bench([90])

    assert ring_frequency(time, a_pos, a_neg, 20e-9, 200e-9) == pytest.approx(150e6, rel=1e-6)


def test_ring_frequency_needs_three_crossings():
    time, a_pos, a_neg, _, _ = ring_bench([90])

    with pytest.raises(ValueError, match="need 3"):
        ring_frequency(time, a_pos, a_neg, 20e-9, 30e-9)


@pytest.mark.parametrize("lags, expected", [
    ([90], 90.0),
    ([270], 270.0),
    ([87, 93], 90.0),
    ([-2, 4], 1.0),
])
def test_subring_phase(lags, expected):
    time, *waves = ring_bench(lags)

    # the window holds an even number of B crossings, so alternating lags average to their midpoint

    assert subring_phase(time, *waves, 20e-9, 245e-9) == pytest.approx(expected, abs=0.05)


def test_subring_phase_needs_three_pairs():
    time, *waves = ring_bench([90])

    with pytest.raises(ValueError):
        subring_phase(time, *waves, 20e-9, 30e-9)


# figures

@pytest.mark.parametrize("low_first", [True, False])
def test_ring_figures(low_first):
    ends = (60e6, 190e6) if low_first else (190e6, 60e6)
    freqs = {-0.4: ends[0], -0.2: 95e6, 0.0: 125e6, 0.2: 155e6, 0.4: ends[1]}
    figures = ring_figures(freqs)

    assert figures["span_mhz"] == pytest.approx(130.0 if low_first else -130.0)
    assert figures["f_low_mhz"] == pytest.approx(60.0)
    assert figures["f_high_mhz"] == pytest.approx(190.0)
    assert figures["f0_mhz"] == pytest.approx(125.0)


def test_ring_figures_need_both_ends():
    with pytest.raises(ValueError, match=r"\+0.4 V"):
        ring_figures({-0.4: 60e6, 0.0: 125e6})


@pytest.mark.parametrize("frequencies", [{"vss": 260e6, "vdd": 21e6}, {"vss": 21e6, "vdd": 260e6}])
def test_rail_figures(frequencies):
    assert rail_figures(frequencies) == {"f_rail_max_mhz": pytest.approx(260.0), "f_rail_min_mhz": pytest.approx(21.0)}


def test_rail_figures_need_both_rails():
    with pytest.raises(ValueError, match="vdd"):
        rail_figures({"vss": 260e6})


@pytest.mark.parametrize("phases", [[95.0, 90.0, 88.0], [88.0, 90.0, 95.0]])
def test_phase_figures(phases):
    assert phase_figures(phases) == {"phase_min_deg": 88.0, "phase_max_deg": 95.0}


def test_phase_figures_need_phases():
    with pytest.raises(ValueError):
        phase_figures([])


def test_mean_code():
    assert mean_code([1, 2, 4]) == pytest.approx(7 / 3)
    with pytest.raises(ValueError):
        mean_code([])


# settling of the sub-ring lag

def locking_rings(lags_deg, period=RING_PERIOD):
    """Return time and the four ring nodes of a ring whose B lag takes the given value cycle by cycle."""
    starts = (np.arange(len(lags_deg) + 1) + 0.25) * period
    time = np.arange(0, starts[-1], period / 200)
    b_starts = starts[:-1] + np.asarray(lags_deg) / 360.0 * period
    a_pos, a_neg = differential(trapezoid(time, starts, period))
    b_pos, b_neg = differential(trapezoid(time, b_starts, period))
    return time, a_pos, a_neg, b_pos, b_neg


def test_cycle_lags_reads_each_cycle():
    lags = [20, 45, 80, 90, 95]
    time, *nodes = locking_rings(lags + [90])

    starts, measured = cycle_lags(time, *nodes, 0.0)
    assert measured[:5] == pytest.approx(lags, abs=0.2)
    assert starts[1] - starts[0] == pytest.approx(RING_PERIOD, rel=1e-3)


def test_cycle_lags_sees_b_leading_as_270():
    time, *nodes = locking_rings([270] * 4 + [90])

    assert cycle_lags(time, *nodes, 0.0)[1][0] == pytest.approx(270, abs=0.2)


def test_settle_time_after_late_settling():
    starts = np.arange(12) * 1e-8
    lags = [20, 40, 60, 80, 86, 89, 90, 90, 90, 90, 90, 90]

    # the lag enters 90 +/- 6 at the fifth cycle
    assert settle_time(starts, lags, 0.0) == pytest.approx(4e-8)


def test_settle_time_ignores_a_passing_visit():
    starts = np.arange(11) * 1e-8
    lags = [88, 91, 120, 150, 180, 95, 90, 90, 90, 90, 90]

    assert settle_time(starts, lags, 1e-8) == pytest.approx(4e-8)


def test_settle_time_averages_cycle_noise():
    starts = np.arange(20) * 1e-8
    lags = [90 + (10 if cycle % 2 else -10) for cycle in range(20)]

    with pytest.raises(ValueError, match="not within"):
        settle_time(starts, lags, 0.0)
    assert settle_time(starts, lags, 0.0, average_cycles=4) == pytest.approx(3e-8)


def test_settle_time_refuses_the_wrong_sign():
    with pytest.raises(ValueError, match="not within"):
        settle_time(np.arange(12) * 1e-8, [270] * 12, 0.0)


def test_settle_time_refuses_a_short_record():
    with pytest.raises(ValueError, match="sub-ring cycles"):
        settle_time(np.arange(3) * 1e-8, [90, 90, 90], 0.0)


def test_pair_frequency_reads_a_slow_ring_in_one_period():
    period = 1 / 14e6
    time = np.arange(0, 100e-9, 0.05e-9)
    pairs = [differential(trapezoid(time, np.arange(-5, 5) * period + k * period / 28, period)) for k in range(14)]

    assert pair_frequency(time, pairs, 20e-9, 20e-9 + 1.2 * period) == pytest.approx(14e6, rel=1e-3)
    with pytest.raises(ValueError, match="ring_frequency|crossings"):
        ring_frequency(time, *pairs[0], 20e-9, 20e-9 + 1.2 * period)


def test_hysteresis_crossings_ignore_a_kick_at_the_edge():
    time = np.arange(0, 40e-9, 0.01e-9)
    wave = np.sin(2 * np.pi * 50e6 * time)
    kicked = wave - 0.1 * np.exp(-((time - 20.1e-9) / 0.02e-9) ** 2)

    assert len(crossings(time, kicked)) > len(crossings(time, wave))
    assert hysteresis_crossings(time, kicked, 0.1) == pytest.approx(hysteresis_crossings(time, wave, 0.1))
    # the first rise is not armed, the wave starting at 0
    assert hysteresis_crossings(time, wave, 0.1) == pytest.approx([20e-9 + np.arcsin(0.1) / (2 * np.pi * 50e6)])


def test_hysteresis_crossings_need_the_low_side_first():
    time = np.arange(0, 40e-9, 0.01e-9)

    # starting high, the first rise is the one after the first low swing
    assert hysteresis_crossings(time, np.cos(2 * np.pi * 50e6 * time), 0.1)[0] > 10e-9


def test_pair_frequency_refuses_a_stopped_ring():
    time = np.arange(0, 100e-9, 0.05e-9)
    pairs = [(np.full_like(time, 0.7), np.zeros_like(time))] * 14

    with pytest.raises(ValueError, match="no node pair crosses twice"):
        pair_frequency(time, pairs, 20e-9, 90e-9)


def test_net_capacitance_counts_couplings_on_both_nets():
    netlist = "* extracted\nX0 a b vss model\nCw0 ph0 ph1 1.5e-15\nCw1 ph0 0 2f\nCw2 ph1 rail 500a\n"
    count, totals = net_capacitance(netlist)
    assert count == 3
    assert totals["ph0"] == pytest.approx(3.5)
    assert totals["ph1"] == pytest.approx(2.0)
    assert totals["rail"] == pytest.approx(0.5)
    assert "0" not in totals
