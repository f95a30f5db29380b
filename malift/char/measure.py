"""Characterisation runs and their figures"""

import itertools
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from malift import spice
from malift.char import decks, logic

POINT_LINE = re.compile(r"^\s*point\s+(\S+)\s+(\S+)\s+(\w+)\s*=(.*)$")
STATE_LINE = re.compile(r"^\s*state\s+(\S+)\s+(\w+)\s*=(.*)$")

# an output must start and end within this share of its swing from its rail, so
# that the window holds the whole edge's energy
RAIL_SHARE = 0.01

# the first and last crossing of a threshold may differ by this much, or the output crossed it twice
CROSSING_S = 0.1e-12

# an internal energy below minus this bound is no rounding but a wrong window or
# sign; it is five times the largest charge imbalance times VDD seen on the kit's
# inv_1 and buf_1 (0.009 fJ)
ENERGY_NOISE_PJ = 0.05e-3

# the ground's charge must equal the charge that the supplies and inputs delivered,
# less the load's, within this share of the largest of them, or a source was
# missed; at the fastest slew the kit's buf_1 showed 0.18 % with the configured
# edge and inv_1 0.92 % with a straight ramp, from the 5 ps step
BALANCE_SHARE = 0.02


class CharError(RuntimeError):
    pass


@dataclass
class Point:
    """Figures of one slew and load, in ns, pF and pJ."""
    delay: float
    transition: float
    energy: dict
    input_charge: float


@dataclass
class Table:
    """A 7 by 7 grid of one figure, slews down and loads across."""
    values: list
    slews: tuple = decks.SLEWS_NS
    loads: tuple = decks.LOADS_PF


@dataclass
class ArcTables:
    pin: str
    output: str
    sense: str
    delay: dict = field(default_factory=dict)        # output edge: Table
    transition: dict = field(default_factory=dict)   # output edge: Table
    energy: dict = field(default_factory=dict)       # output edge: {supply: Table}


@dataclass
class Result:
    cell: object
    corner: object
    arcs: list
    capacitance: dict      # pin: {"rise": (mean, least, greatest), "fall": ...} in pF
    leakage: list          # (levels, {power pin: pW}), inputs counted with their related power pin
    transient_s: float = 0.0


def number(text, where):
    text = text.strip()
    try:
        value = float(text)
    except ValueError:
        raise CharError(f"{where}: cannot read a number from {text!r}") from None
    if not math.isfinite(value):
        raise CharError(f"{where}: {text!r} is not a finite number")
    return value


def read_points(text, figures, shape, where):
    """The raw figures of every point of a table deck, by 1-based (i, j)."""
    points = {}
    for line in text.splitlines():
        match = POINT_LINE.match(line)
        if not match:
            continue
        i, j, name, value = match.groups()
        here = f"{where}, point {i} {j}, {name}"
        if name not in figures:
            raise CharError(f"{here}: not a figure of this deck")
        if not (i.isdigit() and j.isdigit() and 1 <= int(i) <= shape[0] and 1 <= int(j) <= shape[1]):
            raise CharError(f"{here}: not a point of the {shape[0]} by {shape[1]} table")
        if not value.strip():
            raise CharError(f"{here}: no value (its measurement failed)")
        figure = points.setdefault((int(i), int(j)), {})
        if name in figure:
            raise CharError(f"{here}: printed twice")
        figure[name] = number(value, here)

    for i, j in itertools.product(range(1, shape[0] + 1), range(1, shape[1] + 1)):
        missing = [name for name in figures if name not in points.get((i, j), {})]
        if missing:
            raise CharError(f"{where}, point {i} {j}: missing {', '.join(missing)} (the run ended early)")
    return points


