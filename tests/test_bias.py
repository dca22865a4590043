"""Reference loop bench tests"""

import numpy as np
import pytest

from bucketphase import bias, sim

NETLIST = """* cells
.subckt bucketphase_replica_bias vdd vss vcm vlim
xm6 nsa nfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10
+ l=2
xm4 nfd nfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2
.ends bucketphase_replica_bias
.subckt other a b
xm6 a nfd b b sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends other
"""


def low_pass(dc, pole_hz, frequency):
    return dc / (1 + 1j * frequency / pole_hz)


def test_broken_netlist_opens_the_feed_gates_only():
    text = bias.broken_netlist(NETLIST)
    block = text[:text.index(".ends bucketphase_replica_bias")]

    assert "xm6 nsa loop_break vdd vdd" in block
    assert "vloop loop_break nfd dc 0 ac 1" in block
    assert "xm4 nfd nfd vdd vdd" in block
    assert "xm6 a nfd b b" in text


def test_broken_netlist_fails_without_the_feed():
    with pytest.raises(sim.SimulationError, match="found 0 of the feed devices"):
        bias.broken_netlist(NETLIST.replace("xm6 nsa", "xm7 nsa"))


def test_broken_netlist_fails_when_the_feed_gate_moved():
    with pytest.raises(sim.SimulationError, match="not nfd"):
        bias.broken_netlist(NETLIST.replace("xm6 nsa nfd", "xm6 nsa nref"))


def test_broken_netlist_fails_without_the_block():
    with pytest.raises(sim.SimulationError, match="no subcircuit"):
        bias.broken_netlist(NETLIST.replace("bucketphase_replica_bias", "nokit_bias"))


def test_loop_gain_of_a_low_pass_peaks_at_dc():
    frequency = np.logspace(1, 10, 181)
    peak, at_hz, dc = bias.loop_gain(frequency, low_pass(0.2, 1e6, frequency))

    assert peak == pytest.approx(0.2, rel=1e-3)
    assert at_hz == pytest.approx(10)
    assert dc == pytest.approx(0.2, rel=1e-3)


def test_loop_gain_finds_a_resonant_peak_in_either_order():
    frequency = np.logspace(1, 10, 181)
    resonance = 0.2 / (1 - (frequency / 1e8) ** 2 + 1j * 0.1 * frequency / 1e8)

    peak, at_hz, dc = bias.loop_gain(frequency, resonance)
    assert peak == pytest.approx(2.0, rel=0.05)
    assert at_hz == pytest.approx(1e8, rel=0.06)
    assert dc == pytest.approx(0.2, rel=1e-3)

    peak_reversed, at_reversed, _ = bias.loop_gain(frequency[::-1], resonance[::-1])
    assert (peak_reversed, at_reversed) == (peak, at_hz)


def test_loop_gain_keeps_the_sign_at_dc():
    frequency = np.logspace(1, 10, 181)

    assert bias.loop_gain(frequency, low_pass(-0.3, 1e6, frequency))[2] == pytest.approx(-0.3, rel=1e-3)


def test_loop_gain_refuses_garbled_input():
    frequency = np.logspace(1, 10, 10)
    with pytest.raises(ValueError, match="not a number"):
        bias.loop_gain(frequency, np.full(10, np.nan + 0j))
    with pytest.raises(ValueError, match="frequencies"):
        bias.loop_gain(frequency, np.zeros(9, dtype=complex))


def exponential(tau, rising=True, stop=2e-6, ramp_end=50e-9):
    time = np.linspace(0, stop, 20001)
    approach = 1 - np.exp(-np.maximum(time - ramp_end, 0) / tau)
    values = 0.5 * approach if rising else 0.5 * (2 - approach)
    return time, values


@pytest.mark.parametrize("rising", [True, False])
def test_settle_time_of_an_exponential(rising):
    time, values = exponential(100e-9, rising)

    assert bias.settle_time(time, values, 50e-9) == pytest.approx(100e-9 * np.log(50), rel=0.02)


def test_settle_time_tells_a_slower_reference():
    fast = bias.settle_time(*exponential(100e-9), 50e-9)
    slow = bias.settle_time(*exponential(200e-9), 50e-9)

    assert slow == pytest.approx(2 * fast, rel=0.03)


def test_settle_time_refuses_a_reference_that_never_ran():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(ValueError, match="not running"):
        bias.settle_time(time, np.zeros_like(time), 50e-9)


def test_settle_time_refuses_a_capture_that_ends_in_the_ramp():
    time = np.linspace(0, 40e-9, 100)
    with pytest.raises(ValueError, match="before the ramp ends"):
        bias.settle_time(time, np.ones_like(time), 50e-9)
