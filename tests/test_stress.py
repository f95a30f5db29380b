"""Device stress bench tests"""

import re
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import benchenv, extracted, spice  # noqa: E402
from malift.char.cells import CELLS, Cell  # noqa: E402
import stress  # noqa: E402
import stress_crosscheck as crosscheck  # noqa: E402

CORNER = stress.Supplies("corner", 1.2, 3.3)
RATING = stress.Supplies("rating", 1.32, 3.6)
LIMITS = {entry["figure"].split(".", 1)[1]: entry["max"]
          for entry in tomllib.loads((ROOT / "signoff" / "malift.limits.toml").read_text())["spec"]
          if entry["figure"].startswith("stress.")}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
EXTRACTED = ROOT / "build" / "extracted"


def mos(name, model, nets=("d", "g", "s", "b")):
    return extracted.Mos(name, tuple(nets), model, 1.0, 0.45, 1)


def waves(**columns):
    length = len(next(iter(columns.values())))
    return stress.Waves(numpy.arange(length) * 1e-9, {f"v({name})": numpy.array(values, dtype=float)
                                                       for name, values in columns.items()})


def peak(value, model="sg13_hv_nmos", supplies=CORNER, device="X1"):
    return stress.Peak(value, "ma_lsdvf4_1", device, model, ("d", "g", "s", "b"), ("d", "s"), 1e-9, supplies)


def both_runs(lv, hv):
    """Peaks of one lv and one hv device in each run, from {run name: value}."""
    found = []
    for supplies in (CORNER, RATING):
        found.append(peak(lv[supplies.name], "sg13_lv_nmos", supplies, "XL"))
        found.append(peak(hv[supplies.name], "sg13_hv_pmos", supplies, "XH"))
    return found


def printed(found, capsys):
    """The figures as signoff reads them from the bench's output."""
    stress.report(found)
    values = {}
    for line in capsys.readouterr().out.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            assert match[1] not in values, f"{match[1]} printed twice"
            values[match[1]] = float(match[2])
    return values


# pair and class maxima
@pytest.mark.parametrize("columns, pair, value, time", [
    ({"d": [0, 3.0, 0], "g": [0, 0.5, 0], "s": [0, 1.0, 0], "b": [0, 1.0, 0]}, ("d", "g"), 2.5, 1e-9),
    ({"d": [0, 0, 0], "g": [0, 0, 0.2], "s": [0, 0, 1.4], "b": [0, 0, -1.5]}, ("s", "b"), 2.9, 2e-9),
    ({"d": [0, 2.0, 2.0], "g": [0, 0, 0], "s": [0, 0, 0], "b": [0, 0, 0]}, ("d", "g"), 2.0, 1e-9),
], ids=["worst-pair-first", "worst-pair-last", "equal-values-keep-the-first"])
def test_device_peak_finds_the_worst_pair_and_time(columns, pair, value, time):
    print(f"device peak with the worst pair {pair}")
    found = stress.device_peak(mos("X1", "sg13_hv_nmos"), waves(**columns), lambda net: f"v({net})")
    assert found[0] == pytest.approx(value) and found[1] == pair and found[2] == pytest.approx(time)


def test_device_peak_takes_the_absolute_value():
    print("gate below source by 3.5 V")
    found = stress.device_peak(mos("X1", "sg13_hv_pmos"), waves(d=[0, 0], g=[0, -0.2], s=[3.3, 3.3], b=[3.3, 3.3]),
                               lambda net: f"v({net})")
    assert found[0] == pytest.approx(3.5) and found[1] == ("g", "s")


def test_device_net_missing_from_the_waveform_fails():
    print("device whose body net was not saved")
    with pytest.raises(stress.StressError, match="net b of terminal b is not in the waveform"):
        stress.device_peak(mos("X1", "sg13_lv_nmos"), waves(d=[0, 1], g=[0, 1], s=[0, 0]), lambda net: f"v({net})")


@pytest.mark.parametrize("order", ["worst-first", "worst-last"])
def test_worst_device_in_both_orders(order):
    print(f"three hv devices, {order}")
    peaks = [peak(3.41, device="XA"), peak(3.30, device="XB"), peak(3.52, device="XC")]
    if order == "worst-first":
        peaks.reverse()
    peaks += [peak(1.2, "sg13_lv_nmos", supplies) for supplies in (CORNER, RATING)]
    peaks += [peak(3.0, supplies=RATING)]
    found = stress.figures(peaks, [CORNER, RATING])
    assert found["hv_max_v"][0] == pytest.approx(3.52) and found["hv_max_v"][1].device == "XC"
    assert found["hv_max_over_vddh_pct"][0] == pytest.approx(3.52 / 3.3 * 100)


