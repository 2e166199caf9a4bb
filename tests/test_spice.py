import pytest

from leotap import spice


def points(text):
    body = text[text.index("(") + 1:text.rindex(")")].split()
    values = [float(x) for x in body]
    return [(round(t * 1e12), round(v, 6)) for t, v in zip(values[::2], values[1::2])]


def test_pwl_edges_are_placed_at_the_event():
    stimulus = spice.Stimulus(1.8)
    stimulus.level("A", 0.0, 0)
    stimulus.level("A", 5e-9, 1)
    stimulus.level("A", 7e-9, 1)
    stimulus.level("A", 9e-9, 0)
    assert points(stimulus.pwl("A")) == [(0, 0), (5000, 0), (5100, 1.8), (9000, 1.8), (9100, 0)]


def test_schedule_sets_inputs_half_a_period_ahead():
    stimulus = spice.Stimulus(1.0)
    ops = [spice.Op(True, 0b10110, 0xA5), spice.Op(False, 0b00001)]
    edges = spice.schedule(stimulus, ops, 5e-9, 10e-9, trim=9)
    assert edges == pytest.approx([10e-9, 15e-9])

    clock = points(stimulus.pwl("CLK"))
    assert clock[1:3] == [(10000, 0), (10100, 1)]
    assert clock[3:5] == [(12500, 1), (12600, 0)]

    # The first op's levels hold from time 0; the second op's change 2.5 ns before its edge
    assert points(stimulus.pwl("A1")) == [(0, 1), (12500, 1), (12600, 0)]
    assert points(stimulus.pwl("A0")) == [(0, 0), (12500, 0), (12600, 1)]
    assert points(stimulus.pwl("WE")) == [(0, 1), (12500, 1), (12600, 0)]
    assert points(stimulus.pwl("D0")) == [(0, 1), (12500, 1), (12600, 0)]
    assert points(stimulus.pwl("D1")) == [(0, 0)]
    assert [points(stimulus.pwl(f"TRIM{b}"))[0][1] for b in range(4)] == [1, 0, 0, 1]


def test_sources_drive_through_kit_buffers():
    stimulus = spice.Stimulus(1.8)
    stimulus.level("CLK", 0.0, 0)
    lines = stimulus.sources()
    assert lines[0].startswith("VS_CLK S_CLK 0 PWL(")
    assert lines[1] == "XB_CLK S_CLK VSS VSS VDDIO VDDIO CLK sky130_fd_sc_hd__buf_2"


def test_deck_needs_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.deck("t", [], ["v(a)"], 1e-9, "out.raw")


def test_failed_run_raises(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad deck\nX1 a b nosuchcell\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path / "bad.log")


# TRANSIENT TIME

DECK = "tran 1.000e-10 2.0000e-08\nrusage trantime\nalter r1 = 1\ntran 0.1n 40n\n"
LOG = "Transient analysis time = 12.5\nnoise\nTransient analysis time = 2.5\n"


def test_transient_totals_add_every_run():
    seconds, simulated = spice.transient_totals(LOG, DECK)
    assert seconds == pytest.approx(15.0)
    assert simulated == pytest.approx(60e-9)


def test_seconds_per_cycle_divides_by_periods(monkeypatch):
    monkeypatch.setitem(spice.TRANSIENT, "seconds", 30.0)
    monkeypatch.setitem(spice.TRANSIENT, "simulated", 50e-9)
    assert spice.seconds_per_cycle(5e-9) == pytest.approx(3.0)


def test_transient_totals_missing_time_fails():
    with pytest.raises(spice.SimulationError):
        spice.transient_totals("Transient analysis time = 12.5\n", DECK)


def test_transient_totals_garbled_time_fails():
    with pytest.raises(spice.SimulationError):
        spice.transient_totals("Transient analysis time = fast\nTransient analysis time = 1\n", DECK)


def test_seconds_per_cycle_without_runs_fails(monkeypatch):
    monkeypatch.setitem(spice.TRANSIENT, "simulated", 0.0)
    with pytest.raises(spice.SimulationError):
        spice.seconds_per_cycle(5e-9)
