"""Margins bench tests"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import margins  # noqa: E402
import lsdvf4_sizing as sizing  # noqa: E402
from malift import cdl, extracted  # noqa: E402

CDL = ROOT / "cells" / "ma_lsdvf4_1" / "ma_lsdvf4_1.cdl"

# two fingers of M1C, one of M3 and the rest of the fights, as extraction names them
EXTRACTED = """* test netlist
.subckt ma_lsdvf4_1 X A VDD VDDH VSS
X0 p VDD an VSS sg13_lv_nmos w=2.7u l=0.13u
X1 out VDD p VSS sg13_hv_nmos w=1.35u l=0.45u
X2 p VDD out VSS sg13_hv_nmos w=1.35u l=0.45u
X3 VDDH xi out VDDH sg13_hv_pmos w=0.3u l=1.5u
X4 q an VSS VSS sg13_lv_nmos w=2.7u l=0.13u
X5 xi VDD q VSS sg13_hv_nmos w=2.7u l=0.45u
X6 VDDH out xi VDDH sg13_hv_pmos w=0.3u l=2u
X7 an A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 out VSS 1f
.ends
"""


def netlist(tmp_path, text=EXTRACTED):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return extracted.cell(path, "ma_lsdvf4_1")


def schematic():
    return cdl.read(CDL, "ma_lsdvf4_1")


# fighting devices
def test_fingers_of_a_device_are_found_with_drain_and_source_either_way(tmp_path):
    found = margins.role_devices(netlist(tmp_path), schematic(), "M1C")
    assert sorted(finger.name for finger in found) == ["X1", "X2"]


def test_device_missing_from_the_schematic_fails(tmp_path):
    with pytest.raises(margins.MarginsError, match="schematic has no M9"):
        margins.role_devices(netlist(tmp_path), schematic(), "M9")


def test_device_missing_from_the_layout_fails(tmp_path):
    cell = netlist(tmp_path, EXTRACTED.replace("X6 VDDH out xi VDDH sg13_hv_pmos w=0.3u l=2u\n", ""))
    with pytest.raises(margins.MarginsError, match="schematic's M4"):
        margins.role_devices(cell, schematic(), "M4")


def test_fingers_of_unequal_length_fail(tmp_path):
    cell = netlist(tmp_path, EXTRACTED.replace("X2 p VDD out VSS sg13_hv_nmos w=1.35u l=0.45u",
                                               "X2 p VDD out VSS sg13_hv_nmos w=1.35u l=0.5u"))
    with pytest.raises(margins.MarginsError, match="lengths"):
        margins.role_devices(cell, schematic(), "M1C")


def test_offsets_are_three_sigma_of_the_whole_device(tmp_path):
    shifts, per_finger = margins.offsets(netlist(tmp_path), schematic(), "rise")
    # the kit's hv NMOS: 7 mV / sqrt(2.70 * 0.45), three times
    assert shifts["M1C"] == pytest.approx(3 * 0.007 / (2.70 * 0.45) ** 0.5, rel=1e-6)
    assert per_finger["X1"] == per_finger["X2"] == shifts["M1C"]
    assert set(shifts) == {"M1", "M1C", "M3"}
    assert set(margins.offsets(netlist(tmp_path), schematic(), "fall")[0]) == {"M2", "M2C", "M4"}


def test_shifted_text_lowers_each_shifted_gate(tmp_path):
    cell = netlist(tmp_path)
    text = margins.shifted_text(cell, {"X3": 0.02})
    assert "VX3_mm xi X3_gate dc 0.020000\nX3 VDDH X3_gate out VDDH sg13_hv_pmos" in text
    assert "X6 VDDH out xi VDDH" in text


# counting
def result(combo, passed):
    return {"combo": list(combo), "passed": passed}


A, B = ("ss", -40, 1.08, 3.6), ("sf", -40, 1.08, 3.6)


@pytest.mark.parametrize("results, count", [
    ([result(A, True), result(A, True), result(B, True), result(B, True)], 0),
    ([result(A, False), result(A, True), result(B, True), result(B, True)], 1),
    ([result(A, True), result(A, True), result(B, True), result(B, False)], 1),
    ([result(A, False), result(A, False), result(B, True), result(B, True)], 1),
    ([result(A, False), result(A, True), result(B, True), result(B, False)], 2),
], ids=["none", "first", "last", "both runs", "two"])
def test_a_combination_fails_once_whichever_run_fails(results, count):
    assert margins.count_failures(results) == count
    assert margins.count_failures(results[::-1]) == count


@pytest.mark.parametrize("results, message", [
    ([], "no results"),
    ([result(A, True), result(A, True), result(B, True)], "unequal"),
    ([{"combo": list(A)}], "verdict"),
])
def test_counting_bad_results_fails(results, message):
    with pytest.raises(margins.MarginsError, match=message):
        margins.count_failures(results)


def test_sweep_is_the_architectures():
    combos = margins.combinations()
    assert len(combos) == 40
    assert ("sf", -40, 1.08, 3.6) in combos and ("ff", 125, 1.32, 3.0) in combos


# the verdict of one run, at its limits
def waveform(rise, fall):
    """X of a run whose rise and fall delays reach 90 % and 10 % of 3.3 V."""
    times = [0.0, sizing.EDGE_RISE, sizing.EDGE_RISE + rise, sizing.EDGE_FALL,
             sizing.EDGE_FALL + fall, sizing.STOP]
    return times, [0.0, 0.0, 0.9 * 3.3 + 1e-9, 3.3, 0.1 * 3.3 - 1e-9, 0.0]


def measured(share):
    return {"i_high": -share * 1e-4, "i_low": -1e-12, "i_ref": -1e-4, "out_high": 3.3, "out_low": 0.0}


@pytest.mark.parametrize("rise, fall, share, passed", [
    (9.99e-9, 2e-9, 0.0099, True),
    (10.01e-9, 2e-9, 0.0099, False),
    (2e-9, 10.01e-9, 0.0099, False),
    (2e-9, 2e-9, 0.0101, False),
], ids=["inside", "rise late", "fall late", "static current"])
def test_run_verdict_just_inside_and_past_each_limit(rise, fall, share, passed):
    times, values = waveform(rise, fall)
    assert sizing.judge(measured(share), times, values, 3.3)["passed"] is passed


def test_netlist_without_a_converter_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ma_tapdh VDD VSS\n.ends\n")
    with pytest.raises(margins.MarginsError, match="none of"):
        margins.bench(path, tmp_path, jobs=1)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ma_lsdvf4_1 X A VDD VDDH VSS\nX0 p VDD an VSS sg13_lv_nmos w=abc l=0.13u\n.ends\n")
    with pytest.raises(extracted.NetlistError, match="not a number"):
        margins.bench(path, tmp_path, jobs=1)


def test_main_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert margins.main() == 1
    assert "FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("wave, message", [
    (None, "missing"),
    ("time v(x)\n0 0\n1e-9 oops\n", "cannot read"),
    ("time v(x)\n", "empty"),
], ids=["no waveform", "garbled", "empty"])
def test_run_with_missing_or_garbled_waveform_fails(tmp_path, monkeypatch, wave, message):
    def fake(text, folder, names, deck_name, timeout):
        if wave is not None:
            Path(folder).mkdir(parents=True, exist_ok=True)
            (Path(folder) / "wave.txt").write_text(wave)
        return measured(0.001)

    monkeypatch.setattr(margins.spice, "run", fake)
    with pytest.raises(sizing.JudgeError, match=message):
        margins.simulate(tmp_path, ".subckt ma_lsdvf4_1 X A VDD VDDH VSS\n.ends\n", A, "rise", "lsdvf4_1")


# a mismatch library that fails for one device
FIGHT_MODELS = {"M1": "sg13_lv_nmos", "M1C": "sg13_hv_nmos", "M3": "sg13_hv_pmos"}


def failing_sigma(bad_model, failure):
    """mismatch_sigma of the kit, except that bad_model fails or gives a value."""
    real = sizing.mismatch_sigma

    def sigma(model, width, gate_length):
        if model != bad_model:
            return real(model, width, gate_length)
        if isinstance(failure, Exception):
            raise failure
        return failure

    return sigma


@pytest.mark.parametrize("device", ["M1", "M1C", "M3"], ids=["first", "middle", "last"])
def test_mismatch_library_failing_for_one_device_fails_naming_it(tmp_path, monkeypatch, device):
    print(f"the kit's mismatch library fails for {device} ({FIGHT_MODELS[device]})")
    monkeypatch.setattr(sizing, "mismatch_sigma",
                        failing_sigma(FIGHT_MODELS[device], sizing.JudgeError("delvto_mm not found")))
    with pytest.raises(margins.MarginsError, match=rf"\b{device}\b.*delvto_mm not found"):
        margins.offsets(netlist(tmp_path), schematic(), "rise")


def test_kit_missing_for_one_device_fails_naming_it(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "mismatch_sigma",
                        failing_sigma("sg13_hv_nmos", margins.spice.SpiceError("PDK_ROOT is not set")))
    with pytest.raises(margins.MarginsError, match=r"\bM1C\b.*PDK_ROOT is not set"):
        margins.offsets(netlist(tmp_path), schematic(), "rise")


def test_model_without_a_mismatch_library_fails_naming_the_device(tmp_path, monkeypatch):
    monkeypatch.delitem(sizing.MISMATCH_FILES, "sg13_hv_pmos")
    with pytest.raises(margins.MarginsError, match=r"\bM3\b.*sg13_hv_pmos"):
        margins.offsets(netlist(tmp_path), schematic(), "rise")


@pytest.mark.parametrize("sigma", [0.0, -0.007, float("nan"), float("inf")],
                         ids=["zero", "negative", "nan", "inf"])
def test_mismatch_sigma_that_is_not_a_positive_number_fails(tmp_path, monkeypatch, sigma):
    print(f"the kit's mismatch library gives M1C a sigma of {sigma}")
    monkeypatch.setattr(sizing, "mismatch_sigma", failing_sigma("sg13_hv_nmos", sigma))
    with pytest.raises(margins.MarginsError, match=r"\bM1C\b"):
        margins.offsets(netlist(tmp_path), schematic(), "rise")


def test_smallest_positive_mismatch_sigma_is_used(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "mismatch_sigma", failing_sigma("sg13_hv_nmos", 1e-9))
    shifts, per_finger = margins.offsets(netlist(tmp_path), schematic(), "rise")
    assert shifts["M1C"] == pytest.approx(3e-9)
    assert per_finger["X1"] == per_finger["X2"] == shifts["M1C"]
    assert shifts["M1"] != shifts["M1C"]


@pytest.mark.parametrize("device", ["M1", "M1C"], ids=["first", "second"])
def test_main_fails_naming_the_device_whose_mismatch_library_fails(tmp_path, monkeypatch, capsys, device):
    print(f"the margins command with the mismatch library failing for {device}")
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    monkeypatch.setattr(margins.benchenv, "netlist_only", lambda: (path, tmp_path / "run"))
    monkeypatch.setattr(sizing, "mismatch_sigma",
                        failing_sigma(FIGHT_MODELS[device], sizing.JudgeError("delvto_mm not found")))

    def no_simulation(*args, **kwargs):
        raise AssertionError("a transient started although a shift is unknown")

    monkeypatch.setattr(margins.spice, "run", no_simulation)
    assert margins.main() == 1
    out = capsys.readouterr().out
    fail = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert len(fail) == 1 and re.search(rf"\b{device}\b.*delvto_mm not found", fail[0]), out
    assert " = " not in out
