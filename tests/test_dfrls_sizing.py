"""ma_dfrls_1 sizing judge tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dfrls_sizing as sizing  # noqa: E402

RAIL = 3.6
HALF = sizing.EDGE_TIME / 2
FAST = {name: 1e-9 for name, *_ in sizing.JUDGED}


def measured(share=1e-4, missing=None):
    found = {"i_ref": -1e-4}
    for name, _ in sizing.static_windows():
        found[f"i_{name}"] = -share * 1e-4
    found.pop(missing, None)
    return found


def wave(delays=None, skip=None, glitch=None):
    """Q of a run whose judged edges cross 90 % or 10 % of VDDH the given delays after their inputs.

    skip names an edge that never happens, and glitch a (time, value) point."""
    delays = {**FAST, **(delays or {})}
    times, values = [0.0], [0.0]
    level = 0.0
    for name, time, after, _, _ in sizing.JUDGED:
        if name == skip:
            continue
        start = time + HALF
        new = RAIL if after else 0.0
        crossing = 0.9 * RAIL + 1e-9 if after else 0.1 * RAIL - 1e-9
        times += [start, start + delays[name], start + delays[name] + 1e-12]
        values += [level, crossing, new]
        level = new
    times.append(sizing.STOP)
    values.append(level)
    if glitch is not None:
        k = next(i for i, time in enumerate(times) if time > glitch[0])
        times.insert(k, glitch[0])
        values.insert(k, glitch[1])
    return times, values


# verdict of one run
def test_run_with_fast_edges_passes():
    found = sizing.judge(measured(), *wave(), RAIL)
    print(found)
    assert found["passed"] and not found["notes"]
    assert found["rise"] == found["fall"] == found["reset"] == pytest.approx(1e-9, rel=1e-3)


@pytest.mark.parametrize("name, kind", [
    ("write1_first", "rise"), ("write1_third", "rise"), ("write0", "fall"),
    ("reset_clk_high", "reset"), ("reset_clk_low", "reset"),
])
@pytest.mark.parametrize("delay, passed", [(9.99e-9, True), (10.01e-9, False)], ids=["inside", "past"])
def test_each_edge_just_inside_and_past_its_deadline(name, kind, delay, passed):
    print(f"{name} after {delay * 1e9:.2f} ns")
    found = sizing.judge(measured(), *wave({name: delay}), RAIL)
    assert found["passed"] is passed
    assert found[kind] == pytest.approx(delay, rel=1e-3)


@pytest.mark.parametrize("share, passed", [(0.0099, True), (0.0101, False)], ids=["inside", "past"])
def test_static_share_just_inside_and_past(share, passed):
    found = sizing.judge(measured(share), *wave(), RAIL)
    assert found["passed"] is passed and found["share"] == pytest.approx(share)


@pytest.mark.parametrize("order", ["first", "last"])
def test_largest_static_share_in_both_orders(order):
    windows = [name for name, _ in sizing.static_windows()]
    loud = windows[0] if order == "first" else windows[-1]
    values = measured(0.001)
    values[f"i_{loud}"] = -0.02 * 1e-4
    found = sizing.judge(values, *wave(), RAIL)
    assert found["share"] == pytest.approx(0.02) and not found["passed"]


@pytest.mark.parametrize("order", ["first", "last"])
def test_slowest_edge_of_a_kind_in_both_orders(order):
    slow = "write1_first" if order == "first" else "write1_third"
    found = sizing.judge(measured(), *wave({slow: 4e-9, "write1_second": 2e-9}), RAIL)
    assert found["rise"] == pytest.approx(4e-9, rel=1e-3)


@pytest.mark.parametrize("skip, kind", [("write0", "fall"), ("reset_clk_low", "reset"), ("write1_third", "rise")])
def test_edge_that_never_happens_fails(skip, kind):
    print(f"Q stays put at {skip}")
    found = sizing.judge(measured(), *wave(skip=skip), RAIL)
    print(found["notes"])
    assert not found["passed"] and found[kind] is None


@pytest.mark.parametrize("glitch", [(30e-9, 3.0), (100e-9, 0.5), (205e-9, 0.4)],
                         ids=["high-dips", "low-rises", "after-the-last-edge"])
def test_q_leaving_its_level_fails(glitch):
    found = sizing.judge(measured(), *wave(glitch=glitch), RAIL)
    assert not found["passed"] and any("leaves" in note for note in found["notes"])


def test_q_just_within_its_level_passes():
    assert sizing.judge(measured(), *wave(glitch=(30e-9, 0.9 * RAIL + 1e-6)), RAIL)["passed"]


def test_q_high_before_the_start_fails():
    times, values = wave()
    values[0] = RAIL
    found = sizing.judge(measured(), times, values, RAIL)
    assert not found["passed"]


@pytest.mark.parametrize("name", ["i_ref", "i_write0", "i_reset_clk_low"])
def test_missing_measurement_fails(name):
    with pytest.raises(sizing.JudgeError, match=name):
        sizing.judge(measured(missing=name), *wave(), RAIL)


def test_short_waveform_fails():
    times, values = wave()
    with pytest.raises(sizing.JudgeError, match="before"):
        sizing.judge(measured(), times[:-1], values[:-1], RAIL)


def test_reference_without_current_fails():
    values = measured()
    values["i_ref"] = 0.0
    with pytest.raises(sizing.JudgeError, match="reference"):
        sizing.judge(values, *wave(), RAIL)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("time v(q)\n0 0\n1e-9 oops\n", "cannot read"),
    ("time v(x)\n0 0\n1e-9 0\n", "header"),
    ("time v(q)\n0 0\n", "fewer than two"),
], ids=["no-file", "garbled", "wrong-column", "one-row"])
def test_missing_or_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.JudgeError, match=message):
        sizing.read_wave(path)


# schematic and deck
def test_chosen_step_is_the_schematic():
    devices = sizing.read_cdl()
    sizing.check_chosen(devices)
    assert devices["MPSB"]["l"] == 1.0 and devices["MW1C"]["w"] == 3.0


def test_schematic_off_the_chosen_step_fails():
    devices = sizing.resize(sizing.read_cdl(), {"MPSB": (0.30, 0.80)})
    with pytest.raises(sizing.JudgeError, match="MPSB is 0.30/0.80 um"):
        sizing.check_chosen(devices)


def test_cdl_with_other_ports_fails(tmp_path):
    path = tmp_path / "ma_dfrls_1.cdl"
    path.write_text(sizing.CDL.read_text().replace("Q D CLK RESET_B VDD VDDH VSS", "D Q CLK RESET_B VDD VDDH VSS"))
    with pytest.raises(sizing.JudgeError, match="ports"):
        sizing.read_cdl(path)


def test_cdl_without_a_sized_device_fails(tmp_path):
    path = tmp_path / "ma_dfrls_1.cdl"
    path.write_text("".join(line for line in sizing.CDL.read_text().splitlines(keepends=True)
                            if not line.startswith("MRS ")))
    with pytest.raises(sizing.JudgeError, match="no device MRS"):
        sizing.read_cdl(path)


def test_offsets_weaken_the_stack_and_strengthen_the_pmos():
    devices = sizing.read_cdl()
    found = sizing.gate_offsets(devices, "write1")
    assert set(found) == {"MW1C", "MW1D", "MPSB"}
    # the kit's hv NMOS: 7 mV / sqrt(3.00 * 0.45), three times
    assert found["MW1C"] == pytest.approx(3 * 0.007 / (3.0 * 0.45) ** 0.5, rel=1e-6)
    assert set(sizing.gate_offsets(devices, "reset")) == {"MRS", "MPS"}
    text = sizing.subckt(devices, found)
    assert "VMPSB_mm s MPSB_g dc" in text and "XMPSB sb MPSB_g VDDH VDDH sg13_hv_pmos" in text


def test_subcircuit_carries_the_flops_name_and_ports():
    lines = sizing.subckt(sizing.read_cdl()).splitlines()
    print(lines[0])
    assert lines[0] == ".subckt ma_dfrls_1 Q D CLK RESET_B VDD VDDH VSS" and lines[-1] == ".ends"


def test_deck_drives_the_events_and_measures_every_window():
    text = sizing.cell_deck(sizing.subckt(sizing.read_cdl()), ("ss", -40, 1.08, 3.6), "test")
    assert text.startswith("* test, ss -40 C VDD 1.08 V VDDH 3.6 V")
    assert "Vclk clk 0 pwl(0 0 1.6e-08 0 1.61e-08 1.08 4e-08 1.08 4.01e-08 0 " in text
    assert "Vreset_b reset_b 0 pwl(0 0 4e-09 0 4.1e-09 1.08 1.24e-07 1.08 " in text
    assert "Xdut q d clk reset_b vdd vddh vss ma_dfrls_1" in text
    for name in sizing.measure_names():
        assert f"meas tran {name} avg" in text
    assert "meas tran i_reset_clk_low avg i(Vvddh) from=2.12e-07 to=2.13e-07" in text


# summary of a ladder
def result(step, fight, combo, passed, rise=1e-9, share=1e-4):
    return {"step": step, "fight": fight, "combo": list(combo), "passed": passed, "rise": rise,
            "fall": 1e-9, "reset": 1e-9, "share": share}


A, B = ("ss", -40, 1.08, 3.6), ("sf", 125, 1.08, 3.0)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_summary_counts_a_combination_once_and_finds_the_slowest(order):
    results = [result("step2", "write1", A, False, rise=None), result("step2", "reset", A, False),
               result("step2", "write1", B, True, rise=3e-9, share=2e-4), result("step2", "reset", B, True)]
    if order == "reversed":
        results.reverse()
    row = sizing.summary(results, ["step2"])[0]
    assert row["failures"] == 1 and row["failing"] == [A] and row["combinations"] == 2
    assert row["rise"][0] is None and row["share"] == pytest.approx(2e-4)


def test_summary_of_a_case_without_results_fails():
    with pytest.raises(sizing.JudgeError, match="no results of step3"):
        sizing.summary([result("step2", "write1", A, True)], ["step3"])


def test_jobs_beyond_two_cores_fail(capsys):
    assert sizing.main(["--jobs", "3"]) == 1
    assert "FAIL" in capsys.readouterr().out


# real runs at the worst combination of the write of 1
@pytest.mark.parametrize("case, passed", [("step2", True), ("undersized", False)], ids=["chosen", "undersized"])
def test_chosen_step_writes_one_and_the_undersized_case_does_not(tmp_path, monkeypatch, case, passed):
    print(f"{case}, write-1 fight at 3 sigma, ss -40 C 1.08 V 3.6 V")
    monkeypatch.setattr(sizing, "RUN", tmp_path)
    devices = sizing.cases(sizing.read_cdl())[case]
    found = sizing.run_case(case, "write1", devices, ("ss", -40, 1.08, 3.6), 3.0)
    print(sizing.describe(found))
    assert found["passed"] is passed
    if passed:
        assert 1e-9 < found["rise"] < 5e-9 and found["share"] < 0.001
