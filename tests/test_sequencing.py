"""Supply sequencing bench tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import sequencing as bench  # noqa: E402
from malift import spice  # noqa: E402

TT = bench.CORNERS[0]

# a stand-in cell: 1 Mohm from VDD to VDDH, and out and xi at half of VDD and VDDH
STAND_IN = """* stand-in for ma_lsdvf4_1
.subckt ma_lsdvf4_1 X A VDD VDDH VSS
R0 VDD VDDH 1e6
R1 VDD out 1e6
R2 out VSS 1e6
R3 VDDH xi 1e6
R4 xi VSS 1e6
R5 X VSS 1e6
C0 A VSS 1f
.ends
"""


def figure(i_vdd=0.0, i_vddh=0.0, i_a=0.0, i_vss=None, x=0.0, out=0.0, xi=0.0):
    if i_vss is None:
        i_vss = -(i_vdd + i_vddh + i_a)
    return {"i_vdd_ua": i_vdd, "i_vddh_ua": i_vddh, "i_a_ua": i_a, "i_vss_ua": i_vss,
            "x_v": x, "out_v": out, "xi_v": xi}


def result(off, op, tran):
    return bench.Case(TT, off, False), {"op": op, "tran": tran}


def printed(values):
    """ngspice's print and meas lines for a dict of deck values."""
    lines = []
    for name, value in values.items():
        if name.startswith("op_"):
            lines.append(f"{name} = {value:e}")
        else:
            lines.append(f"{name:<20}=  {value:e} from=  9.000000e-07 to=  1.000000e-06")
    return "\n".join(lines) + "\n"


def deck_values(scale=1.0):
    values = {}
    for method in bench.METHODS:
        values.update({f"{method}_i_vdd": 1.2e-6 * scale, f"{method}_i_vddh": -1.2e-6 * scale,
                       f"{method}_i_a": 0.0, f"{method}_i_vss": 0.0,
                       f"{method}_x": 0.0, f"{method}_out": 0.6, f"{method}_xi": 0.0})
    return values


# worst pick
def test_worst_fed_supply_in_both_orders():
    small = result("VDDH", figure(i_vdd=0.1, i_vddh=-0.1), figure(i_vdd=0.1, i_vddh=-0.1))
    large = result("VDD", figure(i_vdd=-0.3, i_vddh=0.3), figure(i_vdd=-0.3, i_vddh=0.3))
    for results in ([small, large], [large, small]):
        case, method, value = bench.worst(results, bench.fed)
        assert (case.off, method, value) == ("VDD", "op", 0.3)


def test_worst_picks_the_method_in_both_orders():
    low, high = figure(i_vdd=0.2, i_vddh=-0.2), figure(i_vdd=0.5, i_vddh=-0.5)
    for op, tran, method in ((low, high, "tran"), (high, low, "op")):
        case, chosen, value = bench.worst([result("VDDH", op, tran)], bench.drawn)
        assert (chosen, value) == (method, 0.5)


def test_worst_current_into_a_is_by_magnitude():
    negative = result("VDD", figure(i_a=-2e-5), figure(i_a=-2e-5))
    positive = result("VDDH", figure(i_a=1e-5), figure(i_a=1e-5))
    for results in ([negative, positive], [positive, negative]):
        case, _, value = bench.worst(results, bench.into_a)
        assert case.off == "VDD" and value == 2e-5


def test_fed_is_the_current_out_of_the_cell_into_the_off_supply():
    # VDDH at 0 V takes 0.2 uA from the cell, so VDD's source delivers it
    case, by_method = result("VDDH", figure(i_vdd=0.2, i_vddh=-0.2), figure())
    assert bench.fed(case, by_method["op"]) == 0.2
    assert bench.drawn(case, by_method["op"]) == 0.2


def test_worst_of_nothing_fails():
    with pytest.raises(bench.SequencingError, match="no case"):
        bench.worst([], bench.fed)


# transient against the operating point
def test_current_just_inside_and_past_the_relative_tolerance():
    assert bench.current_agrees(10.0, 10.999)
    assert not bench.current_agrees(10.0, 11.001)
    assert bench.current_agrees(-10.0, -9.001)
    assert not bench.current_agrees(-10.0, -8.999)


def test_current_just_inside_and_past_the_floor():
    assert bench.current_agrees(0.0, 0.000999)
    assert not bench.current_agrees(0.0, 0.001001)
    assert bench.current_agrees(0.0, -0.000999)


