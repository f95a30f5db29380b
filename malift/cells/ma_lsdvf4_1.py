"""ma_lsdvf4_1 generator"""

import math
import sys

from malift import tech, template
from malift.devices import draw_mos, column_x
from malift.cells import main
from malift.draw import Drawing, snap

NAME = "ma_lsdvf4_1"
WIDTH = 25 * template.SITE_WIDTH
H = template.HEIGHT

# device sizes as W per finger, fingers and L (um); the totals are the CDL's,
# and the sizing study is in doc/lsdvf4.rst
SIZES = {
    "MIN": (0.74, 1, 0.13),
    "MIP": (1.12, 1, 0.13),
    "M1": (0.90, 3, 0.13),
    "M2": (0.90, 3, 0.13),
    "M1C": (0.675, 4, 0.45),
    "M2C": (0.675, 4, 0.45),
    "M3": (0.30, 1, 1.50),
    "M4": (0.30, 1, 0.40),
    "MCP": (0.30, 1, 0.13),
    "MNQ": (0.30, 1, 0.13),
    "MON": (0.60, 3, 0.45),
    "MOP": (1.40, 2, 0.40),
}

# bands, lower-half frame
THIN_N_Y = 0.48
THICK_N_Y = 0.74
THIN_P_TOP = 3.22
THICK_N_TOP = THICK_N_Y + max(SIZES[name][0] for name in ("M1C", "M2C", "MON"))
ISLAND_Y = (THICK_N_TOP + tech.NW_TO_NACT["hv"], H - THICK_N_TOP - tech.NW_TO_NACT["hv"])
ISLAND_P_Y = ISLAND_Y[0] + tech.NW_OVER_PACT["hv"]
RAIL_CLEAR = template.VDD_RAIL[0] - tech.M1_SPACE - tech.M1_END
EDGE = 0.22
# ThickGateOx keeps half of TGO.e from the top and bottom edges, as from the sides
TGO_Y = (tech.TGO_WIDTH / 2, H - tech.TGO_WIDTH / 2)


class Half:
    """The upper half: the lower half's frame mirrored about the cell's middle."""

    def __init__(self, drawing):
        self.drawing = drawing

    def rect(self, layer, x0, y0, x1, y1):
        return self.drawing.rect(layer, x0, H - y1, x1, H - y0)

    def via1(self, x, y, **kwargs):
        self.drawing.via1(x, H - y, **kwargs)

    def poly_contact(self, x, y):
        self.drawing.poly_contact(x, H - y)


def size(name):
    w, nf, l = SIZES[name]
    return w, l, nf


def middle(device):
    return snap((device.y0 + device.y1) / 2)


def strip_to(drawing, device, k, y):
    """Extend column k's Metal1 strip to y."""
    xc = column_x(device, k)
    lo, hi = device.strips[k][0]
    drawing.rect("Metal1", xc - tech.CONT / 2, min(lo, y), xc + tech.CONT / 2, max(hi, y))


def gate_bar(drawing, device, y0, y1, x0=None, x1=None):
    """A GatPoly bar that joins every gate of the device."""
    left = device.gates[0][0] if x0 is None else x0
    right = device.gates[-1][1] if x1 is None else x1
    drawing.rect("GatPoly", left, y0, right, y1)
    # stretch the gates to a bar above their poly ends
    for g0, g1 in device.gates:
        drawing.rect("GatPoly", g0, device.y1, g1, y0)


