"""Plots for the datasheet"""

import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, model, sim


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


# model plots: input amplitudes (dBFS) of the SNDR sweep and points of the transfer curves
AMPLITUDES_DBFS = (-40, -30, -20, -12, -9, -6, -3, -1)
TRANSFER_POINTS = 41


def transfer_errors(production, fitted, points=TRANSFER_POINTS):
    """Return inputs in full scales and the transfer error in % of full scale before and after correction.

    Both are taken on the mean code of the curves at 27 C and 1.8 V, before correction as the
    code over the fitted gain.
    """
    inputs = np.linspace(-1.0, 1.0, points)
    codes = model.mean_code(model.half_frequency(production, -inputs * model.FULL_SCALE_V / 2),
                            model.half_frequency(production, inputs * model.FULL_SCALE_V / 2))
    before = 100 * (codes / fitted.gain - inputs)
    after = 100 * (model.correct(codes, fitted) - inputs)
    return inputs, before, after


def sndr_sweep(values, fitted, amplitudes_dbfs=AMPLITUDES_DBFS):
    """Return the model's raw and corrected SNDR at each amplitude, -3 dBFS record of the model bench."""
    raw, corrected = [], []
    for dbfs in amplitudes_dbfs:
        amplitude = model.FULL_SCALE_V * 10 ** (dbfs / 20)
        codes = model.convert(values, model.tone(amplitude, blocks.RECORD_CODES, blocks.CORRECTED_CYCLES),
                              blocks.RECORD_CODES)
        band = model.band_bins(codes.size)
        raw.append(measure.sndr(codes, band).sndr_db)
        corrected.append(model.corrected_sndr(codes, fitted, band).sndr_db)
    return np.array(raw), np.array(corrected)


def model_plots(run_folder, image_folder, corner):
    """Draw the model's corrected spectrum, SNDR sweep, ring curve and transfer error from one model run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run_folder, image_folder = Path(run_folder), Path(image_folder)
    values, production, fitted, checks = blocks.read_run(run_folder / blocks.RUN_FILE)
    codes = read_codes(run_folder / "model_codes.txt")

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(image_folder / name)
        plt.close(figure)
        print(f"wrote {image_folder / name}")

    # corrected spectrum of the -3 dBFS record
    band_bins = model.band_bins(codes.size)
    corrected = model.correct(model.band_limited(codes, band_bins), fitted)
    result = measure.sndr(corrected, band_bins)
    power = np.abs(np.fft.rfft(corrected - np.mean(corrected))) ** 2
    power_db = 10 * np.log10(np.maximum(power / power[result.signal_bin], 1e-15))
    frequency_mhz = np.arange(power.size) * sim.FS / codes.size / 1e6
    band = slice(1, band_bins + 1)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency_mhz[band], power_db[band], drawstyle="steps-mid", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-120, 5)
    axes.set_title(f"model at {corner}, corrected, {codes.size} codes, SNDR {result.sndr_db:.1f} dB", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(figure, "model_corrected_spectrum.png")

    def curves(lines, xlabel, ylabel, title):
        figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
        for x, y, style, label in lines:
            axes.plot(x, y, style, label=label)
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.set_title(title, fontsize=9)
        axes.legend(fontsize=8)
        axes.grid(True, linewidth=0.3)
        return figure, axes

    # SNDR against amplitude
    raw, corrected_db = sndr_sweep(values, fitted)
    figure, axes = curves([(AMPLITUDES_DBFS, raw, "o-", "raw"), (AMPLITUDES_DBFS, corrected_db, "s-", "corrected")],
                          "input (dBFS)", "SNDR to fs/64 (dB)", f"model at {corner}, 4096 codes")
    axes.axhline(58, color="grey", linestyle="--", linewidth=0.8)
    save(figure, "model_sndr_amplitude.png")

    # ring frequency against input: transistors and model
    inputs = np.linspace(-model.FULL_SCALE_V, model.FULL_SCALE_V, TRANSFER_POINTS)
    levels, measured = zip(*checks)
    figure, _ = curves([(inputs, model.half_frequency(values, -inputs / 2) / 1e6, "-", "model"),
                                (levels, np.array(measured) / 1e6, "o", "extracted transistors")],
                       "differential input (V)", "ring N frequency (MHz)", f"ring N at {corner}")
    save(figure, "model_ring_frequency.png")

    # transfer error before and after correction
    fractions, before, after = transfer_errors(production, fitted)
    figure, _ = curves([(fractions, before, "-", "before correction"), (fractions, after, "-", "after correction")],
                       "input (full scales)", "error (% of full scale)",
                       f"mean-code transfer at 27 C and 1.8 V, {corner} process")
    save(figure, "model_transfer_error.png")

def main(argv):
    try:
        if len(argv) == 3 and argv[0] == "spectrum":
            spectrum(argv[1], argv[2])
        elif len(argv) == 4 and argv[0] == "model":
            model_plots(argv[1], argv[2], argv[3])
        else:
            sim.fail("usage: python3 -m bucketphase.plots spectrum CODES PNG\n"
                     "       python3 -m bucketphase.plots model RUN_FOLDER IMAGE_FOLDER CORNER")
    except (ValueError, sim.SimulationError) as error:
        sim.fail(str(error))


if __name__ == "__main__":
    main(sys.argv[1:])
