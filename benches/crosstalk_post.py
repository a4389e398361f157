"""Each channel's error at each decision caused by the other channel's events, at its top plates and referred
through its preamplifier, with the additive disturbance parted from the gain change, from the crosstalk bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from twinsar.crosstalk import VICTIM_LSB, errors, worst  # noqa: E402
from twinsar.metrics import RecordError  # noqa: E402
from twinsar.words import read_table  # noqa: E402

COLUMNS = [f"{name}{channel}" for channel in (0, 1) for name in ("topp", "topn", "prep", "pren", "cclk")]


def row(values, judged=None):
    cells = []
    for index, value in enumerate(values):
        shown = f"{value:+7.3f}" if np.isfinite(value) else "      -"
        cells.append(shown + ("*" if judged is not None and judged[index] else " "))
    return " ".join(cells)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "crosstalk.txt"), COLUMNS, words=False)
    figures = errors(table, vdd)
    print("bit 8 first; * judged (within 16 LSB of balance)")
    for channel in (0, 1):
        figure = figures[channel]
        for victim, x_lsb in enumerate(VICTIM_LSB[channel]):
            judged = figure["judged"][victim]
            print(f"channel {channel} at {x_lsb:+.1f} LSB, residue:  {row(figure['residue'][victim])}")
            print(f"channel {channel} at {x_lsb:+.1f} LSB, top:      {row(figure['top'][victim], judged)} LSB")
            print(f"channel {channel} at {x_lsb:+.1f} LSB, preamp:   {row(figure['preamp'][victim], judged)} LSB")
        print(f"channel {channel} additive:                 {row(figure['additive'])} LSB")
        print(f"channel {channel} gain change:              {row(100 * figure['gain_change'])} %")
        print(f"gain_{channel} = {figure['gain']:.4f}")
        print(f"preamp_gain_{channel} = {abs(figure['preamp_gain']):.3f}")
        print(f"additive_{channel}_lsb = {worst(figure['additive']):.4f}")
        judged = figure["judged"]
        print(f"whole_{channel}_lsb = {worst(figure['preamp'][judged]):.4f}")
        print(f"gain_change_{channel}_pct = {100 * worst(figure['gain_change']):.2f}")
    print(f"top_worst_lsb = {max(worst(figures[c]['top']) for c in (0, 1)):.4f}")
    print(f"limited_worst_lsb = {max(worst(figures[c]['preamp'][~figures[c]['judged']]) for c in (0, 1)):.4f}")
    print(f"whole_worst_lsb = {max(worst(figures[c]['preamp'][figures[c]['judged']]) for c in (0, 1)):.4f}")
    print(f"worst_lsb = {max(worst(figures[c]['additive']) for c in (0, 1)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError) as error:
        sys.exit(f"crosstalk_post: {error}")