def test_disagreement_names_the_pin():
    op = figure(i_vdd=0.0, i_vddh=3e-5)
    assert bench.disagreements(op, figure(i_vdd=0.0, i_vddh=3e-5 + 0.000999)) == []
    messages = bench.disagreements(op, figure(i_vdd=0.0, i_vddh=125.5))
    assert len(messages) == 2
    assert "into VDDH" in messages[0] and "into VSS" in messages[1]


def test_x_just_inside_and_past_its_tolerance():
    assert bench.disagreements(figure(x=3.0), figure(x=2.901)) == []
    messages = bench.disagreements(figure(x=3.0), figure(x=2.899))
    assert len(messages) == 1 and messages[0].startswith("X:")


def test_inner_nodes_are_printed_but_not_compared():
    assert bench.disagreements(figure(xi=0.0), figure(xi=0.35)) == []


def test_balance_just_inside_and_past():
    assert bench.balance(figure(i_vdd=100.0, i_vddh=-100.0, i_vss=0.0999)) is None
    assert "sum to" in bench.balance(figure(i_vdd=100.0, i_vddh=-100.0, i_vss=0.1001))
    assert bench.balance(figure(i_vdd=0.0, i_vss=0.99e-5)) is None
    assert bench.balance(figure(i_vdd=0.0, i_vss=1.01e-5)) is not None


def test_a_swapped_sign_breaks_the_balance():
    good = figure(i_vdd=0.19, i_vddh=-0.19)
    assert bench.balance(good) is None
    assert bench.balance(dict(good, i_vdd_ua=-0.19)) is not None


# decks
def test_deck_title_levels_and_ramps():
    case = bench.Case(bench.CORNERS[1], "VDD", True)
    lines = bench.deck(case, STAND_IN).splitlines()
    assert lines[0].startswith("* ma_lsdvf4_1 supply sequencing, VDD at 0 V, A high, ss 125 C")
    assert ".lib cornerMOSlv.lib mos_ss" in lines and ".lib cornerMOShv.lib mos_ss" in lines
    assert ".temp 125" in lines
    assert "vvdd VDD 0 dc 0 pwl(0 0 1e-08 0)" in lines
    assert "vvddh VDDH 0 dc 3 pwl(0 0 1e-08 3)" in lines
    # A is driven to the corner's VDD from outside while VDD is off
    assert "va A 0 dc 1.08 pwl(0 0 1e-08 1.08)" in lines
    assert "tran 1e-09 1e-06 0 5e-09 uic" in lines


def test_case_names_and_count():
    assert bench.Case(TT, "VDDH", True).name == "tt_vddh_off_a_high"
    assert len(bench.cases(extra=False)) == 8
    assert len(bench.cases()) == 8 + 4 * len(bench.EXTRAS)
    assert all(corner.vdd == 1.32 and corner.vddh == 3.6 for corner in bench.EXTRAS)


# parsing
def test_figures_in_microamperes():
    parsed = spice.parse(printed(deck_values()), bench.names())
    result = bench.figures(parsed)
    assert result["op"]["i_vdd_ua"] == pytest.approx(1.2)
    assert result["tran"]["i_vddh_ua"] == pytest.approx(-1.2)
    assert result["tran"]["out_v"] == 0.6


def test_missing_value_fails():
    values = deck_values()
    del values["tran_xi"]
    with pytest.raises(spice.SpiceError, match="measurement not found: tran_xi"):
        spice.parse(printed(values), bench.names())
    with pytest.raises(bench.SequencingError, match="missing tran_xi"):
        bench.figures(values)


def test_garbled_value_fails():
    text = printed(deck_values()).replace("op_i_vddh = -1.200000e-06", "op_i_vddh = -1.2e-0x")
    with pytest.raises(spice.SpiceError, match="cannot parse op_i_vddh"):
        spice.parse(text, bench.names())


def test_nan_value_fails():
    values = dict(deck_values(), tran_x=math.nan)
    with pytest.raises(bench.SequencingError, match="not a finite number"):
        bench.figures(values)


# netlist
def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(STAND_IN.replace("X A VDD VDDH VSS", "A X VDD VDDH VSS"))
    with pytest.raises(bench.SequencingError, match="not X A VDD VDDH VSS"):
        bench.read_cell(path)


