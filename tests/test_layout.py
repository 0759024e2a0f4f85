"""The layout script's schematic reader, resistor segments and pairing, without drawing."""

import importlib.util

import pytest


@pytest.fixture(scope="module")
def layout(root):
    spec = importlib.util.spec_from_file_location("filter_core_layout", root / "layout" / "filter_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def devices(layout, root):
    subckts = layout.read_subckts(str(root / "tests" / "cases" / "layout_reader.spice"))
    ports, devices = layout.flatten(subckts, "pair")
    assert ports == ["vp", "vn", "vdd", "vss"]
    return {device["name"]: device for device in devices}


def test_numbers(layout):
    assert layout.number("7u") == pytest.approx(7e-6)
    assert layout.number("1meg") == pytest.approx(1e6)
    assert layout.number("31.6u") == pytest.approx(31.6e-6)


def test_parameters_and_copies(layout, devices):
    assert layout.microns(devices["xholdp/xml"]["params"]["l"]) == 2.0
    assert layout.microns(devices["xholdn/xml"]["params"]["l"]) == 7.0
    copies = [name for name in devices if name.startswith("xholdp/xms")]
    assert sorted(copies) == ["xholdp/xms_m0", "xholdp/xms_m1", "xholdp/xms_m2"]
    assert devices["xholdp/xmt"]["nets"] == ["xholdp/d", "vp", "sp", "vss"]


def test_undefined_parameter(layout, root, tmp_path):
    deck = tmp_path / "bad.spice"
    deck.write_text(".subckt bad a vss\nXM a a vss vss sg13_lv_nmos w=1u l={missing}\n.ends\n")
    with pytest.raises(ValueError, match="missing"):
        layout.flatten(layout.read_subckts(str(deck)), "bad")


def test_resistor_segments(layout, devices):
    # R_LP: 13 segments of 58.7 um with 12 bends of a 1 um wide rppd
    parts = layout.segments(devices["xr"])
    total = sum(part.l for part in parts)
    model = 13 * 58.7 + 12 * (2 / 1.85 * 1.006 + 0.18)
    deck = 13 * 58.7 + 12 * (2 * 1.0 + 0.18)
    assert abs(total / model - 1) < 0.01
    assert abs(total / deck - 1) < 0.01
    assert parts[0].device["nets"][0] == "qp" and parts[-1].device["nets"][1] == "qn"
    for first, second in zip(parts, parts[1:]):
        assert first.device["nets"][1] == second.device["nets"][0]


def test_pairs_share_a_centroid(layout, devices):
    names = set(devices)
    assert layout.partner("xmap", names) == "xman"
    assert layout.partner("xholdp/xmt", names) == "xholdn/xmt"
    assert layout.partner("xr", names) is None
    mos = [layout.Mos(devices[name]) for name in ("xmap", "xman", "xholdp/xmt", "xholdn/xmt")]
    order = [device.device["name"] for device in layout.common_centroid(mos)]
    assert order == ["xmap", "xman", "xholdn/xmt", "xholdp/xmt"]
