"""Characteriser deck, figure and run tests"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift import spice  # noqa: E402
from malift.char import cells, corners, decks, logic, measure  # noqa: E402

SHIFTER = cells.CELLS["ma_lsdvf4_1"]
INVERTER = cells.read(ROOT / "tests" / "cases" / "kitref" / "cells.toml")["sg13g2_inv_1"]
TYP = corners.Corner("typ_1p20V_3p30V_25C", "tt", 1.2, 3.3, 25.0)
SLOW = corners.Corner("slow_1p08V_3p00V_125C", "ss", 1.08, 3.0, 125.0)
KIT = corners.Corner("typ_1p20V_25C", "tt", 1.2, None, 25.0)
WAVEFORM = corners.waveform(ROOT / "signoff" / "malift.toml", ROOT)
RAMP = ((0.0, 1.0), (0.0, 1.0))
FIGURES = decks.figures(SHIFTER, {})

# static currents into the cell with A low and with A high, in A
STATIC_LOW = {"VDD": 0.5e-9, "VDDH": 1e-9, "A": 0.0}
STATIC_HIGH = {"VDD": 1e-9, "VDDH": 2e-9, "A": 1e-12}
STATIC_NONE = {"VDD": 0.0, "VDDH": 0.0, "A": 0.0}

# a rising and a falling point of ma_lsdvf4_1 at 0.01 pF (33 fC into the load),
# with the ground's charge balanced: 12 + 100 + 2 - 33 and 12 + 100 - 2 + 33 fC
RISE = dict(tin=1.1e-9, tout=1.9e-9, tlow=1.7e-9, thigh=2.1e-9, tout_last=1.9e-9, tlow_last=1.7e-9,
            thigh_last=2.1e-9, vstart=0.0, vend=3.3, qin=-2e-15, qin_edge=-1.5e-15, window=10e-9, edge=0.3e-9,
            qvdd=-12e-15, qvddh=-100e-15, qvss=81e-15)
FALL = dict(RISE, tlow=2.1e-9, thigh=1.7e-9, tlow_last=2.1e-9, thigh_last=1.7e-9, vstart=3.3, vend=0.0, qin=2e-15,
            qin_edge=1.5e-15, qvss=143e-15)

# the input crosses 50 % 0.1 ns into the 10 ns window
BEFORE_S, AFTER_S = 0.1e-9, 9.9e-9


def near(value, rel=1e-9):
    """An approx with no absolute floor, which would swallow charges and times of 1e-12 and less."""
    return pytest.approx(value, rel=rel, abs=0)


def flat(points):
    return [value for point in points for value in point]


def made_up_cell(function):
    return cells.Cell(name="ma_t", inputs={"A": "VDD", "B": "VDD", "C": "VDD"},
                      outputs={"X": ("VDDH", function)})


def balanced(raw, load_pf=0.01, cell=SHIFTER, sides=()):
    """raw with the ground's charge equal to what the supplies and inputs delivered less the load's."""
    delivered = -sum(raw[decks.charge_name(pin)] for pin in cell.supplies + tuple(sides)) - raw["qin"]
    return dict(raw, **{decks.charge_name(cell.ground): delivered - load_pf * 1e-12 * (raw["vend"] - raw["vstart"])})


# point figures
def figures(raw, input_edge="rise", load_pf=0.01, before=None, after=None, cell=SHIFTER, corner=TYP, output="X"):
    arc = logic.arcs(sorted(cell.inputs), output, logic.Function(cell.outputs[output][1]))[0]
    low, high = (STATIC_LOW, STATIC_HIGH) if input_edge == "rise" else (STATIC_HIGH, STATIC_LOW)
    return measure.point_figures(raw, arc, input_edge, cell, corner, load_pf, low if before is None else before,
                                 high if after is None else after, "test point")


def test_rising_point_by_hand():
    print("checking a rising point: delay, transition, energy less load and static currents, input charge")
    point = figures(RISE)
    assert point.delay == pytest.approx(0.8)
    assert point.transition == pytest.approx(0.4)
    assert point.energy["VDDH"] == pytest.approx(3.3 * (100e-15 - (1e-9 * BEFORE_S + 2e-9 * AFTER_S) - 33e-15) * 1e12)
    assert point.energy["VDDH"] == pytest.approx(0.22103433)
    assert point.energy["VDD"] == pytest.approx(
        1.2 * (12e-15 - (0.5e-9 * BEFORE_S + 1e-9 * AFTER_S) + (2e-15 - 1e-12 * AFTER_S) / 2) * 1e12)
    assert point.energy["VDD"] == pytest.approx(0.01558805406)
    assert point.input_charge == near(1.5e-15 - 1e-12 * 0.2e-9)


def test_falling_point_keeps_the_load_energy():
    point = figures(FALL, "fall")
    assert point.delay == pytest.approx(0.8)
    assert point.transition == pytest.approx(0.4)
    assert point.energy["VDDH"] == pytest.approx(3.3 * (100e-15 - (2e-9 * BEFORE_S + 1e-9 * AFTER_S)) * 1e12)
    assert point.energy["VDD"] == pytest.approx(
        1.2 * (12e-15 - (1e-9 * BEFORE_S + 0.5e-9 * AFTER_S) + (-2e-15 - 1e-12 * BEFORE_S) / 2) * 1e12)
    assert point.input_charge == near(1.5e-15 + 1e-12 * BEFORE_S)


def test_load_energy_comes_off_the_output_supply_only():
    print("the same VDDH charge into 0.01 pF and into 0.1 pF")
    heavy = figures(balanced(dict(RISE, qvddh=-500e-15), 0.1), load_pf=0.1)
    light = figures(balanced(dict(RISE, qvddh=-500e-15), 0.01), load_pf=0.01)
    assert heavy.energy["VDD"] == light.energy["VDD"]
    assert light.energy["VDDH"] - heavy.energy["VDDH"] == pytest.approx(0.09e-12 * 3.3 ** 2 * 1e12)


# energy by hand
def without_vddh(raw):
    return {name: value for name, value in raw.items() if name != "qvddh"}


# sg13g2_inv_1 at 0.01 pF (12 fC): the ground takes 30 - 2 - 12 and 5 + 2 + 12 fC
INVERTER_RISE = without_vddh(dict(RISE, vstart=0.0, vend=1.2, qin=2e-15, qin_edge=1.5e-15, qvdd=-30e-15, qvss=16e-15))
INVERTER_FALL = without_vddh(dict(RISE, vstart=1.2, vend=0.0, tlow=2.1e-9, thigh=1.7e-9, tlow_last=2.1e-9,
                                  thigh_last=1.7e-9, qin=-2e-15, qin_edge=-1.5e-15, qvdd=-5e-15, qvss=19e-15))


@pytest.mark.parametrize("raw, input_edge, output_edge", [
    (INVERTER_RISE, "fall", "rise"), (INVERTER_FALL, "rise", "fall"),
], ids=["output-rise", "output-fall"])
def test_one_supply_point_is_the_kits_formula(raw, input_edge, output_edge):
    print(f"sg13g2_inv_1, output {output_edge}: (E_VDD + E_VSS) / 2 - C V^2 / 2 from the same charges")
    static = {"VDD": 0.0, "A": 0.0}
    point = figures(raw, input_edge, 0.01, static, static, INVERTER, KIT, "Y")
    e_vdd = 1.2 * -raw["qvdd"]
    e_vss = 1.2 * raw["qvss"]
    kit = ((e_vdd + e_vss) / 2 - 0.01e-12 * 1.2 ** 2 / 2) * 1e12
    assert point.energy == pytest.approx({"VDD": kit})
    assert kit == pytest.approx(0.0204 if output_edge == "rise" else 0.0072)

    # the input's charge with the other sign, twice, or left out gives another figure
    load = 0.01e-12 * (raw["vend"] - raw["vstart"])
    for factor in (-1, 2, 0):
        other = (1.2 * (-raw["qvdd"] + (-factor * raw["qin"] - load) / 2) - 1.2 * abs(load) / 2) * 1e12
        assert kit != pytest.approx(other)


def test_one_supply_rising_output_is_not_the_old_convention():
    print("the old figure, V Q less C V^2 with no input term, differs from the kit's")
    static = {"VDD": 0.0, "A": 0.0}
    point = figures(INVERTER_RISE, "fall", 0.01, static, static, INVERTER, KIT, "Y")
    old = (1.2 * 30e-15 - 0.01e-12 * 1.2 ** 2) * 1e12
    assert point.energy["VDD"] == pytest.approx(0.0204)
    assert point.energy["VDD"] != pytest.approx(old)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_two_supply_point_by_hand(input_edge):
    print(f"ma_lsdvf4_1, A {input_edge}: VDD takes half the input's charge, VDDH the load")
    raw = RISE if input_edge == "rise" else FALL
    point = figures(raw, input_edge, 0.01, STATIC_NONE, STATIC_NONE)
    if input_edge == "rise":
        assert point.energy["VDD"] == pytest.approx(1.2 * (12e-15 + 2e-15 / 2) * 1e12)
        assert point.energy["VDDH"] == pytest.approx((3.3 * (100e-15 - 33e-15 / 2) - 3.3 * 33e-15 / 2) * 1e12)
        assert point.energy == pytest.approx({"VDD": 0.0156, "VDDH": 0.2211})
    else:
        assert point.energy["VDD"] == pytest.approx(1.2 * (12e-15 - 2e-15 / 2) * 1e12)
        assert point.energy["VDDH"] == pytest.approx((3.3 * (100e-15 + 33e-15 / 2) - 3.3 * 33e-15 / 2) * 1e12)
        assert point.energy == pytest.approx({"VDD": 0.0132, "VDDH": 0.33})


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_input_charge_goes_half_to_its_supply(input_edge):
    print(f"A {input_edge}: 1 fC more from the input adds 0.6 fJ to VDD and nothing to VDDH")
    raw = RISE if input_edge == "rise" else FALL
    base = figures(raw, input_edge, 0.01, STATIC_NONE, STATIC_NONE)
    more = figures(balanced(dict(raw, qin=raw["qin"] - 1e-15)), input_edge, 0.01, STATIC_NONE, STATIC_NONE)
    assert more.energy["VDD"] - base.energy["VDD"] == pytest.approx(1.2 * 1e-15 / 2 * 1e12)
    assert more.energy["VDDH"] == pytest.approx(base.energy["VDDH"])


def test_side_input_charge_goes_to_its_own_supply():
    print("a side input related to VDDH: its charge counts half with VDDH")
    cell = cells.Cell(name="ma_t", inputs={"A": "VDD", "B": "VDDH"}, outputs={"X": ("VDDH", "A&B")})
    static = {"VDD": 0.0, "VDDH": 0.0, "A": 0.0, "B": 0.0}
    raw = dict(RISE, qb=0.0)
    base = figures(balanced(raw, sides=("B",)), "rise", 0.01, static, static, cell)
    more = figures(balanced(dict(raw, qb=-4e-15), sides=("B",)), "rise", 0.01, static, static, cell)
    assert base.energy == pytest.approx(figures(RISE, "rise", 0.01, STATIC_NONE, STATIC_NONE).energy)
    assert more.energy["VDDH"] - base.energy["VDDH"] == pytest.approx(3.3 * 4e-15 / 2 * 1e12)
    assert more.energy["VDD"] == pytest.approx(base.energy["VDD"])


@pytest.mark.parametrize("order", ["before-less", "after-less"])
def test_static_currents_before_and_after_the_crossing_in_both_orders(order):
    print(f"static currents of the two states, {order}")
    low = {"VDD": 1e-9, "VDDH": 1e-9, "A": 1e-12}
    high = {"VDD": 5e-9, "VDDH": 5e-9, "A": 4e-12}
    before, after = (low, high) if order == "before-less" else (high, low)
    point = figures(RISE, before=before, after=after)
    assert point.energy["VDD"] == pytest.approx(1.2 * (
        12e-15 - (before["VDD"] * BEFORE_S + after["VDD"] * AFTER_S)
        + (2e-15 - (before["A"] * BEFORE_S + after["A"] * AFTER_S)) / 2) * 1e12)
    assert point.energy["VDDH"] == pytest.approx(
        3.3 * (100e-15 - (before["VDDH"] * BEFORE_S + after["VDDH"] * AFTER_S) - 33e-15) * 1e12)
    assert point.input_charge == near(1.5e-15 - (before["A"] * BEFORE_S + after["A"] * 0.2e-9))
    swapped = figures(RISE, before=after, after=before)
    assert point.energy["VDD"] != pytest.approx(swapped.energy["VDD"])
    assert point.energy["VDDH"] != pytest.approx(swapped.energy["VDDH"])


# ground charge balance, with the largest charge in each place
BALANCE_CASES = [
    (dict(RISE, qvdd=-12e-15, qvddh=-100e-15), "rise", 0.001, 100e-15),
    (dict(RISE, qvdd=-100e-15, qvddh=-12e-15), "rise", 0.001, 100e-15),
    (dict(FALL, qvdd=-10e-15, qvddh=-12e-15), "fall", 0.1, 330e-15),
]


@pytest.mark.parametrize("sign", [1, -1], ids=["ground-over", "ground-under"])
@pytest.mark.parametrize("raw, input_edge, load_pf, largest", BALANCE_CASES,
                         ids=["vddh-largest", "vdd-largest", "load-largest"])
def test_ground_balance_just_inside_passes(raw, input_edge, load_pf, largest, sign):
    exact = balanced(raw, load_pf)
    figures(dict(exact, qvss=exact["qvss"] + sign * 0.99 * measure.BALANCE_SHARE * largest), input_edge, load_pf)


@pytest.mark.parametrize("sign", [1, -1], ids=["ground-over", "ground-under"])
@pytest.mark.parametrize("raw, input_edge, load_pf, largest", BALANCE_CASES,
                         ids=["vddh-largest", "vdd-largest", "load-largest"])
def test_ground_balance_just_past_fails(raw, input_edge, load_pf, largest, sign):
    print(f"the ground's charge off by 1.01 times {measure.BALANCE_SHARE:.0%} of {largest:.3g} C")
    exact = balanced(raw, load_pf)
    with pytest.raises(measure.CharError, match="test point: the ground took .* short of what the supplies and inputs"):
        figures(dict(exact, qvss=exact["qvss"] + sign * 1.01 * measure.BALANCE_SHARE * largest), input_edge, load_pf)


def test_ground_balance_counts_the_side_inputs():
    print("a side input's charge left out of the ground's")
    cell = cells.Cell(name="ma_t", inputs={"A": "VDD", "B": "VDD"}, outputs={"X": ("VDDH", "A&B")})
    static = {"VDD": 0.0, "VDDH": 0.0, "A": 0.0, "B": 0.0}
    raw = balanced(dict(RISE, qb=-5e-15), sides=("B",))
    figures(raw, "rise", 0.01, static, static, cell)
    with pytest.raises(measure.CharError, match="the ground took"):
        figures(dict(raw, qvss=raw["qvss"] - 5e-15), "rise", 0.01, static, static, cell)


# internal energy noise bound
BOUND_FJ = measure.ENERGY_NOISE_PJ * 1e3

def with_energy(supply, femtojoules, input_edge="rise"):
    """A point of ma_lsdvf4_1 whose internal energy from supply is femtojoules, with no static current."""
    raw = dict(RISE if input_edge == "rise" else FALL)
    load = 33e-15 if input_edge == "rise" else -33e-15
    if supply == "VDD":
        raw["qvdd"] = -(femtojoules * 1e-15 / 1.2 + raw["qin"] / 2)
    else:
        raw["qvddh"] = -(femtojoules * 1e-15 / 3.3 + max(load, 0.0))
    return balanced(raw)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
@pytest.mark.parametrize("supply", ["VDD", "VDDH"])
def test_energy_just_above_the_noise_bound_passes(supply, input_edge):
    femtojoules = -0.98 * BOUND_FJ
    point = figures(with_energy(supply, femtojoules, input_edge), input_edge, 0.01, STATIC_NONE, STATIC_NONE)
    assert point.energy[supply] == pytest.approx(femtojoules * 1e-3, rel=1e-6)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
@pytest.mark.parametrize("supply", ["VDD", "VDDH"])
def test_energy_just_below_the_noise_bound_fails(supply, input_edge):
    femtojoules = -1.02 * BOUND_FJ
    print(f"internal energy of {femtojoules:.4g} fJ from {supply} on the {input_edge} of X")
    with pytest.raises(measure.CharError, match=f"test point: internal energy from {supply} on the {input_edge} of X "
                                                f"is {femtojoules:.4g} fJ, below -{BOUND_FJ:g} fJ"):
        figures(with_energy(supply, femtojoules, input_edge), input_edge, 0.01, STATIC_NONE, STATIC_NONE)


def test_noise_bound_is_a_twentieth_of_a_femtojoule():
    assert BOUND_FJ == pytest.approx(0.05)


# input charge and capacitance
def test_input_charge_per_edge():
    assert figures(dict(RISE, qin_edge=-3e-15), "rise", 0.01, STATIC_NONE, STATIC_NONE).input_charge == near(3e-15)
    assert figures(dict(FALL, qin_edge=3e-15), "fall", 0.01, STATIC_NONE, STATIC_NONE).input_charge == near(3e-15)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_input_charge_is_the_charge_while_the_input_moves(input_edge):
    print(f"A {input_edge}: qin_edge sets the input's charge, qin does not")
    raw = RISE if input_edge == "rise" else FALL
    base = figures(raw, input_edge)
    other = figures(balanced(dict(raw, qin=2 * raw["qin"])), input_edge)
    assert other.input_charge == base.input_charge
    assert figures(dict(raw, qin_edge=2 * raw["qin_edge"]), input_edge).input_charge != near(base.input_charge)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_input_charge_is_taken_less_the_static_input_current(input_edge):
    print(f"A {input_edge}: 0.1 uA of gate current over the edge comes off the input's charge")
    low, high = {"VDD": 0.0, "VDDH": 0.0, "A": 0.0}, {"VDD": 0.0, "VDDH": 0.0, "A": 1e-7}
    if input_edge == "rise":
        point = figures(RISE, "rise", 0.01, low, high)
        assert point.input_charge == near(1.5e-15 - 1e-7 * (0.3e-9 - BEFORE_S))
    else:
        point = figures(FALL, "fall", 0.01, high, low)
        assert point.input_charge == near(1.5e-15 + 1e-7 * BEFORE_S)


@pytest.mark.parametrize("raw, edge", [
    (dict(RISE, qin_edge=0.0), "rise"), (dict(RISE, qin_edge=2e-15), "rise"),
    (dict(FALL, qin_edge=0.0), "fall"), (dict(FALL, qin_edge=-2e-15), "fall"),
], ids=["rise-zero", "rise-wrong-sign", "fall-zero", "fall-wrong-sign"])
def test_input_charge_of_no_or_wrong_sign_fails(raw, edge):
    with pytest.raises(measure.CharError, match=f"input took no charge .* on its {edge}"):
        figures(raw, edge, 0.01, STATIC_NONE, STATIC_NONE)


def test_input_charge_eaten_by_its_static_current_fails():
    print("a static input current larger than the edge's charge")
    high = dict(STATIC_NONE, A=1e-5)
    with pytest.raises(measure.CharError, match="input took no charge .* on its rise"):
        figures(balanced(dict(RISE, qvdd=-200e-15)), "rise", 0.01, STATIC_NONE, high)


# output rails and crossings
@pytest.mark.parametrize("raw, edge, name, value", [
    (RISE, "rise", "vstart", 0.032), (RISE, "rise", "vstart", -0.032), (RISE, "rise", "vend", 3.268),
    (FALL, "fall", "vstart", 3.268), (FALL, "fall", "vend", 0.032), (FALL, "fall", "vend", -0.032),
])
def test_output_just_inside_its_rail_passes(raw, edge, name, value):
    figures(balanced(dict(raw, **{name: value})), edge)


@pytest.mark.parametrize("raw, edge, name, value, rail", [
    (RISE, "rise", "vstart", 0.034, "0 V rail at the start"),
    (RISE, "rise", "vstart", -0.034, "0 V rail at the start"),
    (RISE, "rise", "vend", 3.266, "3.3 V rail at the end"),
    (RISE, "rise", "vend", 3.334, "3.3 V rail at the end"),
    (FALL, "fall", "vstart", 3.266, "3.3 V rail at the start"),
    (FALL, "fall", "vend", 0.034, "0 V rail at the end"),
])
def test_output_just_past_its_rail_fails(raw, edge, name, value, rail):
    with pytest.raises(measure.CharError, match=f"more than 1% of 3.3 V from the {rail}"):
        figures(balanced(dict(raw, **{name: value})), edge)


@pytest.mark.parametrize("tout", [1.1e-9, 1.0e-9], ids=["equal", "before"])
def test_output_crossing_not_after_input_fails(tout):
    with pytest.raises(measure.CharError, match="before the input did"):
        figures(dict(RISE, tout=tout, tout_last=tout))


def test_output_crossing_just_after_input_passes():
    assert figures(dict(RISE, tout=1.101e-9, tout_last=1.101e-9)).delay == pytest.approx(0.001)


@pytest.mark.parametrize("name", ["tout", "tlow", "thigh"])
@pytest.mark.parametrize("raw, edge", [(RISE, "rise"), (FALL, "fall")], ids=["rise", "fall"])
def test_output_crossing_twice_fails(raw, edge, name):
    print(f"{name} crossed again 0.11 ps later on a {edge}")
    with pytest.raises(measure.CharError, match=f"crosses .* of its swing more than once on its {edge}"):
        figures(dict(raw, **{name + "_last": raw[name] + 0.11e-12}), edge)


@pytest.mark.parametrize("name", ["tout", "tlow", "thigh"])
def test_last_crossing_within_its_tolerance_passes(name):
    figures(dict(RISE, **{name + "_last": RISE[name] + 0.09e-12}))


@pytest.mark.parametrize("change", [
    dict(tin=1.0e-9), dict(tin=0.999e-9), dict(tin=1.3e-9), dict(tin=1.301e-9),
    dict(edge=10e-9, tin=1.1e-9), dict(edge=10.001e-9),
], ids=["at-start", "before-start", "at-edge-end", "past-edge-end", "edge-as-long-as-window", "edge-past-window"])
def test_input_crossing_outside_its_edge_fails(change):
    print(f"input crossing and edge {change}")
    with pytest.raises(measure.CharError, match="the input crossed 50 % at .* outside its edge"):
        figures(dict(RISE, **change))


@pytest.mark.parametrize("change", [dict(tin=1.0001e-9), dict(tin=1.2999e-9), dict(edge=9.999e-9)],
                         ids=["just-after-start", "just-before-edge-end", "edge-just-inside-window"])
def test_input_crossing_just_inside_its_edge_passes(change):
    figures(dict(RISE, **change))


@pytest.mark.parametrize("raw, edge", [
    (dict(RISE, tlow=2.1e-9, thigh=1.7e-9, tlow_last=2.1e-9, thigh_last=1.7e-9), "rise"),
    (dict(RISE, thigh=1.7e-9, thigh_last=1.7e-9), "rise"),
    (dict(FALL, tlow=1.7e-9, thigh=2.1e-9, tlow_last=1.7e-9, thigh_last=2.1e-9), "fall"),
    (dict(FALL, thigh=2.1e-9, thigh_last=2.1e-9), "fall"),
], ids=["rise-swapped", "rise-equal", "fall-swapped", "fall-equal"])
def test_slew_crossings_out_of_order_fail(raw, edge):
    with pytest.raises(measure.CharError, match="20 % and 80 % crossings are out of order"):
        figures(raw, edge)


# worst side state and spread
def point(delay, transition, vddh, charge):
    return measure.Point(delay, transition, {"VDD": 0.01, "VDDH": vddh}, charge)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_each_greatest(order):
    print(f"taking the worst of two side states in order {order}")
    sides = [
        [point(0.5, 0.2, 0.3, 2e-15), point(0.7, 0.4, 0.1, 1e-15)],
        [point(0.4, 0.3, 0.2, 1e-15), point(0.9, 0.3, 0.2, 3e-15)],
    ]
    chosen = measure.worst([sides[k] for k in order])
    assert chosen == [point(0.5, 0.3, 0.3, 2e-15), point(0.9, 0.4, 0.2, 3e-15)]


def test_worst_of_one_side_is_that_side():
    side = [point(0.5, 0.2, 0.3, 2e-15)]
    assert measure.worst([side]) == side


def test_worst_of_no_side_fails():
    with pytest.raises(measure.CharError, match="no side state"):
        measure.worst([])


def test_worst_of_sides_with_unequal_points_fails():
    with pytest.raises(measure.CharError):
        measure.worst([[point(0.5, 0.2, 0.3, 2e-15)] * 2, [point(0.4, 0.3, 0.2, 1e-15)]])


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 3.0, 1.0]])
def test_spread_in_any_order(values):
    assert measure.spread(values) == (2.0, 1.0, 3.0)


def test_spread_of_one_value():
    assert measure.spread([0.25]) == (0.25, 0.25, 0.25)


def test_spread_of_nothing_fails():
    with pytest.raises(measure.CharError, match="no value"):
        measure.spread([])


# point lines
def point_text(value=lambda i, j, name: f"{i * 1e-9 + j * 1e-12:.6e}"):
    return "\n".join(f"point {i} {j} {name} = {value(i, j, name)}"
                     for i in range(1, 8) for j in range(1, 8) for name in FIGURES)


def read_points(text):
    return measure.read_points(text, FIGURES, (7, 7), "deck")


def changed(old, new):
    text = point_text()
    assert old in text
    return text.replace(old, new)


def test_figures_of_a_deck():
    assert FIGURES == decks.TABLE_FIGURES + ("qvdd", "qvddh", "qvss")
    assert "qin_edge" in FIGURES and "edge" in FIGURES
    assert decks.figures(INVERTER, {}) == decks.TABLE_FIGURES + ("qvdd", "qvss")
    assert decks.figures(made_up_cell("A&B&C"), {"C": 1, "B": 0})[-2:] == ("qb", "qc")


def test_every_point_reads():
    print(f"reading 49 points of {len(FIGURES)} figures")
    points = read_points(point_text())
    assert len(points) == 49
    assert points[(3, 4)]["tout"] == pytest.approx(3.004e-9)
    assert set(points[(7, 7)]) == set(FIGURES)


def test_lines_that_are_not_point_lines_are_ignored():
    noise = ("Circuit: * ma_lsdvf4_1 A rise to X rise\ntout                =  1.234e-09 targ=  1.234e-09\n"
             "pointless = 1\npoint\n  No. of Data Rows : 1234\n")
    assert read_points(noise + point_text() + "\n" + noise) == read_points(point_text())


@pytest.mark.parametrize("name", ["tout", "qin_edge", "edge", "qvss"])
def test_missing_figure_names_its_point(name):
    text = "\n".join(line for line in point_text().splitlines() if not line.startswith(f"point 3 4 {name} "))
    with pytest.raises(measure.CharError, match=f"deck, point 3 4: missing {name}"):
        read_points(text)


def test_no_output_fails_at_the_first_point():
    with pytest.raises(measure.CharError, match="point 1 1: missing tin, tout"):
        read_points("ngspice stopped\n")


def test_empty_value_names_its_point():
    with pytest.raises(measure.CharError, match="point 3 4, tout: no value"):
        read_points(changed("point 3 4 tout = 3.004000e-09", "point 3 4 tout = "))


@pytest.mark.parametrize("value, pattern", [
    ("3.0e-0x9", "cannot read a number"), ("3e-9 s", "cannot read a number"),
    ("nan", "'nan' is not a finite number"), ("inf", "'inf' is not a finite number"),
    ("-inf", "'-inf' is not a finite number"),
])
def test_bad_value_fails(value, pattern):
    with pytest.raises(measure.CharError, match=f"point 3 4, tout: {pattern}"):
        read_points(changed("point 3 4 tout = 3.004000e-09", f"point 3 4 tout = {value}"))


def test_figure_printed_twice_fails():
    with pytest.raises(measure.CharError, match="point 3 4, tout: printed twice"):
        read_points(point_text() + "\npoint 3 4 tout = 3.004000e-09\n")


@pytest.mark.parametrize("i, j", [("8", "1"), ("1", "8"), ("0", "1"), ("1", "0"), ("a", "1"), ("-1", "1")])
def test_point_outside_the_table_fails(i, j):
    with pytest.raises(measure.CharError, match=f"point {i} {j}, tin: not a point of the 7 by 7 table"):
        read_points(point_text() + f"\npoint {i} {j} tin = 1e-9\n")


def test_unknown_figure_fails():
    with pytest.raises(measure.CharError, match="point 1 1, tmid: not a figure of this deck"):
        read_points(point_text() + "\npoint 1 1 tmid = 1e-9\n")


# static currents and leakage
def state_text(low=0.001, high=3.299):
    return ("state 1 v_x = {low}\nstate 1 i_vdd = -1e-10\nstate 1 i_vddh = -2e-11\nstate 1 iin_a = -5e-12\n"
            "state 2 v_x = {high}\nstate 2 i_vdd = -3e-10\nstate 2 i_vddh = -4e-11\nstate 2 iin_a = -1e-12\n"
            ).format(low=low, high=high)


def read_states(text):
    return measure.read_states(text, [{"A": 0}, {"A": 1}], SHIFTER, TYP, "leakage")


def test_states_read_as_currents():
    print("reading the static currents of both input states")
    static = read_states("Circuit: * leakage\n" + state_text())
    assert [levels for levels, _ in static] == [{"A": 0}, {"A": 1}]
    assert static[0][1] == near({"VDD": 1e-10, "VDDH": 2e-11, "A": 5e-12})
    assert static[1][1] == near({"VDD": 3e-10, "VDDH": 4e-11, "A": 1e-12})


def test_leakage_counts_the_gate_current_with_its_related_supply():
    print("A high: its 1 pA at 1.2 V counts with VDD; A low: its 5 pA at 0 V counts nothing")
    leakage = measure.leakage_power(read_states(state_text()), SHIFTER, TYP)
    assert [levels for levels, _ in leakage] == [{"A": 0}, {"A": 1}]
    assert leakage[0][1] == pytest.approx({"VDD": 120.0, "VDDH": 66.0})
    assert leakage[1][1] == pytest.approx({"VDD": 360.0 + 1.2, "VDDH": 132.0})


@pytest.mark.parametrize("levels", [{"A": 1, "B": 1}, {"A": 1, "B": 0}, {"A": 0, "B": 1}])
def test_leakage_of_an_input_related_to_vddh(levels):
    print(f"inputs A (VDD) and B (VDDH) at {levels}")
    cell = cells.Cell(name="ma_t", inputs={"A": "VDD", "B": "VDDH"}, outputs={"X": ("VDDH", "A&B")})
    static = [(levels, {"VDD": 1e-10, "VDDH": 1e-9, "A": 2e-12, "B": 3e-12})]
    power = measure.leakage_power(static, cell, TYP)[0][1]
    assert power == pytest.approx({"VDD": 120.0 + 2.4 * levels["A"], "VDDH": 3300.0 + 9.9 * levels["B"]})


@pytest.mark.parametrize("low, high", [(0.032, 3.3), (-0.032, 3.3), (0.0, 3.268), (0.0, 3.332)])
def test_output_just_inside_its_level_passes(low, high):
    read_states(state_text(low, high))


@pytest.mark.parametrize("low, high, pattern", [
    (0.034, 3.3, "state !A: X at 0.034 V, not within 1% of 0 V"),
    (-0.034, 3.3, "state !A: X at -0.034 V, not within 1% of 0 V"),
    (0.0, 3.266, "state A: X at 3.266 V, not within 1% of 3.3 V"),
    (0.0, 3.334, "state A: X at 3.334 V, not within 1% of 3.3 V"),
])
def test_output_just_past_its_level_fails(low, high, pattern):
    with pytest.raises(measure.CharError, match=pattern):
        read_states(state_text(low, high))


@pytest.mark.parametrize("line, pattern", [
    ("state 2 i_vddh = -4e-11\n", "state A: missing i_vddh"),
    ("state 2 iin_a = -1e-12\n", "state A: missing iin_a"),
    ("state 1 iin_a = -5e-12\n", "state !A: missing iin_a"),
])
def test_missing_state_value_fails(line, pattern):
    text = state_text()
    assert line in text
    with pytest.raises(measure.CharError, match=pattern):
        read_states(text.replace(line, ""))


@pytest.mark.parametrize("name", ["i_vddh", "iin_a"])
@pytest.mark.parametrize("value, pattern", [
    ("", "no value"), ("-2e-1l", "cannot read a number"), ("nan", "'nan' is not a finite number"),
])
def test_bad_state_value_fails(name, value, pattern):
    text = re.sub(rf"state 1 {name} = \S+", f"state 1 {name} = {value}", state_text())
    with pytest.raises(measure.CharError, match=f"state 1, {name}: {pattern}"):
        read_states(text)


def test_state_value_printed_twice_fails():
    with pytest.raises(measure.CharError, match="state 2, v_x: printed twice"):
        read_states(state_text() + "state 2 v_x = 3.3\n")


@pytest.mark.parametrize("k", ["0", "3", "x"])
def test_state_outside_fails(k):
    with pytest.raises(measure.CharError, match=f"state {k}, v_x: not one of the 2 states"):
        read_states(state_text() + f"state {k} v_x = 0\n")


@pytest.mark.parametrize("name", ["i_foo", "iin_b", "i_vss"])
def test_unknown_state_figure_fails(name):
    print(f"a state line with a figure that the deck does not print: {name}")
    with pytest.raises(measure.CharError, match=f"state 1: {name} is not a figure of this deck"):
        read_states(state_text() + f"state 1 {name} = 1\n")


def test_static_at_finds_its_state():
    static = read_states(state_text())
    assert measure.static_at({"A": 1}, static) == static[1][1]
    assert measure.static_at({"A": 0}, static) == static[0][1]


def test_static_at_of_a_missing_state_fails():
    with pytest.raises(measure.CharError, match="no static currents for state A"):
        measure.static_at({"A": 1}, read_states(state_text())[:1])


def test_states_of_cover_every_input_level():
    assert measure.states_of(made_up_cell("A&B&C"))[:3] == [
        {"A": 0, "B": 0, "C": 0}, {"A": 0, "B": 0, "C": 1}, {"A": 0, "B": 1, "C": 0}]
    assert len(measure.states_of(made_up_cell("A&B&C"))) == 8


# input edge
def crossing(share, times, shares):
    """Time at which a rising shape reaches share, between its points."""
    for k in range(len(times) - 1):
        if shares[k] <= share <= shares[k + 1]:
            return times[k] + (share - shares[k]) / (shares[k + 1] - shares[k]) * (times[k + 1] - times[k])
    raise AssertionError(f"no crossing of {share}")


def test_straight_ramp_is_the_slew_over_60_percent():
    print("a straight ramp scaled to a 0.6 ns slew: the old ramp of 1 ns")
    times, shares = decks.edge(RAMP, 0.6)
    assert times == near((0.0, 1e-9)) and shares == (0.0, 1.0)
    assert decks.edge(RAMP, decks.SLEWS_NS[0])[0][-1] == near(decks.SLEWS_NS[0] * 1e-9 / 0.6)


@pytest.mark.parametrize("slew", decks.SLEWS_NS)
def test_scaled_edge_has_the_slew_between_20_and_80_percent(slew):
    times, shares = decks.edge(WAVEFORM, slew)
    assert times[0] == 0.0 and shares == WAVEFORM[1]
    assert crossing(0.8, times, shares) - crossing(0.2, times, shares) == near(slew * 1e-9)


def test_scaled_edge_keeps_the_shapes_middle():
    print("the committed shape crosses 50 % at 0.7035 slews, and ends at 3.3275 slews")
    times, shares = decks.edge(WAVEFORM, 0.5)
    assert crossing(0.5, times, shares) == near(0.7035 * 0.5e-9)
    assert times[-1] == near(3.3275 * 0.5e-9)


def test_made_up_shape_scales_by_its_own_20_to_80_time():
    print("a shape with 20 % at 1, 80 % at 3 and 50 % at 1.5 units")
    times, shares = decks.edge(((-1.0, 1.0, 1.5, 3.0, 4.0), (0.0, 0.2, 0.5, 0.8, 1.0)), 0.2)
    assert times == near((0.0, 0.2e-9, 0.25e-9, 0.4e-9, 0.5e-9))
    assert crossing(0.5, times, shares) == near(0.25e-9)


@pytest.mark.parametrize("shares, pattern", [
    ((0.0, 0.1), "never reaches 20% of its swing"), ((0.0, 0.19), "never reaches 20% of its swing"),
    ((0.0, 0.79), "never reaches 80% of its swing"), ((0.21, 1.0), "never reaches 20% of its swing"),
])
def test_edge_that_never_reaches_its_thresholds_fails(shares, pattern):
    with pytest.raises(ValueError, match=pattern):
        decks.edge(((0.0, 1.0), shares), 0.1)


@pytest.mark.parametrize("slew", decks.SLEWS_NS)
@pytest.mark.parametrize("load", decks.LOADS_PF)
def test_stop_lands_on_whole_steps(slew, load):
    edge_s = decks.edge(WAVEFORM, slew)[0][-1]
    stop = decks.stop_s(edge_s, load)
    steps = stop / decks.STEP_S
    assert steps == pytest.approx(round(steps), abs=1e-6)
    assert abs(float(f"{stop:.9g}") / decks.STEP_S - round(steps)) < 1e-6
    nominal = decks.START_S + edge_s + decks.SETTLE_S + decks.SETTLE_S_PER_F * load * 1e-12
    assert abs(stop - nominal) <= decks.STEP_S / 2 * (1 + 1e-9)


def test_stop_just_either_side_of_a_half_step():
    print("an edge of 1.0024 ns and 1.0026 ns at no load")
    assert decks.stop_s(1.0024e-9, 0.0) == near(7.000e-9)
    assert decks.stop_s(1.0026e-9, 0.0) == near(7.005e-9)


def test_pwl_holds_the_start_level_until_the_edge():
    assert decks.pwl((0.0, 1e-10), (0.0, 1.0), 1.2, 0.0) == "0 1.2 1e-09 1.2 1.1e-09 0"
    assert decks.pwl((0.0, 5e-11, 1e-10), (0.0, 0.5, 1.0), 0.0, 3.3) == "0 0 1e-09 0 1.05e-09 1.65 1.1e-09 3.3"


# decks
def table_deck(edge, corner=TYP, cell=SHIFTER, sides=None, slews=decks.SLEWS_NS, loads=decks.LOADS_PF,
               waveform=WAVEFORM, ports=("X", "A", "VDD", "VDDH", "VSS")):
    output = sorted(cell.outputs)[0]
    arc = logic.arcs(sorted(cell.inputs), output, logic.Function(cell.outputs[output][1]))[0]
    return decks.table_deck(cell, corner, "build/extracted/ma_lsdvf4_1.spice", list(ports), arc, edge,
                            arc.sides[0] if sides is None else sides, waveform, slews, loads)


def pwl_points(text):
    values = [float(value) for value in text.split()]
    return list(zip(values[::2], values[1::2]))


def expected_points(slew, start, end):
    """PWL points of the committed shape at one slew, worked out here from its 20 to 80 % time of 1."""
    times, shares = WAVEFORM
    points = [(0.0, start)]
    points += [(decks.START_S + (time - times[0]) * slew * 1e-9, start + share * (end - start))
               for time, share in zip(times, shares)]
    return points


def test_table_deck_begins_with_its_title_and_the_kit():
    print("writing the rising table deck of ma_lsdvf4_1")
    lines = table_deck("rise").splitlines()
    assert lines[0] == "* ma_lsdvf4_1 A rise to X rise at typ_1p20V_3p30V_25C, 7 slews by 7 loads"
    assert lines[1:3] == [".lib cornerMOSlv.lib mos_tt", ".lib cornerMOShv.lib mos_tt"]
    assert lines[3] == f".include {Path('build/extracted/ma_lsdvf4_1.spice').absolute()}"
    assert lines[4:8] == [".temp 25", "vvdd VDD 0 1.2", "vvddh VDDH 0 3.3", "vvss VSS 0 0"]
    vin = re.fullmatch(r"vin A 0 pwl\((.*)\)", lines[8]).group(1)
    assert flat(pwl_points(vin)) == near(flat(expected_points(decks.SLEWS_NS[0], 0.0, 1.2)), 1e-8)
    assert vin.startswith("0 0 1e-09 0 1.00021948e-09 0.012 ")
    assert "xdut X A VDD VDDH VSS ma_lsdvf4_1" in lines
    assert lines[-2:] == [".endc", ".end"]


def test_slow_corner_takes_the_slow_sections():
    lines = table_deck("rise", SLOW).splitlines()
    assert lines[1:3] == [".lib cornerMOSlv.lib mos_ss", ".lib cornerMOShv.lib mos_ss"]
    assert ".temp 125" in lines and "vvddh VDDH 0 3" in lines


def test_kit_has_a_section_for_every_process():
    models = spice.kit() / "libs.tech" / "ngspice" / "models"
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib"):
        sections = re.findall(r"^\.lib\s+(\S+)", (models / name).read_text(), re.M | re.I)
        print(f"{name}: {', '.join(sections)}")
        assert {f"mos_{process}" for process in corners.PROCESSES} <= set(sections)


def test_table_deck_has_one_block_per_slew():
    lines = [line.strip() for line in table_deck("rise").splitlines()]
    assert [line for line in lines if line.startswith("foreach")] == ["foreach j 1 2 3 4 5 6 7"] * 7
    assert not any(line.startswith("set slews") for line in lines)
    loads = re.search(r"^set loads = \( (.*) \)$", "\n".join(lines), re.M).group(1).split()
    assert [float(value) for value in loads] == pytest.approx([value * 1e-12 for value in decks.LOADS_PF])
    assert lines.count("end") == 7 and lines.count("destroy all") == 7
    assert len([line for line in lines if line.startswith("set stops")]) == 7


def test_table_deck_drives_the_shape_at_every_slew():
    print("the PWL of every block is the committed shape at its slew")
    for edge, start, end in (("rise", 0.0, 1.2), ("fall", 1.2, 0.0)):
        text = table_deck(edge)
        alters = re.findall(r"^  alter @vin\[pwl\] = \[ (.*) \]$", text, re.M)
        assert len(alters) == 7
        for slew, alter in zip(decks.SLEWS_NS, alters):
            assert flat(pwl_points(alter)) == near(flat(expected_points(slew, start, end)), 1e-8)
        edges = [float(value) for value in re.findall(r"^  let edge = (\S+)$", text, re.M)]
        assert edges == near([3.3275 * slew * 1e-9 for slew in decks.SLEWS_NS], 1e-8)
        ends = [float(value) for value in re.findall(r"meas tran qin_edge integ i\(vin\) from=1e-09 to=(\S+)$",
                                                    text, re.M)]
        assert ends == near([1e-9 + edge_s for edge_s in edges], 1e-8)


def test_table_deck_stops_on_whole_steps_after_each_edge():
    text = table_deck("rise")
    stops = re.findall(r"^set stops = \( (.*) \)$", text, re.M)
    assert len(stops) == 7
    for slew, line in zip(decks.SLEWS_NS, stops):
        edge_s = 3.3275 * slew * 1e-9
        for load, value in zip(decks.LOADS_PF, line.split()):
            steps = float(value) / 5e-12
            assert steps == pytest.approx(round(steps), abs=1e-6)
            assert float(value) == pytest.approx(1e-9 + edge_s + 5e-9 + 30e-9 * load, abs=2.51e-12)


def test_table_deck_of_a_made_up_grid():
    print("a deck of two slews and three loads")
    text = table_deck("rise", slews=(0.1, 0.2), loads=(0.001, 0.01, 0.1))
    assert text.splitlines()[0].endswith(", 2 slews by 3 loads")
    assert text.count("foreach j 1 2 3\n") == 2
    alters = re.findall(r"^  alter @vin\[pwl\] = \[ (.*) \]$", text, re.M)
    assert len(alters) == 2
    for slew, alter in zip((0.1, 0.2), alters):
        assert flat(pwl_points(alter)) == near(flat(expected_points(slew, 0.0, 1.2)), 1e-8)


def test_table_deck_echoes_every_figure_once_per_slew():
    text = table_deck("rise")
    for i in range(1, 8):
        for name in FIGURES:
            assert text.count(f'echo "point {i} $j {name} = $&{name}"') == 1
    assert text.count("echo ") == 7 * len(FIGURES)
    for name, source in (("qvdd", "vvdd"), ("qvddh", "vvddh"), ("qvss", "vvss"), ("qin", "vin")):
        assert text.count(f"meas tran {name} integ i({source}) from=1e-09 to=$&tstop") == 7


def test_table_deck_measures_the_side_inputs():
    text = table_deck("rise", cell=made_up_cell("A&B&C"), sides={"B": 1, "C": 1})
    for name, source in (("qb", "vb"), ("qc", "vc")):
        assert text.count(f"meas tran {name} integ i({source}) from=1e-09 to=$&tstop") == 7
        assert text.count(f'echo "point 1 $j {name} = $&{name}"') == 1


def test_table_deck_echo_lines_read_back():
    print("filling the deck's echo lines as ngspice would and reading them")
    echoes = [line.strip()[6:-1] for line in table_deck("rise").splitlines() if line.strip().startswith("echo")]
    text = "\n".join(re.sub(r"\$&\w+", "1e-09", echo.replace("$j", str(j))) for j in range(1, 8) for echo in echoes)
    assert len(read_points(text)) == 49


def test_rising_edge_thresholds():
    text = table_deck("rise")
    assert "meas tran tin when v(A)=0.6 rise=1" in text
    assert "meas tran tout when v(X)=1.65 rise=1" in text
    assert "meas tran tlow when v(X)=0.66 rise=1" in text
    assert "meas tran thigh when v(X)=2.64 rise=1" in text


def test_falling_edge_starts_at_the_supply_and_ends_at_zero():
    text = table_deck("fall")
    assert text.splitlines()[0].startswith("* ma_lsdvf4_1 A fall to X fall at")
    vin = re.search(r"^vin A 0 pwl\((.*)\)$", text, re.M).group(1)
    assert vin.startswith("0 1.2 1e-09 1.2 ") and vin.endswith(" 0")
    assert "meas tran tin when v(A)=0.6 fall=1" in text
    assert "meas tran tout when v(X)=1.65 fall=1" in text


def test_inverting_arc_turns_the_output_edge():
    cell = cells.Cell(name="ma_t", inputs={"A": "VDD"}, outputs={"X": ("VDDH", "!A")})
    text = table_deck("rise", cell=cell)
    assert text.splitlines()[0].startswith("* ma_t A rise to X fall at")
    assert "meas tran tout when v(X)=1.65 fall=1" in text


@pytest.mark.parametrize("level, volts", [(1, "1.2"), (0, "0")])
def test_side_inputs_are_held(level, volts):
    text = table_deck("rise", cell=made_up_cell("A&B&C"), sides={"B": level, "C": 1})
    assert f"vb B 0 {volts}" in text.splitlines()
    assert "vc C 0 1.2" in text.splitlines()


def test_kit_cell_deck_at_a_corner_of_one_supply():
    print("the table deck of sg13g2_inv_1 at the kit's corner")
    lines = table_deck("rise", KIT, INVERTER, ports=("Y", "A", "VDD", "VSS")).splitlines()
    assert lines[0] == "* sg13g2_inv_1 A rise to Y fall at typ_1p20V_25C, 7 slews by 7 loads"
    assert lines[5:7] == ["vvdd VDD 0 1.2", "vvss VSS 0 0"]
    assert not any("vddh" in line.lower() for line in lines)
    assert "  meas tran tout when v(Y)=0.6 fall=1" in lines


def test_cell_that_needs_vddh_at_a_corner_without_it_fails():
    with pytest.raises(corners.CornerError, match="corner typ_1p20V_25C gives no voltage for VDDH"):
        table_deck("rise", KIT)


def test_leakage_deck():
    print("writing the leakage deck of ma_lsdvf4_1")
    text = decks.leakage_deck(SHIFTER, TYP, "net.spice", ["X", "A", "VDD", "VDDH", "VSS"], [{"A": 0}, {"A": 1}])
    lines = text.splitlines()
    assert lines[0] == "* ma_lsdvf4_1 leakage at typ_1p20V_3p30V_25C, 2 input states"
    assert lines[1:3] == [".lib cornerMOSlv.lib mos_tt", ".lib cornerMOShv.lib mos_tt"]
    assert "vina A 0 0" in lines
    assert "set levela = ( 0 1.2 )" in lines
    assert "foreach k 1 2" in lines
    assert "  alter vina dc = $levela[$k]" in lines
    assert "  let iin_a = i(vina)" in lines
    echoes = [line.strip()[6:-1] for line in lines if line.strip().startswith("echo")]
    assert echoes == ["state $k v_x = $&v_x", "state $k i_vdd = $&i_vdd", "state $k i_vddh = $&i_vddh",
                      "state $k iin_a = $&iin_a"]

    # fill the echo lines
    values = {1: ("0.001", "-1e-10", "-2e-11", "-5e-12"), 2: ("3.299", "-3e-10", "-4e-11", "-1e-12")}
    output = "\n".join(re.sub(r"\$&\w+", values[k][n], echo.replace("$k", str(k)))
                       for k in (1, 2) for n, echo in enumerate(echoes))
    assert read_states(output) == read_states(state_text())


def test_current_names():
    assert decks.current_names(made_up_cell("A&B&C")) == [
        ("i_vdd", "vvdd"), ("i_vddh", "vvddh"), ("iin_a", "vina"), ("iin_b", "vinb"), ("iin_c", "vinc")]
    assert decks.current_names(INVERTER) == [("i_vdd", "vvdd"), ("iin_a", "vina")]


# runs with a stand-in for ngspice
def delay_ps(i, j, side):
    return 100 * i + 10 * j + (5 * side if (i + j) % 2 == 0 else 5 * (2 - side))


def transition_ps(i, j, side):
    return 50 * i + 20 * j + (5 * (2 - side) if (i + j) % 2 == 0 else 5 * side)


def input_charge(i, side):
    return (2 + 0.01 * i + 0.1 * side) * 1e-15


def fake_output(cell, corner, name):
    """What ngspice would print for a deck, from figures chosen by hand.

    Each state k draws 0.1 nA * k from VDD and 1 nA * k from VDDH, and input A
    20 pA * k when it is high. VDDH delivers (100 + 10 side) fC and the load's
    charge, VDD 10 fC, and the ground takes what they and the input delivered
    less the load's.
    """
    if name == "transient":
        return ""
    function = logic.Function(cell.outputs["X"][1])
    if name == "leakage":
        lines = []
        for k, levels in enumerate(measure.states_of(cell), 1):
            lines += [f"state {k} v_x = {corner.vddh if function.value(levels) else 0.0}",
                      f"state {k} i_vdd = {-1e-10 * k}", f"state {k} i_vddh = {-1e-9 * k}"]
            lines += [f"state {k} iin_{pin.lower()} = {-2e-11 * k if pin == 'A' and levels[pin] else 0.0}"
                      for pin in sorted(cell.inputs)]
        return "\n".join(lines)
    pin, edge, _, side = name.split("_")
    side = int(side)
    arc = next(arc for arc in logic.arcs(sorted(cell.inputs), "X", function) if arc.pin == pin)
    rising = edge == "rise"
    lines = []
    for i in range(1, 8):
        for j in range(1, 8):
            tin = 1.1e-9
            tout = tin + delay_ps(i, j, side) * 1e-12
            half = transition_ps(i, j, side) * 1e-12 / 2
            charge = input_charge(i, side)
            load = decks.LOADS_PF[j - 1] * 1e-12 * (corner.vddh if rising else -corner.vddh)
            raw = dict(tin=tin, tout=tout, tlow=tout - half if rising else tout + half,
                       thigh=tout + half if rising else tout - half)
            raw.update(tout_last=raw["tout"], tlow_last=raw["tlow"], thigh_last=raw["thigh"],
                       vstart=0.0 if rising else corner.vddh, vend=corner.vddh if rising else 0.0,
                       qin=-charge if rising else charge, qin_edge=-0.9 * charge if rising else 0.9 * charge,
                       window=1e-8, edge=0.5e-9, qvdd=-10e-15, qvddh=-(100 + 10 * side) * 1e-15 - max(load, 0.0))
            raw["qvss"] = -raw["qvdd"] - raw["qvddh"] - raw["qin"] - load
            raw.update({decks.charge_name(side_pin): 0.0 for side_pin in arc.sides[side]})
            lines += [f"point {i} {j} {figure} = {value:.12e}" for figure, value in raw.items()]
    return "\n".join(lines)


@pytest.fixture
def fake_ngspice(monkeypatch):
    """Replace ngspice by fake_output; change(name, text) may spoil one deck's output."""
    ran = []
    state = {"change": lambda name, text: text, "stderr": ""}

    def execute(deck_text, folder, deck_name="deck.cir", timeout=600, path=None):
        name = deck_name[:-len(".cir")]
        ran.append((name, deck_text))
        cell = made_up_cell("A&(B|C)") if "ma_t " in deck_text.splitlines()[0] else SHIFTER
        text = state["change"](name, fake_output(cell, TYP, name))
        return spice.Output(Path(folder) / deck_name, Path(folder) / (name + ".log"), text, state["stderr"])

    monkeypatch.setattr(spice, "execute", execute)
    return ran, state


