import math

import numpy
import pytest

from leotap.measure import (MeasureError, count_errors, crossings, cycle_access, first_crossing,
                            flip_time, min_separation, supply_energy, tap_map, trip_point, value_at)

NS = 1e-9
VDD = 1.8


def pwl(t, points):
    times, values = zip(*points)
    return numpy.interp(t, numpy.array(times) * NS, values)


def grid(stop, step=0.01):
    return numpy.arange(0, round(stop / step) + 1) * step * NS


# CROSSINGS

# fast rise 0..2 ns, slow fall 6..10 ns, so a level of 0.25 V is crossed
# rising at 0.5 ns and falling at 9 ns
RAMP_T = numpy.arange(11) * NS
RAMP_V = pwl(RAMP_T, [(0, 0), (2, 1), (6, 1), (10, 0)])


def test_crossings_edges():
    assert crossings(RAMP_T, RAMP_V, 0.25, "rise") == pytest.approx([0.5 * NS], rel=1e-12)
    assert crossings(RAMP_T, RAMP_V, 0.25, "fall") == pytest.approx([9 * NS], rel=1e-12)
    assert crossings(RAMP_T, RAMP_V, 0.25) == pytest.approx([0.5 * NS, 9 * NS], rel=1e-12)
    assert crossings(RAMP_T, RAMP_V, 0.75, "fall") == pytest.approx([7 * NS], rel=1e-12)
    assert len(crossings(RAMP_T, RAMP_V, 1.5)) == 0


def test_crossings_on_sample():
    t = numpy.arange(5.0)
    assert crossings(t, [0, 1, 2, 1, 0], 1.0, "rise") == pytest.approx([1.0])
    assert crossings(t, [0, 1, 2, 1, 0], 1.0, "fall") == pytest.approx([3.0])
    assert len(crossings(t, [0, 1, 0, 1, 0], 1.0)) == 0
    assert crossings(t, [0, 1, 1, 2, 2], 1.0) == pytest.approx([2.0])


@pytest.mark.parametrize("t, v, level, edge", [
    (RAMP_T, RAMP_V, 0.25, "up"),
    (RAMP_T, RAMP_V, 0.25, "Rise"),
    ([], [], 0.25, "rise"),
    ([0.0], [1.0], 0.25, "rise"),
    (RAMP_T, RAMP_V[:-1], 0.25, "rise"),
    (RAMP_T[::-1], RAMP_V, 0.25, "rise"),
    (RAMP_T, numpy.where(RAMP_T > 3 * NS, numpy.nan, RAMP_V), 0.25, "rise"),
    (RAMP_T, RAMP_V, math.nan, "rise"),
])
def test_crossings_bad_input(t, v, level, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, level, edge)


def test_first_crossing():
    t = grid(40)
    v = pwl(t, [(0, 0), (5, 0), (6, 1), (15, 1), (17, 0), (25, 0), (26, 1), (40, 1)])
    assert first_crossing(t, v, 0.5, "rise") == pytest.approx(5.5 * NS, rel=1e-9)
    assert first_crossing(t, v, 0.5, "fall") == pytest.approx(16 * NS, rel=1e-9)
    assert first_crossing(t, v, 0.5, "rise", start=6 * NS) == pytest.approx(25.5 * NS, rel=1e-9)
    assert first_crossing(t, v, 0.5, "either", start=6 * NS, stop=30 * NS) == pytest.approx(16 * NS, rel=1e-9)
    with pytest.raises(MeasureError, match="no rise crossing"):
        first_crossing(t, v, 0.5, "rise", start=6 * NS, stop=20 * NS)
    with pytest.raises(MeasureError):
        first_crossing(t, v, 1.5, "either")
    with pytest.raises(MeasureError):
        first_crossing(t, v, 0.5, "sideways")


def test_value_at():
    assert value_at(RAMP_T, RAMP_V, 1.5 * NS) == pytest.approx(0.75, rel=1e-12)
    assert value_at(RAMP_T, RAMP_V, 8.5 * NS) == pytest.approx(0.375, rel=1e-12)
    assert value_at(RAMP_T, RAMP_V, 0.0) == 0.0
    assert value_at(RAMP_T, RAMP_V, 10 * NS) == 0.0
    for when in (-0.1 * NS, 10.1 * NS, math.nan):
        with pytest.raises(MeasureError):
            value_at(RAMP_T, RAMP_V, when)
    with pytest.raises(MeasureError):
        value_at(RAMP_T, RAMP_V[:5], 1 * NS)


