"""Margins cross-check tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import margins_crosscheck as check  # noqa: E402


def own(value, meas=None):
    return {"rise": value, "rise_meas": value if meas is None else meas}


# the tolerance is 10 % of the own deck's figure
@pytest.mark.parametrize("bench, own_value, meas, plain, failures", [
    (1.0e-9, 1.0e-9, 1.0e-9, 0.9e-9, 0),
    (1.0e-9, 1.111e-9, 1.0e-9, 0.9e-9, 0),
    (1.0e-9, 1.112e-9, 1.0e-9, 0.9e-9, 1),
    (1.101e-9, 1.0e-9, 1.0e-9, 0.9e-9, 2),
    (1.0e-9, 1.0e-9, 0.5e-9, 0.9e-9, 1),
    (1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9, 1),
    (0.9e-9, 0.9e-9, 0.9e-9, 1.0e-9, 1),
    (None, 1.0e-9, 1.0e-9, 0.9e-9, 3),
], ids=["equal", "just inside", "own just past", "bench just past", "meas half", "shift does nothing",
        "shift helps", "bench missing"])
def test_comparison_of_one_point(bench, own_value, meas, plain, failures):
    found = check.compare("rise", {"rise": bench}, own(own_value, meas), {"rise": plain})
    print(found)
    assert len(found) == failures


# the flop: the bench's CLK-to-Q edges against the own deck's
RISE, FALL = 3.16e-9, 1.48e-9


def flop_own(rise=RISE, fall=FALL):
    return {"rise": rise, "rise_meas": rise, "fall": fall, "fall_meas": fall}


def flop_failures(bench, own=None, plain=None):
    own = own or flop_own()
    plain = plain or {"rise": 0.9 * RISE, "fall": 0.9 * FALL}
    return [failure for edge in ("rise", "fall") for failure in check.compare(edge, bench, own, plain)]


def bench_result(write1, write0):
    delays = {name: 1e-9 for name, *_ in check.flop.JUDGED}
    delays.update(write1_first=write1, write0=write0)
    return {"delays": delays}


@pytest.mark.parametrize("write1, write0, failures", [
    (RISE, FALL, 0),
    (2 * RISE, FALL, 2),
    (RISE, FALL / 2, 3),
    (FALL, RISE, 5),
], ids=["agrees", "rise-doubled", "fall-halved", "edges-swapped"])
def test_flop_comparison_catches_a_factor_of_two_and_a_swapped_edge(write1, write0, failures):
    print(f"bench write 1 {write1 * 1e9:.2f} ns, write 0 {write0 * 1e9:.2f} ns")
    found = flop_failures(check.flop_bench_delays(bench_result(write1, write0)))
    print(found)
    assert len(found) == failures


def test_flop_bench_delays_are_the_first_write_of_each_value():
    found = check.flop_bench_delays(bench_result(RISE, FALL))
    assert found == {"rise": RISE, "fall": FALL}


def clock_and_q(rise_after, fall_after, vdd=1.08, vddh=3.6):
    """CLK rising at 10 ns and 50 ns (100 ps edges), Q following after the given delays from the 50 % points."""
    times = [0.0, 10e-9, 10.1e-9, 30e-9, 30.1e-9, 50e-9, 50.1e-9, 80e-9]
    clk = [0.0, 0.0, vdd, vdd, 0.0, 0.0, vdd, vdd]
    q = []
    for time in times:
        if time < 10.05e-9 + rise_after:
            q.append(0.0)
        elif time < 50.05e-9 + fall_after:
            q.append(vddh)
        else:
            q.append(0.0)
    extra = sorted({10.05e-9 + rise_after, 50.05e-9 + fall_after})
    for time in extra:
        k = next(i for i, t in enumerate(times) if t > time)
        times.insert(k, time)
        clk.insert(k, clk[k - 1] if clk[k - 1] == clk[k] else clk[k - 1])
        q.insert(k, 0.9 * vddh if time == 10.05e-9 + rise_after else 0.1 * vddh)
    return times, clk, q


def test_flop_own_crossing_code():
    times, clk, q = clock_and_q(2e-9, 1e-9)
    found = check.flop_delays(times, clk, q, 1.08, 3.6)
    assert found["rise"] == pytest.approx(2e-9, rel=1e-6) and found["fall"] == pytest.approx(1e-9, rel=1e-6)


def test_flop_own_deck_without_a_second_clock_edge_fails():
    times, clk, q = clock_and_q(2e-9, 1e-9)
    clk = [min(value, 1.08) if time < 40e-9 else 0.0 for time, value in zip(times, clk)]
    with pytest.raises(check.second.CheckError, match="second time"):
        check.flop_delays(times, clk, q, 1.08, 3.6)


def test_flop_deck_is_written_apart_from_the_bench():
    text = check.flop_deck(("ss", -40, 1.08, 3.6))
    assert text.startswith("* ma_dfrls_1 margins cross-check, ss -40 C VDD 1.08 V VDDH 3.6 V")
    assert "meas tran rise_meas trig v(clk) val=0.54 rise=1 targ v(q) val=3.24 rise=1" in text
    assert "pwl" not in text


def test_missing_flop_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(check, "crosscheck", lambda: [])
    assert check.main(["--flop-netlist", str(tmp_path / "none.spice")]) == 1
    assert "FAIL netlist not found" in capsys.readouterr().out