def characterise(tmp_path, cell):
    netlist = tmp_path / "ma_t.spice"
    netlist.write_text(".subckt ma_t X A B C VDD VDDH VSS\n.ends\n")
    return measure.characterise(cell, TYP, netlist, ["X", "A", "B", "C", "VDD", "VDDH", "VSS"],
                                tmp_path / "run", WAVEFORM, jobs=2, progress=print)


def test_characterise_takes_the_worst_side_per_point(tmp_path, fake_ngspice):
    ran, _ = fake_ngspice
    result = characterise(tmp_path, made_up_cell("A&(B|C)"))
    names = [name for name, _ in ran]
    assert names[:2] == ["leakage", "transient"]
    assert sorted(names[2:]) == sorted(["A_rise_X_0", "A_rise_X_1", "A_rise_X_2", "A_fall_X_0", "A_fall_X_1",
                                        "A_fall_X_2", "B_rise_X_0", "B_fall_X_0", "C_rise_X_0", "C_fall_X_0"])
    assert ran[1][1].count("foreach j 1\n") == 1 and "set loads = ( 6.48e-14 )" in ran[1][1]
    assert [(arc.pin, arc.sense) for arc in result.arcs] == [("A", "positive_unate"), ("B", "positive_unate"),
                                                             ("C", "positive_unate")]

    # slews down, loads across, worst of three sides
    first = result.arcs[0]
    for edge in ("rise", "fall"):
        for i in range(1, 8):
            assert first.delay[edge].values[i - 1] == pytest.approx(
                [max(delay_ps(i, j, side) for side in range(3)) / 1000 for j in range(1, 8)])
            assert first.transition[edge].values[i - 1] == pytest.approx(
                [max(transition_ps(i, j, side) for side in range(3)) / 1000 for j in range(1, 8)])
    assert result.arcs[1].delay["rise"].values[0][:2] == pytest.approx([0.11, 0.13])


