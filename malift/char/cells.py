"""Cells that the characteriser knows"""

from dataclasses import dataclass, field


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


def cell(name):
    if name not in CELLS:
        raise KeyError(f"the characteriser knows no cell {name}; it knows {', '.join(sorted(CELLS))}")
    return CELLS[name]
