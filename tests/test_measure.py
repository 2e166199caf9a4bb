import math

import numpy
import pytest

from leotap import macro, spice
from leotap.measure import (MeasureError, code_passes, count_errors, crossings, cycle_access, decision_margin,
                            first_crossing, flip_time, latch_hold, latch_map, map_disagreements, min_separation,
                            lead_taps, peak, read_bits, sense_margin, settle_time, supply_energy, transient_seconds,
                            trip_point, value_at)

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


def test_peak():
    # a 0.3 V runt from 2 to 3 ns on a low line, then a full pulse from 6 ns
    t = numpy.array([0.0, 2.0, 2.5, 3.0, 6.0, 6.5, 8.0]) * NS
    v = numpy.array([0.0, 0.0, 0.3, 0.0, 0.0, 1.8, 1.8])
    assert peak(t, v, 0.0, 5 * NS) == pytest.approx(0.3, rel=1e-12)
    assert peak(t, v, 0.0, 2.25 * NS) == pytest.approx(0.15, rel=1e-12)
    assert peak(t, v, 2.75 * NS, 6.25 * NS) == pytest.approx(0.9, rel=1e-12)
    assert peak(t, v, 3.0 * NS, 6.0 * NS) == 0.0
    assert peak(t, -v, 0.0, 8 * NS) == 0.0


@pytest.mark.parametrize("start, stop, wave", [
    (3 * NS, 2 * NS, "good"),
    (-1 * NS, 2 * NS, "good"),
    (0.0, 9 * NS, "good"),
    (0.0, 5 * NS, "short"),
    (0.0, 5 * NS, "nan"),
])
def test_peak_rejects(start, stop, wave):
    t = numpy.array([0.0, 2.0, 2.5, 3.0, 6.0, 6.5, 8.0]) * NS
    v = numpy.array([0.0, 0.0, 0.3, 0.0, 0.0, 1.8, 1.8])
    if wave == "short":
        v = v[:4]
    elif wave == "nan":
        v[2] = math.nan
    with pytest.raises(MeasureError):
        peak(t, v, start, stop)


def lead_waves(reached, entry, last, closed):
    # sense falls from 1.8 V through 0.5 V at reached; taps and the clock rise at their times
    t = numpy.linspace(0.0, 5.0, 5001) * NS
    sense = numpy.interp(t, [0.0, reached * NS - 1.3 * NS, reached * NS, 5 * NS], [1.8, 1.8, 0.5, 0.2])
    edges = [numpy.interp(t, [0.0, when * NS - 0.02 * NS, when * NS + 0.02 * NS, 5 * NS], [0.0, 0.0, 1.8, 1.8])
             for when in (closed, entry, last)]
    return t, edges[0], sense, edges[1], edges[2]


def test_lead_taps():
    # closing 0.6 ns after the sense node reaches 0.5 V, taps 0.1 ns apart over 5 stages
    t, clock, sense, entry, last = lead_waves(reached=2.0, entry=1.8, last=2.3, closed=2.6)
    lead = lead_taps(t, clock, sense, entry, last, 5, 0.5, 1.8, 0.0, 5 * NS, closing="rise")
    assert lead == pytest.approx(6.0, abs=1e-6)

    # a latch that closes before the node gets there has a negative lead
    t, clock, sense, entry, last = lead_waves(reached=2.0, entry=1.0, last=1.6, closed=1.7)
    lead = lead_taps(t, clock, sense, entry, last, 3, 0.5, 1.8, 0.0, 5 * NS, closing="rise")
    assert lead == pytest.approx(-1.5, abs=1e-6)


def test_lead_taps_order():
    # a slower delay line over the same lead gives fewer taps
    t, clock, sense, entry, last = lead_waves(reached=2.0, entry=1.0, last=2.0, closed=2.4)
    slow = lead_taps(t, clock, sense, entry, last, 5, 0.5, 1.8, 0.0, 5 * NS, closing="rise")
    t, clock, sense, entry, last = lead_waves(reached=2.0, entry=1.5, last=2.0, closed=2.4)
    fast = lead_taps(t, clock, sense, entry, last, 5, 0.5, 1.8, 0.0, 5 * NS, closing="rise")
    assert slow == pytest.approx(2.0, abs=1e-6)
    assert fast == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("case", ["swapped taps", "no fall", "stages", "short", "edge"])
def test_lead_taps_rejects(case):
    t, clock, sense, entry, last = lead_waves(reached=2.0, entry=1.8, last=2.3, closed=2.6)
    stages, need, closing = 5, 0.5, "rise"
    if case == "swapped taps":
        entry, last = last, entry
    elif case == "no fall":
        need = 0.1
    elif case == "stages":
        stages = 0
    elif case == "short":
        sense = sense[:100]
    elif case == "edge":
        closing = "up"
    with pytest.raises(MeasureError):
        lead_taps(t, clock, sense, entry, last, stages, need, 1.8, 0.0, 5 * NS, closing=closing)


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


