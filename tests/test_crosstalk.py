import numpy as np
import pytest

from twinsar.crosstalk import (DECISIONS, FRAMES, LAST_EDGE, LSB, PERIOD, PRETRACK, VICTIM_LSB, edge, errors,
                               frame_controls, include_text, input_points, worst)
from twinsar.levels import ideal_sar
from twinsar.metrics import RecordError

VDD = 1.2
GAIN = 0.86
STEP = 20e-12
PREAMP_GAIN = -5.0
PREAMP_TAU = 0.5e-9


def bench(additive=None, gain_change=None, skip_clock=None, gain=GAIN, preamp_gain=PREAMP_GAIN):
    """Both channels' comparator clocks, top plates holding each ideal residue of each frame's input times the
    array's gain, and a first-order preamplifier behind them. In a victim frame the top plates carry
    additive[(channel, decision)] LSB more, and the preamplifier's gain changes by gain_change[(channel,
    decision)] (a fraction), from half a period before that decision."""
    time = np.arange(edge(PRETRACK - 2), edge(LAST_EDGE + 1), STEP)
    table = {"time": time}
    for channel in (0, 1):
        clock = np.zeros_like(time)
        differential = np.zeros_like(time)
        factor = np.ones_like(time)
        for index, (own, start, x_lsb, role) in enumerate(FRAMES):
            if own != channel:
                continue
            differential[time >= edge(start, falling=True)] = 0.0
            for decision, residue in enumerate(ideal_sar(x_lsb).residues):
                rise = edge(start + 3 + decision) + 0.2e-9
                if (index, decision) != skip_clock:
                    clock[(time >= rise) & (time < rise + PERIOD / 2)] = VDD
                settle = (time >= rise - PERIOD / 2)
                extra = (additive or {}).get((channel, decision), 0.0) if role == "victim" else 0.0
                change = (gain_change or {}).get((channel, decision), 0.0) if role == "victim" else 0.0
                differential[settle] = (residue + extra) * gain * LSB
                factor[settle] = 1 + change
        output = np.zeros_like(time)
        decay = np.exp(-STEP / PREAMP_TAU)
        for index in range(1, time.size):
            output[index] = decay * output[index - 1] + (1 - decay) * preamp_gain * factor[index] * differential[index]
        table |= {f"topp{channel}": 0.8 + differential / 2, f"topn{channel}": 0.8 - differential / 2,
                  f"cclk{channel}": clock, f"prep{channel}": 0.9 + output / 2, f"pren{channel}": 0.9 - output / 2}
    return table


def test_quiet_frames_give_no_error_and_both_gains():
    figures = errors(bench(), VDD)
    for channel in (0, 1):
        figure = figures[channel]
        assert figure["top"].shape == figure["preamp"].shape == (2, DECISIONS)
        assert np.max(np.abs(figure["top"])) < 1e-6
        assert np.max(np.abs(figure["preamp"])) < 1e-3
        assert worst(figure["additive"]) < 1e-3
        assert figure["gain"] == pytest.approx(GAIN, rel=1e-3)
        assert figure["preamp_gain"] == pytest.approx(PREAMP_GAIN, rel=1e-2)
        # 228.5: bits 5 to 0 judged; 255.5: bits 4 to 0 (bit 5 at 31.5 LSB is not)
        assert list(figure["judged"][0]) == [False] * 3 + [True] * 6
        assert list(figure["judged"][1]) == [False] * 4 + [True] * 5
        # bits 4, 3, 1 and 0 paired with residues of both signs; bit 2 (0.5 and 3.5 LSB) and bit 5 judged whole
        paired = np.isfinite(figure["gain_change"])
        assert list(paired) == [False] * 4 + [True, True, False, True, True]
        assert np.all(np.isfinite(figure["additive"][3:])) and np.all(np.isnan(figure["additive"][:3]))


@pytest.mark.parametrize("channel", [0, 1])
def test_a_gain_change_is_not_read_as_additive(channel):
    # 4 % at bit 4 (-11.5 and +15.5 LSB on channel 0) reads -0.46 and +0.62 LSB as a whole error
    figures = errors(bench(gain_change={(channel, 4): 0.04}), VDD)
    figure = figures[channel]
    assert abs(figure["preamp"][0, 4]) == pytest.approx(0.04 * 11.5, rel=0.05)
    assert figure["gain_change"][4] == pytest.approx(0.04, rel=0.05)
    assert abs(figure["additive"][4]) < 0.01
    assert worst(figures[1 - channel]["additive"]) < 1e-3


@pytest.mark.parametrize("channel, decision, lsb", [(0, 6, 0.3), (1, 6, -0.4), (0, 4, -0.2), (1, 8, 0.5)])
def test_an_additive_disturbance_is_read_whole(channel, decision, lsb):
    figures = errors(bench(additive={(channel, decision): lsb}), VDD)
    figure = figures[channel]
    assert figure["top"][:, decision] == pytest.approx([lsb, lsb], rel=1e-3)
    assert figure["additive"][decision] == pytest.approx(lsb, rel=0.03)
    assert np.isnan(figure["gain_change"][decision]) or abs(figure["gain_change"][decision]) < 0.002
    assert worst(figure["additive"]) == pytest.approx(abs(lsb), rel=0.03)


