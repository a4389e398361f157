"""Words of the whole-circuit staircase run against the codes of their sampled inputs."""

import os
import sys

sys.path.insert(0, os.getcwd())

from twinsar.metrics import RecordError  # noqa: E402
from twinsar.words import decode, ideal_code, read_table, staircase_error  # noqa: E402

WORDS = 16
PERIOD = 1 / 60e6


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "words.txt"))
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


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError) as error:
        sys.exit(f"top_post: {error}")
