"""Bit weights and settling of the split-half DAC, from its top plates while each control steps alone and then
with the other kind's lower bits."""

from dataclasses import dataclass

import numpy as np

from twinsar.metrics import RecordError
from twinsar.words import crossings

STEPPED = 8  # up[7:0] and dn[7:0]; the terminating pair sits on the rails
CONTROLS = [f"up{bit}" for bit in range(STEPPED - 1, -1, -1)] + [f"dn{bit}" for bit in range(STEPPED - 1, -1, -1)]
HALVES = 2 * (2**STEPPED - 1)  # half-units that the controls move on each side


@dataclass
class Slot:
    control: str
    bit: int
    sign: int        # +1 for up, which raises the differential, -1 for dn
    edge: float      # the control crossing half the supply while every other control is low
    step: float      # differential move of the control alone, volts
    residual: float  # differential move with the other kind's lower bits too, volts
    settle: float    # seconds from edge until the differential stays within the band


def differential(table, when):
    return float(np.interp(when, table["time"], table["topp"] - table["topn"]))


def alone_edge(table, control, vdd):
    """The rising edge of a control at which every other control is low, 1 ns later."""
    time = table["time"]
    for edge in crossings(time, table[control], vdd / 2, rising=True):
        others = [np.interp(edge + 1e-9, time, table[name]) for name in CONTROLS if name != control]
        if max(others) < vdd / 2:
            return float(edge)
    raise RecordError(f"{control} never rises alone")


def measure_slots(table, vdd, half_period, band_lsb=0.25):
    """Each control's step alone, read just before its lower complement joins half a period later, and the
    residual with the complement, read just before both fall a period after the edge; the settling time of the
    alone step to band_lsb LSB."""
    time = table["time"]
    slots = []
    for control in CONTROLS:
        edge = alone_edge(table, control, vdd)
        if edge + 2 * half_period > time[-1]:
            raise RecordError(f"the record ends before {control}'s slot does")
        start = differential(table, edge - 0.2e-9)
        step = differential(table, edge + half_period - 0.5e-9) - start
        residual = differential(table, edge + 2 * half_period - 0.5e-9) - start
        sign = 1 if control.startswith("up") else -1
        slots.append(Slot(control, int(control[2:]), sign, edge, step, residual, 0.0))
    lsb = balance_lsb(slots)
    for slot in slots:
        inside = (time >= slot.edge) & (time <= slot.edge + half_period - 0.5e-9)
        final = slot.step + differential(table, slot.edge - 0.2e-9)
        moves = np.abs(table["topp"][inside] - table["topn"][inside] - final)
        late = np.flatnonzero(moves > band_lsb * lsb)
        slot.settle = float(time[inside][late[-1] + 1] - slot.edge) if late.size else 0.0
    return slots


def by_control(slots):
    if sorted(slot.control for slot in slots) != sorted(CONTROLS):
        raise RecordError("the slots do not cover every up and dn control once")
    return {slot.control: slot for slot in slots}


def balance_weights(slots):
    """Each control's differential weight, volts, from the residuals near balance: up k with dn k-1 ... dn 0
    leaves W(up k) - sum W(dn j), and dn k with the up bits below leaves sum W(up j) - W(dn k)."""
    slot = by_control(slots)
    weights = {}
    for bit in range(STEPPED):
        lower_dn = sum(weights[f"dn{low}"] for low in range(bit))
        lower_up = sum(weights[f"up{low}"] for low in range(bit))
        weights[f"up{bit}"] = slot[f"up{bit}"].residual + lower_dn
        weights[f"dn{bit}"] = lower_up - slot[f"dn{bit}"].residual
    return weights


def balance_lsb(slots):
    """The array's own LSB at the top plates: its full differential swing over the 510 LSB it spans."""
    lsb = sum(balance_weights(slots).values()) / HALVES
    if lsb <= 0:
        raise RecordError("the controls' weights add up to a move against their direction")
    return lsb


def weight_errors(slots):
    """Error of each control's weight near balance in LSB, against the array's own full scale."""
    lsb = balance_lsb(slots)
    return {control: weight / lsb - 2 ** int(control[2:]) for control, weight in balance_weights(slots).items()}


def step_errors(slots):
    """Error of each control's step from balance alone, in the same LSB: it includes the comparator's input
    capacitance changing with the differential."""
    lsb = balance_lsb(slots)
    return {slot.control: slot.sign * slot.step / lsb - 2**slot.bit for slot in slots}
