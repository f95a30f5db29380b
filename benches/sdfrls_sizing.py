"""ma_sdfrls_1 down-shifter sizing"""

import argparse
import itertools
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import spice  # noqa: E402
from malift.char import liberty  # noqa: E402
import dfrls_sizing as flop  # noqa: E402
import lsdvf4_sizing as converter  # noqa: E402

CELL = "ma_sdfrls_1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
RUN = ROOT / "build" / "sdfrls_circuit" / "sizing"
PORTS = ["Q", "SO", "D", "SCD", "SCE", "CLK", "RESET_B", "VDD", "VDDH", "VSS"]

# the margins bench's slow-NMOS combinations
PROCESSES = ("ss", "sf")
TEMPERATURES = (-40, 125)
VDDS = (1.08, 1.32)
VDDHS = (3.0, 3.6)

# input edges (time, pin, level after), D and SCD apart at every active CLK edge
START = {"D": 0, "SCD": 1, "SCE": 0, "CLK": 0, "RESET_B": 0}
EVENTS = (
    (4e-9, "RESET_B", 1), (8e-9, "D", 1), (8e-9, "SCD", 0),
    (16e-9, "CLK", 1), (40e-9, "CLK", 0), (48e-9, "D", 0), (48e-9, "SCD", 1),
    (64e-9, "CLK", 1), (88e-9, "CLK", 0), (92e-9, "SCE", 1),
    (112e-9, "CLK", 1), (136e-9, "CLK", 0), (144e-9, "D", 1), (144e-9, "SCD", 0),
    (160e-9, "CLK", 1), (184e-9, "CLK", 0), (188e-9, "SCE", 0),
    (208e-9, "CLK", 1), (220e-9, "RESET_B", 0),
)
STOP = 244e-9

# judged edges of Q (name, input edge, Q after, kind, static window)
JUDGED = (
    ("data_rise", 16e-9, 1, "rise", True),
    ("data_fall", 64e-9, 0, "fall", True),
    ("scan_rise", 112e-9, 1, "rise", True),
    ("scan_fall", 160e-9, 0, "fall", True),
    ("data_rise_again", 208e-9, 1, "rise", False),
    ("reset", 220e-9, 0, "reset", True),
)
SO_KINDS = ("rise", "fall")
DEADLINE = flop.DEADLINE
LEVEL_SHARE = flop.LEVEL_SHARE
STATIC_LIMIT = flop.STATIC_LIMIT

# SO's load is the SCD pin of the kit's scan flop, read from its Liberty
KIT_LIBRARY = ("libs.ref", "sg13g2_stdcell", "lib")
KIT_CELL = "sg13g2_sdfrbp_1"
KIT_PIN = "SCD"
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")

# down-shifter fights and their adverse shifts
FIGHTS = {
    "so_rise": {"MNLB": "weak", "MPLB": "strong", "MNK": "strong"},
    "so_fall": {"MNL": "weak", "MPL": "strong", "MNKB": "strong"},
}
SIGMAS = 3.0

# ladder of sizes, weakest pull-down first
PULL_DOWNS = ("MNL", "MNLB")
PULL_UPS = ("MPL", "MPLB")


def sizes(pull_down, pull_up):
    found = {name: pull_down for name in PULL_DOWNS}
    found.update({name: pull_up for name in PULL_UPS})
    return found


LADDER = (
    sizes((0.30, 0.45), (0.84, 0.13)),
    sizes((0.30, 0.45), (0.50, 0.13)),
    sizes((0.42, 0.45), (0.30, 0.13)),
    sizes((0.84, 0.45), (0.30, 0.25)),
)
CHOSEN_STEP = 2
KEEPERS = ("MNK", "MNKB")
SHIFTER = set(PULL_DOWNS) | set(PULL_UPS) | set(KEEPERS) | {"MNSO", "MPSO"}
MUX = {"MNSE", "MPSE", "MNM1", "MNM2", "MNM3", "MNM4", "MPM1", "MPM2", "MPM3", "MPM4", "MNDM", "MPDM"}
REQUIRED = flop.REQUIRED | SHIFTER | MUX


class JudgeError(RuntimeError):
    pass


def combinations():
    return list(itertools.product(PROCESSES, TEMPERATURES, VDDS, VDDHS))


# schematic
def read_cdl(path=None):
    """The cell's devices from its CDL, whose ports must be those of the deck's instance."""
    try:
        return flop.read_cdl(path or CDL, CELL, PORTS, REQUIRED)
    except flop.JudgeError as error:
        raise JudgeError(str(error)) from None


