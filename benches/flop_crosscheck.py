"""Flip-flop constraint cross-check"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift import spice  # noqa: E402
from malift.char import corners, decks, liberty  # noqa: E402

CELL = "ma_dfrls_1"
CONFIG = ROOT / "signoff" / "malift.toml"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUN = ROOT / "build" / "flop_crosscheck"
LOAD_PF = 0.001
QUICK_NS = 0.0186

# the lead-in, 50 % times in s: RESET_B released, a clock edge that stores the
# state, the clock's fall and the levels before the edges; the earlier edge of a
# point starts SETTLED_S after the lead-in's last event, since the delay of Q
# after a RESET_B pulse at ss, 125 C grew 93 ps from 1 ns to 10 ns after the
# clock's fall and 0.04 ps more by 40 ns
RELEASE_S = 0.3e-9
STORE_S = 1.0e-9
HIGH_S = 6e-9
LEVEL_S = 1e-9
SETTLED_S = 10e-9
# the run ends this long after the later of the two edges' ends
SETTLE_S = 6e-9
STEP = "tran 5p {stop} 0 5p"

# the reference: the moving edge this far before the fixed edge (setup, recovery,
# a low clock pulse), or no moving edge at all (hold, removal, a high pulse)
REFERENCE_S = {"setup": 6e-9, "recovery": 8e-9, "clock_low": 8e-9}
# the bottom of a search's range, a constraint's lower by the sum of its slews; the
# top is the reference's offset, MOST_PULSE_S for a high pulse, or the bottom's mirror
LEAST_S = {"constraint": -1.0e-9, "pulse": 1e-12}
LEAST_PER_SLEW = 1.0
MOST_PULSE_S = 12e-9

# the page's definition
PUSH_OUT = 0.10
END_SHARE = 0.10
STAND_SHARE = 0.10
DELAY_SHARE = 0.5
RESOLUTION_S = 1e-12

# agreement with the Liberty: within 5 % or 2 ps
SHARE = 0.05
FLOOR_S = 2e-12

SLEWS_NS = (0.0186, 0.51636, 2.5074)


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kind:
    """A table: the state before its edges, its fixed and moving edges, and what Q does.

    The offset x is the margin: x > 0 is more time for the flop. The moving edge's
    50 % point lies at the fixed edge's plus sign times x.
    """
    name: str
    family: str        # constraint or pulse
    pin: str           # Liberty pin of the table
    timing_type: str
    table: str         # rise_constraint or fall_constraint
    stored: int        # state that the lead-in's clock edge stores
    data: int          # D before the edges
    clear: int         # RESET_B before the edges
    clock: int         # CLK before the edges
    fixed: tuple       # (pin, level of the first source after it)
    moving: tuple      # (pin, step that the second source adds)
    sign: int
    after: int         # Q at the end
    reference: str = ""


KINDS = (
    Kind("setup_rise", "constraint", "D", "setup_rising", "rise_constraint", 0, 0, 1, 0,
         ("CLK", 1), ("D", 1), -1, 1, "setup"),
    Kind("setup_fall", "constraint", "D", "setup_rising", "fall_constraint", 1, 1, 1, 0,
         ("CLK", 1), ("D", -1), -1, 0, "setup"),
    Kind("hold_rise", "constraint", "D", "hold_rising", "rise_constraint", 1, 0, 1, 0,
         ("CLK", 1), ("D", 1), 1, 0),
    Kind("hold_fall", "constraint", "D", "hold_rising", "fall_constraint", 0, 1, 1, 0,
         ("CLK", 1), ("D", -1), 1, 1),
    Kind("recovery_rise", "constraint", "RESET_B", "recovery_rising", "rise_constraint", 0, 1, 0, 0,
         ("CLK", 1), ("RESET_B", 1), -1, 1, "recovery"),
    Kind("removal_rise", "constraint", "RESET_B", "removal_rising", "rise_constraint", 0, 1, 0, 0,
         ("CLK", 1), ("RESET_B", 1), 1, 0),
    Kind("width_clock_high", "pulse", "CLK", "min_pulse_width", "rise_constraint", 0, 1, 1, 0,
         ("CLK", 1), ("CLK", -1), 1, 1),
    Kind("width_clock_low", "pulse", "CLK", "min_pulse_width", "fall_constraint", 0, 1, 1, 1,
         ("CLK", 2), ("CLK", -1), -1, 1, "clock_low"),
    Kind("width_clear_low", "pulse", "RESET_B", "min_pulse_width", "fall_constraint", 1, 1, 1, 0,
         ("RESET_B", 0), ("RESET_B", 1), 1, 0),
)
BY_NAME = {kind.name: kind for kind in KINDS}


# edges
def pre_s(waveform, slew_ns):
    """Time from the start of an edge of the configured shape to its 50 % point."""
    times, shares = decks.edge(waveform, slew_ns)
    return decks.interpolate(DELAY_SHARE, shares, times)


def points(start, events, swing, waveform):
    """PWL points from level start through (50 % time, level, slew in ns) edges, which must not overlap."""
    found, level, free = [(0.0, start * swing)], start, 0.0
    for at, new, slew in sorted(events):
        times, shares = decks.edge(waveform, slew)
        begin = at - pre_s(waveform, slew)
        if begin <= free:
            raise CheckError(f"edges overlap: one at {at:.4g} s starts before {free:.4g} s")
        found += [(begin + t, (level + s * (new - level)) * swing) for t, s in zip(times, shares)]
        level, free = new, begin + times[-1]
    return found


def pwl_line(pwl):
    return " ".join(f"{t:.12g} {v:.9g}" for t, v in pwl)


@dataclass
class Timeline:
    """Each pin's lead-in edges (pin: [(50 % time, level)]) and the fixed edge's time."""
    start: dict
    events: dict
    fixed_at: float


def least_of(kind, slews):
    """The bottom of a search's range."""
    if kind.family == "pulse":
        return LEAST_S["pulse"]
    return LEAST_S["constraint"] - LEAST_PER_SLEW * sum(slews) * 1e-9


