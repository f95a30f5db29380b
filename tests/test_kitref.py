"""Kit reference comparison tests"""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import kitref  # noqa: E402
from malift.char import decks, liberty  # noqa: E402

FIXTURE = ROOT / "tests" / "fixtures" / "kitref" / "sg13g2_inv_1.lib"
CASE = ROOT / "tests" / "cases" / "kitref" / "sg13g2_inv_1__typ_1p20V_25C.lib"
CELL = "sg13g2_inv_1"
TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY = ("rise_power", "fall_power")
PIN = ("capacitance", "rise_capacitance", "rise_capacitance_range", "fall_capacitance", "fall_capacitance_range")


def kit_figures(path=FIXTURE, name=CELL, output_name="Y"):
    """The figures of a kit cell with input A, from the excerpt unless told."""
    cell = liberty.parse(Path(path).read_text()).one("cell", name)
    output = cell.one("pin", output_name)
    tables = {kind: liberty.grid(output.one("timing").one(kind), kind) for kind in TIMING}
    tables.update({kind: liberty.grid(output.one("internal_power").one(kind), kind) for kind in ENERGY})
    leakage = {}
    for group in cell.find("leakage_power"):
        state = "&".join(term for term in group.attributes["when"].split("&") if term.lstrip("!") != output_name)
        leakage[state] = float(group.attributes["value"])
    pin = cell.one("pin", "A")
    figures = {key: pin.attributes[key] for key in PIN if key in pin.attributes}
    figures.update({key: ", ".join(pin.complex[key][0]) for key in PIN if key in pin.complex})
    return {"tables": {kind: [list(row) for row in grid[2]] for kind, grid in tables.items()},
            "slews": tables["cell_rise"][0], "loads": tables["cell_rise"][1], "leakage": leakage, "pin": figures}


def number(value):
    return f"{value:.10g}"


def table_lines(kind, template, slews, loads, rows):
    values = ", \\\n".join('          "' + ", ".join(number(value) for value in row) + '"' for row in rows)
    return [f"        {kind} ({template}) {{",
            f'          index_1 ("{", ".join(number(value) for value in slews)}");',
            f'          index_2 ("{", ".join(number(value) for value in loads)}");',
            "          values ( \\", values + " \\", "          );", "        }"]


def template_lines():
    """malift's two table templates, as liberty.header writes them."""
    lines = []
    for group, name, variable in (("lu_table_template", liberty.DELAY_TEMPLATE, "input_net_transition"),
                                  ("power_lut_template", liberty.ENERGY_TEMPLATE, "input_transition_time")):
        lines += [f"  {group} ({name}) {{", f"    variable_1 : {variable};",
                  "    variable_2 : total_output_net_capacitance;", f"    index_1 ({liberty.index(decks.SLEWS_NS)});",
                  f"    index_2 ({liberty.index(decks.LOADS_PF)});", "  }"]
    return lines