def check_flop(devices, flop_devices, path=None):
    """Every device of ma_dfrls_1 is in the cell with its own model and size."""
    for name, device in flop_devices.items():
        if name not in devices:
            raise JudgeError(f"{path or CDL}: no device {name}, which {flop.CELL} has")
        own = devices[name]
        if (own["model"], own["w"], own["l"]) != (device["model"], device["w"], device["l"]):
            raise JudgeError(f"{path or CDL}: {name} is a {own['model']} of {own['w']:.2f}/{own['l']:.2f} um, "
                             f"{flop.CELL} has a {device['model']} of {device['w']:.2f}/{device['l']:.2f} um")


def check_chosen(devices, path=None):
    for name, (width, gate_length) in LADDER[CHOSEN_STEP].items():
        drawn = (devices[name]["w"], devices[name]["l"])
        if drawn != (width, gate_length):
            raise JudgeError(f"{path or CDL}: {name} is {drawn[0]:.2f}/{drawn[1]:.2f} um, ladder step {CHOSEN_STEP} "
                             f"has {width:.2f}/{gate_length:.2f} um, so the chosen step is not the schematic")


def gate_offsets(devices, fight, sigmas=SIGMAS):
    """Gate offsets in volts that move each device of one fight the adverse way."""
    try:
        return converter.gate_offsets(devices, fight, sigmas, FIGHTS)
    except converter.JudgeError as error:
        raise JudgeError(str(error)) from None


def subckt(devices, offsets=None):
    return converter.subckt(devices, offsets, CELL, PORTS)


# load of SO
def kit_libraries(vdds=VDDS):
    """The kit's standard-cell Liberty file at each VDD of the study."""
    folder = spice.kit().joinpath(*KIT_LIBRARY)
    found = []
    for vdd in vdds:
        tag = f"{vdd:.2f}".replace(".", "p") + "V"
        paths = sorted(folder.glob(f"sg13g2_stdcell_*_{tag}_*.lib"))
        if len(paths) != 1:
            raise JudgeError(f"{folder}: {len(paths)} Liberty files at {tag}, not one")
        found.append((vdd, paths[0]))
    return found


def pin_capacitance(path, vdd, cell=KIT_CELL, pin=KIT_PIN):
    """The greatest input capacitance of cell's pin in one Liberty file, in farads."""
    path = Path(path)
    try:
        top = liberty.parse(path.read_text(), str(path))
    except OSError as error:
        raise JudgeError(f"{path}: {error.strerror or error}") from None
    except liberty.LibertyError as error:
        raise JudgeError(str(error)) from None
    units = [[word.strip().lower() for word in args] for args in top.complex.get("capacitive_load_unit", [])]
    if units != [["1", "pf"]]:
        raise JudgeError(f"{path}: capacitive_load_unit is {units}, not [['1', 'pf']]")
    try:
        nominal = liberty.numbers(top.attributes.get("nom_voltage", ""), f"{path}: nom_voltage")
        group = top.one("cell", cell).one("pin", pin)
    except liberty.LibertyError as error:
        raise JudgeError(f"{path}: {error}") from None
    if len(nominal) != 1 or abs(nominal[0] - vdd) > 1e-6:
        raise JudgeError(f"{path}: nom_voltage is {nominal}, not {vdd} V")

    # every figure of the pin, each range by its upper end
    values = []
    for key in CAPACITANCES:
        if key not in group.attributes:
            raise JudgeError(f"{path}: pin {pin} of {cell} has no {key}")
        values.append((key, group.attributes[key]))
    for key in RANGES:
        given = group.complex.get(key, [])
        if len(given) != 1 or len(given[0]) != 2:
            raise JudgeError(f"{path}: pin {pin} of {cell} has {key} {given}, not one pair")
        values.append((key, given[0][1]))
    found = []
    for key, text in values:
        try:
            number = liberty.numbers(text, f"{path}: {cell} {pin} {key}")
        except liberty.LibertyError as error:
            raise JudgeError(str(error)) from None
        if len(number) != 1 or not number[0] > 0:
            raise JudgeError(f"{path}: {cell} {pin} {key} is {text!r}, not one positive number")
        found.append(number[0] * 1e-12)
    return max(found)


