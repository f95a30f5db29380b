"""Flip-flop characterisation tests"""

import itertools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift.char import cells, corners, decks, liberty, measure, sequential, verilog  # noqa: E402
from malift.char.measure import CharError  # noqa: E402

FLOP = cells.CELLS["ma_dfrls_1"]
KIT_FLOP = cells.read(ROOT / "tests" / "cases" / "kitref" / "dfrbp.toml")["sg13g2_dfrbp_1"]
TYP = corners.Corner("typ_1p20V_3p30V_25C", "tt", 1.2, 3.3, 25.0)
WAVEFORM = corners.waveform(ROOT / "signoff" / "malift.toml", ROOT)
GAP = 1e-9
STATE = {"q": 0.0, "xdut.sb": 3.3, "xdut.s": 0.0}


def flop(cell=FLOP):
    return sequential.Flop.of(cell)


def search(name, cell=FLOP):
    return next(entry for entry in sequential.searches(flop(cell)) if entry.name == name)


# description
def test_the_flop_is_described():
    print("ma_dfrls_1 and the kit's sg13g2_dfrbp_1 as flip-flops")
    assert FLOP.sequential and not FLOP.combinational
    assert cells.flop(FLOP) == ("D", "CLK", "RESET_B")
    assert cells.flop(KIT_FLOP) == ("D", "CLK", "RESET_B")
    assert KIT_FLOP.outputs == {"Q": ("VDD", "IQ"), "Q_N": ("VDD", "IQN")}
    assert not cells.CELLS["ma_lsdvf4_1"].sequential and cells.CELLS["ma_lsdvf4_1"].combinational


@pytest.mark.parametrize("change, pattern", [
    ({"ff": {"next_state": "D", "clocked_on": "CLK"}}, "must give next_state"),
    ({"ff": {"next_state": "D & CLK", "clocked_on": "CLK", "clear": "!RESET_B"}}, "next_state must be one"),
    ({"ff": {"next_state": "D", "clocked_on": "D", "clear": "!RESET_B"}}, "clocked_on must be the clock"),
    ({"ff": {"next_state": "D", "clocked_on": "CLK", "clear": "RESET_B"}}, "active-low"),
    ({"outputs": {"Q": ("VDDH", "D")}}, "must give the state"),
])
def test_bad_flop_fails(change, pattern):
    print(f"a flop description that the characteriser refuses: {pattern}")
    cell = cells.Cell(**{**FLOP.__dict__, **change})
    with pytest.raises(cells.CellError, match=pattern):
        cells.flop(cell)


@pytest.mark.parametrize("old, new, pattern", [
    ('clock = "CLK"\n', "", "both clock and an ff table"),
    ('function = "IQN"', 'function = "!IQ"', "must give IQ or IQN"),
    ('clear = "!RESET_B"', 'clear = "RESET_B"', "active-low"),
    ('ff = {', 'fff = {', "unknown keys fff"),
])
def test_bad_flop_file_fails(tmp_path, old, new, pattern):
    print(f"a flop description file that cells.read refuses: {pattern}")
    text = (ROOT / "tests" / "cases" / "kitref" / "dfrbp.toml").read_text()
    assert old in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(cells.CellError, match=pattern):
        cells.read(path)


# states and lead-in
def test_states_name_the_stored_value():
    print("leakage states: 12, every cleared one stores 0, and their when strings name Q")
    states = flop().states()
    assert len(states) == 12
    assert all(state["Q"] == 0 for state in states if not state["RESET_B"])
    assert sequential.logic.when(states[-1]) == "CLK&D&Q&RESET_B"
    kit = flop(KIT_FLOP).states()
    assert all(state["Q_N"] == 1 - state["Q"] for state in kit)


def lead_events(target, clocked=False):
    start, events, end = sequential.lead_in(flop(), target, GAP, clocked)
    assert [at for _, at, _ in events] == pytest.approx([sequential.LEAD_S + n * GAP for n in range(len(events))])
    assert end == pytest.approx(sequential.LEAD_S + len(events) * GAP)
    return start, [(pin, level) for pin, _, level in events]


def test_lead_in_of_a_stored_one_with_the_clock_high():
    print("lead-in to CLK high, D low, Q high: release, a clock pulse with D high, clock up, D down")
    start, events = lead_events({"clock": 1, "data": 0, "clear": 1, "state": 1})
    assert start == {"CLK": 0, "D": 1, "RESET_B": 0}
    assert events == [("RESET_B", 1), ("CLK", 1), ("CLK", 0), ("CLK", 1), ("D", 0)]


def test_lead_in_of_a_stored_zero_by_the_clear():
    start, events = lead_events({"clock": 0, "data": 1, "clear": 1, "state": 0})
    assert start == {"CLK": 0, "D": 0, "RESET_B": 0}
    assert events == [("RESET_B", 1), ("D", 1)]


def test_clocked_lead_in_stores_a_zero_with_a_clock_edge():
    print("clocked lead-in to CLK low, D high, Q low: release, a clock pulse with D low, D up")
    start, events = lead_events({"clock": 0, "data": 1, "clear": 1, "state": 0}, clocked=True)
    assert start == {"CLK": 0, "D": 0, "RESET_B": 0}
    assert events == [("RESET_B", 1), ("CLK", 1), ("CLK", 0), ("D", 1)]
    print("clocked lead-in to CLK high, D low, Q high: the clock rises with D high and stays high, D down")
    start, events = lead_events({"clock": 1, "data": 0, "clear": 1, "state": 1}, clocked=True)
    assert events == [("RESET_B", 1), ("CLK", 1), ("D", 0)]


def test_clocked_lead_in_clears_after_a_clock_edge():
    print("clocked lead-in to a cleared flop with D high: release, a clock pulse with D low, clear, D up")
    start, events = lead_events({"clock": 0, "data": 1, "clear": 0, "state": 0}, clocked=True)
    assert start == {"CLK": 0, "D": 0, "RESET_B": 0}
    assert events == [("RESET_B", 1), ("CLK", 1), ("CLK", 0), ("RESET_B", 0), ("D", 1)]
    start, events = lead_events({"clock": 1, "data": 0, "clear": 0, "state": 0}, clocked=True)
    assert events == [("RESET_B", 1), ("CLK", 1), ("RESET_B", 0)]