# READ ACCESS

def clock(t, rising, width=5.0, ramp=0.1):
    points = [(0, 0)]
    for edge in rising:
        start = edge - ramp / 2
        points += [(start, 0), (start + ramp, VDD), (start + width, VDD), (start + width + ramp, 0)]
    return pwl(t, points + [(t[-1] / NS, 0)])


def q_steps(t, steps, initial):
    points = [(0, initial)]
    level = initial
    for when in steps:
        points += [(when - 0.05, level)]
        level = VDD - level
        points += [(when + 0.05, level)]
    return pwl(t, points + [(t[-1] / NS, level)])


CYCLES = [1, 11, 21, 31]


def access_case(delays):
    # delays[n] = (q0 delay, q1 delay) in ns after CLK of cycle n, None where
    # that bit keeps its value
    t = grid(42)
    clk = clock(t, CYCLES)
    q0 = q_steps(t, [edge + delay[0] for edge, delay in zip(CYCLES, delays) if delay[0] is not None], 0)
    q1 = q_steps(t, [edge + delay[1] for edge, delay in zip(CYCLES, delays) if delay[1] is not None], VDD)
    return t, clk, [q0, q1]


@pytest.mark.parametrize("delays, worst", [
    ([(3.0, 4.5), (1.2, None), (None, None), (2.0, 2.5)], 4.5),
    ([(2.0, 2.5), (None, None), (1.2, None), (3.0, 4.5)], 4.5),
    ([(1.0, 1.5), (None, 2.0), (None, None), (1.1, None)], 2.0),
    ([(None, None), (1.0, 1.2), (None, 0.8), (None, None)], 1.2),
])
def test_cycle_access_worst(delays, worst):
    t, clk, qs = access_case(delays)
    edges = [edge * NS for edge in CYCLES]
    assert cycle_access(t, clk, qs, VDD, edges, 8 * NS) == pytest.approx(worst * NS, rel=1e-6)

    # approximate edges still find the real CLK crossing
    rough = numpy.array([edge + 0.7 for edge in CYCLES]) * NS
    assert cycle_access(t, clk, qs, VDD, rough, 8 * NS) == pytest.approx(worst * NS, rel=1e-6)


def test_cycle_access_ignores_other_cycles():
    t, clk, qs = access_case([(3.0, 4.5), (1.2, None), (None, None), (2.0, 2.5)])
    edges = [11 * NS, 31 * NS]
    assert cycle_access(t, clk, qs, VDD, edges, 8 * NS) == pytest.approx(2.5 * NS, rel=1e-6)


def test_cycle_access_bad_input():
    t, clk, qs = access_case([(None, None)] * 4)
    edges = [edge * NS for edge in CYCLES]
    with pytest.raises(MeasureError, match="no Q output"):
        cycle_access(t, clk, qs, VDD, edges, 8 * NS)

    t, clk, qs = access_case([(1.0, 1.5)] * 4)
    with pytest.raises(MeasureError):
        cycle_access(t, clk, [], VDD, edges, 8 * NS)
    with pytest.raises(MeasureError):
        cycle_access(t, clk, qs, VDD, [], 8 * NS)
    with pytest.raises(MeasureError):
        cycle_access(t, clk, [qs[0][:-1], qs[1]], VDD, edges, 8 * NS)
    with pytest.raises(MeasureError):
        cycle_access(t, clk, qs, VDD, edges, 0.0)
    with pytest.raises(MeasureError, match="no rising CLK edge"):
        cycle_access(t, clk, qs, VDD, [6 * NS], 8 * NS)
    with pytest.raises(MeasureError, match="ends after"):
        cycle_access(t, clk, qs, VDD, edges, 16 * NS)
    broken = clk.copy()
    broken[100] = numpy.nan
    with pytest.raises(MeasureError):
        cycle_access(t, broken, qs, VDD, edges, 8 * NS)


# READ ERRORS

