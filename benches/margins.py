"""Margins bench"""

import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import benchenv, cdl, extracted, spice  # noqa: E402
import lsdvf4_sizing as sizing  # noqa: E402

SIGMAS = 3.0
PORTS = ["X", "A", "VDD", "VDDH", "VSS"]
REFERENCE = ((1.80, 0.45), (2.80, 0.40))
CONVERTERS = {"ma_lsdvf4_1": "lsdvf4_1"}


class MarginsError(RuntimeError):
    pass


def combinations():
    return list(itertools.product(sizing.PROCESSES, sizing.TEMPERATURES, sizing.VDDS, sizing.VDDHS))


def fold(net):
    return net.upper()


def role_devices(cell, schematic, name):
    """The extracted fingers of the schematic device name: same model, gate and channel nets."""
    try:
        device = schematic.device(name)
    except KeyError:
        raise MarginsError(f"{schematic.name}: the schematic has no {name}, whose fight the bench shifts") from None
    drain, gate, source, _ = (fold(net) for net in device.nets)
    found = [finger for finger in cell.devices
             if finger.model == device.model and fold(finger.nets[1]) == gate
             and {fold(finger.nets[0]), fold(finger.nets[2])} == {drain, source}]
    if not found:
        raise MarginsError(f"{cell.name}: no extracted {device.model} with gate {device.nets[1]} between "
                           f"{device.nets[0]} and {device.nets[2]}, which is the schematic's {name}")
    lengths = {finger.l for finger in found}
    if len(lengths) != 1:
        raise MarginsError(f"{cell.name}: the fingers of {name} have lengths {sorted(lengths)} um")
    return found


def device_sigma(name, model, width, gate_length):
    """One-sigma gate offset of one fighting device, which must be a positive number of volts."""
    if model not in sizing.MISMATCH_FILES:
        raise MarginsError(f"{name}: the kit has no mismatch library for {model} known to the bench")
    try:
        sigma = sizing.mismatch_sigma(model, width, gate_length)
    except (sizing.JudgeError, spice.SpiceError) as error:
        raise MarginsError(f"{name}: {error}") from None
    if not (math.isfinite(sigma) and sigma > 0):
        raise MarginsError(f"{name}: the kit's mismatch library gives a {model} sigma of {sigma!r} V, "
                           "not a positive number")
    return sigma


def offsets(cell, schematic, edge, sigmas=SIGMAS):
    """Gate offset in volts for each extracted finger of one edge's fight, and the shift per device."""
    shifts, per_finger = {}, {}
    for name, direction in sizing.FIGHTS[edge].items():
        fingers = role_devices(cell, schematic, name)
        model = fingers[0].model
        # a lower gate weakens an NMOS and strengthens a PMOS
        if (direction == "weak") != model.endswith("nmos"):
            raise MarginsError(f"{name}: a gate offset cannot make a {model} {direction}")
        width = sum(finger.w for finger in fingers)
        shifts[name] = shift = sigmas * device_sigma(name, model, width, fingers[0].l)
        for finger in fingers:
            if finger.name in per_finger:
                raise MarginsError(f"{cell.name}: {finger.name} belongs to two devices of the fight")
            per_finger[finger.name] = shift
    return shifts, per_finger


def shifted_text(cell, per_finger):
    """The subcircuit with a DC source in series with each shifted finger's gate."""
    replace = {}
    for finger in cell.devices:
        if finger.name not in per_finger:
            continue
        drain, gate, source, bulk = finger.nets
        inner = f"{finger.name}_gate"
        line = next(line for line in cell.lines if line.split()[0] == finger.name)
        words = line.split()
        words[2] = inner
        replace[finger.name] = f"V{finger.name}_mm {gate} {inner} dc {per_finger[finger.name]:.6f}\n{' '.join(words)}"
    return extracted.text(cell, replace)


