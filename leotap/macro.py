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
PRESET_START = 5e-9  # preset decks start from their operating point, with no ramp
TRIM_VDD = 1.8
TRIM_TEMP = 27
RIPPLE_MEAN = 1.75
RIPPLE_PP = 0.1
RIPPLE_HZ = 10e6
CODE_TRIM = 15

CHECKED = 3  # slowest words of each pattern read again in the map check

SLICES = [f"xdut.xcs{b}.xcs" for b in range(1, 8)]  # slices 1 to 7 inside their load wrappers


def core(path):
    return f"v(xdut.xcore.{spice.core_net(path)})"


def tap_nodes():
    return [core(f"xdly.t{k}") for k in range(16)]


def master_nodes():
    return [core("xcs.mb")] + [f"v({name}.mb)" for name in SLICES]


def decisions(data, nodes, vdd):
    """Each latch's decision in the master's polarity, from the master inverter's output.

    The latch keeps what its master inverter shows when the input shuts. Once MB has
    switched, the clocked feedback holds M at the rail. Before that, the input gate's
    charge as it turns off can pull M back below the inverter's switching point.
    """
    return [vdd - data[n] for n in nodes]


# A read only ever raises M, and the last input gate to shut on a rising M is the PMOS,
# when STBF rises.
CLOSING = "rise"


def clock_nodes():
    return [core("xcs.stbf")] + [f"v({name}.stbf)" for name in SLICES]

QS = [f"v(q{b})" for b in range(8)]


class Usage:
    """Transient CPU time and simulated cycles over a bench's decks."""

    def __init__(self):
        self.seconds = 0.0
        self.cycles = 0.0

    def add(self, log, cycles):
        self.seconds += measure.transient_seconds(Path(log).read_text(errors="replace"))
        self.cycles += cycles

    def per_cycle(self):
        if self.cycles <= 0:
            raise measure.MeasureError("no simulated cycles")
        return self.seconds / self.cycles


def timed(text):
    """Report the CPU time of the deck's first transient analysis in its log."""
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if line.startswith("tran "):
            lines.insert(index + 1, "rusage trantime")
            return "\n".join(lines)
    raise spice.SimulationError("deck has no tran line")


def idle():
    return spice.Op(write=False, address=0, enable=False)


def write_all(pattern):
    return [spice.Op(True, word, pattern(word)) for word in range(patterns.WORDS)]


def read_all():
    return [spice.Op(False, word) for word in range(patterns.WORDS)]


def supplies(vdd, ripple=False, ramp=True):
    # Preset cells need the supply up at time 0, or their .ic values drain away.
    level = f"PWL(0 0 1n {vdd})" if ramp else f"{vdd}"
    lines = [f"VIO VDDIO 0 {level}", "VSS VSS 0 0"]
    if ripple:
        # Ramp to the mean, then ripple; the sine starts after the idle cycles.
        amplitude = RIPPLE_PP / 2
        lines.append(f"VDDM VDDM 0 PWL(0 0 1n {RIPPLE_MEAN})")
        lines.append(f"VDD VDD VDDM SIN(0 {amplitude} {RIPPLE_HZ} {START / 2})")
    else:
        lines.append(f"VDD VDD 0 {level}")
    return lines


def build(workdir, name, ops, vdd, code, saves, temp=None, ripple=False, usage=None, presets=()):
    start = PRESET_START if presets else START
    stimulus = spice.Stimulus(vdd)
    edges = spice.schedule(stimulus, ops, PERIOD, start, code)
    body = supplies(vdd, ripple, ramp=not presets) + stimulus.sources() + [spice.macro_instance()]
    body += spice.q_loads() + list(presets)
    stop = start + (len(ops) + 0.2) * PERIOD
    raw = workdir / f"{name}.raw"
    text = timed(spice.deck(f"leotap {name}", body, saves, stop, raw.name, temp=temp))
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    spice.run(path, log)
    if usage is not None:
        usage.add(log, stop / PERIOD)
    return edges, read_raw(raw)


# TRIM PHASE

def trim_phase(workdir, usage):
    # Each pattern is read from cells preset to it, one deck per pattern. The pass only
    # reads, and the presets save the 64 write cycles of a whole-macro run.
    taps_, masters_, clocks_ = tap_nodes(), master_nodes(), clock_nodes()
    saves = ["v(clk)", "v(xdut.strobe)", "v(xdut.sae)", "v(xdut.pre_b)", core("xcs.sense")]
    saves += taps_ + masters_ + clocks_ + QS
    vdd = TRIM_VDD
    results = {}
    slowest = {}
    trim_errors = 0
    cycle = 0.0
    lead = None
    for name in ("checkerboard", "complement"):
        values = {word: patterns.PATTERNS[name](word) for word in range(patterns.WORDS)}
        ops = [idle()] + read_all()
        edges, data = build(workdir, f"trim_{name}", ops, vdd, CODE_TRIM, saves, temp=TRIM_TEMP, usage=usage,
                            presets=cell_presets(values, vdd))
        t = data["time"]
        starts = edges[-patterns.WORDS:]
        expected = [values[word] for word in range(patterns.WORDS)]

        # Map from each latch's master at the instant it would have closed
        windows = [(edge, edge + PERIOD) for edge in starts]
        results[name] = measure.latch_map(t, [data[n] for n in taps_], decisions(data, masters_, vdd),
                                          [data[n] for n in clocks_], windows, expected, vdd, closing=CLOSING)

        # Code-15 reads themselves, and the cycle end against the next edge
        samples = [edge + PERIOD for edge in starts]
        trim_errors += measure.count_errors(t, [data[n] for n in QS], samples, expected, vdd)
        pattern_cycle, pattern_lead = cycle_end(t, data, starts, vdd)
        cycle = max(cycle, pattern_cycle)
        lead = pattern_lead if lead is None else min(lead, pattern_lead)
        slowest[name] = slowest_words(t, data, starts, expected)

    map_path = workdir / "map.csv"
    trim.write_map(map_path, measure.code_passes(results["checkerboard"]),
                   measure.code_passes(results["complement"]))
    return map_path, results, slowest, trim_errors, cycle, lead