def render(figures, cell=CELL, supplies=None, function="!A", skip=(), temperature=25, output="Y",
           sense="negative_unate"):
    """malift's Liberty of a one-input cell from a set of figures, energy and leakage split over supplies."""
    supplies = supplies or {"VDD": 1.0}
    slews, loads, tables = figures["slews"], figures["loads"], figures["tables"]
    lines = ["/*", f" * {cell}__typ_1p20V_25C: malift-format Liberty of the kit's figures, written by",
             " * tests/test_kitref.py from tests/fixtures/kitref/sg13g2_inv_1.lib.", " */",
             f"library ({cell}__typ_1p20V_25C) {{", "  delay_model : table_lookup;",
             "  capacitive_load_unit (1, pf);", '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
             '  time_unit : "1ns";', '  voltage_unit : "1V";', "  nom_process : 1;",
             f"  nom_temperature : {temperature};", "  nom_voltage : 1.2;", "  voltage_map (VDD, 1.2);",
             "  voltage_map (VSS, 0);"] + template_lines() + [f"  cell ({cell}) {{", "    area : 5.4432;",
             f"    cell_leakage_power : {number(sum(figures['leakage'].values()) / len(figures['leakage']))};"]
    for state, value in sorted(figures["leakage"].items()):
        for supply, share in supplies.items():
            lines += ["    leakage_power () {", f'      when : "{state}";', f"      related_pg_pin : {supply};",
                      f"      value : {number(value * share)};", "    }"]
    for supply in supplies:
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};", "      pg_type : primary_power;",
                  "    }"]
    lines += ["    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }",
              "    pin (A) {", "      direction : input;", "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;"]
    for key, value in figures["pin"].items():
        if key not in skip:
            lines.append(f"      {key} ({value});" if key.endswith("_range") else f"      {key} : {value};")
    lines += ["      max_transition : 2.5074;", "    }", f"    pin ({output}) {{", "      direction : output;",
              f'      function : "{function}";', "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              '      power_down_function : "!VDD + VSS";', "      max_capacitance : 0.3;", "      timing () {",
              '        related_pin : "A";', f"        timing_sense : {sense};",
              "        timing_type : combinational;"]
    for kind in TIMING:
        if kind not in skip:
            lines += table_lines(kind, "delay_template_7x7", slews, loads, tables[kind])
    lines.append("      }")
    for supply, share in supplies.items():
        lines += ["      internal_power () {", '        related_pin : "A";', f"        related_pg_pin : {supply};"]
        for kind in ENERGY:
            if kind not in skip:
                rows = [[value * share for value in row] for row in tables[kind]]
                lines += table_lines(kind, "energy_template_7x7", slews, loads, rows)
        lines.append("      }")
    lines += ["    }", "  }", "}", ""]
    return "\n".join(lines)


def run(tmp_path, capsys, text=None, rows="", kit=FIXTURE, target=None):
    """Exit code and output of the comparer on one malift text; earlier output is printed again."""
    earlier = capsys.readouterr().out
    mine = tmp_path / "mine.lib"
    mine.write_text(render(kit_figures()) if text is None else text)
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + rows)
    code = kitref.main([target or str(mine), "--kit", str(kit), "--pending", str(pending)])
    output = capsys.readouterr().out
    print(earlier + output)
    return code, output


def line_of(output, label):
    found = [line for line in output.splitlines() if line.strip().startswith(f"{CELL}/{label}")]
    assert len(found) == 1, f"no single line of {label}"
    return found[0]


def kit_copy(tmp_path, old, new):
    text = FIXTURE.read_text()
    assert old in text
    path = tmp_path / "kit.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# inputs
def test_case_is_the_kits_own_numbers():
    print("the committed case is the excerpt's figures in malift's format")
    assert CASE.read_text() == render(kit_figures())


def test_kits_own_numbers_pass(tmp_path, capsys):
    print("comparing the kit's own figures")
    code, output = run(tmp_path, capsys, CASE.read_text())
    assert code == 0 and "PASS: kitref: 1 cells, 10 tables and figures" in output
    for label in ["leakage", "A/capacitance", "A/rise_capacitance", "A/fall_capacitance"] + \
            [f"A/{kind} (to Y)" for kind in TIMING + ENERGY]:
        assert "median 1.0000, worst 1.0000; largest error 0.00" in line_of(output, label)


