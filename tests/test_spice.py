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



# CORE NET NAMES

SCHEMATIC_CORE = """.subckt core RWL_R SAE VDD VSS
XCS RBL0 RBL1 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q VDD VSS colslice
.ends core
.subckt colslice RBL0 RBL1 SEL0 SEL0B SEL1 SEL1B PRE_B STROBE Q VDD VSS
X1 xcs_sout A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends colslice
"""

EXTRACTED_CORE = """* core, extracted by Magic
.subckt core RWL_R SAE VDD VSS
X13 VSS xcs_sense xcs_sout VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends
"""


def signoff_env(monkeypatch, tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_core_net_keeps_the_schematic_hierarchy(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, SCHEMATIC_CORE)
    assert spice.core_net("xcs.sense") == "xcs.sense"


def test_core_net_flattens_an_extracted_core(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, EXTRACTED_CORE)
    assert spice.core_net("xdly.t15") == "xdly_t15"


def test_core_net_without_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(spice.SimulationError):
        spice.core_net("xcs.sense")
