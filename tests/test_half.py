"""One-half bench measurement tests"""

import numpy as np
import pytest

from bucketphase import half, search, sim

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


def test_a_ring_that_never_locks_fails_the_limit_whatever_the_window():
    for cycles in (12, 40, 200):
        assert half.lock_time_ns(ring_capture(-90, cycles=cycles), 0, "minus 90") > 500


def test_lock_time_reads_a_locked_ring():
    capture = ring_capture(90, cycles=40)

    assert half.lock_time_ns(capture, 0, "locked") < 5 * PERIOD * 1e9
    assert half.lock_time_ns(capture, 10 * PERIOD * 1e9, "locked") < 5 * PERIOD * 1e9


def test_level_pwl_holds_and_ramps():
    pwl = half.level_pwl([0.0, -0.2, 1.0], [0, 70, 180, 250])

    assert pwl == f"pwl(0 0.0 70n 0.0 {70 + half.RAMP_NS}n -0.2 180n -0.2 {180 + half.RAMP_NS}n 1.0 250n 1.0)"


def test_level_windows_follow_the_levels():
    windows = list(half.level_windows())
    holds = [hold_ns for _, hold_ns in half.INPUT_LEVELS + half.RAIL_LEVELS]

    assert [level for level, _, _ in windows] == [0.0, -0.4, -0.2, 0.2, 0.4, "vss", "vdd"]
    assert windows[1][1] == pytest.approx((holds[0] + half.SETTLE_NS) * 1e-9)
    assert windows[-1][2] == pytest.approx(sum(holds) * 1e-9)


def test_the_search_sees_zero_input():
    # the btrim search runs in the ring deck before the first level ends
    assert half.INPUT_LEVELS[0][0] == 0.0
    assert half.INPUT_LEVELS[0][1] >= search.SEARCH_NS


def level_capture(frequencies, step=0.02e-9, levels=half.INPUT_LEVELS + half.RAIL_LEVELS):
    """Return a ring bench capture whose ring runs at frequencies[k] through level k, in quadrature."""
    windows = list(half.level_windows(levels))
    time = np.arange(0, windows[-1][2] + step, step)
    frequency = np.zeros_like(time)
    for (_, start, _), value in zip(windows, frequencies):
        frequency[time >= start - half.SETTLE_NS * 1e-9] = value
    cycles = np.cumsum(frequency) * step
    capture = {"time": time}
    for j in range(28):
        capture[f"ph{j}"] = np.where((cycles - j / 28) % 1.0 < 0.5, 0.7, 0.0)

    # headroom and rail voltage dip only at +FS
    full_scale = next(window for window in windows if window[0] == 0.4)
    at_full_scale = (time >= full_scale[1]) & (time <= full_scale[2])
    capture["vsd"] = np.where(at_full_scale, 0.35, 0.6)
    capture["vdsat"] = np.full_like(time, 0.1)
    capture["rail_n"] = np.where(at_full_scale, 0.93, 0.7)
    capture["vcm"] = np.where(at_full_scale, 0.55, 0.6)
    capture["vinn"] = np.full_like(time, 0.6)

    # gm times degeneration: 0.5 at -FS, 1.2 at zero, 2.0 at +FS, with the current dipping to zero
    capture["drop"] = np.full_like(time, 0.24)
    capture["ivi"] = 200e-6 * (1 + np.sin(2 * np.pi * 1e9 * time))
    capture["gm"] = np.full_like(time, 1.2 * 200e-6 / 0.24)
    for level, value in ((-0.4, 0.5), (0.4, 2.0)):
        window = next(window for window in windows if window[0] == level)
        capture["gm"][(time >= window[1]) & (time <= window[2])] = value * 200e-6 / 0.24
    return capture


def test_ring_figures_read_each_level():
    figures = half.ring_figures(level_capture([130e6, 55e6, 90e6, 165e6, 200e6, 260e6, 12e6]), 7)

    assert figures["f0_mhz"] == pytest.approx(130, rel=0.01)
    assert figures["span_mhz"] == pytest.approx(145, rel=0.01)
    assert figures["f_rail_max_mhz"] == pytest.approx(260, rel=0.01)
    assert figures["f_rail_min_mhz"] == pytest.approx(12, rel=0.01)
    assert figures["phase_min_deg"] == pytest.approx(90, abs=1)
    assert figures["vi_saturation_margin_v"] == pytest.approx(0.25)
    assert figures["rail_max_v"] == pytest.approx(0.93)
    assert figures["vcm_v"] == pytest.approx(0.55)
    assert (figures["gm_r_low"], figures["gm_r_zero"], figures["gm_r_high"]) == pytest.approx((0.5, 1.2, 2.0))


def test_ring_figures_refuse_a_stopped_ring_at_a_rail():
    with pytest.raises(ValueError, match="crosses twice"):
        half.ring_figures(level_capture([130e6, 55e6, 90e6, 165e6, 200e6, 260e6, 1e6]), 7)


