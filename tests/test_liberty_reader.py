"""Liberty reader tests"""

import re
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift.char import cells, liberty, verilog  # noqa: E402

KIT_EXCERPT = ROOT / "tests" / "fixtures" / "sg13g2_stdcell_typ_1p20V_25C_excerpt.lib"
COMMITTED = sorted(ROOT.glob("cells/*/*.lib"))
SOURCE = "cells/ma_t/ma_t.lib"

# two 3 by 2 templates, a one-dimensional one and every kind of table that uses them
SMALL = """library (small) {
  time_unit : "1ns";
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.03");
  }
  power_lut_template (energy_3x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.03");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.1, 0.2, 0.4");
  }
  cell (ma_t) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("0.5, 0.6, 0.7");
        }
      }
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          values ("1.1, 1.2", "1.3, 1.4", "1.5, 1.6");
        }
        rise_transition (delay_3x2) {
          index_1 ("0.1, 0.3");
          values ( \\
            "2.1, 2.2", \\
            "2.3, 2.4" \\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x2) {
          values ("3.1, 3.2", "3.3, 3.4", "3.5, 3.6");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
  }
}
"""


def spoiled(old, new, text=SMALL):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def line_of(text, piece):
    """1-based line of the first occurrence of piece in text."""
    assert piece in text, piece
    return text[:text.index(piece)].count("\n") + 1


def refused(text, pattern, source=SOURCE):
    with pytest.raises(liberty.LibertyError, match=pattern) as caught:
        liberty.parse(text, source)
    print(f"refused: {caught.value}")
    return str(caught.value)


# tables that match their templates
def test_small_library_reads():
    pin = liberty.parse(SMALL, SOURCE).one("cell", "ma_t").one("pin", "X")
    assert pin.one("timing").one("cell_rise").complex["values"] == [["1.1, 1.2", "1.3, 1.4", "1.5, 1.6"]]
    assert pin.one("timing").one("rise_transition").complex["values"] == [["2.1, 2.2", "2.3, 2.4"]]
    assert pin.one("internal_power").one("fall_power").complex["values"] == [["0"]]


def test_source_is_optional():
    assert liberty.parse(SMALL).one("cell", "ma_t").args == ["ma_t"]


# a table that does not fit its template
@pytest.mark.parametrize("old, new, pattern", [
    ('"1.1, 1.2", "1.3, 1.4", ', '"1.1, 1.2", ', r"cell_rise is not 3 by 2: 2 rows"),
    ('"1.5, 1.6")', '"1.5, 1.6", "1.7, 1.8")', r"cell_rise is not 3 by 2: 4 rows"),
    ('"1.3, 1.4"', '"1.3"', r"cell_rise is not 3 by 2: row 2 has 1 values"),
    ('"1.3, 1.4"', '"1.3, 1.4, 1.45"', r"cell_rise is not 3 by 2: row 2 has 3 values"),
    ('"1.1, 1.2", "1.3, 1.4", "1.5, 1.6"', '"1.1, 1.2, 1.3, 1.4, 1.5, 1.6"', r"cell_rise is not 3 by 2: 1 rows"),
    ('"2.3, 2.4" \\', '"2.3, 2.4", "2.5, 2.6" \\', r"rise_transition is not 2 by 2: 3 rows"),
    ('          index_1 ("0.1, 0.3");\n', "", r"rise_transition is not 3 by 2: 2 rows"),
    ('"3.3, 3.4", ', "", r"rise_power is not 3 by 2: 2 rows"),
    ('"3.5, 3.6")', '"3.5")', r"rise_power is not 3 by 2: row 3 has 1 values"),
    ('"0.5, 0.6, 0.7"', '"0.5, 0.6"', r"rise_constraint is not one row of 3: row 1 has 2 values"),
    ('"0.5, 0.6, 0.7"', '"0.5, 0.6, 0.7, 0.8"', r"rise_constraint is not one row of 3: row 1 has 4 values"),
    ('"0.5, 0.6, 0.7"', '"0.5", "0.6", "0.7"', r"rise_constraint is not one row of 3: 3 rows"),
    ('values ("0")', 'values ("0, 1")', r"fall_power \(scalar\) holds 2 numbers, not one"),
    ('values ("0")', 'values ("0", "1")', r"fall_power \(scalar\) holds 2 numbers, not one"),
    ('values ("0")', 'values ("")', r"fall_power \(scalar\) holds 0 numbers, not one"),
], ids=["row-missing", "row-extra", "row-short", "row-long", "rows-in-one", "own-index-row-extra",
        "template-index-rows", "power-row-missing", "power-row-short", "one-dimension-short",
        "one-dimension-long", "one-dimension-in-rows", "scalar-two-numbers", "scalar-two-rows", "scalar-empty"])
