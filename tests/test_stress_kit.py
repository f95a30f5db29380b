"""Kit flip-flop stress tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402
import stress_kit  # noqa: E402

CORNER = stress.Supplies("corner", 1.2, 3.3)
RATING = stress.Supplies("rating", 1.32, 3.6)


def peak(value, supplies=CORNER, model="sg13_lv_nmos", device="X1"):
    return stress.Peak(value, stress_kit.KIT_FLOP, device, model, ("d", "g", "s", "b"), ("d", "s"), 1e-9, supplies)


def test_kit_flop_follows_the_own_sequence():
    own = stress.FLOPS["ma_dfrls_1"]
    flop = stress_kit.kit_flop()
    assert [levels for levels, _ in flop.sequence] == [levels for levels, _ in own.sequence]
    for (_, outputs), (_, mine) in zip(flop.sequence, own.sequence):
        assert outputs == {"Q": mine["Q"], "Q_N": 1 - mine["Q"]}
    assert flop.supplies == ("VDD",)
    assert set(flop.models) == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert stress.flop_steps(flop)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_greatest_share_in_either_order(order):
    # the larger voltage, 1.40 V of 1.32 V, has the smaller share
    first = peak(1.30, CORNER, device="XA")
    second = peak(1.40, RATING, device="XB")
    peaks = [[first, second][k] for k in order]
    assert stress_kit.worst_lv(peaks).device == "XA"


def test_worst_just_past_an_equal_share():
    level = peak(1.26, CORNER, device="XA")
    above = peak(1.26 + 1e-6, CORNER, device="XB")
    assert stress_kit.worst_lv([level, above]).device == "XB"
    assert stress_kit.worst_lv([above, level]).device == "XB"


def test_worst_ignores_thick_devices():
    assert stress_kit.worst_lv([peak(3.0, model="sg13_hv_nmos", device="XH"), peak(1.0, device="XL")]).device == "XL"


def test_no_thin_peak_fails():
    with pytest.raises(stress.StressError, match="no sg13_lv device"):
        stress_kit.worst_lv([peak(3.0, model="sg13_hv_pmos")])
    with pytest.raises(stress.StressError):
        stress_kit.worst_lv([])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(stress.StressError, match="not one of"):
        stress_kit.measure(tmp_path / "x.spice", "nokit_corner", tmp_path)


def test_missing_netlist_fails(tmp_path, capsys):
    assert stress_kit.main(["--netlist", str(tmp_path / "none.spice"), "--corner", "typ_1p20V_3p30V_25C",
                            "--run", str(tmp_path / "run")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_garbled_netlist_fails(tmp_path, capsys):
    netlist = tmp_path / "kit.spice"
    netlist.write_text(".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\nX0 a b\n.ends\n")
    assert stress_kit.main(["--netlist", str(netlist), "--corner", "typ_1p20V_3p30V_25C",
                            "--run", str(tmp_path / "run")]) == 1
    assert "FAIL" in capsys.readouterr().out
