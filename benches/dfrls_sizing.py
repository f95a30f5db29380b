"""ma_dfrls_1 schematic sizing"""

import argparse
import itertools
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import cdl, spice  # noqa: E402
import lsdvf4_sizing as converter  # noqa: E402

CELL = "ma_dfrls_1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
RUN = ROOT / "build" / "dfrls_margins" / "sizing"
PORTS = ["Q", "D", "CLK", "RESET_B", "VDD", "VDDH", "VSS"]

# the margins bench's slow-NMOS combinations at VDD 1.08 V
PROCESSES = ("ss", "sf")
TEMPERATURES = (-40, 125)
VDDS = (1.08,)
VDDHS = (3.0, 3.6)

# input edges (time, pin, level after)
EDGE_TIME = 100e-12
START = {"D": 0, "CLK": 0, "RESET_B": 0}
EVENTS = (
    (4e-9, "RESET_B", 1), (8e-9, "D", 1),
    (16e-9, "CLK", 1), (40e-9, "CLK", 0), (48e-9, "D", 0),
    (64e-9, "CLK", 1), (88e-9, "CLK", 0), (96e-9, "D", 1),
    (112e-9, "CLK", 1), (124e-9, "RESET_B", 0), (148e-9, "CLK", 0), (152e-9, "RESET_B", 1),
    (160e-9, "CLK", 1), (184e-9, "CLK", 0), (192e-9, "RESET_B", 0),
)
STOP = 216e-9

# judged edges of Q (name, input edge, Q after, kind, static window)
JUDGED = (
    ("write1_first", 16e-9, 1, "rise", True),
    ("write0", 64e-9, 0, "fall", True),
    ("write1_second", 112e-9, 1, "rise", False),
    ("reset_clk_high", 124e-9, 0, "reset", True),
    ("write1_third", 160e-9, 1, "rise", True),
    ("reset_clk_low", 192e-9, 0, "reset", True),
)
KINDS = ("rise", "fall", "reset")
DEADLINE = 10e-9
LEVEL_SHARE = 0.1
STATIC_DELAY = 20e-9
STATIC_WINDOW = 1e-9
STATIC_LIMIT = 0.01
LOAD = 10e-15

# thick-oxide inverter of the contention and margins benches, (W, L) in um
REFERENCE = ((1.80, 0.45), (2.80, 0.40))

# fights and their adverse shifts
FIGHTS = {
    "write1": {"MW1C": "weak", "MW1D": "weak", "MPSB": "strong"},
    "write0": {"MW0C": "weak", "MW0D": "weak", "MPS": "strong"},
    "reset": {"MRS": "weak", "MPS": "strong"},
}
SIGMAS = 3.0

# ladder of sizes, weakest first
STACKS = ("MW1C", "MW1D", "MW0C", "MW0D")


def sizes(stack, reset, mps, mpsb):
    found = {name: (stack, 0.45) for name in STACKS}
    found.update(MRS=(reset, 0.45), MPS=(0.30, mps), MPSB=(0.30, mpsb))
    return found


LADDER = (
    sizes(1.50, 1.00, 0.75, 0.50),
    sizes(2.20, 1.50, 1.00, 0.75),
    sizes(3.00, 2.00, 1.50, 1.00),
    sizes(3.60, 2.50, 2.00, 1.50),
)
CHOSEN_STEP = 2
UNDERSIZED = {**LADDER[CHOSEN_STEP], **{name: (3.60, 0.45) for name in STACKS}, "MPSB": (0.30, 0.80)}
REQUIRED = set(LADDER[0]) | {"MNS", "MNSB", "MNQ", "MPQ"}
PARAMETERS = {"w", "l", "ng"}


class JudgeError(RuntimeError):
    pass


def combinations():
    return list(itertools.product(PROCESSES, TEMPERATURES, VDDS, VDDHS))


# schematic
def read_cdl(path=None, cell=CELL, ports=PORTS, required=REQUIRED):
    """The devices of cell from its CDL, whose ports must be those of the deck's instance."""
    path = Path(path or CDL)
    try:
        subckt = cdl.read(path, cell)
        cdl.check_pininfo(subckt, path)
    except cdl.CdlError as error:
        raise JudgeError(str(error)) from None
    if subckt.ports != list(ports):
        raise JudgeError(f"{path}: .SUBCKT {cell} has the ports {' '.join(subckt.ports)}, "
                         f"the sizing deck connects {' '.join(ports)}")
    devices = {}
    for device in subckt.devices:
        where = f"{path}:{device.line}: device {device.name}"
        if device.model not in converter.MISMATCH_FILES:
            raise JudgeError(f"{where} is a {device.model}, not one of the kit's MOS devices")
        extra = sorted(set(device.params) - PARAMETERS)
        if extra or device.params.get("ng", 1) != 1:
            raise JudgeError(f"{where} has the parameters {', '.join(extra) or 'ng'}; the deck takes w, l and ng=1 only")
        devices[device.name] = {
            "nets": device.nets, "model": device.model,
            "w": round(device.params["w"] * 1e6, 4), "l": round(device.params["l"] * 1e6, 4),
        }
    absent = sorted(set(required) - set(devices))
    if absent:
        raise JudgeError(f"{path}: no device {', '.join(absent)}, which the sizing deck sizes or measures")
    return devices


