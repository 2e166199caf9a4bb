import pytest

from leotap import setup_hold, spice


# SEQUENCES

@pytest.mark.parametrize("name", ["a", "d", "we", "ce"])
def test_every_moved_change_flips_a_pin(name):
    family = setup_hold.FAMILIES[name]
    stimulus = spice.Stimulus(1.8)
    edges = spice.schedule(stimulus, family.ops, setup_hold.PERIOD, setup_hold.START, 4, data_bits=1)
    for index in family.judged:
        for old in (edges[index] - setup_hold.HALF, edges[index + 1] - setup_hold.HALF):
            changed = setup_hold.shift(stimulus, family.pins, old, old)
            assert changed == family.pins


@pytest.mark.parametrize("name", sorted(setup_hold.FAMILIES))
def test_judged_ops_have_an_op_after_them(name):
    family = setup_hold.FAMILIES[name]
    assert max(family.judged) + 1 < len(family.ops)


def test_expected_words_follow_the_ops():
    reads, cells = setup_hold.FAMILIES["a"].expected()
    assert reads == {0: 1, 1: 0}
    assert cells[(1, 15)] == 0
    assert cells[(0, 0)] == 1
    assert sum(cells.values()) == 31


def test_disabled_writes_leave_the_cells():
    _, cells = setup_hold.FAMILIES["ce"].expected()
    assert [place for place, bit in cells.items() if bit == 0] == [setup_hold.place(13)]


def test_a_late_write_enable_shows():
    # Read as a write, the WE sequence's read would store its D = 1 over a 0.
    family = setup_hold.FAMILIES["we"]
    read = family.ops[2]
    assert not read.write and read.data == 1
    assert family.stored()[setup_hold.place(read.address)] == 0


def test_shift_refuses_a_missing_change():
    stimulus = spice.Stimulus(1.8)
    stimulus.level("D0", 0.0, 0)
    stimulus.level("D0", 5e-9, 1)
    with pytest.raises(spice.SimulationError):
        setup_hold.shift(stimulus, ["D0"], 6e-9, 7e-9)
    assert setup_hold.shift(stimulus, ["D0"], 5e-9, 6e-9) == ["D0"]
    assert stimulus.events["D0"] == [(0.0, 0), (6e-9, 1)]


# SEARCH

def fake_search(monkeypatch, boundary, kind="setup"):
    """Search against a macro that passes from boundary on, in either direction."""
    tried = []

    def simulate(workdir, name, family_name, kind_, value, code, vdd, usage):
        tried.append(value)
        return None, None, value

    def judge(family_name, kind_, edges, moves, value, vdd, reference=None):
        return setup_hold.Outcome(value >= boundary, [] if value >= boundary else ["wrong word"], value + 1e-12)

    monkeypatch.setattr(setup_hold, "simulate", simulate)
    monkeypatch.setattr(setup_hold, "judge", judge)
    return tried


def test_search_ends_within_the_resolution(monkeypatch):
    tried = fake_search(monkeypatch, 0.3137e-9)
    offset, count = setup_hold.search(None, "a", "setup", 4, 1.8, None)
    assert len(tried) == count == 8
    assert 0 <= offset - 1e-12 - 0.3137e-9 <= setup_hold.RESOLUTION


def test_search_runs_an_end_it_never_reached(monkeypatch):
    low, high = setup_hold.SPAN
    tried = fake_search(monkeypatch, high - 1e-12)
    offset, count = setup_hold.search(None, "d", "hold", 4, 1.8, None)
    assert tried[-1] == high and count == 9
    assert offset == pytest.approx(high + 1e-12)


def test_search_fails_when_the_span_always_fails(monkeypatch):
    fake_search(monkeypatch, 1.0)
    with pytest.raises(setup_hold.BoundaryError):
        setup_hold.search(None, "we", "setup", 4, 1.8, None)


def test_search_fails_when_the_span_always_passes(monkeypatch):
    fake_search(monkeypatch, -1.0)
    with pytest.raises(setup_hold.BoundaryError):
        setup_hold.search(None, "ce", "hold", 4, 1.8, None)


def test_trim_span_reaches_the_resolution(monkeypatch):
    tried = fake_search(monkeypatch, 1.234e-9)
    setup_hold.search(None, "trim", "hold", 4, 1.8, None)
    low, high = setup_hold.TRIM_SPANS["hold"]
    assert (high - low) / 2 ** len(tried) <= setup_hold.RESOLUTION
