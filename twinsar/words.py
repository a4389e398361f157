"""Output words of a whole-circuit transient, read from its waveform table."""

from dataclasses import dataclass, replace

import numpy as np

from twinsar.metrics import RecordError

BITS = 9
FULL_SCALE = 0.8
LSB = FULL_SCALE / 2**BITS
COLUMNS = ["time", "vinp", "vinn", "samp0", "samp1", "dvalid", "dch"] + [f"dout{bit}" for bit in range(BITS - 1, -1, -1)]


@dataclass
class Word:
    time: float       # DVALID rising edge
    channel: int
    code: int
    sampled_at: float  # sampling instant: samp's falling edge, the top-plate switch gate edge, or a lag before it
    vin: float        # differential input at that instant
    samp_glitch: bool  # samp rose during the decisions
    slope: float = 0.0        # d(vin)/dt at that instant, V/s
    clock_edge: float = 0.0   # the CLK pin's falling edge that sampled, with instant "gate"


def read_table(path, extra=(), words=True):
    """A wrdata table (one time column, vector names on the first line) as a dict of arrays, with the extra
    columns and, unless words is false, the word columns."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    missing = [name for name in (COLUMNS[1:] if words else []) + list(extra) if name not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise RecordError(f"{path}: a row is not numeric or not complete") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: {table.shape[0] if table.ndim else 0} rows of {len(names)} columns expected")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")
    return {"time": table[:, 0], **{name: table[:, index] for index, name in enumerate(names) if index}}


def crossings(time, wave, level, rising):
    """Times where wave crosses level, upwards or downwards, linearly interpolated."""
    above = wave > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def logic_level(table, name, when, vdd):
    """0 or 1 at time `when`; a level between 30 % and 70 % of vdd is unknown and fails."""
    value = float(np.interp(when, table["time"], table[name]))
    if 0.3 * vdd < value < 0.7 * vdd:
        raise RecordError(f"{name} is unknown ({value:.3f} V) at {when * 1e9:.2f} ns")
    return int(value > 0.5 * vdd)


def decode(table, vdd, period, instant="samp"):
    """Every word strobed by DVALID, read half a period after its rising edge.

    The input is read at the sampling instant: with instant "samp", the channel's samp falling edge at its clock
    gate, right for an input held while it samples; with instant "gate", the top-plate switch gate edge (gtop
    rising through vdd / 2) that follows it, where the sampled charge is fixed, for a moving input. "gate" needs
    the columns clk, gtop0 and gtop1."""
    time = table["time"]
    if instant not in ("samp", "gate"):
        raise ValueError(f"instant {instant!r} is neither 'samp' nor 'gate'")
    if instant == "gate":
        missing = [name for name in ("clk", "gtop0", "gtop1") if name not in table]
        if missing:
            raise RecordError(f"no column {', '.join(missing)} for the gate edge")
    differential = table["vinp"] - table["vinn"]
    words = []
    for strobe in crossings(time, table["dvalid"], vdd / 2, rising=True):
        when = strobe + period / 2
        if when > time[-1]:
            raise RecordError(f"the record ends inside the DVALID strobe at {strobe * 1e9:.2f} ns")
        channel = logic_level(table, "dch", when, vdd)
        code = 0
        for bit in range(BITS - 1, -1, -1):
            code = 2 * code + logic_level(table, f"dout{bit}", when, vdd)
        samp = table[f"samp{channel}"]
        falls = crossings(time, samp, vdd / 2, rising=False)
        # The sampling edge leads the strobe by 9.5 periods; a later fall is a glitch of its own.
        falls = falls[falls < strobe - 8 * period]
        if not falls.size:
            raise RecordError(f"a word at {strobe * 1e9:.2f} ns has no sampling edge on channel {channel} before it")
        sampled_at = clock_edge = falls[-1]
        inside = (time > sampled_at + period / 4) & (time < strobe - period / 4)
        glitch = bool(np.any(samp[inside] > vdd / 2))
        if instant == "gate":
            # the gate edge follows samp's fall within a quarter period; the CLK edge precedes it by as much
            gates = crossings(time, table[f"gtop{channel}"], vdd / 2, rising=True)
            gates = gates[(gates >= sampled_at) & (gates < sampled_at + period / 4)]
            edges = crossings(time, table["clk"], vdd / 2, rising=False)
            edges = edges[(edges <= sampled_at) & (edges > sampled_at - period / 4)]
            if not gates.size or not edges.size:
                raise RecordError(f"the sampling edge at {sampled_at * 1e9:.2f} ns on channel {channel} has no "
                                  f"{'top-plate gate edge after it' if not gates.size else 'CLK edge before it'}")
            sampled_at, clock_edge = gates[0], edges[-1]
        vin = float(np.interp(sampled_at, time, differential))
        words.append(Word(strobe, channel, code, sampled_at, vin, glitch, local_slope(time, differential, sampled_at),
                          clock_edge))
    return words


# SAMPLING INSTANT
# The held top plates carry the charge that the sampler fixed: read before the first decision, each is the input
# at the sampling instant times the array's gain, plus an offset. Each channel's instant is the delay before its
# top-plate gate edge at which the input pins, read at every word of the channel, line up best with the held
# charge; it holds the input switches' lag and the top-plate switch's turn-off before the gate's mid-swing.
HELD_BEFORE = 100e-12            # held top plates read before the CLK pin's rising edge 3
DELAY_SEARCH = (-0.5e-9, 1.5e-9)  # delays tried, before the gate edge
DELAY_STEP = 1e-12


def held_differentials(table, words, period):
    """Each word's top-plate differential just before its first decision (CLK rising edge 3, half a period after
    its sampling edge). The words come from decode(..., instant="gate")."""
    time = table["time"]
    values = []
    for word in words:
        for name in (f"topp{word.channel}", f"topn{word.channel}"):
            if name not in table:
                raise RecordError(f"no column {name} for the held charge")
        if not 0 < word.sampled_at - word.clock_edge < period / 4:
            raise RecordError(f"the word at {word.time * 1e9:.2f} ns has no gate edge after its CLK edge")
        when = word.clock_edge + period / 2 - HELD_BEFORE
        if not time[0] <= when <= time[-1]:
            raise RecordError(f"the held charge at {when * 1e9:.2f} ns lies outside the record")
        values.append(float(np.interp(when, time, table[f"topp{word.channel}"] - table[f"topn{word.channel}"])))
    return np.array(values)


@dataclass
class Instant:
    delay: float      # sampling instant before the top-plate gate edge, s
    gain: float       # held top-plate differential over the input
    offset: float     # held differential at zero input, V
    residual: float   # rms of the held charge off the line, referred to the input, V


def sampling_delays(table, words, period):
    """Each channel's measured sampling instant, as an Instant, from its words' held charge against the input
    pins at the gate edge less a delay: the delay whose straight line leaves the least residual."""
    time = table["time"]
    differential = table["vinp"] - table["vinn"]
    held = held_differentials(table, words, period)
    delays = np.arange(DELAY_SEARCH[0], DELAY_SEARCH[1] + DELAY_STEP / 2, DELAY_STEP)
    found = []
    for channel in (0, 1):
        own = [index for index, word in enumerate(words) if word.channel == channel]
        if len(own) < 4:
            raise RecordError(f"channel {channel}: {len(own)} words, at least 4 needed for its sampling instant")
        gates = np.array([words[index].sampled_at for index in own])
        slopes = np.array([words[index].slope for index in own])
        if np.ptp(slopes) < 1e6:
            raise RecordError(f"channel {channel}: slopes too alike to place its sampling instant")
        values = held[own]
        inputs = np.interp(gates[None, :] - delays[:, None], time, differential)
        design = inputs - inputs.mean(axis=1, keepdims=True)
        centred = values - values.mean()
        gains = (design @ centred) / np.sum(design**2, axis=1)
        residuals = np.sum((centred[None, :] - gains[:, None] * design) ** 2, axis=1)
        best = int(np.argmin(residuals))
        if best in (0, len(delays) - 1):
            raise RecordError(f"channel {channel}: the best delay lies at the edge of the search")
        # parabola through the best step and its neighbours
        left, middle, right = residuals[best - 1:best + 2]
        curve = left - 2 * middle + right
        shift = 0.5 * (left - right) / curve if curve > 0 else 0.0
        delay = float(delays[best] + shift * DELAY_STEP)
        gain = float(gains[best])
        if not 0.5 < abs(gain) < 1.0:
            raise RecordError(f"channel {channel}: array gain {gain:.3f} is outside 0.5 to 1 in magnitude")
        offset = float(values.mean() - gain * inputs[best].mean())
        residual = float(np.sqrt(residuals[best] / len(own)) / abs(gain))
        found.append(Instant(delay, gain, offset, residual))
    return found


def at_instants(table, words, period):
    """The words read at their channels' measured sampling instants, and the Instants."""
    instants = sampling_delays(table, words, period)
    return shifted(table, words, [instant.delay for instant in instants]), instants


