"""Fits of the real-number model at one corner and mismatch sample, from short ngspice runs of the circuit.

Each fit is a plain deck in benches/fit/, run with the sign-off's header (models, corner, seed) and netlist
(the cells, sampler and comparator extracted) included in front of it. The fit writes the model's params file.
"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "fit"

LSB = 0.8 / 512             # volts of differential input
BITS = 8                    # up/dn bits a channel; the ninth decision moves nothing
HALF_UNITS = 512            # array half-units a side, terminating pair included
BOLTZMANN = 1.380649e-23

# FRONT DECK SCHEDULE
# times in seconds; see benches/fit/front.sp
SUPPLY_RAMP = 2e-9                # as VDD and the references in front.sp
FIRST_TRACK = (60e-9, 100e-9)     # mid-scale sample of both channels, once the bias has started
SINE_START = 102e-9               # the sine starts at zero phase after the mid-scale sample
SLOT_START = 116e-9               # the held top plates have settled 16 ns after the sample
SLOT = 28e-9                      # a step slot: its bit, the other kind's lower bits 8 ns later, a read at 20 ns
JOIN = 8e-9
READ = 20e-9
SETTLE_END = 12e-9                # from the last release to the closing baseline
SAMPLES = 4                       # a channel; each track and hold costs about 7 CPU seconds at ss_cold
SAMPLE_PERIOD = 51.07e-9          # channel 1 half a period later: 8 samples at 8 phases of one cycle
TRACK = 20e-9
AMPLITUDE = 0.3565                # -1 dBFS of 0.8 Vpp, differential
SAMP_EDGE = 0.2e-9
CONTROL_EDGE = 0.15e-9
CODE_DELAY = 3e-9                 # after samp falls: hold has risen
READ_DELAY = 22e-9                # after samp falls, before the next track
FREQUENCY = 1 / (SAMPLES * SAMPLE_PERIOD)   # 4.895 MHz, the record's 2005/4096 x 10 MHz

# DELAY FIT
DELAY_MIN_INPUT = 0.4e-3          # steps nearer the offset than this are left out (bisection resolution 0.05 mV)
DELAY_POINTS = 3


class FitError(RuntimeError):
    """A fit that could not run or read its simulation."""


# SIMULATION

def _run(name, folder, header, netlist, extra=None):
    """Runs benches/fit/NAME.sp with the header and netlist in front; its output lines, and its CPU seconds."""
    template = (DECKS / f"{name}.sp").read_text()
    title, body = template.split("\n", 1)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    if extra:
        for file_name, text in extra.items():
            (folder / file_name).write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = re.search(r"Timestep too small|simulation\(s\) aborted|interrupted due to error|no such command|"
                      r"Unable to (open|find)|incomplete or empty netlist|^Error on line", log, re.M | re.I)
    if result.returncode != 0 or fatal:
        reason = fatal.group(0) if fatal else f"exit {result.returncode}"
        tail = "\n".join(log.splitlines()[-15:])
        raise FitError(f"{name} deck failed ({reason}), see {folder / (name + '.log')}:\n{tail}")
    return log.splitlines(), seconds


def fit_lines(lines, key, fields):
    """The numbers of every line that starts with `key`, each with `fields` finite numbers."""
    rows = []
    for line in lines:
        words = line.split()
        if not words or words[0] != key:
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise FitError(f"unreadable line: {line.strip()}") from None
        if len(numbers) != fields or not all(math.isfinite(number) for number in numbers):
            raise FitError(f"line with {len(numbers)} of {fields} finite numbers: {line.strip()}")
        rows.append(numbers)
    if not rows:
        raise FitError(f"no {key} line in the simulation's output")
    return rows


# COMPARATOR: OFFSET AND DECISION TIME

def offsets(lines):
    """Both comparators' offsets (volts at their inputs) from the bisection's last line."""
    outside = [line for line in lines if line.startswith("fit_offset_outside_bracket")]
    if outside:
        raise FitError(f"a comparator offset lies outside the bisection's bracket: {outside[-1].strip()}")
    rows = fit_lines(lines, "fit_offset", 2)
    return rows[-1]


def decision_steps(lines):
    """Per channel, the (input, decision, delay) of each bisection step."""
    rows = fit_lines(lines, "fit_step", 7)
    return [[(row[1], row[2], row[3]) for row in rows], [(row[4], row[5], row[6]) for row in rows]]


def fit_delay(steps, offset):
    """delay_1mv and tau of t_d = delay_1mv + tau ln(1 mV / |input - offset|), by least squares."""
    sizes, delays = [], []
    for value, _, delay in steps:
        size = abs(value - offset)
        if size >= DELAY_MIN_INPUT and 0.0 < delay < 16e-9:
            sizes.append(size)
            delays.append(delay)
    if len(set(np.round(np.log2(sizes), 1))) < DELAY_POINTS:
        raise FitError(f"decision times at {len(sizes)} input sizes, {DELAY_POINTS} distinct sizes needed")
    logs = np.log(1e-3 / np.array(sizes))
    tau, delay_1mv = np.polyfit(logs, np.array(delays), 1)
    if tau < 0.0:
        raise FitError(f"decision time falls as the input shrinks (tau {tau * 1e12:.1f} ps)")
    return float(delay_1mv), float(tau)


# NOISE

def noise(lines):
    """Comparator input-referred noise (V rms, an estimate from .noise) and one half-unit's capacitance (F)."""
    value = fit_lines(lines, "fit_noise", 2)[-1][0]
    unit = fit_lines(lines, "fit_unit_capacitance", 1)[-1][0]
    if not (0.0 < value < 0.1 and 0.1e-15 < unit < 100e-15):
        raise FitError(f"noise {value} V or half-unit {unit} F out of range")
    return value, unit


