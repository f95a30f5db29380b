"""Generator command-line tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from malift.cells import ma_dfrls_1, ma_lsdvf4_1, ma_tapdh, main

ROOT = Path(__file__).resolve().parents[1]


def generate(name, out):
    return subprocess.run([sys.executable, "-m", f"malift.cells.{name}", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("name", ["ma_tapdh", "ma_lsdvf4_1", "ma_dfrls_1"])
def test_writes_gds_into_a_new_folder(tmp_path, name):
    print(f"generating {name}")
    out = tmp_path / "new" / f"{name}.gds"
    run = generate(name, out)
    assert run.returncode == 0, run.stderr
    assert run.stdout == f"{name}: wrote {out}\n"
    layout = db.Layout()
    layout.read(str(out))
    assert layout.has_cell(name)


@pytest.mark.parametrize("suffix", [".txt", ".oas", ".gds.txt", ""])
def test_refuses_other_formats(tmp_path, suffix):
    out = tmp_path / f"ma_tapdh{suffix}"
    run = generate("ma_tapdh", out)
    assert run.returncode == 1
    assert run.stderr == f"ma_tapdh: error: {out} is not a .gds file, the generator writes GDS only\n"
    assert not out.exists()


def test_unwritable_folder_names_the_path(tmp_path):
    (tmp_path / "file").write_text("a file, not a folder\n")
    out = tmp_path / "file" / "ma_tapdh.gds"
    run = generate("ma_tapdh", out)
    assert run.returncode == 1
    assert run.stderr.startswith(f"ma_tapdh: error: cannot write {out}: ")
    assert "Traceback" not in run.stderr


def test_upper_case_suffix_is_gds(tmp_path, capsys):
    out = tmp_path / "ma_tapdh.GDS"
    assert main(ma_tapdh.NAME, ma_tapdh.build, ["--out", str(out)]) == 0
    assert out.is_file()
    assert capsys.readouterr().out == f"ma_tapdh: wrote {out}\n"


def test_missing_out_is_a_usage_error():
    with pytest.raises(SystemExit) as exit_info:
        main(ma_lsdvf4_1.NAME, ma_lsdvf4_1.build, [])
    assert exit_info.value.code == 2


def test_dfrls_master_and_slave_nodes_apart(tmp_path):
    print("generating ma_dfrls_1 and measuring its master-slave node spacing")
    out = tmp_path / "ma_dfrls_1.gds"
    run = generate("ma_dfrls_1", out)
    assert run.returncode == 0, run.stderr
    distance, master, slave = ma_dfrls_1.master_slave_spacing(out)
    print(f"nearest pair: {master} and {slave}, {distance:.3f} um")
    assert master in ("ma", "mb", "m") and slave in ("s", "sb")
    assert distance > 0
