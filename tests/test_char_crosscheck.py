"""Liberty supply split cross-check tests"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import char_crosscheck as crosscheck  # noqa: E402
from malift import spice  # noqa: E402
from malift.char import corners, liberty  # noqa: E402

LIB = ROOT / "cells" / "ma_lsdvf4_1" / "ma_lsdvf4_1__typ_1p20V_3p30V_25C.lib"
CONFIG = ROOT / "signoff" / "malift.toml"
KIT_CONFIG = ROOT / "tests" / "cases" / "kitref" / "kit.toml"
TYP = corners.Corner("typ_1p20V_3p30V_25C", "tt", 1.2, 3.3, 25.0)
WAVEFORM = corners.waveform(CONFIG, ROOT)
PROJECT_CORNERS = ["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C", "cold_1p08V_3p60V_m40C"]


def figures():
    static = {"!A": {"VDD": 100.0, "VDDH": 2.0}, "A": {"VDD": 150.0, "VDDH": 300.0}}
    energy = {("rise", "VDD"): 0.005, ("rise", "VDDH"): 0.28, ("fall", "VDD"): 0.026, ("fall", "VDDH"): 0.40}
    leakage = {(state, supply): value for state, powers in static.items() for supply, value in powers.items()}
    return static, energy, leakage, dict(energy)


def test_equal_figures_agree():
    print("equal figures")
    lines, misses = crosscheck.compare(*figures())
    assert misses == 0 and len(lines) == 8


@pytest.mark.parametrize("factor, misses", [(1.049, 0), (1.051, 1), (0.951, 0), (0.949, 1)])
def test_energy_tolerance_both_sides(factor, misses):
    print(f"energy scaled by {factor}")
    static, energy, leakage, table = figures()
    table[("fall", "VDDH")] *= factor
    assert crosscheck.compare(static, energy, leakage, table)[1] == misses


@pytest.mark.parametrize("value, misses", [(157.4, 0), (157.6, 1), (142.6, 0), (142.4, 1)])
def test_leakage_tolerance_both_sides(value, misses):
    print(f"leakage of A from VDD at {value} pW")
    static, energy, leakage, table = figures()
    leakage[("A", "VDD")] = value
    assert crosscheck.compare(static, energy, leakage, table)[1] == misses


@pytest.mark.parametrize("value, misses", [(2.99, 0), (3.01, 1), (1.01, 0), (0.99, 1)])
def test_small_leakage_has_a_floor(value, misses):
    print(f"leakage of !A from VDDH at {value} pW against 2 pW")
    static, energy, leakage, table = figures()
    leakage[("!A", "VDDH")] = value
    assert crosscheck.compare(static, energy, leakage, table)[1] == misses


def test_swapped_supplies_differ():
    print("supplies swapped in the Liberty figures")
    static, energy, leakage, table = figures()
    table[("rise", "VDD")], table[("rise", "VDDH")] = table[("rise", "VDDH")], table[("rise", "VDD")]
    leakage[("A", "VDD")], leakage[("A", "VDDH")] = leakage[("A", "VDDH")], leakage[("A", "VDD")]
    assert crosscheck.compare(static, energy, leakage, table)[1] == 4


def test_swapped_edges_differ():
    print("edges swapped in the Liberty figures")
    static, energy, leakage, table = figures()
    table[("rise", "VDDH")], table[("fall", "VDDH")] = table[("fall", "VDDH")], table[("rise", "VDDH")]
    assert crosscheck.compare(static, energy, leakage, table)[1] == 2


def test_missing_leakage_state_fails():
    print("no leakage of A from VDDH")
    static, energy, leakage, table = figures()
    del leakage[("A", "VDDH")]
    with pytest.raises(crosscheck.CheckError, match="no leakage of A from VDDH"):
        crosscheck.compare(static, energy, leakage, table)


def test_committed_liberty_reads():
    print("reading the committed Liberty file")
    leakage, table, slew, load = crosscheck.from_liberty(LIB.read_text())
    assert (slew, load) == (0.0966, 0.0648)
    assert set(leakage) == {("!A", "VDD"), ("!A", "VDDH"), ("A", "VDD"), ("A", "VDDH")}
    assert set(table) == {("rise", "VDD"), ("rise", "VDDH"), ("fall", "VDD"), ("fall", "VDDH")}


def test_repeated_leakage_group_fails():
    print("a leakage group given twice")
    text = LIB.read_text()
    start = text.index("    leakage_power () {")
    end = text.index("    }\n", start) + len("    }\n")
    with pytest.raises(crosscheck.CheckError, match="given twice"):
        crosscheck.from_liberty(text[:end] + text[start:end] + text[end:])


def test_missing_internal_power_fails():
    print("the VDD internal_power group taken out")
    text = LIB.read_text()
    start = text.index("      internal_power () {")
    end = text.index("      internal_power () {", start + 1)
    with pytest.raises(crosscheck.CheckError, match="internal_power gives"):
        crosscheck.from_liberty(text[:start] + text[end:])


def test_committed_liberty_names_itself_in_errors():
    text = LIB.read_text().replace("area : 90.72;", "area : 90.72", 1)
    with pytest.raises(liberty.LibertyError, match="cells/x.lib, line \\d+: expected ';'"):
        crosscheck.from_liberty(text, source="cells/x.lib")


# runs and corners
@pytest.fixture
def no_ngspice(monkeypatch):
    """Fail a test that would start a simulation."""
    def run(*arguments, **options):
        raise AssertionError("the cross-check started a simulation")

    monkeypatch.setattr(spice, "run", run)


def failed(capsys, code, pattern):
    out = capsys.readouterr().out
    print(out.strip())
    assert code == 1 and "FAIL: " in out and pattern in out


def test_missing_files_fail(tmp_path, capsys, no_ngspice):
    print("a Liberty file that is not there")
    code = crosscheck.main(["--corner", TYP.name, "--lib", str(tmp_path / "none.lib"), "--netlist", str(LIB)])
    failed(capsys, code, "none.lib not found")


@pytest.mark.parametrize("missing", ["lib", "netlist"])
def test_check_of_a_missing_file_fails(tmp_path, missing, no_ngspice):
    lib = tmp_path / "none.lib" if missing == "lib" else LIB
    netlist = tmp_path / "none.spice" if missing == "netlist" else LIB
    with pytest.raises(crosscheck.CheckError, match=f"none.{'lib' if missing == 'lib' else 'spice'} not found"):
        crosscheck.check(TYP, lib, netlist, WAVEFORM)


@pytest.mark.parametrize("argv", [
    ["--corner", "typ_1p20V_3p30V_25C", "--corner", "slow_1p08V_3p00V_125C", "--lib", str(LIB)],
    ["--lib", str(LIB)],
], ids=["two-corners", "every-corner"])
def test_liberty_file_of_more_than_one_corner_fails(capsys, argv, no_ngspice):
    failed(capsys, crosscheck.main(argv), "--lib needs exactly one --corner")


def test_unknown_corner_fails(capsys, no_ngspice):
    failed(capsys, crosscheck.main(["--corner", "cold_nokit"]), "no corner cold_nokit")


def test_corner_without_vddh_fails(capsys, no_ngspice):
    print("the kit's corner of one supply, named on the command line")
    code = crosscheck.main(["--config", str(KIT_CONFIG), "--corner", "typ_1p20V_25C", "--lib", str(LIB)])
    failed(capsys, code, "gives no voltage for VDDH")


@pytest.mark.parametrize("text, pattern", [(None, "cannot read"), ("[[corner]\n", "not TOML")],
                         ids=["missing", "not-toml"])
def test_bad_configuration_fails(tmp_path, capsys, text, pattern, no_ngspice):
    path = tmp_path / "config.toml"
    if text is not None:
        path.write_text(text)
    failed(capsys, crosscheck.main(["--config", str(path)]), pattern)


@pytest.fixture
def checked(monkeypatch):
    """Replace check by a stand-in that records its corners; misses[name] spoils one."""
    calls, misses = [], {}

    def check(corner, lib, netlist, waveform):
        calls.append((corner.name, Path(lib), waveform))
        return [f"energy of {corner.name}"], misses.get(corner.name, 0)

    monkeypatch.setattr(crosscheck, "check", check)
    return calls, misses


def test_every_corner_is_checked(capsys, checked):
    print(f"every corner of {CONFIG.name}")
    calls, _ = checked
    assert crosscheck.main(["--config", str(CONFIG)]) == 0
    assert [name for name, _, _ in calls] == PROJECT_CORNERS
    assert [lib for _, lib, _ in calls] == [ROOT / "cells" / "ma_lsdvf4_1" / f"ma_lsdvf4_1__{name}.lib"
                                             for name in PROJECT_CORNERS]
    assert all(waveform == WAVEFORM for _, _, waveform in calls)
    out = capsys.readouterr().out
    assert "cold_1p08V_3p60V_m40C: energy of cold_1p08V_3p60V_m40C" in out
    assert f"PASS: every supply's leakage and energy agrees at {', '.join(PROJECT_CORNERS)}" in out


def test_corner_without_vddh_fails(capsys, checked):
    print(f"every corner of {KIT_CONFIG.name}, whose own corner has no VDDH")
    calls, _ = checked
    failed(capsys, crosscheck.main(["--config", str(KIT_CONFIG)]), "gives no voltage for VDDH")
    assert "typ_1p20V_25C" not in [name for name, _, _ in calls]


def test_misses_of_every_corner_add_up(capsys, checked):
    calls, misses = checked
    misses.update({"typ_1p20V_3p30V_25C": 1, "cold_1p08V_3p60V_m40C": 2})
    failed(capsys, crosscheck.main([]), "3 figures differ")
    assert len(calls) == 3


def test_one_corner_with_its_liberty_file(capsys, checked, tmp_path):
    calls, _ = checked
    assert crosscheck.main(["--corner", "slow_1p08V_3p00V_125C", "--lib", str(tmp_path / "slow.lib")]) == 0
    assert [(name, lib) for name, lib, _ in calls] == [("slow_1p08V_3p00V_125C", tmp_path / "slow.lib")]


# the second route to each supply's energy, by hand
RUNS = {
    # A rises and X rises to 3.3 V through 0.0648 pF (213.84 fC)
    "rise": dict(charge_vdd=-12e-15, charge_vddh=-313.84e-15, charge_a=-2e-15, charge_vss=114e-15,
                 after_vdd=-1e-10, after_vddh=-1e-9, after_a=-1e-11, after_vss=1.11e-9,
                 energy_vdd=15e-15, energy_vddh=1.05e-12, energy_a=1e-15, energy_vss=0.0,
                 static_vdd=120e-12, static_vddh=33e-12, static_a=0.0, static_vss=0.0, vstart=0.0, vend=3.3),
    # A falls and X falls from 3.3 V
    "fall": dict(charge_vdd=-5e-15, charge_vddh=-50e-15, charge_a=2e-15, charge_vss=266.84e-15,
                 after_vdd=-0.5e-10, after_vddh=-0.5e-9, after_a=0.0, after_vss=0.55e-9,
                 energy_vdd=6e-15, energy_vddh=165e-15, energy_a=-1e-15, energy_vss=0.0,
                 static_vdd=240e-12, static_vddh=66e-12, static_a=12e-12, static_vss=0.0, vstart=3.3, vend=0.0),
}


@pytest.fixture
def fake_run(monkeypatch):
    """Replace spice.run by the figures of RUNS; change[edge] adds to them."""
    ran, change = [], {"rise": {}, "fall": {}}

    def run(deck_text, folder, names, deck_name="deck.cir", timeout=600, path=None):
        edge = deck_name[:-len(".cir")]
        ran.append((edge, Path(folder), deck_text))
        figures = dict(RUNS[edge])
        for name, value in change[edge].items():
            figures[name] += value
        assert sorted(names) == sorted(figures)
        return figures

    monkeypatch.setattr(spice, "run", run)
    return ran, change


def simulate(tmp_path):
    return crosscheck.simulate(TYP, "build/extracted/ma_lsdvf4_1.spice", 0.0966, 0.0648, WAVEFORM, tmp_path)


def test_energy_by_a_second_route_by_hand(tmp_path, fake_run):
    print("each supply's energy from what it delivers and what its domain returns through the ground")
    ran, _ = fake_run
    static, energy = simulate(tmp_path)
    assert [(edge, folder) for edge, folder, _ in ran] == [("rise", tmp_path / TYP.name / "rise"),
                                                           ("fall", tmp_path / TYP.name / "fall")]

    # rise: VDDH returns 313.815 fC less the load's 213.84 fC, VDD the rest of the ground's 113.97225 fC
    window = 25e-9
    ground_vddh = (313.84e-15 - 1e-9 * window) - 213.84e-15
    ground_vdd = (114e-15 - 1.11e-9 * window) - ground_vddh
    assert energy[("rise", "VDDH")] == pytest.approx(
        ((1.05e-12 - 3.3 * 1e-9 * window + 3.3 * ground_vddh) / 2 - 3.3 * 213.84e-15 / 2) * 1e12)
    assert energy[("rise", "VDDH")] == pytest.approx(0.3370815)
    assert energy[("rise", "VDD")] == pytest.approx(((15e-15 - 1.2 * 1e-10 * window + 1.2 * ground_vdd) / 2) * 1e12)
    assert energy[("rise", "VDD")] == pytest.approx(0.01589685)

    # fall: the load's charge returns through VDDH's domain
    ground_vddh = (50e-15 - 0.5e-9 * window) + 213.84e-15
    ground_vdd = (266.84e-15 - 0.55e-9 * window) - ground_vddh
    assert energy[("fall", "VDDH")] == pytest.approx(
        ((165e-15 - 3.3 * 0.5e-9 * window + 3.3 * ground_vddh) / 2 - 3.3 * 213.84e-15 / 2) * 1e12)
    assert energy[("fall", "VDDH")] == pytest.approx(0.16495875)
    assert energy[("fall", "VDD")] == pytest.approx(0.0047985)

    # leakage: the input's static power counts with VDD
    assert static == {"!A": pytest.approx({"VDD": 120.0, "VDDH": 33.0}),
                      "A": pytest.approx({"VDD": 252.0, "VDDH": 66.0})}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ground_charge_adds_half_its_energy_to_vdd(tmp_path, fake_run, edge):
    print(f"A {edge}: 1 fC more into the ground adds 0.6 fJ to VDD and nothing to VDDH")
    _, change = fake_run
    _, base = simulate(tmp_path)
    change[edge]["charge_vss"] = 1e-15
    _, more = simulate(tmp_path)
    assert more[(edge, "VDD")] - base[(edge, "VDD")] == pytest.approx(1.2 * 1e-15 / 2 * 1e12)
    assert more[(edge, "VDDH")] == base[(edge, "VDDH")]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_vddh_charge_moves_the_ground_between_the_domains(tmp_path, fake_run, edge):
    print(f"A {edge}: VDDH delivers 1 fC more at the same energy, so its domain returns 1 fC more")
    _, change = fake_run
    _, base = simulate(tmp_path)
    change[edge]["charge_vddh"] = -1e-15
    _, more = simulate(tmp_path)
    assert more[(edge, "VDDH")] - base[(edge, "VDDH")] == pytest.approx(3.3 * 1e-15 / 2 * 1e12)
    assert more[(edge, "VDD")] - base[(edge, "VDD")] == pytest.approx(-1.2 * 1e-15 / 2 * 1e12)


def test_settled_current_comes_off_over_the_window(tmp_path, fake_run):
    print("VDDH's settled current after the rise doubled")
    _, change = fake_run
    _, base = simulate(tmp_path)
    change["rise"]["after_vddh"] = -1e-9
    _, more = simulate(tmp_path)
    assert more[("rise", "VDDH")] - base[("rise", "VDDH")] == pytest.approx(-3.3 * 1e-9 * 25e-9 * 1e12)


def test_cross_check_deck_drives_the_waveform(tmp_path, fake_run):
    ran, _ = fake_run
    simulate(tmp_path)
    decks_run = {edge: text for edge, _, text in ran}
    assert decks_run["rise"].splitlines()[0] == "* ma_lsdvf4_1 supply split cross-check, A rise, typ_1p20V_3p30V_25C"
    points = re.search(r"^va A 0 pwl\((.*)\)$", decks_run["rise"], re.M).group(1).split()
    assert len(points) == 2 * 18 and points[:4] == ["0", "0", "2e-08", "0"] and points[-1] == "1.2"
    assert float(points[-2]) == pytest.approx(20e-9 + 3.3275 * 0.0966e-9, rel=1e-8, abs=0)
    falling = re.search(r"^va A 0 pwl\((.*)\)$", decks_run["fall"], re.M).group(1).split()
    assert falling[:4] == ["0", "1.2", "2e-08", "1.2"] and falling[-1] == "0"
    assert "vvddh VDDH 0 3.3" in decks_run["rise"].splitlines()


def test_simulation_failure_fails_the_check(tmp_path, capsys, monkeypatch):
    def run(*arguments, **options):
        raise spice.SpiceError("rise.cir: ngspice not found on PATH")

    monkeypatch.setattr(spice, "run", run)
    failed(capsys, crosscheck.main(["--corner", TYP.name]), "ngspice not found")
