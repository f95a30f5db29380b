"""Race cross-check tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import race_crosscheck as check  # noqa: E402


def point(**changes):
    values = {"vth": 0.62, "clock_time": 80e-12, "gate_time": 180e-12, "race_margin": 100e-12,
              "q_deviation": 0.03, "slave_margin": 1.3, "disturbed": False}
    values.update(changes)
    return values


# times agree within 5 ps or 5 %, volts within 5 mV
@pytest.mark.parametrize("changes, failures", [
    ({}, 0),
    ({"clock_time": 84.9e-12}, 0),
    ({"clock_time": 85.1e-12}, 1),
    ({"clock_time": 74.9e-12}, 1),
    ({"gate_time": 188.9e-12, "race_margin": 104.9e-12}, 0),
    ({"gate_time": 189.1e-12, "race_margin": 109.1e-12}, 2),
    ({"vth": 0.6249}, 0),
    ({"vth": 0.6251}, 1),
    ({"q_deviation": 0.0251}, 0),
    ({"q_deviation": 0.0249}, 1),
    ({"slave_margin": 1.3051}, 1),
    ({"disturbed": True}, 1),
    ({"race_margin": None}, 1),
], ids=["equal", "clock just inside", "clock just past", "clock just past below", "gate inside by share",
        "gate past by share", "vth inside", "vth past", "q inside", "q past", "slave past", "verdict",
        "margin missing"])
def test_comparison_of_one_point(changes, failures):
    found = check.compare(point(**changes), point())
    print(found)
    assert len(found) == failures


def test_negative_margin_without_disturbance_is_reported():
    own = point(race_margin=-10e-12)
    found = check.compare(point(race_margin=-10e-12), own)
    print(found)
    assert len(found) == 1 and "before the stack closes" in found[0]


def test_bench_missing_a_figure_differs():
    bench = point()
    del bench["gate_time"]
    assert any(line.startswith("gate_time") for line in check.compare(bench, point()))


def test_own_edge_has_the_slew_and_middle():
    points = check.edge(2.5074, 11e-9, 1.32, 0.0)
    times = [time for time, _ in points]
    volts = [volts for _, volts in points]

    def at(level):
        for k in range(1, len(volts)):
            if volts[k - 1] >= level >= volts[k]:
                return times[k - 1] + (level - volts[k - 1]) / (volts[k] - volts[k - 1]) * (times[k] - times[k - 1])

    assert at(0.66) == pytest.approx(11e-9, abs=1e-15)
    assert at(0.2 * 1.32) - at(0.8 * 1.32) == pytest.approx(2.5074e-9, rel=1e-6)


def test_subcircuit_of_a_missing_cell_fails(tmp_path):
    path = tmp_path / "other.cdl"
    path.write_text(".SUBCKT other A Y\nMN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(check.CheckError, match="no complete .SUBCKT ma_dfrls_1"):
        check.cdl_subcircuit(path)
