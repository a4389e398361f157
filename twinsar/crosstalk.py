"""Stimulus and figures of the crosstalk bench: each channel converts while the other tracks, samples, holds and
moves its DAC at their real times.

Rising edges are counted from the first reference frame (edge 0). Both channels track once together on edges -4
to -2, so that every later track finds its top plates at VREFP, as in steady conversion. Each channel then
converts each of its two victim inputs once alone (reference frames, back to back, so that no event of the other
channel falls in a judged decision), and once while the other channel converts six cycles away on either side,
as the controller runs them (victim frames). Channel 0's victims are +228.5 and +255.5 LSB, channel 1's -228.5 and
-255.5 LSB, so that each sees the other channel's full-scale input of the opposite sign, as a sine near fs/2 does,
and the aggressors' inputs take both signs. The DAC controls follow an ideal SAR of each sampled input rather than
the comparators, so a victim frame differs from its reference frame only by the other channel.

At a decision the preamplifier reads G (r + a + d r), with r the residue, a the additive disturbance and d the
other channel's change of the preamplifier's gain; the two victim inputs of a channel share every bit above bit 4,
so at bits 4, 3, 1 and 0 their residues take both signs (bit 4: -11.5 and +15.5 LSB) on nearly the same DAC, and
the two frames give a and d apart. At bit 2 both residues are positive (0.5 and 3.5 LSB) and bit 5 of the 228.5
LSB victim (4.5 LSB) has no partner within 16 LSB: there the larger whole error is judged.
"""

import sys

import numpy as np

from twinsar.levels import BITS, LSB, ideal_sar
from twinsar.metrics import RecordError

PERIOD = 1 / 60e6
FIRST_EDGE = 22          # clock edge of edge 0; PD falls at 220 ns and the bias settles before edge -4
CONTROL_DELAY = 0.4e-9   # clk to controller output, as through clkbuf, the bridges and d_cosim
EDGE_TIME = 150e-12
INPUT_EDGE = 1e-9
READ_BEFORE = 100e-12    # the top plates and preamplifier are read this long before the comparator clock's mid-swing
PREAMP_LINEAR_LSB = 6    # reference decisions nearer balance than this read the preamplifier's gain
JUDGED_LSB = 16          # decisions nearer balance than this are judged; beyond it the preamplifier limits
PAIRED_LSB = 1           # the two victims' residues at a decision, of opposite signs, differ by at least this

VICTIM_LSB = {0: (228.5, 255.5), 1: (-228.5, -255.5)}
# (channel, first rising edge, input in LSB, role): references alone, then both channels six cycles apart
FRAMES = [
    (1, 0, -228.5, "reference"),
    (0, 12, 228.5, "reference"),
    (1, 24, -255.5, "reference"),
    (0, 36, 255.5, "reference"),
    (1, 48, -228.5, "aggressor"),
    (0, 54, 228.5, "victim"),
    (1, 60, -228.5, "victim"),
    (0, 66, 255.5, "victim"),
    (1, 72, -255.5, "victim"),
    (0, 78, 228.5, "aggressor"),
]
PRETRACK = -4
LAST_EDGE = 84           # the last victim's last decision is on edge 83
DECISIONS = BITS


def edge(number, falling=False):
    """Time of the mid-swing of a clock edge, counted from edge 0 (the clock source's 200 ps edges)."""
    return PERIOD / 4 + (FIRST_EDGE + number + (0.5 if falling else 0)) * PERIOD + 100e-12


def control(name, changes, vdd_name="vdd"):
    """A pwl source and its 1 kohm output resistance; changes are (time, level 0 or 1), time ascending."""
    points = ["0 0"]
    level = 0
    for time, new in changes:
        if new == level:
            continue
        start = time + CONTROL_DELAY
        points.append(f"{start:.6e} {'{' + vdd_name + '}' if level else 0}")
        points.append(f"{start + EDGE_TIME:.6e} {'{' + vdd_name + '}' if new else 0}")
        level = new
    lines = [f"v{name} {name}_src 0 pwl({points[0]}"]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    lines.append(f"r{name} {name}_src {name} 1k")
    return lines


