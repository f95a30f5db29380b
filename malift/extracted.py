"""Extracted netlist reader"""

from dataclasses import dataclass, field
from pathlib import Path

from malift.cdl import CdlError, logical_lines, number

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("d", "g", "s", "b")


class NetlistError(RuntimeError):
    pass


@dataclass
class Mos:
    name: str
    nets: tuple
    model: str
    w: float
    l: float
    line: int

    @property
    def oxide(self):
        return self.model.split("_")[1]

    def terminals(self):
        return dict(zip(TERMINALS, self.nets))


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    parasitics: int = 0
    lines: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nets)
        return found


def read_mos(path, line_number, words):
    where = f"{path}:{line_number}"
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) != 5 or words[1:6] != nets:
        raise NetlistError(f"{where}: {words[0]} needs four nets and a model before its parameters")
    values = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        try:
            values[key.lower()] = number(value)
        except ValueError:
            raise NetlistError(f"{where}: {words[0]} parameter {word!r} is not a number") from None
    for key in ("w", "l"):
        if values.get(key, 0) <= 0:
            raise NetlistError(f"{where}: {words[0]} has no positive {key}")
    if values.get("m", 1) != 1 or values.get("ng", 1) != 1:
        raise NetlistError(f"{where}: {words[0]} has m or ng other than 1, which the benches do not scale")
    return Mos(words[0], tuple(nets[:4]), nets[4], round(values["w"] * 1e6, 6), round(values["l"] * 1e6, 6), line_number)


def read(path):
    """Every subcircuit of an extracted netlist, by name, with its MOS devices."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    try:
        lines = logical_lines(path)
    except CdlError as error:
        raise NetlistError(str(error)) from None

    cells = {}
    inside = None
    for line_number, text in lines:
        words = text.split()
        if not words or text.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None or len(words) < 2:
                raise NetlistError(f"{path}:{line_number}: .subckt inside another or without a name")
            if words[1] in cells:
                raise NetlistError(f"{path}:{line_number}: .subckt {words[1]} is defined twice")
            inside = Cell(words[1], [word for word in words[2:] if "=" not in word])
            continue
        if keyword == ".ends":
            if inside is None:
                raise NetlistError(f"{path}:{line_number}: .ends without .subckt")
            cells[inside.name] = inside
            inside = None
            continue
        if inside is None:
            if keyword.startswith("."):
                continue
            raise NetlistError(f"{path}:{line_number}: line outside any .subckt: {text!r}")
        inside.lines.append(text)
        if keyword.startswith("x") and len(words) > 5 and words[5] in MOS:
            inside.devices.append(read_mos(path, line_number, words))
        elif keyword[0] in "cr" and len(words) >= 4:
            inside.parasitics += 1
        else:
            raise NetlistError(f"{path}:{line_number}: cannot read {text!r}; only kit MOS devices, "
                               "capacitors and resistors are expected")
    if inside is not None:
        raise NetlistError(f"{path}: .subckt {inside.name} has no .ends, so the file may be cut off")
    if not cells:
        raise NetlistError(f"{path}: no .subckt")
    return cells


def cell(path, name):
    cells = read(path)
    if name not in cells:
        raise NetlistError(f"{path}: no .subckt {name}; it holds {', '.join(sorted(cells))}")
    return cells[name]


def text(cell, replace=None):
    """The subcircuit as SPICE, with device lines replaced by name where given."""
    replace = replace or {}
    body = []
    for line in cell.lines:
        name = line.split()[0]
        body.append(replace.get(name, line))
    return "\n".join([f".subckt {cell.name} {' '.join(cell.ports)}", *body, ".ends"]) + "\n"