def timeline(kind, waveform, slews, x):
    """The lead-in of a kind: RESET_B released, the state stored by a clock edge, the levels before.

    x is the offset of the run (None: the reference), which places the fixed edge
    so that the earlier of the two edges starts SETTLED_S after the last event.
    """
    start = {"CLK": 0, "D": kind.stored, "RESET_B": 0}
    events = {"CLK": [], "D": [], "RESET_B": [(RELEASE_S, 1)]}
    events["CLK"].append((STORE_S, 1))
    last = STORE_S
    if not kind.clock:
        last = STORE_S + HIGH_S
        events["CLK"].append((last, 0))
    if kind.data != kind.stored:
        last += LEVEL_S
        events["D"].append((last, kind.data))
    if not kind.clear:
        last += LEVEL_S
        events["RESET_B"].append((last, 0))
    # from the fixed edge's 50 % point back to the start of the earlier edge
    moving_slew, fixed_slew = slews
    room = pre_s(waveform, fixed_slew)
    if x is not None:
        room = max(room, pre_s(waveform, moving_slew) - kind.sign * x)
    return Timeline(start, events, last + SETTLED_S + room)


def sources(kind, corner, waveform, slews, x):
    """{pin: (fixed PWL, moving PWL)}: the lead-in and fixed edge on one source, the moving edge on the other.

    x None is the reference run. slews is (moving pin's slew, fixed pin's slew) in ns.
    """
    line = timeline(kind, waveform, slews, x)
    moving_slew, fixed_slew = slews
    fixed_pin, fixed_level = kind.fixed
    moving_pin, moving_level = kind.moving
    found = {}
    for pin in ("CLK", "D", "RESET_B"):
        own = [(at, level, QUICK_NS) for at, level in line.events[pin]]
        if pin == fixed_pin:
            own.append((line.fixed_at, fixed_level, fixed_slew))
        step = []
        if pin == moving_pin and x is not None:
            step = [(line.fixed_at + kind.sign * x, moving_level, moving_slew)]
        found[pin] = (points(line.start[pin], own, corner.vdd, waveform),
                      points(0, step, corner.vdd, waveform) if step else [(0.0, 0.0), (1.0, 0.0)])
    return found, line


