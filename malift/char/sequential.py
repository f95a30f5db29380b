"""Flip-flop characterisation"""

import itertools
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from malift import spice
from malift.char import cells, decks, logic, measure
from malift.char.measure import CharError, Table

# the first, second and last points of the kit's constraint index (CONSTRAINT_4x4), slews of the
# constrained and of the related pin in ns; 3 by 3, as the CI budget demands (doc/characterisation.rst)
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 2.5074)

# A constraint is the least offset at which every output that switches crosses 50 % of
# its swing no later than PUSH_OUT past its delay with the other edge far away, stays
# past 50 % to the end of the run and ends within END_SHARE of its rail. An output that
# must stand keeps within STAND_SHARE of its rail. The level at the check time is
# interpolated, since the time points of a run straddle it.
PUSH_OUT = 0.10
STAND_SHARE = 0.10
END_SHARE = 0.10

# the search: from a seed that the neighbouring points' answers give, widening its
# step until both a pass and a fail are seen, then halving, until the last pass and
# fail lie within RESOLUTION_SHARE of the answer or RESOLUTION_S, whichever is more;
# a point that needs more than MAX_STEPS runs fails
MAX_STEPS = 24
RESOLUTION_SHARE = 0.05
RESOLUTION_S = 2e-12
FIRST_SEED_S = {"constraint": 0.0, "pulse": 0.2e-9}
FIRST_WIDTH_S = 50e-12
WIDTH_S = 5e-12
# a point that its neighbours predict first steps WIDTH_S plus this share of its seed
PREDICTED_SHARE = 0.05
WIDTH_PER_SLEW = {"constraint": 0.2, "pulse": 0.8}
# a pulse width grows with the slew, while its answers at the first two slews can
# be equal (the slave's write sets both): each slew's search starts this share of
# the slew step above the last answer, with a first step of the second share
PULSE_SEED_PER_SLEW = 0.5
PULSE_STEP_PER_SLEW = 0.2
GROWTH = 0.6

# lead-in: the first event, the probe's spacing of events, and the spacing from the
# probe's slowest output: GAP_FACTOR times its delay plus transition, plus GAP_EXTRA_S
LEAD_S = 0.2e-9
PROBE_GAP_S = 10e-9
GAP_FACTOR = 1.5
GAP_EXTRA_S = 0.2e-9

# the range of a searched edge's offset: up to MOST_S plus WINDOW_PER_SLEW of both
# slews plus half the lead-in gap (a pulse: the whole gap) on the side of more
# margin, and LEAST_S plus that share of the moving slew plus half the gap on the other
MOST_S = 0.5e-9
LEAST_S = 0.3e-9
WINDOW_PER_SLEW = 0.5

# leakage: the state is held this long and the currents are averaged over the
# last part, with a largest step that lets the quiet hold run in long steps; the
# write stacks' inner nodes settle as 1/t, and a hold of 20 ns read 36 times the
# operating point's current (13 nA against 0.33 nA at tt), while 1 ms agrees
HOLD_S = 1e-3
MEAN_S = 0.2e-3
LEAKAGE_STEP_S = 10e-6

# every run goes on this far past its last measured time: ngspice 45 at times
# aborts a repeated tran at its very stop time ("timestep too small"), which
# leaves the measured part whole
RUN_OUT_S = 20e-12
RUN_OUT_LINE = re.compile(r"^\s*runout\s+(\S+)\s*$", re.M)
ABORT_LINE = re.compile(r"^\s*(?:doanalyses:\s*tran:\s*)?timestep too small;\s*time\s*=\s*(\S+?),.*$", re.M | re.I)
ABORTED_LINE = re.compile(r"^\s*tran simulation\(s\) aborted\s*$", re.M | re.I)

