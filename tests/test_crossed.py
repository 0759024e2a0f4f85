"""The crossed-corner table: worst values against limits, and bad run folders."""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import crossed  # noqa: E402

MAX_ROW = {"name": "delay", "max": 100}
MIN_ROW = {"name": "margin", "min": 0}
BAND_ROW = {"name": "q", "min": 0.85, "max": 1.15}


@pytest.mark.parametrize("found", [[20.0, 120.0], [120.0, 20.0]])
def test_worst_of_a_max_row_is_the_largest(found):
    assert crossed.cell(MAX_ROW, found) == "120 **missed**"


@pytest.mark.parametrize("found", [[-3.0, 40.0], [40.0, -3.0]])
def test_worst_of_a_min_row_is_the_smallest(found):
    assert crossed.cell(MIN_ROW, found) == "-3 **missed**"


@pytest.mark.parametrize("found", [[0.9, 1.12], [1.12, 0.9]])
def test_worst_of_a_band_is_the_nearest_edge(found):
    assert crossed.cell(BAND_ROW, found) == "1.12"


def test_no_values_reads_as_no_figure():
    assert crossed.cell(MAX_ROW, []) == "no figure"


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(crossed.TableError, match="does not exist"):
        crossed.read_values([tmp_path])


def test_garbled_value_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nq,typical,abc,,schematic\n")
    with pytest.raises(crossed.TableError, match="not a number"):
        crossed.read_values([tmp_path])


def test_values_gather_by_row_and_corner(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nq,typical,1.01,,schematic\nq,typical,0.98,,schematic\n")
    assert crossed.read_values([tmp_path]) == {("q", "typical"): [1.01, 0.98]}


def test_every_crossed_corner_is_a_new_one():
    locked = set(crossed.corner_names("signoff/aarlogtune.limits.toml"))
    assert locked == {"typical", "slow_cold", "fast_hot"}
    assert set(crossed.corner_names("corners/crossed.toml")).isdisjoint(locked)


def test_title_names_the_drawn_core():
    assert crossed.drawn_cells("corners/crossed.toml") == ["filter_core"]
    assert crossed.view(["filter_core"]).startswith("with filter_core extracted from the layout")


def test_title_without_layout_says_schematic():
    assert crossed.view([]) == "on the schematic"


LOCKED = [{"name": "typical", "process": "tt"}, {"name": "slow_cold", "process": "ss", "res": "wcs"}]


def test_crossings_group_by_process_with_their_own_passives():
    crossed_corners = [{"name": "tt_hot", "process": "tt"}, {"name": "ss_hot", "process": "ss", "res": "wcs"},
                       {"name": "tt_bcs", "process": "tt", "res": "bcs"}]
    titled = crossed.groups(crossed_corners, LOCKED)
    assert [(title, [corner["name"] for corner in members]) for title, members in titled] == [
        ("Typical transistors, typical passives", ["tt_hot"]),
        ("Slow transistors, wcs passives", ["ss_hot"]),
        ("Passives crossed against the transistors", ["tt_bcs"]),
    ]


def command_log(run, bench, corner, text):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_figures_come_from_each_bench_log(tmp_path):
    command_log(tmp_path, "calibrate", "ss_hot", "code 57: f0 46.4 kHz\ncode = 57\nf0_khz = 46.44\n")
    figures = crossed.read_figures([tmp_path])
    assert figures[("calibrate.code", "ss_hot")] == [57.0]
    assert figures[("calibrate.f0_khz", "ss_hot")] == [46.44]
    assert ("calibrate.code 57: f0 46.4 kHz", "ss_hot") not in figures


def test_garbled_figure_fails(tmp_path):
    command_log(tmp_path, "ac", "ss_hot", "code = fifty\n")
    with pytest.raises(crossed.TableError, match="not a number"):
        crossed.read_figures([tmp_path])


def test_rows_only_an_earlier_run_has_are_named_with_its_commit():
    specs = {"delay": MAX_ROW, "margin": MIN_ROW}
    text = crossed.table(specs, {("delay", "ss_hot"): [20.0]}, ["ss_hot"],
                         earlier=("abc1234", {("delay", "ss_hot"): [150.0], ("margin", "ss_hot"): [-3.0]}))
    assert "delay " in text and "20" in text and "150" not in text
    assert "margin, at abc1234" in text and "-3 **missed**" in text
