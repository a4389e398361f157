import math
import pathlib

import numpy as np
import pytest

from twinsar.equalize import equalize
from twinsar.metrics import analyse
from twinsar.model_bench import AMPLITUDE, CYCLES, FREQUENCY, MID, ModelError, build, run_model

IDEAL = pathlib.Path("tests/cases/model_ideal.params")
SINE = [f"+amplitude={AMPLITUDE:.9g}", f"+frequency={FREQUENCY:.9g}"]
WORDS = 4096


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return build(tmp_path_factory.mktemp("model"))


def params_with(tmp_path, **changes):
    """The ideal params file with some values replaced (None drops the line)."""
    lines = []
    for line in IDEAL.read_text().splitlines():
        words = line.split()
        if words and words[0] in changes:
            if changes[words[0]] is not None:
                lines.append(f"{words[0]} {changes[words[0]]}")
        else:
            lines.append(line)
    path = tmp_path / "changed.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_converter_reaches_nine_bits(program, tmp_path):
    rows, _ = run_model(program, IDEAL, 1, tmp_path / "words.txt", WORDS, SINE)
    assert list(rows[:4, 0]) == [0, 1, 0, 1]
    figures = analyse(rows[:, 1] - MID, WORDS, CYCLES, full_scale=256)
    assert figures["sndr_db"] == pytest.approx(6.02 * 9 + 1.76 - 1.0, abs=0.3)


def test_levels_come_back_as_their_ideal_codes(program, tmp_path):
    levels = np.array([0.27421875, -0.27421875, -0.38828125, 0.15078125, -0.0003125, 0.0003125])
    (tmp_path / "levels.txt").write_text("\n".join(f"{level:.9g}" for level in levels) + "\n")
    rows, _ = run_model(program, IDEAL, 1, tmp_path / "words.txt", levels.size, [f"+levels={tmp_path / 'levels.txt'}"])
    ideal = np.clip(np.floor(levels / (0.8 / 512)) + 256, 0, 511)
    assert list(rows[:, 1]) == list(ideal)
    assert list(rows[:, 0]) == [0, 1, 0, 1, 0, 1]


def test_channel_offset_is_an_fs2_spur_that_the_equalizer_removes(program, tmp_path):
    # channel 1 sampled 2 LSB high
    params = params_with(tmp_path, sample_offset_1=2 * 0.8 / 512)
    rows, _ = run_model(program, params, 1, tmp_path / "words.txt", WORDS, SINE)
    values = rows[:, 1] - MID
    raw = analyse(values, WORDS, CYCLES, full_scale=256)
    equalized = analyse(equalize(rows[:, 0], values), WORDS, CYCLES, full_scale=256)
    # an alternating +-1 LSB term: 20 log10(1 / 256) + 3 dB
    assert raw["nyquist_dbfs"] == pytest.approx(20 * math.log10(1 / 256) + 3.01, abs=1.0)
    assert equalized["nyquist_dbfs"] < -90


def test_comparator_noise_lowers_sndr(program, tmp_path):
    params = params_with(tmp_path, noise_0=1e-3, noise_1=1e-3)
    rows, _ = run_model(program, params, 7, tmp_path / "words.txt", WORDS, SINE)
    sndr = analyse(rows[:, 1] - MID, WORDS, CYCLES)["sndr_db"]
    # quantization 0.451 mV and 1 mV of decision noise, rms
    expected = 20 * math.log10(AMPLITUDE / math.sqrt(2) / math.hypot(0.451e-3, 1e-3))
    assert sndr == pytest.approx(expected, abs=1.5)


def test_slow_decisions_count_as_late_and_wrong(program, tmp_path):
    params = params_with(tmp_path, delay_1mv_0=9e-9, delay_1mv_1=9e-9)
    rows, late = run_model(program, params, 1, tmp_path / "words.txt", 64, SINE)
    ideal, _ = run_model(program, IDEAL, 1, tmp_path / "ideal.txt", 64, SINE)
    assert late and all(int(count) > 0 for count in late[0].split("=")[1].split())
    # every decision reads inverted and the search runs away from the input: to 0 above mid scale, 511 below
    assert list(rows[:, 1]) == [0 if code >= 256 else 511 for code in ideal[:, 1]]


def test_a_late_comparator_clock_makes_decisions_late(program, tmp_path):
    rows, late = run_model(program, params_with(tmp_path, cclk_delay_0=3e-9, cclk_delay_1=3e-9), 1,
                           tmp_path / "words.txt", 64, SINE)
    ideal, _ = run_model(program, IDEAL, 1, tmp_path / "ideal.txt", 64, SINE)
    assert list(rows[:, 1]) == list(ideal[:, 1])
    rows, late = run_model(program, params_with(tmp_path, cclk_delay_0=9e-9, cclk_delay_1=9e-9), 1,
                           tmp_path / "words.txt", 64, SINE)
    assert late and all(int(count) > 0 for count in late[0].split("=")[1].split())
    assert list(rows[:, 1]) == [0 if code >= 256 else 511 for code in ideal[:, 1]]


def test_missing_parameter_is_fatal(program, tmp_path):
    params = params_with(tmp_path, skew_1=None)
    with pytest.raises(ModelError, match="skew_1 is not in the params file"):
        run_model(program, params, 1, tmp_path / "words.txt", 16, SINE)


def test_missing_params_file_is_fatal(program, tmp_path):
    with pytest.raises(ModelError, match="cannot open"):
        run_model(program, tmp_path / "none.params", 1, tmp_path / "words.txt", 16, SINE)


def test_ideal_params_file_is_ideal():
    values = dict(line.split() for line in IDEAL.read_text().splitlines() if line and not line.startswith("#"))
    for channel in (0, 1):
        assert float(values[f"gain_{channel}"]) == 1.0
        for bit in range(8):
            assert float(values[f"up_{channel}_{bit}"]) == pytest.approx(0.8 / 512 * 2**bit, rel=1e-12)
            assert float(values[f"dn_{channel}_{bit}"]) == pytest.approx(0.8 / 512 * 2**bit, rel=1e-12)
    others = [name for name in values if not name.startswith(("gain_", "up_", "dn_"))]
    assert len(others) == 20 and all(float(values[name]) == 0.0 for name in others)


def test_moving_levels_are_read_at_each_sampling_edge(program, tmp_path):
    # levels 0.2 LSB beside a transition, each passing through it at 11 V/us, either sign
    lsb = 0.8 / 512
    levels = np.array([0.2, -0.2, -0.2, 0.2, 128.2, -127.8]) * lsb
    slopes = np.array([11e6, -11e6, 11e6, -11e6, 11e6, -11e6])
    path = tmp_path / "levels.txt"
    path.write_text("".join(f"{level:.9g} {slope:.9g}\n" for level, slope in zip(levels, slopes)))
    ideal = list(np.floor(levels / lsb) + 256)
    rows, _ = run_model(program, IDEAL, 1, tmp_path / "words.txt", levels.size, [f"+levels={path}"])
    assert list(rows[:, 1]) == ideal
    # channel 1 samples 40 ps late: at 11 V/us its levels move by 0.28 LSB along their slopes, and words 3 and 5
    # (0.2 LSB above a transition, falling) cross it
    skewed = params_with(tmp_path, skew_1=40e-12)
    rows, _ = run_model(program, skewed, 1, tmp_path / "words.txt", levels.size, [f"+levels={path}"])
    assert list(rows[:, 1]) == ideal[:3] + [ideal[3] - 1, ideal[4], ideal[5] - 1]
