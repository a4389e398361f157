"""Channel 1's error at each decision caused by channel 0's events, at its top plates and referred through its
preamplifier, from the crosstalk bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from twinsar.crosstalk import AGGRESSOR_LSB, errors  # noqa: E402
from twinsar.metrics import RecordError  # noqa: E402
from twinsar.words import read_table  # noqa: E402


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "crosstalk.txt"), ["topp1", "topn1", "prep1", "pren1", "cclk1"],
                       words=False)
    figures = errors(table, vdd)
    for kind in ("top", "preamp"):
        for frame, (row, x_lsb) in enumerate(zip(figures[kind], AGGRESSOR_LSB)):
            print(f"{kind}, frame {'bc'[frame]} (channel 0 at {x_lsb:+.1f} LSB): "
                  + " ".join(f"{value:+.3f}" for value in row) + " LSB, bit 8 first")
    print(f"gain = {figures['gain']:.4f}")
    print(f"preamp_gain = {abs(figures['preamp_gain']):.3f}")
    judged = figures["judged"]
    print(f"judged_decisions = {int(np.count_nonzero(judged))}")
    print(f"top_worst_lsb = {np.max(np.abs(figures['top'])):.4f}")
    print(f"limited_worst_lsb = {np.max(np.abs(figures['preamp'][:, ~judged])):.4f}")
    print(f"worst_lsb = {np.max(np.abs(figures['preamp'][:, judged])):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError) as error:
        sys.exit(f"crosstalk_post: {error}")
