"""Behavioural model tests"""

import numpy as np
import pytest

from bucketphase import measure, model

VI_TERMS = (100e-6, -150e-6, 20e-6, -40e-6)
RING_TERMS = (130e6, 95e6, -8e6, 2e6)


def parameters(**changes):
    values = dict(vi_terms=VI_TERMS, ring_terms=RING_TERMS, lag_inputs_v=(-0.2, 0.2), lag_deg=(90.0, 90.0),
                  swing_v=0.5, threshold_one_v=0.0, threshold_zero_v=0.0, noise_density_v2hz=0.0)
    values.update(changes)
    return model.Parameters(**values)


def ideal_bits(phase):
    return model.sample_bits(parameters(), np.atleast_1d(phase), np.zeros(np.size(phase)))


# V/I and ring
def test_known_taylor_terms_give_their_current_and_come_back_from_a_fit():
    u = np.linspace(-0.21, 0.21, 9)
    expected = 100e-6 - 150e-6 * u + 20e-6 * u ** 2 - 40e-6 * u ** 3

    assert model.vi_current(parameters(), u) == pytest.approx(expected, rel=1e-12)
    assert model.fit_vi_terms(u, expected) == pytest.approx(VI_TERMS, rel=1e-6)


def test_known_ring_curve_gives_its_frequency_and_comes_back_from_a_fit():
    current = np.linspace(60e-6, 140e-6, 9)
    relative = (current - 100e-6) / 100e-6
    expected = 130e6 + 95e6 * relative - 8e6 * relative ** 2 + 2e6 * relative ** 3

    assert model.ring_frequency(parameters(), current) == pytest.approx(expected, rel=1e-12)
    assert model.fit_ring_terms(current, expected, 100e-6) == pytest.approx(RING_TERMS, rel=1e-6)
    assert model.half_frequency(parameters(), 0.0) == pytest.approx(130e6)


def test_fits_refuse_too_few_or_garbled_points():
    with pytest.raises(model.ModelError, match="distinct"):
        model.fit_vi_terms([0.1, 0.1, 0.2, 0.2], [1, 1, 2, 2])
    with pytest.raises(model.ModelError, match="not a number"):
        model.fit_ring_terms([1e-4, 2e-4, 3e-4, np.nan], [1, 2, 3, 4], 1e-4)
    with pytest.raises(model.ModelError, match="inputs for"):
        model.fit_vi_terms([0.1, 0.2, 0.3, 0.4], [1, 2, 3])


def test_phase_advances_by_frequency_over_fs_each_period():
    pin = np.zeros((10, model.SUBSTEPS + 1))
    phases = model.ring_phases(parameters(), pin, 0.25)

    assert np.diff(phases) == pytest.approx(130e6 / model.FS, rel=1e-12)
    assert phases[0] == 0.25


def test_phase_integral_follows_a_changing_input():
    # a ramp of frequency within one period integrates to its mean
    flat = parameters(vi_terms=(100e-6, -100e-6, 0, 0), ring_terms=(130e6, 100e6))
    pin = np.linspace(-0.1, 0.1, model.SUBSTEPS + 1)[None, :]
    phases = model.ring_phases(flat, pin, 0.0)

    assert phases[1] == pytest.approx(130e6 / model.FS, rel=1e-12)


# Quantizer and logic
def test_decoded_position_is_the_phase_in_steps():
    phase = (np.arange(280) + 0.5) / 280

    assert np.array_equal(model.decode_position(ideal_bits(phase)), np.floor(28 * phase).astype(int) % 28)


def test_one_wrong_bit_moves_the_position_by_one_at_most():
    bits = ideal_bits(np.array([0.31]))
    expected = int(model.decode_position(bits)[0])
    for k in range(14):
        flipped = bits.copy()
        flipped[0, k] = ~flipped[0, k]
        assert abs(int(model.decode_position(flipped)[0]) - expected) <= 1


def test_decode_refuses_a_short_word():
    with pytest.raises(model.ModelError, match="shape"):
        model.decode_position(np.zeros((4, 13), dtype=bool))


def test_subring_lag_moves_only_the_b_pairs():
    phase = np.array([7.5 / 28])
    late = model.sample_bits(parameters(lag_deg=(90 + 360 / 28, 90 + 360 / 28)), phase, np.zeros(1))
    on_time = ideal_bits(phase)
    changed = np.flatnonzero(late[0] != on_time[0])

    assert changed.size > 0 and np.all(changed % 2 == 1)


def test_sampler_threshold_follows_the_previous_decision():
    # ph0 against ph14 near its rising crossing: a threshold of 20 mV after a 0 holds the 0
    swing = 0.5
    phase = np.array([-0.01, 0.004, 0.02])
    sticky = parameters(threshold_zero_v=0.02, threshold_one_v=-0.02)

    assert list(ideal_bits(phase)[:, 0]) == [False, True, True]
    assert list(model.sample_bits(sticky, phase, np.zeros(3))[:, 0]) == [False, False, True]
    assert swing * np.sin(2 * np.pi * 0.004) < 0.02