def resize(devices, sized):
    found = {name: dict(device) for name, device in devices.items()}
    for name, (width, gate_length) in sized.items():
        found[name]["w"] = width
        found[name]["l"] = gate_length
    return found


def check_chosen(devices, path=None):
    for name, (width, gate_length) in LADDER[CHOSEN_STEP].items():
        drawn = (devices[name]["w"], devices[name]["l"])
        if drawn != (width, gate_length):
            raise JudgeError(f"{path or CDL}: {name} is {drawn[0]:.2f}/{drawn[1]:.2f} um, ladder step {CHOSEN_STEP} "
                             f"has {width:.2f}/{gate_length:.2f} um, so the chosen step is not the schematic")


def gate_offsets(devices, fight, sigmas=SIGMAS):
    """Gate offsets in volts that move each device of one fight the adverse way."""
    return converter.gate_offsets(devices, fight, sigmas, FIGHTS)


def subckt(devices, offsets=None):
    return converter.subckt(devices, offsets, CELL, PORTS)


# deck
def input_source(pin, vdd, start=START, events=EVENTS):
    level = start[pin]
    points = [(0.0, level * vdd)]
    for time, name, after in events:
        if name == pin:
            points += [(time, level * vdd), (time + EDGE_TIME, after * vdd)]
            level = after
    return f"V{pin.lower()} {pin.lower()} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def static_windows(judged=JUDGED):
    return [(name, time + STATIC_DELAY) for name, time, _, _, static in judged if static]


def measure_names(judged=JUDGED):
    return ["i_ref"] + [f"i_{name}" for name, _ in static_windows(judged)]


def cell_deck(cell_text, combo, title, instance=None, start=START, events=EVENTS, stop=STOP, judged=JUDGED,
              measures=(), probes=("v(q)",)):
    """The sizing transient of a flop subcircuit, with the reference inverter beside it.

    instance holds the lines that place and load the cell (ma_dfrls_1 by default),
    start and events drive its inputs, measures follow those of the static windows,
    and probes are the waveforms written to wave.txt."""
    process, temperature, vdd, vddh = combo
    instance = instance or f"Xdut q d clk reset_b vdd vddh vss {CELL}\nCload q 0 {LOAD}"
    first = static_windows(judged)[0][1]
    lines = [f"meas tran i_ref avg i(Vvref) from={first:.6g} to={first + STATIC_WINDOW:.6g}"]
    lines += [f"meas tran i_{name} avg i(Vvddh) from={begin:.6g} to={begin + STATIC_WINDOW:.6g}"
              for name, begin in static_windows(judged)]
    sources = "\n".join(input_source(pin, vdd, start, events) for pin in start)
    measured = "\n".join(lines + list(measures))
    return f"""* {title}, {process} {temperature} C VDD {vdd} V VDDH {vddh} V
.lib cornerMOSlv.lib mos_{process}
.lib cornerMOShv.lib mos_{process}
.temp {temperature}

{cell_text}

* supplies and inputs
Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
{sources}
{instance}

* thick-oxide inverter with its input held high
Vvref vref 0 {vddh}
Xrefn yref vdd 0 0 sg13_hv_nmos w={REFERENCE[0][0]:.3f}u l={REFERENCE[0][1]:.3f}u ng=1
Xrefp yref vdd vref vref sg13_hv_pmos w={REFERENCE[1][0]:.3f}u l={REFERENCE[1][1]:.3f}u ng=1

.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6g} 0 20p
{measured}
wrdata wave.txt {' '.join(probes)}
.endc
.end
"""


# judgement
def read_wave(path):
    try:
        times, q = spice.read_wrdata(path, "time", ["v(q)"])
    except spice.SpiceError as error:
        raise JudgeError(str(error)) from None
    return times, q


