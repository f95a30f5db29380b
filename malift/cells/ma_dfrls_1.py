"""ma_dfrls_1 generator"""

import sys
from dataclasses import dataclass, field

from malift import tech, template
from malift.cells import main
from malift.devices import END_SD, INNER_SD, column_contacts, finger_extents
from malift.draw import Drawing, diffusion_spacing, snap

NAME = "ma_dfrls_1"
H = template.HEIGHT

# device sizes as W per finger, fingers and L (um); the totals are the CDL's
SIZES = {
    # clock buffer, reset inverter, en and enb
    "MNC1": (0.42, 1, 0.13),
    "MPC1": (0.64, 1, 0.13),
    "MNC2": (0.50, 2, 0.13),
    "MPC2": (0.75, 2, 0.13),
    "MNR": (0.42, 1, 0.13),
    "MPR": (0.30, 1, 0.13),
    "MPE1": (0.84, 1, 0.13),
    "MPE2": (0.84, 1, 0.13),
    "MNE1": (0.42, 1, 0.13),
    "MNE2": (0.42, 1, 0.13),
    "MNE3": (0.42, 1, 0.13),
    "MPE3": (0.30, 1, 0.13),
    # master latch
    "MNT1": (0.42, 1, 0.13),
    "MPT1": (0.64, 1, 0.13),
    "MPA1": (0.64, 1, 0.13),
    "MPA2": (0.64, 1, 0.13),
    "MNA1": (0.84, 1, 0.13),
    "MNA2": (0.84, 1, 0.13),
    "MNB": (0.64, 1, 0.13),
    "MPB": (0.96, 1, 0.13),
    "MNT2": (0.42, 1, 0.13),
    "MPT2": (0.64, 1, 0.13),
    # slave write stacks and reset
    "MW1C": (1.50, 2, 0.45),
    "MW1D": (1.50, 2, 0.45),
    "MW0C": (1.50, 2, 0.45),
    "MW0D": (1.50, 2, 0.45),
    "MRS": (1.00, 2, 0.45),
    # stack keepers
    "MK1": (0.30, 1, 0.45),
    "MK0": (0.30, 1, 0.45),
    # slave latch and output
    "MPS": (0.30, 1, 1.50),
    "MNS": (0.42, 1, 0.45),
    "MPSB": (0.30, 1, 1.00),
    "MNSB": (0.84, 1, 0.45),
    "MNQ": (0.63, 2, 0.45),
    "MPQ": (0.70, 2, 0.40),
}

# second input of the NOR that makes en: clki delays the master's opening
# until the slave's write stack has closed
NOR_SECOND_INPUT = "clki"

# gate net of every device, as in the CDL
GATES = {
    "MNC1": "CLK", "MPC1": "CLK", "MNC2": "clkb", "MPC2": "clkb", "MNR": "RESET_B", "MPR": "RESET_B",
    "MPE1": "CLK", "MPE2": NOR_SECOND_INPUT, "MNE1": "CLK", "MNE2": NOR_SECOND_INPUT, "MNE3": "en", "MPE3": "en",
    "MNT1": "en", "MPT1": "enb", "MPA1": "ma", "MPA2": "RESET_B", "MNA1": "ma", "MNA2": "RESET_B",
    "MNB": "mb", "MPB": "mb", "MNT2": "enb", "MPT2": "en",
    "MW1C": "clki", "MW1D": "m", "MW0C": "clki", "MW0D": "mb", "MRS": "rst", "MK1": "en", "MK0": "en",
    "MPS": "sb", "MNS": "sb", "MPSB": "s", "MNSB": "s", "MNQ": "sb", "MPQ": "sb",
}

# chains of diffusion, left to right: nets at even places, device fingers at odd ones
CHAINS = {
    # master PMOS, in the 1.2 V NWell column at the left side
    "master_p_a": ["D", "MPT1", "ma", "MPT2", "m"],
    "master_p_b": ["VDD", "MPB", "m"],
    "master_p_c": ["VDD", "MPA1", "mb", "MPA2", "VDD"],
    # master NMOS, in the PWell column beside it
    "master_n_a": ["D", "MNT1", "ma", "MNT2", "m"],
    "master_n_b": ["m", "MNB", "VSS"],
    "master_n_c": ["mb", "MNA1", "a1", "MNA2", "VSS"],
    # clock buffer, en and enb, reset inverter
    "inv1_n": ["clkb", "MNC1", "VSS"],
    "inv1_p": ["clkb", "MPC1", "VDD"],
    "nor_n": ["en", "MNE1", "VSS", "MNE2", "en"],
    "nor_p": ["VDD", "MPE1", "e1", "MPE2", "en"],
    "reset_n": ["rst", "MNR", "VSS", "MNE3", "enb"],
    "reset_p": ["rst", "MPR", "VDD", "MPE3", "enb"],
    "inv2_n": ["clki", "MNC2", "VSS", "MNC2", "clki"],
    "inv2_p": ["clki", "MPC2", "VDD", "MPC2", "clki"],
    # slave PMOS in the 3.3 V island
    "slave_q_p": ["VDDH", "MPQ", "Q", "MPQ", "VDDH"],
    "slave_sb_p": ["sb", "MPSB", "VDDH"],
    "slave_s_p": ["s", "MPS", "VDDH"],
    # slave NMOS in the thick PWell column at the right side
    "stack_sb": ["sb", "MW1C", "w1", "MW1D", "VSS", "MW1D", "w1", "MW1C", "sb"],
    "stack_s": ["s", "MW0C", "w0", "MW0D", "VSS", "MW0D", "w0", "MW0C", "s"],
    "output_n": ["Q", "MNQ", "VSS", "MNQ", "Q"],
    "reset_s": ["s", "MRS", "VSS", "MRS", "s"],
    "latch_s": ["s", "MNS", "VSS"],
    "latch_sb": ["VSS", "MNSB", "sb"],
    # keepers of the stacks' inner nodes at the right side, on one gate
    "keep_w1": ["w1", "MK1", "VSS"],
    "keep_w0": ["w0", "MK0", "VSS"],
}