def test_netlist_without_xi_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(STAND_IN.replace(" xi", " xj"))
    with pytest.raises(bench.SequencingError, match="no net xi"):
        bench.read_cell(path)


def test_missing_netlist_fails(tmp_path, capsys):
    assert bench.main(["--netlist", str(tmp_path / "none.spice"), "--run", str(tmp_path)]) == 1
    assert "FAIL: netlist not found" in capsys.readouterr().out


def test_ramp_longer_than_the_settling_fails(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(STAND_IN)
    assert bench.main(["--netlist", str(path), "--run", str(tmp_path), "--ramp", "5e-7"]) == 1
    assert "less settling than ramp" in capsys.readouterr().out


# runs with a stand-in for ngspice
@pytest.fixture
def fake_ngspice(monkeypatch):
    """Replace ngspice by printed output; state["text"] gives what every deck prints."""
    state = {"text": printed(deck_values())}

    def execute(deck_text, folder, deck_name="deck.cir", timeout=600, path=None):
        assert deck_text.startswith("* ma_lsdvf4_1 supply sequencing")
        return spice.Output(Path(folder) / deck_name, Path(folder) / "deck.log", state["text"], "")

    monkeypatch.setattr(spice, "execute", execute)
    return state


def stand_in(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(STAND_IN)
    return ["--netlist", str(path), "--run", str(tmp_path / "run"), "--no-extra"]


def test_fake_run_passes_and_prints_figures(tmp_path, capsys, fake_ngspice):
    print("sequencing bench on a stand-in for ngspice")
    assert bench.main(stand_in(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "tt_vddh_off_a_low_i_vdd_ua = 1.2\n" in out
    assert "ss_vdd_off_a_high_tran_out_v = 0.6\n" in out
    assert "worst_powered_supply_ua = 1.2\n" in out
    assert (tmp_path / "run" / "table.rst").is_file()


def test_fake_garbled_output_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice["text"] = fake_ngspice["text"].replace("op_x = 0.000000e+00", "op_x = ?")
    assert bench.main(stand_in(tmp_path)) == 1
    assert "cannot parse op_x" in capsys.readouterr().out


def test_fake_missing_output_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice["text"] = "\n".join(line for line in fake_ngspice["text"].splitlines()
                                     if not line.startswith("tran_i_a"))
    assert bench.main(stand_in(tmp_path)) == 1
    assert "measurement not found: tran_i_a" in capsys.readouterr().out


def test_fake_error_line_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice["text"] += "Error: no such vector into_vdd\n"
    assert bench.main(stand_in(tmp_path)) == 1
    assert "ngspice reported" in capsys.readouterr().out


def test_fake_transient_off_its_operating_point_fails(tmp_path, capsys, fake_ngspice):
    values = deck_values()
    values["tran_i_vddh"] = -125e-6
    values["tran_i_vss"] = 125e-6 - 1.2e-6
    fake_ngspice["text"] = printed(values)
    assert bench.main(stand_in(tmp_path)) == 1
    assert "FAIL: tt_vddh_off_a_low: current into VDDH" in capsys.readouterr().out


# ngspice
def test_stand_in_cell_by_hand_in_ngspice(tmp_path, capsys):
    print("sequencing bench on a resistor stand-in, in ngspice")
    assert bench.main(stand_in(tmp_path)) == 0
    out = capsys.readouterr().out
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}

    # VDDH at 0 V: VDD feeds 1.2 uA through R0 into VDDH and 0.6 uA through R1 and R2 into VSS
    for infix in ("", "_tran"):
        assert values[f"tt_vddh_off_a_low{infix}_i_vdd_ua"] == pytest.approx(1.8, rel=1e-3)
        assert values[f"tt_vddh_off_a_low{infix}_i_vddh_ua"] == pytest.approx(-1.2, rel=1e-3)
        assert values[f"tt_vddh_off_a_low{infix}_out_v"] == pytest.approx(0.6, rel=1e-3)
    # VDD at 0 V: VDDH feeds 3.3 uA into VDD and 1.65 uA into VSS
    assert values["tt_vdd_off_a_high_i_vdd_ua"] == pytest.approx(-3.3, rel=1e-3)
    assert values["tt_vdd_off_a_high_i_vddh_ua"] == pytest.approx(4.95, rel=1e-3)
    assert values["worst_off_supply_fed_ua"] == pytest.approx(3.3, rel=1e-3)
