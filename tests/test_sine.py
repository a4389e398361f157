import importlib.util
import pathlib
import sys

import numpy as np
import pytest

from twinsar.metrics import RecordError
from twinsar.words import Word

sys.path.insert(0, "benches")
SPEC = importlib.util.spec_from_file_location("sine_post", pathlib.Path("benches/sine_post.py"))
sine_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sine_post)

VDD = 1.2
STEP = 5e-12


def table(gate_delays):
    """A ramp input of 10 V/us and each channel's top-plate gate rising gate_delays[channel] after samp falls
    at 100 ns (channel 0) and 200 ns (channel 1)."""
    time = np.arange(0, 300e-9, STEP)
    columns = {"time": time, "vinp": 0.6 + 5e6 * time, "vinn": 0.6 - 5e6 * time}
    for channel, (fall, delay) in enumerate(zip((100e-9, 200e-9), gate_delays)):
        gate = np.zeros_like(time)
        if delay is not None:
            gate[time >= fall + delay] = VDD
        columns[f"gtop{channel}"] = gate
    return columns


def word(channel, sampled_at):
    return Word(sampled_at + 9.5 / 60e6, channel, 256, sampled_at, 0.0, False)


@pytest.mark.parametrize("delays", [(300e-12, 500e-12), (500e-12, 300e-12)])
def test_the_input_is_read_at_each_channel_gate_edge(delays):
    words = [word(0, 100e-9), word(1, 200e-9)]
    values = sine_post.sampled_inputs(table(delays), words, VDD)
    expected = [10e6 * (100e-9 + delays[0]), 10e6 * (200e-9 + delays[1])]
    assert values == pytest.approx(expected, abs=10e6 * 2 * STEP)


def test_a_missing_gate_edge_fails():
    with pytest.raises(RecordError):
        sine_post.sampled_inputs(table((300e-12, None)), [word(0, 100e-9), word(1, 200e-9)], VDD)


def test_an_ideal_quantizer_of_a_coherent_sine_reaches_nine_bits():
    phase = 2 * np.pi * 15 * np.arange(32) / 32
    codes = [sine_post.ideal_code(0.4 * 10 ** (-1 / 20) * np.sin(value + 0.3)) for value in phase]
    assert sine_post.sinad(codes)["sndr_db"] == pytest.approx(6.02 * 9 + 1.76 - 1.0, abs=2.0)
