"""ngspice decks of the characteriser"""

from pathlib import Path

from malift.char import corners

# the kit's index grids: 20 to 80 % input slews in ns, loads in pF
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# the kit's thresholds, as shares of the swing
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# time before the edge, and the time after the edge in which the output must settle
START_S = 1e-9
SETTLE_S = 5e-9
SETTLE_S_PER_F = 30e-9 / 1e-12
STEP_S = 5e-12

# raw figures of every point of a table deck; the _last crossings show an output
# that crosses twice, and edge is the time in which the input moves
TABLE_FIGURES = ("tin", "tout", "tlow", "thigh", "tout_last", "tlow_last", "thigh_last",
                 "vstart", "vend", "qin", "qin_edge", "window", "edge")


def charge_name(pin):
    return "q" + pin.lower()


def figures(cell, sides):
    """Names of the raw figures that a table deck prints for every point."""
    return TABLE_FIGURES + tuple(charge_name(pin) for pin in cell.supplies + (cell.ground,) + tuple(sorted(sides)))


def edge(waveform, slew_ns):
    """Times from the start of the input edge, in s, and shares of the swing, for one index slew.

    The shape is scaled as signoff's arcs check scales it: its 20 to 80 % time
    becomes the slew.
    """
    times, shares = waveform
    low, high = interpolate(SLEW_LOW, shares, times), interpolate(SLEW_HIGH, shares, times)
    scale = slew_ns * 1e-9 / (high - low)
    return tuple((time - times[0]) * scale for time in times), tuple(shares)


def interpolate(share, shares, times):
    for (t0, s0), (t1, s1) in zip(zip(times, shares), zip(times[1:], shares[1:])):
        if s0 <= share <= s1:
            return t0 + (share - s0) / (s1 - s0) * (t1 - t0)
    raise corners.CornerError(f"the input waveform never reaches {share:.0%} of its swing")


def stop_s(edge_s, load_pf):
    """End of a run: the edge, then the settling time, on a whole number of time steps.

    ngspice 45 aborts a repeated tran near its stop time ("timestep too small")
    for some stop times; whole steps ran clean in trials.
    """
    return round((START_S + edge_s + SETTLE_S + SETTLE_S_PER_F * load_pf * 1e-12) / STEP_S) * STEP_S


def header(cell, corner, netlist, title):
    lines = [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".include {Path(netlist).absolute()}",
        f".temp {corner.temp:g}",
    ]
    for pin in cell.supplies + (cell.ground,):
        lines.append(f"v{pin.lower()} {pin} 0 {corner.supply(pin):g}")
    return lines


def instance(cell, ports):
    return f"xdut {' '.join(ports)} {cell.name}"


def pwl(times, shares, start, end, at=START_S):
    """PWL points of an input edge from start to end volts that begins at time at."""
    points = [(0.0, start)] + [(at + time, start + share * (end - start)) for time, share in zip(times, shares)]
    return " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points)


