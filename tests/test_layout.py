"""The layout script's schematic reader, resistor segments and pairing, and the reach of the drawn
core's substrate ties."""

import importlib.util
import math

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


# The kit's latch-up rule LU.b: every part of N+ active outside an nwell lies within 20 um of a p+
# substrate tie. The kit's KLayout deck flags an N+ shape only when no tie's 20 um reaches any of it,
# so a long device or dummy that a tie reaches at one end passes there; this measures every part.
LU_B_REACH_UM = 20.0


def far_from_substrate_ties(script, cell, reach_um=LU_B_REACH_UM):
    """The parts of N+ active outside NWell that lie farther than reach_um from every p+ tie, as a
    Region, with the layers that the layout script draws. The reach is a 64-sided polygon inside the
    circle, so it errs on the short side."""
    db = script.db
    layout = cell.layout()

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    activ, psd, nwell = region(script.ACTIV), region(script.PSD), region(script.NWELL)
    pwell = db.Region(cell.bbox().enlarged(1000, 1000)) - nwell
    n_active = (activ - psd) & pwell
    ties = activ & psd & pwell
    radius = reach_um / layout.dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(math.pi * k / 32)), round(radius * math.sin(math.pi * k / 32)))
                       for k in range(64)])
    return n_active - ties.minkowski_sum(disc)


def test_substrate_tie_reach_on_a_drawn_case(layout):
    # a 36 um strip of N+ active with a p+ tie at its left end, then with one at each end
    board = layout.db.Layout()
    board.dbu = 1 / layout.UM
    cell = board.create_cell("case")
    layout.rect(cell, layout.ACTIV, 0.0, 0.0, 36.0, 0.5)
    layout.rect(cell, layout.ACTIV, -2.0, 0.0, -1.0, 0.5)
    layout.rect(cell, layout.PSD, -2.2, -0.2, -0.8, 0.7)
    far = far_from_substrate_ties(layout, cell)
    assert far.count() == 1
    assert far.bbox().left == pytest.approx(19.0 * layout.UM, abs=0.05 * layout.UM)
    assert far.bbox().right == 36 * layout.UM
    layout.rect(cell, layout.ACTIV, 37.0, 0.0, 38.0, 0.5)
    layout.rect(cell, layout.PSD, 36.8, -0.2, 38.2, 0.7)
    assert far_from_substrate_ties(layout, cell).is_empty()
    # inside an nwell the strip is a well tie's business, not a substrate tie's
    layout.rect(cell, layout.ACTIV, 0.0, 10.0, 60.0, 10.5)
    layout.rect(cell, layout.NWELL, -1.0, 9.0, 61.0, 11.5)
    assert far_from_substrate_ties(layout, cell).is_empty()


def test_substrate_ties_reach_every_part_of_the_core(layout, root, tmp_path):
    layout.main(str(tmp_path), str(root / "cells" / "filter_core.spice"))
    board = layout.db.Layout()
    board.read(str(tmp_path / "filter_core.gds"))
    far = far_from_substrate_ties(layout, board.top_cell())
    places = [f"({box.left * board.dbu:.2f}, {box.bottom * board.dbu:.2f})" for box in (p.bbox() for p in far.each())]
    assert far.is_empty(), f"N+ active farther than {LU_B_REACH_UM} um from a substrate tie at {', '.join(places)}"
