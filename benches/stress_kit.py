"""Device stress of a kit flip-flop"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from malift import benchenv, extracted, spice  # noqa: E402
import stress  # noqa: E402
import stress_crosscheck  # noqa: E402

KIT_FLOP = "sg13g2_dfrbp_1"
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the configuration's corners: name, process, temperature, VDD, VDDH
CORNERS = {
    "typ_1p20V_3p30V_25C": ("typ_1p20V_3p30V_25C", "tt", 25, 1.2, 3.3),
    "slow_1p08V_3p00V_125C": ("slow_1p08V_3p00V_125C", "ss", 125, 1.08, 3.0),
    "cold_1p08V_3p60V_m40C": ("cold_1p08V_3p60V_m40C", "ss", -40, 1.08, 3.6),
}


def kit_flop(name=KIT_FLOP, model="ma_dfrls_1"):
    """The kit flop under the project flop's own sequence, with Q_N beside Q at VDD."""
    own = stress.FLOPS[model]

    def both(outputs):
        return {"Q": outputs["Q"], "Q_N": 1 - outputs["Q"]}

    return stress.Flop(
        name=name,
        inputs=dict(own.inputs),
        outputs={"Q": ("VDD", None), "Q_N": ("VDD", None)},
        sequence=tuple((dict(levels), both(outputs)) for levels, outputs in own.sequence),
        held=tuple((dict(levels), both(outputs)) for levels, outputs in own.held),
        models=LV_MODELS,
        supplies=("VDD",),
    )


def worst_lv(peaks):
    """The thin-oxide peak with the greatest share of VDD; the first of equal ones."""
    own = [peak for peak in peaks if peak.oxide == "lv"]
    if not own:
        raise stress.StressError("no sg13_lv device peak, so the thin-oxide figure cannot be judged")
    return stress.worst(own, lambda peak: peak.share)


def measure(netlist, corner, folder):
    """Thin-oxide peaks of the kit flop at the corner's supplies and at the rating."""
    if corner not in CORNERS:
        raise stress.StressError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise stress.StressError(f"{netlist}: no extracted netlist of {KIT_FLOP}")
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(stress_crosscheck.header_text(CORNERS[corner]))
    name, process, temperature, vdd, vddh = CORNERS[corner]
    run = benchenv.Run(name, process, vdd, vddh, temperature, netlist, header, folder / "bench")
    cell = extracted.cell(netlist, KIT_FLOP)
    stress.FLOPS.setdefault(KIT_FLOP, kit_flop())

    found = []
    for supplies in (stress.Supplies("corner", vdd, vddh), stress.Supplies("rating", stress.RATING_VDD, stress.RATING_VDDH)):
        peaks, drift, count, held = stress.simulate(cell, run, supplies)
        stress.check_models(stress.FLOPS[KIT_FLOP], peaks, f"{KIT_FLOP}, {supplies.describe()}")
        peak = worst_lv(peaks)
        print(f"{KIT_FLOP}, {supplies.describe()}: {count} input states settled and {held} held, "
              f"largest drift {drift * 1e3:.2f} mV", flush=True)
        print(f"  lv worst {peak.value:.4f} V ({100 * peak.share:.2f} % of VDD) across {peak.where()}", flush=True)
        found.append(peak)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="thin-oxide stress of the kit's flip-flop under the stress bench")
    parser.add_argument("--netlist", required=True, help="the kit flop's netlist as signoff extracts it")
    parser.add_argument("--corner", action="append", required=True, choices=sorted(CORNERS))
    parser.add_argument("--run", default="build/stress_kit", help="run folder")
    args = parser.parse_args(argv)
    try:
        peaks = [peak for corner in args.corner for peak in measure(args.netlist, corner, args.run)]
    except (extracted.NetlistError, spice.SpiceError, stress.StressError, OSError) as error:
        print(f"FAIL {error}", flush=True)
        return 1
    peak = worst_lv(peaks)
    print(f"kit_lv_max_over_vdd_pct = {100 * peak.share:.6f}", flush=True)
    print(f"worst kit_lv_max_over_vdd_pct: {peak.value:.6f} V across {peak.where()}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
