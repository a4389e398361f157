"""Each channel's first word after power-down release against its fourth, the eighth conversion overall."""

import os
import sys

sys.path.insert(0, os.getcwd())

from twinsar.metrics import RecordError  # noqa: E402
from twinsar.words import decode, ideal_code, read_table, wake_error  # noqa: E402

PER_CHANNEL = 4
PERIOD = 1 / 60e6


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    words = decode(read_table(os.path.join(os.environ["SIGNOFF_DIR"], "words.txt")), vdd, PERIOD)
    worst = wake_error(words, PER_CHANNEL)
    for channel in (0, 1):
        codes = [word.code for word in words if word.channel == channel]
        print(f"channel {channel}: codes {codes}, ideal {ideal_code(words[0].vin)}")
    first = min(word.sampled_at for word in words)
    print(f"first_sample_ns = {first * 1e9:.2f}")
    print(f"code_error_lsb = {worst}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError) as error:
        sys.exit(f"wake_post: {error}")
