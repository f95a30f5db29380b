"""Long-channel comparison tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import longchannel  # noqa: E402
from malift import spice  # noqa: E402

KIT_CDL_LINES = (
    ".SUBCKT sg13g2_inv_1 Y A VDD VSS",
    "*.PININFO A:I Y:O VDD:B VSS:B",
    "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1",
    "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1",
    ".ENDS",
)


def output(vdd=1.2, **changes):
    """ngspice's measurement lines of a whole run, with some values changed or left out (None)."""
    values = {"y_before_rise": vdd, "y_before_fall": 0.0, "y_end": vdd,
              "delay_rise": "6.05e-11", "delay_fall": "5.33e-11"}
    values.update(changes)
    return "\n".join(f"{name:<20}=  {value}" for name, value in values.items() if value is not None)


def delays(scale=1.0):
    return {1.2: (60e-12 * scale, 54e-12 * scale), 1.0: (78e-12, 70e-12), 0.8: (124e-12, 112e-12)}


# factors

def test_raw_factors_to_the_printed_digits():
    print("raw factors at 1.2, 1.0 and 0.8 V")
    assert [f"{longchannel.factor(vdd):.2f}" for vdd in (1.2, 1.0, 0.8)] == ["1.48", "2.04", "3.20"]
    assert [round(longchannel.factor(vdd), 2) for vdd in (1.2, 1.0, 0.8)] == [1.48, 2.04, 3.2]


def test_normalised_factors_to_the_printed_digits():
    print("factors normalised to 1.2 V")
    factors = longchannel.normalise({vdd: longchannel.factor(vdd) for vdd in (1.2, 1.0, 0.8)})
    assert [f"{factors[vdd]:.2f}" for vdd in (1.2, 1.0, 0.8)] == ["1.00", "1.38", "2.16"]


@pytest.mark.parametrize("vdd, vt", [(0.3, 0.3), (0.8, 0.81), (1.2, 1.5)])
def test_threshold_at_or_above_vdd_fails(vdd, vt):
    print(f"Vt = {vt} V at VDD = {vdd} V")
    with pytest.raises(longchannel.BenchError, match="not below VDD"):
        longchannel.factor(vdd, vt)


def test_threshold_just_below_vdd_is_computed():
    print("Vt = 0.79 V at VDD = 0.8 V")
    assert longchannel.factor(0.8, 0.79) == pytest.approx(8000.0)


def test_threshold_above_the_lowest_vdd_fails_the_table():
    print("Vt = 0.9 V over the three VDDs")
    with pytest.raises(longchannel.BenchError, match="not below VDD = 0.8"):
        longchannel.rows(delays(), vt=0.9)


@pytest.mark.parametrize("vdd", [float("nan"), float("inf")])
def test_vdd_that_is_not_finite_fails(vdd):
    print(f"VDD = {vdd}")
    with pytest.raises(longchannel.BenchError, match="finite"):
        longchannel.factor(vdd)


# normalising

@pytest.mark.parametrize("values, expected", [
    ({1.2: 2.0, 0.8: 3.0}, {1.2: 1.0, 0.8: 1.5}),
    ({1.2: 3.0, 0.8: 2.0}, {1.2: 1.0, 0.8: 2.0 / 3.0}),
    ({0.8: 3.0, 1.2: 2.0}, {1.2: 1.0, 0.8: 1.5}),
    ({0.8: 2.0, 1.2: 3.0}, {1.2: 1.0, 0.8: 2.0 / 3.0}),
])
def test_normalising_divides_by_the_reference_in_either_order(values, expected):
    print(f"normalising {values}")
    result = longchannel.normalise(values)
    assert result == pytest.approx(expected)
    assert result[1.2] == 1.0


@pytest.mark.parametrize("values, match", [
    ({1.0: 2.0, 0.8: 3.0}, "no value at the reference"),
    ({1.2: 0.0, 0.8: 3.0}, "not a positive number"),
    ({1.2: -1.0, 0.8: 3.0}, "not a positive number"),
    ({1.2: float("nan"), 0.8: 3.0}, "not a positive number"),
])
def test_normalising_without_a_usable_reference_fails(values, match):
    print(f"normalising {values}")
    with pytest.raises(longchannel.BenchError, match=match):
        longchannel.normalise(values)


# rows, table and figures