def so_load(libraries=None):
    """The greatest SCD capacitance over the kit's Liberty files of the study's VDDs, and its file."""
    libraries = kit_libraries() if libraries is None else libraries
    if not libraries:
        raise JudgeError("no Liberty file to read SO's load from")
    loads = [(pin_capacitance(path, vdd), path) for vdd, path in libraries]
    return max(loads, key=lambda load: load[0])


# deck
def vdd_names(judged=JUDGED):
    return [f"idd_{name}" for name, _ in flop.static_windows(judged)]


def peak_names():
    return ["sl_max", "sl_min", "slb_max", "slb_min"]


def cell_deck(cell_text, combo, title, load):
    """The sizing transient of a ma_sdfrls_1 subcircuit, Q and SO loaded."""
    instance = (f"Xdut q so d scd sce clk reset_b vdd vddh vss {CELL}\n"
                f"Cload q 0 {flop.LOAD}\nCso so 0 {load:.6g}")
    measures = [f"meas tran idd_{name} avg i(Vvdd) from={begin:.6g} to={begin + flop.STATIC_WINDOW:.6g}"
                for name, begin in flop.static_windows(JUDGED)]
    measures += [f"meas tran {node}_{kind} {kind} v(xdut.{node}) from=1n to={STOP:.6g}"
                 for node in ("sl", "slb") for kind in ("max", "min")]
    return flop.cell_deck(cell_text, combo, title, instance=instance, start=START, events=EVENTS, stop=STOP,
                          judged=JUDGED, measures=measures, probes=("v(q)", "v(so)"))


# judgement
def read_wave(path):
    try:
        times, q, so = spice.read_wrdata(path, "time", ["v(q)", "v(so)"])
    except spice.SpiceError as error:
        raise JudgeError(str(error)) from None
    return times, q, so


def judge_so(times, q, so, vdd, vddh, judged=JUDGED):
    """SO's delay after each judged edge of Q, from Q's 50 % point to SO within 10 % of its new rail.

    SO must be at its old level at the input edge, reach its new one before the
    next judged edge and hold it until then."""
    notes, delays = [], {}
    held = [(0, 0.0)]
    for k, (name, edge, after, _, _) in enumerate(judged):
        level, since = held[-1]
        end = judged[k + 1][1] if k + 1 < len(judged) else times[-1]
        trigger = edge + flop.EDGE_TIME / 2
        target = (1 - LEVEL_SHARE) * vdd if after else LEVEL_SHARE * vdd
        before = converter.value_at(times, so, edge)
        half = converter.crossing(times, q, trigger, vddh / 2, bool(after))
        delays[name] = None
        if (before > LEVEL_SHARE * vdd) if after else (before < (1 - LEVEL_SHARE) * vdd):
            notes.append(f"SO {'not low' if after else 'not high'} before {name} ({before:.2f} V)")
        elif half is None or half > end:
            notes.append(f"Q does not pass its 50 % point between {name} and the next edge, so SO is not timed")
        else:
            crossed = converter.crossing(times, so, trigger, target, bool(after))
            if crossed is not None and crossed <= end:
                delays[name] = crossed - half
        if delays[name] is None:
            notes.append(f"SO does not reach its {'high' if after else 'low'} level between {name} and the next edge")
            held.append((None, end))
        else:
            held.append((after, half + delays[name]))
            if delays[name] > DEADLINE:
                notes.append(f"SO late after {name} ({delays[name] * 1e9:.2f} ns)")

        # SO holds each level from its crossing to the next judged edge
        if level is not None:
            left = converter.leaves(times, so, since, edge, (1 - LEVEL_SHARE if level else LEVEL_SHARE) * vdd,
                                    bool(level))
            if left is not None:
                notes.append(f"SO leaves its {'high' if level else 'low'} level at {left[0] * 1e9:.2f} ns "
                             f"({left[1]:.2f} V)")
    level, since = held[-1]
    if level is not None:
        left = converter.leaves(times, so, since, times[-1], (1 - LEVEL_SHARE if level else LEVEL_SHARE) * vdd,
                                bool(level))
        if left is not None:
            notes.append(f"SO leaves its {'high' if level else 'low'} level at {left[0] * 1e9:.2f} ns "
                         f"({left[1]:.2f} V)")

    worst = {}
    for kind in SO_KINDS:
        own = [delays[name] for name, _, after, _, _ in judged if bool(after) == (kind == "rise")]
        worst[kind] = None if None in own else max(own)
    return worst, delays, notes


