"""Shared ngspice runner"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

PDK = "ihp-sg13g2"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")

# the forms in which ngspice reports a failure, on stdout or stderr
ERROR_LINES = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error\b(?!\s*=)",
    r"^\s*fatal\b(?!\s*=)",
    r"^\s*expression err",
    r"^\s*\.?meas(ure)?\s.*\bfailed!\s*$",
    r"^\s*(doanalyses:.*)?timestep too small\b",
    r"^\s*(\w+\s+)?simulation\(s\) aborted\b",
    r"^\s*simulation interrupted due to error\b",
    r"^\s*undefined parameter\b",
    r"^\s*cannot compute substitute\b",
    r"^\s*could not find a valid modelname\b",
    r"^\s*warning, can't find model\b",
    r"^\s*warning:.*\bignored!?\s*$",
    r"^\s*\S+: no such command available in ngspice\b",
)]


class SpiceError(RuntimeError):
    pass


def kit():
    """The kit's folder under the caller's PDK_ROOT, as an absolute path."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SpiceError(f"PDK_ROOT is not set; it must name the folder that holds {PDK}")
    folder = Path(root).absolute() / PDK
    if not spiceinit_path(folder).is_file():
        raise SpiceError(f"no {PDK} kit under PDK_ROOT={root}: {spiceinit_path(folder)} is missing")
    return folder


def spiceinit_path(folder):
    return folder / "libs.tech" / "ngspice" / ".spiceinit"


def models():
    """The kit's ngspice model folder."""
    return kit() / "libs.tech" / "ngspice" / "models"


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
        if not math.isfinite(value):
            raise SpiceError(f"{deck}: {name} is not a finite number in {line.strip()!r}")
        if name in values and values[name] != value:
            raise SpiceError(f"{deck}: {name} printed twice with different values")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{deck}: measurement not found: {', '.join(missing)}")
    return values


def first_error(text):
    """The first line of text in one of ngspice's error forms, or None."""
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in ERROR_LINES):
            return line.strip()
    return None


def check(text, deck="deck", log=None):
    line = first_error(text)
    if line is not None:
        where = "" if log is None else f" (log {log})"
        raise SpiceError(f"{deck}: ngspice reported {line!r}{where}")


class Output:
    """What one ngspice run printed."""

    def __init__(self, deck, log, stdout, stderr):
        self.deck = deck
        self.log = log
        self.stdout = stdout
        self.stderr = stderr

    @property
    def text(self):
        return self.stdout + "\n" + self.stderr

    def check(self):
        # quote stderr first, where ngspice puts the cause
        check(self.stderr + "\n" + self.stdout, self.deck, self.log)


def execute(deck_text, folder, deck_name="deck.cir", timeout=600, path=None):
    """Write and run one deck in folder, and return its output unjudged.

    A missing ngspice, a run that is stopped or exits non-zero, and a folder or
    log that cannot be written raise SpiceError. Error lines in the output are
    left to Output.check, so that a caller can first name the point that failed.
    """
    folder = Path(folder)
    if not deck_name or Path(deck_name).name != deck_name or deck_name in (".", ".."):
        raise SpiceError(f"deck name {deck_name!r} is not a plain file name in the run folder {folder}")
    deck = folder / deck_name
    root = kit()
    spiceinit = spiceinit_path(root).read_text()

    # write the deck and a one-thread copy of the kit's .spiceinit
    try:
        folder.mkdir(parents=True, exist_ok=True)
        deck.write_text(deck_text)
        (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    except OSError as error:
        raise SpiceError(f"{deck}: cannot write the run folder {folder}: {error.strerror or error}") from None

    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    if path is not None:
        env["PATH"] = path
    binary = shutil.which("ngspice", path=env.get("PATH", ""))
    if binary is None:
        raise SpiceError(f"{deck}: ngspice not found on PATH")

    # run with a hang guard
    log = folder / (deck.stem + ".log")
    try:
        result = subprocess.run(
            [binary, "-b", deck.name], cwd=folder, env=env,
            capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice did not finish within {timeout} s") from None
    output = Output(deck, log, result.stdout, result.stderr)
    try:
        log.write_text(output.text)
    except OSError as error:
        raise SpiceError(f"{deck}: cannot write the log {log}: {error.strerror or error}") from None

    if result.returncode != 0:
        line = first_error(result.stderr) or first_error(result.stdout)
        said = "no error line in its output" if line is None else repr(line)
        how = (f"was stopped by signal {-result.returncode}" if result.returncode < 0
               else f"exited with {result.returncode}")
        raise SpiceError(f"{deck}: ngspice {how}, {said} (log {log})")
    return output


def run(deck_text, folder, names, deck_name="deck.cir", timeout=600, path=None):
    """Write and run one deck in folder, and return the named values."""
    names = [name.lower() for name in names]
    output = execute(deck_text, folder, deck_name, timeout, path)
    output.check()
    return parse(output.text, names, output.deck)


def read_wrdata(path, scale, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: wrdata file missing")
    lines = path.read_text().splitlines()
    expected = [scale] + list(columns)
    if not lines or [field.lower() for field in lines[0].split()] != expected:
        raise SpiceError(f"{path}: header is not {' '.join(expected)}")

    table = [[] for _ in expected]
    for line in lines[1:]:
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}: cannot read {line!r}") from None
        if len(row) != len(expected) or not all(map(math.isfinite, row)):
            raise SpiceError(f"{path}: cannot read {line!r}")
        for column, value in zip(table, row):
            column.append(value)
    if len(table[0]) < 2:
        raise SpiceError(f"{path}: fewer than two rows")
    if any(later < earlier for earlier, later in zip(table[0], table[0][1:])):
        raise SpiceError(f"{path}: {scale} goes backwards")
    return table


def read_raw_last(path):
    """(time, {vector: value}) of the last point of an ngspice ASCII raw file of a transient.

    The file is what "set filetype=ascii" and "write" give. A missing file, a header
    that does not count its variables, a point with too few values and a value that
    is not a finite real number raise SpiceError.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: raw file missing")
    lines = path.read_text().splitlines()
    count = next((line.split(":", 1)[1].strip() for line in lines if line.startswith("No. Variables:")), None)
    try:
        count = int(count)
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except (TypeError, ValueError):
        raise SpiceError(f"{path}: not an ngspice raw file with its variables counted") from None
    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise SpiceError(f"{path}: cannot read the variable line {line!r}")
        names.append(fields[1].lower())
    if len(names) != count or not names or names[0] != "time" or values != start + 1 + count:
        raise SpiceError(f"{path}: the header lists {len(names)} variables, not {count} from time on")
    points, point = [], None
    for line in lines[values + 1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2:
            if point is not None:
                points.append(point)
            point, fields = [], fields[1:]
        if point is None or len(fields) != 1:
            raise SpiceError(f"{path}: cannot read {line!r}")
        try:
            value = float(fields[0])
        except ValueError:
            raise SpiceError(f"{path}: cannot read {line!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{path}: {line.strip()!r} is not a finite number")
        point.append(value)
    if point is not None:
        points.append(point)
    if not points or any(len(found) != count for found in points):
        raise SpiceError(f"{path}: a point does not hold all {count} values, or there is none")
    last = points[-1]
    return last[0], dict(zip(names[1:], last[1:]))
