"""Trim search tests"""

import pytest

from bucketphase import search, sim


def search_deck(control, source):
    return f"search on a stand-in\n.param vdd=1.8 btrim=8 trim=128\nvb b 0 {{btrim}}\nvt t 0 {{trim}}\n{source}\n.control\n{control}\n.endc\n.end\n"


def btrim_search(tmp_path, frequency):
    """Return the code and the trials of a btrim search whose ring frequency is frequency(v(b)) in Hz."""
    control = search.btrim_search_control(f"op\nlet f_ring = {frequency}")
    tagged = sim.run(search_deck(control, "rb b 0 1k"), tmp_path, "btrim")
    return sim.tagged_value(tagged, "btrim"), [int(words[1]) for words in tagged if words[0] == "btrim_trial"]


@pytest.mark.parametrize("offset_hz, expected", [(163.5e6, 8), (161.5e6, 7), (132.5e6, 0), (122e6, 0), (172.5e6, 10), (300e6, 31)])
def test_btrim_search_picks_the_nearest_code(tmp_path, offset_hz, expected):
    code, trials = btrim_search(tmp_path, f"{offset_hz} - 4e6 * v(b)")

    assert code == expected
    assert len(trials) <= search.BTRIM_BITS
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
    monkeypatch.setattr(search, "BTRIM_MAX_TRIALS", 1)
    with pytest.raises(sim.SimulationError, match="no number printed for btrim"):
        btrim_search(tmp_path, "140e6 - 1e6 * v(b)")


def trim_search(tmp_path, difference):
    control = search.trim_search_control(f"op\nlet f_difference = {difference}")
    tagged = sim.run(search_deck(control, "rt t 0 1k"), tmp_path, "trim")
    return sim.tagged_value(tagged, "trim"), sim.tagged_value(tagged, "trim_f_difference")


@pytest.mark.parametrize("balance, expected", [(131.4, 131), (127.0, 126), (3.5, 3), (0.5, 0), (300.0, 255)])
def test_trim_search_finds_the_last_slow_code(tmp_path, balance, expected):
    code, difference = trim_search(tmp_path, f"127e3 * (v(t) - {balance})")

    assert code == expected
    assert difference == pytest.approx(127e3 * (expected - balance), rel=1e-4)


def test_offset_trials_time_one_period_of_each_ring_and_stop_soon_after():
    text = search.pair_difference_control("xdut.phn", "xdut.php")

    assert "tran 20p 16n 0 100p" in text
    for ring in "np":
        assert f"meas tran t{ring}_first when dring_{ring}=0 rise=1" in text
        assert f"meas tran t{ring}_last when dring_{ring}=0 rise=2" in text
    assert "let f_difference = 1/(tn_last - tn_first) - 1/(tp_last - tp_first)" in text
