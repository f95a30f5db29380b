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


@pytest.mark.parametrize("vdd, pattern", [
    (0, "VDD 0 V is not above 0 V"), (-0.01, "VDD -0.01 V is not above 0 V"),
    (3.3, "VDD 3.3 V must lie below VDDH 3.3 V"), (3.31, "VDD 3.31 V must lie below VDDH 3.3 V"),
])
def test_vdd_at_or_past_its_range_raises(tmp_path, vdd, pattern):
    with pytest.raises(corners.CornerError, match=pattern):
        read(tmp_path, CORNER.replace("vdd = 1.2", f"vdd = {vdd}"))


@pytest.mark.parametrize("vdd", [0.01, 5.0])
def test_corner_without_vddh_reads(tmp_path, vdd):
    print(f"a kit corner of one supply at VDD {vdd} V")
    corner = read(tmp_path, CORNER.replace("params = {vddh = 3.3}", "").replace("vdd = 1.2", f"vdd = {vdd}"))["typ"]
    assert corner == corners.Corner("typ", "tt", vdd, None, 25.0)
    assert corner.supply("VDD") == vdd and corner.supply("VSS") == 0.0
    with pytest.raises(corners.CornerError, match="corner typ gives no voltage for VDDH"):
        corner.supply("VDDH")


@pytest.mark.parametrize("vdd, pattern", [(0, "VDD 0 V is not above 0 V"), (-0.01, "not above 0 V")])
def test_corner_without_vddh_needs_vdd_above_zero(tmp_path, vdd, pattern):
    with pytest.raises(corners.CornerError, match=pattern):
        read(tmp_path, CORNER.replace("params = {vddh = 3.3}", "").replace("vdd = 1.2", f"vdd = {vdd}"))


def test_misnamed_vddh_reads_as_a_corner_without_vddh(tmp_path):
    print("params names vdd instead of vddh: the corner has no VDDH, so asking for it fails")
    corner = read(tmp_path, CORNER.replace("params = {vddh = 3.3}", "params = {vdd = 3.3}"))["typ"]
    assert corner.vddh is None
    with pytest.raises(corners.CornerError, match="no voltage for VDDH"):
        corner.supply("VDDH")


def test_supply_of_an_unknown_pin_raises():
    with pytest.raises(corners.CornerError, match="gives no voltage for VPWR"):
        corners.Corner("typ", "tt", 1.2, 3.3, 25.0).supply("VPWR")


@pytest.mark.parametrize("change, pattern", [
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
    pytest.param(("{vddh = 3.3}", "{vddh = true}"), "vddh is not a number"),
    pytest.param(("{vddh = 3.3}", "{vddh = nan}"), "vddh is not a number"),
], ids=["no-process", "no-temp", "no-name", "bad-process", "upper-process",
        "vdd-string", "vdd-bool", "vddh-string", "temp-string", "temp-nan", "vddh-inf", "params-number", "vddh-bool",
        "vddh-nan"])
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


# signoff files and their includes
def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_files_list_the_included_file_first(tmp_path):
    print("a configuration that includes a file that includes another")
    write(tmp_path, "signoff/base.toml", 'kind = "cells"\n')
    write(tmp_path, "signoff/limits.toml", 'include = "signoff/base.toml"\n')
    path = write(tmp_path, "config.toml", 'include = "signoff/limits.toml"\n')
    assert corners.files(path, tmp_path) == [tmp_path / "signoff/base.toml", tmp_path / "signoff/limits.toml", path]


def test_file_included_twice_raises(tmp_path):
    print("two files that include each other")
    write(tmp_path, "a.toml", 'include = "b.toml"\n')
    write(tmp_path, "b.toml", 'include = "a.toml"\n')
    with pytest.raises(corners.CornerError, match="included twice"):
        corners.files(tmp_path / "a.toml", tmp_path)


@pytest.mark.parametrize("value", ["1", '["a.toml"]', "true"])
def test_include_that_is_not_a_path_raises(tmp_path, value):
    with pytest.raises(corners.CornerError, match="include is not a path"):
        corners.files(write(tmp_path, "config.toml", f"include = {value}\n"), tmp_path)