def moving_window(kind, waveform, slews, x, line):
    """(start, end) of the two edges of a run."""
    moving_slew, fixed_slew = slews
    fixed_start = line.fixed_at - pre_s(waveform, fixed_slew)
    fixed_end = fixed_start + decks.edge(waveform, fixed_slew)[0][-1]
    if x is None:
        return fixed_start, fixed_end
    at = line.fixed_at + kind.sign * x
    start = at - pre_s(waveform, moving_slew)
    return min(fixed_start, start), max(fixed_end, start + decks.edge(waveform, moving_slew)[0][-1])


def deck(kind, corner, waveform, slews, x, netlist, ports, name):
    found, line = sources(kind, corner, waveform, slews, x)
    first, last = moving_window(kind, waveform, slews, x, line)
    lead_end = max((at for events in line.events.values() for at, _ in events), default=0.0)
    if x is not None and first <= lead_end + 0.1e-9:
        raise CheckError(f"{kind.name}: the moving edge at {x:.4g} s would start within the lead-in")
    stop = math.ceil((last + SETTLE_S) / 5e-12) * 5e-12
    lines = [
        f"* {CELL} {kind.name} cross-check at {corner.name}, slews {slews[0]} and {slews[1]} ns, "
        + ("reference" if x is None else f"offset {x:.6g} s"),
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".include {Path(netlist).absolute()}",
        f".temp {corner.temp:g}",
        f"vvdd VDD 0 {corner.vdd:g}",
        f"vvddh VDDH 0 {corner.vddh:g}",
        "vvss VSS 0 0",
    ]
    for pin in ("CLK", "D", "RESET_B"):
        fixed, moving = found[pin]
        lines.append(f"vf_{pin.lower()} {pin} m_{pin.lower()} pwl({pwl_line(fixed)})")
        lines.append(f"vm_{pin.lower()} m_{pin.lower()} 0 pwl({pwl_line(moving)})")
    lines += [f"cq Q 0 {LOAD_PF:g}p", f"xdut {' '.join(ports)} {CELL}", ".control",
              STEP.format(stop=f"{stop:.12g}"), "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt v(q)", ".endc", ".end", ""]
    return "\n".join(lines), line


def ports_of(netlist):
    """The ports of the cell's subcircuit in the netlist, in order."""
    try:
        netlist_text = Path(netlist).read_text()
    except OSError as error:
        raise CheckError(f"{netlist}: cannot read: {error.strerror or error}") from None
    for raw in netlist_text.splitlines():
        words = raw.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == CELL:
            return words[2:]
    raise CheckError(f"{netlist}: no .subckt {CELL}")