def access_words(delays):
    # q0 starts at 0 and q1 at 1, and each delay toggles its bit
    levels = [0, 1]
    words = []
    for delay in delays:
        levels = [level ^ (step is not None) for level, step in zip(levels, delay)]
        words.append(levels[0] | levels[1] << 1)
    return words


@pytest.mark.parametrize("delays, worst", [
    ([(3.0, 4.5), (1.2, None), (None, None), (2.0, 2.5)], 4.5),
    ([(2.0, 2.5), (None, None), (1.2, None), (3.0, 4.5)], 4.5),
    ([(1.0, 1.5), (None, 2.0), (None, None), (1.1, None)], 2.0),
    ([(None, None), (1.0, 1.2), (None, 0.8), (None, None)], 1.2),
])
def test_cycle_access_worst(delays, worst):
    t, clk, qs = access_case(delays)
    edges = [edge * NS for edge in CYCLES]
    words = access_words(delays)
    assert cycle_access(t, clk, qs, VDD, edges, 8 * NS, words) == pytest.approx(worst * NS, rel=1e-6)

    # approximate edges still find the real CLK crossing
    rough = numpy.array([edge + 0.7 for edge in CYCLES]) * NS
    assert cycle_access(t, clk, qs, VDD, rough, 8 * NS, words) == pytest.approx(worst * NS, rel=1e-6)


def test_cycle_access_ignores_other_cycles():
    delays = [(3.0, 4.5), (1.2, None), (None, None), (2.0, 2.5)]
    t, clk, qs = access_case(delays)
    words = access_words(delays)
    edges = [11 * NS, 31 * NS]
    assert cycle_access(t, clk, qs, VDD, edges, 8 * NS, [words[1], words[3]]) == pytest.approx(2.5 * NS, rel=1e-6)


@pytest.mark.parametrize("words", [
    [0b00, 0b00, 0b01, 0b01],  # q0 must rise in the third read
    [0b01, 0b00, 0b00, 0b00],  # q0 must rise in the first read
])
def test_cycle_access_changed_data_never_crosses(words):
    # q1 falls in the first read, q0 never moves: a read that should change a
    # bit and whose Q stays put fails, even beside reads that do cross
    delays = [(None, 1.5), (None, None), (None, None), (None, None)]
    t, clk, qs = access_case(delays)
    edges = [edge * NS for edge in CYCLES]
    assert access_words(delays) == [0b00] * 4
    assert cycle_access(t, clk, qs, VDD, edges, 8 * NS, access_words(delays)) == pytest.approx(1.5 * NS, rel=1e-6)
    with pytest.raises(MeasureError, match="Q0 must change to 1"):
        cycle_access(t, clk, qs, VDD, edges, 8 * NS, words)


def test_cycle_access_bad_input():
    t, clk, qs = access_case([(None, None)] * 4)
    edges = [edge * NS for edge in CYCLES]
    held = [0b10] * 4
    with pytest.raises(MeasureError, match="no Q output"):
        cycle_access(t, clk, qs, VDD, edges, 8 * NS, held)

    delays = [(1.0, 1.5)] * 4
    t, clk, qs = access_case(delays)
    words = access_words(delays)
    with pytest.raises(MeasureError):
        cycle_access(t, clk, [], VDD, edges, 8 * NS, words)
    with pytest.raises(MeasureError):
        cycle_access(t, clk, qs, VDD, [], 8 * NS, [])
    with pytest.raises(MeasureError):
        cycle_access(t, clk, [qs[0][:-1], qs[1]], VDD, edges, 8 * NS, words)
    with pytest.raises(MeasureError):
        cycle_access(t, clk, qs, VDD, edges, 0.0, words)
    with pytest.raises(MeasureError, match="no rising CLK edge"):
        cycle_access(t, clk, qs, VDD, [6 * NS], 8 * NS, [0])
    with pytest.raises(MeasureError, match="ends after"):
        cycle_access(t, clk, qs, VDD, edges, 16 * NS, words)
    with pytest.raises(MeasureError, match="expected words"):
        cycle_access(t, clk, qs, VDD, edges, 8 * NS, words[:3])
    for garbled in (4, -1, 1.0, "1"):
        with pytest.raises(MeasureError):
            cycle_access(t, clk, qs, VDD, edges, 8 * NS, words[:3] + [garbled])
    broken = clk.copy()
    broken[100] = numpy.nan
    with pytest.raises(MeasureError):
        cycle_access(t, broken, qs, VDD, edges, 8 * NS, words)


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


def test_read_bits():
    t = numpy.array([0.0, 10.0]) * NS
    qs = [numpy.array([1.7, 1.0]), numpy.array([0.1, 0.1])]
    assert read_bits(t, qs, 0.0, 0b01, VDD) == [True, True]
    assert read_bits(t, qs, 0.0, 0b10, VDD) == [False, False]
    # 1.0 V is above vdd/2 but inside the band, so it is right for neither value
    assert read_bits(t, qs, 10 * NS, 0b01, VDD) == [False, True]
    assert read_bits(t, qs, 10 * NS, 0b00, VDD) == [False, True]
    for word in (4, -1, 0.5):
        with pytest.raises(MeasureError):
            read_bits(t, qs, 0.0, word, VDD)
    with pytest.raises(MeasureError):
        read_bits(t, qs, 11 * NS, 0, VDD)


