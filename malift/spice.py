"""Shared ngspice runner"""

import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path("/opt/pdk")
PDK = "ihp-sg13g2"
SPICEINIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / ".spiceinit"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class SpiceError(RuntimeError):
    pass


def parse(text, names, deck="deck"):
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{deck}: cannot parse {name} from {line.strip()!r}") from None
        if name in values and values[name] != value:
            raise SpiceError(f"{deck}: {name} printed twice with different values")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{deck}: measurement not found: {', '.join(missing)}")
    return values


def check(text, deck="deck"):
    for line in text.splitlines():
        lowered = line.lower()
        if "error" in lowered or "failed" in lowered:
            raise SpiceError(f"{deck}: ngspice reported {line.strip()!r}")


def run(deck_text, folder, names, deck_name="deck.cir", timeout=600, path=None):
    """Write and run one deck in folder, and return the named values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / deck_name
    names = [name.lower() for name in names]

    # write the deck and a one-thread copy of the kit's .spiceinit
    deck.write_text(deck_text)
    spiceinit = SPICEINIT.read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")

    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(PDK_ROOT))
    if path is not None:
        env["PATH"] = path
    binary = shutil.which("ngspice", path=env.get("PATH", ""))
    if binary is None:
        raise SpiceError(f"{deck}: ngspice not found on PATH")

    # run with a hang guard
    try:
        result = subprocess.run(
            [binary, "-b", deck.name], cwd=folder, env=env,
            capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice did not finish within {timeout} s") from None
    output = result.stdout + "\n" + result.stderr
    (folder / (deck.stem + ".log")).write_text(output)

    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {result.returncode}")
    check(output, deck)
    return parse(output, names, deck)
