"""ma_lsdvf4_1 sizing cross-check tests"""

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
    with pytest.raises(check.CheckError, match="off"):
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


def test_ratio_just_inside_and_past_bounds():
    assert check.ratio_within(0.601) and check.ratio_within(1.599)
    assert not check.ratio_within(0.599) and not check.ratio_within(1.601)
    assert not check.ratio_within(None) and not check.ratio_within(math.nan)


# comparison report
def figures(rise=0.65e-9, i_ref=-12.5e-6):
    study = {"rise": rise, "fall": 1.39e-9, "i_ref": i_ref}
    transient = {"rise": 0.65e-9, "fall": 1.39e-9, "rise_meas": 0.65e-9, "fall_meas": 1.39e-9}
    devices = {
        "nmos": {"threshold": 0.7, "gain": 100e-6}, "pmos": {"threshold": 0.7, "gain": 200e-6},
        "point": check.inverter_point((100e-6, 0.7), (200e-6, 0.7), 1.2, 3.3),
    }
    return study, transient, devices


def test_compare_passes_matching_figures():
    assert check.compare("case", *figures()) == []


def test_compare_fails_factor_of_two_and_swapped_sign():
    assert any("ratio" in failure for failure in check.compare("case", *figures(i_ref=-25e-6)))
    assert any("sinks" in failure for failure in check.compare("case", *figures(i_ref=12.5e-6)))
    assert any("rise" in failure for failure in check.compare("case", *figures(rise=1.3e-9)))


def test_compare_with_missing_study_delay_fails():
    with pytest.raises(check.CheckError, match="missing"):
        check.compare("case", *figures(rise=None))


# missing or garbled wrdata
def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(check.CheckError, match="missing"):
        check.read_wrdata(tmp_path / "cell.txt", "time", ["v(a)", "v(x)"])


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (" time v(x)\n 0 0\n 1e-9 1\n", "header"),
    (" time v(a) v(x)\n 0 0 0\n 1e-9 1 3.3e\n", "cannot read"),
    (" time v(a) v(x)\n 0 0 0\n 1e-9 1\n", "cannot read"),
    (" time v(a) v(x)\n 0 0 0\n 1e-9 1 nan\n", "cannot read"),
    (" time v(a) v(x)\n 0 0 0\n", "fewer than two"),
    (" time v(a) v(x)\n 1e-9 0 0\n 0 1 1\n", "backwards"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "cell.txt"
    path.write_text(text)
    with pytest.raises(check.CheckError, match=message):
        check.read_wrdata(path, "time", ["v(a)", "v(x)"])


def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "cell.txt"
    path.write_text(" time            v(a)            v(x)\n 0 0 1e-9\n 1e-9 1.2 3.3\n")
    assert check.read_wrdata(path, "time", ["v(a)", "v(x)"]) == [[0.0, 1e-9], [0.0, 1.2], [1e-9, 3.3]]


# decks
def test_decks_carry_the_cdl_devices():
    netlist = check.cell_netlist()
    assert "\nM" not in netlist and netlist.count("\nXM") == 10
    deck = check.device_deck(check.NOMINAL, check.cdl_devices())
    assert "XMN1 dn gn 0 0 sg13_hv_nmos w=1.80u l=450.00n ng=1" in deck
    assert "XMP1 dp gp sp sp sg13_hv_pmos w=2.80u l=400.00n ng=1" in deck
