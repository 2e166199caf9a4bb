import math
import re

import numpy


TAPS = 16
EDGES = ("rise", "fall", "either")
BAND = (0.2, 0.8)  # undecided band, fraction of vdd


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _series(t, *waves):
    t = _array(t, "time")
    if len(t) < 2:
        raise MeasureError(f"time has {len(t)} points, at least 2 are needed")
    if numpy.any(numpy.diff(t) < 0):
        raise MeasureError("time decreases")

    arrays = [t]
    for number, wave in enumerate(waves):
        wave = _array(wave, f"waveform {number}")
        if len(wave) != len(t):
            raise MeasureError(f"waveform {number} has {len(wave)} points, time has {len(t)}")
        arrays.append(wave)
    return arrays


def _array(values, name):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} holds a NaN or infinite value")
    return array


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, found {value}")
    return value


def _waves(waves, name):
    if isinstance(waves, numpy.ndarray) and waves.ndim == 1:
        raise MeasureError(f"{name} must be a list of waveforms")
    waves = list(waves)
    if not waves:
        raise MeasureError(f"{name} is empty")
    return waves


def _span(t, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop <= start:
        raise MeasureError(f"window [{start}, {stop}] is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window [{start}, {stop}] is outside time [{t[0]}, {t[-1]}]")
    return start, stop


def _word(value, width, name):
    if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)):
        raise MeasureError(f"{name} {value!r} is not an integer word")
    if not 0 <= value < 2 ** width:
        raise MeasureError(f"{name} {value} does not fit {width} bits")
    return int(value)


# CROSSINGS

def _crossings(t, v, level, edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {', '.join(EDGES)}, found {edge!r}")

    difference = v - level
    sign = numpy.sign(difference)
    nonzero = numpy.flatnonzero(sign)
    if len(nonzero) == 0:
        return numpy.empty(0)

    # A sample sitting exactly on the level takes the sign of the sample before
    # it. A touch that returns to the same side is then not a crossing.
    last = numpy.where(sign != 0, numpy.arange(len(sign)), 0)
    last = numpy.maximum.accumulate(last)
    last[:nonzero[0]] = nonzero[0]
    held = sign[last]

    if edge == "rise":
        segments = numpy.flatnonzero((held[:-1] < 0) & (held[1:] > 0))
    elif edge == "fall":
        segments = numpy.flatnonzero((held[:-1] > 0) & (held[1:] < 0))
    else:
        segments = numpy.flatnonzero(held[:-1] != held[1:])

    before = difference[segments]
    after = difference[segments + 1]
    fraction = -before / (after - before)
    return t[segments] + fraction * (t[segments + 1] - t[segments])


def crossings(t, v, level, edge="either"):
    t, v = _series(t, v)
    return _crossings(t, v, _number(level, "level"), edge)


def first_crossing(t, v, level, edge, start=None, stop=None):
    t, v = _series(t, v)
    level = _number(level, "level")
    times = _crossings(t, v, level, edge)

    if start is not None:
        times = times[times >= _number(start, "start")]
    if stop is not None:
        times = times[times <= _number(stop, "stop")]
    if len(times) == 0:
        raise MeasureError(f"no {edge} crossing of {level} in [{start}, {stop}]")
    return float(times[0])


def value_at(t, v, when):
    t, v = _series(t, v)
    return _sample(t, v, when)


def peak(t, v, start, stop):
    """Highest value of a waveform from start to stop, the ends interpolated."""
    t, v = _series(t, v)
    start, stop = _span(t, start, stop)
    inside = v[(t > start) & (t < stop)]
    ends = [float(numpy.interp(start, t, v)), float(numpy.interp(stop, t, v))]
    return max(ends + [float(x) for x in inside])


def _sample(t, v, when):
    when = _number(when, "sample time")
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"sample time {when} is outside time [{t[0]}, {t[-1]}]")
    return float(numpy.interp(when, t, v))


# READ ACCESS