def test_count_errors():
    t = numpy.array([0.0, 10.0, 20.0, 30.0]) * NS
    q0 = numpy.array([1.7, 0.1, 0.5, 1.0])
    q1 = numpy.array([0.1, 1.7, 1.5, 1.7])
    qs = [q0, q1]
    assert count_errors(t, qs, [0.0, 10 * NS], [0b01, 0b10], VDD) == 0
    assert count_errors(t, qs, [0.0, 10 * NS], [0b10, 0b10], VDD) == 2
    assert count_errors(t, qs, [0.0, 10 * NS], [0b11, 0b11], VDD) == 2

    # 0.5 V is below vdd/2 but inside the undecided band, 1.5 V is above 0.8 vdd
    assert count_errors(t, qs, [20 * NS], [0b10], VDD) == 1
    assert count_errors(t, qs, [30 * NS], [0b11], VDD) == 1
    assert count_errors(t, qs, [30 * NS], [0b10], VDD) == 1

    # halfway between samples, 1.7 and 0.1 interpolate to 0.9 V
    assert count_errors(t, qs, [5 * NS], [0b00], VDD) == 2
    assert count_errors(t, qs, [1 * NS, 9 * NS], [0b01, 0b10], VDD) == 0

    # at 2 ns and 8 ns every bit is on the right side but inside the band
    assert count_errors(t, qs, [2 * NS, 8 * NS], [0b01, 0b10], VDD) == 4


@pytest.mark.parametrize("qs, times, expected", [
    ([], [0.0], [0]),
    ("wave", [], []),
    ("wave", [0.0, 1e-9], [0]),
    ("wave", [40e-9], [0]),
    ("wave", [0.0], [4]),
    ("wave", [0.0], [-1]),
    ("wave", [0.0], [1.5]),
    ("short", [0.0], [0]),
    ("nan", [0.0], [0]),
])
def test_count_errors_bad_input(qs, times, expected):
    t = numpy.array([0.0, 10.0, 20.0, 30.0]) * NS
    wave = numpy.array([1.7, 0.1, 0.1, 1.7])
    if qs == "wave":
        qs = [wave, wave]
    elif qs == "short":
        qs = [wave, wave[:3]]
    elif qs == "nan":
        qs = [wave, numpy.array([1.7, numpy.nan, 0.1, 1.7])]
    with pytest.raises(MeasureError):
        count_errors(t, qs, times, expected, VDD)


# SUPPLY ENERGY

def test_supply_energy_constant():
    t = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    v = numpy.full(5, VDD)
    i = numpy.full(5, -2e-3)
    expected = VDD * 2e-3 * 2.5 * NS
    assert supply_energy(t, v, i, 0.75 * NS, 3.25 * NS) == pytest.approx(expected, rel=1e-12)
    assert expected > 0


def test_supply_energy_triangle():
    # a 4 mA triangle over 2 ns at 1.8 V delivers 1.8 * 4e-3 * 2e-9 / 2 = 7.2 pJ;
    # rectangles on these samples would give 14.4 pJ over [0, 2] ns
    t = numpy.array([0.0, 1.0, 2.0, 3.0]) * NS
    v = numpy.full(4, VDD)
    i = numpy.array([0.0, -4e-3, 0.0, 0.0])
    assert supply_energy(t, v, i, 0.0, 3 * NS) == pytest.approx(7.2e-12, rel=1e-12)
    assert supply_energy(t, v, i, 0.0, 1 * NS) == pytest.approx(3.6e-12, rel=1e-12)

    # window ends between samples: from 0.5 ns to 1.5 ns the current averages 3 mA
    assert supply_energy(t, v, i, 0.5 * NS, 1.5 * NS) == pytest.approx(VDD * 3e-3 * NS, rel=1e-12)


def test_supply_energy_sign():
    t = numpy.array([0.0, 1.0]) * NS
    v = numpy.full(2, VDD)
    assert supply_energy(t, v, numpy.full(2, 1e-3), 0.0, NS) == pytest.approx(-VDD * 1e-12, rel=1e-12)


@pytest.mark.parametrize("start, stop, current", [
    (2 * NS, 1 * NS, "good"),
    (1 * NS, 1 * NS, "good"),
    (-1 * NS, 1 * NS, "good"),
    (0.0, 5 * NS, "good"),
    (0.0, math.nan, "good"),
    (0.0, 1 * NS, "short"),
    (0.0, 1 * NS, "nan"),
])
def test_supply_energy_bad_input(start, stop, current):
    t = numpy.array([0.0, 1.0, 2.0, 3.0]) * NS
    v = numpy.full(4, VDD)
    i = {"good": numpy.full(4, -1e-3), "short": numpy.full(3, -1e-3),
         "nan": numpy.array([-1e-3, numpy.nan, -1e-3, -1e-3])}[current]
    with pytest.raises(MeasureError):
        supply_energy(t, v, i, start, stop)


