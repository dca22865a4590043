"""Model plot helpers"""

import json

import numpy as np
import pytest

from bucketphase import blocks, model, plots, sim


def linear_parameters(cubic=0.0):
    # a ring whose frequency follows the pin, with an optional cubic term
    return model.Parameters(vi_terms=(1.0, -1.0, 0.0, cubic), ring_terms=(131e6, 300e6, 0.0, 0.0),
                            lag_inputs_v=(-1.0, 1.0), lag_deg=(90.0, 90.0), swing_v=1.0,
                            threshold_one_v=0.0, threshold_zero_v=0.0, noise_density_v2hz=0.0)


def test_a_straight_transfer_has_no_error_either_side():
    production = linear_parameters()
    codes = model.mean_code(model.half_frequency(production, -0.2), model.half_frequency(production, 0.2))
    fitted = model.Correction(gain=codes, a2=0.0, a3=0.0)

    _, before, after = plots.transfer_errors(production, fitted)

    assert np.max(np.abs(before)) < 1e-9
    assert np.max(np.abs(after)) < 1e-9


def test_the_correction_removes_a_cubic_that_shows_before_it():
    production = linear_parameters(cubic=-2.0)
    inputs = np.linspace(-0.4, 0.4, 21)
    codes = model.mean_code(model.half_frequency(production, -inputs / 2), model.half_frequency(production, inputs / 2))
    fitted = model.fit_correction(inputs, codes)

    _, before, after = plots.transfer_errors(production, fitted)

    assert np.max(np.abs(before)) > 0.5
    assert np.max(np.abs(after)) < 0.1 * np.max(np.abs(before))


def test_a_model_run_reads_back(tmp_path):
    values = linear_parameters()
    path = tmp_path / blocks.RUN_FILE
    checks = [{"level": 0.4, "frequency": 190e6}, {"level": -0.4, "frequency": 60e6}]
    blocks.write_run(path, values, values, model.Correction(16.0, 0.01, -0.1), checks)

    read_values, production, fitted, read_checks = blocks.read_run(path)

    assert read_values == values and production == values
    assert fitted.gain == 16.0 and fitted.a3 == -0.1
    assert read_checks == [(0.4, 190e6), (-0.4, 60e6)]


def test_a_missing_or_garbled_model_run_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="missing or garbled"):
        blocks.read_run(tmp_path / blocks.RUN_FILE)
    (tmp_path / blocks.RUN_FILE).write_text(json.dumps({"parameters": {"vi_terms": [1, 2]}}))
    with pytest.raises(sim.SimulationError, match="missing or garbled"):
        blocks.read_run(tmp_path / blocks.RUN_FILE)
