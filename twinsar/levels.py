"""Input levels of the whole-circuit staircase, and the ideal SAR that judges them."""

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
    """ngspice parameters level_0 ... level_15, differential input in volts."""
    lines = [f".param level_{number} = {x * LSB:.9g} ; {x:+.2f} LSB, code {ideal_sar(x).code}"
             for number, (x, _) in enumerate(levels)]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(include_text())