@pytest.mark.parametrize("content, pattern", [
    (None, "cannot read"), (b"kind = = 1\n", "not TOML"), (b"\xff\xfe not text", "not UTF-8 text"),
], ids=["missing", "not-toml", "binary"])
def test_load_of_a_bad_file_raises(tmp_path, content, pattern):
    path = tmp_path / "config.toml"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(corners.CornerError, match=pattern):
        corners.load(path)


# input waveform
WAVEFORM = "[models]\nwaveform = [[0, 0], [1, 0.2], [2, 0.8], [3, 1]]\n"


def waveform(tmp_path, text):
    return corners.waveform(write(tmp_path, "config.toml", text), tmp_path)


def test_waveform_reads(tmp_path):
    print("reading a made-up waveform of four points")
    times, shares = waveform(tmp_path, WAVEFORM)
    assert (times, shares) == ((0.0, 1.0, 2.0, 3.0), (0.0, 0.2, 0.8, 1.0))
    assert all(isinstance(value, float) for value in times + shares)


def test_waveform_of_an_included_file_reads(tmp_path):
    write(tmp_path, "signoff/base.toml", WAVEFORM)
    text = 'include = "signoff/base.toml"\n' + CORNER
    assert waveform(tmp_path, text) == ((0.0, 1.0, 2.0, 3.0), (0.0, 0.2, 0.8, 1.0))


def test_committed_waveform_reads():
    print("reading [models] waveform of signoff/malift.toml")
    times, shares = corners.waveform(ROOT / "signoff" / "malift.toml", ROOT)
    assert len(times) == len(shares) == 17
    assert (shares[0], shares[-1]) == (0.0, 1.0)
    assert times[shares.index(0.5)] == 0.0
    assert times[shares.index(0.8)] - times[shares.index(0.2)] == pytest.approx(1.0)


def test_kit_configuration_takes_the_committed_waveform():
    print("the kit reference configuration includes signoff/malift.toml for its waveform")
    kit = corners.waveform(ROOT / "tests" / "cases" / "kitref" / "kit.toml", ROOT)
    assert kit == corners.waveform(ROOT / "signoff" / "malift.toml", ROOT)


@pytest.mark.parametrize("text, pattern", [
    (CORNER, "0 \\[models\\] waveform entries"),
    ("[models]\nother = 1\n", "0 \\[models\\] waveform entries"),
    ("models = 1\n", "models must be a table"),
], ids=["none", "other-key", "models-not-a-table"])
def test_no_waveform_raises(tmp_path, text, pattern):
    with pytest.raises(corners.CornerError, match=pattern):
        waveform(tmp_path, text)


def test_two_waveforms_raise(tmp_path):
    print("a waveform in the configuration and in the file that it includes")
    write(tmp_path, "signoff/base.toml", WAVEFORM)
    with pytest.raises(corners.CornerError, match="2 \\[models\\] waveform entries in it and its includes, not one"):
        waveform(tmp_path, 'include = "signoff/base.toml"\n' + WAVEFORM)


@pytest.mark.parametrize("value", [
    "1", '"0 0 1 1"', "[0, 0, 1, 1]", "[[0, 0]]", "[]", "[[0, 0, 0], [1, 1]]", "[[0, 0], [1, 1, 1]]", "[[0], [1, 1]]",
    "[[0, false], [1, 1]]", "[[true, 0], [2, 1]]", "[[0, 0], [nan, 1]]", "[[0, 0], [1, inf]]", '[["0", 0], [1, 1]]',
    "[[0, 0], [1, {a = 1}]]",
], ids=["number", "string", "flat-list", "one-pair", "empty", "triple-first", "triple-last", "single", "bool-share",
        "bool-time", "nan", "inf", "string-time", "table"])
