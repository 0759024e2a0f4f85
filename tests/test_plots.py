"""Datasheet plots from run folders laid out as signoff writes them."""

import matplotlib.image
import numpy as np
import pytest

from tools.plots import (PlotError, main, mismatch_samples, model_run_samples, netlist_kind, printed_figure,
                         search_points)

SEARCH = (32, 16, 24, 28, 26, 25)
SPEED = {"typical": 1.0, "slow_cold": 0.85, "fast_hot": 1.2}
EXTRACTED = "* The cells of bench ac\n* filter_core, extracted by Magic\n.subckt filter_core iin ibp\n.ends\n"
SCHEMATIC = "* The cells of bench ac\n* Filter core\n.subckt filter_core iin ibp\n.ends\n"


def f0_of(corner, code):
    return SPEED[corner] * (20e3 + 0.9e3 * code)


def write_ac_raw(path, f0, q=1.0):
    """An ngspice ASCII raw file of a second-order band-pass into vsense."""
    frequency = np.logspace(2, 6, 161)
    ratio = 1j * frequency / f0
    current = (ratio / q) / (1 + ratio / q + ratio * ratio)
    lines = [f"Title: aarlogtune {path.stem}", "Date: today", "Plotname: AC Analysis", "Flags: complex",
             "No. Variables: 4", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency\tgrid=3", "\t1\ti(vsense)\tcurrent",
             "\t2\tv(xtop.vlpp)\tvoltage", "\t3\tv(xtop.vlpn)\tvoltage", "Values:"]
    for point, (hertz, value) in enumerate(zip(frequency, current)):
        lines += [f" {point}\t{hertz:.12e},0.000000000000e+00", f"\t{value.real:.12e},{value.imag:.12e}",
                  f"\t{0.1 * value.real:.12e},{0.1 * value.imag:.12e}", "\t0.000000000000e+00,0.000000000000e+00"]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def ac_run(tmp_path):
    """An ac run at three corners: the code search, the final AC run and the printed figures."""
    run = tmp_path / "ac_run"
    for corner in SPEED:
        folder = run / "spec" / "ac" / corner
        folder.mkdir(parents=True)
        for code in SEARCH:
            write_ac_raw(folder / f"code{code:02d}.raw", f0_of(corner, code))
        write_ac_raw(folder / "ac.raw", f0_of(corner, 25))
        (folder / "command.log").write_text(f"code 25: f0 {f0_of(corner, 25) / 1e3:.3f} kHz\n"
                                            "q = 1\nf0_khz = 42.5\ncode = 25\nlp_lag_ns = 16\n")
        (folder / "cells.spice").write_text(EXTRACTED)
    return run


def png_size(path):
    height, width = matplotlib.image.imread(path).shape[:2]
    return width, height


# Code search

def test_search_points_read_each_code(ac_run):
    points = search_points(ac_run / "spec" / "ac" / "slow_cold")
    assert sorted(points) == sorted(SEARCH)
    for code, f0 in points.items():
        assert f0 == pytest.approx(f0_of("slow_cold", code), rel=3e-3)


def test_tuning_plot(ac_run, tmp_path):
    assert main(["tuning", str(ac_run), "--output", str(tmp_path / "out")]) == 0
    assert png_size(tmp_path / "out" / "tuning.png") == (600, 400)


def test_unfinished_search_is_refused(ac_run):
    folder = ac_run / "spec" / "ac" / "typical"
    (folder / "command.log").write_text("code 32: f0 48.800 kHz\n")
    with pytest.raises(PlotError, match="0 lines 'code = ...'"):
        search_points(folder)


def test_truncated_raw_file_is_refused(ac_run, tmp_path, capsys):
    raw = ac_run / "spec" / "ac" / "fast_hot" / "code24.raw"
    raw.write_text(raw.read_text()[:4000])
    assert main(["tuning", str(ac_run), "--output", str(tmp_path / "out")]) == 1
    assert "code24.raw" in capsys.readouterr().err
    assert not (tmp_path / "out" / "tuning.png").exists()


# Final AC runs

def test_bandpass_plot(ac_run, tmp_path):
    assert main(["bandpass", str(ac_run), "--output", str(tmp_path / "out")]) == 0
    assert png_size(tmp_path / "out" / "bandpass_corners.png") == (600, 400)


def test_missing_corner_is_refused(ac_run, tmp_path, capsys):
    (ac_run / "spec" / "ac" / "fast_hot" / "ac.raw").unlink()
    assert main(["bandpass", str(ac_run), "--output", str(tmp_path / "out")]) == 1
    assert "ac.raw: no such file" in capsys.readouterr().err


