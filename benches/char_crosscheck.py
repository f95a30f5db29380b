"""Liberty supply split cross-check"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift import spice  # noqa: E402
from malift.char import corners, decks, liberty  # noqa: E402

RUN = ROOT / "build" / "char_crosscheck"
CONFIG = ROOT / "signoff" / "malift.toml"
CELL = "ma_lsdvf4_1"
SLEW_INDEX, LOAD_INDEX = 1, 3
SUPPLIES = ("VDD", "VDDH")
SOURCES = {"VDD": "vvdd", "VDDH": "vvddh", "VSS": "vvss", "A": "va"}

# the edge comes after the start state has settled; the window is longer than
# the characteriser's, and its last part gives the state after the edge
EDGE_S = 20e-9
WINDOW_S = 25e-9
SETTLED_S = 5e-9
ENERGY_TOLERANCE = 0.05
LEAKAGE_TOLERANCE = 0.05
LEAKAGE_FLOOR_PW = 1.0


class CheckError(RuntimeError):
    pass


def deck(corner, start_high, slew_ns, load_pf, netlist, waveform):
    """One edge of A from a settled state, with each source's power and charge measured."""
    vdd, vddh = corner.supply("VDD"), corner.supply("VDDH")
    low, high = (vdd, 0.0) if start_high else (0.0, vdd)
    edge = "fall" if start_high else "rise"
    times, shares = decks.edge(waveform, slew_ns)
    end = EDGE_S + WINDOW_S
    lines = [
        f"* {CELL} supply split cross-check, A {edge}, {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".include {Path(netlist).absolute()}",
        f".temp {corner.temp:g}",
        f"vvdd VDD 0 {vdd:g}",
        f"vvddh VDDH 0 {vddh:g}",
        "vvss VSS 0 0",
        f"va A 0 pwl({decks.pwl(times, shares, low, high, at=EDGE_S)})",
        f"cl X 0 {load_pf}p",
        f"xdut X A VDD VDDH VSS {CELL}",
        ".control",
        f"tran 5p {end:g} 0 5p",
    ]
    for pin, source in SOURCES.items():
        name = pin.lower()
        lines += [
            f"let p{name} = -v({pin}) * i({source})",
            f"meas tran static_{name} avg p{name} from={EDGE_S - SETTLED_S:g} to={EDGE_S:g}",
            f"meas tran energy_{name} integ p{name} from={EDGE_S:g} to={end:g}",
            f"meas tran charge_{name} integ i({source}) from={EDGE_S:g} to={end:g}",
            f"meas tran after_{name} avg i({source}) from={end - SETTLED_S:g} to={end:g}",
        ]
    lines += [f"meas tran vstart find v(X) at={EDGE_S:g}", f"meas tran vend find v(X) at={end:g}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, netlist, slew_ns, load_pf, waveform, folder=RUN):
    """Leakage per state and supply, and internal energy per supply and input edge, in pW and pJ.

    Each supply's energy is the mean of what it delivers, integrated as v times i,
    and what its domain returns through the ground. VDDH's domain returns what
    VDDH delivers less the load's charge, and VDD's domain the rest of the
    ground's measured charge; half the load's C V^2 is taken off VDDH.
    """
    names = [f"{kind}_{pin.lower()}" for kind in ("static", "energy", "charge", "after") for pin in SOURCES]
    names += ["vstart", "vend"]
    vdd, vddh = corner.supply("VDD"), corner.supply("VDDH")
    runs = {}
    for start_high, edge in ((False, "rise"), (True, "fall")):
        print(f"cross-check: {corner.name}, A {edge} at slew {slew_ns} ns, load {load_pf} pF")
        runs[edge] = spice.run(deck(corner, start_high, slew_ns, load_pf, netlist, waveform),
                               Path(folder) / corner.name / edge, names, deck_name=f"{edge}.cir", timeout=300)

    # leakage: each supply's static power, the input's with VDD
    static = {}
    for state, edge in (("!A", "rise"), ("A", "fall")):
        run = runs[edge]
        static[state] = {"VDD": (run["static_vdd"] + run["static_a"]) * 1e12, "VDDH": run["static_vddh"] * 1e12}

    # energy: charges and energies less the settled currents after the edge
    energy = {}
    for edge, run in runs.items():
        def charge(pin):
            return -(run[f"charge_{pin}"] - run[f"after_{pin}"] * WINDOW_S)
        load = load_pf * 1e-12 * (run["vend"] - run["vstart"])
        ground_vddh = charge("vddh") - load
        ground_vdd = -charge("vss") - ground_vddh
        for supply, volts, ground in (("VDD", vdd, ground_vdd), ("VDDH", vddh, ground_vddh)):
            pin = supply.lower()
            delivered = run[f"energy_{pin}"] + volts * run[f"after_{pin}"] * WINDOW_S
            joules = (delivered + volts * ground) / 2
            if supply == "VDDH":
                joules -= volts * abs(load) / 2
            energy[(edge, supply)] = joules * 1e12
    return static, energy


def from_liberty(text, slew_index=SLEW_INDEX, load_index=LOAD_INDEX, source=None):
    """Leakage per state and supply, and energy per edge and supply at one point, of the Liberty file."""
    top = liberty.parse(text, source)
    cell = top.one("cell", CELL)
    leakage = {}
    for group in cell.find("leakage_power"):
        key = (group.attributes.get("when"), group.attributes.get("related_pg_pin"))
        if None in key or "value" not in group.attributes:
            raise CheckError(f"a leakage_power group lacks when, related_pg_pin or value: {group.attributes}")
        if key in leakage:
            raise CheckError(f"leakage_power of {key[0]} from {key[1]} is given twice")
        leakage[key] = float(group.attributes["value"])

    energy, slew_ns, load_pf = {}, None, None
    for group in cell.one("pin", "X").find("internal_power"):
        supply = group.attributes.get("related_pg_pin")
        for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
            slews, loads, rows = liberty.grid(group.one(kind), f"{CELL} {kind} from {supply}")
            if (edge, supply) in energy:
                raise CheckError(f"{kind} from {supply} is given twice")
            energy[(edge, supply)] = rows[slew_index][load_index]
            slew_ns, load_pf = slews[slew_index], loads[load_index]
    expected = {(edge, supply) for edge in ("rise", "fall") for supply in SUPPLIES}
    if set(energy) != expected:
        raise CheckError(f"internal_power gives {sorted(energy)}, not {sorted(expected)}")
    return leakage, energy, slew_ns, load_pf


def agrees(value, reference, tolerance, floor=0.0):
    return abs(value - reference) <= max(tolerance * abs(reference), floor)


def compare(static, energy, leakage, table):
    """Lines of the comparison, and the number of figures that disagree."""
    lines, misses = [], 0
    for state in ("!A", "A"):
        for supply in SUPPLIES:
            if (state, supply) not in leakage:
                raise CheckError(f"the Liberty file gives no leakage of {state} from {supply}")
            ok = agrees(leakage[(state, supply)], static[state][supply], LEAKAGE_TOLERANCE, LEAKAGE_FLOOR_PW)
            misses += not ok
            lines.append(f"leakage {state:>2} {supply:<4}  Liberty {leakage[(state, supply)]:10.4g} pW  "
                         f"transient {static[state][supply]:10.4g} pW  {'agrees' if ok else 'DIFFERS'}")
    for (edge, supply), value in sorted(energy.items()):
        ok = agrees(table[(edge, supply)], value, ENERGY_TOLERANCE)
        misses += not ok
        lines.append(f"energy {edge:<4} {supply:<4}  Liberty {table[(edge, supply)]:10.4g} pJ  "
                     f"v times i {value:10.4g} pJ  {'agrees' if ok else 'DIFFERS'}")
    return lines, misses


def check(corner, lib, netlist, waveform):
    """Lines of one corner's comparison, and the number of figures that disagree."""
    for path in (lib, netlist):
        if not Path(path).is_file():
            raise CheckError(f"{path} not found")
    leakage, table, slew_ns, load_pf = from_liberty(Path(lib).read_text(), source=str(lib))
    static, energy = simulate(corner, netlist, slew_ns, load_pf, waveform)
    return compare(static, energy, leakage, table)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cross-check the supply split of the Liberty files")
    parser.add_argument("--config", default=str(CONFIG), help="signoff configuration with the corners and waveform")
    parser.add_argument("--corner", action="append", help="a corner to check (default: every corner)")
    parser.add_argument("--lib", help="Liberty file of a single --corner (default: the committed one)")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / f"{CELL}.spice"))
    arguments = parser.parse_args(argv)
    misses = 0
    try:
        known = corners.read(arguments.config, ROOT)
        waveform = corners.waveform(arguments.config, ROOT)
        names = arguments.corner or list(known)
        if arguments.lib and len(names) != 1:
            raise CheckError("--lib needs exactly one --corner")
        for name in names:
            if name not in known:
                raise CheckError(f"{arguments.config}: no corner {name}")
            for supply in SUPPLIES:
                known[name].supply(supply)
            lib = arguments.lib or ROOT / "cells" / CELL / f"{CELL}__{name}.lib"
            lines, missed = check(known[name], lib, arguments.netlist, waveform)
            print("\n".join(f"{name}: {line}" for line in lines))
            misses += missed
    except (CheckError, spice.SpiceError, liberty.LibertyError, corners.CornerError) as error:
        print(f"FAIL: {error}")
        return 1
    if misses:
        print(f"FAIL: {misses} figures differ")
        return 1
    print(f"PASS: every supply's leakage and energy agrees at {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
