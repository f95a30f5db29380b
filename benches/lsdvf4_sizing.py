"""ma_lsdvf4_1 schematic sizing"""

import argparse
import itertools
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift import cdl, spice  # noqa: E402

CDL = ROOT / "cells" / "ma_lsdvf4_1" / "ma_lsdvf4_1.cdl"
RUN = ROOT / "build" / "lsdvf4_sizing"

PROCESSES = ("ss", "sf", "tt", "fs", "ff")
TEMPERATURES = (-40, 125)
VDDS = (1.08, 1.32)
VDDHS = (3.0, 3.6)

EDGE_RISE = 2e-9
EDGE_FALL = 32e-9
EDGE_TIME = 100e-12
STOP = 54e-9
DEADLINE = 10e-9
STATIC_DELAY = 20e-9
STATIC_WINDOW = 1e-9
STATIC_LIMIT = 0.01
LOAD = 10e-15

# ladder of M1C width and M3 length, weakest first
LADDER = (
    {"M1C": (0.90, 0.45), "M3": (0.30, 0.40)},
    {"M1C": (1.80, 0.45), "M3": (0.30, 0.75)},
    {"M1C": (2.70, 0.45), "M3": (0.30, 1.50)},
    {"M1C": (3.60, 0.45), "M3": (0.30, 3.00)},
)
CHOSEN_STEP = 2
UNDERSIZED = {
    "M1": (1.00, 0.13), "M1C": (1.00, 0.45), "M2": (1.00, 0.13),
    "M2C": (1.00, 0.45), "M3": (0.50, 0.40),
}
REVIEW = {
    "M1": (1.80, 0.13), "M1C": (1.80, 0.45), "M2": (1.80, 0.13),
    "M2C": (1.80, 0.45), "M3": (0.30, 1.00),
}
FIGHTS = {
    "rise": {"M1": "weak", "M1C": "weak", "M3": "strong"},
    "fall": {"M2": "weak", "M2C": "weak", "M4": "strong"},
}
SIGMAS = (3.0, 6.0, 12.0)
MISMATCH_FILES = {
    "sg13_lv_nmos": "sg13g2_moslv_mismatch.lib",
    "sg13_lv_pmos": "sg13g2_moslv_mismatch.lib",
    "sg13_hv_nmos": "sg13g2_moshv_mismatch.lib",
    "sg13_hv_pmos": "sg13g2_moshv_mismatch.lib",
}
PORTS = ["X", "A", "VDD", "VDDH", "VSS"]
PARAMETERS = {"w", "l", "ng"}
REQUIRED = {"M1", "M1C", "M2", "M2C", "M3", "M4", "MN1", "MP1"}
FINGER_LIMIT = {"nmos": 0.90, "pmos": 1.40}


class JudgeError(RuntimeError):
    pass


def read_cdl(path=None):
    """The cell's devices from its CDL, whose ports must be those of the deck's instance."""
    path = path or CDL
    try:
        subckt = cdl.read(path, "ma_lsdvf4_1")
    except cdl.CdlError as error:
        raise JudgeError(str(error)) from None
    if subckt.ports != PORTS:
        raise JudgeError(f"{path}: .SUBCKT ma_lsdvf4_1 has the ports {' '.join(subckt.ports)}, "
                         f"the sizing deck connects {' '.join(PORTS)}")
    if not subckt.devices:
        raise JudgeError(f"{path}: no devices in ma_lsdvf4_1")
    devices = {}
    for device in subckt.devices:
        where = f"{path}:{device.line}: device {device.name}"
        if device.model not in MISMATCH_FILES:
            raise JudgeError(f"{where} is a {device.model}, not one of the kit's MOS devices")
        extra = sorted(set(device.params) - PARAMETERS)
        if extra or device.params.get("ng", 1) != 1:
            raise JudgeError(f"{where} has the parameters {', '.join(extra) or 'ng'}; the deck takes w, l and ng=1 only")
        devices[device.name] = {
            "nets": device.nets, "model": device.model,
            "w": round(device.params["w"] * 1e6, 4), "l": round(device.params["l"] * 1e6, 4),
        }
    try:
        cdl.check_pininfo(subckt, path)
    except cdl.CdlError as error:
        raise JudgeError(str(error)) from None
    absent = sorted(REQUIRED - {device.name for device in subckt.devices})
    if absent:
        raise JudgeError(f"{path}: no device {', '.join(absent)}, which the sizing deck sizes or measures")
    return devices


