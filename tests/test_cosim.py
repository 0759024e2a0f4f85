"""The example d_cosim deck: tune_sar in ngspice through Icarus."""

import subprocess

import numpy as np
import pytest

from aarlogtune import read_raw, sample_at_edges

CLOCK = 1.0 / 252e3
THRESHOLD = 0.6


@pytest.fixture(scope="module")
def waves(built_rtl, ngspice, root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    raw = folder / "tune_sar_cosim.raw"
    result = subprocess.run([ngspice, "-b", "-D", "num_threads=1", "-r", str(raw),
                             "tests/cases/tune_sar_cosim.sp"],
                            cwd=root, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    return read_raw(raw).plot("Transient")


def edges(plot, name, edge="rising"):
    time = plot.scale
    crossings, _ = sample_at_edges(time, time, plot[f"v({name})"], THRESHOLD, edge)
    return crossings


def test_tone_period_and_shape(waves):
    plus = edges(waves, "tone_p")
    plus_end = edges(waves, "tone_p", "falling")
    minus = edges(waves, "tone_n")
    assert len(plus) == 30 and len(minus) == 30
    assert np.allclose(np.diff(plus), 6 * CLOCK, rtol=1e-3)
    assert np.allclose(plus_end - plus, 2 * CLOCK, rtol=1e-3)
    assert np.allclose(minus - plus, 3 * CLOCK, rtol=1e-3)


def test_reset_state(waves):
    release = edges(waves, "rst_n")[0]
    held = (waves.scale > 1e-6) & (waves.scale < release)
    high = {"code5": True, "trial": True}
    for name in ("code5", "code4", "code3", "code2", "code1", "code0", "trial", "tone_p",
                 "tone_n", "cal_en", "done") + tuple(f"trim{bit}" for bit in range(7)):
        level = waves[f"v({name})"][held]
        if high.get(name, False):
            assert np.all(level > THRESHOLD), name
        else:
            assert np.all(level < THRESHOLD), name


def test_tone_starts_within_two_clocks(waves):
    release = edges(waves, "rst_n")[0]
    assert 0 < edges(waves, "tone_p")[0] - release <= 2 * CLOCK


def test_done_rises_with_the_code_held(waves):
    release = edges(waves, "rst_n")[0]
    done = edges(waves, "done")
    assert len(done) == 1
    assert done[0] - release <= 182 * CLOCK
    after = waves.scale > done[0] + 1e-6
    for name in ("tone_p", "tone_n", "trial", "cal_en"):
        assert np.all(waves[f"v({name})"][after] < THRESHOLD), name
    # With cmp tied low every bit votes four to four, and a tie clears it
    for bit in range(6):
        assert np.all(waves[f"v(code{bit})"][after] < THRESHOLD), bit


def test_trim_walks_to_its_end(waves):
    # Both samples of every period are low, so the trim steps up in each tone period and
    # holds at +63 units, into vlpp
    done = edges(waves, "done")[0]
    after = waves.scale > done + 1e-6
    for bit in range(6):
        assert np.all(waves[f"v(trim{bit})"][after] > THRESHOLD), bit
    assert np.all(waves["v(trim6)"] < THRESHOLD)
    # one step of 32 units after the settle period of the MSB trial
    settle_end = edges(waves, "tone_p")[1]
    before = waves.scale < settle_end - 1e-6
    assert np.all(waves["v(trim5)"][before] < THRESHOLD)
    level = {bit: np.interp(settle_end + 2e-6, waves.scale, waves[f"v(trim{bit})"].real) for bit in range(7)}
    assert level[5] > THRESHOLD
    assert all(level[bit] < THRESHOLD for bit in (0, 1, 2, 3, 4, 6))
