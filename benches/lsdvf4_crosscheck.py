"""ma_lsdvf4_1 sizing cross-check"""

import argparse
import bisect
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import cdl, spice  # noqa: E402
from malift.spice import read_wrdata  # noqa: E402
from malift.squarelaw import (  # noqa: E402
    SquareLawError, fit_linear, fit_saturation, inverter_point, square_law, steepest_tangent,
)
import lsdvf4_sizing as sizing  # noqa: E402

RUN = ROOT / "build" / "lsdvf4_crosscheck"
STUDY = sizing.RUN / "results.json"
CHOSEN = f"step{sizing.CHOSEN_STEP}"

NOMINAL = ("tt", 25, 1.2, 3.3)
RISE_LEVEL = 0.9
FALL_LEVEL = 0.1
DELAY_TOLERANCE = 0.10
RATIO_LOW = 0.6
RATIO_HIGH = 1.6
SWEEP_STEP = 0.01
LINEAR_DRAIN = 0.1
JOBS = 2


class CheckError(RuntimeError):
    pass


# waveforms
def value_at(times, values, time):
    if len(times) != len(values) or len(times) < 2:
        raise CheckError("waveform times and values do not match")
    if not times[0] <= time <= times[-1]:
        raise CheckError(f"{time:.4g} s is outside the waveform")
    i = bisect.bisect_right(times, time)
    if i == len(times):
        return values[-1]
    t0, t1, v0, v1 = times[i - 1], times[i], values[i - 1], values[i]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def crossing(times, values, level, rising, start=0.0):
    """First time after start when the waveform passes level, or None if it never does."""
    sign = 1.0 if rising else -1.0
    before = value_at(times, values, start)
    if sign * (before - level) >= 0:
        raise CheckError(f"waveform is already past {level:.4g} V at {start:.4g} s")
    t0, v0 = start, before
    for t1, v1 in zip(times, values):
        if t1 <= start:
            continue
        if sign * (v1 - level) >= 0:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        t0, v0 = t1, v1
    return None


def edge(times, values, rail, rising, start=0.0):
    """Start and end of a linear edge of A, extrapolated from its 10 % and 90 % crossings."""
    near, far = (0.1 * rail, 0.9 * rail) if rising else (0.9 * rail, 0.1 * rail)
    first = crossing(times, values, near, rising, start)
    second = None if first is None else crossing(times, values, far, rising, first)
    if second is None:
        raise CheckError(f"A has no {'rising' if rising else 'falling'} edge after {start:.4g} s")
    return first - (second - first) / 8, second + (second - first) / 8


def delays(times, a, x, vdd, vddh):
    """Delay from each edge of A to X within 10 % of the rail that A's edge points to."""
    rise_edge, high = edge(times, a, vdd, True)
    fall_edge, _ = edge(times, a, vdd, False, high)

    # check that X follows A
    if value_at(times, x, rise_edge) > FALL_LEVEL * vddh:
        raise CheckError("X is not low when A rises, so X does not follow A")
    rise_cross = crossing(times, x, RISE_LEVEL * vddh, True, rise_edge)
    if rise_cross is None or rise_cross >= fall_edge:
        raise CheckError("X does not rise to 90 % of VDDH before A falls")
    if value_at(times, x, fall_edge) < RISE_LEVEL * vddh:
        raise CheckError("X is not high when A falls, so X does not follow A")
    fall_cross = crossing(times, x, FALL_LEVEL * vddh, False, fall_edge)
    if fall_cross is None:
        raise CheckError("X does not fall to 10 % of VDDH after A falls")

    return {"rise": rise_cross - rise_edge, "fall": fall_cross - fall_edge}


# comparisons
def agrees(value, reference, tolerance=DELAY_TOLERANCE):
    if value is None or reference is None:
        return False
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        return False
    return abs(value - reference) <= tolerance * reference


def ratio_within(ratio, low=RATIO_LOW, high=RATIO_HIGH):
    return ratio is not None and math.isfinite(ratio) and low <= ratio <= high