def test_equal_devices_keep_the_first():
    print("two hv devices of equal peak")
    peaks = [peak(3.3, device="XA"), peak(3.3, device="XB"), peak(1.2, "sg13_lv_nmos"),
             peak(1.3, "sg13_lv_nmos", RATING), peak(3.5, supplies=RATING)]
    assert stress.figures(peaks, [CORNER, RATING])["hv_max_over_vddh_pct"][1].device == "XA"


@pytest.mark.parametrize("runs", [(CORNER, RATING), (RATING, CORNER)], ids=["corner-first", "rating-first"])
def test_worst_run_in_both_orders(runs):
    print(f"runs in the order {[supplies.name for supplies in runs]}")
    # the rating run has the larger voltage, the corner run the larger share of its supply
    lv = {"corner": 1.26, "rating": 1.33}
    hv = {"corner": 3.40, "rating": 3.65}
    peaks = both_runs(lv, hv)
    if runs[0] is RATING:
        peaks.reverse()
    found = stress.figures(peaks, list(runs))
    assert found["lv_max_v"][0] == pytest.approx(1.33) and found["lv_max_v"][1].supplies == RATING
    assert found["hv_max_v"][0] == pytest.approx(3.65) and found["hv_max_v"][1].supplies == RATING
    assert found["lv_max_over_vdd_pct"][0] == pytest.approx(105.0) and found["lv_max_over_vdd_pct"][1].supplies == CORNER
    assert found["hv_max_over_vddh_pct"][0] == pytest.approx(340 / 3.3)
    assert found["hv_max_over_vddh_pct"][1].supplies == CORNER


def test_share_is_over_the_supply_of_its_own_run():
    print("rating run share over 1.32 V and 3.6 V")
    found = stress.figures(both_runs({"corner": 1.0, "rating": 1.386}, {"corner": 3.0, "rating": 3.744}),
                           [CORNER, RATING])
    assert found["lv_max_over_vdd_pct"][0] == pytest.approx(105.0)
    assert found["hv_max_over_vddh_pct"][0] == pytest.approx(104.0)


# figures against the locked rows, as signoff reads them
@pytest.mark.parametrize("name, lv, hv, value", [
    ("lv_max_over_vdd_pct", {"corner": 1.2 * 1.0501, "rating": 1.0}, {"corner": 3.0, "rating": 3.0}, 105.01),
    ("lv_max_over_vdd_pct", {"corner": 1.2 * 1.0499, "rating": 1.0}, {"corner": 3.0, "rating": 3.0}, 104.99),
    ("hv_max_over_vddh_pct", {"corner": 1.0, "rating": 1.0}, {"corner": 3.0, "rating": 3.6 * 1.0501}, 105.01),
    ("hv_max_over_vddh_pct", {"corner": 1.0, "rating": 1.0}, {"corner": 3.0, "rating": 3.6 * 1.0499}, 104.99),
    ("lv_max_v", {"corner": 1.0, "rating": 1.3901}, {"corner": 3.0, "rating": 3.0}, 1.3901),
    ("lv_max_v", {"corner": 1.0, "rating": 1.3899}, {"corner": 3.0, "rating": 3.0}, 1.3899),
    ("hv_max_v", {"corner": 1.0, "rating": 1.0}, {"corner": 3.0, "rating": 3.7801}, 3.7801),
    ("hv_max_v", {"corner": 1.0, "rating": 1.0}, {"corner": 3.0, "rating": 3.7799}, 3.7799),
])
def test_figure_just_past_and_within_its_limit(name, lv, hv, value, capsys):
    limit = LIMITS[name]
    print(f"{name} at {value} against the locked max {limit}")
    values = printed(stress.figures(both_runs(lv, hv), [CORNER, RATING]), capsys)
    assert set(values) == set(LIMITS)
    assert values[name] == pytest.approx(value, abs=1e-6)
    assert (values[name] > limit) == (value > limit)


def test_where_lines_are_not_figures(capsys):
    stress.report(stress.figures(both_runs({"corner": 1.2, "rating": 1.3}, {"corner": 3.3, "rating": 3.6}),
                                 [CORNER, RATING]))
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 8
    assert sorted(FIGURE_LINE.match(line)[1] for line in lines if FIGURE_LINE.match(line)) == sorted(LIMITS)


