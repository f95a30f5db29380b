"""ma_lsdvf4_1 sizing judge tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lsdvf4_sizing as sizing  # noqa: E402

EDGE = sizing.EDGE_RISE
RAIL = 3.6
MEASURED = {"i_high": 1e-9, "i_low": 2e-9, "i_ref": 1e-4, "out_high": 3.6, "out_low": 0.0}


def ramp(cross_at, rising=True):
    """X crossing its 10 % level cross_at seconds after the rising edge of A."""
    start, stop = (0.0, RAIL) if rising else (RAIL, 0.0)
    level = 0.9 * RAIL if rising else 0.1 * RAIL
    times = [0.0, EDGE, EDGE + cross_at, EDGE + cross_at + 1e-9, 60e-9]
    values = [start, start, level, stop, stop]
    return times, values


def switching_wave(rise_at, fall_at):
    times = [0.0, EDGE, EDGE + rise_at, EDGE + rise_at + 1e-10,
             sizing.EDGE_FALL, sizing.EDGE_FALL + fall_at, sizing.EDGE_FALL + fall_at + 1e-10, 60e-9]
    values = [0.0, 0.0, 0.9 * RAIL, RAIL, RAIL, 0.1 * RAIL, 0.0, 0.0]
    return times, values


# switching time
def test_rise_just_inside_deadline():
    times, values = ramp(9.99e-9)
    delay = sizing.switch_delay(times, values, EDGE, RAIL, True)
    assert delay == pytest.approx(9.99e-9)
    assert sizing.in_time(delay)


def test_rise_just_past_deadline():
    times, values = ramp(10.01e-9)
    assert not sizing.in_time(sizing.switch_delay(times, values, EDGE, RAIL, True))


def test_fall_just_inside_and_past_deadline():
    for cross_at, expected in ((9.99e-9, True), (10.01e-9, False)):
        times, values = ramp(cross_at, rising=False)
        assert sizing.in_time(sizing.switch_delay(times, values, EDGE, RAIL, False)) is expected


def test_never_switching_is_none():
    times, values = [0.0, 30e-9, 60e-9], [0.0, 3.0, 3.0]
    assert sizing.switch_delay(times, values, EDGE, RAIL, True) is None
    assert not sizing.in_time(None)


def test_judge_fails_late_rise_and_passes_in_time():
    print("judging a late and an in-time rise")
    assert sizing.judge(MEASURED, *switching_wave(9.9e-9, 1e-9), RAIL)["passed"]
    assert not sizing.judge(MEASURED, *switching_wave(10.1e-9, 1e-9), RAIL)["passed"]
    assert not sizing.judge(MEASURED, *switching_wave(1e-9, 10.1e-9), RAIL)["passed"]


# X that is stuck or inverted
def test_switch_delay_refuses_a_level_already_passed():
    high = [0.0, 60e-9], [RAIL, RAIL]
    low = [0.0, 60e-9], [0.0, 0.0]
    with pytest.raises(sizing.JudgeError, match="already past its level of 3.240 V"):
        sizing.switch_delay(*high, EDGE, RAIL, True)
    with pytest.raises(sizing.JudgeError, match="already past its level of 0.360 V"):
        sizing.switch_delay(*low, sizing.EDGE_FALL, RAIL, False)


def test_switch_delay_just_short_of_a_passed_level():
    times, values = [0.0, EDGE, EDGE + 1e-9, 60e-9], [0.899 * RAIL, 0.899 * RAIL, RAIL, RAIL]
    assert sizing.switch_delay(times, values, EDGE, RAIL, True) == pytest.approx(1e-9 / 101 * 1, rel=1e-3)


@pytest.mark.parametrize("wave, notes", [
    (([0.0, 60e-9], [RAIL, RAIL]), ["X not low before the rise (3.60 V)", "X leaves its low level at 0.00 ns (3.60 V)"]),
    (([0.0, 60e-9], [0.0, 0.0]), ["X not high before the fall (0.00 V)"]),
    (([0.0, EDGE, EDGE + 1e-9, sizing.EDGE_FALL, sizing.EDGE_FALL + 1e-9, 60e-9],
      [RAIL, RAIL, 0.0, 0.0, RAIL, RAIL]),
     ["X not low before the rise (3.60 V)", "X not high before the fall (0.00 V)",
      "X leaves its low level at 0.00 ns (3.60 V)"]),
], ids=["stuck-high", "stuck-low", "inverted"])
def test_stuck_or_inverted_x_fails(wave, notes):
    print("judging an X that does not follow A")
    result = sizing.judge(MEASURED, *wave, RAIL)
    assert not result["passed"]
    assert result["notes"] == notes
    assert "pass" not in sizing.describe(dict(result, case="stuck", combo=["ss", -40, 1.08, 3.6]))


def test_late_start_is_not_low_before_the_rise():
    times, values = [0.0, EDGE - 1e-12, EDGE + 1e-9, 60e-9], [RAIL, 0.11 * RAIL, 0.11 * RAIL, 0.11 * RAIL]
    result = sizing.judge(MEASURED, times, values, RAIL)
    assert result["notes"][0].startswith("X not low before the rise")


# X that does not hold its level
def held_wave(change_at, value):
    """The in-time switching wave with one extra point of value at change_at."""
    times, values = switching_wave(1e-9, 1e-9)
    index = next(i for i, time in enumerate(times) if time > change_at)
    return times[:index] + [change_at] + times[index:], values[:index] + [value] + values[index:]


@pytest.mark.parametrize("change_at, value, passed", [
    (20e-9, 0.899 * RAIL, False), (20e-9, 0.901 * RAIL, True),
    (45e-9, 0.101 * RAIL, False), (45e-9, 0.099 * RAIL, True),
    (1e-9, 0.101 * RAIL, False), (1e-9, 0.099 * RAIL, True),
], ids=["high-sags", "high-holds", "low-rises", "low-holds", "start-rises", "start-holds"])
def test_x_must_hold_each_level(change_at, value, passed):
    result = sizing.judge(MEASURED, *held_wave(change_at, value), RAIL)
    assert result["passed"] is passed
    if not passed:
        assert result["notes"] == [f"X leaves its {'high' if change_at == 20e-9 else 'low'} level at "
                                   f"{change_at * 1e9:.2f} ns ({value:.2f} V)"]


def test_x_that_returns_high_after_the_fall_fails():
    times, values = switching_wave(1e-9, 1e-9)
    result = sizing.judge(MEASURED, times[:-1] + [40e-9, 60e-9], values[:-1] + [RAIL, RAIL], RAIL)
    assert not result["passed"]
    assert result["notes"][0].startswith("X leaves its low level at")


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_value_that_is_not_finite_anywhere_fails(bad):
    times, values = switching_wave(1e-9, 1e-9)
    with pytest.raises(sizing.JudgeError, match="not finite"):
        sizing.judge(MEASURED, times, values[:-1] + [bad], RAIL)


def test_waveform_file_with_nan_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(x)\n 0.0 0.0\n 5e-8 nan\n")
    with pytest.raises(sizing.JudgeError, match="is not finite"):
        sizing.read_wave(path)


# static current
def test_static_share_just_below_and_above_limit():
    wave = switching_wave(1e-9, 1e-9)
    below = dict(MEASURED, i_high=-0.99e-6, i_ref=-1e-4)
    above = dict(MEASURED, i_low=-1.01e-6, i_ref=-1e-4)
    assert sizing.judge(below, *wave, RAIL)["passed"]
    assert not sizing.judge(above, *wave, RAIL)["passed"]


def test_static_share_takes_worse_state_in_both_orders():
    assert sizing.static_share(3e-9, 5e-9, 1e-6) == pytest.approx(5e-3)
    assert sizing.static_share(5e-9, 3e-9, 1e-6) == pytest.approx(5e-3)


# worst over combinations
def test_worst_picks_greatest_in_both_orders():
    slow, fast = {"rise": 2e-9, "id": "slow"}, {"rise": 1e-9, "id": "fast"}
    assert sizing.worst([slow, fast], "rise")["id"] == "slow"
    assert sizing.worst([fast, slow], "rise")["id"] == "slow"


def test_worst_picks_least_in_both_orders():
    small, large = {"share": 1e-4, "id": "small"}, {"share": 2e-4, "id": "large"}
    assert sizing.worst([small, large], "share", greatest=False)["id"] == "small"
    assert sizing.worst([large, small], "share", greatest=False)["id"] == "small"


def test_worst_ranks_never_above_any_delay():
    stuck, slow = {"rise": None, "id": "stuck"}, {"rise": 9e-9, "id": "slow"}
    assert sizing.worst([stuck, slow], "rise")["id"] == "stuck"
    assert sizing.worst([slow, stuck], "rise")["id"] == "stuck"


def test_worst_of_nothing_or_missing_key_fails():
    with pytest.raises(sizing.JudgeError):
        sizing.worst([], "rise")
    with pytest.raises(sizing.JudgeError):
        sizing.worst([{"fall": 1e-9}], "rise")


# missing or garbled input
def test_missing_measurement_fails():
    measured = dict(MEASURED)
    del measured["i_ref"]
    with pytest.raises(sizing.JudgeError, match="i_ref"):
        sizing.judge(measured, *switching_wave(1e-9, 1e-9), RAIL)


def test_nan_or_zero_current_fails():
    with pytest.raises(sizing.JudgeError):
        sizing.static_share(math.nan, 1e-9, 1e-4)
    with pytest.raises(sizing.JudgeError):
        sizing.static_share(1e-9, 1e-9, 0.0)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(x)\n 0.0 0.0\n 1e-9 3.6e\n")
    with pytest.raises(sizing.JudgeError, match="cannot read"):
        sizing.read_wave(path)


def test_missing_or_empty_waveform_fails(tmp_path):
    with pytest.raises(sizing.JudgeError, match="missing"):
        sizing.read_wave(tmp_path / "wave.txt")
    (tmp_path / "wave.txt").write_text(" time v(x)\n")
    with pytest.raises(sizing.JudgeError, match="empty"):
        sizing.read_wave(tmp_path / "wave.txt")


def test_nan_in_waveform_fails():
    with pytest.raises(sizing.JudgeError, match="NaN"):
        sizing.crossing([0.0, 1e-9], [0.0, math.nan], 0.0, 1.0, True)


def test_garbled_cdl_fails(tmp_path):
    path = tmp_path / "bad.cdl"
    path.write_text(".SUBCKT ma_lsdvf4_1 X A VDD VDDH VSS\nM1 p VDD an VSS sg13_lv_nmos m=2 w=1u l=130n ng=1\n.ENDS\n")
    with pytest.raises(sizing.JudgeError, match="bad.cdl:2: device M1 has the parameters m; the deck takes w, l and ng=1 only"):
        sizing.read_cdl(path)


# the CDL's ports against the deck's instance
def cdl_text(old, new):
    text = sizing.CDL.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, pattern", [
    ("X A VDD VDDH VSS\n", "X A VDD VSS\n", "has the ports X A VDD VSS, the sizing deck connects X A VDD VDDH VSS"),
    ("X A VDD VDDH VSS\n", "A X VDD VDDH VSS\n", "has the ports A X VDD VDDH VSS"),
    ("X A VDD VDDH VSS\n", "X A VDD VDDH VSS VSS\n", "lists the port VSS twice"),
    (".ENDS", "", "has no .ENDS"),
    ("MN1 X out VSS VSS sg13_hv_nmos", "MN1 X out VSS VSS sg13_hv_nmosx", "device MN1 is a sg13_hv_nmosx"),
    ("*.PININFO A:I X:O VDD:B VDDH:B VSS:B\n", "", r"has no \*.PININFO line"),
    ("VDDH:B ", "", "PININFO pins .* differ from the .SUBCKT ports"),
    ("MN1 X out", "MN9 X out", "no device MN1, which the sizing deck sizes or measures"),
    ("M4 xi out", "M5 xi out", "no device M4"),
], ids=["no-vddh", "swapped", "duplicated", "no-ends", "other-model", "no-pininfo", "short-pininfo", "no-mn1",
        "no-m4"])
def test_malformed_cdl_is_refused(tmp_path, old, new, pattern):
    path = tmp_path / "ma_lsdvf4_1.cdl"
    path.write_text(cdl_text(old, new))
    with pytest.raises(sizing.JudgeError, match=pattern):
        sizing.read_cdl(path)


@pytest.mark.parametrize("cut, pattern", [("sg13_hv_pm", "device M4 has no w or l"), ("l=400.0", "has no .ENDS")])
def test_cdl_cut_off_in_a_device_line_is_refused(tmp_path, cut, pattern):
    text = sizing.CDL.read_text()
    line = text.index("M4 xi out VDDH VDDH")
    path = tmp_path / "ma_lsdvf4_1.cdl"
    path.write_text(text[: text.index(cut, line) + len(cut)])
    with pytest.raises(sizing.JudgeError, match=pattern):
        sizing.read_cdl(path)


def test_lower_case_keywords_are_read(tmp_path):
    path = tmp_path / "ma_lsdvf4_1.cdl"
    path.write_text(cdl_text(".SUBCKT", ".subckt").replace(".ENDS", ".ends"))
    assert sizing.read_cdl(path) == sizing.read_cdl()


def test_deck_subckt_carries_the_cdl_ports():
    assert sizing.subckt(sizing.read_cdl()).splitlines()[0] == ".subckt ma_lsdvf4_1 X A VDD VDDH VSS"
    assert "\nXdut x a vdd vddh vss ma_lsdvf4_1\n" in sizing.deck(sizing.read_cdl(), ("tt", 25, 1.2, 3.3))


# the chosen step
def test_check_chosen_refuses_another_step(tmp_path):
    path = tmp_path / "ma_lsdvf4_1.cdl"
    path.write_text(cdl_text("M1C out VDD p VSS sg13_hv_nmos w=2.70u", "M1C out VDD p VSS sg13_hv_nmos w=1.80u"))
    devices = sizing.read_cdl(path)
    with pytest.raises(sizing.JudgeError, match="M1C is 1.80/0.45 um, ladder step 2 has 2.70/0.45 um"):
        sizing.check_chosen(devices, path)
    devices = sizing.read_cdl()
    del devices["M3"]
    with pytest.raises(sizing.JudgeError, match="no device M3"):
        sizing.check_chosen(devices)


def test_script_refuses_to_run_off_the_chosen_step(tmp_path, monkeypatch, capsys):
    path = tmp_path / "ma_lsdvf4_1.cdl"
    path.write_text(cdl_text("M3 out xi VDDH VDDH sg13_hv_pmos w=300.00n l=1.50u",
                             "M3 out xi VDDH VDDH sg13_hv_pmos w=300.00n l=0.75u"))
    monkeypatch.setattr(sizing, "CDL", path)
    monkeypatch.setattr(sizing, "RUN", tmp_path / "run")
    assert sizing.main(["--case", "step2"]) == 1
    assert "FAIL" in capsys.readouterr().out
    assert not (tmp_path / "run").exists()


# cell view and mismatch
def test_cdl_is_the_chosen_step_and_fits_fingers():
    devices = sizing.read_cdl()
    sizing.check_chosen(devices)
    assert "m=" not in sizing.CDL.read_text()
    for name, device in devices.items():
        count, width = sizing.fingers(device["model"], device["w"])
        assert width <= sizing.FINGER_LIMIT[device["model"][-4:]], name
        assert count * width == pytest.approx(device["w"]), name


def test_fingers_just_past_limit():
    assert sizing.fingers("sg13_hv_nmos", 0.90) == (1, 0.90)
    assert sizing.fingers("sg13_hv_nmos", 0.91) == (2, 0.455)
    assert sizing.fingers("sg13_hv_pmos", 2.80) == (2, 1.40)
    assert sizing.fingers("sg13_hv_pmos", 2.81)[0] == 3


def test_mismatch_sigma_follows_kit_scaling():
    sigma = sizing.mismatch_sigma("sg13_hv_nmos", 2.70, 0.45)
    assert sigma == pytest.approx(0.007 / math.sqrt(2.70 * 0.45))


def fake_models(tmp_path, monkeypatch, text=None):
    models = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    if text is not None:
        (models / "sg13g2_moshv_mismatch.lib").write_text(text)
    monkeypatch.setattr(sizing.spice, "models", lambda: models)


def test_mismatch_library_missing_fails(tmp_path, monkeypatch):
    fake_models(tmp_path, monkeypatch)
    with pytest.raises(sizing.JudgeError, match="cannot read the kit's mismatch library .*sg13g2_moshv_mismatch.lib"):
        sizing.mismatch_sigma("sg13_hv_nmos", 2.70, 0.45)


@pytest.mark.parametrize("text, pattern", [
    (".param other = 1\n", "sg13g2_hv_nmos_delvto_mm not found in"),
    (".param sg13g2_hv_nmos_delvto_mm = 7m{x}\n", "is not a number"),
], ids=["absent", "garbled"])
def test_mismatch_constant_missing_or_garbled_fails(tmp_path, monkeypatch, text, pattern):
    fake_models(tmp_path, monkeypatch, text)
    with pytest.raises(sizing.JudgeError, match=pattern):
        sizing.mismatch_sigma("sg13_hv_nmos", 2.70, 0.45)


def test_gate_offsets_cover_the_fight():
    devices = sizing.read_cdl()
    offsets = sizing.gate_offsets(devices, "rise", 3.0)
    assert set(offsets) == {"M1", "M1C", "M3"}
    assert all(shift > 0 for shift in offsets.values())


def test_gate_offsets_raise_the_gate_of_a_strong_nmos_and_a_weak_pmos():
    devices = sizing.read_cdl()
    print("M1C, an NMOS, made strong, and M3, a PMOS, made weak: both gates raised")
    found = sizing.gate_offsets(devices, "odd", 3.0, fights={"odd": {"M1C": "strong", "M3": "weak"}})
    usual = sizing.gate_offsets(devices, "rise", 3.0)
    assert found["M1C"] == pytest.approx(-usual["M1C"]) and found["M3"] == pytest.approx(-usual["M3"])


def test_gate_offset_of_a_garbled_direction_fails():
    devices = sizing.read_cdl()
    with pytest.raises(sizing.JudgeError, match="neither weak nor strong"):
        sizing.gate_offsets(devices, "odd", 3.0, fights={"odd": {"M1C": "stronger"}})


def test_ngspice_smoke(tmp_path, monkeypatch):
    print("running the chosen size at sf, -40 C, 1.08 V, 3.6 V")
    monkeypatch.setattr(sizing, "RUN", tmp_path)
    devices = sizing.read_cdl()
    result = sizing.simulate("smoke", devices, ("sf", -40, 1.08, 3.6))
    assert result["passed"]
