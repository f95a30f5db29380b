"""Cells that the characteriser knows"""

import re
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
    ff: dict = field(default_factory=dict)        # Liberty ff group of a flip-flop: next_state, clocked_on, clear
    clock: str = ""                               # the clock pin of a flip-flop
    scan_out: str = ""                            # the scan output of a scan flip-flop, Liberty test_scan_out

    @property
    def combinational(self):
        return bool(self.outputs) and not self.ff

    @property
    def sequential(self):
        return bool(self.ff)


# the stored state and its complement, as the kit's Liberty names them
STATE = ("IQ", "IQN")
FF_KEYS = ("next_state", "clocked_on", "clear")

# next_state of a scan flip-flop, in the form of the kit's sg13g2_sdfrbp_1
SCAN_FORM = "(SCE*SCD)+(!SCE*D)"
SCAN_STATE = re.compile(r"\(\s*(\w+)\s*\*\s*(\w+)\s*\)\s*\+\s*\(\s*!\s*(\w+)\s*\*\s*(\w+)\s*\)")


CELLS = {
    "ma_lsdvf4_1": Cell(
        name="ma_lsdvf4_1",
        inputs={"A": "VDD"},
        outputs={"X": ("VDDH", "A")},
        level_shifter="LH",
        description="X = A, DVF4 level converter from VDD to VDDH",
    ),
    "ma_dfrls_1": Cell(
        name="ma_dfrls_1",
        inputs={"CLK": "VDD", "D": "VDD", "RESET_B": "VDD"},
        outputs={"Q": ("VDDH", "IQ")},
        description="D flip-flop with an active-low asynchronous reset, Q at VDDH",
        ff={"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"},
        clock="CLK",
    ),
    "ma_sdfrls_1": Cell(
        name="ma_sdfrls_1",
        inputs={"CLK": "VDD", "D": "VDD", "RESET_B": "VDD", "SCD": "VDD", "SCE": "VDD"},
        outputs={"Q": ("VDDH", "IQ"), "SO": ("VDD", "IQ")},
        description="scan D flip-flop with an active-low asynchronous reset, Q at VDDH and SO at VDD",
        ff={"next_state": "(SCE*SCD)+(!SCE*D)", "clocked_on": "CLK", "clear": "!RESET_B"},
        clock="CLK",
        scan_out="SO",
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


def flop(cell):
    """(data, clock, clear) pins of a flip-flop whose ff group the characteriser handles.

    It handles one data pin as next_state, one rising clock and an active-low
    clear, the form of ma_dfrls_1 and the kit's sg13g2_dfrbp_1, and the scan form
    of the kit's sg13g2_sdfrbp_1, whose data pin is the one that SCE low selects.
    """
    where = f"cell {cell.name}"
    if sorted(cell.ff) != sorted(FF_KEYS):
        raise CellError(f"{where}: the ff group must give {', '.join(FF_KEYS)} and nothing else")
    data, clock, clear = (str(cell.ff[key]).strip() for key in FF_KEYS)
    selected = scan_select(cell)
    scan = selected[:2] if selected else ()
    if selected:
        data = selected[2]
    if data not in cell.inputs:
        raise CellError(f"{where}: next_state must be one input pin or {SCAN_FORM}, not {data!r}")
    if clock not in cell.inputs or clock != cell.clock:
        raise CellError(f"{where}: clocked_on must be the clock pin {cell.clock!r}, not {clock!r}")
    if not clear.startswith("!") or clear[1:] not in cell.inputs:
        raise CellError(f"{where}: clear must be an active-low input pin, !PIN, not {clear!r}")
    pins = (data, clock, clear[1:])
    if len(set(pins + scan)) != len(pins + scan) or set(pins + scan) != set(cell.inputs):
        raise CellError(f"{where}: the data, clock and clear pins"
                        + (" and the scan data and enable" if scan else "")
                        + " must be different pins and all the inputs")
    for pin, (_, function) in cell.outputs.items():
        if function not in STATE:
            raise CellError(f"{where}: output {pin} must give the state, {' or '.join(STATE)}, not {function!r}")
    if cell.scan_out and (not scan or cell.scan_out not in cell.outputs or cell.outputs[cell.scan_out][1] != STATE[0]):
        raise CellError(f"{where}: the scan output must be an output of a scan flop that gives {STATE[0]}, "
                        f"not {cell.scan_out!r}")
    if scan and not cell.scan_out:
        raise CellError(f"{where}: a scan flop must name its scan output")
    return pins


def scan_select(cell):
    """(scan data, scan enable, data) of a next_state of the scan form, or None for another form."""
    match = SCAN_STATE.fullmatch(str(cell.ff.get("next_state", "")).strip())
    if not match:
        return None
    enable, scan_data, low, data = match.groups()
    if low != enable:
        raise CellError(f"cell {cell.name}: next_state must select with one pin, {SCAN_FORM}, "
                        f"not with {enable} and {low}")
    return scan_data, enable, data


def scan_pins(cell):
    """(scan data, scan enable) of a scan flip-flop, or () of a plain one."""
    found = scan_select(cell)
    return found[:2] if found else ()


def read(path):
    """Cells described in a TOML file, by name: a kit cell that the characteriser is to measure.

    Each [[cell]] gives name, supplies (power pins), ground, inputs (pin: related
    power pin) and outputs (pin: {supply, function}), and may give description.
    A flip-flop also gives clock (its clock pin) and ff (next_state, clocked_on,
    clear), and its outputs' functions name the state, IQ or IQN. A scan flop
    gives next_state as the kit's sg13g2_sdfrbp_1 does and names its scan_out.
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
        unknown = sorted(set(entry) - {"name", "description", "supplies", "ground", "inputs", "outputs", "ff", "clock",
                                    "scan_out"})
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
        ff, clock = entry.get("ff", {}), entry.get("clock", "")
        if not isinstance(ff, dict) or not isinstance(clock, str) or bool(ff) != bool(clock):
            raise CellError(f"{where}: a flip-flop gives both clock and an ff table, and neither is given otherwise")
        scan_out = entry.get("scan_out", "")
        if not isinstance(scan_out, str) or (scan_out and not ff):
            raise CellError(f"{where}: scan_out must name an output of a flip-flop")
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
            if ff:
                if str(output["function"]) not in STATE:
                    raise CellError(f"{where}: output {pin} of a flip-flop must give {' or '.join(STATE)}")
            elif not set(names) <= set(inputs):
                raise CellError(f"{where}: the function of {pin} names {', '.join(sorted(set(names) - set(inputs)))}, "
                                "which is no input")
            pins[pin] = (output["supply"], str(output["function"]))
        found[name] = Cell(name=name, inputs=dict(inputs), outputs=pins, supplies=tuple(supplies), ground=ground,
                           description=str(entry.get("description", "")), ff=dict(ff), clock=clock,
                           scan_out=scan_out)
        if ff:
            try:
                flop(found[name])
            except CellError as error:
                raise CellError(f"{path}: {error}") from None
    return found
