"""ma_lsdvf4_1 sizing cross-check tests"""

import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lsdvf4_crosscheck as check  # noqa: E402

VDD = 1.2
VDDH = 3.3
RISE_AT = 2e-9
FALL_AT = 32e-9
EDGE = 100e-12


def pulse_a():
    times = [0.0, RISE_AT, RISE_AT + EDGE, FALL_AT, FALL_AT + EDGE, 54e-9]
    return times, [0.0, 0.0, VDD, VDD, 0.0, 0.0]


def follower(rise, fall, inverted=False):
    """A, and X reaching 90 % of VDDH rise after A rises and 10 % fall after A falls."""
    times = [0.0, RISE_AT, RISE_AT + rise, RISE_AT + rise + 1e-10,
             FALL_AT, FALL_AT + fall, FALL_AT + fall + 1e-10, 54e-9]
    x = [0.0, 0.0, 0.9 * VDDH, VDDH, VDDH, 0.1 * VDDH, 0.0, 0.0]
    if inverted:
        x = [VDDH - value for value in x]
    a = [check.value_at(*pulse_a(), time) for time in times]
    return times, a, x


def triangle(peak):
    return [0.0, 1e-9, 2e-9, 3e-9], [0.0, 0.0, peak, 0.0]


# crossing
def test_crossing_just_inside_threshold():
    times, values = triangle(1.001)
    assert check.crossing(times, values, 1.0, True) == pytest.approx(1e-9 + 1e-9 / 1.001)


def test_crossing_just_short_of_threshold_is_none():
    assert check.crossing(*triangle(0.999), 1.0, True) is None


def test_falling_crossing_just_inside_and_short():
    times, values = [0.0, 1e-9, 2e-9], [3.3, 3.3, 0.329]
    assert check.crossing(times, values, 0.33, False) is not None
    assert check.crossing(times, [3.3, 3.3, 0.331], 0.33, False) is None


def test_crossing_already_past_at_start_fails():
    with pytest.raises(check.CheckError, match="already past"):
        check.crossing(*triangle(2.0), 1.0, True, start=2e-9)


def test_edge_start_extrapolates_to_ramp_start():
    start, end = check.edge(*pulse_a(), VDD, True)
    assert start == pytest.approx(RISE_AT)
    assert end == pytest.approx(RISE_AT + EDGE)
    start, _ = check.edge(*pulse_a(), VDD, False, end)
    assert start == pytest.approx(FALL_AT)


# sense of the edges
def test_follower_gives_both_delays():
    print("measuring a synthetic follower")
    result = check.delays(*follower(0.65e-9, 1.39e-9), VDD, VDDH)
    assert result["rise"] == pytest.approx(0.65e-9)
    assert result["fall"] == pytest.approx(1.39e-9)


def test_inverted_x_fails():
    with pytest.raises(check.CheckError, match="does not follow A"):
        check.delays(*follower(0.65e-9, 1.39e-9, inverted=True), VDD, VDDH)


def test_x_that_never_rises_fails():
    times, a, x = follower(0.65e-9, 1.39e-9)
    with pytest.raises(check.CheckError, match="does not rise"):
        check.delays(times, a, [0.0] * len(x), VDD, VDDH)


def test_delay_agreement_just_inside_and_past_tolerance():
    assert check.agrees(1.099e-9, 1e-9)
    assert check.agrees(0.901e-9, 1e-9)
    assert not check.agrees(1.101e-9, 1e-9)
    assert not check.agrees(0.899e-9, 1e-9)
    assert not check.agrees(None, 1e-9)
    assert not check.agrees(1e-9, None)
    assert not check.agrees(math.nan, 1e-9)


# square law
def test_inverter_point_hand_worked_nmos_saturated():
    # NMOS 12.5 uA at 0.5 V overdrive, PMOS in triode at 1.4 V overdrive
    point = check.inverter_point((100e-6, 0.7), (200e-6, 0.7), 1.2, 3.3)
    assert point["current"] == pytest.approx(12.5e-6, rel=1e-6)
    assert point["out"] == pytest.approx(3.3 - 0.0453783, abs=1e-6)
    assert point["nmos_saturated"] and not point["pmos_saturated"]


def test_inverter_point_hand_worked_pmos_saturated():
    # PMOS 98 uA at 1.4 V overdrive, NMOS in triode at 0.7 V overdrive
    point = check.inverter_point((1000e-6, 0.5), (100e-6, 0.7), 1.2, 3.3)
    assert point["current"] == pytest.approx(98e-6, rel=1e-6)
    assert point["out"] == pytest.approx(0.1577826, abs=1e-6)
    assert point["pmos_saturated"] and not point["nmos_saturated"]


