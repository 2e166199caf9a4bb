import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import column, macro, measure, spice, trim
from .raw import RawError, read_raw

PERIOD = column.PERIOD
START = column.START
HALF = PERIOD / 2
RESOLUTION = 10e-12
PIN_WINDOW = 1e-9  # a pin crosses VDD/2 within this of its source edge
TAIL = 0.1e-9  # run past the last edge, where the cells are judged
# SAE of a read after a late TRIM change must stay within this of a read with TRIM
# settled. It is about a quarter of a delay-line stage at ff_hot, and far above the
# picosecond or less that SAE moves between decks at the same code.
SAE_TOLERANCE = 20e-12
SPAN = (-1.28e-9, 1.28e-9)  # failing and passing ends, seconds before (setup) or after (hold) the edge
TRIM_SPANS = {"setup": (-2.56e-9, 2.56e-9), "hold": (-1.0e-9, 4.12e-9)}
LOW_CODE = 0  # the code whose entry stage fires earliest, the worst partner of a change


class BoundaryError(RuntimeError):
    pass


def read(address):
    return spice.Op(False, address)


def write(address, bit):
    return spice.Op(True, address, bit)


def idle(address=0, data=0, write=False):
    return spice.Op(write=write, address=address, enable=False, data=data)


def place(address):
    return address & 1, address >> 1  # column, row


@dataclass
class Family:
    pins: list
    ops: list  # the last op only ends the deck: its edge is where the cells are judged
    zeros: tuple  # words stored as 0, every other cell stores 1
    judged: tuple  # ops whose incoming (setup) or outgoing (hold) change is moved

    def stored(self):
        cells = {(col, row): 1 for col in (0, 1) for row in range(column.ROWS)}
        cells.update({place(word): 0 for word in self.zeros})
        return cells

    def expected(self):
        """Q after each read and the cells at the end, as an ideal macro gives them."""
        cells = self.stored()
        reads = {}
        for index, op in enumerate(self.ops[:-1]):
            if not op.enable:
                continue
            if op.write:
                cells[place(op.address)] = op.data & 1
            else:
                reads[index] = cells[place(op.address)]
        return reads, cells


# TEST SEQUENCES
# Every change flips the pin, and every wrong outcome shows: a read returns a word opposite
# to the last Q, and a write that goes astray or happens when it should not turns a 1 into
# a 0 or a 0 into a 1 somewhere in the column pair.
FAMILIES = {
    # All five address bits flip in every change, so the slowest bit binds. The first
    # write lands a 0 on a 1, and the second a 1 on the 0 that the first left in the old
    # address, so a write into either address shows.
    "a": Family([f"A{bit}" for bit in range(5)], [read(31), read(0), write(31, 0), write(0, 1), idle(31)], (0,),
                (1, 2, 3)),
    "d": Family(["D0"], [idle(0, 1), write(4, 0), write(7, 1), idle(0, 0)], (7,), (1, 2)),
    # The read carries D = 1, so a read taken for a write changes its cell.
    "we": Family(["WE"], [read(0), write(4, 0), spice.Op(False, 9, 1), idle(9, 1, write=True)], (9,), (1, 2)),
    # Disabled writes sit on either side of an enabled one. The last op is enabled, so CE
    # rises into it, and its own cycle begins after the cells are judged.
    "ce": Family(["CE"], [idle(2, 0, write=True), write(13, 0), idle(20, 0, write=True), write(27, 0)], (), (1, 2)),
    # A held 0, then a discharging 1 whose SAE is timed.
    "trim": Family([f"TRIM{bit}" for bit in range(4)], [read(30), read(0), idle(0)], (30,), (1,)),
}


@dataclass
class Outcome:
    passed: bool
    faults: list
    offset: float  # measured at the pins: setup or hold of the worst moved change
    sae: float = None


# DECKS

