"""Bit weights and settling of the split-half DAC, from its top plates while each control steps alone."""

from dataclasses import dataclass

import numpy as np

from twinsar.metrics import RecordError
from twinsar.words import crossings

STEPPED = 8  # up[7:0] and dn[7:0]; the terminating pair sits on the rails
CONTROLS = [f"up{bit}" for bit in range(STEPPED - 1, -1, -1)] + [f"dn{bit}" for bit in range(STEPPED - 1, -1, -1)]
HALVES = 2 * (2**STEPPED - 1)  # half-units a side that the controls move


@dataclass
class Step:
    control: str
    bit: int
    sign: int       # +1 where the P top plate rises (up), -1 where it falls (dn)
    edge: float     # control crossing half the supply
    p: float        # top-plate steps, volts
    n: float
    settle: float   # seconds from edge until the differential stays within the band


def measure_steps(table, vdd, hold_for, band_lsb=0.25):
    """Each control's first rising edge, the top plates' steps read hold_for after it, and the settling time of
    the differential to band_lsb of the array's own LSB."""
    time = table["time"]
    steps = []
    for control in CONTROLS:
        edges = crossings(time, table[control], vdd / 2, rising=True)
        if not edges.size:
            raise RecordError(f"{control} never rises")
        edge = float(edges[0])
        if edge + hold_for > time[-1]:
            raise RecordError(f"the record ends {hold_for * 1e9:.1f} ns after {control} rises")
        before = [float(np.interp(edge - 0.2e-9, time, table[name])) for name in ("topp", "topn")]
        after = [float(np.interp(edge + hold_for, time, table[name])) for name in ("topp", "topn")]
        sign = 1 if control.startswith("up") else -1
        steps.append(Step(control, int(control[2:]), sign, edge, after[0] - before[0], after[1] - before[1], 0.0))
    units = side_units(steps)
    band = band_lsb * (units[0] + units[1])
    for step in steps:
        inside = (time >= step.edge) & (time <= step.edge + hold_for)
        differential = table["topp"][inside] - table["topn"][inside]
        final = float(np.interp(step.edge + hold_for, time, table["topp"] - table["topn"]))
        outside = np.flatnonzero(np.abs(differential - final) > band)
        step.settle = float(time[inside][outside[-1] + 1] - step.edge) if outside.size else 0.0
    return steps


def side_units(steps):
    """Top-plate step of one half-unit on each side: the sum of that side's steps over the half-units moved."""
    if sorted(step.control for step in steps) != sorted(CONTROLS):
        raise RecordError("the steps do not cover every up and dn control once")
    plus = sum(step.sign * step.p for step in steps) / HALVES
    minus = -sum(step.sign * step.n for step in steps) / HALVES
    if plus <= 0 or minus <= 0:
        raise RecordError("a side's steps add up to a move against its controls")
    return plus, minus


def weight_errors(steps):
    """Error of every half (side and control) and of every control's differential step, in LSB of the
    conversion, each against the array's own full scale. One LSB is a half-unit step on each side."""
    plus, minus = side_units(steps)
    lsb = plus + minus
    errors = {}
    for step in steps:
        ideal = 2**step.bit
        errors[f"{step.control}_p"] = (step.sign * step.p - ideal * plus) / lsb
        errors[f"{step.control}_n"] = (-step.sign * step.n - ideal * minus) / lsb
        errors[step.control] = step.sign * (step.p - step.n) / lsb - ideal
    return errors
