"""Flip-flop constraint cross-check tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flop_crosscheck as check  # noqa: E402

TYP = "typ_1p20V_3p30V_25C"
LIB = ROOT / "cells" / "ma_dfrls_1" / f"ma_dfrls_1__{TYP}.lib"


# judgement of one run
def rising(cross_at, end=3.3, step=1e-12, stop=4e-9, swing=3.3):
    """Q low until a straight 20 ps rise whose 50 % point lies at cross_at, then end."""
    times = [n * step for n in range(int(stop / step) + 1)]
    volts = [min(max((t - cross_at) / 20e-12 + 0.5, 0.0), 1.0) * swing for t in times]
    volts[-1] = end
    return times, volts


FIXED = 1e-9
REF = 1e-9


@pytest.mark.parametrize("cross, passes", [
    (FIXED + 1.1 * REF - 0.5e-12, True),      # just inside 10 % past the reference delay
    (FIXED + 1.1 * REF + 0.5e-12, False),     # just past it
])
def test_push_out_just_either_side_of_its_limit(cross, passes):
    times, volts = rising(cross)
    ok, delay = check.judge(times, volts, 3.3, 0, 1, FIXED, REF, "run")
    assert ok is passes and delay == pytest.approx(cross - FIXED, abs=1e-14)


@pytest.mark.parametrize("end, passes", [(3.3 * 0.9 + 1e-3, True), (3.3 * 0.9 - 1e-3, False)])
def test_end_level_just_either_side_of_its_limit(end, passes):
    times, volts = rising(FIXED + REF, end=end)
    assert check.judge(times, volts, 3.3, 0, 1, FIXED, REF, "run")[0] is passes


def test_the_last_crossing_counts():
    print("Q rises in time, falls back and rises again late: the late crossing decides")
    times, volts = rising(FIXED + REF)
    late = FIXED + 1.5 * REF
    volts = [0.0 if FIXED + 1.2 * REF < t < late else v for t, v in zip(times, volts)]
    assert check.judge(times, volts, 3.3, 0, 1, FIXED, REF, "run")[0] is False


def test_a_falling_output_is_judged_in_its_own_sense():
    times, volts = rising(FIXED + REF)
    falling = [3.3 - v for v in volts]
    falling[-1] = 0.0
    assert check.judge(times, falling, 3.3, 1, 0, FIXED, REF, "run")[0] is True
    assert check.judge(times, falling, 3.3, 1, 0, FIXED, 0.8 * REF, "run")[0] is False


@pytest.mark.parametrize("bump, passes", [(0.33 - 1e-3, True), (0.33 + 1e-3, False)])
def test_a_standing_output_just_either_side_of_its_limit(bump, passes):
    times = [n * 1e-11 for n in range(400)]
    volts = [bump if 2e-9 < t < 2.1e-9 else 0.0 for t in times]
    assert check.judge(times, volts, 3.3, 0, 0, FIXED, None, "run")[0] is passes


def test_an_output_off_its_rail_before_the_edges_fails():
    times, volts = rising(FIXED + REF)
    volts = [0.34 if t < FIXED else v for t, v in zip(times, volts)]
    with pytest.raises(check.CheckError, match="before the edges"):
        check.judge(times, volts, 3.3, 0, 1, FIXED, REF, "run")


@pytest.mark.parametrize("times, volts", [([], []), ([0.0], [0.0]), ([0.0, 1e-9], [0.0])])
def test_no_waveform_fails(times, volts):
    with pytest.raises(check.CheckError, match="no waveform"):
        check.judge(times, volts, 3.3, 0, 1, FIXED, REF, "run")


def test_a_waveform_that_starts_after_the_fixed_edge_fails():
    with pytest.raises(check.CheckError, match="starts after"):
        check.judge([2e-9, 3e-9], [0.0, 3.3], 3.3, 0, 1, FIXED, REF, "run")


# agreement with the Liberty
@pytest.mark.parametrize("needed, table, agrees", [
    (100e-12, 104.9e-12, True), (100e-12, 105.1e-12, False),      # 5 %, the table above
    (100e-12, 95.1e-12, True), (100e-12, 94.9e-12, False),        # and below
    (-100e-12, -105.1e-12, False), (-100e-12, -94.9e-12, False),  # a negative figure
    (10e-12, 11.9e-12, True), (10e-12, 12.1e-12, False),          # the 2 ps floor, either side
    (10e-12, 8.1e-12, True), (10e-12, 7.9e-12, False),
])
def test_agreement_within_five_percent_or_two_ps(needed, table, agrees):
    assert check.agrees(needed, table) is agrees


@pytest.mark.parametrize("values", [(float("nan"), 1e-12), (1e-12, float("inf")), (None, 1e-12)])
def test_agreement_of_a_figure_that_is_not_a_number_fails(values):
    with pytest.raises(check.CheckError, match="not a finite figure"):
        check.agrees(*values)


# the search, with a stand-in for ngspice
def stand_in(threshold, delay=REF, reference_ok=True):
    calls = []

    def runner(x, reference_delay, count):
        calls.append(x)
        if count == 1:
            return reference_ok, delay
        return x >= threshold, delay
    return runner, calls


@pytest.mark.parametrize("name, threshold", [("setup_rise", 56.3e-12), ("hold_fall", -42.0e-12),
                                             ("width_clock_high", 1.15e-9), ("width_clock_low", 0.49e-9)])
def test_search_ends_within_one_ps_above_the_threshold(name, threshold):
    runner, calls = stand_in(threshold)
    kind = check.BY_NAME[name]
    found, delay, count = check.search(kind, None, None, (0.0186, 0.0186), None, None, None, runner)
    assert threshold <= found <= threshold + check.RESOLUTION_S and delay == REF and count == len(calls)
    # the reference run: the moving edge at the reference offset, or none
    assert calls[0] == (check.REFERENCE_S[kind.reference] if kind.reference else None)


@pytest.mark.parametrize("threshold, pattern", [
    (-50e-9, "passes at the bottom of the range"),
    (50e-9, "fails at the top of the range"),
])
def test_a_search_that_does_not_bracket_fails(threshold, pattern):
    runner, _ = stand_in(threshold)
    with pytest.raises(check.CheckError, match=pattern):
        check.search(check.BY_NAME["hold_rise"], None, None, (0.0186, 0.0186), None, None, None, runner)


def test_a_failing_reference_run_fails():
    runner, _ = stand_in(0.0, reference_ok=False)
    with pytest.raises(check.CheckError, match="reference run fails"):
        check.search(check.BY_NAME["setup_rise"], None, None, (0.0186, 0.0186), None, None, None, runner)


def test_a_reference_run_without_a_delay_fails():
    runner, _ = stand_in(0.0, delay=None)
    with pytest.raises(check.CheckError, match="gave no delay"):
        check.search(check.BY_NAME["setup_rise"], None, None, (0.0186, 0.0186), None, None, None, runner)


# the stimulus
def test_every_kind_stores_its_state_with_a_clock_edge():
    print("each lead-in releases RESET_B and then raises CLK with D at the stored value; the earlier edge of the "
          "point starts SETTLED_S after the last event, at either end of the range")
    wave = check.corners.waveform(check.CONFIG, ROOT)
    for kind in check.KINDS:
        for slews in ((0.0186, 0.0186), (2.5074, 0.0186), (0.0186, 2.5074)):
            least = check.least_of(kind, slews)
            for x in (None, least, 0.0, 6e-9):
                line = check.timeline(kind, wave, slews, x)
                assert line.start == {"CLK": 0, "D": kind.stored, "RESET_B": 0}
                assert line.events["RESET_B"][0] == (check.RELEASE_S, 1)
                assert line.events["CLK"][0] == (check.STORE_S, 1)
                falls = [] if kind.clock else [check.STORE_S + check.HIGH_S]
                assert [at for at, _ in line.events["CLK"][1:]] == falls
                last = max(at for events in line.events.values() for at, _ in events)
                first, _ = check.moving_window(kind, wave, slews, x, line)
                assert first == pytest.approx(last + check.SETTLED_S, abs=1e-15), (kind.name, slews, x)


def test_the_moving_edge_sits_at_the_offset():
    print("setup of rising D: the D source's 50 % point lies x before the clock's, and adds to D's level")
    wave = check.corners.waveform(check.CONFIG, ROOT)
    corner = check.corners.read(check.CONFIG, ROOT)[TYP]
    kind, x = check.BY_NAME["setup_rise"], 0.1e-9
    found, line = check.sources(kind, corner, wave, (0.0186, 0.0186), x)
    assert line.fixed_at == check.timeline(kind, wave, (0.0186, 0.0186), x).fixed_at
    fixed, moving = found["D"]
    half = [t for (t, v), (_, w) in zip(moving, moving[1:]) if v <= 0.6 < w or v == 0.6]
    assert half and half[0] == pytest.approx(line.fixed_at - x, abs=1e-14)
    clock = [t for t, v in found["CLK"][0] if v == 0.6]
    assert clock[-1] == pytest.approx(line.fixed_at, abs=1e-14)


# the Liberty
def test_table_value_reads_the_committed_point():
    assert check.table_value(LIB, check.BY_NAME["setup_rise"], 1, 1) == pytest.approx(
        float(LIB.read_text().split("timing_type : setup_rising;")[1].split('"')[5].split(",")[0]) * 1e-9)
    width = check.table_value(LIB, check.BY_NAME["width_clock_high"], 3, 1)
    assert 0 < width < 10e-9


@pytest.mark.parametrize("change, pattern", [
    (None, "cannot read"),
    (("timing_type : setup_rising;", "timing_type : setup_falling;"), "0 setup_rising timing groups"),
    (("pin (D)", "pin (DX)"), "0 pins D"),
    (('values ( \\\n            "0.', 'values ( \\\n            "x0.'), "cannot read|not a plain|number"),
])
def test_a_missing_or_garbled_liberty_fails(tmp_path, change, pattern):
    path = tmp_path / "flop.lib"
    if change is not None:
        path.write_text(LIB.read_text().replace(*change, 1))
    with pytest.raises(check.CheckError, match=pattern):
        check.table_value(path, check.BY_NAME["setup_rise"], 1, 1)


def test_an_unknown_corner_fails():
    with pytest.raises(check.CheckError, match="no corner nokit_corner"):
        check.point(check.BY_NAME["setup_rise"], "nokit_corner", 1, 1)


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(check.CheckError, match="no .subckt ma_dfrls_1"):
        check.ports_of(path)
    with pytest.raises(check.CheckError, match="cannot read"):
        check.ports_of(tmp_path / "missing.spice")


# the committed table against a second simulation of the extracted cell
NETLIST = ROOT / "build" / "extracted" / "ma_dfrls_1.spice"


def test_setup_of_rising_d_after_a_clocked_zero_agrees_with_the_liberty(tmp_path):
    print("setup of rising D at typ, both slews 0.0186 ns, after a clock edge stored the 0: bisected to 1 ps "
          "on the extracted cell against the committed table, within 5 % or 2 ps")
    needed, table, agrees, runs = check.point(check.BY_NAME["setup_rise"], TYP, 1, 1, LIB, NETLIST, tmp_path)
    print(f"needed {needed * 1e9:.4f} ns, Liberty {table * 1e9:.4f} ns, {runs} runs")
    assert agrees
