"""The deck runner with a signoff-like environment of its own."""

import math
import re

import pytest

from aarlogtune import Corner, SimulationError, print_figure, run_deck
from aarlogtune.runner import deck_text, spiceinit_text

HEADER = """* test corner
.temp 27
.param vdd=1.2
.option reltol=1e-4
"""

NETLIST = """* cells
.subckt lowpass in out
R1 in out 1k
C1 out 0 1n
.ends lowpass
"""


@pytest.fixture
def corner(tmp_path, monkeypatch, ngspice):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text(NETLIST)
    run = tmp_path / "run"
    run.mkdir()
    for key, value in (("SIGNOFF_DIR", run), ("SIGNOFF_HEADER", header),
                       ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_CORNER", "typical"),
                       ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(key, str(value))
    return Corner.from_environment()


def test_corner_from_environment(corner):
    assert (corner.name, corner.vdd, corner.temp) == ("typical", 1.2, 27.0)


@pytest.mark.parametrize("key", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_missing_variable_is_named(corner, monkeypatch, key):
    monkeypatch.delenv(key)
    with pytest.raises(SimulationError, match=f"{key} not set"):
        Corner.from_environment()


def test_spiceinit(corner):
    text = spiceinit_text()
    assert "set num_threads=1" in text
    assert "ngbehavior" not in text
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        assert re.search(rf"^osdi '/\S+/ihp-sg13g2/libs.tech/ngspice/osdi/{model}'$", text,
                         re.MULTILINE), model
    assert re.search(r"^setcs sourcepath = \( \$sourcepath /\S+ \)$", text, re.MULTILINE)


def test_deck_layout(corner, tmp_path):
    extra = tmp_path / "extra.spice"
    text = deck_text("title line", "X1 in out lowpass\n.tran 1n 1u", corner, [extra])
    lines = text.splitlines()
    assert lines[:4] == ["title line", f'.include "{corner.header}"',
                         f'.include "{corner.netlist}"', f'.include "{extra}"']
    assert lines[-1] == ".end"


def test_ac_and_transient_run(corner):
    body = """V1 in 0 dc 0 ac 1 pulse(0 {vdd} 0 1n 1n 1 2)
X1 in out lowpass
.save v(out)
.ac dec 20 1k 100meg
.tran 10n 5u
"""
    raw = run_deck("lowpass", "low-pass through the runner", body, timeout=120)
    ac = raw.plot("AC")
    corner_frequency = 1 / (2 * math.pi * 1e-6)
    index = abs(ac.scale - corner_frequency).argmin()
    assert abs(ac["v(out)"][index]) == pytest.approx(1 / math.sqrt(2), rel=0.05)
    tran = raw.plot("Transient")
    assert tran["v(out)"][-1] == pytest.approx(1.2 * (1 - math.exp(-5)), rel=1e-2)
    assert (corner.directory / ".spiceinit").is_file()
    assert (corner.directory / "lowpass.sp").read_text().startswith("low-pass through the runner\n")


def test_error_in_deck_raises_with_log(corner):
    with pytest.raises(SimulationError, match=r"(?s)broken.sp: ngspice .*\|"):
        run_deck("broken", "a deck with an unknown model", "M1 a b c d nomodel\n.op", timeout=60)


def test_no_analysis_leaves_no_raw_file(corner):
    with pytest.raises(SimulationError, match="idle.sp: ngspice wrote no raw file"):
        run_deck("idle", "a deck without analyses", "R1 a 0 1k", timeout=60)


def test_time_out(corner):
    body = "V1 a 0 sin(0 1 1meg)\nR1 a 0 1k\n.tran 1p 1\n"
    with pytest.raises(SimulationError, match=r"slow.sp: ngspice ran past 2 s"):
        run_deck("slow", "a run far longer than its time-out", body, timeout=2)


def test_print_figure(capsys):
    print_figure("f0_khz", 42.01234567)
    print_figure("q", 1)
    assert capsys.readouterr().out == "f0_khz = 42.0123\nq = 1\n"
    with pytest.raises(ValueError):
        print_figure("dr_db", float("nan"))
    with pytest.raises(ValueError):
        print_figure("not a name", 1.0)


def test_measure_line_is_refused(corner):
    body = "V1 a 0 pulse(0 1 0 1n 1n 1u 2u)\nR1 a 0 1k\n.tran 1n 1u\n.meas tran top max v(a)\n"
    with pytest.raises(SimulationError, match="measured.sp: ngspice reported an error: 'No .measure"):
        run_deck("measured", "a deck with a measure line", body, timeout=60)
