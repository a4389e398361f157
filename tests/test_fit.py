import math

import numpy as np
import pytest

from twinsar import fit
from twinsar.fit import BITS, LSB, FitError

# SYNTHETIC CHANNELS
# Two channels of known, unequal parameters in top-plate volts; each test also swaps them.
CHANNEL_A = {"gain": 0.86, "up_error": 0.004, "dn_error": -0.003, "c0": 1.2e-3, "c1": 0.998, "c2": 2e-3,
             "c3": -0.01, "delay": 0.7e-9, "drift": 0.3e-3}
CHANNEL_B = {"gain": 0.84, "up_error": -0.002, "dn_error": 0.005, "c0": -0.8e-3, "c1": 1.003, "c2": 2e-3,
             "c3": -0.01, "delay": 0.7e-9, "drift": -0.2e-3}


def steps_of(channel):
    """Known up and dn steps, each bit's own error in LSB growing with the bit."""
    up = [channel["gain"] * LSB * 2**bit * (1 + channel["up_error"] * (bit + 1)) for bit in range(BITS)]
    dn = [channel["gain"] * LSB * 2**bit * (1 + channel["dn_error"] * (bit + 1)) for bit in range(BITS)]
    return up, dn


def moves_of(up, dn):
    moves = []
    for members in fit.combinations():
        moves.append(sum(up[int(name[2:])] if name.startswith("up") else -dn[int(name[2:])] for name in members))
    return moves


def front_record(channels):
    """time and both channels' topp - topn at every read time of the front deck."""
    baseline_start, steps, baseline_end, samples = fit.read_times()
    times = sorted({baseline_start, baseline_end, *steps, *samples[0], *samples[1]})
    tops = []
    for number, channel in enumerate(channels):
        up, dn = steps_of(channel)
        dac_gain = fit.dac_gain(up, dn)
        start = -dac_gain * channel["c0"]
        values = {baseline_start: start, baseline_end: start + channel["drift"]}
        for when, move in zip(steps, moves_of(up, dn)):
            values[when] = start + channel["drift"] * (when - baseline_start) / (baseline_end - baseline_start) + move
        for index, when in enumerate(samples[number]):
            x, slope = fit.sine(fit.sample_instant(number, index))
            sampled = channel["c0"] + channel["c1"] * x + channel["c2"] * x**2 + channel["c3"] * x**3
            sampled += channel["delay"] * slope  # shared by both channels, as the fit takes it
            signs = fit.sar_signs(x)
            level = sum(up[BITS - 1 - place] if sign > 0 else -dn[BITS - 1 - place]
                        for place, sign in enumerate(signs))
            values[when] = level - dac_gain * sampled
        tops.append(np.array([values.get(when, 0.0) for when in times]))
    return np.array(times), tops


@pytest.mark.parametrize("order", [(CHANNEL_A, CHANNEL_B), (CHANNEL_B, CHANNEL_A)])
def test_front_figures_return_known_channels(order):
    time, tops = front_record(order)
    figures = fit.front_figures(time, tops)
    for channel, figure in zip(order, figures):
        up, dn = steps_of(channel)
        assert figure["up"] == pytest.approx(up, rel=1e-9)
        assert figure["dn"] == pytest.approx(dn, rel=1e-9)
        assert figure["c0"] == pytest.approx(channel["c0"], abs=1e-7)
        assert figure["c1"] == pytest.approx(channel["c1"], rel=1e-6)
        assert figure["c2"] == pytest.approx(channel["c2"], rel=1e-4)
        assert figure["c3"] == pytest.approx(channel["c3"], rel=1e-4)
        mean_gain = (CHANNEL_A["c1"] + CHANNEL_B["c1"]) / 2
        assert figure["sample_delay"] == pytest.approx(channel["delay"] / mean_gain, rel=1e-6)
        assert figure["drift"] == pytest.approx(channel["drift"], rel=1e-9)


def test_solve_steps_needs_every_slot_and_right_signs():
    up, dn = steps_of(CHANNEL_A)
    with pytest.raises(FitError, match="15 step moves"):
        fit.solve_steps(moves_of(up, dn)[:-1])
    with pytest.raises(FitError, match="wrong way"):
        fit.solve_steps([-move for move in moves_of(up, dn)])


def test_dac_gain_of_an_ideal_array():
    up = [0.9 * LSB * 2**bit for bit in range(BITS)]
    assert fit.dac_gain(up, up) == pytest.approx(0.9)


def test_front_run_that_stops_early_fails():
    time, tops = front_record((CHANNEL_A, CHANNEL_B))
    with pytest.raises(FitError, match="before its last read"):
        fit.front_figures(time[:-3], [top[:-3] for top in tops])


# COMPARATOR

def bisection_lines(offsets, laws):
    """fit_step lines of a 10-step bisection on two comparators with known offsets and delay laws."""
    lines, bounds = [], [[-25e-3, 25e-3], [-25e-3, 25e-3]]
    for step in range(10):
        row = [f"fit_step {step}"]
        for channel in (0, 1):
            middle = sum(bounds[channel]) / 2
            decision = 1.08 if middle > offsets[channel] else -1.08
            delay_1mv, tau = laws[channel]
            delay = delay_1mv + tau * math.log(1e-3 / max(abs(middle - offsets[channel]), 1e-9))
            row.append(f"{middle:.9g} {decision} {delay:.9g}")
            bounds[channel][0 if decision < 0 else 1] = middle
        lines.append(" ".join(row))
    lines.append(f"fit_offset {sum(bounds[0]) / 2:.9g} {sum(bounds[1]) / 2:.9g}")
    return lines


