"""Bench environment tests"""

import pytest

from malift import benchenv


def environ(tmp_path, **changes):
    netlist = tmp_path / "cells.spice"
    header = tmp_path / "header.spice"
    netlist.write_text("* cells\n")
    header.write_text("* header\n")
    values = {
        "SIGNOFF_CORNER": "typ_1p20V_3p30V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
        "SIGNOFF_VDDH": "3.3", "SIGNOFF_TEMP": "25", "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path / "run"),
    }
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_run_is_read(tmp_path):
    run = benchenv.read(environ(tmp_path))
    assert (run.process, run.vdd, run.vddh, run.temp) == ("tt", 1.2, 3.3, 25.0)
    assert run.folder.is_dir()


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_PROCESS": "nokit"}, "SIGNOFF_PROCESS"),
    ({"SIGNOFF_PROCESS": None}, "SIGNOFF_PROCESS"),
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDDH": "3.3V"}, "not a number"),
    ({"SIGNOFF_TEMP": "nan"}, "not a finite"),
    ({"SIGNOFF_VDD": "3.4"}, "0 < VDD < VDDH"),
    ({"SIGNOFF_VDD": "0"}, "0 < VDD < VDDH"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "not a file"),
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER is not set"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
])
def test_missing_or_garbled_setting_fails(tmp_path, changes, message):
    with pytest.raises(benchenv.BenchEnvError, match=message):
        benchenv.read(environ(tmp_path, **changes))


def test_netlist_only_needs_no_corner(tmp_path):
    values = environ(tmp_path, SIGNOFF_PROCESS=None, SIGNOFF_VDD=None)
    netlist, folder = benchenv.netlist_only(values)
    assert netlist.name == "cells.spice" and folder.is_dir()
