"""Plots a whole-circuit staircase run: the differential input with both sampling clocks, and each word."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from twinsar.words import code_centre, decode, ideal_code, read_table  # noqa: E402


def main(table_path, png_path, vdd=1.2, period=1 / 60e6):
    table = read_table(table_path)
    words = decode(table, vdd, period)
    figure, (waves, codes) = plt.subplots(2, 1, figsize=(8, 5.5), dpi=80)

    time = table["time"] * 1e6
    waves.plot(time, (table["vinp"] - table["vinn"]) * 1e3, color="k", label="vinp - vinn (mV)")
    waves.plot(time, table["samp0"] * 100 - 450, color="tab:blue", label="samp0 (scaled)")
    waves.plot(time, table["samp1"] * 100 - 600, color="tab:orange", label="samp1 (scaled)")
    waves.set_xlabel("time (us)")
    waves.set_ylabel("mV")
    waves.legend(loc="upper left", fontsize=8)

    for channel, colour in ((0, "tab:blue"), (1, "tab:orange")):
        mine = [word for word in words if word.channel == channel]
        codes.plot([word.vin * 1e3 for word in mine], [word.code for word in mine], "o", color=colour,
                   label=f"channel {channel} word")
    ideal = [ideal_code(word.vin) for word in words]
    codes.plot([code_centre(code) * 1e3 for code in range(0, 512, 8)], list(range(0, 512, 8)), color="0.6",
               lw=0.8, label="ideal")
    codes.set_xlabel("sampled differential input (mV)")
    codes.set_ylabel("DOUT")
    worst = max(abs(word.code - code) for word, code in zip(words, ideal))
    codes.set_title(f"{len(words)} words, worst error {worst} LSB", fontsize=9)
    codes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
