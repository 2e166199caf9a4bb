"""Column bench: one mismatch sample of the bit-0 column pair, trimmed as production would."""

import os
import sys
from pathlib import Path

from . import macro, measure, spice, trim
from .raw import read_raw

PERIOD = 5e-9
START = 5e-9  # every deck starts from its operating point
TRIM_VDD = 1.8
TRIM_TEMP = 27
CODE_TRIM = 15
ROWS = 16
TAPS = 16
MARGIN = 0.2  # the sense rows' distance from the trip point
RAMP = 16e-9  # trip-point ramp, 0.4 VDD in 16 ns, slow against the sense inverter
RAMP_RANGE = (0.3, 0.7)  # of VDD; the trip points seen lie from 0.43 to 0.54 of VDD
# Trim sweep stages: codes 0 to 5 hold the guard band of a first pass up to 3, which every
# sample has shown at 1.8 V and 27 C; a later first pass runs the rest of the codes.
SWEEP = (range(0, 6), range(6, trim.CODES))



def core(path):
    return "xcore." + spice.core_net(path)



def cell(column, row):
    return f"xcol{column}.xc{row}"


def word(row, column=0):
    return 2 * row + column


def circuit(sense, vdd):
    """Bit 0 of the macro, with the rest of the macro's load as real gates tied off."""
    rwle = " ".join(f"RWLE{r}" for r in range(ROWS))
    rwlo = " ".join(f"RWLO{r}" for r in range(ROWS))
    wwl = " ".join(f"WWL{r}" for r in range(ROWS))
    lines = [
        f"XDEC A0 A1 A2 A3 A4 WE CE LE RDENE RDENO WREN {rwle} {rwlo} {wwl} SEL0 SEL0B SEL1 SEL1B WSEL0 WSEL1 "
        "WEQ WEN CEQ A0Q A0N VDD VSS decoder",
        "XCTL CLK CEQ WEQ WEN A0Q A0N SAE ACTIVE PRE_B RDENE RDENO WREN RDQ LE WCK RWL_R VDD VSS ctrl",
        f"XCOL0 RBL0 WBL0 WBLB0 {rwle} {wwl} VDD VSS column",
        f"XCOL1 RBL1 WBL1 WBLB1 {rwlo} {wwl} VDD VSS column",
        "XCORE RWL_R RBL_R PRE_B ACTIVE RDQ TRIM0 TRIM1 TRIM2 TRIM3 SAE RBL0 RBL1 SEL0 SEL0B SEL1 SEL1B STROBE Q0 VDD VSS core",
        "XWD0 D0 WCK WSEL0 WSEL1 WBL0 WBLB0 WBL1 WBLB1 VDD VSS wdrv",
        "CSAE SAE VSS 8f",
        "CSTR STROBE VSS 27f",
        "CQ0 Q0 VSS 10f",
        "XLQ Q0 VSS VSS VDD VDD QL0 sky130_fd_sc_hd__inv_2",
    ]
    nfet = "sky130_fd_pr__nfet_01v8"
    pfet = "sky130_fd_pr__pfet_01v8"
    # seven missing cells on every read wordline, which passes over fifteen missing columns,
    # and fourteen missing columns on every write wordline
    for r in range(ROWS):
        for half in "EO":
            lines.append(f"XLR{half}{r} VSS RWL{half}{r} VSS VSS {nfet} w=0.42 l=0.5 mult=7 m=7")
            lines.append(f"CLR{half}{r} RWL{half}{r} VSS 25.5f")
        lines.append(f"XLW{r} VSS WWL{r} VSS VSS {nfet} w=0.42 l=0.15 mult=28 m=28")
        lines.append(f"CLW{r} WWL{r} VSS 23.8f")
    # seven missing slices and write drivers
    lines += [
        f"XLS0 VSS SEL0 VSS VSS {nfet} w=0.84 l=0.15 mult=7 m=7",
        f"XLS1 VSS SEL1 VSS VSS {nfet} w=0.84 l=0.15 mult=7 m=7",
        f"XLS0B VDD SEL0B VDD VDD {pfet} w=1.26 l=0.15 mult=7 m=7",
        f"XLS1B VDD SEL1B VDD VDD {pfet} w=1.26 l=0.15 mult=7 m=7",
        f"XLP0 VDD PRE_B VDD VDD {pfet} w=0.84 l=0.15 mult=14 m=14",
        f"XLP1 VDD PRE_B VDD VDD {pfet} w=0.42 l=0.15 mult=7 m=7",
        f"XLT0 VDD STROBE VDD VDD {pfet} w=1.26 l=0.15 mult=7 m=7",
        f"XLT1 VSS STROBE VSS VSS {nfet} w=1.26 l=0.15 mult=7 m=7",
        f"XLT2 VDD STROBE VDD VDD {pfet} w=0.42 l=0.15 mult=7 m=7",
        f"XLT3 VSS STROBE VSS VSS {nfet} w=0.84 l=0.15 mult=7 m=7",
        f"XLW0P VDD WSEL0 VDD VDD {pfet} w=1.26 l=0.15 mult=14 m=14",
        f"XLW0N VSS WSEL0 VSS VSS {nfet} w=2.52 l=0.15 mult=14 m=14",
        f"XLW1P VDD WSEL1 VDD VDD {pfet} w=1.26 l=0.15 mult=14 m=14",
        f"XLW1N VSS WSEL1 VSS VSS {nfet} w=2.52 l=0.15 mult=14 m=14",
        f"XLWCN VSS WCK VSS VSS {nfet} w=0.42 l=0.15 mult=7 m=7",
        f"XLWCP VDD WCK VDD VDD {pfet} w=0.84 l=0.15 mult=7 m=7",
    ]
    # Sense trip point. The forcing resistor is open for the access transient and
    # closed for a second, slow ramp; a dc sweep needed gmin stepping at every point.
    low, high = (fraction * vdd for fraction in RAMP_RANGE)
    lines += [f"RFORCE {sense} FORCE 1e12", f"VFORCE FORCE 0 PWL(0 {low:.4f} {RAMP:.3e} {high:.4f})"]
    return lines


