"""Race bench cross-check"""

import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import benchenv, extracted, spice  # noqa: E402
import race  # noqa: E402

CDL = ROOT / "cells" / "ma_dfrls_1" / "ma_dfrls_1.cdl"
CONFIG = ROOT / "signoff" / "malift.toml"
RUN = ROOT / "build" / "race_crosscheck"

# the race's worst combination: fast NMOS and slow PMOS ("fs", named "Fast n,
# Slow p" in cornerMOSlv.lib and cornerMOShv.lib), VDD 1.32 V, VDDH 3.0 V
PROCESS = "fs"
VDD = 1.32
VDDH = 3.0
TEMPERATURES = (-40, 125)
CLOCK_SLEWS_NS = (0.0186, 2.5074)
STORED = (1, 0)
DATA_SLEW_NS = 0.0186
OFFSET_PS = -2000

# own deck: CLK and D edges on the same timeline as the bench, a finer step
RISE_S = 1.8e-9
FALL_S = 10.3e-9
WINDOW_END_S = 17e-9
TRAN = "tran 1p 17n 0 5p"
MOVING_SHARE = 0.10
THRESHOLD_A = 100e-9 / 0.45
DISTURB_SHARE = 0.10

# agreement of the bench with the own deck
TIME_TOLERANCE_S = 5e-12
TIME_SHARE = 0.05
VOLT_TOLERANCE = 0.005


class CheckError(RuntimeError):
    pass


# inputs of both
def kit_models():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (folder / "cornerMOSlv.lib").is_file():
        raise CheckError(f"no cornerMOSlv.lib under {folder}")
    return folder


def header_text(temperature):
    models = kit_models()
    return (f"* {PROCESS} {temperature} C, VDD {VDD} V, VDDH {VDDH} V\n"
            f".lib {models / 'cornerMOSlv.lib'} mos_{PROCESS}\n.lib {models / 'cornerMOShv.lib'} mos_{PROCESS}\n"
            f".temp {temperature}\n.param vdd={VDD}\n.param vddh={VDDH}\n")


