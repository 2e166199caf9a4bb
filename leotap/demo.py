"""A short write and read of the macro at the bench's corner, for a first look."""

import argparse
import os
import sys
from pathlib import Path

import numpy

from . import macro, measure, spice

WORDS = [(0, 0x3C), (1, 0xA5), (6, 0x5A), (31, 0xC3)]

# Read path, in order: name, node, and the edge that carries the read
PATH = [
    ("active", "active", "rise"),
    ("rwl_r", "rwl_r", "rise"),
    ("rbl_r", "rbl_r", "fall"),
    ("replica_sense", "core:xrep.rsout", "rise"),
    ("start", "core:start", "rise"),
    ("tap15", "core:xdly.t15", "rise"),
    ("sae", "sae", "rise"),
    ("strobe", "strobe", "rise"),
    ("slave", "core:xcs.s", "either"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leotap.demo")
    parser.add_argument("--code", type=int, default=int(os.environ.get("DEMO_CODE", 5)),
                        help="tap code, 5 unless DEMO_CODE says otherwise")
    args = parser.parse_args(argv)

    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    ops = [macro.idle(), macro.idle()]
    ops += [spice.Op(True, address, data) for address, data in WORDS]
    first = len(ops)
    ops += [spice.Op(False, address) for address, _ in WORDS]
    path = [(name, macro.core(node[5:]) if node.startswith("core:") else f"v(xdut.{node})", edge)
            for name, node, edge in PATH]
    # each read's enable and wordline: the even or odd half of its row
    halves = {address: "o" if address & 1 else "e" for address, _ in WORDS}
    lines = sorted({f"v(xdut.rden{halves[a]})" for a, _ in WORDS} | {f"v(xdut.rwl{halves[a]}{a >> 1})" for a, _ in WORDS})
    saves = ["v(clk)", "v(vdd)", "i(vdd)", "v(xdut.wren)"] + lines + macro.QS
    saves += [node for _, node, _ in path]
    try:
        usage = macro.Usage()
        edges, data = macro.build(workdir, "demo", ops, vdd, args.code, saves, usage=usage)
        t = data["time"]
        qs = [data[n] for n in macro.QS]
        starts = edges[first:]
        print(f"{'address':>8} {'wrote':>6} {'read':>6}")
        for (address, written), edge in zip(WORDS, starts):
            value = 0
            for bit, q in enumerate(qs):
                value |= int(measure.value_at(t, q, edge + macro.PERIOD) > vdd / 2) << bit
            print(f"{address:>8} {written:>#6x} {value:>#6x}")
        errors = measure.count_errors(t, qs, [e + macro.PERIOD for e in starts], [d for _, d in WORDS], vdd)
        access = measure.cycle_access(t, data["v(clk)"], qs, vdd, starts, macro.PERIOD, [d for _, d in WORDS])
        energy = [measure.supply_energy(t, data["v(vdd)"], data["i(vdd)"], e, e + macro.PERIOD)
                  for e in starts]
        runt = max(measure.peak(t, data["v(xdut.wren)"], e, e + macro.PERIOD) for e in starts)

        # Breakdown of the slowest read
        slowest = None
        for (address, word), edge in zip(WORDS, starts):
            total = measure.cycle_access(t, data["v(clk)"], qs, vdd, [edge], macro.PERIOD, [word])
            if slowest is None or total > slowest[0]:
                slowest = (total, address, edge)
        slow, address, edge = slowest
        half = halves[address]
        clk = measure.first_crossing(t, data["v(clk)"], vdd / 2, "rise", edge - macro.PERIOD / 2, edge + macro.PERIOD / 2)
        rden = measure.first_crossing(t, data[f"v(xdut.rden{half})"], vdd / 2, "rise", clk, clk + macro.PERIOD)
        rwl = measure.first_crossing(t, data[f"v(xdut.rwl{half}{address >> 1})"], vdd / 2, "rise", clk,
                                     clk + macro.PERIOD)
        points = []
        for name, node, direction in path:
            when = measure.first_crossing(t, data[node], vdd / 2, direction, clk, clk + macro.PERIOD)
            points.append((name, when - clk))
        points.insert(1, ("rden", rden - clk))
        points.insert(3, ("rwl", rwl - clk))
        sae = clk + dict(points)["sae"]
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"demo failed: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"access_ns = {access * 1e9:.4f}")
    print(f"read_energy_pj = {float(numpy.mean(energy)) * 1e12:.4f}")
    print(f"read_energy_max_pj = {max(energy) * 1e12:.4f}")
    print(f"wren_runt_v = {runt:.4f}")
    print(f"rwl_to_sae_ns = {(sae - rwl) * 1e9:.4f}")
    print(f"sae_to_q_ns = {(clk + slow - sae) * 1e9:.4f}")
    for name, delay in points:
        print(f"clk_to_{name}_ns = {delay * 1e9:.4f}")
    print(f"sec_per_cycle = {usage.per_cycle():.2f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
