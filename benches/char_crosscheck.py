"""Liberty supply split cross-check"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift import spice  # noqa: E402
from malift.char import liberty  # noqa: E402

RUN = ROOT / "build" / "char_crosscheck"
CELL = "ma_lsdvf4_1"
CORNER = "typ_1p20V_3p30V_25C"
PROCESS, TEMPERATURE, VDD, VDDH = "tt", 25, 1.2, 3.3
SLEW_INDEX, LOAD_INDEX = 1, 3
SUPPLIES = ("VDD", "VDDH")

# the edge comes after the start state has settled; the window is longer than the characteriser's
EDGE_S = 20e-9
WINDOW_S = 25e-9
ENERGY_TOLERANCE = 0.05
LEAKAGE_TOLERANCE = 0.05
LEAKAGE_FLOOR_PW = 1.0


class CheckError(RuntimeError):
    pass


def deck(start_high, slew_ns, load_pf, netlist):
    """One edge of A from a settled state, with power per supply integrated from v times i."""
    low, high = (VDD, 0.0) if start_high else (0.0, VDD)
    ramp = slew_ns * 1e-9 / 0.6
    edge = "fall" if start_high else "rise"
    lines = [
        f"* {CELL} supply split cross-check, A {edge}, {PROCESS} {TEMPERATURE} C",
        f".lib cornerMOSlv.lib mos_{PROCESS}",
        f".lib cornerMOShv.lib mos_{PROCESS}",
        f".include {Path(netlist).absolute()}",
        f".temp {TEMPERATURE}",
        f"vvdd VDD 0 {VDD}",
        f"vvddh VDDH 0 {VDDH}",
        "vvss VSS 0 0",
        f"va A 0 pwl(0 {low} {EDGE_S:g} {low} {EDGE_S + ramp:g} {high})",
        f"cl X 0 {load_pf}p",
        f"xdut X A VDD VDDH VSS {CELL}",
        ".control",
        f"tran 5p {EDGE_S + WINDOW_S:g} 0 5p",
        "let pvdd = -v(VDD) * i(vvdd)",
        "let pvddh = -v(VDDH) * i(vvddh)",
    ]
    for supply in SUPPLIES:
        name = supply.lower()
        lines += [
            f"meas tran static_{name} avg p{name} from={EDGE_S - 5e-9:g} to={EDGE_S:g}",
            f"meas tran energy_{name} integ p{name} from={EDGE_S:g} to={EDGE_S + WINDOW_S:g}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(netlist, slew_ns, load_pf, folder=RUN):
    """Static power per state and energy per supply and input edge, in pW and pJ."""
    names = [f"{kind}_{supply.lower()}" for kind in ("static", "energy") for supply in SUPPLIES]
    runs = {}
    for start_high, edge in ((False, "rise"), (True, "fall")):
        print(f"cross-check: A {edge} at slew {slew_ns} ns, load {load_pf} pF")
        runs[edge] = spice.run(deck(start_high, slew_ns, load_pf, netlist), Path(folder) / edge, names,
                               deck_name=f"{edge}.cir", timeout=300)
    static = {"!A": {s: runs["rise"][f"static_{s.lower()}"] * 1e12 for s in SUPPLIES},
              "A": {s: runs["fall"][f"static_{s.lower()}"] * 1e12 for s in SUPPLIES}}

    # less the static power of the state after the edge, and the load's C V^2 on a rising X
    energy = {}
    for edge, after in (("rise", "A"), ("fall", "!A")):
        for supply in SUPPLIES:
            joules = runs[edge][f"energy_{supply.lower()}"] - static[after][supply] * 1e-12 * WINDOW_S
            if supply == "VDDH" and edge == "rise":
                joules -= load_pf * 1e-12 * VDDH ** 2
            energy[(edge, supply)] = joules * 1e12
    return static, energy


def from_liberty(text, slew_index=SLEW_INDEX, load_index=LOAD_INDEX):
    """Leakage per state and supply, and energy per edge and supply at one point, of the Liberty file."""
    top = liberty.parse(text)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cross-check the supply split of the Liberty file")
    parser.add_argument("--lib", default=str(ROOT / "cells" / CELL / f"{CELL}__{CORNER}.lib"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / f"{CELL}.spice"))
    arguments = parser.parse_args(argv)
    try:
        for path in (arguments.lib, arguments.netlist):
            if not Path(path).is_file():
                raise CheckError(f"{path} not found")
        leakage, table, slew_ns, load_pf = from_liberty(Path(arguments.lib).read_text())
        static, energy = simulate(arguments.netlist, slew_ns, load_pf)
        lines, misses = compare(static, energy, leakage, table)
    except (CheckError, spice.SpiceError, liberty.LibertyError) as error:
        print(f"FAIL: {error}")
        return 1
    print("\n".join(lines))
    if misses:
        print(f"FAIL: {misses} figures differ")
        return 1
    print("PASS: every supply's leakage and energy agrees")
    return 0


if __name__ == "__main__":
    sys.exit(main())
