"""Characteriser deck, figure and run tests"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from malift import spice  # noqa: E402
from malift.char import cells, corners, decks, logic, measure  # noqa: E402

SHIFTER = cells.CELLS["ma_lsdvf4_1"]
TYP = corners.Corner("typ_1p20V_3p30V_25C", "tt", 1.2, 3.3, 25.0)
SLOW = corners.Corner("slow_1p08V_3p00V_125C", "ss", 1.08, 3.0, 125.0)
FIGURES = decks.TABLE_FIGURES + ("qvdd", "qvddh")
SUPPLIES = {"VDD": 1.2, "VDDH": 3.3}
LEAKAGE_BEFORE_W = {"VDD": 0.5e-9, "VDDH": 1e-9}
LEAKAGE_W = {"VDD": 1e-9, "VDDH": 2e-9}
RISE = dict(tin=1.1e-9, tout=1.9e-9, tlow=1.7e-9, thigh=2.1e-9, tout_last=1.9e-9, tlow_last=1.7e-9,
            thigh_last=2.1e-9, vstart=0.0, vend=3.3, qin=-2e-15, window=10e-9, qvdd=-12e-15, qvddh=-100e-15)
FALL = dict(RISE, tlow=2.1e-9, thigh=1.7e-9, tlow_last=2.1e-9, thigh_last=1.7e-9, vstart=3.3, vend=0.0, qin=2e-15)

# the input crosses 50 % 0.1 ns into the 10 ns window
BEFORE_S, AFTER_S = 0.1e-9, 9.9e-9


def made_up_cell(function):
    return cells.Cell(name="ma_t", inputs={"A": "VDD", "B": "VDD", "C": "VDD"},
                      outputs={"X": ("VDDH", function)})


# point figures
def figures(raw, input_edge="rise", output_edge="rise", load_pf=0.01, before=LEAKAGE_BEFORE_W, after=LEAKAGE_W):
    return measure.point_figures(raw, input_edge, output_edge, 3.3, load_pf, SUPPLIES, "VDDH",
                                 before, after, "test point")


def leaked(supply, before=LEAKAGE_BEFORE_W, after=LEAKAGE_W):
    return before[supply] * BEFORE_S + after[supply] * AFTER_S


def test_rising_point_by_hand():
    print("checking a rising point: delay, transition, energy less load and leakage, input charge")
    point = figures(RISE)
    assert point.delay == pytest.approx(0.8)
    assert point.transition == pytest.approx(0.4)
    assert point.energy["VDDH"] == pytest.approx((330e-15 - 10e-15 * 3.3 ** 2 - leaked("VDDH")) * 1e12)
    assert point.energy["VDDH"] == pytest.approx(0.2210801)
    assert point.energy["VDD"] == pytest.approx((12e-15 * 1.2 - leaked("VDD")) * 1e12)
    assert point.input_charge == pytest.approx(2e-15)


def test_falling_point_keeps_the_load_energy():
    point = figures(FALL, "fall", "fall")
    assert point.delay == pytest.approx(0.8)
    assert point.transition == pytest.approx(0.4)
    assert point.energy["VDDH"] == pytest.approx((330e-15 - leaked("VDDH")) * 1e12)
    assert point.input_charge == pytest.approx(2e-15)


def test_load_energy_comes_off_the_output_supply_only():
    heavy = figures(RISE, load_pf=0.1)
    light = figures(RISE, load_pf=0.01)
    assert heavy.energy["VDD"] == light.energy["VDD"]
    assert light.energy["VDDH"] - heavy.energy["VDDH"] == pytest.approx(0.09e-12 * 3.3 ** 2 * 1e12)


def test_input_charge_per_edge():
    assert figures(dict(RISE, qin=-3e-15), "rise").input_charge == pytest.approx(3e-15)
    assert figures(dict(FALL, qin=3e-15), "fall", "fall").input_charge == pytest.approx(3e-15)


@pytest.mark.parametrize("raw, edge", [
    (dict(RISE, qin=0.0), "rise"), (dict(RISE, qin=2e-15), "rise"),
    (dict(FALL, qin=0.0), "fall"), (dict(FALL, qin=-2e-15), "fall"),
], ids=["rise-zero", "rise-wrong-sign", "fall-zero", "fall-wrong-sign"])
def test_input_charge_of_no_or_wrong_sign_fails(raw, edge):
    with pytest.raises(measure.CharError, match=f"input took no charge .* on its {edge}"):
        figures(raw, edge, "rise" if raw["vend"] > 1 else "fall")


@pytest.mark.parametrize("raw, edge, name, value", [
    (RISE, "rise", "vstart", 0.032), (RISE, "rise", "vstart", -0.032), (RISE, "rise", "vend", 3.268),
    (FALL, "fall", "vstart", 3.268), (FALL, "fall", "vend", 0.032), (FALL, "fall", "vend", -0.032),
])
def test_output_just_inside_its_rail_passes(raw, edge, name, value):
    figures(dict(raw, **{name: value}), edge, edge)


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
        figures(dict(raw, **{name: value}), edge, edge)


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
        figures(dict(raw, **{name + "_last": raw[name] + 0.11e-12}), edge, edge)


@pytest.mark.parametrize("name", ["tout", "tlow", "thigh"])
def test_last_crossing_within_its_tolerance_passes(name):
    figures(dict(RISE, **{name + "_last": RISE[name] + 0.09e-12}))


@pytest.mark.parametrize("tin", [1.0e-9, 1.0e-9 + 10e-9], ids=["at-start", "at-end"])
def test_input_crossing_outside_the_window_fails(tin):
    with pytest.raises(measure.CharError, match="outside the window"):
        figures(dict(RISE, tin=tin))


@pytest.mark.parametrize("order", ["before-less", "after-less"])
def test_leakage_before_and_after_the_edge_in_both_orders(order):
    print(f"leakage of the two states, {order}")
    low, high = {"VDD": 1e-9, "VDDH": 1e-9}, {"VDD": 5e-9, "VDDH": 5e-9}
    before, after = (low, high) if order == "before-less" else (high, low)
    point = figures(RISE, before=before, after=after)
    assert point.energy["VDD"] == pytest.approx((12e-15 * 1.2 - leaked("VDD", before, after)) * 1e12)
    assert point.energy["VDD"] != pytest.approx(figures(RISE, before=after, after=before).energy["VDD"])


@pytest.mark.parametrize("raw, edge", [
    (dict(RISE, tlow=2.1e-9, thigh=1.7e-9, tlow_last=2.1e-9, thigh_last=1.7e-9), "rise"),
    (dict(RISE, thigh=1.7e-9, thigh_last=1.7e-9), "rise"),
    (dict(FALL, tlow=1.7e-9, thigh=2.1e-9, tlow_last=1.7e-9, thigh_last=2.1e-9), "fall"),
    (dict(FALL, thigh=2.1e-9, thigh_last=2.1e-9), "fall"),
], ids=["rise-swapped", "rise-equal", "fall-swapped", "fall-equal"])
def test_slew_crossings_out_of_order_fail(raw, edge):
    with pytest.raises(measure.CharError, match="20 % and 80 % crossings are out of order"):
        figures(raw, edge, edge)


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


def test_every_point_reads():
    print("reading 49 points of 10 figures")
    points = read_points(point_text())
    assert len(points) == 49
    assert points[(3, 4)]["tout"] == pytest.approx(3.004e-9)
    assert set(points[(7, 7)]) == set(FIGURES)


def test_lines_that_are_not_point_lines_are_ignored():
    noise = ("Circuit: * ma_lsdvf4_1 A rise to X rise\ntout                =  1.234e-09 targ=  1.234e-09\n"
             "pointless = 1\npoint\n  No. of Data Rows : 1234\n")
    assert read_points(noise + point_text() + "\n" + noise) == read_points(point_text())


def test_missing_figure_names_its_point():
    text = "\n".join(line for line in point_text().splitlines() if not line.startswith("point 3 4 tout "))
    with pytest.raises(measure.CharError, match="deck, point 3 4: missing tout"):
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


# leakage states
def state_text(low=0.001, high=3.299):
    return ("state 1 v_x = {low}\nstate 1 i_vdd = -1e-10\nstate 1 i_vddh = -2e-11\n"
            "state 2 v_x = {high}\nstate 2 i_vdd = -3e-10\nstate 2 i_vddh = -4e-11\n").format(low=low, high=high)


def read_states(text):
    return measure.read_states(text, [{"A": 0}, {"A": 1}], SHIFTER, TYP, "leakage")


def test_states_read_as_power():
    print("reading the leakage of both input states")
    leakage = read_states("Circuit: * leakage\n" + state_text())
    assert [levels for levels, _ in leakage] == [{"A": 0}, {"A": 1}]
    assert leakage[0][1] == pytest.approx({"VDD": 120.0, "VDDH": 66.0})
    assert leakage[1][1] == pytest.approx({"VDD": 360.0, "VDDH": 132.0})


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


def test_missing_state_value_fails():
    text = state_text().replace("state 2 i_vddh = -4e-11\n", "")
    with pytest.raises(measure.CharError, match="state A: missing i_vddh"):
        read_states(text)


@pytest.mark.parametrize("value, pattern", [
    ("", "no value"), ("-2e-1l", "cannot read a number"), ("nan", "'nan' is not a finite number"),
])
def test_bad_state_value_fails(value, pattern):
    with pytest.raises(measure.CharError, match=f"state 1, i_vddh: {pattern}"):
        read_states(state_text().replace("state 1 i_vddh = -2e-11", f"state 1 i_vddh = {value}"))


def test_state_value_printed_twice_fails():
    with pytest.raises(measure.CharError, match="state 2, v_x: printed twice"):
        read_states(state_text() + "state 2 v_x = 3.3\n")


@pytest.mark.parametrize("k", ["0", "3", "x"])
def test_state_outside_fails(k):
    with pytest.raises(measure.CharError, match=f"state {k}, v_x: not one of the 2 states"):
        read_states(state_text() + f"state {k} v_x = 0\n")


def test_unknown_state_figure_fails():
    print("a state line with a figure that the deck does not print")
    with pytest.raises(measure.CharError, match="state 1: i_foo is not a figure of this deck"):
        read_states(state_text() + "state 1 i_foo = 1\n")


def test_states_of_cover_every_input_level():
    assert measure.states_of(made_up_cell("A&B&C"))[:3] == [
        {"A": 0, "B": 0, "C": 0}, {"A": 0, "B": 0, "C": 1}, {"A": 0, "B": 1, "C": 0}]
    assert len(measure.states_of(made_up_cell("A&B&C"))) == 8


# decks
def table_deck(edge, corner=TYP, cell=SHIFTER, sides=None):
    arc = logic.arcs(sorted(cell.inputs), "X", logic.Function(cell.outputs["X"][1]))[0]
    return decks.table_deck(cell, corner, "build/extracted/ma_lsdvf4_1.spice", ["X", "A", "VDD", "VDDH", "VSS"],
                            arc, edge, arc.sides[0] if sides is None else sides)


def test_table_deck_begins_with_its_title_and_the_kit():
    print("writing the rising table deck of ma_lsdvf4_1")
    lines = table_deck("rise").splitlines()
    assert lines[0] == "* ma_lsdvf4_1 A rise to X rise at typ_1p20V_3p30V_25C, 7 slews by 7 loads"
    assert lines[1:3] == [".lib cornerMOSlv.lib mos_tt", ".lib cornerMOShv.lib mos_tt"]
    assert lines[3] == f".include {Path('build/extracted/ma_lsdvf4_1.spice').absolute()}"
    assert lines[4:9] == [".temp 25", "vvdd VDD 0 1.2", "vvddh VDDH 0 3.3", "vvss VSS 0 0",
                          "vin A 0 pwl(0 0 1e-09 0 1.031e-09 1.2)"]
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


def test_table_deck_loops_once_over_the_grid():
    lines = [line.strip() for line in table_deck("rise").splitlines()]
    assert [line for line in lines if line.startswith("foreach")] == ["foreach i 1 2 3 4 5 6 7", "foreach j 1 2 3 4 5 6 7"]
    slews = re.search(r"^set slews = \( (.*) \)$", "\n".join(lines), re.M).group(1).split()
    loads = re.search(r"^set loads = \( (.*) \)$", "\n".join(lines), re.M).group(1).split()
    assert [float(value) for value in slews] == pytest.approx([value * 1e-9 for value in decks.SLEWS_NS])
    assert [float(value) for value in loads] == pytest.approx([value * 1e-12 for value in decks.LOADS_PF])
    assert lines.count("end") == 2


def test_table_deck_echoes_every_figure_once():
    text = table_deck("rise")
    for name in FIGURES:
        assert text.count(f'echo "point $i $j {name} = $&{name}"') == 1
    assert "meas tran qvdd integ i(vvdd) from=1e-09 to=$&tstop" in text
    assert "meas tran qvddh integ i(vvddh) from=1e-09 to=$&tstop" in text
    assert "meas tran qin integ i(vin) from=1e-09 to=$&tstop" in text


def test_table_deck_echo_lines_read_back():
    print("filling the deck's echo lines as ngspice would and reading them")
    echoes = [line.strip()[6:-1] for line in table_deck("rise").splitlines() if line.strip().startswith("echo")]
    text = "\n".join(echo.replace("$i", str(i)).replace("$j", str(j)).replace(f"$&{echo.split()[3]}", "1e-09")
                     for i in range(1, 8) for j in range(1, 8) for echo in echoes)
    assert len(read_points(text)) == 49


def test_ramp_is_the_slew_over_60_percent():
    text = table_deck("rise")
    assert "let tend = 1e-09 + $slews[$i] / 0.6" in text
    ramp = re.search(r"pwl\(0 0 1e-09 0 (\S+) 1.2\)", text).group(1)
    assert float(ramp) - 1e-9 == pytest.approx(decks.SLEWS_NS[0] * 1e-9 / 0.6)
    assert decks.ramp_s(0.6) == pytest.approx(1e-9)


def test_rising_edge_thresholds():
    text = table_deck("rise")
    assert "alter @vin[pwl] = [ 0 0 1e-09 0 $&tend 1.2 ]" in text
    assert "meas tran tin when v(A)=0.6 rise=1" in text
    assert "meas tran tout when v(X)=1.65 rise=1" in text
    assert "meas tran tlow when v(X)=0.66 rise=1" in text
    assert "meas tran thigh when v(X)=2.64 rise=1" in text


def test_falling_edge_starts_at_the_supply_and_ends_at_zero():
    text = table_deck("fall")
    assert text.splitlines()[0].startswith("* ma_lsdvf4_1 A fall to X fall at")
    assert "vin A 0 pwl(0 1.2 1e-09 1.2 1.031e-09 0)" in text
    assert "alter @vin[pwl] = [ 0 1.2 1e-09 1.2 $&tend 0 ]" in text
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
    echoes = [line.strip()[6:-1] for line in lines if line.strip().startswith("echo")]
    assert echoes == ["state $k v_x = $&v_x", "state $k i_vdd = $&i_vdd", "state $k i_vddh = $&i_vddh"]

    # fill the echo lines
    values = {1: ("0.001", "-1e-10", "-2e-11"), 2: ("3.299", "-3e-10", "-4e-11")}
    output = "\n".join(re.sub(r"\$&\w+", values[k][n], echo.replace("$k", str(k)))
                       for k in (1, 2) for n, echo in enumerate(echoes))
    assert read_states(output) == read_states(state_text())


# runs with a stand-in for ngspice
def delay_ps(i, j, side):
    return 100 * i + 10 * j + (5 * side if (i + j) % 2 == 0 else 5 * (2 - side))


def transition_ps(i, j, side):
    return 50 * i + 20 * j + (5 * (2 - side) if (i + j) % 2 == 0 else 5 * side)


def fake_output(cell, corner, name):
    """What ngspice would print for a deck, from figures chosen by hand."""
    if name == "transient":
        return ""
    if name == "leakage":
        function = logic.Function(cell.outputs["X"][1])
        lines = []
        for k, levels in enumerate(measure.states_of(cell), 1):
            lines += [f"state {k} v_x = {corner.vddh if function.value(levels) else 0.0}",
                      f"state {k} i_vdd = {-1e-10 * k}", f"state {k} i_vddh = {-1e-9 * k}"]
        return "\n".join(lines)
    pin, edge, _, side = name.split("_")
    side = int(side)
    rising = edge == "rise"
    lines = []
    for i in range(1, 8):
        for j in range(1, 8):
            tin = 1.1e-9
            tout = tin + delay_ps(i, j, side) * 1e-12
            half = transition_ps(i, j, side) * 1e-12 / 2
            charge = (2 + 0.01 * i + 0.1 * side) * 1e-15
            raw = dict(tin=tin, tout=tout, tlow=tout - half if rising else tout + half,
                       thigh=tout + half if rising else tout - half)
            raw.update(tout_last=raw["tout"], tlow_last=raw["tlow"], thigh_last=raw["thigh"],
                       vstart=0.0 if rising else corner.vddh, vend=corner.vddh if rising else 0.0,
                       qin=-charge if rising else charge, window=1e-8,
                       qvdd=-10e-15, qvddh=-(100 + 10 * side) * 1e-15)
            lines += [f"point {i} {j} {figure} = {value:.9e}" for figure, value in raw.items()]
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
                                tmp_path / "run", jobs=2, progress=print)


def test_characterise_takes_the_worst_side_per_point(tmp_path, fake_ngspice):
    ran, _ = fake_ngspice
    result = characterise(tmp_path, made_up_cell("A&(B|C)"))
    names = [name for name, _ in ran]
    assert names[:2] == ["leakage", "transient"]
    assert sorted(names[2:]) == sorted(["A_rise_X_0", "A_rise_X_1", "A_rise_X_2", "A_fall_X_0", "A_fall_X_1",
                                        "A_fall_X_2", "B_rise_X_0", "B_fall_X_0", "C_rise_X_0", "C_fall_X_0"])
    assert "foreach i 1\n" in ran[1][1] and "foreach j 1\n" in ran[1][1]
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


def test_characterise_energy_and_capacitance_by_hand(tmp_path, fake_ngspice):
    print("checking energy less the leakage of the state after the edge, and input capacitance")
    result = characterise(tmp_path, made_up_cell("A&(B|C)"))
    first = result.arcs[0]

    # VDDH worst is side B&C, between the states !A&B&C (k=4) and A&B&C (k=8)
    assert first.energy["rise"]["VDDH"].values[0][0] == pytest.approx(
        (3.3 * 120e-15 - 3.3 * (4e-9 * 0.1e-9 + 8e-9 * 9.9e-9) - 0.001e-12 * 3.3 ** 2) * 1e12)
    assert first.energy["rise"]["VDDH"].values[0][0] == pytest.approx(0.38484732)
    assert first.energy["fall"]["VDDH"].values[0][0] == pytest.approx(0.39586668)

    # VDD worst is side !B&C, between the states !A&!B&C (k=2) and A&!B&C (k=6), which leak least
    assert first.energy["rise"]["VDD"].values[0][0] == pytest.approx(
        (1.2 * 10e-15 - 1.2 * (2e-10 * 0.1e-9 + 6e-10 * 9.9e-9)) * 1e12)
    assert result.capacitance["A"]["rise"] == pytest.approx((2.24e-3 / 1.2, 2.21e-3 / 1.2, 2.27e-3 / 1.2))
    assert result.capacitance["B"]["fall"] == pytest.approx((2.04e-3 / 1.2, 2.01e-3 / 1.2, 2.07e-3 / 1.2))
    assert result.leakage[7] == ({"A": 1, "B": 1, "C": 1}, pytest.approx({"VDD": 960.0, "VDDH": 26400.0}))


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


def test_characterise_checks_the_leakage_levels(tmp_path, fake_ngspice):
    _, state = fake_ngspice
    state["change"] = lambda name, text: text.replace("state 8 v_x = 3.3", "state 8 v_x = 0.0")
    with pytest.raises(measure.CharError, match="leakage, state A&B&C: X at 0 V, not within 1% of 3.3 V"):
        characterise(tmp_path, made_up_cell("A&(B|C)"))


def test_characterise_without_netlist_fails(tmp_path):
    with pytest.raises(measure.CharError, match="no extracted netlist"):
        measure.characterise(SHIFTER, TYP, tmp_path / "missing.spice", [], tmp_path / "run")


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
