"""Transistors and their contacts"""

from dataclasses import dataclass, field

from c4m.pdk.ihpsg13g2 import layoutfab

from malift import tech
from malift.draw import snap

# source and drain widths that hold one contact column
END_SD = tech.CONT_IN_ACT + tech.CONT + tech.CONT_GATE
INNER_SD = 2 * tech.CONT_GATE + tech.CONT
PITCH = tech.CONT + tech.CONT_SPACE


@dataclass
class Mos:
    """A row of fingers with vertical gates; columns alternate source and drain."""
    oxide: str
    polarity: str
    w: float
    l: float
    nf: int
    x0: float
    y0: float
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    strips: dict = field(default_factory=dict)

    @property
    def x1(self):
        return self.columns[-1][1] if self.columns else self.x0

    @property
    def y1(self):
        return self.y0 + self.w

    def contact_span(self, y_lo=None, y_hi=None):
        lo = self.y0 + tech.CONT_IN_ACT if y_lo is None else max(y_lo, self.y0 + tech.CONT_IN_ACT)
        hi = self.y1 - tech.CONT_IN_ACT if y_hi is None else min(y_hi, self.y1 - tech.CONT_IN_ACT)
        return lo, hi


def finger_extents(oxide, polarity, w, l):
    """Activ overhang past the gate and GatPoly overhang past Activ, from PDKMaster's device layout."""
    if l < tech.MIN_L[(oxide, polarity)] - 1e-9:
        raise ValueError(f"L = {l} um is below the kit's minimum for {oxide} {polarity}MOS")
    prim = tech.prims[tech.MODEL[(oxide, polarity)]]
    layout = layoutfab.layout_primitive(prim, l=l, w=w)
    activ = layout.bounds(mask=tech.prims["Activ"].mask)
    poly = layout.bounds(mask=tech.prims["GatPoly"].mask)
    return (activ.right - poly.right), (poly.top - activ.top)


def draw_mos(drawing, oxide, polarity, x0, y0, w, l, nf, contacts=None):
    """Draw Activ, gates and source/drain contact columns; return the Mos.

    contacts limits the contacted part of the columns to a y range (a finger
    that runs under a rail is contacted on one or both sides of it)."""
    activ_overhang, poly_overhang = finger_extents(oxide, polarity, w, l)
    end_sd = max(END_SD, activ_overhang)
    device = Mos(oxide, polarity, w, l, nf, x0, y0)
    x = x0
    for k in range(nf + 1):
        width = end_sd if k in (0, nf) else max(INNER_SD, tech.GATE_SPACE[oxide])
        device.columns.append((snap(x), snap(x + width)))
        x += width
        if k < nf:
            device.gates.append((snap(x), snap(x + l)))
            x += l
    drawing.rect("Activ", x0, y0, device.x1, y0 + w)
    for g0, g1 in device.gates:
        drawing.rect("GatPoly", g0, y0 - poly_overhang, g1, y0 + w + poly_overhang)

    spans = contacts if contacts is not None else [(None, None)]
    for k, (c0, c1) in enumerate(device.columns):
        xc = inner_contact_x(device, k)
        for lo_hi in spans:
            lo, hi = device.contact_span(*lo_hi)
            stack = column_contacts(drawing, xc, lo, hi)
            if stack is None:
                raise ValueError(f"no contact fits in column {k} of a {oxide} {polarity}MOS at {x0:.3f},{y0:.3f}")
            drawing.rect("Metal1", xc - tech.CONT / 2, stack[0] - tech.M1_END, xc + tech.CONT / 2, stack[1] + tech.M1_END)
            device.strips.setdefault(k, []).append((stack[0] - tech.M1_END, stack[1] + tech.M1_END))
    return device


def inner_contact_x(device, k):
    c0, c1 = device.columns[k]
    if k == 0:
        return snap(c1 - tech.CONT_GATE - tech.CONT / 2)
    if k == len(device.columns) - 1:
        return snap(c0 + tech.CONT_GATE + tech.CONT / 2)
    return snap((c0 + c1) / 2)


def column_contacts(drawing, xc, lo, hi):
    """Contacts centred in lo..hi on the kit's pitch; returns the stack's y range."""
    rows = int((hi - lo - tech.CONT) / PITCH + 1e-6) + 1 if hi - lo >= tech.CONT - 1e-6 else 0
    if rows <= 0:
        return None
    first = snap(lo + (hi - lo - (rows - 1) * PITCH - tech.CONT) / 2)
    half = tech.CONT / 2
    for j in range(rows):
        y = first + j * PITCH
        drawing.rect("Cont", xc - half, y, xc + half, y + tech.CONT)
    return first, first + (rows - 1) * PITCH + tech.CONT


def column_x(device, k):
    """Centre of column k's contacts and Metal1 strip."""
    return inner_contact_x(device, k)
