"""ngspice decks of the characteriser"""

from pathlib import Path

# the kit's index grids: 20 to 80 % input slews in ns, loads in pF
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# the kit's thresholds, as shares of the swing
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# time before the edge, and the time after the ramp in which the output must settle
START_S = 1e-9
SETTLE_S = 5e-9
SETTLE_S_PER_F = 30e-9 / 1e-12
STEP_S = 5e-12

# raw figures of each point of a table deck; the _last crossings show an output that crosses twice
TABLE_FIGURES = ("tin", "tout", "tlow", "thigh", "tout_last", "tlow_last", "thigh_last",
                 "vstart", "vend", "qin", "window")


def ramp_s(slew_ns):
    """Full swing time of a straight ramp whose 20 to 80 % time is slew_ns."""
    return slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def settle_s(load_pf):
    return SETTLE_S + SETTLE_S_PER_F * load_pf * 1e-12


def charge_name(supply):
    return "q" + supply.lower()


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


def table_deck(cell, corner, netlist, ports, arc, input_edge, sides,
               slews_ns=SLEWS_NS, loads_pf=LOADS_PF):
    """One table of an arc in one process: every slew and load in a loop."""
    output_edge = arc.output_edge(input_edge)
    low, high = (0.0, corner.supply(cell.inputs[arc.pin]))
    start, end = (low, high) if input_edge == "rise" else (high, low)
    out_supply = corner.supply(cell.outputs[arc.output][0])
    title = (f"{cell.name} {arc.pin} {input_edge} to {arc.output} {output_edge} at {corner.name}, "
             f"{len(slews_ns)} slews by {len(loads_pf)} loads")
    lines = header(cell, corner, netlist, title)

    # inputs, load and cell
    lines.append(f"vin {arc.pin} 0 pwl(0 {start:g} {START_S:g} {start:g} {START_S + ramp_s(slews_ns[0]):g} {end:g})")
    for pin, level in sorted(sides.items()):
        lines.append(f"v{pin.lower()} {pin} 0 {corner.supply(cell.inputs[pin]) if level else 0:g}")
    lines.append(f"cload {arc.output} 0 {loads_pf[0]:g}p")
    lines.append(instance(cell, ports))

    # loop over the table's points
    slews = " ".join(f"{value * 1e-9:.6g}" for value in slews_ns)
    loads = " ".join(f"{value * 1e-12:.6g}" for value in loads_pf)
    control = [
        ".control",
        f"set slews = ( {slews} )",
        f"set loads = ( {loads} )",
        f"foreach i {' '.join(str(i + 1) for i in range(len(slews_ns)))}",
        f"  foreach j {' '.join(str(j + 1) for j in range(len(loads_pf)))}",
        f"    let tend = {START_S:g} + $slews[$i] / {SLEW_HIGH - SLEW_LOW:g}",
        f"    let tstop = tend + {SETTLE_S:g} + {SETTLE_S_PER_F:g} * $loads[$j]",
        "    let tlast = tstop - 1e-12",
        f"    alter @vin[pwl] = [ 0 {start:g} {START_S:g} {start:g} $&tend {end:g} ]",
        "    alter cload = $loads[$j]",
        f"    tran {STEP_S:g} $&tstop 0 {STEP_S:g}",
        f"    meas tran tin when v({arc.pin})={low + DELAY_SHARE * (high - low):g} {input_edge}=1",
        f"    meas tran tout when v({arc.output})={DELAY_SHARE * out_supply:g} {output_edge}=1",
        f"    meas tran tlow when v({arc.output})={SLEW_LOW * out_supply:g} {output_edge}=1",
        f"    meas tran thigh when v({arc.output})={SLEW_HIGH * out_supply:g} {output_edge}=1",
        f"    meas tran tout_last when v({arc.output})={DELAY_SHARE * out_supply:g} {output_edge}=last",
        f"    meas tran tlow_last when v({arc.output})={SLEW_LOW * out_supply:g} {output_edge}=last",
        f"    meas tran thigh_last when v({arc.output})={SLEW_HIGH * out_supply:g} {output_edge}=last",
        f"    meas tran vstart find v({arc.output}) at={0.9 * START_S:g}",
        f"    meas tran vend find v({arc.output}) at=$&tlast",
        f"    meas tran qin integ i(vin) from={START_S:g} to=$&tstop",
    ]
    for supply in cell.supplies:
        control.append(f"    meas tran {charge_name(supply)} integ i(v{supply.lower()}) from={START_S:g} to=$&tstop")
    control.append(f"    let window = tstop - {START_S:g}")
    for name in TABLE_FIGURES + tuple(charge_name(supply) for supply in cell.supplies):
        control.append(f'    echo "point $i $j {name} = $&{name}"')
    control += ["    destroy all", "  end", "end", ".endc", ".end", ""]
    return "\n".join(lines + control)


def leakage_deck(cell, corner, netlist, ports, states):
    """Supply currents at the operating point of each input state, in one process."""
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
    for supply in cell.supplies:
        control.append(f"  let i_{supply.lower()} = i(v{supply.lower()})")
        control.append(f'  echo "state $k i_{supply.lower()} = $&i_{supply.lower()}"')
    control += ["  destroy all", "end", ".endc", ".end", ""]
    return "\n".join(lines + control)
