import numpy as np
import pytest

from twinsar.equalize import equalize
from twinsar.metrics import RecordError

SIZE, CYCLES = 4096, 2005
OFFSET_TOLERANCE = 0.05   # LSB
GAIN_TOLERANCE = 2e-3     # relative


def record(first, gains, offsets, quantize=True):
    """An interleaved sine in LSB, the channel of word 0 given by `first`, each channel with its own error."""
    phase = 2 * np.pi * CYCLES * np.arange(SIZE) / SIZE + 0.4
    ideal = 228.0 * np.sin(phase)
    channels = (np.arange(SIZE) + first) % 2
    gain = np.where(channels == 0, gains[0], gains[1])
    offset = np.where(channels == 0, offsets[0], offsets[1])
    words = gain * ideal + offset
    return channels, (np.floor(words) + 0.5 if quantize else words), ideal


@pytest.mark.parametrize("first", [0, 1])
@pytest.mark.parametrize("gains, offsets", [((1.0, 0.97), (0.0, 2.5)), ((0.98, 1.03), (-1.5, 1.0))])
def test_known_offsets_and_gains_come_back(first, gains, offsets):
    channels, words, ideal = record(first, gains, offsets)
    equalized = equalize(channels, words)
    # channel 1's words now follow channel 0's line: gain gains[0], offset offsets[0]
    ones = channels == 1
    fit = np.polyfit(ideal[ones], equalized[ones], 1)
    assert fit[0] == pytest.approx(gains[0], rel=GAIN_TOLERANCE)
    assert fit[1] == pytest.approx(offsets[0], abs=OFFSET_TOLERANCE)
    assert np.array_equal(equalized[~ones], words[~ones])


@pytest.mark.parametrize("first", [0, 1])
def test_output_keeps_fractions(first):
    channels, words, _ = record(first, (1.0, 0.99), (0.0, 0.3))
    equalized = equalize(channels, words)
    assert np.any(np.abs(equalized - np.round(equalized * 2) / 2) > 1e-6)


def test_short_record_fails():
    channels, words, _ = record(0, (1, 1), (0, 0))
    with pytest.raises(RecordError, match="at least 128 needed"):
        equalize(channels[:100], words[:100])


def test_one_channel_record_fails():
    channels, words, _ = record(0, (1, 1), (0, 0))
    with pytest.raises(RecordError, match="one channel"):
        equalize(np.zeros(SIZE), words)


def test_garbled_record_fails():
    channels, words, _ = record(0, (1, 1), (0, 0))
    channels[300] = channels[301]
    with pytest.raises(RecordError, match="do not alternate at word"):
        equalize(channels, words)
    channels[300] = 2
    with pytest.raises(RecordError, match="neither 0 nor 1"):
        equalize(channels, words)
    with pytest.raises(RecordError, match="not a number"):
        equalize(["0", "x"] * 100, words[:200])
    bad = words.copy()
    bad[7] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        equalize((np.arange(SIZE) % 2), bad)
    with pytest.raises(RecordError, match="not one record"):
        equalize(np.arange(SIZE) % 2, words[:-1])


@pytest.mark.parametrize("first", [0, 1])
def test_equalizer_read_on_one_record_applies_to_another(first):
    from twinsar.equalize import Equalizer

    channels, words, ideal = record(first, (1.0, 0.97), (0.0, 2.5))
    equalizer = Equalizer(channels, words)
    later_channels, later_words, later_ideal = record(first, (1.0, 0.97), (0.0, 2.5))
    later_words = later_words[::-1]  # another record: the same sine backwards
    later_ideal = later_ideal[::-1]
    later_channels = later_channels[::-1]
    equalized = equalizer.apply(later_channels, later_words)
    ones = later_channels == 1
    fit = np.polyfit(later_ideal[ones], equalized[ones], 1)
    assert fit[0] == pytest.approx(1.0, rel=GAIN_TOLERANCE)
    assert fit[1] == pytest.approx(0.0, abs=OFFSET_TOLERANCE)