def presets(values, vdd):
    # The ACTIVE latch starts cleared, so that no power-up cycle writes over the preset
    # cells. The startup deck runs the power-up cycle on its own.
    lines = [f".ic v(xctl.act)=0 v(xctl.hold)={vdd:.3f}"]
    for (column, row), bit in sorted(values.items()):
        name = cell(column, row)
        lines.append(f".ic v({name}.q)={vdd * bit:.3f} v({name}.qb)={vdd * (1 - bit):.3f}")
    return lines


def build(workdir, name, ops, vdd, code, stored, saves, usage, temp=None, sweep=False):
    stimulus = spice.Stimulus(vdd)
    edges = spice.schedule(stimulus, ops, PERIOD, START, code, data_bits=1)
    body = [f"VDD VDD 0 {vdd}", f"VIO VDDIO 0 {vdd}", "VSS VSS 0 0"]
    body += stimulus.sources() + circuit(core("xcs.sense"), vdd) + presets(stored, vdd)
    stop = START + (len(ops) + 0.2) * PERIOD
    raw = workdir / f"{name}.raw"
    text = macro.timed(spice.deck(f"leotap column {name}", body, saves, stop, raw.name, temp=temp, top=False))
    if sweep:
        # CE and CLK are held low while the ramp reruns the stimulus, so no cycle disturbs
        # the sense inverter near its trip point and no register clocks (half the ramp's
        # CPU time).
        text = text.replace(".endc", "\n".join([
            "alter rforce = 1",
            f"alter @vs_ce[pwl] = [ 0 0 {RAMP:.3e} 0 ]",
            f"alter @vs_clk[pwl] = [ 0 0 {RAMP:.3e} 0 ]",
            f"tran 0.1n {RAMP}",
            f"write {name}_trip.raw v({core('xcs.sense')}) v({core('xcs.sout')})",
            ".endc"]))
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    spice.run(path, log)
    usage.add(log, stop / PERIOD)
    data = read_raw(raw)
    trip = None
    if sweep:
        curve = read_raw(workdir / f"{name}_trip.raw")
        trip = measure.trip_point(curve["time"], curve[f"v({core('xcs.sense')})"], curve[f"v({core('xcs.sout')})"])
    return edges, data, trip