# DELAY LINE

WINDOWS = [(0, 20), (20, 40)]


def delay_line(t, dead_tap=None):
    taps = []
    for code in range(16):
        points = [(0, 0)]
        for start, _ in WINDOWS:
            fire = start + 2 + 0.5 * code
            points += [(fire, 0), (fire + 0.05, VDD), (start + 18, VDD), (start + 18.05, 0)]
        taps.append(pwl(t, points + [(t[-1] / NS, 0)]) if code != dead_tap else numpy.zeros_like(t))
    return taps


def sense_outputs(t, expected, resolve):
    # each output starts a window on the wrong side and resolves late
    senses = []
    for bit in range(2):
        points = []
        for (start, _), word, late in zip(WINDOWS, expected, resolve):
            right = VDD if word >> bit & 1 else 0.0
            points += [(start + 0.1, VDD - right), (start + late, VDD - right), (start + late + 0.1, right)]
        senses.append(pwl(t, points))
    return senses


def windows_in_seconds():
    return [(start * NS, stop * NS) for start, stop in WINDOWS]


@pytest.mark.parametrize("expected, resolve, first", [
    ([0b01, 0b10], [6.0, 7.2], 9),
    ([0b10, 0b01], [7.2, 6.0], 9),
    ([0b11, 0b00], [4.0, 4.0], 3),
    ([0b00, 0b11], [1.0, 1.0], 0),
])
def test_tap_map(expected, resolve, first):
    # tap k crosses vdd/2 at window start + 2.025 ns + 0.5 ns * k and the strobe
    # lands 1 ns later, the outputs cross vdd/2 at window start + resolve + 0.05 ns
    t = grid(40)
    passes = tap_map(t, delay_line(t), sense_outputs(t, expected, resolve), windows_in_seconds(),
                     expected, 1 * NS, VDD)
    assert passes == [code >= first for code in range(16)]
    assert all(type(result) is bool for result in passes)


def test_tap_map_offset():
    t = grid(40)
    expected, resolve = [0b01, 0b10], [6.0, 7.2]
    senses = sense_outputs(t, expected, resolve)
    passes = tap_map(t, delay_line(t), senses, windows_in_seconds(), expected, 2 * NS, VDD)
    assert passes == [code >= 7 for code in range(16)]
    passes = tap_map(t, delay_line(t), senses, windows_in_seconds(), [0b10, 0b10], 2 * NS, VDD)
    assert passes == [False] * 16


def test_tap_map_bad_input():
    t = grid(40)
    expected = [0b01, 0b10]
    taps = delay_line(t)
    senses = sense_outputs(t, expected, [6.0, 7.2])
    windows = windows_in_seconds()
    with pytest.raises(MeasureError, match="tap 4 does not fire"):
        tap_map(t, delay_line(t, dead_tap=4), senses, windows, expected, NS, VDD)
    with pytest.raises(MeasureError, match="outside time"):
        tap_map(t, taps, senses, windows, expected, 20 * NS, VDD)
    with pytest.raises(MeasureError, match="15 taps"):
        tap_map(t, taps[:15], senses, windows, expected, NS, VDD)
    with pytest.raises(MeasureError):
        tap_map(t, taps, [], windows, expected, NS, VDD)
    with pytest.raises(MeasureError):
        tap_map(t, taps, senses, [], [], NS, VDD)
    with pytest.raises(MeasureError):
        tap_map(t, taps, senses, windows, expected[:1], NS, VDD)
    with pytest.raises(MeasureError):
        tap_map(t, taps, senses, windows, [0b100, 0], NS, VDD)
    with pytest.raises(MeasureError):
        tap_map(t, taps, [senses[0][:-1], senses[1]], windows, expected, NS, VDD)
    with pytest.raises(MeasureError):
        tap_map(t, taps, senses, windows, expected, math.nan, VDD)


# INVERTER AND CELL

def inverter(vin):
    # 1.8 V below 0.7 V, falling 9 V/V to 0 at 0.9 V, so vout = vin at 0.81 V
    return numpy.interp(vin, [0.0, 0.7, 0.9, 1.8], [VDD, VDD, 0.0, 0.0])