def simulate(folder, cell_text, combo, edge, label):
    process, temperature, vdd, vddh = combo
    run = Path(folder) / edge / f"{process}_{temperature}C_{vdd}V_{vddh}V"
    text = sizing.cell_deck(cell_text, REFERENCE, combo, f"{label} margins, {edge} fight shifted")
    (run / "wave.txt").unlink(missing_ok=True)
    measured = spice.run(text, run, ["i_high", "i_low", "i_ref", "out_high", "out_low"],
                         deck_name="margins.cir", timeout=300)
    times, values = sizing.read_wave(run / "wave.txt")
    result = sizing.judge(measured, times, values, vddh)
    result.update(case=f"{label}/{edge}", combo=list(combo))
    return result


def count_failures(results):
    """Combinations in which any run failed, and the number of runs per combination."""
    by_combo = {}
    for result in results:
        if "passed" not in result or "combo" not in result:
            raise MarginsError("a result lacks its verdict or combination")
        by_combo.setdefault(tuple(result["combo"]), []).append(result["passed"])
    if not by_combo:
        raise MarginsError("no results")
    runs = {len(verdicts) for verdicts in by_combo.values()}
    if len(runs) != 1:
        raise MarginsError(f"combinations have unequal numbers of runs: {sorted(runs)}")
    return sum(not all(verdicts) for verdicts in by_combo.values())


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bench(netlist, folder, jobs, cdl_path=None):
    cells = extracted.read(netlist)
    converters = {name: label for name, label in CONVERTERS.items() if name in cells}
    if not converters:
        raise MarginsError(f"{netlist}: holds none of {', '.join(CONVERTERS)}")
    combos = combinations()
    for name, label in converters.items():
        cell = cells[name]
        if cell.ports != PORTS:
            raise MarginsError(f"{name} has the ports {' '.join(cell.ports)}, the bench connects {' '.join(PORTS)}")
        path = Path(cdl_path or ROOT / "cells" / name / f"{name}.cdl")
        try:
            schematic = cdl.read(path, name)
        except cdl.CdlError as error:
            raise MarginsError(str(error)) from None

        # one run per combination and fight, that fight shifted the adverse way
        jobs_list = []
        for edge in sizing.FIGHTS:
            shifts, per_finger = offsets(cell, schematic, edge)
            print(f"{name} {edge} fight, {SIGMAS:g} sigma: " + ", ".join(
                f"{device} {shift * 1e3:.1f} mV" for device, shift in shifts.items()), flush=True)
            text = shifted_text(cell, per_finger)
            jobs_list += [(Path(folder) / label, text, combo, edge, label) for combo in combos]
        print(f"{name}: {len(jobs_list)} transients over {len(combos)} combinations", flush=True)
        results = []
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for result in pool.map(lambda job: simulate(*job), jobs_list):
                print(sizing.describe(result), flush=True)
                results.append(result)

        # count and report
        slow_rise, slow_fall = sizing.worst(results, "rise"), sizing.worst(results, "fall")
        leaky = sizing.worst(results, "share")
        print(f"{name}: slowest rise {sizing.delay_text(slow_rise['rise'])} ns at {slow_rise['combo']} "
              f"({slow_rise['case']}), slowest fall {sizing.delay_text(slow_fall['fall'])} ns at "
              f"{slow_fall['combo']} ({slow_fall['case']}), largest static share "
              f"{leaky['share'] * 100:.4f} % at {leaky['combo']} ({leaky['case']})", flush=True)
        figure(f"{label}_failures", count_failures(results))
        for key, result in (("rise", slow_rise), ("fall", slow_fall)):
            if result[key] is not None:
                figure(f"{label}_slowest_{key}_ns", result[key] * 1e9)
        figure(f"{label}_static_pct", leaky["share"] * 100)


def main():
    try:
        netlist, folder = benchenv.netlist_only()
        bench(netlist, folder, jobs=max(1, min(4, len(benchenv.cores()))))
    except (benchenv.BenchEnvError, extracted.NetlistError, spice.SpiceError, sizing.JudgeError,
            MarginsError, OSError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