def test_every_search_starts_from_a_clocked_state():
    print("the clocked capture deck of each search's state has a rising CLK")
    for entry in sequential.searches(flop()):
        _, events, _ = sequential.lead_in(flop(), entry.before, GAP, clocked=True)
        assert ("CLK", 1) in [(pin, level) for pin, _, level in events], entry.name
        deck, _ = sequential.capture_deck(flop(), TYP, ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl",
                                          ["Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"], WAVEFORM, GAP,
                                          entry.before, clocked=True)
        clock = next(line for line in deck.splitlines() if line.startswith("vin_clk "))
        assert " 1.2" in clock, entry.name


def test_lead_in_of_a_cleared_state_holds_no_one():
    with pytest.raises(CharError, match="cannot hold a 1"):
        sequential.lead_in(flop(), {"clock": 0, "data": 0, "clear": 0, "state": 1}, GAP)


def test_after_an_edge():
    print("the stored value after each kind of edge")
    lead = {"clock": 0, "data": 1, "clear": 1, "state": 0}
    assert sequential.target_after(flop(), lead, "CLK", 1) == 1
    assert sequential.target_after(flop(), dict(lead, clock=1), "CLK", 0) == 0
    assert sequential.target_after(flop(), dict(lead, state=1), "RESET_B", 0) == 0
    assert sequential.target_after(flop(), dict(lead, state=1), "D", 0) == 1


def test_overlapping_edges_fail():
    with pytest.raises(CharError, match="overlap"):
        sequential.pwl_points(0, [(1e-9, 1, 0.3294), (1.1e-9, 0, 0.3294)], 1.2, WAVEFORM)


# lead-in probe
def probe_text(values, heavy=None):
    lines = [f"probe {pin} {name} light = {value}" for (pin, name), value in values.items()]
    lines += [f"probe {pin} {name} heavy = {value}" for (pin, name), value in (heavy or values).items()]
    return "\n".join(lines)


def test_gap_from_the_slowest_output_in_both_orders():
    print("the lead-in gap follows the slower of the two stored values, in either order, at each load")
    for first, second in ((1e-9, 2e-9), (2e-9, 1e-9)):
        gaps = sequential.read_probe(probe_text({("Q", "stored1"): first, ("Q", "stored0"): second},
                                                {("Q", "stored1"): 3e-9, ("Q", "stored0"): 1e-9}), flop(), "probe")
        assert gaps == pytest.approx((3.2e-9, 4.7e-9))


LIMIT = sequential.PROBE_GAP_S / sequential.GAP_FACTOR


@pytest.mark.parametrize("values, pattern", [
    ({("Q", "stored1"): "1e-9"}, "missing Q stored0 light"),
    ({("Q", "stored1"): "1e-9", ("Q", "stored0"): "1e-9x"}, "cannot read a number"),
    ({("Q", "stored1"): "1e-9", ("Q", "stored0"): ""}, "cannot read a number"),
    ({("Q", "stored1"): "1e-9", ("Q", "stored0"): "-1e-12"}, "outside 0"),
    ({("Q", "stored1"): "1e-9", ("Q", "stored0"): f"{LIMIT * 1.001}"}, "outside 0"),
    ({}, "missing"),
])
def test_bad_probe_fails(values, pattern):
    with pytest.raises(CharError, match=pattern):
        sequential.read_probe(probe_text(values), flop(), "probe")


def test_probe_just_inside_its_limit_passes():
    values = {("Q", "stored1"): 1e-9, ("Q", "stored0"): LIMIT * 0.999}
    assert sequential.read_probe(probe_text(values), flop(), "probe")[0] > 0


# states
def state_text(states, skip=(), volts=None, extra=""):
    lines = []
    for k, levels in enumerate(states, 1):
        values = {"v_q": 3.3 * levels["Q"], "i_vdd": -1e-10 * k, "i_vddh": -1e-11 * k,
                  "iin_clk": 0.0, "iin_d": -1e-12 * levels["D"], "iin_reset_b": 0.0}
        if volts and k == 1:
            values["v_q"] = volts
        lines += [f"state {k} {name} = {value}" for name, value in values.items() if (k, name) not in skip]
    return "\n".join(lines) + extra


def test_states_read_back():
    print("leakage of every state: supply and input currents, inputs counted with VDD")
    states = flop().states()
    static = sequential.read_states(state_text(states), flop(), TYP, states, "states")
    power = sequential.leakage_power(static, FLOP, TYP)
    levels, watts = power[-1]
    assert levels == states[-1]
    assert watts["VDD"] == pytest.approx((1e-10 * 12 * 1.2 + 1e-12 * 1.2) * 1e12)
    assert watts["VDDH"] == pytest.approx(1e-11 * 12 * 3.3 * 1e12)


@pytest.mark.parametrize("kind", ["missing", "wrong rail", "garbled", "unknown"])
def test_bad_states_fail(kind):
    states = flop().states()
    text = {"missing": state_text(states, skip={(3, "i_vddh")}),
            "wrong rail": state_text(states, volts=3.3 * 0.02),
            "garbled": state_text(states) + "\nstate 2 i_vdd = nan",
            "unknown": state_text(states, extra="\nstate 2 i_foo = 1")}[kind]
    pattern = {"missing": "missing i_vddh", "wrong rail": "not within 1%", "garbled": "not a finite|printed twice",
               "unknown": "not a figure"}[kind]
    with pytest.raises(CharError, match=pattern):
        sequential.read_states(text, flop(), TYP, states, "states")


def test_rail_just_inside_passes():
    states = flop().states()
    sequential.read_states(state_text(states, volts=3.3 * 0.0099), flop(), TYP, states, "states")


# the search: a stand-in for the deck's loop, which the reader must accept
def frames_of(entry, begin=2e-9):
    rows, columns = entry.shape
    return {(i, j): sequential.frame(entry, WAVEFORM, begin, GAP, i, j)
            for i, j in itertools.product(range(1, rows + 1), range(1, columns + 1))}