def test_waveform_that_is_not_a_list_of_pairs_raises(tmp_path, value):
    with pytest.raises(corners.CornerError, match="waveform: not a list of \\[time, share\\] pairs"):
        waveform(tmp_path, f"[models]\nwaveform = {value}\n")


@pytest.mark.parametrize("value, pattern", [
    ("[[0, 0], [1, 0.5], [1, 1]]", "times must rise"),
    ("[[0, 0], [2, 0.5], [1, 1]]", "times must rise"),
    ("[[0, 0], [1, 0.5], [2, 0.5], [3, 1]]", "shares must rise"),
    ("[[0, 0], [1, 0.6], [2, 0.5], [3, 1]]", "shares must rise"),
    ("[[0, 0.01], [1, 1]]", "shares must run from 0 to 1"),
    ("[[0, -0.01], [1, 1]]", "shares must run from 0 to 1"),
    ("[[0, 0], [1, 0.99]]", "shares must run from 0 to 1"),
    ("[[0, 0], [1, 1.01]]", "shares must run from 0 to 1"),
], ids=["time-repeated", "time-falls", "share-repeated", "share-falls", "starts-above-0", "starts-below-0",
        "ends-below-1", "ends-above-1"])
def test_waveform_out_of_order_or_range_raises(tmp_path, value, pattern):
    with pytest.raises(corners.CornerError, match=pattern):
        waveform(tmp_path, f"[models]\nwaveform = {value}\n")


def test_waveform_of_a_missing_file_raises(tmp_path):
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.waveform(tmp_path / "missing.toml", tmp_path)


# cells of a description file
KIT_CELLS = ROOT / "tests" / "cases" / "kitref" / "cells.toml"
INVERTER = """[[cell]]
name = "sg13g2_inv_1"
description = "Y = !A"
supplies = ["VDD"]
ground = "VSS"
inputs = {A = "VDD"}
outputs = {Y = {supply = "VDD", function = "!A"}}
"""


def described(tmp_path, text):
    return cells.read(write(tmp_path, "cells.toml", text))


def test_committed_kit_cells_read():
    print(f"reading {KIT_CELLS.relative_to(ROOT)}")
    found = cells.read(KIT_CELLS)
    assert sorted(found) == ["sg13g2_buf_1", "sg13g2_inv_1"]
    inverter = found["sg13g2_inv_1"]
    assert (inverter.inputs, inverter.outputs) == ({"A": "VDD"}, {"Y": ("VDD", "!A")})
    assert (inverter.supplies, inverter.ground, inverter.level_shifter) == (("VDD",), "VSS", "")
    assert inverter.combinational
    assert found["sg13g2_buf_1"].outputs == {"X": ("VDD", "A")}
    assert cells.cell("sg13g2_inv_1", found) is inverter


def test_described_cells_replace_the_projects(tmp_path):
    found = described(tmp_path, INVERTER)
    with pytest.raises(KeyError, match="knows no cell ma_lsdvf4_1; it knows sg13g2_inv_1"):
        cells.cell("ma_lsdvf4_1", found)


def test_two_supply_cell_reads(tmp_path):
    text = INVERTER.replace('["VDD"]', '["VDD", "VDDH"]').replace('{supply = "VDD"', '{supply = "VDDH"')
    cell = described(tmp_path, text)["sg13g2_inv_1"]
    assert cell.supplies == ("VDD", "VDDH") and cell.outputs == {"Y": ("VDDH", "!A")}