def fingers(model, width):
    """Fewest equal fingers within the layout's limit, and the width of each."""
    limit = FINGER_LIMIT[model[-4:]]
    if width <= 0:
        raise JudgeError(f"{model} width {width} um is not positive")
    count = math.ceil(round(width / limit, 6))
    return count, round(width / count, 4)


def resize(devices, sizes):
    sized = {name: dict(device) for name, device in devices.items()}
    for name, (width, gate_length) in sizes.items():
        sized[name]["w"] = width
        sized[name]["l"] = gate_length
    return sized


def mismatch_sigma(model, width, gate_length):
    """One-sigma threshold shift in volts, as the kit's mismatch models scale it."""
    path = spice.models() / MISMATCH_FILES[model]
    try:
        text = path.read_text()
    except OSError as error:
        raise JudgeError(f"cannot read the kit's mismatch library {path}: {error.strerror or error}") from None
    key = model.replace("sg13_", "sg13g2_") + "_delvto_mm"
    match = re.search(rf"^\.param\s+{key}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise JudgeError(f"{key} not found in {path}")
    try:
        sigma = float(match.group(1))
    except ValueError:
        raise JudgeError(f"{key} in {path} is not a number: {match.group(1)!r}") from None
    return sigma / math.sqrt(width * gate_length)


def gate_offsets(devices, edge, sigmas, fights=None):
    """Gate offsets in volts that move each device of one fight of fights (FIGHTS by default) the adverse way."""
    offsets = {}
    for name, direction in (fights or FIGHTS)[edge].items():
        device = devices[name]
        if direction not in ("weak", "strong"):
            raise JudgeError(f"{name}: the direction {direction!r} is neither weak nor strong")
        # a positive offset lowers the gate, which weakens an NMOS and strengthens a
        # PMOS; a negative one raises it, which does the opposite
        lower = (direction == "weak") == device["model"].endswith("nmos")
        offsets[name] = (1 if lower else -1) * sigmas * mismatch_sigma(device["model"], device["w"], device["l"])
    return offsets


def subckt(devices, offsets=None, cell="ma_lsdvf4_1", ports=None):
    offsets = offsets or {}
    lines = [f".subckt {cell} {' '.join(ports or PORTS)}"]
    for name, device in devices.items():
        drain, gate, source, bulk = device["nets"]
        if name in offsets:
            lines.append(f"V{name}_mm {gate} {name}_g dc {offsets[name]:.6f}")
            gate = f"{name}_g"
        lines.append(
            f"X{name} {drain} {gate} {source} {bulk} {device['model']} "
            f"w={device['w']:.3f}u l={device['l']:.3f}u ng=1"
        )
    lines.append(".ends")
    return "\n".join(lines)


def deck(devices, combo, offsets=None, title="ma_lsdvf4_1 sizing"):
    reference = [(devices[name]["w"], devices[name]["l"]) for name in ("MN1", "MP1")]
    return cell_deck(subckt(devices, offsets), reference, combo, title)


def cell_deck(cell_text, reference, combo, title):
    """The sizing transient of a ma_lsdvf4_1 subcircuit, with a reference inverter of (W, L) pairs."""
    process, temperature, vdd, vddh = combo
    return f"""* {title}, {process} {temperature} C VDD {vdd} V VDDH {vddh} V
.lib cornerMOSlv.lib mos_{process}
.lib cornerMOShv.lib mos_{process}
.temp {temperature}

{cell_text}

* supplies and input
Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Va a 0 pwl(0 0 {EDGE_RISE} 0 {EDGE_RISE + EDGE_TIME} {vdd} {EDGE_FALL} {vdd} {EDGE_FALL + EDGE_TIME} 0)
Xdut x a vdd vddh vss ma_lsdvf4_1
Cload x 0 {LOAD}

* thick-oxide inverter with its input held high
Vvref vref 0 {vddh}
Xrefn yref vdd 0 0 sg13_hv_nmos w={reference[0][0]:.3f}u l={reference[0][1]:.3f}u ng=1
Xrefp yref vdd vref vref sg13_hv_pmos w={reference[1][0]:.3f}u l={reference[1][1]:.3f}u ng=1

.control
set wr_singlescale
set wr_vecnames
tran 5p {STOP} 0 20p
meas tran i_high avg i(Vvddh) from={EDGE_RISE + STATIC_DELAY} to={EDGE_RISE + STATIC_DELAY + STATIC_WINDOW}
meas tran i_low avg i(Vvddh) from={EDGE_FALL + STATIC_DELAY} to={EDGE_FALL + STATIC_DELAY + STATIC_WINDOW}
meas tran i_ref avg i(Vvref) from={EDGE_RISE + STATIC_DELAY} to={EDGE_RISE + STATIC_DELAY + STATIC_WINDOW}
meas tran out_high find v(xdut.out) at={EDGE_FALL}
meas tran out_low find v(xdut.out) at={STOP - 1e-9}
wrdata wave.txt v(x)
.endc
.end
"""


def read_wave(path):
    path = Path(path)
    if not path.exists():
        raise JudgeError(f"{path}: waveform missing")
    times, values = [], []
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(x)"]:
        raise JudgeError(f"{path}: unexpected header")
    for line in lines[1:]:
        fields = line.split()
        try:
            time, value = (float(field) for field in fields)
        except ValueError:
            raise JudgeError(f"{path}: cannot read {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise JudgeError(f"{path}: {line.strip()!r} is not finite")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise JudgeError(f"{path}: empty waveform")
    return times, values


def crossing(times, values, start, level, rising):
    """First time at or after start when the waveform reaches level, or None."""
    if len(times) != len(values) or len(times) < 2:
        raise JudgeError("waveform times and values do not match")
    previous = None
    for time, value in zip(times, values):
        if any(map(math.isnan, (time, value))):
            raise JudgeError("waveform holds NaN")
        reached = value >= level if rising else value <= level
        if time >= start and reached:
            if previous is None or previous[0] < start:
                return time
            t0, v0 = previous
            return t0 + (level - v0) * (time - t0) / (value - v0)
        previous = (time, value)
    return None


def value_at(times, values, time):
    """The waveform at time, interpolated between its points."""
    if len(times) != len(values) or len(times) < 2:
        raise JudgeError("waveform times and values do not match")
    if not times[0] <= time <= times[-1]:
        raise JudgeError(f"{time:.4g} s is outside the waveform")
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise JudgeError("waveform times go backwards")


def switch_delay(times, values, edge, rail, rising):
    """Delay from edge to X within 10 % of its rail, or None if it never gets there.

    A level that X has already passed at the edge is refused, because it would
    read as a delay of about zero."""
    level = 0.9 * rail if rising else 0.1 * rail
    start = value_at(times, values, edge)
    if (start >= level) if rising else (start <= level):
        raise JudgeError(f"X is at {start:.3f} V at the edge, already past its level of {level:.3f} V")
    time = crossing(times, values, edge, level, rising)
    return None if time is None else time - edge


def in_time(delay, deadline=DEADLINE):
    return delay is not None and delay <= deadline


def static_share(i_high, i_low, i_ref):
    for value in (i_high, i_low, i_ref):
        if value is None or math.isnan(value):
            raise JudgeError("static current missing")
    if abs(i_ref) <= 0:
        raise JudgeError("reference inverter draws no current")
    return max(abs(i_high), abs(i_low)) / abs(i_ref)


def leaves(times, values, start, stop, level, above):
    """First (time, value) within start..stop where X is no longer above (or below) level, or None."""
    for time, value in zip(times, values):
        if start <= time <= stop and ((value < level) if above else (value > level)):
            return time, value
    return None


def judge(measured, times, values, vddh):
    missing = {"i_high", "i_low", "i_ref", "out_high", "out_low"} - set(measured)
    if missing:
        raise JudgeError(f"measurement missing: {', '.join(sorted(missing))}")
    if not all(map(math.isfinite, [*times, *values])):
        raise JudgeError("waveform holds a value that is not finite")

    # time each edge only from the state that X must hold before it
    notes = []
    delays = {}
    for name, edge, rising in (("rise", EDGE_RISE, True), ("fall", EDGE_FALL, False)):
        before = value_at(times, values, edge)
        if (before <= 0.1 * vddh) if rising else (before >= 0.9 * vddh):
            delays[name] = switch_delay(times, values, edge, vddh, rising)
        else:
            delays[name] = None
            notes.append(f"X {'not low' if rising else 'not high'} before the {name} ({before:.2f} V)")

    # X must hold each state from its start, or its crossing, to the next edge or the end
    states = [("low", 0.0, EDGE_RISE, False)]
    if delays["rise"] is not None:
        states.append(("high", EDGE_RISE + delays["rise"], EDGE_FALL, True))
    if delays["fall"] is not None:
        states.append(("low", EDGE_FALL + delays["fall"], times[-1], False))
    for state, start, stop, above in states:
        left = leaves(times, values, start, stop, (0.9 if above else 0.1) * vddh, above)
        if left is not None:
            notes.append(f"X leaves its {state} level at {left[0] * 1e9:.2f} ns ({left[1]:.2f} V)")

    share = static_share(measured["i_high"], measured["i_low"], measured["i_ref"])
    passed = not notes and in_time(delays["rise"]) and in_time(delays["fall"]) and share < STATIC_LIMIT
    return {
        "rise": delays["rise"], "fall": delays["fall"], "share": share, "passed": passed, "notes": notes,
        "out_high": measured["out_high"], "out_low": measured["out_low"],
    }


def worst(results, key, greatest=True):
    """The result with the greatest (or least) key, where None is worst."""
    if not results:
        raise JudgeError("no results to choose from")
    for result in results:
        if key not in result:
            raise JudgeError(f"result lacks {key}")

    def rank(result):
        value = result[key]
        if value is None:
            return (1, 0.0)
        return (0, value if greatest else -value)

    return max(results, key=rank)


def simulate(case, devices, combo, offsets=None):
    process, temperature, vdd, vddh = combo
    folder = RUN / case / f"{process}_{temperature}C_{vdd}V_{vddh}V"
    text = deck(devices, combo, offsets, title=f"ma_lsdvf4_1 sizing {case}")
    (folder / "wave.txt").unlink(missing_ok=True)
    measured = spice.run(
        text, folder, ["i_high", "i_low", "i_ref", "out_high", "out_low"],
        deck_name="lsdvf4.cir", timeout=300,
    )
    times, values = read_wave(folder / "wave.txt")
    result = judge(measured, times, values, vddh)
    result.update(case=case, combo=list(combo))
    return result


def cases():
    devices = read_cdl()
    table = {}
    for step, sizes in enumerate(LADDER):
        table[f"step{step}"] = resize(devices, sizes)
    table["undersized"] = resize(devices, UNDERSIZED)
    table["review"] = resize(devices, REVIEW)
    return table


def check_chosen(devices, path=None):
    path = path or CDL
    for name, (width, gate_length) in LADDER[CHOSEN_STEP].items():
        if name not in devices:
            raise JudgeError(f"{path}: no device {name}, which ladder step {CHOSEN_STEP} sizes")
        drawn = (devices[name]["w"], devices[name]["l"])
        if drawn != (width, gate_length):
            raise JudgeError(f"{path}: {name} is {drawn[0]:.2f}/{drawn[1]:.2f} um, ladder step {CHOSEN_STEP} "
                             f"has {width:.2f}/{gate_length:.2f} um, and the study runs only on the chosen size")


def delay_text(delay):
    if delay is None:
        return "never"
    return f"{delay * 1e9:.2f}" + ("" if in_time(delay) else " late")


def describe(result):
    process, temperature, vdd, vddh = result["combo"]
    verdict = "pass" if result["passed"] else "FAIL"
    return (
        f"{result['case']:<12} {process} {temperature:>4} C {vdd:.2f} V {vddh:.1f} V  "
        f"rise {delay_text(result['rise']):>10} ns  fall {delay_text(result['fall']):>10} ns  "
        f"static {result['share'] * 100:8.4f} %  out {result['out_high']:.2f}/"
        f"{result['out_low']:.2f} V  {verdict}"
        + "".join(f", {note}" for note in result.get("notes", []))
    )


def table_rst(results, names, key="rise"):
    """One row per combination, one column per case, as an RST table of delays."""
    header = ["process", "T (C)", "VDD (V)", "VDDH (V)"] + list(names)
    rows = []
    combos = sorted({tuple(result["combo"]) for result in results},
                    key=lambda combo: (PROCESSES.index(combo[0]),) + combo[1:])
    for combo in combos:
        row = [combo[0], str(combo[1]), f"{combo[2]:.2f}", f"{combo[3]:.1f}"]
        for name in names:
            match = [r for r in results if r["case"] == name and tuple(r["combo"]) == combo]
            if len(match) != 1:
                raise JudgeError(f"{name} has no single result at {combo}")
            delay = match[0][key]
            mark = "pass" if match[0]["passed"] else "FAIL"
            row.append(f"{mark} {delay * 1e9:.2f}" if delay is not None else f"{mark} never")
        rows.append(row)
    widths = [max(len(line[i]) for line in [header] + rows) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="case to run (default all)")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--mismatch", action="store_true", help="add 3, 6 and 12 sigma mismatch at the worst combinations")
    args = parser.parse_args(argv)
    try:
        sweep(args)
    except (JudgeError, spice.SpiceError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    return 0


def sweep(args):
    devices = read_cdl()
    check_chosen(devices)
    for name, device in devices.items():
        count, width = fingers(device["model"], device["w"])
        print(f"{name:<4} {device['model']}  {count} x {width:.2f} um / {device['l']:.2f} um", flush=True)
    sized = cases()
    names = args.case or list(sized)
    unknown = [name for name in names if name not in sized]
    if unknown:
        raise JudgeError(f"unknown case {', '.join(unknown)}; the cases are {', '.join(sized)}")
    combos = list(itertools.product(PROCESSES, TEMPERATURES, VDDS, VDDHS))
    jobs = [(name, sized[name], combo, None) for name in names for combo in combos]

    # run the sweep
    print(f"running {len(jobs)} decks in {RUN}", flush=True)
    results = []
    with ThreadPoolExecutor(max_workers=min(args.jobs, 4)) as pool:
        for result in pool.map(lambda job: simulate(*job), jobs):
            print(describe(result), flush=True)
            results.append(result)

    # summarise each case
    for name in names:
        own = [result for result in results if result["case"] == name]
        failures = sum(not result["passed"] for result in own)
        slow_rise, slow_fall = worst(own, "rise"), worst(own, "fall")
        leaky = worst(own, "share")
        print(f"{name}: {len(own) - failures} of {len(own)} pass, "
              f"worst rise {delay_text(slow_rise['rise'])} ns at {slow_rise['combo']}, "
              f"worst fall {delay_text(slow_fall['fall'])} ns at {slow_fall['combo']}, "
              f"worst static {leaky['share'] * 100:.4f} % at {leaky['combo']}", flush=True)
    table = table_rst(results, names)
    (RUN / "table.rst").write_text(table + "\n")
    print(table, flush=True)

    # apply mismatch at the chosen size
    if args.mismatch:
        chosen = sized[f"step{CHOSEN_STEP}"]
        own = [result for result in results if result["case"] == f"step{CHOSEN_STEP}"]
        if not own:
            raise JudgeError("mismatch needs the chosen step in the sweep")
        picks = {tuple(worst(own, "rise")["combo"]), tuple(worst(own, "fall")["combo"])}
        picks |= {("sf", -40, 1.08, 3.6), ("ss", -40, 1.08, 3.6)}
        jobs = []
        for edge, sigmas in itertools.product(FIGHTS, SIGMAS):
            offsets = gate_offsets(chosen, edge, sigmas)
            print(f"mismatch {edge} {sigmas:g} sigma: " + ", ".join(
                f"{name} {shift * 1e3:.1f} mV" for name, shift in offsets.items()), flush=True)
            case = f"mm_{edge}_{sigmas:g}s"
            jobs += [(case, chosen, combo, offsets) for combo in sorted(picks)]
        mismatched = []
        with ThreadPoolExecutor(max_workers=min(args.jobs, 4)) as pool:
            for result in pool.map(lambda job: simulate(*job), jobs):
                print(describe(result), flush=True)
                mismatched.append(result)
        for edge in FIGHTS:
            own = [result for result in mismatched if result["case"].startswith(f"mm_{edge}_")]
            table = table_rst(own, [f"mm_{edge}_{sigmas:g}s" for sigmas in SIGMAS], edge)
            (RUN / f"mismatch_{edge}.rst").write_text(table + "\n")
            print(table, flush=True)
        results += mismatched

    (RUN / "results.json").write_text(json.dumps(results, indent=1))
    print(f"results in {RUN / 'results.json'}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
