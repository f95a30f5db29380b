"""Kit reference comparison"""

import argparse
import itertools
import math
import os
import re
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift.char import liberty, logic  # noqa: E402

KIT_LIBERTY = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
PENDING = ROOT / "signoff" / "pending"
PREFIX = "library:kitref:"

# a row's reason begins with the count of points it lists, so that a listed
# table that misses at more points, or at fewer, fails
COUNT = re.compile(r"^(\d+) of (\d+) points? miss(?:es)?\b")


@dataclass(frozen=True)
class Bound:
    relative: float
    absolute: float
    unit: str


# the kit's figure is the reference; a point misses beyond both parts
BOUNDS = {
    "cell_rise": Bound(0.03, 0.002, "ns"),
    "cell_fall": Bound(0.03, 0.002, "ns"),
    "rise_transition": Bound(0.05, 0.002, "ns"),
    "fall_transition": Bound(0.05, 0.002, "ns"),
    "rise_power": Bound(0.10, 0.0002, "pJ"),
    "fall_power": Bound(0.10, 0.0002, "pJ"),
    "capacitance": Bound(0.05, 0.0, "pF"),
    "rise_capacitance": Bound(0.05, 0.0, "pF"),
    "fall_capacitance": Bound(0.05, 0.0, "pF"),
    "leakage": Bound(0.15, 0.0, "pW"),
}
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
PIN_FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance")

# the absolute bounds are in these units
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
LOAD_UNIT = ["1", "pf"]


class KitrefError(RuntimeError):
    pass


@dataclass
class Point:
    malift: float
    kit: float
    slew: float = None
    load: float = None
    state: str = None

    def place(self):
        if self.state is not None:
            return f"state {self.state}"
        if self.slew is not None:
            return f"{self.slew:g} ns, {self.load:g} pF"
        return "the pin"


@dataclass
class Outcome:
    cell: str
    pin: str
    figure: str
    output: str
    points: list

    @property
    def label(self):
        name = f"{self.pin}/{self.figure}" if self.pin else self.figure
        return f"{self.cell}/{name}" + (f" (to {self.output})" if self.output else "")


def allowance(bound, kit):
    return max(bound.relative * abs(kit), bound.absolute)


def excess(bound, point):
    """The point's error over its allowance; above 1 is a miss."""
    error = abs(point.malift - point.kit)
    limit = allowance(bound, point.kit)
    if limit == 0:
        return 0.0 if error == 0 else math.inf
    return error / limit


def ratio(point):
    if point.kit == 0:
        return 1.0 if point.malift == 0 else math.copysign(math.inf, point.malift)
    return point.malift / point.kit


def distance(value):
    """How far a ratio is from 1, as |log ratio|; a ratio at or below 0, or infinite, is farthest."""
    return abs(math.log(value)) if 0 < value < math.inf else math.inf


def summary(outcome):
    """Median ratio, worst ratio, the point of largest excess, that excess, and the number of misses."""
    bound = BOUNDS[outcome.figure]
    ratios = [ratio(point) for point in outcome.points]
    worst = max(ratios, key=distance)
    excesses = [excess(bound, point) for point in outcome.points]
    largest = max(range(len(excesses)), key=excesses.__getitem__)
    misses = sum(value > 1 for value in excesses)
    return statistics.median(ratios), worst, outcome.points[largest], excesses[largest], misses


