"""Input levels of the whole-circuit staircase, and the ideal SAR that judges them."""

import math
import sys
from dataclasses import dataclass

BITS = 9
HALF = 2 ** (BITS - 1)
FULL_SCALE = 0.8
LSB = FULL_SCALE / 2**BITS

# STAIRCASE
# Differential input in LSB from mid scale (x), conversion l on channel l % 2. Each level puts one decision
# of its channel within 2 LSB of its threshold (the bit in the reason), so that a weight or offset error of a
# few LSB moves a code. Levels 0 and 1 recur as 14 and 15 for the wake-up error. Conversion l's bit 5 is
# decided on the rising edge that starts conversion l + 1 on the other channel.
LEVELS = [
    (175.5, "wake-up level of channel 0; bit 4 at 0.5 LSB"),
    (-175.5, "wake-up level of channel 1; bit 4 at 0.5 LSB"),
    (-248.5, "bit 3 at 0.5 LSB; code 7, so its DAC returns to mid from near the bottom on edge 0 of conversion 4"),
    (96.5, "bit 5 at 0.5 LSB while channel 0 starts conversion 4"),
    (-127.8, "127/128 transition, bit 7 at 0.2 LSB"),
    (247.5, "bit 3 at 0.5 LSB; code 503, so its DAC returns to mid from near the top on edge 0 of conversion 7"),
    (-96.5, "bit 5 at 0.5 LSB while channel 1 starts conversion 7"),
    (-0.2, "255/256 transition from below, bit 8 at 0.2 LSB"),
    (0.2, "255/256 transition from above, bit 8 at 0.2 LSB"),
    (128.2, "383/384 transition, bit 7 at 0.2 LSB"),
    (63.5, "bit 6 at 0.5 LSB"),
    (-63.5, "bit 6 at 0.5 LSB"),
    (245.5, "bit 2 at 1.5 LSB, bit 1 at 0.5 LSB"),
    (-245.5, "bit 2 at 1.5 LSB, bit 1 at 0.5 LSB"),
    (175.5, "level 0 again on channel 0"),
    (-175.5, "level 1 again on channel 1"),
]


@dataclass
class Conversion:
    code: int
    bits: list       # decided bits, bit 8 first
    residues: list   # input minus threshold at each decision, bit 8 first, in LSB


def ideal_sar(x):
    """Binary search of an ideal 9-bit SAR on x LSB from mid scale: code D spans x = D - 256 to D - 255."""
    code = 0
    bits, residues = [], []
    for bit in range(BITS - 1, -1, -1):
        threshold = code + 2**bit - HALF
        decision = int(x >= threshold)
        code += decision << bit
        bits.append(decision)
        residues.append(x - threshold)
    return Conversion(code, bits, residues)


def include_text(levels=LEVELS):
    """ngspice parameters level_0 ... level_15 (differential volts at the sampling instants), then the source
    vdiff that passes through them."""
    lines = [f".param level_{number} = {x * LSB:.9g} ; {x:+.2f} LSB, code {ideal_sar(x).code}, "
             f"{slope(number, levels) * 1e-6:+.2f} V/us" for number, (x, _) in enumerate(levels)]
    return "\n".join(lines) + "\n"


# MOVING INPUT
# Each level is the differential input at its conversion's sampling instant: the channel's top-plate switch gate
# edge (gtop rising through VDD/2) less the lag of its bottom plates behind the input pins. Around that instant the input is a piece of the specification's sine, -1
# dBFS at 2005/4096 x 10 MHz, passing through the level with that sine's own slope there; a level beyond the
# sine's amplitude takes a full-scale sine of the same frequency. The slope's sign alternates from conversion to
# conversion. Each piece spans its channel's tracking, from falling edge 0.5 to 2.5 of the frame, with 2 ns
# before and 3 ns after; straight lines join the pieces while both channels hold. Times are from the CLK pin's
# falling edge 2.5; the deck delays the whole input by its aperture (CLK edge to sampling instant) at the corner.
PERIOD = 1 / 60e6
PD_RELEASE = 300e-9            # t_pd of benches/top.sp
FIRST_FRAME = 59.25            # periods from PD release to channel 0's first frame (rising edge 0)
EDGE_MIDDLE = 100e-12          # middle of the CLK source's 200 ps edges
SINE_AMPLITUDE = 0.4 * 10 ** (-1 / 20)
FULL_SCALE_AMPLITUDE = FULL_SCALE / 2
SINE_FREQUENCY = 2005 / 4096 * 10e6
BEFORE = 2 * PERIOD + 2e-9     # piece start before the sampling instant
AFTER = 3e-9                   # piece end after it
POINT = 1e-9                   # PWL spacing inside a piece: at most 0.03 LSB from the sine
SUPPLY_RAMP = 200e-9           # as VDD in benches/macro.inc
INPUT_RISE = 100e-9            # the input's rise to its first level, once VDD is up


def sampling_edge(number):
    """CLK pin falling edge 2.5 of conversion `number` (middle of the edge), before the aperture delay."""
    return PD_RELEASE + (FIRST_FRAME + 6 * number + 2.5) * PERIOD + EDGE_MIDDLE


def piece_amplitude(level):
    """Amplitude of the sine that passes through a level (V): the specification's, or full scale beyond it."""
    return SINE_AMPLITUDE if abs(level) <= SINE_AMPLITUDE else FULL_SCALE_AMPLITUDE


def slope(number, levels=LEVELS):
    """Slope of the input at conversion `number`'s sampling instant (V/s); rising on even conversions."""
    level = levels[number][0] * LSB
    amplitude = piece_amplitude(level)
    sign = 1 if number % 2 == 0 else -1
    return sign * 2 * math.pi * SINE_FREQUENCY * math.sqrt(amplitude**2 - level**2)


def piece(number, offset, levels=LEVELS):
    """Differential input `offset` seconds after conversion `number`'s sampling instant, on its sine piece."""
    level = levels[number][0] * LSB
    amplitude = piece_amplitude(level)
    omega = 2 * math.pi * SINE_FREQUENCY
    cosine = slope(number, levels) / (omega * amplitude)
    return level * math.cos(omega * offset) + amplitude * cosine * math.sin(omega * offset)


def input_points(levels=LEVELS):
    """(time, differential volts) of the whole input, from zero at time 0, before the aperture delay."""
    points = [(0.0, 0.0), (SUPPLY_RAMP, 0.0), (SUPPLY_RAMP + INPUT_RISE, piece(0, -BEFORE, levels))]
    count = round((BEFORE + AFTER) / POINT)
    for number in range(len(levels)):
        centre = sampling_edge(number)
        offsets = sorted({-BEFORE + index * POINT for index in range(count + 1)} | {0.0})
        points += [(centre + offset, piece(number, offset, levels)) for offset in offsets]
    return points


def input_text(levels=LEVELS):
    """ngspice source vdiff (node vdiff): the differential input, delayed by the deck's .param aperture."""
    pairs = [f"{time * 1e9:.4f}n {value:.6f}" for time, value in input_points(levels)]
    rows = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return ("* differential input, written by twinsar/levels.py\nvdiff vdiff 0 pwl(\n+ " + "\n+ ".join(rows)
            + ") td={aperture}\n")


if __name__ == "__main__":
    sys.stdout.write(input_text() if sys.argv[1:] == ["input"] else include_text())
