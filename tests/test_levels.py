import math
import re
from pathlib import Path

import pytest

from twinsar.levels import (BEFORE, HALF, INPUT_RISE, LEVELS, LSB, PD_RELEASE, SINE_AMPLITUDE, SINE_FREQUENCY, SUPPLY_RAMP,
                            include_text, input_text, PLACEMENT_LSB, ideal_sar, input_points, margin, piece, required_margin, residue,
                            sampling_edge, slope)

ROOT = Path(__file__).resolve().parents[1]
CHANNELS = (0, 1)
BIT5_DECISION = 3  # bits 8, 7, 6, then bit 5 on rising edge 6 of the frame


def conversions(channel):
    return [(number, ideal_sar(x)) for number, (x, _, _) in enumerate(LEVELS) if number % 2 == channel]


# IDEAL SAR

@pytest.mark.parametrize("x, code", [(0.0, 256), (-1e-9, 255), (0.2, 256), (-0.2, 255), (-127.8, 128),
                                     (128.2, 384), (255.4, 511), (-255.9, 0), (175.5, 431)])
def test_ideal_sar_codes(x, code):
    assert ideal_sar(x).code == code


def test_ideal_sar_residues_follow_the_search():
    conversion = ideal_sar(96.5)  # code 352 = 1 0110 0000
    assert conversion.bits == [1, 0, 1, 1, 0, 0, 0, 0, 0]
    assert conversion.residues == pytest.approx([96.5, -31.5, 32.5, 0.5, -15.5, -7.5, -3.5, -1.5, -0.5])


def test_ideal_sar_bit_order_and_sign():
    low, high = ideal_sar(-255.5), ideal_sar(255.5)
    assert low.bits == [0] * 9 and high.bits == [1] * 9
    assert ideal_sar(-2.5).code == HALF - 3


# LEVEL RULES

def test_sixteen_levels_alternate_and_stay_in_range():
    assert len(LEVELS) == 16
    assert all(-HALF < x < HALF for x, _, _ in LEVELS)
    assert all(reason for _, _, reason in LEVELS)
    assert all(0 <= bit < 9 for _, bit, _ in LEVELS)


@pytest.mark.parametrize("channel", CHANNELS)
def test_every_up_and_dn_bit_switches_both_ways(channel):
    # up[k] follows a one in bit k + 1 and dn[k] a zero; each clears at the next track, so a one and a zero
    # in every bit switch every up and dn line on and off
    bits = [conversion.bits for _, conversion in conversions(channel)]
    for position in range(9):
        assert {word[position] for word in bits} == {0, 1}, f"bit {8 - position} of channel {channel}"


@pytest.mark.parametrize("channel", CHANNELS)
def test_every_decision_has_a_small_residue(channel):
    residues = [conversion.residues for _, conversion in conversions(channel)]
    for position in range(9):
        assert min(abs(word[position]) for word in residues) < 2, f"bit {8 - position} of channel {channel}"


@pytest.mark.parametrize("transition", [128, 256, 384])
def test_levels_near_the_major_transitions(transition):
    assert any(abs(x + HALF - transition) < 1 for x, _, _ in LEVELS)


@pytest.mark.parametrize("channel", CHANNELS)
def test_victim_of_the_other_frame_edge_has_a_small_residue(channel):
    # conversion l decides bit 5 on the edge that starts conversion l + 1, whose DAC returns from the code of
    # conversion l - 1; that code lies in the outer 16 of full scale at least once
    cases = [(number, conversion) for number, conversion in conversions(channel)
             if 1 <= number <= len(LEVELS) - 2 and abs(conversion.residues[BIT5_DECISION]) < 1]
    assert cases
    assert any(abs(ideal_sar(LEVELS[number - 1][0]).code - HALF + 0.5) > 224 for number, _ in cases)


@pytest.mark.parametrize("channel", CHANNELS)
def test_first_level_recurs_later(channel):
    first = LEVELS[channel][0]
    assert any(x == first for x, _, _ in LEVELS[channel + 2::2])