# MAP CHECK

def check_case():
    # q0 reads 1, 1, 0 and q1 reads 0, mid-rail, 1 at 0, 10 and 20 ns
    t = numpy.array([0.0, 10.0, 20.0]) * NS
    qs = [numpy.array([1.7, 1.7, 0.1]), numpy.array([0.1, 0.9, 1.7])]
    return t, qs


def test_map_disagreements():
    t, qs = check_case()
    times = [0.0, 10 * NS, 20 * NS]
    words = [0b01, 0b11, 0b10]
    # the real reads are right, right; right, wrong; right, right
    right = [[True, True], [True, False], [True, True]]
    assert map_disagreements(t, qs, times, words, right, VDD) == 0

    # the map says fail where the read is right, and pass where it is wrong
    assert map_disagreements(t, qs, times, words, [[False, True], [True, False], [True, True]], VDD) == 1
    assert map_disagreements(t, qs, times, words, [[True, True], [True, True], [True, True]], VDD) == 1
    assert map_disagreements(t, qs, times, words, [[True, True], [True, True], [False, False]], VDD) == 3
    assert map_disagreements(t, qs, times[::-1], words[::-1], [[False, False], [True, True], [True, True]],
                             VDD) == 3
    assert map_disagreements(t, qs, times, words, [[False, False], [False, True], [False, False]], VDD) == 6


@pytest.mark.parametrize("times, words, predicted", [
    ([], [], []),
    ([0.0], [0b01], []),
    ([0.0], [0b01, 0b01], [[True, True]]),
    ([0.0], [0b01], [[True]]),
    ([0.0], [0b01], [[1, 1]]),
    ([0.0], [0b01], [["pass", "pass"]]),
    ([0.0], [0b101], [[True, True]]),
    ([30 * NS], [0b01], [[True, True]]),
])
def test_map_disagreements_bad_input(times, words, predicted):
    t, qs = check_case()
    with pytest.raises(MeasureError):
        map_disagreements(t, qs, times, words, predicted, VDD)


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


@pytest.mark.parametrize("rising, expected", [
    (True, 6.4 + 3.2 / 3),   # integral of (1.6 + 0.2 t) 2 t over 0..2 ns, in pJ
    (False, 8.0 - 3.2 / 3),  # integral of (2.0 - 0.2 t) 2 t
])
def test_supply_energy_varying_supply(rising, expected):
    # the current ramps to 4 mA while the supply moves 400 mV; a constant
    # 1.8 V would give 7.2 pJ in both orders
    t = numpy.linspace(0.0, 2.0, 2001) * NS
    v = numpy.linspace(1.6, 2.0, 2001) if rising else numpy.linspace(2.0, 1.6, 2001)
    i = -numpy.linspace(0.0, 4e-3, 2001)
    assert supply_energy(t, v, i, 0.0, 2 * NS) == pytest.approx(expected * 1e-12, rel=1e-6)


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
OFFSETS = [[1.0, 2.0], [1.5, 1.0]]  # last tap to latch closing, by window and bit, ns


def delay_line(t, dead_tap=None):
    # tap k crosses vdd/2 at window start + 2.025 ns + 0.5 ns * k
    taps = []
    for code in range(16):
        points = [(0, 0)]
        for start, _ in WINDOWS:
            fire = start + 2 + 0.5 * code
            points += [(fire, 0), (fire + 0.05, VDD), (start + 18, VDD), (start + 18.05, 0)]
        taps.append(pwl(t, points + [(t[-1] / NS, 0)]) if code != dead_tap else numpy.zeros_like(t))
    return taps


def latch_clocks(t, offsets=OFFSETS):
    # each latch clock falls through vdd/2 its offset after tap 15 (window start
    # + 9.525 ns) and rises again 0.6 ns later, so a rising edge read as the
    # closing edge moves every answer
    clocks = []
    for bit in range(2):
        points = [(0, VDD)]
        for (start, _), offset in zip(WINDOWS, offsets):
            fall = start + 9.5 + offset[bit]
            points += [(fall, VDD), (fall + 0.05, 0), (fall + 0.6, 0), (fall + 0.65, VDD)]
        clocks.append(pwl(t, points + [(t[-1] / NS, VDD)]))
    return clocks


def master_nodes(t, expected, resolve):
    # each master starts a window on the wrong side and crosses the band edge
    # (0.8 vdd or 0.2 vdd) at window start + resolve + 0.08 ns
    masters = []
    for bit in range(2):
        points = []
        for (start, _), word, late in zip(WINDOWS, expected, resolve):
            right = VDD if word >> bit & 1 else 0.0
            points += [(start + 0.1, VDD - right), (start + late[bit], VDD - right), (start + late[bit] + 0.1, right)]
        masters.append(pwl(t, points))
    return masters


def windows_in_seconds():
    return [(start * NS, stop * NS) for start, stop in WINDOWS]


