"""Equalizer of the two interleaved channels: offset and gain of channel 1 aligned to channel 0's."""

import numpy as np

from twinsar.metrics import RecordError

MINIMUM_PER_CHANNEL = 64


def equalize(channels, values):
    """The record with each channel's mean and mean absolute value about its mean set to channel 0's.

    `channels` holds 0 or 1 for each word, alternating; `values` the words in any linear unit. The output is
    fractional (floats): the equalizer keeps the bits that its scaling brings below one LSB.
    """
    try:
        channels = np.asarray(channels, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise RecordError("the record holds a value that is not a number") from None
    if channels.ndim != 1 or values.ndim != 1 or channels.size != values.size:
        raise RecordError(f"channels {channels.shape} and values {values.shape} are not one record")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(channels))):
        raise RecordError("the record holds a value that is not finite")
    if not np.all((channels == 0) | (channels == 1)):
        raise RecordError("a word's channel is neither 0 nor 1")
    if channels.size == 0 or np.all(channels == channels[0]):
        raise RecordError("the record holds one channel only")
    if np.any(channels[1:] == channels[:-1]):
        place = int(np.argmax(channels[1:] == channels[:-1])) + 1
        raise RecordError(f"the channels do not alternate at word {place}")
    if channels.size < 2 * MINIMUM_PER_CHANNEL:
        raise RecordError(f"{channels.size} words, at least {2 * MINIMUM_PER_CHANNEL} needed")

    reference = values[channels == 0]
    other = values[channels == 1]
    mean_0, mean_1 = reference.mean(), other.mean()
    spread_0, spread_1 = np.abs(reference - mean_0).mean(), np.abs(other - mean_1).mean()
    if spread_0 <= 0.0 or spread_1 <= 0.0:
        raise RecordError("a channel's words do not move: no gain to align")
    equalized = values.copy()
    equalized[channels == 1] = (other - mean_1) * (spread_0 / spread_1) + mean_0
    return equalized
