"""Behavioural view against the model"""

import shutil
import subprocess

import numpy as np
import pytest

from bucketphase import model

from test_logic_words import ROOT

SOURCES = ["tests/views/bucketphase_view_tb.sv", "views/bucketphase.sv", "rtl/bucketphase_logic.sv",
           "rtl/bucketphase_ring_decode.sv"]
EDGES = 600
VCM = 0.561


def view_parameters():
    # the view's default terms, with ideal flip-flops and sub-rings in quadrature
    return model.Parameters(
        vi_terms=(1.0, -1.0, 0.0, 0.0),
        ring_terms=(131.466571e6, 365.541667e6, -236.928571e6, -719.166667e6),
        lag_inputs_v=(-1.0, 1.0), lag_deg=(90.0, 90.0), swing_v=1.0,
        threshold_one_v=0.0, threshold_zero_v=0.0, noise_density_v2hz=0.0)


def model_codes(amplitude, cycles, record):
    params = view_parameters()
    source = model.tone(amplitude, record, cycles)
    differential = model.pin_samples(source, EDGES)
    bits = {}
    for ring, sign, start in (("n", -1, model.START_PHASE_N), ("p", 1, model.START_PHASE_P)):
        pin = sign * differential / 2
        phases = model.ring_phases(params, pin, start)[:EDGES]
        bits[ring] = model.sample_bits(params, phases, pin[:, 0])
    return model.logic_codes(bits["n"], bits["p"])


def view_codes(tmp_path, amplitude, cycles, record):
    vvp = tmp_path / "view.vvp"
    subprocess.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-s", "bucketphase_view_tb", "-o", str(vvp)]
                   + [str(ROOT / source) for source in SOURCES], check=True)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+amplitude={amplitude}", f"+cycles={cycles}",
                             f"+record={record}", f"+edges={EDGES}"], check=True, capture_output=True, text=True)
    codes = {}
    for line in result.stdout.splitlines():
        if line.startswith("code "):
            _, edge, code = line.split()
            codes[int(edge)] = int(code)
    if not codes:
        raise AssertionError("the view printed no valid code")
    return codes


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
@pytest.mark.parametrize("amplitude, cycles", [(0.4, 3.0), (0.2, 1.0)])
def test_view_codes_follow_the_model(tmp_path, amplitude, cycles):
    expected = model_codes(amplitude, cycles, 256)
    codes = view_codes(tmp_path, amplitude, cycles, 256)

    edges = np.array(sorted(codes))
    difference = np.array([codes[edge] for edge in edges]) - expected[edges]
    assert edges.size > EDGES - 10
    assert np.max(np.abs(difference)) <= 1
    assert np.mean(difference == 0) >= 0.98
