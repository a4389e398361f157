"""Weight error and settling of every DAC control, and the sampled level, from the dac bench's top plates."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from twinsar.dac import CONTROLS, balance_lsb, measure_slots, step_errors, weight_errors  # noqa: E402
from twinsar.metrics import RecordError  # noqa: E402
from twinsar.words import crossings, read_table  # noqa: E402

PERIOD = 1 / 60e6
SAMPLED_LSB = 64  # the deck's sampled_lsb


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "dac.txt"), ["topp", "topn", "samp"] + CONTROLS,
                       words=False)
    slots = measure_slots(table, vdd, PERIOD / 2)
    lsb = balance_lsb(slots)
    errors, steps = weight_errors(slots), step_errors(slots)
    for slot in slots:
        print(f"{slot.control}: step {slot.step * 1e3:8.3f} mV residual {slot.residual * 1e3:7.3f} mV "
              f"weight error {errors[slot.control]:+.3f} LSB step error {steps[slot.control]:+.3f} LSB "
              f"settle {slot.settle * 1e9:.2f} ns")
    print(f"top_lsb_mv = {lsb * 1e3:.5f}")
    print(f"weight_error_lsb = {max(abs(error) for error in errors.values()):.4f}")
    print(f"step_error_lsb = {max(abs(error) for error in steps.values()):.4f}")
    print(f"settle_ns = {max(slot.settle for slot in slots) * 1e9:.3f}")

    # SAMPLED LEVEL
    # The first sample's top plates hold minus the input times the array's attenuation; they are read 1 ns
    # before the second track starts.
    rises = crossings(table["time"], table["samp"], vdd / 2, rising=True)
    falls = crossings(table["time"], table["samp"], vdd / 2, rising=False)
    first = min(slot.edge for slot in slots)
    if rises.size != 2 or falls.size != 2 or not rises[0] < falls[0] < rises[1] < falls[1] < first:
        raise RecordError("samp does not track twice before the first control")
    held = -float(np.interp(rises[1] - 1e-9, table["time"], table["topp"] - table["topn"])) / lsb
    mid = float(np.interp(first - 0.2e-9, table["time"], table["topp"] - table["topn"])) / lsb
    print(f"sampled_lsb = {held:.4f}")
    print(f"sample_error_lsb = {abs(held - SAMPLED_LSB):.4f}")
    print(f"mid_offset_lsb = {abs(mid):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError) as error:
        sys.exit(f"dac_post: {error}")
