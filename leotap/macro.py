"""Macro and ripple benches: trim at 1.8 V and 27 C, then the patterns at the corner."""

import argparse
import os
import sys
from pathlib import Path

import numpy

from . import measure, patterns, spice, trim
from .raw import read_raw

PERIOD = 5e-9
START = 10e-9  # supply ramp and two idle cycles before the first edge
TRIM_VDD = 1.8
TRIM_TEMP = 27
RIPPLE_MEAN = 1.75
RIPPLE_PP = 0.1
RIPPLE_HZ = 10e6
CODE_TRIM = 15

TAPS = [f"v(xdut.xcore.xdly.t{k})" for k in range(16)]
SENSES = ["v(xdut.xcore.xcs.sout)"] + [f"v(xdut.xcs{b}.sout)" for b in range(1, 8)]
QS = [f"v(q{b})" for b in range(8)]


def idle():
    return spice.Op(write=False, address=0, enable=False)


def write_all(pattern):
    return [spice.Op(True, word, pattern(word)) for word in range(patterns.WORDS)]


def read_all():
    return [spice.Op(False, word) for word in range(patterns.WORDS)]


def supplies(vdd, ripple=False):
    ramp = f"PWL(0 0 1n {vdd})"
    lines = [f"VIO VDDIO 0 {ramp}", "VSS VSS 0 0"]
    if ripple:
        # Ramp to the mean, then ripple; the sine starts after the idle cycles.
        amplitude = RIPPLE_PP / 2
        lines.append(f"VDDM VDDM 0 PWL(0 0 1n {RIPPLE_MEAN})")
        lines.append(f"VDD VDD VDDM SIN(0 {amplitude} {RIPPLE_HZ} {START / 2})")
    else:
        lines.append(f"VDD VDD 0 {ramp}")
    return lines


def build(workdir, name, ops, vdd, code, saves, temp=None, ripple=False):
    stimulus = spice.Stimulus(vdd)
    edges = spice.schedule(stimulus, ops, PERIOD, START, code)
    body = supplies(vdd, ripple) + stimulus.sources() + [spice.macro_instance()] + spice.q_loads()
    stop = START + (len(ops) + 0.2) * PERIOD
    raw = workdir / f"{name}.raw"
    text = spice.deck(f"leotap {name}", body, saves, stop, raw.name, temp=temp)
    path = workdir / f"{name}.sp"
    path.write_text(text)
    spice.run(path, workdir / f"{name}.log")
    return edges, read_raw(raw)


# TRIM PHASE