def ktc_noise(unit_capacitance, gain, temperature_c):
    """kT/C of both top plates, differential, referred to the input (V rms): an estimate.

    The sampled charge is fixed when the top-plate switch opens, on the whole top-plate capacitance,
    array over gain."""
    top = HALF_UNITS * unit_capacitance / gain
    return math.sqrt(2.0 * BOLTZMANN * (temperature_c + 273.15) / top) / gain


# SKEW

def skew(lines):
    """Channel 1's top-plate gate edge less channel 0's, at one shared sampling edge (s)."""
    gate0, gate1 = fit_lines(lines, "fit_gates", 2)[-1]
    return gate1 - gate0


def comparator_clock_delays(lines):
    """Each clock gate's comparator clock rising edge less the clk_int edge that it follows (s)."""
    clock, cclk0, cclk1 = fit_lines(lines, "fit_cclk", 3)[-1]
    delays = [cclk0 - clock, cclk1 - clock]
    if not all(0.0 < delay < 8e-9 for delay in delays):
        raise FitError(f"comparator clock delays {delays[0] * 1e9:.3f} and {delays[1] * 1e9:.3f} ns are out of range")
    return delays


# DAC STEPS NEAR BALANCE

def main_controls():
    """The control that opens each step slot: up0, dn0, up1, dn1, ... up7, dn7."""
    return [f"{kind}{bit}" for bit in range(BITS) for kind in ("up", "dn")]


def combinations():
    """The controls on in each step slot: up0, dn0, then up_k with dn below it and dn_k with up below it."""
    slots = [{"up0"}, {"dn0"}]
    for bit in range(1, BITS):
        slots.append({f"up{bit}"} | {f"dn{low}" for low in range(bit)})
        slots.append({f"dn{bit}"} | {f"up{low}" for low in range(bit)})
    return slots


def solve_steps(moves):
    """Top-plate steps of every up and dn control from the slots' moves of topp - topn, in slot order.

    An up control raises topp - topn by its step, a dn control lowers it by its own."""
    if len(moves) != 2 * BITS:
        raise FitError(f"{len(moves)} step moves, {2 * BITS} expected")
    up, dn = [0.0] * BITS, [0.0] * BITS
    up[0], dn[0] = moves[0], -moves[1]
    for bit in range(1, BITS):
        up[bit] = moves[2 * bit] + sum(dn[:bit])
        dn[bit] = sum(up[:bit]) - moves[2 * bit + 1]
    if min(up + dn) <= 0.0:
        raise FitError("a DAC control moves the top plates the wrong way")
    return up, dn


