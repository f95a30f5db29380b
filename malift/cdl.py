"""CDL reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

DIRECTIONS = ("I", "O", "B")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[fpnumk])?", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: tuple
    model: str
    params: dict
    line: int
    text: str


@dataclass
class Subckt:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


def number(text):
    """A SPICE number with its scale suffix (2.70u, 450.00n, 1e-6)."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    body = text[: len(text) - len(match.group(3) or "")]
    return float(body) * SCALE[(match.group(3) or "").lower()]


def logical_lines(path):
    """(first line number, text) of each line with its continuations joined.

    A "+" line continues the last line that is not a comment, as in ngspice,
    and a "*+" line continues the comment above it (a *.PININFO line)."""
    joined = []
    statement = None
    for line_number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("*+") and joined and joined[-1][1].startswith("*"):
            joined[-1][1] += " " + stripped[2:]
        elif stripped.startswith("+"):
            if statement is None:
                raise CdlError(f"{path}:{line_number}: continuation line with no line to continue")
            statement[1] += " " + stripped[1:]
        else:
            joined.append([line_number, stripped])
            if stripped and not stripped.startswith("*"):
                statement = joined[-1]
    return joined


def read_mos(path, line_number, words):
    """One M line: name, drain, gate, source, bulk, model and key=value parameters."""
    where = f"{path}:{line_number}"
    nets = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if len(nets) != 5 or words[1:6] != nets:
        raise CdlError(f"{where}: device {words[0]} needs four nets and a model before its parameters")
    values = {}
    for word in params:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or key in values:
            raise CdlError(f"{where}: device {words[0]} has a garbled or repeated parameter {word!r}")
        try:
            values[key] = number(value)
        except ValueError:
            raise CdlError(f"{where}: device {words[0]} parameter {word!r} is not a number") from None
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        raise CdlError(f"{where}: device {words[0]} has no {' or '.join(missing)}")
    if values["w"] <= 0 or values["l"] <= 0:
        raise CdlError(f"{where}: device {words[0]} has a width or length that is not positive")
    if "ng" in values and (values["ng"] < 1 or values["ng"] != int(values["ng"])):
        raise CdlError(f"{where}: device {words[0]} has ng={values['ng']:g}, not a whole number of fingers")
    return Device(words[0], tuple(nets[:4]), nets[4], values, line_number, " ".join(words))


def read(cdl_path, cell_name):
    """The subcircuit cell_name of a CDL file, checked for the forms that the project writes."""
    path = Path(cdl_path)
    if not path.is_file():
        raise CdlError(f"CDL file not found: {path}")

    found = None
    inside = None
    for line_number, text in logical_lines(path):
        words = text.split()
        if not words:
            continue
        keyword = words[0].upper()

        # subcircuit structure
        if keyword == ".SUBCKT":
            if inside is not None:
                raise CdlError(f"{path}:{line_number}: .SUBCKT inside .SUBCKT {inside.name} without .ENDS")
            if len(words) < 2:
                raise CdlError(f"{path}:{line_number}: .SUBCKT without a name")
            inside = Subckt(words[1], [word for word in words[2:] if "=" not in word])
            if words[1] == cell_name:
                if found is not None:
                    raise CdlError(f"{path}:{line_number}: .SUBCKT {cell_name} is defined twice")
                found = inside
                folded = [port.upper() for port in inside.ports]
                repeated = sorted({port for port in inside.ports if folded.count(port.upper()) > 1})
                if repeated:
                    raise CdlError(f"{path}:{line_number}: .SUBCKT {cell_name} lists the port "
                                   f"{', '.join(repeated)} twice")
            continue
        if keyword == ".ENDS":
            if inside is None:
                raise CdlError(f"{path}:{line_number}: .ENDS without .SUBCKT")
            if len(words) > 1 and words[1] != inside.name:
                raise CdlError(f"{path}:{line_number}: .ENDS {words[1]} closes .SUBCKT {inside.name}")
            inside = None
            continue

        # only the cell's own lines are read further
        if inside is None or inside is not found:
            if inside is None and not (text.startswith("*") or text.startswith(".")):
                raise CdlError(f"{path}:{line_number}: line outside any .SUBCKT: {text!r}")
            continue
        if keyword == "*.PININFO":
            read_pininfo(path, line_number, words[1:], found)
        elif text.startswith("*"):
            continue
        elif keyword.startswith("M"):
            device = read_mos(path, line_number, words)
            if any(other.name.upper() == device.name.upper() for other in found.devices):
                raise CdlError(f"{path}:{line_number}: device {device.name} appears twice")
            found.devices.append(device)
        else:
            raise CdlError(f"{path}:{line_number}: cannot read {text!r}, only MOS devices (M) are expected")

    if found is None:
        raise CdlError(f"{path}: no .SUBCKT {cell_name}")
    if inside is not None:
        raise CdlError(f"{path}: .SUBCKT {inside.name} has no .ENDS, so the file may be cut off")
    return found


def read_pininfo(path, line_number, entries, subckt):
    for entry in entries:
        name, _, letter = entry.rpartition(":")
        if not name or letter.upper() not in DIRECTIONS:
            raise CdlError(f"{path}:{line_number}: *.PININFO entry '{entry}' is not NAME:I, NAME:O or NAME:B")
        if name in subckt.directions:
            raise CdlError(f"{path}:{line_number}: pin {name} appears twice in *.PININFO")
        subckt.directions[name] = letter.upper()


def check_pininfo(subckt, cdl_path):
    """{port: direction letter} of a subcircuit already read, with its *.PININFO line matching its ports."""
    if not subckt.directions:
        raise CdlError(f"{cdl_path}: .SUBCKT {subckt.name} has no *.PININFO line")
    if set(subckt.directions) != set(subckt.ports):
        raise CdlError(f"{cdl_path}: *.PININFO pins {sorted(subckt.directions)} differ from the "
                       f".SUBCKT ports {sorted(subckt.ports)}")
    return subckt.directions


def pininfo(cdl_path, cell_name):
    """{port: direction letter} of the cell, with the *.PININFO line matching the ports."""
    return check_pininfo(read(cdl_path, cell_name), cdl_path)
