import difflib
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from leotap import column, models, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
FAMILIES = {NFET, PFET, PFET_HVT}
CORNERS = [("tt", 27), ("ss", -20), ("ff", 85)]


# KIT AND SIMULATOR

def combined():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    folder = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    assert (folder / "sky130.lib.spice").is_file(), f"kit model library missing under {folder}"
    return folder


def kit_scripts():
    folder = combined().parent / "ngspice"
    assert (folder / "spinit").is_file(), f"the kit's ngspice start-up file is missing under {folder}"
    return folder


def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


def kit_header(folder, section):
    """The kit library's section as a header of absolute includes, as signoff writes it."""
    library = combined()
    text = (library / "sky130.lib.spice").read_text()
    match = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}\b", text, re.M | re.S)
    assert match, f"section {section} missing from the kit library"
    lines = [f"* {section}"]
    for line in match.group(1).splitlines():
        word = line.split()
        if word and word[0] == ".include":
            line = f".include {library / word[1]}"
        lines.append(line)
    path = folder / f"header_{section}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def cut_of(header, sizes, folder):
    folder.mkdir(exist_ok=True)
    return models.cut_header(header, sizes, folder)


# PROBE DECKS

def project_sizes():
    """Sizes of every kit device in the macro and column benches, from the cells as they stand."""
    netlist = models.Netlist()
    for path in sorted((ROOT / "cells").glob("*.sp")):
        netlist.read_file(path)
    netlist.read_file(spice.kit_cells())
    stimulus = spice.Stimulus(1.8)
    stimulus.level("CLK", 0.0, 0)
    body = stimulus.sources() + [spice.macro_instance()] + spice.q_loads() + column.circuit("xcore.xcs.sense", 1.8)
    netlist.read_text("\n".join(body))
    return models.device_sizes(netlist, FAMILIES)


def device_lines(sizes):
    lines = []
    names = []
    for family in sorted(sizes):
        for w, l, nf in sorted(sizes[family]):
            name = f"x{len(names)}"
            if family == NFET:
                lines.append(f"{name} vdd g 0 0 {family} w={w:.6g} l={l:.6g} nf={nf:.6g}")
            else:
                lines.append(f"{name} 0 gp vdd vdd {family} w={w:.6g} l={l:.6g} nf={nf:.6g}")
            names.append(f"m.{name}.m{family}")
    return lines, names


