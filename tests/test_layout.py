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


def test_bent_resistor(layout, devices):
    # R_LP as the kit's PCell draws it, 13 legs with a head at each end
    board = layout.db.Layout()
    board.dbu = 1 / layout.UM
    board.technology_name = "sg13g2"
    resistor = layout.Resistor(devices["xr"], board, {})
    assert len(resistor.heads) == 2
    cell = board.create_cell("bench")
    stubs = resistor.draw(cell, 0.0, {})
    assert sorted(net for _, _, net in stubs) == ["qn", "qp"]
    assert len({x for x, _, _ in stubs}) == 2


def test_pairs_share_a_centroid(layout, devices):
    names = set(devices)
    assert layout.partner("xmap", names) == "xman"
    assert layout.partner("xholdp/xmt", names) == "xholdn/xmt"
    assert layout.partner("xr", names) is None
    mos = [layout.Mos(devices[name]) for name in ("xmap", "xman", "xholdp/xmt", "xholdn/xmt")]
    order = [device.device["name"] for device in layout.common_centroid(mos)]
    assert order == ["xmap", "xman", "xholdn/xmt", "xholdp/xmt"]
