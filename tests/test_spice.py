"""ngspice runner tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from malift import spice  # noqa: E402

RC_DECK = """* RC step for the runner test
Vin in 0 pwl(0 0 10p 1)
R1 in out 1k
C1 out 0 1p
.control
tran 1p 5n
meas tran t_half when v(out)=0.5 rise=1
meas tran v_end find v(out) at=4n
.endc
.end
"""


def test_real_rc_run(tmp_path):
    print("running an RC deck")
    values = spice.run(RC_DECK, tmp_path, ["t_half", "v_end"], deck_name="rc.cir", timeout=60)
    assert values["t_half"] == pytest.approx(0.693e-9 + 5e-12, rel=0.02)
    assert values["v_end"] == pytest.approx(1.0, abs=0.03)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_missing_measurement_in_real_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="rc.cir: measurement not found: t_full"):
        spice.run(RC_DECK, tmp_path, ["t_half", "t_full"], deck_name="rc.cir", timeout=60)


def test_failed_meas_raises(tmp_path):
    deck = RC_DECK.replace("v(out)=0.5", "v(out)=2")
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(deck, tmp_path, ["v_end"], deck_name="rc.cir", timeout=60)


def test_simulator_error_raises(tmp_path):
    deck = RC_DECK.replace("C1 out 0 1p", "X1 out 0 no_such_subckt")
    with pytest.raises(spice.SpiceError, match="rc.cir: ngspice exited with 1"):
        spice.run(deck, tmp_path, ["v_end"], deck_name="rc.cir", timeout=60)


def test_missing_ngspice_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run(RC_DECK, tmp_path, ["v_end"], deck_name="rc.cir", path=str(tmp_path))


def test_time_out_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="did not finish"):
        spice.run(RC_DECK, tmp_path, ["v_end"], deck_name="rc.cir", timeout=0.001)


def test_garbled_value_raises():
    with pytest.raises(spice.SpiceError, match="cannot parse v_end"):
        spice.parse("v_end = 1.0e-0x9\n", ["v_end"], "bench.cir")


def test_missing_value_raises():
    with pytest.raises(spice.SpiceError, match="measurement not found: i_low"):
        spice.parse("i_high = 1e-9\n", ["i_high", "i_low"], "bench.cir")


def test_conflicting_values_raise():
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse("x = 1\nx = 2\n", ["x"], "bench.cir")


def test_parse_reads_meas_and_print_lines():
    text = "t_half              =  6.98e-10 targ=  6.98e-10 trig=  0\nv_end = 9.98e-01\n"
    assert spice.parse(text, ["t_half", "v_end"]) == {"t_half": 6.98e-10, "v_end": 0.998}


def test_error_line_raises():
    with pytest.raises(spice.SpiceError, match="Error: measure"):
        spice.check("ok\nError: measure  t  when(WHEN) : out of interval\n", "bench.cir")