def test_every_level_keeps_its_margin_at_its_slope():
    for number, (x, bit, _) in enumerate(LEVELS):
        assert abs(residue(x, bit)) >= required_margin(slope(number)) + PLACEMENT_LSB - 1e-9, f"level {number}"
        assert abs(residue(x, bit)) < 1, f"level {number}: its decision is no longer near balance"


def test_required_margin_grows_with_slope():
    assert required_margin(0.0) == pytest.approx(0.5)
    assert required_margin(10e6) == pytest.approx(0.5 + 10e6 * 50e-12 / LSB)
    assert required_margin(-10e6) == required_margin(10e6)


@pytest.mark.parametrize("level, bit, expected", [(175.25, 4, 0.75), (-175.25, 4, 0.75), (0.9, 8, 0.9),
                                                  (-0.9, 8, 0.9), (-127.2, 7, 0.8)])
def test_margin_is_measured_on_the_level_side(level, bit, expected):
    assert margin(level, level, bit) == pytest.approx(expected)
    # an input moved towards the threshold loses margin, away from it gains, for either side
    towards = -0.3 if residue(level, bit) > 0 else 0.3
    assert margin(level + towards, level, bit) == pytest.approx(expected - 0.3)
    assert margin(level - towards, level, bit) == pytest.approx(expected + 0.3)


def test_an_input_across_the_threshold_has_a_negative_margin():
    assert margin(-0.1, 0.9, 8) == pytest.approx(-0.1)
    assert margin(0.1, -0.9, 8) == pytest.approx(-0.1)


def test_generated_includes_say_so():
    assert "Generated" in include_text().splitlines()[0]
    assert "Generated" in input_text().splitlines()[0]


def test_bench_include_matches_the_table():
    assert (ROOT / "benches" / "levels.inc").read_text() == include_text()
    assert (ROOT / "benches" / "top_input.inc").read_text() == input_text()


# MOVING INPUT

def test_each_piece_passes_through_its_level_with_its_slope():
    for number, (x, _, _) in enumerate(LEVELS):
        assert piece(number, 0.0) == pytest.approx(x * LSB, abs=1e-12)
        step = 1e-12
        assert (piece(number, step) - piece(number, -step)) / (2 * step) == pytest.approx(slope(number), rel=1e-6)


def test_slopes_alternate_and_reach_the_sine_near_mid_scale():
    greatest = 2 * math.pi * SINE_FREQUENCY * SINE_AMPLITUDE
    signs = [math.copysign(1, slope(number)) for number in range(len(LEVELS))]
    assert signs == [1, -1] * (len(LEVELS) // 2)
    assert all(abs(slope(number)) <= greatest * (1 + 1e-9) for number in range(len(LEVELS)))
    assert max(abs(slope(number)) for number in range(len(LEVELS))) > 0.99 * greatest
    assert greatest == pytest.approx(10.96e6, rel=1e-3)


def test_input_stays_within_full_scale_and_starts_from_zero():
    points = input_points()
    assert points[0] == (0.0, 0.0)
    assert points[1] == (SUPPLY_RAMP, 0.0)
    assert points[2][0] == SUPPLY_RAMP + INPUT_RISE
    assert all(abs(value) <= 0.4 for _, value in points)
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)


def test_input_only_joins_pieces_while_both_channels_hold():
    # channel c tracks from falling edge 0.5 to 2.5 of its frame: 2 periods before each sampling instant
    period = 1 / 60e6
    points = input_points()
    for number in range(1, len(LEVELS)):
        start = sampling_edge(number) - 2 * period
        inside = [value for time, value in points if start - 1e-12 <= time <= sampling_edge(number)]
        assert len(inside) > 30
        assert sampling_edge(number) - BEFORE > sampling_edge(number - 1) + 3e-9


def test_first_frame_follows_the_top_bench_release():
    deck = (ROOT / "benches" / "top.sp").read_text()
    assert re.search(r"^\.param t_pd = 300n$", deck, re.M) and PD_RELEASE == 300e-9
    # the sampling instant of conversion 0 is falling edge 2.5 of the frame 59.25 periods after release
    period = 1 / 60e6
    assert sampling_edge(0) == pytest.approx(PD_RELEASE + 61.75 * period + 100e-12)
