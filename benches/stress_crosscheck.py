"""Device stress cross-check"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import benchenv, extracted, spice  # noqa: E402
import stress  # noqa: E402

RUN = ROOT / "build" / "stress_crosscheck"
CELL = "ma_lsdvf4_1"

# corners: name, process, temperature, VDD, VDDH
TYPICAL = ("typ_1p20V_3p30V_25C", "tt", 25, 1.2, 3.3)
COLD = ("cold_1p08V_3p60V_m40C", "ss", -40, 1.08, 3.6)

# A's edges, written out here rather than taken from the bench: time, level after, 20 to 80 % slew
EDGES = ((40e-9, 1, 0.0186e-9), (80e-9, 0, 0.0186e-9), (120e-9, 1, 2.5074e-9), (160e-9, 0, 2.5074e-9))
STOP_S = 200e-9
LOAD_PF = 0.3

# ngspice's meas against the bench's own maximum of the same samples
VALUE_TOLERANCE_V = 0.002
SHARE_TOLERANCE_PCT = 0.1
# settled values by hand, and the largest transient excess over them
SETTLED_TOLERANCE = 0.01
EXCESS_LIMIT = 0.10

# the long hold of A low at the cold corner, after one high state
HOLD_TIMES_S = (1e-6, 1e-5, 1e-4, 1e-3, 1e-2)
HOLD_FALL_S = 40e-9


class CheckError(RuntimeError):
    pass


def header_text(corner):
    name, process, temperature, vdd, vddh = corner
    models = spice.models()
    return "\n".join([
        f"* {name}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".temp {temperature}",
        f".param vdd={vdd}",
        f".param vddh={vddh}",
        "",
    ])


def bench_peaks(corner, netlist, folder):
    """Peaks of every device from the stress bench's own runs at one corner."""
    name, process, temperature, vdd, vddh = corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner))
    cell = extracted.cell(netlist, CELL)
    run = benchenv.Run(name, process, vdd, vddh, temperature, Path(netlist), header, folder / "bench")
    peaks, runs = stress.measure(run, {CELL: cell})
    return cell, peaks, runs


def node(cell, net):
    """A net as ngspice names it in the cross-check deck."""
    if net.lower() in (port.lower() for port in cell.ports):
        return net.lower()
    return f"xdut.{net.lower()}"


def pwl(vdd):
    points = [(0.0, 0.0)]
    level = 0.0
    for time, after, slew in EDGES:
        ramp = slew / 0.6
        points += [(time, level), (time + ramp, after * vdd)]
        level = after * vdd
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def windows():
    """The start state and the time after each edge, up to the next edge."""
    bounds = [0.0] + [time for time, _, _ in EDGES] + [STOP_S]
    return list(zip(bounds, bounds[1:]))


def preamble(title, corner, netlist, vdd, vddh, a_source):
    _, process, temperature, _, _ = corner
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerMOShv.lib mos_{process}",
        f".temp {temperature}",
        f".include {Path(netlist).absolute()}",
        "",
        "vss vss 0 0",
        f"vdd vdd 0 {vdd:g}",
        f"vddh vddh 0 {vddh:g}",
        f"va a 0 {a_source}",
        f"cx x 0 {LOAD_PF:g}p",
        f"xdut x a vdd vddh vss {CELL}",
        "",
        ".control",
    ]


