"""Bench decks for ngspice: kit-buffered stimulus, the macro's loads, and a checked run."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import models

ROOT = Path(__file__).resolve().parent.parent
EDGE = 100e-12  # input edge into the kit buffers


class SimulationError(RuntimeError):
    pass


def cpu_minutes():
    """CPU time of the simulations that this process has run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def kit_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SimulationError(f"kit cell netlist missing: {path}")
    return path


def signoff_files():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return Path(header), Path(netlist)


def core_net(path):
    """A net inside the core, as the simulated netlist names it: an extracted core is flat."""
    _, netlist = signoff_files()
    if not netlist.is_file():
        raise SimulationError(f"netlist missing: {netlist}")
    if re.search(r"^\.subckt core\b[^\n]*\n(?:(?!\.ends)[^\n]*\n)*?[^\n]*\bxcs_sout\b",
                 netlist.read_text(), re.M):
        return path.replace(".", "_")
    return path


@dataclass
class Op:
    write: bool
    address: int
    data: int = 0
    enable: bool = True
    trim: int = None  # new tap code from this op on; None keeps the code


class Stimulus:
    """Piecewise-linear digital waveforms, one per input pin."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.events = {}

    def level(self, node, time, bit):
        self.events.setdefault(node, []).append((time, int(bool(bit))))

    def pwl(self, node):
        points = []
        current = None
        for time, bit in sorted(self.events[node]):
            if current is None:
                points.append((0.0, bit))
            elif bit != current:
                points.append((time, current))
                points.append((time + EDGE, bit))
            current = bit
        text = " ".join(f"{t:.4e} {b * self.vdd:.4g}" for t, b in points)
        return f"PWL({text})"

    def sources(self, vio="VDDIO"):
        lines = []
        for node in sorted(self.events):
            lines.append(f"VS_{node} S_{node} 0 {self.pwl(node)}")
            lines.append(f"XB_{node} S_{node} VSS VSS {vio} {vio} {node} sky130_fd_sc_hd__buf_2")
        return lines


def schedule(stimulus, ops, period, start, trim, address_bits=5, data_bits=8):
    """Set the macro's inputs for each op a half period ahead of its CLK edge.

    TRIM changes only with the CLK edge of an idle op, as the trim sequencer's
    register changes it, so a whole idle cycle follows the change.
    """
    stimulus.level("CLK", 0.0, 0)
    code = _code(trim)
    for bit in range(4):
        stimulus.level(f"TRIM{bit}", 0.0, (code >> bit) & 1)
    edges = []
    for index, op in enumerate(ops):
        edge = start + index * period
        setup = edge - period / 2
        if op.trim is not None and _code(op.trim) != code:
            if index == 0 or op.enable:
                raise ValueError(f"op {index} changes TRIM outside an idle cycle")
            code = op.trim
            for bit in range(4):
                stimulus.level(f"TRIM{bit}", edge, (code >> bit) & 1)
        stimulus.level("CE", setup, op.enable)
        stimulus.level("WE", setup, op.write)
        for bit in range(address_bits):
            stimulus.level(f"A{bit}", setup, (op.address >> bit) & 1)
        for bit in range(data_bits):
            stimulus.level(f"D{bit}", setup, (op.data >> bit) & 1)
        stimulus.level("CLK", edge, 1)
        stimulus.level("CLK", edge + period / 2, 0)
        edges.append(edge)
    return edges


def _code(value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 16:
        raise ValueError(f"tap code {value!r} is outside 0..15")
    return value


def macro_instance():
    pins = ["CLK", "CE", "WE"] + [f"A{b}" for b in range(5)] + [f"D{b}" for b in range(8)]
    pins += [f"Q{b}" for b in range(8)] + [f"TRIM{b}" for b in range(4)] + ["VDD", "VSS"]
    return "XDUT " + " ".join(pins) + " leotap"


def q_loads(bits=8, vio="VDDIO"):
    lines = []
    for bit in range(bits):
        lines.append(f"CQ{bit} Q{bit} VSS 10f")
        lines.append(f"XL{bit} Q{bit} VSS VSS {vio} {vio} QL{bit} sky130_fd_sc_hd__inv_2")
    return lines


def deck(title, body, saves, stop, raw, temp=None, step=100e-12, includes=(), top=True):
    _, netlist = signoff_files()
    lines = [f"* {title}", f".include {models.header(body, includes)}", f".include {netlist}"]
    if top:
        lines.append(f".include {ROOT / 'cells' / 'leotap.sp'}")
    lines += [f".include {path}" for path in includes]
    lines.append(f".include {kit_cells()}")
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.append(".option klu bypass=1")
    lines += body
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(saves),
        f"tran {step:.3e} {stop:.4e}",
        f"write {raw} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(path, log):
    """Run one deck in batch mode; any ngspice error is a failed simulation."""
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT,
                               cwd=str(Path(path).parent))
    text = Path(log).read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if code != 0 or bad:
        raise SimulationError(f"ngspice failed on {path} (exit {code}): {bad[:3]}")

