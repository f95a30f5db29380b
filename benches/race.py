"""Falling-edge race bench"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import benchenv, extracted, spice  # noqa: E402
from malift.char import corners, decks  # noqa: E402
import stress  # noqa: E402

CONFIG = ROOT / "signoff" / "malift.toml"


@dataclass(frozen=True)
class Mode:
    """One way of loading the master: the pin that carries the data and the levels of the other inputs."""
    name: str
    data: str
    held: dict


@dataclass(frozen=True)
class Flop:
    """What the bench drives and probes in one flop.

    rising[v] is the data gate of the write stack that turns on when the
    master takes !v after storing v, and slave[v] the pair (node high,
    node low) of the slave while it holds v."""
    label: str
    ports: tuple
    clock: str
    output: str
    modes: tuple
    clock_inner: str
    rising: dict
    slave: dict

    def nets(self):
        return {self.clock_inner, *self.rising.values(), *(net for pair in self.slave.values() for net in pair)}


# ma_sdfrls_1 joins with an entry of its own, one Mode for each scan mode
FLOPS = {
    "ma_dfrls_1": Flop(
        label="dfrls_1",
        ports=("Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"),
        clock="CLK", output="Q",
        modes=(Mode("D", "D", {"RESET_B": 1}),),
        clock_inner="clki",
        rising={1: "mb", 0: "m"},
        slave={1: ("s", "sb"), 0: ("sb", "s")},
    ),
}
SUPPLIES = ("VDD", "VDDH")
GROUND = "VSS"

# stimulus: CLK rises at RISE_S and falls at FALL_S (50 % points), a period
# of 17 ns; the next rising edge would begin at 17.04 ns at the largest slew,
# so the run stops at WINDOW_END_S. The store is checked, and the window
# begins, just before the earliest edge of D (8.29 ns with fast D): at the slow
# corner with the largest CLK slew, whose edge lasts 8.3 ns, s passes half of
# VDDH only at about 7.3 ns.
RISE_S = 1.8e-9
FALL_S = 10.3e-9
STORE_CHECK_S = 8.2e-9
WINDOW_END_S = 17e-9
CLOCK_SLEWS_NS = (decks.SLEWS_NS[-1], decks.SLEWS_NS[0])
# D at the fastest slew only, and 100 ps steps only where the master opens:
# with fast D every offset from -2.0 to -0.5 ns gave the same timing to 0.1 ps,
# and a slow D reaches the data gate later than a fast one at the same offset
DATA_SLEWS_NS = (decks.SLEWS_NS[0],)
OFFSETS_PS = (-2000, -1500, -1000) + tuple(range(-800, 1001, 100)) + (1500, 2000)
STORED = (0, 1)
LOAD_PF = decks.LOADS_PF[0]
# a largest step of 20 ps missed 7 mV of the slave's dip that 10 ps and 5 ps
# agree on (race cross-check at fs, -40 C, fast CLK)
TRAN = f"tran 5p {WINDOW_END_S:.6g} 0 10p"

# judgement: Q may leave its rail by DISTURB_SHARE of VDDH; a slave node
# flips when it crosses half of VDDH
DISTURB_SHARE = 0.10
FLIP_SHARE = 0.5
GATE_SHARE = 0.10
NEW_DATA_SHARE = 0.9
STIMULUS_TOLERANCE_S = 1e-12

# threshold of the hv NMOS: gate voltage at 100 nA times W/L, drain at VDD
THRESHOLD_W_UM = 1.0
THRESHOLD_L_UM = 0.45
THRESHOLD_A = 100e-9 * THRESHOLD_W_UM / THRESHOLD_L_UM
THRESHOLD_STEP_V = 0.001
JOBS = 2


class RaceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Group:
    """The runs of one ngspice process: one flop, mode, stored value, CLK slew and D slew."""
    cell: str
    mode: Mode
    stored: int
    clock_slew_ns: float
    data_slew_ns: float

    def describe(self):
        return (f"{self.cell} {self.mode.name}, stored {self.stored}, CLK {self.clock_slew_ns:g} ns, "
                f"{self.mode.data} {self.data_slew_ns:g} ns")

    def folder_name(self):
        return (f"{self.cell}_{self.mode.name}_v{self.stored}_clk{self.clock_slew_ns:g}_"
                f"{self.mode.data.lower()}{self.data_slew_ns:g}")


@dataclass
class Result:
    offset_ps: int
    disturbed: bool
    q_deviation: float
    q_margin: float
    slave_margin: float
    clock_time: float
    gate_time: float
    reasons: tuple = ()

    @property
    def race_margin(self):
        return self.gate_time - self.clock_time


# stimulus
def edge_shape(waveform, slew_ns):
    """Times from the start of an edge, shares of the swing, and the time of its 50 % point."""
    times, shares = decks.edge(waveform, slew_ns)
    return times, shares, decks.interpolate(decks.DELAY_SHARE, shares, times)


def edge_points(waveform, slew_ns, middle, start, end):
    times, shares, half = edge_shape(waveform, slew_ns)
    return [(middle - half + t, start + share * (end - start)) for t, share in zip(times, shares)]


def pwl_text(points):
    return " ".join(f"{t:.12g} {volts:.6g}" for t, volts in points)


def clock_points(waveform, slew_ns, vdd):
    return ([(0.0, 0.0)] + edge_points(waveform, slew_ns, RISE_S, 0.0, vdd)
            + edge_points(waveform, slew_ns, FALL_S, vdd, 0.0))


def data_points(waveform, slew_ns, vdd, stored, offset_ps):
    old, new = stored * vdd, (1 - stored) * vdd
    return [(0.0, old)] + edge_points(waveform, slew_ns, FALL_S + offset_ps * 1e-12, old, new)


def column(net, flop):
    """The wrdata column of a net: a port at top level, an inner net inside xdut."""
    if net.upper() in flop.ports:
        return f"v({net.lower()})"
    return f"v(xdut.{net.lower()})"


def columns(flop, mode):
    nets = [flop.clock, mode.data, flop.output, flop.clock_inner] + sorted(
        {*flop.rising.values(), *(net for pair in flop.slave.values() for net in pair)})
    return [column(net, flop) for net in nets]


def wave_name(k):
    return f"race_{k}.txt"


def deck(cell, group, run, waveform, offsets_ps=OFFSETS_PS):
    """One flop, stored value and pair of slews, with D's edge moved to each offset in turn."""
    flop = FLOPS[cell.name]
    mode = group.mode
    pins = {pin.upper() for pin in flop.ports}
    if {port.upper() for port in cell.ports} != pins:
        raise RaceError(f"{cell.name} has the ports {' '.join(cell.ports)}, the bench drives {' '.join(flop.ports)}")
    levels = {"VDD": run.vdd, "VDDH": run.vddh}
    inputs = {flop.clock, mode.data, *mode.held}
    undriven = pins - inputs - set(SUPPLIES) - {GROUND, flop.output}
    if undriven or not inputs <= pins:
        raise RaceError(f"{cell.name}: the {mode.name} stimulus drives {' '.join(sorted(inputs))}, "
                        f"which does not match the inputs of {' '.join(flop.ports)}")
    lines = [
        f"* race of {cell.name} at {run.corner}, {group.describe()}",
        f".include {Path(run.header).absolute()}",
        f".include {Path(run.netlist).absolute()}",
        "",
        "* supplies, inputs, load and cell",
        f"vground {GROUND.lower()} 0 0",
    ]
    for pin in SUPPLIES:
        lines.append(f"vsupply_{pin.lower()} {pin.lower()} {GROUND.lower()} {levels[pin]:g}")
    for pin, level in sorted(mode.held.items()):
        lines.append(f"vin_{pin.lower()} {pin.lower()} {GROUND.lower()} {level * run.vdd:g}")
    lines.append(f"vin_{flop.clock.lower()} {flop.clock.lower()} {GROUND.lower()} "
                 f"pwl({pwl_text(clock_points(waveform, group.clock_slew_ns, run.vdd))})")
    data = f"vin_{mode.data.lower()}"
    first = data_points(waveform, group.data_slew_ns, run.vdd, group.stored, offsets_ps[0])
    lines.append(f"{data} {mode.data.lower()} {GROUND.lower()} pwl({pwl_text(first)})")
    lines.append(f"cload_{flop.output.lower()} {flop.output.lower()} {GROUND.lower()} {LOAD_PF:g}p")
    lines.append(f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}")
    saved = " ".join(columns(flop, mode))
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for k, offset in enumerate(offsets_ps):
        points = data_points(waveform, group.data_slew_ns, run.vdd, group.stored, offset)
        lines += [
            f"* {mode.data} at {offset:+d} ps",
            f"alter @{data}[pwl] = [ {pwl_text(points)} ]",
            TRAN,
            f"wrdata {wave_name(k)} {saved}",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def threshold_deck(run):
    return "\n".join([
        f"* hv NMOS threshold at {run.corner}",
        f".include {Path(run.header).absolute()}",
        "",
        f"vdrain drain 0 {run.vdd:g}",
        "vgate gate 0 0",
        f"xdevice drain gate 0 0 sg13_hv_nmos w={THRESHOLD_W_UM:g}u l={THRESHOLD_L_UM:g}u ng=1",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgate 0 {run.vdd:g} {THRESHOLD_STEP_V:g}",
        "wrdata threshold.txt -i(vdrain)",
        ".endc",
        ".end",
        "",
    ])


# waveforms
def read_waves(path, wanted):
    """Columns of a wrdata file: its scale, then the wanted vectors by name."""
    try:
        waves = stress.read_waves(path, wanted, scale=None)
    except stress.StressError as error:
        raise RaceError(str(error)) from None
    return waves.times, waves.columns


def crossing(times, values, level, start, falling):
    """The first time at or after start at which values cross level in the given sense, or None."""
    for k in range(1, len(times)):
        if times[k] < start:
            continue
        before, after = values[k - 1], values[k]
        if (falling and before > level >= after) or (not falling and before < level <= after):
            return float(times[k - 1] + (level - before) / (after - before) * (times[k] - times[k - 1]))
    return None


def value_at(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise RaceError(f"the waveform runs from {times[0]:.4g} s to {times[-1]:.4g} s, not over {at:.4g} s")
    return float(numpy.interp(at, times, values))


def threshold(times, currents, target=THRESHOLD_A):
    """Gate voltage at which the drain current first reaches target."""
    if len(times) < 2 or currents[0] >= target:
        raise RaceError(f"the hv NMOS carries {currents[0]:.3g} A at 0 V, at or above {target:.3g} A")
    found = crossing(times, currents, target, times[0], falling=False)
    if found is None:
        raise RaceError(f"the hv NMOS never reaches {target:.3g} A up to {times[-1]:.3g} V")
    return found


# judgement
def judge(times, waves, flop, mode, stored, vdd, vddh, vth, offset_ps):
    """The verdict and margins of one run; a stimulus that failed raises RaceError."""
    where = f"stored {stored}, {mode.data} at {offset_ps:+d} ps"
    q = waves[column(flop.output, flop)]
    high, low = (waves[column(net, flop)] for net in flop.slave[stored])
    clock = waves[column(flop.clock_inner, flop)]
    gate = waves[column(flop.rising[stored], flop)]
    data = waves[column(mode.data, flop)]
    rail = stored * vddh
    if times[-1] < WINDOW_END_S * (1 - 1e-9):
        raise RaceError(f"{where}: the run ends at {times[-1]:.4g} s, before the window ends at {WINDOW_END_S:g} s")

    # check the stored value and D's edge
    before = {name: value_at(times, values, STORE_CHECK_S)
              for name, values in (("q", q), ("high", high), ("low", low), ("gate", gate))}
    if (abs(before["q"] - rail) > DISTURB_SHARE * vddh or before["high"] <= FLIP_SHARE * vddh
            or before["low"] >= FLIP_SHARE * vddh or before["gate"] > GATE_SHARE * vdd):
        raise RaceError(f"{where}: the flop did not store {stored} (Q {before['q']:.3f} V, slave "
                        f"{before['high']:.3f} V and {before['low']:.3f} V, data gate {before['gate']:.3f} V "
                        f"at {STORE_CHECK_S * 1e9:g} ns)")
    middle = crossing(times, data, decks.DELAY_SHARE * vdd, 0.0, falling=bool(stored))
    wanted = FALL_S + offset_ps * 1e-12
    if middle is None or abs(middle - wanted) > STIMULUS_TOLERANCE_S:
        raise RaceError(f"{where}: {mode.data} crosses 50 % at {middle} s, not at {wanted:.6g} s")

    # judge the window, from the store check on, since D moves up to 2 ns before CLK falls
    window = (times >= STORE_CHECK_S) & (times <= WINDOW_END_S)
    if numpy.count_nonzero(window) < 2:
        raise RaceError(f"{where}: fewer than two samples from {STORE_CHECK_S:g} s to {WINDOW_END_S:g} s")
    q_deviation = float(numpy.max(numpy.abs(q[window] - rail)))
    slave_margin = float(min(numpy.min(high[window]) - FLIP_SHARE * vddh, FLIP_SHARE * vddh - numpy.max(low[window])))
    reasons = []
    if q_deviation > DISTURB_SHARE * vddh:
        reasons.append(f"Q leaves its rail by {q_deviation:.3f} V")
    if slave_margin < 0:
        reasons.append("the slave flips")

    # time the stack's closing against its data gate
    clock_time = crossing(times, clock, vth, STORE_CHECK_S, falling=True)
    gate_time = crossing(times, gate, GATE_SHARE * vdd, STORE_CHECK_S, falling=False)
    if clock_time is None:
        raise RaceError(f"{where}: {flop.clock_inner} never falls below the hv threshold {vth:.3f} V")
    if gate_time is None or gate[window][-1] < NEW_DATA_SHARE * vdd:
        raise RaceError(f"{where}: the data gate {flop.rising[stored]} does not reach "
                        f"{NEW_DATA_SHARE:.0%} of VDD, so the master never took the new data")
    return Result(offset_ps, bool(reasons), q_deviation, DISTURB_SHARE * vddh - q_deviation, slave_margin,
                  clock_time - FALL_S, gate_time - FALL_S, tuple(reasons))


def corners_waveform():
    return corners.waveform(CONFIG, ROOT)


def least(results, key):
    """The result with the least key; the first of equal ones."""
    if not results:
        raise RaceError("no run to choose from")
    best = results[0]
    for result in results[1:]:
        if key(result) < key(best):
            best = result
    return best


# runs
def measure_threshold(run):
    folder = Path(run.folder) / "threshold"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "threshold.txt").unlink(missing_ok=True)
    output = spice.execute(threshold_deck(run), folder, "threshold.cir", timeout=120)
    output.check()
    volts, values = read_waves(folder / "threshold.txt", ["-i(vdrain)"])
    return threshold(volts, values["-i(vdrain)"])


def simulate(cell, group, run, waveform, vth, offsets_ps=OFFSETS_PS):
    """Every offset of one group in one ngspice process; the results in the order of the offsets."""
    flop = FLOPS[cell.name]
    folder = Path(run.folder) / group.folder_name()
    folder.mkdir(parents=True, exist_ok=True)
    for k in range(len(offsets_ps)):
        (folder / wave_name(k)).unlink(missing_ok=True)
    text = deck(cell, group, run, waveform, offsets_ps)
    output = spice.execute(text, folder, "race.cir", timeout=900)
    output.check()
    results = []
    for k, offset in enumerate(offsets_ps):
        times, waves = read_waves(folder / wave_name(k), columns(flop, group.mode))
        try:
            results.append(judge(times, waves, flop, group.mode, group.stored, run.vdd, run.vddh, vth, offset))
        except RaceError as error:
            raise RaceError(f"{group.describe()}: {error} (log {output.log})") from None
    return results


def groups(cell_name):
    flop = FLOPS[cell_name]
    return [Group(cell_name, mode, stored, clock_slew, data_slew) for mode in flop.modes for stored in STORED
            for clock_slew in CLOCK_SLEWS_NS for data_slew in DATA_SLEWS_NS]


def check_cell(cells, name):
    if name not in FLOPS:
        raise RaceError(f"{name} is not a flop that the race bench knows ({', '.join(FLOPS)})")
    if name not in cells:
        raise RaceError(f"the netlist holds no {name}; it holds {', '.join(sorted(cells))}")
    cell = cells[name]
    flop = FLOPS[name]
    if {port.upper() for port in cell.ports} != {port.upper() for port in flop.ports} or len(cell.ports) != len(flop.ports):
        raise RaceError(f"{name} has the ports {' '.join(cell.ports)}, the bench drives {' '.join(flop.ports)}")
    nets = {net.lower() for net in cell.nets()}
    missing = sorted(net for net in flop.nets() if net.lower() not in nets)
    if missing:
        raise RaceError(f"{name} has no net {', '.join(missing)}, which the bench probes")
    return cell


def describe_offsets(offsets_ps=OFFSETS_PS):
    return " ".join(f"{offset / 1000:+.1f}" for offset in offsets_ps)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def report(cell_name, by_group):
    flop = FLOPS[cell_name]
    results = [result for _, found in by_group for result in found]
    disturbed = [(group, result) for group, found in by_group for result in found if result.disturbed]
    for group, result in disturbed:
        print(f"DISTURBED {group.describe()}, {group.mode.data} at {result.offset_ps:+d} ps: "
              f"{', '.join(result.reasons)}", flush=True)
    pairs = [(group, result) for group, found in by_group for result in found]
    q_worst = least(pairs, lambda pair: pair[1].q_margin)
    slave_worst = least(pairs, lambda pair: pair[1].slave_margin)
    race_worst = least(pairs, lambda pair: pair[1].race_margin)
    print(f"{cell_name}: least Q margin {q_worst[1].q_margin:.4f} V ({q_worst[0].describe()}, "
          f"{q_worst[1].offset_ps:+d} ps); least slave margin {slave_worst[1].slave_margin:.4f} V "
          f"({slave_worst[0].describe()}, {slave_worst[1].offset_ps:+d} ps); least race margin "
          f"{race_worst[1].race_margin * 1e12:.1f} ps ({race_worst[0].describe()}, "
          f"{race_worst[1].offset_ps:+d} ps)", flush=True)
    figure(f"{flop.label}_disturbed", len(disturbed))
    figure(f"{flop.label}_runs", len(results))
    figure(f"{flop.label}_q_margin_v", q_worst[1].q_margin)
    figure(f"{flop.label}_slave_margin_v", slave_worst[1].slave_margin)
    figure(f"{flop.label}_race_margin_ps", race_worst[1].race_margin * 1e12)
    return len(disturbed), len(results)


def bench(run, names=None, offsets_ps=OFFSETS_PS):
    start = time.monotonic()
    benchenv.check_header(run.header.read_text(), run)
    cells = extracted.read(run.netlist)
    names = list(names or FLOPS)
    found = {name: check_cell(cells, name) for name in names}
    try:
        waveform = corners_waveform()
    except corners.CornerError as error:
        raise RaceError(f"the clock and data edge: {error}") from None
    vth = measure_threshold(run)
    print(f"race {run.corner}: VDD {run.vdd:g} V, VDDH {run.vddh:g} V, {run.temp:g} C; hv NMOS threshold "
          f"{vth:.4f} V ({THRESHOLD_A * 1e9:.0f} nA at W/L {THRESHOLD_W_UM:g}/{THRESHOLD_L_UM:g} um)", flush=True)
    print(f"offsets of {', '.join(sorted({mode.data for name in names for mode in FLOPS[name].modes}))}'s 50 % "
          f"crossing from CLK's falling 50 % crossing, in ns: {describe_offsets(offsets_ps)}", flush=True)
    print(f"CLK slews {', '.join(f'{slew:g}' for slew in CLOCK_SLEWS_NS)} ns, data slews "
          f"{', '.join(f'{slew:g}' for slew in DATA_SLEWS_NS)} ns (20 to 80 %, the [models] waveform of "
          f"{CONFIG.relative_to(ROOT)}); Q disturbed beyond {DISTURB_SHARE:.0%} of VDDH from {FALL_S * 1e9:g} ns "
          f"to {WINDOW_END_S * 1e9:g} ns", flush=True)
    jobs = [(found[name], group) for name in names for group in groups(name)]
    workers = max(1, min(JOBS, len(benchenv.cores())))
    print(f"race {run.corner}: {len(jobs)} ngspice runs of {len(offsets_ps)} offsets, {workers} at a time",
          flush=True)
    with ThreadPoolExecutor(workers) as pool:
        outcomes = list(pool.map(lambda job: simulate(job[0], job[1], run, waveform, vth, offsets_ps), jobs))
    by_cell = {}
    for (cell, group), results in zip(jobs, outcomes):
        worst = least(results, lambda result: result.race_margin)
        count = sum(result.disturbed for result in results)
        print(f"{group.describe()}: {count} of {len(results)} disturbed, least Q margin "
              f"{least(results, lambda result: result.q_margin).q_margin:.4f} V, least race margin "
              f"{worst.race_margin * 1e12:.1f} ps at {worst.offset_ps:+d} ps", flush=True)
        by_cell.setdefault(cell.name, []).append((group, results))
    totals = {name: report(name, by_cell[name]) for name in names}
    print(f"race {run.corner}: {time.monotonic() - start:.0f} s", flush=True)
    return totals


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        bench(benchenv.read(), argv)
    except (benchenv.BenchEnvError, extracted.NetlistError, spice.SpiceError, RaceError, OSError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