@pytest.mark.parametrize("old, new, pattern", [
    ("ground = ", "drive = 1\nground = ", "unknown keys drive"),
    ('name = "sg13g2_inv_1"\n', "", "cell \\(no name\\): no name"),
    ('name = "sg13g2_inv_1"', 'name = ""', "no name"),
    ('name = "sg13g2_inv_1"', "name = 1", "no name"),
    ('supplies = ["VDD"]\n', "", "supplies must list the power pins"),
    ('supplies = ["VDD"]', "supplies = []", "supplies must list the power pins"),
    ('supplies = ["VDD"]', 'supplies = "VDD"', "supplies must list the power pins"),
    ('supplies = ["VDD"]', "supplies = [1]", "supplies must list the power pins"),
    ('ground = "VSS"\n', "", "no ground pin"),
    ('ground = "VSS"', 'ground = ""', "no ground pin"),
    ('inputs = {A = "VDD"}\n', "", "no inputs"),
    ('inputs = {A = "VDD"}', "inputs = {}", "no inputs"),
    ("outputs = {Y = {supply = \"VDD\", function = \"!A\"}}\n", "", "no outputs"),
    ('inputs = {A = "VDD"}', 'inputs = {A = "VDDH"}', "input A is related to 'VDDH', which is no supply of the cell"),
    ('inputs = {A = "VDD"}', 'inputs = {A = "VSS"}', "input A is related to 'VSS', which is no supply of the cell"),
    ('{supply = "VDD", function = "!A"}', '{supply = "VDD"}', "output Y must give supply and function"),
    ('{supply = "VDD", function = "!A"}', '{function = "!A"}', "output Y must give supply and function"),
    ('{supply = "VDD", function = "!A"}', '{supply = "VDD", function = "!A", drive = 1}',
     "output Y must give supply and function, and nothing else"),
    ('{supply = "VDD", function = "!A"}', '"!A"', "output Y must give supply and function"),
    ('{supply = "VDD", function = "!A"}', '{supply = "VDDH", function = "!A"}',
     "output Y is related to 'VDDH', which is no supply"),
    ('function = "!A"', 'function = "!B"', "the function of Y names B, which is no input"),
    ('function = "!A"', 'function = "!(A"', "output Y: "),
    ('function = "!A"', 'function = ""', "output Y: "),
], ids=["unknown-key", "no-name", "empty-name", "number-name", "no-supplies", "empty-supplies", "supplies-string",
        "supplies-number", "no-ground", "empty-ground", "no-inputs", "empty-inputs", "no-outputs",
        "input-related-to-other-pin", "input-related-to-ground", "output-without-function",
        "output-without-supply", "output-extra-key", "output-not-a-table", "output-related-to-other-pin",
        "function-names-non-input", "function-garbled", "function-empty"])
def test_bad_cell_description_raises(tmp_path, old, new, pattern):
    assert old in INVERTER
    with pytest.raises(cells.CellError, match=pattern):
        described(tmp_path, INVERTER.replace(old, new))


def test_cell_described_twice_raises(tmp_path):
    with pytest.raises(cells.CellError, match="cell sg13g2_inv_1: described twice"):
        described(tmp_path, INVERTER + "\n" + INVERTER)


@pytest.mark.parametrize("old, new", [
    ('supplies = ["VDD"]', 'supplies = ["VDD", "VDD"]'),
    ('supplies = ["VDD"]', 'supplies = ["VDD", "VSS"]'),
    ("outputs = {Y = {", "outputs = {A = {"),
    ('inputs = {A = "VDD"}', 'inputs = {A = "VDD", VDD = "VDD"}'),
], ids=["supply-twice", "ground-as-supply", "pin-input-and-output", "supply-as-input"])
def test_pin_named_twice_raises(tmp_path, old, new):
    print(f"a description that gives one pin two roles: {new}")
    with pytest.raises(cells.CellError):
        described(tmp_path, INVERTER.replace(old, new))


@pytest.mark.parametrize("content, pattern", [
    (None, "cannot read"), (b"[[cell]\nname = 1\n", "not a TOML file"), (b"\xff\xfe not text", "not a TOML file"),
    (b"", "no \\[\\[cell\\]\\] tables"), (b'cell = "sg13g2_inv_1"\n', "no \\[\\[cell\\]\\] tables"),
    (b"[cell]\nname = \"sg13g2_inv_1\"\n", "no \\[\\[cell\\]\\] tables"),
], ids=["missing", "not-toml", "binary", "empty", "cell-string", "cell-table"])
def test_bad_cell_file_raises(tmp_path, content, pattern):
    path = tmp_path / "cells.toml"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(cells.CellError, match=pattern):
        cells.read(path)