# reading
def load(path, side):
    path = Path(path)
    if not path.is_file():
        raise KitrefError(f"{path}: {side} Liberty file not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise KitrefError(f"{path}: {error}") from None
    except OSError as error:
        raise KitrefError(f"{path}: {error.strerror or error}") from None

    # the reader names the file and line itself
    try:
        return liberty.parse(text, str(path))
    except liberty.LibertyError as error:
        raise KitrefError(str(error)) from None


def number(text, where):
    try:
        values = liberty.numbers(text, where)
    except liberty.LibertyError as error:
        raise KitrefError(str(error)) from None
    if len(values) != 1:
        raise KitrefError(f"{where}: {text!r} is not one number")
    return values[0]


def check_units(top, path):
    for key, unit in UNITS.items():
        if top.attributes.get(key) != unit:
            raise KitrefError(f"{path}: {key} is {top.attributes.get(key)!r}, not {unit!r}")
    loads = [[word.strip().lower() for word in args] for args in top.complex.get("capacitive_load_unit", [])]
    if loads != [LOAD_UNIT]:
        raise KitrefError(f"{path}: capacitive_load_unit is {loads}, not {LOAD_UNIT}")


def corner(top, path):
    figures = []
    for key in ("nom_voltage", "nom_temperature"):
        if key not in top.attributes:
            raise KitrefError(f"{path}: no {key}")
        figures.append(number(top.attributes[key], f"{path}: {key}"))
    return tuple(figures)


def cell_of(top, name, path, side):
    found = top.find("cell", name)
    if not found:
        raise KitrefError(f"{path}: no cell {name} in the {side} Liberty")
    if len(found) > 1:
        raise KitrefError(f"{path}: cell {name} is given {len(found)} times")
    return found[0]


def pins(cell, direction, where):
    found = {}
    for group in cell.find("pin"):
        if len(group.args) != 1:
            raise KitrefError(f"{where}: a pin group names {group.args}, not one pin")
        if group.attributes.get("direction") == direction:
            if group.args[0] in found:
                raise KitrefError(f"{where}: pin {group.args[0]} is given twice")
            found[group.args[0]] = group
    return found


def table(group, where):
    try:
        return liberty.grid(group, where)
    except liberty.LibertyError as error:
        raise KitrefError(str(error)) from None


def one_table(parent, kind, where):
    found = parent.find(kind)
    if not found:
        raise KitrefError(f"{where}: no {kind} table")
    if len(found) > 1:
        raise KitrefError(f"{where}: {kind} is given {len(found)} times")
    return table(found[0], f"{where} {kind}")


def function_of(pin, where):
    text = pin.attributes.get("function")
    if not text:
        raise KitrefError(f"{where}: output {pin.args[0]} has no function")
    try:
        return logic.Function(text)
    except logic.FunctionError as error:
        raise KitrefError(f"{where}: {error}") from None


def truth(function, levels, where):
    try:
        return function.value(levels)
    except logic.FunctionError as error:
        raise KitrefError(f"{where}: {function.text!r}: {error}") from None


# comparing
def compare_grids(mine, kit, mine_where, kit_where):
    """Points of two tables on one index grid."""
    (my_slews, my_loads, my_rows), (slews, loads, rows) = mine, kit
    if my_slews != slews or my_loads != loads:
        raise KitrefError(f"{mine_where}: index_1 {my_slews} and index_2 {my_loads} differ from "
                          f"{kit_where}: index_1 {slews} and index_2 {loads}")
    return [Point(my_rows[i][j], rows[i][j], slews[i], loads[j])
            for i in range(len(slews)) for j in range(len(loads))]


def summed(grids, where):
    """One table summed over supplies; the grids must share their index."""
    slews, loads, rows = grids[0]
    total = [list(row) for row in rows]
    for other_slews, other_loads, other_rows in grids[1:]:
        if (other_slews, other_loads) != (slews, loads):
            raise KitrefError(f"{where}: the supplies' tables have different index grids")
        for i, row in enumerate(other_rows):
            for j, value in enumerate(row):
                total[i][j] += value
    return slews, loads, total


def by_related_pin(pin, kind, where):
    """Groups of one kind in an output pin, keyed by related pin and then related_pg_pin."""
    found = {}
    for group in pin.find(kind):
        related = group.attributes.get("related_pin")
        if not related:
            raise KitrefError(f"{where}: a {kind} group has no related_pin")
        if "when" in group.attributes:
            raise KitrefError(f"{where}: {kind} from {related} has a when condition, which kitref does not compare")
        supply = group.attributes.get("related_pg_pin")
        if supply in found.setdefault(related, {}):
            raise KitrefError(f"{where}: {kind} from {related}" + (f" for {supply}" if supply else "")
                              + " is given twice")
        found[related][supply] = group
    return found


def leakage(name, mine, kit, inputs, functions, mine_where, kit_where):
    """Leakage per input state: the sum over malift's supplies against the kit group whose when holds."""
    def groups(cell, where):
        found = []
        for group in cell.find("leakage_power"):
            if "when" not in group.attributes or "value" not in group.attributes:
                raise KitrefError(f"{where}: a leakage_power group lacks when or value")
            try:
                condition = logic.Function(group.attributes["when"])
            except logic.FunctionError as error:
                raise KitrefError(f"{where}: leakage when: {error}") from None
            value = number(group.attributes["value"], f"{where}: leakage {group.attributes['when']}")
            found.append((condition, group.attributes.get("related_pg_pin"), value))
        return found

    my_groups, kit_groups = groups(mine, mine_where), groups(kit, kit_where)
    points, used = [], set()
    for states in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, states))
        state = logic.when(levels)

        # sum malift's supplies
        matched = [(supply, value) for condition, supply, value in my_groups
                   if truth(condition, levels, f"{mine_where}: leakage")]
        supplies = [supply for supply, _ in matched]
        if not matched:
            raise KitrefError(f"{mine_where}: no leakage_power of state {state}")
        if len(set(supplies)) != len(supplies):
            raise KitrefError(f"{mine_where}: leakage_power of state {state} is given twice for one supply")

        # match the kit's group on inputs and outputs
        full = dict(levels)
        for output, function in functions.items():
            full[output] = int(truth(function, levels, f"{kit_where}: function"))
        hits = [n for n, (condition, _, _) in enumerate(kit_groups)
                if truth(condition, full, f"{kit_where}: leakage")]
        if len(hits) != 1:
            raise KitrefError(f"{kit_where}: {len(hits)} leakage_power groups match state {state} "
                              f"({logic.when(full)}), not one")
        used.add(hits[0])
        points.append(Point(sum(value for _, value in matched), kit_groups[hits[0]][2], state=state))
    unused = [kit_groups[n][0].text for n in range(len(kit_groups)) if n not in used]
    if unused:
        raise KitrefError(f"{kit_where}: leakage_power {', '.join(unused)} matches no input state")
    return Outcome(name, None, "leakage", None, points)