def test_characterise_drives_the_waveform(tmp_path, fake_ngspice):
    print("the probe deck and every table deck drive the committed shape")
    ran, _ = fake_ngspice
    characterise(tmp_path, made_up_cell("A&(B|C)"))
    probe = dict(ran)["transient"]
    alter = re.search(r"^  alter @vin\[pwl\] = \[ (.*) \]$", probe, re.M).group(1)
    assert flat(pwl_points(alter)) == near(flat(expected_points(decks.SLEWS_NS[3], 0.0, 1.2)), 1e-8)
    table = dict(ran)["A_fall_X_2"]
    alters = re.findall(r"^  alter @vin\[pwl\] = \[ (.*) \]$", table, re.M)
    assert len(alters) == 7
    for slew, alter in zip(decks.SLEWS_NS, alters):
        assert flat(pwl_points(alter)) == near(flat(expected_points(slew, 1.2, 0.0)), 1e-8)


def test_characterise_energy_and_capacitance_by_hand(tmp_path, fake_ngspice):
    print("checking energy less the static currents, and input capacitance less the gate current")
    result = characterise(tmp_path, made_up_cell("A&(B|C)"))
    first = result.arcs[0]

    # VDDH worst is side B&C, between the states !A&B&C (k=4) and A&B&C (k=8)
    assert first.energy["rise"]["VDDH"].values[0][0] == pytest.approx(
        (3.3 * (120e-15 + 3.3e-15 - (4e-9 * 0.1e-9 + 8e-9 * 9.9e-9)) - 0.001e-12 * 3.3 ** 2) * 1e12)
    assert first.energy["rise"]["VDDH"].values[0][0] == pytest.approx(0.39573732)
    assert first.energy["fall"]["VDDH"].values[0][0] == pytest.approx(
        3.3 * (120e-15 - (8e-9 * 0.1e-9 + 4e-9 * 9.9e-9)) * 1e12)
    assert first.energy["fall"]["VDDH"].values[0][0] == pytest.approx(0.39586668)

    # VDD worst is side B&C too, whose input charge is the largest though it leaks most
    assert first.energy["rise"]["VDD"].values[0][0] == pytest.approx(
        1.2 * (10e-15 - (4e-10 * 0.1e-9 + 8e-10 * 9.9e-9) + (2.21e-15 - 16e-11 * 9.9e-9) / 2) * 1e12)
    assert first.energy["rise"]["VDD"].values[0][0] == pytest.approx(0.0133154976)

    # input charge while the input moves, 0.9 of the whole, less A's gate current after the crossing
    least, greatest = 0.9 * 2.21e-15 - 16e-11 * 0.4e-9, 0.9 * 2.27e-15 - 16e-11 * 0.4e-9
    mean = 0.9 * 2.24e-15 - 16e-11 * 0.4e-9
    assert result.capacitance["A"]["rise"] == pytest.approx(
        (mean / 1.2 * 1e12, least / 1.2 * 1e12, greatest / 1.2 * 1e12), rel=1e-7)
    assert result.capacitance["B"]["fall"] == pytest.approx(
        (0.9 * 2.04e-3 / 1.2, 0.9 * 2.01e-3 / 1.2, 0.9 * 2.07e-3 / 1.2), rel=1e-7)

    # leakage of A&B&C (k=8): A's 160 pA at 1.2 V counts with VDD
    assert result.leakage[7] == ({"A": 1, "B": 1, "C": 1},
                                 pytest.approx({"VDD": 960.0 + 192.0, "VDDH": 26400.0}))
    assert result.leakage[3] == ({"A": 0, "B": 1, "C": 1}, pytest.approx({"VDD": 480.0, "VDDH": 13200.0}))