def test_inverter_point_with_a_device_off_fails():
    with pytest.raises(check.SquareLawError, match="off"):
        check.inverter_point((100e-6, 1.3), (200e-6, 0.7), 1.2, 3.3)


def test_fits_recover_square_law_devices():
    gates = [i * 0.01 for i in range(331)]
    saturated = [check.square_law(400e-6, 0.5, gate, 3.3) for gate in gates]
    fit = check.fit_saturation(gates, saturated)
    assert fit["threshold"] == pytest.approx(0.5, abs=1e-6)
    assert fit["gain"] == pytest.approx(400e-6, rel=1e-6)
    linear = [check.square_law(300e-6, 0.6, gate, 0.1) for gate in gates]
    fit = check.fit_linear(gates, linear, 0.1)
    assert fit["threshold"] == pytest.approx(0.6, abs=1e-6)
    assert fit["gain"] == pytest.approx(300e-6, rel=1e-6)


# steepest tangent
GATES = [0.5 * i for i in range(9)]
EARLY = [0, 0, 1, 4, 6, 7, 8, 9, 10]
LATE = [0, 1, 2, 3, 4, 6, 9, 10, 10]


@pytest.mark.parametrize("values, index", [(EARLY, 3), (LATE, 5)])
def test_steepest_tangent_early_and_late_in_the_sweep(values, index):
    print(f"steepest tangent at point {index}")
    assert check.steepest_tangent(GATES, values, "test") == (5.0, index)


# slope 5 through 4 at 1.5 V (EARLY) or through 6 at 2.5 V (LATE)
@pytest.mark.parametrize("values, crossing", [(EARLY, 0.7), (LATE, 1.3)])
def test_fits_take_the_steepest_tangent(values, crossing):
    fit = check.fit_saturation(GATES, [(1e-3 * value) ** 2 for value in values])
    assert fit["threshold"] == pytest.approx(crossing, abs=1e-9)
    assert fit["gain"] == pytest.approx(2 * 5e-3 ** 2, rel=1e-9)
    fit = check.fit_linear(GATES, [1e-5 * value for value in values], 0.1)
    assert fit["threshold"] == pytest.approx(crossing - 0.05, abs=1e-9)
    assert fit["gain"] == pytest.approx(5e-4, rel=1e-9)


def test_steepest_tangent_of_five_points_and_of_four():
    assert check.steepest_tangent(GATES[:5], EARLY[:5], "test") == (5.0, 3)
    with pytest.raises(check.SquareLawError, match="too short"):
        check.steepest_tangent(GATES[:4], EARLY[:4], "test")


@pytest.mark.parametrize("values", [[0.0] * 9, [10 - value for value in EARLY]])
def test_sweep_that_never_rises_fails(values):
    with pytest.raises(check.SquareLawError, match="never turns on"):
        check.steepest_tangent(GATES, values, "test")
    with pytest.raises(check.SquareLawError, match="never turns on"):
        check.fit_linear(GATES, values, 0.1)


def test_sweep_without_current_fails_the_saturation_fit():
    with pytest.raises(check.SquareLawError, match="never turns on"):
        check.fit_saturation(GATES, [-1e-12] * 9)


@pytest.mark.parametrize("gates, values, message", [
    (GATES, EARLY[:-1], "8 values"),
    (GATES, [math.nan] + EARLY[1:], "finite"),
    (GATES, EARLY[:-1] + [math.inf], "finite"),
    (GATES[:-1] + [math.nan], EARLY, "finite"),
    ([0.0, 0.5, 1.0, 1.0, 1.0, 1.5, 2.0, 2.5, 3.0], EARLY, "do not rise"),
    (GATES[::-1], EARLY, "do not rise"),
], ids=["unequal", "nan", "inf", "nan gate", "equal gates", "falling gates"])
def test_garbled_sweep_fails(gates, values, message):
    with pytest.raises(check.SquareLawError, match=message):
        check.steepest_tangent(gates, values, "test")


def test_ratio_just_inside_and_past_bounds():
    assert check.ratio_within(0.601) and check.ratio_within(1.599)
    assert not check.ratio_within(0.599) and not check.ratio_within(1.601)
    assert not check.ratio_within(None) and not check.ratio_within(math.nan)


