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


def test_bits_follow_the_code():
    lines = sim.bits("tr", 8, "trim").splitlines()
    drivers = [line for line in lines if line.startswith("etr")]

    assert len(drivers) == 8
    assert "floor(trim/1)-2*floor(trim/2)" in drivers[0]
    assert "floor(trim/128)-2*floor(trim/256)" in drivers[7]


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


def search_deck(control, source):
    return f"search on a stand-in\n.param vdd=1.8 btrim=8 trim=128\nvb b 0 {{btrim}}\nvt t 0 {{trim}}\n{source}\n.control\n{control}\n.endc\n.end\n"


def btrim_search(tmp_path, frequency):
    """Return the code and the trials of a btrim search whose ring frequency is frequency(v(b)) in Hz."""
    control = sim.btrim_search_control(f"op\nlet f_ring = {frequency}")
    tagged = sim.run(search_deck(control, "rb b 0 1k"), tmp_path, "btrim")
    return sim.tagged_value(tagged, "btrim"), [int(words[1]) for words in tagged if words[0] == "btrim_trial"]


@pytest.mark.parametrize("offset_hz, expected", [(163.5e6, 8), (161.5e6, 7), (132.5e6, 0), (122e6, 0), (172.5e6, 10), (300e6, 31)])
def test_btrim_search_picks_the_nearest_code(tmp_path, offset_hz, expected):
    code, trials = btrim_search(tmp_path, f"{offset_hz} - 4e6 * v(b)")

    assert code == expected
    assert len(trials) <= sim.BTRIM_BITS
    assert len(set(trials)) == len(trials)


# zero-input ring frequency against btrim near each corner's code in the last sign-off
@pytest.mark.parametrize("line, expected", [
    ("132.85e6 - 2.9e6 * (v(b) - 16)", 16),
    ("109.28e6 - 2.15e6 * (v(b) - 16)", 5),
    ("160.3e6 - 3.1e6 * (v(b) - 16)", 25),
])
def test_btrim_search_takes_at_most_three_trials_on_a_ring_like_line(tmp_path, line, expected):
    code, trials = btrim_search(tmp_path, line)

    assert code == expected
    assert len(trials) <= 3


def test_btrim_search_follows_a_curved_ring(tmp_path):
    # frequency in proportion to 1 / (10 + code): 132.5 MHz lies between codes 19 (133.1) and 20 (128.6)
    code, trials = btrim_search(tmp_path, "3.86e9 / (10 + v(b))")

    assert code == 19
    assert len(trials) <= 4


@pytest.mark.parametrize("line, expected", [("120e6 - 1e6 * v(b)", 0), ("200e6 - 1e6 * v(b)", 31)])
def test_btrim_search_stops_at_either_end(tmp_path, line, expected):
    code, trials = btrim_search(tmp_path, line)

    assert code == expected
    assert trials[-1] == expected


def test_btrim_search_prints_no_code_when_it_does_not_end(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "BTRIM_MAX_TRIALS", 1)
    with pytest.raises(sim.SimulationError, match="no number printed for btrim"):
        btrim_search(tmp_path, "140e6 - 1e6 * v(b)")


def trim_search(tmp_path, difference):
    control = sim.trim_search_control(f"op\nlet f_difference = {difference}")
    tagged = sim.run(search_deck(control, "rt t 0 1k"), tmp_path, "trim")
    return sim.tagged_value(tagged, "trim"), sim.tagged_value(tagged, "trim_f_difference")


@pytest.mark.parametrize("balance, expected", [(131.4, 131), (127.0, 126), (3.5, 3), (0.5, 0), (300.0, 255)])
def test_trim_search_finds_the_last_slow_code(tmp_path, balance, expected):
    code, difference = trim_search(tmp_path, f"127e3 * (v(t) - {balance})")

    assert code == expected
    assert difference == pytest.approx(127e3 * (expected - balance), rel=1e-4)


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