# missing classes and runs
@pytest.mark.parametrize("model, missing", [("sg13_lv_nmos", "sg13_hv"), ("sg13_hv_pmos", "sg13_lv")])
def test_missing_class_fails(model, missing):
    print(f"only {model} devices")
    peaks = [peak(1.0, model, supplies) for supplies in (CORNER, RATING)]
    with pytest.raises(stress.StressError, match=f"no {missing} device in any cell"):
        stress.figures(peaks, [CORNER, RATING])


def test_run_without_a_class_fails():
    print("the rating run lost its hv devices")
    peaks = [peak for peak in both_runs({"corner": 1.2, "rating": 1.3}, {"corner": 3.3, "rating": 3.6})
             if not (peak.supplies == RATING and peak.oxide == "hv")]
    with pytest.raises(stress.StressError, match="rating run .* has no sg13_hv device"):
        stress.figures(peaks, [CORNER, RATING])


def test_no_peaks_fails():
    with pytest.raises(stress.StressError, match="no sg13_lv device"):
        stress.figures([], [CORNER, RATING])


# waveform files
HEADER = " time            v(x)            v(xdut.p)      \n"


@pytest.mark.parametrize("text, message", [
    (None, "no waveform file, so the run is empty"),
    ("", "the waveform file is empty"),
    (HEADER, "0 waveform rows, so the run is empty"),
    (HEADER + " 0.0 0.0 1.2\n", "1 waveform rows, so the run is empty"),
    (" time v(x)\n 0 0\n 1e-9 1\n", r"no column v\(xdut.p\)"),
    (HEADER + " 0.0 0.0 1.2\n 1e-9 abc 1.2\n", "cannot read"),
    (HEADER + " 0.0 0.0 1.2\n 1e-9 0.0\n", "2 values for 3 columns"),
    (HEADER + " 0.0 0.0 1.2\n 1e-9 nan 1.2\n", "a value is not finite"),
    (HEADER + " 0.0 0.0 1.2\n 1e-9 0.0 inf\n", "a value is not finite"),
    (HEADER + " 1e-9 0.0 1.2\n 0.0 0.0 1.2\n", "time goes backwards"),
    (" v(x) time v(xdut.p)\n 0 0 0\n 1 1 1\n", "is not time and distinct vectors"),
], ids=["missing-file", "empty-file", "header-only", "one-row", "missing-column", "garbled", "short-row",
        "nan", "inf", "backwards", "no-time"])
def test_bad_waveforms_fail(tmp_path, text, message):
    print(f"waveform file: {message}")
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(stress.StressError, match=message):
        stress.read_waves(path, ["v(x)", "v(xdut.p)"])