# decks
def cdl_lines(path=None):
    """The lines of the cell's CDL as written, once the sizing study's reader has accepted the file."""
    path = path or sizing.CDL
    try:
        sizing.read_cdl(path)
    except sizing.JudgeError as error:
        raise CheckError(str(error)) from None
    return Path(path).read_text().splitlines()


def cdl_devices(path=None):
    """Device lines of the cell's own subcircuit, continuations joined, keyed by instance name."""
    path = path or sizing.CDL
    try:
        sizing.read_cdl(path)
        subckt = cdl.read(path, "ma_lsdvf4_1")
    except (sizing.JudgeError, cdl.CdlError) as error:
        raise CheckError(str(error)) from None
    devices = {device.name: device.text for device in subckt.devices}
    if "MN1" not in devices or "MP1" not in devices:
        raise CheckError(f"{path}: output inverter MN1 and MP1 not found")
    return devices


def cell_netlist(path=None):
    """The cell's CDL with each device called as the kit's MOS subcircuit."""
    lines = []
    for line in cdl_lines(path):
        # strip the indent, so that the X lands on the device letter
        line = line.lstrip()
        lines.append("X" + line if line[:1].upper() == "M" else line)
    return "\n".join(lines) + "\n"


def transient_deck(combo):
    process, temperature, vdd, vddh = combo
    width = sizing.EDGE_FALL - sizing.EDGE_RISE - sizing.EDGE_TIME
    return f"""* ma_lsdvf4_1 cross-check transient, {process} {temperature} C VDD {vdd} V VDDH {vddh} V
.lib cornerMOSlv.lib mos_{process}
.lib cornerMOShv.lib mos_{process}
.temp {temperature}
.include ma_lsdvf4_1.sp

* supplies and input
Vss vss 0 0
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Vin a 0 pulse(0 {vdd} {sizing.EDGE_RISE} {sizing.EDGE_TIME} {sizing.EDGE_TIME} {width} 1)
Xdut x a vdd vddh vss ma_lsdvf4_1
Cx x 0 {sizing.LOAD}

.control
set wr_singlescale
set wr_vecnames
tran 5p {sizing.STOP} 0 20p
meas tran rise_meas trig at={sizing.EDGE_RISE} targ v(x) val={RISE_LEVEL * vddh} rise=1
meas tran fall_meas trig at={sizing.EDGE_FALL} targ v(x) val={FALL_LEVEL * vddh} fall=1
wrdata cell.txt v(a) v(x)
.endc
.end
"""


def device_deck(combo, devices):
    process, temperature, vdd, vddh = combo
    nmos = devices["MN1"].split()[5:]
    pmos = devices["MP1"].split()[5:]
    return f"""* ma_lsdvf4_1 cross-check reference devices, {process} {temperature} C VDDH {vddh} V
.lib cornerMOShv.lib mos_{process}
.temp {temperature}

* NMOS with its drain at VDDH
Vgn gn 0 0
Vdn dn 0 {vddh}
XMN1 dn gn 0 0 {' '.join(nmos)}

* PMOS with its drain {LINEAR_DRAIN} V below its source
Vsp sp 0 {vddh}
Vgp sp gp 0
Vdp dp 0 {vddh - LINEAR_DRAIN}
XMP1 dp gp sp sp {' '.join(pmos)}

.control
set wr_singlescale
set wr_vecnames
dc Vgn 0 {vddh} {SWEEP_STEP}
wrdata nmos.txt i(Vdn)
dc Vgp 0 {vddh} {SWEEP_STEP}
wrdata pmos.txt i(Vdp)
.endc
.end
"""


def folder_name(combo):
    process, temperature, vdd, vddh = combo
    return f"{process}_{temperature}C_{vdd}V_{vddh}V"


# simulations
def run_study(combo):
    """The sizing study's own deck and judge, run in this check's folder."""
    devices = sizing.read_cdl()
    sizing.check_chosen(devices)
    folder = RUN / "study" / folder_name(combo)
    (folder / "wave.txt").unlink(missing_ok=True)
    measured = spice.run(
        sizing.deck(devices, combo, title="ma_lsdvf4_1 cross-check of the sizing deck"),
        folder, ["i_high", "i_low", "i_ref", "out_high", "out_low"],
        deck_name="lsdvf4.cir", timeout=300,
    )
    times, values = sizing.read_wave(folder / "wave.txt")
    result = sizing.judge(measured, times, values, combo[3])
    result["i_ref"] = measured["i_ref"]
    return result