def frame_controls(start, x_lsb):
    """track, cmp_en and every up and dn change of one frame starting at rising edge `start`, as the
    controller makes them: track on edges 0 to 2, cmp_en 2 to 11, the DAC move for decision i on falling
    edge 3.5 + i, every DAC control cleared on falling edge 12.5 by the next track."""
    conversion = ideal_sar(x_lsb)
    changes = {"track": [(edge(start), 1), (edge(start + 2), 0)],
               "cmp_en": [(edge(start + 2), 1), (edge(start + 11), 0)]}
    for decision, bit in enumerate(conversion.bits[:-1]):
        name = f"{'up' if bit else 'dn'}{BITS - 2 - decision}"
        changes[name] = [(edge(start + 3 + decision, falling=True), 1), (edge(start + 12, falling=True), 0)]
    return changes


def channel_changes(frames):
    """Every control's changes over a channel's frames (start edge, input in LSB), in time order."""
    merged = {}
    for start, x_lsb in frames:
        for name, changes in frame_controls(start, x_lsb).items():
            merged.setdefault(name, []).extend(changes)
    return {name: sorted(changes) for name, changes in merged.items()}


def pretrack_changes():
    return {"track": [(edge(PRETRACK), 1), (edge(PRETRACK + 2), 0)]}


def input_points():
    """Differential input (V) against time, each frame's input while it tracks. Each change starts 1 ns after
    falling edge 3.5 of the frame before, when neither channel tracks and no comparator decides, and takes
    INPUT_EDGE: a faster step couples through the open input switches onto the held top plates of both channels."""
    frames = sorted(FRAMES, key=lambda frame: frame[1])
    points = [(edge(PRETRACK - 2), frames[0][2] * LSB)]
    for before, frame in zip(frames, frames[1:]):
        points.append((edge(before[1] + 3, falling=True) + 1e-9, frame[2] * LSB))
    return points


def include_text():
    lines = ["* Generated by `python3 -m twinsar.crosstalk > benches/crosstalk.inc`; edit twinsar/crosstalk.py",
             f".param t_end = {edge(LAST_EDGE) - 2e-9:.6e}", ""]

    # INPUT
    # Both sides ramp with VDD over 200 ns from 0 V, so neither input rises above VDD.
    first = input_points()[0][1]
    for side, sign in (("vinp", 1), ("vinn", -1)):
        points = [f"0 0 200n {{vcm{sign * first / 2:+.6f}}}"]
        level = first
        for time, x in input_points()[1:]:
            points.append(f"{time:.6e} {{vcm{sign * level / 2:+.6f}}} {time + INPUT_EDGE:.6e} {{vcm{sign * x / 2:+.6f}}}")
            level = x
        lines.append(f"v{side} {side}_src 0 pwl({points[0]}")
        lines += [f"+ {point}" for point in points[1:]]
        lines[-1] += ")"
    lines.append("")

    # CONTROLS
    for channel in (0, 1):
        changes = channel_changes((start, x_lsb) for own, start, x_lsb, _ in FRAMES if own == channel)
        changes["track"] = sorted(changes["track"] + pretrack_changes()["track"])
        nets = {"track": f"track{channel}", "cmp_en": f"cmp_en{channel}"}
        nets |= {f"{kind}{bit}": f"{kind}{channel}_{bit}" for kind in ("up", "dn") for bit in range(BITS - 2, -1, -1)}
        for key, net in nets.items():
            lines += control(net, changes.get(key, []))
    return "\n".join(lines) + "\n"


# FIGURES

def rising_crossings(time, wave, level):
    above = wave > level
    index = np.flatnonzero(above[1:] & ~above[:-1])
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def channel_readings(table, channel, vdd):
    """Top-plate and preamplifier differentials (V) at each decision of a channel's reference and victim frames,
    by their index in FRAMES, bit 8 first, read READ_BEFORE its comparator clock."""
    names = [f"{name}{channel}" for name in ("topp", "topn", "prep", "pren", "cclk")]
    for name in ["time"] + names:
        if name not in table:
            raise RecordError(f"no column {name}")
    time = table["time"]
    clocks = rising_crossings(time, table[f"cclk{channel}"], vdd / 2)
    top, preamp = {}, {}
    for index, (own, start, _, role) in enumerate(FRAMES):
        if own != channel or role == "aggressor":
            continue
        inside = clocks[(clocks > edge(start + 3) - 2e-9) & (clocks < edge(start + 3 + DECISIONS - 1) + 8e-9)]
        if inside.size != DECISIONS:
            raise RecordError(f"{inside.size} comparator clocks in channel {channel}'s frame from edge {start}, "
                              f"{DECISIONS} expected")
        if not np.allclose(np.diff(inside) / PERIOD, 1, atol=0.05):
            raise RecordError(f"channel {channel}'s comparator clocks from edge {start} are not one period apart")
        when = inside - READ_BEFORE
        top[index] = np.interp(when, time, table[f"topp{channel}"] - table[f"topn{channel}"])
        preamp[index] = np.interp(when, time, table[f"prep{channel}"] - table[f"pren{channel}"])
    return top, preamp