def dac_gain(up, dn):
    """Top-plate gain: the steps' sum over that of an array with no parasitic (each control moves 2^k LSB)."""
    return (sum(up) + sum(dn)) / (2 * (2**BITS - 1) * LSB)


# CODED SAMPLES

def sar_signs(volts):
    """Signs of the eight up (+1) and dn (-1) moves of an ideal search, MSB first."""
    level, signs = 0, []
    for bit in range(BITS - 1, -1, -1):
        sign = 1 if volts > level * LSB else -1
        signs.append(sign)
        level += sign * 2**bit
    return signs


def sample_instant(channel, index):
    """Nominal sampling instant: the middle of samp's falling edge."""
    first_track = SLOT_START + 2 * BITS * SLOT + SETTLE_END + 4e-9
    return first_track + index * SAMPLE_PERIOD + channel * SAMPLE_PERIOD / 2 + TRACK + SAMP_EDGE / 2


def sine(when):
    """The differential input and its slope; zero before the sine's start."""
    if when <= SINE_START:
        return 0.0, 0.0
    phase = 2 * math.pi * FREQUENCY * (when - SINE_START)
    return AMPLITUDE * math.sin(phase), AMPLITUDE * 2 * math.pi * FREQUENCY * math.cos(phase)


def sampled_value(signs, up, dn, residue, gain):
    """Sampled input (V) from a code's signs (MSB first), the steps and the held topp - topn after it."""
    level = sum(up[BITS - 1 - place] if sign > 0 else -dn[BITS - 1 - place] for place, sign in enumerate(signs))
    return (level - residue) / gain


def fit_distortion(channels, inputs, slopes, values):
    """Sampled value = c0[c] + c1[c] x + c2 x^2 + c3 x^3 + cd x' by least squares over both channels.

    Offset and gain are each channel's own; the distortion and the delay cd, from samp's edge to the
    sampling instant, are shared, since a channel has too few samples to fit them alone. Returns
    c0 and c1 a channel, c2, c3 and the delay cd / mean c1."""
    channel, x, slope, value = (np.asarray(item, dtype=float) for item in (channels, inputs, slopes, values))
    for number in (0, 1):
        if np.count_nonzero(channel == number) < 3:
            raise FitError(f"channel {number} has {np.count_nonzero(channel == number)} coded samples, 3 needed")
    if x.size < 8:
        raise FitError(f"{x.size} coded samples, at least 8 needed")
    ones = (channel == 1).astype(float)
    zeros = 1.0 - ones
    matrix = np.column_stack([zeros, ones, zeros * x, ones * x, x**2, x**3, slope])
    coefficients, *_ = np.linalg.lstsq(matrix, value, rcond=None)
    c0 = [float(coefficients[0]), float(coefficients[1])]
    c1 = [float(coefficients[2]), float(coefficients[3])]
    c2, c3, cd = (float(item) for item in coefficients[4:])
    if not all(0.5 < gain < 2.0 for gain in c1):
        raise FitError(f"sampled gains {c1[0]:.4f}, {c1[1]:.4f} against the DAC's are out of range")
    return c0, c1, c2, c3, cd / np.mean(c1)


# FRONT DECK SOURCES

def _pwl(points, name, node):
    pairs = [f"{time * 1e9:.4f}n {value}" for time, value in points]
    rows = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return f"v{name} {name}_source 0 pwl(\n+ " + "\n+ ".join(rows) + f")\nr{name} {name}_source {node} 1k"


def _switch_points(intervals, edge):
    """PWL points of a control that is high over each (on, off) interval."""
    points = [(0.0, 0)]
    for on, off in intervals:
        points += [(on, 0), (on + edge, "{vdd}"), (off, "{vdd}"), (off + edge, 0)]
    return points


def _merge(intervals):
    merged = []
    for on, off in sorted(intervals):
        if merged and abs(merged[-1][1] - on) < 1e-15:
            merged[-1] = (merged[-1][0], off)
        else:
            merged.append((on, off))
    return merged


