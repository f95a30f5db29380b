"""Margins bench tests"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import margins  # noqa: E402
import lsdvf4_sizing as sizing  # noqa: E402
from malift import cdl, extracted  # noqa: E402

CDL = ROOT / "cells" / "ma_lsdvf4_1" / "ma_lsdvf4_1.cdl"

# two fingers of M1C, one of M3 and the rest of the fights, as extraction names them
EXTRACTED = """* test netlist
.subckt ma_lsdvf4_1 X A VDD VDDH VSS
X0 p VDD an VSS sg13_lv_nmos w=2.7u l=0.13u
X1 out VDD p VSS sg13_hv_nmos w=1.35u l=0.45u
X2 p VDD out VSS sg13_hv_nmos w=1.35u l=0.45u
X3 VDDH xi out VDDH sg13_hv_pmos w=0.3u l=1.5u
X4 q an VSS VSS sg13_lv_nmos w=2.7u l=0.13u
X5 xi VDD q VSS sg13_hv_nmos w=2.7u l=0.45u
X6 VDDH out xi VDDH sg13_hv_pmos w=0.3u l=2u
X7 an A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 out VSS 1f
.ends
"""



@pytest.fixture(autouse=True)
def own_store(tmp_path, monkeypatch):
    monkeypatch.setattr(margins, "STORE", tmp_path / "store")
    monkeypatch.delenv(margins.STORE_VARIABLE, raising=False)


def netlist(tmp_path, text=EXTRACTED):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return extracted.cell(path, "ma_lsdvf4_1")


def schematic():
    return cdl.read(CDL, "ma_lsdvf4_1")


# fighting devices
def test_fingers_of_a_device_are_found_with_drain_and_source_either_way(tmp_path):
    found = margins.role_devices(netlist(tmp_path), schematic(), "M1C")
    assert sorted(finger.name for finger in found) == ["X1", "X2"]


def test_device_missing_from_the_schematic_fails(tmp_path):
    with pytest.raises(margins.MarginsError, match="schematic has no M9"):
        margins.role_devices(netlist(tmp_path), schematic(), "M9")


def test_device_missing_from_the_layout_fails(tmp_path):
    cell = netlist(tmp_path, EXTRACTED.replace("X6 VDDH out xi VDDH sg13_hv_pmos w=0.3u l=2u\n", ""))
    with pytest.raises(margins.MarginsError, match="schematic's M4"):
        margins.role_devices(cell, schematic(), "M4")


def test_fingers_of_unequal_length_fail(tmp_path):
    cell = netlist(tmp_path, EXTRACTED.replace("X2 p VDD out VSS sg13_hv_nmos w=1.35u l=0.45u",
                                               "X2 p VDD out VSS sg13_hv_nmos w=1.35u l=0.5u"))
    with pytest.raises(margins.MarginsError, match="lengths"):
        margins.role_devices(cell, schematic(), "M1C")


def test_offsets_are_three_sigma_of_the_whole_device(tmp_path):
    shifts, per_finger = margins.offsets(netlist(tmp_path), schematic(), "rise")
    # the kit's hv NMOS: 7 mV / sqrt(2.70 * 0.45), three times
    assert shifts["M1C"] == pytest.approx(3 * 0.007 / (2.70 * 0.45) ** 0.5, rel=1e-6)
    assert per_finger["X1"] == per_finger["X2"] == shifts["M1C"]
    assert set(shifts) == {"M1", "M1C", "M3"}
    assert set(margins.offsets(netlist(tmp_path), schematic(), "fall")[0]) == {"M2", "M2C", "M4"}


def test_shifted_text_lowers_each_shifted_gate(tmp_path):
    cell = netlist(tmp_path)
    text = margins.shifted_text(cell, {"X3": 0.02})
    assert "VX3_mm xi X3_gate dc 0.020000\nX3 VDDH X3_gate out VDDH sg13_hv_pmos" in text
    assert "X6 VDDH out xi VDDH" in text


# counting
def result(combo, passed):
    return {"combo": list(combo), "passed": passed}


A, B = ("ss", -40, 1.08, 3.6), ("sf", -40, 1.08, 3.6)


@pytest.mark.parametrize("results, count", [
    ([result(A, True), result(A, True), result(B, True), result(B, True)], 0),
    ([result(A, False), result(A, True), result(B, True), result(B, True)], 1),
    ([result(A, True), result(A, True), result(B, True), result(B, False)], 1),
    ([result(A, False), result(A, False), result(B, True), result(B, True)], 1),
    ([result(A, False), result(A, True), result(B, True), result(B, False)], 2),
], ids=["none", "first", "last", "both runs", "two"])
def test_a_combination_fails_once_whichever_run_fails(results, count):
    assert margins.count_failures(results) == count
    assert margins.count_failures(results[::-1]) == count


@pytest.mark.parametrize("results, message", [
    ([], "no results"),
    ([result(A, True), result(A, True), result(B, True)], "unequal"),
    ([{"combo": list(A)}], "verdict"),
])
def test_counting_bad_results_fails(results, message):
    with pytest.raises(margins.MarginsError, match=message):
        margins.count_failures(results)


def test_sweep_is_the_architectures():
    combos = margins.combinations()
    assert len(combos) == 40
    assert ("sf", -40, 1.08, 3.6) in combos and ("ff", 125, 1.32, 3.0) in combos


# the verdict of one run, at its limits
def waveform(rise, fall):
    """X of a run whose rise and fall delays reach 90 % and 10 % of 3.3 V."""
    times = [0.0, sizing.EDGE_RISE, sizing.EDGE_RISE + rise, sizing.EDGE_FALL,
             sizing.EDGE_FALL + fall, sizing.STOP]
    return times, [0.0, 0.0, 0.9 * 3.3 + 1e-9, 3.3, 0.1 * 3.3 - 1e-9, 0.0]


def measured(share):
    return {"i_high": -share * 1e-4, "i_low": -1e-12, "i_ref": -1e-4, "out_high": 3.3, "out_low": 0.0}


@pytest.mark.parametrize("rise, fall, share, passed", [
    (9.99e-9, 2e-9, 0.0099, True),
    (10.01e-9, 2e-9, 0.0099, False),
    (2e-9, 10.01e-9, 0.0099, False),
    (2e-9, 2e-9, 0.0101, False),
], ids=["inside", "rise late", "fall late", "static current"])
def test_run_verdict_just_inside_and_past_each_limit(rise, fall, share, passed):
    times, values = waveform(rise, fall)
    assert sizing.judge(measured(share), times, values, 3.3)["passed"] is passed


def test_netlist_without_a_converter_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ma_tapdh VDD VSS\n.ends\n")
    with pytest.raises(margins.MarginsError, match="none of"):
        margins.bench(path, tmp_path, jobs=1)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ma_lsdvf4_1 X A VDD VDDH VSS\nX0 p VDD an VSS sg13_lv_nmos w=abc l=0.13u\n.ends\n")
    with pytest.raises(extracted.NetlistError, match="not a number"):
        margins.bench(path, tmp_path, jobs=1)


def test_main_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert margins.main() == 1
    assert "FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("wave, message", [
    (None, "missing"),
    ("time v(x)\n0 0\n1e-9 oops\n", "cannot read"),
    ("time v(x)\n", "empty"),
], ids=["no waveform", "garbled", "empty"])
def test_run_with_missing_or_garbled_waveform_fails(tmp_path, monkeypatch, wave, message):
    def fake(text, folder, names, deck_name, timeout):
        if wave is not None:
            Path(folder).mkdir(parents=True, exist_ok=True)
            (Path(folder) / "wave.txt").write_text(wave)
        return measured(0.001)

    monkeypatch.setattr(margins.spice, "run", fake)
    with pytest.raises(sizing.JudgeError, match=message):
        margins.simulate(tmp_path, ".subckt ma_lsdvf4_1 X A VDD VDDH VSS\n.ends\n", A, "rise", "lsdvf4_1")


# a mismatch library that fails for one device
FIGHT_MODELS = {"M1": "sg13_lv_nmos", "M1C": "sg13_hv_nmos", "M3": "sg13_hv_pmos"}


def failing_sigma(bad_model, failure):
    """mismatch_sigma of the kit, except that bad_model fails or gives a value."""
    real = sizing.mismatch_sigma

    def sigma(model, width, gate_length):
        if model != bad_model:
            return real(model, width, gate_length)
        if isinstance(failure, Exception):
            raise failure
        return failure

    return sigma


@pytest.mark.parametrize("device", ["M1", "M1C", "M3"], ids=["first", "middle", "last"])
def test_mismatch_library_failing_for_one_device_fails_naming_it(tmp_path, monkeypatch, device):
    print(f"the kit's mismatch library fails for {device} ({FIGHT_MODELS[device]})")
    monkeypatch.setattr(sizing, "mismatch_sigma",
                        failing_sigma(FIGHT_MODELS[device], sizing.JudgeError("delvto_mm not found")))
    with pytest.raises(margins.MarginsError, match=rf"\b{device}\b.*delvto_mm not found"):
        margins.offsets(netlist(tmp_path), schematic(), "rise")


def test_kit_missing_for_one_device_fails_naming_it(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "mismatch_sigma",
                        failing_sigma("sg13_hv_nmos", margins.spice.SpiceError("PDK_ROOT is not set")))
    with pytest.raises(margins.MarginsError, match=r"\bM1C\b.*PDK_ROOT is not set"):
        margins.offsets(netlist(tmp_path), schematic(), "rise")


def test_model_without_a_mismatch_library_fails_naming_the_device(tmp_path, monkeypatch):
    monkeypatch.delitem(sizing.MISMATCH_FILES, "sg13_hv_pmos")
    with pytest.raises(margins.MarginsError, match=r"\bM3\b.*sg13_hv_pmos"):
        margins.offsets(netlist(tmp_path), schematic(), "rise")


@pytest.mark.parametrize("sigma", [0.0, -0.007, float("nan"), float("inf")],
                         ids=["zero", "negative", "nan", "inf"])
def test_mismatch_sigma_that_is_not_a_positive_number_fails(tmp_path, monkeypatch, sigma):
    print(f"the kit's mismatch library gives M1C a sigma of {sigma}")
    monkeypatch.setattr(sizing, "mismatch_sigma", failing_sigma("sg13_hv_nmos", sigma))
    with pytest.raises(margins.MarginsError, match=r"\bM1C\b"):
        margins.offsets(netlist(tmp_path), schematic(), "rise")


def test_smallest_positive_mismatch_sigma_is_used(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "mismatch_sigma", failing_sigma("sg13_hv_nmos", 1e-9))
    shifts, per_finger = margins.offsets(netlist(tmp_path), schematic(), "rise")
    assert shifts["M1C"] == pytest.approx(3e-9)
    assert per_finger["X1"] == per_finger["X2"] == shifts["M1C"]
    assert shifts["M1"] != shifts["M1C"]


@pytest.mark.parametrize("device", ["M1", "M1C"], ids=["first", "second"])
def test_main_fails_naming_the_device_whose_mismatch_library_fails(tmp_path, monkeypatch, capsys, device):
    print(f"the margins command with the mismatch library failing for {device}")
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    monkeypatch.setattr(margins.benchenv, "netlist_only", lambda: (path, tmp_path / "run"))
    monkeypatch.setattr(sizing, "mismatch_sigma",
                        failing_sigma(FIGHT_MODELS[device], sizing.JudgeError("delvto_mm not found")))

    def no_simulation(*args, **kwargs):
        raise AssertionError("a transient started although a shift is unknown")

    monkeypatch.setattr(margins.spice, "run", no_simulation)
    assert margins.main() == 1
    out = capsys.readouterr().out
    fail = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert len(fail) == 1 and re.search(rf"\b{device}\b.*delvto_mm not found", fail[0]), out
    assert " = " not in out


# the flip-flop, on a netlist of its CDL with each device as a kit subcircuit call
import dfrls_sizing as flop  # noqa: E402

FLOP_CDL = ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl"


def flop_netlist_text():
    lines = [f"X{line}" if line.startswith("M") else line
             for line in FLOP_CDL.read_text().splitlines() if not line.startswith("*")]
    return "* ma_dfrls_1 from its CDL\n" + "\n".join(lines) + "\n"


def flop_cell(tmp_path):
    path = tmp_path / "flop.spice"
    path.write_text(flop_netlist_text())
    return extracted.cell(path, "ma_dfrls_1")


def flop_schematic():
    return cdl.read(FLOP_CDL, "ma_dfrls_1")


@pytest.mark.parametrize("fight, devices", [
    ("write1", {"MW1C", "MW1D", "MPSB"}), ("write0", {"MW0C", "MW0D", "MPS"}), ("reset", {"MRS", "MPS"}),
])
def test_flop_fights_are_found_and_shifted_three_sigma(tmp_path, fight, devices):
    print(f"{fight} fight of ma_dfrls_1")
    shifts, per_finger = margins.offsets(flop_cell(tmp_path), flop_schematic(), fight, fights=flop.FIGHTS)
    assert set(shifts) == devices and set(per_finger) == {f"X{name}" for name in devices}
    stack = "MRS" if fight == "reset" else "MW1C" if fight == "write1" else "MW0C"
    width = 2.0 if fight == "reset" else 3.0
    assert shifts[stack] == pytest.approx(3 * 0.007 / (width * 0.45) ** 0.5, rel=1e-6)


def test_flop_with_a_missing_stack_device_fails(tmp_path):
    path = tmp_path / "flop.spice"
    path.write_text("".join(line + "\n" for line in flop_netlist_text().splitlines()
                            if not line.startswith("XMW0D")))
    with pytest.raises(margins.MarginsError, match="schematic's MW0D"):
        margins.offsets(extracted.cell(path, "ma_dfrls_1"), flop_schematic(), "write0", fights=flop.FIGHTS)


def flop_wave(vddh, stuck=False):
    """Q of a flop run whose edges come 1 ns after their inputs, or that stays low after write 0 when stuck."""
    rows, level = [(0.0, 0.0)], 0.0
    for name, time, after, _, _ in flop.JUDGED:
        start = time + flop.EDGE_TIME / 2
        new = vddh if after else 0.0
        if stuck and name != "write1_first" and name != "write0":
            new = level
        rows += [(start, level), (start + 1e-9, new)]
        level = new
    rows.append((flop.STOP, level))
    return "time v(q)\n" + "".join(f"{time:.6e} {value:.6e}\n" for time, value in rows)


def fake_run(stuck_fight=None):
    """ngspice for both cells: a run of each deck that passes, or that sticks for one flop fight."""
    def run(text, folder, names, deck_name, timeout):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        vddh = float(re.search(r"VDDH (\S+) V", text.splitlines()[0])[1])
        if deck_name == "dfrls.cir":
            stuck = stuck_fight is not None and f"{stuck_fight} fight" in text.splitlines()[0]
            (folder / "wave.txt").write_text(flop_wave(vddh, stuck))
            return {name: -1e-4 if name == "i_ref" else -1e-9 for name in names}
        times, values = waveform(2e-9, 2e-9)
        (folder / "wave.txt").write_text("time v(x)\n" + "".join(
            f"{time:.6e} {value * vddh / 3.3:.6e}\n" for time, value in zip(times, values)))
        return measured(0.001)
    return run


def figures(out):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", out, re.MULTILINE)}


@pytest.mark.parametrize("cells, labels", [
    (("ma_dfrls_1",), ["dfrls_1"]), (("ma_lsdvf4_1",), ["lsdvf4_1"]), (("ma_lsdvf4_1", "ma_dfrls_1"),
                                                                        ["lsdvf4_1", "dfrls_1"]),
], ids=["flop-only", "converter-only", "both"])
def test_bench_sweeps_the_cells_that_the_netlist_holds(tmp_path, monkeypatch, capsys, cells, labels):
    print(f"a netlist with {', '.join(cells)}")
    text = {"ma_dfrls_1": flop_netlist_text(), "ma_lsdvf4_1": EXTRACTED}
    path = tmp_path / "cells.spice"
    path.write_text("".join(text[name] for name in cells))
    monkeypatch.setattr(margins.spice, "run", fake_run())
    margins.bench(path, tmp_path / "run", jobs=2)
    out = capsys.readouterr().out
    found = figures(out)
    names = {"lsdvf4_1": ["failures", "slowest_rise_ns", "slowest_fall_ns", "static_pct"],
             "dfrls_1": ["failures", "slowest_rise_ns", "slowest_fall_ns", "slowest_reset_ns", "static_pct"]}
    assert sorted(found) == sorted(f"{label}_{name}" for label in labels for name in names[label])
    for label in labels:
        assert found[f"{label}_failures"] == 0
    if "dfrls_1" in labels:
        assert found["dfrls_1_slowest_rise_ns"] == pytest.approx(0.9, rel=1e-3)
        assert found["dfrls_1_static_pct"] == pytest.approx(0.001)
        assert "ma_dfrls_1: 120 transients over 40 combinations" in out


@pytest.mark.parametrize("fight", ["write1", "reset"])
def test_flop_failing_in_one_fight_fails_every_combination(tmp_path, monkeypatch, capsys, fight):
    print(f"the {fight} fight sticks at every combination")
    path = tmp_path / "cells.spice"
    path.write_text(flop_netlist_text())
    monkeypatch.setattr(margins.spice, "run", fake_run(fight))
    margins.bench(path, tmp_path / "run", jobs=2)
    found = figures(capsys.readouterr().out)
    assert found["dfrls_1_failures"] == 40 and "dfrls_1_slowest_reset_ns" not in found


def test_flop_with_other_ports_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(flop_netlist_text().replace("ma_dfrls_1 Q D CLK", "ma_dfrls_1 D Q CLK"))
    with pytest.raises(margins.MarginsError, match="ma_dfrls_1 has the ports D Q CLK"):
        margins.bench(path, tmp_path, jobs=1)


def test_flop_run_with_a_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    def run(text, folder, names, deck_name, timeout):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "wave.txt").write_text("time v(q)\n0 0\n1e-9 oops\n")
        return {name: -1e-4 for name in names}

    path = tmp_path / "cells.spice"
    path.write_text(flop_netlist_text())
    monkeypatch.setattr(margins.benchenv, "netlist_only", lambda: (path, tmp_path / "run"))
    monkeypatch.setattr(margins.spice, "run", run)
    assert margins.main() == 1
    out = capsys.readouterr().out
    assert "FAIL" in out and "cannot read" in out and "dfrls_1_failures" not in out


def test_flop_run_with_a_missing_measurement_fails(tmp_path, monkeypatch):
    def run(text, folder, names, deck_name, timeout):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "wave.txt").write_text(flop_wave(3.6))
        return {name: -1e-4 for name in names if name != "i_write0"}

    monkeypatch.setattr(margins.spice, "run", run)
    with pytest.raises(flop.JudgeError, match="i_write0"):
        margins.simulate_flop(tmp_path, flop_netlist_text(), A, "write0", "dfrls_1")


def flop_result(combo, fight, rise, fall, reset, share, passed=True):
    return {"combo": list(combo), "case": f"dfrls_1/{fight}", "passed": passed, "rise": rise, "fall": fall,
            "reset": reset, "share": share}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_flop_report_picks_the_slowest_of_each_kind_in_both_orders(capsys, order):
    results = [flop_result(A, "write1", 3.2e-9, 1.0e-9, 1.1e-9, 2e-4), flop_result(A, "reset", 1.0e-9, 1.2e-9, 2.1e-9, 1e-4),
               flop_result(B, "write1", 1.0e-9, 2.4e-9, 1.0e-9, 3e-4), flop_result(B, "reset", 1.0e-9, 1.0e-9, 1.0e-9, 1e-4)]
    if order == "reversed":
        results.reverse()
    margins.report("ma_dfrls_1", "dfrls_1", flop.KINDS, results)
    out = capsys.readouterr().out
    print(out)
    found = figures(out)
    assert found["dfrls_1_slowest_rise_ns"] == pytest.approx(3.2) and found["dfrls_1_slowest_fall_ns"] == pytest.approx(2.4)
    assert found["dfrls_1_slowest_reset_ns"] == pytest.approx(2.1) and found["dfrls_1_static_pct"] == pytest.approx(0.03)
    assert found["dfrls_1_failures"] == 0
    assert "slowest reset 2.10 ns at ['ss', -40, 1.08, 3.6] (dfrls_1/reset)" in out


# results kept by content, since signoff runs the bench once per corner

def test_stored_results_are_reported_again_without_simulating(tmp_path, monkeypatch, capsys):
    print("a second run on the same netlist reports the kept results")
    path = tmp_path / "cells.spice"
    path.write_text(flop_netlist_text())
    monkeypatch.setattr(margins.spice, "run", fake_run("write1"))
    margins.bench(path, tmp_path / "run", jobs=2)
    first = figures(capsys.readouterr().out)

    def no_run(*args, **kwargs):
        raise AssertionError("simulated although the results were kept")
    monkeypatch.setattr(margins.spice, "run", no_run)
    margins.bench(path, tmp_path / "run2", jobs=2)
    out = capsys.readouterr().out
    assert "ran before" in out
    assert figures(out) == first and first["dfrls_1_failures"] == 40


def test_a_changed_netlist_is_swept_again(tmp_path, monkeypatch, capsys):
    print("a subcircuit that differs by one character misses the kept results")
    path = tmp_path / "cells.spice"
    path.write_text(flop_netlist_text())
    monkeypatch.setattr(margins.spice, "run", fake_run())
    margins.bench(path, tmp_path / "run", jobs=2)
    capsys.readouterr()
    text = flop_netlist_text()
    assert "w=3.00u" in text
    path.write_text(text.replace("w=3.00u", "w=3.01u", 1))
    monkeypatch.setattr(margins.spice, "run", fake_run("reset"))
    margins.bench(path, tmp_path / "run2", jobs=2)
    out = capsys.readouterr().out
    assert "ran before" not in out and figures(out)["dfrls_1_failures"] == 40


def test_key_depends_on_every_part():
    base = margins.content_key("ma_dfrls_1", "netlist", "schematic")
    assert base == margins.content_key("ma_dfrls_1", "netlist", "schematic")
    assert len({base, margins.content_key("ma_lsdvf4_1", "netlist", "schematic"),
                margins.content_key("ma_dfrls_1", "netlist2", "schematic"),
                margins.content_key("ma_dfrls_1", "netlist", "schematic2"),
                margins.content_key("ma_dfrls_1", "netlistschematic", "")}) == 5


GOOD = {"passed": True, "combo": ["tt", 125, 1.08, 3.0], "rise": 1e-9, "case": "dfrls_1/write1"}


@pytest.mark.parametrize("text", ["{not json", "[]", '{"passed": true}', '[{"passed": true}]', "\xff",
                                  '[{"passed": "false", "combo": ["tt", 125, 1.08, 3.0]}]',
                                  '[{"passed": true, "combo": ["tt", 125, 1.08]}]'])
def test_garbled_store_is_not_used(tmp_path, capsys, text):
    print(f"a kept file holding {text!r} is ignored")
    (tmp_path / "k.json").write_bytes(text.encode("latin-1"))
    assert margins.stored("k", 1, tmp_path) is None
    assert "runs again" in capsys.readouterr().out


@pytest.mark.parametrize("kept, runs", [(2, 3), (3, 2)], ids=["fewer", "more"])
def test_store_with_another_count_is_not_used(tmp_path, capsys, kept, runs):
    margins.keep("k", [GOOD] * kept, tmp_path)
    assert margins.stored("k", runs, tmp_path) is None
    assert f"does not hold {runs} results" in capsys.readouterr().out


def test_kept_results_read_back(tmp_path):
    margins.keep("k", [GOOD, GOOD], tmp_path)
    assert margins.stored("k", 2, tmp_path) == [GOOD, GOOD]
    assert margins.stored("other", 2, tmp_path) is None


def test_key_follows_the_kit_and_the_code(monkeypatch, tmp_path):
    base = margins.content_key("ma_dfrls_1", "netlist", "schematic")
    copy = tmp_path / "kit"
    copy.mkdir()
    (copy / "ihp-sg13g2").symlink_to(margins.spice.kit())
    monkeypatch.setenv("PDK_ROOT", str(copy))
    assert margins.content_key("ma_dfrls_1", "netlist", "schematic") != base
    monkeypatch.undo()
    assert margins.content_key("ma_dfrls_1", "netlist", "schematic", sources=margins.SOURCES[:-1]) != base


def test_key_without_a_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(margins.spice.SpiceError, match="no ihp-sg13g2 kit"):
        margins.content_key("ma_dfrls_1", "netlist", "schematic")


def test_a_second_run_waits_for_the_first_to_keep_its_results(tmp_path):
    print("two runs of one key: the second enters only after the first has left")
    import threading
    import time
    times = {}

    def first():
        with margins.held("k", tmp_path):
            times["first in"] = time.monotonic()
            time.sleep(0.3)
            times["first out"] = time.monotonic()

    thread = threading.Thread(target=first)
    thread.start()
    while "first in" not in times:
        time.sleep(0.01)
    with margins.held("k", tmp_path):
        times["second in"] = time.monotonic()
    thread.join()
    assert times["second in"] >= times["first out"]


def test_another_cell_in_the_netlist_leaves_the_kept_results(tmp_path, monkeypatch, capsys):
    print("a netlist whose other cell changed, as a fault's copy has it, reports the flop's kept results")
    path = tmp_path / "cells.spice"
    other = ".subckt ma_other A VSS\nC0 A VSS 1f\n.ends\n"
    path.write_text(flop_netlist_text() + other)
    monkeypatch.setattr(margins.spice, "run", fake_run())
    margins.bench(path, tmp_path / "run", jobs=2)
    capsys.readouterr()
    path.write_text(flop_netlist_text() + other.replace("1f", "2f"))

    def no_run(*args, **kwargs):
        raise AssertionError("simulated although the flop's subcircuit is unchanged")
    monkeypatch.setattr(margins.spice, "run", no_run)
    margins.bench(path, tmp_path / "run2", jobs=2)
    assert "ran before" in capsys.readouterr().out


def test_store_variable_names_the_folder(tmp_path, monkeypatch):
    monkeypatch.setenv(margins.STORE_VARIABLE, str(tmp_path / "shared"))
    assert margins.store_folder() == tmp_path / "shared" / "margins"
    assert margins.store_folder(tmp_path / "given") == tmp_path / "given"
    monkeypatch.delenv(margins.STORE_VARIABLE)
    assert margins.store_folder() == margins.STORE


@pytest.mark.parametrize("value", ["", "build/bench_store"])
def test_store_variable_that_is_not_an_absolute_folder_fails(monkeypatch, value):
    monkeypatch.setenv(margins.STORE_VARIABLE, value)
    with pytest.raises(margins.MarginsError, match="not an absolute folder"):
        margins.store_folder()
