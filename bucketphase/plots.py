"""Plots for the datasheet"""

import sys
from pathlib import Path

import numpy as np

from . import measure, sim


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: code file not found")
    try:
        codes = np.loadtxt(path, dtype=int, ndmin=1)
    except ValueError as error:
        raise ValueError(f"{path}: garbled code file ({error})") from None
    if codes.size == 0:
        raise ValueError(f"{path}: no codes")
    return codes


def spectrum(codes_path, image_path):
    """Plot the code spectrum of a coherent record, band edge marked, and print its figures."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = read_codes(codes_path)
    result = measure.sndr(codes)
    count = codes.size
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    power_db = 10 * np.log10(np.maximum(power / power[result.signal_bin], 1e-12))
    frequency_mhz = np.arange(power.size) * sim.FS / count / 1e6

    # draw the spectrum with the band edge
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency_mhz[1:], power_db[1:], drawstyle="steps-mid", linewidth=0.8)
    axes.axvline(sim.FS / 64 / 1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-100, 5)
    axes.set_title(f"{count} codes, in-band SNDR {result.sndr_db:.1f} dB at tt", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image_path)
    print(f"raw_sndr_db = {result.sndr_db:.2f}")
    print(f"hd3_dbc = {result.hd3_dbc:.2f}")
    print(f"wrote {image_path}")


def main(argv):
    if len(argv) != 3 or argv[0] != "spectrum":
        sim.fail("usage: python3 -m bucketphase.plots spectrum CODES PNG")
    try:
        spectrum(argv[1], argv[2])
    except ValueError as error:
        sim.fail(str(error))


if __name__ == "__main__":
    main(sys.argv[1:])