# supplies and nets that need no wire: shared diffusion only
LOCAL = {"VDD", "VSS", "VDDH", "a1", "e1", "w0", "w1"}
# inner nodes of series pairs that get no contact at all
UNCONTACTED = {"a1", "e1"}

# thin chains keep their contacts and gates on lanes of this pitch, so that
# every terminal has its own Metal2 riser
LANE_INNER = 0.88

# rings and rows
RING = 0.30
RING_BAR = 0.15
PSD_RING = 0.03
RAIL_KEEP = (template.VDD_RAIL[0] - tech.M1_SPACE - tech.M1_END, template.VDD_RAIL[1] + tech.M1_SPACE + tech.M1_END)
THIN_N_Y = 0.48
THIN_P_TOP = 3.22
PAD = tech.CONT / 2 + tech.CONT_IN_POLY
# gap from Activ to a gate pad that keeps its Metal1 clear of the contact strips
STRIP_CLEAR = tech.M1_SPACE - tech.M1_END + tech.CONT_IN_ACT
NW_TIE_ENCLOSURE = {"lv": 0.24, "hv": 0.62}
# NWell to a p+ tie outside ThickGateOx (NW.f) and inside it (NW.f1)
NW_TO_PTIE = {"lv": 0.24, "hv": 0.62}
PSD_GATE = {"lv": 0.30, "hv": 0.40}
TGO_Y = (tech.TGO_WIDTH / 2, H - tech.TGO_WIDTH / 2)
# room between the island and the thick NMOS ring for the Q pin
Q_PIN_ROOM = 0.86
# the sb via of MPQ's pads, right of its right pad
MPQ_VIA_OFFSET = 0.25
# gap from MK1's Activ to the keepers' gate pad
KEEPER_PAD_GAP = 0.60


@dataclass
class Column:
    x0: float
    x1: float
    xc: float
    net: str
    y0: float
    y1: float
    strips: list = field(default_factory=list)


@dataclass
class Gate:
    device: str
    net: str
    g0: float
    g1: float
    y0: float
    y1: float

    @property
    def xc(self):
        return snap((self.g0 + self.g1) / 2)


@dataclass
class Chain:
    oxide: str
    polarity: str
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def x0(self):
        return self.columns[0].x0

    @property
    def x1(self):
        return self.columns[-1].x1

    @property
    def y0(self):
        return min(c.y0 for c in self.columns)

    @property
    def y1(self):
        return max(c.y1 for c in self.columns)

    def column(self, net, which=0):
        found = [c for c in self.columns if c.net == net]
        return found[which]

    def gate(self, device, which=0):
        found = [g for g in self.gates if g.device == device]
        return found[which]


def chain(drawing, name, oxide, polarity, x0, y, anchor="bottom", keep_out=RAIL_KEEP, inner=None, wide=None, slots=None):
    """Draw one chain of fingers; the diffusion splits where the widths differ.

    anchor is the Activ edge at y ("bottom" or "top"); contacts keep out of
    the y range keep_out, where the VDD rail lies. With inner, the columns
    flagged in wide (by default those of nets that leave the row) are widened
    so that their contacts sit inner / 2 from the gates. slots, one width
    per gate, centres each gate in a slot at least as wide as its length, so
    that an NMOS and a PMOS chain keep their gates in line."""
    spec = CHAINS[name]
    nets = spec[0::2]
    devices = spec[1::2]
    result = Chain(oxide, polarity)
    if wide is None:
        wide = [bool(inner) and net not in LOCAL for net in nets]

    def end_width(k, device):
        w, nf, l = SIZES[device]
        least = max(END_SD, finger_extents(oxide, polarity, w, l)[0])
        return max(least, inner / 2 + tech.CONT / 2 + tech.CONT_IN_ACT) if wide[k] else least

    def inner_width(k):
        least = max(INNER_SD, tech.GATE_SPACE[oxide])
        return max(least, inner) if wide[k] else least

    # place columns and gates
    x = x0
    pieces = []
    start = 0
    for k, device in enumerate(devices):
        w, nf, l = SIZES[device]
        poly_overhang = finger_extents(oxide, polarity, w, l)[1]
        if k == 0:
            end = end_width(0, device)
            result.columns.append(Column(x, x + end, 0, nets[0], 0, 0))
            x += end
        elif SIZES[devices[k - 1]][0] != w:
            end = end_width(k, devices[k - 1])
            result.columns.append(Column(x, x + end, 0, nets[k], 0, 0))
            pieces.append((start, len(result.gates)))
            start = len(result.gates)
            x += end + tech.ACT_SPACE
            end = end_width(k, device)
            result.columns.append(Column(x, x + end, 0, nets[k], 0, 0))
            x += end
        else:
            between = inner_width(k)
            result.columns.append(Column(x, x + between, 0, nets[k], 0, 0))
            x += between
        y0, y1 = (y, y + w) if anchor == "bottom" else (y - w, y)
        slot = max(l, slots[k]) if slots else l
        g0 = snap(x + (slot - l) / 2)
        result.gates.append(Gate(device, GATES[device], g0, snap(g0 + l), snap(y0), snap(y1)))
        drawing.rect("GatPoly", g0, y0 - poly_overhang, g0 + l, y1 + poly_overhang)
        x += slot
    end = end_width(len(nets) - 1, devices[-1])
    result.columns.append(Column(x, x + end, 0, nets[-1], 0, 0))
    pieces.append((start, len(result.gates)))
    flags = []
    for k in range(len(nets)):
        flags.append(wide[k])
        if 0 < k < len(nets) - 1 and SIZES[devices[k - 1]][0] != SIZES[devices[k]][0]:
            flags.append(wide[k])

    # Activ per piece, contacts per column
    column_index = 0
    for first, last in pieces:
        gates = result.gates[first:last]
        columns = result.columns[column_index:column_index + len(gates) + 1]
        column_index += len(gates) + 1
        y0, y1 = gates[0].y0, gates[0].y1
        drawing.rect("Activ", columns[0].x0, y0, columns[-1].x1, y1)
        for j, column in enumerate(columns):
            column.x0, column.x1 = snap(column.x0), snap(column.x1)
            column.y0, column.y1 = y0, y1
            reach = inner / 2 if flags[result.columns.index(column)] else tech.CONT_GATE + tech.CONT / 2
            if j == 0:
                column.xc = snap(column.x1 - reach)
            elif j == len(columns) - 1:
                column.xc = snap(column.x0 + reach)
            else:
                column.xc = snap((column.x0 + column.x1) / 2)
            if column.net in UNCONTACTED:
                continue
            lo, hi = y0 + tech.CONT_IN_ACT, y1 - tech.CONT_IN_ACT
            spans = [(lo, min(hi, keep_out[0] - tech.M1_END)), (max(lo, keep_out[1] + tech.M1_END), hi)]
            for a, b in spans:
                if b - a < tech.CONT - 1e-6:
                    continue
                stack = column_contacts(drawing, column.xc, a, b)
                drawing.rect("Metal1", column.xc - tech.CONT / 2, stack[0] - tech.M1_END,
                             column.xc + tech.CONT / 2, stack[1] + tech.M1_END)
                column.strips.append((snap(stack[0] - tech.M1_END), snap(stack[1] + tech.M1_END)))
            if not column.strips:
                raise ValueError(f"no contact fits in a column of {name}")
    return result


