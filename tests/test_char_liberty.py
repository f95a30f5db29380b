"""Characteriser Liberty and Verilog tests"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from malift.char import cells, corners, decks, liberty, measure, verilog  # noqa: E402

SHIFTER = cells.CELLS["ma_lsdvf4_1"]
TYP = corners.Corner("typ_1p20V_3p30V_25C", "tt", 1.2, 3.3, 25.0)
LEAKAGE = [({"A": 0}, {"VDD": 100.0, "VDDH": 20.0}), ({"A": 1}, {"VDD": 300.0, "VDDH": 60.0})]
CAPACITANCE = {"rise": (0.002, 0.0019, 0.0021), "fall": (0.004, 0.0037, 0.0043)}


def table(offset, scale=1.0):
    """A 7 by 7 table with every value different and more than 6 digits."""
    return measure.Table([[offset + scale * (0.1 + 0.123456789 * i + 0.0101 * j) for j in range(7)] for i in range(7)])


def arc_tables(pin, sense="positive_unate", offset=0.0):
    return measure.ArcTables(
        pin, "X", sense,
        delay={"rise": table(offset), "fall": table(offset + 0.01, 2.0)},
        transition={"rise": table(offset + 0.02, 0.5), "fall": table(offset + 0.03, 0.7)},
        energy={"rise": {"VDD": table(offset + 0.001, 0.01), "VDDH": table(offset + 0.002, 0.1)},
                "fall": {"VDD": table(offset + 0.003, 0.02), "VDDH": table(offset + 0.004, 0.2)}},
    )


def result(cell=SHIFTER, leakage=LEAKAGE):
    arcs = [arc_tables(pin, offset=0.5 * n) for n, pin in enumerate(sorted(cell.inputs))]
    capacitance = {pin: CAPACITANCE for pin in cell.inputs}
    return measure.Result(cell, TYP, arcs, capacitance, leakage)


def text_of(cell=SHIFTER, leakage=LEAKAGE):
    name = f"{cell.name}__{TYP.name}"
    return liberty.library(name, TYP, liberty.cell_group(result(cell, leakage), 90.72), "the test")


def parsed_cell(text=None, name="ma_lsdvf4_1"):
    return liberty.parse(text or text_of()).one("cell", name)


def made_up_cell(function, inputs=("A",)):
    return cells.Cell(name="ma_t", inputs={pin: "VDD" for pin in inputs}, outputs={"X": ("VDDH", function)})


# writer
def test_library_parses():
    print("writing and parsing the Liberty of a made-up ma_lsdvf4_1 result")
    top = liberty.parse(text_of())
    assert (top.kind, top.args) == ("library", ["ma_lsdvf4_1__typ_1p20V_3p30V_25C"])
    assert top.complex["voltage_map"] == [["VDD", "1.2"], ["VDDH", "3.3"], ["VSS", "0"]]
    assert top.attributes["default_operating_conditions"] == "typ_1p20V_3p30V_25C"
    assert top.one("operating_conditions").attributes["process_label"] == "tt"
    assert top.attributes["time_unit"] == "1ns" and top.attributes["leakage_power_unit"] == "1pW"
    assert top.attributes["slew_lower_threshold_pct_rise"] == "20"
    assert top.attributes["slew_upper_threshold_pct_fall"] == "80"
    assert top.attributes["input_threshold_pct_rise"] == "50"


def test_kit_corner_writes_no_vddh():
    print("the Liberty of sg13g2_inv_1 at a corner of one supply")
    kit = corners.Corner("typ_1p20V_25C", "tt", 1.2, None, 25.0)
    inverter = cells.read(Path(__file__).resolve().parent / "cases" / "kitref" / "cells.toml")["sg13g2_inv_1"]
    arcs = [measure.ArcTables("A", "Y", "negative_unate", delay={"rise": table(0.0), "fall": table(0.01)},
                              transition={"rise": table(0.02), "fall": table(0.03)},
                              energy={"rise": {"VDD": table(0.001, 0.01)}, "fall": {"VDD": table(0.002, 0.01)}})]
    data = measure.Result(inverter, kit, arcs, {"A": CAPACITANCE}, [({"A": 0}, {"VDD": 40.0}), ({"A": 1}, {"VDD": 80.0})])
    top = liberty.parse(liberty.library("sg13g2_inv_1__typ_1p20V_25C", kit, liberty.cell_group(data, 5.4432), "the test"))
    assert top.complex["voltage_map"] == [["VDD", "1.2"], ["VSS", "0"]]
    cell = top.one("cell", "sg13g2_inv_1")
    assert [group.args[0] for group in cell.find("pg_pin")] == ["VDD", "VSS"]
    assert cell.attributes["cell_leakage_power"] == "60"
    assert [group.attributes["related_pg_pin"] for group in cell.one("pin", "Y").find("internal_power")] == ["VDD"]


def test_templates_hold_the_grid():
    top = liberty.parse(text_of())
    for kind, name in (("lu_table_template", "delay_template_7x7"), ("power_lut_template", "energy_template_7x7")):
        template = top.one(kind, name)
        assert liberty.numbers(template.complex["index_1"][0][0], name) == list(decks.SLEWS_NS)
        assert liberty.numbers(template.complex["index_2"][0][0], name) == list(decks.LOADS_PF)


def test_level_shifter_attributes():
    cell = parsed_cell()
    assert cell.attributes["area"] == "90.72"
    assert cell.attributes["is_level_shifter"] == "true"
    assert cell.attributes["level_shifter_type"] == "LH"
    assert cell.complex["input_voltage_range"] == [["1.08", "1.32"]]
    assert cell.complex["output_voltage_range"] == [["3", "3.6"]]
    assert cell.one("pin", "A").attributes["level_shifter_data_pin"] == "true"
    assert [group.args[0] for group in cell.find("pg_pin")] == ["VDD", "VDDH", "VSS"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_cell_leakage_is_the_mean_of_the_state_totals(order):
    cell = parsed_cell(text_of(leakage=[LEAKAGE[k] for k in order]))
    assert cell.attributes["cell_leakage_power"] == "240"
    found = [(group.attributes["when"], group.attributes["related_pg_pin"], group.attributes["value"])
             for group in cell.find("leakage_power")]
    assert sorted(found) == [("!A", "VDD", "100"), ("!A", "VDDH", "20"), ("A", "VDD", "300"), ("A", "VDDH", "60")]


def test_no_leakage_state_raises():
    with pytest.raises(liberty.LibertyError):
        text_of(leakage=[])


@pytest.mark.parametrize("rise, fall", [((0.002, 0.0019, 0.0021), (0.004, 0.0037, 0.0043)),
                                        ((0.004, 0.0037, 0.0043), (0.002, 0.0019, 0.0021))])
def test_capacitance_is_the_mean_of_rise_and_fall(rise, fall):
    data = result()
    data.capacitance = {"A": {"rise": rise, "fall": fall}}
    pin = parsed_cell(liberty.library("lib", TYP, liberty.cell_group(data, 1.0), "the test")).one("pin", "A")
    assert pin.attributes["capacitance"] == "0.003"
    assert pin.attributes["rise_capacitance"] == f"{rise[0]:g}"
    assert pin.complex["rise_capacitance_range"] == [[f"{rise[1]:g}", f"{rise[2]:g}"]]
    assert pin.complex["fall_capacitance_range"] == [[f"{fall[1]:g}", f"{fall[2]:g}"]]
    assert pin.attributes["max_transition"] == "2.5074"


def test_output_pin():
    pin = parsed_cell().one("pin", "X")
    assert pin.attributes["function"] == "A"
    assert pin.attributes["related_power_pin"] == "VDDH"
    assert pin.attributes["power_down_function"] == "!VDDH + VSS"
    assert pin.attributes["max_capacitance"] == "0.3"
    timing = pin.one("timing")
    assert (timing.attributes["related_pin"], timing.attributes["timing_sense"]) == ("A", "positive_unate")
    assert [group.attributes["related_pg_pin"] for group in pin.find("internal_power")] == ["VDD", "VDDH"]


def test_tables_read_back_to_six_digits():
    print("reading back every table of the made-up result")
    data = result()
    pin = parsed_cell().one("pin", "X")
    timing = pin.one("timing")
    power = {group.attributes["related_pg_pin"]: group for group in pin.find("internal_power")}
    written = [(timing, "cell_rise", data.arcs[0].delay["rise"]), (timing, "cell_fall", data.arcs[0].delay["fall"]),
               (timing, "rise_transition", data.arcs[0].transition["rise"]),
               (timing, "fall_transition", data.arcs[0].transition["fall"])]
    for supply in ("VDD", "VDDH"):
        written += [(power[supply], "rise_power", data.arcs[0].energy["rise"][supply]),
                    (power[supply], "fall_power", data.arcs[0].energy["fall"][supply])]
    for group, kind, grid in written:
        first, second, rows = liberty.grid(group.one(kind), kind)
        assert first == list(decks.SLEWS_NS) and second == list(decks.LOADS_PF)
        assert rows == [[float(f"{value:.6g}") for value in row] for row in grid.values]
        assert rows[3][4] != rows[4][3]


def test_level_shifter_with_two_input_supplies_raises():
    cell = cells.Cell(name="ma_t", inputs={"A": "VDD", "B": "VDDH"}, outputs={"X": ("VDDH", "A&B")},
                      level_shifter="LH")
    with pytest.raises(liberty.LibertyError, match="one input supply and one output supply"):
        liberty.cell_group(result(cell), 1.0)


def test_physical_group():
    tap = cells.CELLS["ma_tapdh"]
    cell = liberty.parse(liberty.library("lib", TYP, liberty.physical_group(tap, 7.2576), "the test")).one("cell")
    assert cell.attributes == {"area": "7.2576", "dont_touch": "true", "dont_use": "true"}
    assert [group.args[0] for group in cell.find("pg_pin")] == ["VDD", "VSS"]
    assert not cell.find("pin")


# reader
def test_reader_skips_comments_and_continuations():
    top = liberty.parse('/* a */ library (x) { // b\n  a : "1"; \\\n  b (1, "2, 3"); g (n) { } }')
    assert top.attributes == {"a": "1"}
    assert top.complex == {"b": [["1", "2, 3"]]}
    assert top.one("g", "n").args == ["n"]


def spoiled(old, new, count=1):
    text = text_of()
    assert old in text
    return text.replace(old, new, count)


@pytest.mark.parametrize("old, new, pattern", [
    ("\n}\n", "\n", "expected '}'"),
    ("\n}\n", "\n}\n}\n", "text after the end"),
    ("area : 90.72;", "area : 90.72", "expected ';'"),
    ("area : 90.72;", "area : ;", "expected a name or value"),
    ('function : "A";', 'function : "A;', "cannot read Liberty"),
    ("voltage_map (VSS, 0);", "voltage_map (VSS, 0;", "expected"),
    ("library (", "library ", "expected '\\('"),
], ids=["unbalanced-brace", "extra-brace", "missing-semicolon", "missing-value", "unterminated-string",
        "unclosed-arguments", "missing-arguments"])
def test_garbled_liberty_raises(old, new, pattern):
    with pytest.raises(liberty.LibertyError, match=pattern):
        liberty.parse(spoiled(old, new))


def test_unterminated_string_at_the_end_raises():
    with pytest.raises(liberty.LibertyError, match="cannot read Liberty at character"):
        liberty.lex('a : "open')


def cell_rise(text):
    return parsed_cell(text).one("pin", "X").one("timing").one("cell_rise")


def test_table_with_a_short_row_raises():
    row = ", ".join(f"{0.1 + 0.123456789 * 2 + 0.0101 * j:.6g}" for j in range(7))
    short = ", ".join(row.split(", ")[:6])
    with pytest.raises(liberty.LibertyError, match="cell_rise is not 7 by 7"):
        liberty.grid(cell_rise(spoiled(f'"{row}"', f'"{short}"')), "cell_rise")


def test_table_with_a_missing_row_raises():
    row = ", ".join(f"{0.1 + 0.123456789 * 6 + 0.0101 * j:.6g}" for j in range(7))
    text = spoiled(f', \\\n            "{row}" \\', " \\")
    with pytest.raises(liberty.LibertyError, match="cell_rise is not 7 by 7"):
        liberty.grid(cell_rise(text), "cell_rise")


def test_table_without_values_raises():
    text = re.sub(r"values \( \\\n.*?\n {10}\);\n", "", text_of(), count=1, flags=re.S)
    with pytest.raises(liberty.LibertyError, match="cell_rise has 0 values, not one"):
        liberty.grid(cell_rise(text), "cell_rise")


def test_table_with_a_word_raises():
    with pytest.raises(liberty.LibertyError, match="not a list of numbers"):
        liberty.grid(cell_rise(spoiled('"0.1, ', '"0.1x, ')), "cell_rise")


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_table_with_a_non_finite_value_raises(word):
    with pytest.raises(liberty.LibertyError):
        liberty.grid(cell_rise(spoiled('"0.1, ', f'"{word}, ')), "cell_rise")


@pytest.mark.parametrize("word", ["0_1", "1e", ".", "0.1.2"])
def test_table_with_a_malformed_number_raises(word):
    print(f"a table entry written {word}")
    with pytest.raises(liberty.LibertyError, match="not a list of numbers"):
        liberty.grid(cell_rise(spoiled('"0.1, ', f'"{word}, ')), "cell_rise")


def test_attribute_given_twice_raises():
    print("related_pin given twice in one timing group")
    with pytest.raises(liberty.LibertyError, match="related_pin is given twice in timing"):
        liberty.parse(spoiled('related_pin : "A";', 'related_pin : "A";\n        related_pin : "VDD";'))


def test_one_names_a_missing_group():
    with pytest.raises(liberty.LibertyError, match="0 cell groups named ma_nocell, not one"):
        parsed_cell(name="ma_nocell")


# verilog
def test_buffer_module_uses_the_middle_point():
    print("writing the Verilog of the made-up ma_lsdvf4_1 result")
    text = verilog.module(SHIFTER, text_of(), "x.lib")
    lines = text.splitlines()
    assert lines[0] == "// ma_lsdvf4_1: X = A, DVF4 level converter from VDD to VDDH"
    assert lines[1] == "// Generated by python -m malift.char verilog from x.lib; do not edit."
    assert "module ma_lsdvf4_1 (X, A" in lines and "    , VDD, VDDH, VSS" in lines
    assert "    buf (X, A);" in lines

    # middle of cell_rise is 0.1 + 3 * 0.123456789 + 3 * 0.0101, cell_fall twice that plus 0.01
    assert "        (A => X) = (0.501, 1.011);" in lines
    assert text.endswith("endmodule\n`endcelldefine\n")


def test_inverter_module_uses_not():
    cell = made_up_cell("!A")
    text = verilog.module(cell, text_of(cell), "x.lib")
    assert "    not (X, A);" in text.splitlines()
    assert "buf" not in text and "assign" not in text


def test_other_functions_use_assign():
    cell = made_up_cell("A&!B", ("A", "B"))
    lines = verilog.module(cell, text_of(cell), "x.lib").splitlines()
    assert "    assign X = (A & ~B);" in lines
    assert "        (A => X) = (0.501, 1.011);" in lines
    assert "        (B => X) = (1.001, 1.511);" in lines


def test_cell_without_arcs_raises():
    tap = cells.CELLS["ma_tapdh"]
    text = liberty.library("lib", TYP, liberty.physical_group(tap, 7.2576), "the test")
    with pytest.raises(verilog.VerilogError, match="cell ma_tapdh has no timing arc"):
        verilog.module(tap, text, "x.lib")


def test_missing_cell_fall_raises():
    text = re.sub(r" {8}cell_fall \(.*?\n {8}\}\n", "", text_of(), count=1, flags=re.S)
    assert "cell_fall" not in text
    with pytest.raises(liberty.LibertyError, match="0 cell_fall groups, not one"):
        verilog.module(SHIFTER, text, "x.lib")


def test_timing_without_related_pin_raises():
    with pytest.raises(verilog.VerilogError, match="names no related_pin"):
        verilog.module(SHIFTER, text_of().replace('related_pin : "A";', ""), "x.lib")


def test_cell_missing_from_liberty_raises():
    with pytest.raises(liberty.LibertyError, match="0 cell groups named ma_t"):
        verilog.module(made_up_cell("A"), text_of(), "x.lib")