def delay(times, values, trigger, end, vddh, rising):
    """From the input's 50 % point to Q within 10 % of its new rail, or None if Q gets there only after end."""
    level = (1 - LEVEL_SHARE) * vddh if rising else LEVEL_SHARE * vddh
    found = converter.crossing(times, values, trigger, level, rising)
    return None if found is None or found > end else found - trigger


def in_time(value, deadline=DEADLINE):
    return value is not None and value <= deadline


def judge(measured, times, values, vddh, judged=JUDGED, stop=STOP):
    """Verdict of one run: every judged edge of Q in time, Q held after it, and no static current."""
    missing = set(measure_names(judged)) - set(measured)
    if missing:
        raise JudgeError(f"measurement missing: {', '.join(sorted(missing))}")
    if len(times) != len(values) or len(times) < 2:
        raise JudgeError("waveform times and values do not match")
    if not all(map(math.isfinite, [*times, *values, *measured.values()])):
        raise JudgeError("a value of the run is not finite")
    if times[-1] < stop * (1 - 1e-6):
        raise JudgeError(f"the waveform ends at {times[-1] * 1e9:.2f} ns, before {stop * 1e9:.0f} ns")

    # time each edge only from the level that Q must hold before it
    notes, delays = [], {}
    held = [(0, 0.0)]
    for k, (name, time, after, _, _) in enumerate(judged):
        level, since = held[-1]
        end = judged[k + 1][1] if k + 1 < len(judged) else times[-1]
        before = converter.value_at(times, values, time)
        if (before <= LEVEL_SHARE * vddh) if after else (before >= (1 - LEVEL_SHARE) * vddh):
            delays[name] = delay(times, values, time + EDGE_TIME / 2, end, vddh, bool(after))
        else:
            delays[name] = None
            notes.append(f"Q {'not low' if after else 'not high'} before {name} ({before:.2f} V)")
        if delays[name] is not None:
            held.append((after, time + EDGE_TIME / 2 + delays[name]))
        else:
            notes.append(f"Q does not reach its {'high' if after else 'low'} level between {name} and the next edge")
            held.append((None, end))
        # Q holds each level from its crossing to the next judged edge
        if level is not None:
            left = converter.leaves(times, values, since, time, (1 - LEVEL_SHARE if level else LEVEL_SHARE) * vddh,
                                    bool(level))
            if left is not None:
                notes.append(f"Q leaves its {'high' if level else 'low'} level at {left[0] * 1e9:.2f} ns "
                             f"({left[1]:.2f} V)")
    level, since = held[-1]
    if level is not None:
        left = converter.leaves(times, values, since, times[-1], (1 - LEVEL_SHARE if level else LEVEL_SHARE) * vddh,
                                bool(level))
        if left is not None:
            notes.append(f"Q leaves its {'high' if level else 'low'} level at {left[0] * 1e9:.2f} ns ({left[1]:.2f} V)")

    # static current of the cell over the reference inverter's
    if abs(measured["i_ref"]) <= 0:
        raise JudgeError("reference inverter draws no current")
    shares = {name: abs(measured[f"i_{name}"]) / abs(measured["i_ref"]) for name, _ in static_windows(judged)}
    share = max(shares.values())

    late = {name: value for name, value in delays.items() if value is not None and not in_time(value)}
    notes += [f"{name} late ({value * 1e9:.2f} ns)" for name, value in late.items()]
    worst = {}
    for kind in KINDS:
        own = [delays[name] for name, _, _, judged_kind, _ in judged if judged_kind == kind]
        worst[kind] = None if None in own else max(own)
    passed = not notes and share < STATIC_LIMIT
    return {**worst, "share": share, "passed": passed, "notes": notes, "delays": delays, "shares": shares}


def worst(results, key):
    """The result with the greatest key, where None is worst; the first of equal ones."""
    return converter.worst(results, key)


def delay_text(value):
    if value is None:
        return "never"
    return f"{value * 1e9:.2f}" + ("" if in_time(value) else " late")


def describe(result):
    process, temperature, vdd, vddh = result["combo"]
    verdict = "pass" if result["passed"] else "FAIL"
    return (f"{result['case']:<18} {process} {temperature:>4} C {vdd:.2f} V {vddh:.1f} V  "
            f"rise {delay_text(result['rise']):>10} ns  fall {delay_text(result['fall']):>10} ns  "
            f"reset {delay_text(result['reset']):>10} ns  static {result['share'] * 100:8.4f} %  {verdict}"
            + "".join(f", {note}" for note in result.get("notes", [])))


