"""Ring phase and window average tests"""

import numpy as np
import pytest

from bucketphase import measure

CLOCK = 4e-9
PHASES = 28


def ring_pairs(time, phase, b_lag_deg=90.0):
    """Return the 14 node pairs of a ring at the given phase in cycles, sub-ring B late by b_lag_deg - 90."""
    nodes = []
    for j in range(PHASES):
        place = phase - j / PHASES - ((b_lag_deg - 90) / 360 if j % 2 else 0.0)
        nodes.append(0.35 * (1 + np.tanh(4 * np.sin(2 * np.pi * place))))
    return [(nodes[k], nodes[k + PHASES // 2]) for k in range(PHASES // 2)]


def pulled_phase(time, frequency, pull=0.01):
    """Return a ring phase that the clock pulls to and fro by about pull cycles within every period."""
    clock = 2 * np.pi * time / CLOCK
    return 0.3 + frequency * time + pull * np.sin(clock + 0.4) + 0.6 * pull * np.sin(2 * clock + 1.1)


@pytest.mark.parametrize("frequency", [52e6, 191e6])
def test_clocked_frequency_removes_the_clocks_pull(frequency):
    time = np.arange(0, 80e-9, 10e-12)
    pairs = ring_pairs(time, pulled_phase(time, frequency))
    start = 21.3e-9

    events = measure.ring_events(time, pairs, start, start + 6 * CLOCK)

    assert measure.clocked_frequency(*events, PHASES, CLOCK) == pytest.approx(frequency, rel=1e-5)
    # counting the pair crossings alone is off by far more
    assert abs(measure.pair_frequency(time, pairs, start, start + 6 * CLOCK) / frequency - 1) > 5e-4


def test_clocked_frequency_ignores_the_subring_lag():
    time = np.arange(0, 60e-9, 10e-12)
    pairs = ring_pairs(time, pulled_phase(time, 130e6), b_lag_deg=94.0)

    events = measure.ring_events(time, pairs, 10e-9, 10e-9 + 8 * CLOCK)

    assert measure.clocked_frequency(*events, PHASES, CLOCK) == pytest.approx(130e6, rel=1e-5)


def test_ring_events_step_through_the_phases_in_order():
    time = np.arange(0, 30e-9, 10e-12)
    times, steps = measure.ring_events(time, ring_pairs(time, 0.0 + 100e6 * time), 5e-9, 25e-9)

    assert np.all(np.diff(times) > 0)
    assert np.all((np.diff(steps) - 1) % PHASES == 0)
    assert times.size == pytest.approx(PHASES * 100e6 * 20e-9, abs=1)


def test_clocked_frequency_refuses_a_ring_running_backwards():
    time = np.arange(0, 60e-9, 10e-12)
    pairs = ring_pairs(time, -130e6 * time)

    with pytest.raises(ValueError, match="one running phase"):
        measure.clocked_frequency(*measure.ring_events(time, pairs, 10e-9, 40e-9), PHASES, CLOCK)


def test_clocked_frequency_refuses_too_few_or_garbled_events():
    time = np.arange(0, 60e-9, 10e-12)
    stopped = [(np.full_like(time, 0.7), np.zeros_like(time))] * 14

    with pytest.raises(ValueError, match="ring crossings"):
        measure.clocked_frequency(*measure.ring_events(time, stopped, 10e-9, 40e-9), PHASES, CLOCK)
    times, steps = measure.ring_events(time, ring_pairs(time, 130e6 * time), 10e-9, 40e-9)
    with pytest.raises(ValueError, match="event times"):
        measure.clocked_frequency(times, steps[:-1], PHASES, CLOCK)
    garbled = times.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        measure.clocked_frequency(garbled, steps, PHASES, CLOCK)


def test_confirmed_crossings_keep_one_zero_crossing_of_a_kicked_edge():
    time = np.arange(0, 40e-9, 0.01e-9)
    wave = -np.cos(2 * np.pi * 50e6 * time)
    kicked = wave - 0.05 * np.exp(-((time - 5.1e-9) / 0.03e-9) ** 2)

    found = measure.confirmed_crossings(time, kicked, 0.1)

    assert len(measure.crossings(time, kicked)) > len(found)
    assert found == pytest.approx([5e-9, 25e-9], abs=0.2e-9)


def test_window_average_takes_the_area_up_to_the_ends():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])

    assert measure.window_average(time, values, 0.5, 3.5) == pytest.approx(5.5 / 3)
    assert measure.window_average(time, values, 1.5, 2.5) == pytest.approx(2.0)


def test_window_average_of_whole_clock_periods_is_the_same_wherever_it_starts():
    # a spike at every clock edge on a grid that repeats each period; ends that cut a spike or fall
    # between points must still take its area in full
    time = np.round(np.arange(0, 40e-9, 40e-12) / 1e-12) * 1e-12
    current = 100e-6 + 40e-6 * np.exp(-((time % CLOCK - 0.52e-9) / 30e-12) ** 2)
    reference = measure.window_average(time, current, 0.0, 9 * CLOCK)

    assert reference == pytest.approx(100e-6 + 40e-6 * 30e-12 * np.sqrt(np.pi) / CLOCK, rel=1e-4)
    for start in (3.3e-9, 4.49e-9, 4.5e-9, 4.53e-9):
        assert measure.window_average(time, current, start, start + 6 * CLOCK) == pytest.approx(reference, rel=1e-9)


def test_window_average_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-8, 11)
    with pytest.raises(ValueError, match="outside"):
        measure.window_average(time, time, 2e-9, 2e-8)
    with pytest.raises(ValueError, match="empty"):
        measure.window_average(time, time, 5e-9, 5e-9)
    with pytest.raises(ValueError, match="time points"):
        measure.window_average(time, time[:-1], 1e-9, 2e-9)
