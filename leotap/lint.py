"""Netlist rules of the project's cells: kit core devices only, each with its junctions."""

import re
import sys
from pathlib import Path

DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
JUNCTIONS = ("ad", "as", "pd", "ps")
ELEMENT = re.compile(r"^[xX]\S+")


class LintError(ValueError):
    pass


def subcircuits(text):
    names = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            names.add(fields[1])
    return names


def check_file(path, known):
    text = Path(path).read_text()
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        first = line[0].lower()
        if first == "c":
            continue  # estimated wire load
        if first != "x":
            problems.append(f"{path}:{number}: element {line.split()[0]} is not allowed in a cell")
            continue
        fields = line.split()
        params = [f for f in fields if "=" in f]
        nodes = [f for f in fields[1:] if "=" not in f]
        model = nodes[-1] if nodes else ""
        if model.startswith("sky130_"):
            if model not in DEVICES:
                problems.append(f"{path}:{number}: {model} is not nfet_01v8 or pfet_01v8")
            given = {p.split("=")[0].lower() for p in params}
            missing = [j for j in JUNCTIONS if j not in given]
            if missing:
                problems.append(f"{path}:{number}: {fields[0]} has no {', '.join(missing)}")
        elif model not in known:
            problems.append(f"{path}:{number}: {fields[0]} uses unknown subcircuit {model}")
    return problems


def check(folder):
    files = sorted(Path(folder).glob("*.sp"))
    if not files:
        raise LintError(f"no cell netlists in {folder}")
    known = set()
    for path in files:
        known |= subcircuits(path.read_text())
    problems = []
    for path in files:
        if path.stem not in subcircuits(path.read_text()):
            problems.append(f"{path}: defines no subcircuit named {path.stem}")
        problems += check_file(path, known)
    return files, problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m leotap.lint FOLDER", file=sys.stderr)
        return 2
    try:
        files, problems = check(argv[0])
    except (LintError, OSError) as error:
        print(f"lint: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(problem, file=sys.stderr)
    if problems:
        return 1
    print(f"lint: {len(files)} cell netlists clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