def cdl_subcircuit(path=CDL, name="ma_dfrls_1"):
    """The CDL's subcircuit, each M device an instance of the kit's subcircuit of the same name."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", name]:
            inside = True
        if inside:
            lines.append("X" + line[1:] if line.startswith("M") else line)
        if inside and words[:1] == [".ENDS"]:
            return "\n".join(lines) + "\n"
    raise CheckError(f"{path}: no complete .SUBCKT {name}")


def edge(slew_ns, middle_s, start, end):
    """PWL points of one edge of the configured [models] waveform, read here with tomllib."""
    points = tomllib.loads(CONFIG.read_text())["models"]["waveform"]
    times = [point[0] for point in points]
    shares = [point[1] for point in points]

    def at(share):
        for k in range(1, len(shares)):
            if shares[k - 1] <= share <= shares[k]:
                return times[k - 1] + (share - shares[k - 1]) / (shares[k] - shares[k - 1]) * (times[k] - times[k - 1])
        raise CheckError(f"the waveform never reaches {share}")

    scale = slew_ns * 1e-9 / (at(0.8) - at(0.2))
    return [(middle_s + (time - at(0.5)) * scale, start + share * (end - start)) for time, share in points]


def pwl(points):
    return " ".join(f"{time:.12g} {volts:.6g}" for time, volts in points)


# own decks
def threshold_deck(temperature):
    return f"""* hv NMOS threshold, current sensed at the source
{header_text(temperature)}
vd d 0 {VDD}
vg g 0 0
xn d g s 0 sg13_hv_nmos w=1u l=0.45u ng=1
vsense s 0 0
.control
dc vg 0 {VDD} 0.5m
meas dc vth find v(g) when i(vsense)={THRESHOLD_A:.6g}
.endc
.end
"""


def transient_deck(temperature, stored, clock_slew_ns, vth):
    high_net, low_net = ("s", "sb") if stored else ("sb", "s")
    gate = "mb" if stored else "m"
    old, new = stored * VDD, (1 - stored) * VDD
    clock = [(0, 0)] + edge(clock_slew_ns, RISE_S, 0, VDD) + edge(clock_slew_ns, FALL_S, VDD, 0)
    data = [(0, old)] + edge(DATA_SLEW_NS, FALL_S + OFFSET_PS * 1e-12, old, new)
    rail = stored * VDDH
    return f"""* ma_dfrls_1 falling-edge race by hand, stored {stored}, CLK {clock_slew_ns} ns
{header_text(temperature)}
{cdl_subcircuit()}
Vgnd VSS 0 0
Vlow VDD 0 {VDD}
Vhigh VDDH 0 {VDDH}
Vrst RESET_B 0 {VDD}
Vck CLK 0 pwl({pwl(clock)})
Vdata D 0 pwl({pwl(data)})
Cq Q 0 1f
X1 Q D CLK RESET_B VDD VDDH VSS ma_dfrls_1
.control
{TRAN}
meas tran t_clk when v(clk)={VDD / 2:.6g} fall=1
meas tran t_clki when v(x1.clki)={vth:.6g} fall=1
meas tran t_gate when v(x1.{gate})={MOVING_SHARE * VDD:.6g} rise=1
meas tran q_low min v(q) from={FALL_S:.6g} to={WINDOW_END_S:.6g}
meas tran q_high max v(q) from={FALL_S:.6g} to={WINDOW_END_S:.6g}
meas tran high_least min v(x1.{high_net}) from={FALL_S:.6g} to={WINDOW_END_S:.6g}
meas tran low_most max v(x1.{low_net}) from={FALL_S:.6g} to={WINDOW_END_S:.6g}
let q_off = max(abs(q_low - {rail}), abs(q_high - {rail}))
print q_off
.endc
.end
"""


def own(folder, temperature, stored, clock_slew_ns):
    folder.mkdir(parents=True, exist_ok=True)
    vth = spice.run(threshold_deck(temperature), folder / "threshold", ["vth"], "threshold.cir", timeout=120)["vth"]
    names = ["t_clk", "t_clki", "t_gate", "q_off", "high_least", "low_most"]
    found = spice.run(transient_deck(temperature, stored, clock_slew_ns, vth), folder / "transient", names,
                      "transient.cir", timeout=300)
    return {
        "vth": vth,
        "clock_time": found["t_clki"] - found["t_clk"],
        "gate_time": found["t_gate"] - found["t_clk"],
        "race_margin": found["t_gate"] - found["t_clki"],
        "q_deviation": found["q_off"],
        "slave_margin": min(found["high_least"] - VDDH / 2, VDDH / 2 - found["low_most"]),
        "disturbed": found["q_off"] > DISTURB_SHARE * VDDH or found["high_least"] < VDDH / 2
        or found["low_most"] > VDDH / 2,
    }


# the bench at the same point
def bench(folder, temperature, stored, clock_slew_ns):
    folder.mkdir(parents=True, exist_ok=True)
    netlist, header = folder / "cells.spice", folder / "header.spice"
    netlist.write_text("* ma_dfrls_1 from its CDL\n" + cdl_subcircuit())
    header.write_text(header_text(temperature))
    run = benchenv.Run(f"{PROCESS}_{temperature}C", PROCESS, VDD, VDDH, float(temperature), netlist, header, folder)
    cell = race.check_cell(extracted.read(netlist), "ma_dfrls_1")
    vth = race.measure_threshold(run)
    mode = race.FLOPS["ma_dfrls_1"].modes[0]
    group = race.Group("ma_dfrls_1", mode, stored, clock_slew_ns, DATA_SLEW_NS)
    (result,) = race.simulate(cell, group, run, race.corners_waveform(), vth, (OFFSET_PS,))
    return {
        "vth": vth, "clock_time": result.clock_time, "gate_time": result.gate_time,
        "race_margin": result.race_margin, "q_deviation": result.q_deviation,
        "slave_margin": result.slave_margin, "disturbed": result.disturbed,
    }


def close(value, reference, tolerance, share=0.0):
    if value is None or reference is None or not (math.isfinite(value) and math.isfinite(reference)):
        return False
    return abs(value - reference) <= max(tolerance, share * abs(reference))


def compare(bench_values, own_values):
    """The disagreements of one point, each a line of text."""
    failures = []
    for key in ("clock_time", "gate_time", "race_margin"):
        if not close(bench_values.get(key), own_values.get(key), TIME_TOLERANCE_S, TIME_SHARE):
            failures.append(f"{key}: bench {bench_values.get(key)} s against own deck {own_values.get(key)} s")
    for key in ("vth", "q_deviation", "slave_margin"):
        if not close(bench_values.get(key), own_values.get(key), VOLT_TOLERANCE):
            failures.append(f"{key}: bench {bench_values.get(key)} V against own deck {own_values.get(key)} V")
    if bench_values.get("disturbed") is not own_values.get("disturbed"):
        failures.append(f"verdict: bench disturbed={bench_values.get('disturbed')}, "
                        f"own deck disturbed={own_values.get('disturbed')}")
    margin = own_values.get("race_margin")
    if margin is not None and own_values.get("disturbed") is False and margin <= 0:
        failures.append(f"the own deck's data gate moves {-margin * 1e12:.1f} ps before the stack closes, "
                        "yet neither deck sees a disturbance")
    return failures


def crosscheck():
    failures = []
    for temperature in TEMPERATURES:
        for clock_slew in CLOCK_SLEWS_NS:
            for stored in STORED:
                label = f"{PROCESS}_{temperature}C_clk{clock_slew:g}_v{stored}".replace("-", "m")
                mine = own(RUN / label / "own", temperature, stored, clock_slew)
                theirs = bench(RUN / label / "bench", temperature, stored, clock_slew)
                print(f"{label}: hv threshold {theirs['vth']:.4f} / {mine['vth']:.4f} V, clki below it "
                      f"{theirs['clock_time'] * 1e12:.1f} / {mine['clock_time'] * 1e12:.1f} ps, data gate "
                      f"moving {theirs['gate_time'] * 1e12:.1f} / {mine['gate_time'] * 1e12:.1f} ps, race margin "
                      f"{theirs['race_margin'] * 1e12:.1f} / {mine['race_margin'] * 1e12:.1f} ps, Q off its rail "
                      f"{theirs['q_deviation'] * 1e3:.1f} / {mine['q_deviation'] * 1e3:.1f} mV, slave margin "
                      f"{theirs['slave_margin']:.4f} / {mine['slave_margin']:.4f} V (bench / own deck)", flush=True)
                failures += [f"{label}: {failure}" for failure in compare(theirs, mine)]
    return failures


def main():
    try:
        failures = crosscheck()
    except (CheckError, race.RaceError, spice.SpiceError, extracted.NetlistError, benchenv.BenchEnvError,
            OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    for failure in failures:
        print(f"DIFFERS {failure}", flush=True)
    print("race cross-check: " + ("DIFFERS" if failures else "agrees"), flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