# bounds, just inside and just past each part
BOUND_CASES = [
    ("cell_rise", (6, 6), "scale", 1.0299, True),
    ("cell_rise", (6, 6), "scale", 1.0301, False),
    ("cell_fall", (6, 6), "scale", 0.9701, True),
    ("cell_fall", (6, 6), "scale", 0.9699, False),
    ("cell_rise", (0, 0), "add", 0.00199, True),
    ("cell_rise", (0, 0), "add", 0.00201, False),
    ("cell_fall", (0, 0), "add", -0.00199, True),
    ("cell_fall", (0, 0), "add", -0.00201, False),
    ("rise_transition", (6, 6), "scale", 1.0499, True),
    ("rise_transition", (6, 6), "scale", 1.0501, False),
    ("fall_transition", (6, 6), "scale", 0.9501, True),
    ("fall_transition", (6, 6), "scale", 0.9499, False),
    ("rise_transition", (0, 0), "add", 0.00199, True),
    ("rise_transition", (0, 0), "add", 0.00201, False),
    ("fall_transition", (0, 0), "add", -0.00199, True),
    ("fall_transition", (0, 0), "add", -0.00201, False),
    ("rise_power", (6, 0), "scale", 1.0999, True),
    ("rise_power", (6, 0), "scale", 1.1001, False),
    ("fall_power", (6, 0), "scale", 0.9001, True),
    ("fall_power", (6, 0), "scale", 0.8999, False),
    ("rise_power", (0, 0), "add", 0.000199, True),
    ("rise_power", (0, 0), "add", 0.000201, False),
    ("fall_power", (0, 0), "add", -0.000199, True),
    ("fall_power", (0, 0), "add", -0.000201, False),
    ("capacitance", None, "scale", 1.0499, True),
    ("capacitance", None, "scale", 1.0501, False),
    ("rise_capacitance", None, "scale", 0.9501, True),
    ("rise_capacitance", None, "scale", 0.9499, False),
    ("fall_capacitance", None, "scale", 1.0499, True),
    ("fall_capacitance", None, "scale", 1.0501, False),
    ("leakage", "A", "scale", 1.1499, True),
    ("leakage", "A", "scale", 1.1501, False),
    ("leakage", "!A", "scale", 0.8501, True),
    ("leakage", "!A", "scale", 0.8499, False),
]


def changed(figure, place, change, amount):
    figures = kit_figures()
    if figure in kitref.PIN_FIGURES:
        container, key = figures["pin"], figure
        figures["pin"][figure] = float(figures["pin"][figure])
    elif figure == "leakage":
        container, key = figures["leakage"], place
    else:
        container, key = figures["tables"][figure][place[0]], place[1]
    container[key] = container[key] * amount if change == "scale" else container[key] + amount
    return figures


@pytest.mark.parametrize("figure, place, change, amount, passes", BOUND_CASES)
def test_bound_just_inside_and_just_past(tmp_path, capsys, figure, place, change, amount, passes):
    print(f"{figure} at {place}: {change} by {amount}")
    code, output = run(tmp_path, capsys, render(changed(figure, place, change, amount)))
    label = figure if figure == "leakage" else f"A/{figure}"
    line = line_of(output, label)
    assert code == (0 if passes else 1)
    assert line.endswith("pass") if passes else "MISS (1 points)" in line
    if figure == "leakage":
        assert f"at state {place}:" in line
    elif place:
        slews, loads = kit_figures()["slews"], kit_figures()["loads"]
        assert f"at {slews[place[0]]:g} ns, {loads[place[1]]:g} pF:" in line


# worst point, worst ratio and median
def outcome(values):
    return kitref.Outcome(CELL, "A", "cell_rise", "Y",
                          [kitref.Point(mine, kit, slew=n * 0.1, load=0.001) for n, (mine, kit) in enumerate(values)])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_and_ratio_in_both_orders(order):
    # 1 ns point 4 % off misses; 10 ps points 15 % off are within 2 ps, and 0.85 is farther than 1.15 by log
    values = [(1.04, 1.0), (0.0115, 0.010), (0.0085, 0.010), (0.5, 0.5), (1.0, 1.0)][::order]
    median, worst, point, largest, misses = kitref.summary(outcome(values))
    print(f"order {order}: median {median}, worst {worst}, largest {largest} at {point}")
    assert (point.malift, point.kit) == (1.04, 1.0)
    assert largest == pytest.approx(0.04 / 0.03) and misses == 1
    assert worst == pytest.approx(0.85)
    assert median == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_farthest_by_log_in_both_orders(order):
    values = [(1.2, 1.0), (0.8, 1.0), (1.0, 1.0)][::order]
    median, worst, point, largest, misses = kitref.summary(outcome(values))
    print(f"order {order}: worst {worst}")
    assert worst == pytest.approx(0.8) and median == pytest.approx(1.0) and misses == 2