def read_times():
    """Baselines, step reads and sample reads of the front deck."""
    baseline_start = SLOT_START - 0.1e-9
    steps = [SLOT_START + slot * SLOT + READ - 0.1e-9 for slot in range(2 * BITS)]
    baseline_end = SLOT_START + (2 * BITS - 1) * SLOT + READ + SETTLE_END
    samples = [[sample_instant(channel, index) + READ_DELAY for index in range(SAMPLES)] for channel in (0, 1)]
    return baseline_start, steps, baseline_end, samples


def front_sources():
    """front.inc: samp, control and input sources, and the run's end."""
    lines = ["* Written by twinsar/fit.py for benches/fit/front.sp."]
    end = sample_instant(1, SAMPLES - 1) + READ_DELAY + 1e-9
    lines.append(f".param t_end = {end * 1e9:.4f}n")
    # The inputs' common mode ramps with the supply: held at 0.6 V while VDD starts from zero, they forward-biased
    # the input switches' wells and stopped a run with 'timestep too small' on vinp.
    lines.append(f"vinp_cm vinp_cm 0 pwl(0 0 {SUPPLY_RAMP * 1e9:.4f}n {{vcm}})")
    lines.append(f"vinp vinp_source vinp_cm sin(0 {AMPLITUDE / 2} {FREQUENCY:.6e} {SINE_START * 1e9:.4f}n 0 0)")
    lines.append("rinp vinp_source vinp 50")
    lines.append(f"vinn_cm vinn_cm 0 pwl(0 0 {SUPPLY_RAMP * 1e9:.4f}n {{vcm}})")
    lines.append(f"vinn vinn_source vinn_cm sin(0 {AMPLITUDE / 2} {FREQUENCY:.6e} {SINE_START * 1e9:.4f}n 0 180)")
    lines.append("rinn vinn_source vinn 50")
    slots = combinations()
    for channel in (0, 1):
        falls = [sample_instant(channel, index) - SAMP_EDGE / 2 for index in range(SAMPLES)]
        tracks = [FIRST_TRACK] + [(fall - TRACK, fall) for fall in falls]
        lines.append(_pwl(_switch_points(tracks, SAMP_EDGE), f"samp{channel}", f"samp{channel}"))
        for kind in ("up", "dn"):
            for bit in range(BITS):
                control = f"{kind}{bit}"
                # the slot's own control first, the lower bits of the other kind JOIN later, all off at READ
                intervals = [(SLOT_START + slot * SLOT + (0.0 if main_controls()[slot] == control else JOIN),
                              SLOT_START + slot * SLOT + READ)
                             for slot, members in enumerate(slots) if control in members]
                for index, fall in enumerate(falls):
                    signs = sar_signs(sine(fall + SAMP_EDGE / 2)[0])
                    sign = signs[BITS - 1 - bit]
                    if (sign > 0) == (kind == "up"):
                        off = falls[index + 1] - TRACK + CODE_DELAY if index + 1 < SAMPLES else end
                        intervals.append((fall + CODE_DELAY, off))
                name = f"{kind}{channel}_{bit}"
                lines.append(_pwl(_switch_points(_merge(intervals), CONTROL_EDGE), name, name))
    return "\n".join(lines) + "\n"


