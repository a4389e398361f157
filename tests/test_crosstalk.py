import numpy as np
import pytest

from twinsar.crosstalk import (AGGRESSOR_FRAMES, DECISIONS, LSB, PERIOD, READ_BEFORE, VICTIM_FRAMES, VICTIM_LSB,
                               edge, errors, frame_controls, include_text, input_points)
from twinsar.levels import ideal_sar
from twinsar.metrics import RecordError

VDD = 1.2
GAIN = 0.86
STEP = 10e-12


PREAMP_GAIN = -5.0
PREAMP_TAU = 1e-9


def bench(kicks=None, skip_clock=None, gain=GAIN, preamp_gain=PREAMP_GAIN):
    """Channel 1's comparator clocks, its top plates tracking and then holding each ideal residue of the victim's
    input times the array's gain, and a first-order preamplifier behind them; kicks maps (frame, decision) to a pulse of volts
    on the top plates lasting from 4 ns to 2 ns before that decision's clock."""
    time = np.arange(edge(-6), edge(37), STEP)
    clock = np.zeros_like(time)
    residues = ideal_sar(VICTIM_LSB).residues
    differential = np.zeros_like(time)
    for frame, start in enumerate(VICTIM_FRAMES):
        differential[time >= edge(start, falling=True)] = 0.0  # tracking: top plates at VREFP
        for decision in range(DECISIONS):
            rise = edge(start + 3 + decision) + 0.2e-9
            if (frame, decision) != skip_clock:
                clock[(time >= rise) & (time < rise + PERIOD / 2)] = VDD
            settle = rise - PERIOD / 2
            differential[time >= settle] = residues[decision] * gain * LSB
            kick = (kicks or {}).get((frame, decision), 0.0)
            differential[(time > rise - 4e-9) & (time < rise - 2e-9)] += kick
    output = np.zeros_like(time)
    decay = np.exp(-STEP / PREAMP_TAU)
    for index in range(1, time.size):
        output[index] = decay * output[index - 1] + (1 - decay) * preamp_gain * differential[index]
    return {"time": time, "topp1": 0.8 + differential / 2, "topn1": 0.8 - differential / 2, "cclk1": clock,
            "prep1": 0.9 + output / 2, "pren1": 0.9 - output / 2}


def test_quiet_frames_give_no_error_and_both_gains():
    figures = errors(bench(), VDD)
    assert figures["top"].shape == figures["preamp"].shape == (2, DECISIONS)
    assert np.max(np.abs(figures["top"])) < 1e-6
    assert np.max(np.abs(figures["preamp"])) < 1e-6
    assert figures["gain"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["preamp_gain"] == pytest.approx(PREAMP_GAIN, rel=1e-2)
    # residues 228.5, 100.5, 36.5, 4.5, -11.5, -3.5, 0.5, -1.5, -0.5 LSB: bits 5 to 0 are judged
    assert list(figures["judged"]) == [False] * 3 + [True] * 6


@pytest.mark.parametrize("frame, decision, volts", [(1, 6, 2e-3), (2, 0, -3e-3), (1, 8, -1e-3)])
def test_a_kick_gone_from_the_top_plates_still_reads_through_the_preamplifier(frame, decision, volts):
    figures = errors(bench({(frame, decision): volts}), VDD)
    assert np.max(np.abs(figures["top"])) < 1e-6
    # a 2 ns pulse ending 2 ns before the read, seen through a 1 ns pole
    expected = volts / (GAIN * LSB) * (1 - np.exp(-2)) * np.exp(-(2e-9 - READ_BEFORE) / PREAMP_TAU)
    assert figures["preamp"][frame - 1, decision] == pytest.approx(expected, rel=0.03)
    figures["preamp"][frame - 1, decision] = 0
    assert np.max(np.abs(figures["preamp"])) < 1e-3


def test_a_kick_in_the_reference_frame_reads_with_the_other_sign():
    figures = errors(bench({(0, 3): 2e-3}), VDD)
    assert np.all(figures["preamp"][:, 3] < -0.1)
    assert figures["preamp"][0, 3] == pytest.approx(figures["preamp"][1, 3], rel=1e-3)


def test_a_missing_clock_or_column_fails():
    with pytest.raises(RecordError):
        errors(bench(skip_clock=(1, 4)), VDD)
    for name in ("topn1", "prep1"):
        table = bench()
        del table[name]
        with pytest.raises(RecordError):
            errors(table, VDD)


def test_a_gain_far_from_the_array_or_a_dead_preamplifier_fails():
    with pytest.raises(RecordError):
        errors(bench(gain=0.2), VDD)
    with pytest.raises(RecordError):
        errors(bench(preamp_gain=0.01), VDD)


def test_frames_follow_an_ideal_sar_and_the_controller_timing():
    changes = frame_controls(12, VICTIM_LSB)
    bits = ideal_sar(VICTIM_LSB).bits
    assert changes["track"] == [(edge(12), 1), (edge(14), 0)]
    assert changes["cmp_en"] == [(edge(14), 1), (edge(23), 0)]
    for decision, bit in enumerate(bits[:-1]):
        name = f"{'up' if bit else 'dn'}{7 - decision}"
        assert changes[name] == [(edge(15 + decision, falling=True), 1), (edge(24, falling=True), 0)]
    assert len(changes) == 2 + 8


def test_the_input_changes_only_while_neither_channel_tracks_nor_decides():
    tracking = [(edge(start, falling=True), edge(start + 2, falling=True)) for start in VICTIM_FRAMES + AGGRESSOR_FRAMES]
    for when, _ in input_points()[1:]:
        assert not any(begin - 1e-9 < when < end + 1e-9 for begin, end in tracking)
        # the comparator clocks rise from 3 to 6 ns after a rising edge
        after_rising = (when - edge(0)) % PERIOD
        assert not 2e-9 < after_rising < 7.5e-9


def test_the_include_matches_its_generator():
    with open("benches/crosstalk.inc") as handle:
        assert handle.read() == include_text()