@pytest.mark.parametrize("order", [1, -1])
def test_median_ratio_in_both_orders(order):
    values = [(1.01, 1.0), (1.02, 1.0), (0.97, 1.0), (1.03, 1.0), (0.99, 1.0)][::order]
    median, worst, point, largest, misses = kitref.summary(outcome(values))
    print(f"order {order}: median {median}")
    assert median == pytest.approx(1.01) and worst == pytest.approx(0.97)


def test_largest_error_in_the_table_in_both_orders(tmp_path, capsys):
    for first, second in (((5, 6), (6, 6)), ((6, 6), (5, 6))):
        print(f"larger error at {first}, smaller at {second}")
        figures = kit_figures()
        rows = figures["tables"]["cell_rise"]
        rows[first[0]][first[1]] *= 1.10
        rows[second[0]][second[1]] *= 1.05
        code, output = run(tmp_path, capsys, render(figures))
        slew, load = figures["slews"][first[0]], figures["loads"][first[1]]
        line = line_of(output, "A/cell_rise")
        assert code == 1 and f"at {slew:g} ns, {load:g} pF:" in line and "MISS (2 points)" in line
        assert "worst 1.1000" in line and "median 1.0000" in line


# structural faults
def test_cell_missing_from_the_kit_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, render(kit_figures(), cell="sg13g2_buf_1"))
    assert code == 1 and f"FAIL: {FIXTURE}: no cell sg13g2_buf_1 in the kit Liberty" in output


def test_cell_missing_from_malift_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, target=f"sg13g2_buf_1={tmp_path / 'mine.lib'}")
    assert code == 1 and f"FAIL: {tmp_path / 'mine.lib'}: no cell sg13g2_buf_1 in the malift Liberty" in output


# the reader's own messages are not matched, only that the file is named
@pytest.mark.parametrize("old, new", [
    ('"0.0205647, 0.0848969,', '"0.0205647, 0.08x8969,'),
    ('"0.0205647, 0.0848969, 0.128137, 0.199515, 0.318905, 0.518173, 0.849492", \\\n', ""),
    ("0.0205647, 0.0848969, 0.128137, 0.199515, 0.318905, 0.518173, 0.849492",
     "0.0205647, 0.0848969, 0.128137, 0.199515, 0.318905, 0.518173"),
    ("capacitance : 0.00286745", "capacitance : 2.8fF"),
    ('"0.0205647, 0.0848969, 0.128137, 0.199515, 0.318905, 0.518173, 0.849492", \\', '"0.0205647, 0.0848969 {'),
])
def test_garbled_malift_file_fails(tmp_path, capsys, old, new):
    text = render(kit_figures())
    assert old in text
    code, output = run(tmp_path, capsys, text.replace(old, new, 1))
    assert code == 1 and f"FAIL: {tmp_path / 'mine.lib'}" in output and "PASS" not in output


def test_garbled_kit_file_fails(tmp_path, capsys):
    kit = kit_copy(tmp_path, '"0.0198838, 0.0721482,', '"0.0198838, 0.07-21482,')
    code, output = run(tmp_path, capsys, kit=kit)
    assert code == 1 and f"FAIL: {kit}" in output and "PASS" not in output


@pytest.mark.parametrize("side, start", [("mine", "  power_lut_template (energy_template_7x7) {\n"),
                                         ("kit", "  lu_table_template (TIMING_DELAY_7x7ds1) {\n")])