def compare_cell(name, mine, kit, mine_path, kit_path):
    """Every comparison of one cell, or KitrefError on a structural fault."""
    mine_where, kit_where = f"{mine_path}: cell {name}", f"{kit_path}: cell {name}"
    my_inputs, kit_inputs = pins(mine, "input", mine_where), pins(kit, "input", kit_where)
    my_outputs, kit_outputs = pins(mine, "output", mine_where), pins(kit, "output", kit_where)
    if sorted(my_inputs) != sorted(kit_inputs) or sorted(my_outputs) != sorted(kit_outputs):
        raise KitrefError(f"{mine_where}: inputs {sorted(my_inputs)} and outputs {sorted(my_outputs)} differ from "
                          f"the kit's {sorted(kit_inputs)} and {sorted(kit_outputs)}")
    inputs = sorted(kit_inputs)
    if not kit_outputs:
        raise KitrefError(f"{kit_where}: no output pin")
    for group in kit.groups:
        if group.kind not in ("leakage_power", "pin", "pg_pin"):
            raise KitrefError(f"{kit_where}: holds a {group.kind} group, which kitref does not compare")

    # same logic on both sides
    functions = {}
    for output in sorted(kit_outputs):
        functions[output] = function_of(kit_outputs[output], kit_where)
        mine_function = function_of(my_outputs[output], mine_where)
        for states in itertools.product((0, 1), repeat=len(inputs)):
            levels = dict(zip(inputs, states))
            if truth(mine_function, levels, mine_where) != truth(functions[output], levels, kit_where):
                raise KitrefError(f"{mine_where}: function of {output} {mine_function.text!r} differs from the "
                                  f"kit's {functions[output].text!r} at {logic.when(levels)}")

    outcomes = [leakage(name, mine, kit, inputs, functions, mine_where, kit_where)]

    # input pin figures
    for pin in inputs:
        if kit_inputs[pin].groups:
            raise KitrefError(f"{kit_where} pin {pin}: holds a {kit_inputs[pin].groups[0].kind} group, "
                              "which kitref does not compare")
        for figure in PIN_FIGURES:
            if figure not in kit_inputs[pin].attributes:
                continue
            if figure not in my_inputs[pin].attributes:
                raise KitrefError(f"{mine_where} pin {pin}: no {figure}")
            value = number(my_inputs[pin].attributes[figure], f"{mine_where}: {pin} {figure}")
            reference = number(kit_inputs[pin].attributes[figure], f"{kit_where}: {pin} {figure}")
            outcomes.append(Outcome(name, pin, figure, None, [Point(value, reference)]))

    for output in sorted(kit_outputs):
        mine_pin, kit_pin = my_outputs[output], kit_outputs[output]
        for group in kit_pin.groups:
            if group.kind not in ("timing", "internal_power"):
                raise KitrefError(f"{kit_where} pin {output}: holds a {group.kind} group, "
                                  "which kitref does not compare")

        # timing tables, both ways
        my_timing = by_related_pin(mine_pin, "timing", f"{mine_where} pin {output}")
        kit_timing = by_related_pin(kit_pin, "timing", f"{kit_where} pin {output}")
        if sorted(my_timing) != sorted(kit_timing):
            raise KitrefError(f"{mine_where}: {output} has timing from {sorted(my_timing)}, "
                              f"the kit's from {sorted(kit_timing)}")
        for related in sorted(kit_timing):
            mine_at = f"{mine_where} pin {output} timing from {related}"
            kit_at = f"{kit_where} pin {output} timing from {related}"
            for groups, at in ((my_timing[related], mine_at), (kit_timing[related], kit_at)):
                if len(groups) != 1:
                    raise KitrefError(f"{at}: {len(groups)} timing groups, not one")
            [mine_group], [kit_group] = my_timing[related].values(), kit_timing[related].values()
            for key in ("timing_sense", "timing_type"):
                if mine_group.attributes.get(key) != kit_group.attributes.get(key):
                    raise KitrefError(f"{mine_at}: {key} {mine_group.attributes.get(key)} differs from the "
                                      f"kit's {kit_group.attributes.get(key)}")
            kinds = [group.kind for group in kit_group.groups]
            for kind in kinds:
                if kind not in TIMING_TABLES:
                    raise KitrefError(f"{kit_at}: {kind} has no bound in kitref")
            for group in mine_group.groups:
                if group.kind not in kinds:
                    raise KitrefError(f"{mine_at}: {group.kind} is not in the kit's timing group")
            for kind in TIMING_TABLES:
                if kind not in kinds:
                    continue
                points = compare_grids(one_table(mine_group, kind, mine_at), one_table(kit_group, kind, kit_at),
                                       f"{mine_at} {kind}", f"{kit_at} {kind}")
                outcomes.append(Outcome(name, related, kind, output, points))

        # energy tables, summed over supplies
        my_power = by_related_pin(mine_pin, "internal_power", f"{mine_where} pin {output}")
        kit_power = by_related_pin(kit_pin, "internal_power", f"{kit_where} pin {output}")
        for related in sorted(kit_power):
            mine_at = f"{mine_where} pin {output} internal_power from {related}"
            kit_at = f"{kit_where} pin {output} internal_power from {related}"
            if related not in my_power:
                raise KitrefError(f"{mine_at}: not found")
            kinds = sorted({child.kind for group in kit_power[related].values() for child in group.groups})
            for kind in kinds:
                if kind not in ENERGY_TABLES:
                    raise KitrefError(f"{kit_at}: {kind} has no bound in kitref")
            for kind in ENERGY_TABLES:
                if kind not in kinds:
                    continue
                grids = {}
                for side, groups, at in (("mine", my_power[related], mine_at), ("kit", kit_power[related], kit_at)):
                    grids[side] = summed([one_table(group, kind, at + (f" for {supply}" if supply else ""))
                                          for supply, group in sorted(groups.items(), key=lambda item: str(item[0]))],
                                         f"{at} {kind}")
                points = compare_grids(grids["mine"], grids["kit"], f"{mine_at} {kind}", f"{kit_at} {kind}")
                outcomes.append(Outcome(name, related, kind, output, points))
    return outcomes