def test_raw_and_normalised_columns_are_not_swapped():
    print("rows from unequal delays")
    rows = {row.vdd: row for row in longchannel.rows(delays())}
    assert rows[1.2].factor_normalised == 1.0
    assert rows[1.2].delay_normalised == 1.0
    assert rows[1.2].factor == pytest.approx(1.2 / 0.81)
    assert rows[0.8].factor == pytest.approx(3.2)
    assert rows[0.8].factor_normalised == pytest.approx(3.2 / (1.2 / 0.81))

    # the ratio sets normalised delay beside normalised factor, never beside the raw one
    assert rows[1.2].ratio == 1.0
    assert rows[0.8].ratio == pytest.approx((118e-12 / 57e-12) / rows[0.8].factor_normalised)
    assert rows[0.8].ratio != pytest.approx(rows[0.8].delay_normalised / rows[0.8].factor)


@pytest.mark.parametrize("rise, fall", [(60e-12, 54e-12), (54e-12, 60e-12)])
def test_rise_and_fall_keep_their_places(rise, fall):
    print(f"rise {rise * 1e12:g} ps, fall {fall * 1e12:g} ps at 1.2 V")
    given = delays()
    given[1.2] = (rise, fall)
    row = longchannel.rows(given)[0]
    assert (row.vdd, row.delay_rise, row.delay_fall) == (1.2, rise, fall)
    assert row.delay == pytest.approx(57e-12)


def test_rows_need_every_vdd():
    print("no delay at 1.0 V")
    given = delays()
    del given[1.0]
    with pytest.raises(longchannel.BenchError, match="not at"):
        longchannel.rows(given)


def test_table_columns_in_order():
    print("RST table")
    lines = longchannel.table(longchannel.rows(delays()))
    assert len(lines) == 7 and lines[0] == lines[2] == lines[-1]
    assert lines[1] == ("VDD (V) raw factor (1/V) normalised factor ngspice delay (ps) normalised delay ratio")
    assert lines[3].split() == ["1.20", "1.48", "1.00", "57.0", "1.00", "1.000"]
    assert lines[5].split()[:3] == ["0.80", "3.20", "2.16"]


def test_figures_name_each_column():
    print("name = number lines")
    figures = dict(line.split(" = ") for line in longchannel.figures(longchannel.rows(delays())))
    assert figures["factor_raw_1p20"] == "1.48148"
    assert figures["factor_normalised_1p20"] == "1"
    assert figures["factor_normalised_1p00"] == "1.37755"
    assert figures["factor_normalised_0p80"] == "2.16"
    assert figures["delay_ps_1p20"] == "57"
    assert figures["ratio_1p20"] == "1"
    assert len(figures) == 21


# ngspice output

def test_whole_output_gives_rise_and_fall():
    print("whole output")
    assert longchannel.measure(output(), 1.2) == (6.05e-11, 5.33e-11)


@pytest.mark.parametrize("changes, match", [
    ({"delay_fall": None}, "measurement not found: delay_fall"),
    ({"y_end": None}, "measurement not found: y_end"),
    ({"delay_rise": "nan"}, "not a finite number"),
    ({"delay_rise": "6.05e-1x"}, "cannot parse delay_rise"),
    ({"delay_rise": "targ="}, "cannot parse delay_rise"),
])
def test_missing_or_garbled_measurement_fails(changes, match):
    print(f"output with {changes}")
    with pytest.raises(spice.SpiceError, match=match):
        longchannel.measure(output(**changes), 1.2)


def test_empty_output_fails():
    print("empty output")
    with pytest.raises(spice.SpiceError, match="measurement not found"):
        longchannel.measure("", 1.2)


def test_failed_measure_line_fails():
    print("output with a failed measurement")
    text = (output(delay_rise=None) + "\nError: measure  delay_rise  trig(TRIG) : out of interval\n"
            " meas tran delay_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1 failed!\n")
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        longchannel.measure(text, 1.2)


@pytest.mark.parametrize("name, value, fails", [
    ("y_before_rise", 1.141, False), ("y_before_rise", 1.139, True),
    ("y_end", 1.141, False), ("y_end", 1.139, True),
    ("y_before_fall", 0.059, False), ("y_before_fall", 0.061, True),
    ("y_before_fall", -0.059, False), ("y_before_fall", -0.061, True),
])
def test_output_must_reach_its_rail(name, value, fails):
    print(f"{name} = {value} V at VDD = 1.2 V")
    text = output(**{name: value})
    if fails:
        with pytest.raises(longchannel.BenchError, match=f"{name} = .* is not within 5%"):
            longchannel.measure(text, 1.2)
    else:
        assert longchannel.measure(text, 1.2) == (6.05e-11, 5.33e-11)


