"""Node diffusion spacing tests"""

import math

import klayout.db as db
import pytest

from malift import tech
from malift.draw import SpacingError, diffusion_spacing, net_diffusions

CELL = "spacing"


def dbu(value):
    return round(value / tech.DBU)


def write_gds(path, shapes):
    """shapes: (layer, (x0, y0, x1, y1)) in um."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(CELL)
    for layer, box in shapes:
        top.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Box(*(dbu(v) for v in box)))
    layout.write(str(path))
    return path


def activ(x0, x1, y0=0.0, y1=1.0):
    return ("Activ", (x0, y0, x1, y1))


def stack_on(x, y, layers):
    """A 0.19 um cut and 0.4 um metal pads at x, y on each named layer."""
    shapes = []
    for layer in layers:
        size = 0.16 if layer == "Cont" else 0.19 if layer.startswith("Via") else 0.40
        shapes.append((layer, (x - size / 2, y - size / 2, x + size / 2, y + size / 2)))
    return shapes


def test_two_nets_apart(tmp_path):
    print("two diffusions 2 um apart")
    gds = write_gds(tmp_path / "a.gds", [activ(0, 1), activ(3, 4)])
    distance, a, b = diffusion_spacing(gds, CELL, {"a": (0.5, 0.5)}, {"b": (3.5, 0.5)})
    assert distance == pytest.approx(2.0) and (a, b) == ("a", "b")


def test_just_apart_and_touching(tmp_path):
    print("diffusions 1 nm apart, then touching")
    gds = write_gds(tmp_path / "near.gds", [activ(0, 1), activ(1.001, 2)])
    assert diffusion_spacing(gds, CELL, {"a": (0.5, 0.5)}, {"b": (1.5, 0.5)})[0] == pytest.approx(0.001)
    gds = write_gds(tmp_path / "touch.gds", [activ(0, 1), activ(1.0, 2)])
    with pytest.raises(SpacingError, match="one net"):
        diffusion_spacing(gds, CELL, {"a": (0.5, 0.5)}, {"b": (1.5, 0.5)})


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_least_of_unequal_distances(tmp_path, order):
    print(f"two slave nets at 1.5 and 2.0 um, {order}")
    far, near = activ(3, 4), activ(2.5, 2.8)
    shapes = [activ(0, 1), near, far] if order == "near first" else [activ(0, 1), far, near]
    gds = write_gds(tmp_path / "b.gds", shapes)
    second = {"near": (2.6, 0.5), "far": (3.5, 0.5)}
    if order == "far first":
        second = {"far": (3.5, 0.5), "near": (2.6, 0.5)}
    distance, a, b = diffusion_spacing(gds, CELL, {"a": (0.5, 0.5)}, second)
    assert (distance, b) == (pytest.approx(1.5), "near")


@pytest.mark.parametrize("order", ["a first", "b first"])
def test_least_over_both_groups(tmp_path, order):
    print(f"two master nets at 3.0 and 1.0 um from one slave net, {order}")
    shapes = [activ(0, 1), activ(2, 3), activ(4, 5)]
    gds = write_gds(tmp_path / "c.gds", shapes)
    first = {"a": (0.5, 0.5), "b": (2.5, 0.5)}
    if order == "b first":
        first = {"b": (2.5, 0.5), "a": (0.5, 0.5)}
    distance, a, b = diffusion_spacing(gds, CELL, first, {"s": (4.5, 0.5)})
    assert (distance, a) == (pytest.approx(1.0), "b")


def test_diagonal_distance_is_not_rounded(tmp_path):
    print("corner to corner")
    gds = write_gds(tmp_path / "d.gds", [activ(0, 1), activ(2, 3, 2.0, 3.0)])
    assert diffusion_spacing(gds, CELL, {"a": (0.5, 0.5)}, {"b": (2.5, 2.5)})[0] == pytest.approx(math.sqrt(2), abs=1e-9)


@pytest.mark.parametrize("layers", [
    ["Cont", "Metal1"],
    ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"],
])
def test_net_follows_the_wiring(tmp_path, layers):
    print(f"a second piece of the master net, joined on {layers[-1]}, lies nearer")
    shapes = [activ(0, 1), activ(6, 7), activ(8, 9)]
    shapes += stack_on(0.5, 0.5, layers) + stack_on(6.5, 0.5, layers)
    shapes.append((layers[-1], (0.3, 0.3, 6.7, 0.7)))
    gds = write_gds(tmp_path / "e.gds", shapes)
    distance, a, b = diffusion_spacing(gds, CELL, {"a": (0.2, 0.9)}, {"b": (8.5, 0.5)})
    assert distance == pytest.approx(1.0)


def test_gate_splits_the_diffusion(tmp_path):
    print("the far side of a gate is another net")
    shapes = [activ(0, 3), ("GatPoly", (1.0, -0.2, 1.5, 1.2)), activ(4, 5)]
    gds = write_gds(tmp_path / "f.gds", shapes)
    regions, unit = net_diffusions(gds, CELL, {"a": (0.5, 0.5)})
    assert regions["a"].bbox().right * unit == pytest.approx(1.0)
    assert diffusion_spacing(gds, CELL, {"a": (0.5, 0.5)}, {"b": (4.5, 0.5)})[0] == pytest.approx(3.0)


def test_probe_off_diffusion_fails(tmp_path):
    gds = write_gds(tmp_path / "g.gds", [activ(0, 1), activ(3, 4)])
    with pytest.raises(SpacingError, match="no source or drain diffusion"):
        diffusion_spacing(gds, CELL, {"a": (1.5, 0.5)}, {"b": (3.5, 0.5)})


def test_probe_on_a_gate_fails(tmp_path):
    gds = write_gds(tmp_path / "h.gds", [activ(0, 3), ("GatPoly", (1.0, -0.2, 1.5, 1.2)), activ(4, 5)])
    with pytest.raises(SpacingError, match="no source or drain diffusion"):
        diffusion_spacing(gds, CELL, {"a": (1.2, 0.5)}, {"b": (4.5, 0.5)})


def test_one_net_in_both_groups_fails(tmp_path):
    gds = write_gds(tmp_path / "i.gds", [activ(0, 3)])
    with pytest.raises(SpacingError, match="one net"):
        diffusion_spacing(gds, CELL, {"a": (0.5, 0.5)}, {"b": (2.5, 0.5)})


def test_empty_group_fails(tmp_path):
    gds = write_gds(tmp_path / "j.gds", [activ(0, 1)])
    with pytest.raises(SpacingError, match="at least one"):
        diffusion_spacing(gds, CELL, {"a": (0.5, 0.5)}, {})


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpacingError, match="not found"):
        diffusion_spacing(tmp_path / "none.gds", CELL, {"a": (0, 0)}, {"b": (1, 1)})


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a GDS stream")
    with pytest.raises(SpacingError, match="cannot read"):
        diffusion_spacing(path, CELL, {"a": (0, 0)}, {"b": (1, 1)})


def test_missing_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "k.gds", [activ(0, 1)])
    with pytest.raises(SpacingError, match="no cell named other"):
        diffusion_spacing(gds, "other", {"a": (0.5, 0.5)}, {"b": (1.5, 0.5)})
