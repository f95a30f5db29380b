"""Device stress bench"""

import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift import benchenv, extracted, spice  # noqa: E402
from malift.char import decks  # noqa: E402
from malift.char.cells import CELLS  # noqa: E402
from malift.char.logic import Function, FunctionError, arcs  # noqa: E402

# the project's rating of the two oxides
RATING_VDD = 1.32
RATING_VDDH = 3.6
CLASSES = ("lv", "hv")
SUPPLY_OF_CLASS = {"lv": "VDD", "hv": "VDDH"}

# every edge at the kit's fastest and slowest input slew, into its largest load
SLEWS_NS = (decks.SLEWS_NS[0], decks.SLEWS_NS[-1])
LOAD_PF = decks.LOADS_PF[-1]

# each input state is held for STEP_S; every net must move less than SETTLE_V
# in the last SETTLE_WINDOW_S of a state, and an output must lie within
# LEVEL_SHARE of its rail
STEP_S = 40e-9
SETTLE_WINDOW_S = 2e-9
SETTLE_V = 0.01
LEVEL_SHARE = 0.1
TRAN = "tran 5p {stop:.6g} 0 20p"
WAVES = "waves.txt"

# Some inner nets (p of ma_lsdvf4_1 at -40 C) reach their DC level through
# leakage alone, over milliseconds and longer, far beyond any transient. Each
# input state is therefore also held from its own operating point for HOLD_S.
HOLD_S = 1e-9
HOLD_TRAN = "tran 10p {stop:.6g}"
HELD = "held_{k}.txt"
JOBS = 2


class StressError(RuntimeError):
    pass


@dataclass(frozen=True)
class Supplies:
    """The supplies of one run: the corner's, or the project's rating."""
    name: str
    vdd: float
    vddh: float

    def level(self, pin):
        levels = {"VDD": self.vdd, "VDDH": self.vddh}
        if pin not in levels:
            raise StressError(f"supply {pin} is neither VDD nor VDDH, so the bench cannot set it")
        return levels[pin]

    def applied(self, oxide):
        return self.level(SUPPLY_OF_CLASS[oxide])

    def describe(self):
        return f"{self.name} run (VDD {self.vdd:g} V, VDDH {self.vddh:g} V)"


@dataclass(frozen=True)
class Step:
    """One input state, reached by ramps of the given slew from the state before.

    A flip-flop's step also gives the level of each output after it, since its
    outputs depend on the steps before."""
    levels: dict
    slew_ns: float = None
    outputs: dict = None


@dataclass(frozen=True)
class Flop:
    """A flip-flop's own stimulus: input states in order with the outputs after each.

    held lists the input states whose outputs the inputs alone fix, so that the
    state can be held from its operating point, and models the device classes
    that every run of the cell must show."""
    name: str
    inputs: dict
    outputs: dict
    sequence: tuple
    held: tuple
    models: tuple
    supplies: tuple = ("VDD", "VDDH")
    ground: str = "VSS"


def flop_state(d, clk, reset_b, q):
    return {"D": d, "CLK": clk, "RESET_B": reset_b}, {"Q": q}


# flip-flop sequences
FLOPS = {
    "ma_dfrls_1": Flop(
        name="ma_dfrls_1",
        inputs={"D": "VDD", "CLK": "VDD", "RESET_B": "VDD"},
        outputs={"Q": ("VDDH", None)},
        # with CLK low, D also moves to the value that Q holds (state 6 with Q
        # at 1, state 15 with Q at 0), which couples the write stack whose
        # slave node is high
        sequence=tuple(flop_state(*levels) for levels in (
            (0, 0, 0, 0), (0, 0, 1, 0), (1, 0, 1, 0), (1, 1, 1, 1), (1, 0, 1, 1), (0, 0, 1, 1),
            (1, 0, 1, 1), (0, 0, 1, 1), (0, 1, 1, 0), (1, 1, 1, 0), (1, 0, 1, 0), (1, 1, 1, 1),
            (1, 1, 0, 0), (1, 0, 0, 0), (1, 0, 1, 0), (0, 0, 1, 0), (1, 0, 1, 0), (1, 1, 1, 1),
            (1, 0, 1, 1), (1, 0, 0, 0), (0, 0, 0, 0),
        )),
        held=tuple(flop_state(d, clk, 0, 0) for d, clk in ((0, 0), (1, 0), (0, 1), (1, 1))),
        models=("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"),
    ),
}