# comparison report
def figures(rise=0.65e-9, i_ref=-12.5e-6, nmos=(100e-6, 0.7), pmos=(200e-6, 0.7)):
    study = {"rise": rise, "fall": 1.39e-9, "i_ref": i_ref}
    transient = {"rise": 0.65e-9, "fall": 1.39e-9, "rise_meas": 0.65e-9, "fall_meas": 1.39e-9}
    devices = {
        "nmos": {"gain": nmos[0], "threshold": nmos[1]}, "pmos": {"gain": pmos[0], "threshold": pmos[1]},
        "point": check.inverter_point(nmos, pmos, VDD, VDDH),
    }
    return study, transient, devices


def stored(rise=0.65e-9, fall=1.39e-9, combo=("ss", 125, 1.08, 3.6), case=check.CHOSEN):
    return {"case": case, "combo": list(combo), "rise": rise, "fall": fall}


def test_compare_passes_matching_figures():
    assert check.compare("case", *figures()) == []


def test_compare_fails_factor_of_two_and_swapped_sign():
    assert any("ratio" in failure for failure in check.compare("case", *figures(i_ref=-25e-6)))
    assert any("sinks" in failure for failure in check.compare("case", *figures(i_ref=12.5e-6)))
    assert any("rise" in failure for failure in check.compare("case", *figures(rise=1.3e-9)))


def test_compare_with_missing_study_delay_fails():
    with pytest.raises(check.CheckError, match="missing"):
        check.compare("case", *figures(rise=None))


def test_compare_passes_matching_stored_result(capsys):
    assert check.compare("case", *figures(), stored()) == []
    printed = capsys.readouterr().out
    assert "case_rise_stored_ns = 0.65\n" in printed and "case_fall_stored_ns = 1.39\n" in printed


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor, passes", [(1.099, True), (0.901, True), (1.101, False), (0.899, False)])
def test_compare_stored_just_inside_and_past_tolerance(edge, factor, passes):
    study, transient, devices = figures()
    result = stored()
    result[edge] = transient[edge] / factor
    failures = check.compare("case", study, transient, devices, result)
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1
        assert failures[0].startswith(f"case {edge}: ") and "and stored differ" in failures[0]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_compare_with_missing_stored_delay_fails(edge):
    result = stored()
    result[edge] = None
    with pytest.raises(check.CheckError, match=f"case_{edge}_stored_ns missing"):
        check.compare("case", *figures(), result)


@pytest.mark.parametrize("share, saturated", [(0.99, True), (1.01, False)])
def test_compare_nmos_just_in_and_out_of_saturation(share, saturated):
    # the NMOS leaves saturation once its gain passes four times the PMOS's
    nmos, pmos = (4 * share * 100e-6, 0.5), (100e-6, 0.7)
    study, transient, devices = figures(i_ref=-98e-6, nmos=nmos, pmos=pmos)
    assert devices["point"]["nmos_saturated"] == saturated
    failures = check.compare("case", study, transient, devices)
    assert failures == ([] if saturated else ["case: the square law does not put the NMOS in saturation"])


# stored results
def write_results(tmp_path, results):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results))
    return path


FAST = stored(rise=0.65e-9, combo=("tt", 25, 1.2, 3.3))
SLOW = stored(rise=1.5e-9, combo=("ss", 125, 1.08, 3.6))
STUCK = stored(rise=None, combo=("ss", -40, 1.08, 3.0))
OTHER = stored(rise=3e-9, combo=("ss", 125, 1.08, 3.6), case="step1")


STUCK_LATER = stored(rise=None, combo=("ss", -40, 1.32, 3.0))


def refused(path, message):
    """The CheckError of stored_worst_rise, which must name the file and hold message."""
    with pytest.raises(check.CheckError, match=message) as error:
        check.stored_worst_rise(path)
    assert str(path) in str(error.value)
    return str(error.value)


@pytest.mark.parametrize("results, picked", [
    ([OTHER, FAST, SLOW], SLOW),
    ([OTHER, SLOW, FAST], SLOW),
])
def test_stored_worst_rise_in_both_orders(tmp_path, results, picked):
    print(f"picking the slowest rise of {len(results)} stored results")
    assert check.stored_worst_rise(write_results(tmp_path, results)) == picked


