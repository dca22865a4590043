"""Overload bench measurement tests"""

import numpy as np
import pytest

from bucketphase import overload
from bucketphase.measure import overload_margin, recovery_codes, window_codes

PERIOD = 4e-9
LATENCY = 3.5 * PERIOD
FIRST_READ = 2.53e-9


def read_instants(count):
    return FIRST_READ + PERIOD * np.arange(count)


# codes of one window

def test_window_codes_take_whole_periods_only():
    instants = read_instants(12)
    codes = np.arange(12)

    # periods end 14 ns before each read: code k covers (4k - 15.47, 4k - 11.47) ns
    assert list(window_codes(instants, codes, 20e-9, 37e-9, PERIOD, LATENCY)) == [9, 10, 11]
    assert list(window_codes(instants, codes, 16e-9, 37e-9, PERIOD, LATENCY)) == [8, 9, 10, 11]


def test_window_codes_follow_the_latency():
    instants = read_instants(12)
    codes = np.arange(12)

    assert list(window_codes(instants, codes, 20e-9, 33e-9, PERIOD, LATENCY)) == [9, 10, 11]
    assert list(window_codes(instants, codes, 20e-9, 33e-9, PERIOD, LATENCY - PERIOD)) == [8, 9, 10]


def test_window_codes_refuse_an_empty_window():
    with pytest.raises(ValueError, match="no code covers"):
        window_codes(read_instants(12), np.arange(12), 20e-9, 22e-9, PERIOD, LATENCY)


def test_window_codes_refuse_unequal_lengths():
    with pytest.raises(ValueError, match="11 read instants for 12 codes"):
        window_codes(read_instants(11), np.arange(12), 0, 1e-6, PERIOD, LATENCY)


# margin beyond full scale

@pytest.mark.parametrize("codes", [[18, 20, 19], [20, 19, 18]])
def test_margin_takes_the_smallest_positive_code(codes):
    assert overload_margin(codes, 15.25, 1) == pytest.approx(2.75)


@pytest.mark.parametrize("codes", [[-17, -20], [-20, -17]])
def test_margin_takes_the_smallest_negative_magnitude(codes):
    assert overload_margin(codes, -14.5, -1) == pytest.approx(2.5)


def test_margin_of_a_wrapped_code_is_negative():
    assert overload_margin([7, 6, 7], 15.0, 1) == pytest.approx(-9.0)
    assert overload_margin([-7, 3], -15.0, -1) == pytest.approx(-18.0)


def test_margin_refuses_a_full_scale_code_of_the_wrong_sign():
    with pytest.raises(ValueError, match="does not have the overload's sign"):
        overload_margin([20, 20], -15.0, 1)
    with pytest.raises(ValueError, match="does not have the overload's sign"):
        overload_margin([-20, -20], 15.0, -1)


def test_margin_refuses_no_codes_and_a_bad_sign():
    with pytest.raises(ValueError, match="no overload codes"):
        overload_margin([], 15.0, 1)
    with pytest.raises(ValueError, match="neither"):
        overload_margin([20], 15.0, 0)


# recovery after the input returns

def test_recovery_of_a_prompt_return_is_zero():
    assert recovery_codes([0, 1, -1, 0, 0, 1, 0, 0], 0.0, 6) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_counts_codes_before_the_code_stays_in(sign):
    codes = sign * np.array([9, 4, 0, 3, 1, 0, -1, 0, 1, 0, 0])

    assert recovery_codes(codes, 0.0, 6) == 4


def test_recovery_too_late_to_hold_gives_the_window_length():
    codes = [9, 9, 9, 9, 9, 9, 0, 0, 0, 0]

    assert recovery_codes(codes, 0.0, 6) == 10


def test_recovery_is_judged_against_the_settled_code():
    codes = [4, 2, 3, 2, 1, 2, 2, 2]

    assert recovery_codes(codes, 2.0, 6) == 1
    assert recovery_codes(codes, 0.0, 6) == 8


def test_recovery_refuses_a_short_window():
    with pytest.raises(ValueError, match="need more than 6"):
        recovery_codes([0, 0, 0, 0, 0, 0], 0.0, 6)


# whole schedule

