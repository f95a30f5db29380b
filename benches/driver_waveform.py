"""Input waveform from a kit pre-driver"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from malift import spice  # noqa: E402
from malift.char import corners  # noqa: E402

RUN = ROOT / "build" / "driver_waveform"
NETLIST = ROOT / "build" / "kitref" / "extracted" / "sg13g2_inv_1.spice"
PROCESS, TEMPERATURE, VDD = "tt", 25, 1.2

# the pre-driver drives one kit inv_1 and this much more, which gives about the
# middle slew of the index (0.33 ns)
LOAD_FF = 100
DRIVE_S = 10e-12
START_S = 1e-9
STOP_S = 6e-9
STEP_S = 1e-12

# shares of the swing at which the edge is sampled; the ends are taken at 0.1 % and 99.9 %
SHARES = (0.0, 0.01, 0.03, 0.06, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.94, 0.97, 0.99, 1.0)
END_SHARE = 0.001
DIGITS = 4
TOLERANCE = 0.002


class WaveformError(RuntimeError):
    pass


def deck(node_edge, netlist):
    """A kit inv_1 pre-driver switching node N, loaded by a kit inv_1 and a capacitor."""
    low, high = (VDD, 0.0) if node_edge == "rise" else (0.0, VDD)
    return "\n".join([
        f"* kit inv_1 pre-driver, node N {node_edge}, {PROCESS} {TEMPERATURE} C",
        f".lib cornerMOSlv.lib mos_{PROCESS}",
        f".include {Path(netlist).absolute()}",
        f".temp {TEMPERATURE}",
        f"vvdd VDD 0 {VDD}",
        "vvss VSS 0 0",
        f"vin IN 0 pwl(0 {low} {START_S:g} {low} {START_S + DRIVE_S / 0.6:g} {high})",
        "xdriver N IN VDD VSS sg13g2_inv_1",
        "xload Y N VDD VSS sg13g2_inv_1",
        f"cload N 0 {LOAD_FF}f",
        ".control",
        f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata edge.txt v(n)",
        ".endc",
        ".end",
        "",
    ])


def crossing(share, times, shares):
    """First time at which a rising share reaches share."""
    for (t0, s0), (t1, s1) in zip(zip(times, shares), zip(times[1:], shares[1:])):
        if s0 < share <= s1:
            return t0 + (share - s0) / (s1 - s0) * (t1 - t0)
    raise WaveformError(f"the edge never reaches {share:.1%} of its swing")


def normalise(times, shares):
    """Time of each of SHARES, from the 50 % crossing in units of the 20 to 80 % time."""
    if shares[-1] < 1 - END_SHARE:
        raise WaveformError(f"the edge ends at {shares[-1]:.2%} of its swing, short of {1 - END_SHARE:.1%}")
    low, middle, high = (crossing(share, times, shares) for share in (0.2, 0.5, 0.8))
    marks = [min(max(share, END_SHARE), 1 - END_SHARE) for share in SHARES]
    return [(crossing(mark, times, shares) - middle) / (high - low) for mark in marks]


def edge(node_edge, netlist, folder):
    print(f"driver waveform: pre-driver output {node_edge}")
    spice.execute(deck(node_edge, netlist), Path(folder) / node_edge, "edge.cir").check()
    time, volts = spice.read_wrdata(Path(folder) / node_edge / "edge.txt", "time", ["v(n)"])
    shares = [v / VDD if node_edge == "rise" else 1 - v / VDD for v in volts]
    return normalise(time, shares)


def shape(netlist=NETLIST, folder=RUN):
    """The mean of the rising and falling edge at each share, as [time, share] pairs."""
    rising, falling = edge("rise", netlist, folder), edge("fall", netlist, folder)
    return [[round((a + b) / 2, DIGITS), share] for a, b, share in zip(rising, falling, SHARES)]


def compare(points, config, root=ROOT):
    """Lines of differences between points and the configuration's [models] waveform."""
    times, shares = corners.waveform(config, root)
    if list(shares) != list(SHARES):
        return [f"{config}: the waveform's shares {list(shares)} are not {list(SHARES)}"]
    if [share for _, share in points] != list(SHARES):
        return [f"the pre-driver's shares {[share for _, share in points]} are not {list(SHARES)}"]
    return [f"share {share:g}: {config} gives {given:g}, the pre-driver {point[0]:g}"
            for given, share, point in zip(times, shares, points) if abs(given - point[0]) > TOLERANCE]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Normalised input edge of a kit inv_1 pre-driver")
    parser.add_argument("--netlist", default=str(NETLIST), help="kit inv_1 as signoff extract wrote it")
    parser.add_argument("--check", help="signoff configuration whose [models] waveform must equal the edge")
    arguments = parser.parse_args(argv)
    try:
        if not Path(arguments.netlist).is_file():
            raise WaveformError(f"{arguments.netlist} not found")
        points = shape(arguments.netlist)
        print("waveform = [" + ", ".join(f"[{time:g}, {share:g}]" for time, share in points) + "]")
        if arguments.check:
            differences = compare(points, arguments.check)
            if differences:
                print("\n".join(differences))
                print(f"FAIL: [models] waveform of {arguments.check} differs from the pre-driver's edge")
                return 1
            print(f"PASS: [models] waveform of {arguments.check} is the pre-driver's edge within {TOLERANCE:g}")
    except (WaveformError, spice.SpiceError, corners.CornerError) as error:
        print(f"FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
