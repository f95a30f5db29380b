"""ma_sdfrls_1 down-shifter sizing tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sdfrls_sizing as sizing  # noqa: E402

VDD, VDDH = 1.08, 3.6
HALF = sizing.flop.EDGE_TIME / 2
Q_DELAY = 1e-9
FAST = {name: 0.5e-9 for name, *_ in sizing.JUDGED}
LIBERTY = """library (test) {
  capacitive_load_unit (1,pf);
  nom_voltage : %(vdd)s;
  cell (sg13g2_sdfrbp_1) {
    pin (SCD) {
      direction : input;
      capacitance : %(capacitance)s;
      rise_capacitance : %(rise)s;
      rise_capacitance_range (0.0020, %(rise_top)s);
      fall_capacitance : 0.0026;
      fall_capacitance_range (0.0020, 0.0028);
    }
  }
}
"""


def liberty_text(vdd="1.08", capacitance="0.0027", rise="0.0027", rise_top="0.0030"):
    return LIBERTY % {"vdd": vdd, "capacitance": capacitance, "rise": rise, "rise_top": rise_top}


def measured(vdd_share=1e-4, missing=None):
    found = {"i_ref": -1e-4, "sl_max": VDD, "sl_min": -0.01, "slb_max": VDD, "slb_min": -0.02}
    for name, _ in sizing.flop.static_windows(sizing.JUDGED):
        found[f"i_{name}"] = -1e-4 * 1e-4
        found[f"idd_{name}"] = -vdd_share * 1e-4
    found.pop(missing, None)
    return found


def piecewise(points, times):
    """A waveform through points, sampled at times."""
    values = []
    for time in times:
        before = [point for point in points if point[0] <= time][-1]
        after = next((point for point in points if point[0] > time), None)
        if after is None:
            values.append(before[1])
        else:
            share = (time - before[0]) / (after[0] - before[0])
            values.append(before[1] + share * (after[1] - before[1]))
    return values


def wave(so_delays=None, skip=None, still=None, glitch=None, so_start=0.0, q_delays=None):
    """Q and SO of a run: Q passes its 50 % point 1 ns (or q_delays) after each input edge, SO its 10 % or
    90 % point the given delays later.

    skip names an edge at which Q and SO stay put, still one at which only SO does,
    and glitch a (time, value) point of SO."""
    delays = {**FAST, **(so_delays or {})}
    q_points, so_points = [(0.0, 0.0)], [(0.0, so_start)]
    q_level = so_level = 0.0
    for name, time, after, _, _ in sizing.JUDGED:
        if name == skip:
            continue
        half = time + HALF + (q_delays or {}).get(name, Q_DELAY)
        q_new = VDDH if after else 0.0
        q_points += [(half - 1e-12, q_level), (half, VDDH / 2), (half + 1e-12, q_new)]
        q_level = q_new
        if name == still:
            continue
        so_new = VDD if after else 0.0
        cross = (1 - sizing.LEVEL_SHARE) * VDD if after else sizing.LEVEL_SHARE * VDD
        so_points += [(half + delays[name] - 1e-12, so_level), (half + delays[name], cross),
                      (half + delays[name] + 1e-12, so_new)]
        so_level = so_new
    if glitch is not None:
        so_points.append(glitch)
        so_points.sort()
    times = sorted({0.0, sizing.STOP, *(point[0] for point in q_points + so_points),
                    *(time for _, time, *_ in sizing.JUDGED)})
    return times, piecewise(q_points, times), piecewise(so_points, times)


def judge(values=None, waveform=None):
    times, q, so = waveform or wave()
    return sizing.judge(values or measured(), times, q, so, VDD, VDDH)


# verdict of one run
def test_run_with_fast_edges_passes():
    found = judge()
    print(found["notes"], found["so_delays"])
    assert found["passed"] and not found["notes"]
    assert found["so_rise"] == found["so_fall"] == pytest.approx(0.5e-9, rel=1e-3)
    assert found["excursion"] == pytest.approx(0.02)


@pytest.mark.parametrize("name, kind", [
    ("data_rise", "so_rise"), ("scan_rise", "so_rise"), ("data_rise_again", "so_rise"),
    ("data_fall", "so_fall"), ("scan_fall", "so_fall"), ("reset", "so_fall"),
])
@pytest.mark.parametrize("delay, passed", [(9.99e-9, True), (10.01e-9, False)], ids=["inside", "past"])
def test_each_edge_of_so_just_inside_and_past_its_deadline(name, kind, delay, passed):
    print(f"SO {delay * 1e9:.2f} ns after Q at {name}")
    found = judge(waveform=wave({name: delay}))
    assert found["passed"] is passed
    assert found[kind] == pytest.approx(delay, rel=1e-3)


def test_so_leading_q_is_timed_negative():
    found = judge(waveform=wave({"scan_rise": -0.3e-9}))
    assert found["passed"] and found["so_delays"]["scan_rise"] == pytest.approx(-0.3e-9, rel=1e-3)


@pytest.mark.parametrize("order", ["first", "last"])
def test_slowest_so_edge_of_a_kind_in_both_orders(order):
    slow = "data_rise" if order == "first" else "data_rise_again"
    found = judge(waveform=wave({slow: 4e-9, "scan_rise": 2e-9}))
    assert found["so_rise"] == pytest.approx(4e-9, rel=1e-3)


@pytest.mark.parametrize("still, kind", [("data_rise", "so_rise"), ("scan_fall", "so_fall"), ("reset", "so_fall")])
def test_so_that_does_not_follow_q_fails(still, kind):
    found = judge(waveform=wave(still=still))
    print(found["notes"])
    assert not found["passed"] and found[kind] is None


def test_q_that_does_not_move_fails_and_leaves_so_untimed():
    found = judge(waveform=wave(skip="scan_rise"))
    print(found["notes"])
    assert not found["passed"] and found["so_rise"] is None
    assert any("50 %" in note for note in found["notes"])


@pytest.mark.parametrize("glitch", [(30e-9, 0.5), (100e-9, 0.2), (241e-9, 0.2)],
                         ids=["high-dips", "low-rises", "after-the-last-edge"])
def test_so_leaving_its_level_fails(glitch):
    found = judge(waveform=wave(glitch=glitch))
    assert not found["passed"] and any("SO leaves" in note for note in found["notes"])


def test_so_just_within_its_level_passes():
    assert judge(waveform=wave(glitch=(30e-9, 0.9 * VDD + 1e-6)))["passed"]


def test_so_high_before_the_start_fails():
    found = judge(waveform=wave(so_start=VDD))
    assert not found["passed"]


@pytest.mark.parametrize("share, passed", [(0.0099, True), (0.0101, False)], ids=["inside", "past"])
def test_vdd_static_share_just_inside_and_past(share, passed):
    found = judge(measured(share))
    assert found["passed"] is passed and found["vdd_share"] == pytest.approx(share)


@pytest.mark.parametrize("order", ["first", "last"])
def test_largest_vdd_static_share_in_both_orders(order):
    windows = [name for name, _ in sizing.flop.static_windows(sizing.JUDGED)]
    loud = windows[0] if order == "first" else windows[-1]
    values = measured(0.001)
    values[f"idd_{loud}"] = -0.02 * 1e-4
    found = judge(values)
    assert found["vdd_share"] == pytest.approx(0.02) and not found["passed"]


@pytest.mark.parametrize("node, value", [("sl_min", -0.3), ("slb_max", VDD + 0.25)])
def test_largest_excursion_of_either_node(node, value):
    values = measured()
    values[node] = value
    assert judge(values)["excursion"] == pytest.approx(abs(value) if value < 0 else value - VDD)


@pytest.mark.parametrize("delay, passed", [(9.99e-9, True), (10.01e-9, False)], ids=["inside", "past"])
def test_q_just_inside_and_past_its_deadline_through_the_flop_judge(delay, passed):
    found = judge(waveform=wave(q_delays={"scan_fall": delay}))
    print(found["notes"])
    assert found["passed"] is passed and found["q_fall"] == pytest.approx(delay, rel=1e-3)
    assert passed or any(note.startswith("Q: ") for note in found["notes"])


@pytest.mark.parametrize("name", ["i_ref", "i_scan_fall", "idd_reset", "sl_min"])
def test_missing_measurement_fails(name):
    with pytest.raises(sizing.JudgeError, match=name):
        judge(measured(missing=name))


def test_waveforms_of_unequal_length_fail():
    times, q, so = wave()
    with pytest.raises(sizing.JudgeError, match="do not match"):
        sizing.judge(measured(), times, q, so[:-1], VDD, VDDH)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("time v(q) v(so)\n0 0 0\n1e-9 0 oops\n", "cannot read"),
    ("time v(q)\n0 0\n1e-9 0\n", "header"),
    ("time v(q) v(so)\n0 0 0\n", "fewer than two"),
], ids=["no-file", "garbled", "no-so-column", "one-row"])
def test_missing_or_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.JudgeError, match=message):
        sizing.read_wave(path)


# load of SO from the kit's Liberty
@pytest.mark.parametrize("values, greatest", [
    ({"capacitance": "0.0031"}, 3.1e-15),
    ({"rise_top": "0.0034"}, 3.4e-15),
    ({"rise": "0.0033", "rise_top": "0.0032"}, 3.3e-15),
], ids=["capacitance", "range", "rise"])
def test_greatest_capacitance_of_the_pin(tmp_path, values, greatest):
    path = tmp_path / "kit.lib"
    path.write_text(liberty_text(**values))
    assert sizing.pin_capacitance(path, 1.08) == pytest.approx(greatest)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_greater_load_of_two_files_in_both_orders(tmp_path, order):
    low, high = tmp_path / "low.lib", tmp_path / "high.lib"
    low.write_text(liberty_text())
    high.write_text(liberty_text(vdd="1.32", rise_top="0.0036"))
    libraries = [(1.08, low), (1.32, high)]
    if order == "reversed":
        libraries.reverse()
    load, source = sizing.so_load(libraries)
    assert load == pytest.approx(3.6e-15) and source == high


@pytest.mark.parametrize("text, message", [
    (liberty_text().replace("pin (SCD)", "pin (SCE)"), "0 pin groups named SCD"),
    (liberty_text().replace("cell (sg13g2_sdfrbp_1)", "cell (nokit_sdfrbp_1)"), "0 cell groups"),
    (liberty_text(capacitance="0.00x7"), "not a list of numbers"),
    (liberty_text(capacitance="0"), "not one positive number"),
    (liberty_text().replace("(1,pf)", "(1,ff)"), "capacitive_load_unit"),
    (liberty_text(vdd="1.20"), "nom_voltage"),
    (liberty_text().replace("      rise_capacitance : 0.0027;\n", ""), "no rise_capacitance"),
    (liberty_text().replace("      fall_capacitance_range (0.0020, 0.0028);\n", ""), "fall_capacitance_range"),
    (liberty_text()[:-4], "expected"),
], ids=["no-pin", "no-cell", "garbled", "zero", "unit", "voltage", "no-figure", "no-range", "cut-off"])
def test_missing_or_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "kit.lib"
    path.write_text(text)
    with pytest.raises(sizing.JudgeError, match=message):
        sizing.pin_capacitance(path, 1.08)


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(sizing.JudgeError, match="No such file"):
        sizing.pin_capacitance(tmp_path / "absent.lib", 1.08)


def test_kit_without_its_liberty_files_fails(tmp_path, monkeypatch):
    kit = tmp_path / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice").mkdir(parents=True)
    (kit / "libs.tech" / "ngspice" / ".spiceinit").write_text("* empty\n")
    (kit / "libs.ref" / "sg13g2_stdcell" / "lib").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.JudgeError, match="0 Liberty files at 1p08V"):
        sizing.kit_libraries()


def test_kit_load_is_read_from_its_scan_flop():
    load, source = sizing.so_load()
    print(f"{load * 1e15:.4f} fF from {source}")
    assert 1e-15 < load < 1e-14 and source.name.startswith("sg13g2_stdcell_")


# schematic
def test_schematic_holds_the_flop_and_the_chosen_step():
    devices = sizing.read_cdl()
    sizing.check_flop(devices, sizing.flop.read_cdl())
    sizing.check_chosen(devices)
    assert devices["MNLB"]["nets"] == ("slb", "s", "VSS", "VSS") and devices["MPL"]["nets"] == ("sl", "slb", "VDD", "VDD")


def test_flop_devices_keep_their_nets_but_the_master_takes_the_mux():
    devices, flop_devices = sizing.read_cdl(), sizing.flop.read_cdl()
    changed = {name for name, device in flop_devices.items() if devices[name]["nets"] != device["nets"]}
    assert changed == {"MNT1", "MPT1"}
    assert devices["MNT1"]["nets"] == ("ma", "en", "dm", "VSS")


def test_no_thin_device_touches_a_3v3_net_and_no_thick_pmos_is_at_vdd():
    high = {"s", "sb", "Q", "VDDH", "w0", "w1"}
    for name, device in sizing.read_cdl().items():
        if device["model"].startswith("sg13_lv"):
            assert not high & set(device["nets"]), name
        if device["model"] == "sg13_lv_pmos":
            assert device["nets"][3] == "VDD", name
        if device["model"] == "sg13_hv_pmos":
            assert device["nets"][2] == device["nets"][3] == "VDDH", name


def test_flop_device_of_another_size_fails():
    devices = sizing.flop.resize(sizing.read_cdl(), {"MPSB": (0.30, 0.80)})
    with pytest.raises(sizing.JudgeError, match="MPSB is a sg13_hv_pmos of 0.30/0.80 um"):
        sizing.check_flop(devices, sizing.flop.read_cdl())


def test_schematic_off_the_chosen_step_fails():
    devices = sizing.flop.resize(sizing.read_cdl(), {"MPL": (0.30, 0.25)})
    with pytest.raises(sizing.JudgeError, match="MPL is 0.30/0.25 um"):
        sizing.check_chosen(devices)


def test_cdl_with_other_ports_fails(tmp_path):
    path = tmp_path / "ma_sdfrls_1.cdl"
    path.write_text(sizing.CDL.read_text().replace("Q SO D SCD", "SO Q D SCD"))
    with pytest.raises(sizing.JudgeError, match="ports"):
        sizing.read_cdl(path)


@pytest.mark.parametrize("device", ["MNL ", "MPLB ", "MNM3 ", "MRS "])
def test_cdl_without_a_device_fails(tmp_path, device):
    path = tmp_path / "ma_sdfrls_1.cdl"
    path.write_text("".join(line for line in sizing.CDL.read_text().splitlines(keepends=True)
                            if not line.startswith(device)))
    with pytest.raises(sizing.JudgeError, match=f"no device {device.strip()}"):
        sizing.read_cdl(path)


def test_cdl_without_pininfo_fails(tmp_path):
    path = tmp_path / "ma_sdfrls_1.cdl"
    path.write_text("".join(line for line in sizing.CDL.read_text().splitlines(keepends=True)
                            if not line.startswith("*.PININFO")))
    with pytest.raises(sizing.JudgeError, match="PININFO"):
        sizing.read_cdl(path)


def test_offsets_weaken_the_pull_down_and_strengthen_the_pmos_and_keeper():
    devices = sizing.read_cdl()
    found = sizing.gate_offsets(devices, "so_rise")
    assert set(found) == {"MNLB", "MPLB", "MNK"}
    # the kit's hv NMOS 7 mV and lv PMOS 2.2 mV per square root of um^2, three times
    assert found["MNLB"] == pytest.approx(3 * 0.007 / (0.42 * 0.45) ** 0.5, rel=1e-6)
    assert found["MPLB"] == pytest.approx(3 * 0.0022 / (0.30 * 0.13) ** 0.5, rel=1e-6)
    # the keeper that holds sl low is made strong: its gate is raised
    assert found["MNK"] < 0
    assert set(sizing.gate_offsets(devices, "so_fall")) == {"MNL", "MPL", "MNKB"}
    text = sizing.subckt(devices, found)
    assert text.splitlines()[0] == ".subckt ma_sdfrls_1 Q SO D SCD SCE CLK RESET_B VDD VDDH VSS"
    assert "VMNLB_mm s MNLB_g dc" in text and "XMNLB slb MNLB_g VSS VSS sg13_hv_nmos" in text


def test_deck_drives_scan_and_data_and_measures_every_window():
    text = sizing.cell_deck(sizing.subckt(sizing.read_cdl()), ("ss", -40, 1.32, 3.0), "test", 3.42e-15)
    assert text.startswith("* test, ss -40 C VDD 1.32 V VDDH 3.0 V")
    assert "Xdut q so d scd sce clk reset_b vdd vddh vss ma_sdfrls_1" in text and "Cso so 0 3.42e-15" in text
    assert "Vsce sce 0 pwl(0 0 9.2e-08 0 9.21e-08 1.32 1.88e-07 1.32 1.881e-07 0)" in text
    assert "Vscd scd 0 pwl(0 1.32 8e-09 1.32 8.1e-09 0 " in text
    for name in sizing.flop.measure_names(sizing.JUDGED) + sizing.vdd_names() + sizing.peak_names():
        assert f"meas tran {name} " in text
    assert "meas tran idd_reset avg i(Vvdd) from=2.4e-07 to=2.41e-07" in text
    assert "wrdata wave.txt v(q) v(so)" in text and "tran 5p 2.44e-07 0 20p" in text


def test_data_and_scan_differ_at_every_judged_clock_edge():
    for name, time, after, kind, _ in sizing.JUDGED:
        if kind == "reset":
            continue
        levels = dict(sizing.START)
        for event, pin, level in sizing.EVENTS:
            if event < time:
                levels[pin] = level
        taken = levels["SCD"] if levels["SCE"] else levels["D"]
        print(name, levels)
        assert levels["D"] != levels["SCD"] and taken == after


# summary of a ladder
def result(step, fight, combo, passed, so_rise=1e-9, vdd_share=1e-4):
    return {"step": step, "fight": fight, "combo": list(combo), "passed": passed, "so_rise": so_rise,
            "so_fall": 1e-9, "q_rise": 1e-9, "q_fall": 1e-9, "q_reset": 1e-9, "share": 1e-4,
            "vdd_share": vdd_share, "excursion": 0.1}


A, B = ("ss", -40, 1.32, 3.0), ("sf", 125, 1.08, 3.6)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_summary_counts_a_combination_once_and_finds_the_slowest(order):
    results = [result("step2", "so_rise", A, False, so_rise=None), result("step2", "so_fall", A, False),
               result("step2", "so_rise", B, True, so_rise=3e-9, vdd_share=2e-4), result("step2", "so_fall", B, True)]
    if order == "reversed":
        results.reverse()
    row = sizing.summary(results, ["step2"])[0]
    assert row["failures"] == 1 and row["failing"] == [A] and row["combinations"] == 2
    assert row["so_rise"][0] is None and row["vdd_share"][0] == pytest.approx(2e-4)


def test_summary_of_a_case_without_results_fails():
    with pytest.raises(sizing.JudgeError, match="no results of step3"):
        sizing.summary([result("step2", "so_rise", A, True)], ["step3"])


def row(case, failures):
    return {"case": case, "failures": failures, "combinations": 16}


@pytest.mark.parametrize("rows, message", [
    ([row("step1", 2), row("step2", 0)], None),
    ([row("step1", 2), row("step2", 1)], "chosen step2 fails 1 of 16"),
    ([row("step1", 0), row("step2", 0)], "step1, one below the chosen size, passes"),
    ([row("step2", 0)], "step1 was not run"),
], ids=["sound", "chosen-fails", "below-passes", "below-missing"])
def test_ladder_verdict(rows, message):
    notes = sizing.ladder_verdict(rows, chosen=2)
    print(notes)
    assert (notes == []) if message is None else any(message in note for note in notes)


def test_jobs_beyond_two_cores_fail(capsys):
    assert sizing.main(["--jobs", "3"]) == 1
    assert "FAIL" in capsys.readouterr().out


# real runs at the combination where the chosen step's SO rise is slowest and
# the step below fails (the study's run with the keepers)
WORST = ("ss", 125, 1.32, 3.0)


@pytest.mark.parametrize("case, passed", [("step2", True), ("step1", False)], ids=["chosen", "step-below"])
def test_chosen_step_shifts_up_and_the_step_below_does_not(tmp_path, monkeypatch, case, passed):
    print(f"{case}, SO rising fight at 3 sigma, {WORST}")
    monkeypatch.setattr(sizing, "RUN", tmp_path)
    devices = sizing.cases(sizing.read_cdl())[case]
    found = sizing.run_case(case, "so_rise", devices, WORST, 3.0, 3.42e-15)
    print(sizing.describe(found))
    assert found["passed"] is passed
    if passed:
        assert 0 < found["so_rise"] < 5e-9 and found["vdd_share"] < 0.001


def test_mux_with_data_and_scan_swapped_fails(tmp_path, monkeypatch):
    print("D and SCD exchanged at the mux, SO rising fight, tt 25 C 1.2 V 3.3 V")
    monkeypatch.setattr(sizing, "RUN", tmp_path)
    swapped = {"MPM2": "MPM4", "MNM2": "MNM4", "MPM4": "MPM2", "MNM4": "MNM2"}
    devices = sizing.read_cdl()
    for name, other in swapped.items():
        devices[name] = {**devices[name], "nets": (devices[name]["nets"][0], sizing.read_cdl()[other]["nets"][1],
                                                   *devices[name]["nets"][2:])}
    assert devices["MNM2"]["nets"][1] == "SCD"
    found = sizing.run_case("swapped", "so_rise", devices, ("tt", 25, 1.2, 3.3), 3.0, 3.42e-15)
    print(sizing.describe(found))
    assert not found["passed"] and any(note.startswith("Q: ") for note in found["notes"])
