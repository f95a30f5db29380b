"""Contention bench"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift import benchenv, extracted, spice  # noqa: E402
from malift.squarelaw import SquareLawError, fit_linear, fit_saturation, inverter_point  # noqa: E402

# reference inverter, the size of ma_lsdvf4_1's output inverter
NMOS = (1.80, 0.45)
PMOS = (2.80, 0.40)
SWEEP_STEP = 0.01
LINEAR_DRAIN = 0.1
CONVERTERS = {"ma_lsdvf4_1": "lsdvf4"}
PORTS = ["X", "A", "VDD", "VDDH", "VSS"]
LOGIC_SHARE = 0.1


class ContentionError(RuntimeError):
    pass


def converter_lines(cell, label, a_level, vdd, vddh):
    return f"""
* {cell}, A at {a_level:g} V, on its own VDDH source
V{label}h {label}h 0 {vddh}
V{label}a {label}a 0 {a_level}
X{label} {label}x {label}a vdd {label}h 0 {cell}
"""


def deck(run, header, netlist, converters):
    body = []
    saved = []
    for cell, short in converters.items():
        for state, level in (("low", 0.0), ("high", run.vdd)):
            label = f"{short}_{state}"
            body.append(converter_lines(cell, label, level, run.vdd, run.vddh))
            saved += [f"let {label}_i = i(v{label}h)", f"let {label}_x = v({label}x)"]
    return f"""* contention bench, {run.corner}, {run.temp:g} C, VDD {run.vdd:g} V, VDDH {run.vddh:g} V
.include {header}
.include {netlist}

Vvdd vdd 0 {run.vdd}

* reference inverter with its input at VDD
Vinvh invh 0 {run.vddh}
Xinvn invy vdd 0 0 sg13_hv_nmos w={NMOS[0]}u l={NMOS[1]}u ng=1
Xinvp invy vdd invh invh sg13_hv_pmos w={PMOS[0]}u l={PMOS[1]}u ng=1
{''.join(body)}
* the reference inverter's devices alone
Vgn gn 0 0
Vdn dn 0 {run.vddh}
Xsn dn gn 0 0 sg13_hv_nmos w={NMOS[0]}u l={NMOS[1]}u ng=1
Vsp sp 0 {run.vddh}
Vgp sp gp 0
Vdp dp 0 {run.vddh - LINEAR_DRAIN}
Xsp dp gp sp sp sg13_hv_pmos w={PMOS[0]}u l={PMOS[1]}u ng=1

