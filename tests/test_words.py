import numpy as np
import pytest

from twinsar.metrics import RecordError
from twinsar.words import (COLUMNS, LSB, Word, at_instants, code_centre, decode, held_differentials, ideal_code,
                           read_table, sampling_delays, staircase_error, disturbance, top_plate_range, wake_error,
                           window_average)

VDD = 1.2
PERIOD = 1 / 60e6
STEP = 0.1e-9


def waveforms(codes, channels, glitch=None, unknown=None):
    """A clean table: each word sampled 9.5 periods before its strobe."""
    time = np.arange(0, (len(codes) * 6 + 20) * PERIOD, STEP)
    table = {name: np.zeros_like(time) for name in COLUMNS[1:]}
    table["time"] = time
    vin = np.zeros_like(time)
    for number, (code, channel) in enumerate(zip(codes, channels)):
        start = (6 * number + 1) * PERIOD
        track = (time >= start + 0.5 * PERIOD) & (time < start + 2.5 * PERIOD)
        table[f"samp{channel}"][track] = VDD
        vin[(time >= start) & (time < start + 6 * PERIOD)] = code_centre(code)
        strobe = (time >= start + 12 * PERIOD) & (time < start + 13 * PERIOD)
        table["dvalid"][strobe] = VDD
        table["dch"][strobe] = VDD * channel
        for bit in range(9):
            table[f"dout{bit}"][strobe] = VDD * ((code >> bit) & 1)
        if glitch == number:
            table[f"samp{channel}"][(time > start + 6 * PERIOD) & (time < start + 6.5 * PERIOD)] = VDD
        if unknown == number:
            table["dout4"][strobe] = VDD / 2
    table["vinp"] = 0.6 + vin / 2
    table["vinn"] = 0.6 - vin / 2
    return table


def write(path, table, names=COLUMNS):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_ideal_code_edges():
    assert ideal_code(0.0) == 256
    assert ideal_code(-1e-9) == 255
    assert ideal_code(0.4 - 1e-9) == 511
    assert ideal_code(-0.4) == 0
    assert ideal_code(5.0) == 511 and ideal_code(-5.0) == 0
    for code in (0, 1, 17, 255, 256, 400, 511):
        assert ideal_code(code_centre(code)) == code
    assert code_centre(256) == pytest.approx(LSB / 2)


def test_words_decode_with_channel_and_sampled_input(tmp_path):
    codes, channels = [16, 48, 300, 511, 0], [0, 1, 0, 1, 0]
    write(tmp_path / "words.txt", waveforms(codes, channels))
    words = decode(read_table(tmp_path / "words.txt"), VDD, PERIOD)
    assert [word.code for word in words] == codes
    assert [word.channel for word in words] == channels
    assert [ideal_code(word.vin) for word in words] == codes
    assert not any(word.samp_glitch for word in words)


def test_bit_order_is_msb_first():
    words = decode(waveforms([0b100000001, 0b000000010], [0, 1]), VDD, PERIOD)
    assert [word.code for word in words] == [257, 2]


def test_samp_rising_during_decisions_is_flagged():
    words = decode(waveforms([10, 20, 30], [0, 1, 0], glitch=1), VDD, PERIOD)
    assert [word.samp_glitch for word in words] == [False, True, False]


def test_unknown_bit_fails():
    with pytest.raises(RecordError, match="dout4 is unknown"):
        decode(waveforms([10, 20], [0, 1], unknown=1), VDD, PERIOD)


def test_missing_column_fails(tmp_path):
    write(tmp_path / "words.txt", waveforms([10], [0]), names=COLUMNS[:-1])
    with pytest.raises(RecordError, match="no column dout0"):
        read_table(tmp_path / "words.txt")


