"""The Verilog-A filter model against known responses, its Python twin and the fit."""

import math
import os
import subprocess
from dataclasses import replace

import numpy as np
import pytest
from scipy import signal

from aarlogtune import Corner, MeasurementError, SimulationError, bandpass, run_deck, run_session
from aarlogtune.model import (CLOCK_HZ, ModelParameters, band_centre, fit, initial_voltages, match_edges,
                              responses, tone_state)

from conftest import require_tool

PINS = ("iin ibp vlpp vlpn cmp code0 code1 code2 code3 code4 code5 trial tone_p tone_n cal_en "
        "trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0")


@pytest.fixture(scope="session")
def osdi(root):
    require_tool("make")
    require_tool("openvaf")
    result = subprocess.run(["make", "-s", "model"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make model failed:\n{result.stdout}\n{result.stderr}")
    return root / "build" / "model" / "filter.osdi"


@pytest.fixture
def corner(tmp_path, monkeypatch, ngspice):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* test corner\n.temp 27\n.option method=gear reltol=1e-4\n")
    netlist.write_text("* no cells\n")
    run = tmp_path / "run"
    run.mkdir()
    for key, value in (("SIGNOFF_DIR", run), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                       ("SIGNOFF_CORNER", "typical"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(key, str(value))
    return Corner.from_environment()


def held(code, vdd=1.2, trim=0, **levels):
    values = {f"code{bit}": (code >> bit) & 1 for bit in range(6)}
    values.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(7)})
    values.update(trial=0, tone_p=0, tone_n=0, cal_en=0)
    values.update(levels)
    return [f"V{name} {name} 0 {vdd * level}" for name, level in values.items()]


def model_ac(corner, osdi, parameters, code):
    lines = ["Vdd vdd 0 1.2", "Iin 0 iin DC 0 AC 1", "Vsense ibp 0 0", "Rcmp cmp 0 1Meg",
             f"Nfilter {PINS} filter", parameters.card(), *held(code),
             ".save i(Vsense) v(vlpp) v(vlpn)", ".ac dec 50 1k 1Meg"]
    plot = run_deck("model_ac", "model AC", "\n".join(lines), 60, corner=corner, osdi=[osdi]).plot("ac")
    return plot.scale, plot["i(vsense)"], (plot["v(vlpp)"] - plot["v(vlpn)"]) / parameters.r_lp


# A plain second-order band-pass: no loss, no excess phase, Q = 1 / damping
IDEAL = ModelParameters(f_lsb=1e3, offset_units=8.0, damping=0.5, lp_gain_dc=1e9, pole_ratio=1e6,
                        zero_ratio=1e6, bp_gain=1.0, lp_gain=1.0)


def test_model_against_second_order(corner, osdi):
    # code 32 held: 8 + 32 + 1/2 units of 1 kHz give 40.5 kHz, and Q = 2
    frequency, bp, _ = model_ac(corner, osdi, IDEAL, 32)
    w0 = 2 * math.pi * 40.5e3
    _, expected = signal.freqs([w0, 0.0], [1.0, w0 / 2.0, w0 * w0], worN=2 * math.pi * frequency)
    assert np.max(np.abs(np.abs(bp) / np.abs(expected) - 1.0)) < 0.01
    assert np.max(np.abs(np.angle(bp / expected))) < math.radians(1.0)
    result = bandpass(frequency, bp)
    assert result.f0 == pytest.approx(40.5e3, rel=0.005)
    assert result.q == pytest.approx(2.0, rel=0.01)


def test_trial_removes_half_unit(corner, osdi):
    lines = ["Vdd vdd 0 1.2", "Iin 0 iin DC 0 AC 1", "Vsense ibp 0 0", "Rcmp cmp 0 1Meg",
             f"Nfilter {PINS} filter", IDEAL.card(), *held(32, trial=1),
             ".save i(Vsense)", ".ac dec 50 10k 100k"]
    plot = run_deck("trial", "model AC in a trial", "\n".join(lines), 60, corner=corner, osdi=[osdi]).plot("ac")
    assert bandpass(plot.scale, plot["i(vsense)"]).f0 == pytest.approx(40.0e3, rel=0.005)


SHAPED = ModelParameters(f_lsb=850.0, offset_units=18.8, damping=1.3, lp_gain_dc=80.0, pole_ratio=8.4,
                         zero_ratio=10.8, bp_gain=1.08, lp_gain=1.07)


def test_model_against_its_equations(corner, osdi):
    # loss, excess phase and the tap, as the Python twin computes them
    frequency, bp, lp = model_ac(corner, osdi, SHAPED, 25)
    model_bp, model_lp, _, _ = responses(SHAPED, SHAPED.w0(25), frequency)
    assert np.max(np.abs(bp / model_bp - 1.0)) < 0.005
    assert np.max(np.abs(lp / model_lp - 1.0)) < 0.005


def test_trim_moves_the_comparator_input(corner, osdi):
    # magnitude 10 into vlpp raises vlpp - vlpn by 10 steps over one R_LP; the sign bit reverses it
    differences = []
    for trim in (10, 64 + 10):
        lines = ["Vdd vdd 0 1.2", "Iin 0 iin DC 0", "Vsense ibp 0 0", "Rcmp cmp 0 1Meg",
                 f"Nfilter {PINS} filter", SHAPED.card(), *held(25, trim=trim),
                 ".save v(vlpp) v(vlpn)", ".op"]
        plot = run_deck("trim", "model trim", "\n".join(lines), 60, corner=corner, osdi=[osdi]).plot("op")
        differences.append(float(plot["v(vlpp)"][0].real - plot["v(vlpn)"][0].real))
    assert differences[0] == pytest.approx(10 * 4.44e-9 * 200e3, rel=1e-3)
    assert differences[1] == pytest.approx(-10 * 4.44e-9 * 200e3, rel=1e-3)


def test_tone_edges_match_the_equations(corner, osdi):
    # the tone held running at code 25 in a trial: the comparator's edges against the sampling
    # edges, as the Python twin predicts them with a lag and an offset
    parameters = replace(SHAPED, t_lag=-150e-9, i_offset=30e-9)
    state = tone_state(parameters, 25, trial=True)
    clock = 1.0 / CLOCK_HZ
    lines = ["Vdd vdd 0 1.2", "Iin 0 iin DC 0", "Vsense ibp 0 0", "Ccmp cmp 0 5f",
             f"Nfilter {PINS} filter", parameters.card(),
             *[line for line in held(25, trial=1, cal_en=1) if not line.startswith(("Vtone_p", "Vtone_n"))],
             f"Vtone_p tone_p 0 PULSE(0 1.2 {0.5 * clock} 10n 10n {2 * clock - 10e-9} {6 * clock})",
             f"Vtone_n tone_n 0 PULSE(0 1.2 {3.5 * clock} 10n 10n {2 * clock - 10e-9} {6 * clock})",
             ".save v(cmp)", f".tran 10n {12 * 6 * clock} 0 20n"]
    plot = run_deck("tone", "model tone", "\n".join(lines), 120, corner=corner, osdi=[osdi]).plot("tran")
    time = plot.scale
    cmp = plot["v(cmp)"].real
    start = 11 * 6 * clock
    from aarlogtune.measure import crossings
    rising = crossings(time, cmp, 0.6, "rising")
    falling = crossings(time, cmp, 0.6, "falling")
    rise = rising[np.argmin(np.abs(rising - start - 1.5 * clock))] - start - 1.5 * clock
    fall = falling[np.argmin(np.abs(falling - start - 4.5 * clock))] - start - 4.5 * clock
    assert rise == pytest.approx(state.rising, abs=15e-9)
    assert fall == pytest.approx(state.falling, abs=15e-9)
    # the offset moves the edges apart, the lag moves both
    assert state.falling - state.rising > 50e-9


def synthetic_runs(parameters, codes=(16, 36)):
    frequency = np.geomspace(5e3, 200e3, 33)
    runs = {}
    for code in codes:
        bp, lp, _, _ = responses(parameters, parameters.w0(code), frequency)
        runs[code] = (frequency, bp, lp * parameters.r_lp)
    return runs


def test_fit_recovers_parameters():
    result = fit(synthetic_runs(SHAPED))
    fitted = result.parameters
    for name in ("damping", "pole_ratio", "zero_ratio", "bp_gain", "lp_gain"):
        assert getattr(fitted, name) == pytest.approx(getattr(SHAPED, name), rel=0.02), name
    assert fitted.lp_gain_dc == pytest.approx(80.0, rel=0.2)
    assert fitted.f_lsb == pytest.approx(850.0, rel=0.002)
    assert fitted.offset_units == pytest.approx(18.8, abs=0.05)
    assert result.rms_error_db < 0.01
    for code in (16, 25, 36):
        assert band_centre(fitted, fitted.w0(code))[0] == pytest.approx(
            band_centre(SHAPED, SHAPED.w0(code))[0], rel=1e-3)


def test_fit_rejects_garbled_data():
    runs = synthetic_runs(SHAPED)
    frequency, bp, lp = runs[16]
    bp = bp.copy()
    bp[10] = np.nan
    runs[16] = (frequency, bp, lp)
    with pytest.raises(MeasurementError):
        fit(runs)
    with pytest.raises(MeasurementError, match="two different codes"):
        fit({16: synthetic_runs(SHAPED)[16]})


def test_fit_rejects_falling_f0():
    runs = synthetic_runs(SHAPED)
    swapped = {16: runs[36], 36: runs[16]}
    with pytest.raises(MeasurementError, match="does not rise"):
        fit(swapped)


def test_match_edges_recovers_lag_and_offset():
    truth = replace(SHAPED, t_lag=80e-9, i_offset=-25e-9)
    state = tone_state(truth, 25)
    found = match_edges(SHAPED, 25, state.rising, state.falling)
    assert found.t_lag == pytest.approx(80e-9, abs=2e-9)
    assert found.i_offset == pytest.approx(-25e-9, abs=1e-9)


def test_initial_voltages_follow_the_state():
    rest = {"x1p": 0.35, "x1n": 0.35, "x2p": 0.34, "x2n": 0.35}
    gains = {"x1p": 7e4, "x1n": -7e4, "x2p": 8e4, "x2n": -8e4}
    state = tone_state(SHAPED, 25)
    voltages = initial_voltages(SHAPED, 25, rest, gains)
    slope = 2 * SHAPED.i_rest * 8e4
    expected = slope * 2 * math.asinh(state.x2[0] / (2 * SHAPED.i_rest))
    assert voltages["x2p"] - voltages["x2n"] == pytest.approx(expected, rel=1e-6)
    assert np.sign(voltages["x2p"] - voltages["x2n"]) == np.sign(state.x2[0])


def test_session_without_raw_file_fails(corner):
    with pytest.raises(SimulationError, match="no raw file"):
        run_session("empty", "no write", "R1 a 0 1k\nI1 0 a DC 1m", ["op"], 30, plots=1)


def test_session_with_garbled_raw_file_fails(corner, tmp_path, monkeypatch):
    # an ngspice that leaves a truncated raw file and reports nothing
    fake = tmp_path / "bin"
    fake.mkdir()
    script = fake / "ngspice"
    script.write_text("#!/bin/sh\nprintf 'Title: x\\nPlotname: Operating Point\\nFlags: real\\n"
                      "No. Variables: 2\\nNo. Points: 1\\nVariables:\\n' > garbled.raw\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(SimulationError, match="garbled.raw"):
        run_session("garbled", "garbled", "R1 a 0 1k\nI1 0 a DC 1m", ["op", "write"], 30, plots=1)


def test_session_counts_its_plots(corner):
    with pytest.raises(SimulationError, match="not the 2"):
        run_session("short", "one plot", "R1 a 0 1k\nI1 0 a DC 1m", ["op", "write"], 30, plots=2)
