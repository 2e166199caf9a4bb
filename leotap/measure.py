import math

import numpy


TAPS = 16
EDGES = ("rise", "fall", "either")
BAND = (0.2, 0.8)  # undecided band, fraction of vdd


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _series(t, *waves, axis="time"):
    t = _array(t, axis)
    if len(t) < 2:
        raise MeasureError(f"{axis} has {len(t)} points, at least 2 are needed")
    if numpy.any(numpy.diff(t) < 0):
        raise MeasureError(f"{axis} decreases")

    arrays = [t]
    for number, wave in enumerate(waves):
        wave = _array(wave, f"waveform {number}")
        if len(wave) != len(t):
            raise MeasureError(f"waveform {number} has {len(wave)} points, {axis} has {len(t)}")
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


def _sample(t, v, when):
    when = _number(when, "sample time")
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"sample time {when} is outside time [{t[0]}, {t[-1]}]")
    return float(numpy.interp(when, t, v))


# READ ACCESS

def cycle_access(t, clk, qs, vdd, edges, window):
    qs = _waves(qs, "qs")
    t, clk, *qs = _series(t, clk, *qs)
    vdd = _positive(vdd, "vdd")
    window = _positive(window, "window")
    edges = [_number(edge, "edge") for edge in edges]
    if not edges:
        raise MeasureError("no read cycle edges")
    half = vdd / 2

    clock = _crossings(t, clk, half, "rise")
    outputs = [_crossings(t, q, half, "either") for q in qs]

    accesses = []
    for edge in edges:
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
        for times in outputs:
            times = times[(times >= start) & (times <= stop)]
            if len(times):
                last = times[-1] if last is None else max(last, times[-1])
        if last is not None:
            accesses.append(last - start)

    if not accesses:
        raise MeasureError("no Q output crosses vdd/2 in any read cycle")
    return float(max(accesses))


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

    low, high = BAND[0] * vdd, BAND[1] * vdd
    errors = 0
    for when, word in zip(sample_times, expected):
        word = _word(word, len(qs), "expected word")
        for bit, q in enumerate(qs):
            value = _sample(t, q, when)
            if low <= value <= high:
                errors += 1
            elif (value > high) != bool(word >> bit & 1):
                errors += 1
    return errors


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

def tap_map(t, taps, senses, windows, expected, offset, vdd):
    taps = _waves(taps, "taps")
    senses = _waves(senses, "senses")
    if len(taps) != TAPS:
        raise MeasureError(f"{len(taps)} taps given, the delay line has {TAPS}")
    t, *waves = _series(t, *taps, *senses)
    taps, senses = waves[:TAPS], waves[TAPS:]
    windows = _waves(windows, "windows")
    expected = list(expected)
    if len(expected) != len(windows):
        raise MeasureError(f"{len(expected)} expected words for {len(windows)} windows")
    offset = _number(offset, "offset")
    vdd = _positive(vdd, "vdd")
    half = vdd / 2

    fired = [_crossings(t, tap, half, "rise") for tap in taps]
    passes = [True] * TAPS
    for number, (window, word) in enumerate(zip(windows, expected)):
        if len(window) != 2:
            raise MeasureError(f"window {number} must be a (start, stop) pair")
        start, stop = _span(t, *window)
        word = _word(word, len(senses), "expected word")

        for code, times in enumerate(fired):
            times = times[(times >= start) & (times <= stop)]
            if len(times) == 0:
                raise MeasureError(f"tap {code} does not fire in window {number} [{start}, {stop}]")
            strobe = times[0] + offset
            for bit, sense in enumerate(senses):
                value = _sample(t, sense, strobe)
                wanted = bool(word >> bit & 1)
                if not (value > half if wanted else value < half):
                    passes[code] = False
    return passes


# CELL AND INVERTER

def trip_point(vin, vout):
    vin = _array(vin, "vin")
    vout = _array(vout, "vout")
    if len(vin) >= 2 and vin[-1] < vin[0]:
        vin, vout = vin[::-1], vout[::-1]
    vin, vout = _series(vin, vout, axis="vin")

    points = _crossings(vin, vout - vin, 0.0, "either")
    if len(points) == 0:
        raise MeasureError("vout never equals vin in the sweep")
    if len(points) > 1:
        raise MeasureError(f"vout equals vin {len(points)} times, an inverter crosses once")
    return float(points[0])


def flip_time(t, wl, q, qb, vdd, start):
    t, wl, q, qb = _series(t, wl, q, qb)
    vdd = _positive(vdd, "vdd")
    opened = first_crossing(t, wl, vdd / 2, "rise", start=start)

    flips = _crossings(t, q - qb, 0.0, "either")
    flips = flips[flips >= opened]
    if len(flips) == 0:
        raise MeasureError(f"q and qb do not cross after the word line rises at {opened}")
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