def idle():
    return spice.Op(write=False, address=0, enable=False)


# TRIM PHASE

def trim_phase(workdir, usage):
    # The stored 1 of row 0 stands for the checkerboard and the stored 0 of row 15
    # for its complement. The cells are preset, so the sweep needs no write. Like the
    # production trim, the sweep stops at the top of the first pass's guard band: it runs
    # in stages, each a deck from an idle cycle, until the codes read decide the trim.
    stored = {(0, r): 1 for r in range(ROWS)}
    stored[(0, ROWS - 1)] = 0
    stored.update({(1, r): 1 for r in range(ROWS)})
    ones = []
    zeros = []
    discharging = {}
    trim_trip = None
    for stage, codes in enumerate(SWEEP):
        ops = [idle()]
        reads = []
        for code in codes:
            if code != codes[0]:
                ops.append(spice.Op(write=False, address=0, enable=False, trim=code))
            reads.append(len(ops))
            ops += [spice.Op(False, word(0)), spice.Op(False, word(ROWS - 1))]

        saves = ["v(q0)", f"v({core('xcs.sout')})"] + lead_nodes(codes)
        name = "trim" if stage == 0 else f"trim{stage}"
        edges, data, trip = build(workdir, name, ops, TRIM_VDD, codes[0], stored, saves, usage, temp=TRIM_TEMP,
                                  sweep=stage == 0)
        if stage == 0:
            trim_trip = trip
        t = data["time"]
        q = [data["v(q0)"]]
        for code, index in zip(codes, reads):
            ones.append(measure.read_bits(t, q, edges[index] + PERIOD, 1, TRIM_VDD)[0])
            zeros.append(measure.read_bits(t, q, edges[index + 1] + PERIOD, 0, TRIM_VDD)[0])
            discharging[code] = (t, data, edges[index])
        if trim.sweep_decided(dict(enumerate(zip(ones, zeros)))):
            break
    map_path = workdir / "map.csv"
    trim.write_map(map_path, ones, zeros)
    code = trim.trim_code(trim.read_map(map_path))
    t, data, edge = discharging[code]
    return code, lead(t, data, code, trim_trip, TRIM_VDD, edge)


def lead_nodes(codes):
    """Nodes that time a discharging read's lead: sense node, latch clock and taps."""
    taps = sorted({TAPS - 1 - code for code in codes} | {TAPS - 1})
    return [f"v({core(name)})" for name in ["xcs.sense", "xcs.stbf"] + [f"xdly.t{k}" for k in taps]]


def lead(t, data, code, trip, vdd, edge):
    """The latch's lead over the sense node at trip minus the margin row, in taps."""
    sense, stbf = (data[f"v({core(name)})"] for name in ("xcs.sense", "xcs.stbf"))
    entry = data[f"v({core(f'xdly.t{TAPS - 1 - code}')})"]
    last = data[f"v({core(f'xdly.t{TAPS - 1}')})"]
    return measure.lead_taps(t, stbf, sense, entry, last, code, trip - MARGIN, vdd, edge, edge + PERIOD,
                             closing=macro.CLOSING)


# CORNER PHASE