@dataclass(frozen=True)
class Peak:
    """The largest voltage between two terminals of one device in one run."""
    value: float
    cell: str
    device: str
    model: str
    nets: tuple
    pair: tuple
    time: float
    supplies: Supplies
    part: tuple = ("edges", 0)
    phase: str = ""

    @property
    def oxide(self):
        return self.model.split("_")[1]

    @property
    def applied(self):
        return self.supplies.applied(self.oxide)

    @property
    def share(self):
        return self.value / self.applied

    def where(self):
        nets = " ".join(self.nets)
        return (f"{'-'.join(self.pair)} of {self.device} ({self.model} {nets}) in {self.cell}, "
                f"{self.supplies.describe()}, {self.phase}")


@dataclass
class Waves:
    times: numpy.ndarray
    columns: dict


# stimulus
def flop_steps(flop):
    """The flip-flop's sequence once at each slew, from its first state."""
    levels = [levels for levels, _ in flop.sequence]
    if not levels or levels[0] != levels[-1]:
        raise StressError(f"{flop.name}: the sequence does not end in its first state, so it cannot repeat")
    for (before, _), (after, _) in zip(flop.sequence, flop.sequence[1:]):
        changed = [pin for pin in flop.inputs if before[pin] != after[pin]]
        if len(changed) != 1:
            raise StressError(f"{flop.name}: {describe_state(before)} to {describe_state(after)} changes "
                              f"{len(changed)} inputs, not one")
    first, outputs = flop.sequence[0]
    found = [Step(dict(first), None, dict(outputs))]
    for slew in SLEWS_NS:
        for levels, outputs in flop.sequence[1:]:
            found.append(Step(dict(levels), slew, dict(outputs)))
    return found


def steps(cell):
    """Input states in order: from all inputs low, every arc's pin rises and falls at each slew."""
    if isinstance(cell, Flop):
        return flop_steps(cell)
    inputs = sorted(cell.inputs)
    if not inputs or not cell.outputs:
        raise StressError(f"{cell.name} has no inputs or outputs in the cell table, so the bench has no "
                          "stimulus for it")
    found_arcs = []
    try:
        for output, (_, text) in sorted(cell.outputs.items()):
            found_arcs += arcs(inputs, output, Function(text))
    except FunctionError as error:
        raise StressError(f"{cell.name}: {error}") from None
    if not found_arcs:
        raise StressError(f"{cell.name}: no input reaches an output, so the bench has no stimulus")

    current = {pin: 0 for pin in inputs}
    found = [Step(dict(current))]
    for slew in SLEWS_NS:
        for arc in found_arcs:
            for level in (0, 1, 0):
                wanted = {**current, **arc.sides[0], arc.pin: level}
                if wanted != current:
                    found.append(Step(wanted, slew))
                    current = wanted
    return found


def states(stimulus):
    """Each input state of the stimulus once, in the order of its first appearance."""
    found = []
    for step in stimulus:
        if step.levels not in found:
            found.append(dict(step.levels))
    return found


def held_states(table, stimulus):
    """The input states held from their operating points, each with its outputs (None: from the function)."""
    if isinstance(table, Flop):
        return [(dict(levels), dict(outputs)) for levels, outputs in table.held]
    return [(levels, None) for levels in states(stimulus)]


def targets(table, levels, outputs=None):
    """Each output's supply and whether it must be high: from the flip-flop's step or the cell's function."""
    found = {}
    for pin, (supply, text) in sorted(table.outputs.items()):
        if outputs is not None:
            found[pin] = (supply, bool(outputs[pin]))
        elif text is None:
            raise StressError(f"{table.name}: output {pin} has no function and the step gives no level")
        else:
            found[pin] = (supply, bool(Function(text).value(levels)))
    return found


def describe_state(levels):
    return " and ".join(f"{pin} {'high' if level else 'low'}" for pin, level in sorted(levels.items()))


def describe_step(stimulus, k):
    if k == 0:
        return "the start state"
    before, step = stimulus[k - 1].levels, stimulus[k]
    changes = [f"{pin} {'rises' if level else 'falls'}" for pin, level in sorted(step.levels.items())
               if level != before[pin]]
    return f"{' and '.join(changes)} at {step.slew_ns * 1e3:g} ps"


def ramp_s(slew_ns):
    """Full swing time of a straight ramp whose 20 to 80 % time is slew_ns."""
    return slew_ns * 1e-9 / (decks.SLEW_HIGH - decks.SLEW_LOW)