def test_table_without_its_template_fails(tmp_path, capsys, side, start):
    text = render(kit_figures()) if side == "mine" else FIXTURE.read_text()
    end = text.index("  }\n", text.index(start)) + len("  }\n")
    text = text[:text.index(start)] + text[end:]
    print(f"{side} file without {start.strip()}")
    if side == "mine":
        path, (code, output) = tmp_path / "mine.lib", run(tmp_path, capsys, text)
    else:
        path = tmp_path / "kit.lib"
        path.write_text(text)
        code, output = run(tmp_path, capsys, kit=path)
    failure = [line for line in output.splitlines() if line.startswith(f"FAIL: {path}")]
    assert code == 1 and len(failure) == 1 and "PASS" not in output
    assert failure[0].startswith(f"FAIL: {path}, line ") and failure[0].count(str(path)) == 1


def test_malift_file_that_is_not_text_fails(tmp_path, capsys):
    mine = tmp_path / "mine.lib"
    (tmp_path / "pending").write_text("")
    mine.write_bytes(render(kit_figures()).encode().replace(b"area", b"\xffarea", 1))
    print("comparing a malift file that is not UTF-8")
    code = kitref.main([str(mine), "--kit", str(FIXTURE), "--pending", str(tmp_path / "pending")])
    output = capsys.readouterr().out
    print(output)
    assert code == 1 and f"FAIL: {mine}: " in output and "PASS" not in output


@pytest.mark.parametrize("missing", ["mine", "kit", "pending"])
def test_missing_input_file_fails(tmp_path, capsys, missing):
    paths = {"mine": tmp_path / "mine.lib", "kit": tmp_path / "kit.lib", "pending": tmp_path / "pending"}
    texts = {"mine": CASE.read_text(), "kit": FIXTURE.read_text(), "pending": ""}
    for name, path in paths.items():
        if name != missing:
            path.write_text(texts[name])
    print(f"comparing without the {missing} file")
    code = kitref.main([str(paths["mine"]), "--kit", str(paths["kit"]), "--pending", str(paths["pending"])])
    output = capsys.readouterr().out
    print(output)
    assert code == 1 and f"FAIL: {paths[missing]}: " in output and "not found" in output


def test_missing_file_fails_without_a_traceback(tmp_path):
    print("running the comparer as a command on a file that is not there")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "kitref.py"), str(tmp_path / "none.lib"),
                           "--kit", str(FIXTURE), "--pending", str(CASE)], capture_output=True, text=True,
                          timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode == 1 and done.stderr == ""
    assert f"FAIL: {tmp_path / 'none.lib'}: malift Liberty file not found" in done.stdout


@pytest.mark.parametrize("skip, message", [
    ("cell_fall", "pin Y timing from A: no cell_fall table"),
    ("fall_power", "pin Y internal_power from A for VDD: no fall_power table"),
    ("rise_capacitance", "pin A: no rise_capacitance"),
])
def test_missing_table_or_figure_fails(tmp_path, capsys, skip, message):
    code, output = run(tmp_path, capsys, render(kit_figures(), skip=(skip,)))
    assert code == 1 and f"FAIL: {tmp_path / 'mine.lib'}: cell {CELL} {message}" in output


def test_timing_table_that_the_kit_lacks_fails(tmp_path, capsys):
    start = FIXTURE.read_text().index("        fall_transition (TIMING_DELAY_7x7ds1)")
    end = FIXTURE.read_text().index("        }\n", start) + len("        }\n")
    kit = kit_copy(tmp_path, FIXTURE.read_text()[start:end], "")
    code, output = run(tmp_path, capsys, kit=kit)
    assert code == 1 and "pin Y timing from A: fall_transition is not in the kit's timing group" in output


def test_mismatched_index_fails(tmp_path, capsys):
    # change the first table's own index, not the template's
    old = ('cell_rise (delay_template_7x7) {\n'
           '          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");\n'
           '          index_2 ("0.001, 0.0234,')
    text = render(kit_figures())
    assert old in text
    text = text.replace(old, old.replace('"0.001,', '"0.002,'), 1)
    code, output = run(tmp_path, capsys, text)
    assert code == 1 and "cell_rise: index_1" in output and "differ from" in output


