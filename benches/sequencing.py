"""ma_lsdvf4_1 supply sequencing"""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift import extracted, spice  # noqa: E402

CELL = "ma_lsdvf4_1"
PORTS = ["X", "A", "VDD", "VDDH", "VSS"]
INNER = ("out", "xi")
RUN = ROOT / "build" / "sequencing"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
PROCESSES = ("tt", "ss", "sf", "fs", "ff")
PINS = ("VDD", "VDDH", "A", "VSS")
NODES = ("x", "out", "xi")
METHODS = ("op", "tran")
WORKERS = 2

# ramp from 0 V, hold, and average the last tenth
RAMP_S = 10e-9
HOLD_S = 1e-6
WINDOW = 0.1

# the transient against the operating point. A node that only leakage holds
# still moves after 1 us, so differences below 1 nA are not counted.
CURRENT_TOLERANCE = 0.10
CURRENT_FLOOR_UA = 1e-3
X_TOLERANCE_V = 0.1

# pin currents must sum to zero, within the simulator's own tolerances
BALANCE_TOLERANCE = 1e-3
BALANCE_FLOOR_UA = 1e-5


class SequencingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    vddh: float
    extra: bool = False


CORNERS = (
    Corner("tt", "tt", 25, 1.2, 3.3),
    Corner("ss", "ss", 125, 1.08, 3.0),
)

# the powered supply at its fast value, run for the record
EXTRAS = tuple(
    Corner(f"extra_{process}_{'m40' if temp < 0 else temp}c", process, temp, 1.32, 3.6, True)
    for process in PROCESSES for temp in (-40, 125)
)


@dataclass(frozen=True)
class Case:
    corner: Corner
    off: str
    a_high: bool

    @property
    def name(self):
        return f"{self.corner.name}_{self.off.lower()}_off_a_{'high' if self.a_high else 'low'}"

    @property
    def powered(self):
        return "VDD" if self.off == "VDDH" else "VDDH"

    def level(self, pin):
        """The pin's settled voltage. A high is driven from outside to the corner's VDD, even with VDD off."""
        if pin == "A":
            return self.corner.vdd if self.a_high else 0.0
        if pin == self.off or pin == "VSS":
            return 0.0
        return {"VDD": self.corner.vdd, "VDDH": self.corner.vddh}[pin]


def cases(extra=True):
    corners = CORNERS + (EXTRAS if extra else ())
    return [Case(corner, off, a_high) for corner in corners for off in ("VDDH", "VDD") for a_high in (False, True)]


def names():
    """The values that one deck prints, in SI units."""
    return [f"{method}_{quantity}" for method in METHODS
            for quantity in [f"i_{pin.lower()}" for pin in PINS] + list(NODES)]


def deck(case, subcircuit, ramp=RAMP_S, hold=HOLD_S):
    corner = case.corner
    state = "high" if case.a_high else "low"
    lines = [
        f"* {CELL} supply sequencing, {case.off} at 0 V, A {state}, {corner.process} {corner.temp:g} C",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        subcircuit.rstrip("\n"),
        "",
        "* the DC level sets the operating point, and the ramp from 0 V starts the transient powered down",
    ]
    for pin in ("VDD", "VDDH", "A"):
        level = case.level(pin)
        lines.append(f"v{pin.lower()} {pin} 0 dc {level:g} pwl(0 0 {ramp:g} {level:g})")
    lines += [
        "vvss VSS 0 0",
        f"xdut X A VDD VDDH VSS {CELL}",
        ".control",
        "op",
    ]

    # currents into the cell's pins
    for pin in PINS:
        lines.append(f"let op_i_{pin.lower()} = -i(v{pin.lower()})")
    lines += [
        "let op_x = v(x)",
        *[f"let op_{node} = v(xdut.{node})" for node in INNER],
        "print " + " ".join(name for name in names() if name.startswith("op_")),
        f"tran {hold / 1000:g} {hold:g} 0 {hold / 200:g} uic",
    ]
    start = hold * (1 - WINDOW)
    for pin in PINS:
        lines += [
            f"let into_{pin.lower()} = -i(v{pin.lower()})",
            f"meas tran tran_i_{pin.lower()} avg into_{pin.lower()} from={start:g} to={hold:g}",
        ]
    lines.append(f"meas tran tran_x find v(x) at={hold:g}")
    lines += [f"meas tran tran_{node} find v(xdut.{node}) at={hold:g}" for node in INNER]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figures(values):
    """One deck's values by method, with currents in uA."""
    missing = [name for name in names() if name not in values]
    if missing:
        raise SequencingError(f"missing {', '.join(missing)}")
    result = {}
    for method in METHODS:
        result[method] = {}
        for pin in PINS:
            result[method][f"i_{pin.lower()}_ua"] = values[f"{method}_i_{pin.lower()}"] * 1e6
        for node in NODES:
            result[method][f"{node}_v"] = values[f"{method}_{node}"]
    for method, figure in result.items():
        for name, value in figure.items():
            if not isinstance(value, float) or not math.isfinite(value):
                raise SequencingError(f"{method} {name} is not a finite number: {value!r}")
    return result


