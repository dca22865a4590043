"""Model block-run tests"""

import ast
import os
import subprocess
import sys

import numpy as np
import pytest

from bucketphase import blocks, model, sim
from bucketphase.capture import CaptureError, read_capture

VDD = 1.8


def ring_nodes(time, phase, b_lag_deg=90.0, high=0.7):
    """Return the 28 ring nodes for a ring phase in cycles, B nodes moved by b_lag_deg - 90."""
    nodes = {}
    for j in range(28):
        place = phase - j / 28 - ((b_lag_deg - 90) / 360 if j % 2 else 0.0)
        nodes[f"ph{j}"] = high / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * place)))
    return nodes


def held_capture(frequencies, currents, rows, b_lag_deg=90.0):
    """Return a capture of rings held at each row's frequency and V/I current, both pulled by the clock."""
    time = np.arange(0, rows[-1][3] * 1e-9 + 2e-9, 10e-12)
    # each level takes over halfway through its ramp
    starts = (np.array([row[1] for row in rows]) + 0.5) * 1e-9
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(rows) - 1)
    frequency = np.asarray(frequencies)[index]
    clock = 2 * np.pi * 250e6 * time
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time)))) + 0.01 * np.sin(clock + 0.3)
    capture = {"time": time, **ring_nodes(time, phase, b_lag_deg)}
    capture["ivi"] = np.asarray(currents)[index] * (1 + 0.05 * np.sin(clock) + 0.03 * np.sin(2 * clock))
    capture["vinn"] = 0.6 - np.array([row[0] for row in rows])[index] / 2
    return capture