@pytest.mark.parametrize("name", ["delay_rise", "delay_fall"])
@pytest.mark.parametrize("value", ["0", "-1e-12"])
def test_delay_that_is_not_positive_fails(name, value):
    print(f"{name} = {value}")
    with pytest.raises(longchannel.BenchError, match="not a positive delay"):
        longchannel.measure(output(**{name: value}), 1.2)


def test_garbled_run_makes_the_bench_exit_non_zero(monkeypatch, tmp_path, capsys):
    print("bench with a run that prints no delay_rise")

    def garbled(deck_text, folder, deck_name="deck.cir", *rest, **options):
        return spice.Output(Path(folder) / deck_name, Path(folder) / "deck.log", output(delay_rise=None), "")

    monkeypatch.setattr(spice, "execute", garbled)
    assert longchannel.main(["--run", str(tmp_path), "--table", str(tmp_path / "table.rst")]) == 1
    assert "FAIL: " in capsys.readouterr().out
    assert not (tmp_path / "table.rst").exists()


def test_missing_kit_makes_the_bench_exit_non_zero(monkeypatch, tmp_path, capsys):
    print("bench with PDK_ROOT naming a folder without the kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert longchannel.main(["--run", str(tmp_path), "--table", str(tmp_path / "table.rst")]) == 1
    assert "FAIL: no ihp-sg13g2 kit" in capsys.readouterr().out


# the kit's inverter

def test_kit_inverter_sizes():
    print("reading sg13g2_inv_1 from the kit's CDL")
    sizes = longchannel.kit_inverter()
    assert sizes["nmos"] == pytest.approx((0.74e-6, 0.13e-6, 1))
    assert sizes["pmos"] == pytest.approx((1.12e-6, 0.13e-6, 1))


@pytest.mark.parametrize("old, new, match", [
    ("sg13_lv_pmos", "sg13_hv_pmos", "is a sg13_hv_pmos"),
    ("MP0 Y A VDD VDD sg13_lv_pmos", "MP0 Y A VDD VDD sg13_lv_nmos", "more than one sg13_lv_nmos"),
    ("MP0 Y A VDD", "MP0 VDD A Y", "drain VDD and gate A"),
    ("sg13_lv_nmos m=1", "sg13_lv_nmos m=2", "m=2"),
])
def test_unexpected_kit_inverter_fails(tmp_path, old, new, match):
    print(f"CDL with {new!r}")
    path = tmp_path / "cells.cdl"
    path.write_text("\n".join(KIT_CDL_LINES).replace(old, new, 1) + "\n")
    with pytest.raises(longchannel.BenchError, match=match):
        longchannel.kit_inverter(path)


def test_kit_inverter_without_pmos_fails(tmp_path):
    print("CDL without MP0")
    path = tmp_path / "cells.cdl"
    path.write_text("\n".join(line for line in KIT_CDL_LINES if not line.startswith("MP0")) + "\n")
    with pytest.raises(longchannel.BenchError, match="has no sg13_lv_pmos"):
        longchannel.kit_inverter(path)


def test_deck_form():
    print("deck at 0.8 V")
    text = longchannel.deck(0.8, longchannel.kit_inverter())
    lines = text.splitlines()
    assert lines[0].startswith("* sg13_lv inverter")
    assert ".lib cornerMOSlv.lib mos_tt" in lines and ".temp 25" in lines
    assert sum(line.startswith("xload") for line in lines) == 4
    assert "m=" not in text
    assert "val=0.4 " in text


# one run of ngspice

def test_ngspice_run_at_one_vdd(tmp_path):
    print("ngspice at VDD = 1.0 V")
    rise, fall = longchannel.simulate(1.0, longchannel.kit_inverter(), tmp_path)
    print(f"rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps")
    assert 1e-12 < rise < 1e-9 and 1e-12 < fall < 1e-9
    assert "set num_threads=1" in (tmp_path / "vdd_1p00" / ".spiceinit").read_text()