def shifted(table, words, lags):
    """The words with their input and slope read each channel's lag (or measured delay) before their
    sampling instant."""
    time = table["time"]
    differential = table["vinp"] - table["vinn"]
    moved = []
    for word in words:
        when = word.sampled_at - lags[word.channel]
        moved.append(replace(word, sampled_at=when, vin=float(np.interp(when, time, differential)),
                             slope=local_slope(time, differential, when)))
    return moved


def local_slope(time, wave, when, span=1e-9):
    """Slope of the input pins at a sampling instant `when`, over the span before it, while the channel still
    tracks: from the instant on, the sampler's own switching kicks the pins through the source's 50 ohm, and that
    kick moves with the instant. In the clean-clone run of commit 8a3e934 a slope read 0.5 ns either side of the
    instant gave +7.9 V/us at ff_hot where the input's own was +2.9 (level 2), and the nanosecond before gave +2.7."""
    before, after = np.interp([when - span, when], time, wave)
    return float((after - before) / span)


def ideal_code(vin):
    """The code whose step holds the differential input: code D spans (D - 256) to (D - 255) LSB."""
    return int(np.clip(np.floor(vin / LSB) + 2 ** (BITS - 1), 0, 2**BITS - 1))


def code_centre(code):
    """Differential input at the centre of a code's step."""
    return (code - 2 ** (BITS - 1) + 0.5) * LSB


