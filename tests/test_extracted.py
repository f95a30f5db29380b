"""Extracted netlist reader tests"""

import pytest

from malift import extracted

GOOD = """* two cells
.subckt ma_one X A VDD VSS
X0 X A VSS VSS sg13_lv_nmos ad=0.1p w=0.9u l=0.13u pre_layout=0
X1 X A VDD VDD sg13_lv_pmos w=1.12u
+ l=0.13u
Cw0 X VSS 1.5e-16
.ends
.subckt ma_tap VDD VSS
Cw0 VDD VSS 1e-15
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_cells_devices_and_parasitics_are_read(tmp_path):
    cells = extracted.read(write(tmp_path, GOOD))
    one = cells["ma_one"]
    assert one.ports == ["X", "A", "VDD", "VSS"]
    assert [(d.name, d.model, d.w, d.l, d.oxide) for d in one.devices] == [
        ("X0", "sg13_lv_nmos", 0.9, 0.13, "lv"), ("X1", "sg13_lv_pmos", 1.12, 0.13, "lv")]
    assert one.devices[1].terminals() == {"d": "X", "g": "A", "s": "VDD", "b": "VDD"}
    assert one.parasitics == 1 and cells["ma_tap"].devices == []
    text = extracted.text(one, {"X0": "X0 X A VSS VSS sg13_lv_nmos w=2u l=0.13u"})
    assert text.startswith(".subckt ma_one X A VDD VSS\nX0 X A VSS VSS sg13_lv_nmos w=2u")


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("w=0.9u", "w=abc"), "not a number"),
    (GOOD.replace(" w=0.9u", ""), "no positive w"),
    (GOOD.replace("w=0.9u", "w=0.9u m=2"), "m or ng"),
    (GOOD.replace("Cw0 X VSS 1.5e-16", "D0 X VSS diode"), "cannot read"),
    (GOOD.replace("X0 X A VSS VSS sg13_lv_nmos", "X0 X A VSS sg13_lv_nmos"), "cannot read"),
    (GOOD.replace(".ends\n.subckt ma_tap", ".subckt ma_tap"), "inside another"),
    (GOOD.rsplit(".ends", 1)[0], "no .ends"),
    (GOOD + ".subckt ma_tap VDD VSS\n.ends\n", "defined twice"),
    ("* nothing\n", "no .subckt"),
    (GOOD + "R0 a b 1\n", "outside any"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.read(write(tmp_path, text))


def test_missing_file_and_cell_fail(tmp_path):
    with pytest.raises(extracted.NetlistError, match="not found"):
        extracted.read(tmp_path / "none.spice")
    with pytest.raises(extracted.NetlistError, match="no .subckt ma_two"):
        extracted.cell(write(tmp_path, GOOD), "ma_two")