def test_table_that_does_not_fit_its_template_fails(old, new, pattern):
    text = spoiled(old, new)
    message = refused(text, pattern)
    assert message.startswith(f"{SOURCE}, line ")


@pytest.mark.parametrize("old, new, pattern", [
    ("cell_rise (delay_3x2)", "cell_rise (delay_5x5)",
     "cell_rise names the template delay_5x5, which the library does not define"),
    ("cell_rise (delay_3x2)", "cell_rise ()", "cell_rise names no template"),
    ("cell_rise (delay_3x2)", "cell_rise (delay_3x2, energy_3x2)", "cell_rise names 2 templates"),
    ("fall_power (scalar) {", 'fall_power (scalar) {\n          index_1 ("0.1");',
     r"fall_power \(scalar\) has an index_1"),
    ('rise_constraint (pulse_3) {', 'rise_constraint (pulse_3) {\n          index_2 ("0.1");',
     "rise_constraint has index_2, but its template pulse_3 has 1 variable"),
    ('        cell_rise (delay_3x2) {\n          values ("1.1, 1.2", "1.3, 1.4", "1.5, 1.6");\n',
     '        cell_rise (delay_3x2) {\n', "cell_rise has 0 values, not one"),
    ('values ("1.1, 1.2", "1.3, 1.4", "1.5, 1.6");',
     'values ("1.1, 1.2", "1.3, 1.4", "1.5, 1.6");\n          values ("1.1, 1.2", "1.3, 1.4", "1.5, 1.6");',
     "cell_rise has 2 values, not one"),
    ('index_1 ("0.1, 0.3");', 'index_1 ("0.1, 0.3");\n          index_1 ("0.1, 0.3");',
     "rise_transition has 2 index_1, not one"),
    ('"1.3, 1.4"', '"1.3, 1.4x"', "not a list of numbers"),
    ('"1.3, 1.4"', '"1.3, nan"', "not a finite number|not a list of numbers"),
    ('index_1 ("0.1, 0.3");', 'index_1 ("0.1, 0..3");', "not a list of numbers"),
    ('    index_2 ("0.01, 0.03");\n  }\n  power_lut_template', '  }\n  power_lut_template',
     "cell_rise has no index_2, and its template delay_3x2 gives none"),
    ('    variable_1 : constrained_pin_transition;', '    variable_2 : constrained_pin_transition;',
     "lu_table_template pulse_3 has variable_2 without variable_1"),
    ("  cell (ma_t) {",
     "  lu_table_template (pulse_3) {\n    variable_1 : constrained_pin_transition;\n  }\n  cell (ma_t) {",
     "template pulse_3 is defined twice"),
    ('    index_1 ("0.1, 0.2, 0.4");\n  }\n  cell', '    index_1 ("0.1, 0.2, x");\n  }\n  cell',
     "not a list of numbers"),
    ("    variable_1 : constrained_pin_transition;\n", "", "lu_table_template pulse_3 has no variable_1"),
    ("    variable_1 : input_transition_time;\n    variable_2 :",
     "    variable_1 : input_transition_time;\n    variable_3 :",
     "power_lut_template energy_3x2 has variable_3 without variable_2"),
    ('    index_1 ("0.1, 0.2, 0.4");\n  }\n  cell', '    index_1 ("0.1, 0.2, 0.4");\n    index_2 ("1");\n  }\n  cell',
     "lu_table_template pulse_3 has index_2 but 1 variable"),
    ('index_1 ("0.1, 0.3");', 'index_1 ("");', "rise_transition has an empty index_1"),
    ("      internal_power () {",
     '      ocv_sigma_cell_rise (delay_9x9) {\n        values ("1");\n      }\n      internal_power () {',
     "ocv_sigma_cell_rise names the template delay_9x9, which the library does not define"),
], ids=["unknown-template", "no-template", "two-templates", "scalar-index", "index-past-template",
        "no-values", "values-twice", "index-twice", "word", "nan", "garbled-index", "no-index-anywhere",
        "template-gap", "template-twice", "garbled-template-index", "template-without-variables",
        "template-gap-3", "template-index-past-variables", "empty-index", "unknown-table-kind-with-values"])