def trim_phase(workdir):
    ops = [idle(), idle()]
    ops += write_all(patterns.checkerboard) + read_all()
    ops += write_all(patterns.complement) + read_all()
    saves = ["v(clk)", "v(xdut.strobe)", "v(xdut.sae)", "v(xdut.pre_b)", "v(xdut.xcore.xcs.sense)"]
    saves += TAPS + SENSES + QS
    edges, data = build(workdir, "trim", ops, TRIM_VDD, CODE_TRIM, saves, temp=TRIM_TEMP)
    t = data["time"]
    vdd = TRIM_VDD
    half = vdd / 2

    reads = {"checkerboard": edges[34:66], "complement": edges[98:130]}
    expected = {"checkerboard": [patterns.checkerboard(w) for w in range(32)],
                "complement": [patterns.complement(w) for w in range(32)]}

    # Strobe offset behind the last tap, which fired SAE in this pass
    all_reads = reads["checkerboard"] + reads["complement"]
    offsets = []
    for edge in all_reads:
        tap = measure.first_crossing(t, data[TAPS[-1]], half, "rise", edge, edge + PERIOD)
        strobe = measure.first_crossing(t, data["v(xdut.strobe)"], half, "rise", edge, edge + PERIOD)
        offsets.append(strobe - tap)
    offset = float(numpy.median(offsets))

    results = {}
    for name, starts in reads.items():
        windows = [(edge, edge + PERIOD) for edge in starts]
        results[name] = measure.tap_map(t, [data[n] for n in TAPS], [data[n] for n in SENSES],
                                        windows, expected[name], offset, vdd)
    map_path = workdir / "map.csv"
    trim.write_map(map_path, results["checkerboard"], results["complement"])

    # Code-15 reads themselves, and the cycle end against the next edge
    samples = [edge + PERIOD for edge in all_reads]
    words = expected["checkerboard"] + expected["complement"]
    trim_errors = measure.count_errors(t, [data[n] for n in QS], samples, words, vdd)

    cycle = 0.0
    lead = None
    for edge in all_reads:
        sae_rise = measure.first_crossing(t, data["v(xdut.sae)"], half, "rise", edge, edge + PERIOD)
        sae_fall = measure.first_crossing(t, data["v(xdut.sae)"], 0.1 * vdd, "fall", sae_rise, edge + PERIOD)
        sense = data["v(xdut.xcore.xcs.sense)"]
        restored = sae_fall
        if measure.value_at(t, sense, sae_fall) < 0.9 * vdd:
            restored = measure.first_crossing(t, sense, 0.9 * vdd, "rise", sae_fall, edge + PERIOD)
        cycle = max(cycle, max(sae_fall, restored) - edge)

        strobe = measure.first_crossing(t, data["v(xdut.strobe)"], half, "rise", edge, edge + PERIOD)
        precharge = measure.first_crossing(t, data["v(xdut.pre_b)"], half, "fall", sae_rise, edge + PERIOD)
        lead = precharge - strobe if lead is None else min(lead, precharge - strobe)

    return map_path, trim_errors, cycle, lead


# PATTERN PHASE

def pattern_phase(workdir, vdd, code, ripple):
    ops = [idle(), idle()]
    reads = []
    expected = []
    for pattern in (patterns.checkerboard, patterns.complement, patterns.address_in_data):
        ops += write_all(pattern)
        first = len(ops)
        ops += read_all()
        reads += list(range(first, first + patterns.WORDS))
        expected += [pattern(word) for word in range(patterns.WORDS)]
    saves = ["v(clk)", "v(vdd)", "i(vdd)"] + QS
    edges, data = build(workdir, "pattern", ops, vdd, code, saves, ripple=ripple)
    t = data["time"]
    qs = [data[n] for n in QS]

    starts = [edges[index] for index in reads]
    samples = [edge + PERIOD for edge in starts]
    errors = measure.count_errors(t, qs, samples, expected, vdd)
    access = measure.cycle_access(t, data["v(clk)"], qs, vdd, starts, PERIOD)
    energy = [measure.supply_energy(t, data["v(vdd)"], data["i(vdd)"], edge, edge + PERIOD)
              for edge in starts]
    return errors, access, float(numpy.mean(energy))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leotap.macro")
    parser.add_argument("--ripple", action="store_true", help="ripple the supply in the pattern phase")
    args = parser.parse_args(argv)

    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        map_path, trim_errors, cycle, lead = trim_phase(workdir)
        print(f"trim_errors = {trim_errors}")
        print(f"trim_cycle_ns = {cycle * 1e9:.4f}")
        print(f"strobe_lead_ps = {lead * 1e12:.1f}")
        print("trim map:\n" + map_path.read_text().rstrip(), file=sys.stderr)
        code = trim.trim_code(trim.read_map(map_path))
        print(f"first_code = {code - trim.GUARD}")
        print(f"code = {code}")

        if args.ripple:
            vdd = RIPPLE_MEAN
        errors, access, energy = pattern_phase(workdir, vdd, code, args.ripple)
    except (spice.SimulationError, measure.MeasureError, trim.TrimError) as error:
        print(f"macro bench failed: {error}", file=sys.stderr)
        return 1

    print(f"errors = {errors}")
    print(f"access_ns = {access * 1e9:.4f}")
    print(f"read_energy_pj = {energy * 1e12:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
