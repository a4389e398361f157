import numpy as np
import pytest

from twinsar.dac import CONTROLS, balance_lsb, measure_slots, step_errors, weight_errors
from twinsar.metrics import RecordError

VDD = 1.2
PERIOD = 1 / 60e6
STEP = 20e-12
LSB = 1.4e-3  # top-plate LSB of the synthetic array


def bench(weights=None, tau=0.5e-9, bow=0.0, skip=None):
    """The dac deck's control pattern, with top plates that follow the controls through one time constant.
    weights maps a control to its differential weight in LSB; bow adds a term in the cube of the
    differential, as a nonlinear input capacitance would."""
    weights = {control: 2 ** int(control[2:]) for control in CONTROLS} | (weights or {})
    time = np.arange(0, (4 + 1.5 * len(CONTROLS)) * PERIOD, STEP)
    table = {"time": time, **{control: np.zeros_like(time) for control in CONTROLS}}
    for slot, control in enumerate(CONTROLS):
        start = (2 + 1.5 * slot) * PERIOD
        table[control][(time >= start) & (time < start + PERIOD)] = VDD
        other = "dn" if control.startswith("up") else "up"
        for bit in range(int(control[2:])):
            table[f"{other}{bit}"][(time >= start + PERIOD / 2) & (time < start + PERIOD)] = VDD
    if skip:
        table[skip][:] = 0.0
    target = np.zeros_like(time)
    for control in CONTROLS:
        sign = 1 if control.startswith("up") else -1
        target += sign * weights[control] * LSB * (table[control] > VDD / 2)
    settled = np.zeros_like(time)
    for index in range(1, time.size):
        settled[index] = settled[index - 1] + (target[index] - settled[index - 1]) * (1 - np.exp(-STEP / tau))
    settled += bow * settled**3
    table["topp"] = 0.8 + settled / 2
    table["topn"] = 0.8 - settled / 2
    return table


def test_ideal_array_has_no_error_and_its_own_lsb():
    slots = measure_slots(bench(), VDD, PERIOD / 2)
    assert balance_lsb(slots) == pytest.approx(LSB, rel=1e-4)
    assert max(abs(error) for error in weight_errors(slots).values()) < 1e-3


@pytest.mark.parametrize("control, error", [("up3", -2.0), ("dn6", +0.75), ("up0", +0.4)])
def test_a_weight_error_is_found_in_its_own_control(control, error):
    weights = {control: 2 ** int(control[2:]) + error}
    errors = weight_errors(measure_slots(bench(weights), VDD, PERIOD / 2))
    # the array's own full scale moves by the error over 510, which every other control shares
    assert errors[control] == pytest.approx(error * (1 - 2 ** int(control[2:]) / 510), abs=0.02)
    assert max(abs(value) for name, value in errors.items() if name != control) < 0.02 + abs(error) * 128 / 510


def test_a_gain_error_divides_out():
    weights = {control: 1.1 * 2 ** int(control[2:]) for control in CONTROLS}
    slots = measure_slots(bench(weights), VDD, PERIOD / 2)
    assert balance_lsb(slots) == pytest.approx(1.1 * LSB, rel=1e-4)
    assert max(abs(error) for error in weight_errors(slots).values()) < 1e-3


def test_a_bowed_top_plate_moves_the_steps_but_not_the_weights():
    slots = measure_slots(bench(bow=-20.0), VDD, PERIOD / 2)
    assert max(abs(error) for error in step_errors(slots).values()) > 1.0
    assert max(abs(error) for error in weight_errors(slots).values()) < 0.05


@pytest.mark.parametrize("tau", [0.3e-9, 0.6e-9])
def test_settling_time_of_the_largest_step(tau):
    slots = measure_slots(bench(tau=tau), VDD, PERIOD / 2)
    worst = max(slot.settle for slot in slots)
    # the 128 LSB step enters the 0.25 LSB band after tau ln(512)
    assert worst == pytest.approx(tau * np.log(512), abs=3 * STEP)


def test_a_missing_control_fails():
    with pytest.raises(RecordError, match="up5 never rises alone"):
        measure_slots(bench(skip="up5"), VDD, PERIOD / 2)


def test_a_short_record_fails():
    table = bench()
    cut = table["time"] < 20 * PERIOD
    with pytest.raises(RecordError):
        measure_slots({name: values[cut] for name, values in table.items()}, VDD, PERIOD / 2)