def test_both_parted_at_once_and_the_unpaired_bit_read_whole():
    figures = errors(bench(additive={(1, 5): 0.25, (1, 3): -0.3}, gain_change={(1, 5): -0.05}), VDD)
    figure = figures[1]
    assert figure["additive"][5] == pytest.approx(0.25, abs=0.02)
    assert figure["gain_change"][5] == pytest.approx(-0.05, abs=0.005)
    assert figure["additive"][3] == pytest.approx(-0.3, rel=0.03)


@pytest.mark.parametrize("channel", [0, 1])
def test_residues_of_one_sign_are_not_extrapolated(channel):
    # bit 2: residues 0.5 and 3.5 LSB; a 4 % gain change reads 0.02 and 0.14 LSB, and the larger is judged
    figures = errors(bench(additive={(channel, 6): 0.1}, gain_change={(channel, 6): 0.04}), VDD)
    figure = figures[channel]
    assert np.isnan(figure["gain_change"][6])
    assert abs(figure["additive"][6]) == pytest.approx(np.max(np.abs(figure["preamp"][:, 6])), rel=1e-9)
    # channel 0's residues are +0.5 and +3.5 LSB, channel 1's -0.5 and -3.5 LSB
    expected = 1.04 * (0.1 + 3.5) - 3.5 if channel == 0 else 1.04 * (0.1 - 0.5) + 0.5
    assert abs(figure["additive"][6]) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_the_worst_channel_in_either_order(first, second):
    figures = errors(bench(additive={(0, 6): first, (1, 6): -second}), VDD)
    assert max(worst(figures[c]["additive"]) for c in (0, 1)) == pytest.approx(max(first, second), rel=0.03)


def test_a_missing_clock_or_column_fails():
    victim = next(index for index, frame in enumerate(FRAMES) if frame[3] == "victim")
    with pytest.raises(RecordError, match="comparator clocks"):
        errors(bench(skip_clock=(victim, 4)), VDD)
    for name in ("topn1", "prep0", "cclk0"):
        table = bench()
        del table[name]
        with pytest.raises(RecordError, match=f"no column {name}"):
            errors(table, VDD)


def test_a_gain_far_from_the_array_or_a_dead_preamplifier_fails():
    with pytest.raises(RecordError, match="array gain"):
        errors(bench(gain=0.2), VDD)
    with pytest.raises(RecordError, match="preamplifier gain"):
        errors(bench(preamp_gain=0.01), VDD)


def test_every_victim_has_a_reference_and_a_partner_sharing_the_upper_bits():
    for channel in (0, 1):
        roles = {(x_lsb, role) for own, _, x_lsb, role in FRAMES if own == channel}
        for x_lsb in VICTIM_LSB[channel]:
            assert (x_lsb, "reference") in roles and (x_lsb, "victim") in roles
        first, second = (ideal_sar(x_lsb).bits for x_lsb in VICTIM_LSB[channel])
        assert first[:4] == second[:4] and first[4] != second[4]
    assert {abs(x) for x in VICTIM_LSB[0]} == {228.5, 255.5} == {abs(x) for x in VICTIM_LSB[1]}


def test_victims_see_the_other_channel_six_cycles_away_on_both_sides_and_references_see_none():
    for own, start, x_lsb, role in FRAMES:
        others = [(other_start, other_x) for other, other_start, other_x, _ in FRAMES if other != own]
        near = [(other_start, other_x) for other_start, other_x in others if abs(other_start - start) < 12]
        if role == "victim":
            assert sorted(other_start - start for other_start, _ in near) == [-6, 6]
            # the other channel's input is full scale of the opposite sign
            assert all(other_x * x_lsb < 0 and abs(other_x) > 220 for _, other_x in near)
        if role == "reference":
            assert not near


def test_frames_follow_an_ideal_sar_and_the_controller_timing():
    changes = frame_controls(12, 228.5)
    bits = ideal_sar(228.5).bits
    assert changes["track"] == [(edge(12), 1), (edge(14), 0)]
    assert changes["cmp_en"] == [(edge(14), 1), (edge(23), 0)]
    for decision, bit in enumerate(bits[:-1]):
        name = f"{'up' if bit else 'dn'}{7 - decision}"
        assert changes[name] == [(edge(15 + decision, falling=True), 1), (edge(24, falling=True), 0)]
    assert len(changes) == 2 + 8


def test_the_input_changes_only_while_neither_channel_tracks_nor_decides():
    tracking = [(edge(start, falling=True), edge(start + 2, falling=True)) for _, start, _, _ in FRAMES]
    points = input_points()
    for when, _ in points[1:]:
        assert not any(begin - 1e-9 < when < end + 1e-9 for begin, end in tracking)
        after_rising = (when - edge(0)) % PERIOD
        assert not 2e-9 < after_rising < 7.5e-9
    # each frame tracks its own input
    for _, start, x_lsb, _ in FRAMES:
        level = [value for when, value in points if when < edge(start, falling=True)][-1]
        assert level == pytest.approx(x_lsb * LSB)


def test_the_include_matches_its_generator():
    with open("benches/crosstalk.inc") as handle:
        assert handle.read() == include_text()


def test_nothing_to_judge_fails():
    with pytest.raises(RecordError):
        worst([np.nan, np.nan])
