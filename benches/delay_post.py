"""Victim words and their top-plate disturbance on the other channel's frame edge, at one controller delay."""

import os
import sys

sys.path.insert(0, os.getcwd())

from twinsar.metrics import RecordError  # noqa: E402
from twinsar.words import decode, disturbance, ideal_code, read_table, staircase_error  # noqa: E402

PERIOD = 1 / 60e6
WORDS = 5
VICTIMS = (1, 4)
WINDOW = 3e-9


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "words.txt"), ["topp0", "topn0", "topp1", "topn1"])
    words = decode(table, vdd, PERIOD)
    if len(words) != WORDS or [word.channel for word in words] != [number % 2 for number in range(WORDS)]:
        raise RecordError(f"{len(words)} words on channels {[word.channel for word in words]}, {WORDS} alternating expected")
    for number, word in enumerate(words):
        print(f"word {number}: channel {word.channel} code {word.code:3d} ideal {ideal_code(word.vin):3d}")
    print(f"code_error_lsb = {staircase_error(words)}")
    print(f"victim_errors = {sum(words[number].code != ideal_code(words[number].vin) for number in VICTIMS)}")

    # The victim decides bit 6 on rising edge 5 of its frame, alone, and bit 5 on rising edge 6, with the other
    # channel's frame edge; its sampling edge is falling edge 2.5. Each move is read from 0.3 ns before the edge.
    for number in VICTIMS:
        word = words[number]
        alone = disturbance(table, word.channel, word.sampled_at + 2.5 * PERIOD - 0.3e-9, WINDOW)
        shared = disturbance(table, word.channel, word.sampled_at + 3.5 * PERIOD - 0.3e-9, WINDOW)
        print(f"victim{number}_alone_mv = {alone * 1e3:.4f}")
        print(f"victim{number}_frame_edge_mv = {shared * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError) as error:
        sys.exit(f"delay_post: {error}")
