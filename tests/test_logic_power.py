"""Logic power from a co-simulation VCD"""

import re
import subprocess
from pathlib import Path

import pytest

from bucketphase import sim

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def logic_power(*arguments):
    print(f"running make logic-power {' '.join(arguments)}", flush=True)
    return subprocess.run(["make", "logic-power", *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def smoke_vcd(tmp_path_factory):
    folder = tmp_path_factory.mktemp("smoke")
    vcd = folder / "smoke.vcd"
    subprocess.run(["make", "cosim"], cwd=ROOT, check=True, capture_output=True)

    # Fill in the logic's path and the dump plusarg
    (folder / "smoke.sp").write_text(sim.fill("cosim_smoke", root=ROOT, dump=f' "+vcd+{vcd}"'))

    print("running the co-simulation smoke deck with a VCD", flush=True)
    result = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "errors = 0" in result.stdout
    assert vcd.stat().st_size > 0
    return vcd


def test_smoke_vcd_covers_the_logic(smoke_vcd):
    header = smoke_vcd.read_text().split("$enddefinitions")[0]

    assert "$scope module logic_core $end" in header
    assert "$scope module ring_p $end" in header
    assert re.search(r"\$var reg 6 \S+ code \[5:0\] \$end", header)


def test_power_is_plausible(smoke_vcd):
    result = logic_power(f"VCD={smoke_vcd}")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}

    assert 0.02 < figures["logic_mw"] < 5.0
    assert figures["annotated_pct"] >= 90.0
    assert figures["edges_checked"] >= 35
    assert figures["internal_mw"] + figures["switching_mw"] <= figures["logic_mw"] * 1.001


def test_window_is_applied(smoke_vcd):
    result = logic_power(f"VCD={smoke_vcd}", "FROM_NS=40", "TO_NS=160")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}

    assert figures["from_ns"] == 40.0
    assert figures["to_ns"] == 160.0
    assert figures["logic_mw"] > 0.02


def test_missing_vcd_fails(tmp_path):
    result = logic_power(f"VCD={tmp_path / 'absent.vcd'}")

    assert result.returncode != 0
    assert "logic_mw" not in result.stdout


@pytest.mark.parametrize("content", [b"", b"not a value change dump\n", bytes(range(256)) * 4])
def test_unreadable_vcd_fails(tmp_path, content):
    vcd = tmp_path / "garbled.vcd"
    vcd.write_bytes(content)
    result = logic_power(f"VCD={vcd}")

    assert result.returncode != 0
    assert "logic_mw" not in result.stdout


def test_truncated_vcd_fails(smoke_vcd, tmp_path):
    vcd = tmp_path / "truncated.vcd"
    vcd.write_text(smoke_vcd.read_text()[:4000])
    result = logic_power(f"VCD={vcd}")

    assert result.returncode != 0
    assert "logic_mw" not in result.stdout


def test_routed_netlist_that_disagrees_fails(smoke_vcd, tmp_path):
    # Flip the traced code's top bit wherever it is set, so the routed netlist no longer matches
    text = smoke_vcd.read_text()
    header, body = text.split("$enddefinitions $end", 1)
    identifier = re.search(r"\$var reg 6 (\S+) code \[5:0\] \$end", header).group(1)
    changed = re.sub(rf"^b1([01]{{5}}) {re.escape(identifier)}$", rf"b0\1 {identifier}", body, flags=re.MULTILINE)
    assert changed != body
    vcd = tmp_path / "disagrees.vcd"
    vcd.write_text(header + "$enddefinitions $end" + changed)
    result = logic_power(f"VCD={vcd}")

    assert result.returncode != 0
    assert "differed from the traced logic" in result.stderr
    assert "logic_mw" not in result.stdout
