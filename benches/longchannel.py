"""Long-channel delay factors against ngspice"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift import cdl, spice  # noqa: E402

RUN = ROOT / "build" / "longchannel"
KIT_CELL = "sg13g2_inv_1"
KIT_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
VDDS = (1.2, 1.0, 0.8)
REFERENCE_VDD = 1.2
VT = 0.3
PROCESS, TEMPERATURE = "tt", 25
FANOUT = 4

# the input ramp has the same 20 to 80 % time at every VDD
SLEW = 50e-12
RAMP = SLEW / 0.6
EDGE_RISE = 1e-9
EDGE_FALL = 3e-9
STOP = 5e-9
STEP = 1e-12
SETTLED = 0.05

DELAYS = ("delay_rise", "delay_fall")
LEVELS = ("y_before_rise", "y_before_fall", "y_end")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    vdd: float
    factor: float
    factor_normalised: float
    delay_rise: float
    delay_fall: float
    delay: float
    delay_normalised: float
    ratio: float


def factor(vdd, vt=VT):
    """The lecture's long-channel delay factor VDD / (VDD - Vt)^2, in 1/V."""
    if not (math.isfinite(vdd) and math.isfinite(vt)):
        raise BenchError(f"VDD = {vdd} V and Vt = {vt} V must be finite numbers")
    if vt >= vdd:
        raise BenchError(f"Vt = {vt} V is not below VDD = {vdd} V, so the square law gives no current")
    return vdd / (vdd - vt) ** 2


def normalise(values, reference=REFERENCE_VDD):
    """Each value divided by the value at the reference VDD."""
    if reference not in values:
        raise BenchError(f"no value at the reference VDD = {reference} V to normalise to")
    base = values[reference]
    if not (math.isfinite(base) and base > 0):
        raise BenchError(f"the value at the reference VDD = {reference} V is {base}, not a positive number")
    return {vdd: value / base for vdd, value in values.items()}


def label(vdd):
    return f"{vdd:.2f}".replace(".", "p")


def kit_cdl():
    return spice.kit() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


def kit_inverter(path=None):
    """{"nmos": (W, L, ng), "pmos": (W, L, ng)} in metres of the kit's sg13g2_inv_1."""
    path = kit_cdl() if path is None else Path(path)
    cell = cdl.read(path, KIT_CELL)
    sizes = {}
    for device in cell.devices:
        kinds = [kind for kind, model in KIT_MODELS.items() if device.model == model]
        if not kinds:
            raise BenchError(f"{path}: {KIT_CELL} device {device.name} is a {device.model}, "
                             f"not one of {', '.join(KIT_MODELS.values())}")
        kind = kinds[0]
        if kind in sizes:
            raise BenchError(f"{path}: {KIT_CELL} has more than one {device.model}")
        drain, gate = device.nets[0].upper(), device.nets[1].upper()
        if (drain, gate) != ("Y", "A"):
            raise BenchError(f"{path}: {KIT_CELL} device {device.name} has drain {drain} and gate {gate}, "
                             f"not Y and A")
        if device.params.get("m", 1.0) != 1.0:
            raise BenchError(f"{path}: {KIT_CELL} device {device.name} has m={device.params['m']:g}, not 1")
        sizes[kind] = (device.params["w"], device.params["l"], int(device.params.get("ng", 1)))
    missing = [model for kind, model in KIT_MODELS.items() if kind not in sizes]
    if missing:
        raise BenchError(f"{path}: {KIT_CELL} has no {' or '.join(missing)}")
    return sizes


def size_text(size):
    width, length, fingers = size
    return f"w={width * 1e6:.4g}u l={length * 1e6:.4g}u ng={fingers}"