def first_pass(late, offset):
    # the closing instant of code k is 9.525 ns - 7.5 ns + 0.5 ns * k + offset
    return max(0, math.floor((late + 0.08 - 2.025 - offset) / 0.5) + 1)


@pytest.mark.parametrize("expected, resolve", [
    ([0b01, 0b10], [(6.0, 3.0), (5.2, 7.2)]),
    ([0b10, 0b01], [(7.2, 5.2), (3.0, 6.0)]),
    ([0b11, 0b00], [(4.0, 4.0), (4.0, 4.0)]),
    ([0b00, 0b11], [(1.0, 1.0), (1.0, 1.0)]),
])
def test_latch_map(expected, resolve):
    t = grid(40)
    results = latch_map(t, delay_line(t), master_nodes(t, expected, resolve), latch_clocks(t),
                        windows_in_seconds(), expected, VDD)
    assert results.shape == (2, 16, 2)
    for window in range(2):
        for bit in range(2):
            first = first_pass(resolve[window][bit], OFFSETS[window][bit])
            assert list(results[window, :, bit]) == [code >= first for code in range(16)], (window, bit)
    worst = max(first_pass(late, offset) for lates, offsets in zip(resolve, OFFSETS)
                for late, offset in zip(lates, offsets))
    passes = code_passes(results)
    assert passes == [code >= worst for code in range(16)]
    assert all(type(result) is bool for result in passes)


def test_latch_map_known_codes():
    # worked by hand: bit 0 of window 0 resolves at 6.08 ns and closes at
    # 3.025 + 0.5 k ns, so it first passes at code 7; bit 1 closes 1 ns later
    # and resolves at 3.08 ns, so it passes from code 0
    t = grid(40)
    expected = [0b01, 0b10]
    results = latch_map(t, delay_line(t), master_nodes(t, expected, [(6.0, 3.0), (5.2, 7.2)]), latch_clocks(t),
                        windows_in_seconds(), expected, VDD)
    assert list(results[0, :, 0]).index(True) == 7
    assert list(results[0, :, 1]).index(True) == 0
    assert list(results[1, :, 0]).index(True) == 4
    assert list(results[1, :, 1]).index(True) == 9
    assert code_passes(results).index(True) == 9


def test_latch_map_mid_rail_fails():
    # the master of a 1 sits exactly at vdd/2, the master inverter's switching
    # point, from 4.1 ns to 7 ns and reaches the rail at 7.1 ns; with closing
    # at 3.025 + 0.5 k ns, codes 3 to 7 see it undecided and fail, and code 8
    # closes a quarter of the way up the last ramp
    t = grid(40)
    master = pwl(t, [(0, 0), (4, 0), (4.1, VDD / 2), (7, VDD / 2), (7.1, VDD), (20, VDD), (20.1, 0), (40, 0)])
    other = pwl(t, [(0, 0), (40, 0)])
    offsets = [[1.0, 1.0], [1.0, 1.0]]
    results = latch_map(t, delay_line(t), [master, other], latch_clocks(t, offsets), windows_in_seconds()[:1],
                        [0b01], VDD)
    assert list(results[0, :, 0]) == [code >= 8 for code in range(16)]
    assert list(results[0, :, 1]) == [True] * 16


def test_latch_map_judges_the_master_at_half_supply():
    # the same master held 50 mV above vdd/2 is a decided 1 for the latch, so
    # codes 3 to 7 pass as well; 50 mV below it they fail
    t = grid(40)
    other = pwl(t, [(0, 0), (40, 0)])
    offsets = [[1.0, 1.0], [1.0, 1.0]]
    for level, first in ((VDD / 2 + 0.05, 3), (VDD / 2 - 0.05, 8)):
        master = pwl(t, [(0, 0), (4, 0), (4.1, level), (7, level), (7.1, VDD), (20, VDD), (20.1, 0), (40, 0)])
        results = latch_map(t, delay_line(t), [master, other], latch_clocks(t, offsets), windows_in_seconds()[:1],
                            [0b01], VDD)
        assert list(results[0, :, 0]) == [code >= first for code in range(16)]


def test_latch_map_wrong_word_fails_everywhere():
    t = grid(40)
    expected = [0b01, 0b10]
    masters = master_nodes(t, expected, [(6.0, 3.0), (5.2, 7.2)])
    results = latch_map(t, delay_line(t), masters, latch_clocks(t), windows_in_seconds(), [0b10, 0b10], VDD)
    assert code_passes(results) == [False] * 16
    assert not results[0, 15].any() and results[1, 15].all()


