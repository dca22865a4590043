"""Bench plumbing tests"""

import pytest

from bucketphase import sim


def test_tagged_value_reads_the_named_figure():
    tagged = [["btrim_trial", "8", "1.2e8"], ["btrim", "=", "6"], ["trim", "=", "131"]]

    assert sim.tagged_value(tagged, "trim") == 131
    assert sim.tagged_value(tagged, "btrim") == 6


def test_tagged_value_refuses_a_missing_figure():
    with pytest.raises(sim.SimulationError, match="no number printed for trim"):
        sim.tagged_value([["btrim", "=", "6"]], "trim")


def test_tagged_value_refuses_a_garbled_figure():
    # a failed ngspice substitution leaves the variable name in place
    with pytest.raises(sim.SimulationError, match="no number printed"):
        sim.tagged_value([["btrim", "=", "$btrim_found"]], "btrim")


def ring_levels(text):
    return {word.split("=")[0][2:-1]: float(word.split("=")[1]) for word in text.split()[1:]}


def test_ring_start_puts_b_ninety_degrees_behind_a():
    levels = ring_levels(sim.ring_start("ph", 0.7))

    # phase 13: the first half of the nodes in phase order are high
    assert [levels[f"ph{j}"] for j in range(28)] == [0.7] * 14 + [0.0] * 14


def test_ring_start_moves_only_sub_ring_b():
    wanted = ring_levels(sim.ring_start("ph", 0.7))
    in_phase = ring_levels(sim.ring_start("ph", 0.7, b_lag_deg=0))

    moved = [j for j in range(28) if wanted[f"ph{j}"] != in_phase[f"ph{j}"]]
    assert moved and all(j % 2 == 1 for j in moved)


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint nosuchvector\necho \"bp: x = 1\"\n.endc\n.end\n"

    with pytest.raises(sim.SimulationError, match="failed"):
        sim.run(deck, tmp_path, "broken")


def test_run_fails_when_nothing_is_printed(tmp_path):
    deck = "quiet deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"

    with pytest.raises(sim.SimulationError, match="no results"):
        sim.run(deck, tmp_path, "quiet")


def test_run_returns_tagged_lines(tmp_path):
    deck = "divider\nr1 a b 1k\nr2 b 0 1k\nv1 a 0 1\n.control\nop\necho \"bp: half = $&v(b)\"\n.endc\n.end\n"

    assert sim.tagged_value(sim.run(deck, tmp_path, "divider"), "half") == pytest.approx(0.5)


EXTRACTED = """* extracted
.subckt other vdd vin rail src
X0 rail vin src src sky130_fd_pr__pfet_01v8 w=5 l=0.35
.ends other
.subckt bucketphase_vi_ring vdd vss vin rail
X7 src vin rail src sky130_fd_pr__pfet_01v8 w=5 l=0.35
X12 rail vin src src
+ sky130_fd_pr__pfet_01v8 w=5 l=0.35
X13 rail vin src src sky130_fd_pr__pfet_01v8 w=5 l=0.35
.ends bucketphase_vi_ring
"""


def test_block_device_finds_the_device_by_connection(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)

    # skips the other cell and the finger with drain and source swapped, joins continuation lines
    assert sim.block_device(netlist, "bucketphase_vi_ring", ("rail", "vin", "src", "src"),
                            "sky130_fd_pr__pfet_01v8") == "x12"
    assert sim.block_device(netlist, "bucketphase_vi_ring", ("src", "vin", "rail", "src"),
                            "sky130_fd_pr__pfet_01v8") == "x7"


def test_block_device_refuses_a_missing_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)

    with pytest.raises(sim.SimulationError, match="no sky130_fd_pr__pfet_01v8_lvt"):
        sim.block_device(netlist, "bucketphase_vi_ring", ("rail", "vin", "src", "src"), "sky130_fd_pr__pfet_01v8_lvt")
    with pytest.raises(sim.SimulationError):
        sim.block_device(netlist, "bucketphase_ring", ("rail", "vin", "src", "src"), "sky130_fd_pr__pfet_01v8")


def test_transients_print_finely_and_step_coarsely():
    assert sim.tran(40).splitlines()[-1] == "tran 20p 40n 0 100p"
    assert sim.tran(400, uic=True).splitlines()[-1] == "tran 20p 400n 0 100p uic"
    assert sim.tran(1090, max_step=sim.PRINT_STEP).splitlines()[-1] == "tran 20p 1090n 0 20p"


def test_transients_set_the_solver_first():
    assert sim.tran(40).splitlines()[:-1] == ["option klu", "option bypass=1", "set xtrtol=7"]
    assert sim.tran(40, max_step="500p", trtol=14).splitlines()[-2:] == ["set xtrtol=14", "tran 20p 40n 0 500p"]


def corner_environment(monkeypatch, tmp_path, seed):
    for key, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                       ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(key, value)
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    return sim.Corner.from_environment()


def test_a_seeded_run_is_a_mismatch_draw(monkeypatch, tmp_path):
    corner = corner_environment(monkeypatch, tmp_path, "3")
    assert corner.is_draw and corner.seed == 3


def test_a_run_without_seed_is_the_nominal_part(monkeypatch, tmp_path):
    assert not corner_environment(monkeypatch, tmp_path, None).is_draw


def test_a_garbled_seed_fails(monkeypatch, tmp_path):
    with pytest.raises(sim.SimulationError):
        corner_environment(monkeypatch, tmp_path, "3x")