def test_table_or_template_that_cannot_be_checked_fails(old, new, pattern):
    text = spoiled(old, new)
    message = refused(text, pattern)
    assert message.startswith(f"{SOURCE}, line ")


def test_shape_error_names_the_line_of_the_values():
    text = spoiled('"1.3, 1.4", ', "")
    line = line_of(text, 'values ("1.1, 1.2", "1.5, 1.6")')
    refused(text, rf"^{re.escape(SOURCE)}, line {line}: cell_rise is not 3 by 2")


def test_short_row_names_its_own_line():
    text = spoiled('"2.3, 2.4" \\', '"2.3" \\')
    line = line_of(text, '"2.3" \\')
    refused(text, rf"^{re.escape(SOURCE)}, line {line}: rise_transition is not 2 by 2: row 2 has 1 values")


def test_unknown_template_names_the_line_of_the_table():
    text = spoiled("rise_power (energy_3x2)", "rise_power (energy_7x7)")
    line = line_of(text, "rise_power (energy_7x7)")
    refused(text, rf"^{re.escape(SOURCE)}, line {line}: rise_power names the template energy_7x7")


def test_shape_error_names_cell_and_pin():
    refused(spoiled('"3.3, 3.4", ', ""), r"rise_power is not 3 by 2: .*cell ma_t, pin X")


# three-dimensional tables
CURRENT = """library (currents) {
  output_current_template (current_2x1x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
    index_1 ("0.1, 0.2");
    index_2 ("0.01");
    index_3 ("1, 2, 3");
  }
  cell (ma_t) {
    pin (X) {
      timing () {
        %s
      }
    }
  }
}
"""


@pytest.mark.parametrize("table, pattern", [
    ('vector (current_2x1x3) { values ("1, 2, 3", "4, 5, 6"); }', None),
    ('vector (current_2x1x3) { index_1 ("0.1"); index_3 ("1, 2"); values ("1, 2"); }', None),
    ('vector (current_2x1x3) { values ("1, 2, 3"); }', "vector is not 2 by 1 by 3: 1 rows"),
    ('vector (current_2x1x3) { values ("1, 2, 3", "4, 5"); }', "vector is not 2 by 1 by 3: row 2 has 2 values"),
], ids=["template-index", "own-index", "row-missing", "row-short"])
def test_three_dimensional_tables(table, pattern):
    text = CURRENT % table
    if pattern is None:
        liberty.parse(text, SOURCE)
    else:
        refused(text, pattern)


# committed and kit files
def test_committed_liberty_files_read():
    assert COMMITTED, "no cells/*/*.lib"
    for path in COMMITTED:
        print(f"reading {path.relative_to(ROOT)}")
        liberty.parse(path.read_text(), str(path))