def test_latch_map_bad_input():
    t = grid(40)
    expected = [0b01, 0b10]
    taps = delay_line(t)
    masters = master_nodes(t, expected, [(6.0, 3.0), (5.2, 7.2)])
    clocks = latch_clocks(t)
    windows = windows_in_seconds()
    with pytest.raises(MeasureError, match="tap 4 does not fire"):
        latch_map(t, delay_line(t, dead_tap=4), masters, clocks, windows, expected, VDD)
    with pytest.raises(MeasureError, match="latch 1 does not close"):
        latch_map(t, taps, masters, [clocks[0], numpy.full_like(t, VDD)], windows, expected, VDD)
    with pytest.raises(MeasureError, match="15 taps"):
        latch_map(t, taps[:15], masters, clocks, windows, expected, VDD)
    with pytest.raises(MeasureError, match="latch clocks"):
        latch_map(t, taps, masters, clocks[:1], windows, expected, VDD)
    with pytest.raises(MeasureError):
        latch_map(t, taps, [], [], windows, expected, VDD)
    with pytest.raises(MeasureError):
        latch_map(t, taps, masters, clocks, [], [], VDD)
    with pytest.raises(MeasureError):
        latch_map(t, taps, masters, clocks, windows, expected[:1], VDD)
    with pytest.raises(MeasureError):
        latch_map(t, taps, masters, clocks, windows, [0b100, 0], VDD)
    with pytest.raises(MeasureError):
        latch_map(t, taps, masters, clocks, [(0, 20 * NS), (20 * NS, 50 * NS)], expected, VDD)
    with pytest.raises(MeasureError):
        latch_map(t, taps, [masters[0][:-1], masters[1]], clocks, windows, expected, VDD)
    broken = clocks[1].copy()
    broken[50] = numpy.nan
    with pytest.raises(MeasureError):
        latch_map(t, taps, masters, [clocks[0], broken], windows, expected, VDD)


def test_code_passes_bad_input():
    for results in ([], numpy.ones((2, 15, 2), dtype=bool), numpy.ones((2, 16, 2)), numpy.ones((0, 16, 2), dtype=bool),
                    numpy.ones((16, 2), dtype=bool)):
        with pytest.raises(MeasureError):
            code_passes(results)


def test_settle_time():
    t = grid(20)
    # a 1 that dips back into the band at 6 ns and settles for good at 9.1 ns
    v = pwl(t, [(0, 0), (2, 0), (3, VDD), (6, VDD), (7, 0.9), (9, 0.9), (10, VDD), (20, VDD)])
    # 1.44 V is reached at 2.8 ns and at 9 + 0.54 / 0.9 = 9.6 ns
    assert settle_time(t, v, 1, VDD, 0.0, 15 * NS) == pytest.approx(9.6 * NS, rel=1e-6)
    assert settle_time(t, v, 1, VDD, 0.0, 5 * NS) == pytest.approx(2.8 * NS, rel=1e-6)
    assert settle_time(t, VDD - v, 0, VDD, 0.0, 15 * NS) == pytest.approx(9.6 * NS, rel=1e-6)
    assert settle_time(t, v, 1, VDD, 4 * NS, 5 * NS) == 4 * NS
    with pytest.raises(MeasureError):
        settle_time(t, v, 1, VDD, 0.0, 8 * NS)
    with pytest.raises(MeasureError):
        settle_time(t, v, 0, VDD, 0.0, 15 * NS)
    with pytest.raises(MeasureError):
        settle_time(t, v, 1, VDD, 0.0, 25 * NS)
    with pytest.raises(MeasureError):
        settle_time(t, v[:-1], 1, VDD, 0.0, 15 * NS)


def decision_case(settles, closings=(7, 7)):
    # bit 0 reads 1 and bit 1 reads 0; each master crosses its band edge
    # (0.8 vdd or 0.2 vdd) at settles[bit] + 0.08 ns, and each latch closes at
    # closings[bit] + 0.025 ns and again 5 ns later
    t = grid(15)
    masters = [pwl(t, [(0, 0), (settles[0], 0), (settles[0] + 0.1, VDD), (15, VDD)]),
               pwl(t, [(0, VDD), (settles[1], VDD), (settles[1] + 0.1, 0), (15, 0)])]
    clocks = [pwl(t, [(0, VDD), (close, VDD), (close + 0.05, 0), (close + 2, 0), (close + 2.05, VDD),
                      (close + 5, VDD), (close + 5.05, 0), (15, 0)]) for close in closings]
    return t, masters, clocks


@pytest.mark.parametrize("settles, closings, margin", [
    ((3.0, 5.0), (7, 7), 1.945),
    ((5.0, 3.0), (7, 7), 1.945),
    ((5.0, 6.0), (7, 9), 1.945),  # bit 1 settles later but its latch closes later still
    ((6.0, 5.0), (9, 7), 1.945),
    ((1.0, 1.0), (7, 7), 5.945),
])
def test_decision_margin(settles, closings, margin):
    t, masters, clocks = decision_case(settles, closings)
    assert decision_margin(t, masters, clocks, 0b01, VDD, 0.0, 11 * NS) == pytest.approx(margin * NS, rel=1e-6)