def saves(family):
    nodes = ["v(clk)", "v(q0)", "v(sae)"] + [f"v({pin.lower()})" for pin in family.pins]
    for col in (0, 1):
        for row in range(column.ROWS):
            nodes += [f"v({column.cell(col, row)}.q)", f"v({column.cell(col, row)}.qb)"]
    return nodes


def shift(stimulus, pins, old, new):
    """Move each pin's change at old to new; return the pins whose level really changes."""
    changed = []
    for pin in pins:
        events = sorted(stimulus.events[pin])
        index = next((i for i, (time, _) in enumerate(events) if abs(time - old) < 1e-15), None)
        if index is None or index == 0:
            raise spice.SimulationError(f"{pin} has no change at {old:.4e} to move")
        events[index] = (new, events[index][1])
        if events[index][1] != events[index - 1][1]:
            changed.append(pin)
        stimulus.events[pin] = events
    return changed


def simulate(workdir, name, family_name, kind, value, code, vdd, usage):
    """One deck with the judged changes at value before (setup) or after (hold) their edges.

    A kind of None runs the sequence as scheduled. For TRIM, setup moves LOW_CODE to the
    trimmed code into the timed read and hold moves the trimmed code to LOW_CODE out of it.
    """
    family = FAMILIES[family_name]
    stimulus = spice.Stimulus(vdd)
    first = LOW_CODE if family_name == "trim" and kind == "setup" else code
    edges = spice.schedule(stimulus, family.ops, PERIOD, START, first, data_bits=1)

    moves = []
    for index in family.judged if kind else ():
        if kind == "setup":
            old, new = edges[index] - HALF, edges[index] - value
        else:
            old, new = edges[index + 1] - HALF, edges[index] + value
        if family_name == "trim":
            target = code if kind == "setup" else LOW_CODE
            changed = [f"TRIM{bit}" for bit in range(4) if (target >> bit & 1) != (first >> bit & 1)]
            for bit in range(4):
                stimulus.level(f"TRIM{bit}", new, target >> bit & 1)
        else:
            changed = shift(stimulus, family.pins, old, new)
        if not changed:
            raise spice.SimulationError(f"{name}: no pin changes at op {index}")
        moves.append((index, new, changed))

    body = [f"VDD VDD 0 {vdd}", f"VIO VDDIO 0 {vdd}", "VSS VSS 0 0"]
    body += stimulus.sources() + column.circuit(column.core("xcs.sense"), vdd) + column.presets(family.stored(), vdd)
    stop = edges[-1] + TAIL
    raw = workdir / f"{name}.raw"
    text = macro.timed(spice.deck(f"leotap setup and hold {name}", body, saves(family), stop, raw.name, top=False))
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    spice.run(path, log)
    usage.add(log, stop / PERIOD)
    return edges, moves, read_raw(raw)


# JUDGING

def judge(family_name, kind, edges, moves, data, vdd, reference=None):
    family = FAMILIES[family_name]
    t = data["time"]
    half = vdd / 2
    faults = []

    reads, cells = family.expected()
    for index, bit in reads.items():
        if not measure.read_bits(t, [data["v(q0)"]], edges[index + 1], bit, vdd)[0]:
            faults.append(f"op {index} does not read {bit}")
    for (col, row), bit in sorted(cells.items()):
        name = column.cell(col, row)
        nodes = [data[f"v({name}.q)"], data[f"v({name}.qb)"]]
        if not all(measure.read_bits(t, nodes, edges[-1], bit | (1 - bit) << 1, vdd)):
            faults.append(f"word {2 * row + col} does not hold {bit}")

    sae = None
    if family_name == "trim":
        edge = edges[family.judged[0]]
        try:
            sae = measure.first_crossing(t, data["v(sae)"], half, "rise", edge, edge + PERIOD)
        except measure.MeasureError:
            faults.append("SAE does not rise in the timed read")
        if sae is not None and reference is not None and abs(sae - reference) > SAE_TOLERANCE:
            faults.append(f"SAE {(sae - reference) * 1e12:+.1f} ps from the settled read")

    offset = None
    for index, new, changed in moves:
        clock = measure.first_crossing(t, data["v(clk)"], half, "rise", edges[index], edges[index] + PIN_WINDOW)
        for pin in changed:
            crossing = measure.first_crossing(t, data[f"v({pin.lower()})"], half, "either", new, new + PIN_WINDOW)
            value = clock - crossing if kind == "setup" else crossing - clock
            offset = value if offset is None else max(offset, value)
    return Outcome(not faults, faults, offset, sae)