# runs
def simulate(folder, cell_text, combo, title):
    """One run of the transient on a subcircuit text, judged."""
    process, temperature, vdd, vddh = combo
    run = Path(folder) / f"{process}_{temperature}C_{vdd}V_{vddh}V"
    (run / "wave.txt").unlink(missing_ok=True)
    measured = spice.run(cell_deck(cell_text, combo, title), run, measure_names(), deck_name="dfrls.cir",
                         timeout=600)
    times, values = read_wave(run / "wave.txt")
    result = judge(measured, times, values, vddh)
    result["combo"] = list(combo)
    return result


def run_case(name, fight, devices, combo, sigmas):
    offsets = gate_offsets(devices, fight, sigmas)
    result = simulate(RUN / name / fight, subckt(devices, offsets), combo, f"{CELL} sizing {name}, {fight} fight")
    result.update(case=f"{name}/{fight}", step=name, fight=fight)
    return result


def cases(devices):
    table = {f"step{k}": resize(devices, sized) for k, sized in enumerate(LADDER)}
    table["undersized"] = resize(devices, UNDERSIZED)
    return table


def summary(results, names):
    """Per case: failing combinations, slowest edge of each kind and largest static share."""
    rows = []
    for name in names:
        own = [result for result in results if result["step"] == name]
        if not own:
            raise JudgeError(f"no results of {name}")
        combos = {}
        for result in own:
            combos.setdefault(tuple(result["combo"]), []).append(result["passed"])
        failing = sorted((combo for combo, verdicts in combos.items() if not all(verdicts)),
                         key=lambda combo: (PROCESSES.index(combo[0]),) + combo[1:])
        row = {"case": name, "failures": len(failing), "combinations": len(combos), "failing": failing,
               "share": worst(own, "share")["share"]}
        for kind in KINDS:
            slow = worst(own, kind)
            row[kind] = (slow[kind], slow["combo"], slow["fight"])
        rows.append(row)
    return rows


def size_text(devices):
    return tuple(f"{devices[name]['w']:.2f}/{devices[name]['l']:.2f}" for name in ("MW1C", "MRS", "MPS", "MPSB"))


def table_rst(rows, sized):
    header = ["case", "stacks", "MRS", "MPS", "MPSB", "failures", "rise (ns)", "fall (ns)", "reset (ns)",
              "static (%)"]
    lines = []
    for row in rows:
        found = [row["case"], *size_text(sized[row["case"]]), f"{row['failures']} of {row['combinations']}"]
        found += [delay_text(row[kind][0]) for kind in KINDS]
        found.append(f"{row['share'] * 100:.4f}")
        lines.append(found)
    widths = [max(len(line[i]) for line in [header] + lines) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    text += [" ".join(c.ljust(w) for c, w in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text)


def sweep(args):
    devices = read_cdl()
    check_chosen(devices)
    sized = cases(devices)
    names = args.case or list(sized)
    unknown = [name for name in names if name not in sized]
    if unknown:
        raise JudgeError(f"unknown case {', '.join(unknown)}; the cases are {', '.join(sized)}")
    combos = combinations()
    for name in names:
        for fight in FIGHTS:
            shifts = gate_offsets(sized[name], fight, args.sigmas)
            print(f"{name} {fight} fight, {args.sigmas:g} sigma: " + ", ".join(
                f"{device} {shift * 1e3:.1f} mV" for device, shift in shifts.items()), flush=True)
    jobs = [(name, fight, sized[name], combo, args.sigmas) for name in names for fight in FIGHTS for combo in combos]

    # run the ladder
    print(f"running {len(jobs)} decks in {RUN}, {args.jobs} at a time", flush=True)
    results = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for result in pool.map(lambda job: run_case(*job), jobs):
            print(describe(result), flush=True)
            results.append(result)

    # summarise each case
    rows = summary(results, names)
    for row in rows:
        slow = ", ".join(f"slowest {kind} {delay_text(row[kind][0])} ns at {row[kind][1]} ({row[kind][2]})"
                         for kind in KINDS)
        print(f"{row['case']}: {row['failures']} of {row['combinations']} combinations fail "
              f"{[list(combo) for combo in row['failing']]}, {slow}, largest static share "
              f"{row['share'] * 100:.4f} %", flush=True)
    table = table_rst(rows, sized)
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / "table.rst").write_text(table + "\n")
    (RUN / "results.json").write_text(json.dumps(results, indent=1))
    print(table, flush=True)
    print(f"results in {RUN / 'results.json'}", flush=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="case to run (default all)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--sigmas", type=float, default=SIGMAS, help="adverse threshold shift in sigma")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        print("FAIL --jobs must be 1 or 2, the project's limit of cores for simulation", flush=True)
        return 1
    try:
        sweep(args)
    except (JudgeError, converter.JudgeError, spice.SpiceError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