def test_printed_figure(ac_run):
    assert printed_figure(ac_run / "spec" / "ac" / "typical", "code") == 25
    assert printed_figure(ac_run / "spec" / "ac" / "typical", "lp_lag_ns") == 16


def test_netlist_kind(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert netlist_kind(tmp_path) == "extracted"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert netlist_kind(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n")
    with pytest.raises(PlotError, match="no filter_core"):
        netlist_kind(tmp_path)


def test_missing_calibrate_run_is_refused(tmp_path, capsys):
    assert main(["calibrate", str(tmp_path), "--output", str(tmp_path / "out")]) == 1
    assert "calibrate bench did not run at typical" in capsys.readouterr().err


# Model mismatch samples

def test_mismatch_samples(root):
    samples = mismatch_samples(root / "tests" / "cases" / "values_mismatch.csv")
    assert list(samples) == ["typical", "slow_cold", "fast_hot"]
    assert [len(values) for values in samples.values()] == [16, 16, 16]
    assert np.mean(samples["typical"]) == pytest.approx(42.1462, abs=1e-4)
    assert np.mean(samples["slow_cold"]) == pytest.approx(41.5949, abs=1e-4)
    assert min(samples["slow_cold"]) == pytest.approx(40.9027)
    assert max(samples["fast_hot"]) == pytest.approx(43.1081)


def test_mismatch_plot(root, tmp_path):
    run = tmp_path / "model_run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text((root / "tests" / "cases" / "values_mismatch.csv").read_text())
    assert main(["mismatch", str(run), "--output", str(tmp_path / "out")]) == 0
    assert png_size(tmp_path / "out" / "f0_mismatch.png") == (600, 400)


def test_truncated_values_are_refused(root):
    with pytest.raises(PlotError, match="line 93: 2 fields"):
        mismatch_samples(root / "tests" / "cases" / "values_mismatch_truncated.csv")


def test_too_few_samples_are_refused(root):
    with pytest.raises(PlotError, match="16 samples of f0_calibrated_mismatch at typical where 20"):
        mismatch_samples(root / "tests" / "cases" / "values_mismatch.csv", count=20)


def test_values_without_header_are_refused(tmp_path):
    (tmp_path / "values.csv").write_text("f0_calibrated_mismatch,typical sample 1,42.0,kHz,configured\n")
    with pytest.raises(PlotError, match="header"):
        mismatch_samples(tmp_path / "values.csv")


def test_missing_values_are_refused(tmp_path, capsys):
    assert main(["mismatch", str(tmp_path), "--output", str(tmp_path / "out")]) == 1
    assert "values.csv: no such file" in capsys.readouterr().err


def test_non_number_is_refused(tmp_path):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"f0_calibrated_mismatch,typical sample {sample},42.0,kHz,configured" for sample in range(1, 16)]
    lines.append("f0_calibrated_mismatch,typical sample 16,nan,kHz,configured")
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match="sample 16 is not finite"):
        mismatch_samples(tmp_path / "values.csv", corners=["typical"])


def model_run(root, values):
    """A run folder whose model samples printed the given f0_khz values (None: no figure)."""
    for corner, figures in values.items():
        for sample, figure in enumerate(figures, start=1):
            folder = root / "spec" / "model" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            text = "model's code 25\n" + (f"f0_khz = {figure}\n" if figure is not None else "Traceback\n")
            (folder / "command.log").write_text(text)
    return root


def test_mismatch_from_runs_lists_samples_without_a_figure(tmp_path):
    run = model_run(tmp_path / "run", {"typical": [42.0, 41.5, None, 43.0]})
    samples, missing = model_run_samples(run, corners=["typical"], count=4)
    assert samples == {"typical": [42.0, 41.5, 43.0]}
    assert missing == {"typical": [3]}


def test_mismatch_from_runs_refuses_a_sample_that_did_not_run(tmp_path):
    run = model_run(tmp_path / "run", {"typical": [42.0, 41.5]})
    with pytest.raises(PlotError, match="sample 3 did not run"):
        model_run_samples(run, corners=["typical"], count=3)


def test_mismatch_plot_from_runs(tmp_path):
    run = model_run(tmp_path / "run", {corner: [41.8, 42.2, None] for corner in ("typical", "slow_cold", "fast_hot")})
    assert main(["mismatch", str(run), "--samples", "3", "--from-runs", "--output", str(tmp_path / "out")]) == 0
    assert png_size(tmp_path / "out" / "f0_mismatch.png") == (600, 400)
