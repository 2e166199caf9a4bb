import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from leotap.trim import GUARD, TrimError, main, read_map, sweep_decided, trim_code, write_map

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


# MAP BUILDERS

def monotonic(first_checkerboard, first_complement=None):
    if first_complement is None:
        first_complement = first_checkerboard
    checkerboard = [code >= first_checkerboard for code in range(16)]
    complement = [code >= first_complement for code in range(16)]
    return checkerboard, complement


def lines_of(checkerboard, complement, codes=range(16)):
    return [f"{code},{'pass' if checkerboard[code] else 'fail'},{'pass' if complement[code] else 'fail'}"
            for code in codes]


def case(name, lines, header="code,checkerboard,complement"):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    path.write_text("\n".join([header, *lines]) + "\n")
    return path


# KNOWN CODES

@pytest.mark.parametrize("first", [0, 3, 7, 13])
def test_recovers_code(first):
    path = CASES / f"trim_first_{first}.csv"
    CASES.mkdir(exist_ok=True)
    write_map(path, *monotonic(first))
    assert trim_code(read_map(path)) == first + GUARD == first + 2


def test_later_pattern_sets_first_pass():
    path = case("trim_complement_later.csv", lines_of(*monotonic(3, 6)))
    assert trim_code(read_map(path)) == 8
    path = case("trim_checkerboard_later.csv", lines_of(*monotonic(9, 4)))
    assert trim_code(read_map(path)) == 11


def test_codes_above_guard_may_fail():
    checkerboard, complement = monotonic(5)
    checkerboard[12] = False
    path = case("trim_late_fail.csv", lines_of(checkerboard, complement))
    assert trim_code(read_map(path)) == 7


def test_row_order_does_not_matter():
    rows = lines_of(*monotonic(6))
    ascending = case("trim_ascending.csv", rows)
    descending = case("trim_descending.csv", rows[::-1])
    shuffled = rows[:]
    random.Random(7).shuffle(shuffled)
    assert shuffled != rows
    shuffled = case("trim_shuffled.csv", shuffled)
    assert {trim_code(read_map(path)) for path in (ascending, descending, shuffled)} == {8}


def test_blank_lines_and_whitespace():
    rows = ["", *(f"  {line.replace(',', ' , ')}  " for line in lines_of(*monotonic(4))), "", "   "]
    path = case("trim_whitespace.csv", rows, header="  code , checkerboard ,complement ")
    assert trim_code(read_map(path)) == 6


def test_identical_repeat_accepted():
    rows = lines_of(*monotonic(2))
    path = case("trim_identical_repeat.csv", rows + rows[2:5])
    assert trim_code(read_map(path)) == 4


def test_partial_map_below_guard_top():
    path = case("trim_partial.csv", lines_of(*monotonic(3), codes=range(6)))
    assert read_map(path) == {0: (False, False), 1: (False, False), 2: (False, False),
                              3: (True, True), 4: (True, True), 5: (True, True)}
    assert trim_code(read_map(path)) == 5


def test_write_map_order_and_text():
    path = CASES / "trim_written.csv"
    CASES.mkdir(exist_ok=True)
    write_map(path, *monotonic(1, 2))
    lines = path.read_text().splitlines()
    assert lines[0] == "code,checkerboard,complement"
    assert lines[1:4] == ["0,fail,fail", "1,pass,fail", "2,pass,pass"]
    assert [int(line.split(",")[0]) for line in lines[1:]] == list(range(16))


# FAILURES

def test_missing_file():
    path = CASES / "trim_absent.csv"
    assert not path.exists()
    with pytest.raises(TrimError, match="cannot read"):
        read_map(path)


@pytest.mark.parametrize("name, bad, match", [
    ("fields", "4,pass", "fields"),
    ("extra_field", "4,pass,pass,pass", "fields"),
    ("code_text", "four,pass,pass", "not an integer"),
    ("code_float", "4.0,pass,pass", "not an integer"),
    ("code_negative", "-1,fail,fail", "not an integer"),
    ("code_high", "16,pass,pass", "outside"),
    ("result", "4,pass,ok", "neither pass nor fail"),
    ("result_case", "4,PASS,pass", "neither pass nor fail"),
])
def test_garbled_line(name, bad, match):
    rows = lines_of(*monotonic(4))
    rows[4] = bad
    path = case(f"trim_garbled_{name}.csv", rows)
    with pytest.raises(TrimError, match=match):
        read_map(path)


@pytest.mark.parametrize("name, header", [
    ("order", "code,complement,checkerboard"),
    ("missing", "code,checkerboard"),
    ("absent", None),
])
def test_wrong_header(name, header):
    rows = lines_of(*monotonic(4))
    if header is None:
        path = case(f"trim_header_{name}.csv", rows[1:], header=rows[0])
    else:
        path = case(f"trim_header_{name}.csv", rows, header=header)
    with pytest.raises(TrimError, match="header"):
        read_map(path)


def test_empty_map():
    path = case("trim_empty.csv", [])
    with pytest.raises(TrimError, match="no codes"):
        read_map(path)