def judge(measured, times, q, so, vdd, vddh):
    """Verdict of one run: Q as the ma_dfrls_1 study judges it, SO after each edge of Q, no static current."""
    missing = set(vdd_names() + peak_names()) - set(measured)
    if missing:
        raise JudgeError(f"measurement missing: {', '.join(sorted(missing))}")
    if not (len(times) == len(q) == len(so)) or len(times) < 2:
        raise JudgeError("waveform times and values do not match")
    if not all(map(math.isfinite, [*so, *measured.values()])):
        raise JudgeError("a value of the run is not finite")
    try:
        found = flop.judge(measured, times, q, vddh, JUDGED, STOP)
        worst, delays, notes = judge_so(times, q, so, vdd, vddh)
    except (flop.JudgeError, converter.JudgeError) as error:
        raise JudgeError(str(error)) from None

    # static VDD current of the cell over the reference inverter's VDDH current
    vdd_shares = {name: abs(measured[f"idd_{name}"]) / abs(measured["i_ref"])
                  for name, _ in flop.static_windows(JUDGED)}
    vdd_share = max(vdd_shares.values())
    excursion = max(measured["sl_max"] - vdd, measured["slb_max"] - vdd, -measured["sl_min"], -measured["slb_min"])
    passed = found["passed"] and not notes and vdd_share < STATIC_LIMIT
    return {
        "q_rise": found["rise"], "q_fall": found["fall"], "q_reset": found["reset"], "share": found["share"],
        "so_rise": worst["rise"], "so_fall": worst["fall"], "vdd_share": vdd_share, "excursion": excursion,
        "passed": passed, "notes": [f"Q: {note}" for note in found["notes"]] + notes,
        "q_delays": found["delays"], "so_delays": delays, "shares": found["shares"], "vdd_shares": vdd_shares,
    }


def worst(results, key):
    """The result with the greatest key, where None is worst; the first of equal ones."""
    try:
        return converter.worst(results, key)
    except converter.JudgeError as error:
        raise JudgeError(str(error)) from None


def delay_text(value):
    if value is None:
        return "never"
    return f"{value * 1e9:.2f}" + ("" if value <= DEADLINE else " late")


def describe(result):
    process, temperature, vdd, vddh = result["combo"]
    verdict = "pass" if result["passed"] else "FAIL"
    return (f"{result['case']:<18} {process} {temperature:>4} C {vdd:.2f} V {vddh:.1f} V  "
            f"SO rise {delay_text(result['so_rise']):>8} ns  fall {delay_text(result['so_fall']):>8} ns  "
            f"Q rise {flop.delay_text(result['q_rise']):>8} ns  fall {flop.delay_text(result['q_fall']):>8} ns  "
            f"VDD {result['vdd_share'] * 100:7.4f} %  VDDH {result['share'] * 100:7.4f} %  "
            f"excursion {result['excursion']:6.3f} V  {verdict}"
            + "".join(f", {note}" for note in result.get("notes", [])))


# runs
def simulate(folder, cell_text, combo, title, load):
    """One run of the transient on a subcircuit text, judged."""
    process, temperature, vdd, vddh = combo
    run = Path(folder) / f"{process}_{temperature}C_{vdd}V_{vddh}V"
    (run / "wave.txt").unlink(missing_ok=True)
    names = flop.measure_names(JUDGED) + vdd_names() + peak_names()
    measured = spice.run(cell_deck(cell_text, combo, title, load), run, names, deck_name="sdfrls.cir", timeout=600)
    result = judge(measured, *read_wave(run / "wave.txt"), vdd, vddh)
    result["combo"] = list(combo)
    return result


def run_case(name, fight, devices, combo, sigmas, load):
    offsets = gate_offsets(devices, fight, sigmas)
    result = simulate(RUN / name / fight, subckt(devices, offsets), combo, f"{CELL} sizing {name}, {fight} fight",
                      load)
    result.update(case=f"{name}/{fight}", step=name, fight=fight)
    return result


def cases(devices):
    return {f"step{k}": flop.resize(devices, sized) for k, sized in enumerate(LADDER)}


def summary(results, names):
    """Per case: failing combinations, slowest edges and largest static shares and excursion."""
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
        row = {"case": name, "failures": len(failing), "combinations": len(combos), "failing": failing}
        for key in ("so_rise", "so_fall", "q_rise", "q_fall", "q_reset", "share", "vdd_share", "excursion"):
            slow = worst(own, key)
            row[key] = (slow[key], slow["combo"], slow["fight"])
        rows.append(row)
    return rows


