"""ma_tapdh generator"""

import sys

from malift import tech, template
from malift.cells import main
from malift.draw import Drawing

NAME = "ma_tapdh"
WIDTH = 2 * template.SITE_WIDTH

# Wide ties keep clear of the sides, so that a neighbour's N+Activ (Act.b,
# pSD.d) and pSD (pSD.e) are not met, and their contacts stay on the rail
# contacts' rows, so that a mirrored neighbour's contacts coincide with them.
VSS_TIES = ((-0.15, 1.00), (6.56, 7.71))
VDD_TIE = (2.40, 5.16)
TIE_INSET = 0.30
PSD_INSET = 0.18
METAL_OVER = 0.07
CONT_PITCH = tech.CONT + tech.CONT_SPACE


def contact_column(drawing, x, centre, y0, y1):
    """Contacts at x on the pitch from the rail's centre, inside y0..y1, leaving out the centre row."""
    half = tech.CONT / 2
    k = 1
    placed = 0
    while True:
        inside = False
        for y in (centre + k * CONT_PITCH, centre - k * CONT_PITCH):
            if y0 + tech.CONT_IN_ACT <= y - half and y + half <= y1 - tech.CONT_IN_ACT:
                drawing.rect("Cont", x - half, y - half, x + half, y + half)
                placed += 1
                inside = True
        if not inside:
            break
        k += 1
    if placed == 0:
        raise ValueError("no contact fits in the wide tie")
    return placed


def build():
    drawing = Drawing(NAME)
    template.draw_rails(drawing, WIDTH, vddh=False)
    x0 = TIE_INSET
    x1 = WIDTH - TIE_INSET
    xc = WIDTH / 2

    # wide substrate ties under both VSS rails
    for (y0, y1), centre in zip(VSS_TIES, (0.0, template.HEIGHT)):
        drawing.rect("Activ", x0, y0, x1, y1)
        drawing.rect("pSD", PSD_INSET, y0 - 0.03, WIDTH - PSD_INSET, y1 + 0.03)
        contact_column(drawing, xc, centre, y0, y1)
        drawing.rect("Metal1", x0 - METAL_OVER, y0 - METAL_OVER, x1 + METAL_OVER, y1 + METAL_OVER)

    # wide NWell tie; pSD is left out so that the tie is n+
    drawing.rect("NWell", -template.NWELL_PAST_SIDE, template.NWELL_1V2[0],
                 WIDTH + template.NWELL_PAST_SIDE, template.NWELL_1V2[1])
    drawing.rect("Activ", 0, template.NWELL_TIE[0], WIDTH, template.NWELL_TIE[1])
    template.tie_contacts(drawing, 0, WIDTH, *template.NWELL_TIE)
    drawing.rect("Activ", x0, VDD_TIE[0], x1, VDD_TIE[1])
    contact_column(drawing, xc, template.ROW_HEIGHT, *VDD_TIE)
    drawing.rect("Metal1", x0 - METAL_OVER, VDD_TIE[0] - METAL_OVER, x1 + METAL_OVER, VDD_TIE[1] + METAL_OVER)
    return drawing


if __name__ == "__main__":
    sys.exit(main(NAME, build))
