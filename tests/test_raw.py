import os
import subprocess

import numpy
import pytest

from leotap.raw import RawError, read_raw

RESISTANCE = 1e3
CAPACITANCE = 1e-9
TAU = RESISTANCE * CAPACITANCE
RISE = 1e-9

DECK = """* rc step for the raw reader
v1 a 0 pulse(0 1 0 {rise} {rise} 1 2)
r1 a b {resistance}
c1 b 0 {capacitance}
.control
set filetype={form}
tran 10n 5u 0 10n
write out.raw v(a) v(b) i(v1)
.endc
.end
"""


def simulate(directory, form):
    deck = DECK.format(rise=RISE, resistance=RESISTANCE, capacitance=CAPACITANCE, form=form)
    (directory / "deck.sp").write_text(deck)
    environment = dict(os.environ, HOME=str(directory))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=directory, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return directory / "out.raw"


@pytest.fixture(scope="module", params=["binary", "ascii"])
def raw(request, tmp_path_factory):
    directory = tmp_path_factory.mktemp(request.param)
    return simulate(directory, request.param)


# RC ANSWER

def test_rc_step(raw):
    data = read_raw(raw)
    assert set(data) == {"time", "v(a)", "v(b)", "i(v1)"}
    time, input, output, current = data["time"], data["v(a)"], data["v(b)"], data["i(v1)"]
    assert len(time) == len(output) > 400
    assert time[0] == 0 and time[-1] == pytest.approx(5e-6)
    assert numpy.all(numpy.diff(time) > 0)

    settled = time > 5 * RISE
    expected = 1 - numpy.exp(-(time[settled] - RISE / 2) / TAU)
    assert numpy.max(numpy.abs(output[settled] - expected)) < 2e-3
    assert numpy.interp(TAU, time, output) == pytest.approx(1 - numpy.exp(-1), abs=2e-3)
    assert numpy.all(input[settled] == pytest.approx(1.0))

    # source current flows into the positive terminal, so it is negative here
    expected_current = -(input[settled] - output[settled]) / RESISTANCE
    assert numpy.max(numpy.abs(current[settled] - expected_current)) < 1e-6
    assert current[settled][0] < 0


def test_forms_agree(tmp_path):
    (tmp_path / "binary").mkdir()
    (tmp_path / "ascii").mkdir()
    binary = read_raw(simulate(tmp_path / "binary", "binary"))
    ascii = read_raw(simulate(tmp_path / "ascii", "ascii"))
    assert binary.keys() == ascii.keys()
    for name in binary:
        assert numpy.allclose(binary[name], ascii[name], rtol=1e-12, atol=1e-18)


# BROKEN FILES

def header_and_data(path):
    content = path.read_bytes()
    for marker in (b"Binary:\n", b"Values:\n"):
        position = content.find(marker)
        if position >= 0:
            return content[:position], marker, content[position + len(marker):]
    raise AssertionError("no data marker in the ngspice output")


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("cut", [8, 3, 1])
def test_truncated(raw, tmp_path, cut):
    header, marker, data = header_and_data(raw)
    if marker == b"Values:\n":
        cut = cut * 30
    broken = tmp_path / "truncated.raw"
    broken.write_bytes(header + marker + data[:-cut])
    with pytest.raises(RawError):
        read_raw(broken)


def test_header_only(raw, tmp_path):
    header, marker, data = header_and_data(raw)
    broken = tmp_path / "header.raw"
    broken.write_bytes(header)
    with pytest.raises(RawError, match="no 'Binary:' or 'Values:'"):
        read_raw(broken)


@pytest.mark.parametrize("old, new, match", [
    (b"No. Variables: 4", b"No. Variables: 5", "No. Variables says 5"),
    (b"No. Variables: 4", b"No. Variables: 3", "No. Variables says 3"),
    (b"No. Points: ", b"No. Points: x", "not a count"),
    (b"Flags: real", b"Flags: complex", "complex"),
    (b"\t2\tv(b)\tvoltage", b"\t7\tv(b)\tvoltage", "malformed variable"),
    (b"Plotname: ", b"Plotname ", "malformed header"),
    (b"No. Points: ", b"No. Pts: ", "no 'no. points'"),
])
def test_garbled_header(raw, tmp_path, old, new, match):
    content = raw.read_bytes()
    assert content.count(old) == 1
    broken = tmp_path / "garbled.raw"
    broken.write_bytes(content.replace(old, new))
    with pytest.raises(RawError, match=match):
        read_raw(broken)


def test_extra_plot(raw, tmp_path):
    content = raw.read_bytes()
    broken = tmp_path / "two.raw"
    broken.write_bytes(content + content)
    with pytest.raises(RawError, match="more than one plot"):
        read_raw(broken)


def test_garbled_ascii_value(tmp_path):
    path = simulate(tmp_path, "ascii")
    content = path.read_bytes()
    position = content.find(b"\n 3\t") + 4
    broken = tmp_path / "value.raw"
    broken.write_bytes(content[:position] + b"1.0e-0x" + content[position + 7:])
    with pytest.raises(RawError, match="not a real number"):
        read_raw(broken)