def run_transient(combo):
    process, temperature, vdd, vddh = combo
    folder = RUN / "transient" / folder_name(combo)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.txt").unlink(missing_ok=True)
    (folder / "ma_lsdvf4_1.sp").write_text(cell_netlist())
    measured = spice.run(transient_deck(combo), folder, ["rise_meas", "fall_meas"],
                         deck_name="transient.cir", timeout=300)
    times, a, x = read_wrdata(folder / "cell.txt", "time", ["v(a)", "v(x)"])
    result = delays(times, a, x, vdd, vddh)
    result.update(rise_meas=measured["rise_meas"], fall_meas=measured["fall_meas"])
    return result


def run_devices(combo):
    process, temperature, vdd, vddh = combo
    folder = RUN / "devices" / folder_name(combo)
    for name in ("nmos.txt", "pmos.txt"):
        (folder / name).unlink(missing_ok=True)
    spice.run(device_deck(combo, cdl_devices()), folder, [], deck_name="devices.cir", timeout=120)
    gates_n, drain_n = read_wrdata(folder / "nmos.txt", "v-sweep", ["i(vdn)"])
    gates_p, drain_p = read_wrdata(folder / "pmos.txt", "v-sweep", ["i(vdp)"])

    # take currents into each drain, which must be positive once the device is on
    nmos_current = [-current for current in drain_n]
    pmos_current = list(drain_p)
    if nmos_current[-1] <= 0 or pmos_current[-1] <= 0:
        raise CheckError(f"{folder}: a device current has the wrong sign")
    nmos = fit_saturation(gates_n, nmos_current)
    pmos = fit_linear(gates_p, pmos_current, LINEAR_DRAIN)
    point = inverter_point((nmos["gain"], nmos["threshold"]), (pmos["gain"], pmos["threshold"]), vdd, vddh)
    return {"nmos": nmos, "pmos": pmos, "point": point}


def combination_valid(combo):
    """Whether four fields are a process name, a temperature, VDD and VDDH, as the sizing study stores them."""
    process, *numbers = combo
    if not isinstance(process, str) or process not in sizing.PROCESSES:
        return False
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in numbers):
        return False
    return numbers[1] > 0 and numbers[2] > 0


def stored_worst_rise(path=STUDY):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path}: sizing results missing, run benches/lsdvf4_sizing.py first")
    if not path.is_file():
        raise CheckError(f"{path}: sizing results are not a file")
    try:
        results = json.loads(path.read_text())
    except ValueError:
        raise CheckError(f"{path}: sizing results are not JSON") from None
    except OSError as error:
        raise CheckError(f"{path}: cannot read sizing results ({error.strerror})") from None
    if not isinstance(results, list) or not all(isinstance(result, dict) for result in results):
        raise CheckError(f"{path}: sizing results are not a list of results")
    own = [result for result in results if result.get("case") == CHOSEN]
    if not own:
        raise CheckError(f"{path}: no results for {CHOSEN}")

    # check the fields that the comparison reads
    seen = set()
    for result in own:
        combo = result.get("combo")
        if not isinstance(combo, list) or len(combo) != 4:
            raise CheckError(f"{path}: a {CHOSEN} result has no combination of four fields")
        if not combination_valid(combo):
            raise CheckError(f"{path}: a {CHOSEN} result has the combination {combo!r}, "
                             f"not a process, temperature, VDD and VDDH")
        if tuple(combo) in seen:
            raise CheckError(f"{path}: {CHOSEN} has two results for {' '.join(map(str, combo))}")
        seen.add(tuple(combo))
        for edge in ("rise", "fall"):
            if edge not in result:
                raise CheckError(f"{path}: a {CHOSEN} result has no {edge} delay")
            delay = result[edge]
            if delay is None:
                continue
            if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay):
                raise CheckError(f"{path}: a {CHOSEN} result has a garbled {edge} delay {delay!r}")
            if delay <= 0:
                raise CheckError(f"{path}: a {CHOSEN} result has a {edge} delay {delay!r} that is not positive")

    # a missing rise ranks worst, as in the study
    worst = sizing.worst(own, "rise")
    if worst["rise"] is None:
        raise CheckError(f"{path}: X never rose in the {CHOSEN} result at {' '.join(map(str, worst['combo']))}, "
                         f"the study's worst rise, so there is no stored rise to compare with")
    return worst