def test_garbled_table_fails(tmp_path):
    write(tmp_path / "words.txt", waveforms([10], [0]))
    lines = (tmp_path / "words.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "words.txt").write_text("\n".join(lines))
    with pytest.raises(RecordError, match="not numeric"):
        read_table(tmp_path / "words.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError):
        read_table(tmp_path / "none.txt")


def word(channel, code, vin=0.0):
    return Word(0.0, channel, code, 0.0, vin, False)


@pytest.mark.parametrize("first, second", [(3, 1), (1, 3)])
def test_staircase_error_takes_the_worst_word_in_either_order(first, second):
    words = [word(0, 100 + first, code_centre(100)), word(1, 200 - second, code_centre(200))]
    assert staircase_error(words) == max(first, second)


@pytest.mark.parametrize("drift0, drift1", [(2, 5), (5, 2)])
def test_wake_error_takes_the_worse_channel_in_either_order(drift0, drift1):
    words = [word(0, 300 + drift0, code_centre(300)), word(1, 100 - drift1, code_centre(100))]
    for number in range(3):
        words.append(word(0, 200, code_centre(200)))
        words.append(word(1, 400, code_centre(400)))
    words += [word(0, 300, code_centre(300)), word(1, 100, code_centre(100))]
    assert wake_error(words) == max(drift0, drift1)


def test_wake_error_compares_only_the_same_input():
    words = [word(0, 300, code_centre(300)), word(1, 100, code_centre(100)),
             word(0, 302, code_centre(302)), word(1, 100, code_centre(100)),
             word(0, 301, code_centre(300) + LSB / 16), word(1, 101, code_centre(100))]
    assert wake_error(words) == 1


def test_wake_error_needs_the_first_input_again():
    words = [word(0, 300, code_centre(300)), word(1, 100, code_centre(100)),
             word(0, 300, code_centre(300)), word(1, 100, code_centre(101))]
    with pytest.raises(RecordError, match="channel 1 never converts its first input again"):
        wake_error(words)
    with pytest.raises(RecordError, match="channel 1 gave no word"):
        wake_error(words[::2])
    with pytest.raises(RecordError):
        staircase_error([])


def ramp_table(slope=2.0):
    time = np.linspace(0, 1e-6, 1001)
    return {"time": time, "p": slope * time / 1e-6 + 1.0, "flat": np.full_like(time, 0.25)}


def test_window_average_of_known_signals():
    table = ramp_table()
    assert window_average(table, "flat", 0.1e-6, 0.9e-6) == pytest.approx(0.25)
    # a ramp from 1 to 3 over the record: its mean over 0.2 to 0.4 us is 1.6
    assert window_average(table, "p", 0.2e-6, 0.4e-6) == pytest.approx(1.6)
    assert window_average(table, "p", 0.2e-6 + 3e-10, 0.4e-6 + 3e-10) == pytest.approx(1.6006)


def test_window_average_weights_uneven_steps_by_time():
    time = np.array([0.0, 1e-9, 2e-9, 10e-9])
    table = {"time": time, "p": np.array([0.0, 0.0, 1.0, 1.0])}
    assert window_average(table, "p", 0.0, 10e-9) == pytest.approx((0.5 + 8.0) / 10)


def test_window_outside_the_record_fails():
    with pytest.raises(RecordError, match="outside the record"):
        window_average(ramp_table(), "p", 0.5e-6, 1.5e-6)
    with pytest.raises(RecordError):
        window_average(ramp_table(), "p", 0.6e-6, 0.5e-6)


@pytest.mark.parametrize("low, high", [(0.78, 0.86), (0.86, 0.78)])
def test_top_plate_range_covers_both_channels_in_either_order(low, high):
    time = np.arange(0, 40 * PERIOD, STEP)
    table = {"time": time}
    for channel, level in ((0, low), (1, high)):
        table[f"topp{channel}"] = np.full_like(time, level + 0.01)
        table[f"topn{channel}"] = np.full_like(time, level - 0.01)
    # a spike while channel 0 tracks, outside its decisions, is not counted
    table["topp0"][(time > 1 * PERIOD) & (time < 2 * PERIOD)] = 2.0
    words = [Word(0.0, 0, 0, 3 * PERIOD, 0.0, False), Word(0.0, 1, 0, 9 * PERIOD, 0.0, False)]
    assert top_plate_range(table, words, PERIOD) == pytest.approx((min(low, high), max(low, high)))


def test_top_plate_range_reads_the_decisions_only():
    time = np.arange(0, 40 * PERIOD, STEP)
    table = {"time": time, "topp0": np.full_like(time, 0.8), "topn0": np.full_like(time, 0.8)}
    table["topn0"][(time > 8 * PERIOD) & (time < 8.2 * PERIOD)] = 0.6
    words = [Word(0.0, 0, 0, 3 * PERIOD, 0.0, False)]
    assert top_plate_range(table, words, PERIOD) == pytest.approx((0.7, 0.8))
    late = [Word(0.0, 0, 0, 30 * PERIOD, 0.0, False)]
    assert top_plate_range(table, late, PERIOD) == pytest.approx((0.8, 0.8))


def test_missing_extra_column_fails(tmp_path):
    write(tmp_path / "words.txt", waveforms([10], [0]))
    with pytest.raises(RecordError, match="no column p_vdd"):
        read_table(tmp_path / "words.txt", ["p_vdd"])


def test_disturbance_reads_the_largest_move_after_the_start():
    time = np.arange(0, 20e-9, STEP)
    table = {"time": time, "topp1": np.full_like(time, 0.80), "topn1": np.full_like(time, 0.79)}
    table["topp1"][(time > 5e-9) & (time < 6e-9)] = 0.803
    table["topn1"][(time > 7e-9) & (time < 7.5e-9)] = 0.785
    assert disturbance(table, 1, 4e-9, 4e-9) == pytest.approx(0.005)
    assert disturbance(table, 1, 4e-9, 2e-9) == pytest.approx(0.003)
    assert disturbance(table, 1, 10e-9, 3e-9) == pytest.approx(0.0)
    with pytest.raises(RecordError, match="outside the record"):
        disturbance(table, 1, 19e-9, 3e-9)


def test_words_read_at_the_gate_edge_with_the_slope_there():
    codes, channels = [300, 100], [0, 1]
    table = waveforms(codes, channels)
    time = table["time"]
    # a ramp of 10 V/us through the sampled input, read at the gate edge 400 ps after samp falls, 300 ps after CLK
    table["clk"] = np.zeros_like(time)
    for channel in (0, 1):
        table[f"gtop{channel}"] = np.zeros_like(time)
    ramp = np.zeros_like(time)
    for number, (code, channel) in enumerate(zip(codes, channels)):
        fall = (6 * number + 3.5) * PERIOD
        table["clk"][(time > fall - 0.3e-9 - PERIOD / 2) & (time < fall - 0.3e-9)] = VDD
        table[f"gtop{channel}"][(time > fall + 0.4e-9) & (time < fall + 6 * PERIOD)] = VDD
        window = (time >= (6 * number + 1) * PERIOD) & (time < (6 * number + 7) * PERIOD)
        ramp[window] = 10e6 * (time[window] - fall - 0.4e-9)
    table["vinp"] = table["vinp"] + ramp / 2
    table["vinn"] = table["vinn"] - ramp / 2
    words = decode(table, VDD, PERIOD, instant="gate")
    assert [word.code for word in words] == codes
    for word, code in zip(words, codes):
        assert word.vin == pytest.approx(code_centre(code), abs=0.2e-3)
        assert word.slope == pytest.approx(10e6, rel=0.05)
        assert word.sampled_at - word.clock_edge == pytest.approx(0.7e-9, abs=0.15e-9)
    held = decode(table, VDD, PERIOD)
    assert all(abs(word.vin - code_centre(code)) > 3e-3 for word, code in zip(held, codes))


def test_gate_edge_needs_its_columns():
    with pytest.raises(RecordError, match="no column clk, gtop0, gtop1"):
        decode(waveforms([10], [0]), VDD, PERIOD, instant="gate")


def held_run(delays, gain=-0.8, offset=2e-3, count=16):
    """Words alternating between channels on pieces of input of unlike slopes, both signs; each channel's top
    plates hold gain x the input at its gate edge less its delay, plus an offset, from the gate edge on."""
    time = np.arange(0, (count + 1) * 100e-9, 5e-12)
    pins = np.zeros_like(time)
    tops = {name: np.zeros_like(time) for name in ("topp0", "topn0", "topp1", "topn1")}
    words = []
    for number in range(count):
        channel = number % 2
        gate = (number + 0.5) * 100e-9
        level = 0.35 * np.sin(1.3 * number)
        slope = (2 + (5 * number) % 9) * 1e6 * (-1) ** (number // 2)
        window = (time >= gate - 30e-9) & (time < gate + 30e-9)
        pins[window] = level + slope * (time[window] - gate)
        held = offset + gain * (level - slope * delays[channel])
        after = (time >= gate) & (time < gate + 30e-9)
        tops[f"topp{channel}"][after] = 0.5 + held / 2
        tops[f"topn{channel}"][after] = 0.5 - held / 2
        words.append(Word(gate + 9 * PERIOD, channel, 0, gate, level, False, slope, gate - 0.3e-9))
    return {"time": time, "vinp": 0.6 + pins / 2, "vinn": 0.6 - pins / 2, **tops}, words


@pytest.mark.parametrize("delays", [(150e-12, 320e-12), (320e-12, 150e-12)])
def test_sampling_instants_measured_from_the_held_charge_in_either_order(delays):
    table, words = held_run(delays)
    instants = sampling_delays(table, words, PERIOD)
    assert [instant.delay for instant in instants] == pytest.approx(list(delays), abs=2e-12)
    assert [instant.gain for instant in instants] == pytest.approx([-0.8, -0.8], rel=1e-3)
    assert [instant.offset for instant in instants] == pytest.approx([2e-3, 2e-3], abs=1e-5)
    assert all(instant.residual < 0.01 * LSB for instant in instants)
    read, _ = at_instants(table, words, PERIOD)
    for word, moved in zip(words, read):
        assert moved.sampled_at == pytest.approx(word.sampled_at - delays[word.channel], abs=2e-12)
        assert moved.vin == pytest.approx(word.vin - word.slope * delays[word.channel], abs=0.02 * LSB)
        assert moved.slope == pytest.approx(word.slope, rel=1e-3)


def test_an_instant_after_the_gate_edge_is_found_too():
    table, words = held_run((-100e-12, 50e-12))
    assert [instant.delay for instant in sampling_delays(table, words, PERIOD)] == pytest.approx(
        [-100e-12, 50e-12], abs=2e-12)


def test_held_charge_read_before_the_first_decision():
    table, words = held_run((0.0, 0.0))
    values = held_differentials(table, words, PERIOD)
    assert values[0] == pytest.approx(2e-3 - 0.8 * words[0].vin, abs=1e-9)
    # a step on the top plates after CLK rising edge 3 is not read
    late = table["time"] > words[0].clock_edge + PERIOD / 2
    table["topp0"][late] += 0.1
    assert held_differentials(table, words, PERIOD)[0] == pytest.approx(values[0], abs=1e-9)


@pytest.mark.parametrize("delays", [(1.6e-9, 0.2e-9), (0.2e-9, -0.6e-9)])
def test_an_instant_outside_the_search_fails(delays):
    table, words = held_run(delays)
    with pytest.raises(RecordError, match="edge of the search"):
        sampling_delays(table, words, PERIOD)


def test_held_charge_unlike_an_array_fails():
    table, words = held_run((0.2e-9, 0.2e-9), gain=-0.2)
    with pytest.raises(RecordError, match="array gain"):
        sampling_delays(table, words, PERIOD)


def test_too_few_words_or_a_missing_top_plate_fails():
    table, words = held_run((0.2e-9, 0.2e-9), count=6)
    with pytest.raises(RecordError, match="at least 4"):
        sampling_delays(table, words, PERIOD)
    table, words = held_run((0.2e-9, 0.2e-9))
    del table["topn1"]
    with pytest.raises(RecordError, match="no column topn1"):
        sampling_delays(table, words, PERIOD)


def test_words_without_a_gate_edge_fail():
    table, words = held_run((0.2e-9, 0.2e-9))
    words[3] = Word(words[3].time, 1, 0, words[3].sampled_at, 0.0, False, 1e6, 0.0)
    with pytest.raises(RecordError, match="no gate edge"):
        held_differentials(table, words, PERIOD)