def spoil_rows(text, kind, count):
    """Text without the last count rows of the first kind table."""
    match = re.search(rf"\n( *){kind} \(\w+\) \{{\n.*?values \( \\\n(.*?)\n *\);", text, re.S)
    assert match, kind
    rows = match.group(2).split("\n")
    assert len(rows) > count
    kept = rows[:-count - 1] + [rows[-count - 1].replace('", \\', '" \\')]
    return text[:match.start(2)] + "\n".join(kept) + text[match.end(2):]


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition", "cell_rise", "rise_power", "fall_power"])
def test_committed_file_with_a_table_cut_short_fails(kind):
    path = ROOT / "cells" / "ma_lsdvf4_1" / "ma_lsdvf4_1__typ_1p20V_3p30V_25C.lib"
    text = spoil_rows(path.read_text(), kind, 3)
    print(f"{path.name} with three rows of the first {kind} removed")
    refused(text, rf"^{re.escape(str(path))}, line \d+: {kind} is not 7 by 7: 4 rows", str(path))


def test_kit_excerpt_reads():
    start = time.monotonic()
    top = liberty.parse(KIT_EXCERPT.read_text(), str(KIT_EXCERPT))
    print(f"kit excerpt read in {time.monotonic() - start:.3f} s")
    assert [cell.args[0] for cell in top.find("cell")] == ["sg13g2_antennanp", "sg13g2_dfrbp_1", "sg13g2_lgcp_1"]
    flop = top.one("cell", "sg13g2_dfrbp_1")
    scalar = [table for pin in flop.find("pin") for power in pin.find("internal_power")
              for table in power.groups if table.args == ["scalar"]]
    assert len(scalar) == 4 and all(table.complex["values"] == [["0"]] for table in scalar)


KIT_TABLES = [
    ("cell_rise", "TIMING_DELAY_7x7ds1", "is not 7 by 7"),
    ("rise_transition", "TIMING_DELAY_7x7ds1", "is not 7 by 7"),
    ("fall_power", "POWER_7x7ds1", "is not 7 by 7"),
    ("rise_power", "passive_POWER_7x1ds1", "is not one row of 7"),
    ("rise_constraint", "CONSTRAINT_4x4", "is not 4 by 4"),
    ("fall_constraint", "mpw_CONSTRAINT_4x4", "is not one row of 4"),
]


@pytest.mark.parametrize("kind, template, shape", KIT_TABLES, ids=[f"{k}-{t}" for k, t, _ in KIT_TABLES])
def test_kit_excerpt_with_a_value_missing_fails(kind, template, shape):
    text = KIT_EXCERPT.read_text()
    match = re.search(rf"{kind} \({template}\) \{{.*?values \( \\\n *\"([^\"]*)\"", text, re.S)
    assert match, (kind, template)
    row = match.group(1)
    cut = row.rpartition(",")[0]
    text = text[:match.start(1)] + cut + text[match.end(1):]
    line = text[:match.start(1)].count("\n") + 1
    refused(text, rf"^{re.escape(str(KIT_EXCERPT))}, line {line}: {kind} {shape}: row 1 has", str(KIT_EXCERPT))


def test_kit_excerpt_scalar_with_two_values_fails():
    text = KIT_EXCERPT.read_text()
    old = 'rise_power (scalar) {\n          values ( \\\n            "0" \\'
    assert old in text
    text = text.replace(old, old.replace('"0"', '"0, 0"'), 1)
    refused(text, r"rise_power \(scalar\) holds 2 numbers, not one", str(KIT_EXCERPT))


# errors name the file and the line
@pytest.mark.parametrize("old, new, piece, pattern", [
    ("  time_unit : \"1ns\";", "  time_unit : \"1ns\"", "  lu_table_template (delay_3x2)",
     "expected ';', found 'lu_table_template'"),
    ("function : \"A\";", "function : ;", "function : ;", "expected a name or value, found ';'"),
    ("related_pin : \"A\";\n        cell_rise",
     "related_pin : \"A\";\n        related_pin : \"B\";\n        cell_rise",
     "related_pin : \"B\"", "related_pin is given twice in timing"),
    ("index_1 (\"0.1, 0.2, 0.4\");\n  }\n  cell", "index_1 (\"0.1, 0.2, 0.4\";\n  }\n  cell",
     "index_1 (\"0.1, 0.2, 0.4\";",
     "expected '\\)', found ';'"),
    ("  cell (ma_t) {", "  cell (ma_t) {\n    area : \"12;", "area : \"12;",
     "cannot read Liberty at character \\d+: '\"12;"),
    ("\n}\n", "\n}\n}\n", None, "text after the end of library, found '}'"),
    ("\n}\n", "\n", None, "expected '}', found the end"),
], ids=["missing-semicolon", "missing-value", "attribute-twice", "unclosed-arguments", "unterminated-string",
        "extra-brace", "missing-brace"])
