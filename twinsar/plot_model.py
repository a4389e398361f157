"""Plots the spectrum of a model bench run: the measured record after equalization, in dBFS."""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from twinsar.equalize import Equalizer  # noqa: E402
from twinsar.metrics import analyse, spectrum  # noqa: E402
from twinsar.model_bench import CYCLES, FULL_SCALE_LSB, MID, SAMPLE_RATE, WORDS  # noqa: E402


def main(words_path, png_path, title):
    rows = np.loadtxt(words_path, dtype=int, ndmin=2)
    if rows.shape != (2 * WORDS, 2):
        sys.exit(f"plot_model: {words_path} has {rows.shape[0]} words, {2 * WORDS} expected")
    channels, values = rows[:, 0], rows[:, 1] - MID
    equalized = Equalizer(channels[:WORDS], values[:WORDS]).apply(channels[WORDS:], values[WORDS:])
    figures = analyse(equalized, WORDS, CYCLES, full_scale=FULL_SCALE_LSB)
    power = spectrum(equalized - equalized.mean())
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / (FULL_SCALE_LSB**2 / 2))
    frequency = np.arange(power.size) * SAMPLE_RATE / WORDS / 1e6

    figure, axes = plt.subplots(figsize=(8, 4), dpi=80)
    axes.plot(frequency[1:], dbfs[1:], color="k", linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.grid(True, color="0.85")
    axes.set_title(f"{title}: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB, "
                   f"fs/2 spur {figures['nyquist_dbfs']:.1f} dBFS", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m twinsar.plot_model MODEL_WORDS PNG TITLE")
    main(*sys.argv[1:])
