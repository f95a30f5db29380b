"""Margins bench"""

import contextlib
import fcntl
import hashlib
import itertools
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import benchenv, cdl, extracted, spice  # noqa: E402
import dfrls_sizing as flop  # noqa: E402
import lsdvf4_sizing as sizing  # noqa: E402

SIGMAS = 3.0
PORTS = ["X", "A", "VDD", "VDDH", "VSS"]
# results by the content of what they depend on; signoff runs the bench once per
# corner, and the sweep is the same at each. STORE_VARIABLE, where set, names an
# absolute folder that holds the store instead, so that the copies of the project
# in which signoff plants its faults find the sweeps of every cell that a fault
# leaves as it was (the Makefile sets it for signoff run)
STORE = ROOT / "build" / "bench_store" / "margins"
STORE_VARIABLE = "MALIFT_BENCH_STORE"
SOURCES = ("benches/margins.py", "benches/lsdvf4_sizing.py", "benches/dfrls_sizing.py", "malift/spice.py",
           "malift/extracted.py", "malift/cdl.py", "malift/benchenv.py")
REFERENCE = ((1.80, 0.45), (2.80, 0.40))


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


def offsets(cell, schematic, edge, sigmas=SIGMAS, fights=None):
    """Gate offset in volts for each extracted finger of one edge's fight, and the shift per device."""
    shifts, per_finger = {}, {}
    for name, direction in (fights or sizing.FIGHTS)[edge].items():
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


def simulate_flop(folder, cell_text, combo, fight, label):
    result = flop.simulate(Path(folder) / fight, cell_text, combo, f"{label} margins, {fight} fight shifted")
    result.update(case=f"{label}/{fight}")
    return result


@dataclass(frozen=True)
class Subject:
    """A cell that the bench sweeps: its label, ports, fights, run and kinds of delay."""
    label: str
    ports: list
    fights: dict
    simulate: object
    kinds: tuple


SUBJECTS = {
    "ma_lsdvf4_1": Subject("lsdvf4_1", PORTS, sizing.FIGHTS, simulate, ("rise", "fall")),
    "ma_dfrls_1": Subject("dfrls_1", flop.PORTS, flop.FIGHTS, simulate_flop, flop.KINDS),
}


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


def report(name, label, kinds, results):
    """The summary line and the figures of one cell."""
    slow = {kind: sizing.worst(results, kind) for kind in kinds}
    leaky = sizing.worst(results, "share")
    if kinds == ("rise", "fall"):
        print(f"{name}: slowest rise {sizing.delay_text(slow['rise']['rise'])} ns at {slow['rise']['combo']} "
              f"({slow['rise']['case']}), slowest fall {sizing.delay_text(slow['fall']['fall'])} ns at "
              f"{slow['fall']['combo']} ({slow['fall']['case']}), largest static share "
              f"{leaky['share'] * 100:.4f} % at {leaky['combo']} ({leaky['case']})", flush=True)
    else:
        print(f"{name}: " + ", ".join(f"slowest {kind} {flop.delay_text(slow[kind][kind])} ns at "
                                      f"{slow[kind]['combo']} ({slow[kind]['case']})" for kind in kinds)
              + f", largest static share {leaky['share'] * 100:.4f} % at {leaky['combo']} ({leaky['case']})",
              flush=True)
    figure(f"{label}_failures", count_failures(results))
    for kind in kinds:
        if slow[kind][kind] is not None:
            figure(f"{label}_slowest_{kind}_ns", slow[kind][kind] * 1e9)
    figure(f"{label}_static_pct", leaky["share"] * 100)


def content_key(name, netlist_text, schematic_text, sources=None):
    """A digest of everything a cell's sweep depends on: its netlist and schematic, the bench's code,
    the kit's folder with its .spiceinit, model corner libraries and mismatch libraries, and ngspice's version."""
    parts = [name, netlist_text, schematic_text]
    parts += [(ROOT / source).read_text() for source in (sources or SOURCES)]
    kit = spice.kit()
    parts.append(str(kit))
    parts.append(spice.spiceinit_path(kit).read_text())
    models = spice.models()
    for library in sorted(set(sizing.MISMATCH_FILES.values())) + ["cornerMOSlv.lib", "cornerMOShv.lib"]:
        parts.append((models / library).read_text())
    parts.append(ngspice_version())
    digest = hashlib.sha256()
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def ngspice_version():
    try:
        return subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.SubprocessError) as error:
        raise MarginsError(f"cannot ask ngspice for its version: {error}") from None