def test_characterise_names_the_failed_point(tmp_path, fake_ngspice):
    _, state = fake_ngspice
    state["change"] = lambda name, text: (text.replace("point 3 4 tout = ", "point 3 4 tout = \n* ")
                                          if name == "A_rise_X_1" else text)
    with pytest.raises(measure.CharError, match="ma_t at typ_1p20V_3p30V_25C, A rise to X when B&!C, "
                                                "point 3 4, tout: no value"):
        characterise(tmp_path, made_up_cell("A&(B|C)"))


def test_characterise_names_the_point_off_its_rail(tmp_path, fake_ngspice):
    _, state = fake_ngspice
    state["change"] = lambda name, text: (re.sub(r"point 2 5 vend = \S+", "point 2 5 vend = 2.9", text)
                                          if name == "B_rise_X_0" else text)
    with pytest.raises(measure.CharError, match=r"B rise to X when A&!C, point 2 5 \(slew 0.0966 ns, load 0.108 pF\)"):
        characterise(tmp_path, made_up_cell("A&(B|C)"))


def test_characterise_names_the_point_of_a_negative_energy(tmp_path, fake_ngspice):
    print("VDD delivers 10 fC less at one point, so its energy falls below the noise bound")
    _, state = fake_ngspice

    def change(name, text):
        if name != "C_fall_X_0":
            return text
        text = re.sub(r"point 6 2 qvdd = \S+", "point 6 2 qvdd = 0", text)
        qvss = float(re.search(r"point 6 2 qvss = (\S+)", text).group(1))
        return re.sub(r"point 6 2 qvss = \S+", f"point 6 2 qvss = {qvss - 10e-15:.12e}", text)

    state["change"] = change
    with pytest.raises(measure.CharError, match=r"ma_t at typ_1p20V_3p30V_25C, C fall to X when A&!B, point 6 2 "
                                                r"\(slew 1.263 ns, load 0.0234 pF\): internal energy from VDD on the "
                                                r"fall of X is -\S+ fJ, below -0.05 fJ"):
        characterise(tmp_path, made_up_cell("A&(B|C)"))