def imported_modules(path):
    """Return the package modules that a source file imports."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            names.update([node.module] if node.module else [alias.name for alias in node.names])
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("bucketphase"):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[-1] for alias in node.names if alias.name.startswith("bucketphase"))
    return names


def test_the_equations_never_import_the_block_runs():
    package = sim.ROOT / "bucketphase"

    assert "model" in imported_modules(package / "blocks.py")
    assert not imported_modules(package / "model.py") & {"blocks", "half", "search", "whole", "plots"}


def test_imported_modules_sees_every_form_of_import(tmp_path):
    source = tmp_path / "source.py"
    source.write_text("from . import blocks\nfrom .half import ring\nimport bucketphase.whole\n"
                      "from bucketphase import plots\nimport numpy\n")

    assert imported_modules(source) == {"blocks", "half", "whole", "plots"}


def bench_command(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "bucketphase.blocks", *arguments], cwd=sim.ROOT,
                          capture_output=True, text=True, env=environment)


def test_bench_entry_refuses_a_missing_or_unknown_bench():
    for arguments in ((), ("ring",)):
        result = bench_command(*arguments)
        assert result.returncode != 0 and "usage: python3 -m bucketphase.blocks model" in result.stderr


@pytest.mark.parametrize("bench", ["model", "model_long"])
def test_bench_entry_fails_outside_signoff(bench):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}

    result = bench_command(bench, environment=environment)

    assert result.returncode != 0 and "not run by signoff" in result.stderr


def test_every_model_deck_names_its_fields():
    for name in ("model_ring", "model_noise", "model_sampler"):
        assert sim.FIELD.search((sim.BENCHES / f"{name}.sp").read_text())


@pytest.mark.parametrize("clocks", [blocks.WINDOW_CLOCKS, blocks.LONG_WINDOW_CLOCKS])
def test_schedule_reads_each_level_over_whole_clock_periods_after_its_settling(clocks):
    rows = blocks.schedule((0.0, -0.42, -0.35, 0.42), clocks)

    opening = rows[0][3] - rows[0][2]
    assert rows[0][:2] == (0.0, 0.0) and rows[0][3] == blocks.OPENING_END_NS < blocks.OPENING_NS
    assert rows[0][2] >= blocks.OPENING_SETTLED_NS and opening == min(clocks, 7) * blocks.CLOCK_NS
    assert rows[1][1] == blocks.OPENING_NS
    assert rows[1][2] - rows[1][1] == blocks.LONG_SETTLE_NS
    assert rows[2][2] - rows[2][1] == blocks.SETTLE_NS
    assert rows[3][2] - rows[3][1] == blocks.LONG_SETTLE_NS
    assert all(row[3] - row[2] == clocks * blocks.CLOCK_NS for row in rows[1:])
    assert all(later[1] >= earlier[3] for earlier, later in zip(rows, rows[1:]))


def test_schedule_refuses_a_window_of_no_or_part_periods():
    for clocks in (0, 2.5):
        with pytest.raises(ValueError, match="whole number"):
            blocks.schedule((0.0, 0.4), clocks)


def test_noise_netlist_holds_the_driver_at_a_quiet_common_mode(tmp_path):
    corner = sim.Corner("tt", tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path, 1.8, 27)
    text = blocks.quiet_common_mode_half(corner, "vsig inn drv dc 0 ac 1")

    assert "edrv" not in text
    assert "vdrv drv 0 {common_mode}" in text and ".param common_mode=" in text
    assert "vsig inn drv dc 0 ac 1" in text


BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# r1 in series with the input, its own noise input-referred as it is: 4kT r1, and with rfl the
# flicker noise kf I^2 r1^2 / f of the 0.3 mA that vcm drives through the divider
NOISE_DIVIDER = """* divider of two 1 kohm resistors, r2 noiseless
.param btrim=0 common_mode=0.6
vcm vcm 0 {common_mode}
vsig inn vcm dc 0 ac 1
r1 inn rail_n MODEL 1k
r2 rail_n 0 1k noisy=0
.model rwhite R (kf=0)
.model rfl R (kf=1e-9 af=2)
"""


@pytest.mark.parametrize("resistor, flicker", [("rwhite", 0.0), ("rfl", 1e-9 * 0.3e-3 ** 2 * 1e3 ** 2)])
def test_noise_deck_integrates_a_known_density_over_the_band(tmp_path, resistor, flicker):
    start, stop = 1e3, 4e6
    text = sim.fill("model_noise", circuit=NOISE_DIVIDER.replace("MODEL", resistor), btrim=0,
                    points_per_decade=blocks.NOISE_POINTS_PER_DECADE, start=start, stop=stop)
    density = sim.tagged_value(sim.run(text, tmp_path, "noise"), "input_density")

    expected = 4 * BOLTZMANN * KELVIN * 1e3 + flicker * np.log(stop / start) / (stop - start)
    assert density == pytest.approx(expected, rel=0.02)


def test_metered_half_feeds_the_vi_from_its_own_supply(tmp_path):
    corner = sim.Corner("tt", tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path, 1.8, 27)
    text = blocks.metered_half(corner, "vsig inn drv 0")

    assert "xvi vdd_vi 0 vinn" in text and "vsupvi vdd_vi 0 {vdd}" in text
    assert "xvi vdd 0 vinn" not in text


def test_corrected_record_is_coherent_and_holds_its_third_harmonic_in_band():
    # an odd cycle count never repeats a sampling point within the record
    assert blocks.CORRECTED_CYCLES % 2 == 1
    assert 3 * blocks.CORRECTED_CYCLES <= model.band_bins(blocks.RECORD_CODES)
    assert blocks.RECORD_CODES & (blocks.RECORD_CODES - 1) == 0


def test_check_levels_are_never_fit_levels():
    assert len(blocks.CHECK_LEVELS) == 9
    assert not set(blocks.CHECK_LEVELS) & set(blocks.FIT_LEVELS)
    assert min(blocks.FIT_LEVELS) < min(blocks.CHECK_LEVELS) and max(blocks.FIT_LEVELS) > max(blocks.CHECK_LEVELS)


def test_held_source_drives_the_n_pin_with_half_the_negative_input():
    rows = blocks.schedule((0.0, 0.4, -0.2))

    assert blocks.held_source(rows).startswith(f"vsig inn drv pwl(0 0.0 {float(blocks.OPENING_NS)}n 0.0 ")
    assert " -0.2 " in blocks.held_source(rows)
    assert " 0.1 " in blocks.held_source(rows) + " "


def test_level_figures_read_frequency_current_and_lag():
    rows = blocks.schedule((0.0, -0.4, 0.4))
    capture = held_capture([130e6, 60e6, 195e6], [100e-6, 60e-6, 140e-6], rows, b_lag_deg=93)

    figures = blocks.level_figures(capture, rows)

    assert [row["frequency"] for row in figures] == pytest.approx([130e6, 60e6, 195e6], rel=2e-5)
    assert [row["current"] for row in figures] == pytest.approx([100e-6, 60e-6, 140e-6], rel=1e-5)
    assert [row["lag"] for row in figures] == pytest.approx([93, 93, 93], abs=0.3)
    assert [row["pin"] for row in figures] == pytest.approx([0.6, 0.8, 0.4])


@pytest.mark.parametrize("lag", [84.0, 96.0])
def test_subring_lag_reads_both_signs_of_error(lag):
    time = np.arange(0, 100e-9, 10e-12)
    nodes = ring_nodes(time, 130e6 * time, lag)
    pairs = [(nodes[f"ph{k}"], nodes[f"ph{k + 14}"]) for k in range(14)]

    assert blocks.subring_lag(time, pairs, 130e6, 10e-9, 90e-9) == pytest.approx(lag, abs=0.2)


def test_crossing_slope_of_a_sine_pair():
    time = np.arange(0, 100e-9, 5e-12)
    positive = 0.3 + 0.25 * np.sin(2 * np.pi * 100e6 * time)
    negative = 0.3 - 0.25 * np.sin(2 * np.pi * 100e6 * time)

    slope = blocks.crossing_slope(time, [(positive, negative)], 5e-9, 95e-9)

    assert slope == pytest.approx(0.5 * 2 * np.pi * 100e6, rel=1e-3)


def test_level_figures_refuse_a_capture_that_stops_short():
    rows = blocks.schedule((0.0, -0.4, 0.4))
    capture = held_capture([130e6, 60e6, 195e6], [100e-6, 60e-6, 140e-6], rows)
    short = {key: values[capture["time"] < rows[-1][2] * 1e-9] for key, values in capture.items()}

    with pytest.raises(sim.SimulationError, match="before the last window"):
        blocks.level_figures(short, rows)


@pytest.mark.parametrize("order", [1, -1])
def test_ring_error_is_the_largest_in_both_orders(order):
    measured = np.array([60e6, 130e6, 195e6])[::order]
    predicted = measured + np.array([1e6, -3e6, 2e6])[::order]

    assert blocks.ring_error_pct_fs(predicted, measured) == pytest.approx(3e6 / 250e6 * 100)


@pytest.mark.parametrize("order", [1, -1])
def test_ring_error_in_code_lsb_is_the_largest_in_both_orders(order):
    measured = np.array([60e6, 130e6, 195e6])[::order]
    predicted = measured + np.array([-1e6, 3e6, -2e6])[::order]

    assert blocks.ring_error_lsb(predicted, measured) == pytest.approx(3e6 * 28 / 250e6)
    assert blocks.ring_error_lsb(predicted, measured) == pytest.approx(0.28 * blocks.ring_error_pct_fs(predicted, measured))


def test_ring_error_refuses_unequal_empty_or_garbled_lists():
    for function in (blocks.ring_error_pct_fs, blocks.ring_error_lsb):
        with pytest.raises(ValueError, match="model frequencies"):
            function([1.0, 2.0], [1.0])
        with pytest.raises(ValueError, match="model frequencies"):
            function([], [])
        with pytest.raises(ValueError, match="not a number"):
            function([1.0, np.nan], [1.0, 2.0])


def figures_from(frequency_of_level, current_of_level, levels):
    return [{"level": level, "frequency": frequency_of_level(level), "current": current_of_level(level),
             "pin": 0.6 - level / 2, "lag": 90.0, "slope": 3.0} for level in levels]


def test_parameters_and_correction_come_back_from_known_curves():
    # V/I current and ring curve known, so the model must give back the check levels
    terms = (100e-6, -150e-6, 20e-6, -40e-6)
    current = lambda level: np.polyval(terms[::-1], -level / 2)
    frequency = lambda level: 130e6 + 1.1e12 * (current(level) - 100e-6) - 2e15 * (current(level) - 100e-6) ** 2
    figures = figures_from(frequency, current, blocks.FIT_LEVELS + blocks.CHECK_LEVELS)

    values = blocks.parameters(figures, (-1e-4, 2e-4), 1e-16)
    fitted = blocks.correction(values)

    assert values.vi_terms == pytest.approx(terms, rel=1e-6)
    for level in blocks.CHECK_LEVELS:
        assert model.half_frequency(values, -level / 2) == pytest.approx(frequency(level), rel=1e-6)
    assert values.swing_v == pytest.approx(3.0 / (2 * np.pi))
    assert (values.threshold_one_v, values.threshold_zero_v) == (-1e-4, 2e-4)
    assert fitted.gain > 0 and abs(fitted.a2) < 1e-9


def test_parameters_need_every_fit_level():
    figures = figures_from(lambda level: 130e6 + 170e6 * level, lambda level: 1e-4 * (1 - level),
                           blocks.FIT_LEVELS[:-1] + blocks.CHECK_LEVELS)

    with pytest.raises(sim.SimulationError, match="no held level"):
        blocks.parameters(figures)


def test_parameters_take_the_pins_as_measured_from_the_zero_input_pin():
    # the pin sits 0.5 mV off at every level but zero input, alternately high and low
    terms = (100e-6, -150e-6, 20e-6, -40e-6)
    shift = {level: 0.5e-3 * (-1) ** index for index, level in enumerate(blocks.FIT_LEVELS)}
    shift[0.0] = 0.0
    figures = figures_from(lambda level: 130e6, lambda level: 0.0, blocks.PRODUCTION_LEVELS)
    for row in figures:
        row["pin"] += shift[row["level"]] + 0.01
        row["current"] = np.polyval(terms[::-1], row["pin"] - 0.61)
        row["frequency"] = 130e6 + 1.1e12 * (row["current"] - 100e-6)

    values = blocks.parameters(figures)

    assert values.vi_terms == pytest.approx(terms, rel=1e-6)


def test_parameters_need_one_zero_input_level():
    figures = figures_from(lambda level: 130e6 + 170e6 * level, lambda level: 1e-4 * (1 - level), blocks.FIT_LEVELS)

    with pytest.raises(sim.SimulationError, match="0 held levels at zero input"):
        blocks.parameters(figures)


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_gain_drift_reads_a_ring_that_runs_slower_or_faster_per_unit_current(scale):
    current = lambda level: 1e-4 * (1 + 2 * level - 0.8 * level ** 3)
    production = blocks.parameters(figures_from(lambda level: 130e6 + 1.2e12 * (current(level) - 1e-4), current,
                                                blocks.PRODUCTION_LEVELS))
    corner = blocks.parameters(figures_from(lambda level: 130e6 + scale * 1.2e12 * (current(level) - 1e-4), current,
                                            blocks.PRODUCTION_LEVELS))
    fitted = blocks.correction(production)

    ratio, corner_a3 = blocks.gain_drift(corner, fitted)
    assert ratio == pytest.approx(scale, rel=1e-3)
    assert corner_a3 == pytest.approx(fitted.a3, rel=1e-3)


def test_correction_of_known_curves_maps_the_codes_back_to_the_input():
    # a ring linear in a V/I current with a cubic term gives a correction that undoes it
    current = lambda level: 1e-4 * (1 + 2 * level - 0.8 * level ** 3)
    figures = figures_from(lambda level: 130e6 + 1.2e12 * (current(level) - 1e-4), current, blocks.PRODUCTION_LEVELS)
    values = blocks.parameters(figures)
    fitted = blocks.correction(values)

    inputs = np.linspace(-0.4, 0.4, 9)
    codes = model.mean_code(model.half_frequency(values, -inputs / 2), model.half_frequency(values, inputs / 2))
    assert model.correct(codes, fitted) * model.FULL_SCALE_V == pytest.approx(inputs, abs=2e-3)
    assert fitted.a3 < 0


def sampler_capture(threshold_one, threshold_zero):
    """Return a flip-flop capture on the bench's ramp, deciding with hysteresis."""
    times, values = blocks.sampler_ramp()
    time = np.arange(0, (times[-1] + 4) * 1e-9, 20e-12)
    differential = np.interp(time, np.array(times) * 1e-9, values)
    clock = np.where(((time * 1e9 - 2.0) % 4.0) < 2.0, VDD, 0.0)
    q = np.zeros_like(time)
    state = False
    for edge in np.arange(2.0, times[-1], 4.0):
        level = np.interp(edge * 1e-9, time, differential)
        state = level > (threshold_one if state else threshold_zero)
        q[time >= edge * 1e-9 + 0.5e-9] = VDD if state else 0.0
    return {"time": time, "clk_p": clock, "q": q, "plus_source": 0.4 + differential / 2,
            "minus_source": 0.4 - differential / 2}