# a rise that never happened ranks worst, and there is nothing to compare it with
@pytest.mark.parametrize("results", [
    [OTHER, STUCK, SLOW],
    [OTHER, SLOW, STUCK],
    [STUCK, STUCK_LATER],
    [STUCK_LATER, STUCK],
], ids=["stuck first", "stuck last", "all stuck", "all stuck reversed"])
def test_stored_worst_rise_that_never_happened_fails(tmp_path, results):
    message = refused(write_results(tmp_path, results), "no stored rise to compare")
    assert "ss -40 " in message and "ss 125" not in message


def test_stored_results_missing_fail(tmp_path):
    with pytest.raises(check.CheckError, match="sizing results missing"):
        check.stored_worst_rise(tmp_path / "results.json")


def test_stored_results_folder_fails(tmp_path):
    refused(tmp_path, "not a file")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("delay", [0.0, -1e-12, -0.65e-9])
def test_stored_delay_not_positive_fails(tmp_path, edge, delay):
    refused(write_results(tmp_path, [SLOW, {**FAST, edge: delay}]), f"{edge} delay .* not positive")


@pytest.mark.parametrize("combo", [
    ["tt", "25", 1.2, 3.3],
    [25, "tt", 1.2, 3.3],
    ["xx", 25, 1.2, 3.3],
    ["", 25, 1.2, 3.3],
    [["tt"], 25, 1.2, 3.3],
    ["tt", True, 1.2, 3.3],
    ["tt", None, 1.2, 3.3],
    ["tt", 25, "1.2", 3.3],
    ["tt", 25, 1.2, None],
    ["tt", 25, 1.2, math.inf],
    ["tt", math.nan, 1.2, 3.3],
    ["tt", 25, 0.0, 3.3],
    ["tt", 25, 1.2, -3.3],
], ids=["temperature text", "swapped", "unknown process", "empty process", "process list",
        "temperature true", "temperature null", "vdd text", "vddh null", "vddh inf", "temperature nan",
        "vdd zero", "vddh negative"])
def test_stored_garbled_combination_fails(tmp_path, combo):
    refused(write_results(tmp_path, [SLOW, {**FAST, "combo": combo}]), "combination")


@pytest.mark.parametrize("results", [
    [SLOW, {**SLOW, "rise": 1.2e-9}],
    [{**SLOW, "rise": 1.2e-9}, SLOW],
    [FAST, SLOW, {**FAST, "combo": ["tt", 25.0, 1.2, 3.3]}],
], ids=["slower first", "slower last", "integer and real"])
def test_stored_repeated_combination_fails(tmp_path, results):
    refused(write_results(tmp_path, results), "two results for")


def test_stored_combination_repeated_across_steps_passes(tmp_path):
    assert check.stored_worst_rise(write_results(tmp_path, [OTHER, SLOW, {**SLOW, "case": "step3"}])) == SLOW


@pytest.mark.parametrize("results", [[], [OTHER]])
def test_stored_results_without_chosen_step_fail(tmp_path, results):
    with pytest.raises(check.CheckError, match=f"no results for {check.CHOSEN}"):
        check.stored_worst_rise(write_results(tmp_path, results))


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ("results", "not JSON"),
    (json.dumps([SLOW])[:-2], "not JSON"),
    (json.dumps(SLOW), "not a list"),
    (json.dumps([SLOW, 3]), "not a list"),
    (json.dumps([SLOW, {**FAST, "rise": "slow"}]), "garbled rise"),
    (json.dumps([SLOW, {**FAST, "rise": math.nan}]), "garbled rise"),
    (json.dumps([SLOW, {**FAST, "rise": True}]), "garbled rise"),
    (json.dumps([SLOW, {key: FAST[key] for key in ("case", "combo", "fall")}]), "no rise delay"),
    (json.dumps([SLOW, {key: FAST[key] for key in ("case", "combo", "rise")}]), "no fall delay"),
    (json.dumps([SLOW, {**FAST, "combo": ["tt", 25, 1.2]}]), "combination"),
    (json.dumps([SLOW, {key: FAST[key] for key in ("case", "rise", "fall")}]), "combination"),
], ids=["empty", "text", "cut short", "one result", "number", "rise text", "rise nan", "rise true",
        "rise absent", "fall absent", "short combination", "combination absent"])
def test_garbled_stored_results_fail(tmp_path, text, message):
    path = tmp_path / "results.json"
    path.write_text(text)
    with pytest.raises(check.CheckError, match=message):
        check.stored_worst_rise(path)