def cycle_end(t, data, starts, vdd):
    """Latest end of a code-15 cycle after its edge, and STROBE's least lead on precharge.

    A cycle that runs past the next edge is measured where it really ends, so the figure
    shows the overrun rather than losing the whole pass.
    """
    half = vdd / 2
    sense = data[core("xcs.sense")]
    cycle = 0.0
    lead = None
    for edge in starts:
        late = min(edge + 2 * PERIOD, t[-1])
        sae_rise = measure.first_crossing(t, data["v(xdut.sae)"], half, "rise", edge, edge + PERIOD)
        sae_fall = measure.first_crossing(t, data["v(xdut.sae)"], 0.1 * vdd, "fall", sae_rise, late)
        restored = sae_fall
        if measure.value_at(t, sense, sae_fall) < 0.9 * vdd:
            restored = measure.first_crossing(t, sense, 0.9 * vdd, "rise", sae_fall, late)
        cycle = max(cycle, max(sae_fall, restored) - edge)

        strobe = measure.first_crossing(t, data["v(xdut.strobe)"], half, "rise", edge, edge + PERIOD)
        precharge = measure.first_crossing(t, data["v(xdut.pre_b)"], half, "fall", sae_rise, late)
        lead = precharge - strobe if lead is None else min(lead, precharge - strobe)
    return cycle, lead


def slowest_words(t, data, starts, words):
    """Words ordered from the last to decide in the code-15 pass."""
    masters = decisions(data, master_nodes(), TRIM_VDD)
    clocks = [data[n] for n in clock_nodes()]
    margins = []
    for word, (edge, value) in enumerate(zip(starts, words)):
        margins.append((measure.decision_margin(t, masters, clocks, value, TRIM_VDD, edge, edge + PERIOD,
                                                closing=CLOSING), word))
    return [word for _, word in sorted(margins)]


# MAP CHECK

def map_check(workdir, results, slowest, first, usage):
    """Real reads of the slowest words at the first passing code and one below."""
    # The array is preset to the checkerboard with the complement's picks in
    # place. A word cannot hold both patterns, so a complement pick skips the
    # checkerboard picks; the slow words read all ones, which the two patterns
    # keep in different words.
    picks = [("checkerboard", word) for word in slowest["checkerboard"][:CHECKED]]
    taken = {word for _, word in picks}
    picks += [("complement", word) for word in slowest["complement"] if word not in taken][:CHECKED]
    values = {word: patterns.checkerboard(word) for word in range(patterns.WORDS)}
    values.update({word: patterns.complement(word) for name, word in picks if name == "complement"})
    # The word read before each pick in the trim pass holds what it held there, unless it
    # is a pick of the other pattern.
    for name, word in picks:
        before = word - 1
        if word and before not in {w for n, w in picks if n != name}:
            values[before] = patterns.PATTERNS[name](before)

    # Each pick is read as the trim pass read it: after the word before it, which sets the
    # column and row that the read switches from, or for word 0 after an idle cycle.
    codes = [first - 1, first] if first > 0 else [first]
    ops = [idle()]
    checked = []
    for code in codes:
        if code != codes[0]:
            ops.append(spice.Op(write=False, address=0, enable=False, trim=code))
        for name, word in picks:
            ops.append(idle() if word == 0 else spice.Op(False, word - 1))
            checked.append((len(ops), name, word, code))
            ops.append(spice.Op(False, word))

    saves = ["v(clk)"] + QS
    edges, data = build(workdir, "mapcheck", ops, TRIM_VDD, codes[0], saves, temp=TRIM_TEMP, usage=usage,
                        presets=cell_presets(values, TRIM_VDD))
    t = data["time"]
    qs = [data[n] for n in QS]
    samples = [edges[index] + PERIOD for index, _, _, _ in checked]
    expected = [values[word] for _, _, word, _ in checked]
    predicted = [list(results[name][word, code]) for _, name, word, code in checked]
    errors = measure.map_disagreements(t, qs, samples, expected, predicted, TRIM_VDD)

    # Bit 7 first, 1 where the bit is right
    for (_, name, word, code), when, value, bits in zip(checked, samples, expected, predicted):
        read = measure.read_bits(t, qs, when, value, TRIM_VDD)
        print(f"map check: {name} word {word} ({value:#04x}) at code {code}: map {_bits(bits)}, read {_bits(read)}",
              file=sys.stderr)
    return errors, len(checked)


