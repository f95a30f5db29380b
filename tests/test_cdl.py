"""CDL reader tests"""

from pathlib import Path

import pytest

from malift import cdl

ROOT = Path(__file__).resolve().parents[1]
GOOD = """* test cell
.SUBCKT ma_t X A VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MN0 an A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP0 an A VDD VDD sg13_lv_pmos w=1.12u
+ l=130.00n ng=1
.ENDS
"""


def read(tmp_path, text, cell="ma_t"):
    path = tmp_path / "ma_t.cdl"
    path.write_text(text)
    return cdl.read(path, cell)


def fails(tmp_path, text, pattern):
    with pytest.raises(cdl.CdlError, match=pattern):
        read(tmp_path, text)


@pytest.mark.parametrize("text, value", [
    ("2.70u", 2.70e-6), ("450.00n", 450e-9), ("1e-6", 1e-6), ("3", 3.0), (".5U", 0.5e-6),
    ("2meg", 2e6), ("1.5k", 1500.0), ("-0.2m", -2e-4),
])
def test_numbers(text, value):
    assert cdl.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text, value", [
    ("3.7f", 3.7e-15), ("3.7F", 3.7e-15),
    ("4.3p", 4.3e-12), ("4.3P", 4.3e-12),
    ("5.9n", 5.9e-9), ("5.9N", 5.9e-9),
    ("6.1u", 6.1e-6), ("6.1U", 6.1e-6),
    ("7.3m", 7.3e-3), ("7.3M", 7.3e-3),
    ("8.9k", 8.9e3), ("8.9K", 8.9e3),
    ("2.3meg", 2.3e6), ("2.3MEG", 2.3e6), ("2.3Meg", 2.3e6),
    ("9.7", 9.7), ("97", 97.0),
    ("1.5e-3p", 1.5e-15), ("2e2n", 2e-7),
])
def test_every_suffix_scales_its_number(text, value):
    print(f"{text} reads as {value:g}")
    assert cdl.number(text) == pytest.approx(value, rel=1e-9, abs=0)


