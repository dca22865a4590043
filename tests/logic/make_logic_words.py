#!/usr/bin/env python3
# Logic testbench words from the model's rings

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bucketphase import model  # noqa: E402

CYCLES = 121000
SEED = 1729
RESET_CYCLES = 4
MIDRUN_RESET = 60000
VALID_EDGE = 6
QUIET_EDGES = 10
BUBBLE_ODDS = 24
OUTPUT = Path(__file__).resolve().parents[1] / "cases" / "logic_words.txt"

# Ring N of the tt ring runs at 27 C in the sign-off run (extracted vi_ring): pin above vcm (V),
# frequency (MHz) and sub-ring lag (deg). A higher pin starves the ring.
PIN_V = (-0.2, -0.1, 0.0, 0.1, 0.2)
RING_MHZ = (189.31, 165.07, 131.26, 93.40, 54.60)
LAG_DEG = (89.98, 89.94, 90.15, 90.00, 90.18)

# Rings with a pin at a rail: the current limit's fast ring and the cut-off ring (overload bench at tt)
RAIL_FAST_MHZ = 216.8
RAIL_SLOW_MHZ = 12.0

# Segments after reset: kind, cycles, setting
SEGMENTS = (
    ("walk", 20000, None),
    ("tone", 20000, (0.4, 976.5625e3)),
    ("tone", 8000, (0.4, model.FS / 64)),
    ("overload", 3000, 1),
    ("tone", 4000, (0.2, 61.03515625e3)),
    ("overload", 3000, -1),
    ("walk", 1996, None),
    # reset asserted here, rings started anew
    ("walk", 20000, None),
    ("tone", 20000, (0.39, 1.953125e6)),
    ("overload", 2000, -1),
    ("tone", 8000, (0.4, 244.140625e3)),
    ("overload", 2000, 1),
    ("walk", 8996, None),
)


def parameters():
    """Return model parameters whose ring N follows the tt ring runs at 27 C."""
    relative = -np.array(PIN_V)
    return model.Parameters(
        vi_terms=(1.0, -1.0, 0.0, 0.0),
        ring_terms=model.fit_ring_terms(1.0 + relative, np.array(RING_MHZ) * 1e6, 1.0),
        lag_inputs_v=PIN_V,
        lag_deg=LAG_DEG,
        swing_v=0.6,
        threshold_one_v=0.5e-3,
        threshold_zero_v=-0.5e-3,
        noise_density_v2hz=0.0,
    )


def pin_frequencies(setting, kind, cycles, rng):
    """Return each ring's pin above vcm for every cycle (N, P), or None where a rail sets the frequency."""
    if kind == "walk":
        walks = []
        for _ in range(2):
            pin = np.empty(cycles)
            value = rng.uniform(-0.2, 0.2)
            for k in range(cycles):
                draw = rng.random()
                if draw < 1 / 4000:
                    value = 0.2 if value < 0 else -0.2
                elif draw < 1 / 1500:
                    value = rng.uniform(-0.2, 0.2)
                else:
                    value = float(np.clip(value + rng.uniform(-0.002, 0.002), -0.2, 0.2))
                pin[k] = value
            walks.append(pin)
        return walks
    amplitude, frequency = setting
    time = (np.arange(cycles) + rng.random()) / model.FS
    differential = amplitude * np.sin(2 * np.pi * frequency * time)
    return [-differential / 2, differential / 2]


def segment_phases(params, kind, setting, cycles, starts, rng):
    """Return the phases (cycles) at every edge of both rings and the pins for their sub-ring lag."""
    if kind == "overload":
        fast, slow = RAIL_FAST_MHZ * 1e6, RAIL_SLOW_MHZ * 1e6
        frequencies = (fast, slow) if setting > 0 else (slow, fast)
        pins = (-0.2, 0.2) if setting > 0 else (0.2, -0.2)
        phases = [start + np.arange(1, cycles + 1) * f / model.FS for start, f in zip(starts, frequencies)]
        return phases, [np.full(cycles, pin) for pin in pins]
    pins = pin_frequencies(setting, kind, cycles, rng)
    phases = []
    for start, pin in zip(starts, pins):
        advance = model.half_frequency(params, pin) / model.FS
        phases.append(start + np.cumsum(advance))
    return phases, pins


def generate(seed=SEED):
    """Return per cycle: rst_n, ring N word, ring P word, expected valid and expected code."""
    rng = np.random.default_rng(seed)
    params = parameters()
    rst_n = np.ones(CYCLES, dtype=bool)
    rst_n[:RESET_CYCLES] = False
    rst_n[MIDRUN_RESET:MIDRUN_RESET + RESET_CYCLES] = False

    # phases and sampler words, segment by segment
    words = {"n": [np.zeros((RESET_CYCLES, model.PAIRS), dtype=bool)],
             "p": [np.zeros((RESET_CYCLES, model.PAIRS), dtype=bool)]}
    starts = list(rng.random(2))
    for index, (kind, cycles, setting) in enumerate(SEGMENTS):
        if index == 7:
            reset_words = np.zeros((RESET_CYCLES, model.PAIRS), dtype=bool)
            words["n"].append(reset_words)
            words["p"].append(reset_words)
            starts = list(rng.random(2))
        phases, pins = segment_phases(params, kind, setting, cycles, starts, rng)
        for ring, ring_phases, pin in zip("np", phases, pins):
            words[ring].append(model.sample_bits(params, ring_phases, pin))
        starts = [ring_phases[-1] for ring_phases in phases]
    words = {ring: np.concatenate(parts) for ring, parts in words.items()}
    if words["n"].shape[0] != CYCLES:
        raise ValueError(f"segments give {words['n'].shape[0]} cycles, need {CYCLES}")

    # rising edges since reset was released, in the middle of the cycle before the first edge counted
    edges = np.zeros(CYCLES, dtype=int)
    for k in range(1, CYCLES):
        edges[k] = edges[k - 1] + 1 if rst_n[k - 1] and rst_n[k] else 0

    # single wrong bits away from reset
    for k in np.flatnonzero((edges >= QUIET_EDGES) & (rng.integers(0, BUBBLE_ODDS, CYCLES) == 0)):
        ring = "np"[rng.integers(0, 2)]
        words[ring][k, rng.integers(0, model.PAIRS)] ^= True

    # expected outputs after the rising edge of each cycle
    codes = model.logic_codes(words["n"], words["p"])
    valid = rst_n & (edges >= VALID_EDGE)
    return rst_n, words["n"], words["p"], valid, codes


def pack(rst_n, word_n, word_p, valid, code):
    """Return one memory word: rst_n, q_n[13:0], q_p[13:0], valid, code[5:0]."""
    value = int(rst_n)
    for word in (word_n, word_p):
        for bit in reversed(word):
            value = value << 1 | int(bit)
    value = value << 1 | int(valid)
    return value << 6 | (int(code) & 0x3F)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)

    print(f"make_logic_words: {CYCLES} cycles, seed {SEED}", flush=True)
    rst_n, word_n, word_p, valid, codes = generate()
    lines = ["// Generated by tests/logic/make_logic_words.py from the behavioural model's rings and logic;",
             "// edit the generator, not this file. One cycle a line: rst_n, q_n[13:0], q_p[13:0], valid, code[5:0]."]
    lines += [f"{pack(*fields):09x}" for fields in zip(rst_n, word_n, word_p, valid, codes)]
    arguments.out.write_text("\n".join(lines) + "\n")
    print(f"make_logic_words: wrote {arguments.out}, {int(valid.sum())} valid codes from {codes.min()} to {codes.max()}",
          flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
