"""The model bench's tone wave and the hand-over of the settled capacitor nodes."""

import importlib.util
import re
import sys

import numpy as np
import pytest

from aarlogtune import SimulationError
from aarlogtune.model import CLOCK_HZ


@pytest.fixture(scope="module")
def bench(root):
    # benches/model.py imports its neighbours by their bare names
    sys.path.insert(0, str(root / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", root / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def steps(wave):
    """(time in clocks, level after) of each step of a PWL, and the level at t = 0."""
    numbers = [float(value) for value in re.findall(r"[-+0-9.e]+", wave)]
    points = list(zip(numbers[0::2], numbers[1::2]))
    changes = [(round(points[index][0] * CLOCK_HZ, 6), points[index + 1][1])
               for index in range(1, len(points) - 1, 2)]
    return points[0][1], changes


def test_tone_wave_from_the_second_minus_state(bench):
    # five clocks into the period the tone sits in its second - state
    start_p, plus = steps(bench.tone_wave(1.0, 1.0, 7.0))
    start_n, minus = steps(bench.tone_wave(1.0, -1.0, 7.0))
    assert (start_p, start_n) == (0.0, 1.0)
    assert plus == [(1.5, 1.0), (3.5, 0.0)]
    assert minus == [(0.5, 0.0), (4.5, 1.0), (6.5, 0.0)]


def test_presettle_ends_where_the_tone_run_starts(bench):
    # the settling run spans whole periods, so its last level is the tone run's first
    for sign in (1.0, -1.0):
        start, changes = steps(bench.tone_wave(1.0, sign, bench.PRESETTLE_CLOCKS))
        end = changes[-1][1] if changes else start
        assert end == steps(bench.tone_wave(1.0, sign, bench.RUN_CLOCKS))[0]
    assert bench.PRESETTLE_CLOCKS % 6.0 == 0.0


def test_tone_wave_other_start(bench):
    # from the start of the period: half a clock of zero, then two clocks of +
    start, plus = steps(bench.tone_wave(1.0, 1.0, 6.0, start=0.0))
    assert start == 0.0
    assert plus == [(0.5, 1.0), (2.5, 0.0)]


def test_final_voltages_read_at_the_stop(bench):
    time = np.linspace(0.0, 10e-6, 11)
    vectors = {node: 0.4 + 0.001 * index * time / 1e-6 for index, node in enumerate(bench.NODES)}
    voltages = bench.final_voltages(time, vectors, 10e-6)
    assert voltages == pytest.approx({node: 0.4 + 0.01 * index for index, node in enumerate(bench.NODES)})


def test_final_voltages_reject_a_short_run(bench):
    time = np.linspace(0.0, 5e-6, 6)
    vectors = {node: np.full(6, 0.4) for node in bench.NODES}
    with pytest.raises(SimulationError, match="stopped"):
        bench.final_voltages(time, vectors, 10e-6)


def test_final_voltages_reject_nan(bench):
    time = np.linspace(0.0, 10e-6, 11)
    vectors = {node: np.full(11, 0.4) for node in bench.NODES}
    vectors["x2n"] = np.full(11, np.nan)
    with pytest.raises(SimulationError, match="not finite"):
        bench.final_voltages(time, vectors, 10e-6)


def test_nominal_header_drops_only_the_mismatch_sections(bench, tmp_path):
    from aarlogtune import Corner

    header = tmp_path / "header.spice"
    header.write_text("* slow_cold sample 8\n"
                      ".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n"
                      ".lib /kit/cornerRES.lib res_wcs_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_ss\n"
                      ".option seed=8 method=gear reltol=1e-4\n")
    corner = Corner(name="slow_cold", vdd=1.08, temp=-40.0, directory=tmp_path, header=header,
                    netlist=tmp_path / "cells.spice")
    nominal = bench.nominal_corner(corner)
    assert nominal.header != header and nominal.netlist == corner.netlist
    lines = nominal.header.read_text().splitlines()
    assert ".lib /kit/cornerMOSlv.lib mos_ss" in lines
    assert ".lib /kit/cornerRES.lib res_wcs" in lines
    assert ".lib /kit/cornerDIO.lib dio_ss" in lines
    assert not any("_mismatch" in line for line in lines)
    assert "mos_ss_mismatch" in header.read_text()


class _Plot:
    def __init__(self, values):
        self.names = list(values)
        self._values = values

    def __getitem__(self, name):
        return np.array([self._values[name]])


def test_nodeset_holds_circuit_nodes_only(bench):
    plot = _Plot({"v(xtop.xcore.vref)": 0.4079, "v(xtop.xcore.x12.n#dbody)": 0.1, "i(vdd)": -4e-5,
                  "v(xtop.xcore.x12.dt)": 0.0,
                  **{f"v(n{index})": 0.01 * index for index in range(10)}})
    lines = bench.nodeset_lines(plot).splitlines()
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    text = " ".join(lines)
    assert "v(xtop.xcore.vref)=0.4079" in text and "v(n9)=0.09" in text
    assert "#" not in text and "i(vdd)" not in text and ".dt)" not in text
    with pytest.raises(SimulationError, match="no node voltages"):
        bench.nodeset_lines(_Plot({"i(vdd)": 1.0}))
