"""Datasheet table tests"""

import pytest

from bucketphase import datasheet


def write_log(folder, bench, run, text):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_ring_table_orders_corners_and_keeps_values(tmp_path):
    figures = "btrim = {b}\nf0_mhz = 130\nspan_mhz = {s}\nf_low_mhz = 60\nf_high_mhz = 200\nphase_min_deg = 89.5\nphase_max_deg = 90.5\nvi_saturation_margin_v = 0.3\nrail_max_v = 0.9\n"
    write_log(tmp_path, "ring", "tt_temp_0", figures.format(b=7, s=140.0))
    write_log(tmp_path, "ring", "slow_cold_temp_0", "running ring.sp\n" + figures.format(b=3, s=148.5))

    lines = datasheet.ring_table(tmp_path).splitlines()
    assert lines[2].startswith("| slow_cold, 0 C | 3 | 130.0 | 148.5 |")
    assert lines[3].startswith("| tt, 0 C | 7 | 130.0 | 140.0 |")


def test_read_runs_refuses_a_bench_with_no_figures(tmp_path):
    write_log(tmp_path, "trim", "tt", "running trim.sp\nerror: trim.sp failed\n")

    with pytest.raises(ValueError, match="no run printed"):
        datasheet.read_runs(tmp_path, "trim")


def test_read_runs_refuses_a_garbled_figure(tmp_path):
    write_log(tmp_path, "power", "tt", "total_mw = 3.5.1\n")

    with pytest.raises(ValueError, match="garbled"):
        datasheet.read_runs(tmp_path, "power")


def test_read_runs_refuses_a_missing_bench(tmp_path):
    with pytest.raises(ValueError, match="no run printed"):
        datasheet.read_runs(tmp_path, "ring")