def point_figures(raw, arc, input_edge, cell, corner, load_pf, static_before, static_after, where,
                  start_s=decks.START_S):
    """Delay, transition, energy per supply and input charge of one point, with their checks.

    static_before and static_after are the currents that each supply and input
    delivers into the cell at the operating points before and after the edge, in A.
    Each is taken off from the start of the edge up to the input's 50 % crossing
    and from there to the end of the run.

    The internal energy of a supply is the mean of what it delivers and what its
    domain returns through the ground, less half the load's C V^2 where it drives
    the output. Its domain's ground charge is its own charge plus that of the
    inputs related to it, less the charge into its outputs' load. With one supply
    this is the kit's (E_VDD + E_VSS) / 2 - C V^2 / 2, where the load's charge
    and C V^2 are taken from the output's swing in the run.

    start_s is the start of the input's edge and of the window, after the run's
    lead-in where a flip-flop is brought to its state.
    """
    output_edge = arc.output_edge(input_edge)
    output_supply = cell.outputs[arc.output][0]
    swing_out = corner.supply(output_supply)
    rising = output_edge == "rise"
    start_rail, end_rail = (0.0, swing_out) if rising else (swing_out, 0.0)
    for name, rail in (("vstart", start_rail), ("vend", end_rail)):
        if abs(raw[name] - rail) > RAIL_SHARE * swing_out:
            raise CharError(f"{where}: output at {raw[name]:.4g} V, more than {RAIL_SHARE:.0%} of "
                            f"{swing_out:g} V from the {rail:g} V rail at the {name[1:]} of the run")
    for name, share in (("tout", decks.DELAY_SHARE), ("tlow", decks.SLEW_LOW), ("thigh", decks.SLEW_HIGH)):
        if abs(raw[name + "_last"] - raw[name]) > CROSSING_S:
            raise CharError(f"{where}: the output crosses {share:.0%} of its swing more than once on its "
                            f"{output_edge} ({raw[name]:.4g} s and {raw[name + '_last']:.4g} s)")
    before_s = raw["tin"] - start_s
    if not 0 < before_s < raw["edge"] < raw["window"]:
        raise CharError(f"{where}: the input crossed 50 % at {raw['tin']:.4g} s, outside its edge")
    if not raw["tin"] < raw["tout"]:
        raise CharError(f"{where}: output crossed 50 % at {raw['tout']:.4g} s, "
                        f"before the input did at {raw['tin']:.4g} s")
    transition = raw["thigh"] - raw["tlow"] if rising else raw["tlow"] - raw["thigh"]
    if not transition > 0:
        raise CharError(f"{where}: the output's 20 % and 80 % crossings are out of order")

    # charge that each source delivers, less its static current
    def delivered(source, coulombs, until_s):
        return -coulombs - static_before[source] * before_s - static_after[source] * (until_s - before_s)

    inputs = {arc.pin: raw["qin"], **{pin: raw[decks.charge_name(pin)] for pin in cell.inputs if pin != arc.pin}}
    load_charge = load_pf * 1e-12 * (raw["vend"] - raw["vstart"])
    sources = [-raw[decks.charge_name(supply)] for supply in cell.supplies] + [-q for q in inputs.values()]
    balance = sum(sources) - load_charge - raw[decks.charge_name(cell.ground)]
    if abs(balance) > BALANCE_SHARE * max(abs(q) for q in sources + [load_charge]):
        raise CharError(f"{where}: the ground took {raw[decks.charge_name(cell.ground)]:.4g} C, "
                        f"{balance:.3g} C short of what the supplies and inputs delivered less the load's")

    # internal energy per supply
    energy = {}
    for supply in cell.supplies:
        volts = corner.supply(supply)
        own = delivered(supply, raw[decks.charge_name(supply)], raw["window"])
        related = sum(delivered(pin, q, raw["window"]) for pin, q in inputs.items() if cell.inputs[pin] == supply)
        into_load = load_charge if supply == output_supply else 0.0
        joules = volts * (own + (related - into_load) / 2) - volts * abs(into_load) / 2
        energy[supply] = joules * 1e12
        if energy[supply] < -ENERGY_NOISE_PJ:
            raise CharError(f"{where}: internal energy from {supply} on the {output_edge} of {arc.output} is "
                            f"{energy[supply] * 1e3:.4g} fJ, below -{ENERGY_NOISE_PJ * 1e3:g} fJ")

    # input charge while the input moves
    moved = delivered(arc.pin, raw["qin_edge"], raw["edge"])
    charge = moved if input_edge == "rise" else -moved
    if not charge > 0:
        raise CharError(f"{where}: the input took no charge ({charge:.4g} C) on its {input_edge}")
    return Point(
        delay=(raw["tout"] - raw["tin"]) * 1e9,
        transition=transition * 1e9,
        energy=energy,
        input_charge=charge,
    )


