"""Characteriser command line tests"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from malift import spice  # noqa: E402
from malift.char import cells, decks, liberty  # noqa: E402
from malift.char.__main__ import UsageError, area_um2, check_pins, main, netlist_ports  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SHIFTER = ROOT / "cells" / "ma_lsdvf4_1"
TAP = ROOT / "cells" / "ma_tapdh"
LIMITS = ROOT / "signoff" / "malift.limits.toml"
CONFIG = ROOT / "signoff" / "malift.toml"
KIT_CELLS = ROOT / "tests" / "cases" / "kitref" / "cells.toml"
KIT_CONFIG = ROOT / "tests" / "cases" / "kitref" / "kit.toml"
TYP = "typ_1p20V_3p30V_25C"
KIT_CORNER = "typ_1p20V_25C"
LEF = """VERSION 5.8 ;
MACRO ma_lsdvf4_1x
  SIZE 1 BY 1 ;
END ma_lsdvf4_1x
MACRO ma_lsdvf4_1
  CLASS CORE ;
  SIZE 12 BY 7.56 ;
END ma_lsdvf4_1
END LIBRARY
"""


# area from LEF
def test_real_lef_areas():
    print("reading SIZE from the committed LEF views")
    assert area_um2(SHIFTER / "ma_lsdvf4_1.lef", "ma_lsdvf4_1") == 90.72
    assert area_um2(TAP / "ma_tapdh.lef", "ma_tapdh") == 7.2576


def area(tmp_path, text, cell="ma_lsdvf4_1"):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    return area_um2(path, cell)


def test_macro_is_found_by_its_whole_name(tmp_path):
    assert area(tmp_path, LEF) == 90.72
    assert area(tmp_path, LEF, "ma_lsdvf4_1x") == 1.0


@pytest.mark.parametrize("text, pattern", [
    (LEF.replace("MACRO ma_lsdvf4_1\n", "MACRO ma_lsdvf4_2\n"), "no MACRO ma_lsdvf4_1"),
    (LEF.replace("END ma_lsdvf4_1\n", "END\n"), "no MACRO ma_lsdvf4_1"),
    (LEF.replace("  SIZE 12 BY 7.56 ;\n", ""), "has 0 SIZE lines, not one"),
    (LEF.replace("SIZE 12 BY 7.56 ;", "SIZE 12 BY 7.56 ;\n  SIZE 12 BY 3.78 ;"), "has 2 SIZE lines, not one"),
    (LEF.replace("SIZE 12 BY 7.56 ;", "SIZE 12 BY 7.56"), "has 0 SIZE lines, not one"),
    (LEF.replace("SIZE 12 BY 7.56 ;", "SIZE 12 BY 7,56 ;"), "cannot read SIZE 12 BY 7,56"),
    (LEF.replace("SIZE 12 BY 7.56 ;", "SIZE twelve BY 7.56 ;"), "cannot read SIZE twelve BY 7.56"),
    pytest.param(LEF.replace("SIZE 12 BY 7.56 ;", "SIZE nan BY 7.56 ;"), "SIZE"),
    pytest.param(LEF.replace("SIZE 12 BY 7.56 ;", "SIZE -12 BY 7.56 ;"), "SIZE"),
], ids=["other-macro", "no-end", "no-size", "two-sizes", "no-semicolon", "comma", "word", "nan", "negative"])
def test_bad_lef_fails(tmp_path, text, pattern):
    with pytest.raises(UsageError, match=pattern):
        area(tmp_path, text)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(UsageError, match="LEF file not found"):
        area_um2(tmp_path / "missing.lef", "ma_lsdvf4_1")


# netlist ports and CDL pins
def test_netlist_ports(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* extracted\n.subckt ma_lsdvf4_1x A X\n.ends\n.SUBCKT ma_lsdvf4_1 X A VDD VDDH VSS\n.ends\n")
    assert netlist_ports(path, "ma_lsdvf4_1") == ["X", "A", "VDD", "VDDH", "VSS"]
    with pytest.raises(UsageError, match="no .subckt ma_lsdvf4_2"):
        netlist_ports(path, "ma_lsdvf4_2")
    with pytest.raises(UsageError, match="extracted netlist not found"):
        netlist_ports(tmp_path / "missing.spice", "ma_lsdvf4_1")


def test_pins_of_the_real_cdl_pass():
    check_pins(cells.cell("ma_lsdvf4_1"), {"A": "I", "X": "O", "VDD": "B", "VDDH": "B", "VSS": "b"}, "cdl")
    check_pins(cells.cell("ma_tapdh"), {"VDD": "B", "VSS": "B"}, "cdl")


@pytest.mark.parametrize("directions", [
    {"A": "I", "X": "I", "VDD": "B", "VDDH": "B", "VSS": "B"},
    {"A": "I", "X": "O", "VDD": "B", "VSS": "B"},
    {"A": "I", "X": "O", "VDD": "B", "VDDH": "B", "VSS": "B", "B": "I"},
], ids=["wrong-direction", "missing-pin", "extra-pin"])
def test_pins_that_differ_fail(directions):
    with pytest.raises(UsageError, match="the CDL's pins .* differ from the characteriser's"):
        check_pins(cells.cell("ma_lsdvf4_1"), directions, "cdl")


# liberty command
def liberty_main(tmp_path, *extra, cell="ma_lsdvf4_1", cdl=None, lef=None):
    folder = SHIFTER if cell == "ma_lsdvf4_1" else TAP
    argv = ["liberty", "--cell", cell, "--corner", TYP, "--config", str(LIMITS),
            "--cdl", str(cdl or folder / f"{cell}.cdl"), "--lef", str(lef or folder / f"{cell}.lef"),
            "--run", str(tmp_path / "run"), "--out", str(tmp_path / "out.lib"), *extra]
    return main(argv)


def fails(capsys, code, pattern):
    assert code == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert error.startswith("FAIL: ") and pattern in error


def netlist(tmp_path, ports="X A VDD VDDH VSS"):
    path = tmp_path / "ma_lsdvf4_1.spice"
    path.write_text(f".subckt ma_lsdvf4_1 {ports}\n.ends\n")
    return str(path)


def test_liberty_of_the_tap_equals_the_committed_one(tmp_path):
    print("writing the Liberty of ma_tapdh, which needs no simulation")
    assert liberty_main(tmp_path, cell="ma_tapdh") == 0
    assert (tmp_path / "out.lib").read_text() == (TAP / f"ma_tapdh__{TYP}.lib").read_text()


def test_unknown_cell_fails(tmp_path, capsys):
    fails(capsys, liberty_main(tmp_path, "--netlist", netlist(tmp_path), cell="ma_nocell",
                               cdl=SHIFTER / "ma_lsdvf4_1.cdl", lef=SHIFTER / "ma_lsdvf4_1.lef"),
          "knows no cell ma_nocell")


def test_no_netlist_argument_fails(tmp_path, capsys):
    fails(capsys, liberty_main(tmp_path), "ma_lsdvf4_1 has logic, so --netlist is needed")


def test_missing_netlist_fails(tmp_path, capsys):
    fails(capsys, liberty_main(tmp_path, "--netlist", str(tmp_path / "missing.spice")), "extracted netlist not found")
    assert not (tmp_path / "out.lib").exists()


def test_netlist_with_other_ports_fails(tmp_path, capsys):
    fails(capsys, liberty_main(tmp_path, "--netlist", netlist(tmp_path, "X A VDD VSS")), "differ from the CDL's")


def test_unknown_corner_fails(tmp_path, capsys):
    argv = ["liberty", "--cell", "ma_tapdh", "--corner", "typ_nokit", "--config", str(LIMITS),
            "--cdl", str(TAP / "ma_tapdh.cdl"), "--lef", str(TAP / "ma_tapdh.lef"), "--out", str(tmp_path / "out.lib")]
    fails(capsys, main(argv), "no corner typ_nokit")


def test_missing_limits_fail(tmp_path, capsys):
    argv = ["liberty", "--cell", "ma_tapdh", "--corner", TYP, "--config", str(tmp_path / "missing.toml"),
            "--cdl", str(TAP / "ma_tapdh.cdl"), "--lef", str(TAP / "ma_tapdh.lef"), "--out", str(tmp_path / "out.lib")]
    fails(capsys, main(argv), "cannot read")


def test_cdl_with_other_pins_fails(tmp_path, capsys):
    cdl = tmp_path / "ma_lsdvf4_1.cdl"
    cdl.write_text((SHIFTER / "ma_lsdvf4_1.cdl").read_text().replace("A:I X:O", "A:I X:B"))
    fails(capsys, liberty_main(tmp_path, "--netlist", netlist(tmp_path), cdl=cdl), "differ from the characteriser's")


def test_lef_without_the_macro_fails(tmp_path, capsys):
    fails(capsys, liberty_main(tmp_path, cell="ma_tapdh", lef=SHIFTER / "ma_lsdvf4_1.lef"), "no MACRO ma_tapdh")


# liberty command with a stand-in for ngspice
def fake_output(name, output="x", vddh=True):
    """Figures of ma_lsdvf4_1, or of a kit cell of one supply with vddh False.

    Input A draws 10 pA when high. The output's supply delivers 100 fC and the
    load's charge, VDD 1 fC, and the ground takes the rest.
    """
    swing = 3.3 if vddh else 1.2
    if name == "transient":
        return ""
    if name == "leakage":
        high = swing if output == "x" else 0.0
        lines = [f"state 1 v_{output} = {0.0 if output == 'x' else 1.2}", "state 1 i_vdd = -1e-10",
                 "state 1 iin_a = 0", f"state 2 v_{output} = {high}", "state 2 i_vdd = -2e-10",
                 "state 2 iin_a = -1e-11"]
        if vddh:
            lines += ["state 1 i_vddh = -1e-11", "state 2 i_vddh = -2e-11"]
        return "\n".join(lines) + "\n"
    input_rising = "_rise_" in name
    rising = input_rising == (output == "x")
    lines = []
    for i in range(1, 8):
        for j in range(1, 8):
            tout = 1.1e-9 + (100 * i + j) * 1e-12
            load = decks.LOADS_PF[j - 1] * 1e-12 * (swing if rising else -swing)
            raw = dict(tin=1.1e-9, tout=tout, tlow=tout + (-1e-10 if rising else 1e-10),
                       thigh=tout + (1e-10 if rising else -1e-10), vstart=0.0 if rising else swing,
                       vend=swing if rising else 0.0, qin=-2e-15 if input_rising else 2e-15,
                       qin_edge=-2e-15 if input_rising else 2e-15, window=1e-8, edge=0.5e-9)
            supplies = {"qvdd": -1e-15, "qvddh": -1e-13 - max(load, 0.0)} if vddh else \
                {"qvdd": -1e-13 - max(load, 0.0)}
            raw.update(supplies, tout_last=raw["tout"], tlow_last=raw["tlow"], thigh_last=raw["thigh"])
            raw["qvss"] = -sum(supplies.values()) - raw["qin"] - load
            lines += [f"point {i} {j} {figure} = {value:.12e}" for figure, value in raw.items()]
    return "\n".join(lines)


@pytest.fixture
def fake_ngspice(monkeypatch):
    state = {"stderr": "", "output": "x", "vddh": True, "ran": []}

    def execute(deck_text, folder, deck_name="deck.cir", timeout=600, path=None):
        name = deck_name[:-len(".cir")]
        state["ran"].append((name, deck_text))
        return spice.Output(Path(folder) / deck_name, Path(folder) / (name + ".log"),
                            fake_output(name, state["output"], state["vddh"]), state["stderr"])

    monkeypatch.setattr(spice, "execute", execute)
    return state


def test_liberty_of_the_shifter_from_a_fake_run(tmp_path, fake_ngspice):
    print("characterising ma_lsdvf4_1 on a stand-in for ngspice")
    code = liberty_main(tmp_path, "--netlist", netlist(tmp_path), "--jobs", "2", "--config", str(CONFIG),
                        "--root", str(ROOT))
    assert code == 0
    top = liberty.parse((tmp_path / "out.lib").read_text())
    assert top.complex["voltage_map"] == [["VDD", "1.2"], ["VDDH", "3.3"], ["VSS", "0"]]
    cell = top.one("cell", "ma_lsdvf4_1")
    assert cell.attributes["area"] == "90.72"
    assert cell.attributes["cell_leakage_power"] == f"{(120 + 33 + 240 + 12 + 66) / 2:g}"
    _, _, rows = liberty.grid(cell.one("pin", "X").one("timing").one("cell_rise"), "cell_rise")
    assert rows[3][3] == pytest.approx(0.404)
    rise = (2e-15 - 1e-11 * 0.4e-9) / 1.2 * 1e12
    fall = (2e-15 + 1e-11 * 0.1e-9) / 1.2 * 1e12
    assert cell.one("pin", "A").attributes["capacitance"] == f"{(rise + fall) / 2:.6g}"
    assert cell.one("pin", "A").attributes["rise_capacitance"] == f"{rise:.6g}"

    # the decks drive the configured waveform
    decks_run = dict(fake_ngspice["ran"])
    assert "alter @vin[pwl] = [ 0 0 1e-09 0 1.00021948e-09 0.012 " in decks_run["A_rise_X_0"]


def test_liberty_needs_the_configured_waveform(tmp_path, capsys, fake_ngspice):
    print("the limits file alone gives corners but no [models] waveform")
    fails(capsys, liberty_main(tmp_path, "--netlist", netlist(tmp_path)), "0 [models] waveform entries")
    assert not (tmp_path / "out.lib").exists()
    assert fake_ngspice["ran"] == []


def test_ngspice_error_line_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice["stderr"] = "Error: measure  tout  when(WHEN) : out of interval"
    fails(capsys, liberty_main(tmp_path, "--netlist", netlist(tmp_path), "--config", str(CONFIG), "--root", str(ROOT)),
          "out of interval")
    assert not (tmp_path / "out.lib").exists()


# kit cells from a description file
def kit_file(name):
    return spice.kit() / "libs.ref" / "sg13g2_stdcell" / name


def kit_main(tmp_path, *extra, cell="sg13g2_inv_1", corner=KIT_CORNER, cells_file=KIT_CELLS):
    argv = ["liberty", "--cells", str(cells_file), "--cell", cell, "--corner", corner, "--config", str(KIT_CONFIG),
            "--root", str(ROOT), "--cdl", str(kit_file("cdl/sg13g2_stdcell.cdl")),
            "--lef", str(kit_file("lef/sg13g2_stdcell.lef")), "--run", str(tmp_path / "run"),
            "--out", str(tmp_path / "out.lib"), *extra]
    return main(argv)


def kit_netlist(tmp_path, ports="Y A VDD VSS"):
    path = tmp_path / "sg13g2_inv_1.spice"
    path.write_text(f".subckt sg13g2_inv_1 {ports}\n.ends\n")
    return str(path)


def test_liberty_of_a_kit_cell_from_a_fake_run(tmp_path, fake_ngspice):
    print("characterising sg13g2_inv_1 from tests/cases/kitref/cells.toml on a stand-in for ngspice")
    fake_ngspice.update(output="y", vddh=False)
    assert kit_main(tmp_path, "--netlist", kit_netlist(tmp_path), "--jobs", "2") == 0
    top = liberty.parse((tmp_path / "out.lib").read_text())
    assert top.complex["voltage_map"] == [["VDD", "1.2"], ["VSS", "0"]]
    cell = top.one("cell", "sg13g2_inv_1")
    assert cell.attributes["area"] == "5.4432"
    assert [group.args[0] for group in cell.find("pg_pin")] == ["VDD", "VSS"]
    assert cell.attributes["cell_leakage_power"] == f"{(120 + 240 + 12) / 2:g}"
    pin = cell.one("pin", "Y")
    assert pin.attributes["function"] == "!A" and pin.attributes["related_power_pin"] == "VDD"
    assert pin.one("timing").attributes["timing_sense"] == "negative_unate"
    assert [group.attributes["related_pg_pin"] for group in pin.find("internal_power")] == ["VDD"]
    deck = dict(fake_ngspice["ran"])["A_rise_Y_0"]
    assert deck.splitlines()[0] == "* sg13g2_inv_1 A rise to Y fall at typ_1p20V_25C, 7 slews by 7 loads"
    assert "vvddh" not in deck

    # its Verilog from the Liberty just written
    assert main(["verilog", "--cells", str(KIT_CELLS), "--cell", "sg13g2_inv_1", "--lib", str(tmp_path / "out.lib"),
                 "--out", str(tmp_path / "out" / "cell.v")]) == 0
    assert "    not (Y, A);" in (tmp_path / "out" / "cell.v").read_text().splitlines()


def test_cell_that_needs_vddh_at_a_kit_corner_fails(tmp_path, capsys, fake_ngspice):
    print("ma_lsdvf4_1 at the kit's corner, which has no VDDH")
    argv = ["liberty", "--cell", "ma_lsdvf4_1", "--corner", KIT_CORNER, "--config", str(KIT_CONFIG), "--root",
            str(ROOT), "--netlist", netlist(tmp_path), "--cdl", str(SHIFTER / "ma_lsdvf4_1.cdl"),
            "--lef", str(SHIFTER / "ma_lsdvf4_1.lef"), "--run", str(tmp_path / "run"),
            "--out", str(tmp_path / "out.lib")]
    fails(capsys, main(argv), "corner typ_1p20V_25C gives no voltage for VDDH")
    assert not (tmp_path / "out.lib").exists()
    assert fake_ngspice["ran"] == []


def test_project_cell_is_unknown_with_a_description_file(tmp_path, capsys):
    fails(capsys, kit_main(tmp_path, "--netlist", netlist(tmp_path), cell="ma_lsdvf4_1"),
          "knows no cell ma_lsdvf4_1; it knows sg13g2_buf_1, sg13g2_inv_1")


@pytest.mark.parametrize("text, pattern", [
    (None, "cannot read"), ("[[cell]\n", "not a TOML file"), ('[[cell]]\nname = "sg13g2_inv_1"\n', "supplies"),
], ids=["missing", "not-toml", "incomplete"])
def test_bad_description_file_fails(tmp_path, capsys, text, pattern):
    path = tmp_path / "cells.toml"
    if text is not None:
        path.write_text(text)
    fails(capsys, kit_main(tmp_path, "--netlist", kit_netlist(tmp_path), cells_file=path), pattern)
    assert not (tmp_path / "out.lib").exists()


def test_kit_netlist_with_other_ports_fails(tmp_path, capsys, fake_ngspice):
    fails(capsys, kit_main(tmp_path, "--netlist", kit_netlist(tmp_path, "Y A VDD")), "differ from the CDL's")
    assert fake_ngspice["ran"] == []


# verilog command
def verilog_main(tmp_path, lib, cell="ma_lsdvf4_1"):
    return main(["verilog", "--cell", cell, "--lib", str(lib), "--out", str(tmp_path / "out" / "cell.v")])


def test_verilog_equals_the_committed_one(tmp_path):
    print("writing the Verilog of ma_lsdvf4_1 from its committed typical Liberty")
    lib = tmp_path / "build" / "lib" / f"ma_lsdvf4_1__{TYP}.lib"
    lib.parent.mkdir(parents=True)
    shutil.copy(SHIFTER / f"ma_lsdvf4_1__{TYP}.lib", lib)
    assert verilog_main(tmp_path, lib) == 0
    assert (tmp_path / "out" / "cell.v").read_text() == (SHIFTER / "ma_lsdvf4_1.v").read_text()


def test_verilog_of_a_missing_liberty_fails(tmp_path, capsys):
    fails(capsys, verilog_main(tmp_path, tmp_path / "missing.lib"), "Liberty file not found")


def test_verilog_of_a_garbled_liberty_fails(tmp_path, capsys):
    lib = tmp_path / "cell.lib"
    lib.write_text((SHIFTER / f"ma_lsdvf4_1__{TYP}.lib").read_text().replace("area : 90.72;", "area : 90.72"))
    fails(capsys, verilog_main(tmp_path, lib), "expected ';'")
    assert not (tmp_path / "out").exists()


def test_verilog_of_a_cell_without_arcs_fails(tmp_path, capsys):
    fails(capsys, verilog_main(tmp_path, TAP / f"ma_tapdh__{TYP}.lib", "ma_tapdh"), "ma_tapdh has no timing arc")
