import math

import numpy as np
import pytest

from twinsar.metrics import RecordError, analyse, read_column

CASES = "tests/cases"


def sine(size, cycles, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(size) / size + phase)


def test_quantized_sine_sndr_matches_its_error():
    size, cycles, bits = 4096, 2005, 9
    ideal = sine(size, cycles, amplitude=0.98 * 2 ** (bits - 1))
    coded = np.round(ideal)
    exact = 10 * math.log10(np.mean(ideal**2) / np.mean((coded - ideal) ** 2))
    figures = analyse(coded)
    assert abs(figures["sndr_db"] - exact) < 0.5
    assert abs(figures["sndr_db"] - (6.02 * bits + 1.76 + 20 * math.log10(0.98))) < 0.5
    assert abs(figures["enob"] - (exact - 1.76) / 6.02) < 0.1
    assert figures["signal_bin"] == cycles


def test_third_harmonic_is_read_in_dbc():
    size, cycles = 64, 63
    record = sine(size, cycles, 0.3565) + 0.3565 * 10 ** (-50 / 20) * sine(size, 3 * cycles, phase=1.1)
    figures = analyse(record)
    assert figures["thd_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.05)
    assert figures["signal_bin"] == 1


def test_harmonics_past_the_fifth_are_not_distortion():
    size, cycles = 128, 7
    record = sine(size, cycles) + 1e-2 * sine(size, 6 * cycles)
    assert analyse(record)["thd_dbc"] < -200
    assert analyse(record, n_harmonics=6)["thd_dbc"] == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(1.0, 0.25), (0.25, 1.0)])
def test_signal_is_the_larger_tone_in_either_order(first, second):
    size = 256
    record = sine(size, 11, first) + sine(size, 29, second)
    figures = analyse(record)
    assert figures["signal_bin"] == (11 if first > second else 29)
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(max(first, second) / min(first, second)), abs=0.01)


def test_read_column_reads_the_named_column():
    values = read_column(f"{CASES}/record_garbled.txt", 0, 10)
    assert list(values) == list(range(10))


def test_truncated_record_fails():
    with pytest.raises(RecordError, match="40 rows, 64 needed"):
        read_column(f"{CASES}/record_truncated.txt", 1, 64)
    with pytest.raises(RecordError, match="63 samples, 64 expected"):
        analyse(sine(64, 1)[:-1], count=64)


def test_non_numeric_record_fails():
    with pytest.raises(RecordError, match="row 18"):
        read_column(f"{CASES}/record_garbled.txt", 1, 64)
    with pytest.raises(RecordError):
        analyse(["0.1"] * 20 + ["x"] * 44)
    with pytest.raises(RecordError, match="not finite"):
        analyse(np.r_[sine(63, 1), np.nan])


def test_missing_file_fails():
    with pytest.raises(RecordError):
        read_column(f"{CASES}/no_such_record.txt", 1, 64)


def test_incoherent_record_fails():
    with pytest.raises(RecordError, match="not a coherent record"):
        analyse(sine(64, 4))
