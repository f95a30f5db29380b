"""ngspice runner tests"""

import re
import subprocess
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


def test_one_thread(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    # ngspice expands an environment variable only after "=" in an echo
    deck = RC_DECK.replace(".endc", "echo omp_threads=$OMP_NUM_THREADS\n.endc")
    spice.run(deck, tmp_path, ["v_end"], deck_name="rc.cir", timeout=60)
    assert "omp_threads=1\n" in (tmp_path / "rc.log").read_text()


def test_missing_measurement_in_real_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="rc.cir: measurement not found: t_full"):
        spice.run(RC_DECK, tmp_path, ["t_half", "t_full"], deck_name="rc.cir", timeout=60)


def test_failed_meas_raises(tmp_path):
    # match the runner's own words, since the test's folder name holds "failed" too
    deck = RC_DECK.replace("v(out)=0.5", "v(out)=2")
    message = r"rc.cir: ngspice reported 'Error: measure  t_half  when\(WHEN\) : out of interval' \(log .*rc.log\)"
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(deck, tmp_path, ["v_end"], deck_name="rc.cir", timeout=60)


def test_simulator_error_quotes_ngspice_and_log(tmp_path):
    deck = RC_DECK.replace("C1 out 0 1p", "X1 out 0 no_such_subckt")
    message = (r"rc.cir: ngspice exited with 1, 'Error: unknown subckt: x1 out 0 no_such_subckt' "
               r"\(log .*rc.log\)")
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(deck, tmp_path, ["v_end"], deck_name="rc.cir", timeout=60)
    assert "unknown subckt" in (tmp_path / "rc.log").read_text()


@pytest.mark.parametrize("change, quoted", [
    (("C1 out 0 1p", "C1 out 0 1p\nR2 out"), "Warning: 'r2 out' is not a valid resistor instance line, ignored!"),
    (("tran 1p 5n", "tran 1p 5n\nnosuchcommand"), "nosuchcommand: no such command available in ngspice"),
    (("R1 in out 1k", "R1 in out {rundefined}"), "Undefined parameter [rundefined]"),
    (("C1 out 0 1p", "C1 out 0 1p\nM1 out in 0 0 nosuchmodel w=1u l=1u"), "warning, can't find model 'nosuchmodel' from line"),
], ids=["dropped-element", "unknown-command", "undefined-parameter", "unknown-model"])
def test_real_failures_quote_their_cause(tmp_path, change, quoted):
    print(f"running a deck that ngspice reports as {quoted!r}")
    deck = RC_DECK.replace(*change)
    with pytest.raises(spice.SpiceError, match=re.escape(repr(quoted))):
        spice.run(deck, tmp_path, ["v_end"], deck_name="rc.cir", timeout=60)


def test_relative_pdk_root_is_made_absolute(tmp_path, monkeypatch):
    kit = spice.kit()
    monkeypatch.chdir(kit.parent.parent)
    monkeypatch.setenv("PDK_ROOT", kit.parent.name)
    assert spice.run(RC_DECK, tmp_path, ["v_end"], deck_name="rc.cir", timeout=60)["v_end"] == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("name", ["sub/rc.cir", "/tmp/rc.cir", "", ".."])
def test_deck_name_must_be_a_plain_file_name(tmp_path, name):
    with pytest.raises(spice.SpiceError, match="is not a plain file name in the run folder"):
        spice.run(RC_DECK, tmp_path, ["v_end"], deck_name=name, timeout=60)


def test_unwritable_log_fails(tmp_path):
    (tmp_path / "rc.log").mkdir()
    with pytest.raises(spice.SpiceError, match=r"rc.cir: cannot write the log .*rc.log"):
        spice.run(RC_DECK, tmp_path, ["v_end"], deck_name="rc.cir", timeout=60)


def test_signal_is_named(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, -11, "", ""))
    with pytest.raises(spice.SpiceError, match="ngspice was stopped by signal 11, no error line in its output"):
        spice.run(RC_DECK, tmp_path, ["v_end"], deck_name="rc.cir", timeout=60)


def test_error_words_in_names_and_title_pass(tmp_path):
    print("running a deck whose title and measurement hold the words error and failed")
    deck = RC_DECK.replace("RC step for the runner test", "RC step, failed and error in the title")
    deck = deck.replace("v_end", "v_error")
    values = spice.run(deck, tmp_path, ["v_error"], deck_name="rc.cir", timeout=60)
    assert values["v_error"] == pytest.approx(1.0, abs=0.03)


