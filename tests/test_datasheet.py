"""Datasheet table tests"""

import json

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


LIMITS = """
[[spec]]
name = "raw_sndr"
figure = "sndr.raw_sndr_db"
min = 40
unit = "dB"
about = "whole circuit tone"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 5
unit = "mW"
about = "supply power"
"""

CONFIG = """include = "signoff/limits.toml"

[[spec]]
name = "ring_span_mismatch"
figure = "ring.span_mhz"
min = 120
max = 150
unit = "MHz"
about = "span on draws"

[[spec]]
name = "sampler_hysteresis"
figure = "sampler.threshold_shift_mv"
max = 2
stretch = true
unit = "mV"
about = "threshold shift"
"""


def write_run(tmp_path, items, figures, notes=()):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    config = tmp_path / "signoff" / "chip.toml"
    config.write_text(CONFIG)
    report = {"verdict": "OPEN", "figures": figures,
              "checks": {"spec": {"items": items, "notes": list(notes)}}}
    (tmp_path / "build" / "chip").mkdir(parents=True)
    (tmp_path / "build" / "chip" / "report.json").write_text(json.dumps(report))
    (tmp_path / "pending").write_text("chip:spec:ring_span_mismatch  missed on a draw\nmodel  not built\n")
    return config


ITEMS = [
    {"name": "raw_sndr", "status": "pass", "text": "48.35 dB (at least 40) at tt"},
    {"name": "power", "status": "fail", "text": "5.5 mW (at most 5) at tt"},
    {"name": "ring_span_mismatch", "status": "fail",
     "text": "119 MHz (at least 120, at most 150) at fast_hot temp=85 sample 2; 5 values from 119 to 128, 1 outside"},
]
FIGURES = {"spec.raw_sndr": 48.35, "spec.power": 5.5, "spec.ring_span_mismatch": 119.0, "spec.sampler_hysteresis": 0.1}
NOTES = ["stretch row sampler_hysteresis, met on the schematic: 0.1 mV (at most 2) at fast_hot; 3 values from 0.02 to 0.1"]


def rows_by_name(tmp_path, items=ITEMS, figures=FIGURES, notes=NOTES):
    config = write_run(tmp_path, items, figures, notes)
    report = json.loads((tmp_path / "build" / "chip" / "report.json").read_text())
    pending = datasheet.pending_names(tmp_path / "pending")
    return {row.name: row for row in datasheet.datasheet_rows(config, report, pending)}


def test_rows_carry_limit_figure_margin_and_run(tmp_path):
    rows = rows_by_name(tmp_path)

    assert list(rows) == ["raw_sndr", "power", "ring_span_mismatch", "sampler_hysteresis"]
    assert rows["raw_sndr"].figure == 48.35 and rows["raw_sndr"].margin == pytest.approx(8.35)
    assert rows["raw_sndr"].status == "met" and rows["raw_sndr"].run.endswith("bench sndr, tt")
    assert rows["raw_sndr"].where == "tt"
    assert rows["power"].margin == pytest.approx(-0.5) and rows["power"].status == "missed"


def test_the_nearer_limit_sets_the_margin_from_either_side():
    spec = {"name": "span", "min": 120, "max": 150}

    assert datasheet.margin(spec, 123) == pytest.approx(3)
    assert datasheet.margin(spec, 146) == pytest.approx(4)
    assert datasheet.margin(spec, 119) == pytest.approx(-1)


def test_a_pending_row_is_open_and_a_stretch_row_says_so(tmp_path):
    rows = rows_by_name(tmp_path)

    assert rows["ring_span_mismatch"].status == "open, listed as pending"
    assert rows["ring_span_mismatch"].run.endswith("bench ring, fast_hot temp=85 sample 2")
    assert rows["sampler_hysteresis"].status == "stretch goal, met"
    assert rows["sampler_hysteresis"].source.startswith("schematic")


def test_an_unmeasured_row_has_no_figure(tmp_path):
    items = ITEMS[:1] + [{"name": "power", "status": "fail", "text": "there is no [[bench]] named power yet"}] + ITEMS[2:]
    figures = {key: value for key, value in FIGURES.items() if key != "spec.power"}

    row = rows_by_name(tmp_path, items, figures)["power"]

    assert row.figure is None and row.status.startswith("not measured")


def test_a_garbled_report_line_fails(tmp_path):
    items = [dict(ITEMS[0], text="forty-eight dB")] + ITEMS[1:]

    with pytest.raises(ValueError, match="garbled"):
        rows_by_name(tmp_path, items)


def test_a_row_missing_from_the_report_fails(tmp_path):
    with pytest.raises(ValueError, match="no line for this row"):
        rows_by_name(tmp_path, ITEMS[1:])


def test_a_missing_report_fails(tmp_path):
    config = write_run(tmp_path, ITEMS, FIGURES, NOTES)
    (tmp_path / "build" / "chip" / "report.json").unlink()

    with pytest.raises(ValueError, match="no signoff report"):
        datasheet.datasheet([config], tmp_path / "build", tmp_path / "pending")


def test_the_raw_third_harmonic_carries_its_spread(tmp_path):
    items = ITEMS + [{"name": "raw_hd3", "status": "pass", "text": "-74.99 dBc (at most -50) at tt"}]
    figures = dict(FIGURES, **{"spec.raw_hd3": -74.99})
    config = write_run(tmp_path, items, figures, NOTES)
    config.write_text(CONFIG + '\n[[spec]]\nname = "raw_hd3"\nfigure = "sndr.hd3_dbc"\nmax = -50\nunit = "dBc"\n')
    report = json.loads((tmp_path / "build" / "chip" / "report.json").read_text())

    rows = {row.name: row for row in datasheet.datasheet_rows(config, report, set())}
    cells = datasheet.rows_table([rows["raw_hd3"], rows["raw_sndr"]]).splitlines()

    assert "| -74.99 dBc in this run, -60.5 dBc with a 50 ps largest step" in cells[2]
    assert "about -60 dBc |" in cells[2]
    assert "| 48.35 | 8.35 |" in cells[3]


def test_a_figure_names_its_further_point_when_that_point_is_missed():
    row = datasheet.Row("corrected_sndr", "model", "at least 58", "dB", 59.5, 1.5, "met", "model",
                        "signoff run chip.toml, bench model, fast_hot")
    further = datasheet.Row("corrected_sndr_hot_low_supply", "model", "at least 58", "dB", 55.9, -2.1,
                            "open, listed as pending", "model", "signoff run chip.toml, bench model, fast_hot vdd=1.71",
                            where="fast_hot vdd=1.71")

    noted = {row.name: row for row in datasheet.with_further_points([row, further])}

    assert noted["corrected_sndr"].note == ("(55.9 dB at fast_hot vdd=1.71, row corrected_sndr_hot_low_supply, "
                                              "open, listed as pending)")
    assert noted["corrected_sndr_hot_low_supply"].note == ""


def test_a_met_further_point_adds_nothing():
    row = datasheet.Row("corrected_sndr", "model", "at least 58", "dB", 59.5, 1.5, "met", "model", "run, bench model, tt")
    further = datasheet.Row("corrected_sndr_hot_low_supply", "model", "at least 58", "dB", 58.5, 0.5, "met", "model",
                            "run, bench model, fast_hot vdd=1.71", where="fast_hot vdd=1.71")

    assert datasheet.with_further_points([row, further])[0].note == ""