def run_search(entry, threshold, frames, tolerance=None, steps=None):
    """The lines that the deck prints when the cell passes at offsets of threshold(i, j) and more.

    The loop ends once the last pass and fail lie within tolerance(answer)
    (sequential.tolerance unless given), or after steps runs (MAX_STEPS).
    """
    lines, answers = [], {}
    tolerance = tolerance or sequential.tolerance
    for i, j in itertools.product(range(1, entry.shape[0] + 1), range(1, entry.shape[1] + 1)):
        span = frames[(i, j)]
        for pin in FLOP.outputs:
            lines.append(f"reference {i} {j} {pin} {2e-10:.6g} {0 if entry.before['state'] == 0 else 3.3:g}")
        x = sequential.seed_of(entry, i, j, answers)
        width = sequential.width_value(entry, i, j, answers)
        lo = hi = None
        for k in range(1, (steps or sequential.MAX_STEPS) + 1):
            x = min(max(x, span.least), span.most)
            ok = x >= threshold(i, j)
            lines.append(f"trial {i} {j} {k} {x:.6g} {int(ok)}")
            if ok:
                hi = x
            else:
                lo = x
            if lo is not None and hi is not None:
                if hi - lo <= tolerance(hi):
                    break
                x = (lo + hi) / 2
            else:
                x = hi - width if hi is not None else lo + width
                width *= 2
        answers[(i, j)] = hi if hi is not None else 0.0
        lines.append(f"answer {i} {j} {hi or 0:.6g} {lo or 0:.6g} {int(lo is not None)} {int(hi is not None)}")
    return "\n".join(lines)


def setup_threshold(i, j):
    return 1e-10 + 0.15e-9 * (i - 1) - 0.03e-9 * (j - 1)


def test_search_finds_each_answer_within_its_tolerance():
    print("a setup table of a stand-in cell: each answer passes and lies within 5 % or 2 ps of the true setup")
    entry = search("setup_rise")
    frames = frames_of(entry)
    found = sequential.read_search(run_search(entry, setup_threshold, frames), flop(), TYP, entry, frames, "search")
    for (i, j), x in found.items():
        assert setup_threshold(i, j) <= x <= setup_threshold(i, j) + sequential.tolerance(x) * 1.0001, (i, j)


def test_a_predicted_seed_near_zero_reads_back():
    print("answers of 0.3 ns whose prediction cancels to a few ps: the seed read back to six digits still agrees")
    entry = search("recovery_rise")
    frames = frames_of(entry)

    def threshold(i, j):
        return 0.3123457e-9 * (i - j) + 1.1e-12 * i * j

    found = sequential.read_search(run_search(entry, threshold, frames), flop(), TYP, entry, frames, "search")
    assert abs(sequential.seed_of(entry, 2, 2, found)) < 20e-12


@pytest.mark.parametrize("answer, expected", [
    (1e-9, 50e-12), (-1e-9, 50e-12),        # 5 % of the answer, of either sign
    (40.1e-12, 2.005e-12), (39.9e-12, 2e-12), (0.0, 2e-12),     # either side of where the floor takes over
])
def test_tolerance_is_five_percent_or_two_ps(answer, expected):
    assert sequential.tolerance(answer) == pytest.approx(expected)


def test_seeds_are_the_neighbours_answers():
    print("seeds: the first point from FIRST_SEED_S, the first row and column from their neighbour, "
          "the rest where the left, upper and upper left answers predict")
    entry = search("hold_rise")
    answers = {(i, j): 10 * i + j * j for i in range(1, 5) for j in range(1, 5)}
    assert sequential.seed_of(entry, 1, 1, answers) == sequential.FIRST_SEED_S["constraint"]
    assert sequential.seed_of(entry, 3, 1, answers) == 21
    assert sequential.seed_of(entry, 1, 3, answers) == 14
    # left 34 plus the change from above left (24) to above (29)
    assert sequential.seed_of(entry, 3, 3, answers) == 39
    assert sequential.seed_of(entry, 2, 2, answers) == 24


