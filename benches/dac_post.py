"""Weight error and settling of every DAC control, and the sampled level, from the dac bench's top plates."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from twinsar.dac import CONTROLS, measure_steps, side_units, weight_errors  # noqa: E402
from twinsar.metrics import RecordError  # noqa: E402
from twinsar.words import crossings, read_table  # noqa: E402

PERIOD = 1 / 60e6
SAMPLED_LSB = 64  # the deck's sampled_lsb


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "dac.txt"), ["topp", "topn", "samp"] + CONTROLS,
                       words=False)
    # Each control is read just before it falls, one period after it rose.
    steps = measure_steps(table, vdd, PERIOD - 0.5e-9)
    errors = weight_errors(steps)
    plus, minus = side_units(steps)
    for step in steps:
        print(f"{step.control}: p {step.p * 1e3:8.3f} mV n {step.n * 1e3:8.3f} mV error {errors[step.control]:+.3f} LSB "
              f"(p {errors[step.control + '_p']:+.3f}, n {errors[step.control + '_n']:+.3f}) "
              f"settle {step.settle * 1e9:.2f} ns")
    print(f"half_unit_p_mv = {plus * 1e3:.5f}")
    print(f"half_unit_n_mv = {minus * 1e3:.5f}")
    # A side's own step also carries the top plate's voltage-dependent parasitic (comparator gates, switch
    # junctions), which moves in opposite directions on the two sides and cancels in the differential that the
    # comparator decides on. The row holds the differential; the sides are printed.
    print(f"weight_error_lsb = {max(abs(errors[control]) for control in CONTROLS):.4f}")
    print(f"side_error_lsb = {max(abs(error) for error in errors.values()):.4f}")
    print(f"settle_ns = {max(step.settle for step in steps) * 1e9:.3f}")

    # SAMPLED LEVEL
    # The first sample's top plates hold minus the input times the array's attenuation, which the half-unit steps
    # give; they are read 1 ns before the second track starts.
    rises = crossings(table["time"], table["samp"], vdd / 2, rising=True)
    falls = crossings(table["time"], table["samp"], vdd / 2, rising=False)
    if rises.size != 2 or falls.size != 2 or not rises[0] < falls[0] < rises[1] < falls[1] < steps[0].edge:
        raise RecordError("samp does not track twice before the first control")
    held = float(np.interp(rises[1] - 1e-9, table["time"], table["topp"] - table["topn"]))
    mid = float(np.interp(steps[0].edge - 0.2e-9, table["time"], table["topp"] - table["topn"]))
    print(f"sampled_lsb = {-held / (plus + minus):.4f}")
    print(f"sample_error_lsb = {abs(-held / (plus + minus) - SAMPLED_LSB):.4f}")
    print(f"mid_offset_lsb = {abs(mid) / (plus + minus):.4f}")

if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError) as error:
        sys.exit(f"dac_post: {error}")