def test_trip_point():
    vin = numpy.linspace(0, 1.8, 361)
    assert trip_point(vin, inverter(vin)) == pytest.approx(0.81, abs=1e-9)
    assert trip_point(vin[::-1], inverter(vin[::-1])) == pytest.approx(0.81, abs=1e-9)
    coarse = numpy.linspace(0, 1.8, 7)
    assert trip_point(coarse, inverter(coarse)) == pytest.approx(0.6 + 0.3 * 1.2 / 2.1, abs=1e-9)


def test_trip_point_bad_input():
    vin = numpy.linspace(0, 1.5, 151)
    with pytest.raises(MeasureError, match="never"):
        trip_point(vin, numpy.full_like(vin, VDD))
    with pytest.raises(MeasureError):
        trip_point(numpy.concatenate((vin, vin)), numpy.concatenate((inverter(vin), inverter(vin))))
    with pytest.raises(MeasureError):
        trip_point(vin, inverter(vin)[:-1])
    with pytest.raises(MeasureError):
        trip_point([], [])
    with pytest.raises(MeasureError, match="crosses once"):
        trip_point(vin, numpy.where(vin > 1.2, 1.4, inverter(vin)))


def cell_case():
    t = grid(20)
    wl = pwl(t, [(0, 0), (1, 0), (1.1, VDD), (2, VDD), (2.1, 0), (10, 0), (10.1, VDD), (14, VDD), (14.1, 0)])
    # a glitch crosses at 4.15 ns and back at 4.25 ns, before the second pulse
    q = pwl(t, [(0, VDD), (4, VDD), (4.2, 0.6), (4.4, VDD), (10.5, VDD), (11.5, 0)])
    qb = pwl(t, [(0, 0), (4, 0), (4.2, 1.2), (4.4, 0), (10.8, 0), (11.4, VDD)])
    return t, wl, q, qb


def test_flip_time():
    t, wl, q, qb = cell_case()
    # q = 1.8 - 1.8 (t - 10.5), qb = 3 (t - 10.8), equal at t = 10.8 + 1.26 / 4.8
    flip = 10.8 + 1.26 / 4.8
    assert flip_time(t, wl, q, qb, VDD, 5 * NS) == pytest.approx((flip - 10.05) * NS, rel=1e-6)
    assert flip_time(t, wl, q, qb, VDD, 10.05 * NS) == pytest.approx((flip - 10.05) * NS, rel=1e-6)
    assert flip_time(t, wl, q, qb, VDD, 0.0) == pytest.approx((4.15 - 1.05) * NS, rel=1e-6)


def test_flip_time_bad_input():
    t, wl, q, qb = cell_case()
    with pytest.raises(MeasureError, match="do not cross"):
        flip_time(t, wl, q, q + 0.1, VDD, 5 * NS)
    with pytest.raises(MeasureError):
        flip_time(t, wl, q, qb, VDD, 12 * NS)
    with pytest.raises(MeasureError):
        flip_time(t, wl[:-1], q, qb, VDD, 5 * NS)
    with pytest.raises(MeasureError):
        flip_time(t, wl, q, qb, math.nan, 5 * NS)


def test_min_separation():
    t = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    q = numpy.array([1.8, 1.6, 1.2, 1.4, 1.8])
    qb = numpy.array([0.0, 0.2, 0.4, 0.2, 0.0])
    assert min_separation(t, q, qb, 0.0, 4 * NS) == pytest.approx(0.8)
    assert min_separation(t, qb, q, 0.0, 4 * NS) == pytest.approx(0.8)
    assert min_separation(t, q, qb, 0.0, 1.5 * NS) == pytest.approx(1.1)
    assert min_separation(t, q, qb, 2.5 * NS, 3.75 * NS) == pytest.approx(1.0)
    assert min_separation(t, q, [0.0, 0.0, 1.6, 0.0, 0.0], 0.5 * NS, 3.5 * NS) == 0.0


def test_min_separation_bad_input():
    t = numpy.array([0.0, 1.0, 2.0]) * NS
    q = numpy.array([1.8, 1.6, 1.2])
    qb = numpy.array([0.0, 0.2, 0.4])
    for start, stop in ((1 * NS, 0.5 * NS), (0.0, 3 * NS), (-1 * NS, 1 * NS)):
        with pytest.raises(MeasureError):
            min_separation(t, q, qb, start, stop)
    with pytest.raises(MeasureError):
        min_separation(t, q, qb[:2], 0.0, NS)
    with pytest.raises(MeasureError):
        min_separation([], [], [], 0.0, NS)
