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
    vddh: float | None
    temp: float

    def supply(self, pin):
        volts = {"VDD": self.vdd, "VDDH": self.vddh, "VSS": 0.0}.get(pin)
        if volts is None:
            raise CornerError(f"corner {self.name} gives no voltage for {pin}")
        return volts


def load(path):
    """The TOML table of one signoff file."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CornerError(f"{path}: cannot read: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise CornerError(f"{path}: not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not TOML: {error}") from None


def files(path, root, seen=()):
    """A signoff file and the files it includes, included ones first."""
    path = Path(path)
    if path.resolve() in seen:
        raise CornerError(f"{path}: included twice")
    include = load(path).get("include")
    if include is not None and not isinstance(include, str):
        raise CornerError(f"{path}: include is not a path")
    found = [] if include is None else files(Path(root) / include, root, seen + (path.resolve(),))
    return found + [path]


def entries(path, root):
    """(file, entry) of every [[corner]] of a signoff file and of the files it includes."""
    found = []
    for source in files(path, root):
        listed = load(source).get("corner", [])
        if not isinstance(listed, list) or not all(isinstance(entry, dict) for entry in listed):
            raise CornerError(f"{source}: corner must be an array of tables, [[corner]]")
        found += [(source, entry) for entry in listed]
    return found


def read(path, root="."):
    """Every corner of a signoff configuration, its included files' corners with it, by name.

    Paths of included files are taken from root, the project's top folder. An
    entry with only a name and its Liberty files adds to a corner defined elsewhere.
    A corner without params.vddh has no VDDH, as for a kit cell of one supply.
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
        if entry["process"] not in PROCESSES:
            raise CornerError(f"{where}: process {entry['process']!r} is none of {', '.join(PROCESSES)}")
        given = [("vdd", entry["vdd"]), ("temp", entry["temp"])] + ([("vddh", vddh)] if "vddh" in params else [])
        for key, value in given:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CornerError(f"{where}: {key} is not a number")
        if not 0 < entry["vdd"]:
            raise CornerError(f"{where}: VDD {entry['vdd']} V is not above 0 V")
        if vddh is not None and not entry["vdd"] < vddh:
            raise CornerError(f"{where}: VDD {entry['vdd']} V must lie below VDDH {vddh} V")
        if name in corners:
            raise CornerError(f"{where}: named twice")
        corners[name] = Corner(name, entry["process"], float(entry["vdd"]),
                               None if vddh is None else float(vddh), float(entry["temp"]))
    for where, name in listed:
        if name not in corners:
            raise CornerError(f"{where}: lists Liberty files for a corner that no file defines")
    if not corners:
        raise CornerError(f"{path}: no corner")
    return corners


def waveform(path, root="."):
    """The input edge of [models] waveform: (times, shares), rising from share 0 to 1.

    It is the edge that signoff's arcs check drives, so the characteriser reads it
    from the same configuration. Exactly one of the file and its includes gives it.
    """
    found = []
    for source in files(path, root):
        models = load(source).get("models", {})
        if not isinstance(models, dict):
            raise CornerError(f"{source}: models must be a table, [models]")
        if "waveform" in models:
            found.append((source, models["waveform"]))
    if len(found) != 1:
        raise CornerError(f"{path}: {len(found)} [models] waveform entries in it and its includes, not one")
    source, points = found[0]
    where = f"{source}: [models] waveform"
    if not isinstance(points, list) or len(points) < 2 or not all(
            isinstance(point, list) and len(point) == 2
            and all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                    for value in point) for point in points):
        raise CornerError(f"{where}: not a list of [time, share] pairs")
    times, shares = [float(point[0]) for point in points], [float(point[1]) for point in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CornerError(f"{where}: times must rise")
    if any(later <= earlier for earlier, later in zip(shares, shares[1:])):
        raise CornerError(f"{where}: shares must rise")
    if (shares[0], shares[-1]) != (0.0, 1.0):
        raise CornerError(f"{where}: shares must run from 0 to 1")
    return tuple(times), tuple(shares)