def pad(drawing, gate, side, edge, gap=None, shift=0.0):
    """A poly contact on the gate's extension beyond its Activ; returns its centre.

    gap is the pad's distance from the Activ edge; the default keeps its
    Metal1 clear of the neighbouring contact strips."""
    if gap is None:
        clear = tech.CONT_GATE + (gate.g1 - gate.g0) / 2 - PAD - abs(shift)
        gap = tech.POLY_ACT if clear >= tech.M1_SPACE - 1e-6 else STRIP_CLEAR
    x = snap(gate.xc + shift)
    band = (template.VDD_RAIL[0] - tech.M1_SPACE, template.VDD_RAIL[1] + tech.M1_SPACE)
    if side == "up":
        y = snap(edge + gap + PAD)
        # a pad that would meet the VDD rail goes past it; its poly runs under the rail
        if y + PAD > band[0] and y - PAD < band[1]:
            y = snap(band[1] + PAD)
        drawing.rect("GatPoly", gate.g0, edge, gate.g1, y)
    else:
        y = snap(edge - gap - PAD)
        if y + PAD > band[0] and y - PAD < band[1]:
            y = snap(band[0] - PAD)
        drawing.rect("GatPoly", gate.g0, y, gate.g1, edge)
    drawing.poly_contact(x, y)
    return x, y


def strip(drawing, x, y0, y1):
    """A vertical Metal1 strip of contact width."""
    drawing.rect("Metal1", x - tech.CONT / 2, y0, x + tech.CONT / 2, y1)


def hline(drawing, layer, x0, x1, y, width=None):
    half = (width or {"Metal1": tech.M1_WIDTH, "Metal2": tech.M2_WIDTH, "Metal3": tech.M2_WIDTH}[layer]) / 2
    drawing.rect(layer, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)


def contact_column(drawing, x, spans):
    """Contacts and a Metal1 strip at x in each y span; returns the strips."""
    strips = []
    for lo, hi in spans:
        stack = column_contacts(drawing, x, lo, hi)
        if stack is None:
            continue
        strip(drawing, x, stack[0] - tech.M1_END, stack[1] + tech.M1_END)
        strips.append((stack[0] - tech.M1_END, stack[1] + tech.M1_END))
    return strips


def split_spans(lo, hi, keep_out):
    """lo..hi less the keep-out range, for contacts."""
    spans = []
    if keep_out[0] - tech.M1_END > lo:
        spans.append((lo, min(hi, keep_out[0] - tech.M1_END)))
    if keep_out[1] + tech.M1_END < hi:
        spans.append((max(lo, keep_out[1] + tech.M1_END), hi))
    return [(a, b) for a, b in spans if b - a >= tech.CONT - 1e-6]


def tie_legs(drawing, x0, x1):
    """p+ legs from the bottom to the top substrate tie, at x0 and x1 (outer edges).

    With the ties they close a guard ring around a full-height PWell column."""
    legs = []
    for left in (x0, x1 - RING):
        right = left + RING
        drawing.rect("Activ", left, 0, right, H)
        drawing.rect("pSD", left - PSD_RING, 0, right + PSD_RING, H)
        xc = snap((left + right) / 2)
        low = template.SUBSTRATE_TIES[0][1] + 0.08
        high = template.SUBSTRATE_TIES[1][0] - 0.08
        spans = split_spans(low, high, RAIL_KEEP)
        strips = contact_column(drawing, xc, spans)
        # join the strips to the VSS rails
        strip(drawing, xc, template.VSS_RAILS[0][1] - 0.05, strips[0][1])
        strip(drawing, xc, strips[-1][0], template.VSS_RAILS[1][0] + 0.05)
        legs.append((left, right))
    return legs


def ring_box(drawing, x0, y0, x1, y1, p_type, bars_contacted=True, bar=RING, keep_out=RAIL_KEEP, skip_band=None):
    """A closed Activ ring with outer edges x0, y0, x1, y1 and contacted legs.

    A p+ ring gets pSD over it; an n+ ring gets none. Contacts stay out of
    keep_out, and their centres out of skip_band."""
    drawing.rect("Activ", x0, y0, x0 + RING, y1)
    drawing.rect("Activ", x1 - RING, y0, x1, y1)
    drawing.rect("Activ", x0, y0, x1, y0 + bar)
    drawing.rect("Activ", x0, y1 - bar, x1, y1)
    if p_type:
        outer = (x0 - PSD_RING, y0 - PSD_RING, x1 + PSD_RING, y1 + PSD_RING)
        inner = (x0 + RING + PSD_RING, y0 + bar + PSD_RING, x1 - RING - PSD_RING, y1 - bar - PSD_RING)
        drawing.rect("pSD", outer[0], outer[1], inner[0], outer[3])
        drawing.rect("pSD", inner[2], outer[1], outer[2], outer[3])
        drawing.rect("pSD", outer[0], outer[1], outer[2], inner[1])
        drawing.rect("pSD", outer[0], inner[3], outer[2], outer[3])
    result = {"left": [], "right": [], "bottom": None, "top": None}
    for side, left in (("left", x0), ("right", x1 - RING)):
        xc = snap(left + RING / 2)
        spans = split_spans(y0 + tech.CONT_IN_ACT, y1 - tech.CONT_IN_ACT, keep_out)
        if skip_band is not None:
            spans = [s for span in spans for s in split_spans(*span, skip_band)]
        result[side] = (xc, contact_column(drawing, xc, spans))
    if bars_contacted and bar >= RING - 1e-6:
        for side, low in (("bottom", y0), ("top", y1 - bar)):
            yc = snap(low + bar / 2)
            clear = RING / 2 + tech.CONT / 2 + tech.CONT_SPACE
            drawing.contacts(x0 + clear, yc - tech.CONT / 2, x1 - clear, yc + tech.CONT / 2)
            drawing.rect("Metal1", x0 + RING / 2 - tech.CONT / 2, yc - tech.CONT / 2 - tech.M1_END,
                         x1 - RING / 2 + tech.CONT / 2, yc + tech.CONT / 2 + tech.M1_END)
            result[side] = yc
    return result