# SEARCH

def search(workdir, family_name, kind, code, vdd, usage, reference=None):
    """Bisect between a failing and a passing offset to RESOLUTION, in a fixed count of steps.

    Either end that the steps never reach is simulated at the close, and it must fail or
    pass as assumed, or the boundary lies outside the span.
    """
    fail, passing = TRIM_SPANS[kind] if family_name == "trim" else SPAN
    steps = math.ceil(math.log2(abs(passing - fail) / RESOLUTION) - 1e-9)
    outcomes = {}

    def trial(value):
        name = f"{kind}_{family_name}_{len(outcomes):02d}"
        edges, moves, data = simulate(workdir, name, family_name, kind, value, code, vdd, usage)
        outcome = judge(family_name, kind, edges, moves, data, vdd, reference)
        outcomes[value] = outcome
        verdict = "pass" if outcome.passed else "fail: " + "; ".join(outcome.faults)
        print(f"{name}: {value * 1e9:+.4f} ns at the sources, {outcome.offset * 1e9:+.4f} ns at the pins, {verdict}",
              file=sys.stderr)
        return outcome

    for _ in range(steps):
        middle = (fail + passing) / 2
        if trial(middle).passed:
            passing = middle
        else:
            fail = middle
    if passing not in outcomes and not trial(passing).passed:
        raise BoundaryError(f"{kind} of {family_name} fails across the whole span")
    if fail not in outcomes and trial(fail).passed:
        raise BoundaryError(f"{kind} of {family_name} passes across the whole span")
    return outcomes[passing].offset, len(outcomes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leotap.setup_hold")
    parser.add_argument("--only", default=",".join(FAMILIES), help="comma-separated inputs to search")
    args = parser.parse_args(argv)
    names = [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = [name for name in names if name not in FAMILIES]
    if unknown or not names:
        parser.error(f"unknown inputs {unknown}; choose from {', '.join(FAMILIES)}")

    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    usage = macro.Usage()
    decks = 0
    figures = []
    try:
        code, _ = column.trim_phase(workdir, usage)
        decks += sum((workdir / f"{name}.sp").is_file() for name in ("trim", "trim1"))
        print(f"code = {code}")
        reference = None
        if "trim" in names:
            edges, _, data = simulate(workdir, "trim_settled", "trim", None, None, code, vdd, usage)
            decks += 1
            settled = judge("trim", None, edges, [], data, vdd)
            if not settled.passed:
                raise BoundaryError("read with TRIM settled fails: " + "; ".join(settled.faults))
            reference = settled.sae
            print(f"settled read: SAE {(reference - edges[1]) * 1e9:.4f} ns after its edge", file=sys.stderr)
        for name in names:
            for kind in ("setup", "hold"):
                offset, count = search(workdir, name, kind, code, vdd, usage, reference)
                decks += count
                figures.append((f"{kind}_{name}_ns", offset))
        per_cycle = usage.per_cycle()
    except (spice.SimulationError, measure.MeasureError, trim.TrimError, RawError, BoundaryError) as error:
        print(f"setup and hold bench failed: {error}", file=sys.stderr)
        return 1

    for figure, offset in figures:
        print(f"{figure} = {offset * 1e9:.4f}")
    print(f"decks = {decks}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    print(f"sec_per_cycle = {per_cycle:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
