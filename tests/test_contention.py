"""Contention bench tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import contention  # noqa: E402
from malift import benchenv, spice  # noqa: E402
from malift.squarelaw import SquareLawError, square_law  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "ma_lsdvf4_1.spice"


def run_at(tmp_path, process="tt", temp=25.0, vdd=1.2, vddh=3.3, netlist=None):
    return benchenv.Run("test", process, vdd, vddh, temp, netlist or tmp_path / "cells.spice",
                        tmp_path / "header.spice", tmp_path)


def header_text(process="tt", temp="25"):
    return (f"* test\n.lib /kit/cornerMOSlv.lib mos_{process}\n.lib /kit/cornerMOShv.lib mos_{process}\n"
            f".temp {temp}\n.param vdd=1.2\n")


# header
def test_header_of_the_run_passes(tmp_path):
    benchenv.check_header(header_text(), run_at(tmp_path))


@pytest.mark.parametrize("text, message", [
    (header_text(process="ss"), "MOS sections"),
    (header_text(temp="125"), "temp"),
    (header_text(temp="hot"), "garbled"),
    (header_text().replace(".temp 25\n", ""), "nowhere"),
    (header_text().replace("mos_tt\n", "mos_ss\n", 1), "MOS sections"),
], ids=["process", "temperature", "garbled", "no temp", "mixed"])
def test_header_that_is_not_the_runs_fails(tmp_path, text, message):
    with pytest.raises(benchenv.BenchEnvError, match=message):
        benchenv.check_header(text, run_at(tmp_path))


# sweeps
def write_sweep(path, column, rows):
    path.write_text(f" v-sweep          {column}\n" + "".join(f" {g:.6e} {c:.6e}\n" for g, c in rows))
    return path


def test_sweep_is_read(tmp_path):
    rows = [(0.1 * i, -1e-6 * i) for i in range(10)]
    gates, currents = spice.read_wrdata(write_sweep(tmp_path / "n.txt", "i(vdn)", rows), "v-sweep", ["i(vdn)"])
    assert gates[3] == pytest.approx(0.3) and currents[3] == pytest.approx(-3e-6)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    (" v-sweep i(vdp)\n 0 1\n", "header"),
    (" v-sweep i(vdn)\n 0 1\n 0.1 x\n", "cannot read"),
    (" v-sweep i(vdn)\n 0 1\n 0.1 nan\n", "cannot read"),
    ("", "header"),
], ids=["missing", "wrong column", "garbled", "nan", "empty"])
def test_bad_sweep_fails(tmp_path, text, message):
    path = tmp_path / "n.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_wrdata(path, "v-sweep", ["i(vdn)"])


def test_short_sweep_fails_the_fit():
    nmos, pmos = sweeps()
    short = (nmos[0][100:104], nmos[1][100:104])
    with pytest.raises(SquareLawError, match="too short"):
        contention.prediction(short, pmos, 1.2, 3.3)


# prediction
GATES = [0.01 * i for i in range(331)]


def sweeps(gain_n=300e-6, vt_n=0.55, gain_p=250e-6, vt_p=0.6, vddh=3.3):
    nmos = (GATES, [-square_law(gain_n, vt_n, gate, vddh) for gate in GATES])
    pmos = (GATES, [square_law(gain_p, vt_p, gate, contention.LINEAR_DRAIN) for gate in GATES])
    return nmos, pmos


def test_prediction_recovers_the_hand_worked_current():
    nmos, pmos, point = contention.prediction(*sweeps(), 1.2, 3.3)
    print(f"predicted {point['current'] * 1e6:.2f} uA at {point['out']:.3f} V")
    assert nmos["threshold"] == pytest.approx(0.55, abs=1e-6)
    assert pmos["threshold"] == pytest.approx(0.6, abs=1e-6)
    # NMOS in saturation: 300 uA/V2 / 2 * 0.65 V ** 2
    assert point["current"] == pytest.approx(150e-6 * 0.65 ** 2, rel=1e-6)


def test_prediction_with_currents_in_the_wrong_sense_fails():
    nmos, pmos = sweeps()
    flipped = (nmos[0], [-current for current in nmos[1]])
    with pytest.raises(contention.ContentionError, match="wrong sense"):
        contention.prediction(flipped, pmos, 1.2, 3.3)


def test_prediction_with_the_nmos_out_of_saturation_fails():
    # a strong NMOS against a weak PMOS pulls the output low
    with pytest.raises(contention.ContentionError, match="saturation"):
        contention.prediction(*sweeps(gain_n=5e-3, gain_p=20e-6), 1.2, 3.3)


# share and logic
@pytest.mark.parametrize("currents, state", [
    ({"low": 2e-9, "high": 5e-9}, "high"),
    ({"low": 5e-9, "high": 2e-9}, "low"),
    ({"low": -5e-9, "high": 2e-9}, "low"),
], ids=["high worst", "low worst", "negative worst"])
def test_share_takes_the_worst_state_in_either_order(currents, state):
    share, worst = contention.static_share(currents, 1e-6)
    assert worst == state and share == pytest.approx(5e-3)


@pytest.mark.parametrize("currents, inverter, message", [
    ({}, 1e-6, "no converter"),
    ({"low": None, "high": 1e-9}, 1e-6, "low missing"),
    ({"low": 1e-9, "high": math.nan}, 1e-6, "high missing"),
    ({"low": 1e-9, "high": 1e-9}, 0.0, "no static current"),
    ({"low": 1e-9, "high": 1e-9}, None, "no static current"),
])
def test_share_with_a_missing_current_fails(currents, inverter, message):
    with pytest.raises(contention.ContentionError, match=message):
        contention.static_share(currents, inverter)


def test_logic_level_just_inside_and_just_past_ten_percent():
    contention.check_logic("cell", 0.9 * 3.3 + 1e-6, True, 3.3)
    contention.check_logic("cell", 0.1 * 3.3 - 1e-6, False, 3.3)
    with pytest.raises(contention.ContentionError, match="A high"):
        contention.check_logic("cell", 0.9 * 3.3 - 1e-6, True, 3.3)
    with pytest.raises(contention.ContentionError, match="A low"):
        contention.check_logic("cell", 0.1 * 3.3 + 1e-6, False, 3.3)


# whole bench
def cells_file(tmp_path, ports="X A VDD VDDH VSS", name="ma_lsdvf4_1"):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt {name} {ports}\nX0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    return path


def test_netlist_without_a_converter_fails(tmp_path):
    (tmp_path / "header.spice").write_text(header_text())
    run = run_at(tmp_path, netlist=cells_file(tmp_path, ports="VDD VSS", name="ma_tapdh"))
    with pytest.raises(contention.ContentionError, match="none of the converters"):
        contention.bench(run)


def test_converter_with_other_ports_fails(tmp_path):
    (tmp_path / "header.spice").write_text(header_text())
    run = run_at(tmp_path, netlist=cells_file(tmp_path, ports="A X VDD VDDH VSS"))
    with pytest.raises(contention.ContentionError, match="ports"):
        contention.bench(run)


def test_garbled_simulator_output_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(header_text())
    run = run_at(tmp_path, netlist=cells_file(tmp_path))

    def garbled(text, folder, names, deck_name, timeout):
        return spice.parse("inv_i = -1e-4\ninv_y = 3.2\nlsdvf4_low_i = garbage\n", names)

    monkeypatch.setattr(contention.spice, "run", garbled)
    with pytest.raises(spice.SpiceError, match="cannot parse"):
        contention.bench(run)


def test_missing_simulator_output_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(header_text())
    run = run_at(tmp_path, netlist=cells_file(tmp_path))
    monkeypatch.setattr(contention.spice, "run", lambda text, folder, names, deck_name, timeout:
                        spice.parse("inv_i = -1e-4\n", names))
    with pytest.raises(spice.SpiceError, match="not found"):
        contention.bench(run)


def test_main_without_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_VDDH", "SIGNOFF_TEMP", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert contention.main() == 1
    assert "FAIL" in capsys.readouterr().out


def test_bench_at_the_typical_corner(tmp_path, capsys):
    assert NETLIST.is_file(), f"{NETLIST} is missing; make builds it before the unit tests"
    models = spice.models()
    (tmp_path / "header.spice").write_text(
        f"* tt\n.lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerMOShv.lib mos_tt\n.temp 25\n")
    print("running the contention deck at tt")
    contention.bench(run_at(tmp_path, netlist=NETLIST))
    figures = spice.parse(capsys.readouterr().out, ["inv_static_ua", "inv_over_prediction", "lsdvf4_over_inv"])
    assert figures["inv_static_ua"] > 1.0
    assert 0.6 <= figures["inv_over_prediction"] <= 1.6
    assert figures["lsdvf4_over_inv"] < 0.01
