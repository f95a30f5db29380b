"""Template check tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from malift import tech, template, templatecheck
from malift.cells import ma_lsdvf4_1, ma_tapdh

ROOT = Path(__file__).resolve().parents[1]
CELL = "ma_t"
W = 9.60


def cont(x, y, size=tech.CONT):
    return ("Cont", (x - size / 2, y - size / 2, x + size / 2, y + size / 2))


# a cell that meets every item, in um: tie contacts at the first and last
# positions of the grid, a 1.2 V NWell 0.24 um past the left side, a 3.3 V
# island 1.80 um from it and 2.04 um from the right side, ThickGateOx 0.43 um
# from the right side and thick N+Activ 0.86 um from it inside the band
BASE = {
    "outline": ("prBoundary", (0, 0, W, 7.56)),
    "vss_low": ("Metal1", (0, -0.22, W, 0.22)),
    "vss_high": ("Metal1", (0, 7.34, W, 7.78)),
    "vdd": ("Metal1", (0, 3.56, W, 4.00)),
    "rail_strip": ("Metal1", (1.00, 0.22, 1.20, 1.00)),
    "strap": ("Metal3", (0, 5.51, W, 6.01)),
    "tie_low": ("Activ", (0, -0.15, W, 0.15)),
    "tie_high": ("Activ", (0, 7.41, W, 7.71)),
    "tie_psd_low": ("pSD", (-0.07, -0.18, W + 0.07, 0.18)),
    "tie_psd_high": ("pSD", (-0.07, 7.38, W + 0.07, 7.74)),
    "cont_low": cont(0.24, 0.0),
    "cont_high": cont(W - 0.24, 7.56),
    "cont_nwell": cont(0.72, 3.78),
    "nwell_1v2": ("NWell", (-0.24, 1.75, 2.00, 5.81)),
    "island": ("NWell", (3.80, 2.00, W - 2.04, 5.50)),
    "tgo": ("ThickGateOx", (3.00, 0.43, W - 0.43, 7.13)),
    "pmos_activ": ("Activ", (4.50, 2.80, 5.50, 3.20)),
    "pmos_gate": ("GatPoly", (4.90, 2.60, 5.30, 3.40)),
    "pmos_psd": ("pSD", (4.00, 2.50, 6.00, 3.50)),
    "thick_n": ("Activ", (W - 1.86, 0.74, W - 0.86, 1.34)),
}
LABELS = {
    "vss_low": ("Metal1.text", "VSS", W / 2, 0),
    "vss_high": ("Metal1.text", "VSS", W / 2, 7.56),
    "vdd": ("Metal1.text", "VDD", W / 2, 3.78),
    "vddh": ("Metal3.text", "VDDH", W / 2, 5.76),
}


def dbu(value):
    return round(value / tech.DBU)


def write_gds(path, shapes, labels, reverse=False):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(CELL)
    step = -1 if reverse else 1
    for layer, box in list(shapes.values())[::step]:
        if len(box) == 4:
            shape = db.Box(*(dbu(v) for v in box))
        else:
            shape = db.Polygon([db.Point(dbu(x), dbu(y)) for x, y in box])
        top.shapes(layout.layer(*tech.LAYERS[layer])).insert(shape)
    for layer, text, x, y in list(labels.values())[::step]:
        top.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))
    layout.write(str(path))
    return path


def run(tmp_path, change=None, drop=(), add=None, labels=None, reverse=False):
    shapes = dict(BASE)
    shapes.update(change or {})
    shapes.update(add or {})
    for key in drop:
        shapes.pop(key)
    texts = dict(LABELS) if labels is None else labels
    gds = write_gds(tmp_path / f"{CELL}.gds", shapes, texts, reverse)
    items = templatecheck.check(gds, CELL)
    for item in items:
        print(item.line(CELL))
    return {item.name: item for item in items}


def misses(items):
    return sorted(name for name, item in items.items() if not item.passed)


def only_miss(items, name, *numbers):
    assert misses(items) == [name]
    for number in numbers:
        assert number in items[name].text


# the passing cell

@pytest.mark.parametrize("reverse", [False, True])
def test_base_cell_passes(tmp_path, reverse):
    print("checking the cell at every limit")
    items = run(tmp_path, reverse=reverse)
    assert misses(items) == []
    assert len(items) == 13


# outline

def test_outline_height_just_short_fails(tmp_path):
    items = run(tmp_path, change={"outline": ("prBoundary", (0, 0, W, 7.555))})
    assert misses(items) == ["outline"]
    assert "7.555" in items["outline"].text and "7.56" in items["outline"].text


def test_outline_height_just_tall_fails(tmp_path):
    items = run(tmp_path, change={"outline": ("prBoundary", (0, 0, W, 7.565))})
    assert misses(items) == ["outline"]
    assert "7.565" in items["outline"].text and "7.56" in items["outline"].text


@pytest.mark.parametrize("width", [W + 0.005, W - 0.005])
def test_outline_width_off_the_site_fails(tmp_path, width):
    items = run(tmp_path, change={"outline": ("prBoundary", (0, 0, width, 7.56))})
    assert "outline" in misses(items)
    assert "a multiple of 0.48" in items["outline"].text


def test_missing_outline_fails(tmp_path):
    items = run(tmp_path, drop=["outline"])
    assert misses(items) == ["other items", "outline"]


def test_outline_off_the_origin_fails(tmp_path):
    items = run(tmp_path, change={"outline": ("prBoundary", (0.005, 0, W + 0.005, 7.56))})
    assert misses(items) == ["other items", "outline"]


@pytest.mark.parametrize("dx, dy", [(-0.005, 0), (0, 0.005), (0, -0.005)])
def test_outline_off_the_origin_either_way_fails(tmp_path, dx, dy):
    items = run(tmp_path, change={"outline": ("prBoundary", (dx, dy, W + dx, 7.56 + dy))})
    assert misses(items) == ["other items", "outline"]
    assert f"{dx:.3f}, {dy:.3f} um, not at the origin" in items["outline"].text


# rails and labels

@pytest.mark.parametrize("key, name, box", [
    ("vss_low", "VSS rail (bottom)", (0, -0.22, W, 0.215)),
    ("vss_low", "VSS rail (bottom)", (0, -0.22, W, 0.225)),
    ("vss_high", "VSS rail (top)", (0, 7.345, W, 7.78)),
    ("vss_high", "VSS rail (top)", (0, 7.335, W, 7.78)),
    ("vdd", "VDD rail", (0, 3.565, W, 4.00)),
    ("vdd", "VDD rail", (0, 3.56, W, 4.005)),
    ("vdd", "VDD rail", (0, 3.56, W - 0.005, 4.00)),
    ("vdd", "VDD rail", (0.005, 3.56, W, 4.00)),
])
def test_rail_just_off_fails(tmp_path, key, name, box):
    items = run(tmp_path, change={key: ("Metal1", box)})
    assert misses(items) == [name]
    assert "the template row" in items[name].text


def test_missing_vdd_label_fails(tmp_path):
    labels = dict(LABELS)
    labels.pop("vdd")
    items = run(tmp_path, labels=labels)
    only_miss(items, "VDD rail", "no VDD label", "\"labels\"")


def test_vdd_label_off_the_rail_fails(tmp_path):
    labels = dict(LABELS)
    labels["vdd"] = ("Metal1.text", "VDD", W / 2, 4.005)
    items = run(tmp_path, labels=labels)
    only_miss(items, "VDD rail", "no VDD label")


def test_vdd_label_on_the_pin_layer_only_fails(tmp_path):
    labels = dict(LABELS)
    labels["vdd"] = ("Metal1.pin", "VDD", W / 2, 3.78)
    items = run(tmp_path, labels=labels)
    only_miss(items, "VDD rail", "no VDD label")


def test_rail_with_a_second_net_fails(tmp_path):
    labels = dict(LABELS)
    labels["extra"] = ("Metal1.text", "VDD", 1.0, 0.0)
    items = run(tmp_path, labels=labels)
    only_miss(items, "VSS rail (bottom)", "VDD, VSS")


# VDDH strap

@pytest.mark.parametrize("box", [(0, 5.515, W, 6.01), (0, 5.51, W, 6.005), (0, 5.515, W, 6.015),
                                 (0, 5.51, W - 0.005, 6.01)])
def test_strap_just_off_fails(tmp_path, box):
    items = run(tmp_path, change={"strap": ("Metal3", box)})
    only_miss(items, "VDDH strap", "5.510 to 6.010")


def test_cell_without_vddh_needs_no_strap(tmp_path):
    labels = dict(LABELS)
    labels.pop("vddh")
    items = run(tmp_path, drop=["strap"], labels=labels)
    assert misses(items) == []


def test_vddh_label_without_strap_fails(tmp_path):
    items = run(tmp_path, drop=["strap"])
    only_miss(items, "VDDH strap", "no Metal3")


def test_vddh_label_on_metal2_still_asks_for_the_strap(tmp_path):
    labels = dict(LABELS)
    labels["vddh"] = ("Metal2.text", "VDDH", W / 2, 5.76)
    items = run(tmp_path, labels=labels)
    only_miss(items, "VDDH strap", "no VDDH label (Metal3")


# substrate ties

@pytest.mark.parametrize("key, name, box", [
    ("tie_low", "substrate tie (bottom)", (0, -0.15, W, 0.145)),
    ("tie_low", "substrate tie (bottom)", (0, -0.15, W, 0.155)),
    ("tie_high", "substrate tie (top)", (0, 7.405, W, 7.71)),
    ("tie_low", "substrate tie (bottom)", (0.005, -0.15, W, 0.15)),
])
def test_tie_activ_just_off_fails(tmp_path, key, name, box):
    items = run(tmp_path, change={key: ("Activ", box)})
    only_miss(items, name, "\"substrate ties\"")


@pytest.mark.parametrize("box", [(-0.065, -0.18, W + 0.07, 0.18), (-0.07, -0.18, W + 0.065, 0.18),
                                 (-0.07, -0.175, W + 0.07, 0.18), (-0.07, -0.18, W + 0.07, 0.175)])
def test_tie_psd_just_short_fails(tmp_path, box):
    items = run(tmp_path, change={"tie_psd_low": ("pSD", box)})
    only_miss(items, "substrate tie (bottom)", "\"substrate tie pSD\"")


def test_tie_psd_past_the_limit_passes(tmp_path):
    items = run(tmp_path, change={"tie_psd_high": ("pSD", (-0.10, 7.37, W + 0.10, 7.75))})
    assert misses(items) == []


# tie contacts

@pytest.mark.parametrize("key, x, y", [
    ("cont_low", 0.245, 0.0), ("cont_low", 0.235, 0.0), ("cont_low", 0.48, 0.0),
    ("cont_high", W - 0.235, 7.56), ("cont_high", W - 0.245, 7.56),
    ("cont_nwell", 0.725, 3.78), ("cont_nwell", 0.715, 3.78), ("cont_nwell", 0.96, 3.78),
])
def test_tie_contact_off_the_grid_fails(tmp_path, key, x, y):
    items = run(tmp_path, change={key: cont(x, y)})
    only_miss(items, "tie contacts", f"x {x:.3f}", "\"tie contacts\" asks", "0.24 + k * 0.48")


@pytest.mark.parametrize("key, x, y", [
    ("cont_low", 0.24, 0.005), ("cont_low", 0.24, -0.005),
    ("cont_high", W - 0.24, 7.565), ("cont_high", W - 0.24, 7.555),
    ("cont_nwell", 0.72, 3.785), ("cont_nwell", 0.72, 3.775),
])
def test_tie_contact_off_the_centre_line_fails(tmp_path, key, x, y):
    items = run(tmp_path, change={key: cont(x, y)})
    only_miss(items, "tie contacts", f"y {y:.3f}", "\"tie contacts\" asks")


@pytest.mark.parametrize("y, judged", [
    (0.15, True), (0.155, False), (-0.15, True), (-0.155, False),
    (7.41, True), (7.405, False), (7.71, True), (7.715, False),
    (3.63, True), (3.625, False), (3.93, True), (3.935, False),
])
def test_contact_at_the_band_edge(tmp_path, y, judged):
    # an off-grid contact is judged only while its centre lies in a band
    items = run(tmp_path, add={"cont_extra": cont(0.48, y)})
    if judged:
        only_miss(items, "tie contacts", f"x 0.480, y {y:.3f}")
    else:
        assert misses(items) == []


def test_wide_tie_columns_of_ma_tapdh_are_outside_the_bands(tmp_path):
    # ma_tapdh's wide ties add contacts at x 0.48 on rows 0.34 um from the rail centres
    rows = [0.34, 0.68, 7.22, 6.88, 3.44, 4.12, 3.10, 4.46]
    items = run(tmp_path, add={f"cont_{k}": cont(0.48, y) for k, y in enumerate(rows)})
    assert misses(items) == []


@pytest.mark.parametrize("key", ["cont_low", "cont_high"])
def test_substrate_tie_without_contact_fails(tmp_path, key):
    items = run(tmp_path, drop=[key])
    label = "bottom" if key == "cont_low" else "top"
    only_miss(items, "tie contacts", f"no contact in the {label} substrate tie")


def test_nwell_tie_may_have_no_contact(tmp_path):
    items = run(tmp_path, drop=["cont_nwell"])
    assert misses(items) == []
    assert "0 in the 1.2 V NWell tie" in items["tie contacts"].text


@pytest.mark.parametrize("x", [-0.24, W + 0.24])
def test_tie_contact_outside_the_outline_fails(tmp_path, x):
    items = run(tmp_path, add={"cont_out": cont(x, 0.0)})
    only_miss(items, "tie contacts", f"x {x:.3f}", "inside the outline")


def test_tie_contact_pair_centred_on_the_grid_fails(tmp_path):
    # two overlapping contacts whose union is centred on the grid are judged one by one
    items = run(tmp_path, add={"cont_left": cont(0.68, 0.0), "cont_right": cont(0.76, 0.0)})
    only_miss(items, "tie contacts", "x 0.680", "x 0.760")


def test_odd_sized_tie_contact_fails(tmp_path):
    # 0.161 um wide, centred at x 0.2405: the centre must not round onto the grid
    items = run(tmp_path, change={"cont_low": ("Cont", (0.16, -0.08, 0.321, 0.08))})
    only_miss(items, "tie contacts", "x 0.2405")


def test_tie_contact_not_a_rectangle_fails(tmp_path):
    shape = ("Cont", [(0.16, -0.08), (0.32, -0.08), (0.32, 0.08), (0.24, 0.08), (0.24, 0.0), (0.16, 0.0)])
    items = run(tmp_path, change={"cont_low": shape})
    only_miss(items, "tie contacts", "not a rectangle")


@pytest.mark.parametrize("reverse", [False, True])
def test_every_off_contact_is_reported(tmp_path, reverse):
    items = run(tmp_path, add={"cont_a": cont(1.21, 0.0), "cont_b": cont(2.16, 7.57), "cont_c": cont(3.12, 3.78),
                               "cont_d": cont(4.09, 0.0)}, reverse=reverse)
    only_miss(items, "tie contacts", "x 1.210, y 0.000", "x 4.090, y 0.000", "x 2.160, y 7.570")
    assert "and 1 more" not in items["tie contacts"].text


def test_many_off_contacts_are_counted(tmp_path):
    items = run(tmp_path, add={f"cont_{k}": cont(0.48 + k * 0.48, 0.0) for k in range(5)})
    only_miss(items, "tie contacts", "x 0.480", "x 0.960", "x 1.440", "and 2 more")


def test_empty_tie_and_off_contact_are_both_reported(tmp_path):
    items = run(tmp_path, drop=["cont_low"], change={"cont_high": cont(W - 0.235, 7.56)})
    only_miss(items, "tie contacts", "no contact in the bottom substrate tie", "x 9.365, y 7.560")


def test_no_contact_layer_fails(tmp_path):
    items = run(tmp_path, drop=["cont_low", "cont_high", "cont_nwell"])
    only_miss(items, "tie contacts", "no contact in the bottom substrate tie or the top substrate tie")


# 1.2 V NWell

@pytest.mark.parametrize("bottom, top", [(1.745, 5.81), (1.755, 5.81), (1.75, 5.805), (1.75, 5.815)])
def test_nwell_1v2_off_in_y_fails(tmp_path, bottom, top):
    items = run(tmp_path, change={"nwell_1v2": ("NWell", (-0.24, bottom, 2.00, top))})
    only_miss(items, "1.2 V NWell", f"y {bottom:.3f} to {top:.3f}", "\"1.2 V NWell\" asks y 1.750 to 5.810")


@pytest.mark.parametrize("left, passed", [
    (-0.245, False), (-0.24, True), (-0.235, False), (0.0, False), (0.855, False), (0.86, True), (0.10, False),
])
def test_nwell_1v2_left_edge(tmp_path, left, passed):
    items = run(tmp_path, change={"nwell_1v2": ("NWell", (left, 1.75, 2.00, 5.81))})
    if passed:
        assert misses(items) == []
    else:
        only_miss(items, "1.2 V NWell", "left side", "\"1.2 V NWell\" asks 0.24 um past it")


@pytest.mark.parametrize("right, passed", [
    (W + 0.245, False), (W + 0.24, True), (W + 0.235, False), (W, False), (W - 0.855, False), (W - 0.86, True),
])
def test_nwell_1v2_right_edge(tmp_path, right, passed):
    items = run(tmp_path, drop=["island"], change={"nwell_1v2": ("NWell", (W - 2.50, 1.75, right, 5.81))})
    if passed:
        assert misses(items) == []
    else:
        only_miss(items, "1.2 V NWell", "right side", "\"1.2 V NWell\" asks 0.24 um past it")


@pytest.mark.parametrize("box, found", [((-0.34, 1.75, 1.90, 5.81), "0.340 um past the left side"),
                                        ((-0.24, 1.85, 2.00, 5.91), "y 1.850 to 5.910")])
def test_nwell_1v2_moved_by_a_tenth_fails(tmp_path, box, found):
    items = run(tmp_path, change={"nwell_1v2": ("NWell", box)})
    only_miss(items, "1.2 V NWell", found)


def test_nwell_1v2_past_both_sides_passes(tmp_path):
    items = run(tmp_path, drop=["island", "tgo", "thick_n"], change={"nwell_1v2": ("NWell", (-0.24, 1.75, W + 0.24, 5.81))})
    assert misses(items) == []
    assert items["1.2 V NWell"].text == "NWell at x -0.240 to 9.840 um, y 1.750 to 5.810 um"


def test_nwell_1v2_not_a_rectangle_fails(tmp_path):
    items = run(tmp_path, add={"nwell_step": ("NWell", (0.50, 5.00, 1.00, 6.00))})
    only_miss(items, "1.2 V NWell", "not a rectangle")


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("left_bottom, right_bottom", [(1.75, 1.745), (1.745, 1.75)])
def test_every_1v2_nwell_is_judged(tmp_path, left_bottom, right_bottom, reverse):
    # a narrower island leaves room for a second 1.2 V NWell 1.80 um to its right
    items = run(tmp_path, change={"nwell_1v2": ("NWell", (-0.24, left_bottom, 2.00, 5.81)),
                                  "island": ("NWell", (3.80, 2.00, 5.00, 5.50))},
                add={"nwell_right": ("NWell", (6.80, right_bottom, W + 0.24, 5.81))}, reverse=reverse)
    wrong = "x -0.240 to 2.000" if left_bottom != 1.75 else "x 6.800 to 9.840"
    only_miss(items, "1.2 V NWell", f"{wrong} um, y 1.745")
    assert items["1.2 V NWell"].text.count("NWell at") == 1


def test_cell_without_1v2_nwell_passes(tmp_path):
    items = run(tmp_path, drop=["nwell_1v2"])
    assert misses(items) == []
    assert items["1.2 V NWell"].text == "no 1.2 V NWell"


# ThickGateOx side margin

@pytest.mark.parametrize("box", [(3.00, 0.43, W - 0.425, 7.13), (0.425, 0.43, 2.0, 7.13)])
def test_tgo_just_past_the_margin_fails(tmp_path, box):
    items = run(tmp_path, add={"tgo_extra": ("ThickGateOx", box)})
    only_miss(items, "ThickGateOx side margin", "0.425", "0.43")


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("left, right", [(0.425, 0.50), (0.50, 0.425)])
def test_tgo_least_side_is_judged(tmp_path, left, right, reverse):
    items = run(tmp_path, change={"tgo": ("ThickGateOx", (left, 0.43, 2.5, 7.13))},
                add={"tgo_right": ("ThickGateOx", (3.00, 0.43, W - right, 7.13))}, reverse=reverse)
    only_miss(items, "ThickGateOx side margin", f"{left:.3f} um from the left", f"{right:.3f} um from the right")


def test_tgo_at_the_margin_on_both_sides_passes(tmp_path):
    items = run(tmp_path, change={"tgo": ("ThickGateOx", (0.43, 0.43, W - 0.43, 7.13))})
    assert items["ThickGateOx side margin"].passed


# thick N+Activ side margin

def test_thick_nactiv_just_past_the_margin_fails(tmp_path):
    items = run(tmp_path, change={"thick_n": ("Activ", (W - 1.855, 0.74, W - 0.855, 1.34))})
    only_miss(items, "thick N+Activ side margin", "0.855", "0.86")


def test_thick_nactiv_outside_the_band_passes(tmp_path):
    items = run(tmp_path, change={"thick_n": ("Activ", (W - 1.855, 0.74, W - 0.855, 1.10))})
    assert misses(items) == []


@pytest.mark.parametrize("bottom, top", [(0.74, 1.135), (6.425, 6.80)])
def test_thick_nactiv_just_into_the_band_fails(tmp_path, bottom, top):
    items = run(tmp_path, change={"thick_n": ("Activ", (W - 1.855, bottom, W - 0.855, top))})
    only_miss(items, "thick N+Activ side margin", "0.855")


@pytest.mark.parametrize("bottom, top", [(0.74, 1.13), (6.43, 6.80)])
def test_thick_nactiv_at_the_band_edge_passes(tmp_path, bottom, top):
    items = run(tmp_path, change={"thick_n": ("Activ", (W - 1.855, bottom, W - 0.855, top))})
    assert misses(items) == []


def test_thick_pactiv_near_the_side_passes(tmp_path):
    items = run(tmp_path, change={"thick_n": ("Activ", (W - 1.855, 1.50, W - 0.50, 1.80))},
                add={"thick_p_psd": ("pSD", (W - 2.0, 1.40, W - 0.40, 1.90))})
    assert misses(items) == []


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("left, right", [(0.855, 0.90), (0.90, 0.855)])
def test_thick_nactiv_least_side_is_judged(tmp_path, left, right, reverse):
    items = run(tmp_path, change={"thick_n": ("Activ", (W - 1.5, 0.74, W - right, 1.34)),
                                  "tgo": ("ThickGateOx", (0.43, 0.43, W - 0.43, 7.13))},
                add={"thick_n_left": ("Activ", (left, 6.30, 1.60, 6.80))}, reverse=reverse)
    only_miss(items, "thick N+Activ side margin", f"{left:.3f} um from the left", f"{right:.3f} um from the right")


# 3.3 V island

def test_island_just_past_the_side_margin_fails(tmp_path):
    items = run(tmp_path, change={"island": ("NWell", (3.80, 2.00, W - 2.035, 5.50))})
    only_miss(items, "3.3 V island to side", "2.035", "2.04")


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("left, right", [(2.035, 2.10), (2.10, 2.035)])
def test_island_least_side_is_judged(tmp_path, left, right, reverse):
    items = run(tmp_path, drop=["nwell_1v2"], change={"island": ("NWell", (left, 2.00, W - right, 5.50))},
                reverse=reverse)
    only_miss(items, "3.3 V island to side", f"{left:.3f} um from the left", f"{right:.3f} um from the right")


def test_island_just_close_to_the_1v2_nwell_fails(tmp_path):
    items = run(tmp_path, change={"nwell_1v2": ("NWell", (-0.24, 1.75, 2.005, 5.81))})
    only_miss(items, "3.3 V island to NWell", "1.795", "1.80")


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("left, right", [(1.795, 1.85), (1.85, 1.795)])
def test_island_nearest_nwell_is_judged(tmp_path, left, right, reverse):
    island_right = 5.60
    items = run(tmp_path, change={"nwell_1v2": ("NWell", (-0.24, 1.75, 3.80 - left, 5.81)),
                                  "island": ("NWell", (3.80, 2.00, island_right, 5.50))},
                add={"nwell_right": ("NWell", (island_right + right, 1.75, W + 0.24, 5.81))}, reverse=reverse)
    only_miss(items, "3.3 V island to NWell", f"{min(left, right):.3f}")


@pytest.mark.parametrize("step, passed", [(1.270, False), (1.275, True)])
def test_island_diagonal_spacing(tmp_path, step, passed):
    # corner to corner: 1.270 * sqrt(2) = 1.796 um, 1.275 * sqrt(2) = 1.803 um
    items = run(tmp_path, add={"nwell_corner": ("NWell", (2.10, 0.30, 3.80 - step, 2.00 - step))})
    assert items["3.3 V island to NWell"].passed is passed


def test_two_islands_just_close_fail(tmp_path):
    items = run(tmp_path, change={"island": ("NWell", (3.80, 2.00, 5.70, 5.50))},
                add={"island_2": ("NWell", (7.495, 2.00, W - 2.04, 5.50)),
                     "pmos_activ_2": ("Activ", (7.50, 2.80, 7.55, 3.20)),
                     "pmos_gate_2": ("GatPoly", (7.51, 2.60, 7.54, 3.40)),
                     "pmos_psd_2": ("pSD", (7.40, 2.50, 7.56, 3.50))})
    only_miss(items, "3.3 V island to NWell", "1.795")


def test_nwell_without_thick_pmos_is_no_island(tmp_path):
    # without ThickGateOx the former island is judged as a 1.2 V NWell
    items = run(tmp_path, drop=["tgo", "thick_n"])
    assert items["3.3 V island to side"].text == "no NWell holds a ThickGateOx PMOS"
    only_miss(items, "1.2 V NWell", "x 3.800 to 7.560 um, y 2.000 to 5.500 um")


# unreadable input

def test_missing_file_fails(tmp_path):
    with pytest.raises(templatecheck.TemplateError, match="not found"):
        templatecheck.check(tmp_path / "absent.gds", CELL)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(templatecheck.TemplateError, match="cannot read"):
        templatecheck.check(path, CELL)


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", BASE, LABELS).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(templatecheck.TemplateError, match="cannot read"):
        templatecheck.check(path, CELL)


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / f"{CELL}.gds", BASE, LABELS)
    with pytest.raises(templatecheck.TemplateError, match="no cell named ma_other"):
        templatecheck.check(path, "ma_other")


def test_empty_layers_fail(tmp_path):
    items = run(tmp_path, drop=[key for key in BASE if key != "outline"], labels={})
    assert misses(items) == sorted(["VSS rail (bottom)", "VSS rail (top)", "VDD rail",
                                    "substrate tie (bottom)", "substrate tie (top)", "tie contacts"])
    assert items["1.2 V NWell"].text == "no 1.2 V NWell"


# command line

def test_command_exit_codes(tmp_path):
    print("running python -m malift.templatecheck on a passing, a failing and a missing file")
    good = write_gds(tmp_path / "good.gds", BASE, LABELS)
    shapes = dict(BASE)
    shapes["tgo"] = ("ThickGateOx", (3.00, 0.43, W - 0.425, 7.13))
    bad = write_gds(tmp_path / "bad.gds", shapes, LABELS)
    results = {}
    for name, path in (("good", good), ("bad", bad), ("missing", tmp_path / "missing.gds")):
        results[name] = subprocess.run([sys.executable, "-m", "malift.templatecheck", str(path), CELL],
                                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert results["good"].returncode == 0
    assert results["good"].stdout.count(f"{CELL}: ok ") == 13
    assert results["bad"].returncode == 1
    assert "MISS ThickGateOx side margin" in results["bad"].stdout
    assert "\"ThickGateOx side margin\" asks 0.43 um" in results["bad"].stdout
    assert results["missing"].returncode == 1
    assert "not found" in results["missing"].stderr


# the real generators

@pytest.mark.parametrize("module", [ma_tapdh, ma_lsdvf4_1])
def test_generated_cell_passes(tmp_path, module):
    print(f"generating {module.NAME}")
    path = tmp_path / f"{module.NAME}.gds"
    module.build().write(path)
    items = templatecheck.check(path, module.NAME)
    for item in items:
        print(item.line(module.NAME))
    assert [item.name for item in items if not item.passed] == []


def in_bands(box, bands):
    return any(low <= box.center().y <= high for low, high in bands)


@pytest.mark.parametrize("module", [ma_tapdh, ma_lsdvf4_1])
@pytest.mark.parametrize("layer, dx, dy, name", [("Cont", 0.24, 0, "tie contacts"), ("NWell", -0.10, 0, "1.2 V NWell"),
                                                 ("NWell", 0, 0.10, "1.2 V NWell")])
def test_generated_cell_with_a_moved_layer_fails(tmp_path, module, layer, dx, dy, name):
    # tie contacts at 0.48 + k * 0.48 instead of 0.24 + k * 0.48, or the 1.2 V NWell moved by 0.10 um
    print(f"generating {module.NAME} and moving its {layer} by {dx}, {dy} um")
    drawing = module.build()
    bands = template.SUBSTRATE_TIES + (template.NWELL_TIE,)
    shapes = drawing.cell.shapes(drawing.layers[layer])
    picked = [shape for shape in shapes.each()
              if (in_bands(shape.dbbox(), bands) if layer == "Cont" else shape.dbbox().left < 0)]
    assert picked
    for shape in picked:
        shape.transform(db.DTrans(db.DVector(dx, dy)))
    path = tmp_path / f"{module.NAME}.gds"
    drawing.write(path)
    items = {item.name: item for item in templatecheck.check(path, module.NAME)}
    for item in items.values():
        print(item.line(module.NAME))
    assert misses(items) == [name]


@pytest.mark.parametrize("module", [ma_tapdh, ma_lsdvf4_1])
def test_generated_cell_without_its_1v2_nwell_fails(tmp_path, module):
    print(f"generating {module.NAME} and deleting its 1.2 V NWell")
    drawing = module.build()
    shapes = drawing.cell.shapes(drawing.layers["NWell"])
    picked = [shape for shape in shapes.each() if shape.dbbox().left < 0]
    assert picked
    for shape in picked:
        shapes.erase(shape)
    path = tmp_path / f"{module.NAME}.gds"
    drawing.write(path)
    items = {item.name: item for item in templatecheck.check(path, module.NAME)}
    assert misses(items) == ["1.2 V NWell"]
    assert "N+ Activ of the NWell tie at x 0.000 to" in items["1.2 V NWell"].text


@pytest.mark.parametrize("tie, passed", [
    ((0.10, 3.63, 1.90, 3.93), True), ((0.10, 3.63, 2.05, 3.93), False), ((6.0, 3.63, 6.5, 3.93), True),
    ((2.5, 3.63, 3.0, 3.93), False),
], ids=["inside", "just-past-the-nwell", "in-the-island", "between"])
def test_nwell_tie_needs_a_1v2_nwell(tmp_path, tie, passed):
    items = run(tmp_path, add={"nwell_tie": ("Activ", tie)})
    assert items["1.2 V NWell"].passed is passed
    assert misses(items) == ([] if passed else ["1.2 V NWell"])


def test_p_activ_in_the_tie_band_is_no_nwell_tie(tmp_path):
    items = run(tmp_path, add={"p_activ": ("Activ", (2.5, 3.63, 3.0, 3.93)), "p_psd": ("pSD", (2.4, 3.55, 3.1, 4.0))})
    assert misses(items) == []


# width

@pytest.mark.parametrize("sites", [1, 2, 25])
def test_check_width_accepts_multiples(sites):
    template.check_width(sites * template.SITE_WIDTH)


@pytest.mark.parametrize("width", [0.485, 0.475, 12.005, 11.995, 0.0, -0.48])
def test_check_width_rejects_the_rest(width):
    with pytest.raises(ValueError, match="not a multiple"):
        template.check_width(width)