def probe(folder, header, temp, devices, names, outputs=()):
    """ngspice's own dump of every model and instance parameter after an operating point."""
    folder.mkdir(exist_ok=True)
    prints = [f"print @{name}[{key}]" for name in names for key in ("id", "vth", "gm", "gds", "cgg")]
    prints += [f"print {node}" for node in outputs]
    deck = [
        "* model probe",
        f".include {header}",
        f".temp {temp}",
        "VDD vdd 0 1.8",
        "VG g 0 1.2",
        "VGP gp 0 0.6",
        "VIN in 0 0.9",
        *devices,
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "op",
        "showmod all",
        "show all",
        *prints,
        ".endc",
        ".end",
    ]
    path = folder / "probe.sp"
    path.write_text("\n".join(deck) + "\n")
    # The kit's compatibility mode must be set before the deck is read. The kit's own
    # ngspice start-up file sets it, as signoff's does for the benches; the user start-up
    # folder is this empty one, so no other file can change it.
    environment = dict(os.environ, SPICE_SCRIPTS=str(kit_scripts()), SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run([ngspice(), "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    failed = result.returncode != 0 or "No compatibility mode selected" in text or any(
        line.lower().startswith("error") or "could not find" in line.lower()
        for line in text.splitlines())
    dump = text[text.find("No. of Data Rows"):] if "No. of Data Rows" in text else ""
    printed = len(re.findall(r"^@m\.\S+\[\w+\] = ", dump, re.M))
    return failed, dump, printed == 5 * len(names)


def differences(full, cut):
    """Lines that differ between the two dumps; a failed run is a difference too."""
    full_failed, full_dump, full_complete = full
    cut_failed, cut_dump, cut_complete = cut
    assert not full_failed and full_complete, "the full kit header did not simulate"
    if cut_failed or not cut_complete:
        return ["the cut header did not simulate every device"]
    return [line for line in difflib.unified_diff(full_dump.splitlines(), cut_dump.splitlines(),
                                                  lineterm="", n=0)
            if line[:1] in "+-" and line[:3] not in ("+++", "---")]


def compare(folder, section, temp, sizes, devices, names, outputs=()):
    header = kit_header(folder, section)
    cut = cut_of(header, sizes, folder / "cut")
    full = probe(folder / "full", header, temp, devices, names, outputs)
    return differences(full, probe(folder / "probe_cut", cut, temp, devices, names, outputs))


# PARAMETERS IDENTICAL

@pytest.mark.parametrize("process,temp", CORNERS)
def test_every_project_size_has_identical_parameters(tmp_path, process, temp):
    sizes = project_sizes()
    assert set(sizes) == FAMILIES and all(sizes.values())
    devices, names = device_lines(sizes)
    assert compare(tmp_path, process, temp, sizes, devices, names) == []


def test_bin_edge_sizes_have_identical_parameters(tmp_path):
    edges = {(0.55, 0.15, 1.0), (1.0, 0.15, 1.0), (0.42, 0.5, 1.0), (0.42, 0.18, 1.0)}
    sizes = {NFET: edges, PFET: edges}
    devices, names = device_lines(sizes)
    assert compare(tmp_path, "tt", 27, sizes, devices, names) == []


def test_scoped_sizes_have_identical_parameters(tmp_path):
    netlist = models.Netlist()
    netlist.read_file(CASES / "models_scoped.sp")
    sizes = models.device_sizes(netlist, FAMILIES)
    devices = (CASES / "models_scoped.sp").read_text().splitlines()
    names = ["m.xa.xi1.xn.m" + NFET, "m.xb.xi2.xp.m" + PFET, "m.xc.xn.m" + NFET, "m.xc.xp.m" + PFET_HVT]
    outputs = ["v(outa)", "v(outb)", "v(outc)"]
    assert compare(tmp_path, "tt", 27, sizes, devices, names, outputs) == []


def test_scoped_sizes_are_evaluated():
    netlist = models.Netlist()
    netlist.read_file(CASES / "models_scoped.sp")
    sizes = models.device_sizes(netlist, FAMILIES)
    expected = {
        NFET: [(0.42, 0.15), (0.64, 0.15), (1.26, 0.5), (2.52, 0.15)],
        PFET: [(0.84, 0.15), (1.28, 0.15), (2.52, 0.5)],
        PFET_HVT: [(1.0, 0.15)],
    }
    assert set(sizes) == set(expected)
    for family, pairs in expected.items():
        found = sorted((w, l) for w, l, nf in sizes[family])
        assert len(found) == len(pairs)
        for size, pair in zip(found, pairs):
            assert size == pytest.approx(pair)
        assert {nf for _, _, nf in sizes[family]} == {1.0}


# PLANTED DIFFERENCES

def test_a_changed_parameter_is_caught(tmp_path):
    sizes = {NFET: {(0.42, 0.15, 1.0)}}
    devices, names = device_lines(sizes)
    header = kit_header(tmp_path, "tt")
    cut = cut_of(header, sizes, tmp_path / "cut")
    full = probe(tmp_path / "full", header, 27, devices, names)

    # u0 of every kept nfet card raised by 2%
    cut_models = next((tmp_path / "cut").glob("models_fet_cut_*.spice"))
    text = cut_models.read_text()
    start = text.index(f".subckt  {NFET} ")
    end = text.index(f".ends {NFET}", start)
    planted = re.sub(r"\bu0 = (\S+)", lambda m: f"u0 = {float(m.group(1)) * 1.02!r}", text[start:end])
    assert planted != text[start:end]
    cut_models.write_text(text[:start] + planted + text[end:])

    found = differences(full, probe(tmp_path / "planted", cut, 27, devices, names))
    assert any(re.match(r"[+-]\s+u0\s", line) for line in found)


def test_a_dropped_bin_is_caught(tmp_path):
    sizes = {NFET: {(0.42, 0.15, 1.0)}}
    devices, names = device_lines(sizes)
    header = kit_header(tmp_path, "tt")
    full = probe(tmp_path / "full", header, 27, devices, names)

    # The cut is made for a longer device, so the bin of the probed one is missing.
    cut = cut_of(header, {NFET: {(0.42, 0.5, 1.0)}}, tmp_path / "cut")
    assert differences(full, probe(tmp_path / "dropped", cut, 27, devices, names)) != []


# CUT RULES

def kit_models():
    return (combined() / "continuous" / "models_fet.spice").read_text()


def kept_cards(text, family):
    start = text.index(f".subckt  {family} ")
    end = text.index(f".ends {family}", start)
    return re.findall(r"^\.model (\S+)", text[start:end], re.M)


def test_a_size_on_a_bin_edge_keeps_both_bins():
    kept = kept_cards(models.cut(kit_models(), {NFET: {(0.55, 0.15, 1.0)}}), NFET)
    assert kept == ["nshort_model.40", "nshort_model.48"]


def test_a_size_outside_every_bin_fails():
    with pytest.raises(spice.SimulationError, match="no bin"):
        models.cut(kit_models(), {NFET: {(0.1, 0.15, 1.0)}})


@pytest.mark.parametrize("text", [
    f".subckt odd a b\nXN a b 0 0 {NFET} w={{wx}} l=0.15\n.ends\nX1 a b odd\n",
    f".subckt odd a b wn=0.42\nXN a b 0 0 {NFET} w={{wn}} l=0.15\n.ends\nX1 a b odd wn={{wx*2}}\n",
    f".subckt odd a b wn=0.42\nXN a b 0 0 {NFET} w={{wn > 1 ? 1 : 2}} l=0.15\n.ends\nX1 a b odd\n",
])
def test_an_unevaluated_size_keeps_every_bin(text):
    netlist = models.Netlist()
    netlist.read_text(text)
    sizes = models.device_sizes(netlist, FAMILIES)
    assert sizes == {NFET: None}
    text = kit_models()
    assert kept_cards(models.cut(text, sizes), NFET) == kept_cards(text, NFET)


def test_families_not_instantiated_are_unchanged():
    text = kit_models()
    cut = models.cut(text, {NFET: {(0.42, 0.15, 1.0)}})
    assert kept_cards(cut, PFET) == kept_cards(text, PFET)
    assert kept_cards(cut, "sky130_fd_pr__nfet_01v8_lvt") == kept_cards(text, "sky130_fd_pr__nfet_01v8_lvt")


@pytest.mark.parametrize("section", ["tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm"])
def test_header_lines_are_kept_in_order(tmp_path, section):
    header = kit_header(tmp_path, section)
    with header.open("a") as out:
        out.write(".option seed=2\n.temp 27\n.param vdd=1.8\n")
    cut = cut_of(header, {NFET: {(0.42, 0.15, 1.0)}}, tmp_path / "cut")
    before = header.read_text().splitlines()
    after = cut.read_text().splitlines()
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(before) == len(after)
    assert len(changed) == 1
    assert changed[0][0].endswith("continuous/models_fet.spice")
    assert Path(changed[0][1].split()[1]).parent == tmp_path / "cut"
