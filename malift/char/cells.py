"""Cells that the characteriser knows"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from malift.char import logic


class CellError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    inputs: dict            # pin: related power pin
    outputs: dict           # pin: (related power pin, Liberty function)
    supplies: tuple = ("VDD", "VDDH")
    ground: str = "VSS"
    level_shifter: str = ""                 # Liberty level_shifter_type, or "" for none
    max_capacitance_pf: float = 0.3
    description: str = ""
    physical: dict = field(default_factory=dict)  # Liberty flags of a cell with no logic

    @property
    def combinational(self):
        return bool(self.outputs)


CELLS = {
    "ma_lsdvf4_1": Cell(
        name="ma_lsdvf4_1",
        inputs={"A": "VDD"},
        outputs={"X": ("VDDH", "A")},
        level_shifter="LH",
        description="X = A, DVF4 level converter from VDD to VDDH",
    ),
    "ma_tapdh": Cell(
        name="ma_tapdh",
        inputs={},
        outputs={},
        supplies=("VDD",),
        description="double-height well tap and row end",
        physical={"dont_touch": "true", "dont_use": "true"},
    ),
}


def cell(name, described=None):
    """A cell of the project, or of the cells read from a description file."""
    known = CELLS if described is None else described
    if name not in known:
        raise KeyError(f"the characteriser knows no cell {name}; it knows {', '.join(sorted(known))}")
    return known[name]


def read(path):
    """Cells described in a TOML file, by name: a kit cell that the characteriser is to measure.

    Each [[cell]] gives name, supplies (power pins), ground, inputs (pin: related
    power pin) and outputs (pin: {supply, function}), and may give description.
    """
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CellError(f"{path}: cannot read: {error.strerror or error}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: not a TOML file: {error}") from None
    listed = data.get("cell")
    if not isinstance(listed, list) or not listed or not all(isinstance(entry, dict) for entry in listed):
        raise CellError(f"{path}: no [[cell]] tables")

    found = {}
    for entry in listed:
        name = entry.get("name")
        where = f"{path}: cell {name or '(no name)'}"
        unknown = sorted(set(entry) - {"name", "description", "supplies", "ground", "inputs", "outputs"})
        if unknown:
            raise CellError(f"{where}: unknown keys {', '.join(unknown)}")
        if not isinstance(name, str) or not name:
            raise CellError(f"{where}: no name")
        if name in found:
            raise CellError(f"{where}: described twice")
        supplies, ground = entry.get("supplies"), entry.get("ground")
        if not isinstance(supplies, list) or not supplies or not all(isinstance(pin, str) for pin in supplies):
            raise CellError(f"{where}: supplies must list the power pins")
        if not isinstance(ground, str) or not ground:
            raise CellError(f"{where}: no ground pin")
        if len(set(supplies)) != len(supplies) or ground in supplies:
            raise CellError(f"{where}: each supply and the ground must be named once")
        inputs, outputs = entry.get("inputs"), entry.get("outputs")
        if not isinstance(inputs, dict) or not inputs:
            raise CellError(f"{where}: no inputs")
        if not isinstance(outputs, dict) or not outputs:
            raise CellError(f"{where}: no outputs")
        named = [*supplies, ground, *inputs, *outputs]
        if len({pin.upper() for pin in named}) != len(named):
            raise CellError(f"{where}: a pin is named twice among supplies, ground, inputs and outputs")
        for pin, supply in inputs.items():
            if supply not in supplies:
                raise CellError(f"{where}: input {pin} is related to {supply!r}, which is no supply of the cell")
        pins = {}
        for pin, output in outputs.items():
            if not isinstance(output, dict) or set(output) != {"supply", "function"}:
                raise CellError(f"{where}: output {pin} must give supply and function, and nothing else")
            if output["supply"] not in supplies:
                raise CellError(f"{where}: output {pin} is related to {output['supply']!r}, which is no supply of the cell")
            try:
                names = logic.Function(str(output["function"])).pins
            except logic.FunctionError as error:
                raise CellError(f"{where}: output {pin}: {error}") from None
            if not set(names) <= set(inputs):
                raise CellError(f"{where}: the function of {pin} names {', '.join(sorted(set(names) - set(inputs)))}, "
                                "which is no input")
            pins[pin] = (output["supply"], str(output["function"]))
        found[name] = Cell(name=name, inputs=dict(inputs), outputs=pins, supplies=tuple(supplies), ground=ground,
                           description=str(entry.get("description", "")))
    return found