def words(advance_per_edge, edges, start=0.0):
    phase = start + np.cumsum(np.concatenate(([0.0], np.asarray(advance_per_edge, dtype=float))))[:edges]
    return ideal_bits(phase + 0.5 / 28)


@pytest.mark.parametrize("steps_n, steps_p", [(9, 5), (5, 9), (20, 3), (3, 20)])
def test_code_is_ring_n_less_ring_p_in_both_orders(steps_n, steps_p):
    codes = model.logic_codes(words([steps_n / 28] * 40, 40), words([steps_p / 28] * 40, 40))

    assert np.all(codes[5:] == steps_n - steps_p)


def test_code_wraps_a_step_past_phase_27():
    codes = model.logic_codes(words([25 / 28] * 30, 30, start=0.9), words([2 / 28] * 30, 30))

    assert np.all(codes[5:] == 23)


def test_code_counts_the_advance_three_edges_after_its_second_sample():
    # ring N steps 4 per edge, then 10 from edge 20 to 21 on
    advance = np.array([4] * 20 + [10] * 20) / 28
    codes = model.logic_codes(words(advance, 41), words([4 / 28] * 40, 41))

    assert codes[23] == 0
    assert codes[24] == 6


def test_codes_refuse_rings_of_unequal_length():
    with pytest.raises(model.ModelError, match="words"):
        model.logic_codes(words([0.1] * 10, 10), words([0.1] * 9, 9))


# Converter
@pytest.mark.parametrize("volts", [0.3, -0.3])
def test_dc_input_gives_the_mean_code_of_the_rings(volts):
    codes = model.convert(parameters(), lambda time: np.full(np.shape(time), volts), 512)
    expected = model.mean_code(model.half_frequency(parameters(), -volts / 2),
                               model.half_frequency(parameters(), volts / 2))

    assert np.sign(expected) == np.sign(volts)
    assert np.mean(codes) == pytest.approx(expected, abs=0.03)


def test_noise_lowers_sndr_and_repeats_with_its_seed():
    record, cycles = 1024, 5
    source = model.tone(0.2, record, cycles)
    quiet = measure.sndr(model.convert(parameters(), source, record), 16).sndr_db
    noisy_codes = model.convert(parameters(noise_density_v2hz=1e-13), source, record)

    assert measure.sndr(noisy_codes, 16).sndr_db < quiet - 3
    assert np.array_equal(noisy_codes, model.convert(parameters(noise_density_v2hz=1e-13), source, record))


# Correction
def test_correction_fit_recovers_its_own_terms():
    truth = model.Correction(15.0, 0.03, -0.08)
    codes = np.linspace(-16, 16, 41)
    inputs = model.correct(codes, truth) * model.FULL_SCALE_V

    fitted = model.fit_correction(inputs, codes)

    assert (fitted.gain, fitted.a2, fitted.a3) == pytest.approx((15.0, 0.03, -0.08), rel=1e-6, abs=1e-9)


def test_correction_removes_a_known_cubic():
    # a record through y = G (u + a3 u^3), with the fit from DC points of the same curve; the
    # fifth-order term that the third-order inverse leaves sits near -73 dBc at 0.7 of full scale
    gain, a3, record, cycles = 15.0, -0.03, 4096, 17
    u = 0.7 * np.sin(2 * np.pi * cycles * np.arange(record) / record)
    codes = gain * (u + a3 * u ** 3)
    points = np.linspace(-1, 1, 17)
    fitted = model.fit_correction(points * model.FULL_SCALE_V, gain * (points + a3 * points ** 3))

    raw = measure.sndr(codes, 64)
    corrected = model.corrected_sndr(codes, fitted, 64)

    assert raw.sndr_db < 50
    assert corrected.sndr_db > 72
    assert corrected.amplitude_lsb == pytest.approx(0.7, rel=1e-3)


def test_correction_refuses_a_falling_transfer():
    with pytest.raises(model.ModelError, match="falls"):
        model.fit_correction([-0.4, 0.0, 0.4], [10.0, 0.0, -10.0])


@pytest.mark.parametrize("count, bins", [(256, 4), (4096, 64), (32768, 512)])
def test_band_is_a_sixty_fourth_of_the_clock(count, bins):
    assert model.band_bins(count) == bins


def test_band_limit_keeps_the_band_and_drops_the_rest():
    n = np.arange(256)
    inside = np.sin(2 * np.pi * 3 * n / 256)
    outside = np.sin(2 * np.pi * 40 * n / 256)

    assert model.band_limited(inside + outside, 4) == pytest.approx(inside, abs=1e-9)