def cycle_access(t, clk, qs, vdd, edges, window, expected):
    qs = _waves(qs, "qs")
    t, clk, *qs = _series(t, clk, *qs)
    vdd = _positive(vdd, "vdd")
    window = _positive(window, "window")
    edges = [_number(edge, "edge") for edge in edges]
    if not edges:
        raise MeasureError("no read cycle edges")
    expected = list(expected)
    if len(expected) != len(edges):
        raise MeasureError(f"{len(expected)} expected words for {len(edges)} read edges")
    half = vdd / 2

    clock = _crossings(t, clk, half, "rise")
    outputs = [_crossings(t, q, half, "either") for q in qs]

    accesses = []
    for edge, word in zip(edges, expected):
        word = _word(word, len(qs), "expected word")
        start = clock[(clock >= edge - window / 2) & (clock <= edge + window / 2)]
        if len(start) == 0:
            raise MeasureError(f"no rising CLK edge near {edge}")
        start = start[0]

        # Reject a window that runs past the end of the simulation, because a
        # late Q crossing in it would go unseen.
        stop = start + window
        if stop > t[-1]:
            raise MeasureError(f"read window from {start} ends after the last time point")

        last = None
        for bit, (q, times) in enumerate(zip(qs, outputs)):
            times = times[(times >= start) & (times <= stop)]
            wanted = bool(word >> bit & 1)
            if (_sample(t, q, start) > half) != wanted and len(times) == 0:
                raise MeasureError(f"Q{bit} must change to {int(wanted)} in the read at {start} "
                                   "and never crosses vdd/2")
            if len(times):
                last = times[-1] if last is None else max(last, times[-1])
        if last is not None:
            accesses.append(last - start)

    if not accesses:
        raise MeasureError("no Q output crosses vdd/2 in any read cycle")
    return float(max(accesses))


def _right(value, wanted, vdd):
    return value > BAND[1] * vdd if wanted else value < BAND[0] * vdd


def read_bits(t, qs, when, word, vdd):
    """Whether each bit sits on the right side of the undecided band at one instant."""
    qs = _waves(qs, "qs")
    t, *qs = _series(t, *qs)
    vdd = _positive(vdd, "vdd")
    word = _word(word, len(qs), "expected word")
    return [_right(_sample(t, q, when), bool(word >> bit & 1), vdd) for bit, q in enumerate(qs)]


def count_errors(t, qs, sample_times, expected, vdd):
    qs = _waves(qs, "qs")
    t, *qs = _series(t, *qs)
    vdd = _positive(vdd, "vdd")
    sample_times = list(sample_times)
    expected = list(expected)
    if not sample_times:
        raise MeasureError("no sample times")
    if len(expected) != len(sample_times):
        raise MeasureError(f"{len(expected)} expected words for {len(sample_times)} sample times")

    errors = 0
    for when, word in zip(sample_times, expected):
        errors += read_bits(t, qs, when, word, vdd).count(False)
    return errors


def map_disagreements(t, qs, sample_times, expected, predicted, vdd):
    """Bits whose real read differs from the map's prediction (True where the map says it passes)."""
    qs = _waves(qs, "qs")
    t, *qs = _series(t, *qs)
    vdd = _positive(vdd, "vdd")
    sample_times = list(sample_times)
    expected = list(expected)
    predicted = list(predicted)
    if not sample_times:
        raise MeasureError("no sample times")
    if not len(expected) == len(predicted) == len(sample_times):
        raise MeasureError(f"{len(expected)} expected words and {len(predicted)} predictions "
                           f"for {len(sample_times)} sample times")

    disagreements = 0
    for when, word, bits in zip(sample_times, expected, predicted):
        bits = list(bits)
        if len(bits) != len(qs) or not all(isinstance(bit, (bool, numpy.bool_)) for bit in bits):
            raise MeasureError(f"prediction {bits!r} must hold {len(qs)} booleans")
        read = read_bits(t, qs, when, word, vdd)
        disagreements += sum(bool(real) != bool(wanted) for real, wanted in zip(read, bits))
    return disagreements


# SUPPLY ENERGY

def supply_energy(t, v, i, start, stop):
    t, v, i = _series(t, v, i)
    start, stop = _span(t, start, stop)

    # ngspice gives the current into the positive terminal, so a source that
    # delivers energy shows a negative current.
    power = -v * i
    inside = (t > start) & (t < stop)
    times = numpy.concatenate(([start], t[inside], [stop]))
    powers = numpy.concatenate(([numpy.interp(start, t, power)], power[inside], [numpy.interp(stop, t, power)]))
    return float(numpy.sum((powers[1:] + powers[:-1]) / 2 * numpy.diff(times)))


# DELAY LINE