def deck(vdd, sizes):
    """The inverter at one VDD, driving four of its own, with one rising and one falling input edge."""
    half = vdd / 2
    lines = [
        f"* sg13_lv inverter of {KIT_CELL} size into a fan-out of {FANOUT}, {PROCESS} {TEMPERATURE} C, "
        f"VDD = {vdd:g} V",
        f".lib cornerMOSlv.lib mos_{PROCESS}",
        f".temp {TEMPERATURE}",
        ".subckt inverter y a vdd vss",
        f"xn y a vss vss {KIT_MODELS['nmos']} {size_text(sizes['nmos'])}",
        f"xp y a vdd vdd {KIT_MODELS['pmos']} {size_text(sizes['pmos'])}",
        ".ends inverter",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        f"va a 0 pwl(0 0 {EDGE_RISE:g} 0 {EDGE_RISE + RAMP:g} {vdd:g} "
        f"{EDGE_FALL:g} {vdd:g} {EDGE_FALL + RAMP:g} 0)",
        "xdut y a vdd vss inverter",
    ]
    lines += [f"xload{n} out{n} y vdd vss inverter" for n in range(1, FANOUT + 1)]
    lines += [
        ".control",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        f"meas tran y_before_rise find v(y) at={EDGE_RISE:g}",
        f"meas tran y_before_fall find v(y) at={EDGE_FALL:g}",
        f"meas tran y_end find v(y) at={STOP:g}",
        f"meas tran delay_fall trig v(a) val={half:g} rise=1 targ v(y) val={half:g} fall=1",
        f"meas tran delay_rise trig v(a) val={half:g} fall=1 targ v(y) val={half:g} rise=1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure(text, vdd, deck_path="deck"):
    """Output rise and fall delays in seconds from one run's output, which must be whole."""
    spice.check(text, deck_path)
    values = spice.parse(text, list(LEVELS + DELAYS), deck_path)

    # an output that never reached its rail gives a delay of a partial swing
    for name, rail in (("y_before_rise", vdd), ("y_before_fall", 0.0), ("y_end", vdd)):
        if abs(values[name] - rail) > SETTLED * vdd:
            raise BenchError(f"{deck_path}: {name} = {values[name]:g} V is not within "
                             f"{SETTLED:.0%} of VDD of {rail:g} V")
    for name in DELAYS:
        if values[name] <= 0:
            raise BenchError(f"{deck_path}: {name} = {values[name]:g} s is not a positive delay")
    return values["delay_rise"], values["delay_fall"]


def simulate(vdd, sizes, folder=RUN):
    name = f"vdd_{label(vdd)}"
    output = spice.execute(deck(vdd, sizes), Path(folder) / name, f"{name}.cir")
    return measure(output.text, vdd, output.deck)


def rows(delays, vt=VT):
    """One row per VDD from {VDD: (rise, fall)}, comparing normalised factors with normalised delays."""
    if set(delays) != set(VDDS):
        raise BenchError(f"delays are given at {sorted(delays)} V, not at {sorted(VDDS)} V")
    factors = {vdd: factor(vdd, vt) for vdd in VDDS}
    factors_normalised = normalise(factors)
    means = {vdd: (rise + fall) / 2 for vdd, (rise, fall) in delays.items()}
    means_normalised = normalise(means)
    return [
        Row(vdd, factors[vdd], factors_normalised[vdd], delays[vdd][0], delays[vdd][1], means[vdd],
            means_normalised[vdd], means_normalised[vdd] / factors_normalised[vdd])
        for vdd in VDDS
    ]


def table(result):
    """The comparison as an RST simple table."""
    header = ("VDD (V)", "raw factor (1/V)", "normalised factor", "ngspice delay (ps)",
              "normalised delay", "ratio")
    body = [(f"{row.vdd:.2f}", f"{row.factor:.2f}", f"{row.factor_normalised:.2f}",
             f"{row.delay * 1e12:.1f}", f"{row.delay_normalised:.2f}", f"{row.ratio:.3f}") for row in result]
    widths = [max(len(text) for text in column) for column in zip(header, *body)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    return lines


def figures(result):
    """The figures as name = number lines."""
    lines = []
    for row in result:
        tag = label(row.vdd)
        lines += [
            f"factor_raw_{tag} = {row.factor:.6g}",
            f"factor_normalised_{tag} = {row.factor_normalised:.6g}",
            f"delay_rise_ps_{tag} = {row.delay_rise * 1e12:.6g}",
            f"delay_fall_ps_{tag} = {row.delay_fall * 1e12:.6g}",
            f"delay_ps_{tag} = {row.delay * 1e12:.6g}",
            f"delay_normalised_{tag} = {row.delay_normalised:.6g}",
            f"ratio_{tag} = {row.ratio:.6g}",
        ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the long-channel delay factors with ngspice")
    parser.add_argument("--run", default=str(RUN), help="run folder under build/")
    parser.add_argument("--table", default=str(RUN / "table.rst"), help="RST table to write")
    arguments = parser.parse_args(argv)
    try:
        # read the kit's inverter sizes
        path = kit_cdl()
        sizes = kit_inverter(path)
        print(f"longchannel: {KIT_CELL} from {path}: NMOS {size_text(sizes['nmos'])}, "
              f"PMOS {size_text(sizes['pmos'])}")

        # simulate one VDD at a time
        delays = {}
        for vdd in VDDS:
            print(f"longchannel: simulating at VDD = {vdd:.2f} V, {PROCESS}, {TEMPERATURE} C, "
                  f"input slew {SLEW * 1e12:g} ps, fan-out {FANOUT}")
            delays[vdd] = simulate(vdd, sizes, arguments.run)
        result = rows(delays)

        # print and write the table
        lines = table(result)
        print("\n".join(lines))
        print("\n".join(figures(result)))
        Path(arguments.table).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.table).write_text("\n".join(lines) + "\n")
        print(f"longchannel: table written to {arguments.table}")
    except (BenchError, cdl.CdlError, spice.SpiceError, OSError) as error:
        print(f"FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