def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "cell.txt"
    path.write_text(" time            v(a)            v(x)\n 0 0 1e-9\n 1e-9 1.2 3.3\n")
    assert check.read_wrdata(path, "time", ["v(a)", "v(x)"]) == [[0.0, 1e-9], [0.0, 1.2], [1e-9, 3.3]]


# decks
def test_decks_carry_the_cdl_devices():
    netlist = check.cell_netlist()
    assert "\nM" not in netlist and netlist.count("\nXM") == 12
    deck = check.device_deck(check.NOMINAL, check.cdl_devices())
    assert "XMN1 dn gn 0 0 sg13_hv_nmos w=1.80u l=450.00n ng=1" in deck
    assert "XMP1 dp gp sp sp sg13_hv_pmos w=2.80u l=400.00n ng=1" in deck


NMOS_LINE = "MN1 X out VSS VSS sg13_hv_nmos w=1.80u l=450.00n ng=1"
PMOS_LINE = "MP1 X out VDDH VDDH sg13_hv_pmos w=2.80u l=400.00n ng=1"
OTHER_CELL = """.SUBCKT other X A VSS
MN1 X A VSS VSS sg13_hv_nmos w=9.00u l=9.00u ng=1
MP1 X A VSS VSS sg13_hv_pmos w=9.00u l=9.00u ng=1
.ENDS
"""


def edited_cdl(tmp_path, old, new):
    path = tmp_path / "ma_lsdvf4_1.cdl"
    text = check.sizing.CDL.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_device_deck_keeps_continued_parameters(tmp_path):
    print("device deck from a CDL whose output devices continue on a second line")
    path = edited_cdl(tmp_path, NMOS_LINE, "MN1 X out VSS VSS sg13_hv_nmos\n+ w=1.80u\n+ l=450.00n ng=1")
    deck = check.device_deck(check.NOMINAL, check.cdl_devices(path))
    assert "XMN1 dn gn 0 0 sg13_hv_nmos w=1.80u l=450.00n ng=1\n" in deck


@pytest.mark.parametrize("place", ["before", "after"])
def test_device_deck_takes_the_cells_own_devices(tmp_path, place):
    path = tmp_path / "ma_lsdvf4_1.cdl"
    cell = check.sizing.CDL.read_text()
    path.write_text(OTHER_CELL + cell if place == "before" else cell + OTHER_CELL)
    devices = check.cdl_devices(path)
    assert devices["MN1"] == NMOS_LINE and devices["MP1"] == PMOS_LINE


def test_device_deck_finds_indented_devices(tmp_path):
    path = edited_cdl(tmp_path, f"{NMOS_LINE}\n{PMOS_LINE}\n", f"  {NMOS_LINE}\n\t{PMOS_LINE}\n")
    devices = check.cdl_devices(path)
    assert devices["MN1"] == NMOS_LINE and devices["MP1"] == PMOS_LINE


def test_continuation_after_a_comment_reaches_the_device(tmp_path):
    path = edited_cdl(tmp_path, NMOS_LINE, f"{NMOS_LINE[:-5]}\n* fingers\n+ ng=2")
    with pytest.raises(check.CheckError, match=str(path)):
        check.cdl_devices(path)


def test_cell_netlist_calls_indented_and_continued_devices(tmp_path):
    print("cell netlist from a CDL with indented and continued device lines")
    path = edited_cdl(tmp_path, f"{NMOS_LINE}\n{PMOS_LINE}\n",
                      "  MN1 X out VSS VSS sg13_hv_nmos\n  + w=1.80u l=450.00n ng=1\n"
                      f"\t{PMOS_LINE}\n")
    netlist = check.cell_netlist(path)
    assert ("\nXMN1 X out VSS VSS sg13_hv_nmos\n+ w=1.80u l=450.00n ng=1\n"
            f"X{PMOS_LINE}\n.ENDS\n") in netlist
    assert netlist.count("\nXM") == 12
    assert not any(line[:1].isspace() for line in netlist.splitlines())


@pytest.mark.parametrize("old, new, pattern", [
    ("X A VDD VDDH VSS\n", "X A VDD VSS\n", "has the ports X A VDD VSS"),
    (".ENDS", "", "has no .ENDS"),
])
def test_decks_refuse_a_malformed_cdl(tmp_path, old, new, pattern):
    path = tmp_path / "ma_lsdvf4_1.cdl"
    path.write_text(check.sizing.CDL.read_text().replace(old, new))
    for build in (check.cell_netlist, check.cdl_devices):
        with pytest.raises(check.CheckError, match=pattern):
            build(path)
