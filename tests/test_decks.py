"""Bench deck tests"""

import math
import re

import numpy as np
import pytest

from bucketphase import half, search, sim, whole

@pytest.fixture
def corner(tmp_path, extracted_netlist):
    return sim.Corner(name="tt", header=tmp_path / "header.spice", netlist=extracted_netlist, folder=tmp_path,
                      vdd=1.8, temp=27, seed=None)


def session_decks(corner):
    """Return every kind of session deck that the command benches fill in, by name."""
    top, blocks = whole.metered_top(corner.folder)
    return {
        "btrim search": search.btrim_search_deck(corner),
        "ring": half.ring_deck(corner, half.bench_levels("tt", draw=False)),
        "ring on a draw": half.ring_deck(corner, half.bench_levels("fast_hot", draw=True)),
        "startup ramp": half.ramp_deck(corner, 7, "low"),
        "startup mode": half.mode_deck(corner, 7, "third_harmonic"),
        "codes": whole.codes_deck(corner, "step", whole.ZERO_INPUT, 400, "alterparam btrim=7"),
        "trim search": whole.trim_search_deck(corner),
        "power": whole.power_deck(corner, 7, top, blocks, corner.folder / "power.vcd", 40, 296),
    }


@pytest.mark.parametrize("deck", sorted(path.stem for path in sim.BENCHES.glob("*.sp")))
def test_every_deck_fills_without_a_field_left(deck):
    fields = set(sim.FIELD.findall((sim.BENCHES / f"{deck}.sp").read_text()))
    print(f"{deck}.sp: {len(fields)} fields", flush=True)
    text = sim.fill(deck, **{name: "value" for name in fields})

    assert "${" not in text
    assert text.rstrip().endswith(".end")


def test_every_session_deck_is_complete(corner):
    for name, text in session_decks(corner).items():
        print(f"checking the {name} deck", flush=True)
        assert "${" not in text, name
        assert f".include {corner.header}" in text, name
        assert text.count(".control") == 1 and text.count(".endc") == 1, name
        assert text.rstrip().endswith(".end"), name


HALF_FIELDS = dict(session="s", header="h.spice", netlist="n.spice", supply="{vdd}", source="vsig inn drv 0",
                   clock_start=0.5, start="", control="op")


def test_a_missing_value_fails():
    fields = {name: value for name, value in HALF_FIELDS.items() if name not in ("clock_start", "start")}
    with pytest.raises(sim.SimulationError, match="half.sp: no value for clock_start, start"):
        sim.fill("half", **fields)


def test_a_value_for_no_field_fails():
    sim.fill("half", **HALF_FIELDS)
    with pytest.raises(sim.SimulationError, match="half.sp: no field stop_ns"):
        sim.fill("half", stop_ns=100, **HALF_FIELDS)


def test_ngspice_variables_pass_through():
    text = sim.fill("half", **dict(HALF_FIELDS, control='echo "$trial $&f_ring"'))

    assert 'echo "$trial $&f_ring"' in text


def pin_levels(deck, prefix, code):
    """Return the driver levels (in units of vdd) of a deck's trim pins for a code."""
    levels = {}
    for line in (sim.BENCHES / f"{deck}.sp").read_text().splitlines():
        match = re.fullmatch(rf"e{prefix}(\d+) {prefix}\1_drv 0 vdd 0 \{{(.+)\}}", line)
        if match:
            expression = match.group(2).replace("floor", "math.floor")
            levels[int(match.group(1))] = eval(re.sub(r"b?trim", str(code), expression), {"math": math})
    return [levels[bit] for bit in sorted(levels)]


@pytest.mark.parametrize("deck", ["half", "whole"])
def test_trim_pins_follow_the_codes(deck):
    assert pin_levels(deck, "bt", 19) == [1, 1, 0, 0, 1]
    assert pin_levels(deck, "tr", 131) == [1, 1, 0, 0, 0, 0, 0, 1]
    assert pin_levels(deck, "tr", 0) == [0] * 8


def pulse_period_ns(deck):
    line = next(line for line in (sim.BENCHES / f"{deck}.sp").read_text().splitlines() if line.startswith("vclk "))
    return float(line.split()[-1].rstrip(")n"))


@pytest.mark.parametrize("deck", ["half", "whole"])
def test_clock_period_is_the_sample_period(deck):
    assert pulse_period_ns(deck) == pytest.approx(whole.PERIOD_NS)
    assert whole.PERIOD_NS == pytest.approx(1e9 / sim.FS)


def test_reset_releases_at_the_bench_time():
    line = next(line for line in (sim.BENCHES / "whole.sp").read_text().splitlines() if line.startswith("vrst "))

    assert f"{whole.RESET_NS}n 0 {whole.RESET_NS + 0.1}n" in line


def test_the_first_valid_code_is_read_where_the_sessions_expect_it():
    # valid rises with the sixth rising clock edge after reset's release and is read at a falling edge
    line = next(line for line in (sim.BENCHES / "whole.sp").read_text().splitlines() if line.startswith("vclk "))
    delay_ns = float(line.split("pulse(")[1].split()[2].rstrip("n"))
    released_ns = whole.RESET_NS + 0.1
    first_edge_ns = delay_ns + whole.PERIOD_NS * np.ceil((released_ns - delay_ns) / whole.PERIOD_NS)

    assert whole.FIRST_CODE_NS == pytest.approx(first_edge_ns + 5 * whole.PERIOD_NS + whole.PERIOD_NS / 2)


def cards(text):
    """Return a deck's lines without its title, comments and blank lines, continuation lines joined."""
    joined = []
    for line in text.splitlines()[1:]:
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [" ".join(line.split()) for line in joined]


def test_the_trim_search_holds_the_whole_circuit_without_the_logic(corner):
    whole_cards = cards(whole.whole_deck(corner, "held codes", whole.ZERO_INPUT, "op"))
    search_cards = cards(sim.fill("trim_search", header=corner.header, netlist=corner.netlist, root=sim.ROOT,
                                  start=whole.ring_start(), control="op"))
    first = next(index for index, card in enumerate(whole_cards) if card.startswith(".model to_digital"))
    last = whole_cards.index("cvalid valid 0 5f")

    assert search_cards == whole_cards[:first] + whole_cards[last + 1:]


def test_only_the_trim_search_leaves_the_logic_out(corner):
    decks = session_decks(corner)

    assert "alogic " not in decks["trim search"]
    assert "alogic " in decks["codes"] and "alogic " in decks["power"]
    assert "+vcd+" in decks["power"] and "+vcd+" not in decks["codes"]