def staircase_error(words):
    """Worst distance, in codes, of any word from the code of its sampled input."""
    if not words:
        raise RecordError("no word to judge")
    return max(abs(word.code - ideal_code(word.vin)) for word in words)


def wake_error(words):
    """Worst distance, over both channels, of a channel's first word from its later words of the same input."""
    worst = 0
    for channel in (0, 1):
        own = [word for word in words if word.channel == channel]
        if not own:
            raise RecordError(f"channel {channel} gave no word")
        again = [word for word in own[1:] if abs(word.vin - own[0].vin) < LSB / 8]
        if not again:
            raise RecordError(f"channel {channel} never converts its first input again")
        worst = max(worst, max(abs(word.code - own[0].code) for word in again))
    return worst


def window_average(table, name, start, stop):
    """Time average of a column from start to stop, trapezoidal over the simulator's own steps."""
    time = table["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, table[name])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def top_plate_range(table, words, period):
    """Lowest and highest top-plate common mode of each word's channel from decision 1 (rising edge 3) to
    half a period after decision 9 (rising edge 11); the sampling edge is falling edge 2.5."""
    time = table["time"]
    lowest, highest = np.inf, -np.inf
    for word in words:
        inside = (time > word.sampled_at + period / 2) & (time < word.sampled_at + 9 * period)
        if not np.any(inside):
            raise RecordError(f"no point of the record inside the decisions sampled at {word.sampled_at * 1e9:.2f} ns")
        common = (table[f"topp{word.channel}"][inside] + table[f"topn{word.channel}"][inside]) / 2
        lowest, highest = min(lowest, float(common.min())), max(highest, float(common.max()))
    return lowest, highest


def disturbance(table, channel, at, after):
    """Largest move of a channel's top-plate differential from its value at `at` within `after` seconds."""
    time = table["time"]
    if not time[0] <= at < at + after <= time[-1]:
        raise RecordError(f"{at * 1e9:.2f} ns plus {after * 1e9:.2f} ns lies outside the record")
    differential = table[f"topp{channel}"] - table[f"topn{channel}"]
    start = float(np.interp(at, time, differential))
    inside = (time > at) & (time <= at + after)
    return float(np.max(np.abs(differential[inside] - start))) if np.any(inside) else 0.0
