"""One-half bench measurement tests"""

import numpy as np
import pytest

from bucketphase import half

PERIOD = 1 / 130e6


def ring_capture(b_lag_deg, cycles=12, period=PERIOD):
    """Return a capture of all 28 ring nodes, B nodes lagging their wanted place by b_lag_deg - 90."""
    time = np.arange(0, cycles * period, period / 400)
    capture = {"time": time}
    for j in range(28):
        delay = j / 28 * period
        if j % 2:
            delay += (np.asarray(b_lag_deg) - 90) / 360 * period
        phase = ((time - delay) / period) % 1.0
        capture[f"ph{j}"] = np.where(phase < 0.5, 0.7, 0.0)
    return capture


def test_mean_subring_phase_reads_quadrature():
    capture = ring_capture(90)

    assert half.mean_subring_phase(capture, 2 * PERIOD, 11 * PERIOD) == pytest.approx(90, abs=0.5)


def test_mean_subring_phase_sees_a_wrong_lag():
    assert half.mean_subring_phase(ring_capture(80), 2 * PERIOD, 11 * PERIOD) == pytest.approx(80, abs=0.5)
    assert half.mean_subring_phase(ring_capture(-90), 2 * PERIOD, 11 * PERIOD) == pytest.approx(270, abs=0.5)


def test_settle_time_of_a_locked_ring_is_prompt():
    assert half.settle_time(ring_capture(90), 0.0) < 5 * PERIOD


def test_settle_time_refuses_the_wrong_mode():
    with pytest.raises(ValueError, match="not within"):
        half.settle_time(ring_capture(-90), 0.0)
