"""Drawing primitives and devices"""

import pytest

from malift import tech
from malift.devices import draw_mos, finger_extents
from malift.draw import Drawing


def pieces(drawing, layer):
    return drawing.region(layer).merged().count()


@pytest.mark.parametrize("oxide, polarity", [("lv", "n"), ("lv", "p"), ("hv", "n"), ("hv", "p")])
def test_gate_length_at_and_below_the_minimum(oxide, polarity):
    least = tech.MIN_L[(oxide, polarity)]
    activ, poly = finger_extents(oxide, polarity, 1.0, least)
    assert activ >= 0.23 - 1e-9 and poly >= tech.POLY_EXT - 1e-9
    with pytest.raises(ValueError, match="below the kit's minimum"):
        finger_extents(oxide, polarity, 1.0, least - 0.005)


def test_finger_too_narrow_for_a_contact():
    drawing = Drawing("narrow")
    draw_mos(drawing, "lv", "n", 0, 0, 0.30, 0.13, 1)
    with pytest.raises(ValueError, match="no contact fits"):
        draw_mos(Drawing("narrower"), "lv", "n", 0, 0, 0.295, 0.13, 1)


def test_columns_alternate_and_share_activ():
    drawing = Drawing("fingers")
    device = draw_mos(drawing, "hv", "n", 1.0, 0.5, 0.675, 0.45, 4)
    assert len(device.columns) == 5 and len(device.gates) == 4
    assert pieces(drawing, "Activ") == 1
    assert pieces(drawing, "GatPoly") == 4
    gaps = [b[0] - a[1] for a, b in zip(device.gates, device.gates[1:])]
    assert min(gaps) >= tech.GATE_SPACE["hv"] - 1e-9


@pytest.mark.parametrize("gap, merged", [(0.175, True), (0.18, False), (0.185, False)])
def test_close_notches_only_below_the_spacing(gap, merged):
    drawing = Drawing("notch")
    drawing.rect("Metal1", 0, 0, 1, 0.3)
    drawing.rect("Metal1", 1 + gap, 0, 2, 0.3)
    drawing.close_notches("Metal1", tech.M1_SPACE)
    assert pieces(drawing, "Metal1") == (1 if merged else 2)


def test_close_notches_keeps_shapes_rectilinear():
    drawing = Drawing("steps")
    drawing.rect("Metal1", 0, 0, 0.16, 1.0)
    drawing.rect("Metal1", 0.0, 1.1, 0.3, 1.4)
    drawing.close_notches("Metal1", tech.M1_SPACE)
    region = drawing.region("Metal1")
    assert region.count() == 1
    for polygon in region.each():
        assert polygon.is_box() or all(edge.dx() == 0 or edge.dy() == 0 for edge in polygon.each_edge())


def test_empty_rectangle_fails():
    with pytest.raises(ValueError, match="empty"):
        Drawing("empty").rect("Metal1", 0, 0, 0, 1)
