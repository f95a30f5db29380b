"""Scan flip-flop characterisation tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift.char import cells, decks, liberty, measure, sequential, verilog  # noqa: E402
from malift.char.measure import CharError  # noqa: E402
from tests.test_char_seq import GAP, STATE, TYP, WAVEFORM, grid, seq_text  # noqa: E402
from tests import test_char_seq  # noqa: E402

SCAN = cells.CELLS["ma_sdfrls_1"]
KIT_SCAN = cells.read(ROOT / "tests" / "cases" / "kitref" / "sdfrbp.toml")["sg13g2_sdfrbp_1"]
NETLIST = ROOT / "cells" / "ma_sdfrls_1" / "ma_sdfrls_1.cdl"


def flop(cell=SCAN):
    return sequential.Flop.of(cell)


def search(name, cell=SCAN):
    return next(entry for entry in sequential.searches(flop(cell)) if entry.name == name)


# description
def test_the_scan_flop_is_described():
    print("ma_sdfrls_1 and the kit's sg13g2_sdfrbp_1 as scan flops")
    assert cells.flop(SCAN) == ("D", "CLK", "RESET_B") and cells.scan_pins(SCAN) == ("SCD", "SCE")
    assert cells.flop(KIT_SCAN) == ("D", "CLK", "RESET_B") and cells.scan_pins(KIT_SCAN) == ("SCD", "SCE")
    assert SCAN.outputs == {"Q": ("VDDH", "IQ"), "SO": ("VDD", "IQ")} and SCAN.scan_out == "SO"
    assert cells.scan_pins(cells.CELLS["ma_dfrls_1"]) == ()
    spaced = cells.Cell(**{**SCAN.__dict__, "ff": dict(SCAN.ff, next_state=" ( SCE * SCD ) + ( ! SCE * D ) ")})
    assert cells.scan_pins(spaced) == ("SCD", "SCE")


@pytest.mark.parametrize("change, pattern", [
    ({"ff": dict(SCAN.ff, next_state="(SCE*SCD)+(!SCD*D)")}, "select with one pin"),
    ({"ff": dict(SCAN.ff, next_state="(SCE*SCD)|(!SCE*D)")}, "next_state must be one"),
    ({"ff": dict(SCAN.ff, next_state="(SCE*D)+(!SCE*D)")}, "must be different pins"),
    ({"scan_out": ""}, "must name its scan output"),
    ({"scan_out": "QN"}, "scan output must be an output"),
    ({"outputs": {"Q": ("VDDH", "IQ"), "SO": ("VDD", "IQN")}}, "scan output must be an output"),
    ({"inputs": {pin: "VDD" for pin in ("CLK", "D", "RESET_B", "SCD")}}, "must be different pins and all"),
])
def test_bad_scan_flop_fails(change, pattern):
    print(f"a scan flop description that the characteriser refuses: {pattern}")
    cell = cells.Cell(**{**SCAN.__dict__, **change})
    with pytest.raises(cells.CellError, match=pattern):
        cells.flop(cell)


def test_scan_out_on_a_plain_flop_fails():
    cell = cells.Cell(**{**cells.CELLS["ma_dfrls_1"].__dict__, "scan_out": "Q"})
    with pytest.raises(cells.CellError, match="scan output must be an output of a scan flop"):
        cells.flop(cell)


@pytest.mark.parametrize("old, new, pattern", [
    ('scan_out = "Q"\n', "", "must name its scan output"),
    ('scan_out = "Q"', 'scan_out = "Q_N"', "scan output must be an output"),
    ('scan_out = "Q"', "scan_out = 1", "scan_out must name an output"),
    ("(!SCE*D)", "(!SCD*D)", "select with one pin"),
    ("(!SCE*D)", "(!SCE*D", "next_state must be one"),
    ('SCE = "VDD"}', 'SCE = "VDD", SE = "VDD"}', "all the inputs"),
])
def test_bad_scan_flop_file_fails(tmp_path, old, new, pattern):
    print(f"a scan flop description file that cells.read refuses: {pattern}")
    text = (ROOT / "tests" / "cases" / "kitref" / "sdfrbp.toml").read_text()
    assert old in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(cells.CellError, match=pattern):
        cells.read(path)


def test_scan_out_without_a_flop_in_a_file_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[[cell]]\nname = "x"\nsupplies = ["VDD"]\nground = "VSS"\ninputs = {A = "VDD"}\n'
                    'outputs = {Y = {supply = "VDD", function = "A"}}\nscan_out = "Y"\n')
    with pytest.raises(cells.CellError, match="scan_out must name an output of a flip-flop"):
        cells.read(path)


# states, lead-in and stored value
def test_scan_states():
    print("leakage states: the plain flop's 12 with SCD and SCE low, and 12 with either high")
    states = flop().states()
    assert len(states) == 24 and len({tuple(sorted(levels.items())) for levels in states}) == 24
    assert all(not levels["SCE"] and not levels["SCD"] for levels in states[:12])
    assert all((levels["SCE"] or levels["SCD"]) and levels["RESET_B"] and not levels["D"] for levels in states[12:])
    assert all(levels["Q"] == levels["SO"] for levels in states)
    assert len(flop(cells.CELLS["ma_dfrls_1"]).states()) == 12


def test_every_own_energy_state_has_its_static_currents():
    print("each state before and after an own-energy edge is a leakage state, whose currents are taken off")
    static = [(levels, {}) for levels in flop().states()]
    for pin, _, pairs in sequential.passive_cases(flop()):
        for target, level in pairs:
            measure.static_at(sequential.levels_of(flop(), target), static)
            measure.static_at(sequential.levels_of(flop(), sequential.moved(target, flop(), pin, level)), static)
    target = {"clock": 0, "data": 1, "clear": 1, "state": 0, "scan_data": 0, "scan_enable": 1}
    with pytest.raises(CharError, match="no static currents"):
        measure.static_at(sequential.levels_of(flop(), target), static)


def test_selected_data_in_both_selections():
    print("a rising clock stores D with SCE low and SCD with it high")
    target = {"clock": 0, "data": 1, "clear": 1, "state": 0, "scan_data": 0, "scan_enable": 0}
    assert sequential.target_after(flop(), target, "CLK", 1) == 1
    assert sequential.target_after(flop(), dict(target, scan_enable=1), "CLK", 1) == 0
    assert sequential.target_after(flop(), dict(target, data=0, scan_data=1, scan_enable=1), "CLK", 1) == 1
    assert sequential.target_after(flop(), dict(target, scan_enable=1, state=1), "RESET_B", 0) == 0
    after = sequential.moved(target, flop(), "SCE", 1)
    assert after["scan_enable"] == 1 and after["state"] == 0


def test_lead_in_sets_scan_pins_after_the_state():
    print("the lead-in stores the state through D with SCE low, then sets SCD and SCE")
    target = {"clock": 0, "data": 0, "clear": 1, "state": 1, "scan_data": 1, "scan_enable": 1}
    start, events, end = sequential.lead_in(flop(), target, GAP)
    assert start == {"CLK": 0, "D": 1, "RESET_B": 0, "SCD": 0, "SCE": 0}
    assert [(pin, level) for pin, _, level in events] == [("RESET_B", 1), ("CLK", 1), ("CLK", 0), ("D", 0),
                                                           ("SCD", 1), ("SCE", 1)]
    times = [at for _, at, _ in events]
    assert all(abs(b - a - GAP) < 1e-15 for a, b in zip(times, times[1:])) and abs(end - times[-1] - GAP) < 1e-15
    plain = {key: target[key] for key in ("clock", "data", "clear", "state")}
    assert sequential.lead_in(flop(), plain, GAP)[1] == events[:4]


# searches: a wrong select must fail
def test_scan_searches():
    print("setup and hold of SCD with SCE high and of SCE on both edges, the other data pin opposite")
    entries = {entry.name: entry for entry in sequential.searches(flop())}
    plain = [entry.name for entry in sequential.searches(flop(cells.CELLS["ma_dfrls_1"]))]
    assert list(entries)[:len(plain)] == plain
    scan = [name for name in entries if name not in plain]
    assert scan == ["setup_scd_rise", "setup_scd_fall", "hold_scd_rise", "hold_scd_fall",
                    "setup_sce_rise", "setup_sce_fall", "hold_sce_rise", "hold_sce_fall"]
    for entry in entries.values():
        if entry.kind not in ("setup_rising", "hold_rising"):
            continue
        pin, step = entry.moving
        role = {"D": "data", "SCD": "scan_data", "SCE": "scan_enable"}[pin]
        late = dict(entry.before, **{role: entry.before[role] + step})
        early, late_value = flop().selected(entry.before), flop().selected(late)
        # setup: the moved level must be stored; hold: the level before must be
        stored = late_value if entry.sign < 0 else early
        assert stored == entry.after, entry.name
        assert early != late_value, f"{entry.name}: the moving edge does not change what is stored"
        assert entry.before["state"] != entry.after, f"{entry.name}: the stored value does not change"
        if pin == "SCD":
            assert entry.before["scan_enable"] == 1 and entry.before["data"] != entry.after
        if pin == "D":
            assert entry.before["scan_enable"] == 0 and entry.before["scan_data"] != entry.after


def test_search_deck_sets_the_scan_pins():
    print("a search deck of SCE starts with D and SCD at the levels of its state")
    entry = search("setup_sce_rise")
    deck, frames = sequential.search_deck(flop(), TYP, NETLIST, (), WAVEFORM, GAP, entry, STATE)
    assert "setup_rising SCE rise against CLK" in deck.splitlines()[0]
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vin_")}
    assert sorted(sources) == ["vin_clk", "vin_d", "vin_reset_b", "vin_scd", "vin_sce"]
    assert sources["vin_scd"].endswith("pwl(0 1.2)") and sources["vin_d"].endswith("pwl(0 0)")
    assert sources["vin_sce"].endswith("pwl(0 0)")
    assert "alter @vmove_sce[pwl]" in deck
    assert "cload_so SO 0" in deck and "cload_q Q 0" in deck


def test_passive_cases_of_scd_and_sce():
    print("own energy of SCD with SCE high and of SCE with D low and SCD high, the clock low")
    cases = sequential.passive_cases(flop())
    whens = [(pin, when) for pin, when, _ in cases]
    assert whens == [("CLK", "!D&RESET_B&!SCE"), ("D", "!CLK&RESET_B&!SCE"), ("D", "CLK&RESET_B&!SCE"),
                     ("RESET_B", "!CLK&!D&!SCE"), ("SCD", "!CLK&RESET_B&SCE"), ("SCE", "!CLK&!D&RESET_B&SCD")]
    for pin, _, pairs in cases:
        for target, level in pairs:
            after = sequential.moved(target, flop(), pin, level)
            assert after["state"] == target["state"], f"{pin} changes the stored state"
    plain = [(pin, when) for pin, when, _ in sequential.passive_cases(flop(cells.CELLS["ma_dfrls_1"]))]
    assert plain == [("CLK", "!D&RESET_B"), ("D", "!CLK&RESET_B"), ("D", "CLK&RESET_B"), ("RESET_B", "!CLK&!D")]


def test_clock_table_of_each_output_at_its_own_supply():
    print("the CLK-to-SO table measures SO against VDD and the CLK-to-Q table Q against VDDH")
    target = {"clock": 0, "data": 1, "clear": 1, "state": 0}
    deck, _ = sequential.event_deck(flop(), TYP, NETLIST, (), WAVEFORM, target, "CLK", 1, "SO",
                                    decks.SLEWS_NS, decks.LOADS_PF, STATE)
    assert f"meas tran tout when v(SO)={decks.DELAY_SHARE * TYP.supply('VDD'):g} rise=1" in deck
    deck, _ = sequential.event_deck(flop(), TYP, NETLIST, (), WAVEFORM, target, "CLK", 1, "Q",
                                    decks.SLEWS_NS, decks.LOADS_PF, STATE)
    assert f"meas tran tout when v(Q)={decks.DELAY_SHARE * TYP.supply('VDDH'):g} rise=1" in deck


# Liberty and Verilog
def made_up_scan(scd_setup=0.1, sce_setup=0.2, cell=SCAN):
    result = test_char_seq.made_up_result(cell=cell)
    for output in sorted(cell.outputs):
        if output == "Q":
            continue
        clocked, cleared = result.clocked[0], result.cleared[0]
        result.clocked.append(measure.ArcTables("CLK", output, "non_unate", delay=clocked.delay,
                                                transition=clocked.transition, energy=clocked.energy))
        result.cleared.append(measure.ArcTables("RESET_B", output, "positive_unate", delay=cleared.delay,
                                                transition=cleared.transition, energy=cleared.energy))
    slews = sequential.CONSTRAINT_SLEWS_NS
    for n, (entry, _) in enumerate(result.constraints):
        offset = {"setup_scd_rise": scd_setup, "setup_sce_fall": sce_setup}.get(entry.name, 0.05)
        rows, columns = entry.shape
        result.constraints[n] = (entry, measure.Table(grid(offset, rows, columns, 0.5).values, slews=slews,
                                                      loads=slews[:columns]))
    return result


def test_scan_liberty_reads_back():
    print("the Liberty of a made-up ma_sdfrls_1: ff, nextstate types, SO at VDD, scan arcs, test_cell")
    top = liberty.parse(seq_text(made_up_scan()))
    cell = top.one("cell", "ma_sdfrls_1")
    assert cell.one("ff").attributes["next_state"] == "(SCE*SCD)+(!SCE*D)"
    assert [cell.one("pin", pin).attributes["nextstate_type"] for pin in ("D", "SCD", "SCE")] == \
        ["data", "scan_in", "scan_enable"]
    assert cell.one("pin", "SO").attributes["related_power_pin"] == "VDD"
    assert cell.one("pin", "Q").attributes["related_power_pin"] == "VDDH"
    for pin in ("SCD", "SCE"):
        timings = cell.one("pin", pin).find("timing")
        assert [timing.attributes["timing_type"] for timing in timings] == ["setup_rising", "hold_rising"]
        assert all([group.kind for group in timing.groups] == ["rise_constraint", "fall_constraint"]
                   for timing in timings)
        assert cell.one("pin", pin).find("internal_power")
    for pin in ("Q", "SO"):
        assert [timing.attributes["related_pin"] for timing in cell.one("pin", pin).find("timing")] == \
            ["CLK", "RESET_B"]
    test = cell.one("test_cell")
    signals = {pin.args[0]: pin.attributes.get("signal_type") for pin in test.find("pin")}
    assert signals == {"Q": None, "SO": "test_scan_out", "CLK": None, "D": None, "RESET_B": None,
                       "SCD": "test_scan_in", "SCE": "test_scan_enable"}
    assert test.one("ff").attributes == {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}


def test_plain_flop_has_no_test_cell():
    top = liberty.parse(seq_text(test_char_seq.made_up_result()))
    assert not top.one("cell", "ma_dfrls_1").find("test_cell")


@pytest.mark.parametrize("rise, fall", [(0.1, 0.3), (0.3, 0.1)])
def test_scan_verilog_checks_in_both_orders(rise, fall):
    print("the Verilog selects with SCE and checks SCD and SCE against CLK")
    text = verilog.sequential_module(SCAN, seq_text(made_up_scan(rise, fall)), "made-up.lib")
    k = len(sequential.CONSTRAINT_SLEWS_NS) // 2
    step = 0.5 * (0.1 + 0.1234567 * k + 0.0101 * k)
    assert f"$setuphold (posedge CLK, SCD, {max(rise, 0.05) + step:.3f}, " in text
    assert f"$setuphold (posedge CLK, SCE, {max(fall, 0.05) + step:.3f}, " in text
    assert "IQ <= SCE ? SCD : D;" in text and "buf (SO, IQ);" in text


def test_scan_verilog_without_an_sce_check_fails():
    result = made_up_scan()
    result.constraints = [(entry, table) for entry, table in result.constraints
                          if not (entry.pin == "SCE" and entry.kind == "hold_rising")]
    with pytest.raises(verilog.VerilogError, match="no hold_rising of SCE against CLK"):
        verilog.sequential_module(SCAN, seq_text(result), "made-up.lib")


def test_characterise_of_a_garbled_scan_flop_fails(tmp_path):
    cell = cells.Cell(**{**SCAN.__dict__, "scan_out": ""})
    netlist = tmp_path / "x.cdl"
    netlist.write_text("* x\n")
    with pytest.raises(CharError, match="must name its scan output"):
        sequential.characterise(cell, TYP, netlist, (), tmp_path, WAVEFORM)