def test_characterise_names_the_point_off_its_balance(tmp_path, fake_ngspice):
    _, state = fake_ngspice
    state["change"] = lambda name, text: (re.sub(r"point 7 7 qvss = \S+", "point 7 7 qvss = 1e-12", text)
                                          if name == "A_rise_X_0" else text)
    with pytest.raises(measure.CharError, match=r"A rise to X when !B&C, point 7 7 \(slew 2.5074 ns, load 0.3 pF\): "
                                                "the ground took 1e-12 C"):
        characterise(tmp_path, made_up_cell("A&(B|C)"))


def test_characterise_checks_the_leakage_levels(tmp_path, fake_ngspice):
    _, state = fake_ngspice
    state["change"] = lambda name, text: text.replace("state 8 v_x = 3.3", "state 8 v_x = 0.0")
    with pytest.raises(measure.CharError, match="leakage, state A&B&C: X at 0 V, not within 1% of 3.3 V"):
        characterise(tmp_path, made_up_cell("A&(B|C)"))


def test_characterise_needs_every_input_current(tmp_path, fake_ngspice):
    _, state = fake_ngspice
    state["change"] = lambda name, text: re.sub(r"state 5 iin_b = \S+\n", "", text)
    with pytest.raises(measure.CharError, match="leakage, state A&!B&!C: missing iin_b"):
        characterise(tmp_path, made_up_cell("A&(B|C)"))


def test_characterise_without_netlist_fails(tmp_path):
    with pytest.raises(measure.CharError, match="no extracted netlist"):
        measure.characterise(SHIFTER, TYP, tmp_path / "missing.spice", [], tmp_path / "run", WAVEFORM)


def test_characterise_turns_a_runner_failure_into_its_own(tmp_path, monkeypatch):
    def execute(deck_text, folder, deck_name="deck.cir", timeout=600, path=None):
        raise spice.SpiceError(f"{deck_name}: ngspice not found on PATH")

    monkeypatch.setattr(spice, "execute", execute)
    with pytest.raises(measure.CharError, match="ma_t at typ_1p20V_3p30V_25C, leakage: leakage.cir: ngspice not found"):
        characterise(tmp_path, made_up_cell("A&(B|C)"))


def test_characterise_reports_an_ngspice_error_line_as_its_own(tmp_path, fake_ngspice):
    _, state = fake_ngspice
    state["stderr"] = "Error: measure  tout  when(WHEN) : out of interval"
    with pytest.raises(measure.CharError, match="out of interval"):
        characterise(tmp_path, made_up_cell("A&(B|C)"))
