"""Race bench tests"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import benchenv, extracted, spice  # noqa: E402
import race  # noqa: E402

CDL = ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl"
LATE_CLOCK = ROOT / "tests" / "faults" / "race_slave_clock_late.patch"
FLOP = race.FLOPS["ma_dfrls_1"]
MODE = FLOP.modes[0]
VDD, VDDH, VTH = 1.2, 3.3, 0.58
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")


def cdl_netlist(tmp_path, text=None):
    """The CDL's subcircuit with every M device written as an instance of the kit's subcircuit."""
    text = CDL.read_text() if text is None else text
    lines = ["X" + line[1:] if line.startswith("M") else line for line in text.splitlines()]
    path = tmp_path / "cells.spice"
    path.write_text("* ma_dfrls_1 from its CDL\n" + "\n".join(lines) + "\n")
    return path


def environment(tmp_path, netlist):
    header = tmp_path / "header.spice"
    models = spice.models()
    header.write_text(f"* typ_1p20V_3p30V_25C\n.lib {models / 'cornerMOSlv.lib'} mos_tt\n"
                      f".lib {models / 'cornerMOShv.lib'} mos_tt\n.temp 25\n.param vdd=1.2\n.param vddh=3.3\n")
    return {"SIGNOFF_CORNER": "typ_1p20V_3p30V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
            "SIGNOFF_VDDH": "3.3", "SIGNOFF_TEMP": "25", "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path / "run")}


def synthetic(stored, offset_ps=-2000, q_dip=0.0, high_dip=0.0, gate_end=VDD, clock_low=0.0, data_shift=0.0):
    """Waveforms of one run: clki falls at FALL_S + 100 ps, the data gate rises from FALL_S + 300 ps.

    q_dip moves Q towards the other rail and high_dip pulls the slave's high node down, both at
    FALL_S + 400 ps."""
    times = numpy.arange(0, race.WINDOW_END_S + 1e-12, 10e-12)
    step = lambda at: (times >= at).astype(float)  # noqa: E731
    bump = (numpy.abs(times - (race.FALL_S + 400e-12)) < 5e-12).astype(float)
    rail = stored * VDDH
    q = rail + (q_dip if stored == 0 else -q_dip) * bump
    high = VDDH - high_dip * bump
    low = numpy.zeros_like(times)
    fall = race.FALL_S + 100e-12
    clock = VDD - (VDD - clock_low) * numpy.clip((times - fall) / 100e-12 + 0.5, 0, 1)
    gate = gate_end * numpy.clip((times - race.FALL_S - 300e-12) / 200e-12, 0, 1)
    middle = race.FALL_S + offset_ps * 1e-12 + data_shift
    share = numpy.clip((times - middle) / 20e-12 + 0.5, 0, 1)
    data = VDD * (stored + (1 - 2 * stored) * share)
    high_net, low_net = FLOP.slave[stored]
    waves = {
        "v(q)": q, "v(d)": data, "v(clk)": step(0), "v(xdut.clki)": clock,
        f"v(xdut.{high_net})": high, f"v(xdut.{low_net})": low,
        f"v(xdut.{FLOP.rising[stored]})": gate, f"v(xdut.{FLOP.rising[1 - stored]})": VDD - gate,
    }
    return times, waves


def judge(stored, **options):
    times, waves = synthetic(stored, **{key: value for key, value in options.items() if key != "offset_ps"},
                             offset_ps=options.get("offset_ps", -2000))
    return race.judge(times, waves, FLOP, MODE, stored, VDD, VDDH, VTH, options.get("offset_ps", -2000))


# the stimulus
def test_offsets_and_run_count_are_fixed():
    assert race.OFFSETS_PS == (-2000, -1500, -1000) + tuple(range(-800, 1001, 100)) + (1500, 2000)
    assert len(race.OFFSETS_PS) == 24 and 0 in race.OFFSETS_PS
    assert list(race.OFFSETS_PS) == sorted(set(race.OFFSETS_PS))
    assert race.CLOCK_SLEWS_NS == (2.5074, 0.0186) and race.DATA_SLEWS_NS == (0.0186,)
    found = race.groups("ma_dfrls_1")
    assert len(found) == 4 and {group.stored for group in found} == {0, 1}
    assert len(found) * len(race.OFFSETS_PS) == 96
    print(f"{len(found)} ngspice runs of {len(race.OFFSETS_PS)} offsets: {race.describe_offsets()}")


def test_edges_have_the_index_slews_and_cross_half_at_their_times():
    waveform = race.corners_waveform()
    for slew in (0.0186, 2.5074):
        points = race.data_points(waveform, slew, VDD, 1, -300)
        times = numpy.array([time for time, _ in points])
        volts = numpy.array([volts for _, volts in points])
        middle = race.crossing(times, volts, 0.5 * VDD, 0, falling=True)
        high = race.crossing(times, volts, 0.8 * VDD, 0, falling=True)
        low = race.crossing(times, volts, 0.2 * VDD, 0, falling=True)
        print(f"slew {slew} ns: 50 % at {middle * 1e9:.4f} ns, 80 to 20 % in {(low - high) * 1e9:.4f} ns")
        assert middle == pytest.approx(race.FALL_S - 300e-12, abs=1e-15)
        assert low - high == pytest.approx(slew * 1e-9, rel=1e-6)
    clock = race.clock_points(waveform, 2.5074, VDD)
    assert clock[-1][0] < race.WINDOW_END_S and clock[-1][1] == 0.0


def test_deck_loops_over_every_offset(tmp_path):
    cell = extracted.cell(cdl_netlist(tmp_path), "ma_dfrls_1")
    run = benchenv.Run("typ", "tt", VDD, VDDH, 25.0, tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path)
    group = race.groups("ma_dfrls_1")[0]
    text = race.deck(cell, group, run, race.corners_waveform())
    assert text.count("alter @vin_d[pwl]") == text.count(race.TRAN) == text.count("wrdata race_") == len(race.OFFSETS_PS)
    assert "vin_reset_b reset_b vss 1.2" in text
    assert "xdut q d clk reset_b vdd vddh vss ma_dfrls_1" in text


# the judgement, both stored values, just past each limit
@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("dip, disturbed", [(0.329, False), (0.331, True)], ids=["inside", "past"])
def test_q_leaving_its_rail(stored, dip, disturbed):
    result = judge(stored, q_dip=dip)
    print(f"stored {stored}, Q {dip} V off its rail: {result.reasons or 'undisturbed'}")
    assert result.disturbed is disturbed
    assert result.q_margin == pytest.approx(0.33 - dip)


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("dip, disturbed", [(1.64, False), (1.66, True)], ids=["inside", "past"])
def test_slave_flipping(stored, dip, disturbed):
    result = judge(stored, high_dip=dip)
    print(f"stored {stored}, slave node pulled {dip} V: {result.reasons or 'undisturbed'}")
    assert result.disturbed is disturbed
    assert result.slave_margin == pytest.approx(1.65 - dip)
    assert ("the slave flips" in result.reasons) is disturbed


@pytest.mark.parametrize("stored", [0, 1])
def test_race_margin_is_gate_moving_after_clock_below_threshold(stored):
    result = judge(stored)
    # clki passes 0.58 V 50 ps past its 50 % point 100 ps after FALL_S; the gate reaches 10 % 20 ps into its ramp
    assert result.clock_time == pytest.approx(100e-12 + (0.6 - 0.58) / 1.2 * 100e-12, abs=1e-14)
    assert result.gate_time == pytest.approx(320e-12, abs=1e-14)
    assert not result.disturbed


def test_flop_that_did_not_store_fails():
    times, waves = synthetic(1)
    waves["v(q)"] = numpy.zeros_like(times)
    with pytest.raises(race.RaceError, match="did not store 1"):
        race.judge(times, waves, FLOP, MODE, 1, VDD, VDDH, VTH, -2000)


def test_data_edge_at_the_wrong_time_fails():
    with pytest.raises(race.RaceError, match="crosses 50 %"):
        judge(1, data_shift=5e-12)


def test_master_that_never_takes_the_new_data_fails():
    with pytest.raises(race.RaceError, match="never took the new data"):
        judge(0, gate_end=0.9 * VDD * 0.99)


def test_clock_that_never_closes_the_stack_fails():
    with pytest.raises(race.RaceError, match="never falls below the hv threshold"):
        judge(1, clock_low=0.6)


def test_run_that_stops_early_fails():
    times, waves = synthetic(0)
    keep = times < race.WINDOW_END_S - 1e-9
    with pytest.raises(race.RaceError, match="before the window ends"):
        race.judge(times[keep], {name: values[keep] for name, values in waves.items()}, FLOP, MODE, 0, VDD, VDDH,
                   VTH, -2000)


# the least margin, unequal values in both orders
def result(offset, q_margin, race_margin):
    return race.Result(offset, False, 0.33 - q_margin, q_margin, 1.0, 0.0, race_margin)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_picks_the_smaller_either_way(order):
    found = [result(-100, 0.2, 150e-12), result(100, 0.1, 90e-12)]
    found = [found[k] for k in order]
    assert race.least(found, lambda item: item.q_margin).offset_ps == 100
    assert race.least(found, lambda item: item.race_margin).offset_ps == 100


def test_least_keeps_the_first_of_equal_ones():
    assert race.least([result(-100, 0.1, 1e-10), result(100, 0.1, 1e-10)], lambda item: item.q_margin).offset_ps == -100


def test_least_of_nothing_fails():
    with pytest.raises(race.RaceError, match="no run"):
        race.least([], lambda item: item.q_margin)


# the threshold
def test_threshold_is_where_the_current_reaches_its_target():
    volts = numpy.linspace(0, 1.2, 1201)
    currents = 1e-9 * numpy.exp(volts / 0.08)
    found = race.threshold(volts, currents)
    assert found == pytest.approx(0.08 * numpy.log(race.THRESHOLD_A / 1e-9), abs=2e-4)


@pytest.mark.parametrize("currents, message", [
    (numpy.full(11, 1e-6), "at or above"),
    (numpy.linspace(0, 1e-7, 11), "never reaches"),
], ids=["on-at-zero", "never-on"])
def test_threshold_that_cannot_be_read_fails(currents, message):
    with pytest.raises(race.RaceError, match=message):
        race.threshold(numpy.linspace(0, 1.2, 11), currents)


# waveform files, missing or garbled
HEADER = " time v(q) v(xdut.s)\n"


@pytest.mark.parametrize("text, message", [
    (None, "no waveform file"),
    ("", "empty"),
    (HEADER, "0 waveform rows"),
    (" time v(q)\n 0 0\n 1e-9 0\n", "no column v\\(xdut.s\\)"),
    (HEADER + " 0 0 3.3\n 1e-9 abc 3.3\n", "cannot read"),
    (HEADER + " 0 0 3.3\n 1e-9 0\n", "cannot read"),
    (HEADER + " 0 0 3.3\n 1e-9 nan 3.3\n", "cannot read"),
    (HEADER + " 1e-9 0 3.3\n 0 0 3.3\n", "goes backwards"),
], ids=["missing", "empty", "header-only", "missing-column", "garbled", "short-row", "not-finite", "backwards"])
def test_missing_or_garbled_measurement_fails(tmp_path, text, message):
    path = tmp_path / "race_0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(race.RaceError, match=message):
        race.read_waves(path, ["v(q)", "v(xdut.s)"])


def test_vector_named_twice_fails(tmp_path):
    print("a waveform file that names v(q) twice")
    path = tmp_path / "race_0.txt"
    path.write_text(" time v(q) v(q)\n 0 0 0\n 1e-9 0 0\n")
    with pytest.raises(race.RaceError, match="distinct vectors"):
        race.read_waves(path, ["v(q)"])


def test_sweep_scale_of_any_name_reads(tmp_path):
    path = tmp_path / "threshold.txt"
    path.write_text(" v-sweep -i(vdrain)\n 0 1e-12\n 0.1 2e-12\n")
    volts, columns = race.read_waves(path, ["-i(vdrain)"])
    print(f"v-sweep {list(volts)}, -i(vdrain) {list(columns['-i(vdrain)'])}")
    assert list(volts) == [0.0, 0.1] and list(columns["-i(vdrain)"]) == [1e-12, 2e-12]


# netlists
def test_netlist_without_the_cell_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt ma_lsdvf4_1 X A VDD VDDH VSS\nX0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    for key, value in environment(tmp_path, netlist).items():
        monkeypatch.setenv(key, value)
    assert race.main([]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "FAIL the netlist holds no ma_dfrls_1" in out
    assert not any(FIGURE_LINE.match(line) for line in out.splitlines())


def test_cell_that_the_bench_does_not_know_fails(tmp_path):
    cells = extracted.read(cdl_netlist(tmp_path))
    with pytest.raises(race.RaceError, match="not a flop that the race bench knows"):
        race.check_cell(cells, "nokit_dff")


def test_ports_in_another_order_are_connected_by_name(tmp_path):
    text = CDL.read_text().replace(".SUBCKT ma_dfrls_1 Q D CLK RESET_B VDD VDDH VSS",
                                   ".SUBCKT ma_dfrls_1 D CLK RESET_B Q VSS VDDH VDD")
    cell = race.check_cell(extracted.read(cdl_netlist(tmp_path, text)), "ma_dfrls_1")
    run = benchenv.Run("typ", "tt", VDD, VDDH, 25.0, tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path)
    deck = race.deck(cell, race.groups("ma_dfrls_1")[0], run, race.corners_waveform(), (0,))
    assert "xdut d clk reset_b q vss vddh vdd ma_dfrls_1" in deck


@pytest.mark.parametrize("old, new, message", [
    ("Q D CLK RESET_B VDD VDDH VSS", "Q D CLK RESET VDD VDDH VSS", "has the ports"),
    ("Q D CLK RESET_B VDD VDDH VSS", "Q D CLK RESET_B VDD VDDH VSS VSS2", "has the ports"),
], ids=["renamed", "extra"])
def test_wrong_ports_fail(tmp_path, old, new, message):
    text = CDL.read_text().replace(f".SUBCKT ma_dfrls_1 {old}", f".SUBCKT ma_dfrls_1 {new}")
    with pytest.raises(race.RaceError, match=message):
        race.check_cell(extracted.read(cdl_netlist(tmp_path, text)), "ma_dfrls_1")


def test_cell_without_a_probed_net_fails(tmp_path):
    text = re.sub(r"\bclki\b", "ck2", CDL.read_text())
    with pytest.raises(race.RaceError, match="has no net clki"):
        race.check_cell(extracted.read(cdl_netlist(tmp_path, text)), "ma_dfrls_1")


# whole bench with ngspice faked or real
@pytest.mark.parametrize("stdout, stderr, message", [
    ("", "Error: unknown subckt: xdut q d clk reset_b vdd vddh vss ma_dfrls_1", "ngspice reported"),
    ("", "", "no waveform file"),
], ids=["ngspice-error", "missing-measurement"])
def test_failed_runs_exit_non_zero(tmp_path, monkeypatch, capsys, stdout, stderr, message):
    print(f"a run that fails with {message!r}")

    def execute(deck_text, folder, deck_name="deck.cir", timeout=600, path=None):
        folder = Path(folder)
        if deck_name == "threshold.cir":
            volts = numpy.linspace(0, 1.2, 121)
            (folder / "threshold.txt").write_text(" v-sweep -i(vdrain)\n" + "".join(
                f" {v:.6g} {1e-9 * numpy.exp(v / 0.08):.6g}\n" for v in volts))
            return spice.Output(folder / deck_name, folder / "threshold.log", "", "")
        return spice.Output(folder / deck_name, folder / "race.log", stdout, stderr)

    for key, value in environment(tmp_path, cdl_netlist(tmp_path)).items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(race.spice, "execute", execute)
    assert race.main([]) == 1
    out = capsys.readouterr().out
    assert message in out and out.splitlines()[-1].startswith("FAIL")
    assert not any(FIGURE_LINE.match(line) for line in out.splitlines())


def test_real_runs_on_the_schematic(tmp_path, capsys):
    print("running two offsets of the race on the CDL of ma_dfrls_1 at tt, both stored values, fast CLK")
    env = environment(tmp_path, cdl_netlist(tmp_path))
    run = benchenv.read(env)
    cell = race.check_cell(extracted.read(run.netlist), "ma_dfrls_1")
    vth = race.measure_threshold(run)
    print(f"hv NMOS threshold {vth:.4f} V")
    assert 0.4 < vth < 0.8
    for stored in (0, 1):
        group = race.Group("ma_dfrls_1", MODE, stored, 0.0186, 0.0186)
        found = race.simulate(cell, group, run, race.corners_waveform(), vth, (-2000, 2000))
        for item in found:
            print(f"stored {stored}, D at {item.offset_ps:+d} ps: Q margin {item.q_margin:.4f} V, slave margin "
                  f"{item.slave_margin:.4f} V, race margin {item.race_margin * 1e12:.1f} ps")
            assert not item.disturbed and item.race_margin > 0
        # D after the master has opened reaches the data gate later than D before it
        assert found[1].gate_time > found[0].gate_time + 1e-9



def test_planted_race_is_counted_on_the_schematic(tmp_path):
    print("running the race on a copy of the CDL with race_slave_clock_late.patch at tt, fast CLK")
    tree = tmp_path / "tree"
    (tree / "cells" / "ma_dfrls_1").mkdir(parents=True)
    shutil.copy(CDL, tree / "cells" / "ma_dfrls_1")
    subprocess.run(["git", "apply", str(LATE_CLOCK)], cwd=tree, check=True)
    env = environment(tmp_path, cdl_netlist(tmp_path, (tree / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl").read_text()))
    run = benchenv.read(env)
    cell = race.check_cell(extracted.read(run.netlist), "ma_dfrls_1")
    vth = race.measure_threshold(run)
    runs = []
    for stored in (0, 1):
        group = race.Group("ma_dfrls_1", MODE, stored, 0.0186, 0.0186)
        for item in race.simulate(cell, group, run, race.corners_waveform(), vth, (-2000, -500, 0, 200, 500)):
            print(f"stored {stored}, D at {item.offset_ps:+d} ps: disturbed {item.disturbed}, race margin "
                  f"{item.race_margin * 1e12:.1f} ps, {item.reasons or 'undisturbed'}")
            runs.append(item)
    assert len(runs) == 10
    assert all(item.disturbed and item.race_margin < 0 for item in runs)

@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("at_ns, judged", [(6.2, False), (9.0, True)], ids=["before the store check", "before CLK falls"])
def test_a_dip_after_the_store_check_counts_even_before_clk_falls(stored, at_ns, judged):
    print(f"stored {stored}: Q dips by 2.5 V at {at_ns} ns and recovers")
    times, waves = synthetic(stored)
    dip = (numpy.abs(times - at_ns * 1e-9) < 50e-12).astype(float)
    waves["v(q)"] = waves["v(q)"] + (2.5 if stored == 0 else -2.5) * dip
    result = race.judge(times, waves, FLOP, MODE, stored, VDD, VDDH, VTH, -2000)
    assert result.disturbed == judged