def read_front(path):
    """time, topp - topn of channel 0 and of channel 1, from the front deck's wrdata file."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 100 or not np.all(np.isfinite(table)):
        raise FitError(f"{path}: not a table of time and two top-plate differentials")
    return table[:, 0], table[:, 1], table[:, 2]


def front_figures(time, tops):
    """Per channel: up and dn steps, DAC gain, sampled offset and gain, distortion, from both top plates.

    The mid-scale sample before the steps counts as a coded sample at zero input with no code."""
    baseline_start, steps, baseline_end, samples = read_times()
    if time[-1] < samples[1][-1]:
        raise FitError(f"the front run ends at {time[-1] * 1e9:.1f} ns, before its last read")
    figures = []
    channels, inputs, slopes, values = [], [], [], []
    for channel, top in enumerate(tops):
        start = float(np.interp(baseline_start, time, top))
        finish = float(np.interp(baseline_end, time, top))
        moves = []
        for when in steps:
            drift = start + (finish - start) * (when - baseline_start) / (baseline_end - baseline_start)
            moves.append(float(np.interp(when, time, top)) - drift)
        up, dn = solve_steps(moves)
        gain = dac_gain(up, dn)
        figures.append({"up": up, "dn": dn, "dac_gain": gain, "drift": finish - start})
        channels.append(channel)
        inputs.append(0.0)
        slopes.append(0.0)
        values.append(-start / gain)
        for index, when in enumerate(samples[channel]):
            x, slope = sine(sample_instant(channel, index))
            residue = float(np.interp(when, time, top))
            channels.append(channel)
            inputs.append(x)
            slopes.append(slope)
            values.append(sampled_value(sar_signs(x), up, dn, residue, gain))
    c0, c1, c2, c3, delay = fit_distortion(channels, inputs, slopes, values)
    for channel, figure in enumerate(figures):
        figure.update({"c0": c0[channel], "c1": c1[channel], "c2": c2, "c3": c3, "sample_delay": delay})
    return figures


# PARAMS FILE

def params_text(params, note):
    """The model's params file: a comment, then one name and value a line."""
    lines = [f"# {line}" for line in note.splitlines()]
    lines += [f"{name} {value:.12g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def fit(folder, header, netlist, temperature_c):
    """Runs every fit in `folder`; returns the model's parameters, the fit's figures and CPU seconds per deck."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FitError(f"{path} does not exist")
    cpu = {}

    lines, cpu["offset"] = _run("offset", folder, header, netlist)
    offset = offsets(lines)
    delays = [fit_delay(steps, offset[channel]) for channel, steps in enumerate(decision_steps(lines))]

    lines, cpu["noise"] = _run("noise", folder, header, netlist)
    comparator_noise, unit_capacitance = noise(lines)

    lines, cpu["skew"] = _run("skew", folder, header, netlist)
    channel_skew = skew(lines)
    cclk_delays = comparator_clock_delays(lines)

    lines, cpu["front"] = _run("front", folder, header, netlist, {"front.inc": front_sources()})
    if "fit_front_done" not in "\n".join(lines):
        raise FitError("the front deck did not finish its control block")
    time, top0, top1 = read_front(folder / "front.txt")
    front = front_figures(time, (top0, top1))

    params = {}
    for channel in (0, 1):
        figures = front[channel]
        gain = figures["dac_gain"] * figures["c1"]
        params[f"gain_{channel}"] = gain
        for bit in range(BITS):
            params[f"up_{channel}_{bit}"] = figures["up"][bit]
            params[f"dn_{channel}_{bit}"] = figures["dn"][bit]
        params[f"offset_{channel}"] = offset[channel]
        params[f"noise_{channel}"] = comparator_noise
        params[f"delay_1mv_{channel}"] = delays[channel][0]
        params[f"tau_{channel}"] = delays[channel][1]
        params[f"cclk_delay_{channel}"] = cclk_delays[channel]
        params[f"skew_{channel}"] = channel_skew if channel else 0.0
        params[f"sample_offset_{channel}"] = figures["c0"] / figures["c1"]
        params[f"d2_{channel}"] = figures["c2"] / figures["c1"]
        params[f"d3_{channel}"] = figures["c3"] / figures["c1"]
        params[f"ktc_{channel}"] = ktc_noise(unit_capacitance, gain, temperature_c)
    extra = {"comparator_noise": comparator_noise, "unit_capacitance": unit_capacitance, "front": front}
    return params, extra, cpu


def main():
    """Fits at the sign-off run's corner and sample; writes model.params in SIGNOFF_DIR."""
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        sys.exit(f"fit: {error.args[0]} is not set")
    try:
        params, _, cpu = fit(folder / "fit", header, netlist, temperature)
    except FitError as error:
        sys.exit(f"fit: {error}")
    note = f"twinsar model parameters, written by twinsar/fit.py at {os.environ.get('SIGNOFF_CORNER', '?')}"
    (folder / "model.params").write_text(params_text(params, note))
    for name, seconds in cpu.items():
        print(f"fit_{name}_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
