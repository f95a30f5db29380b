"""Liberty supply split cross-check tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import char_crosscheck as crosscheck  # noqa: E402

LIB = ROOT / "cells" / "ma_lsdvf4_1" / "ma_lsdvf4_1__typ_1p20V_3p30V_25C.lib"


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


def test_missing_files_fail(tmp_path, capsys):
    print("a Liberty file that is not there")
    assert crosscheck.main(["--lib", str(tmp_path / "none.lib"), "--netlist", str(LIB)]) == 1
    assert "FAIL:" in capsys.readouterr().out