TRIAL_LINE = re.compile(r"^\s*trial\s+(\d+)\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$")
ANSWER_LINE = re.compile(r"^\s*answer\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
REFERENCE_LINE = re.compile(r"^\s*reference\s+(\d+)\s+(\d+)\s+(\w+)\s+(\S+)\s+(\S+)\s*$")

# the least relative difference that ngspice's six printed digits can show
PRINTED = 1e-5


def run_out(stop):
    """The deck line that announces a run's stop time, which lies RUN_OUT_S past its last measured time."""
    return [f'echo "runout {stop}"']


# ngspice exits with 1 when a deck's last tran aborted, in its run-out too; an
# operating point after the last run leaves the exit status to the other errors
CLOSING = ["op", ".endc", ".end", ""]


def check_output(output, where):
    """Raise CharError on any error line, but pass an abort within a run's last RUN_OUT_S.

    Each "timestep too small" must fall within RUN_OUT_S before the stop time of
    a run that the deck announced, and be followed by one "tran simulation(s)
    aborted"; then the measured part of that run is whole.
    """
    text = output.stderr + "\n" + output.stdout
    stops = []
    for match in RUN_OUT_LINE.finditer(output.stdout):
        try:
            stops.append(float(match.group(1)))
        except ValueError:
            raise CharError(f"{where}: cannot read the stop time in {match.group(0).strip()!r}") from None
    aborts = ABORT_LINE.findall(text)
    for found in aborts:
        try:
            at = float(found)
        except ValueError:
            raise CharError(f"{where}: cannot read the time of an abort, {found!r}") from None
        # ngspice prints times to about five digits
        if not any(stop - RUN_OUT_S < at <= stop * (1 + 1e-4) for stop in stops):
            raise CharError(f"{where}: ngspice aborted a run at {at:.6g} s, before the last "
                            f"{RUN_OUT_S * 1e12:g} ps of any run (log {output.log})")
    if len(ABORTED_LINE.findall(text)) != len(aborts):
        raise CharError(f"{where}: {len(aborts)} runs stopped with a too small time step, but ngspice "
                        f"reported {len(ABORTED_LINE.findall(text))} aborted (log {output.log})")
    rest = ABORTED_LINE.sub("", ABORT_LINE.sub("", text))
    try:
        spice.check(rest, output.deck, output.log)
    except spice.SpiceError as error:
        raise CharError(f"{where}: {error}") from None


# the keys of a target (levels before an edge) that name an input, and the scan flop's own
ROLES = ("clock", "data", "clear")
SCAN_ROLES = ("scan_data", "scan_enable")


@dataclass
class Flop:
    cell: object
    data: str
    clock: str
    clear: str
    scan_data: str = ""
    scan_enable: str = ""

    @classmethod
    def of(cls, cell):
        try:
            return cls(cell, *cells.flop(cell), *cells.scan_pins(cell))
        except cells.CellError as error:
            raise CharError(str(error)) from None

    @property
    def scan(self):
        return bool(self.scan_enable)

    def roles(self):
        """{target key: input pin}; a target that gives no scan level leaves SCD and SCE low."""
        return {role: getattr(self, role) for role in ROLES + (SCAN_ROLES if self.scan else ())}

    def pins(self, target):
        return {pin: target.get(role, 0) for role, pin in self.roles().items()}

    def selected(self, target):
        """The level that a rising clock stores from target."""
        return target.get("scan_data", 0) if self.scan and target.get("scan_enable", 0) else target["data"]

    def outputs(self, state):
        """Each output's level when the stored state is state."""
        return {pin: state if function == cells.STATE[0] else 1 - state
                for pin, (_, function) in self.cell.outputs.items()}

    def levels(self, clock, data, clear, state, scan_data=0, scan_enable=0):
        target = {"clock": clock, "data": data, "clear": clear, "scan_data": scan_data, "scan_enable": scan_enable}
        return {**self.pins(target), **self.outputs(state)}

    def states(self):
        """Every state of the clock, data, clear and stored value; a cleared flop stores 0.

        A scan flop has these with SCD and SCE low, and then, out of clear and
        with D low, every state of the clock and the stored value with SCD or SCE
        high (24 in all; the kit's sg13g2_sdfrbp_1 gives 17). They hold every
        state that an own-energy row of passive_cases passes through.
        """
        found = [self.levels(clock, data, clear, state)
                 for clear, state, clock, data in itertools.product((0, 1), repeat=4) if clear or not state]
        if self.scan:
            found += [self.levels(clock, 0, 1, state, scan_data, scan_enable)
                      for scan_enable, scan_data, state, clock in itertools.product((0, 1), repeat=4)
                      if scan_data or scan_enable]
        return found

    def state(self, levels):
        """The stored value of a levels dict."""
        pin, (_, function) = sorted(self.cell.outputs.items())[0]
        return levels[pin] if function == cells.STATE[0] else 1 - levels[pin]

    def swing(self, corner, pin):
        if pin in self.cell.inputs:
            return corner.supply(self.cell.inputs[pin])
        return corner.supply(self.cell.outputs[pin][0])


@dataclass
class EventArc:
    """An input edge and the output edge that it makes, for measure.point_figures."""
    pin: str
    output: str
    edge: str

    def output_edge(self, input_edge):
        return self.edge


@dataclass
class Search:
    """A constraint or pulse width table: the fixed edge at the clock time and the edge that moves.

    sign is -1 where the moving edge comes first (setup, recovery, a low clock pulse)
    and +1 where it comes after (hold, removal, a high pulse).
    """
    name: str
    kind: str               # setup_rising, hold_rising, recovery_rising, removal_rising, min_pulse_width
    pin: str                # the constrained pin
    related: str
    edge: str               # the constrained pin's edge: rise_constraint or fall_constraint
    before: dict            # clock, data, clear and state before the two edges
    fixed: tuple            # (pin, level after) of the edge at the clock time
    moving: tuple           # (pin, step of its level) of the edge that moves
    sign: int
    after: int              # stored state at the end; the outputs that do not change must stand

    @property
    def family(self):
        return "pulse" if self.kind == "min_pulse_width" else "constraint"

    @property
    def slews(self):
        return CONSTRAINT_SLEWS_NS

    @property
    def shape(self):
        return (len(self.slews), 1 if self.family == "pulse" else len(self.slews))


@dataclass
class SeqResult:
    cell: object
    corner: object
    clocked: list           # measure.ArcTables of CLK to each output, sense non_unate
    cleared: list           # measure.ArcTables of the clear pin to each output
    constraints: list       # (Search, Table) of each constraint and pulse width table
    passive: dict           # pin: [(when, {input edge: {supply: [7 energies]}})]
    capacitance: dict       # pin: {"rise": (mean, least, greatest), "fall": ...} in pF
    leakage: list           # (levels, {power pin: pW}), the outputs' levels in levels
    transient_s: float = 0.0
    gap_s: float = 0.0
    minutes: dict = field(default_factory=dict)


def searches(flop):
    """The constraint and pulse width tables of a flip-flop, as the kit's sg13g2_dfrbp_1 has them.

    A scan flop also has the setup and hold of SCD with SCE high and of SCE on
    both edges. In every data search the pin that is not selected holds the
    level opposite to the one that must be stored, so a wrong select fails.
    """
    data, clock, clear = flop.data, flop.clock, flop.clear

    def before(clock_level=0, data_level=0, clear_level=1, state=0, **scan):
        found = {"clock": clock_level, "data": data_level, "clear": clear_level, "state": state}
        if flop.scan:
            found.update({"scan_data": 0, "scan_enable": 0}, **scan)
        return found

    found = [
        Search("setup_rise", "setup_rising", data, clock, "rise", before(data_level=0, state=0),
               (clock, 1), (data, 1), -1, 1),
        Search("setup_fall", "setup_rising", data, clock, "fall", before(data_level=1, state=1, scan_data=1),
               (clock, 1), (data, -1), -1, 0),
        Search("hold_rise", "hold_rising", data, clock, "rise", before(data_level=0, state=1, scan_data=1),
               (clock, 1), (data, 1), 1, 0),
        Search("hold_fall", "hold_rising", data, clock, "fall", before(data_level=1, state=0),
               (clock, 1), (data, -1), 1, 1),
        Search("recovery_rise", "recovery_rising", clear, clock, "rise", before(data_level=1, clear_level=0),
               (clock, 1), (clear, 1), -1, 1),
        Search("removal_rise", "removal_rising", clear, clock, "rise", before(data_level=1, clear_level=0),
               (clock, 1), (clear, 1), 1, 0),
        Search("width_clock_high", "min_pulse_width", clock, clock, "rise", before(data_level=1, state=0),
               (clock, 1), (clock, -1), 1, 1),
        Search("width_clock_low", "min_pulse_width", clock, clock, "fall",
               before(clock_level=1, data_level=1, state=0), (clock, 2), (clock, -1), -1, 1),
        Search("width_clear_low", "min_pulse_width", clear, clear, "fall", before(data_level=1, state=1),
               (clear, 0), (clear, 1), 1, 0),
    ]
    if not flop.scan:
        return found
    scan_data, enable = flop.scan_data, flop.scan_enable
    return found + [
        Search("setup_scd_rise", "setup_rising", scan_data, clock, "rise",
               before(data_level=0, state=0, scan_data=0, scan_enable=1), (clock, 1), (scan_data, 1), -1, 1),
        Search("setup_scd_fall", "setup_rising", scan_data, clock, "fall",
               before(data_level=1, state=1, scan_data=1, scan_enable=1), (clock, 1), (scan_data, -1), -1, 0),
        Search("hold_scd_rise", "hold_rising", scan_data, clock, "rise",
               before(data_level=1, state=1, scan_data=0, scan_enable=1), (clock, 1), (scan_data, 1), 1, 0),
        Search("hold_scd_fall", "hold_rising", scan_data, clock, "fall",
               before(data_level=0, state=0, scan_data=1, scan_enable=1), (clock, 1), (scan_data, -1), 1, 1),
        Search("setup_sce_rise", "setup_rising", enable, clock, "rise",
               before(data_level=0, state=0, scan_data=1, scan_enable=0), (clock, 1), (enable, 1), -1, 1),
        Search("setup_sce_fall", "setup_rising", enable, clock, "fall",
               before(data_level=1, state=0, scan_data=0, scan_enable=1), (clock, 1), (enable, -1), -1, 1),
        Search("hold_sce_rise", "hold_rising", enable, clock, "rise",
               before(data_level=0, state=1, scan_data=1, scan_enable=0), (clock, 1), (enable, 1), 1, 0),
        Search("hold_sce_fall", "hold_rising", enable, clock, "fall",
               before(data_level=1, state=1, scan_data=0, scan_enable=1), (clock, 1), (enable, -1), 1, 0),
    ]


# input edges
def pre_s(waveform, slew_ns):
    """Time from the start of an edge to its 50 % point, in s."""
    times, shares = decks.edge(waveform, slew_ns)
    return decks.interpolate(decks.DELAY_SHARE, shares, times)


def length_s(waveform, slew_ns):
    return decks.edge(waveform, slew_ns)[0][-1]


def on_step(seconds):
    return math.ceil(seconds / decks.STEP_S - 1e-9) * decks.STEP_S


def pwl_points(start, events, swing, waveform):
    """PWL points of a source from level start through events of (50 % time, level, slew in ns).

    Levels are in units of the swing and may lie outside 0 to 1 where a second source
    in series adds its own edge. Edges must not overlap.
    """
    points, level, free = [(0.0, start * swing)], start, 0.0
    for at, new, slew in sorted(events):
        times, shares = decks.edge(waveform, slew)
        begin = at - decks.interpolate(decks.DELAY_SHARE, shares, times)
        if begin <= free:
            raise CharError(f"input edges overlap: an edge at {at:.4g} s starts before {free:.4g} s")
        points += [(begin + time, (level + share * (new - level)) * swing) for time, share in zip(times, shares)]
        level, free = new, begin + times[-1]
    return points


def pwl_text(points):
    return " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points)


def lead_in(flop, target, gap_s, clocked=False):
    """(start levels, events, end) that bring the flop from a clear at power-up to target.

    target gives clock, data, clear and state. The clear is released to the
    target's level, and a stored 1 is written by a clock pulse. With clocked, as
    for a constraint search, the clear is released and a rising clock stores the
    state, a 0 as well, since a write can leave the cell's inner nodes otherwise
    than a clear does, and a flop in use holds what a clock edge wrote; the clock
    falls where the target has it low, and the clear then takes its level. The
    clock, data and scan pins then take theirs. Events are (pin, 50 % time, level)
    at the quickest index slew, gap_s apart, and end is gap_s after the last.
    """
    if target["state"] and not target["clear"]:
        raise CharError(f"{flop.cell.name}: a cleared flop cannot hold a 1")
    levels = dict(flop.pins({"clock": 0, "data": target["state"], "clear": 0}))
    start, events, at = dict(levels), [], LEAD_S

    def move(pin, level):
        nonlocal at
        if levels[pin] != level:
            events.append((pin, at, level))
            levels[pin] = level
            at += gap_s

    if clocked:
        move(flop.clear, 1)
        move(flop.clock, 1)
        move(flop.clock, target["clock"])
        move(flop.clear, target["clear"])
    else:
        move(flop.clear, target["clear"])
        if target["state"]:
            move(flop.clock, 1)
            move(flop.clock, 0)
    move(flop.clock, target["clock"])
    move(flop.data, target["data"])
    if flop.scan:
        move(flop.scan_data, target.get("scan_data", 0))
        move(flop.scan_enable, target.get("scan_enable", 0))
    return start, events, max(at, LEAD_S + gap_s) if not events else at


def sources(flop, corner, waveform, start, events, extra=()):
    """{pin: PWL points} of each input from the lead-in's events and extra (pin, time, level, slew) edges."""
    quick = decks.SLEWS_NS[0]
    found = {}
    for pin in sorted(flop.cell.inputs):
        own = [(at, level, quick) for name, at, level in events if name == pin]
        own += [(at, level, slew) for name, at, level, slew in extra if name == pin]
        found[pin] = pwl_points(start[pin], own, flop.swing(corner, pin), waveform)
    return found


def circuit(flop, corner, netlist, ports, title, points, loads_pf):
    """Deck lines: supplies, two sources in series on each input (its edges, and one that moves), loads, cell."""
    cell = flop.cell
    lines = decks.header(cell, corner, netlist, title)
    for pin in sorted(cell.inputs):
        lines.append(f"vin_{pin.lower()} {pin} move_{pin.lower()} pwl({pwl_text(points[pin])})")
        lines.append(f"vmove_{pin.lower()} move_{pin.lower()} 0 pwl(0 0 1 0)")
    for pin in sorted(cell.outputs):
        lines.append(f"cload_{pin.lower()} {pin} 0 {loads_pf[pin]:g}p")
    lines.append(decks.instance(cell, ports))
    return lines


def light(cell):
    return {pin: decks.LOADS_PF[0] for pin in cell.outputs}


# gap between the lead-in's events
def probe_deck(flop, corner, netlist, ports, waveform):
    """Runs that store a 1 and then a 0 at the lightest and the heaviest load, for the lead-in's gaps."""
    target = {"clock": 0, "data": 0, "clear": 1, "state": 1}
    start, events, end = lead_in(flop, target, PROBE_GAP_S)
    events = events + [(flop.clock, end, 1)]
    points = sources(flop, corner, waveform, start, events)
    title = f"{flop.cell.name} lead-in probe at {corner.name}: a 1 stored, then a 0, at two loads"
    lines = circuit(flop, corner, netlist, ports, title, points, light(flop.cell))
    rise_at, fall_at = events[1][1], events[-1][1]
    stop = on_step(end + PROBE_GAP_S)
    control = [".control"]
    for load_name, load in (("light", decks.LOADS_PF[0]), ("heavy", decks.LOADS_PF[-1])):
        control += [f"alter cload_{pin.lower()} = {load * 1e-12:g}" for pin in sorted(flop.cell.outputs)]
        control += run_out(f"{stop + RUN_OUT_S:.12g}")
        control.append(f"tran {decks.STEP_S:g} {stop + RUN_OUT_S:.12g} 0 {decks.STEP_S:g}")
        for pin in sorted(flop.cell.outputs):
            swing = flop.swing(corner, pin)
            first = flop.outputs(1)[pin]
            for name, at, level in (("stored1", rise_at, first), ("stored0", fall_at, 1 - first)):
                edge = "rise" if level else "fall"
                high = decks.SLEW_HIGH if level else decks.SLEW_LOW
                figure = f"b_{name}_{pin.lower()}"
                control += [
                    f"meas tran {figure} when v({pin})={high * swing:g} {edge}=last td={at:.9g}",
                    f"let t_{name}_{pin.lower()} = {figure} - {at:.9g}",
                    f'echo "probe {pin} {name} {load_name} = $&t_{name}_{pin.lower()}"',
                ]
        control.append("destroy all")
    control += CLOSING
    return "\n".join(lines + control)


def read_probe(text, flop, where):
    """(gap at the lightest load, gap at the heaviest load): GAP_FACTOR times the slowest output's 80 % time
    after an edge, plus GAP_EXTRA_S, on 0.1 ns."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*probe\s+(\w+)\s+(stored[01])\s+(light|heavy)\s*=(.*)$", line)
        if match:
            found[match.group(1, 2, 3)] = measure.number(match[4], f"{where}, {' '.join(match.group(1, 2, 3))}")
    gaps = []
    for load in ("light", "heavy"):
        expected = [(pin, name, load) for pin in sorted(flop.cell.outputs) for name in ("stored1", "stored0")]
        missing = [" ".join(key) for key in expected if key not in found]
        if missing:
            raise CharError(f"{where}: missing {', '.join(missing)} (the run ended early)")
        for key in expected:
            if not 0 < found[key] < PROBE_GAP_S / GAP_FACTOR:
                raise CharError(f"{where}: {' '.join(key)} took {found[key]:.4g} s to reach its 80 % point, outside "
                                f"0 to {PROBE_GAP_S / GAP_FACTOR:.3g} s")
        slowest = max(found[key] for key in expected)
        gaps.append(math.ceil((GAP_FACTOR * slowest + GAP_EXTRA_S) / 1e-10 - 1e-6) * 1e-10)
    return tuple(gaps)


# leakage of every state, in one process
def state_deck(flop, corner, netlist, ports, waveform, states, gap_s):
    """Each state reached from a clear and held HOLD_S; the currents are averaged over its last MEAN_S."""
    cell = flop.cell
    title = f"{cell.name} leakage at {corner.name}, {len(states)} states"
    first = lead(flop, states[0])
    start, events, end = lead_in(flop, first, gap_s)
    lines = circuit(flop, corner, netlist, ports, title, sources(flop, corner, waveform, start, events),
                    light(cell))
    control = [".control"]
    for k, levels in enumerate(states, 1):
        start, events, end = lead_in(flop, lead(flop, levels), gap_s)
        points = sources(flop, corner, waveform, start, events)
        stop = on_step(end + HOLD_S)
        control += [f"* state {k}: {logic.when(levels)}"]
        control += [f"alter @vin_{pin.lower()}[pwl] = [ {pwl_text(points[pin])} ]" for pin in sorted(cell.inputs)]
        control += run_out(f"{stop + RUN_OUT_S:.12g}")
        control.append(f"tran {decks.STEP_S:g} {stop + RUN_OUT_S:.12g} 0 {LEAKAGE_STEP_S:g}")
        for pin in sorted(cell.outputs):
            control.append(f"meas tran v_{pin.lower()} find v({pin}) at={stop - decks.STEP_S:.9g}")
        for name, source in currents(cell):
            control.append(f"meas tran {name} avg i({source}) from={stop - MEAN_S:.9g} to={stop:.9g}")
        for name in [f"v_{pin.lower()}" for pin in sorted(cell.outputs)] + [name for name, _ in currents(cell)]:
            control.append(f'echo "state {k} {name} = $&{name}"')
        control.append("destroy all")
    control += CLOSING
    return "\n".join(lines + control)


def lead(flop, levels):
    return {**{role: levels[pin] for role, pin in flop.roles().items()}, "state": flop.state(levels)}


def currents(cell):
    """(figure, source) of every supply and input current of the state deck."""
    return ([(f"i_{supply.lower()}", f"v{supply.lower()}") for supply in cell.supplies]
            + [(f"iin_{pin.lower()}", f"vin_{pin.lower()}") for pin in sorted(cell.inputs)])


def read_states(text, flop, corner, states, where):
    """(levels, {source: A}) of each state, the current that each supply and input delivers into the cell."""
    cell = flop.cell
    found = measure.state_figures(text, len(states), where)
    names = [f"v_{pin.lower()}" for pin in sorted(cell.outputs)] + [name for name, _ in currents(cell)]
    static = []
    for k, levels in enumerate(states, 1):
        here = f"{where}, state {logic.when(levels)}"
        figure = found.get(k, {})
        unknown = sorted(set(figure) - set(names))
        if unknown:
            raise CharError(f"{here}: {', '.join(unknown)} is not a figure of this deck")
        missing = [name for name in names if name not in figure]
        if missing:
            raise CharError(f"{here}: missing {', '.join(missing)} (the run ended early)")
        for pin in cell.outputs:
            swing = flop.swing(corner, pin)
            rail = swing if levels[pin] else 0.0
            volts = figure[f"v_{pin.lower()}"]
            if abs(volts - rail) > measure.RAIL_SHARE * swing:
                raise CharError(f"{here}: {pin} at {volts:.4g} V, not within {measure.RAIL_SHARE:.0%} of {rail:g} V")
        amps = {supply: -figure[f"i_{supply.lower()}"] for supply in cell.supplies}
        amps.update({pin: -figure[f"iin_{pin.lower()}"] for pin in cell.inputs})
        static.append((levels, amps))
    return static


def leakage_power(static, cell, corner):
    """(levels, {power pin: pW}): what every supply and input draws, inputs with their power pin."""
    inputs_only = [({pin: levels[pin] for pin in cell.inputs}, amps) for levels, amps in static]
    power = measure.leakage_power(inputs_only, cell, corner)
    return [(levels, watts) for (levels, _), (_, watts) in zip(static, power)]


# tables of an output edge: the clock or the clear moves, at every slew and load
def event_deck(flop, corner, netlist, ports, waveform, target, pin, level, output, slews_ns, loads_pf, state):
    """One table: from target, pin moves to level at each slew, and output is loaded with each load.

    Every run starts from state, the node voltages after the lead-in to target
    (read_capture), and its edge begins SEARCH_BEGIN_S in. Returns the deck and the
    start of the measured edge of each point.
    """
    cell = flop.cell
    input_edge = "rise" if level else "fall"
    output_edge = "rise" if flop.outputs(target_after(flop, target, pin, level))[output] else "fall"
    swing_in, swing_out = flop.swing(corner, pin), flop.swing(corner, output)
    title = (f"{cell.name} {pin} {input_edge} to {output} {output_edge} at {corner.name}, "
             f"{len(slews_ns)} slews by {len(loads_pf)} loads")
    start = flop.pins(target)
    events, begin = [], SEARCH_BEGIN_S
    first = sources(flop, corner, waveform, start, events,
                    [(pin, begin + pre_s(waveform, slews_ns[0]), level, slews_ns[0])])
    # the other outputs unloaded, since the ground balance counts the load of output alone
    loads = dict({name: 0.0 for name in cell.outputs}, **{output: loads_pf[0]})
    lines = circuit(flop, corner, netlist, ports, title, first, loads) + initial(state)

    sides = [name for name in sorted(cell.inputs) if name != pin]
    threshold = decks.DELAY_SHARE * swing_out
    control, begins = [".control"], {}
    for (i, slew), (j, load) in itertools.product(enumerate(slews_ns, 1), enumerate(loads_pf, 1)):
        begins[(i, j)] = begin
        edge = length_s(waveform, slew)
        points = sources(flop, corner, waveform, start, events, [(pin, begin + pre_s(waveform, slew), level, slew)])
        tstop = stop(begin, edge, load)
        control += [f"* point {i} {j}: slew {slew} ns, load {load} pF"]
        control += [f"alter @vin_{name.lower()}[pwl] = [ {pwl_text(points[name])} ]" for name in sorted(cell.inputs)]
        control += [
            f"alter cload_{output.lower()} = {load * 1e-12:.6g}",
            f"let tstop = {tstop:.12g}",
            f"let tlast = {tstop - 1e-12:.12g}",
            f"let edge = {edge:.9g}",
            f"let window = {tstop - begin:.12g}",
            *run_out(f"{tstop + RUN_OUT_S:.12g}"),
            f"tran {decks.STEP_S:g} {tstop + RUN_OUT_S:.12g} 0 {decks.STEP_S:g}",
            f"meas tran tin when v({pin})={decks.DELAY_SHARE * swing_in:g} {input_edge}=1 td={begin:.9g}",
            f"meas tran tout when v({output})={threshold:g} {output_edge}=1 td={begin:.9g}",
            f"meas tran tlow when v({output})={decks.SLEW_LOW * swing_out:g} {output_edge}=1 td={begin:.9g}",
            f"meas tran thigh when v({output})={decks.SLEW_HIGH * swing_out:g} {output_edge}=1 td={begin:.9g}",
            f"meas tran tout_last when v({output})={threshold:g} {output_edge}=last td={begin:.9g}",
            f"meas tran tlow_last when v({output})={decks.SLEW_LOW * swing_out:g} {output_edge}=last td={begin:.9g}",
            f"meas tran thigh_last when v({output})={decks.SLEW_HIGH * swing_out:g} {output_edge}=last "
            f"td={begin:.9g}",
            f"meas tran vstart find v({output}) at={begin - 0.1e-9:.9g}",
            f"meas tran vend find v({output}) at={tstop - 1e-12:.12g}",
            f"meas tran qin integ i(vin_{pin.lower()}) from={begin:.9g} to={tstop:.12g}",
            f"meas tran qin_edge integ i(vin_{pin.lower()}) from={begin:.9g} to={begin + edge:.9g}",
        ]
        for name, source in charge_sources(cell, sides):
            control.append(f"meas tran {name} integ i({source}) from={begin:.9g} to={tstop:.12g}")
        for name in decks.figures(cell, sides):
            control.append(f'echo "point {i} {j} {name} = $&{name}"')
        control.append("destroy all")
    control += CLOSING
    return "\n".join(lines + control), begins


def stop(begin, edge, load_pf):
    return round((begin + edge + decks.SETTLE_S + decks.SETTLE_S_PER_F * load_pf * 1e-12) / decks.STEP_S) \
        * decks.STEP_S


def charge_sources(cell, sides):
    return ([(decks.charge_name(pin), f"v{pin.lower()}") for pin in cell.supplies + (cell.ground,)]
            + [(decks.charge_name(pin), f"vin_{pin.lower()}") for pin in sides])


def target_after(flop, target, pin, level):
    """The stored value after pin moves to level from target: a rising clock stores the selected data,
    a clear clears."""
    state = target["state"]
    clear = level if pin == flop.clear else target["clear"]
    if not clear:
        return 0
    if pin == flop.clock and level and not target["clock"]:
        return flop.selected(target)
    return state


def levels_of(flop, target):
    return {**flop.pins(target), **flop.outputs(target["state"])}


def moved(target, flop, pin, level):
    after = dict(target, **{{pin: role for role, pin in flop.roles().items()}[pin]: level})
    after["state"] = target_after(flop, target, pin, level)
    return after


# energy and capacitance of an input whose edge leaves the outputs standing
PASSIVE_FIGURES = ("tin", "qin", "qin_edge", "window", "edge")


def passive_figures_names(cell, sides):
    outputs = tuple(f"{name}_{pin.lower()}" for pin in sorted(cell.outputs) for name in ("vstart", "vend"))
    return PASSIVE_FIGURES + outputs + tuple(decks.charge_name(pin) for pin in cell.supplies + (cell.ground,)
                                             + tuple(sides))


def passive_deck(flop, corner, netlist, ports, waveform, gap_s, target, pin, level, slews_ns):
    """One row of a pin's own energy: from target, pin moves to level at each slew, the outputs stand."""
    cell = flop.cell
    input_edge = "rise" if level else "fall"
    start, events, begin = lead_in(flop, target, gap_s)
    swing_in = flop.swing(corner, pin)
    title = f"{cell.name} {pin} {input_edge} with the outputs standing at {corner.name}, {len(slews_ns)} slews"
    first = sources(flop, corner, waveform, start, events,
                    [(pin, begin + pre_s(waveform, slews_ns[0]), level, slews_ns[0])])
    lines = circuit(flop, corner, netlist, ports, title, first, light(cell))
    sides = [name for name in sorted(cell.inputs) if name != pin]
    control = [".control"]
    for i, slew in enumerate(slews_ns, 1):
        edge = length_s(waveform, slew)
        points = sources(flop, corner, waveform, start, events, [(pin, begin + pre_s(waveform, slew), level, slew)])
        tstop = stop(begin, edge, decks.LOADS_PF[0])
        control += [
            f"alter @vin_{pin.lower()}[pwl] = [ {pwl_text(points[pin])} ]",
            f"let edge = {edge:.9g}",
            f"let window = {tstop - begin:.9g}",
            *run_out(f"{tstop + RUN_OUT_S:.12g}"),
            f"tran {decks.STEP_S:g} {tstop + RUN_OUT_S:.12g} 0 {decks.STEP_S:g}",
            f"meas tran tin when v({pin})={decks.DELAY_SHARE * swing_in:g} {input_edge}=1 td={begin:.9g}",
            f"meas tran qin integ i(vin_{pin.lower()}) from={begin:.9g} to={tstop:.9g}",
            f"meas tran qin_edge integ i(vin_{pin.lower()}) from={begin:.9g} to={begin + edge:.9g}",
        ]
        for output in sorted(cell.outputs):
            control += [f"meas tran vstart_{output.lower()} find v({output}) at={begin - 0.1e-9:.9g}",
                        f"meas tran vend_{output.lower()} find v({output}) at={tstop - 1e-12:.9g}"]
        for name, source in charge_sources(cell, sides):
            control.append(f"meas tran {name} integ i({source}) from={begin:.9g} to={tstop:.9g}")
        for name in passive_figures_names(cell, sides):
            control.append(f'echo "point {i} 1 {name} = $&{name}"')
        control.append("destroy all")
    control += CLOSING
    return "\n".join(lines + control), begin


def passive_figures(raw, flop, corner, pin, input_edge, levels, static_before, static_after, begin, where):
    """({supply: internal energy in pJ}, input charge in C) of an edge that leaves the outputs standing.

    The energy follows the two-supply convention of measure.point_figures with no load's
    charge: a supply's own charge plus half the charge of the inputs related to it, less
    the static currents before and after the input's 50 % crossing. A falling edge can
    come out below zero, so the negative bound is checked on the pair (see cycle).
    """
    cell = flop.cell
    for output in cell.outputs:
        swing = flop.swing(corner, output)
        rail = swing if levels[output] else 0.0
        for name in ("vstart", "vend"):
            volts = raw[f"{name}_{output.lower()}"]
            if abs(volts - rail) > measure.RAIL_SHARE * swing:
                raise CharError(f"{where}: {output} at {volts:.4g} V at the {name[1:]} of the run, more than "
                                f"{measure.RAIL_SHARE:.0%} of {swing:g} V from the {rail:g} V rail where it must stand")
    before_s = raw["tin"] - begin
    if not 0 < before_s < raw["edge"] < raw["window"]:
        raise CharError(f"{where}: the input crossed 50 % at {raw['tin']:.4g} s, outside its edge")

    def delivered(source, coulombs, until_s):
        return -coulombs - static_before[source] * before_s - static_after[source] * (until_s - before_s)

    inputs = {pin: raw["qin"], **{name: raw[decks.charge_name(name)] for name in cell.inputs if name != pin}}
    sources = [-raw[decks.charge_name(supply)] for supply in cell.supplies] + [-q for q in inputs.values()]
    balance = sum(sources) - raw[decks.charge_name(cell.ground)]
    if abs(balance) > measure.BALANCE_SHARE * max(abs(q) for q in sources):
        raise CharError(f"{where}: the ground took {raw[decks.charge_name(cell.ground)]:.4g} C, "
                        f"{balance:.3g} C short of what the supplies and inputs delivered")
    energy = {}
    for supply in cell.supplies:
        volts = corner.supply(supply)
        own = delivered(supply, raw[decks.charge_name(supply)], raw["window"])
        related = sum(delivered(name, q, raw["window"]) for name, q in inputs.items() if cell.inputs[name] == supply)
        energy[supply] = volts * (own + related / 2) * 1e12
    moved_charge = delivered(pin, raw["qin_edge"], raw["edge"])
    charge = moved_charge if input_edge == "rise" else -moved_charge
    if not charge > 0:
        raise CharError(f"{where}: the input took no charge ({charge:.4g} C) on its {input_edge}")
    return energy, charge


def passive_cases(flop):
    """(pin, when, [(target, level)]) of each pin's own energy: the clock with the outputs standing,
    the data with the clock low and with it high, and the clear with the flop cleared; a scan flop's
    with SCE low, and SCD with SCE high and SCE with D low and SCD high, both with the clock low."""
    data, clock, clear = flop.data, flop.clock, flop.clear
    low = {flop.scan_enable: 0} if flop.scan else {}

    def at(clock_level, data_level, clear_level, scan_data=0, scan_enable=0):
        found = {"clock": clock_level, "data": data_level, "clear": clear_level, "state": 0}
        if flop.scan:
            found.update(scan_data=scan_data, scan_enable=scan_enable)
        return found

    found = [
        (clock, logic.when({data: 0, clear: 1, **low}), [(at(0, 0, 1), 1), (at(1, 0, 1), 0)]),
        (data, logic.when({clock: 0, clear: 1, **low}), [(at(0, 0, 1), 1), (at(0, 1, 1), 0)]),
        (data, logic.when({clock: 1, clear: 1, **low}), [(at(1, 0, 1), 1), (at(1, 1, 1), 0)]),
        (clear, logic.when({clock: 0, data: 0, **low}), [(at(0, 0, 1), 0), (at(0, 0, 0), 1)]),
    ]
    if flop.scan:
        scan_data, enable = flop.scan_data, flop.scan_enable
        found += [
            (scan_data, logic.when({clock: 0, clear: 1, enable: 1}),
             [(at(0, 0, 1, 0, 1), 1), (at(0, 0, 1, 1, 1), 0)]),
            (enable, logic.when({clock: 0, data: 0, clear: 1, scan_data: 1}),
             [(at(0, 0, 1, 1, 0), 1), (at(0, 0, 1, 1, 1), 0)]),
        ]
    return found


def cycle(edges, where):
    """Each edge's own energy as half of the rise and the fall together, which the negative bound checks.

    A falling input returns half of its gate charge, which can exceed what the supply
    delivers on that edge, so a lone fall can be negative; a whole cycle cannot.
    """
    if sorted(edges) != ["fall", "rise"]:
        raise CharError(f"{where}: the own energy needs a rise and a fall, not {', '.join(sorted(edges)) or 'none'}")
    shared = {}
    for supply in edges["rise"]:
        rise, fall = edges["rise"][supply], edges["fall"][supply]
        if len(rise) != len(fall):
            raise CharError(f"{where}: {len(rise)} rising and {len(fall)} falling slews")
        shared[supply] = [(up + down) / 2 for up, down in zip(rise, fall)]
        for slew, value in zip(decks.SLEWS_NS, shared[supply]):
            if value < -measure.ENERGY_NOISE_PJ:
                raise CharError(f"{where}, slew {slew} ns: own energy from {supply} over a rise and a fall is "
                                f"{2 * value * 1e3:.4g} fJ, below -{2 * measure.ENERGY_NOISE_PJ * 1e3:g} fJ")
    return {"rise": shared, "fall": dict(shared)}


# the state before a table's edges, from one run of the lead-in: the table's deck
# starts from its node voltages (.ic), which sets the operating point, so that no
# run of the table repeats the lead-in; the edges then begin SEARCH_BEGIN_S in
CAPTURE_FILE = "state.raw"
SEARCH_BEGIN_S = LEAD_S


def capture_deck(flop, corner, netlist, ports, waveform, gap_s, target, clocked=False):
    """(deck, stop): the lead-in to target, which writes every node voltage at its stop to CAPTURE_FILE."""
    cell = flop.cell
    start, events, begin = lead_in(flop, target, gap_s, clocked)
    stop = on_step(begin)
    title = f"{cell.name} lead-in to {logic.when(levels_of(flop, target))} at {corner.name}, for its node voltages"
    lines = circuit(flop, corner, netlist, ports, title, sources(flop, corner, waveform, start, events),
                    light(cell))
    control = [".control", "set filetype=ascii",
               f"tran {decks.STEP_S:g} {stop:.12g} {max(stop - 4 * decks.STEP_S, 0):.12g} {decks.STEP_S:g}",
               f"write {CAPTURE_FILE}", ".endc", ".end", ""]
    return "\n".join(lines + control), stop


def read_capture(path, flop, corner, target, stop, where):
    """{node: V} of the cell's nodes and outputs at the lead-in's stop, for the .ic of a table's deck.

    The run must have reached its stop, and each output must stand within
    measure.RAIL_SHARE of the rail that the target's stored value gives.
    """
    try:
        time_s, vectors = spice.read_raw_last(path)
    except spice.SpiceError as error:
        raise CharError(f"{where}: {error}") from None
    if abs(time_s - stop) > 1e-3 * decks.STEP_S:
        raise CharError(f"{where}: the lead-in ended at {time_s:.6g} s, not at its stop {stop:.6g} s")
    prefix = decks.instance(flop.cell, ()).split()[0].lower() + "."
    state = {}
    for name, volts in vectors.items():
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if match and (match[1].startswith(prefix) or match[1] in {pin.lower() for pin in flop.cell.outputs}):
            state[match[1]] = volts
    levels = flop.outputs(target["state"])
    for pin in sorted(flop.cell.outputs):
        if pin.lower() not in state:
            raise CharError(f"{where}: the lead-in wrote no voltage of {pin}")
        swing = flop.swing(corner, pin)
        rail = swing if levels[pin] else 0.0
        if abs(state[pin.lower()] - rail) > measure.RAIL_SHARE * swing:
            raise CharError(f"{where}: {pin} at {state[pin.lower()]:.4g} V after the lead-in, not within "
                            f"{measure.RAIL_SHARE:.0%} of {rail:g} V")
    if not any(name.startswith(prefix) for name in state):
        raise CharError(f"{where}: the lead-in wrote no voltage of a node inside the cell")
    return state


def initial(state):
    """.ic lines that set every node of state, a few to a line."""
    pairs = [f"v({name})={volts:.9g}" for name, volts in sorted(state.items())]
    return [(".ic " if n == 0 else "+ ") + " ".join(pairs[n:n + 6]) for n in range(0, len(pairs), 6)]


# constraint and pulse width searches, one process per table
@dataclass(frozen=True)
class Frame:
    """Times of one point: the start of its runs' edges, the range of the offset, and the edges' parts.

    Each run puts the start of its earlier edge at begin, so the fixed edge's 50 %
    point moves with the offset and no run waits for an edge that comes later.
    """
    begin: float
    least: float
    most: float
    pre_fixed: float
    pre_moving: float
    post_fixed: float
    post_moving: float
    gap: float
    sign: int

    def clock_at(self, x=None):
        """The fixed edge's 50 % point in a run whose moving edge lies x from it (None: no moving edge)."""
        if x is None:
            return self.begin + self.pre_fixed
        return self.begin + max(self.pre_fixed, self.pre_moving - self.sign * x)

    def clock_expression(self, x_expression):
        """clock_at as an ngspice expression of x_expression."""
        towards = "-" if self.sign > 0 else "+"
        return f"{self.begin:.12g} + max({self.pre_fixed:.12g}, {self.pre_moving:.12g} {towards} {x_expression})"

    def stop(self, x=None):
        """End of a run, on a whole number of steps."""
        clock = self.clock_at(x)
        last = clock + self.post_fixed if x is None else max(clock + self.post_fixed,
                                                             clock + self.sign * x + self.post_moving)
        return on_step(last + self.gap)


def frame(search, waveform, begin, gap_s, i, j):
    """The Frame of point (i, j), whose moving edge may lie from least to most either side of the clock."""
    moving_slew = search.slews[i - 1]
    fixed_slew = moving_slew if search.family == "pulse" else search.slews[j - 1]
    # a pulse must last about as long as the slave's write, which the whole gap covers
    most = MOST_S + WINDOW_PER_SLEW * (moving_slew + fixed_slew) * 1e-9 + gap_s * (1 if search.family == "pulse" else 0.5)
    least = decks.STEP_S if search.family == "pulse" else -(LEAST_S + WINDOW_PER_SLEW * moving_slew * 1e-9 + gap_s / 2)
    pre_moving, pre_fixed = pre_s(waveform, moving_slew), pre_s(waveform, fixed_slew)
    return Frame(begin, least, most, pre_fixed, pre_moving, length_s(waveform, fixed_slew) - pre_fixed,
                 length_s(waveform, moving_slew) - pre_moving, gap_s, search.sign)


def predicted(i, j):
    """Whether point (i, j) has the three answers that predict it: left, above and above left.

    A pulse width table has one column, so none of its points is predicted.
    """
    return i >= 2 and j >= 2


def seed_of(search, i, j, answers):
    """The first offset tried at point (i, j).

    The first point starts at FIRST_SEED_S. A point with answers to its left, above
    and above left starts where they predict, the left answer plus the change from
    above left to above; another point starts at its neighbour's answer (the first
    column's at the answer above, the first row's at the answer to the left).
    """
    if (i, j) == (1, 1):
        return FIRST_SEED_S[search.family]
    if search.family == "pulse":
        return answers[(i - 1, 1)] + pulse_shift(search, i)
    if predicted(i, j):
        return answers[(i, j - 1)] + answers[(i - 1, j)] - answers[(i - 1, j - 1)]
    return answers[(i - 1, 1)] if j == 1 else answers[(i, j - 1)]


def seed_expression(search, i, j):
    """seed_of as an ngspice expression of the deck's ans_I_J vectors."""
    if (i, j) == (1, 1):
        return f"{FIRST_SEED_S[search.family]:.12g}"
    if search.family == "pulse":
        return f"ans_{i - 1}_1 + {pulse_shift(search, i):.12g}"
    if predicted(i, j):
        return f"ans_{i}_{j - 1} + ans_{i - 1}_{j} - ans_{i - 1}_{j - 1}"
    return f"ans_{i - 1}_1" if j == 1 else f"ans_{i}_{j - 1}"


def pulse_shift(search, i):
    return PULSE_SEED_PER_SLEW * (search.slews[i - 1] - search.slews[i - 2]) * 1e-9


def width_of(search, i, j):
    """The first step from the seed: (answers whose difference it scales, factor), or a time where none is known.

    A predicted point steps WIDTH_S plus PREDICTED_SHARE of its seed (width_value).
    Along the first row or column it is GROWTH times the change between the last two
    answers, scaled by the ratio of the slew steps, plus WIDTH_S; the second point
    takes WIDTH_PER_SLEW of the slew step.
    """
    slews = search.slews
    if (i, j) == (1, 1):
        return None, FIRST_WIDTH_S
    if search.family == "pulse":
        return None, WIDTH_S + PULSE_STEP_PER_SLEW * (slews[i - 1] - slews[i - 2]) * 1e-9
    if predicted(i, j):
        return None, WIDTH_S
    if j == 1:
        if i >= 3:
            ratio = (slews[i - 1] - slews[i - 2]) / (slews[i - 2] - slews[i - 3])
            return ((i - 1, 1), (i - 2, 1), GROWTH * ratio), WIDTH_S
        return None, WIDTH_S + WIDTH_PER_SLEW[search.family] * (slews[i - 1] - slews[i - 2]) * 1e-9
    if j >= 3:
        ratio = (slews[j - 1] - slews[j - 2]) / (slews[j - 2] - slews[j - 3])
        return ((i, j - 1), (i, j - 2), GROWTH * ratio), WIDTH_S
    return None, WIDTH_S + WIDTH_PER_SLEW[search.family] * (slews[j - 1] - slews[j - 2]) * 1e-9


def width_value(search, i, j, answers):
    scaled, floor = width_of(search, i, j)
    if predicted(i, j):
        return floor + PREDICTED_SHARE * abs(seed_of(search, i, j, answers))
    if scaled is None:
        return floor
    first, second, factor = scaled
    return factor * abs(answers[first] - answers[second]) + floor


def width_expression(search, i, j):
    """width_value as an ngspice expression of the deck's ans_I_J vectors."""
    scaled, floor = width_of(search, i, j)
    if predicted(i, j):
        return f"{floor:.12g} + {PREDICTED_SHARE:g} * abs({seed_expression(search, i, j)})"
    if scaled is None:
        return f"{floor:.12g}"
    (a, b), (c, d), factor = scaled
    return f"{factor:.12g} * abs(ans_{a}_{b} - ans_{c}_{d}) + {floor:.12g}"


def tolerance(answer):
    """How far apart a search's last pass and fail may lie: RESOLUTION_SHARE of the answer, or RESOLUTION_S."""
    return max(RESOLUTION_SHARE * abs(answer), RESOLUTION_S)


def search_deck(flop, corner, netlist, ports, waveform, gap_s, search, state):
    """Every point of a table, each from the seed that its neighbours' answers give.

    Point (i, j) has the constrained pin's slew i and the related pin's slew j; a
    pulse width table has one column. Every run starts from state, the node
    voltages after the lead-in to the search's state before its edges (read_capture).
    Each point runs once with the moving edge far away, for the outputs' delays,
    and then searches until its last pass and fail lie within tolerance(answer),
    in at most MAX_STEPS runs. It prints a reference line per output, a trial line
    per run and an answer line per point.
    """
    cell = flop.cell
    target = search.before
    start = flop.pins(target)
    events, begin = [], SEARCH_BEGIN_S
    after = flop.outputs(search.after)
    before = flop.outputs(target["state"])
    outputs = sorted(cell.outputs)
    rows, columns = search.shape
    title = (f"{cell.name} {search.kind} {search.pin} {search.edge} against {search.related} at {corner.name}, "
             f"{rows} by {columns} points")
    lines = circuit(flop, corner, netlist, ports, title, sources(flop, corner, waveform, start, events),
                    light(cell)) + initial(state)
    fixed_pin, fixed_level = search.fixed
    moving_pin, step = search.moving
    sign = "+" if search.sign > 0 else "-"

    # state of the search, in the constant plot so that destroy all keeps it
    control = [".control"]
    names = ["x", "width", "lo", "hi", "haslo", "hashi", "ok", "k", "at", "ca", "tstop", "tlast", "trun", "tol"]
    names += [f"{prefix}_{pin.lower()}" for pin in outputs for prefix in ("dref", "tcheck")]
    names += [f"ans_{i}_{j}" for i in range(1, rows + 1) for j in range(1, columns + 1)]
    control += [f"let {name} = 0" for name in names]

    frames = {}
    for i, j in itertools.product(range(1, rows + 1), range(1, columns + 1)):
        moving_slew = search.slews[i - 1]
        fixed_slew = moving_slew if search.family == "pulse" else search.slews[j - 1]
        here = frames[(i, j)] = frame(search, waveform, begin, gap_s, i, j)
        fixed_times, fixed_shares = decks.edge(waveform, fixed_slew)
        fixed_offsets = [time - here.pre_fixed for time in fixed_times]
        fixed_swing = flop.swing(corner, fixed_pin)
        fixed_from = start[fixed_pin]
        times, shares = decks.edge(waveform, moving_slew)
        offsets = [time - here.pre_moving for time in times]
        swing = flop.swing(corner, moving_pin)

        def clock(clock_expression):
            """Lines that put the fixed edge's 50 % point at clock_expression, as ca."""
            found = [f"let ca = {clock_expression}"]
            found += [f"let c{n} = ca + {offset:.12g}" for n, offset in enumerate(fixed_offsets)]
            pairs = " ".join(f"$&c{n} {(fixed_from + share * (fixed_level - fixed_from)) * fixed_swing:.9g}"
                             for n, share in enumerate(fixed_shares))
            found.append(f"alter @vin_{fixed_pin.lower()}[pwl] = [ 0 {fixed_from * fixed_swing:.9g} {pairs} ]")
            return found

        def place(x_expression):
            """Lines that put the fixed edge and the moving edge's 50 % point at ca + sign * x, and the run's end."""
            found = clock(here.clock_expression(x_expression))
            found.append(f"let at = ca {sign} {x_expression}")
            found += [f"let m{n} = at + {offset:.12g}" for n, offset in enumerate(offsets)]
            pairs = " ".join(f"$&m{n} {share * step * swing:.9g}" for n, share in enumerate(shares))
            found.append(f"alter @vmove_{moving_pin.lower()}[pwl] = [ 0 0 {pairs} ]")
            last = f"max(ca + {here.post_fixed:.12g}, at + {here.post_moving:.12g}) + {here.gap:.12g}"
            found += [f"let tstop = ceil(({last}) / {decks.STEP_S:g} - 1e-6) * {decks.STEP_S:g}",
                      "let tlast = tstop - 1e-12"]
            return found

        control += [f"* point {i} {j}: {search.pin} slew {moving_slew} ns, {search.related} slew {fixed_slew} ns"]

        # far away: the outputs' delays and their level before
        if search.sign > 0:
            control += clock(f"{here.clock_at():.12g}")
            control += [f"alter @vmove_{moving_pin.lower()}[pwl] = [ 0 0 1 0 ]",
                        f"let tstop = {here.stop():.12g}"]
        else:
            control += place(f"{here.most:.12g}")
        control += [f"let trun = tstop + {RUN_OUT_S:.12g}", *run_out("$&trun")]
        control.append(f"tran {decks.STEP_S:g} $&trun 0 {decks.STEP_S:g}")
        for pin in outputs:
            swing_out = flop.swing(corner, pin)
            control.append(f"meas tran vpre_{pin.lower()} find v({pin}) at={begin - 0.1e-9:.9g}")
            if before[pin] != after[pin]:
                edge = "rise" if after[pin] else "fall"
                control += [f"meas tran tref_{pin.lower()} when v({pin})={decks.DELAY_SHARE * swing_out:g} "
                            f"{edge}=last td=$&ca",
                            f"let dref_{pin.lower()} = tref_{pin.lower()} - ca"]
            else:
                control.append(f"let dref_{pin.lower()} = 0")
            control.append(f'echo "reference {i} {j} {pin} $&dref_{pin.lower()} $&vpre_{pin.lower()}"')
        control.append("destroy all")

        # the search from the seed that the neighbours' answers give
        control += [f"let x = {seed_expression(search, i, j)}", f"let width = {width_expression(search, i, j)}",
                    "let haslo = 0", "let hashi = 0", "let k = 0", "let hi = 0", "let lo = 0", f"repeat {MAX_STEPS}",
                    f"  if x gt {here.most:.12g}", f"    let x = {here.most:.12g}", "  end",
                    f"  if x lt {here.least:.12g}", f"    let x = {here.least:.12g}", "  end"]
        control += ["  " + line for line in place("x")]
        control += [f"  let tcheck_{pin.lower()} = ca + {1 + PUSH_OUT:g} * dref_{pin.lower()}"
                    for pin in outputs if before[pin] != after[pin]]
        control += [f"  let trun = tstop + {RUN_OUT_S:.12g}", *("  " + line for line in run_out("$&trun"))]
        control.append(f"  tran {decks.STEP_S:g} $&trun 0 {decks.STEP_S:g}")
        tests = []
        for pin in outputs:
            swing_out = flop.swing(corner, pin)
            name = pin.lower()
            control.append(f"  meas tran end_{name} find v({pin}) at=$&tlast")
            if before[pin] != after[pin]:
                worst = "min" if after[pin] else "max"
                control += [f"  meas tran check_{name} find v({pin}) at=$&tcheck_{name}",
                            f"  meas tran ext_{name} {worst} v({pin}) from=$&tcheck_{name} to=$&tstop"]
                sense, half = ("gt", (1 - END_SHARE)) if after[pin] else ("lt", END_SHARE)
                tests += [f"(check_{name} {sense} {decks.DELAY_SHARE * swing_out:g})",
                          f"(ext_{name} {sense} {decks.DELAY_SHARE * swing_out:g})",
                          f"(end_{name} {sense} {half * swing_out:g})"]
            else:
                worst = "max" if not after[pin] else "min"
                control.append(f"  meas tran ext_{name} {worst} v({pin}) from={begin:.9g} to=$&tstop")
                if after[pin]:
                    tests.append(f"(ext_{name} gt {(1 - STAND_SHARE) * swing_out:g})")
                else:
                    tests.append(f"(ext_{name} lt {STAND_SHARE * swing_out:g})")
        control += [
            f"  let ok = {' * '.join(tests)}",
            "  let k = k + 1",
            f'  echo "trial {i} {j} $&k $&x $&ok"',
            "  if ok", "    let hi = x", "    let hashi = 1",
            "  else", "    let lo = x", "    let haslo = 1", "  end",
            "  destroy all",
            "  if haslo * hashi",
            f"    let tol = {RESOLUTION_SHARE:g} * abs(hi)",
            f"    if tol lt {RESOLUTION_S:g}", f"      let tol = {RESOLUTION_S:g}", "    end",
            "    if hi - lo le tol", "      break", "    end",
            "    let x = (lo + hi) / 2",
            "  else", "    if hashi", "      let x = hi - width", "    else", "      let x = lo + width", "    end",
            "    let width = width * 2", "  end",
            "end",
            f"let ans_{i}_{j} = hi",
            f'echo "answer {i} {j} $&hi $&lo $&haslo $&hashi"',
        ]
    control += CLOSING
    return "\n".join(lines + control), frames


def read_search(text, flop, corner, search, frames, where):
    """{(i, j): least passing offset in s} of a search deck's output, with every check of its runs.

    Each point's runs must be counted from 1 to at most MAX_STEPS, the first at its
    seed and the second one width from it, each within its frame, and have seen
    both a pass and a fail; its answer is the least offset that passed, and no
    offset above a fail may have passed. The search must have ended at the first
    run after which its last pass and fail lay within tolerance(answer).
    """
    cell = flop.cell
    references, trials, answers = {}, {}, {}
    for line in text.splitlines():
        if match := REFERENCE_LINE.match(line):
            i, j, pin, delay, volts = match.groups()
            here = f"{where}, point {i} {j}, reference of {pin}"
            if pin in references.get((int(i), int(j)), {}):
                raise CharError(f"{here}: printed twice")
            references.setdefault((int(i), int(j)), {})[pin] = (measure.number(delay, here),
                                                                 measure.number(volts, here))
        elif match := TRIAL_LINE.match(line):
            i, j, k, x, ok = match.groups()
            here = f"{where}, point {i} {j}, trial {k}"
            trials.setdefault((int(i), int(j)), []).append((int(k), measure.number(x, here),
                                                            measure.number(ok, here)))
        elif match := ANSWER_LINE.match(line):
            i, j, *values = match.groups()
            here = f"{where}, point {i} {j}, answer"
            if (int(i), int(j)) in answers:
                raise CharError(f"{here}: printed twice")
            answers[(int(i), int(j))] = [measure.number(value, here) for value in values]

    shape = set(itertools.product(range(1, search.shape[0] + 1), range(1, search.shape[1] + 1)))
    stray = sorted((set(references) | set(trials) | set(answers)) - shape)
    if stray:
        raise CharError(f"{where}: lines of points {stray}, which a {search.shape[0]} by {search.shape[1]} "
                        "table does not have")
    before, after = flop.outputs(search.before["state"]), flop.outputs(search.after)
    found = {}
    for i, j in itertools.product(range(1, search.shape[0] + 1), range(1, search.shape[1] + 1)):
        here = f"{where}, point {i} {j}"
        span = frames[(i, j)]
        reference = references.get((i, j), {})
        missing = [pin for pin in sorted(cell.outputs) if pin not in reference]
        if missing or (i, j) not in answers:
            raise CharError(f"{here}: missing the " + ("reference of " + ", ".join(missing) if missing else "answer")
                            + " (the run ended early)")
        for pin, (delay, volts) in reference.items():
            swing = flop.swing(corner, pin)
            rail = swing if before[pin] else 0.0
            if abs(volts - rail) > measure.RAIL_SHARE * swing:
                raise CharError(f"{here}: {pin} at {volts:.4g} V before the edges, not within "
                                f"{measure.RAIL_SHARE:.0%} of {rail:g} V")
            if before[pin] != after[pin] and not 0 < delay < span.gap + span.post_fixed:
                raise CharError(f"{here}: {pin}'s delay with the moving edge far away is {delay:.4g} s, "
                                f"outside 0 to {span.gap + span.post_fixed:.4g} s")
        runs = trials.get((i, j), [])
        if [k for k, _, _ in runs] != list(range(1, len(runs) + 1)) or not 2 <= len(runs) <= MAX_STEPS:
            raise CharError(f"{here}: runs numbered {[k for k, _, _ in runs]}, not 1 to at most {MAX_STEPS}")
        if any(ok not in (0.0, 1.0) for _, _, ok in runs):
            raise CharError(f"{here}: a run's verdict is not 0 or 1")

        # seed and first step
        seed = min(max(seed_of(search, i, j, found), span.least), span.most)
        # a predicted seed sums three answers read back to six digits
        terms = [found[key] for key in ((i, j - 1), (i - 1, j), (i - 1, j - 1)) if predicted(i, j)]
        if abs(runs[0][1] - seed) > PRINTED * max(abs(seed) + 2 * sum(abs(term) for term in terms), 1e-12):
            raise CharError(f"{here}: the search began at {runs[0][1]:.6g} s, not at its seed {seed:.6g} s")
        width = width_value(search, i, j, found)
        second = min(max(runs[0][1] + (-width if runs[0][2] else width), span.least), span.most)
        # the answers that set the step were read back to six digits
        if abs(runs[1][1] - second) > 4 * PRINTED * (abs(second) + abs(runs[0][1]) + width + 1e-12):
            raise CharError(f"{here}: the search's second run was at {runs[1][1]:.6g} s, not {second:.6g} s, "
                            f"one step of {width:.4g} s from its first")
        if any(not span.least - 1e-15 <= x <= span.most + 1e-15 for _, x, _ in runs):
            raise CharError(f"{here}: a run lay outside the range of {span.least:.4g} to {span.most:.4g} s")

        passed = [x for _, x, ok in runs if ok]
        failed = [x for _, x, ok in runs if not ok]
        if not passed or not failed:
            raise CharError(f"{here}: the search saw no {'pass' if not passed else 'fail'} in {len(runs)} runs "
                            f"from {seed:.4g} s; the answer lies outside what they reached")
        hi, lo, haslo, hashi = answers[(i, j)]
        if (haslo, hashi) != (1.0, 1.0) or abs(hi - min(passed)) > PRINTED * max(abs(hi), 1e-12):
            raise CharError(f"{here}: the answer {hi:.6g} s is not the least offset that passed")
        if max(failed) >= min(passed):
            raise CharError(f"{here}: the cell failed at {max(failed):.4g} s and passed at {min(passed):.4g} s, "
                            "so a pass and a fail are out of order")

        # the search ends at the first run after which its last pass and fail lie within the tolerance
        for count in range(1, len(runs) + 1):
            upto = runs[:count]
            good = [x for _, x, ok in upto if ok]
            bad = [x for _, x, ok in upto if not ok]
            if not good or not bad:
                continue
            bracket, allowed = min(good) - max(bad), tolerance(min(good))
            # six printed digits of each offset
            slack = PRINTED * (abs(min(good)) + abs(max(bad))) + 1e-18
            if count < len(runs) and bracket <= allowed - slack:
                raise CharError(f"{here}: the search went on after run {count}, whose last pass and fail lay "
                                f"{bracket * 1e12:.4g} ps apart, within the {allowed * 1e12:.4g} ps tolerance")
            if count == len(runs) and bracket > allowed + slack:
                raise CharError(f"{here}: the search ended after {count} runs with its last pass and fail "
                                f"{bracket * 1e12:.4g} ps apart, more than the {allowed * 1e12:.4g} ps tolerance"
                                + (f" (at most {MAX_STEPS} runs)" if count == MAX_STEPS else ""))
        found[(i, j)] = min(passed)
    return found


# the whole flip-flop at one corner
def characterise(cell, corner, netlist, ports, folder, waveform, jobs=None, progress=print):
    """Every table, constraint, capacitance and leakage figure of a flip-flop at one corner."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharError(f"{cell.name} at {corner.name}: no extracted netlist {netlist}")
    flop = Flop.of(cell)
    folder = Path(folder)
    where = f"{cell.name} at {corner.name}"
    started = time.monotonic()

    # lead-in gap from one run, which is also the budget's transient
    deck = probe_deck(flop, corner, netlist, ports, waveform)
    output = measure.run_deck(deck, folder / "probe", "probe.cir", f"{where}, lead-in probe")
    gaps = read_probe(output.text, flop, f"{where}, lead-in probe")
    check_output(output, f"{where}, lead-in probe")
    gap_s = gaps[0]
    transient_s = time.monotonic() - started
    progress(f"{where}: the lead-in probe took {transient_s:.2f} s (two transients, with ngspice start-up); "
             f"lead-in gaps {gaps[0] * 1e9:.2f} and {gaps[1] * 1e9:.2f} ns at {decks.LOADS_PF[0]} and "
             f"{decks.LOADS_PF[-1]} pF")

    # static currents of every state first: the energies are taken less them
    states = flop.states()
    deck = state_deck(flop, corner, netlist, ports, waveform, states, gap_s)
    output = measure.run_deck(deck, folder / "leakage", "leakage.cir", f"{where}, leakage")
    static = read_states(output.text, flop, corner, states, f"{where}, leakage")
    check_output(output, f"{where}, leakage")

    def static_at(target):
        return measure.static_at(levels_of(flop, target), static)

    # every job: event tables, passive rows and searches
    jobs_list = []
    for output_pin in sorted(cell.outputs):
        for stored in (1, 0):
            target = {"clock": 0, "data": stored, "clear": 1, "state": 1 - stored}
            jobs_list.append(("clocked", output_pin, target, flop.clock, 1))
        jobs_list.append(("cleared", output_pin, {"clock": 0, "data": 1, "clear": 1, "state": 1}, flop.clear, 0))
    for pin, when, cases in passive_cases(flop):
        for target, level in cases:
            jobs_list.append(("passive", pin, when, target, level))
    for search in searches(flop):
        jobs_list.append(("search", search))
    cores = measure.cores_available()
    workers = max(1, min(jobs or cores, cores, len(jobs_list)))
    progress(f"{where}: {len(jobs_list)} decks on {workers} workers")

    def captured(target, run, here, clocked=False):
        """The node voltages after the lead-in to target, from one run in the folder run."""
        deck, stop_at = capture_deck(flop, corner, netlist, ports, waveform, gap_s, target, clocked)
        output = measure.run_deck(deck, run, "capture.cir", f"{here}, lead-in")
        check_output(output, f"{here}, lead-in")
        return read_capture(run / CAPTURE_FILE, flop, corner, target, stop_at, f"{here}, lead-in")

    def one(job):
        begun = time.monotonic()
        kind = job[0]
        if kind in ("clocked", "cleared"):
            _, output_pin, target, pin, level = job
            after = moved(target, flop, pin, level)
            edge = "rise" if flop.outputs(after["state"])[output_pin] else "fall"
            name = f"{kind}_{output_pin}_{edge}"
            here = f"{where}, {pin} {'rise' if level else 'fall'} to {output_pin} {edge}"
            deck, begins = event_deck(flop, corner, netlist, ports, waveform, target, pin, level, output_pin,
                                      decks.SLEWS_NS, decks.LOADS_PF, captured(target, folder / name, here))
            output = measure.run_deck(deck, folder / name, name + ".cir", here)
            sides = [other for other in sorted(cell.inputs) if other != pin]
            raw = measure.read_points(output.text, decks.figures(cell, sides),
                                      (len(decks.SLEWS_NS), len(decks.LOADS_PF)), here)
            check_output(output, here)
            arc = EventArc(pin, output_pin, edge)
            before_amps, after_amps = static_at(target), static_at(after)
            points = []
            for i, slew in enumerate(decks.SLEWS_NS, 1):
                for j, load in enumerate(decks.LOADS_PF, 1):
                    points.append(measure.point_figures(
                        raw[(i, j)], arc, "rise" if level else "fall", cell, corner, load, before_amps, after_amps,
                        f"{here}, point {i} {j} (slew {slew} ns, load {load} pF)", start_s=begins[(i, j)]))
            result = points
        elif kind == "passive":
            _, pin, when, target, level = job
            after = moved(target, flop, pin, level)
            input_edge = "rise" if level else "fall"
            name = f"passive_{pin}_{input_edge}_{re.sub(r'[^A-Za-z0-9]', '', when.replace('!', 'n'))}"
            here = f"{where}, {pin} {input_edge} when {when}"
            deck, begin = passive_deck(flop, corner, netlist, ports, waveform, gap_s, target, pin, level,
                                       decks.SLEWS_NS)
            output = measure.run_deck(deck, folder / name, name + ".cir", here)
            sides = [other for other in sorted(cell.inputs) if other != pin]
            raw = measure.read_points(output.text, passive_figures_names(cell, sides), (len(decks.SLEWS_NS), 1), here)
            check_output(output, here)
            if after["state"] != target["state"]:
                raise CharError(f"{here}: the edge changes the stored state, so it is no passive edge")
            result = [passive_figures(raw[(i, 1)], flop, corner, pin, input_edge, levels_of(flop, target),
                                      static_at(target), static_at(after), begin,
                                      f"{here}, slew {slew} ns")
                      for i, slew in enumerate(decks.SLEWS_NS, 1)]
        else:
            search = job[1]
            here = f"{where}, {search.kind} {search.pin} {search.edge}"
            deck, frames = search_deck(flop, corner, netlist, ports, waveform, gap_s, search,
                                       captured(search.before, folder / search.name, here, clocked=True))
            output = measure.run_deck(deck, folder / search.name, search.name + ".cir", here)
            found = read_search(output.text, flop, corner, search, frames, here)
            check_output(output, here)
            result = found
        progress(f"{here}: done in {time.monotonic() - begun:.1f} s")
        return job, result, time.monotonic() - begun

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(one, jobs_list))

    # gather
    clocked, cleared, constraints, passive, capacitance, seconds = [], [], [], {}, {}, {}
    size = len(decks.LOADS_PF)
    charges = {}
    for job, result, spent in done:
        kind = job[0]
        seconds[kind] = seconds.get(kind, 0.0) + spent
        if kind in ("clocked", "cleared"):
            _, output_pin, target, pin, level = job
            after = moved(target, flop, pin, level)
            edge = "rise" if flop.outputs(after["state"])[output_pin] else "fall"
            group = clocked if kind == "clocked" else cleared
            sense = "non_unate" if kind == "clocked" else (
                "positive_unate" if cell.outputs[output_pin][1] == cells.STATE[0] else "negative_unate")
            tables = next((arc for arc in group if arc.output == output_pin), None)
            if tables is None:
                tables = measure.ArcTables(pin, output_pin, sense)
                group.append(tables)
            grid = [result[row * size:(row + 1) * size] for row in range(len(decks.SLEWS_NS))]
            tables.delay[edge] = Table([[p.delay for p in row] for row in grid])
            tables.transition[edge] = Table([[p.transition for p in row] for row in grid])
            tables.energy[edge] = {supply: Table([[p.energy[supply] for p in row] for row in grid])
                                   for supply in cell.supplies}
        elif kind == "passive":
            _, pin, when, target, level = job
            input_edge = "rise" if level else "fall"
            rows = passive.setdefault(pin, [])
            entry = next((entry for entry in rows if entry[0] == when), None)
            if entry is None:
                entry = (when, {})
                rows.append(entry)
            entry[1][input_edge] = {supply: [energy[supply] for energy, _ in result] for supply in cell.supplies}
            swing = flop.swing(corner, pin)
            charges.setdefault(pin, {}).setdefault(input_edge, []).extend(
                charge / swing * 1e12 for _, charge in result)
        else:
            search = job[1]
            rows, columns = search.shape
            values = [[result[(i, j)] * 1e9 for j in range(1, columns + 1)] for i in range(1, rows + 1)]
            constraints.append((search, Table(values, slews=search.slews, loads=search.slews[:columns])))
    for pin, rows in passive.items():
        passive[pin] = [(when, cycle(edges, f"{where}, {pin} when {when}")) for when, edges in rows]
    for pin, edges in charges.items():
        capacitance[pin] = {edge: measure.spread(values) for edge, values in edges.items()}
    for pin in cell.inputs:
        if sorted(capacitance.get(pin, {})) != ["fall", "rise"]:
            raise CharError(f"{where}: no capacitance of {pin} on both edges")
    return SeqResult(cell, corner, clocked, cleared, constraints, passive, capacitance,
                     leakage_power(static, cell, corner), transient_s, gap_s,
                     {kind: spent / 60 for kind, spent in seconds.items()})
