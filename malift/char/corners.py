"""Corners of the specification"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddh: float
    temp: float

    def supply(self, pin):
        return {"VDD": self.vdd, "VDDH": self.vddh, "VSS": 0.0}[pin]


def entries(path, root, seen=()):
    """(file, entry) of every [[corner]] of a signoff file and of the files it includes."""
    path = Path(path)
    if path.resolve() in seen:
        raise CornerError(f"{path}: included twice")
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"{path}: cannot read: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise CornerError(f"{path}: not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not TOML: {error}") from None

    listed = data.get("corner", [])
    if not isinstance(listed, list) or not all(isinstance(entry, dict) for entry in listed):
        raise CornerError(f"{path}: corner must be an array of tables, [[corner]]")
    found = []
    include = data.get("include")
    if include is not None:
        if not isinstance(include, str):
            raise CornerError(f"{path}: include is not a path")
        found += entries(Path(root) / include, root, seen + (path.resolve(),))
    return found + [(path, entry) for entry in listed]


def read(path, root="."):
    """Every corner of a signoff configuration, its included files' corners with it, by name.

    Paths of included files are taken from root, the project's top folder. An
    entry with only a name and its Liberty files adds to a corner defined elsewhere.
    """
    corners, listed = {}, []
    for source, entry in entries(path, root):
        name = entry.get("name")
        where = f"{source}: corner {name or '(no name)'}"
        if not name:
            raise CornerError(f"{where}: no name")
        if set(entry) == {"name", "lib"}:
            listed.append((where, name))
            continue
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise CornerError(f"{where}: no {key}")
        params = entry.get("params", {})
        if not isinstance(params, dict):
            raise CornerError(f"{where}: params is not a table")
        vddh = params.get("vddh")
        if vddh is None:
            raise CornerError(f"{where}: no params.vddh")
        if entry["process"] not in PROCESSES:
            raise CornerError(f"{where}: process {entry['process']!r} is none of {', '.join(PROCESSES)}")
        for key, value in (("vdd", entry["vdd"]), ("vddh", vddh), ("temp", entry["temp"])):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CornerError(f"{where}: {key} is not a number")
        if not 0 < entry["vdd"] < vddh:
            raise CornerError(f"{where}: VDD {entry['vdd']} V must lie between 0 and VDDH {vddh} V")
        if name in corners:
            raise CornerError(f"{where}: named twice")
        corners[name] = Corner(name, entry["process"], float(entry["vdd"]), float(vddh), float(entry["temp"]))
    for where, name in listed:
        if name not in corners:
            raise CornerError(f"{where}: lists Liberty files for a corner that no file defines")
    if not corners:
        raise CornerError(f"{path}: no corner")
    return corners
