"""Words, wake-up error, analog power and top-plate range of the whole-circuit run."""

import os
import sys

sys.path.insert(0, os.getcwd())

from twinsar.metrics import RecordError  # noqa: E402
from twinsar.words import (decode, ideal_code, read_table, staircase_error, top_plate_range,  # noqa: E402
                           wake_error, window_average)

WORDS = 16
PERIOD = 1 / 60e6
TOP_PLATES = ["topp0", "topn0", "topp1", "topn1"]
POWERS = ["p_vdd", "p_vrefp", "p_vrefn"]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "words.txt"), TOP_PLATES + POWERS)

    # WORDS
    words = decode(table, vdd, PERIOD)
    for number, word in enumerate(words):
        print(f"word {number:2d}: channel {word.channel} code {word.code:3d} ideal {ideal_code(word.vin):3d} "
              f"vin {word.vin * 1e3:8.3f} mV sampled {word.sampled_at * 1e9:8.2f} ns")
    if len(words) != WORDS:
        raise RecordError(f"{len(words)} words, {WORDS} expected")
    channels = [word.channel for word in words]
    if channels != [number % 2 for number in range(WORDS)]:
        raise RecordError(f"channels {channels} do not alternate from channel 0")
    print(f"words = {len(words)}")
    print(f"code_error_lsb = {staircase_error(words)}")
    print(f"samp_glitches = {sum(word.samp_glitch for word in words)}")

    # WAKE-UP
    print(f"wake_error_lsb = {wake_error(words)}")

    # POWER
    # Channel 1's first and last sampling edges are 14 conversions apart: seven whole frames of each channel.
    start, stop = words[1].sampled_at, words[WORDS - 1].sampled_at
    if abs((stop - start) / PERIOD - 6 * (WORDS - 2)) > 0.5:
        raise RecordError(f"power window of {(stop - start) / PERIOD:.2f} cycles, {6 * (WORDS - 2)} expected")
    # A reference that sinks current still costs its buffer that power, so each term counts by its magnitude.
    parts = {name: abs(window_average(table, name, start, stop)) * 1e3 for name in POWERS}
    print(f"words_in_window = {sum(start <= word.time <= stop for word in words)}")
    print(f"vdd_mw = {parts['p_vdd']:.5f}")
    print(f"vrefp_mw = {parts['p_vrefp']:.5f}")
    print(f"vrefn_mw = {parts['p_vrefn']:.5f}")
    print(f"power_mw = {sum(parts.values()):.5f}")

    # TOP-PLATE COMMON MODE DURING DECISIONS
    lowest, highest = top_plate_range(table, words, PERIOD)
    print(f"topcm_min_v = {lowest:.4f}")
    print(f"topcm_max_v = {highest:.4f}")

    # MODEL AGREEMENT
    # The real-number model's codes for the same sampled inputs are compared here once the model exists.


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError) as error:
        sys.exit(f"top_post: {error}")