@pytest.mark.parametrize("order", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_first_step_scales_the_last_change_in_both_orders(order):
    print("the first step is GROWTH times the size of the last change along the axis, however it went")
    entry = search("setup_rise")
    answers = {(1, 1): order[0], (1, 2): order[1]}
    slews = sequential.CONSTRAINT_SLEWS_NS
    ratio = (slews[2] - slews[1]) / (slews[1] - slews[0])
    assert sequential.width_value(entry, 1, 3, answers) == pytest.approx(
        sequential.GROWTH * ratio * 2e-10 + sequential.WIDTH_S)
    answers = {(1, 1): order[0], (2, 1): order[1]}
    assert sequential.width_value(entry, 3, 1, answers) == pytest.approx(
        sequential.GROWTH * ratio * 2e-10 + sequential.WIDTH_S)


@pytest.mark.parametrize("seed", [-3e-10, 3e-10])
def test_predicted_point_steps_a_share_of_its_seed(seed):
    print("a predicted point's first step: WIDTH_S plus PREDICTED_SHARE of its seed, of either sign")
    entry = search("setup_rise")
    answers = {(1, 1): 0.0, (1, 2): seed, (2, 1): 0.0}
    assert sequential.seed_of(entry, 2, 2, answers) == pytest.approx(seed)
    assert sequential.width_value(entry, 2, 2, answers) == pytest.approx(
        sequential.WIDTH_S + sequential.PREDICTED_SHARE * abs(seed))


def test_deck_searches_to_its_tolerance():
    print("the search deck: a loop of at most MAX_STEPS runs per point that ends within the tolerance, seeds "
          "from the neighbours, no time limit")
    entry = search("setup_rise")
    deck, frames = sequential.search_deck(flop(), TYP, ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl",
                                          ["Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"], WAVEFORM, GAP, entry, STATE)
    points = len(sequential.CONSTRAINT_SLEWS_NS) ** 2
    assert deck.count(f"repeat {sequential.MAX_STEPS}\n") == points
    assert deck.count("      break\n") == points
    assert deck.count(f"    let tol = {sequential.RESOLUTION_SHARE:g} * abs(hi)\n") == points
    assert deck.count(f"    if tol lt {sequential.RESOLUTION_S:g}\n") == points
    assert "let x = ans_1_2\n" in deck and "let x = ans_2_1\n" in deck
    assert "let x = ans_2_2 + ans_1_3 - ans_1_2\n" in deck
    assert "while" not in deck and "time" not in deck.split(".control")[1].replace("timing", "")
    assert len(frames) == points


def test_deck_reads_the_level_at_the_check_time():
    print("a switching output's level at its check time is interpolated and judged, besides its extreme after it")
    entry = search("setup_rise")
    deck, _ = sequential.search_deck(flop(), TYP, ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl",
                                     ["Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"], WAVEFORM, GAP, entry, STATE)
    assert deck.count("  meas tran check_q find v(Q) at=$&tcheck_q\n") == len(entry.slews) ** 2
    assert "  let ok = (check_q gt 1.65) * (ext_q gt 1.65) * (end_q gt 2.97)\n" in deck
    entry = search("setup_fall")
    deck, _ = sequential.search_deck(flop(), TYP, ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl",
                                     ["Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"], WAVEFORM, GAP, entry, STATE)
    assert "  let ok = (check_q lt 1.65) * (ext_q lt 1.65) * (end_q lt 0.33)\n" in deck


def last_trial(text, i, j):
    return [line for line in text.splitlines() if line.startswith(f"trial {i} {j} ")][-1]


def broken(text, kind):
    lines = text.splitlines()
    if kind == "one run short":
        drop = lines.index(last_trial(text, 2, 2))
        return "\n".join(lines[:drop] + lines[drop + 1:])
    if kind == "a run missing":
        drop = next(n for n, line in enumerate(lines) if line.startswith("trial 2 2 2 "))
        return "\n".join(lines[:drop] + lines[drop + 1:])
    if kind == "wrong seed":
        line = next(line for line in lines if line.startswith("trial 1 2 1 "))
        words = line.split()
        return text.replace(line, " ".join(words[:4] + [f"{float(words[4]) * 1.001:.6g}", words[5]]))
    if kind == "garbled":
        return text.replace("trial 3 3 2 ", "trial 3 3 2 x", 1)
    if kind == "missing answer":
        last = len(sequential.CONSTRAINT_SLEWS_NS)
        return "\n".join(line for line in lines if not line.startswith(f"answer {last} {last} "))
    if kind == "missing reference":
        return "\n".join(line for line in lines if not line.startswith("reference 2 1 "))
    raise AssertionError(kind)


@pytest.mark.parametrize("kind, pattern", [
    ("one run short", "more than the .* tolerance"),
    ("a run missing", "runs numbered"),
    ("wrong seed", "not at its seed"),
    ("garbled", "cannot read a number"),
    ("missing answer", "missing the answer"),
    ("missing reference", "missing the reference"),
])
def test_broken_search_output_fails(kind, pattern):
    entry = search("setup_rise")
    frames = frames_of(entry)
    text = broken(run_search(entry, setup_threshold, frames), kind)
    with pytest.raises(CharError, match=pattern):
        sequential.read_search(text, flop(), TYP, entry, frames, "search")


def test_search_that_sees_no_fail_fails():
    print("a cell that passes everywhere in reach: the search fails rather than write its edge")
    entry = search("setup_rise")
    frames = frames_of(entry)
    text = run_search(entry, lambda i, j: -1.0, frames)
    with pytest.raises(CharError, match="saw no fail"):
        sequential.read_search(text, flop(), TYP, entry, frames, "search")


def test_second_run_off_its_step_fails():
    entry = search("setup_rise")
    frames = frames_of(entry)
    text = run_search(entry, setup_threshold, frames)
    line = next(line for line in text.splitlines() if line.startswith("trial 2 3 2 "))
    x = float(line.split()[4])
    with pytest.raises(CharError, match="second run"):
        sequential.read_search(text.replace(line, f"trial 2 3 2 {x * 1.01:.6g} {line.split()[5]}"), flop(), TYP,
                               entry, frames, "search")


def test_pass_below_a_fail_fails():
    entry = search("setup_rise")
    frames = frames_of(entry)
    text = run_search(entry, setup_threshold, frames)
    line = last_trial(text, 2, 2)
    flipped = line[:-1] + ("0" if line.endswith("1") else "1")
    with pytest.raises(CharError, match="out of order|not the least|saw no"):
        sequential.read_search(text.replace(line, flipped), flop(), TYP, entry, frames, "search")


def test_reference_level_just_past_its_limit_fails():
    entry = search("setup_rise")
    frames = frames_of(entry)
    text = run_search(entry, setup_threshold, frames).replace("reference 1 1 Q 2e-10 0", "reference 1 1 Q 2e-10 0.0331")
    with pytest.raises(CharError, match="before the edges"):
        sequential.read_search(text, flop(), TYP, entry, frames, "search")
    text = text.replace("reference 1 1 Q 2e-10 0.0331", "reference 1 1 Q 2e-10 0.0329")
    sequential.read_search(text, flop(), TYP, entry, frames, "search")


# passive energy
PASSIVE = dict(tin=2.1e-9, qin=-2e-15, qin_edge=-1.5e-15, window=6e-9, edge=0.3e-9, vstart_q=0.0, vend_q=0.0,
               qvdd=-10e-15, qvddh=-1e-15, qvss=13e-15, qd=0.0, qreset_b=0.0)


def passive(raw, before=None, after=None):
    levels = flop().levels(0, 0, 1, 0)
    none = {"VDD": 0.0, "VDDH": 0.0, "CLK": 0.0, "D": 0.0, "RESET_B": 0.0}
    return sequential.passive_figures(raw, flop(), TYP, "CLK", "rise", levels, before or none, after or none,
                                      2e-9, "passive")


def test_passive_energy_by_hand():
    print("the clock's own energy: each supply's charge plus half the related inputs' charge")
    energy, charge = passive(PASSIVE)
    assert energy["VDD"] == pytest.approx(1.2 * (10e-15 + 2e-15 / 2) * 1e12)
    assert energy["VDDH"] == pytest.approx(3.3 * 1e-15 * 1e12)
    assert charge == pytest.approx(1.5e-15)


@pytest.mark.parametrize("change, pattern", [
    ({"vend_q": 3.3 * 0.011}, "where it must stand"),
    ({"qvss": 13e-15 * 1.1}, "short of what the supplies"),
    ({"qin_edge": 1e-16}, "no charge"),
    ({"tin": 2.5e-9}, "outside its edge"),
])
def test_bad_passive_point_fails(change, pattern):
    with pytest.raises(CharError, match=pattern):
        passive(dict(PASSIVE, **change))


@pytest.mark.parametrize("rise, fall", [(0.004, -0.002), (-0.002, 0.004)])
def test_own_energy_is_shared_over_a_cycle_in_both_orders(rise, fall):
    print("an input's own energy: half of rise plus fall on each edge, whichever edge is the larger")
    shared = sequential.cycle({"rise": {"VDD": [rise] * 7}, "fall": {"VDD": [fall] * 7}}, "cycle")
    assert shared["rise"]["VDD"] == shared["fall"]["VDD"] == pytest.approx([0.001] * 7)


@pytest.mark.parametrize("total, fails", [(-0.101e-3, True), (-0.099e-3, False)])
def test_own_energy_just_past_the_negative_bound(total, fails):
    edges = {"rise": {"VDD": [0.001] * 7}, "fall": {"VDD": [0.001] * 6 + [total - 0.001]}}
    if fails:
        with pytest.raises(CharError, match="below -0.1 fJ"):
            sequential.cycle(edges, "cycle")
    else:
        sequential.cycle(edges, "cycle")


def test_own_energy_without_a_fall_fails():
    with pytest.raises(CharError, match="needs a rise and a fall"):
        sequential.cycle({"rise": {"VDD": [0.001] * 7}}, "cycle")


def test_passive_rail_just_inside_passes():
    passive(dict(PASSIVE, vend_q=3.3 * 0.0099))


# Liberty and Verilog of a made-up result
def grid(offset, rows=7, columns=7, scale=1.0):
    return measure.Table([[offset + scale * (0.1 + 0.1234567 * i + 0.0101 * j) for j in range(columns)]
                          for i in range(rows)])


def made_up_result(setup_rise=0.1, setup_fall=0.2, cell=FLOP):
    tables = measure.ArcTables("CLK", "Q", "non_unate",
                               delay={"rise": grid(0.3), "fall": grid(0.5)},
                               transition={"rise": grid(0.1), "fall": grid(0.2)},
                               energy={"rise": {supply: grid(0.01) for supply in cell.supplies},
                                       "fall": {supply: grid(0.02) for supply in cell.supplies}})
    cleared = measure.ArcTables("RESET_B", "Q", "positive_unate", delay={"fall": grid(0.4)},
                                transition={"fall": grid(0.15)},
                                energy={"fall": {supply: grid(0.03) for supply in cell.supplies}})
    slews = sequential.CONSTRAINT_SLEWS_NS
    constraints = []
    for entry in sequential.searches(flop(cell)):
        offset = {"setup_rise": setup_rise, "setup_fall": setup_fall}.get(entry.name, 0.05)
        rows, columns = entry.shape
        constraints.append((entry, measure.Table(grid(offset, rows, columns, 0.5).values, slews=slews,
                                                 loads=slews[:columns])))
    passive_rows = {pin: [(when, {edge: {supply: [0.001 * (n + 1)] * 7 for supply in cell.supplies}
                                  for edge in ("rise", "fall")})]
                    for n, (pin, when, _) in enumerate(sequential.passive_cases(flop(cell)))}
    capacitance = {pin: {"rise": (0.002, 0.0019, 0.0021), "fall": (0.003, 0.0029, 0.0031)} for pin in cell.inputs}
    leakage = sequential.leakage_power(
        [(levels, {"VDD": 1e-10, "VDDH": 1e-11, **{pin: 0.0 for pin in cell.inputs}})
         for levels in flop(cell).states()], cell, TYP)
    return sequential.SeqResult(cell, TYP, [tables], [cleared], constraints, passive_rows, capacitance, leakage)


def seq_text(result):
    name = f"{result.cell.name}__{TYP.name}"
    return liberty.library(name, TYP, liberty.sequential_group(result, 60.0), "the test",
                           liberty.sequential_templates(result))


def test_flop_liberty_reads_back():
    print("the Liberty of a made-up ma_dfrls_1 result: ff group, clock, data, arcs, constraints, widths")
    top = liberty.parse(seq_text(made_up_result()))
    cell = top.one("cell", "ma_dfrls_1")
    ff = cell.one("ff")
    assert ff.args == ["IQ", "IQN"]
    assert ff.attributes == {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}
    assert cell.one("pin", "CLK").attributes["clock"] == "true"
    assert cell.one("pin", "D").attributes["nextstate_type"] == "data"
    q = cell.one("pin", "Q")
    assert q.attributes["function"] == "IQ" and q.attributes["related_power_pin"] == "VDDH"
    kinds = [(timing.attributes["related_pin"], timing.attributes["timing_type"], timing.attributes["timing_sense"])
             for timing in q.find("timing")]
    assert kinds == [("CLK", "rising_edge", "non_unate"), ("RESET_B", "clear", "positive_unate")]
    kinds = sorted(timing.attributes["timing_type"] for pin in ("D", "RESET_B", "CLK")
                   for timing in cell.one("pin", pin).find("timing"))
    assert kinds == ["hold_rising", "min_pulse_width", "min_pulse_width", "recovery_rising", "removal_rising",
                     "setup_rising"]
    width = cell.one("pin", "CLK").one("timing")
    assert [group.kind for group in width.groups] == ["rise_constraint", "fall_constraint"]
    whens = [group.attributes["when"] for group in cell.find("leakage_power")]
    assert "!CLK&!D&!Q&!RESET_B" in whens and "CLK&D&Q&RESET_B" in whens
    templates = [group.args[0] for group in top.groups if group.kind.endswith("_template")]
    assert templates[-3:] == [liberty.CONSTRAINT_TEMPLATE, liberty.PULSE_TEMPLATE, liberty.PASSIVE_TEMPLATE]


def test_combinational_header_has_no_flop_templates():
    text = liberty.library("x", TYP, [], "the test")
    assert liberty.CONSTRAINT_TEMPLATE not in text and liberty.PULSE_TEMPLATE not in text


@pytest.mark.parametrize("rise, fall", [(0.1, 0.3), (0.3, 0.1)])
def test_verilog_takes_the_longest_setup_in_both_orders(rise, fall):
    print("the Verilog $setuphold carries the longer of the two data edges' setups")
    text = verilog.sequential_module(FLOP, seq_text(made_up_result(rise, fall)), "made-up.lib")
    k = len(sequential.CONSTRAINT_SLEWS_NS) // 2
    middle = max(rise, fall) + 0.5 * (0.1 + 0.1234567 * k + 0.0101 * k)
    assert f"$setuphold (posedge CLK, D, {middle:.3f}, " in text
    assert "(posedge CLK => (Q : D)) = (" in text and "(negedge RESET_B => (Q : 1'b0)) = (" in text
    assert "$width (negedge RESET_B, " in text and "$recrem (posedge RESET_B, posedge CLK, " in text
    assert "always @(posedge CLK or negedge RESET_B)" in text and "primitive" not in text


def test_verilog_of_a_flop_without_widths_fails():
    result = made_up_result()
    result.constraints = [(entry, table) for entry, table in result.constraints if entry.family != "pulse"]
    with pytest.raises(verilog.VerilogError, match="no min_pulse_width"):
        verilog.sequential_module(FLOP, seq_text(result), "made-up.lib")


def test_verilog_of_a_garbled_flop_liberty_fails():
    text = seq_text(made_up_result()).replace("timing_type : setup_rising;", "timing_type : setup_rising; x")
    with pytest.raises(liberty.LibertyError):
        verilog.sequential_module(FLOP, text, "made-up.lib")


# a run that ngspice aborts within its run-out is whole

def output_of(stdout, stderr):
    from malift import spice
    return spice.Output(Path("deck.cir"), Path("deck.log"), stdout, stderr)


ABORT = 'doAnalyses: TRAN:  Timestep too small; time = {}, timestep = 6.25e-24: trouble with node "vmove_reset_b#branch"'


def test_abort_within_the_run_out_passes():
    stdout = "runout 1.9065E-08\ntrial 1 1 1 0 1\nrunout 2.0E-08\n"
    sequential.check_output(output_of(stdout, ABORT.format("1.9065e-08") + "\ntran simulation(s) aborted\n"), "here")


@pytest.mark.parametrize("time", ["1.9040e-08", "1.9045e-08", "1.0e-08"])
def test_abort_before_the_run_out_fails(time):
    print(f"an abort at {time} s lies at or before 20 ps ahead of the stop at 1.9065e-08 s")
    stdout = "runout 1.9065E-08\n"
    with pytest.raises(CharError, match="before the last 20 ps"):
        sequential.check_output(output_of(stdout, ABORT.format(time) + "\ntran simulation(s) aborted\n"), "here")


def test_abort_just_inside_the_run_out_passes():
    stdout = "runout 1.9065E-08\n"
    sequential.check_output(output_of(stdout, ABORT.format("1.9046e-08") + "\ntran simulation(s) aborted\n"), "here")


def test_abort_counts_must_agree():
    stdout = "runout 1.9065E-08\n"
    with pytest.raises(CharError, match="reported 0 aborted"):
        sequential.check_output(output_of(stdout, ABORT.format("1.9065e-08") + "\n"), "here")
    with pytest.raises(CharError, match="reported 2 aborted"):
        sequential.check_output(output_of(stdout, ABORT.format("1.9065e-08")
                                          + "\ntran simulation(s) aborted\ntran simulation(s) aborted\n"), "here")


def test_abort_with_garbled_time_or_stop_fails():
    with pytest.raises(CharError, match="cannot read the time"):
        sequential.check_output(output_of("runout 1e-8\n", ABORT.format("x1e-8") + "\ntran simulation(s) aborted\n"),
                                "here")
    with pytest.raises(CharError, match="cannot read the stop time"):
        sequential.check_output(output_of("runout soon\n", ""), "here")


def test_other_errors_still_fail():
    with pytest.raises(CharError, match="measurement|failed|error"):
        sequential.check_output(output_of("runout 1e-8\n", "Error: measure  tout  failed!\n"), "here")


def test_every_run_is_announced_and_runs_out():
    entry = search("setup_rise")
    deck, _ = sequential.search_deck(flop(), TYP, ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl",
                                     ["Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"], WAVEFORM, GAP, entry, STATE)
    runs = [line for line in deck.splitlines() if line.strip().startswith("tran ")]
    assert runs and all("$&trun" in line for line in runs)
    assert deck.count('echo "runout $&trun"') == len(runs)
    assert deck.count(f"let trun = tstop + {sequential.RUN_OUT_S:.12g}") == len(runs)


def test_every_deck_with_a_run_out_closes_with_an_operating_point():
    print("an abort in the last run's run-out leaves ngspice's exit status at 1, so each such deck ends with an op")
    cell, ports = flop(), ["Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"]
    netlist = ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl"
    target = {"clock": 0, "data": 1, "clear": 1, "state": 0}
    decks_made = [
        sequential.search_deck(cell, TYP, netlist, ports, WAVEFORM, GAP, search("hold_fall"), STATE)[0],
        sequential.event_deck(cell, TYP, netlist, ports, WAVEFORM, target, "CLK", 1, "Q", (0.0186,), (0.001,),
                              STATE)[0],
        sequential.passive_deck(cell, TYP, netlist, ports, WAVEFORM, GAP, target, "D", 0, (0.0186,))[0],
        sequential.state_deck(cell, TYP, netlist, ports, WAVEFORM, cell.states()[:2], GAP),
        sequential.probe_deck(cell, TYP, netlist, ports, WAVEFORM),
    ]
    for deck in decks_made:
        assert "runout" in deck and deck.endswith("\nop\n.endc\n.end\n")


def pulse_search():
    return next(entry for entry in sequential.searches(flop()) if entry.family == "pulse")


def test_pulse_search_starts_above_the_last_answer_with_a_slew_step():
    print("a pulse width at a slower slew starts above the faster slew's answer, with a step that grows with the slew")
    entry = pulse_search()
    slews = entry.slews
    answers = {(1, 1): 1.2e-9, (2, 1): 1.2e-9}
    for i in (2, 3):
        step = (slews[i - 1] - slews[i - 2]) * 1e-9
        assert sequential.seed_of(entry, i, 1, answers) == pytest.approx(
            answers[(i - 1, 1)] + sequential.PULSE_SEED_PER_SLEW * step)
        assert sequential.width_value(entry, i, 1, answers) == pytest.approx(
            sequential.WIDTH_S + sequential.PULSE_STEP_PER_SLEW * step)
    assert sequential.width_value(entry, 3, 1, answers) > 50 * sequential.WIDTH_S


def test_pulse_deck_seeds_match_the_reader():
    entry = pulse_search()
    deck, _ = sequential.search_deck(flop(), TYP, ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl",
                                     ["Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"], WAVEFORM, GAP, entry, STATE)
    for i in range(2, len(entry.slews) + 1):
        assert f"let x = ans_{i - 1}_1 + {sequential.pulse_shift(entry, i):.12g}\n" in deck



# the search's end: within the tolerance, at the first run that reaches it, in at most MAX_STEPS runs
@pytest.mark.parametrize("factor, fails", [(1.01, False), (0.99, True)], ids=["inside", "past"])
def test_a_coarse_last_bracket_fails(monkeypatch, factor, fails):
    print(f"the reader's tolerance set to {factor} of the widest last bracket, relative to the tolerance, "
          "that the search left")
    entry = search("setup_rise")
    frames = frames_of(entry)
    text = run_search(entry, setup_threshold, frames)
    found = sequential.read_search(text, flop(), TYP, entry, frames, "search")
    widest = 0.0
    for (i, j), answer in found.items():
        failed = [float(line.split()[4]) for line in text.splitlines()
                  if line.startswith(f"trial {i} {j} ") and line.endswith(" 0")]
        widest = max(widest, (answer - max(failed)) / sequential.tolerance(answer))
    assert 0.5 < widest <= 1.0
    monkeypatch.setattr(sequential, "RESOLUTION_SHARE", sequential.RESOLUTION_SHARE * widest * factor)
    monkeypatch.setattr(sequential, "RESOLUTION_S", sequential.RESOLUTION_S * widest * factor)
    if fails:
        with pytest.raises(CharError, match="more than the .* tolerance"):
            sequential.read_search(text, flop(), TYP, entry, frames, "search")
    else:
        sequential.read_search(text, flop(), TYP, entry, frames, "search")


def test_a_search_that_goes_on_past_its_tolerance_fails():
    print("a loop that does not stop at the first run within the tolerance is a broken deck")
    entry = search("setup_rise")
    frames = frames_of(entry)
    text = run_search(entry, setup_threshold, frames, tolerance=lambda x: sequential.tolerance(x) / 3)
    with pytest.raises(CharError, match="went on after run"):
        sequential.read_search(text, flop(), TYP, entry, frames, "search")


def test_a_search_cut_at_its_last_allowed_run_fails(monkeypatch):
    print("a point that reaches no bracket within the tolerance in MAX_STEPS runs (set to 5) fails and says so")
    monkeypatch.setattr(sequential, "MAX_STEPS", 5)
    entry = search("setup_rise")
    frames = frames_of(entry)
    text = run_search(entry, setup_threshold, frames)
    assert any(line.startswith("trial ") and line.split()[3] == "5" for line in text.splitlines())
    with pytest.raises(CharError, match="at most 5 runs"):
        sequential.read_search(text, flop(), TYP, entry, frames, "search")


def test_a_search_of_too_many_runs_fails(monkeypatch):
    entry = search("setup_rise")
    frames = frames_of(entry)
    text = run_search(entry, setup_threshold, frames, steps=6)
    monkeypatch.setattr(sequential, "MAX_STEPS", 5)
    with pytest.raises(CharError, match="runs numbered .*, not 1 to at most 5"):
        sequential.read_search(text, flop(), TYP, entry, frames, "search")


def test_a_reference_printed_twice_fails():
    entry = search("setup_rise")
    frames = frames_of(entry)
    text = run_search(entry, setup_threshold, frames)
    line = next(line for line in text.splitlines() if line.startswith("reference 2 1 "))
    with pytest.raises(CharError, match="printed twice"):
        sequential.read_search(text.replace(line, line + "\n" + line), flop(), TYP, entry, frames, "search")


def test_lines_of_a_point_outside_the_table_fail():
    entry = search("setup_rise")
    frames = frames_of(entry)
    text = run_search(entry, setup_threshold, frames)
    n = len(entry.slews) + 1
    with pytest.raises(CharError, match="does not have"):
        sequential.read_search(text + f"\ntrial {n} {n} 1 1e-10 1", flop(), TYP, entry, frames, "search")


def test_each_point_starts_with_no_bracket():
    entry = search("setup_rise")
    deck, _ = sequential.search_deck(flop(), TYP, ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl",
                                     ["Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"], WAVEFORM, GAP, entry, STATE)
    assert deck.count("let hi = 0\nlet lo = 0\n") == len(entry.slews) ** 2


# the lead-in's node voltages, from which each search starts
RAW_HEAD = """Title: capture
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(clk)\tvoltage
\t2\tv(q)\tvoltage
\t3\tv(xdut.sb)\tvoltage
\t4\tv(n.xdut.x0.nsg13_lv_pmos#gp)\tvoltage
Values:
"""


def raw_text(last_time=3e-9, q=3.3, sb=0.001):
    return RAW_HEAD + (f" 0\t2.99e-09\n\t1.2\n\t3.3\n\t0.002\n\t0.5\n\n"
                       f" 1\t{last_time!r}\n\t1.2\n\t{q!r}\n\t{sb!r}\n\t0.5\n\n")


def test_capture_deck_writes_the_state_at_its_stop():
    print("the lead-in deck: one transient to the lead-in's end, on a whole step, whose last point is written")
    entry = search("setup_fall")
    deck, stop = sequential.capture_deck(flop(), TYP, ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl",
                                         ["Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"], WAVEFORM, GAP,
                                         entry.before)
    _, _, end = sequential.lead_in(flop(), entry.before, GAP)
    assert stop == pytest.approx(end) and abs(stop / decks.STEP_S - round(stop / decks.STEP_S)) < 1e-6
    assert deck.count("tran ") == 1 and f"write {sequential.CAPTURE_FILE}" in deck
    assert "set filetype=ascii" in deck


def test_capture_reads_the_cell_nodes_and_outputs(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(raw_text())
    entry = search("setup_fall")            # a stored 1: Q high
    state = sequential.read_capture(path, flop(), TYP, entry.before, 3e-9, "capture")
    assert state == {"q": 3.3, "xdut.sb": 0.001}
    assert sequential.initial(state) == [".ic v(q)=3.3 v(xdut.sb)=0.001"]


def test_search_deck_starts_from_the_state():
    entry = search("setup_rise")
    deck, frames = sequential.search_deck(flop(), TYP, ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl",
                                          ["Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"], WAVEFORM, GAP,
                                          entry, STATE)
    assert ".ic v(q)=0 v(xdut.s)=0 v(xdut.sb)=3.3\n" in deck
    # no lead-in: the inputs start at the search's levels, and the first edges begin at SEARCH_BEGIN_S
    assert "vin_reset_b RESET_B move_reset_b pwl(0 1.2)" in deck
    print("each run's earlier edge starts at SEARCH_BEGIN_S, at either end of the range and in between")
    for name in ("setup_rise", "hold_fall", "width_clock_high", "width_clock_low"):
        entry = search(name)
        for here in frames_of(entry, sequential.SEARCH_BEGIN_S).values():
            for x in (here.least, 0.0, here.most):
                clock = here.clock_at(x)
                first = min(clock - here.pre_fixed, clock + here.sign * x - here.pre_moving)
                assert first == pytest.approx(sequential.SEARCH_BEGIN_S, abs=1e-15), (name, x)
            assert here.clock_at() == pytest.approx(sequential.SEARCH_BEGIN_S + here.pre_fixed)


@pytest.mark.parametrize("change, pattern", [
    ({"last_time": 2.999e-9}, "not at its stop"),          # the run stopped one fifth of a step early
    ({"q": 3.3 * (1 - measure.RAIL_SHARE) - 1e-3}, "not within"),   # just past the rail share
])
def test_bad_capture_fails(tmp_path, change, pattern):
    path = tmp_path / "state.raw"
    path.write_text(raw_text(**change))
    with pytest.raises(CharError, match=pattern):
        sequential.read_capture(path, flop(), TYP, search("setup_fall").before, 3e-9, "capture")


def test_capture_just_inside_the_rail_share_passes(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(raw_text(q=3.3 * (1 - measure.RAIL_SHARE) + 1e-3))
    sequential.read_capture(path, flop(), TYP, search("setup_fall").before, 3e-9, "capture")


def test_capture_of_the_wrong_state_fails(tmp_path):
    print("a lead-in that left Q high where the search wants a stored 0 fails")
    path = tmp_path / "state.raw"
    path.write_text(raw_text())
    with pytest.raises(CharError, match="Q at 3.3 V after the lead-in"):
        sequential.read_capture(path, flop(), TYP, search("setup_rise").before, 3e-9, "capture")


@pytest.mark.parametrize("text, pattern", [
    (None, "raw file missing"),
    ("garbage\n", "not an ngspice raw file"),
    (raw_text().replace("No. Variables: 5", "No. Variables: 4"), "variables"),
    (raw_text().replace("\t0.5\n\n", "\n", 1), "cannot read|does not hold"),
    (raw_text().replace("\t3.3\n", "\tnan\n", 1), "not a finite number"),
    (raw_text().replace("\t1.2\n", "\tx\n", 1), "cannot read"),
    (RAW_HEAD, "there is none"),
])
def test_garbled_capture_fails(tmp_path, text, pattern):
    path = tmp_path / "state.raw"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharError, match=pattern):
        sequential.read_capture(path, flop(), TYP, search("setup_fall").before, 3e-9, "capture")


def test_capture_without_a_cell_node_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(raw_text().replace("v(xdut.sb)", "v(elsewhere)"))
    with pytest.raises(CharError, match="no voltage of a node inside the cell"):
        sequential.read_capture(path, flop(), TYP, search("setup_fall").before, 3e-9, "capture")


NETLIST = ROOT / "build" / "extracted" / "ma_dfrls_1.spice"
PORTS = ["Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"]


def test_restart_from_the_lead_in_agrees_with_one_run(tmp_path):
    print("a second simulation: CLK rise to Q fall of the extracted cell from the captured state, and after the "
          "whole lead-in in one run; delay within 0.2 ps and VDDH charge within 0.5 %")
    cell, target, gap = flop(), {"clock": 0, "data": 0, "clear": 1, "state": 1}, 2.9e-9
    slew, load = decks.SLEWS_NS[3], decks.LOADS_PF[3]
    deck, stop = sequential.capture_deck(cell, TYP, NETLIST, PORTS, WAVEFORM, gap, target)
    output = measure.run_deck(deck, tmp_path / "capture", "capture.cir", "capture")
    sequential.check_output(output, "capture")
    state = sequential.read_capture(tmp_path / "capture" / sequential.CAPTURE_FILE, cell, TYP, target, stop, "capture")
    deck, _ = sequential.event_deck(cell, TYP, NETLIST, PORTS, WAVEFORM, target, "CLK", 1, "Q", (slew,), (load,), state)
    output = measure.run_deck(deck, tmp_path / "restart", "restart.cir", "restart")
    sequential.check_output(output, "restart")
    restart = measure.read_points(output.text, decks.figures(cell.cell, ["D", "RESET_B"]), (1, 1), "restart")[(1, 1)]

    start, events, begin = sequential.lead_in(cell, target, gap)
    edge = sequential.length_s(WAVEFORM, slew)
    points = sequential.sources(cell, TYP, WAVEFORM, start, events,
                                [("CLK", begin + sequential.pre_s(WAVEFORM, slew), 1, slew)])
    tstop = sequential.stop(begin, edge, load)
    lines = sequential.circuit(cell, TYP, NETLIST, PORTS, "one run", points, {"Q": load})
    lines += [".control", f"tran 5p {tstop:.12g} 0 5p",
              f"meas tran tin when v(CLK)=0.6 rise=1 td={begin:.9g}",
              f"meas tran tout when v(Q)=1.65 fall=1 td={begin:.9g}",
              f"meas tran qvddh integ i(vvddh) from={begin:.9g} to={tstop:.12g}",
              'echo "one tin = $&tin"', 'echo "one tout = $&tout"', 'echo "one qvddh = $&qvddh"',
              ".endc", ".end", ""]
    output = measure.run_deck("\n".join(lines), tmp_path / "one", "one.cir", "one run")
    sequential.check_output(output, "one run")
    one = {name: float(value) for name, value in
           (line.split()[1::2] for line in output.stdout.splitlines() if line.startswith("one "))}
    delay = restart["tout"] - restart["tin"]
    assert 0.2e-9 < delay < 5e-9
    assert abs(delay - (one["tout"] - one["tin"])) < 0.2e-12
    assert restart["qvddh"] == pytest.approx(one["qvddh"], rel=5e-3)
