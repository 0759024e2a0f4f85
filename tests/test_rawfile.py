"""Raw files written by ngspice in the test, read back and damaged."""

import math
import subprocess

import numpy as np
import pytest

from aarlogtune import RawFileError, read_raw

DECK = """rc low-pass for the raw-file reader
V1 in 0 dc 0.5 ac 1 pulse(0 1 0 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
.op
.tran 10n 5u
.ac dec 10 1k 10meg
.end
"""

TAU = 1e-6


def write_raw(ngspice, folder, filetype):
    deck = folder / "rc.sp"
    deck.write_text(DECK)
    raw = folder / f"rc_{filetype}.raw"
    result = subprocess.run([ngspice, "-b", "-D", "num_threads=1", "-D", f"filetype={filetype}",
                             "-r", raw.name, deck.name],
                            cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return raw


@pytest.fixture(scope="module", params=["binary", "ascii"])
def raw_path(request, ngspice, tmp_path_factory):
    return write_raw(ngspice, tmp_path_factory.mktemp(request.param), request.param)


def test_every_plot_is_read(raw_path):
    raw = read_raw(raw_path)
    assert [plot.plotname for plot in raw] == ["AC Analysis", "Operating Point",
                                               "Transient Analysis"]
    assert raw.plot("operating").data["v(out)"][0] == pytest.approx(0.5)


def test_transient_is_real_and_right(raw_path):
    plot = read_raw(raw_path).plot("Transient")
    assert not plot.complex
    time = plot.scale
    assert time[0] == 0.0 and time[-1] == pytest.approx(5e-6)
    late = time > 50e-9
    expected = 1.0 - np.exp(-(time[late] - 1e-9) / TAU)
    assert plot["v(out)"][late] == pytest.approx(expected, abs=5e-3)
    assert plot["V(OUT)"] is plot["v(out)"]


def test_ac_is_complex_and_right(raw_path):
    plot = read_raw(raw_path).plot("AC")
    assert plot.complex and len(plot) == 41
    frequency = plot.scale
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(10e6)
    expected = 1.0 / (1.0 + 2j * math.pi * frequency * TAU)
    assert plot["v(out)"] == pytest.approx(expected, rel=1e-6)


def test_binary_and_ascii_agree(ngspice, tmp_path):
    binary = read_raw(write_raw(ngspice, tmp_path, "binary"))
    ascii = read_raw(write_raw(ngspice, tmp_path, "ascii"))
    for name in ("AC", "Transient"):
        assert binary.plot(name)["v(out)"] == pytest.approx(ascii.plot(name)["v(out)"],
                                                              rel=1e-12, abs=1e-15)


def test_missing_vector_names_the_file(raw_path):
    with pytest.raises(KeyError, match=raw_path.name):
        read_raw(raw_path).plot("Transient")["v(nowhere)"]


def test_missing_file(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawFileError, match="absent.raw: no such file"):
        read_raw(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty.raw: the file is empty"):
        read_raw(path)


@pytest.mark.parametrize("cut", [1, 100, 0.5])
def test_truncated_file(raw_path, tmp_path, cut):
    content = raw_path.read_bytes()
    keep = int(len(content) * cut) if cut < 1 else len(content) - cut
    damaged = tmp_path / "truncated.raw"
    damaged.write_bytes(content[:keep])
    with pytest.raises(RawFileError, match="truncated.raw: .*(truncated|garbled)"):
        read_raw(damaged)


def test_header_cut_before_data(raw_path, tmp_path):
    content = raw_path.read_bytes()
    damaged = tmp_path / "cut.raw"
    damaged.write_bytes(content[:content.index(b"Variables:")])
    with pytest.raises(RawFileError, match="cut.raw: plot 1: (header ends|ends in the middle)"):
        read_raw(damaged)


@pytest.mark.parametrize("name, old, new, message", [
    ("garbled", b"No. Points: 41", b"No. Points: 4x", "plot 1: 'no. points' is not a count"),
    ("count", b"No. Points: 41", b"No. Points: 40", "plot 1: .*(garbled|wrong point count)"),
    ("variables", b"\t1\tv(in)", b"\t7\tv(in)", "plot 1: variable 1 is garbled"),
    ("noise", b"Flags:", b"\xff\xfe\x00gs:", "plot 1: header line .* not text"),
])
def test_damaged_header(raw_path, tmp_path, name, old, new, message):
    damaged = tmp_path / f"{name}.raw"
    damaged.write_bytes(raw_path.read_bytes().replace(old, new, 1))
    with pytest.raises(RawFileError, match=f"{name}.raw: {message}"):
        read_raw(damaged)


def test_garbled_ascii_value(ngspice, tmp_path):
    content = write_raw(ngspice, tmp_path, "ascii").read_bytes()
    values = content.index(b"Values:", content.index(b"Transient Analysis"))
    lines = content[values:].split(b"\n")
    lines[2] = b"\tnot-a-number"
    damaged = tmp_path / "value.raw"
    damaged.write_bytes(content[:values] + b"\n".join(lines))
    with pytest.raises(RawFileError, match="value.raw: plot 3: point 0 holds 'not-a-number'"):
        read_raw(damaged)


def test_not_a_raw_file(tmp_path):
    damaged = tmp_path / "deck.raw"
    damaged.write_text(DECK)
    with pytest.raises(RawFileError, match="deck.raw: plot 1: garbled header line"):
        read_raw(damaged)
