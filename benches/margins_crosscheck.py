"""Margins bench cross-check"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import cdl, extracted, spice  # noqa: E402
from malift.squarelaw import SquareLawError  # noqa: E402
import dfrls_sizing as flop  # noqa: E402
import lsdvf4_crosscheck as second  # noqa: E402
import lsdvf4_sizing as sizing  # noqa: E402
import margins  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "ma_lsdvf4_1.spice"
CDL = ROOT / "cells" / "ma_lsdvf4_1" / "ma_lsdvf4_1.cdl"
RUN = ROOT / "build" / "margins_crosscheck"

# the fight that each point shifts, at a combination where that edge is slow
POINTS = (("rise", ("sf", -40, 1.08, 3.6)), ("fall", ("ss", 125, 1.08, 3.0)))

# the flop: each CLK-to-Q edge with its write shifted, where the write of 1 is slowest
FLOP_NETLIST = ROOT / "build" / "extracted" / "ma_dfrls_1.spice"
FLOP_CDL = ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl"
FLOP_COMBO = ("ss", -40, 1.08, 3.6)
FLOP_EDGES = (("rise", "write1", "write1_first"), ("fall", "write0", "write0"))

# the own deck's stimulus: reset until 2 ns, D high from 3 ns to 33 ns, CLK rising at 10 ns and 50 ns
FLOP_CLK = "pulse(0 {vdd} 10n 100p 100p 19.9n 40n)"
FLOP_D = "pulse(0 {vdd} 3n 100p 100p 29.9n 200n)"
FLOP_RESET_B = "pulse(0 {vdd} 2n 100p 100p 200n 400n)"
FLOP_STOP = 80e-9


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


def flop_deck(combo):
    """A second transient of the flop: pulse sources, meas and its own waveform file."""
    process, temperature, vdd, vddh = combo
    return f"""* ma_dfrls_1 margins cross-check, {process} {temperature} C VDD {vdd} V VDDH {vddh} V
.lib cornerMOSlv.lib mos_{process}
.lib cornerMOShv.lib mos_{process}
.temp {temperature}
.include ma_dfrls_1.sp

Vground vss 0 0
Vlow vdd vss {vdd}
Vhigh vddh vss {vddh}
Vclock clk vss {FLOP_CLK.format(vdd=vdd)}
Vdata d vss {FLOP_D.format(vdd=vdd)}
Vreset reset_b vss {FLOP_RESET_B.format(vdd=vdd)}
Xflop q d clk reset_b vdd vddh vss ma_dfrls_1
Cq q vss 10f

.control
set wr_singlescale
set wr_vecnames
tran 2p {FLOP_STOP:.6g} 0 10p
meas tran rise_meas trig v(clk) val={vdd / 2} rise=1 targ v(q) val={0.9 * vddh} rise=1
meas tran fall_meas trig v(clk) val={vdd / 2} rise=2 targ v(q) val={0.1 * vddh} fall=1
wrdata flop.txt v(clk) v(q)
.endc
.end
"""


def flop_delays(times, clk, q, vdd, vddh):
    """CLK's first two rising 50 % points to Q's rise past 90 % and fall past 10 % of VDDH."""
    first = second.crossing(times, clk, vdd / 2, True)
    if first is None:
        raise second.CheckError("CLK never rises in the own deck")
    # search on from 1 ns past each crossing, where CLK has left its 50 % level
    fall_start = second.crossing(times, clk, vdd / 2, False, first + 1e-9)
    later = None if fall_start is None else second.crossing(times, clk, vdd / 2, True, fall_start + 1e-9)
    if later is None:
        raise second.CheckError("CLK does not rise a second time in the own deck")
    rise = second.crossing(times, q, 0.9 * vddh, True, first)
    fall = second.crossing(times, q, 0.1 * vddh, False, later)
    return {"rise": None if rise is None or rise > later else rise - first,
            "fall": None if fall is None else fall - later}


def flop_own_delays(folder, cell_text, combo):
    process, temperature, vdd, vddh = combo
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "flop.txt").unlink(missing_ok=True)
    (folder / "ma_dfrls_1.sp").write_text(cell_text)
    measured = spice.run(flop_deck(combo), folder, ["rise_meas", "fall_meas"], deck_name="flop.cir", timeout=300)
    times, clk, q = second.read_wrdata(folder / "flop.txt", "time", ["v(clk)", "v(q)"])
    result = flop_delays(times, clk, q, vdd, vddh)
    result.update(rise_meas=measured["rise_meas"], fall_meas=measured["fall_meas"])
    return result


def flop_bench_delays(result):
    """The bench's first write of 1 and its write of 0, as rise and fall."""
    return {edge: result["delays"][event] for edge, _, event in FLOP_EDGES}


def flop_crosscheck(netlist=FLOP_NETLIST):
    cell = extracted.cell(netlist, "ma_dfrls_1")
    schematic = cdl.read(FLOP_CDL, "ma_dfrls_1")
    combo = FLOP_COMBO
    tag = f"{combo[0]}_{combo[1]}C_{combo[2]}V_{combo[3]}V".replace("-", "m")
    plain = flop_bench_delays(margins.simulate_flop(RUN / f"flop_{tag}" / "plain", extracted.text(cell), combo,
                                                    "none", "dfrls_1"))
    failures = []
    for edge, fight, _ in FLOP_EDGES:
        label = f"flop_{edge}_{tag}"
        shifts, per_finger = margins.offsets(cell, schematic, fight, fights=flop.FIGHTS)
        text = margins.shifted_text(cell, per_finger)
        print(f"{label}: {', '.join(f'{name} {shift * 1e3:.1f} mV' for name, shift in shifts.items())}", flush=True)
        bench = flop_bench_delays(margins.simulate_flop(RUN / label / "bench", text, combo, fight, "dfrls_1"))
        own = flop_own_delays(RUN / label / "own", text, combo)
        for name, value in (("bench", bench[edge]), ("unshifted", plain[edge]), ("own_deck", own[edge]),
                            ("meas", own[f"{edge}_meas"])):
            if value is None:
                failures.append(f"{label}: {name} delay missing")
                continue
            print(f"{label}_{name}_ns = {value * 1e9:.4f}", flush=True)
        failures += [f"{label}: {failure}" for failure in compare(edge, bench, own, plain)]
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flop-netlist", type=Path, default=FLOP_NETLIST, help="netlist that holds ma_dfrls_1")
    args = parser.parse_args(argv)
    try:
        failures = crosscheck() + flop_crosscheck(args.flop_netlist)
    except (extracted.NetlistError, cdl.CdlError, spice.SpiceError, sizing.JudgeError, flop.JudgeError,
            second.CheckError, SquareLawError, margins.MarginsError, OSError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    for failure in failures:
        print(f"DIFFERS {failure}", flush=True)
    print("margins cross-check: " + ("DIFFERS" if failures else "agrees"), flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