def test_good_waveform_reads(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(HEADER + " 0.0 0.0 1.2\n 1e-9 3.3 0.9\n")
    found = stress.read_waves(path, ["v(x)", "v(xdut.p)"])
    assert list(found.times) == [0.0, 1e-9] and list(found.columns["v(x)"]) == [0.0, 3.3]


# stimulus and deck
def test_steps_of_the_converter():
    print("stimulus of ma_lsdvf4_1")
    found = stress.steps(CELLS["ma_lsdvf4_1"])
    assert [step.levels["A"] for step in found] == [0, 1, 0, 1, 0]
    assert [step.slew_ns for step in found] == [None] + [stress.SLEWS_NS[0]] * 2 + [stress.SLEWS_NS[1]] * 2
    assert stress.describe_step(found, 1) == "A rises at 18.6 ps"
    assert stress.describe_step(found, 4) == "A falls at 2507.4 ps"


def test_steps_hold_the_side_input():
    print("stimulus of a two-input AND from the table")
    cell = Cell(name="and2", inputs={"A": "VDD", "B": "VDD"}, outputs={"X": ("VDDH", "A&B")})
    levels = [(step.levels["A"], step.levels["B"]) for step in stress.steps(cell)]
    # per slew: B high, then A rises and falls; A high, then B rises and falls
    assert levels[:6] == [(0, 0), (0, 1), (1, 1), (0, 1), (1, 0), (1, 1)]


def test_tap_has_no_stimulus():
    with pytest.raises(stress.StressError, match="ma_tapdh has no inputs or outputs"):
        stress.steps(CELLS["ma_tapdh"])


def test_deck_saves_every_net_and_drives_the_rating():
    print("deck of ma_lsdvf4_1 at the rating")
    cell = extracted.cell(EXTRACTED / "ma_lsdvf4_1.spice", "ma_lsdvf4_1")
    table = CELLS["ma_lsdvf4_1"]
    text = stress.deck(cell, table, stress.steps(table), RATING, "typ", "header.spice", "cells.spice")
    assert text.startswith("* stress of ma_lsdvf4_1 at typ, rating run")
    assert "vsupply_vdd vdd vss 1.32" in text and "vsupply_vddh vddh vss 3.6" in text
    assert "xdut x a vdd vddh vss ma_lsdvf4_1" in text
    assert "vin_a a vss pwl(0 0 4e-08 0 4.0031e-08 1.32 8e-08 1.32 8.0031e-08 0 " in text
    saved = re.search(r"^wrdata waves.txt (.*)$", text, re.MULTILINE)[1].split()
    assert saved[:5] == ["v(x)", "v(a)", "v(vdd)", "v(vddh)", "v(vss)"]
    assert sorted(saved[5:]) == ["v(xdut.an)", "v(xdut.out)", "v(xdut.p)", "v(xdut.q)", "v(xdut.xi)"]
    held = text.split(f"wrdata waves.txt")[1]
    assert "alter @vin_a[pwl] = [ 0 0 1e-09 0 ]\ntran 10p 1e-09\nwrdata held_0.txt" in held
    assert "alter @vin_a[pwl] = [ 0 1.32 1e-09 1.32 ]\ntran 10p 1e-09\nwrdata held_1.txt" in held


def test_states_are_listed_once():
    found = stress.states(stress.steps(CELLS["ma_lsdvf4_1"]))
    assert found == [{"A": 0}, {"A": 1}]
    assert stress.describe_state(found[1]) == "A high"


@pytest.mark.parametrize("x, drift, message", [
    ([3.3, 3.3], 0.0, None),
    ([3.3, 3.3099], 0.0099, None),
    ([3.3, 3.3101], None, "moves 10.1 mV while A high is held"),
    ([2.96, 2.96], None, "does not follow its function"),
], ids=["flat", "just-within", "just-past", "wrong-level"])
def test_held_state(x, drift, message):
    print(f"held A high with X at {x}")
    found = stress.Waves(numpy.array([0.0, 1e-9]), {"v(a)": numpy.array([1.2, 1.2]), "v(x)": numpy.array(x)})
    if message is None:
        assert stress.hold(CELLS["ma_lsdvf4_1"], {"A": 1}, found, CORNER, "test") == pytest.approx(drift)
    else:
        with pytest.raises(stress.StressError, match=message):
            stress.hold(CELLS["ma_lsdvf4_1"], {"A": 1}, found, CORNER, "test")


def test_deck_refuses_ports_the_table_does_not_name():
    cell = extracted.Cell("ma_lsdvf4_1", ["X", "A", "VDD", "VSS"])
    table = CELLS["ma_lsdvf4_1"]
    with pytest.raises(stress.StressError, match="the cell table names"):
        stress.deck(cell, table, stress.steps(table), CORNER, "typ", "header.spice", "cells.spice")


def settled_waves(a_levels, x_levels, drift=0.0):
    """Samples at the ends of each state of ma_lsdvf4_1, with x moving by drift in the last one."""
    times, a, x = [], [], []
    for k, (level, out) in enumerate(zip(a_levels, x_levels)):
        end = (k + 1) * stress.STEP_S
        times += [end - stress.SETTLE_WINDOW_S, end]
        a += [level, level]
        x += [out, out + (drift if k == len(a_levels) - 1 else 0.0)]
    return stress.Waves(numpy.array(times), {"v(a)": numpy.array(a), "v(x)": numpy.array(x)})


@pytest.mark.parametrize("drift, ok", [(0.0099, True), (0.0101, False)])
def test_settling_just_within_and_past(drift, ok):
    print(f"drift of {drift * 1e3} mV in the last window")
    table = CELLS["ma_lsdvf4_1"]
    found = settled_waves([0, 1.2, 0, 1.2, 0], [0, 3.3, 0, 3.3, 0], drift)
    if ok:
        assert stress.settle(table, stress.steps(table), found, CORNER, "test") == pytest.approx(drift)
    else:
        with pytest.raises(stress.StressError, match="has not settled"):
            stress.settle(table, stress.steps(table), found, CORNER, "test")


@pytest.mark.parametrize("x_levels", [[0, 3.3, 3.3, 3.3, 0], [0, 2.96, 0, 3.3, 0]], ids=["stuck", "short"])
def test_output_that_does_not_follow_fails(x_levels):
    table = CELLS["ma_lsdvf4_1"]
    with pytest.raises(stress.StressError, match="does not follow its function"):
        stress.settle(table, stress.steps(table), settled_waves([0, 1.2, 0, 1.2, 0], x_levels), CORNER, "test")


def test_output_within_its_share_passes():
    table = CELLS["ma_lsdvf4_1"]
    stress.settle(table, stress.steps(table), settled_waves([0, 1.2, 0, 1.2, 0], [0.32, 2.98, 0, 3.3, 0]),
                  CORNER, "test")


def test_header_of_another_process_fails():
    run = benchenv.Run("typ", "tt", 1.2, 3.3, 25.0, None, None, None)
    with pytest.raises(benchenv.BenchEnvError, match="header sets MOS sections"):
        benchenv.check_header(".lib /x/cornerMOSlv.lib mos_ss\n.lib /x/cornerMOShv.lib mos_ss\n.temp 25\n", run)
    with pytest.raises(benchenv.BenchEnvError, match="header sets .temp"):
        benchenv.check_header(".lib /x/cornerMOSlv.lib mos_tt\n.lib /x/cornerMOShv.lib mos_tt\n.temp 125\n", run)


# whole bench with ngspice faked or real
def environment(tmp_path, netlist):
    header = tmp_path / "header.spice"
    models = spice.models()
    header.write_text(f"* typ_1p20V_3p30V_25C\n.lib {models / 'cornerMOSlv.lib'} mos_tt\n"
                      f".lib {models / 'cornerMOShv.lib'} mos_tt\n.temp 25\n.param vdd=1.2\n.param vddh=3.3\n")
    return {"SIGNOFF_CORNER": "typ_1p20V_3p30V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
            "SIGNOFF_VDDH": "3.3", "SIGNOFF_TEMP": "25", "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path / "run")}


def both_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((EXTRACTED / "ma_lsdvf4_1.spice").read_text() + (EXTRACTED / "ma_tapdh.spice").read_text())
    return netlist


@pytest.mark.parametrize("stdout, stderr, waves, message", [
    ("", "Error: unknown subckt: xdut x a vdd vddh vss ma_lsdvf4_1", None, "ngspice reported"),
    ("No. of Data Rows : 0", "", "", "the waveform file is empty"),
    ("", "", " time v(x)\n 0 0\n 1e-9 0\n", "no column"),
], ids=["ngspice-error", "empty-run", "missing-column"])
def test_failed_runs_exit_non_zero(tmp_path, monkeypatch, capsys, stdout, stderr, waves, message):
    print(f"a run that fails with {message!r}")

    def execute(deck_text, folder, deck_name="deck.cir", timeout=600, path=None):
        folder = Path(folder)
        if waves is not None:
            (folder / stress.WAVES).write_text(waves)
        return spice.Output(folder / deck_name, folder / "stress.log", stdout, stderr)

    for key, value in environment(tmp_path, both_cells(tmp_path)).items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(stress.spice, "execute", execute)
    assert stress.main() == 1
    out = capsys.readouterr().out
    assert message in out and not any(FIGURE_LINE.match(line) for line in out.splitlines())


def test_netlist_without_devices_fails(tmp_path, monkeypatch, capsys):
    for key, value in environment(tmp_path, EXTRACTED / "ma_tapdh.spice").items():
        monkeypatch.setenv(key, value)
    assert stress.main() == 1
    out = capsys.readouterr().out
    assert "ma_tapdh: no MOS device, so no transient" in out and "every run is empty" in out


def test_real_bench_on_the_extracted_cells(tmp_path, monkeypatch, capsys):
    print("running the stress bench on the extracted ma_lsdvf4_1 and ma_tapdh at tt")
    for key, value in environment(tmp_path, both_cells(tmp_path)).items():
        monkeypatch.setenv(key, value)
    code = stress.main()
    out = capsys.readouterr().out
    with capsys.disabled():
        print(out)
    assert code == 0
    values = {match[1]: float(match[2]) for match in map(FIGURE_LINE.match, out.splitlines()) if match}
    assert sorted(values) == sorted(LIMITS)
    assert "ma_tapdh: no MOS device, so no transient" in out
    # settled stress is the supply itself, and the transient adds less than 10 %
    assert 1.32 <= values["lv_max_v"] <= 1.1 * 1.32 and 3.6 <= values["hv_max_v"] <= 1.1 * 3.6
    assert 100 <= values["lv_max_over_vdd_pct"] <= 110 and 100 <= values["hv_max_over_vddh_pct"] <= 110


# cross-check comparison
def crosscheck_peak(value=3.5244, supplies=CORNER, part=("edges", 1), model="sg13_hv_pmos"):
    return stress.Peak(value, "ma_lsdvf4_1", "X9", model, ("VDDH", "xi", "out", "VDDH"), ("d", "g"), 40.441e-9,
                       supplies, part)


def test_crosscheck_agrees_with_itself():
    print("bench and meas equal")
    lines, misses = crosscheck.compare(crosscheck_peak(), 3.5244, 1, 3.3)
    assert misses == 0 and len(lines) == 5


@pytest.mark.parametrize("meas, misses", [(3.5263, 0), (3.5265, 1), (3.5225, 0), (3.5223, 1)])
def test_crosscheck_value_tolerance_both_sides(meas, misses):
    print(f"meas {meas} V against the bench's 3.5244 V")
    assert crosscheck.compare(crosscheck_peak(), meas, 1, 3.3)[1] == misses


def test_crosscheck_catches_a_factor_of_two():
    print("bench reports twice the voltage")
    assert crosscheck.compare(crosscheck_peak(2 * 3.5244), 3.5244, 1, 3.3)[1] == 3


@pytest.mark.parametrize("part", [("edges", 2), ("held", 1)], ids=["other-edge", "held-state"])
def test_crosscheck_catches_a_swapped_edge(part):
    print(f"bench puts the worst value in {part}, meas after A rises")
    assert crosscheck.compare(crosscheck_peak(part=part), 3.5244, 1, 3.3)[1] == 1


def test_crosscheck_catches_the_wrong_supply():
    print("hv device normalised to VDD")
    peak = crosscheck_peak(model="sg13_lv_pmos")
    assert crosscheck.compare(peak, 3.5244, 1, 3.3)[1] == 2


@pytest.mark.parametrize("settled, misses", [(3.33, 0), (3.334, 1), (3.27, 0), (3.266, 1)])
def test_crosscheck_settled_value_both_sides(settled, misses):
    print(f"settled {settled} V against VDDH 3.3 V by hand")
    assert crosscheck.compare(crosscheck_peak(), 3.5244, 1, settled)[1] == misses


@pytest.mark.parametrize("value, misses", [(3.3 * 1.0999, 0), (3.3 * 1.1001, 1), (3.3 * 0.9901, 0), (3.3 * 0.9899, 1)])
def test_crosscheck_excess_both_sides(value, misses):
    print(f"bench and meas at {value / 3.3:.4f} of VDDH")
    assert crosscheck.compare(crosscheck_peak(value), value, 1, 3.3)[1] == misses


@pytest.mark.parametrize("up, down, window", [
    ((1.0, 3.5, 1.0, 1.0, 1.0), (0.0, 0.0, -0.5, 0.0, 0.0), 1),
    ((1.0, 1.0, 1.0, 1.0, 1.0), (0.0, 0.0, 0.0, 0.0, -3.6), 4),
    ((3.6, 1.0, 1.0, 1.0, 1.0), (0.0, 0.0, 0.0, 0.0, -1.0), 0),
], ids=["rise", "last-fall-below", "start"])
def test_crosscheck_window_of_the_largest_difference(up, down, window):
    print(f"largest difference in window {window}")
    values = {"hv_up": max(up), "hv_down": min(down)}
    for k in range(5):
        values[f"hv_up{k}"], values[f"hv_down{k}"] = up[k], down[k]
    assert crosscheck.largest(values, "hv") == (pytest.approx(max(max(up), -min(down))), window)


def held_peak(value=1.5028):
    return stress.Peak(value, "ma_lsdvf4_1", "X0", "sg13_lv_nmos", ("p", "VDD", "an", "VSS"), ("d", "b"), 0.0,
                       stress.Supplies("corner", 1.08, 3.6), ("held", 0))


@pytest.mark.parametrize("peak, operating, held, misses", [
    (1.5028, 1.5028, [0.762, 0.796, 0.845, 0.896, 0.956], 0),
    (1.5028, 1.5049, [0.762, 0.796, 0.845, 0.896, 0.956], 1),
    (1.5028, 1.5028, [0.762, 0.796, 0.845, 0.800, 0.956], 1),
    (1.080, 1.080, [1.080, 1.080, 1.080, 1.080, 1.080], 0),
    (1.5028, 1.5028, [0.762, 0.796, 0.845, 0.896, 1.5049], 1),
], ids=["agrees", "op-differs", "falling", "clamped", "above-op"])
def test_crosscheck_long_hold(peak, operating, held, misses):
    print(f"op {operating} V, hold {held}")
    assert crosscheck.compare_hold(held_peak(peak), operating, held)[1] == misses


# the flip-flop's own sequence
FLOP = stress.FLOPS["ma_dfrls_1"]
FLOP_CDL = ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl"


def flop_netlist(tmp_path):
    """The CDL of ma_dfrls_1 with each device as a kit subcircuit call, as extraction writes it."""
    lines = [f"X{line}" if line.startswith("M") else line
             for line in FLOP_CDL.read_text().splitlines() if not line.startswith("*")]
    path = tmp_path / "ma_dfrls_1.spice"
    path.write_text("* ma_dfrls_1 from its CDL\n" + "\n".join(lines) + "\n")
    return path


def test_flop_steps_write_both_values_and_reset_in_both_clock_phases():
    print("stimulus of ma_dfrls_1")
    found = stress.steps(FLOP)
    assert len(found) == 1 + 2 * (len(FLOP.sequence) - 1)
    assert [step.slew_ns for step in found[1:]] == [stress.SLEWS_NS[0]] * 20 + [stress.SLEWS_NS[1]] * 20
    pairs = [(stress.describe_step(found, k), found[k].outputs["Q"], found[k].levels["CLK"]) for k in range(1, 21)]
    assert ("CLK rises at 18.6 ps", 1, 1) in pairs and ("CLK rises at 18.6 ps", 0, 1) in pairs
    assert ("RESET_B falls at 18.6 ps", 0, 1) in pairs and ("RESET_B falls at 18.6 ps", 0, 0) in pairs
    # a reset in each clock phase comes from Q high
    for k in range(1, len(found)):
        if found[k].levels["RESET_B"] < found[k - 1].levels["RESET_B"]:
            assert found[k - 1].outputs["Q"] == 1 and found[k].outputs["Q"] == 0


def test_flop_steps_move_d_to_the_stored_value_with_clk_low():
    print("D moving to the value that Q holds while CLK is low, which couples the stack of the high slave node")
    found = stress.steps(FLOP)
    stored = set()
    for k in range(1, len(found)):
        before, after = found[k - 1], found[k]
        if (before.levels["D"] != after.levels["D"] and after.levels["CLK"] == 0
                and after.levels["D"] == after.outputs["Q"] == before.outputs["Q"]):
            stored.add((after.outputs["Q"], after.slew_ns))
    assert stored == {(q, slew) for q in (0, 1) for slew in stress.SLEWS_NS}


@pytest.mark.parametrize("sequence, message", [
    (FLOP.sequence[:-1], "does not end in its first state"),
    (FLOP.sequence[:2] + (stress.flop_state(1, 1, 1, 1),) + FLOP.sequence[3:], "changes 2 inputs"),
], ids=["open", "two-inputs"])
def test_flop_sequence_that_cannot_repeat_or_moves_two_inputs_fails(sequence, message):
    import dataclasses
    with pytest.raises(stress.StressError, match=message):
        stress.steps(dataclasses.replace(FLOP, sequence=sequence))


def flop_waves(q_levels, drift=0.0):
    """Samples at the ends of each flop state, with Q at the given levels and moving by drift in the last one."""
    stimulus = stress.steps(FLOP)
    times, q = [], []
    for k, level in enumerate(q_levels):
        end = (k + 1) * stress.STEP_S
        times += [end - stress.SETTLE_WINDOW_S, end]
        q += [level, level + (drift if k == len(q_levels) - 1 else 0.0)]
    columns = {"v(q)": numpy.array(q)}
    for pin in FLOP.inputs:
        columns[f"v({pin.lower()})"] = numpy.array([step.levels[pin] * 1.2 for step in stimulus for _ in (0, 1)])
    return stress.Waves(numpy.array(times), columns), stimulus


def test_flop_following_its_sequence_settles():
    stimulus = stress.steps(FLOP)
    found, _ = flop_waves([3.3 * step.outputs["Q"] for step in stimulus], 0.0099)
    assert stress.settle(FLOP, stimulus, found, CORNER, "test") == pytest.approx(0.0099)


@pytest.mark.parametrize("k, level", [(4, 0.0), (13, 3.3), (13, 0.34)], ids=["write-lost", "reset-lost", "reset-short"])
def test_flop_off_its_sequence_fails(k, level):
    stimulus = stress.steps(FLOP)
    levels = [3.3 * step.outputs["Q"] for step in stimulus]
    print(f"Q at {level} V after {stress.describe_step(stimulus, k)}, expected {levels[k]} V")
    levels[k] = level
    found, _ = flop_waves(levels)
    with pytest.raises(stress.StressError, match="does not follow its function"):
        stress.settle(FLOP, stimulus, found, CORNER, "test")


def test_flop_holds_only_states_that_its_inputs_fix():
    held = stress.held_states(FLOP, stress.steps(FLOP))
    assert len(held) == 4 and all(levels["RESET_B"] == 0 and outputs == {"Q": 0} for levels, outputs in held)


@pytest.mark.parametrize("q, message", [([0.0, 0.0], None), ([3.3, 3.3], "does not follow")], ids=["low", "high"])
def test_flop_held_in_reset(q, message):
    found = stress.Waves(numpy.array([0.0, 1e-9]), {"v(q)": numpy.array(q)})
    levels, outputs = FLOP.held[0]
    if message is None:
        assert stress.hold(FLOP, levels, found, CORNER, "test", outputs) == 0.0
    else:
        with pytest.raises(stress.StressError, match=message):
            stress.hold(FLOP, levels, found, CORNER, "test", outputs)


def test_flop_deck_holds_the_reset_states(tmp_path):
    cell = extracted.cell(flop_netlist(tmp_path), "ma_dfrls_1")
    text = stress.deck(cell, FLOP, stress.steps(FLOP), CORNER, "typ", "header.spice", "cells.spice")
    assert "xdut q d clk reset_b vdd vddh vss ma_dfrls_1" in text
    assert text.count("from its operating point") == 4 and "wrdata held_3.txt" in text
    assert "vin_clk clk vss pwl(0 0 1.2e-07 0 1.20031e-07 1.2 " in text
    saved = re.search(r"^wrdata waves.txt (.*)$", text, re.MULTILINE)[1].split()
    assert {"v(xdut.s)", "v(xdut.sb)", "v(xdut.w1)", "v(xdut.clki)"} <= set(saved)


@pytest.mark.parametrize("missing", ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"])
def test_flop_run_without_a_device_class_fails(missing):
    peaks = [peak(1.0, model, device=f"X{k}") for k, model in enumerate(FLOP.models) if model != missing]
    with pytest.raises(stress.StressError, match=f"no {missing} device"):
        stress.check_models(FLOP, peaks, "ma_dfrls_1, corner run")


def test_flop_run_with_every_device_class_passes():
    stress.check_models(FLOP, [peak(1.0, model) for model in reversed(FLOP.models)], "ma_dfrls_1, corner run")


def test_cell_without_a_table_fails():
    with pytest.raises(stress.StressError, match="ma_nothing holds MOS devices"):
        stress.table_of("ma_nothing")


def test_flop_missing_a_class_in_the_netlist_fails_the_bench(tmp_path, monkeypatch, capsys):
    print("ma_dfrls_1 whose extracted netlist lost its lv PMOS")
    path = flop_netlist(tmp_path)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "sg13_lv_pmos" not in line))

    def simulate(cell, run, supplies):
        return [stress.Peak(1.0, cell.name, device.name, device.model, device.nets, ("d", "s"), 0.0, supplies)
                for device in cell.devices], 0.0, 41, 4

    for key, value in environment(tmp_path, path).items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(stress, "simulate", simulate)
    assert stress.main() == 1
    assert "no sg13_lv_pmos device, so the run misses a device class" in capsys.readouterr().out


def test_real_bench_on_the_flop_schematic(tmp_path, monkeypatch, capsys):
    print("running the stress bench on a netlist of the ma_dfrls_1 CDL at tt")
    for key, value in environment(tmp_path, flop_netlist(tmp_path)).items():
        monkeypatch.setenv(key, value)
    code = stress.main()
    out = capsys.readouterr().out
    with capsys.disabled():
        print(out)
    assert code == 0
    values = {match[1]: float(match[2]) for match in map(FIGURE_LINE.match, out.splitlines()) if match}
    assert sorted(values) == sorted(LIMITS)
    assert out.count("41 input states settled and 4 held") == 2
    # settled stress is the supply itself
    assert values["lv_max_v"] >= 1.32 and values["hv_max_v"] >= 3.6
