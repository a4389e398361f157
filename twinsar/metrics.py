"""Spectral figures of a coherently sampled sine record."""

import math

import numpy as np


class RecordError(ValueError):
    """A record that is missing, short or not numeric."""


def read_column(path, column, count):
    """Column `column` of a whitespace table, exactly `count` rows of numbers."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    if len(lines) < count:
        raise RecordError(f"{path}: {len(lines)} rows, {count} needed")
    values = []
    for number, fields in enumerate(lines[:count], 1):
        try:
            value = float(fields[column])
        except (IndexError, ValueError):
            raise RecordError(f"{path}: row {number} has no number in column {column}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: row {number} is {value}")
        values.append(value)
    return np.array(values)


def as_record(record, count):
    """A finite one-dimensional float array of exactly `count` samples."""
    try:
        values = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise RecordError("the record holds a value that is not a number") from None
    if values.ndim != 1 or values.size < 16:
        raise RecordError(f"a record needs at least 16 samples in one dimension, not shape {values.shape}")
    if values.size != count:
        raise RecordError(f"the record has {values.size} samples, {count} expected")
    if not np.all(np.isfinite(values)):
        raise RecordError("the record holds a value that is not finite")
    return values


def fold(bin_index, size):
    """The bin of the first Nyquist zone that a bin aliases to."""
    bin_index %= size
    return size - bin_index if bin_index > size // 2 else bin_index


def spectrum(values):
    """Power of each bin of the first Nyquist zone, a tone's power in the bin it falls in.

    A one-sided spectrum folds each tone's negative-frequency half onto its bin, except at DC and, for an
    even length, at fs/2, which have no mirror: those bins are halved against the others. The interleaving
    offset spur lands at fs/2, so without this it would read 3 dB high.
    """
    size = values.size
    power = 2.0 * np.abs(np.fft.rfft(values - values.mean())) ** 2 / size**2
    power[0] = 0.0
    if size % 2 == 0:
        power[-1] /= 2.0
    return power


def analyse(record, count, cycles, n_harmonics=5, full_scale=None):
    """SNDR, THD, SFDR and ENOB of a coherent, unwindowed record of `count` samples and `cycles` input cycles.

    The signal must be the largest bin and sit where `cycles` folds; harmonics 2..n_harmonics fold into the
    first Nyquist zone. THD is in dBc and negative. With `full_scale` (a sine's full-scale amplitude, in the
    record's unit) the signal and the fs/2 tone are also given in dBFS.
    """
    values = as_record(record, count)
    size = values.size
    if math.gcd(cycles, size) != 1:
        raise RecordError(f"{cycles} cycles are not coprime with {size} samples: not a coherent record")
    power = spectrum(values)
    signal_bin = int(np.argmax(power))
    signal = power[signal_bin]
    if signal <= 0.0:
        raise RecordError("the record has no signal")
    if signal_bin != fold(cycles, size):
        raise RecordError(f"the largest tone is in bin {signal_bin}, not in bin {fold(cycles, size)} of {cycles} cycles")

    harmonic_bins = []
    for order in range(2, n_harmonics + 1):
        place = fold(order * signal_bin, size)
        if place not in (0, signal_bin) and place not in harmonic_bins:
            harmonic_bins.append(place)
    distortion = sum(power[place] for place in harmonic_bins)
    noise_and_distortion = power.sum() - signal
    spurs = power.copy()
    spurs[signal_bin] = 0.0
    floor = np.finfo(float).tiny

    sndr_db = 10.0 * math.log10(signal / max(noise_and_distortion, floor))
    figures = {
        "sndr_db": sndr_db,
        "thd_dbc": 10.0 * math.log10(max(distortion, floor) / signal),
        "sfdr_db": 10.0 * math.log10(signal / max(spurs.max(), floor)),
        "enob": (sndr_db - 1.76) / 6.02,
        "signal_bin": signal_bin,
    }
    if full_scale is not None:
        # a full-scale sine's power is full_scale**2 / 2
        reference = full_scale**2 / 2.0
        nyquist = power[-1] if size % 2 == 0 else 0.0
        figures["signal_dbfs"] = 10.0 * math.log10(signal / reference)
        figures["nyquist_dbfs"] = 10.0 * math.log10(max(nyquist, floor) / reference)
    return figures
