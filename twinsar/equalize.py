"""Equalizer of the two interleaved channels: offset and gain of channel 1 aligned to channel 0's."""

import numpy as np

from twinsar.metrics import RecordError

MINIMUM_PER_CHANNEL = 64


def _checked(channels, values):
    """Channels and values of an alternating two-channel record, as float arrays."""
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
    return channels, values


class Equalizer:
    """Each channel's mean and mean absolute value about its mean, as read from one record."""

    def __init__(self, channels, values):
        channels, values = _checked(channels, values)
        self.means, self.spreads = [], []
        for channel in (0, 1):
            own = values[channels == channel]
            self.means.append(float(own.mean()))
            self.spreads.append(float(np.abs(own - own.mean()).mean()))
        if min(self.spreads) <= 0.0:
            raise RecordError("a channel's words do not move: no gain to align")

    def apply(self, channels, values):
        """The record with channel 1 moved onto channel 0's mean and mean absolute value.

        The output is fractional (floats): the equalizer keeps the bits that its scaling brings below one LSB."""
        channels, values = _checked(channels, values)
        equalized = values.copy()
        ones = channels == 1
        equalized[ones] = (values[ones] - self.means[1]) * (self.spreads[0] / self.spreads[1]) + self.means[0]
        return equalized


def equalize(channels, values):
    """The record equalized with its own means and mean absolute values."""
    return Equalizer(channels, values).apply(channels, values)
