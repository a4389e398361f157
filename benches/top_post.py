"""Words, wake-up error, analog power and top-plate range of the whole-circuit run."""

import os
import pathlib
import sys

sys.path.insert(0, os.getcwd())

import numpy as np  # noqa: E402

from twinsar.fit import FitError, fit, params_text  # noqa: E402
from twinsar.levels import INSTANT_ERROR, LEVELS, LSB, margin  # noqa: E402
from twinsar.metrics import RecordError  # noqa: E402
from twinsar.model_bench import ModelError, build, run_model  # noqa: E402
from twinsar.words import (at_instants, decode, ideal_code, local_slope, read_table,  # noqa: E402
                           staircase_error, top_plate_range, wake_error, window_average)

WORDS = 16
PERIOD = 1 / 60e6
TOP_PLATES = ["topp0", "topn0", "topp1", "topn1"]
GATES = ["clk", "gtop0", "gtop1"]
POWERS = ["p_vdd", "p_vrefp", "p_vrefn"]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "words.txt"), TOP_PLATES + POWERS + GATES)

    # WORDS
    # Each word's input is read at its channel's sampling instant, measured in this run: the delay before the
    # top-plate gate edge at which the input pins line up with the charge held on the top plates.
    gates = decode(table, vdd, PERIOD, instant="gate")
    print(f"words = {len(gates)}")
    if len(gates) != WORDS:
        raise RecordError(f"{len(gates)} words, {WORDS} expected")
    words, instants = at_instants(table, gates, PERIOD)
    for number, word in enumerate(words):
        print(f"word {number:2d}: channel {word.channel} code {word.code:3d} ideal {ideal_code(word.vin):3d} "
              f"vin {word.vin * 1e3:8.3f} mV slope {word.slope * 1e-6:+6.2f} V/us sampled "
              f"{word.sampled_at * 1e9:8.3f} ns, {(word.sampled_at - word.clock_edge) * 1e12:5.0f} ps after CLK")
    for channel, instant in enumerate(instants):
        apertures = [word.sampled_at - word.clock_edge for word in words if word.channel == channel]
        print(f"aperture_{channel}_ps = {np.mean(apertures) * 1e12:.1f}")
        print(f"aperture_{channel}_spread_ps = {np.ptp(apertures) * 1e12:.1f}")
        print(f"instant_before_gate_{channel}_ps = {instant.delay * 1e12:.1f}")
        print(f"array_gain_{channel} = {abs(instant.gain):.4f}")
        print(f"held_residual_{channel}_lsb = {instant.residual / LSB:.3f}")
    # each level's distance from its decision's threshold at the measured instant, and what is left of it
    # after an instant error of INSTANT_ERROR at the word's slope
    shifts, margins, spares = [], [], []
    for number, (word, (level, bit, _)) in enumerate(zip(words, LEVELS)):
        shifts.append(abs(word.vin / LSB - level))
        margins.append(margin(word.vin / LSB, level, bit))
        spares.append(margins[-1] - abs(word.slope) * INSTANT_ERROR / LSB)
        print(f"word {number:2d}: level {level:+8.2f} LSB, bit {bit} margin {margins[-1]:+.3f} LSB, "
              f"{spares[-1]:+.3f} after {INSTANT_ERROR * 1e12:.0f} ps")
    print(f"level_shift_lsb = {max(shifts):.3f}")
    print(f"level_margin_lsb = {min(margins):.3f}")
    print(f"level_margin_after_instant_lsb = {min(spares):.3f}")
    print(f"max_slope_v_per_us = {max(abs(word.slope) for word in words) * 1e-6:.2f}")
    channels = [word.channel for word in words]
    if channels != [number % 2 for number in range(WORDS)]:
        raise RecordError(f"channels {channels} do not alternate from channel 0")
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
    print(f"model_diff_lsb = {model_difference(table, words)}")


def run_header(folder):
    """The run's header: the lines of its run.sp above the deck's first .include of cells.spice.

    Stand-in for a tool defect: a deck's post gets SIGNOFF_HEADER in its environment, but for a deck bench
    that file does not exist; signoff writes the same lines at the top of run.sp (pending: tool_post_header)."""
    lines = []
    for line in (folder / "run.sp").read_text().splitlines():
        if line.split()[:2] == [".include", "cells.spice"]:
            break
        lines.append(line)
    else:
        raise RecordError(f"{folder / 'run.sp'} has no .include cells.spice")
    if not any(line.startswith(".lib") for line in lines) or not any(line.startswith(".temp") for line in lines):
        raise RecordError(f"{folder / 'run.sp'}: no model or temperature lines above .include cells.spice")
    path = folder / "model_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def quiet_fit(folder, name):
    """The model fitted at this run's corner, its noise terms at zero, written to `name` in the run's folder;
    returns the file and the fit's CPU seconds per deck."""
    header = os.environ.get("SIGNOFF_HEADER", "")
    if not os.path.isfile(header):
        header = run_header(folder)
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not os.path.isfile(netlist):
        netlist = folder / "cells.spice"
    params, _, cpu = fit(folder / "model_fit", header, netlist, float(os.environ["SIGNOFF_TEMP"]))
    for parameter in list(params):
        if parameter.startswith(("noise_", "ktc_")):
            params[parameter] = 0.0
    path = folder / name
    path.write_text(params_text(params, "twinsar model fitted at this corner, noise terms at zero"))
    return path, cpu


def model_difference(table, words):
    """Worst code difference of the model, fitted at this corner, on the words' inputs in the same order.

    The model samples channel 0 at its clock edge and channel 1 its fitted skew later, so each word's input
    goes to it as read channel 0's mean aperture after the word's CLK edge, with its slope there. The transient
    has no noise, so the model runs here with its noise terms at zero."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        params_path, cpu = quiet_fit(folder, "model_agreement.params")
        levels = folder / "model_levels.txt"
        aperture = np.mean([word.sampled_at - word.clock_edge for word in words if word.channel == 0])
        differential = table["vinp"] - table["vinn"]
        inputs = []
        for word in words:
            when = word.clock_edge + aperture
            inputs.append(f"{np.interp(when, table['time'], differential):.9g} "
                          f"{local_slope(table['time'], differential, when):.9g}\n")
        levels.write_text("".join(inputs))
        rows, _ = run_model(build(folder), params_path, 1, folder / "model_words.txt", len(words),
                            [f"+levels={levels}"])
    except (FitError, ModelError) as error:
        raise RecordError(f"model agreement: {error}") from None
    worst = 0
    for number, (word, (channel, code)) in enumerate(zip(words, rows)):
        if channel != word.channel:
            raise RecordError(f"model word {number} is from channel {channel}, the circuit's from {word.channel}")
        print(f"word {number:2d}: circuit {word.code:3d} model {code:3d}")
        worst = max(worst, abs(int(code) - word.code))
    for name, seconds in cpu.items():
        print(f"model_fit_{name}_cpu_s = {seconds:.1f}")
    return worst


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError) as error:
        sys.exit(f"top_post: {error}")