def edges_deck(cell, netlist, vdd, vddh, pairs):
    """A's edges with meas of the largest difference of each pair, overall and per window.

    pairs maps a label to two nets; the settled pairs are read at the end of
    the start state (A low) and of the first high state."""
    title = f"stress cross-check of {CELL}, tt 25 C, VDD {vdd:g} V VDDH {vddh:g} V"
    lines = preamble(title, TYPICAL, netlist, vdd, vddh, f"pwl({pwl(vdd)})")
    lines.append(f"tran 5p {STOP_S:.6g} 0 20p")
    for label, (first, second) in pairs.items():
        difference = f"{label}_difference"
        lines += [f"let {difference} = v({node(cell, first)}) - v({node(cell, second)})",
                  f"meas tran {label}_up max {difference}", f"meas tran {label}_down min {difference}"]
        for k, (start, end) in enumerate(windows()):
            lines += [f"meas tran {label}_up{k} max {difference} from={start:.6g} to={end:.6g}",
                      f"meas tran {label}_down{k} min {difference} from={start:.6g} to={end:.6g}"]

    # MN0 drain to gate with A low, and MP1 source to gate with A high
    lines += [
        "let settled_lv_difference = v(xdut.an) - v(a)",
        "let settled_hv_difference = v(vddh) - v(xdut.out)",
        f"meas tran settled_lv find settled_lv_difference at={EDGES[0][0] - 1e-9:.6g}",
        f"meas tran settled_hv find settled_hv_difference at={EDGES[1][0] - 1e-9:.6g}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def edges_names(pairs):
    found = ["settled_lv", "settled_hv"]
    for label in pairs:
        found += [f"{label}_up", f"{label}_down"]
        for k in range(len(windows())):
            found += [f"{label}_up{k}", f"{label}_down{k}"]
    return found


def largest(values, label):
    """The largest |difference| of a pair, and the window that holds it."""
    overall = max(values[f"{label}_up"], -values[f"{label}_down"])
    per_window = [max(values[f"{label}_up{k}"], -values[f"{label}_down{k}"]) for k in range(len(windows()))]
    window = max(range(len(per_window)), key=lambda k: per_window[k])
    return overall, window


def compare(peak, overall, window, settled):
    """Lines of one class in one run, and the number of checks that disagree."""
    oxide, applied = peak.oxide, peak.applied
    kind, index = peak.part
    bench_window = index if kind == "edges" else None
    checks = [
        (f"bench {peak.value:.4f} V, meas {overall:.4f} V", abs(peak.value - overall) <= VALUE_TOLERANCE_V),
        (f"bench {100 * peak.share:.2f} %, meas over {applied:g} V {100 * overall / applied:.2f} %",
         abs(100 * peak.share - 100 * overall / applied) <= SHARE_TOLERANCE_PCT),
        (f"bench's worst in {kind} {index}, meas in edges {window}", bench_window == window),
        (f"settled {settled:.4f} V, by hand {applied:g} V", abs(settled - applied) <= SETTLED_TOLERANCE * applied),
        (f"bench over the hand value {peak.value / applied:.4f}, from 1 to {1 + EXCESS_LIMIT:g}",
         1 - SETTLED_TOLERANCE <= peak.value / applied <= 1 + EXCESS_LIMIT),
    ]
    lines = [f"{oxide} {peak.supplies.name:<6} {text:<70} {'agrees' if ok else 'DIFFERS'}" for text, ok in checks]
    return lines, sum(not ok for _, ok in checks)


def hold_deck(netlist, vdd, vddh):
    """The operating point of p with A low, and p over a long hold of A low after a high state."""
    title = f"stress cross-check of {CELL}, long hold of A low, ss -40 C, VDD {vdd:g} V VDDH {vddh:g} V"
    ramp = EDGES[1][2] / 0.6
    lines = preamble(title, COLD, netlist, vdd, vddh,
                     f"pwl(0 {vdd:g} {HOLD_FALL_S:.6g} {vdd:g} {HOLD_FALL_S + ramp:.6g} 0)")
    lines += [
        f"tran 1n {HOLD_TIMES_S[-1]:.6g} 0 {HOLD_TIMES_S[0] * 10:.6g}",
        *[f"meas tran p_hold{k} find v(xdut.p) at={time:.6g}" for k, time in enumerate(HOLD_TIMES_S)],
        "alter @va[pwl] = [ 0 0 1e-9 0 ]",
        "op",
        "let p_op = v(xdut.p)",
        'echo "p_op = $&p_op"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def compare_hold(peak, operating, held):
    """The bench's held value of p against the operating point, and the long hold never falling away from it."""
    checks = [
        (f"bench held {peak.value:.4f} V across {'-'.join(peak.pair)} of {peak.device}, op of p {operating:.4f} V",
         abs(peak.value - operating) <= VALUE_TOLERANCE_V),
        ("p never falls over the hold: " + ", ".join(f"{value:.3f}" for value in held) + " V",
         all(later >= earlier - VALUE_TOLERANCE_V for earlier, later in zip(held, held[1:]))),
        (f"p stays below its operating point over {HOLD_TIMES_S[-1] * 1e3:g} ms",
         max(held) <= operating + VALUE_TOLERANCE_V),
    ]
    lines = [f"lv hold   {text:<70} {'agrees' if ok else 'DIFFERS'}" for text, ok in checks]
    return lines, sum(not ok for _, ok in checks)


def check_typical(netlist, folder):
    cell, peaks, runs = bench_peaks(TYPICAL, netlist, folder / "typical")
    lines, misses = [], 0
    for supplies in runs:
        worst = {}
        for oxide in stress.CLASSES:
            own = [peak for peak in peaks if peak.oxide == oxide and peak.supplies == supplies]
            if not own:
                raise CheckError(f"the bench gives no sg13_{oxide} device in the {supplies.describe()}")
            worst[oxide] = stress.worst(own, lambda peak: peak.value)
        pairs = {oxide: tuple(peak.nets["dgsb".index(terminal)] for terminal in peak.pair)
                 for oxide, peak in worst.items()}
        print(f"cross-check, {supplies.describe()}: lv pair {' '.join(pairs['lv'])}, "
              f"hv pair {' '.join(pairs['hv'])}", flush=True)
        text = edges_deck(cell, netlist, supplies.vdd, supplies.vddh, pairs)
        output = spice.execute(text, folder / "typical" / supplies.name, "crosscheck.cir", timeout=600)
        output.check()
        values = spice.parse(output.text, edges_names(pairs), output.deck)
        for oxide, peak in worst.items():
            overall, window = largest(values, oxide)
            own_lines, own_misses = compare(peak, overall, window, values[f"settled_{oxide}"])
            lines += own_lines
            misses += own_misses
    return lines, misses


def check_cold(netlist, folder):
    _, _, _, vdd, vddh = COLD
    cell, peaks, runs = bench_peaks(COLD, netlist, folder / "cold")
    corner = runs[0]
    held = [peak for peak in peaks if peak.oxide == "lv" and peak.supplies == corner and peak.part == ("held", 0)]
    if not held:
        raise CheckError("the bench gives no lv device held with A low at the cold corner")
    peak = stress.worst(held, lambda item: item.value)
    nets = {peak.nets["dgsb".index(terminal)] for terminal in peak.pair}
    if nets != {"p", "VSS"}:
        raise CheckError(f"the bench's worst held lv pair is {' '.join(sorted(nets))}, not p and VSS as by hand")
    print(f"cross-check, cold corner: long hold of A low, bench's held worst across {peak.where()}", flush=True)
    output = spice.execute(hold_deck(netlist, vdd, vddh), folder / "cold" / "hold", "hold.cir", timeout=600)
    output.check()
    values = spice.parse(output.text, ["p_op"] + [f"p_hold{k}" for k in range(len(HOLD_TIMES_S))], output.deck)
    return compare_hold(peak, values["p_op"], [values[f"p_hold{k}"] for k in range(len(HOLD_TIMES_S))])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cross-check the stress bench with ngspice meas and by hand")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / f"{CELL}.spice"))
    parser.add_argument("--run", default=str(RUN))
    arguments = parser.parse_args(argv)
    try:
        lines, misses = check_typical(arguments.netlist, Path(arguments.run))
        hold_lines, hold_misses = check_cold(arguments.netlist, Path(arguments.run))
    except (CheckError, stress.StressError, extracted.NetlistError, spice.SpiceError, OSError) as error:
        print(f"FAIL: {error}")
        return 1
    print("\n".join(lines + hold_lines))
    if misses + hold_misses:
        print(f"FAIL: {misses + hold_misses} checks differ")
        return 1
    print("PASS: the bench's worst pairs agree with ngspice meas and with the settled values by hand, "
          "and its held value of p with the operating point that a long hold approaches")
    return 0


if __name__ == "__main__":
    sys.exit(main())