def corner_phase(workdir, vdd, code, usage):
    # Rows 13 and 14 flip 0 to 1 beside a half-selected 0 and 1, row 15 flips 1 to 0.
    # The held read of row 15 then has its fifteen neighbours storing 1, which leaks most.
    stored = {(0, r): 1 for r in range(ROWS)}
    stored[(0, 13)] = 0
    stored[(0, 14)] = 0
    stored.update({(1, r): 1 for r in range(ROWS)})
    stored[(1, 13)] = 0
    writes = [(13, 1), (14, 1), (15, 0)]
    reads = [(0, 1), (ROWS - 1, 0)]  # discharging cell, held cell
    ops = [idle()]
    first_write = len(ops)
    ops += [spice.Op(True, word(row), bit) for row, bit in writes]
    first_read = len(ops)
    ops += [spice.Op(False, word(row)) for row, _ in reads]
    ops.append(spice.Op(write=False, address=0, enable=False, trim=code - 1))
    guard_read = len(ops)
    ops += [spice.Op(False, word(row)) for row, _ in reads]

    sense, sout, stbf = (f"v({core(name)})" for name in ("xcs.sense", "xcs.sout", "xcs.stbf"))
    saves = ["v(clk)", "v(rbl0)", sout, "v(q0)"] + lead_nodes([code])
    for row, _ in writes:
        saves += [f"v(wwl{row})", f"v({cell(0, row)}.q)", f"v({cell(0, row)}.qb)",
                  f"v({cell(1, row)}.q)", f"v({cell(1, row)}.qb)"]
    edges, data, trip = build(workdir, "corner", ops, vdd, code, stored, saves, usage, sweep=True)
    t = data["time"]
    half = vdd / 2

    # WRITES
    flip = 0.0
    wwl_fall = 0.0
    separation = None
    for index, (row, bit) in enumerate(writes):
        edge = edges[first_write + index]
        wl = data[f"v(wwl{row})"]
        flip = max(flip, measure.flip_time(t, wl, data[f"v({cell(0, row)}.q)"], data[f"v({cell(0, row)}.qb)"],
                                           bit, vdd, edge, edge + PERIOD))
        fall = measure.first_crossing(t, wl, half, "fall", edge, edge + PERIOD)
        wwl_fall = max(wwl_fall, fall - edge)
        gap = measure.min_separation(t, data[f"v({cell(1, row)}.q)"], data[f"v({cell(1, row)}.qb)"],
                                     edge, edge + PERIOD)
        separation = gap if separation is None else min(separation, gap)

    # SENSE EDGE AT THE TRIMMED CODE
    nodes = [data["v(rbl0)"], data[sense]]
    margins = []
    for index, (_, bit) in enumerate(reads):
        edge = edges[first_read + index]
        closing = measure.first_crossing(t, data[stbf], half, macro.CLOSING, edge, edge + PERIOD)
        margins.append(measure.sense_margin(t, nodes, trip, closing, falling=bool(bit)))
    edge = edges[first_read]
    hold = measure.latch_hold(t, data[stbf], data[sout], 1, vdd, edge, edge + PERIOD, closing=macro.CLOSING)

    edge = edges[first_read]
    corner_lead = lead(t, data, code, trip, vdd, edge)

    # GUARD, ONE CODE BELOW
    samples = [edges[guard_read + index] + PERIOD for index in range(len(reads))]
    guard_errors = measure.count_errors(t, [data["v(q0)"]], samples, [bit for _, bit in reads], vdd)
    return margins[0], margins[1], flip, wwl_fall, separation, trip, hold, guard_errors, corner_lead


def main(argv=None):
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    usage = macro.Usage()
    try:
        code, trim_lead = trim_phase(workdir, usage)
        print(f"first_code = {code - trim.GUARD}")
        print(f"code = {code}")
        low, high, flip, wwl_fall, separation, trip, hold, guard_errors, corner_lead = corner_phase(
            workdir, vdd, code, usage)
        per_cycle = usage.per_cycle()
    except (spice.SimulationError, measure.MeasureError, trim.TrimError) as error:
        print(f"column bench failed: {error}", file=sys.stderr)
        return 1
    print(f"trip_v = {trip:.4f}")
    print(f"low_margin_mv = {low * 1e3:.1f}")
    print(f"high_margin_mv = {high * 1e3:.1f}")
    print(f"flip_ns = {flip * 1e9:.4f}")
    print(f"wwl_fall_ns = {wwl_fall * 1e9:.4f}")
    print(f"halfsel_mv = {separation * 1e3:.1f}")
    print(f"hold_ps = {hold * 1e12:.1f}")
    print(f"guard_errors = {guard_errors}")
    print(f"lead_taps = {corner_lead:.3f}")
    print(f"trim_lead_taps = {trim_lead:.3f}")
    print(f"drift_taps = {corner_lead - trim_lead:.3f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    print(f"sec_per_cycle = {per_cycle:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