# listed misses
def read_pending(path):
    """Rows of library:kitref: as (cell, pin or None, figure) keys, with the row's key and listed count.

    The reason of a row begins with "N of M points miss"; N is the count of
    points that each table or figure under the row misses."""
    path = Path(path)
    if not path.is_file():
        raise KitrefError(f"{path}: pending list not found")
    try:
        text = path.read_text()
    except (UnicodeDecodeError, OSError) as error:
        raise KitrefError(f"{path}: {error}") from None
    rows = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#") or not words[0].startswith(PREFIX):
            continue
        parts = words[0][len(PREFIX):].split("/")
        if len(parts) not in (2, 3) or not all(parts) or (len(parts) == 3 and parts[2] == "leakage"):
            raise KitrefError(f"{path}:{line_number}: {words[0]} is not {PREFIX}CELL/FIGURE or {PREFIX}CELL/PIN/FIGURE")
        if parts[-1] not in BOUNDS:
            raise KitrefError(f"{path}:{line_number}: {parts[-1]} is not a figure of kitref ({', '.join(BOUNDS)})")
        if len(words) < 2 or not words[1].strip():
            raise KitrefError(f"{path}:{line_number}: {words[0]} gives no reason")
        count = COUNT.match(words[1].strip())
        if not count or int(count.group(1)) < 1 or int(count.group(1)) > int(count.group(2)):
            raise KitrefError(f"{path}:{line_number}: the reason of {words[0]} does not begin with "
                              "'N of M points miss'")
        key = (parts[0], parts[1] if len(parts) == 3 else None, parts[-1])
        if key in rows:
            raise KitrefError(f"{path}:{line_number}: {words[0]} is given twice")
        rows[key] = (words[0], int(count.group(1)))
    return rows