.control
set wr_singlescale
set wr_vecnames
op
let inv_i = i(vinvh)
let inv_y = v(invy)
{chr(10).join(saved)}
print inv_i inv_y {' '.join(line.split()[1] for line in saved)}
dc Vgn 0 {run.vddh} {SWEEP_STEP}
wrdata nmos.txt i(Vdn)
dc Vgp 0 {run.vddh} {SWEEP_STEP}
wrdata pmos.txt i(Vdp)
.endc
.end
"""


def prediction(nmos_sweep, pmos_sweep, vdd, vddh):
    """Square-law fits of both devices and the current at which they meet."""
    gates_n, currents_n = nmos_sweep
    gates_p, currents_p = pmos_sweep
    # ngspice gives the current into each source's positive node
    nmos_current = [-current for current in currents_n]
    pmos_current = list(currents_p)
    if max(nmos_current) <= 0 or max(pmos_current) <= 0:
        raise ContentionError("a device sweep has its current in the wrong sense")
    nmos = fit_saturation(gates_n, nmos_current)
    pmos = fit_linear(gates_p, pmos_current, LINEAR_DRAIN)
    point = inverter_point((nmos["gain"], nmos["threshold"]), (pmos["gain"], pmos["threshold"]), vdd, vddh)
    if not point["nmos_saturated"]:
        raise ContentionError(f"the square law leaves the NMOS out of saturation (output {point['out']:.3f} V), "
                              "so the lecture's argument does not hold")
    return nmos, pmos, point


def static_share(converter_currents, inverter_current):
    """The greatest static current of the converter's input states over the inverter's."""
    if not converter_currents:
        raise ContentionError("no converter state measured")
    for state, current in converter_currents.items():
        if current is None or not math.isfinite(current):
            raise ContentionError(f"converter current of state {state} missing")
    if inverter_current is None or not math.isfinite(inverter_current) or inverter_current <= 0:
        raise ContentionError("the reference inverter draws no static current")
    state = max(converter_currents, key=lambda name: abs(converter_currents[name]))
    return abs(converter_currents[state]) / inverter_current, state


def check_logic(label, x, a_high, vddh):
    """X must follow A, or the static current is that of a cell in the wrong state."""
    if a_high and x < (1 - LOGIC_SHARE) * vddh:
        raise ContentionError(f"{label}: X is {x:.3f} V with A high, not within 10 % of VDDH")
    if not a_high and x > LOGIC_SHARE * vddh:
        raise ContentionError(f"{label}: X is {x:.3f} V with A low, not within 10 % of VSS")


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise ContentionError(f"{name} missing")
    print(f"{name} = {value:.6g}", flush=True)


def bench(run, cells=None):
    header = run.header.read_text()
    benchenv.check_header(header, run)
    cells = cells if cells is not None else extracted.read(run.netlist)
    converters = {}
    for cell, short in CONVERTERS.items():
        if cell in cells:
            if cells[cell].ports != PORTS:
                raise ContentionError(f"{cell} has the ports {' '.join(cells[cell].ports)}, "
                                      f"the bench connects {' '.join(PORTS)}")
            converters[cell] = short
    if not converters:
        raise ContentionError(f"the netlist holds none of the converters {', '.join(CONVERTERS)}")

    # simulate
    text = deck(run, run.header, run.netlist, converters)
    names = ["inv_i", "inv_y"] + [f"{short}_{state}_{kind}" for short in converters.values()
                                  for state in ("low", "high") for kind in ("i", "x")]
    for stale in ("nmos.txt", "pmos.txt"):
        (run.folder / stale).unlink(missing_ok=True)
    print(f"contention {run.corner}: {run.temp:g} C, VDD {run.vdd:g} V, VDDH {run.vddh:g} V", flush=True)
    values = spice.run(text, run.folder, names, deck_name="contention.cir", timeout=300)

    # the inverter and the square law
    inverter = -values["inv_i"]
    if values["inv_y"] <= run.vdd:
        raise ContentionError(f"the reference inverter's output is {values['inv_y']:.3f} V, "
                              "so its PMOS does not win and the bench does not show contention")
    nmos, pmos, point = prediction(spice.read_wrdata(run.folder / "nmos.txt", "v-sweep", ["i(vdn)"]),
                                   spice.read_wrdata(run.folder / "pmos.txt", "v-sweep", ["i(vdp)"]),
                                   run.vdd, run.vddh)
    print(f"square law: NMOS Vt {nmos['threshold']:.3f} V gain {nmos['gain'] * 1e6:.1f} uA/V2, "
          f"PMOS Vt {pmos['threshold']:.3f} V gain {pmos['gain'] * 1e6:.1f} uA/V2, "
          f"output {point['out']:.3f} V against {values['inv_y']:.3f} V simulated", flush=True)
    figure("inv_static_ua", inverter * 1e6)
    figure("inv_predicted_ua", point["current"] * 1e6)
    figure("inv_over_prediction", inverter / point["current"])

    # each converter in both input states
    for cell, short in converters.items():
        currents = {}
        for state in ("low", "high"):
            label = f"{cell} with A {state}"
            check_logic(label, values[f"{short}_{state}_x"], state == "high", run.vddh)
            currents[state] = -values[f"{short}_{state}_i"]
            print(f"{label}: VDDH current {currents[state] * 1e9:.4g} nA, X {values[f'{short}_{state}_x']:.3f} V",
                  flush=True)
        share, state = static_share(currents, inverter)
        print(f"{cell}: worst state A {state}", flush=True)
        figure(f"{short}_over_inv", share)


def main():
    try:
        run = benchenv.read()
        bench(run)
    except (benchenv.BenchEnvError, extracted.NetlistError, spice.SpiceError, SquareLawError,
            ContentionError, OSError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