def balance(figure):
    """A message when the pin currents do not sum to zero, else None."""
    currents = [figure[f"i_{pin.lower()}_ua"] for pin in PINS]
    total = sum(currents)
    allowed = max(BALANCE_TOLERANCE * max(abs(current) for current in currents), BALANCE_FLOOR_UA)
    if abs(total) > allowed:
        return f"pin currents sum to {total:.4g} uA, more than {allowed:.4g} uA"
    return None


def current_agrees(op, tran):
    return abs(tran - op) <= max(CURRENT_TOLERANCE * abs(op), CURRENT_FLOOR_UA)


def disagreements(op, tran):
    """Messages for every figure in which the transient departs from the operating point."""
    messages = []
    for pin in PINS:
        key = f"i_{pin.lower()}_ua"
        if not current_agrees(op[key], tran[key]):
            messages.append(f"current into {pin}: op {op[key]:.4g} uA, transient {tran[key]:.4g} uA")

    # out and xi are printed only, as xi floats while VDDH is off
    if abs(tran["x_v"] - op["x_v"]) > X_TOLERANCE_V:
        messages.append(f"X: op {op['x_v']:.4g} V, transient {tran['x_v']:.4g} V")
    return messages


def fed(case, figure):
    """Current that flows into the supply held at 0 V, in uA."""
    return -figure[f"i_{case.off.lower()}_ua"]


def drawn(case, figure):
    return figure[f"i_{case.powered.lower()}_ua"]


def into_a(case, figure):
    return abs(figure["i_a_ua"])


def worst(results, measure):
    """The case and method with the greatest measure, and its value; the first such on a tie."""
    best = None
    for case, by_method in results:
        for method in METHODS:
            value = measure(case, by_method[method])
            if best is None or value > best[2]:
                best = (case, method, value)
    if best is None:
        raise SequencingError("no case to pick a worst one from")
    return best


WORST = (
    ("off_supply_fed_ua", fed, "current into the supply held at 0 V"),
    ("powered_supply_ua", drawn, "current drawn from the powered supply"),
    ("a_ua", into_a, "magnitude of the current into A"),
)


def figure_lines(case, by_method):
    lines = []
    for method in METHODS:
        infix = "" if method == "op" else "_tran"
        for key, value in by_method[method].items():
            lines.append(f"{case.name}{infix}_{key} = {value:.6g}")
    return lines


