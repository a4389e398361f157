"""Model bench: fit at the run's corner and sample, a coherent sine through the model, equalizer, FFT."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np

from twinsar.equalize import Equalizer
from twinsar.fit import LSB, FitError, fit, params_text
from twinsar.metrics import RecordError, analyse

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "model_bench.sv", ROOT / "model" / "twinsar_model.sv", ROOT / "rtl" / "twinsar_ctrl.sv"]

# RECORD
WORDS = 4096
CYCLES = 2005
SAMPLE_RATE = 10e6
FREQUENCY = CYCLES / WORDS * SAMPLE_RATE
FULL_SCALE_LSB = 256                          # a full-scale sine's amplitude, 0.4 V differential
AMPLITUDE = 0.4 * 10 ** (-1 / 20)             # -1 dBFS
MID = 255.5                                   # code D is centred at (D - 255.5) LSB


class ModelError(RuntimeError):
    """A model run that failed or gave a record that cannot be read."""


def build(folder):
    """Compiles the model, the real controller and the bench with Icarus."""
    target = pathlib.Path(folder) / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def run_model(program, params, seed, out, words, stimulus):
    """Runs the compiled bench; `stimulus` is a list of plusargs. Returns the words as (channel, code) rows."""
    out = pathlib.Path(out)
    if out.exists():
        out.unlink()
    command = ["vvp", "-n", str(program), f"+params={params}", f"+seed={seed}", f"+words={words}", f"+out={out}",
               *stimulus]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelError(f"the model run failed:\n{log}")
    try:
        rows = np.loadtxt(out, dtype=int, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{out}: {error}") from None
    if rows.shape != (words, 2):
        raise ModelError(f"{out}: {rows.shape[0]} words, {words} expected")
    late = [line for line in log.splitlines() if line.startswith("late_decisions")]
    return rows, late


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        return f"model_bench: {error.args[0]} is not set"

    # FIT
    try:
        params, extra, cpu = fit(folder / "fit", header, netlist, temperature)
    except FitError as error:
        return f"model_bench: {error}"
    params_path = folder / "model.params"
    params_path.write_text(params_text(params, f"twinsar model parameters at {corner}, seed {seed}, "
                                                "written by twinsar/fit.py"))

    # MODEL
    try:
        program = build(folder)
        rows, late = run_model(program, params_path, seed + 1, folder / "model_words.txt", 2 * WORDS,
                               [f"+amplitude={AMPLITUDE:.9g}", f"+frequency={FREQUENCY:.9g}"])
        # The equalizer reads its means from the first record and corrects the second, which is measured:
        # read from the record it corrects, the channel means would match exactly and hide the spur.
        channels, values = rows[:, 0], rows[:, 1] - MID
        equalizer = Equalizer(channels[:WORDS], values[:WORDS])
        channels, values = channels[WORDS:], values[WORDS:]
        raw = analyse(values, WORDS, CYCLES, full_scale=FULL_SCALE_LSB)
        figures = analyse(equalizer.apply(channels, values), WORDS, CYCLES, full_scale=FULL_SCALE_LSB)
    except (ModelError, RecordError) as error:
        return f"model_bench: {error}"

    # FIGURES
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"offset_spur_dbfs = {figures['nyquist_dbfs']:.2f}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"thd_dbc = {figures['thd_dbc']:.2f}")
    print(f"enob = {figures['enob']:.3f}")
    print(f"signal_dbfs = {figures['signal_dbfs']:.3f}")
    print(f"sndr_unequalized_db = {raw['sndr_db']:.3f}")
    print(f"offset_spur_unequalized_dbfs = {raw['nyquist_dbfs']:.2f}")
    for line in late:
        print(f"note: {line}")

    # NOISE TERMS
    # Referred to the input. The comparator's noise is an estimate from .noise at the operating point, kT/C an
    # estimate from the array's capacitance over the fitted gain; both names say so.
    gains = [params[f"gain_{channel}"] for channel in (0, 1)]
    print(f"quantization_noise_mv = {LSB / math.sqrt(12) * 1e3:.4f}")
    print(f"comparator_noise_estimate_mv = {extra['comparator_noise'] / min(gains) * 1e3:.4f}")
    print(f"ktc_noise_estimate_mv = {max(params['ktc_0'], params['ktc_1']) * 1e3:.4f}")
    for channel in (0, 1):
        print(f"top_plate_gain_{channel} = {gains[channel]:.5f}")
        print(f"comparator_offset_{channel}_mv = {params[f'offset_{channel}'] / gains[channel] * 1e3:.4f}")
        print(f"sample_offset_{channel}_mv = {params[f'sample_offset_{channel}'] * 1e3:.4f}")
        print(f"decision_delay_1mv_{channel}_ns = {params[f'delay_1mv_{channel}'] * 1e9:.4f}")
        print(f"decision_tau_{channel}_ps = {params[f'tau_{channel}'] * 1e12:.2f}")
        print(f"comparator_clock_delay_{channel}_ns = {params[f'cclk_delay_{channel}'] * 1e9:.4f}")
        steps = [params[f"{kind}_{channel}_{bit}"] / gains[channel] / LSB - 2**bit
                 for kind in ("up", "dn") for bit in range(8)]
        print(f"step_error_{channel}_lsb = {max(map(abs, steps)):.4f}")
    print(f"skew_ps = {params['skew_1'] * 1e12:.3f}")
    hd3 = abs(params["d3_0"]) * AMPLITUDE**2 / 4
    print(f"sampled_hd3_fit_dbc = {20 * math.log10(max(hd3, 1e-12)):.2f}")
    for name, seconds in cpu.items():
        print(f"fit_{name}_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