# judgement
def crossings(times, volts, threshold):
    """Times at which volts crosses threshold, linearly interpolated, with the direction (+1 up, -1 down)."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if (v0 - threshold) * (v1 - threshold) < 0 or (v1 == threshold and v0 != threshold):
            found.append((t0 + (threshold - v0) / (v1 - v0) * (t1 - t0), 1 if v1 > v0 else -1))
    return found


def judge(times, volts, swing, before, after, fixed_at, reference_delay, where):
    """(passes, delay): Q by the page's definition.

    Q must stand within 10 % of its rail before the fixed edge. When it must
    switch, its last crossing of 50 % must come no later than 10 % past the
    reference delay after the fixed edge, and it must end within 10 % of its
    rail; when it must stand, it keeps within 10 % of its rail to the end.
    """
    if len(times) < 2 or len(times) != len(volts):
        raise CheckError(f"{where}: no waveform of Q")
    rail_before, rail_after = before * swing, after * swing
    early = [v for t, v in zip(times, volts) if t < fixed_at]
    if not early:
        raise CheckError(f"{where}: the waveform starts after the fixed edge")
    if abs(early[-1] - rail_before) > STAND_SHARE * swing:
        raise CheckError(f"{where}: Q at {early[-1]:.4g} V before the edges, not within "
                         f"{STAND_SHARE:.0%} of {rail_before:g} V")
    late = [v for t, v in zip(times, volts) if t >= fixed_at]
    if before == after:
        return all(abs(v - rail_after) <= STAND_SHARE * swing for v in late), None
    ending = abs(volts[-1] - rail_after) <= END_SHARE * swing
    direction = 1 if after else -1
    last = [t for t, d in crossings(times, volts, DELAY_SHARE * swing) if d == direction and t >= fixed_at]
    if not last or not ending:
        return False, None
    delay = last[-1] - fixed_at
    if reference_delay is None:
        return True, delay
    return delay <= (1 + PUSH_OUT) * reference_delay, delay


def run(kind, corner, waveform, slews, x, netlist, ports, folder, reference_delay, count):
    folder, name = Path(folder), f"run{count:03d}"
    deck_text, line = deck(kind, corner, waveform, slews, x, netlist, ports, name)
    where = f"{CELL} {kind.name} at {corner.name}, slews {slews}, " + ("reference" if x is None else f"x {x:.6g} s")
    try:
        output = spice.execute(deck_text, folder, name + ".cir")
        output.check()
        times, volts = spice.read_wrdata(folder / f"{name}.txt", "time", ["v(q)"])
    except spice.SpiceError as error:
        raise CheckError(f"{where}: {error}") from None
    before = kind.stored if kind.clear else 0
    return judge(times, volts, corner.vddh, before, kind.after, line.fixed_at, reference_delay, where)


def search(kind, corner, waveform, slews, netlist, ports, folder, runner=None):
    """(least passing offset, reference delay, runs): the reference run, a pass and a fail at the
    range's ends, then halving to RESOLUTION_S.

    runner(x, reference_delay, count) -> (passes, delay) stands in for ngspice in tests.
    """
    count = 0

    def once(x, reference_delay):
        nonlocal count
        count += 1
        if runner is not None:
            return runner(x, reference_delay, count)
        return run(kind, corner, waveform, slews, x, netlist, ports, folder, reference_delay, count)

    where = f"{CELL} {kind.name} at {getattr(corner, 'name', corner)}, slews {slews}"
    least = least_of(kind, slews)
    if kind.reference:
        most = REFERENCE_S[kind.reference]
    else:
        most = MOST_PULSE_S if kind.family == "pulse" else -least
    passes, reference_delay = once(most if kind.reference else None, None)
    if not passes:
        raise CheckError(f"{where}: the reference run fails")
    switches = kind.after != (kind.stored if kind.clear else 0)
    if switches and reference_delay is None:
        raise CheckError(f"{where}: the reference run gave no delay")
    if not kind.reference:
        passes, _ = once(most, reference_delay)
        if not passes:
            raise CheckError(f"{where}: fails at the top of the range, {most:.4g} s")
    hi = most
    passes, _ = once(least, reference_delay)
    if passes:
        raise CheckError(f"{where}: passes at the bottom of the range, {least:.4g} s; the answer lies below it")
    lo = least
    while hi - lo > RESOLUTION_S:
        middle = (lo + hi) / 2
        passes, _ = once(middle, reference_delay)
        if passes:
            hi = middle
        else:
            lo = middle
    return hi, reference_delay, count


# the Liberty
def table_value(path, kind, i, j):
    """The committed figure of kind at point (i, j) in s; a pulse width has one column (j 1)."""
    try:
        top = liberty.parse(Path(path).read_text(), str(path))
    except OSError as error:
        raise CheckError(f"{path}: cannot read: {error.strerror or error}") from None
    except liberty.LibertyError as error:
        raise CheckError(str(error)) from None
    cells = top.find("cell", CELL)
    if len(cells) != 1:
        raise CheckError(f"{path}: {len(cells)} cells named {CELL}, not one")
    pins = cells[0].find("pin", kind.pin)
    if len(pins) != 1:
        raise CheckError(f"{path}: {len(pins)} pins {kind.pin}, not one")
    timings = [group for group in pins[0].find("timing")
               if group.attributes.get("timing_type") == kind.timing_type]
    if len(timings) != 1:
        raise CheckError(f"{path}: {kind.pin} has {len(timings)} {kind.timing_type} timing groups, not one")
    tables = timings[0].find(kind.table)
    if len(tables) != 1:
        raise CheckError(f"{path}: {kind.pin} {kind.timing_type} has {len(tables)} {kind.table}, not one")
    group, where = tables[0], f"{path}: {kind.pin} {kind.timing_type} {kind.table}"
    if kind.family == "pulse":
        index = liberty.numbers(" ".join(group.complex.get("index_1", [[""]])[0]), where)
        values = [liberty.numbers(row, where) for row in group.complex.get("values", [[]])[0]]
        if len(values) != 1 or len(values[0]) != len(index) or j != 1:
            raise CheckError(f"{where}: not one row of {len(index)} values")
        first, second, rows = index, [index[i - 1]], [[value] for value in values[0]]
    else:
        first, second, rows = liberty.grid(group, where)
    if tuple(first) != SLEWS_NS or (kind.family != "pulse" and tuple(second) != SLEWS_NS):
        raise CheckError(f"{where}: index {first}, {second} is not {SLEWS_NS}")
    return rows[i - 1][j - 1] * 1e-9


def agrees(needed, table):
    """Whether the Liberty's figure lies within 5 % of the needed figure or within 2 ps of it."""
    for value in (needed, table):
        if not isinstance(value, float) or not math.isfinite(value):
            raise CheckError(f"not a finite figure: {value!r}")
    return abs(table - needed) <= max(SHARE * abs(needed), FLOOR_S)


