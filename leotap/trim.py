import re
import sys

import numpy


GUARD = 2
CODES = 16
HEADER = ("code", "checkerboard", "complement")
RESULTS = {"pass": True, "fail": False}


class TrimError(ValueError):
    pass


# MAP FILE

def read_map(path):
    try:
        with open(path, encoding="utf-8-sig") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from error

    numbered = [(number, line.strip()) for number, line in enumerate(lines, 1)]
    numbered = [(number, line) for number, line in numbered if line]
    if not numbered:
        raise TrimError(f"{path} is empty")

    number, line = numbered[0]
    if tuple(field.strip() for field in line.split(",")) != HEADER:
        raise TrimError(f"{path}:{number}: header must be '{','.join(HEADER)}', found '{line}'")

    rows = {}
    for number, line in numbered[1:]:
        code, results = _parse_row(line, f"{path}:{number}")
        if code in rows and rows[code] != results:
            raise TrimError(f"{path}:{number}: code {code} repeated with a different result")
        rows[code] = results

    if not rows:
        raise TrimError(f"{path} holds a header but no codes")
    return rows


def _parse_row(line, where):
    fields = [field.strip() for field in line.split(",")]
    if len(fields) != len(HEADER):
        raise TrimError(f"{where}: expected {len(HEADER)} fields, found {len(fields)} in '{line}'")

    code, checkerboard, complement = fields
    if not re.fullmatch(r"[0-9]+", code):
        raise TrimError(f"{where}: code '{code}' is not an integer")
    code = int(code)
    if code >= CODES:
        raise TrimError(f"{where}: code {code} is outside 0..{CODES - 1}")

    for result in (checkerboard, complement):
        if result not in RESULTS:
            raise TrimError(f"{where}: result '{result}' is neither pass nor fail")
    return code, (RESULTS[checkerboard], RESULTS[complement])


def write_map(path, checkerboard, complement):
    """The codes swept so far, from 0 upward: all sixteen, or the first ones of a sweep that stopped."""
    if not 0 < len(checkerboard) == len(complement) <= CODES:
        raise TrimError(f"checkerboard has {len(checkerboard)} results and complement {len(complement)}, "
                        f"expected as many, from 1 to {CODES}")
    for name, results in (("checkerboard", checkerboard), ("complement", complement)):
        if not all(isinstance(result, (bool, numpy.bool_)) for result in results):
            raise TrimError(f"{name} results must be booleans")

    lines = [",".join(HEADER)]
    for code in range(len(checkerboard)):
        lines.append(f"{code},{_word(checkerboard[code])},{_word(complement[code])}")
    try:
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        raise TrimError(f"cannot write {path}: {error}") from error


def _word(result):
    return "pass" if result else "fail"


# TRIM DECISION

def trim_code(rows):
    for code, results in rows.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise TrimError(f"code {code!r} is outside 0..{CODES - 1}")
        if len(results) != 2 or not all(isinstance(result, bool) for result in results):
            raise TrimError(f"code {code} must map to two booleans, found {results!r}")

    passing = [code for code, results in rows.items() if all(results)]
    if not passing:
        raise TrimError("no code passes both checkerboard and complement")
    first = min(passing)

    absent = [code for code in range(first) if code not in rows]
    if absent:
        raise TrimError(f"codes {_listed(absent)} below the first passing code {first} are absent")

    trimmed = first + GUARD
    if trimmed >= CODES:
        raise TrimError(f"first passing code {first} plus guard {GUARD} is above {CODES - 1}")

    # Require a pass at every code of the guard band. A failing code above the
    # first pass means the map is not monotonic and the guard is not real margin.
    for code in range(first, trimmed + 1):
        if code not in rows:
            raise TrimError(f"code {code} inside the guard band {first}..{trimmed} is absent")
        if not all(rows[code]):
            raise TrimError(f"code {code} inside the guard band {first}..{trimmed} fails")
    return trimmed


def sweep_decided(rows):
    """True once an upward sweep has read every code that trim_code needs.

    The sweep stops at the top of the first pass's guard band, as production does, or at
    code 15. The rows must hold every code from 0 to the highest one read.
    """
    if not rows:
        return False
    highest = max(rows)
    if sorted(rows) != list(range(highest + 1)):
        raise TrimError(f"a sweep from code 0 reads every code up to {highest}")
    passing = [code for code, results in rows.items() if all(results)]
    if not passing:
        return highest == CODES - 1
    return highest >= min(min(passing) + GUARD, CODES - 1)


def _listed(codes):
    return ", ".join(str(code) for code in codes)


# COMMAND LINE

def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if len(argv) != 1:
        print("trim: usage: python -m leotap.trim MAP.csv", file=sys.stderr)
        return 1

    try:
        code = trim_code(read_map(argv[0]))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
