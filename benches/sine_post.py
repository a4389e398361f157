"""SINAD of the whole circuit on a coherent sine against an ideal quantizer of its own sampled inputs, and the
model's words on the same inputs."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from top_post import quiet_fit  # noqa: E402
from twinsar.fit import FitError  # noqa: E402
from twinsar.metrics import RecordError, analyse  # noqa: E402
from twinsar.model_bench import ModelError, build, run_model  # noqa: E402
from twinsar.words import LSB, at_instants, decode, ideal_code, read_table  # noqa: E402

WORDS = 32
CYCLES = 15
PERIOD = 1 / 60e6
GATES = ["clk", "gtop0", "gtop1", "topp0", "topn0", "topp1", "topn1"]


def sampled_inputs(table, words, period):
    """Differential input at each word's sampling instant, measured in this run as the top bench measures it:
    each channel's delay before its top-plate gate edge at which the input pins line up with the charge held on
    the top plates. Returns the inputs and each channel's Instant."""
    read, instants = at_instants(table, words, period)
    return np.array([word.vin for word in read]), instants


def sinad(codes):
    return analyse((np.asarray(codes) - 255.5) * LSB, WORDS, CYCLES, full_scale=0.4)


def model_codes(inputs, channels):
    """The model, fitted at this corner with its noise terms at zero, on the sampled inputs in the same order."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        params_path, _ = quiet_fit(folder, "model_sine.params")
        levels = folder / "model_levels.txt"
        levels.write_text("".join(f"{value:.9g}\n" for value in inputs))
        rows, _ = run_model(build(folder), params_path, 1, folder / "model_words.txt", len(inputs),
                            [f"+levels={levels}"])
    except (FitError, ModelError) as error:
        raise RecordError(f"model: {error}") from None
    if [channel for channel, _ in rows] != list(channels):
        raise RecordError("the model's words do not come from the circuit's channels in the same order")
    return np.array([int(code) for _, code in rows])


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "words.txt"), GATES)
    words = decode(table, vdd, PERIOD, instant="gate")
    if len(words) != WORDS:
        raise RecordError(f"{len(words)} words, {WORDS} expected")
    channels = [word.channel for word in words]
    if channels != [number % 2 for number in range(WORDS)]:
        raise RecordError("the words do not alternate from channel 0")

    inputs, instants = sampled_inputs(table, words, PERIOD)
    for channel, instant in enumerate(instants):
        print(f"instant_before_gate_{channel}_ps = {instant.delay * 1e12:.1f}")
        print(f"held_residual_{channel}_lsb = {instant.residual / LSB:.3f}")
    circuit = np.array([word.code for word in words])
    ideal = np.array([ideal_code(value) for value in inputs])
    model = model_codes(inputs, channels)
    for number, word in enumerate(words):
        print(f"word {number:2d}: channel {word.channel} input {inputs[number] * 1e3:8.3f} mV "
              f"circuit {circuit[number]:3d} ideal {ideal[number]:3d} model {model[number]:3d}")

    measured, reference = sinad(circuit), sinad(ideal)
    print(f"sinad_db = {measured['sndr_db']:.2f}")
    print(f"ideal_sinad_db = {reference['sndr_db']:.2f}")
    print(f"sinad_loss_db = {reference['sndr_db'] - measured['sndr_db']:.2f}")
    print(f"sfdr_db = {measured['sfdr_db']:.2f}")
    for channel in (0, 1):
        own = np.array(channels) == channel
        print(f"ideal_error_ch{channel}_lsb = {np.max(np.abs(circuit[own] - ideal[own]))}")
    print(f"ideal_error_lsb = {np.max(np.abs(circuit - ideal))}")
    print(f"model_diff_lsb = {np.max(np.abs(model - circuit))}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError) as error:
        sys.exit(f"sine_post: {error}")