@pytest.mark.parametrize("after_one, after_zero", [(-0.5e-3, 1.2e-3), (1.2e-3, -0.5e-3)])
def test_sampler_thresholds_in_both_orders(after_one, after_zero):
    step = 2 * blocks.SAMPLER_RAMP_V / blocks.SAMPLER_RAMP_CLOCKS

    found = blocks.sampler_thresholds(sampler_capture(after_one, after_zero), VDD)

    assert found == pytest.approx((after_one, after_zero), abs=step)


def test_sampler_threshold_out_of_range_fails():
    with pytest.raises(sim.SimulationError, match="outside"):
        blocks.sampler_thresholds(sampler_capture(0.01, 0.01), VDD)


def test_missing_or_garbled_block_capture_fails(tmp_path):
    with pytest.raises(CaptureError, match="not found"):
        read_capture(tmp_path / "model_corner.txt", required=blocks.RING_VECTORS + ("ivi",))
    garbled = tmp_path / "model_corner.txt"
    garbled.write_text("time ph0 ivi\n0 0.1 1e-4\n1e-12 0.2 nan\n")
    with pytest.raises(CaptureError):
        read_capture(garbled, required=("ph0", "ivi"))
    partial = tmp_path / "partial.txt"
    partial.write_text("time ph0\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(CaptureError, match="no column"):
        read_capture(partial, required=blocks.RING_VECTORS + ("ivi",))
