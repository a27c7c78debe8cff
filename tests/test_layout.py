"""Layout practice checks

Short drawings with a known answer for the cut count check and the gate
contacts of layout/devices.py.
"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from devices import Canvas, Row, check_cuts  # noqa: E402


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, "test")


def test_lone_via2_refused():
    c = canvas()
    c.cut_array("via2", 0.0, 0.0, 1, 1)
    with pytest.raises(ValueError, match="1 via2 with fewer than 2 cuts"):
        check_cuts(c.layout, c.cell)


def test_two_cuts_pass_and_far_cuts_do_not():
    c = canvas()
    c.cut_array("via2", 0.0, 0.0, 1, 2)
    c.cut_array("via3", 5.0, 0.0, 2, 2)
    c.cut_array("via4", 10.0, 0.0, 2, 1)
    check_cuts(c.layout, c.cell)
    # Two single cuts 1 um apart are two vias, not one
    c.cut_array("via3", 20.0, 0.0, 1, 1)
    c.cut_array("via3", 21.0, 0.0, 1, 1)
    with pytest.raises(ValueError, match="2 via3 with fewer than 2 cuts"):
        check_cuts(c.layout, c.cell)


def test_lone_via4_refused():
    c = canvas()
    c.cut_array("via4", 0.0, 0.0, 1, 1)
    c.cut_array("via2", 5.0, 0.0, 2, 2)
    with pytest.raises(ValueError, match="1 via4"):
        check_cuts(c.layout, c.cell)


def test_lone_cut_inside_mim_passes():
    c = canvas()
    c.box("capm", 0.0, 0.0, 10.0, 10.0)
    c.cut_array("via3", 5.0, 5.0, 1, 1)
    check_cuts(c.layout, c.cell)
    c.cut_array("via3", 15.0, 5.0, 1, 1)
    with pytest.raises(ValueError, match="1 via3"):
        check_cuts(c.layout, c.cell)


def test_cell_without_cuts_refused():
    c = canvas()
    c.box("m3", 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(ValueError, match="nothing to count"):
        check_cuts(c.layout, c.cell)


def both_end_row(both_ends):
    c = canvas()
    # Dummy, two fingers of a, two of b, dummy
    regions = ["s", "s", "d", "s", "d", "s", "s"]
    gates = ["s", "a", "a", "b", "b", "s"]
    sides = ["top", "top", "top", "bottom", "bottom", "top"]
    return c, Row(c, "n", 0.0, 0.0, 10.0, regions, gates, sides, [None] * 7, both_ends)


def test_both_ends_give_each_net_a_near_and_a_far_bar():
    c, row = both_end_row(True)
    bars = {(side, band): net for side, band, net, *_ in row.bars()}
    assert bars == {("top", "near"): "a", ("top", "far"): "b",
                    ("bottom", "near"): "b", ("bottom", "far"): "a"}
    # Each working finger has two poly contacts, each dummy one
    licon = db.Region(c.cell.begin_shapes_rec(c.index["licon"]))
    poly = db.Region(c.cell.begin_shapes_rec(c.index["poly"]))
    assert licon.interacting(poly).count() == 4 * 2 + 2


def test_one_end_gives_each_net_one_bar():
    c, row = both_end_row(False)
    bars = {(side, band): net for side, band, net, *_ in row.bars()}
    assert bars == {("top", "near"): "a", ("bottom", "near"): "b"}
    licon = db.Region(c.cell.begin_shapes_rec(c.index["licon"]))
    poly = db.Region(c.cell.begin_shapes_rec(c.index["poly"]))
    assert licon.interacting(poly).count() == 4 + 2


def tied_row(tie):
    c = canvas()
    # Rail, dummy, s, four fingers of g, s, dummy, rail
    regions = ["VSS", "s", "d", "s", "d", "s", "VSS"] if tie else ["s", "s", "d", "s", "d", "s", "s"]
    gates = ["VSS"] + ["g"] * 4 + ["VSS"] if tie else ["s"] + ["g"] * 4 + ["s"]
    routes = [None, "up", "down", "up", "down", "up", None]
    return c, Row(c, "n", 0.0, 0.0, 5.0, regions, gates, ["top"] * 6, routes, tie=tie)


def test_held_off_dummies_keep_their_strips_apart():
    for tie in (None, "VSS"):
        c, row = tied_row(tie)
        assert row.dummy(0) and row.dummy(len(row.gates) - 1)
        assert [net for side, band, net, *_ in row.bars()] == ["g"]
        # A shorted dummy joins its two strips on second metal, a held-off one does not
        m2 = db.Region(c.cell.begin_shapes_rec(c.index["m2"])).merged()
        joined = m2.interacting(db.Region(db.DBox(row.strip_x[0] - 0.01, 0, row.strip_x[0] + 0.01, 5.0)
                                          .to_itype(c.layout.dbu)))
        spans = joined.bbox().to_dtype(c.layout.dbu)
        assert (spans.right > row.strip_x[1]) == (tie is None)