def schedule_codes(positive_overload=20, negative_overload=-19, slow_return=0, drop_after_ns=None):
    """Return read instants and codes of a converter that follows the schedule with the bench's latency.

    A period that holds an input edge reads a code between the two levels, and slow_return
    codes after each overload stay at half the overload code.
    """
    levels = {"full_scale_positive": 15, "full_scale_negative": -14, "zero": 0,
              "overload_positive": positive_overload, "recovery_positive": 0,
              "overload_negative": negative_overload, "recovery_negative": 0}
    edges = np.array(overload.edges_ns()) * 1e-9
    stop = edges[-1] + 6 * PERIOD
    instants = np.arange(FIRST_READ + 10 * PERIOD, stop, PERIOD)
    if drop_after_ns is not None:
        instants = instants[instants < drop_after_ns * 1e-9]
    codes = []
    for instant in instants:
        end = instant - LATENCY
        segment = np.searchsorted(edges, end, side="right") - 1
        names = [name for name, *_ in overload.SEGMENTS]
        if segment < 0:
            code = 0
        elif segment >= len(names):
            code = 0
        else:
            name = names[segment]
            code = levels[name]
            start = edges[segment]
            if end - PERIOD < start + overload.EDGE_NS * 1e-9:
                previous = levels[names[segment - 1]] if segment else 0
                code = (code + previous) // 2
            elif name.startswith("recovery") and end - start < (slow_return + 1) * PERIOD:
                code = levels[names[segment - 1]] // 2
        codes.append(int(code))
    return instants, np.array(codes)


def figures_of(instants, codes):
    return overload.overload_figures(overload.segment_codes(instants, codes, overload.edges_ns()))


def test_schedule_without_wrap_meets_both_rows():
    figures = figures_of(*schedule_codes())

    assert figures["code_full_scale_positive"] == pytest.approx(15.0)
    assert figures["code_full_scale_negative"] == pytest.approx(-14.0)
    assert figures["margin_positive_lsb"] == pytest.approx(5.0)
    assert figures["margin_negative_lsb"] == pytest.approx(5.0)
    assert figures["recovery_codes"] == 0


@pytest.mark.parametrize("positive, negative, margin", [(7, -19, -8.0), (20, -10, -4.0)])
def test_schedule_margin_is_the_worse_sign(positive, negative, margin):
    figures = figures_of(*schedule_codes(positive, negative))

    assert figures["margin_lsb"] == pytest.approx(margin)


def test_schedule_recovery_allows_a_dither_about_the_settled_code():
    instants, codes = schedule_codes()
    dither = np.where(np.arange(codes.size) % 2, 1, -1)
    zero = np.isin(codes, [0])
    codes = np.where(zero, dither, codes)

    figures = figures_of(instants, codes)

    assert figures["code_zero"] != 0
    assert figures["code_settled"] == 0
    assert figures["recovery_codes"] == 0


def test_schedule_recovery_counts_slow_codes():
    figures = figures_of(*schedule_codes(slow_return=3))

    assert figures["recovery_positive_codes"] == 3
    assert figures["recovery_negative_codes"] == 3
    assert figures["recovery_codes"] == 3


def test_schedule_cut_short_fails():
    with pytest.raises(ValueError, match="overload_positive: 12 whole codes, expected 29"):
        figures_of(*schedule_codes(drop_after_ns=300))
    with pytest.raises(ValueError, match="no code covers"):
        figures_of(*schedule_codes(drop_after_ns=200))


# fast ring in overload

def ring_capture(positive_mhz, negative_mhz):
    """Return a capture whose ring N runs at positive_mhz and ring P at negative_mhz throughout."""
    time = np.arange(0, overload.edges_ns()[-1] * 1e-9, 0.05e-9)
    capture = {"time": time}
    for ring, megahertz in (("n", positive_mhz), ("p", negative_mhz)):
        wave = np.sin(2 * np.pi * megahertz * 1e6 * time)
        capture[f"xdut.ph{ring}0"] = 0.4 + 0.3 * wave
        capture[f"xdut.ph{ring}14"] = 0.4 - 0.3 * wave
    return capture


@pytest.mark.parametrize("positive, negative", [(260.0, 230.0), (230.0, 260.0)])
def test_ring_figures_take_the_faster_overload(positive, negative):
    figures = overload.ring_figures(ring_capture(positive, negative), overload.edges_ns())

    assert figures["ring_overload_positive_mhz"] == pytest.approx(positive, rel=1e-3)
    assert figures["ring_overload_negative_mhz"] == pytest.approx(negative, rel=1e-3)
    assert figures["ring_max_mhz"] == pytest.approx(260.0, rel=1e-3)


def test_ring_figures_refuse_a_stopped_ring():
    capture = ring_capture(260.0, 230.0)
    capture["xdut.php0"] = np.full_like(capture["time"], 0.4)
    capture["xdut.php14"] = np.full_like(capture["time"], 0.3)

    with pytest.raises(ValueError, match="rising crossings"):
        overload.ring_figures(capture, overload.edges_ns())
