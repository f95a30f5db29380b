"""Characteriser function, arc and corner tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from malift.char import cells, corners, logic  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "malift.limits.toml"
CORNER = """[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vddh = 3.3}
"""


# functions
def tree(text):
    return logic.Function(text).tree


def test_not_binds_before_and():
    print("parsing !A&B")
    assert tree("!A&B") == ("and", ("not", ("pin", "A")), ("pin", "B"))


def test_and_binds_before_xor():
    assert tree("A^B&C") == ("xor", ("pin", "A"), ("and", ("pin", "B"), ("pin", "C")))
    assert tree("A&B^C") == ("xor", ("and", ("pin", "A"), ("pin", "B")), ("pin", "C"))


def test_xor_binds_before_or():
    assert tree("A|B^C") == ("or", ("pin", "A"), ("xor", ("pin", "B"), ("pin", "C")))
    assert tree("A^B|C") == ("or", ("xor", ("pin", "A"), ("pin", "B")), ("pin", "C"))


def test_parentheses_override_precedence():
    assert tree("!(A|B)") == ("not", ("or", ("pin", "A"), ("pin", "B")))


def test_quote_negates():
    assert tree("A'") == ("not", ("pin", "A"))
    assert tree("(A&B)'") == ("not", ("and", ("pin", "A"), ("pin", "B")))


def test_implicit_and():
    assert tree("A B") == tree("A&B") == tree("A*B")
    assert tree("A' B") == ("and", ("not", ("pin", "A")), ("pin", "B"))


def test_plus_is_or():
    assert tree("A+B") == tree("A|B")


def test_values():
    function = logic.Function("!A&B | C")
    print("evaluating !A&B | C over every state")
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                assert function.value({"A": a, "B": b, "C": c}) == ((not a and b) or bool(c))


def test_pins_are_sorted_names():
    assert logic.Function("C | !A & B_2").pins == ["A", "B_2", "C"]


@pytest.mark.parametrize("text, pattern", [
    ("", "empty"),
    ("   ", "empty"),
    ("(A&B", "ends early"),
    ("A&B)", "unexpected"),
    ("A&", "ends early"),
    ("!", "ends early"),
    ("&A", "unexpected"),
    ("A & & B", "unexpected"),
    ("()", "unexpected"),
    ("A$B", "unexpected '\\$'"),
    ("A-B", "unexpected '-'"),
    ("1", "unexpected '1'"),
], ids=["empty", "blank", "open", "close", "and-at-end", "lone-not", "and-first", "double-and",
        "empty-parentheses", "dollar", "minus", "constant"])
def test_bad_functions_raise(text, pattern):
    with pytest.raises(logic.FunctionError, match=pattern):
        logic.Function(text)


def test_level_missing_raises():
    with pytest.raises(logic.FunctionError, match="no level given for pin B"):
        logic.Function("A&B").value({"A": 1})


# arcs
def test_buffer_arc_is_positive():
    found = logic.arcs(["A"], "X", logic.Function("A"))
    assert [(arc.pin, arc.output, arc.sense, arc.sides) for arc in found] == [("A", "X", "positive_unate", [{}])]
    assert found[0].output_edge("rise") == "rise"
    assert found[0].output_edge("fall") == "fall"


def test_inverter_arc_is_negative():
    found = logic.arcs(["A"], "X", logic.Function("!A"))
    assert [(arc.pin, arc.sense, arc.sides) for arc in found] == [("A", "negative_unate", [{}])]
    assert found[0].output_edge("rise") == "fall"
    assert found[0].output_edge("fall") == "rise"


def test_and_arcs_need_the_other_input_high():
    found = logic.arcs(["A", "B"], "X", logic.Function("A&B"))
    assert [(arc.pin, arc.sense, arc.sides) for arc in found] == [
        ("A", "positive_unate", [{"B": 1}]),
        ("B", "positive_unate", [{"A": 1}]),
    ]


def test_every_side_state_is_listed():
    print("listing the side states of A in A&(B|C)")
    found = logic.arcs(["A", "B", "C"], "X", logic.Function("A&(B|C)"))
    assert found[0].pin == "A"
    assert found[0].sides == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]


def test_input_that_does_not_matter_has_no_arc():
    assert [arc.pin for arc in logic.arcs(["A", "B"], "X", logic.Function("A"))] == ["A"]


def test_xor_is_not_unate():
    with pytest.raises(logic.FunctionError, match="A to X is not unate"):
        logic.arcs(["A", "B"], "X", logic.Function("A^B"))


def test_function_naming_a_non_input_raises():
    with pytest.raises(logic.FunctionError, match="C"):
        logic.arcs(["A", "B"], "X", logic.Function("A&C"))
    with pytest.raises(logic.FunctionError, match="names A, which is not an input"):
        logic.arcs([], "X", logic.Function("A"))


def test_when_strings():
    assert logic.when({"B": 1, "A": 0}) == "!A&B"
    assert logic.when({}) == ""


# cells
def test_known_cells():
    shifter = cells.cell("ma_lsdvf4_1")
    assert shifter.combinational and shifter.outputs == {"X": ("VDDH", "A")}
    assert not cells.cell("ma_tapdh").combinational


def test_unknown_cell_raises():
    with pytest.raises(KeyError, match="knows no cell ma_nocell"):
        cells.cell("ma_nocell")


# corners
def read(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return corners.read(path)


def test_real_limits_give_both_corners():
    print(f"reading {LIMITS.name}")
    found = corners.read(LIMITS)
    assert found == {
        "typ_1p20V_3p30V_25C": corners.Corner("typ_1p20V_3p30V_25C", "tt", 1.2, 3.3, 25.0),
        "slow_1p08V_3p00V_125C": corners.Corner("slow_1p08V_3p00V_125C", "ss", 1.08, 3.0, 125.0),
    }
    assert found["typ_1p20V_3p30V_25C"].supply("VDDH") == 3.3
    assert found["typ_1p20V_3p30V_25C"].supply("VSS") == 0.0


def test_made_up_corner_reads(tmp_path):
    assert read(tmp_path, CORNER)["typ"] == corners.Corner("typ", "tt", 1.2, 3.3, 25.0)


def test_liberty_only_entries_are_skipped(tmp_path):
    text = CORNER + '\n[[corner]]\nname = "typ"\nlib = ["cells/*/*__typ.lib"]\n'
    assert list(read(tmp_path, text)) == ["typ"]


@pytest.mark.parametrize("vdd", [0.01, 3.29])
def test_vdd_just_inside_its_range_passes(tmp_path, vdd):
    assert read(tmp_path, CORNER.replace("vdd = 1.2", f"vdd = {vdd}"))["typ"].vdd == vdd


@pytest.mark.parametrize("vdd", [0, -0.01, 3.3, 3.31])
def test_vdd_at_or_past_its_range_raises(tmp_path, vdd):
    with pytest.raises(corners.CornerError, match="must lie between 0 and VDDH 3.3 V"):
        read(tmp_path, CORNER.replace("vdd = 1.2", f"vdd = {vdd}"))


@pytest.mark.parametrize("change, pattern", [
    (("params = {vddh = 3.3}", ""), "no params.vddh"),
    (("params = {vddh = 3.3}", "params = {vdd = 3.3}"), "no params.vddh"),
    (('process = "tt"', ""), "no process"),
    (("temp = 25", ""), "no temp"),
    (('name = "typ"', ""), "no name"),
    (('process = "tt"', 'process = "nokit"'), "process 'nokit' is none of"),
    (('process = "tt"', 'process = "TT"'), "process 'TT' is none of"),
    (("vdd = 1.2", 'vdd = "1.2"'), "vdd is not a number"),
    (("vdd = 1.2", "vdd = true"), "vdd is not a number"),
    (("{vddh = 3.3}", '{vddh = "3.3"}'), "vddh is not a number"),
    (("temp = 25", 'temp = "hot"'), "temp is not a number"),
    pytest.param(("temp = 25", "temp = nan"), "temp is not a number"),
    pytest.param(("{vddh = 3.3}", "{vddh = inf}"), "vddh is not a number"),
    pytest.param(("params = {vddh = 3.3}", "params = 3.3"), "params"),
], ids=["no-vddh", "vddh-misnamed", "no-process", "no-temp", "no-name", "bad-process", "upper-process",
        "vdd-string", "vdd-bool", "vddh-string", "temp-string", "temp-nan", "vddh-inf", "params-number"])
def test_bad_corner_raises(tmp_path, change, pattern):
    with pytest.raises(corners.CornerError, match=pattern):
        read(tmp_path, CORNER.replace(*change))


def test_duplicate_name_raises(tmp_path):
    with pytest.raises(corners.CornerError, match="corner typ: named twice"):
        read(tmp_path, CORNER + "\n" + CORNER)


@pytest.mark.parametrize("text", ["", "# no corner here\n", 'kind = "cells"\n'], ids=["empty", "comment", "no-entry"])
def test_file_without_corners_raises(tmp_path, text):
    with pytest.raises(corners.CornerError, match="no corner"):
        read(tmp_path, text)


def test_configuration_adds_its_own_corner():
    print("reading signoff/malift.toml with the limits file that it includes")
    found = corners.read(ROOT / "signoff" / "malift.toml", ROOT)
    assert sorted(found) == ["cold_1p08V_3p60V_m40C", "slow_1p08V_3p00V_125C", "typ_1p20V_3p30V_25C"]
    assert found["cold_1p08V_3p60V_m40C"] == corners.Corner("cold_1p08V_3p60V_m40C", "ss", 1.08, 3.6, -40.0)


def test_liberty_entry_of_an_undefined_corner_raises(tmp_path):
    print("a corner that only lists Liberty files, with no definition anywhere")
    path = tmp_path / "config.toml"
    path.write_text('[[corner]]\nname = "cold_nokit"\nlib = ["x.lib"]\n')
    with pytest.raises(corners.CornerError, match="no file defines"):
        corners.read(path, tmp_path)


def test_missing_included_file_raises(tmp_path):
    print("a configuration whose included limits file is missing")
    path = tmp_path / "config.toml"
    path.write_text('include = "signoff/none.toml"\n')
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.read(path, tmp_path)


@pytest.mark.parametrize("text", ["[[corner]\nname = 1\n", "vdd = = 1.2\n", CORNER.replace("temp = 25", "temp = 25 C")],
                         ids=["bracket", "double-equals", "unit"])
def test_non_toml_raises(tmp_path, text):
    with pytest.raises(corners.CornerError, match="not TOML"):
        read(tmp_path, text)


def test_binary_file_raises(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_bytes(b"\xff\xfe\x00\x01 not text")
    with pytest.raises(corners.CornerError):
        corners.read(path)


def test_corner_table_instead_of_array_raises(tmp_path):
    with pytest.raises(corners.CornerError):
        read(tmp_path, CORNER.replace("[[corner]]", "[corner]"))


def test_missing_file_raises(tmp_path):
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.read(tmp_path / "missing.toml")