# report
def figure(name, value):
    if value is None or not math.isfinite(value):
        raise CheckError(f"{name} missing")
    print(f"{name} = {value:.5g}", flush=True)


def compare(label, study, transient, devices, stored=None):
    """Print one combination's figures and return the comparisons that fail."""
    failures = []
    for edge in ("rise", "fall"):
        python, meas, own = transient[edge], transient[f"{edge}_meas"], study[edge]
        figure(f"{label}_{edge}_study_ns", own * 1e9 if own is not None else None)
        figure(f"{label}_{edge}_python_ns", python * 1e9)
        figure(f"{label}_{edge}_meas_ns", meas * 1e9)
        if stored is not None:
            figure(f"{label}_{edge}_stored_ns", stored[edge] * 1e9 if stored[edge] is not None else None)
        references = {"study": own, "meas": meas}
        if stored is not None:
            references["stored"] = stored[edge]
        for name, reference in references.items():
            if not agrees(python, reference):
                failures.append(f"{label} {edge}: Python {python * 1e9:.3f} ns and {name} "
                                f"differ by more than {DELAY_TOLERANCE:.0%}")

    nmos, pmos, point = devices["nmos"], devices["pmos"], devices["point"]
    figure(f"{label}_vtn_V", nmos["threshold"])
    figure(f"{label}_kn_uA_per_V2", nmos["gain"] * 1e6)
    figure(f"{label}_vtp_V", pmos["threshold"])
    figure(f"{label}_kp_uA_per_V2", pmos["gain"] * 1e6)
    figure(f"{label}_out_hand_V", point["out"])
    figure(f"{label}_iref_hand_uA", point["current"] * 1e6)
    figure(f"{label}_iref_sim_uA", -study["i_ref"] * 1e6)
    if study["i_ref"] >= 0:
        failures.append(f"{label}: the reference inverter's VDDH source sinks current")
        return failures
    ratio = point["current"] / -study["i_ref"]
    figure(f"{label}_iref_ratio", ratio)
    if not point["nmos_saturated"]:
        failures.append(f"{label}: the square law does not put the NMOS in saturation")
    if not ratio_within(ratio):
        failures.append(f"{label}: hand and simulated reference current differ by a ratio of "
                        f"{ratio:.3f}, outside {RATIO_LOW} to {RATIO_HIGH}")
    return failures


def crosscheck():
    worst = stored_worst_rise()
    points = {"nominal": NOMINAL, "worst_rise": tuple(worst["combo"])}
    for label, combo in points.items():
        print(f"{label}: {' '.join(map(str, combo))}", flush=True)

    # run every deck
    jobs = [(label, kind, combo) for label, combo in points.items()
            for kind in ("study", "transient", "devices")]
    runners = {"study": run_study, "transient": run_transient, "devices": run_devices}
    print(f"running {len(jobs)} decks in {RUN} on {JOBS} threads", flush=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        done = list(pool.map(lambda job: runners[job[1]](job[2]), jobs))
    results = {(label, kind): result for (label, kind, _), result in zip(jobs, done)}

    # compare each combination
    failures = []
    for label in points:
        stored = worst if label == "worst_rise" else None
        failures += compare(label, results[label, "study"], results[label, "transient"],
                            results[label, "devices"], stored)
    return failures


def main():
    parser = argparse.ArgumentParser(description="Second-method check of the ma_lsdvf4_1 sizing figures")
    parser.parse_args()
    try:
        failures = crosscheck()
    except (CheckError, SquareLawError, sizing.JudgeError, spice.SpiceError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    for failure in failures:
        print(f"FAIL {failure}", flush=True)
    if failures:
        return 1
    print("every comparison passes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
