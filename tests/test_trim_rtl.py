import re
import shutil
import subprocess
from pathlib import Path

import pytest

from leotap.patterns import WORDS, checkerboard, complement
from leotap.trim import CODES, TrimError, sweep_decided, trim_code

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "leotap_trim.sv"
BENCH = Path(__file__).resolve().parent / "cases" / "trim_rtl" / "leotap_trim_tb.sv"
SLOWEST = CODES - 1
RUNS = 2
CODE_CYCLES = 34  # 32 accesses, the edge that moves TRIM, the settling cycle
ALL_WORDS = WORDS  # the bench reads this slow word as every word


# MAP BUILDERS

def from_code(first, failing=()):
    return [first is not None and code >= first and code not in failing for code in range(CODES)]


def mask(results):
    return sum(1 << code for code, result in enumerate(results) if result)


# Each case gives the checkerboard and complement results, the word that reads wrong at
# a failing code and the bits it gets wrong.
CASES = {
    "first_3": (from_code(3), from_code(3), 31, 0x01),
    "first_7": (from_code(7), from_code(7), 0, 0x80),
    "first_0": (from_code(0), from_code(0), ALL_WORDS, 0xFF),
    "first_13": (from_code(13), from_code(13), 17, 0x10),
    "first_14": (from_code(14), from_code(14), 31, 0x02),
    "first_15": (from_code(15), from_code(15), 5, 0x01),
    "no_pass": (from_code(None), from_code(None), ALL_WORDS, 0x01),
    "no_pass_complement": (from_code(2), from_code(None), 31, 0x40),
    "guard_hole_complement": (from_code(5), from_code(5, failing={6}), 31, 0x01),
    "guard_hole_checkerboard": (from_code(1, failing={2}), from_code(1), 12, 0x01),
    "guard_top_checkerboard": (from_code(5, failing={7}), from_code(5), 31, 0x20),
    "guard_top_complement": (from_code(5), from_code(5, failing={7}), 0, 0x08),
    "fails_above_guard": (from_code(5, failing={12}), from_code(5), 31, 0x01),
    "complement_later": (from_code(3), from_code(6), 31, 0x04),
    "checkerboard_later": (from_code(9), from_code(4), 0, 0x01),
    "apart_then_both": (from_code(0, failing={2, 3}), from_code(2), 31, 0x01),
}


def expected(checkerboard_results, complement_results):
    rows = {code: (checkerboard_results[code], complement_results[code]) for code in range(CODES)}
    try:
        return False, trim_code(rows)
    except TrimError:
        return True, SLOWEST


# SIMULATION

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog, "iverilog is not on PATH"
    assert vvp, "vvp is not on PATH"
    assert RTL.is_file(), f"{RTL} is missing"
    assert BENCH.is_file(), f"{BENCH} is missing"
    folder = tmp_path_factory.mktemp("trim_rtl")

    # The sequencer alone must compile without a warning. The bench's timescale is
    # inherited by the sequencer, which Icarus reports, so that warning is off there.
    alone = subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(folder / "alone.vvp"), str(RTL)],
                           capture_output=True, text=True, timeout=60)
    assert alone.returncode == 0, alone.stderr
    assert alone.stderr.strip() == "", alone.stderr

    compiled = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", str(folder / "bench.vvp"),
                               str(BENCH), str(RTL)], capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    assert compiled.stderr.strip() == "", compiled.stderr

    patterns = folder / "patterns.hex"
    patterns.write_text("".join(f"{checkerboard(word):02x}{complement(word):02x}\n" for word in range(WORDS)))
    return vvp, folder / "bench.vvp", patterns


def simulate(bench, checkerboard_results, complement_results, slow_word, flip):
    vvp, program, patterns = bench
    arguments = [vvp, "-n", str(program), f"+checkerboard={mask(checkerboard_results):04x}",
                 f"+complement={mask(complement_results):04x}", f"+slow_word={slow_word}", f"+flip={flip:02x}",
                 f"+patterns={patterns}"]
    run = subprocess.run(arguments, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    errors = re.findall(r"^errors (\d+)$", run.stdout, re.MULTILINE)
    assert errors == ["0"], run.stdout
    return run.stdout


def parse(log):
    results = [tuple(int(field) for field in match)
               for match in re.findall(r"^result run (\d) done (\d) fail (\d) trim (\d+) cycles (\d+)$", log,
                                       re.MULTILINE)]
    sweeps = {(int(run), int(pattern)): (int(complete, 16), int(touched, 16))
              for run, pattern, complete, touched
              in re.findall(r"^sweep run (\d) pattern (\d) complete (\w+) touched (\w+)$", log, re.MULTILINE)}
    assert [result[0] for result in results] == list(range(RUNS)), log
    assert sorted(sweeps) == [(run, pattern) for run in range(RUNS) for pattern in range(2)], log
    return results, sweeps


def swept_codes(complete, touched):
    # Every code touched is read at every word, and the codes run from 0 without a gap.
    assert complete == touched, f"codes {touched:04x} touched but only {complete:04x} read at every word"
    count = complete.bit_length()
    assert complete == (1 << count) - 1, f"codes {complete:04x} are not a sweep from code 0"
    return count


# TESTS

@pytest.mark.parametrize("name", sorted(CASES))
def test_sequencer_matches_trim_rules(bench, name):
    checkerboard_results, complement_results, slow_word, flip = CASES[name]
    fail, code = expected(checkerboard_results, complement_results)
    results, sweeps = parse(simulate(bench, checkerboard_results, complement_results, slow_word, flip))

    for run, done, failed, trim, cycles in results:
        assert (done, bool(failed), trim) == (1, fail, code), f"{name} run {run}"

        # The checkerboard is swept to code 15, the complement only as far as decides the trim.
        assert swept_codes(*sweeps[run, 0]) == CODES
        count = swept_codes(*sweeps[run, 1])
        rows = {code: (checkerboard_results[code], complement_results[code]) for code in range(count)}
        assert sweep_decided(rows), f"{name} run {run} stopped after code {count - 1}"

        # Two writes and every code swept take a code's cycles each, then two cycles decide.
        assert cycles == (2 + CODES + count) * CODE_CYCLES + 3


def test_sweep_stops_at_guard_top(bench):
    log = simulate(bench, from_code(3), from_code(3), 31, 0x01)
    results, sweeps = parse(log)
    for run, done, failed, trim, cycles in results:
        assert swept_codes(*sweeps[run, 1]) == 3 + 2 + 1
        assert trim == 5 and not failed

