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
    figures = analyse(coded, size, cycles)
    assert abs(figures["sndr_db"] - exact) < 0.5
    assert abs(figures["sndr_db"] - (6.02 * bits + 1.76 + 20 * math.log10(0.98))) < 0.5
    assert abs(figures["enob"] - (exact - 1.76) / 6.02) < 0.1
    assert figures["signal_bin"] == cycles


@pytest.mark.parametrize("phase", [0.0, 0.7, 2.0])
def test_tone_at_half_the_sample_rate_reads_its_true_level(phase):
    size, cycles = 4096, 2005
    signal = sine(size, cycles, amplitude=100.0)
    offset = 0.5 * (-1.0) ** np.arange(size)  # channel offsets of +-0.5 interleaved
    figures = analyse(signal + offset, size, cycles, full_scale=256.0)
    # the alternating term has power 0.25, the sine 100**2 / 2
    assert figures["nyquist_dbfs"] == pytest.approx(10 * math.log10(0.25 / (256.0**2 / 2)), abs=0.01)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(100 / 256), abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(10 * math.log10(100.0**2 / 2 / 0.25), abs=0.01)
    assert figures["sndr_db"] == pytest.approx(figures["sfdr_db"], abs=0.01)


def test_third_harmonic_is_read_in_dbc():
    size, cycles = 64, 63
    record = sine(size, cycles, 0.3565) + 0.3565 * 10 ** (-50 / 20) * sine(size, 3 * cycles, phase=1.1)
    figures = analyse(record, size, cycles)
    assert figures["thd_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.05)
    assert figures["signal_bin"] == 1


def test_harmonics_past_the_fifth_are_not_distortion():
    size, cycles = 128, 7
    record = sine(size, cycles) + 1e-2 * sine(size, 6 * cycles)
    assert analyse(record, size, cycles)["thd_dbc"] < -200
    assert analyse(record, size, cycles, n_harmonics=6)["thd_dbc"] == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(1.0, 0.25), (0.25, 1.0)])
def test_signal_is_the_larger_tone_in_either_order(first, second):
    size = 256
    record = sine(size, 11, first) + sine(size, 29, second)
    cycles = 11 if first > second else 29
    figures = analyse(record, size, cycles)
    assert figures["signal_bin"] == cycles
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(max(first, second) / min(first, second)), abs=0.01)


def test_signal_away_from_its_cycles_fails():
    record = sine(256, 11) + sine(256, 29, 0.25)
    with pytest.raises(RecordError, match="not in bin 29"):
        analyse(record, 256, 29)


def test_read_column_reads_the_named_column():
    values = read_column(f"{CASES}/record_garbled.txt", 0, 10)
    assert list(values) == list(range(10))


def test_truncated_record_fails():
    with pytest.raises(RecordError, match="40 rows, 64 needed"):
        read_column(f"{CASES}/record_truncated.txt", 1, 64)
    with pytest.raises(RecordError, match="63 samples, 64 expected"):
        analyse(sine(64, 1)[:-1], 64, 1)
    with pytest.raises(RecordError, match="4095 samples, 4096 expected"):
        analyse(sine(4096, 2005)[:-1], 4096, 2005)


def test_length_and_cycles_are_required():
    with pytest.raises(TypeError):
        analyse(sine(64, 1))


def test_non_numeric_record_fails():
    with pytest.raises(RecordError, match="row 18"):
        read_column(f"{CASES}/record_garbled.txt", 1, 64)
    with pytest.raises(RecordError, match="not a number"):
        analyse(["0.1"] * 20 + ["x"] * 44, 64, 1)
    with pytest.raises(RecordError, match="not finite"):
        analyse(np.r_[sine(63, 1), np.nan], 64, 1)


def test_missing_file_fails():
    with pytest.raises(RecordError):
        read_column(f"{CASES}/no_such_record.txt", 1, 64)


def test_incoherent_record_fails():
    with pytest.raises(RecordError, match="not a coherent record"):
        analyse(sine(64, 4), 64, 4)
