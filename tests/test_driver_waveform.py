"""Pre-driver waveform tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import driver_waveform  # noqa: E402
from malift import spice  # noqa: E402
from malift.char import corners  # noqa: E402

CONFIG = ROOT / "signoff" / "malift.toml"
SHARES = driver_waveform.SHARES


def ramp(start_s, length_s, end_share=1.0, steps=2000):
    """A straight edge from share 0 at start_s to end_share, with flat parts before and after it."""
    times = [0.0] + [start_s + length_s * k / steps for k in range(steps + 1)] + [start_s + length_s + 1e-9]
    shares = [0.0] + [end_share * k / steps for k in range(steps + 1)] + [end_share]
    return times, shares


def ramp_shape():
    """The normalised shape of a straight ramp: share less 0.5 over 0.6, the ends at 0.1 % and 99.9 %."""
    return [(min(max(share, 0.001), 0.999) - 0.5) / 0.6 for share in SHARES]


# crossings and normalising
def test_crossing_interpolates():
    assert driver_waveform.crossing(0.25, [0.0, 1.0, 3.0], [0.0, 0.5, 1.0]) == pytest.approx(0.5)
    assert driver_waveform.crossing(0.75, [0.0, 1.0, 3.0], [0.0, 0.5, 1.0]) == pytest.approx(2.0)


def test_crossing_takes_the_first():
    print("an edge that overshoots and comes back")
    assert driver_waveform.crossing(0.5, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]) == pytest.approx(0.5)


@pytest.mark.parametrize("share", [0.999, 1.0])
def test_crossing_never_reached_fails(share):
    with pytest.raises(driver_waveform.WaveformError, match="never reaches"):
        driver_waveform.crossing(share, [0.0, 1.0], [0.0, 0.998])


@pytest.mark.parametrize("start_s, length_s", [(0.0, 1.0), (1e-9, 0.55e-9), (2e-9, 3e-9)])
def test_straight_ramp_gives_the_ramp_shape(start_s, length_s):
    print(f"a straight ramp of {length_s:g} s from {start_s:g} s")
    times, shares = ramp(start_s, length_s)
    assert driver_waveform.normalise(times, shares) == pytest.approx(ramp_shape(), abs=1e-6)


def test_shape_is_timed_from_the_middle_in_20_to_80_percent_times():
    print("an edge with 20 % at 1, 50 % at 1.5 and 80 % at 3 time units")
    times, shares = [0.0, 1.0, 1.5, 3.0, 4.0], [0.0, 0.2, 0.5, 0.8, 1.0]
    shape = dict(zip(SHARES, driver_waveform.normalise(times, shares)))
    assert (shape[0.2], shape[0.5], shape[0.8]) == (pytest.approx(-0.25), pytest.approx(0.0), pytest.approx(0.75))
    assert shape[1.0] == pytest.approx((3.0 + (0.999 - 0.8) / 0.2 * 1.0 - 1.5) / 2.0)


@pytest.mark.parametrize("end_share", [0.9989, 0.99])
def test_edge_short_of_99_9_percent_fails(end_share):
    print(f"an edge that ends at {end_share:.2%} of its swing")
    with pytest.raises(driver_waveform.WaveformError, match="short of 99.9%"):
        driver_waveform.normalise(*ramp(1e-9, 1e-9, end_share))


def test_edge_just_past_99_9_percent_passes():
    shape = driver_waveform.normalise(*ramp(1e-9, 1e-9, 0.9991))
    assert len(shape) == len(SHARES)


# comparison with a configuration
def config(tmp_path, times, shares=SHARES):
    points = ", ".join(f"[{time!r}, {share!r}]" for time, share in zip(times, shares))
    path = tmp_path / "config.toml"
    path.write_text(f"[models]\nwaveform = [{points}]\n")
    return path


def test_committed_waveform_equals_itself():
    times, shares = corners.waveform(CONFIG, ROOT)
    assert list(shares) == list(SHARES)
    assert driver_waveform.compare([[time, share] for time, share in zip(times, shares)], CONFIG) == []


@pytest.mark.parametrize("offset, found", [(0.0019, 0), (-0.0019, 0), (0.0021, 1), (-0.0021, 1)])
@pytest.mark.parametrize("index", [0, 8, 16])
def test_compare_tolerance_both_sides(tmp_path, index, offset, found):
    print(f"the pre-driver's time at share {SHARES[index]} off by {offset}")
    times = [round((share - 0.5) / 0.6, 4) for share in SHARES]
    points = [[time, share] for time, share in zip(times, SHARES)]
    points[index][0] += offset
    lines = driver_waveform.compare(points, config(tmp_path, times), tmp_path)
    assert len(lines) == found
    if found:
        assert lines[0].startswith(f"share {SHARES[index]:g}: ")


def test_compare_finds_every_time_that_differs(tmp_path):
    times = [round((share - 0.5) / 0.6, 4) for share in SHARES]
    points = [[time + 0.01, share] for time, share in zip(times, SHARES)]
    assert len(driver_waveform.compare(points, config(tmp_path, times), tmp_path)) == len(SHARES)


@pytest.mark.parametrize("shares", [
    SHARES[:13] + (0.95,) + SHARES[14:], SHARES[:-2] + SHARES[-1:], (0.0, 0.5, 1.0),
], ids=["one-share-moved", "one-share-left-out", "three-shares"])
def test_compare_of_other_shares_fails(tmp_path, shares):
    times = [round((share - 0.5) / 0.6, 4) for share in shares]
    points = [[round((share - 0.5) / 0.6, 4), share] for share in SHARES]
    lines = driver_waveform.compare(points, config(tmp_path, times, shares), tmp_path)
    assert len(lines) == 1 and "shares" in lines[0] and "are not" in lines[0]


def test_compare_with_no_waveform_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(corners.CornerError, match="0 \\[models\\] waveform entries"):
        driver_waveform.compare([[0.0, 0.0]], path, tmp_path)


# runs with a stand-in for ngspice
@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """Write a straight edge of N for each deck; lengths[edge] sets its length, ends[edge] its last share.

    main's runs go to tmp_path rather than build/driver_waveform.
    """
    shape = driver_waveform.shape
    monkeypatch.setattr(driver_waveform, "shape", lambda netlist: shape(netlist, tmp_path / "main"))
    state = {"lengths": {"rise": 0.4e-9, "fall": 0.3e-9}, "ends": {"rise": 1.0, "fall": 1.0}, "decks": {}}

    def execute(deck_text, folder, deck_name="deck.cir", timeout=600, path=None):
        folder = Path(folder)
        edge = folder.name
        state["decks"][edge] = deck_text
        times, shares = ramp(1e-9, state["lengths"][edge], state["ends"][edge], steps=500)
        volts = [share * 1.2 if edge == "rise" else 1.2 * (1 - share) for share in shares]
        folder.mkdir(parents=True, exist_ok=True)
        rows = "\n".join(f"{time:.12e} {value:.12e}" for time, value in zip(times, volts))
        (folder / "edge.txt").write_text(f"time v(n)\n{rows}\n")
        return spice.Output(folder / deck_name, folder / "edge.log", "", "")

    monkeypatch.setattr(spice, "execute", execute)
    return state


def test_shape_is_the_mean_of_both_edges(tmp_path, fake_ngspice):
    print("a rising and a falling straight edge of the pre-driver")
    shape = driver_waveform.edge("rise", tmp_path / "inv.spice", tmp_path), \
        driver_waveform.edge("fall", tmp_path / "inv.spice", tmp_path)
    assert shape[0] == pytest.approx(ramp_shape(), abs=1e-6) and shape[1] == pytest.approx(ramp_shape(), abs=1e-6)
    shape = driver_waveform.shape(tmp_path / "inv.spice")
    assert [share for _, share in shape] == list(SHARES)
    assert [time for time, _ in shape] == [round(time, 4) for time in ramp_shape()]
    assert fake_ngspice["decks"]["rise"].splitlines()[0] == "* kit inv_1 pre-driver, node N rise, tt 25 C"
    assert "vin IN 0 pwl(0 1.2 1e-09 1.2 " in fake_ngspice["decks"]["rise"]
    assert "vin IN 0 pwl(0 0.0 1e-09 0.0 " in fake_ngspice["decks"]["fall"]


@pytest.mark.parametrize("matches, code, says", [(True, 0, "PASS"), (False, 1, "FAIL")])
def test_check_of_a_configuration(tmp_path, capsys, fake_ngspice, matches, code, says):
    times = [round(time, 4) + (0 if matches else 0.01) for time in ramp_shape()]
    netlist = tmp_path / "inv.spice"
    netlist.write_text("* kit inv_1\n")
    assert driver_waveform.main(["--netlist", str(netlist), "--check", str(config(tmp_path, times))]) == code
    out = capsys.readouterr().out
    print(out.strip())
    assert "\nwaveform = [[-0.8317, 0], [-0.8167, 0.01], " in out
    assert f"{says}: [models] waveform of " in out


def test_edge_that_stops_short_fails(tmp_path, capsys, fake_ngspice):
    fake_ngspice["ends"]["fall"] = 0.998
    netlist = tmp_path / "inv.spice"
    netlist.write_text("* kit inv_1\n")
    assert driver_waveform.main(["--netlist", str(netlist)]) == 1
    assert "FAIL: the edge ends at 99.80% of its swing, short of 99.9%" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys):
    assert driver_waveform.main(["--netlist", str(tmp_path / "none.spice")]) == 1
    out = capsys.readouterr().out
    assert "FAIL: " in out and "none.spice not found" in out
