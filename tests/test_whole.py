"""Whole-circuit bench tests"""

import numpy as np
import pytest

from bucketphase import sim, whole


def test_zero_code_averages_64_codes_from_the_first():
    codes = np.array([9] * whole.HELD_SKIP_CODES + [1, -1, 0, 1] * 16 + [7] * 5)

    assert whole.zero_code(codes) == pytest.approx(0.25)
    assert whole.zero_code(-codes) == pytest.approx(-0.25)


def test_zero_code_refuses_a_short_record():
    with pytest.raises(sim.SimulationError, match="63 valid codes, need 64"):
        whole.zero_code(np.zeros(whole.HELD_SKIP_CODES + 63, dtype=int))


def test_range_ends_are_read_on_the_typical_corners_draws():
    sets = whole.held_sets("tt", draw=True)

    assert sets["zero_code_lsb"] == ("trim", None, None)
    assert sets["zero_code_cold_lsb"] == ("trim_cold", 0, 1.71)
    assert sets["zero_code_hot_lsb"] == ("trim_hot", 85, 1.89)


@pytest.mark.parametrize("corner, draw", [("slow_cold", False), ("fast_hot", False), ("fast_hot", True), ("tt", False)])
def test_other_runs_read_their_own_conditions_only(corner, draw):
    assert list(whole.held_sets(corner, draw)) == ["zero_code_lsb"]


def test_same_draw_refuses_another_draw():
    first = [[f"fingerprint_{index}", "=", "0.001"] for index in range(len(whole.FINGERPRINT))]
    second = [list(words) for words in first]
    second[3][2] = "0.002"

    whole.same_draw(first, first)
    with pytest.raises(sim.SimulationError, match="different mismatch"):
        whole.same_draw(first, second)


def test_held_sessions_stop_just_after_their_last_code():
    last_read = whole.FIRST_CODE_NS + (whole.HELD_SKIP_CODES + whole.CODES_MEAN - 1) * whole.PERIOD_NS

    assert whole.read_stop_ns(1) == pytest.approx(36.0)
    assert whole.HELD_STOP_NS == pytest.approx(288.0)
    assert last_read < whole.HELD_STOP_NS < last_read + whole.PERIOD_NS


def test_step_switches_after_the_last_high_code_and_settles_before_the_low_ones():
    switch_ns, stop_ns = whole.step_times()
    reads = whole.FIRST_CODE_NS + whole.PERIOD_NS * np.arange(200)
    reads = reads[reads < stop_ns]
    period_start = reads - whole.LATENCY_NS - whole.PERIOD_NS
    high = reads[whole.SKIP_CODES:whole.SKIP_CODES + whole.CODES_MEAN]
    low_starts = period_start[-whole.CODES_MEAN:]

    assert (switch_ns, stop_ns) == pytest.approx((292.0, 588.0))
    assert high[-1] - whole.LATENCY_NS <= switch_ns - whole.SWITCH_MARGIN_NS
    assert low_starts[0] >= switch_ns + whole.STEP_SETTLE_NS
    assert low_starts[0] - whole.PERIOD_NS < switch_ns + whole.STEP_SETTLE_NS
    assert reads.size >= whole.SKIP_CODES + 2 * whole.CODES_MEAN + 4


def test_trim_holds_every_code_set_with_the_coarser_steps(monkeypatch, tmp_path, extracted_netlist):
    corner = sim.Corner("tt", tmp_path / "header.spice", extracted_netlist, tmp_path, 1.8, 27, seed=3)
    fingerprints = [[f"fingerprint_{index}", "=", "0.001"] for index in range(len(whole.FINGERPRINT))]
    searches = fingerprints + [["btrim", "=", "16"], ["trim", "=", "127"], ["trim_f_difference", "=", "-5e4"]]
    sessions = []

    def run_codes(corner, name, source, stop_ns, control, **options):
        sessions.append((name, stop_ns, options))
        return np.array([0, 1, 0, -1] * 16), fingerprints

    monkeypatch.setattr(sim, "run", lambda text, folder, name: searches)
    monkeypatch.setattr(whole, "run_codes", run_codes)
    figures = whole.trim(corner)

    assert [name for name, *_ in sessions] == ["trim", "trim_cold", "trim_hot"]
    for _, stop_ns, options in sessions:
        assert stop_ns == whole.HELD_STOP_NS
        assert options["max_step"] == whole.HELD_MAX_STEP and options["trtol"] == whole.HELD_TRTOL
    assert figures["zero_code_lsb"] == pytest.approx(0.0)
    assert figures["predicted_code_lsb"] == pytest.approx(-5e4 * 28 / 250e6)


def test_a_code_deck_carries_its_step_and_trtol(tmp_path):
    corner = sim.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27)
    text = whole.codes_deck(corner, "trim", whole.ZERO_INPUT, whole.HELD_STOP_NS, max_step="500p", trtol=14)

    assert "set xtrtol=14\ntran 20p 288.0n 0 500p" in text
    assert "set xtrtol=7\ntran 20p 400n 0 100p" in whole.codes_deck(corner, "step", whole.ZERO_INPUT, 400)


def test_step_keeps_the_fine_steps_and_reads_both_means(monkeypatch, tmp_path):
    corner = sim.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27)
    sessions = []

    def run_codes(corner, name, source, stop_ns, control, **options):
        sessions.append((stop_ns, options))
        return np.array([9] * whole.SKIP_CODES + [8, 9] * 32 + [0] * 7 + [-8, -9, -8, -8] * 16), []

    monkeypatch.setattr(whole.search, "btrim_search", lambda corner: 16)
    monkeypatch.setattr(whole, "run_codes", run_codes)
    figures = whole.step(corner)

    assert sessions == [(whole.step_times()[1], {})]
    assert (figures["code_high"], figures["code_low"]) == pytest.approx((8.5, -8.25))
    assert figures["code_step_lsb"] == pytest.approx(16.75)