def worst(points_by_side):
    """Per point, the slowest side state's delay and transition, and its greatest energy per supply."""
    if not points_by_side:
        raise CharError("no side state to choose from")
    if len({len(points) for points in points_by_side}) != 1:
        raise CharError(f"side states hold {sorted({len(points) for points in points_by_side})} points, not one count")
    result = []
    for column in zip(*points_by_side):
        supplies = column[0].energy.keys()
        result.append(Point(
            delay=max(point.delay for point in column),
            transition=max(point.transition for point in column),
            energy={supply: max(point.energy[supply] for point in column) for supply in supplies},
            input_charge=max(point.input_charge for point in column),
        ))
    return result


def spread(values):
    """Mean, least and greatest of a list."""
    if not values:
        raise CharError("no value to take a mean of")
    return (sum(values) / len(values), min(values), max(values))


def state_figures(text, count, where):
    """{state: {name: value}} of the state lines of a run, its states numbered 1 to count."""
    found = {}
    for line in text.splitlines():
        match = STATE_LINE.match(line)
        if not match:
            continue
        k, name, value = match.groups()
        here = f"{where}, state {k}, {name}"
        if not k.isdigit() or not 1 <= int(k) <= count:
            raise CharError(f"{here}: not one of the {count} states")
        if not value.strip():
            raise CharError(f"{here}: no value")
        figure = found.setdefault(int(k), {})
        if name in figure:
            raise CharError(f"{here}: printed twice")
        figure[name] = number(value, here)
    return found


def read_states(text, states, cell, corner, where):
    """Currents delivered by each supply and input in each input state, in A, with the output checked."""
    found = state_figures(text, len(states), where)
    function = {pin: logic.Function(text) for pin, (_, text) in cell.outputs.items()}
    currents = dict(decks.current_names(cell))
    names = [f"v_{pin.lower()}" for pin in cell.outputs] + list(currents)
    for k, figure in found.items():
        unknown = sorted(set(figure) - set(names))
        if unknown:
            raise CharError(f"{where}, state {k}: {', '.join(unknown)} is not a figure of this deck")
    static = []
    for k, levels in enumerate(states, 1):
        here = f"{where}, state {logic.when(levels)}"
        figure = found.get(k, {})
        missing = [name for name in names if name not in figure]
        if missing:
            raise CharError(f"{here}: missing {', '.join(missing)} (the run ended early)")
        for pin, (supply, _) in cell.outputs.items():
            rail = corner.supply(supply) if function[pin].value(levels) else 0.0
            volts = figure[f"v_{pin.lower()}"]
            if abs(volts - rail) > RAIL_SHARE * corner.supply(supply):
                raise CharError(f"{here}: {pin} at {volts:.4g} V, not within {RAIL_SHARE:.0%} of {rail:g} V")
        amps = {supply: -figure[f"i_{supply.lower()}"] for supply in cell.supplies}
        amps.update({pin: -figure[f"iin_{pin.lower()}"] for pin in cell.inputs})
        static.append((levels, amps))
    return static


def leakage_power(static, cell, corner):
    """(levels, {power pin: pW}) of each state: what every supply and input draws, inputs with their power pin."""
    leakage = []
    for levels, amps in static:
        power = {}
        for supply in cell.supplies:
            inputs = [amps[pin] * (corner.supply(supply) if levels[pin] else 0.0)
                      for pin in cell.inputs if cell.inputs[pin] == supply]
            power[supply] = (amps[supply] * corner.supply(supply) + sum(inputs)) * 1e12
        leakage.append((levels, power))
    return leakage