def input_sources(cell, stimulus, supplies):
    """One PWL source per input, with a ramp wherever the input changes."""
    lines = []
    for pin in sorted(cell.inputs):
        high = supplies.level(cell.inputs[pin])
        points = [(0.0, stimulus[0].levels[pin] * high)]
        for k in range(1, len(stimulus)):
            before, after = stimulus[k - 1].levels[pin] * high, stimulus[k].levels[pin] * high
            if after != before:
                start = k * STEP_S
                points += [(start, before), (start + ramp_s(stimulus[k].slew_ns), after)]
        text = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
        lines.append(f"vin_{pin.lower()} {pin.lower()} vss pwl({text})")
    return lines


def column(cell, net):
    """The wrdata column of a net: a port at top level, an inner net inside xdut."""
    if net.lower() in (port.lower() for port in cell.ports):
        return f"v({net.lower()})"
    return f"v(xdut.{net.lower()})"


def columns(cell):
    ports = [column(cell, port) for port in cell.ports]
    inner = sorted({column(cell, net) for net in cell.nets()} - set(ports))
    return ports + inner


def deck(cell, table, stimulus, supplies, corner, header, netlist):
    """A functional transient of one cell that saves every net of the instance."""
    pins = set(table.inputs) | set(table.outputs) | set(table.supplies) | {table.ground}
    if {port.upper() for port in cell.ports} != {pin.upper() for pin in pins}:
        raise StressError(f"{cell.name} has the ports {' '.join(cell.ports)}, the cell table names "
                          f"{' '.join(sorted(pins))}")
    stop = len(stimulus) * STEP_S
    lines = [
        f"* stress of {cell.name} at {corner}, {supplies.describe()}",
        f".include {Path(header).absolute()}",
        f".include {Path(netlist).absolute()}",
        "",
        "* supplies, inputs, load and cell",
        f"vground {table.ground.lower()} 0 0",
    ]
    for pin in table.supplies:
        lines.append(f"vsupply_{pin.lower()} {pin.lower()} {table.ground.lower()} {supplies.level(pin):g}")
    lines += input_sources(table, stimulus, supplies)
    for pin in sorted(table.outputs):
        lines.append(f"cload_{pin.lower()} {pin.lower()} {table.ground.lower()} {LOAD_PF:g}p")
    lines.append(f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}")
    saved = " ".join(columns(cell))
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        TRAN.format(stop=stop),
        f"wrdata {WAVES} {saved}",
    ]
    for k, (levels, _) in enumerate(held_states(table, stimulus)):
        lines.append(f"* hold {describe_state(levels)} from its operating point")
        for pin in sorted(table.inputs):
            level = levels[pin] * supplies.level(table.inputs[pin])
            lines.append(f"alter @vin_{pin.lower()}[pwl] = [ 0 {level:.6g} {HOLD_S:.6g} {level:.6g} ]")
        lines += [HOLD_TRAN.format(stop=HOLD_S), f"wrdata {HELD.format(k=k)} {saved}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# waveforms
def read_waves(path, wanted, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, its first column named scale.

    A scale of None takes any name, as a DC sweep's v-sweep."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no waveform file, so the run is empty")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise StressError(f"{path}: the waveform file is empty, so the run is empty")
    header = [name.lower() for name in lines[0].split()]
    if (scale is not None and header[0] != scale) or len(set(header)) != len(header):
        raise StressError(f"{path}: header {lines[0].strip()!r} is not {scale or 'a scale'} and distinct vectors")
    missing = [name for name in wanted if name not in header[1:]]
    if missing:
        raise StressError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise StressError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(row) != len(header):
            raise StressError(f"{path}:{number}: cannot read {line.strip()!r}, {len(row)} values for "
                              f"{len(header)} columns")
        if not all(map(math.isfinite, row)):
            raise StressError(f"{path}:{number}: cannot read {line.strip()!r}, a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise StressError(f"{path}: {len(rows)} waveform rows, so the run is empty")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise StressError(f"{path}: {header[0]} goes backwards")
    return Waves(table[:, 0], {name: table[:, i] for i, name in enumerate(header) if i})


def device_peak(device, waves, column_of):
    """Largest |v(ti) - v(tj)| over time and the six pairs of terminals: value, pair and time.

    Of equal values the first pair in the order d-g, d-s, d-b, g-s, g-b, s-b
    and the earliest time are kept."""
    if len(device.nets) != len(extracted.TERMINALS):
        raise StressError(f"{device.name} has {len(device.nets)} nets, not four")
    traces = []
    for terminal, net in zip(extracted.TERMINALS, device.nets):
        name = column_of(net)
        if name not in waves.columns:
            raise StressError(f"{device.name}: net {net} of terminal {terminal} is not in the waveform ({name})")
        traces.append(waves.columns[name])
    best = None
    for (i, first), (j, second) in itertools.combinations(enumerate(traces), 2):
        difference = numpy.abs(first - second)
        k = int(numpy.argmax(difference))
        if best is None or difference[k] > best[0]:
            best = (float(difference[k]), (extracted.TERMINALS[i], extracted.TERMINALS[j]), float(waves.times[k]))
    return best


def settle(table, stimulus, waves, supplies, label):
    """Check that every net settles and every output follows its function in each state.

    Returns the largest drift of a net in the last SETTLE_WINDOW_S of a state."""
    largest = 0.0
    for k, step in enumerate(stimulus):
        end = (k + 1) * STEP_S
        window = (waves.times >= end - SETTLE_WINDOW_S) & (waves.times <= end)
        if numpy.count_nonzero(window) < 2 or waves.times[-1] < end * (1 - 1e-9):
            raise StressError(f"{label}: the waveform does not reach the end of {describe_step(stimulus, k)}")
        for name, values in waves.columns.items():
            drift = float(numpy.ptp(values[window]))
            if drift > SETTLE_V:
                raise StressError(f"{label}: {name} moves {drift * 1e3:.1f} mV in the last "
                                  f"{SETTLE_WINDOW_S * 1e9:g} ns after {describe_step(stimulus, k)}, so it has not settled")
            largest = max(largest, drift)
        for pin, (supply, high) in targets(table, step.levels, step.outputs).items():
            rail = supplies.level(supply)
            target = rail if high else 0.0
            level = float(waves.columns[f"v({pin.lower()})"][window][-1])
            if abs(level - target) > LEVEL_SHARE * rail:
                raise StressError(f"{label}: {pin} is {level:.3f} V after {describe_step(stimulus, k)}, "
                                  f"not within {LEVEL_SHARE:.0%} of {target:g} V, so the cell does not follow its function")
    return largest


def hold(table, levels, waves, supplies, label, outputs=None):
    """Check that a held state stays put and its outputs follow their functions; returns the drift."""
    largest = 0.0
    for name, values in waves.columns.items():
        drift = float(numpy.ptp(values))
        if drift > SETTLE_V:
            raise StressError(f"{label}: {name} moves {drift * 1e3:.1f} mV while {describe_state(levels)} is held "
                              "from its operating point")
        largest = max(largest, drift)
    for pin, (supply, high) in targets(table, levels, outputs).items():
        rail = supplies.level(supply)
        target = rail if high else 0.0
        level = float(waves.columns[f"v({pin.lower()})"][-1])
        if abs(level - target) > LEVEL_SHARE * rail:
            raise StressError(f"{label}: {pin} is {level:.3f} V with {describe_state(levels)} held, "
                              f"not within {LEVEL_SHARE:.0%} of {target:g} V, so the cell does not follow its function")
    return largest


# figures
def worst(peaks, key):
    """The peak with the greatest key; the first of equal ones."""
    if not peaks:
        raise StressError("no device peak to choose from")
    best = peaks[0]
    for peak in peaks[1:]:
        if key(peak) > key(best):
            best = peak
    return best


def figures(peaks, runs):
    """{figure name: (value, peak)} of both classes, over every device in every run."""
    found = {}
    for oxide in CLASSES:
        own = [peak for peak in peaks if peak.oxide == oxide]
        if not own:
            raise StressError(f"no sg13_{oxide} device in any cell, so the {oxide} rows cannot be judged")
        for supplies in runs:
            if not any(peak.supplies == supplies for peak in own):
                raise StressError(f"the {supplies.describe()} has no sg13_{oxide} device, so it is empty")
        absolute = worst(own, lambda peak: peak.value)
        relative = worst(own, lambda peak: peak.share)
        supply = SUPPLY_OF_CLASS[oxide].lower()
        found[f"{oxide}_max_v"] = (absolute.value, absolute)
        found[f"{oxide}_max_over_{supply}_pct"] = (100 * relative.share, relative)
    for value, _ in found.values():
        if not math.isfinite(value):
            raise StressError("a figure is not finite")
    return found


# runs
def simulate(cell, run, supplies):
    """One functional transient of a cell: the peak of every device, and the largest drift."""
    table = table_of(cell.name)
    stimulus = steps(table)
    folder = Path(run.folder) / f"{cell.name}_{supplies.name}"
    held = held_states(table, stimulus)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [WAVES] + [HELD.format(k=k) for k in range(len(held))]:
        (folder / stale).unlink(missing_ok=True)
    text = deck(cell, table, stimulus, supplies, run.corner, run.header, run.netlist)
    output = spice.execute(text, folder, "stress.cir", timeout=600)
    output.check()

    # the edges, then each state held
    label = f"{cell.name}, {supplies.describe()}"
    waves = read_waves(folder / WAVES, columns(cell))
    drift = settle(table, stimulus, waves, supplies, label)
    parts = [(("edges", 0), waves)]
    for k, (levels, outputs) in enumerate(held):
        own = read_waves(folder / HELD.format(k=k), columns(cell))
        drift = max(drift, hold(table, levels, own, supplies, label, outputs))
        parts.append((("held", k), own))

    peaks = []
    for (kind, index), own in parts:
        for device in cell.devices:
            value, pair, time = device_peak(device, own, lambda net: column(cell, net))
            if kind == "edges":
                k = min(int(time / STEP_S), len(stimulus) - 1)
                part, phase = ("edges", k), f"at {time * 1e9:.4f} ns, after {describe_step(stimulus, k)}"
            else:
                part, phase = ("held", index), f"held with {describe_state(held[index][0])} from its operating point"
            peaks.append(Peak(value, cell.name, device.name, device.model, device.nets, pair, time, supplies,
                              part, phase))
    return peaks, drift, len(stimulus), len(held)


def table_of(name):
    """The stimulus table of a cell: a flip-flop's own, else the characteriser's cell table."""
    if name in FLOPS:
        return FLOPS[name]
    if name in CELLS:
        return CELLS[name]
    raise StressError(f"{name} holds MOS devices, but the cell table gives no function for it")


def check_models(table, peaks, label):
    """Every device class that a flip-flop must hold shows up among the peaks of one run."""
    found = {peak.model for peak in peaks}
    missing = [model for model in getattr(table, "models", ()) if model not in found]
    if missing:
        raise StressError(f"{label}: no {', '.join(missing)} device, so the run misses a device class")


def measure(run, cells):
    """Peaks of every device of every cell that holds devices, at the corner's supplies and at the rating."""
    runs = [Supplies("corner", run.vdd, run.vddh), Supplies("rating", RATING_VDD, RATING_VDDH)]
    simulated = []
    for name, cell in cells.items():
        if not cell.devices:
            print(f"{name}: no MOS device, so no transient", flush=True)
            continue
        table_of(name)
        simulated.append(cell)
    if not simulated:
        raise StressError("no cell of the netlist holds a MOS device, so every run is empty")

    jobs = [(cell, supplies) for cell in simulated for supplies in runs]
    print(f"stress {run.corner}: {len(jobs)} runs, {JOBS} at a time", flush=True)
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda job: simulate(job[0], run, job[1]), jobs))

    peaks = []
    for (cell, supplies), (own, drift, count, held) in zip(jobs, results):
        check_models(table_of(cell.name), own, f"{cell.name}, {supplies.describe()}")
        print(f"{cell.name}, {supplies.describe()}: {count} input states settled and {held} held, largest drift "
              f"{drift * 1e3:.2f} mV", flush=True)
        for oxide in CLASSES:
            mine = [peak for peak in own if peak.oxide == oxide]
            if mine:
                peak = worst(mine, lambda item: item.value)
                print(f"  {oxide} worst {peak.value:.4f} V ({100 * peak.share:.2f} % of {SUPPLY_OF_CLASS[oxide]}) "
                      f"across {peak.where()}", flush=True)
        peaks += own
    return peaks, runs


def report(found):
    """Each figure as a line 'name = number', and where its worst value lies on a line of its own."""
    for name, (value, peak) in found.items():
        print(f"{name} = {value:.6f}", flush=True)
        print(f"worst {name}: {peak.value:.6f} V across {peak.where()}", flush=True)


def bench(run):
    benchenv.check_header(run.header.read_text(), run)
    peaks, runs = measure(run, extracted.read(run.netlist))
    found = figures(peaks, runs)
    report(found)
    return found


def main():
    try:
        bench(benchenv.read())
    except (benchenv.BenchEnvError, extracted.NetlistError, spice.SpiceError, StressError, OSError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