def test_callers_pdk_root_is_used(tmp_path, monkeypatch):
    print("running the RC deck on a copy of the kit's ngspice set-up under another PDK_ROOT")
    real = spice.kit() / "libs.tech" / "ngspice"
    copy = tmp_path / "kit" / spice.PDK / "libs.tech" / "ngspice"
    copy.mkdir(parents=True)
    for name in ("osdi", "models"):
        (copy / name).symlink_to(real / name)
    (copy / ".spiceinit").write_text((real / ".spiceinit").read_text() + "\n* copy for the runner test\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    deck = RC_DECK.replace(".endc", "echo pdk_root_seen=$PDK_ROOT\n.endc")
    spice.run(deck, tmp_path / "run", ["v_end"], deck_name="rc.cir", timeout=60)
    assert "* copy for the runner test" in (tmp_path / "run" / ".spiceinit").read_text()
    assert f"pdk_root_seen={tmp_path / 'kit'}" in (tmp_path / "run" / "rc.log").read_text()


@pytest.mark.parametrize("root", ["missing", "empty"])
def test_pdk_root_without_the_kit_fails(tmp_path, monkeypatch, root):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
    with pytest.raises(spice.SpiceError, match=f"no ihp-sg13g2 kit under PDK_ROOT={tmp_path / root}: .*spiceinit is missing"):
        spice.run(RC_DECK, tmp_path / "run", ["v_end"], deck_name="rc.cir", timeout=60)
    assert not (tmp_path / "run").exists()


def test_pdk_root_unset_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.run(RC_DECK, tmp_path, ["v_end"], deck_name="rc.cir", timeout=60)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.models()


def test_unwritable_run_folder_fails(tmp_path):
    (tmp_path / "file").write_text("a file, not a folder\n")
    with pytest.raises(spice.SpiceError, match=r"rc.cir: cannot write the run folder .*file/run"):
        spice.run(RC_DECK, tmp_path / "file" / "run", ["v_end"], deck_name="rc.cir", timeout=60)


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


@pytest.mark.parametrize("text", ["inf", "-inf", "nan"])
def test_values_that_are_not_finite_raise(text):
    with pytest.raises(spice.SpiceError, match=f"v_end is not a finite number in 'v_end = {text}'"):
        spice.parse(f"v_end = {text}\n", ["v_end"], "bench.cir")


def test_conflicting_values_raise():
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse("x = 1\nx = 2\n", ["x"], "bench.cir")


def test_parse_reads_meas_and_print_lines():
    text = "t_half              =  6.98e-10 targ=  6.98e-10 trig=  0\nv_end = 9.98e-01\n"
    assert spice.parse(text, ["t_half", "v_end"]) == {"t_half": 6.98e-10, "v_end": 0.998}


@pytest.mark.parametrize("line", [
    "Error: measure  t  when(WHEN) : out of interval",
    "ERROR: fatal error in ngspice, exit(1)",
    'Error opening osdi lib "/nokit/psp103.osdi": No such file or directory!',
    " meas tran t_half when v(out)=2 rise=1 failed!",
    " .meas tran t_half when v(out)=2 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-25: trouble with node out",
    "tran simulation(s) aborted",
    "Timestep too small",
    "    Simulation interrupted due to error!",
    " Expression err: }",
])
def test_error_forms_raise(line):
    with pytest.raises(spice.SpiceError, match=r"bench.cir: ngspice reported '.+' \(log run/bench.log\)"):
        spice.check(f"Circuit: * bench\n{line}\nv_end = 1\n", "bench.cir", "run/bench.log")


@pytest.mark.parametrize("line", [
    "Circuit: * failed and error in a title",
    "Circuit: * timestep too small, simulation(s) aborted and simulation interrupted due to error in a title",
    "v_error             =  9.815925e-01",
    "t_failed = 1e-9",
    "error               =  1.5e-03",
    "fatal = 0",
    "Warning from checkvalid: vector nosuch is not available or has zero length.",
    "Note: Simulation executed from .control section",
])
def test_ordinary_lines_pass(line):
    spice.check(f"{line}\n", "bench.cir")


def test_first_error_line_is_quoted():
    text = "ok\nError: first\nError: second\n"
    with pytest.raises(spice.SpiceError, match="'Error: first'"):
        spice.check(text, "bench.cir")


# missing or garbled wrdata
def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_wrdata(tmp_path / "cell.txt", "time", ["v(a)", "v(x)"])


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (" time v(x)\n 0 0\n 1e-9 1\n", "header"),
    (" time v(a) v(x)\n 0 0 0\n 1e-9 1 3.3e\n", "cannot read"),
    (" time v(a) v(x)\n 0 0 0\n 1e-9 1\n", "cannot read"),
    (" time v(a) v(x)\n 0 0 0\n 1e-9 1 nan\n", "cannot read"),
    (" time v(a) v(x)\n 0 0 0\n", "fewer than two"),
    (" time v(a) v(x)\n 1e-9 0 0\n 0 1 1\n", "backwards"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "cell.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_wrdata(path, "time", ["v(a)", "v(x)"])