def test_decision_margin_bad_input():
    t, masters, clocks = decision_case((3.0, 8.0))
    # bit 1 settles after its latch closes, so it is wrong there
    with pytest.raises(MeasureError, match="side of the band"):
        decision_margin(t, masters, clocks, 0b01, VDD, 0.0, 11 * NS)
    t, masters, clocks = decision_case((3.0, 5.0))
    with pytest.raises(MeasureError, match="side of the band"):
        decision_margin(t, masters, clocks, 0b10, VDD, 0.0, 11 * NS)
    with pytest.raises(MeasureError, match="no fall crossing"):
        decision_margin(t, masters, clocks, 0b01, VDD, 0.0, 6 * NS)
    with pytest.raises(MeasureError):
        decision_margin(t, masters, clocks[:1], 0b01, VDD, 0.0, 11 * NS)
    with pytest.raises(MeasureError):
        decision_margin(t, masters, clocks, 0b101, VDD, 0.0, 11 * NS)
    with pytest.raises(MeasureError):
        decision_margin(t, [], [], 0, VDD, 0.0, 11 * NS)


# INVERTER AND CELL

def inverter(vin):
    # 1.8 V below 0.7 V, falling 9 V/V to 0 at 0.9 V, so vout = vin at 0.81 V
    return numpy.interp(vin, [0.0, 0.7, 0.9, 1.8], [VDD, VDD, 0.0, 0.0])


def ramp_time(vin):
    return numpy.linspace(0, 40 * NS, len(vin))


def test_trip_point():
    vin = numpy.linspace(0, 1.8, 361)
    assert trip_point(ramp_time(vin), vin, inverter(vin)) == pytest.approx(0.81, abs=1e-9)
    falling = vin[::-1]
    assert trip_point(ramp_time(falling), falling, inverter(falling)) == pytest.approx(0.81, abs=1e-9)
    coarse = numpy.linspace(0, 1.8, 7)
    assert trip_point(ramp_time(coarse), coarse, inverter(coarse)) == pytest.approx(0.6 + 0.3 * 1.2 / 2.1,
                                                                                     abs=1e-9)


def test_trip_point_through_a_step_back():
    # A forced ramp with a one-microvolt step back, as a breakpoint of another source
    # leaves it in the simulator
    vin = numpy.linspace(0, 1.8, 401)
    vin[300] = vin[299] - 1e-6
    t = ramp_time(vin)
    assert trip_point(t, vin, inverter(vin)) == pytest.approx(0.81, abs=1e-9)
    with pytest.raises(MeasureError, match="decreases"):
        trip_point(t[::-1], vin, inverter(vin))


def test_trip_point_bad_input():
    vin = numpy.linspace(0, 1.5, 151)
    t = ramp_time(vin)
    with pytest.raises(MeasureError, match="never"):
        trip_point(t, vin, numpy.full_like(vin, VDD))
    twice = numpy.concatenate((vin, vin))
    with pytest.raises(MeasureError):
        trip_point(ramp_time(twice), twice, numpy.concatenate((inverter(vin), inverter(vin))))
    with pytest.raises(MeasureError):
        trip_point(t, vin, inverter(vin)[:-1])
    with pytest.raises(MeasureError):
        trip_point([], [], [])
    with pytest.raises(MeasureError, match="crosses once"):
        trip_point(t, vin, numpy.where(vin > 1.2, 1.4, inverter(vin)))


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
    assert flip_time(t, wl, q, qb, 0, VDD, 5 * NS, 15 * NS) == pytest.approx((flip - 10.05) * NS, rel=1e-6)
    assert flip_time(t, wl, q, qb, 0, VDD, 10.05 * NS, 20 * NS) == pytest.approx((flip - 10.05) * NS, rel=1e-6)
    assert flip_time(t, wl, qb, q, 1, VDD, 5 * NS, 15 * NS) == pytest.approx((flip - 10.05) * NS, rel=1e-6)


def test_flip_time_crosses_and_recovers():
    # the glitch after the first pulse crosses at 4.15 ns and comes back, which
    # is a failed write and never a flip of 3.1 ns
    t, wl, q, qb = cell_case()
    with pytest.raises(MeasureError, match="cross back"):
        flip_time(t, wl, q, qb, 0, VDD, 0.0, 9 * NS)
    with pytest.raises(MeasureError, match="cross back"):
        flip_time(t, wl, qb, q, 1, VDD, 0.0, 9 * NS)


def test_flip_time_must_end_apart():
    t = grid(10)
    wl = pwl(t, [(0, 0), (1, 0), (1.1, VDD), (3, VDD), (3.1, 0), (10, 0)])
    # crosses at 2 ns and then hangs 0.4 V apart, inside the band
    q = pwl(t, [(0, VDD), (1.5, VDD), (2.5, 0.7), (10, 0.7)])
    qb = pwl(t, [(0, 0), (1.5, 0), (2.5, 1.1), (10, 1.1)])
    with pytest.raises(MeasureError, match="does not hold"):
        flip_time(t, wl, q, qb, 0, VDD, 0.0, 10 * NS)