def _bits(values):
    return "".join("1" if value else "0" for value in reversed(values))


def cell_presets(values, vdd):
    # The ACTIVE latch starts cleared, so that no power-up cycle writes over the preset
    # cells. The startup deck runs the power-up cycle on its own.
    lines = [f".ic v(xdut.xctl.act)=0 v(xdut.xctl.hold)={vdd:.3f}"]
    for word, value in sorted(values.items()):
        for bit in range(patterns.BITS):
            name = f"xdut.xcol{patterns.column(word, bit)}.xc{patterns.row(word)}"
            level = value >> bit & 1
            lines.append(f".ic v({name}.q)={vdd * level:.3f} v({name}.qb)={vdd * (1 - level):.3f}")
    return lines


# PATTERN PHASE

def pattern_phase(workdir, vdd, code, ripple, usage):
    ops = [idle(), idle()]
    reads = []
    expected = []
    for pattern in (patterns.checkerboard, patterns.complement, patterns.address_in_data):
        ops += write_all(pattern)
        first = len(ops)
        ops += read_all()
        reads += list(range(first, first + patterns.WORDS))
        expected += [pattern(word) for word in range(patterns.WORDS)]
    saves = ["v(clk)", "v(vdd)", "i(vdd)", "v(xdut.wren)"] + QS
    edges, data = build(workdir, "pattern", ops, vdd, code, saves, ripple=ripple, usage=usage)
    t = data["time"]
    qs = [data[n] for n in QS]

    checks = checkpoints(ops, dict(zip(reads, expected)))
    samples = [edges[index] + PERIOD for index, _ in checks]
    words = [word for _, word in checks]
    errors = measure.count_errors(t, qs, samples, words, vdd)

    starts = [edges[index] for index in reads]
    access = measure.cycle_access(t, data["v(clk)"], qs, vdd, starts, PERIOD, expected)
    energy = [measure.supply_energy(t, data["v(vdd)"], data["i(vdd)"], edge, edge + PERIOD)
              for edge in starts]
    runt = max(measure.peak(t, data["v(xdut.wren)"], edge, edge + PERIOD) for edge in starts)
    return errors, access, float(numpy.mean(energy)), max(energy), runt


def checkpoints(ops, read_words):
    """Ops after which Q is checked at the next CLK edge, with the word it must show.

    Q holds the last read word through writes. Writes before the first read
    find Q unknown and are not counted.
    """
    checks = []
    last = None
    for index, op in enumerate(ops):
        if index in read_words:
            last = read_words[index]
        elif not op.write or last is None:
            continue
        checks.append((index, last))
    return checks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leotap.macro")
    parser.add_argument("--ripple", action="store_true", help="ripple the supply in the pattern phase")
    args = parser.parse_args(argv)

    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    usage = Usage()

    try:
        map_path, results, slowest, trim_errors, cycle, lead = trim_phase(workdir, usage)
        print(f"trim_errors = {trim_errors}")
        print(f"trim_cycle_ns = {cycle * 1e9:.4f}")
        print(f"strobe_lead_ps = {lead * 1e12:.1f}")
        print("trim map:\n" + map_path.read_text().rstrip(), file=sys.stderr)
        code = trim.trim_code(trim.read_map(map_path))
        first = code - trim.GUARD
        print(f"first_code = {first}")
        print(f"code = {code}")

        map_errors = 0
        if args.ripple:
            # The ripple run trims as the typical corner's macro run does, which checks the map.
            print("map check: not run with ripple; the macro run at the same corner checks this map",
                  file=sys.stderr)
        else:
            if first == 0:
                print("map check: code 0 passes, so no code below it is read", file=sys.stderr)
            map_errors, checked = map_check(workdir, results, slowest, first, usage)
            print(f"map_check_errors = {map_errors}")
            print(f"map check: {checked} reads of the slowest words", file=sys.stderr)

        if args.ripple:
            vdd = RIPPLE_MEAN
        errors, access, energy, energy_max, runt = pattern_phase(workdir, vdd, code, args.ripple, usage)
        per_cycle = usage.per_cycle()
    except (spice.SimulationError, measure.MeasureError, trim.TrimError) as error:
        print(f"macro bench failed: {error}", file=sys.stderr)
        return 1

    print(f"errors = {errors}")
    print(f"access_ns = {access * 1e9:.4f}")
    print(f"read_energy_pj = {energy * 1e12:.4f}")
    print(f"read_energy_max_pj = {energy_max * 1e12:.4f}")
    print(f"wren_runt_v = {runt:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    print(f"sec_per_cycle = {per_cycle:.3f}")
    # A disagreement fails the map_check row; the other figures still stand.
    if map_errors:
        print(f"map check: {map_errors} bits read otherwise than the trim map says", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