def slews_of(kind, i, j):
    """(moving pin's slew, fixed pin's slew) of point (i, j): index_1 is the constrained pin's."""
    moving = SLEWS_NS[i - 1]
    return (moving, moving) if kind.family == "pulse" else (moving, SLEWS_NS[j - 1])


def point(kind, corner_name, i, j, lib=None, netlist=NETLIST, folder=None, config=CONFIG):
    """(needed, Liberty, agrees, runs) of one point."""
    found = corners.read(config, ROOT)
    if corner_name not in found:
        raise CheckError(f"{config}: no corner {corner_name}")
    corner = found[corner_name]
    waveform = corners.waveform(config, ROOT)
    lib = lib or ROOT / "cells" / CELL / f"{CELL}__{corner_name}.lib"
    folder = Path(folder or RUN / corner_name / f"{kind.name}_{i}_{j}")
    if not Path(netlist).is_file():
        raise CheckError(f"no extracted netlist {netlist}")
    table = table_value(lib, kind, i, j)
    needed, _, runs = search(kind, corner, waveform, slews_of(kind, i, j), netlist, ports_of(netlist), folder)
    return needed, table, agrees(needed, table), runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="re-simulate ma_dfrls_1's constraint tables after a clocked "
                                     "write, by bisection to 1 ps, against its Liberty")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--kind", action="append", choices=sorted(BY_NAME))
    parser.add_argument("--lib-dir", default=str(ROOT / "cells" / CELL))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    kinds = [BY_NAME[name] for name in args.kind] if args.kind else list(KINDS)
    jobs = []
    for corner_name in args.corner:
        for kind in kinds:
            columns = 1 if kind.family == "pulse" else len(SLEWS_NS)
            for i in range(1, len(SLEWS_NS) + 1):
                for j in range(1, columns + 1):
                    jobs.append((corner_name, kind, i, j))

    def one(job):
        corner_name, kind, i, j = job
        lib = Path(args.lib_dir) / f"{CELL}__{corner_name}.lib"
        folder = Path(args.run) / corner_name / f"{kind.name}_{i}_{j}"
        return job, point(kind, corner_name, i, j, lib, args.netlist, folder)

    misses = 0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for (corner_name, kind, i, j), (needed, table, ok, runs) in pool.map(one, jobs):
            misses += not ok
            print(f"{corner_name} {kind.name} ({i}, {j}): needed {needed * 1e9:.4f} ns, Liberty "
                  f"{table * 1e9:.4f} ns, {(table - needed) * 1e12:+.1f} ps, {runs} runs: "
                  f"{'agrees' if ok else 'MISS'}", flush=True)
    print(f"{'PASS' if not misses else 'FAIL'}: flop cross-check: {len(jobs) - misses} of {len(jobs)} points "
          "within 5 % or 2 ps")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, corners.CornerError) as error:
        print(f"flop cross-check: {error}", file=sys.stderr)
        sys.exit(1)