def test_flip_time_bad_input():
    t, wl, q, qb = cell_case()
    with pytest.raises(MeasureError, match="do not cross"):
        flip_time(t, wl, q, q + 0.1, 0, VDD, 5 * NS, 15 * NS)
    with pytest.raises(MeasureError, match="does not hold"):
        flip_time(t, wl, q, qb, 1, VDD, 5 * NS, 15 * NS)
    with pytest.raises(MeasureError):
        flip_time(t, wl, q, qb, 0, VDD, 12 * NS, 15 * NS)
    with pytest.raises(MeasureError):
        flip_time(t, wl, q, qb, 0, VDD, 5 * NS, 25 * NS)
    with pytest.raises(MeasureError):
        flip_time(t, wl, q, qb, 0, VDD, 15 * NS, 5 * NS)
    with pytest.raises(MeasureError):
        flip_time(t, wl, q, qb, 2, VDD, 5 * NS, 15 * NS)
    with pytest.raises(MeasureError):
        flip_time(t, wl[:-1], q, qb, 0, VDD, 5 * NS, 15 * NS)
    with pytest.raises(MeasureError):
        flip_time(t, wl, q, qb, 0, math.nan, 5 * NS, 15 * NS)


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


# SENSE EDGE

def test_sense_margin():
    t = numpy.array([0.0, 1.0, 2.0]) * NS
    rbl = numpy.array([1.8, 0.6, 0.2])
    sense = numpy.array([1.8, 0.4, 0.3])
    # at 1.5 ns the bitline is at 0.4 V and the sense node at 0.35 V
    assert sense_margin(t, [rbl, sense], 0.9, 1.5 * NS, True) == pytest.approx(0.5)
    assert sense_margin(t, [sense, rbl], 0.9, 1.5 * NS, True) == pytest.approx(0.5)
    # held: the worse node is the lower one
    assert sense_margin(t, [rbl, sense], 0.2, 1.5 * NS, False) == pytest.approx(0.15)
    assert sense_margin(t, [sense, rbl], 0.2, 1.5 * NS, False) == pytest.approx(0.15)
    # the wrong side of the trip point gives a negative margin
    assert sense_margin(t, [rbl], 0.3, 2 * NS, True) == pytest.approx(0.1)
    assert sense_margin(t, [rbl], 0.3, 2 * NS, False) == pytest.approx(-0.1)


def test_sense_margin_bad_input():
    t = numpy.array([0.0, 1.0, 2.0]) * NS
    rbl = numpy.array([1.8, 0.6, 0.2])
    with pytest.raises(MeasureError):
        sense_margin(t, [], 0.9, NS, True)
    with pytest.raises(MeasureError):
        sense_margin(t, rbl, 0.9, NS, True)
    with pytest.raises(MeasureError):
        sense_margin(t, [rbl[:2]], 0.9, NS, True)
    with pytest.raises(MeasureError):
        sense_margin(t, [rbl], math.nan, NS, True)
    with pytest.raises(MeasureError):
        sense_margin(t, [rbl], 0.9, 3 * NS, True)
    with pytest.raises(MeasureError):
        sense_margin(t, [rbl], 0.9, NS, "low")


def hold_case():
    t = grid(10)
    # the latch clock falls through vdd/2 at 2.025 ns and rises at 4.025 ns;
    # the sense output rises at 1 ns and falls through vdd/2 at 3.525 ns
    clock = pwl(t, [(0, VDD), (2, VDD), (2.05, 0), (4, 0), (4.05, VDD), (10, VDD)])
    sense = pwl(t, [(0, 0), (1, 0), (1.1, VDD), (3.5, VDD), (3.55, 0), (10, 0)])
    return t, clock, sense


def test_latch_hold():
    t, clock, sense = hold_case()
    assert latch_hold(t, clock, sense, 1, VDD, 0.0, 9 * NS) == pytest.approx(1.5 * NS, rel=1e-6)
    # a held 0 returns when the sense output rises past vdd/2
    low = VDD - sense
    assert latch_hold(t, clock, low, 0, VDD, 0.0, 9 * NS) == pytest.approx(1.5 * NS, rel=1e-6)


def test_latch_hold_bad_input():
    t, clock, sense = hold_case()
    with pytest.raises(MeasureError, match="not a decided 0"):
        latch_hold(t, clock, sense, 0, VDD, 0.0, 9 * NS)
    with pytest.raises(MeasureError, match="no fall crossing"):
        latch_hold(t, clock, sense, 1, VDD, 0.0, 3 * NS)
    with pytest.raises(MeasureError, match="no fall crossing"):
        latch_hold(t, VDD - clock, sense, 1, VDD, 0.0, 3 * NS)
    # a sense output that stalls 0.1 V below vdd/2 has not decided a 1
    mid = pwl(t, [(0, 0), (1, 0), (1.1, 0.8), (10, 0.8)])
    with pytest.raises(MeasureError, match="not a decided 1"):
        latch_hold(t, clock, mid, 1, VDD, 0.0, 9 * NS)
    with pytest.raises(MeasureError):
        latch_hold(t, clock, sense[:-1], 1, VDD, 0.0, 9 * NS)
    with pytest.raises(MeasureError):
        latch_hold(t, clock, sense, 1, VDD, 0.0, 11 * NS)


# SIMULATOR LOG

def test_transient_seconds():
    text = "No. of Data Rows : 924\nTransient analysis time = 12.75\nNote: Simulation executed\n"
    assert transient_seconds(text) == 12.75
    assert transient_seconds("Transient analysis time = 3e-1") == 0.3


