#!/usr/bin/env python3
"""Sampled THD of the sampler bench: DAC level of each code plus the held residual over a."""

import math
import os
import pathlib
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from twinsar.metrics import RecordError, analyse, read_column  # noqa: E402
import gen_sampler_stimulus as stimulus  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = pathlib.Path(folder) / "sampler_residual.txt"
    try:
        residual = read_column(path, 1, stimulus.SAMPLES)
        gain = read_column(path, 2, stimulus.SAMPLES)
    except RecordError as error:
        print(error, file=sys.stderr)
        return 1
    a = float(gain[0])
    if not (math.isfinite(a) and 0.5 < a <= 1.0):
        print(f"{path}: gain a = {a} is outside 0.5 to 1", file=sys.stderr)
        return 1

    # sampled differential input, volts
    sampled = [level + value / a for level, value in zip(stimulus.levels(), residual)]
    cycles = round(stimulus.FREQUENCY * stimulus.SAMPLES * stimulus.PERIOD)
    figures = analyse(sampled, stimulus.SAMPLES, cycles, n_harmonics=5)
    print(f"thd_dbc = {figures['thd_dbc']:.2f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"residual_max_lsb = {max(abs(residual)) / a / stimulus.LSB:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
