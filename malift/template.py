"""Double-height template"""

from malift import tech

# every number of the template table of doc/template.rst
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
HEIGHT = 2 * ROW_HEIGHT
RAIL_HALF = 0.22
VSS_RAILS = ((-0.22, 0.22), (7.34, 7.78))
VDD_RAIL = (3.56, 4.00)
SUBSTRATE_TIES = ((-0.15, 0.15), (7.41, 7.71))
TIE_PSD = ((-0.18, 0.18), (7.38, 7.74))
PSD_PAST_SIDE = 0.07
NWELL_TIE = (3.63, 3.93)
NWELL_1V2 = (1.75, 5.81)
NWELL_PAST_SIDE = 0.24
PSD_PMOS = ((1.76, 3.60), (3.96, 5.80))
VDDH_STRAP_CENTRE = 5.76
VDDH_STRAP_WIDTH = 0.50
TGO_SIDE_MARGIN = 0.43
THICK_NACT_SIDE_MARGIN = 0.86
THICK_NACT_MARGIN_BAND = (1.13, 6.43)
ISLAND_TO_NWELL = tech.NW_SPACE_OTHER_NET
ISLAND_TO_SIDE = tech.NW_SPACE_OTHER_NET + NWELL_PAST_SIDE
TIE_CONT_PITCH = 0.48
TIE_CONT_OFFSET = 0.24


def vddh_strap():
    half = VDDH_STRAP_WIDTH / 2
    return VDDH_STRAP_CENTRE - half, VDDH_STRAP_CENTRE + half


def check_width(width):
    sites = width / SITE_WIDTH
    if width <= 0 or abs(sites - round(sites)) > 1e-6:
        raise ValueError(f"cell width {width:.3f} um is not a multiple of {SITE_WIDTH} um")


def tie_contacts(drawing, x0, x1, y0, y1):
    """Contacts on the kit's 0.48 um tie pitch between x0 and x1."""
    count = 0
    k = 0
    while True:
        x = TIE_CONT_OFFSET + k * TIE_CONT_PITCH
        if x + tech.CONT / 2 > x1 - tech.CONT_IN_ACT + 1e-6:
            break
        if x - tech.CONT / 2 >= x0 + tech.CONT_IN_ACT - 1e-6:
            yc = (y0 + y1) / 2
            drawing.rect("Cont", x - tech.CONT / 2, yc - tech.CONT / 2, x + tech.CONT / 2, yc + tech.CONT / 2)
            count += 1
        k += 1
    if count == 0:
        raise ValueError(f"no tie contact fits between {x0:.3f} and {x1:.3f}")
    return count


def draw_rails(drawing, width, vddh=True, tie_contacts_at=None):
    """Rails, substrate ties, outline and, where the cell has VDDH, the strap."""
    check_width(width)
    drawing.boundary(width, HEIGHT)

    # VSS and VDD rails, each piece labelled
    for y0, y1 in VSS_RAILS:
        drawing.pin("Metal1", "VSS", 0, y0, width, y1)
    drawing.pin("Metal1", "VDD", 0, VDD_RAIL[0], width, VDD_RAIL[1])

    # substrate ties under both VSS rails
    for (y0, y1), (p0, p1) in zip(SUBSTRATE_TIES, TIE_PSD):
        drawing.rect("Activ", 0, y0, width, y1)
        drawing.rect("pSD", -PSD_PAST_SIDE, p0, width + PSD_PAST_SIDE, p1)
        if tie_contacts_at is None:
            tie_contacts(drawing, 0, width, y0, y1)

    if vddh:
        y0, y1 = vddh_strap()
        drawing.pin("Metal3", "VDDH", 0, y0, width, y1)


def draw_nwell_1v2(drawing, width, x0, x1, tie=True):
    """The 1.2 V NWell over x0..x1, its tie under the VDD rail and pSD over the PMOS bands."""
    left = x0 - NWELL_PAST_SIDE if x0 <= 1e-6 else x0
    right = x1 + NWELL_PAST_SIDE if x1 >= width - 1e-6 else x1
    drawing.rect("NWell", left, NWELL_1V2[0], right, NWELL_1V2[1])
    psd_left = x0 - PSD_PAST_SIDE if x0 <= 1e-6 else x0
    psd_right = x1 + PSD_PAST_SIDE if x1 >= width - 1e-6 else x1
    for y0, y1 in PSD_PMOS:
        drawing.rect("pSD", psd_left, y0, psd_right, y1)
    if tie:
        drawing.rect("Activ", x0, NWELL_TIE[0], x1, NWELL_TIE[1])
        tie_contacts(drawing, x0, x1, NWELL_TIE[0], NWELL_TIE[1])