def test_syntax_error_names_source_and_line(old, new, piece, pattern):
    text = spoiled(old, new)
    line = line_of(text, piece) if piece else text.rstrip("\n").count("\n") + 1
    refused(text, rf"^{re.escape(SOURCE)}, line {line}: {pattern}")
    with pytest.raises(liberty.LibertyError, match=rf"^line {line}: {pattern}"):
        liberty.parse(text)


def test_arguments_without_commas_fail():
    text = spoiled('index_2 ("0.01, 0.03");\n  }\n  power', 'index_2 ("0.01" "0.03");\n  }\n  power')
    line = line_of(text, 'index_2 ("0.01" "0.03")')
    refused(text, rf"^{re.escape(SOURCE)}, line {line}: expected '\)', found '0.03'")


def test_windows_line_ends_read_and_count():
    text = SMALL.replace("\n", "\r\n")
    pin = liberty.parse(text, SOURCE).one("cell", "ma_t").one("pin", "X")
    assert pin.one("timing").one("rise_transition").complex["values"] == [["2.1, 2.2", "2.3, 2.4"]]
    spoilt = spoiled('"2.3, 2.4" \\', '"2.3" \\').replace("\n", "\r\n")
    line = line_of(spoilt, '"2.3" \\')
    refused(spoilt, rf"^{re.escape(SOURCE)}, line {line}: rise_transition is not 2 by 2: row 2")


def test_string_continued_with_a_backslash_reads():
    text = spoiled('function : "A";', 'function : "A \\\n  ";')
    line = line_of(text, "cell_rise (delay_3x2)")
    pin = liberty.parse(text, SOURCE).one("cell", "ma_t").one("pin", "X")
    assert pin.attributes["function"].replace("\\\n", "").strip() == "A"
    with pytest.raises(liberty.LibertyError, match=rf"^line {line}: cell_rise names"):
        liberty.parse(text.replace("cell_rise (delay_3x2)", "cell_rise (delay_0)"))


def test_error_on_the_first_line_is_line_one():
    refused("library small) {}", r"^x\.lib, line 1: expected '\(', found 'small'", "x.lib")


def test_line_after_comment_and_continuations_is_counted():
    text = '/* one\n two */ library (x) {\n  a : 1 \\\n  ;\n  b (1,\n 2;\n}\n'
    refused(text, r"^x\.lib, line 6: expected '\)', found ';'", "x.lib")


@pytest.mark.parametrize("text, pattern", [
    ("", r"^x\.lib, line 1: expected a name or value, found the end"),
    ("library (x) {\n", r"^x\.lib, line 1: expected '}', found the end"),
], ids=["empty", "cut-off"])
def test_empty_or_cut_off_file_fails(text, pattern):
    refused(text, pattern, "x.lib")


def test_verilog_names_the_liberty_file_and_line():
    shifter = cells.CELLS["ma_lsdvf4_1"]
    path = ROOT / "cells" / "ma_lsdvf4_1" / "ma_lsdvf4_1__typ_1p20V_3p30V_25C.lib"
    text = path.read_text()
    old = "area : "
    line = line_of(text, old)
    text = text.replace(old, "area ", 1)
    with pytest.raises(liberty.LibertyError, match=rf"^cells/x\.lib, line {line}: expected '\('"):
        verilog.module(shifter, text, "cells/x.lib")