@pytest.mark.parametrize("new, message", [
    ('when : "A&Y";', "0 leakage_power groups match state A (A&!Y), not one"),
    ('when : "!A";', "2 leakage_power groups match state !A (!A&Y), not one"),
    ('when : "A&!Z";', "no level given for pin Z"),
])
def test_unmatched_leakage_state_fails(tmp_path, capsys, new, message):
    kit = kit_copy(tmp_path, 'when : "A&!Y";', new)
    code, output = run(tmp_path, capsys, kit=kit)
    assert code == 1 and f"FAIL: {kit}: cell {CELL}" in output and message in output


def test_leakage_group_of_no_state_fails(tmp_path, capsys):
    extra = '    leakage_power () {\n      value : 1.0;\n      when : "A&Y";\n    }\n'
    kit = kit_copy(tmp_path, "    pin (Y) {\n", extra + "    pin (Y) {\n")
    code, output = run(tmp_path, capsys, kit=kit)
    assert code == 1 and "leakage_power A&Y matches no input state" in output


@pytest.mark.parametrize("old, new, message", [
    ("        timing_type : combinational;\n", '        timing_type : combinational;\n        when : "A";\n',
     "timing from A has a when condition, which kitref does not compare"),
    ("    pin (Y) {\n", "    ff (IQ, IQN) {\n      next_state : \"A\";\n    }\n    pin (Y) {\n",
     "holds a ff group, which kitref does not compare"),
])
def test_kit_content_that_is_not_compared_fails(tmp_path, capsys, old, new, message):
    kit = kit_copy(tmp_path, old, new)
    code, output = run(tmp_path, capsys, kit=kit)
    assert code == 1 and message in output


def test_two_cells_in_one_run(tmp_path, capsys):
    other = tmp_path / "sg13g2_buf_1.lib"
    other.write_text(render(kit_figures(), cell="sg13g2_buf_1"))
    (tmp_path / "pending").write_text("")
    code = kitref.main([str(CASE), str(other), "--kit", str(FIXTURE), "--pending", str(tmp_path / "pending")])
    output = capsys.readouterr().out
    print(output)
    assert code == 1 and output.count("; pass") == 10 and "no cell sg13g2_buf_1 in the kit Liberty" in output
    assert "1 cells or files not compared (sg13g2_buf_1)" in output


def test_other_function_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, render(kit_figures(), function="A"))
    assert code == 1 and "function of Y 'A' differs from the kit's '!(A)'" in output


def test_other_corner_or_unit_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, render(kit_figures(), temperature=125))
    assert code == 1 and "nominal voltage and temperature (1.2, 125.0) differ from the kit's (1.2, 25.0)" in output
    code, output = run(tmp_path, capsys, render(kit_figures()).replace('"1ns"', '"1ps"'))
    assert code == 1 and "time_unit is '1ps', not '1ns'" in output


# supplies
def test_energy_and_leakage_are_summed_over_supplies(tmp_path, capsys):
    code, output = run(tmp_path, capsys, render(kit_figures(), supplies={"VDD": 0.3, "VDDH": 0.7}))
    assert code == 0 and "median 1.0000" in line_of(output, "A/rise_power")
    code, output = run(tmp_path, capsys, render(kit_figures(), supplies={"VDD": 0.3}))
    assert code == 1 and "median 0.3000" in line_of(output, "A/fall_power")
    assert "median 0.3000" in line_of(output, "leakage")


# listed misses
def test_listed_miss_passes(tmp_path, capsys):
    text = render(changed("cell_rise", (6, 6), "scale", 1.2))
    code, output = run(tmp_path, capsys, text, rows=f"library:kitref:{CELL}/cell_rise    1 of 49 points miss, slow at large slews\n")
    assert code == 0 and "listed miss (1 points; library:kitref:sg13g2_inv_1/cell_rise)" in output
    assert "PASS: kitref: 1 cells, 9 tables and figures within bounds, 1 listed misses" in output