def place(drawing):
    """Devices, wells, rings and ties; returns the chains and section edges."""
    d = drawing
    c = {}
    edges = {}
    lanes = {"inner": LANE_INNER}

    # master PMOS: NWell column at the left side inside an n+ ring to VDD
    ring_x0 = tech.ACT_SPACE
    ring_y = (template.NWELL_1V2[0] + NW_TIE_ENCLOSURE["lv"], template.NWELL_1V2[1] - NW_TIE_ENCLOSURE["lv"])
    row_y = ring_y[0] + RING_BAR + tech.POLY_ACT + 2 * PAD + tech.M1_SPACE - tech.M1_END + tech.CONT_IN_ACT
    x = ring_x0 + RING + PSD_RING + tech.PSD_OVER_ACT
    c["master_p_a"] = chain(d, "master_p_a", "lv", "p", x, row_y, "bottom", **lanes)
    # the NAND's PMOS in the upper half, its ma gate on the lane of the ma
    # column below, and the m inverter's PMOS beside it
    scratch = chain(Drawing("scratch"), "master_p_c", "lv", "p", 0, H - row_y, "top", **lanes)
    shift = c["master_p_a"].column("ma").xc - scratch.gate("MPA1").xc
    c["master_p_c"] = chain(d, "master_p_c", "lv", "p", shift, H - row_y, "top", **lanes)
    x = c["master_p_c"].x1 + tech.ACT_SPACE
    c["master_p_b"] = chain(d, "master_p_b", "lv", "p", x, H - row_y, "top", **lanes)
    ring_x1 = max(c[k].x1 for k in ("master_p_a", "master_p_b", "master_p_c")) + tech.PSD_OVER_ACT + PSD_RING + RING
    edges["master_p_ring"] = ring_box(d, ring_x0, ring_y[0], ring_x1, ring_y[1], False, bars_contacted=False,
                                      bar=RING_BAR, keep_out=(3.55, 4.01), skip_band=(3.47, 4.09))
    for side in ("left", "right"):
        xc, strips = edges["master_p_ring"][side]
        strip(d, xc, strips[0][1] - 0.1, strips[1][0] + 0.1)
    nwell_right = ring_x1 + NW_TIE_ENCLOSURE["lv"]
    d.rect("NWell", -template.NWELL_PAST_SIDE, template.NWELL_1V2[0], nwell_right, template.NWELL_1V2[1])
    d.rect("pSD", ring_x0 + RING + PSD_RING, ring_y[0] + RING_BAR + PSD_RING,
           ring_x1 - RING - PSD_RING, ring_y[1] - RING_BAR - PSD_RING)
    edges["master_p"] = (ring_x0, ring_x1)

    # master NMOS: PWell column with p+ legs to both substrate ties
    legs_x0 = nwell_right + NW_TO_PTIE["lv"]
    x = legs_x0 + RING + PSD_RING + 0.18
    for name in ("master_n_a", "master_n_b"):
        c[name] = chain(d, name, "lv", "n", x, THIN_N_Y, "bottom", **lanes)
        x = c[name].x1 + tech.ACT_SPACE
    # the NAND's NMOS in the upper half, its ma gate on the lane of the ma column below
    scratch = chain(Drawing("scratch"), "master_n_c", "lv", "n", 0, H - THIN_N_Y, "top", **lanes)
    shift = c["master_n_a"].column("ma").xc - scratch.gate("MNA1").xc
    c["master_n_c"] = chain(d, "master_n_c", "lv", "n", shift, H - THIN_N_Y, "top", **lanes)
    legs_x1 = max(c[k].x1 for k in ("master_n_a", "master_n_b", "master_n_c")) + 0.18 + PSD_RING + RING
    edges["master_n_legs"] = tie_legs(d, legs_x0, legs_x1)
    edges["master_n"] = (legs_x0, legs_x1)

    # clock buffer, en, enb and reset inverter in their own 1.2 V NWell
    nwell_left = legs_x1 + NW_TO_PTIE["lv"]
    x = max(nwell_left + tech.NW_OVER_PACT["lv"], legs_x1 + PSD_RING + 0.18)
    for pair in ("inv1", "nor", "reset", "inv2"):
        n_spec, p_spec = CHAINS[pair + "_n"], CHAINS[pair + "_p"]
        wide = [a not in LOCAL or b not in LOCAL for a, b in zip(n_spec[0::2], p_spec[0::2])]
        slots = [max(SIZES[a][2], SIZES[b][2]) for a, b in zip(n_spec[1::2], p_spec[1::2])]
        c[pair + "_n"] = chain(d, pair + "_n", "lv", "n", x, THIN_N_Y, "bottom", wide=wide, slots=slots, **lanes)
        c[pair + "_p"] = chain(d, pair + "_p", "lv", "p", x, THIN_P_TOP, "top", wide=wide, slots=slots, **lanes)
        x = max(c[pair + "_n"].x1, c[pair + "_p"].x1) + tech.ACT_SPACE
    logic = [c[k] for k in c if k.endswith("_n") or k.endswith("_p")]
    logic = [ch for ch in logic if ch.x0 >= nwell_left]
    nwell_right = max(ch.x1 for ch in logic if ch.polarity == "p") + tech.NW_OVER_PACT["lv"]
    d.rect("NWell", nwell_left, template.NWELL_1V2[0], nwell_right, template.NWELL_1V2[1])
    for y0, y1 in template.PSD_PMOS:
        d.rect("pSD", legs_x1 + PSD_RING, y0, nwell_right, y1)
    tie = (nwell_left + NW_TIE_ENCLOSURE["lv"], nwell_right - NW_TIE_ENCLOSURE["lv"])
    d.rect("Activ", tie[0], template.NWELL_TIE[0], tie[1], template.NWELL_TIE[1])
    template.tie_contacts(d, tie[0], tie[1], *template.NWELL_TIE)
    edges["logic"] = (nwell_left, max(ch.x1 for ch in logic))
    edges["logic_nwell"] = (nwell_left, nwell_right)

    # 3.3 V island: slave PMOS inside an n+ ring to VDDH
    island_x0 = nwell_right + template.ISLAND_TO_NWELL
    island_y = (template.SUBSTRATE_TIES[0][1] + 0.24, template.SUBSTRATE_TIES[1][0] - 0.24)
    ring = (island_x0 + NW_TIE_ENCLOSURE["hv"], island_y[0] + NW_TIE_ENCLOSURE["hv"])
    inner_y = (ring[1] + RING, H - ring[1] - RING)
    x = ring[0] + RING + PSD_RING + tech.PSD_OVER_ACT
    gate_margin = PSD_RING + PSD_GATE["hv"]
    c["slave_q_p"] = chain(d, "slave_q_p", "hv", "p", x, inner_y[0] + gate_margin, "bottom")
    c["slave_s_p"] = chain(d, "slave_s_p", "hv", "p", x, inner_y[1] - gate_margin, "top")
    sb_top = RAIL_KEEP[1] + tech.M1_END + tech.CONT + tech.CONT_IN_ACT
    c["slave_sb_p"] = chain(d, "slave_sb_p", "hv", "p", x, sb_top, "top")
    inner_x1 = max(c[k].x1 for k in ("slave_q_p", "slave_s_p", "slave_sb_p")) + tech.PSD_OVER_ACT + PSD_RING + PSD_RING
    ring_x1 = inner_x1 + RING
    edges["island_ring"] = ring_box(d, ring[0], ring[1], ring_x1, H - ring[1], False)
    island_x1 = ring_x1 + NW_TIE_ENCLOSURE["hv"]
    d.rect("NWell", island_x0, island_y[0], island_x1, island_y[1])
    d.rect("pSD", ring[0] + RING + PSD_RING, inner_y[0] + PSD_RING, inner_x1 - PSD_RING, inner_y[1] - PSD_RING)
    edges["island"] = (island_x0, island_x1)

    # thick NMOS: a PWell column inside a closed p+ ring to VSS
    ring_x0 = island_x1 + max(NW_TO_PTIE["hv"], tech.M1_SPACE + Q_PIN_ROOM)
    ring_y0 = TGO_Y[0] + tech.TGO_OVER_ACT
    lo = ring_y0 + RING + PSD_RING + PSD_GATE["hv"]
    hi = H - lo
    x = ring_x0 + RING + PSD_RING + 0.18
    c["stack_sb"] = chain(d, "stack_sb", "hv", "n", x, lo, "bottom")
    c["output_n"] = chain(d, "output_n", "hv", "n", x, hi, "top")
    x = max(c["stack_sb"].x1, c["output_n"].x1) + tech.ACT_SPACE
    c["stack_s"] = chain(d, "stack_s", "hv", "n", x, hi, "top")
    # the reset pull-down under the s stack, sharing the lane of its last s
    # column, where the pads of both fit between them; else beside it
    pad_span = tech.POLY_ACT + 2 * PAD
    reset_top = lo + SIZES["MRS"][0] + pad_span
    stack_pads = hi - SIZES["MW0C"][0] - pad_span
    if stack_pads < RAIL_KEEP[1] - tech.M1_END and stack_pads + 2 * PAD > RAIL_KEEP[0] + tech.M1_END:
        stack_pads = RAIL_KEEP[0] + tech.M1_END - 2 * PAD
    if reset_top + tech.M1_SPACE + 0.03 <= stack_pads:
        scratch = chain(Drawing("scratch"), "reset_s", "hv", "n", 0, lo, "bottom")
        c["reset_s"] = chain(d, "reset_s", "hv", "n", c["stack_s"].x1 - scratch.x1, lo, "bottom")
        assert c["reset_s"].columns[-1].xc == c["stack_s"].columns[-1].xc, "the reset pull-down is off the s lane"
    else:
        c["reset_s"] = chain(d, "reset_s", "hv", "n", c["stack_s"].x1 + tech.ACT_SPACE, lo, "bottom")
    # the slave's NMOS pair: MNS under the s stack on its first s lane, MNSB
    # over the sb stack on its last sb lane
    latch_top = max(TRACKS["sb"] + RISER_LEAST / 2, lo + SIZES["MNS"][0] + STRIP_CLEAR + 2 * PAD)
    if latch_top + tech.M2_SPACE <= stack_pads and c["reset_s"].x0 > c["stack_s"].x0:
        c["latch_s"] = chain(d, "latch_s", "hv", "n", c["stack_s"].x0, lo, "bottom")
        assert c["latch_s"].columns[0].xc == c["stack_s"].columns[0].xc, "MNS is off the s lane"
        assert c["latch_s"].x1 + tech.ACT_SPACE <= c["reset_s"].x0, "MNS runs into the reset pull-down"
    else:
        c["latch_s"] = chain(d, "latch_s", "hv", "n", max(c["stack_s"].x1, c["reset_s"].x1) + tech.ACT_SPACE, lo, "bottom")
    scratch = chain(Drawing("scratch"), "latch_sb", "hv", "n", 0, hi, "top")
    c["latch_sb"] = chain(d, "latch_sb", "hv", "n", c["stack_sb"].x1 - scratch.x1, hi, "top")
    assert c["latch_sb"].x0 >= c["output_n"].x1 + tech.ACT_SPACE, "MNSB runs into the output NMOS"
    # the keepers right of the s stack and the reset pull-down, MK1 below and
    # MK0 above, their gates in line
    x = max(c[k].x1 for k in ("stack_s", "reset_s", "latch_s")) + tech.ACT_SPACE
    c["keep_w1"] = chain(d, "keep_w1", "hv", "n", x, lo, "bottom")
    c["keep_w0"] = chain(d, "keep_w0", "hv", "n", x, hi, "top")
    ring_x1 = max(c[k].x1 for k in ("stack_s", "reset_s", "latch_s", "keep_w1", "keep_w0")) + 0.18 + PSD_RING + RING
    edges["slave_n_ring"] = ring_box(d, ring_x0, ring_y0, ring_x1, H - ring_y0, True)
    edges["slave_n"] = (ring_x0, ring_x1)

    # width, ThickGateOx
    # a neighbour's NWell reaches 0.24 um into the cell; the ring keeps NW.f1 to it
    width = snap(ring_x1 + template.NWELL_PAST_SIDE + NW_TO_PTIE["hv"])
    width = template.SITE_WIDTH * -(-round(width / tech.DBU) // round(template.SITE_WIDTH / tech.DBU))
    tgo_x0 = edges["island"][0] + NW_TIE_ENCLOSURE["hv"] - tech.TGO_OVER_ACT
    d.rect("ThickGateOx", tgo_x0, TGO_Y[0], width - template.TGO_SIDE_MARGIN, TGO_Y[1])
    return c, edges, width


# Metal3 track of every net that leaves its row (y, um). Metal3 keeps clear of
# the rails' via stacks, of the strap and of y = 1.55 to 2.05 um, where the
# block lays the VDDH stripe of the rows flipped about X. w1 lies 0.62 um
# above rst, because at one pitch rst's edges coupled it below VSS.
TRACKS = {
    "rst": 0.62, "en": 1.03, "Q": 1.03, "enb": 2.42, "ma": 2.84, "m": 3.25,
    "mb": 4.72, "clki": 4.31, "clkb": 5.13, "s": 6.43, "D": 6.43, "CLK": 6.43,
    "RESET_B": 6.85, "sb": 2.84, "Q_upper": 5.13, "s_low": 2.42,
    "w1": 1.24, "w0": 5.13, "en_keep": 6.85,
}
# Metal1 pad of a via on a contact strip (x, y), of the least Metal1 area
VIA_PAD = (0.25, 0.36)
# least riser length, for the Metal2 area rule with margin
RISER_LEAST = 0.76
# second tracks of a net, joined to its first by a riser
JOINED = {"Q_upper": "Q", "s_low": "s", "en_keep": "en"}
# pin Metal1 left and right of its via, clear of the rings' strips
PIN_REACH = {"default": (0.20, 0.52), "Q": (0.32, 0.32)}


class Router:
    """Terminals per net, each joined by a Metal2 riser on its own lane to the net's Metal3 track."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.terminals = {}
        self.risers = []

    def add(self, net, x, y, kind="pad"):
        self.terminals.setdefault(net, []).append((snap(x), snap(y), kind))

    def run(self):
        d = self.drawing
        for net, points in self.terminals.items():
            track = TRACKS[net]
            xs = []
            for x, y, kind in points:
                if kind == "col":
                    d.rect("Metal1", x - VIA_PAD[0] / 2, y - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, y + VIA_PAD[1] / 2)
                if kind == "pin":
                    left, right = PIN_REACH.get(net, PIN_REACH["default"])
                    d.pin("Metal1", JOINED.get(net, net), x - left, y - 0.25, x + right, y + 0.25)
                if kind != "jog":
                    d.rect("Via1", x - tech.VIA1 / 2, y - tech.VIA1 / 2, x + tech.VIA1 / 2, y + tech.VIA1 / 2)
                low, high = min(y, track) - 0.145, max(y, track) + 0.145
                # a short riser grows past its track, away from its terminal
                if high - low < RISER_LEAST and track >= y:
                    high = low + RISER_LEAST
                elif high - low < RISER_LEAST:
                    low = high - RISER_LEAST
                d.rect("Metal2", x - 0.10, low, x + 0.10, high)
                self.risers.append((net, x, low, high))
                d.rect("Via2", x - tech.VIA2 / 2, track - tech.VIA2 / 2, x + tech.VIA2 / 2, track + tech.VIA2 / 2)
                xs.append(x)
            d.rect("Metal3", min(xs) - 0.145, track - 0.10, max(xs) + 0.145, track + 0.10)

    def collisions(self):
        found = []
        for i, (net, x, low, high) in enumerate(self.risers):
            for other, x2, low2, high2 in self.risers[i + 1:]:
                if JOINED.get(other, other) != JOINED.get(net, net) and abs(x - x2) < 0.20 + tech.M2_SPACE - 1e-6 and low < high2 + tech.M2_SPACE and low2 < high + tech.M2_SPACE:
                    found.append(f"{net} at {x:.3f} ({low:.2f}..{high:.2f}) and {other} at {x2:.3f} ({low2:.2f}..{high2:.2f})")
        # vias of one net on one track must coincide or keep their spacing
        for net, points in self.terminals.items():
            xs = sorted({x for x, y, kind in points})
            for a, b in zip(xs, xs[1:]):
                if b - a < tech.VIA2 + tech.prims["Via2"].min_space - 1e-6:
                    found.append(f"vias of {net} at {a:.3f} and {b:.3f}")
        spans = {}
        for net, points in self.terminals.items():
            xs = [x for x, y, kind in points]
            spans[net] = (TRACKS[net], min(xs) - 0.145, max(xs) + 0.145)
        names = list(spans)
        for i, net in enumerate(names):
            for other in names[i + 1:]:
                (y, a, b), (y2, a2, b2) = spans[net], spans[other]
                if abs(y - y2) < 0.41 and a < b2 + tech.M2_SPACE and a2 < b + tech.M2_SPACE:
                    found.append(f"tracks of {net} and {other}")
        return found


def toward(column, net):
    """The via's height on a column's strip: as near the net's track as the strip allows."""
    low, high = column.strips[0]
    # the via's pad stays clear of gate pads beyond the strip's ends
    reach = VIA_PAD[1] / 2 + tech.M1_SPACE + tech.M1_END - tech.CONT_IN_ACT
    if high - low < 2 * reach:
        return snap((low + high) / 2)
    return snap(min(max(TRACKS[net], low + reach), high - reach))


def route_rows(drawing, chains, router):
    """Pads, supply strips and terminals of the thin rows."""
    d = drawing

    # master PMOS: pads away from the VDD rail, VDD to the rail
    for name in ("master_p_a", "master_p_b", "master_p_c"):
        ch = chains[name]
        low = ch.y1 < template.ROW_HEIGHT
        for gate in ch.gates:
            router.add(gate.net, *pad(d, gate, "down" if low else "up", ch.y0 if low else ch.y1))
        for column in ch.columns:
            if column.net == "VDD" and low:
                strip(d, column.xc, column.strips[0][0], template.VDD_RAIL[0])
            elif column.net == "VDD":
                strip(d, column.xc, template.VDD_RAIL[1], column.strips[0][1])
            elif column.net not in LOCAL:
                router.add(column.net, column.xc, toward(column, column.net), "col")

    # master NMOS: pads toward the middle, VSS to the nearer rail
    for name in ("master_n_a", "master_n_b", "master_n_c"):
        ch = chains[name]
        low = ch.y1 < template.ROW_HEIGHT
        for gate in ch.gates:
            router.add(gate.net, *pad(d, gate, "up" if low else "down", gate.y1 if low else gate.y0))
        for column in ch.columns:
            if column.net == "VSS" and low:
                strip(d, column.xc, template.VSS_RAILS[0][1] - 0.05, column.strips[0][1])
            elif column.net == "VSS":
                strip(d, column.xc, column.strips[0][0], template.VSS_RAILS[1][0] + 0.05)
            elif column.net not in LOCAL:
                router.add(column.net, column.xc, toward(column, column.net), "col")

    # logic pairs: straight gates from N to P, pads between
    for pair in ("inv1", "nor", "reset", "inv2"):
        n, p = chains[pair + "_n"], chains[pair + "_p"]
        for gn, gp in zip(n.gates, p.gates):
            assert gn.xc == gp.xc and gn.net == gp.net, f"{pair}: gates out of line"
            narrow = gn if gn.g1 - gn.g0 <= gp.g1 - gp.g0 else gp
            d.rect("GatPoly", narrow.g0, gn.y1, narrow.g1, gp.y0)
            router.add(gn.net, *pad(d, gn, "up", gn.y1, gap=(gp.y0 - gn.y1) / 2 - PAD))
        for cn, cp in zip(n.columns, p.columns):
            assert cn.xc == cp.xc, f"{pair}: columns out of line"
            if cn.net == "VSS":
                strip(d, cn.xc, template.VSS_RAILS[0][1] - 0.05, cn.strips[0][1])
            if cp.net == "VDD":
                strip(d, cp.xc, cp.strips[0][0], template.VDD_RAIL[0])
            if cn.net == cp.net and cn.net not in LOCAL:
                strip(d, cn.xc, cn.strips[0][0], cp.strips[0][1])
                router.add(cn.net, cn.xc, toward(cn, cn.net), "col")
            else:
                for column in (cn, cp):
                    if column.net not in LOCAL:
                        router.add(column.net, column.xc, toward(column, column.net), "col")


def inner_join(stack, side):
    """Height of the Metal2 join of a stack's inner nodes: near the edge away from its pads."""
    return snap(stack.y0 + 0.35 if side == "up" else stack.y1 - 0.35)


def route_slave(drawing, chains, edges, router):
    """Pads, supply strips and terminals of the thick rows."""
    d = drawing
    c = chains
    island = edges["island_ring"]
    ring = edges["slave_n_ring"]

    # MPQ: VDDH down to the ring, both sb pads joined on Metal1
    ch = c["slave_q_p"]
    for column in ch.columns:
        if column.net == "VDDH":
            strip(d, column.xc, island["bottom"], column.strips[0][1])
        else:
            router.add(column.net, column.xc, toward(column, column.net), "col")
    # the bar between the pads runs over the Q column, so the pads keep the strips' spacing
    pads = [pad(d, gate, "up", gate.y1, gap=STRIP_CLEAR) for gate in ch.gates]
    # the via sits past the right pad, off the lane of the Q column's riser
    sb_x = snap(pads[-1][0] + MPQ_VIA_OFFSET)
    hline(d, "Metal1", pads[0][0], sb_x, pads[0][1], width=2 * PAD)
    router.add("sb", sb_x, pads[-1][1])

    # MPSB: pad above, VDDH to the right leg
    ch = c["slave_sb_p"]
    router.add("s", *pad(d, ch.gates[0], "up", ch.gates[0].y1))
    router.add("sb", ch.column("sb").xc, toward(ch.column("sb"), "sb"), "col")
    vddh = ch.column("VDDH")
    hline(d, "Metal1", vddh.xc, island["right"][0], snap(sum(vddh.strips[0]) / 2))

    # MPS: pad below, off the MPSB pad's lane
    ch = c["slave_s_p"]
    shift = sb_x - ch.gates[0].xc
    assert abs(shift) <= (ch.gates[0].g1 - ch.gates[0].g0) / 2 - PAD + 1e-6, "the MPS pad leaves its gate"
    router.add("sb", *pad(d, ch.gates[0], "down", ch.gates[0].y0, shift=shift))
    router.add("s", ch.column("s").xc, toward(ch.column("s"), "s"), "col")
    strip(d, ch.column("VDDH").xc, ch.column("VDDH").strips[0][0], island["top"])

    # VDDH: the island ring up to the strap
    strap = template.VDDH_STRAP_CENTRE
    for x in (island["right"][0], c["slave_s_p"].column("VDDH").xc):
        d.via1(x, island["top"])
        d.rect("Metal2", x - 0.145, strap - 0.145, x + 0.145, island["top"] + 0.26)
        d.via2(x, strap, vertical_m3=False)

    # stacks
    for name, side in (("stack_sb", "up"), ("stack_s", "down")):
        ch = c[name]
        for gate in ch.gates:
            router.add(gate.net, *pad(d, gate, side, gate.y1 if side == "up" else gate.y0))
        for column in ch.columns:
            if column.net == "VSS":
                if side == "up":
                    strip(d, column.xc, ring["bottom"], column.strips[0][1])
                else:
                    strip(d, column.xc, column.strips[0][0], ring["top"])
            elif column.net not in LOCAL:
                router.add(column.net, column.xc, toward(column, column.net), "col")
        # join the two inner nodes of the stack on Metal2
        inner = [column for column in ch.columns if column.net in ("w0", "w1")]
        y = inner_join(ch, side)
        for column in inner:
            d.via1(column.xc, y)
        hline(d, "Metal2", inner[0].xc, inner[-1].xc, y)

    # output NMOS: sb gates joined by a poly bar with one pad between them
    ch = c["output_n"]
    bar = (ch.y0 - 0.46, ch.y0 - 0.16)
    d.rect("GatPoly", ch.gates[0].g0, bar[0], ch.gates[-1].g1, bar[1])
    for gate in ch.gates:
        d.rect("GatPoly", gate.g0, bar[0], gate.g1, gate.y0)
    vss = ch.column("VSS")
    d.poly_contact(vss.xc, (bar[0] + bar[1]) / 2)
    router.add("sb", vss.xc, (bar[0] + bar[1]) / 2)
    strip(d, vss.xc, vss.strips[0][0], ring["top"])
    for column in ch.columns:
        if column.net == "Q":
            router.add("Q_upper", column.xc, toward(column, "Q_upper"), "col")

    # reset pull-down and the slave's NMOS pair
    ch = c["reset_s"]
    for gate in ch.gates:
        router.add("rst", *pad(d, gate, "up", gate.y1))
    # join both s columns on Metal3 below the s track's riser
    for column in (ch.columns[0], ch.columns[-1]):
        router.add("s_low", column.xc, toward(column, "s_low"), "col")
    router.add("s", ch.columns[-1].xc, toward(ch.columns[-1], "s"), "col")
    for name, side in (("latch_s", "up"), ("latch_sb", "down")):
        ch = c[name]
        for gate in ch.gates:
            router.add(gate.net, *pad(d, gate, side, gate.y1 if side == "up" else gate.y0, gap=STRIP_CLEAR))
        for column in ch.columns:
            if column.net != "VSS":
                router.add(column.net, column.xc, toward(column, column.net), "col")
            elif side == "up":
                strip(d, column.xc, ring["bottom"], column.strips[0][1])
            else:
                strip(d, column.xc, column.strips[0][0], ring["top"])
    for column in c["reset_s"].columns:
        if column.net == "VSS":
            strip(d, column.xc, ring["bottom"], column.strips[0][1])

    # keepers: one gate from MK1 up to MK0 with its pad between, en over its
    # own track from the reset pair's en pad, and each inner node over a
    # track from its stack
    low, high = c["keep_w1"], c["keep_w0"]
    for gate, other in zip(low.gates, high.gates):
        assert gate.xc == other.xc, "the keepers' gates are out of line"
        d.rect("GatPoly", gate.g0, gate.y1, gate.g1, other.y0)
        # the pad keeps clear of the via pad on the w1 column beside it
        router.add("en_keep", *pad(d, gate, "up", gate.y1, gap=KEEPER_PAD_GAP))
    en_pad = max((point for point in router.terminals["en"] if point[2] == "pad"), key=lambda point: point[0])
    router.add("en_keep", en_pad[0], en_pad[1])
    for ch, stack, net, side in ((low, c["stack_sb"], "w1", "up"), (high, c["stack_s"], "w0", "down")):
        for column in ch.columns:
            if column.net == "VSS" and side == "up":
                strip(d, column.xc, ring["bottom"], column.strips[0][1])
            elif column.net == "VSS":
                strip(d, column.xc, column.strips[0][0], ring["top"])
            else:
                router.add(net, column.xc, toward(column, net), "col")
        # the track's riser starts from the via of the stack's own join
        router.add(net, stack.column(net, -1).xc, inner_join(stack, side), "jog")

    # slave ring to the bottom VSS rail
    for side in ("left", "right"):
        x = ring[side][0]
        strip(d, x, template.VSS_RAILS[0][1] - 0.05, ring["bottom"])
        strip(d, x, ring["top"], template.VSS_RAILS[1][0] + 0.05)

    # Q: from the island's track to the output's, with the pin on the jog
    jog = snap((edges["island"][1] + edges["slave_n"][0]) / 2)
    router.add("Q", jog, TRACKS["Q_upper"], "jog")
    router.add("Q_upper", jog, TRACKS["Q_upper"], "jog")
    router.add("Q", jog, 3.0, "pin")


def route_pins(chains, router):
    """Pins of the inputs on the lanes of one of their terminals."""
    router.add("D", chains["master_p_a"].column("D").xc, TRACKS["D"], "pin")
    router.add("CLK", chains["inv1_n"].gates[0].xc, TRACKS["CLK"], "pin")
    router.add("RESET_B", chains["master_p_c"].gate("MPA2").xc, TRACKS["RESET_B"], "pin")


def probes():
    """A point on the diffusion of each storage node, for the spacing measurement."""
    chains, edges, width = place(Drawing("probes"))

    def on(chain, net, which=0):
        column = chains[chain].column(net, which)
        return column.xc, snap((column.y0 + column.y1) / 2)

    master = {"ma": on("master_n_a", "ma"), "m": on("master_n_a", "m"), "mb": on("master_n_c", "mb")}
    slave = {"s": on("stack_s", "s"), "sb": on("stack_sb", "sb")}
    return master, slave


def master_slave_spacing(gds_path):
    """Least distance (um) between a master node's and a slave node's diffusion, and the two nodes."""
    master, slave = probes()
    return diffusion_spacing(gds_path, NAME, master, slave)


def build():
    d = Drawing(NAME)
    chains, edges, width = place(d)
    template.draw_rails(d, width)
    router = Router(d)
    route_rows(d, chains, router)
    route_slave(d, chains, edges, router)
    route_pins(chains, router)
    router.run()
    problems = router.collisions()
    if problems:
        raise ValueError("wires of different nets collide: " + "; ".join(problems))
    return d


if __name__ == "__main__":
    sys.exit(main(NAME, build))