def table(results):
    """An RST table of every case, one row per method."""
    header = ["case", "method", "VDD (uA)", "VDDH (uA)", "A (uA)", "X (V)", "out (V)", "xi (V)"]
    rows = []
    for case, by_method in results:
        state = "high" if case.a_high else "low"
        label = f"{case.corner.name}, {case.off} off, A {state}"
        for method in METHODS:
            figure = by_method[method]
            rows.append([label, method,
                         *[f"{figure[f'i_{pin.lower()}_ua']:.4g}" for pin in ("VDD", "VDDH", "A")],
                         *[f"{figure[f'{node}_v']:.3f}" for node in NODES]])
    widths = [max(len(row[i]) for row in [header] + rows) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    text.append(rule)
    return "\n".join(text) + "\n"


def read_cell(netlist):
    try:
        cell = extracted.cell(netlist, CELL)
    except extracted.NetlistError as error:
        raise SequencingError(str(error)) from None
    if cell.ports != PORTS:
        raise SequencingError(f"{netlist}: {CELL} has ports {' '.join(cell.ports)}, not {' '.join(PORTS)}")
    nets = cell.nets()
    for line in cell.lines:
        words = line.split()
        if words[0][0].lower() in "cr":
            nets.update(words[1:3])
    missing = [node for node in INNER if node not in nets]
    if missing:
        raise SequencingError(f"{netlist}: {CELL} has no net {', '.join(missing)}")
    return cell


def simulate(case, subcircuit, folder, ramp, hold):
    print(f"sequencing: {case.name} started", flush=True)
    values = spice.run(deck(case, subcircuit, ramp, hold), Path(folder) / case.name, names(),
                       deck_name=f"{case.name}.cir")
    print(f"sequencing: {case.name} done", flush=True)
    return figures(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Supply currents of {CELL} with one supply at 0 V")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--run", default=str(RUN), help="folder of the decks and logs")
    parser.add_argument("--ramp", type=float, default=RAMP_S, help="ramp of the powered supply and of A, in s")
    parser.add_argument("--hold", type=float, default=HOLD_S, help="end of the transient, in s")
    parser.add_argument("--no-extra", action="store_true", help="leave out the fast-supply cases")
    arguments = parser.parse_args(argv)
    begun = time.monotonic()

    try:
        if not (math.isfinite(arguments.ramp) and math.isfinite(arguments.hold)
                and 0 < arguments.ramp <= arguments.hold * (1 - WINDOW) / 2):
            raise SequencingError(f"a ramp of {arguments.ramp:g} s and a hold of {arguments.hold:g} s leave "
                                  "less settling than ramp before the averaged window")
        subcircuit = extracted.text(read_cell(arguments.netlist))
        todo = cases(extra=not arguments.no_extra)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(simulate, case, subcircuit, arguments.run, arguments.ramp, arguments.hold)
                       for case in todo]
            results = [(case, future.result()) for case, future in zip(todo, futures)]
    except (SequencingError, spice.SpiceError) as error:
        print(f"FAIL: {error}", flush=True)
        return 1

    # figures, then the checks
    print("sequencing: A high is held at the corner's VDD by an outside driver, also while VDD is at 0 V")
    failures = []
    for case, by_method in results:
        print("\n".join(figure_lines(case, by_method)))
        for method in METHODS:
            message = balance(by_method[method])
            if message:
                failures.append(f"{case.name} {method}: {message}")
        failures += [f"{case.name}: {message}" for message in disagreements(by_method["op"], by_method["tran"])]

    # worst cases, of the specification's corners and of the extra ones apart
    for prefix, extra in (("", False), ("extra_", True)):
        chosen = [(case, by_method) for case, by_method in results if case.corner.extra == extra]
        if not chosen:
            continue
        for key, measure, words in WORST:
            case, method, value = worst(chosen, measure)
            print(f"{prefix}worst_{key} = {value:.6g}")
            print(f"sequencing: the greatest {words}{' (extra)' if extra else ''} is in {case.name}, {method}")

    # tables, of the specification's corners and of the extra ones apart
    folder = Path(arguments.run)
    folder.mkdir(parents=True, exist_ok=True)
    for file, extra in (("table.rst", False), ("extra.rst", True)):
        chosen = [(case, by_method) for case, by_method in results if case.corner.extra == extra]
        if chosen:
            (folder / file).write_text(table(chosen))
            print(f"sequencing: table written to {folder / file}")
    print(f"sequencing: {len(results)} cases in {time.monotonic() - begun:.1f} s")

    for failure in failures:
        print(f"FAIL: {failure}", flush=True)
    if failures:
        return 1
    print("PASS: every transient agrees with its operating point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