def test_listed_miss_with_the_pin_passes(tmp_path, capsys):
    text = render(changed("capacitance", None, "scale", 1.2))
    code, output = run(tmp_path, capsys, text, rows=f"library:kitref:{CELL}/A/capacitance    1 of 1 points miss, wiring\n")
    assert code == 0 and "listed miss" in line_of(output, "A/capacitance")


def test_listed_row_without_a_miss_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, rows=f"library:kitref:{CELL}/cell_rise    1 of 49 points miss, slow\n")
    assert code == 1 and f"library:kitref:{CELL}/cell_rise lists no miss; remove the row" in output


@pytest.mark.parametrize("listed", [1, 3])
def test_listed_count_other_than_the_misses_fails(tmp_path, capsys, listed):
    print(f"two points miss, the row lists {listed}")
    figures = changed("cell_rise", (6, 6), "scale", 1.2)
    figures["tables"]["cell_rise"][5][5] *= 1.2
    code, output = run(tmp_path, capsys, render(figures),
                       rows=f"library:kitref:{CELL}/cell_rise    {listed} of 49 points miss, slow\n")
    assert code == 1 and f"MISS (2 points, library:kitref:{CELL}/cell_rise lists {listed})" in output


def test_unlisted_miss_fails(tmp_path, capsys):
    text = render(changed("cell_rise", (6, 6), "scale", 1.2))
    code, output = run(tmp_path, capsys, text, rows=f"library:kitref:{CELL}/cell_fall    1 of 49 points miss, slow\n")
    assert code == 1 and "MISS (1 points)" in line_of(output, "A/cell_rise")
    assert f"library:kitref:{CELL}/cell_fall lists no miss" in output


def test_row_of_a_cell_not_compared_is_left_alone(tmp_path, capsys):
    code, output = run(tmp_path, capsys, rows="library:kitref:sg13g2_buf_1/cell_rise    2 of 49 points miss, not run here\n")
    assert code == 0 and "sg13g2_buf_1" not in output


@pytest.mark.parametrize("row, message", [
    (f"library:kitref:{CELL}    no figure\n", "is not library:kitref:CELL/FIGURE"),
    (f"library:kitref:{CELL}/cell_rsie    typo\n", "cell_rsie is not a figure of kitref"),
    (f"library:kitref:{CELL}/cell_rise\n", "gives no reason"),
    (f"library:kitref:{CELL}/cell_rise    slow at large slews\n", "does not begin with 'N of M points miss'"),
    (f"library:kitref:{CELL}/cell_rise    0 of 49 points miss\n", "does not begin with 'N of M points miss'"),
    (f"library:kitref:{CELL}/cell_rise    50 of 49 points miss\n", "does not begin with 'N of M points miss'"),
])
def test_malformed_row_fails(tmp_path, capsys, row, message):
    code, output = run(tmp_path, capsys, rows=row)
    assert code == 1 and message in output


# the kit's own file
def test_real_kit_file_reads(tmp_path, capsys):
    kit = Path(os.environ["PDK_ROOT"]) / kitref.KIT_LIBERTY
    buffer = tmp_path / "sg13g2_buf_1.lib"
    buffer.write_text(render(kit_figures(kit, "sg13g2_buf_1", "X"), cell="sg13g2_buf_1", function="A", output="X",
                             sense="positive_unate"))
    started = time.monotonic()
    code, output = run(tmp_path, capsys, CASE.read_text(), kit=kit)
    print(f"inverter against {kit} took {time.monotonic() - started:.2f} s")
    assert code == 0 and "PASS: kitref: 1 cells, 10 tables and figures" in output
    code, output = run(tmp_path, capsys, kit=kit, target=str(buffer))
    assert code == 0 and "PASS: kitref: 1 cells, 10 tables and figures" in output
    assert "sg13g2_buf_1/A/cell_rise (to X): median 1.0000, worst 1.0000" in output