def test_truncated_map():
    path = case("trim_truncated.csv", lines_of(*monotonic(5), codes=range(6)))
    with pytest.raises(TrimError, match="code 6 .* absent"):
        trim_code(read_map(path))


def test_code_below_first_pass_absent():
    path = case("trim_hole_below.csv", lines_of(*monotonic(5), codes=[0, 1, 3, 4, 5, 6, 7, 8]))
    with pytest.raises(TrimError, match="codes 2 below"):
        trim_code(read_map(path))


def test_no_passing_code():
    checkerboard, complement = monotonic(2, 99)
    path = case("trim_no_pass.csv", lines_of(checkerboard, complement))
    with pytest.raises(TrimError, match="no code passes"):
        trim_code(read_map(path))


def test_repeat_with_other_result():
    rows = lines_of(*monotonic(3))
    path = case("trim_conflict.csv", rows + ["9,fail,pass"])
    with pytest.raises(TrimError, match="code 9 repeated"):
        read_map(path)


@pytest.mark.parametrize("first", [14, 15])
def test_guard_above_range(first):
    path = case(f"trim_guard_{first}.csv", lines_of(*monotonic(first)))
    with pytest.raises(TrimError, match="above 15"):
        trim_code(read_map(path))


def test_fail_inside_guard_band():
    checkerboard, complement = monotonic(5)
    complement[6] = False
    path = case("trim_guard_hole.csv", lines_of(checkerboard, complement))
    with pytest.raises(TrimError, match="code 6 .* fails"):
        trim_code(read_map(path))


def test_trim_code_checks_rows():
    with pytest.raises(TrimError):
        trim_code({})
    with pytest.raises(TrimError):
        trim_code({16: (True, True)})
    with pytest.raises(TrimError):
        trim_code({0: (1, 1), 1: (True, True), 2: (True, True)})


def test_write_map_checks_length():
    with pytest.raises(TrimError, match="15 results"):
        write_map(CASES / "trim_never_written.csv", [True] * 15, [True] * 16)
    with pytest.raises(TrimError, match="17 results"):
        write_map(CASES / "trim_never_written.csv", [True] * 17, [True] * 17)
    with pytest.raises(TrimError, match="0 results"):
        write_map(CASES / "trim_never_written.csv", [], [])
    assert not (CASES / "trim_never_written.csv").exists()


# STOPPED SWEEP

def rows_of(checkerboard, complement, read):
    return {code: (checkerboard[code], complement[code]) for code in range(read)}


def test_stopped_sweep_writes_and_trims():
    checkerboard, complement = monotonic(3)
    path = CASES / "trim_swept_0_5.csv"
    write_map(path, checkerboard[:6], complement[:6])
    rows = read_map(path)
    assert sorted(rows) == list(range(6))
    assert sweep_decided(rows)
    assert trim_code(rows) == 5


@pytest.mark.parametrize("first, needed", [(0, 3), (3, 6), (4, 7), (13, 16), (14, 16), (15, 16)])
def test_sweep_decided_at_guard_band_top(first, needed):
    checkerboard, complement = monotonic(first)
    assert not sweep_decided(rows_of(checkerboard, complement, needed - 1))
    assert sweep_decided(rows_of(checkerboard, complement, needed))


def test_sweep_decided_either_pattern_later():
    # The first pass is where both patterns pass, in either order.
    for firsts in ((2, 5), (5, 2)):
        checkerboard, complement = monotonic(*firsts)
        assert not sweep_decided(rows_of(checkerboard, complement, 7))
        assert sweep_decided(rows_of(checkerboard, complement, 8))


def test_sweep_without_pass_runs_to_15():
    checkerboard, complement = monotonic(99)
    assert not sweep_decided(rows_of(checkerboard, complement, 15))
    assert sweep_decided(rows_of(checkerboard, complement, 16))


def test_sweep_decided_checks_rows():
    assert not sweep_decided({})
    with pytest.raises(TrimError, match="every code"):
        sweep_decided({0: (False, False), 2: (True, True)})


# COMMAND LINE

def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "leotap.trim", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_cli_prints_code():
    path = CASES / "trim_cli.csv"
    CASES.mkdir(exist_ok=True)
    write_map(path, *monotonic(7))
    result = run_cli(path)
    assert result.returncode == 0
    assert result.stdout == "9\n"
    assert result.stderr == ""


def test_cli_failure():
    path = case("trim_cli_no_pass.csv", lines_of(*monotonic(99)))
    result = run_cli(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("trim: ")
    assert "no code passes" in result.stderr


def test_cli_missing_file_and_usage():
    result = run_cli(CASES / "trim_absent.csv")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("trim: cannot read")

    result = run_cli()
    assert result.returncode == 1
    assert result.stdout == ""
    assert "usage" in result.stderr


def test_main_returns_status(capsys):
    path = CASES / "trim_first_3.csv"
    write_map(path, *monotonic(3))
    assert main([str(path)]) == 0
    assert capsys.readouterr().out == "5\n"