def table_deck(cell, corner, netlist, ports, arc, input_edge, sides, waveform,
               slews_ns=SLEWS_NS, loads_pf=LOADS_PF):
    """One table of an arc in one process: every slew and load, the loads in a loop."""
    output_edge = arc.output_edge(input_edge)
    low, high = (0.0, corner.supply(cell.inputs[arc.pin]))
    start, end = (low, high) if input_edge == "rise" else (high, low)
    out_supply = corner.supply(cell.outputs[arc.output][0])
    title = (f"{cell.name} {arc.pin} {input_edge} to {arc.output} {output_edge} at {corner.name}, "
             f"{len(slews_ns)} slews by {len(loads_pf)} loads")
    lines = header(cell, corner, netlist, title)

    # inputs, load and cell
    times, shares = edge(waveform, slews_ns[0])
    lines.append(f"vin {arc.pin} 0 pwl({pwl(times, shares, start, end)})")
    for pin, level in sorted(sides.items()):
        lines.append(f"v{pin.lower()} {pin} 0 {corner.supply(cell.inputs[pin]) if level else 0:g}")
    lines.append(f"cload {arc.output} 0 {loads_pf[0]:g}p")
    lines.append(instance(cell, ports))

    # every slew, then a loop over the loads
    loads = " ".join(f"{value * 1e-12:.6g}" for value in loads_pf)
    sources = [(pin, f"v{pin.lower()}") for pin in cell.supplies + (cell.ground,)]
    sources += [(pin, f"v{pin.lower()}") for pin in sorted(sides)]
    control = [".control", f"set loads = ( {loads} )"]
    for i, slew in enumerate(slews_ns, 1):
        times, shares = edge(waveform, slew)
        stops = " ".join(f"{stop_s(times[-1], load):.9g}" for load in loads_pf)
        control += [
            f"set stops = ( {stops} )",
            f"foreach j {' '.join(str(j + 1) for j in range(len(loads_pf)))}",
            "  let tstop = $stops[$j]",
            "  let tlast = tstop - 1e-12",
            f"  let edge = {times[-1]:.9g}",
            f"  alter @vin[pwl] = [ {pwl(times, shares, start, end)} ]",
            "  alter cload = $loads[$j]",
            f"  tran {STEP_S:g} $&tstop 0 {STEP_S:g}",
            f"  meas tran tin when v({arc.pin})={low + DELAY_SHARE * (high - low):g} {input_edge}=1",
            f"  meas tran tout when v({arc.output})={DELAY_SHARE * out_supply:g} {output_edge}=1",
            f"  meas tran tlow when v({arc.output})={SLEW_LOW * out_supply:g} {output_edge}=1",
            f"  meas tran thigh when v({arc.output})={SLEW_HIGH * out_supply:g} {output_edge}=1",
            f"  meas tran tout_last when v({arc.output})={DELAY_SHARE * out_supply:g} {output_edge}=last",
            f"  meas tran tlow_last when v({arc.output})={SLEW_LOW * out_supply:g} {output_edge}=last",
            f"  meas tran thigh_last when v({arc.output})={SLEW_HIGH * out_supply:g} {output_edge}=last",
            f"  meas tran vstart find v({arc.output}) at={0.9 * START_S:g}",
            f"  meas tran vend find v({arc.output}) at=$&tlast",
            f"  meas tran qin integ i(vin) from={START_S:g} to=$&tstop",
            f"  meas tran qin_edge integ i(vin) from={START_S:g} to={START_S + times[-1]:.9g}",
        ]
        for pin, source in sources:
            control.append(f"  meas tran {charge_name(pin)} integ i({source}) from={START_S:g} to=$&tstop")
        control.append(f"  let window = tstop - {START_S:g}")
        for name in figures(cell, sides):
            control.append(f'  echo "point {i} $j {name} = $&{name}"')
        control += ["  destroy all", "end"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def leakage_deck(cell, corner, netlist, ports, states):
    """Currents of the supplies and inputs at the operating point of each input state, in one process."""
    title = f"{cell.name} leakage at {corner.name}, {len(states)} input states"
    lines = header(cell, corner, netlist, title)
    inputs = sorted(cell.inputs)
    for pin in inputs:
        lines.append(f"vin{pin.lower()} {pin} 0 0")
    lines.append(instance(cell, ports))

    control = [".control"]
    for pin in inputs:
        levels = " ".join(f"{corner.supply(cell.inputs[pin]) if state[pin] else 0:g}" for state in states)
        control.append(f"set level{pin.lower()} = ( {levels} )")
    control.append(f"foreach k {' '.join(str(k + 1) for k in range(len(states)))}")
    for pin in inputs:
        control.append(f"  alter vin{pin.lower()} dc = $level{pin.lower()}[$k]")
    control.append("  op")
    for pin in sorted(cell.outputs):
        control.append(f"  let v_{pin.lower()} = v({pin})")
        control.append(f'  echo "state $k v_{pin.lower()} = $&v_{pin.lower()}"')
    for name, source in current_names(cell):
        control.append(f"  let {name} = i({source})")
        control.append(f'  echo "state $k {name} = $&{name}"')
    control += ["  destroy all", "end", ".endc", ".end", ""]
    return "\n".join(lines + control)


def current_names(cell):
    """(figure, source) of every supply and input current of the leakage deck."""
    return ([(f"i_{supply.lower()}", f"v{supply.lower()}") for supply in cell.supplies]
            + [(f"iin_{pin.lower()}", f"vin{pin.lower()}") for pin in sorted(cell.inputs)])