def lists(key, outcome):
    cell, pin, figure = key
    return outcome.cell == cell and outcome.figure == figure and (pin is None or outcome.pin == pin)


def report(outcome, rows):
    """The outcome's line and whether it fails the run."""
    median, worst, point, largest, misses = summary(outcome)
    unit = BOUNDS[outcome.figure].unit
    listed = [row for key, row in rows.items() if lists(key, outcome)]
    fails = False
    if not misses:
        status = "pass"
    elif listed and listed[0][1] == misses:
        status = f"listed miss ({misses} points; {listed[0][0]})"
    elif listed:
        status = f"MISS ({misses} points, {listed[0][0]} lists {listed[0][1]})"
        fails = True
    else:
        status = f"MISS ({misses} points)"
        fails = True
    line = (f"  {outcome.label}: median {median:.4f}, worst {worst:.4f}; largest error {largest:.2f} of its "
            f"allowance at {point.place()}: malift {point.malift:.6g} {unit}, kit {point.kit:.6g} {unit}; {status}")
    return line, fails


def targets(arguments):
    """(cell or None, path) of each malift Liberty argument, CELL=FILE or FILE."""
    found = []
    for text in arguments:
        cell, separator, path = text.partition("=")
        found.append((cell, path) if separator else (None, text))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare malift's Liberty of kit cells with the kit's Liberty")
    parser.add_argument("libs", nargs="+", metavar="[CELL=]FILE",
                        help="malift Liberty of one cell; without CELL every cell group of the file is compared")
    parser.add_argument("--kit", help="the kit's Liberty (default: the typical library under PDK_ROOT)")
    parser.add_argument("--pending", default=str(PENDING), help="list of open items with library:kitref: rows")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        if arguments.kit:
            kit_path = Path(arguments.kit)
        elif os.environ.get("PDK_ROOT"):
            kit_path = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY
        else:
            raise KitrefError("PDK_ROOT is not set; give the kit's Liberty with --kit")
        rows = read_pending(arguments.pending)
        print(f"kitref: reading {kit_path}")
        kit_top = load(kit_path, "kit")
        check_units(kit_top, kit_path)
        kit_corner = corner(kit_top, kit_path)
    except KitrefError as error:
        print(f"FAIL: {error}")
        return 1

    failed, outcomes, misses = [], {}, 0
    for wanted, path in targets(arguments.libs):
        try:
            mine_top = load(path, "malift")
            check_units(mine_top, path)
            if corner(mine_top, path) != kit_corner:
                raise KitrefError(f"{path}: nominal voltage and temperature {corner(mine_top, path)} differ from "
                                  f"the kit's {kit_corner}")
            names = [wanted] if wanted else [group.args[0] for group in mine_top.find("cell") if group.args]
            if not names:
                raise KitrefError(f"{path}: no cell group in the malift Liberty")
        except KitrefError as error:
            print(f"FAIL: {error}")
            failed.append(wanted or path)
            continue
        for name in names:
            print(f"kitref: {name} of {path} against {kit_path.name}")
            try:
                mine = cell_of(mine_top, name, path, "malift")
                kit = cell_of(kit_top, name, kit_path, "kit")
                outcomes[name] = compare_cell(name, mine, kit, path, kit_path)
            except KitrefError as error:
                print(f"FAIL: {error}")
                failed.append(name)
                continue
            for outcome in outcomes[name]:
                line, fails = report(outcome, rows)
                print(line)
                misses += fails

    # rows of compared cells must still list a miss
    stale = []
    for key, (row, _) in rows.items():
        if key[0] in outcomes and not any(lists(key, outcome) and summary(outcome)[4]
                                          for outcome in outcomes[key[0]]):
            print(f"FAIL: {arguments.pending}: {row} lists no miss; remove the row")
            stale.append(row)

    seconds = time.monotonic() - started
    count = sum(len(found) for found in outcomes.values())
    listed = sum(bool(summary(outcome)[4]) for found in outcomes.values() for outcome in found) - misses
    if failed or misses or stale:
        print(f"FAIL: kitref: {misses} unlisted misses, {len(failed)} cells or files not compared"
              + (f" ({', '.join(map(str, failed))})" if failed else "")
              + f", {len(stale)} rows that list no miss, in {seconds:.1f} s")
        return 1
    print(f"PASS: kitref: {len(outcomes)} cells, {count - listed} tables and figures within bounds"
          + (f", {listed} listed misses" if listed else "") + f", in {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
