"""Mismatch sweep summary tests"""

import pytest

from bucketphase import mismatch

CONFIG = """include = "limits.toml"

[[spec]]
name = "shift"
figure = "sampler.threshold_shift_mv"
max = 2
stretch = true
"""

LIMITS = """[[spec]]
name = "span"
figure = "ring.span_mhz"
min = 120
max = 150

[[spec]]
name = "phase_low"
figure = "ring.phase_min_deg"
min = 84

[[spec]]
name = "phase_low_mismatch"
figure = "ring.phase_min_deg"
min = 84
samples = 5

[[spec]]
name = "phase_high"
figure = "ring.phase_max_deg"
max = 96
"""


def write_draw(folder, bench, number, text, log="command.log"):
    path = folder / "spec" / bench / f"tt_temp_85.0_sample_{number}"
    path.mkdir(parents=True)
    (path / log).write_text(text)


def ring_log(span, low=89.5, high=90.5):
    return f"btrim search: code 7\nspan_mhz = {span}\nphase_min_deg = {low}\nphase_max_deg = {high}\ncpu_s = 240\n"


def sampler_log(offset, shift=0.1):
    return (f"pass 15: bracket after 1 is 0.001 to 0.002 V\n"
            f"threshold_shift_mv = {shift}\noffset_mv = {offset}\n"
            f"delay1              =  2.38e-10 targ=  6.3e-09 trig=  6.0e-09\n")


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    return tmp_path


def run(project, samples, capsys):
    status = mismatch.main(["--config", "config.toml", "--samples", str(samples), "ring", "sampler"])
    return status, capsys.readouterr().out


def test_rows_come_from_the_configuration_and_its_include(project):
    rows = mismatch.read_rows("config.toml")

    assert mismatch.limits(rows, "ring.phase_min_deg") == [(84, None, False)]
    assert mismatch.limits(rows, "ring.span_mhz") == [(120, 150, False)]
    assert mismatch.limits(rows, "sampler.threshold_shift_mv") == [(None, 2, True)]
    assert mismatch.limits(rows, "sampler.offset_mv") == []


def test_mean_and_sigma_of_passing_draws(project, capsys):
    for number, span in enumerate((130, 134, 138), 1):
        write_draw(project / "ring", "ring", number, ring_log(span))
    for number, offset in enumerate((-4.0, 2.0, 8.0), 1):
        write_draw(project / "sampler", "sampler", number, sampler_log(offset), log="run.log")

    status, out = run(project, 3, capsys)

    assert status == 0
    assert "ring.span_mhz: 3 of 3 draws, mean 134, sigma 4," in out
    assert "sampler.offset_mv: 3 of 3 draws, mean 2, sigma 6," in out
    assert "0 failed figures" in out


@pytest.mark.parametrize("spans", [(118, 135), (135, 151)])
def test_a_draw_outside_a_row_is_counted(project, capsys, spans):
    for number, span in enumerate(spans, 1):
        write_draw(project / "ring", "ring", number, ring_log(span))
    for number in (1, 2):
        write_draw(project / "sampler", "sampler", number, sampler_log(1.0), log="run.log")

    status, out = run(project, 2, capsys)

    assert status == 1
    assert "min 120 and max 150: 1 of 2 draws fail" in out
    assert "1 failed figures" in out


def test_stretch_rows_are_counted_apart(project, capsys):
    for number in (1, 2):
        write_draw(project / "ring", "ring", number, ring_log(135))
        write_draw(project / "sampler", "sampler", number, sampler_log(1.0, shift=2.5), log="run.log")

    status, out = run(project, 2, capsys)

    assert "max 2 (stretch): 2 of 2 draws fail" in out
    assert status == 0


def test_failed_and_missing_draws_are_kept(project, capsys):
    write_draw(project / "ring", "ring", 1, ring_log(135))
    write_draw(project / "ring", "ring", 2, ring_log(135) + "error: ring.sp failed: timestep too small\n")
    write_draw(project / "sampler", "sampler", 1, "offset_mv = garbled\n", log="run.log")
    write_draw(project / "sampler", "sampler", 3, sampler_log(1.0), log="run.log")

    status, out = run(project, 3, capsys)

    assert status == 1
    assert "ring.span_mhz: 1 of 3 draws" in out
    assert "no figure from draws 2 3" in out
    assert "sampler.offset_mv: 1 of 3 draws" in out
    assert "no figure from draws 1 2" in out


def test_a_folder_without_the_bench_fails(project, capsys):
    write_draw(project / "ring", "ring", 1, ring_log(135))

    status, _ = run(project, 2, capsys)

    assert status == 1