def latch_map(t, taps, masters, clocks, windows, expected, vdd, closing="fall"):
    """Pass or fail by window, code and bit, from each output latch's master node.

    Each latch closes on the given edge of its clock.
    """
    taps = _waves(taps, "taps")
    masters = _waves(masters, "masters")
    clocks = _waves(clocks, "latch clocks")
    if len(taps) != TAPS:
        raise MeasureError(f"{len(taps)} taps given, the delay line has {TAPS}")
    if len(clocks) != len(masters):
        raise MeasureError(f"{len(clocks)} latch clocks for {len(masters)} master nodes")
    t, *waves = _series(t, *taps, *masters, *clocks)
    taps = waves[:TAPS]
    masters = waves[TAPS:TAPS + len(masters)]
    clocks = waves[TAPS + len(masters):]
    windows = _waves(windows, "windows")
    expected = list(expected)
    if len(expected) != len(windows):
        raise MeasureError(f"{len(expected)} expected words for {len(windows)} windows")
    vdd = _positive(vdd, "vdd")
    half = vdd / 2

    fired = [_crossings(t, tap, half, "rise") for tap in taps]
    if closing not in ("rise", "fall"):
        raise MeasureError(f"closing edge must be rise or fall, not {closing!r}")
    closings = [_crossings(t, clock, half, closing) for clock in clocks]
    results = numpy.zeros((len(windows), TAPS, len(masters)), dtype=bool)
    for number, (window, word) in enumerate(zip(windows, expected)):
        if len(window) != 2:
            raise MeasureError(f"window {number} must be a (start, stop) pair")
        start, stop = _span(t, *window)
        word = _word(word, len(masters), "expected word")

        times = []
        for code, rises in enumerate(fired):
            rises = rises[(rises >= start) & (rises <= stop)]
            if len(rises) == 0:
                raise MeasureError(f"tap {code} does not fire in window {number} [{start}, {stop}]")
            times.append(rises[0])

        # Code k closes the latch at tap k's rise plus this read's own delay
        # from the last tap to the closing edge, seen at code 15.
        for bit, (master, falls) in enumerate(zip(masters, closings)):
            falls = falls[(falls >= times[-1]) & (falls <= stop)]
            if len(falls) == 0:
                raise MeasureError(f"latch {bit} does not close after the last tap in window {number}")
            offset = falls[0] - times[-1]
            wanted = bool(word >> bit & 1)
            # The master's inverter decides the latch, so the node is judged against its
            # switching point near VDD/2, not the undecided band of a logic output.
            for code, rise in enumerate(times):
                level = _sample(t, master, rise + offset)
                results[number, code, bit] = level > half if wanted else level < half
    return results


def code_passes(results):
    """A code passes when every bit of every window passes."""
    results = numpy.asarray(results)
    if results.dtype != bool or results.ndim != 3 or results.shape[1] != TAPS or 0 in results.shape:
        raise MeasureError(f"map results must be booleans by window, {TAPS} codes and bit")
    return [bool(passed) for passed in results.all(axis=(0, 2))]


def settle_time(t, v, wanted, vdd, start, stop):
    """Last entry of a node into the right side of the undecided band before stop."""
    t, v = _series(t, v)
    vdd = _positive(vdd, "vdd")
    start, stop = _span(t, start, stop)
    if not _right(_sample(t, v, stop), bool(wanted), vdd):
        raise MeasureError(f"node is not on the {int(bool(wanted))} side of the band at {stop}")
    level = BAND[1] * vdd if wanted else BAND[0] * vdd
    entries = _crossings(t, v, level, "rise" if wanted else "fall")
    entries = entries[(entries >= start) & (entries <= stop)]
    if len(entries) == 0:
        return start
    return float(entries[-1])


def decision_margin(t, masters, clocks, word, vdd, start, stop, closing="fall"):
    """Least time by which a bit's master settles before its own latch closes."""
    masters = _waves(masters, "masters")
    clocks = _waves(clocks, "latch clocks")
    if len(clocks) != len(masters):
        raise MeasureError(f"{len(clocks)} latch clocks for {len(masters)} master nodes")
    word = _word(word, len(masters), "expected word")
    margin = None
    for bit, (master, clock) in enumerate(zip(masters, clocks)):
        shut = first_crossing(t, clock, vdd / 2, closing, start=start, stop=stop)
        settled = settle_time(t, master, word >> bit & 1, vdd, start, shut)
        margin = shut - settled if margin is None else min(margin, shut - settled)
    return margin


# CELL AND INVERTER

def trip_point(t, vin, vout):
    """Forced input level where an inverter's output equals its input.

    The crossing is found in time and vin read there, so that a microvolt step of the forced
    node, where another source's breakpoint cuts the time step, does not stop the measure.
    """
    t, vin, vout = _series(t, _array(vin, "vin"), _array(vout, "vout"))
    points = _crossings(t, vout - vin, 0.0, "either")
    if len(points) == 0:
        raise MeasureError("vout never equals vin in the sweep")
    if len(points) > 1:
        raise MeasureError(f"vout equals vin {len(points)} times, an inverter crosses once")
    return float(numpy.interp(points[0], t, vin))