def build():
    d = Drawing(NAME)
    up = Half(d)
    template.draw_rails(d, WIDTH)
    pad = tech.CONT / 2 + tech.CONT_IN_POLY

    # input inverter, 1.2 V
    w, l, nf = size("MIN")
    mn = draw_mos(d, "lv", "n", EDGE, THIN_N_Y, w, l, nf)
    w, l, nf = size("MIP")
    mp = draw_mos(d, "lv", "p", EDGE, THIN_P_TOP - w, w, l, nf)
    d.rect("GatPoly", mn.gates[0][0], mn.y1, mn.gates[0][1], mp.y0)
    strip_to(d, mn, 0, 0)
    strip_to(d, mp, 0, template.VDD_RAIL[0])
    a_x = column_x(mn, 1)
    d.rect("Metal1", a_x - tech.CONT / 2, mn.strips[1][0][0], a_x + tech.CONT / 2, mp.strips[1][0][1])
    a_pad_y = (mn.y1 + mp.y0) / 2 + 0.08
    a_pad_x = (mn.gates[0][0] + mn.gates[0][1]) / 2 - 0.155
    d.poly_contact(a_pad_x, a_pad_y)
    d.pin("Metal1", "A", 0.10, a_pad_y - pad, a_pad_x + pad, a_pad_y + pad)

    # M2, gate a, drain q
    w, l, nf = size("M2")
    m2 = draw_mos(d, "lv", "n", mn.x1 + tech.ACT_SPACE, THIN_N_Y, w, l, nf)
    for k in range(0, nf + 1, 2):
        strip_to(d, m2, k, 0)
    # the bar's left end passes 0.02 um from the inverter's NMOS, so it clears that Activ too
    bar_base = max(m2.y1, mn.y1)
    bar = (bar_base + 0.10, bar_base + 0.40)
    a_join_x = m2.x0 - 0.04
    gate_bar(d, m2, bar[0], bar[1], x0=a_join_x - pad)
    d.poly_contact(a_join_x, (bar[0] + bar[1]) / 2)
    d.rect("Metal1", a_x - tech.CONT / 2, bar[0], a_join_x + pad, bar[1])
    a_line_x = a_join_x
    d.via1(a_line_x, (bar[0] + bar[1]) / 2)

    # M1, gate VDD, source a, drain p (upper half)
    w, l, nf = size("M1")
    m1 = draw_mos(up, "lv", "n", EDGE, THIN_N_Y, w, l, nf)
    for k in range(0, nf + 1, 2):
        strip_to(up, m1, k, bar[1])
    up.rect("Metal1", column_x(m1, 0) - tech.CONT / 2, bar[0], column_x(m1, nf) + tech.CONT / 2, bar[1])
    up.via1(a_line_x, (bar[0] + bar[1]) / 2)
    d.rect("Metal2", a_line_x - tech.M2_WIDTH / 2, (bar[0] + bar[1]) / 2, a_line_x + tech.M2_WIDTH / 2, H - (bar[0] + bar[1]) / 2)

    # MCP (drain p, gate A) above the VDD rail, with the A bar between it and M1's VDD bar
    w, l, nf = size("MCP")
    vdd_bar = (bar[0] - 0.03, bar[1] - 0.03)
    a_bar = (vdd_bar[1] + tech.POLY_SPACE, vdd_bar[1] + tech.POLY_SPACE + 0.30)
    clamp_y0 = a_bar[1] + 0.10
    mcp = draw_mos(up, "lv", "p", EDGE, clamp_y0, w, l, nf)
    strip_to(up, mcp, 1, template.VDD_RAIL[0])

    # A: MP0's gate runs straight up into MCP
    assert mcp.gates[0] == mp.gates[0], "MCP's gate must continue MP0's"
    d.rect("GatPoly", mp.gates[0][0], mp.y1, mp.gates[0][1], H - mcp.y1)

    # 1.2 V NWell, wide enough for a tie contact right of the A gate
    right_tie = mp.gates[0][1] + tech.POLY_ACT
    slot = math.ceil((right_tie + tech.CONT_IN_ACT + tech.CONT / 2 - template.TIE_CONT_OFFSET) / template.TIE_CONT_PITCH - 1e-6)
    right_tie_end = template.TIE_CONT_OFFSET + slot * template.TIE_CONT_PITCH + tech.CONT / 2 + tech.CONT_IN_ACT
    nwell_right = max(mp.x1 + tech.NW_OVER_PACT["lv"], mcp.x1 + tech.NW_OVER_PACT["lv"], right_tie_end + 0.24)
    template.draw_nwell_1v2(d, WIDTH, 0, nwell_right, tie=False)
    # split the NWell tie where the A gate crosses under the VDD rail
    for x0, x1 in ((0, mp.gates[0][0] - tech.POLY_ACT), (right_tie, nwell_right - 0.24)):
        d.rect("Activ", x0, template.NWELL_TIE[0], x1, template.NWELL_TIE[1])
        template.tie_contacts(d, x0, x1, *template.NWELL_TIE)

    # MNQ (drain VDD, gate A, source q) in PWell right of the NWell, on the A bar
    w, l, nf = size("MNQ")
    mnq = draw_mos(up, "lv", "n", nwell_right + tech.NW_TO_NACT["lv"], clamp_y0, w, l, nf)
    up.rect("GatPoly", mcp.gates[0][0], a_bar[0], mnq.gates[0][1], a_bar[1])

    # M1's gate bar to a VDD line down MNQ's drain
    vdd_gate_x = column_x(mnq, 1)
    assert vdd_gate_x >= m1.x1 + 0.36 - 1e-6, "M1's VDD gate contact is too close to M1"
    gate_bar(up, m1, vdd_bar[0], vdd_bar[1], x1=vdd_gate_x + pad)
    up.poly_contact(vdd_gate_x, (vdd_bar[0] + vdd_bar[1]) / 2)
    up.rect("Metal1", vdd_gate_x - tech.CONT / 2, (bar[0] + bar[1]) / 2, vdd_gate_x + tech.CONT / 2, template.VDD_RAIL[0])

    # thick pull-downs M2C (lower) and M1C (upper), gates at VDD
    tgo_left = max(m2.x1, m1.x1, mnq.x1) + tech.TGO_OVER_ACT
    island_left = nwell_right + template.ISLAND_TO_NWELL
    cx0 = max(tgo_left + tech.TGO_OVER_ACT, island_left - 0.04)
    w, l, nf = size("M2C")
    m2c = draw_mos(d, "hv", "n", cx0, THICK_N_Y, w, l, nf)
    w, l, nf = size("M1C")
    m1c = draw_mos(up, "hv", "n", cx0, THICK_N_Y, w, l, nf)
    low_strap = (template.VSS_RAILS[0][1] + tech.M1_SPACE_WIDE, template.VSS_RAILS[0][1] + tech.M1_SPACE_WIDE + tech.M1_WIDTH)
    high_strap = (THICK_N_TOP + 0.16, THICK_N_TOP + 0.16 + tech.M1_WIDTH)
    for device, half in ((m2c, d), (m1c, up)):
        sources = list(range(0, device.nf + 1, 2))
        drains = list(range(1, device.nf + 1, 2))
        for k in sources:
            strip_to(half, device, k, low_strap[0])
        half.rect("Metal1", column_x(device, sources[0]) - tech.CONT / 2, low_strap[0],
                  column_x(device, sources[-1]) + tech.CONT / 2, low_strap[1])
        for k in drains:
            strip_to(half, device, k, high_strap[1])
        half.rect("Metal1", column_x(device, drains[0]) - tech.CONT / 2, high_strap[0],
                  column_x(device, drains[-1]) + tech.CONT / 2, high_strap[1])
        vdd_x = tgo_left - 0.10
        gbar = (device.y1 + 0.07, device.y1 + 0.37)
        gate_bar(half, device, gbar[0], gbar[1], x0=vdd_x - pad)
        half.poly_contact(vdd_x, (gbar[0] + gbar[1]) / 2)
        half.rect("Metal1", vdd_x - tech.CONT / 2, (gbar[0] + gbar[1]) / 2, vdd_x + tech.CONT / 2, template.VDD_RAIL[0])
    x_x = column_x(m2c, 1)
    out_x = column_x(m1c, 2 * (m1c.nf // 2) - 1 if m1c.nf % 2 == 0 else m1c.nf)
    assert out_x - x_x >= 0.8, "the x and out lines need separate columns"

    # q from M2 to M2C, p from M1 to M1C, on Metal2
    for thin, thick, half in ((m2, m2c, d), (m1, m1c, up)):
        q_y = middle(thin)
        for k in range(1, thin.nf + 1, 2):
            half.via1(column_x(thin, k), q_y, vertical_m2=False)
        half.via1(column_x(thick, 0), q_y, vertical_m2=False)
        half.rect("Metal2", column_x(thin, 1), q_y - 0.10, column_x(thick, 0), q_y + 0.10)

    # p: MCP's drain up to the p line, left of the a line
    p_x = column_x(mcp, 0)
    up.via1(p_x, middle(mcp))
    up.rect("Metal2", p_x - 0.10, middle(m1), p_x + 0.10, middle(mcp))
    up.rect("Metal2", p_x - 0.10, middle(m1) - 0.10, column_x(m1, 1), middle(m1) + 0.10)

    # q: MNQ's source down over the VDD rail onto the q line
    q_x = column_x(mnq, 0)
    assert column_x(m2, 1) <= q_x <= column_x(m2c, 0), "MNQ's source must land on the q line"
    up.via1(q_x, middle(mnq))
    d.rect("Metal2", q_x - 0.10, middle(m2), q_x + 0.10, H - middle(mnq))

    # island: M4 (keeper, drain x) and MOP below the VDD rail, M3 (pull-up, drain out) above it
    w, l, nf = size("M4")
    m4 = draw_mos(d, "hv", "p", x_x - 0.15, ISLAND_P_Y, w, l, nf, contacts=[(None, RAIL_CLEAR)])
    w, l, nf = size("M3")
    m3 = draw_mos(up, "hv", "p", out_x - 0.15, ISLAND_P_Y, w, l, nf, contacts=[(None, RAIL_CLEAR)])
    # MOP clear of the out contact, with room for the VDDH tie right of M3
    w, l, nf = size("MOP")
    mop_x = max(m4.x1 + tech.ACT_SPACE, out_x + 1.08)
    mop = draw_mos(d, "hv", "p", mop_x, ISLAND_P_Y, w, l, nf, contacts=[(None, RAIL_CLEAR)])
    assert H - m3.y1 - mop.y1 >= 0.40, "MOP is too close to M3"

    # output NMOS: fingers alternate VSS and X
    w, l, nf = size("MON")
    mon = draw_mos(d, "hv", "n", m2c.x1 + tech.ACT_SPACE, THICK_N_Y, w, l, nf)
    for k in range(0, nf + 1, 2):
        strip_to(d, mon, k, 0)
    x_columns = list(range(1, nf + 1, 2))
    for k in x_columns:
        strip_to(d, mon, k, high_strap[1])
    d.rect("Metal1", column_x(mon, x_columns[0]) - tech.CONT / 2, high_strap[0],
           column_x(mon, x_columns[-1]) + tech.CONT / 2, high_strap[1])

    # out: poly joins the gates of M4, MOP and MON; one contact under M4
    gbar = (mon.y1 + 0.07, mon.y1 + 0.37)
    gate_bar(d, mon, gbar[0], gbar[1])
    out_bar = (m4.y0 - 0.07 - 0.30, m4.y0 - 0.07)
    d.rect("GatPoly", min(out_x - pad, m4.gates[0][0]), out_bar[0], max(mop.gates[-1][1], mon.gates[-1][1]), out_bar[1])
    for g0, g1 in m4.gates + mop.gates:
        d.rect("GatPoly", g0, out_bar[0], g1, m4.y0)
    d.rect("GatPoly", mon.gates[-1][0], gbar[1], mon.gates[-1][1], out_bar[1])
    d.poly_contact(out_x, (out_bar[0] + out_bar[1]) / 2)
    d.via1(out_x, (out_bar[0] + out_bar[1]) / 2)
    out_top = H - (high_strap[0] + high_strap[1]) / 2
    up.via1(out_x, (high_strap[0] + high_strap[1]) / 2)
    d.rect("Metal2", out_x - 0.10, (out_bar[0] + out_bar[1]) / 2, out_x + 0.10, out_top)
    m3_drain_y = H - (m3.strips[0][0][0] + m3.strips[0][0][1]) / 2
    d.via1(out_x, m3_drain_y)

    # x: Metal2 from M2C's drains through M4's drain to M3's gate contact
    x_low = (high_strap[0] + high_strap[1]) / 2
    d.via1(x_x, x_low)
    m4_drain_y = (m4.strips[0][0][0] + m4.strips[0][0][1]) / 2
    d.via1(x_x, m4_drain_y)
    m3_gate_y = H - (m3.y0 - 0.14 - tech.CONT / 2 - 0.04)
    m3_gate_bar = (m3_gate_y - pad, m3_gate_y + pad)
    d.rect("GatPoly", x_x - pad, m3_gate_bar[0], m3.gates[0][1], m3_gate_bar[1])
    d.rect("GatPoly", m3.gates[0][0], m3_gate_bar[0], m3.gates[0][1], H - m3.y0)
    d.poly_contact(x_x, m3_gate_y)
    d.via1(x_x, m3_gate_y)
    d.rect("Metal2", x_x - 0.10, x_low, x_x + 0.10, m3_gate_y)

    # X: MON's drains up to MOP's drain, the output pin
    mop_drain = column_x(mop, 1)
    x_mid = column_x(mon, x_columns[0])
    d.rect("Metal1", mop_drain - tech.CONT / 2, high_strap[0], mop_drain + tech.CONT / 2, mop.strips[1][0][1])
    d.pin("Metal1", "X", mop_drain - tech.CONT / 2, high_strap[1], mop_drain + tech.CONT / 2, mop.strips[1][0][0])
    d.rect("Metal1", min(mop_drain, column_x(mon, x_columns[0])) - tech.CONT / 2, high_strap[0],
           max(mop_drain, column_x(mon, x_columns[-1])) + tech.CONT / 2, high_strap[1])

    # VDDH: sources of M4, MOP and M3, the island tie, and stacks to the strap
    strap_y = template.VDDH_STRAP_CENTRE
    source_y = (m4.strips[1][0][0] + m4.strips[1][0][1]) / 2
    sources = [column_x(mop, 0), column_x(mop, 2)]
    for x in sources:
        d.via1(x, source_y)
    d.rect("Metal2", sources[0], source_y - 0.10, sources[-1], source_y + 0.10)
    vddh_x = sources[-1]
    tie = (m3.x1 + 0.21, vddh_x + 0.20)
    tie_y = (mop.y1 + 0.40 + 0.04, H - m3.y0)
    d.rect("Activ", tie[0], tie_y[0], tie[1], tie_y[1])
    d.contacts(tie[0] + 0.07, tie_y[0] + 0.07, tie[1] - 0.07, tie_y[1] - 0.07)
    d.rect("Metal1", tie[0], tie_y[0] + 0.02, tie[1], tie_y[1] - 0.02)
    m3_source = column_x(m3, 1)
    m3_source_y = H - (m3.strips[1][0][0] + m3.strips[1][0][1]) / 2
    d.rect("Metal1", m3_source - tech.CONT / 2, m3_source_y - 0.08, tie[0] + 0.1, m3_source_y + 0.08)
    tie_centre = (tie_y[0] + tie_y[1]) / 2
    d.via1(vddh_x, tie_centre)
    d.rect("Metal2", vddh_x - 0.10, source_y, vddh_x + 0.10, strap_y)
    d.via2(vddh_x, strap_y)

    # stack M4's source on its own, left of the out line
    m4_source = column_x(m4, 1)
    m2_via_pad = tech.VIA1 / 2 + tech.VIA1_IN_M2
    assert out_x - m4_source >= 2 * m2_via_pad + tech.M2_SPACE, "M4's source stack is too close to the out line"
    d.via1(m4_source, source_y)
    d.rect("Metal2", m4_source - 0.10, source_y, m4_source + 0.10, strap_y)
    d.via2(m4_source, strap_y)

    # 3.3 V island, pSD over its PMOS, ThickGateOx
    island_right = max(m3.x1, mop.x1, m4.x1, tie[1]) + tech.NW_OVER_PACT["hv"]
    assert WIDTH - island_right >= template.ISLAND_TO_SIDE - 1e-6, f"island ends {WIDTH - island_right:.3f} um from the side"
    assert WIDTH - mon.x1 >= template.THICK_NACT_SIDE_MARGIN - 1e-6, "MON is too close to the side"
    d.rect("NWell", island_left, ISLAND_Y[0], island_right, ISLAND_Y[1])
    lower = (min(m4.x0, mop.x0) - tech.PSD_OVER_ACT, ISLAND_P_Y - 0.40,
             max(m4.x1, mop.x1) + tech.PSD_OVER_ACT, max(m4.y1, mop.y1) + 0.40)
    upper = (m3.x0 - tech.PSD_OVER_ACT, H - m3.y1 - 0.40, m3.x1 + tech.PSD_OVER_ACT, H - m3.y0 + 0.40)
    d.rect("pSD", *lower)
    d.rect("pSD", *upper)
    assert tie[0] >= upper[2] + 0.03 and tie_y[0] >= lower[3] + 0.03, "the VDDH tie is under pSD"

    # fill same-net notches left between pads and lines
    for layer, space in (("Metal1", tech.M1_SPACE), ("Metal2", tech.M2_SPACE), ("GatPoly", tech.POLY_SPACE), ("pSD", 0.31)):
        d.close_notches(layer, space)
    d.rect("ThickGateOx", tgo_left, TGO_Y[0], WIDTH - template.TGO_SIDE_MARGIN, TGO_Y[1])
    return d


if __name__ == "__main__":
    sys.exit(main(NAME, build))