@pytest.mark.parametrize("text", [
    "",
    "No. of Data Rows : 924\n",
    "Transient analysis time = \n",
    "Transient analysis time = fast\n",
    "Transient analysis time = nan\n",
    "Transient analysis time = -1\n",
    "Transient analysis time = 1.0\nTransient analysis time = 2.0\n",
])
def test_transient_seconds_bad_input(text):
    with pytest.raises(MeasureError):
        transient_seconds(text)


# ERRORS AFTER WRITES

def test_checkpoints_follow_the_last_read():
    read = spice.Op(False, 0)
    write = spice.Op(True, 0, 0x55)
    idle = spice.Op(False, 0, enable=False)
    ops = [idle, write, write, read, write, idle, read, write, write]
    checks = macro.checkpoints(ops, {3: 0x0A, 6: 0x0B})
    # writes before the first read are not checked, and idle cycles are not checked
    assert checks == [(3, 0x0A), (4, 0x0A), (6, 0x0B), (7, 0x0B), (8, 0x0B)]
    assert macro.checkpoints(ops, {6: 0x0B, 3: 0x0A}) == checks
    assert macro.checkpoints([write, write], {}) == []


# BENCH SCHEDULE

def test_schedule_changes_trim_with_an_idle_edge():
    ops = [spice.Op(False, 1), spice.Op(False, 0, enable=False, trim=6), spice.Op(False, 1)]
    stimulus = spice.Stimulus(1.0)
    spice.schedule(stimulus, ops, 5e-9, 10e-9, trim=9)
    # 9 = 1001 and 6 = 0110, changed with the second edge, a whole cycle ahead of the read
    assert stimulus.pwl("TRIM0") == "PWL(0.0000e+00 1 1.5000e-08 1 1.5100e-08 0)"
    assert stimulus.pwl("TRIM1") == "PWL(0.0000e+00 0 1.5000e-08 0 1.5100e-08 1)"


@pytest.mark.parametrize("ops", [
    [spice.Op(False, 0, enable=False, trim=6)],
    [spice.Op(False, 1, trim=6)],
    [spice.Op(False, 0, enable=False), spice.Op(False, 1, trim=6)],
    [spice.Op(False, 0, enable=False), spice.Op(False, 0, enable=False, trim=16)],
])
def test_schedule_refuses_trim_change_in_a_busy_cycle(ops):
    with pytest.raises(ValueError):
        spice.schedule(spice.Stimulus(1.0), ops, 5e-9, 10e-9, trim=9)


# LATCH DECISIONS

def test_decisions_follow_the_master_polarity():
    # MB at 0.3 V is a master that has switched to 1, MB at 1.6 V one still at 0
    t = grid(2)
    data = {"v(a.mb)": pwl(t, [(0, 0.3), (2, 0.3)]), "v(b.mb)": pwl(t, [(0, 1.6), (2, 1.6)])}
    high, low = macro.decisions(data, ["v(a.mb)", "v(b.mb)"], VDD)
    assert high[0] == pytest.approx(1.5) and low[0] == pytest.approx(0.2)


def test_decisions_missing_node():
    with pytest.raises(KeyError):
        macro.decisions({}, ["v(a.mb)"], VDD)


# CLOSING ON A RISING EDGE

def test_latch_map_rising_clock():
    # the complement of each clock rises where the clock falls, so the map is the same;
    # read on its rise, 0.6 ns after its fall, bit 0 of window 0 (resolved at 6.08 ns)
    # closes at 3.625 + 0.5 k ns and first passes at code 5 instead of 7
    t = grid(40)
    expected = [0b01, 0b10]
    masters = master_nodes(t, expected, [(6.0, 3.0), (5.2, 7.2)])
    falling = latch_map(t, delay_line(t), masters, latch_clocks(t), windows_in_seconds(), expected, VDD)
    rising = latch_map(t, delay_line(t), masters, [VDD - c for c in latch_clocks(t)], windows_in_seconds(),
                       expected, VDD, closing="rise")
    assert (rising == falling).all()
    late = latch_map(t, delay_line(t), masters, latch_clocks(t), windows_in_seconds(), expected, VDD,
                     closing="rise")
    assert list(late[0, :, 0]).index(True) == 5
    with pytest.raises(MeasureError, match="rise or fall"):
        latch_map(t, delay_line(t), masters, latch_clocks(t), windows_in_seconds(), expected, VDD, closing="both")


def test_decision_margin_rising_clock():
    t, masters, clocks = decision_case((3.0, 5.0))
    falling = decision_margin(t, masters, clocks, 0b01, VDD, 0.0, 11 * NS)
    assert decision_margin(t, masters, [VDD - c for c in clocks], 0b01, VDD, 0.0, 11 * NS,
                           closing="rise") == pytest.approx(falling, rel=1e-9)


def test_latch_hold_rising_clock():
    t, clock, sense = hold_case()
    assert latch_hold(t, VDD - clock, sense, 1, VDD, 0.0, 9 * NS, closing="rise") == pytest.approx(1.5 * NS, rel=1e-6)