def flip_time(t, wl, q, qb, bit, vdd, start, stop):
    """Storage-node crossing after the write wordline's rise, counted only if it stays."""
    t, wl, q, qb = _series(t, wl, q, qb)
    vdd = _positive(vdd, "vdd")
    start, stop = _span(t, start, stop)
    if bit not in (0, 1) or isinstance(bit, float):
        raise MeasureError(f"written bit {bit!r} is neither 0 nor 1")
    opened = first_crossing(t, wl, vdd / 2, "rise", start=start, stop=stop)

    flips = _crossings(t, q - qb, 0.0, "either")
    flips = flips[(flips >= opened) & (flips <= stop)]
    if len(flips) == 0:
        raise MeasureError(f"q and qb do not cross after the word line rises at {opened}")
    if len(flips) > 1:
        raise MeasureError(f"q and qb cross back at {flips[1]}, the cell does not stay written")

    # The nodes must end apart by more than the undecided band, on the written side.
    difference = _sample(t, q, stop) - _sample(t, qb, stop)
    apart = (BAND[1] - BAND[0]) * vdd
    if (difference > 0) != bool(bit) or abs(difference) < apart:
        raise MeasureError(f"q - qb is {difference:.3f} V at {stop}, the cell does not hold {bit}")
    return float(flips[0] - opened)


def min_separation(t, q, qb, start, stop):
    t, q, qb = _series(t, q, qb)
    start, stop = _span(t, start, stop)
    difference = q - qb

    ends = numpy.interp([start, stop], t, difference)
    inside = difference[(t > start) & (t < stop)]
    values = numpy.concatenate((ends, inside))

    # q and qb swapping sides between samples means the interpolated
    # separation reaches zero there.
    if numpy.any(values > 0) and numpy.any(values < 0):
        return 0.0
    return float(numpy.min(numpy.abs(values)))


# SENSE EDGE

def sense_margin(t, nodes, trip, when, falling):
    """Worst distance of the sense nodes from the trip point, positive on the right side."""
    nodes = _waves(nodes, "nodes")
    t, *nodes = _series(t, *nodes)
    trip = _number(trip, "trip point")
    if not isinstance(falling, (bool, numpy.bool_)):
        raise MeasureError(f"falling must be a boolean, found {falling!r}")
    values = [_sample(t, node, when) for node in nodes]
    return float(min(trip - value if falling else value - trip for value in values))


def lead_taps(t, clock, sense, entry, last, stages, need, vdd, start, stop, closing="fall"):
    """Lead of the latch's closing edge over a falling sense node's crossing of need.

    The lead is counted in steps of the read's own delay line: the taps from the entry
    stage's output to the last stage's output rise stages steps apart.
    """
    t, clock, sense, entry, last = _series(t, clock, sense, entry, last)
    need = _number(need, "sense level")
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise MeasureError(f"stages must be a whole number of at least 1, found {stages!r}")
    half = _positive(vdd, "vdd") / 2
    closed = first_crossing(t, clock, half, closing, start, stop)
    reached = first_crossing(t, sense, need, "fall", start, stop)
    first = first_crossing(t, entry, half, "rise", start, stop)
    final = first_crossing(t, last, half, "rise", first, stop)
    step = (final - first) / stages
    if step <= 0:
        raise MeasureError("the last tap rose with the entry tap")
    return (closed - reached) / step


def latch_hold(t, clock, sense, wanted, vdd, start, stop, closing="fall"):
    """Time from the latch's closing edge to the sense output's return past vdd/2."""
    t, clock, sense = _series(t, clock, sense)
    vdd = _positive(vdd, "vdd")
    start, stop = _span(t, start, stop)
    shut = first_crossing(t, clock, vdd / 2, closing, start=start, stop=stop)
    # The master decides at its inverter's switching point, near vdd/2, so the sense output
    # only has to be past that point when the latch closes.
    level = _sample(t, sense, shut)
    if (level > vdd / 2) != bool(wanted):
        raise MeasureError(f"sense output is not a decided {int(bool(wanted))} when the latch closes at {shut}")
    restored = first_crossing(t, sense, vdd / 2, "fall" if wanted else "rise", start=shut, stop=stop)
    return float(restored - shut)


# SIMULATOR LOG

def transient_seconds(text):
    """CPU seconds of the one transient analysis that the log reports."""
    found = re.findall(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"log reports {len(found)} transient analysis times, expected 1")
    seconds = _number(found[0], "transient analysis time")
    if seconds < 0:
        raise MeasureError(f"transient analysis time {seconds} is negative")
    return seconds