@pytest.mark.parametrize("suffix, scale", [("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
                                           ("m", 1e-3), ("", 1.0), ("k", 1e3), ("meg", 1e6)])
def test_suffix_scales_in_a_device_line(tmp_path, suffix, scale):
    text = GOOD.replace("w=740.00n", f"w=1.23{suffix}")
    device = read(tmp_path, text).device("MN0")
    assert device.params["w"] == pytest.approx(1.23 * scale, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["1g", "1t", "1a", "1mil", "1um", "1megk", "1 u"])
def test_suffix_the_reader_does_not_take_fails(text):
    with pytest.raises(ValueError):
        cdl.number(text)


@pytest.mark.parametrize("text", ["", "u", "2.7x", "1..2u", "2.70u5", "nan"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        cdl.number(text)


def test_good_cell(tmp_path):
    subckt = read(tmp_path, GOOD)
    assert subckt.ports == ["X", "A", "VDD", "VDDH", "VSS"]
    assert subckt.directions == {"A": "I", "X": "O", "VDD": "B", "VDDH": "B", "VSS": "B"}
    assert [device.name for device in subckt.devices] == ["MN0", "MP0"]
    device = subckt.device("MP0")
    assert device.nets == ("an", "A", "VDD", "VDD") and device.model == "sg13_lv_pmos"
    assert device.params["w"] == pytest.approx(1.12e-6) and device.params["l"] == pytest.approx(130e-9)
    assert device.line == 5


def test_ends_with_its_own_name(tmp_path):
    assert len(read(tmp_path, GOOD.replace(".ENDS", ".ENDS ma_t")).devices) == 2


def test_continuation_after_a_comment_continues_the_device(tmp_path):
    subckt = read(tmp_path, GOOD.replace("+ l=130.00n ng=1\n", "* fingers\n+ l=130.00n ng=2\n"))
    assert subckt.device("MP0").params["ng"] == 2
    assert subckt.device("MP0").text == "MP0 an A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=2"


def test_continuation_with_nothing_to_continue_fails(tmp_path):
    fails(tmp_path, "+ w=1u\n" + GOOD, "ma_t.cdl:1: continuation line with no line to continue")


def test_lower_case_keywords(tmp_path):
    subckt = read(tmp_path, GOOD.replace(".SUBCKT", ".subckt").replace(".ENDS", ".ends"))
    assert len(subckt.devices) == 2


def test_other_cells_are_skipped(tmp_path):
    other = ".SUBCKT ma_other A B\nR1 A B 1k\n.ENDS\n"
    subckt = read(tmp_path, other + GOOD + other.replace("ma_other", "ma_third"))
    assert len(subckt.devices) == 2


@pytest.mark.parametrize("text, pattern", [
    (GOOD.replace(".ENDS\n", ""), ".SUBCKT ma_t has no .ENDS"),
    (GOOD.replace("+ l=130.00n ng=1\n.ENDS\n", ""), "ma_t.cdl:5: device MP0 has no l"),
    (GOOD.replace(" ng=1\n.ENDS", " ng=1\nMN0 x A VSS VSS sg13_lv_nmos w=1u l=1u\n.ENDS"), "ma_t.cdl:7: device MN0 appears twice"),
    (GOOD.replace("VDDH VSS\n", "VDDH VSS X\n"), "ma_t.cdl:2: .SUBCKT ma_t lists the port X twice"),
    (GOOD.replace("MN0 an A VSS VSS", "MN0 an A VSS"), "ma_t.cdl:4: device MN0 needs four nets and a model"),
    (GOOD.replace("MN0 an A VSS VSS", "MN0 an A VSS VSS VSS VSS"), "ma_t.cdl:4: device MN0 needs four nets"),
    (GOOD.replace("w=740.00n", "w=74x0n"), r"ma_t.cdl:4: device MN0 parameter 'w=74x0n' is not a number"),
    (GOOD.replace("w=740.00n", "w=0"), "ma_t.cdl:4: device MN0 has a width or length that is not positive"),
    (GOOD.replace("ng=1\nMP0", "ng=1 l=1u\nMP0"), "ma_t.cdl:4: device MN0 has a garbled or repeated parameter"),
    (GOOD.replace("MN0 an", "RN0 an"), r"ma_t.cdl:4: cannot read 'RN0 an .*only MOS devices"),
    (GOOD.replace(".ENDS\n", ".SUBCKT ma_inner A\n.ENDS\n"), "ma_t.cdl:7: .SUBCKT inside .SUBCKT ma_t"),
    (GOOD + ".ENDS\n", "ma_t.cdl:8: .ENDS without .SUBCKT"),
    (GOOD + "MN9 a b c d sg13_lv_nmos w=1u l=1u\n", "ma_t.cdl:8: line outside any .SUBCKT"),
    (GOOD + GOOD, "ma_t.cdl:9: .SUBCKT ma_t is defined twice"),
    (GOOD.replace("ma_t X", "ma_u X"), "no .SUBCKT ma_t"),
    (GOOD.replace("A:I", "A:Q"), "entry 'A:Q' is not NAME:I"),
    (GOOD.replace("VSS:B", "VSS:B A:I"), "pin A appears twice in"),
    (".SUBCKT\n", ".SUBCKT without a name"),
    (GOOD.replace(".ENDS", ".ENDS ma_other"), "ma_t.cdl:7: .ENDS ma_other closes .SUBCKT ma_t"),
    (GOOD.replace("VDDH VSS\n", "VDDH VSS vss\n"), "ma_t.cdl:2: .SUBCKT ma_t lists the port VSS, vss twice"),
    (GOOD.replace("l=130.00n ng=1\nMP0", "l=130.00n ng=0\nMP0"), "ma_t.cdl:4: device MN0 has ng=0, not a whole"),
    (GOOD.replace("l=130.00n ng=1\nMP0", "l=130.00n ng=1.5\nMP0"), "ma_t.cdl:4: device MN0 has ng=1.5"),
    ("", "no .SUBCKT ma_t"),
], ids=["no-ends", "cut-continuation", "device-twice", "port-twice", "few-nets", "many-nets", "garbled-value",
        "zero-width", "repeated-parameter", "resistor", "nested", "stray-ends", "stray-device", "cell-twice",
        "no-cell", "bad-direction", "pin-twice", "no-name", "ends-other", "port-in-two-cases", "ng-zero", "ng-half",
        "empty"])
def test_garbled_cdl_fails(tmp_path, text, pattern):
    fails(tmp_path, text, pattern)


def test_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="CDL file not found"):
        cdl.read(tmp_path / "absent.cdl", "ma_t")


def test_pininfo_must_match_the_ports(tmp_path):
    path = tmp_path / "ma_t.cdl"
    path.write_text(GOOD.replace(" VDDH:B", ""))
    with pytest.raises(cdl.CdlError, match="differ from the .SUBCKT ports"):
        cdl.pininfo(path, "ma_t")
    path.write_text(GOOD.replace("*.PININFO A:I X:O VDD:B VDDH:B VSS:B\n", ""))
    with pytest.raises(cdl.CdlError, match="has no \\*.PININFO line"):
        cdl.pininfo(path, "ma_t")


@pytest.mark.parametrize("cell, devices", [("ma_lsdvf4_1", 12), ("ma_tapdh", 0)])
def test_project_cells(cell, devices):
    subckt = cdl.read(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    assert len(subckt.devices) == devices
    assert set(subckt.directions) == set(subckt.ports)