@pytest.mark.parametrize("order", [0, 1])
def test_offset_and_delay_of_both_comparators(order):
    offsets = [2.1e-3, -3.4e-3][::1 if order == 0 else -1]
    laws = [(0.5e-9, 0.15e-9), (0.9e-9, 0.25e-9)][::1 if order == 0 else -1]
    lines = bisection_lines(offsets, laws)
    found = fit.offsets(lines)
    assert found == pytest.approx(offsets, abs=0.05e-3)
    for channel, steps in enumerate(fit.decision_steps(lines)):
        delay_1mv, tau = fit.fit_delay(steps, offsets[channel])
        assert delay_1mv == pytest.approx(laws[channel][0], rel=1e-6)
        assert tau == pytest.approx(laws[channel][1], rel=1e-6)


def test_delay_needs_three_input_sizes():
    lines = bisection_lines([0.0, 0.0], [(0.5e-9, 0.15e-9)] * 2)
    steps = fit.decision_steps(lines)[0][:2]
    with pytest.raises(FitError, match="3 distinct sizes needed"):
        fit.fit_delay(steps, 0.0)


@pytest.mark.parametrize("line", ["fit_offset 1e-3 nan", "fit_offset 1e-3", "fit_offset 1e-3 x", "nothing here"])
def test_unreadable_offset_fails(line):
    with pytest.raises(FitError):
        fit.offsets([line])


def test_offset_outside_the_bracket_fails():
    lines = bisection_lines([30e-3, -1e-3], [(0.3e-9, 35e-12), (0.3e-9, 35e-12)])
    lines.insert(-1, "fit_offset_outside_bracket 0.0249512 25e-3 -0.00102539 -0.000976562")
    with pytest.raises(FitError, match="outside the bisection's bracket"):
        fit.offsets(lines)


# NOISE AND SKEW

def test_ktc_noise_of_the_array():
    # 512 half-units of 2.35 fF over a gain of 0.86, at 85 C
    expected = math.sqrt(2 * 1.380649e-23 * 358.15 / (512 * 2.35e-15 / 0.86)) / 0.86
    assert fit.ktc_noise(2.35e-15, 0.86, 85.0) == pytest.approx(expected)
    assert 80e-6 < expected < 120e-6


def test_noise_lines_are_checked():
    assert fit.noise(["fit_noise 1.5e-4 5.2", "fit_unit_capacitance 2.4e-15"]) == (1.5e-4, 2.4e-15)
    with pytest.raises(FitError, match="out of range"):
        fit.noise(["fit_noise -1e-4 5.2", "fit_unit_capacitance 2.4e-15"])
    with pytest.raises(FitError, match="no fit_unit_capacitance"):
        fit.noise(["fit_noise 1.5e-4 5.2"])


@pytest.mark.parametrize("gates, expected", [((62.5e-9, 62.504e-9), 4e-12), ((62.504e-9, 62.5e-9), -4e-12)])
def test_skew_in_both_orders(gates, expected):
    assert fit.skew([f"fit_gates {gates[0]:.12g} {gates[1]:.12g}"]) == pytest.approx(expected, abs=1e-16)


@pytest.mark.parametrize("edges, expected", [((10e-9, 13.9e-9, 14.1e-9), [3.9e-9, 4.1e-9]),
                                             ((10e-9, 14.1e-9, 13.9e-9), [4.1e-9, 3.9e-9])])
def test_comparator_clock_delays_in_both_orders(edges, expected):
    line = "fit_cclk " + " ".join(f"{edge:.12g}" for edge in edges)
    assert fit.comparator_clock_delays([line]) == pytest.approx(expected, abs=1e-16)


@pytest.mark.parametrize("line", ["fit_cclk 10e-9 9e-9 14e-9", "fit_cclk 10e-9 14e-9", "fit_cclk 1 nan 2", "fit_gates 1 2"])
def test_comparator_clock_delay_lines_are_checked(line):
    with pytest.raises(fit.FitError):
        fit.comparator_clock_delays([line])


# SOURCES

def test_front_sources_code_each_sample_near_balance():
    text = fit.front_sources()
    assert text.count("pwl(") == 2 + 2 * 2 * BITS + 2  # samp, controls, and the inputs' common-mode ramps
    assert "vinp vinp_source vinp_cm sin(0 " in text and "vinn vinn_source vinn_cm sin(0 " in text
    for channel in (0, 1):
        for index in range(fit.SAMPLES):
            x, _ = fit.sine(fit.sample_instant(channel, index))
            signs = fit.sar_signs(x)
            level = sum(sign * 2 ** (BITS - 1 - place) for place, sign in enumerate(signs)) * LSB
            assert abs(x - level) <= LSB


def test_sine_is_coherent_over_both_channels():
    phases = sorted((fit.FREQUENCY * (fit.sample_instant(channel, index) - fit.SINE_START)) % 1
                    for channel in (0, 1) for index in range(fit.SAMPLES))
    assert np.allclose(np.diff(phases), 1 / (2 * fit.SAMPLES), atol=1e-3)