def test_a_typical_draw_reads_the_five_inputs_without_the_rails():
    levels = half.bench_levels("tt", draw=True)
    assert [level for level, _, _ in half.level_windows(levels)] == [0.0, -0.4, -0.2, 0.2, 0.4]
    figures = half.ring_figures(level_capture([130e6, 55e6, 90e6, 165e6, 200e6], levels=levels), 7, levels)

    assert figures["span_mhz"] == pytest.approx(145, rel=0.01)
    assert figures["f_low_mhz"] == pytest.approx(55, rel=0.01)
    assert "f_rail_max_mhz" not in figures


def test_a_draw_at_another_corner_reads_zero_input_and_the_ends():
    levels = half.bench_levels("fast_hot", draw=True)
    assert [level for level, _, _ in half.level_windows(levels)] == [0.0, -0.4, 0.4]
    figures = half.ring_figures(level_capture([130e6, 55e6, 200e6], levels=levels), 7, levels)

    assert figures["span_mhz"] == pytest.approx(145, rel=0.01)
    assert figures["f_high_mhz"] == pytest.approx(200, rel=0.01)
    assert figures["vi_saturation_margin_v"] == pytest.approx(0.25)


def test_a_nominal_run_has_every_level():
    assert half.bench_levels("slow_cold", draw=False) == half.INPUT_LEVELS + half.RAIL_LEVELS


def test_a_nominal_run_without_its_rail_levels_fails():
    capture = level_capture([130e6, 55e6, 90e6, 165e6, 200e6], levels=half.INPUT_LEVELS)
    with pytest.raises(ValueError, match="before the last level's window ends"):
        half.ring_figures(capture, 7)


def test_supply_figures_in_percent_of_the_nominal_frequency():
    figures = half.supply_figures({1.8: 130e6, 1.71: 128.7e6, 1.89: 131.95e6})

    assert figures["f0_27c_mhz"] == pytest.approx(130)
    assert figures["f0_supply_low_pct"] == pytest.approx(-1.0)
    assert figures["f0_supply_high_pct"] == pytest.approx(1.5)


def test_supply_figures_keep_the_sign_of_each_end():
    figures = half.supply_figures({1.8: 130e6, 1.71: 132.6e6, 1.89: 127.4e6})

    assert figures["f0_supply_low_pct"] == pytest.approx(2.0)
    assert figures["f0_supply_high_pct"] == pytest.approx(-2.0)


def test_supply_figures_refuse_a_missing_or_stopped_ring():
    with pytest.raises(ValueError, match="1.89 V"):
        half.supply_figures({1.8: 130e6, 1.71: 128e6})
    with pytest.raises(ValueError, match="at 1.8 V"):
        half.supply_figures({1.8: 0.0, 1.71: 128e6, 1.89: 131e6})


SCHEMATIC_VI = """.subckt bucketphase_vi_ring vdd vss vin rail
xvi rail vin src src sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24
.ends bucketphase_vi_ring
"""

EXTRACTED_VI = """.subckt bucketphase_vi_ring vdd vss vin rail
X1 rail vin src src sky130_fd_pr__pfet_01v8 w=5 l=0.5
X2 src src src src sky130_fd_pr__pfet_01v8 w=5 l=0.5
X3 rail vin src src sky130_fd_pr__pfet_01v8 w=5 l=0.5
X4 rail vin src src sky130_fd_pr__pfet_01v8
+ w=5 l=0.5
.ends bucketphase_vi_ring
.subckt other rail vin src
X1 rail vin src src sky130_fd_pr__pfet_01v8 w=5 l=0.5
.ends other
"""


def test_vi_fingers_counts_fingers_of_either_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC_VI)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED_VI)

    assert half.vi_fingers(schematic) == 24
    assert half.vi_fingers(extracted) == 3


def test_vi_fingers_fails_without_the_transistor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_VI.replace("rail vin src src", "rail vin src vdd"))
    with pytest.raises(sim.SimulationError, match="no V/I transistor"):
        half.vi_fingers(netlist)


def test_metered_deck_feeds_the_vi_from_its_own_source():
    deck = "title\nxvi vdd 0 vinn rail_n vlim\n.control\ntran 1n 2n\n.endc\n.end\n"
    text = half.metered(deck)

    assert "xvi vdd_vi 0 vinn rail_n vlim" in text
    assert text.index("vsupvi vdd_vi 0 {vdd}") < text.index(".control")
    with pytest.raises(sim.SimulationError, match="holds 0 copies"):
        half.metered(deck.replace("xvi vdd 0", "xvi vdd_vi 0"))


def test_degeneration_ratio_refuses_a_dead_vi():
    time = np.linspace(0, 1e-8, 101)
    capture = {"time": time, "gm": np.full_like(time, 1e-3), "drop": np.full_like(time, 0.2),
               "ivi": np.zeros_like(time)}
    with pytest.raises(ValueError, match="V/I current"):
        half.degeneration_ratio(capture, 0, 1e-8)
