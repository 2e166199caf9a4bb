"""Kit model files cut to the size bins that a deck's devices select."""

import ast
import hashlib
import math
import operator
import os
import re
import sys
from pathlib import Path

from . import spice

SCALE = 1e-6  # the kit's .option scale: instance sizes are in microns, bin limits in metres

# ngspice releases differ in how they treat a bin edge (closed or half-open, with an absolute
# or a relative tolerance), so a bin is kept when a size lies within this much of it. Every
# bin that any of those rules could select is then still in the file, in the kit's order.
EDGE = 2e-9  # metres
DEFAULTS = (("w", 1.0), ("l", 1.0), ("nf", 1.0))  # as the kit's device subcircuits declare them

NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[afpnumkgt])?[a-z_]*")
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
LIMITS = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp,
             "log": math.log, "ln": math.log, "pow": math.pow}


class Unresolved(Exception):
    pass


# NETLIST READING

def logical_lines(text):
    """Lower-case lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0]
        line = re.split(r"\s\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        lines.append(line.lower())
    return lines


def tokens(line):
    """Split on blanks outside braces and quotes, with 'name = value' closed up."""
    line = re.sub(r"\s*=\s*", "=", line)
    parts = []
    current = ""
    depth = 0
    quoted = False
    for char in line:
        if char == "'":
            quoted = not quoted
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if current:
                parts.append(current)
            current = ""
        else:
            current += char
    if current:
        parts.append(current)
    return parts


def split_parameters(parts):
    names = []
    values = {}
    for part in parts:
        if part == "params:":
            continue
        if "=" in part:
            key, value = part.split("=", 1)
            values[key] = value
        else:
            names.append(part)
    return names, values


class Netlist:
    """Subcircuit definitions, global parameters and top-level instances of a deck."""

    def __init__(self):
        self.subckts = {}  # name: list of (defaults, body), every definition seen
        self.globals = {}
        self.top = []

    def read_file(self, path, seen=None):
        path = Path(path)
        seen = set() if seen is None else seen
        if path in seen or not path.is_file():
            return
        seen.add(path)
        self.read_text(path.read_text(errors="replace"), path.parent, seen)

    def read_text(self, text, folder=None, seen=None):
        body = None
        for line in logical_lines(text):
            parts = tokens(line)
            keyword = parts[0]
            if keyword == ".subckt":
                names, defaults = split_parameters(parts[1:])
                body = []
                self.subckts.setdefault(names[0], []).append((defaults, body))
            elif keyword == ".ends":
                body = None
            elif keyword == ".include" and folder is not None and len(parts) > 1:
                self.read_file(folder / parts[1].strip("\"'"), seen)
            elif keyword == ".param":
                _, values = split_parameters(parts[1:])
                if body is None:
                    self.globals.update(values)
                else:
                    body.append(parts)
            elif keyword.startswith("x"):
                (self.top if body is None else body).append(parts)


# EXPRESSIONS

class Scope:
    def __init__(self, values, parent=None):
        self.values = dict(values)
        self.parent = parent
        self.done = {}
        self.busy = set()

    def lookup(self, name):
        if name in self.done:
            return self.done[name]
        if name in self.values:
            value = self.values[name]
            if value is None or name in self.busy:
                raise Unresolved(name)
            if isinstance(value, float):
                return value
            self.busy.add(name)
            try:
                value = evaluate(self.values[name], self)
            finally:
                self.busy.discard(name)
            self.done[name] = value
            return value
        if self.parent is not None:
            return self.parent.lookup(name)
        raise Unresolved(name)


def evaluate(text, scope):
    text = text.strip().strip("{}'\"").strip()
    if not text:
        raise Unresolved(text)
    text = NUMBER.sub(lambda match: repr(number(match)), text.lower()).replace("^", "**")
    try:
        return reduce(ast.parse(text, mode="eval").body, scope)
    except (SyntaxError, ArithmeticError, ValueError, TypeError):
        raise Unresolved(text)


def number(match):
    mantissa, exponent, suffix = match.groups()
    return float(mantissa + (exponent or "")) * SUFFIX.get(suffix or "", 1.0)


def reduce(node, scope):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        return scope.lookup(node.id)
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](reduce(node.left, scope), reduce(node.right, scope))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](reduce(node.operand, scope))
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
        return FUNCTIONS[node.func.id](*[reduce(arg, scope) for arg in node.args])
    raise Unresolved(ast.dump(node))


# DEVICE SIZES

def device_sizes(netlist, families):
    """Sizes (w, l, nf) of every kit device reached from the top level, by family.

    A family maps to None where a size could not be evaluated, so all its bins must stay.
    """
    sizes = {}
    walked = set()
    top = Scope(netlist.globals)

    def visit(instances, scope, path):
        for parts in instances:
            names, overrides = split_parameters(parts[1:])
            if not names:
                continue
            cell = names[-1]
            if cell in families:
                record(cell, overrides, scope, path)
            elif cell in netlist.subckts:
                descend(cell, overrides, scope, path + [parts[0]])

    def record(family, overrides, scope, path):
        if sizes.get(family, ()) is None:
            return
        try:
            size = tuple(evaluate(overrides[key], scope) if key in overrides else default
                         for key, default in DEFAULTS)
        except Unresolved as error:
            print(f"models: {'.'.join(path)} {family} size not evaluated ({error}); "
                  f"every bin of {family} kept", file=sys.stderr)
            sizes[family] = None
            return
        sizes.setdefault(family, set()).add(size)

    def descend(cell, overrides, scope, path):
        # An override that can't be evaluated stays as None, so a size that uses it keeps every bin.
        values = {}
        for key, value in overrides.items():
            try:
                values[key] = evaluate(value, scope)
            except Unresolved:
                values[key] = None
        key = (cell, tuple(sorted(values.items(), key=lambda item: item[0])))
        if key in walked:
            return
        walked.add(key)
        for defaults, body in netlist.subckts[cell]:
            local = dict(defaults)
            local.update(values)
            for parts in body:
                if parts[0] == ".param":
                    local.update(split_parameters(parts[1:])[1])
            inner = Scope(local, top)
            visit([parts for parts in body if parts[0] != ".param"], inner, path)

    visit(netlist.top, top, [])
    return sizes


# MODEL FILE CUT

def card_limits(card):
    limits = {}
    for key, value in LIMITS.findall(card):
        try:
            limits[key.lower()] = float(value)
        except ValueError:
            return None
    return limits if len(limits) == 4 else None


def selects(limits, size):
    width, length, fingers = size
    length *= SCALE
    widths = {width * SCALE, width * SCALE / max(fingers, 1.0)}
    if not limits["lmin"] - EDGE <= length <= limits["lmax"] + EDGE:
        return False
    return any(limits["wmin"] - EDGE <= w <= limits["wmax"] + EDGE for w in widths)


def model_families(text):
    """Names of the subcircuits in a model file that hold model cards."""
    names = set()
    family = None
    for line in text.splitlines():
        word = line.split(None, 2)
        if not word:
            continue
        keyword = word[0].lower()
        if keyword == ".subckt" and len(word) > 1:
            family = word[1].lower()
        elif keyword == ".ends":
            family = None
        elif keyword == ".model" and family is not None:
            names.add(family)
    return names


def cut(text, sizes):
    """The model file with the cards of each sized family cut to the bins its sizes select."""
    lines = text.splitlines(keepends=True)
    out = []
    family = None
    served = {}  # family: sizes that a kept bin holds
    unbinned = set()
    index = 0
    while index < len(lines):
        line = lines[index]
        word = line.split(None, 2)
        keyword = word[0].lower() if word else ""
        if keyword == ".subckt" and len(word) > 1:
            family = word[1].lower()
        elif keyword == ".ends":
            family = None
        elif keyword == ".model" and sizes.get(family):
            end = index + 1
            while end < len(lines) and (not lines[end].strip() or lines[end].lstrip()[:1] in "+*"):
                end += 1
            card = "".join(lines[index:end])
            limits = card_limits(card)
            if limits is None:
                unbinned.add(family)
                out.append(card)
            else:
                picked = {size for size in sizes[family] if selects(limits, size)}
                if picked:
                    out.append(card)
                    served.setdefault(family, set()).update(picked)
            index = end
            continue
        out.append(line)
        index += 1

    # A size that no bin holds would fail in ngspice too, but less plainly.
    for family in model_families(text):
        if sizes.get(family) and family not in unbinned:
            missing = sorted(sizes[family] - served.get(family, set()))
            if missing:
                w, l, nf = missing[0]
                raise spice.SimulationError(f"no bin of {family} holds w={w:g} l={l:g} nf={nf:g}")
    return "".join(out)


# RUN FOLDER HEADER

def digest(text):
    return hashlib.sha1(text.encode()).hexdigest()[:10]


def write_once(path, text):
    if not path.is_file() or path.read_text() != text:
        part = path.with_suffix(".part")
        part.write_text(text)
        part.replace(path)
    return path


def included(source):
    """Each line of a header, with the text of the file it includes (None for other lines)."""
    entries = []
    source = Path(source)
    for line in source.read_text().splitlines(keepends=True):
        word = line.split()
        text = None
        if len(word) >= 2 and word[0].lower() == ".include":
            path = source.parent / word[1].strip("\"'")
            text = path.read_text(errors="replace") if path.is_file() else None
        entries.append((line, text))
    return entries


def cut_header(source, sizes, folder):
    """Write the header with each model file that defines a sized family replaced by its cut."""
    sized = {family for family, held in sizes.items() if held}
    out = []
    for line, text in included(source):
        if text is not None and model_families(text) & sized:
            stem = Path(line.split()[1].strip("\"'")).stem
            cut_text = cut(text, sizes)
            target = write_once(Path(folder) / f"{stem}_cut_{digest(cut_text)}.spice", cut_text)
            line = f".include {target}\n"
        out.append(line)
    text = "".join(out)
    return write_once(Path(folder) / f"header_cut_{digest(text)}.spice", text)


def header(body, includes=()):
    """Path of the cut header for a deck with this body, written into the run folder."""
    source, netlist_path = spice.signoff_files()
    folder = Path(os.environ.get("SIGNOFF_DIR") or source.parent)
    netlist = Netlist()
    netlist.read_text(source.read_text())
    for path in [netlist_path, spice.ROOT / "cells" / "leotap.sp", *includes, spice.kit_cells()]:
        netlist.read_file(path)
    netlist.read_text("\n".join(body))
    families = set()
    for _, text in included(source):
        if text is not None:
            families |= model_families(text)
    return cut_header(source, device_sizes(netlist, families), folder)