def store_folder(store=None):
    """The folder of kept sweeps: store where given, else STORE_VARIABLE's folder, else STORE."""
    if store is not None:
        return Path(store)
    named = os.environ.get(STORE_VARIABLE)
    if named is None:
        return STORE
    if not named or not Path(named).is_absolute():
        raise MarginsError(f"{STORE_VARIABLE} is {named!r}, not an absolute folder")
    return Path(named) / "margins"


def stored(key, runs, store=None):
    """The results kept under key, or None; a file that does not hold runs well-formed results is redone."""
    path = store_folder(store) / f"{key}.json"
    if not path.is_file():
        return None
    try:
        results = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        print(f"{path}: unreadable, so the sweep runs again", flush=True)
        return None
    if not (isinstance(results, list) and len(results) == runs and all(
            isinstance(result, dict) and isinstance(result.get("passed"), bool)
            and isinstance(result.get("combo"), list) and len(result["combo"]) == 4 for result in results)):
        print(f"{path}: does not hold {runs} results, so the sweep runs again", flush=True)
        return None
    return results


@contextlib.contextmanager
def held(key, store=None):
    """The key's lock: signoff starts the bench at every corner at once, and the
    first to take the lock runs the sweep while the others wait to read it."""
    folder = store_folder(store)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def keep(key, results, store=None):
    folder = store_folder(store)
    folder.mkdir(parents=True, exist_ok=True)
    partial = folder / f"{key}.json.part"
    partial.write_text(json.dumps(results))
    partial.replace(folder / f"{key}.json")


def bench(netlist, folder, jobs, cdl_paths=None, store=None):
    cells = extracted.read(netlist)
    found = {name: subject for name, subject in SUBJECTS.items() if name in cells}
    if not found:
        raise MarginsError(f"{netlist}: holds none of {', '.join(SUBJECTS)}")
    combos = combinations()
    for name, subject in found.items():
        cell = cells[name]
        if cell.ports != subject.ports:
            raise MarginsError(f"{name} has the ports {' '.join(cell.ports)}, the bench connects "
                               f"{' '.join(subject.ports)}")
        path = Path((cdl_paths or {}).get(name) or ROOT / "cells" / name / f"{name}.cdl")
        try:
            schematic = cdl.read(path, name)
        except cdl.CdlError as error:
            raise MarginsError(str(error)) from None
        # the cell's own subcircuit, which is what the sweep simulates
        key = content_key(name, extracted.text(cell), path.read_text())
        with held(key, store):
            results = stored(key, len(subject.fights) * len(combos), store)
            if results is not None:
                print(f"{name}: the sweep of this subcircuit, schematic and bench ran before "
                      f"({len(results)} transients, {store_folder(store) / key}.json); its results are reported "
                      "again", flush=True)
                report(name, subject.label, subject.kinds, results)
                continue
            sweep(name, subject, cell, schematic, combos, folder, jobs, key, store)


def sweep(name, subject, cell, schematic, combos, folder, jobs, key, store):
    """Every combination and fight of one cell, reported and kept under key."""
    # one run per combination and fight, that fight shifted the adverse way
    jobs_list = []
    for edge in subject.fights:
        shifts, per_finger = offsets(cell, schematic, edge, fights=subject.fights)
        print(f"{name} {edge} fight, {SIGMAS:g} sigma: " + ", ".join(
            f"{device} {shift * 1e3:.1f} mV" for device, shift in shifts.items()), flush=True)
        text = shifted_text(cell, per_finger)
        jobs_list += [(Path(folder) / subject.label, text, combo, edge, subject.label) for combo in combos]
    print(f"{name}: {len(jobs_list)} transients over {len(combos)} combinations", flush=True)
    results = []
    describe = sizing.describe if subject.kinds == ("rise", "fall") else flop.describe
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for result in pool.map(lambda job: job[0](*job[1:]), [(subject.simulate, *job) for job in jobs_list]):
            print(describe(result), flush=True)
            results.append(result)

    # count, keep and report
    report(name, subject.label, subject.kinds, results)
    keep(key, results, store)


def main():
    try:
        netlist, folder = benchenv.netlist_only()
        bench(netlist, folder, jobs=max(1, min(4, len(benchenv.cores()))))
    except (benchenv.BenchEnvError, extracted.NetlistError, spice.SpiceError, sizing.JudgeError,
            flop.JudgeError, MarginsError, OSError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