def errors(table, vdd):
    """Each channel's errors at every decision of its victim frames against its reference frames, in LSB at the
    input, and the additive disturbance parted from the gain change.

    Per channel: "top" and "preamp" (2 x 9, victims in VICTIM_LSB order, bit 8 first: the top plates' error and the
    preamplifier's output error over its own gain), "residue" (the ideal residues, LSB), "judged" (2 x 9,
    within JUDGED_LSB of balance), "additive" and "gain_change" (9 each, NaN where not judged): at a decision that
    both victims judge with residues of opposite signs, the straight line e = a + d r through their two errors,
    whose a lies between the two victims' own; elsewhere (one victim alone, or residues of one sign, where the
    line would extrapolate) the larger whole error as a and no d. Also the array's gain (held differential
    over the input at the references' first decision) and the preamplifier's (its output over the top plates at
    the references' decisions within PREAMP_LINEAR_LSB of balance, where it is linear). Its output pole (about
    2 ns at ss_cold) remembers a disturbance that the top plates have shed by the decision, so its figure is the
    one that moves a decision."""
    figures = {}
    for channel in (0, 1):
        top, preamp = channel_readings(table, channel, vdd)
        frames = {(x_lsb, role): index for index, (own, _, x_lsb, role) in enumerate(FRAMES) if own == channel}
        references = [frames[(x_lsb, "reference")] for x_lsb in VICTIM_LSB[channel]]
        victims = [frames[(x_lsb, "victim")] for x_lsb in VICTIM_LSB[channel]]
        residues = np.array([ideal_sar(x_lsb).residues for x_lsb in VICTIM_LSB[channel]])
        gain = abs(top[references[0]][0]) / abs(VICTIM_LSB[channel][0] * LSB)
        if not 0.5 < gain < 1.0:
            raise RecordError(f"channel {channel}: array gain {gain:.3f} is outside 0.5 to 1")
        unit = gain * LSB
        held = np.concatenate([top[index] for index in references])
        output = np.concatenate([preamp[index] for index in references])
        linear = (np.abs(held) > 0.2 * unit) & (np.abs(held) < PREAMP_LINEAR_LSB * unit)
        if np.count_nonzero(linear) < 2:
            raise RecordError(f"channel {channel}: fewer than two reference decisions near balance for the "
                              "preamplifier's gain")
        preamp_gain = float(np.median(output[linear] / held[linear]))
        if not 1 < abs(preamp_gain) < 20:
            raise RecordError(f"channel {channel}: preamplifier gain {preamp_gain:.2f} is outside 1 to 20")
        top_error = np.array([(top[v] - top[r]) / unit for v, r in zip(victims, references)])
        preamp_error = np.array([(preamp[v] - preamp[r]) / (preamp_gain * unit) for v, r in zip(victims, references)])
        judged = np.abs(residues) < JUDGED_LSB
        additive = np.full(DECISIONS, np.nan)
        gain_change = np.full(DECISIONS, np.nan)
        for decision in range(DECISIONS):
            both = judged[:, decision]
            if both.all() and residues[0, decision] * residues[1, decision] < 0 \
                    and abs(residues[0, decision] - residues[1, decision]) >= PAIRED_LSB:
                slope, intercept = np.polyfit(residues[:, decision], preamp_error[:, decision], 1)
                additive[decision], gain_change[decision] = intercept, slope
            elif both.any():
                additive[decision] = preamp_error[both, decision][np.argmax(np.abs(preamp_error[both, decision]))]
        figures[channel] = {"top": top_error, "preamp": preamp_error, "residue": residues, "judged": judged,
                            "additive": additive, "gain_change": gain_change, "gain": gain,
                            "preamp_gain": preamp_gain}
    return figures


def worst(values):
    """Largest magnitude of the finite values; none at all is an error, never a zero."""
    values = np.asarray(values, dtype=float)
    finite = values[np.isfinite(values)]
    if not finite.size:
        raise RecordError("no decision to judge")
    return float(np.max(np.abs(finite)))


def main():
    sys.stdout.write(include_text())


if __name__ == "__main__":
    main()
