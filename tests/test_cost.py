"""Cost table tests"""

import json

import pytest

from bucketphase import cost


def write_run(folder, runs, verdict="OPEN"):
    """Write a run folder: report.json and one command log per bench point."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "checks": {"spec": {"status": "fail", "seconds": 2400.0}}}))
    for (bench, point), text in runs.items():
        log = folder / "spec" / bench / point / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)
    return folder


def write_reference(path, text="reference_cpu_s = 30.00\nreference_f_ring_mhz = 512.000\n"):
    path.write_text(text)
    return path


RUNS = {
    ("trim", "tt"): "running trim_search.sp\nzero_code_lsb = 0.015625\ncpu_s = 600\n",
    ("trim", "tt_sample_1"): "cpu_s = 300\n",
    ("ring", "tt_temp_0"): "cpu_s = 120\n",
}


def test_cost_sums_each_bench_and_divides_by_the_reference(tmp_path, capsys):
    run = write_run(tmp_path / "run", RUNS)
    (run / "spec" / "sampler" / "tt").mkdir(parents=True)

    cost.main(["--run", str(run), "--reference", str(write_reference(tmp_path / "reference.txt"))])
    lines = capsys.readouterr().out.splitlines()

    assert "| trim | 2 | 10.0 | 15.0 |" in lines
    assert "| ring | 1 | 2.0 | 2.0 |" in lines
    assert "| total | 3 | | 17.0 |" in lines
    assert "reference run: 30.0 CPU s; total / reference = 34" in lines
    assert lines[-1] == "plain decks, which print no cpu_s: sampler"


def test_cost_takes_the_last_cpu_figure(tmp_path):
    run = write_run(tmp_path / "run", {("step", "tt"): "cpu_s = 5\ncpu_s = 50\n"})

    assert cost.bench_cpu(run) == {"step": {"tt": 50.0}}


def test_cost_fails_without_a_report(tmp_path, capsys):
    run = write_run(tmp_path / "run", RUNS)
    (run / "report.json").unlink()

    with pytest.raises(SystemExit):
        cost.main(["--run", str(run), "--reference", str(write_reference(tmp_path / "reference.txt"))])
    assert "no report of the run" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["{\"verdict\": \"OPEN\"", "{\"verdict\": \"OPEN\", \"checks\": {}}", "[]"])
def test_cost_fails_on_a_garbled_report(tmp_path, text):
    run = write_run(tmp_path / "run", RUNS)
    (run / "report.json").write_text(text)

    with pytest.raises(cost.CostError, match="not a signoff report"):
        cost.read_report(run)


@pytest.mark.parametrize("text", ["running trim_search.sp\n", "cpu_s = nan\n", "cpu_s = -3\n", "cpu_s = $cpu\n"])
def test_cost_fails_on_a_run_without_its_cpu(tmp_path, text):
    run = write_run(tmp_path / "run", {**RUNS, ("trim", "tt_sample_2"): text})

    with pytest.raises(cost.CostError, match="tt_sample_2"):
        cost.bench_cpu(run)


def test_cost_fails_without_any_bench_log(tmp_path):
    with pytest.raises(cost.CostError, match="no command bench logs"):
        cost.bench_cpu(write_run(tmp_path / "run", {}))


@pytest.mark.parametrize("text", ["", "reference_cpu_s = fast\n", "reference_cpu_s = 0\n",
                                  "reference_cpu_s = 30\nreference_cpu_s = 31\n"])
def test_cost_fails_on_a_garbled_reference(tmp_path, text):
    with pytest.raises(cost.CostError):
        cost.read_reference(write_reference(tmp_path / "reference.txt", text))


def test_cost_fails_without_a_reference(tmp_path):
    with pytest.raises(cost.CostError, match="no reference run"):
        cost.read_reference(tmp_path / "absent.txt")
