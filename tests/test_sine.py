import importlib.util
import pathlib
import sys

import numpy as np
import pytest

from twinsar.metrics import RecordError
from twinsar.words import LSB

sys.path.insert(0, "benches")
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_words import held_run  # noqa: E402
SPEC = importlib.util.spec_from_file_location("sine_post", pathlib.Path("benches/sine_post.py"))
sine_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sine_post)

PERIOD = 1 / 60e6


@pytest.mark.parametrize("delays", [(150e-12, 320e-12), (320e-12, 150e-12)])
def test_the_input_is_read_at_each_channel_measured_instant(delays):
    # the same measurement as the top bench's: the delay before the gate edge that lines the held charge up
    table, words = held_run(delays)
    values, instants = sine_post.sampled_inputs(table, words, PERIOD)
    assert [instant.delay for instant in instants] == pytest.approx(list(delays), abs=2e-12)
    expected = [word.vin - word.slope * delays[word.channel] for word in words]
    assert values == pytest.approx(expected, abs=0.02 * LSB)


def test_a_missing_top_plate_fails():
    table, words = held_run((0.2e-9, 0.2e-9))
    del table["topp0"]
    with pytest.raises(RecordError):
        sine_post.sampled_inputs(table, words, PERIOD)


def test_an_ideal_quantizer_of_a_coherent_sine_reaches_nine_bits():
    phase = 2 * np.pi * 15 * np.arange(32) / 32
    codes = [sine_post.ideal_code(0.4 * 10 ** (-1 / 20) * np.sin(value + 0.3)) for value in phase]
    assert sine_post.sinad(codes)["sndr_db"] == pytest.approx(6.02 * 9 + 1.76 - 1.0, abs=2.0)
