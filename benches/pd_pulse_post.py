"""Words before and after a power-down pulse in mid-conversion, or after a long power-down, and the wake-up error
of the last release. Arguments: the words expected before the pulse (0 for a run that starts in power-down) and
after the last release."""

import os
import sys

sys.path.insert(0, os.getcwd())

from twinsar.metrics import RecordError  # noqa: E402
from twinsar.words import decode, ideal_code, read_table, staircase_error, wake_error  # noqa: E402

PERIOD = 1 / 60e6


def main():
    before, after = (int(argument) for argument in sys.argv[1:3])
    vdd = float(os.environ["SIGNOFF_VDD"])
    words = decode(read_table(os.path.join(os.environ["SIGNOFF_DIR"], "words.txt")), vdd, PERIOD)
    for number, word in enumerate(words):
        print(f"word {number:2d}: channel {word.channel} code {word.code:3d} ideal {ideal_code(word.vin):3d} "
              f"vin {word.vin * 1e3:8.3f} mV strobe {word.time * 1e9:8.2f} ns")
    gaps = [later.time - earlier.time for earlier, later in zip(words, words[1:])]
    cut = [number + 1 for number, gap in enumerate(gaps) if gap > 12 * PERIOD]
    if len(words) != before + after or cut != ([before] if before else []):
        raise RecordError(f"{len(words)} words split at {cut}, {before} and {after} expected around the pulse")
    second = words[before:]
    if [word.channel for word in second] != [number % 2 for number in range(after)]:
        raise RecordError("the words after the last release do not alternate from channel 0")
    print(f"words = {len(words)}")
    print(f"code_error_lsb = {staircase_error(words)}")
    print(f"samp_glitches = {sum(word.samp_glitch for word in words)}")
    print(f"wake_error_lsb = {wake_error(second)}")
    if before:
        print(f"pulse_gap_cycles = {max(gaps) / PERIOD:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError, ValueError) as error:
        sys.exit(f"pd_pulse_post: {error}")