def ladder_verdict(rows, chosen=CHOSEN_STEP):
    """Notes on the ladder: the chosen step passes every combination and the step below fails one."""
    by_name = {row["case"]: row for row in rows}
    notes = []
    for step, must_pass in ((chosen, True), (chosen - 1, False)):
        row = by_name.get(f"step{step}")
        if row is None:
            notes.append(f"step{step} was not run")
        elif must_pass and row["failures"]:
            notes.append(f"the chosen step{step} fails {row['failures']} of {row['combinations']} combinations")
        elif not must_pass and not row["failures"]:
            notes.append(f"step{step}, one below the chosen size, passes every combination")
    return notes


def size_text(devices):
    return tuple(f"{devices[name]['w']:.2f}/{devices[name]['l']:.2f}" for name in ("MNL", "MPL"))


def table_rst(rows, sized):
    header = ["case", "pull-downs", "pull-ups", "failures", "SO rise (ns)", "SO fall (ns)", "Q rise (ns)",
              "Q fall (ns)", "VDD static (%)", "VDDH static (%)", "excursion (V)"]
    lines = []
    for row in rows:
        found = [row["case"], *size_text(sized[row["case"]]), f"{row['failures']} of {row['combinations']}",
                 delay_text(row["so_rise"][0]), delay_text(row["so_fall"][0]),
                 flop.delay_text(row["q_rise"][0]), flop.delay_text(row["q_fall"][0]),
                 f"{row['vdd_share'][0] * 100:.4f}", f"{row['share'][0] * 100:.4f}", f"{row['excursion'][0]:.3f}"]
        lines.append(found)
    widths = [max(len(line[i]) for line in [header] + lines) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    text += [" ".join(c.ljust(w) for c, w in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text)


def sweep(args):
    began = time.monotonic()
    devices = read_cdl()
    check_flop(devices, flop.read_cdl())
    check_chosen(devices)
    load, source = so_load()
    print(f"SO load {load * 1e15:.3f} fF, the greatest {KIT_CELL} {KIT_PIN} capacitance, from {source}", flush=True)
    sized = cases(devices)
    names = args.case or list(sized)
    unknown = [name for name in names if name not in sized]
    if unknown:
        raise JudgeError(f"unknown case {', '.join(unknown)}; the cases are {', '.join(sized)}")
    for name in names:
        for fight in FIGHTS:
            shifts = gate_offsets(sized[name], fight, args.sigmas)
            print(f"{name} {fight} fight, {args.sigmas:g} sigma: " + ", ".join(
                f"{device} {shift * 1e3:.1f} mV" for device, shift in shifts.items()), flush=True)
    jobs = [(name, fight, sized[name], combo, args.sigmas, load)
            for name in names for fight in FIGHTS for combo in combinations()]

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
        slow = ", ".join(f"slowest {key} {delay_text(row[key][0])} ns at {row[key][1]} ({row[key][2]})"
                         for key in ("so_rise", "so_fall"))
        print(f"{row['case']}: {row['failures']} of {row['combinations']} combinations fail "
              f"{[list(combo) for combo in row['failing']]}, {slow}, largest VDD static share "
              f"{row['vdd_share'][0] * 100:.4f} %, largest excursion of sl or slb {row['excursion'][0]:.3f} V "
              f"at {row['excursion'][1]}", flush=True)
    table = table_rst(rows, sized)
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / "table.rst").write_text(table + "\n")
    (RUN / "results.json").write_text(json.dumps({"load": load, "load_source": str(source), "sigmas": args.sigmas,
                                                  "results": results}, indent=1))
    print(table, flush=True)
    print(f"results in {RUN / 'results.json'}, {time.monotonic() - began:.0f} s", flush=True)

    # judge the ladder on a full run
    if args.case:
        print("ladder not judged: the run names its cases", flush=True)
        return rows
    notes = ladder_verdict(rows)
    if notes:
        raise JudgeError("ladder: " + "; ".join(notes))
    print(f"ladder: step{CHOSEN_STEP} passes every combination and step{CHOSEN_STEP - 1} fails "
          f"{rows[CHOSEN_STEP - 1]['failures']}", flush=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="case to run (default all, which judges the ladder)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--sigmas", type=float, default=SIGMAS, help="adverse threshold shift in sigma")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        print("FAIL --jobs must be 1 or 2, the project's limit of cores for simulation", flush=True)
        return 1
    try:
        sweep(args)
    except (JudgeError, flop.JudgeError, converter.JudgeError, spice.SpiceError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