def states_of(cell):
    inputs = sorted(cell.inputs)
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def cores_available():
    """Cores that this process may run on, which taskset or a container can limit."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def static_at(levels, static):
    for state, amps in static:
        if state == levels:
            return amps
    raise CharError(f"no static currents for state {logic.when(levels)}")


def characterise(cell, corner, netlist, ports, folder, waveform, jobs=None, progress=print):
    """Every table, capacitance and leakage figure of a combinational cell at one corner.

    waveform is the input edge, (times, shares), as [models] waveform gives it.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharError(f"{cell.name} at {corner.name}: no extracted netlist {netlist}")
    folder = Path(folder)
    where = f"{cell.name} at {corner.name}"
    states = states_of(cell)

    # static currents first: the energies are taken less them
    deck = decks.leakage_deck(cell, corner, netlist, ports, states)
    output = run_deck(deck, folder / "leakage", "leakage.cir", f"{where}, leakage")
    static = read_states(output.text, states, cell, corner, f"{where}, leakage")
    check_output(output, f"{where}, leakage")

    # one timing transient, for the budget
    started = time.monotonic()
    arcs = []
    for pin, (_, text) in sorted(cell.outputs.items()):
        arcs += logic.arcs(sorted(cell.inputs), pin, logic.Function(text))
    probe_arc = arcs[0]
    probe = decks.table_deck(cell, corner, netlist, ports, probe_arc, "rise", probe_arc.sides[0], waveform,
                             slews_ns=(decks.SLEWS_NS[3],), loads_pf=(decks.LOADS_PF[3],))
    check_output(run_deck(probe, folder / "transient", "transient.cir", f"{where}, one transient"),
                 f"{where}, one transient")
    transient_s = time.monotonic() - started
    progress(f"{where}: one transient took {transient_s:.2f} s (one deck of one point, with ngspice start-up)")

    # one process per table and side state
    jobs_list = []
    for arc in arcs:
        for input_edge in ("rise", "fall"):
            for index, sides in enumerate(arc.sides):
                jobs_list.append((arc, input_edge, index, sides))
    cores = cores_available()
    workers = max(1, min(jobs or cores, cores, len(jobs_list)))
    progress(f"{where}: {len(jobs_list)} tables on {workers} workers")

    def one(job):
        arc, input_edge, index, sides = job
        name = f"{arc.pin}_{input_edge}_{arc.output}_{index}"
        here = f"{where}, {arc.pin} {input_edge} to {arc.output}" + (f" when {logic.when(sides)}" if sides else "")
        deck = decks.table_deck(cell, corner, netlist, ports, arc, input_edge, sides, waveform)
        output = run_deck(deck, folder / name, name + ".cir", here)
        raw = read_points(output.text, decks.figures(cell, sides), (len(decks.SLEWS_NS), len(decks.LOADS_PF)), here)
        check_output(output, here)
        before = static_at(dict(sides, **{arc.pin: 0 if input_edge == "rise" else 1}), static)
        after = static_at(dict(sides, **{arc.pin: 1 if input_edge == "rise" else 0}), static)
        points = []
        for i, slew in enumerate(decks.SLEWS_NS, 1):
            for j, load in enumerate(decks.LOADS_PF, 1):
                points.append(point_figures(
                    raw[(i, j)], arc, input_edge, cell, corner, load, before, after,
                    f"{here}, point {i} {j} (slew {slew} ns, load {load} pF)"))
        progress(f"{here}: done")
        return job, points

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(one, jobs_list))

    # gather: worst side state per point
    results, capacitance = [], {}
    for arc in arcs:
        tables = ArcTables(arc.pin, arc.output, arc.sense)
        for input_edge in ("rise", "fall"):
            by_side = [points for (a, edge, _, _), points in done if a is arc and edge == input_edge]
            chosen = worst(by_side)
            output_edge = arc.output_edge(input_edge)
            size = len(decks.LOADS_PF)
            grid = [chosen[row * size:(row + 1) * size] for row in range(len(decks.SLEWS_NS))]
            tables.delay[output_edge] = Table([[p.delay for p in row] for row in grid])
            tables.transition[output_edge] = Table([[p.transition for p in row] for row in grid])
            tables.energy[output_edge] = {
                supply: Table([[p.energy[supply] for p in row] for row in grid]) for supply in cell.supplies}
            swing = corner.supply(cell.inputs[arc.pin])
            farads = [p.input_charge / swing * 1e12 for p in chosen]
            capacitance.setdefault(arc.pin, {}).setdefault(input_edge, spread(farads))
        results.append(tables)
    return Result(cell, corner, results, capacitance, leakage_power(static, cell, corner), transient_s)


def run_deck(deck, folder, name, where):
    try:
        return spice.execute(deck, folder, name)
    except spice.SpiceError as error:
        raise CharError(f"{where}: {error}") from None


def check_output(output, where):
    """Raise CharError on any error line that ngspice printed."""
    try:
        output.check()
    except spice.SpiceError as error:
        raise CharError(f"{where}: {error}") from None
