"""Margins bench cross-check"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import cdl, extracted, spice  # noqa: E402
from malift.squarelaw import SquareLawError  # noqa: E402
import lsdvf4_crosscheck as second  # noqa: E402
import lsdvf4_sizing as sizing  # noqa: E402
import margins  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "ma_lsdvf4_1.spice"
CDL = ROOT / "cells" / "ma_lsdvf4_1" / "ma_lsdvf4_1.cdl"
RUN = ROOT / "build" / "margins_crosscheck"

# the fight that each point shifts, at a combination where that edge is slow
POINTS = (("rise", ("sf", -40, 1.08, 3.6)), ("fall", ("ss", 125, 1.08, 3.0)))


def own_deck_delays(folder, cell_text, combo):
    """Both delays from the cross-check's own deck: a pulse source, meas and its own crossing code."""
    process, temperature, vdd, vddh = combo
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.txt").unlink(missing_ok=True)
    (folder / "ma_lsdvf4_1.sp").write_text(cell_text)
    measured = spice.run(second.transient_deck(combo), folder, ["rise_meas", "fall_meas"],
                         deck_name="transient.cir", timeout=300)
    times, a, x = second.read_wrdata(folder / "cell.txt", "time", ["v(a)", "v(x)"])
    result = second.delays(times, a, x, vdd, vddh)
    result.update(rise_meas=measured["rise_meas"], fall_meas=measured["fall_meas"])
    return result


def compare(edge, bench, own, plain):
    """The failures of one point: the bench against both of the own deck's figures, and the shift's sense."""
    failures = []
    for name, value in (("own deck", own[edge]), ("meas", own[f"{edge}_meas"])):
        if not second.agrees(bench[edge], value):
            failures.append(f"{edge}: bench {bench[edge]} s against {name} {value} s")
    if bench[edge] is None or plain[edge] is None or bench[edge] <= plain[edge]:
        failures.append(f"{edge}: the shifted run ({bench[edge]} s) is not slower than the unshifted one "
                        f"({plain[edge]} s), so the shift does not weaken the fight")
    return failures


def crosscheck():
    cell = extracted.cell(NETLIST, "ma_lsdvf4_1")
    schematic = cdl.read(CDL, "ma_lsdvf4_1")
    failures = []
    for edge, combo in POINTS:
        label = f"{edge}_{combo[0]}_{combo[1]}C_{combo[2]}V_{combo[3]}V".replace("-", "m")
        shifts, per_finger = margins.offsets(cell, schematic, edge)
        text = margins.shifted_text(cell, per_finger)
        print(f"{label}: {', '.join(f'{name} {shift * 1e3:.1f} mV' for name, shift in shifts.items())}", flush=True)
        bench = margins.simulate(RUN / label / "bench", text, combo, edge, "lsdvf4_1")
        plain = margins.simulate(RUN / label / "plain", extracted.text(cell), combo, edge, "lsdvf4_1")
        own = own_deck_delays(RUN / label / "own", text, combo)
        for name, value in (("bench", bench[edge]), ("unshifted", plain[edge]), ("own_deck", own[edge]),
                            ("meas", own[f"{edge}_meas"])):
            if value is None:
                failures.append(f"{label}: {name} delay missing")
                continue
            print(f"{label}_{name}_ns = {value * 1e9:.4f}", flush=True)
        failures += [f"{label}: {failure}" for failure in compare(edge, bench, own, plain)]
    return failures


def main():
    try:
        failures = crosscheck()
    except (extracted.NetlistError, cdl.CdlError, spice.SpiceError, sizing.JudgeError, second.CheckError,
            SquareLawError, margins.MarginsError, OSError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    for failure in failures:
        print(f"DIFFERS {failure}", flush=True)
    print("margins cross-check: " + ("DIFFERS" if failures else "agrees"), flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
