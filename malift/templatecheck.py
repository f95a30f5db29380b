"""Double-height template check"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from malift import tech, template

DBU = tech.DBU
NW_SPACE = tech.prims["NWell"].min_space


class TemplateError(Exception):
    pass


@dataclass
class Item:
    passed: bool
    name: str
    text: str

    def line(self, cell_name):
        return f"{cell_name}: {'ok  ' if self.passed else 'MISS'} {self.name}: {self.text}"


def to_dbu(value):
    return round(value / DBU)


def um(value):
    return f"{value * DBU:.3f}"


def span(low, high):
    return f"{um(low)} to {um(high)} um"


class Layout:
    """The flattened shapes and labels of one cell, in database units."""

    def __init__(self, gds_path, cell_name):
        path = Path(gds_path)
        if not path.is_file():
            raise TemplateError(f"GDS file not found: {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise TemplateError(f"cannot read GDS file {path}: {error}") from None
        if abs(self.layout.dbu - DBU) > 1e-9:
            raise TemplateError(f"{path}: database unit is {self.layout.dbu:g} um, the project uses {DBU:g} um")
        if not self.layout.has_cell(cell_name):
            raise TemplateError(f"{path}: no cell named {cell_name}")
        self.cell = self.layout.cell(cell_name)
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*tech.LAYERS[name])
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def polygons(self, name):
        """The shapes of one layer as drawn, not merged."""
        index = self.layout.find_layer(*tech.LAYERS[name])
        return [] if index is None else list(db.Region(self.cell.begin_shapes_rec(index)).each())

    def texts(self, layer=None):
        """(layer, string, point) of every label, on one layer or on all."""
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            spec = (info.layer, info.datatype)
            if layer is not None and spec != layer:
                continue
            shapes = self.cell.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.STexts
            while not shapes.at_end():
                text = shapes.shape().text.transformed(shapes.trans())
                found.append((spec, text.string, text.trans.disp.to_p()))
                shapes.next()
        return found


def full_width_bands(region, x0, x1, y0, y1):
    """y intervals within y0..y1 over which region covers x0..x1 entirely.

    A connected polygon's projection on y is its bounding box's, so the gaps of
    the region in the window give the bands directly."""
    gaps = sorted((polygon.bbox().bottom, polygon.bbox().top)
                  for polygon in (db.Region(db.Box(x0, y0, x1, y1)) - region).each())
    bands = []
    low = y0
    for bottom, top in gaps:
        if bottom > low:
            bands.append((low, bottom))
        low = max(low, top)
    if low < y1:
        bands.append((low, y1))
    return bands


def band_at(bands, y):
    for low, high in bands:
        if low <= y <= high:
            return low, high
    return None


def labels_on(cell, layer, box):
    return sorted({string for spec, string, point in cell.texts(layer) if box.contains(point)})


def check_outline(cell):
    boundary = cell.region("prBoundary")
    where = "outline (prBoundary {}/{})".format(*tech.LAYERS["prBoundary"])
    if boundary.is_empty():
        return Item(False, "outline", f"{where} is missing, the template rows \"height\" and \"width\" cannot be checked"), None
    polygons = list(boundary.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        return Item(False, "outline", f"{where} is not one rectangle"), None
    box = polygons[0].bbox()
    if box.left != 0 or box.bottom != 0:
        return Item(False, "outline", f"{where} has its lower-left corner at {um(box.left)}, {um(box.bottom)} um, not at the origin"), None
    misses = []
    if box.height() != to_dbu(template.HEIGHT):
        misses.append(f"height {um(box.height())} um, the template row \"height\" asks {template.HEIGHT:.2f} um")
    try:
        template.check_width(box.width() * DBU)
    except ValueError:
        misses.append(f"width {um(box.width())} um, the template row \"width\" asks a multiple of {template.SITE_WIDTH:.2f} um")
    if misses:
        return Item(False, "outline", ", ".join(misses)), box
    return Item(True, "outline", f"{um(box.width())} by {um(box.height())} um, {box.width() // to_dbu(template.SITE_WIDTH)} sites"), box


def check_band(cell, layer, name, row, width, low, high, exact=True, past_side=0.0):
    """A full-width band of layer at low..high; exact, or covering it at least."""
    reach = to_dbu(past_side)
    x0, x1 = -reach, width + reach
    y0, y1 = to_dbu(low), to_dbu(high)
    margin = to_dbu(2 * template.ROW_HEIGHT)
    bands = full_width_bands(cell.region(layer), x0, x1, y0 - margin, y1 + margin)
    found = band_at(bands, (y0 + y1) // 2)
    across = f"{layer} across x {span(x0, x1)}"
    if found is None:
        return Item(False, name, f"no {across} at y {um((y0 + y1) // 2)} um, the template row \"{row}\" asks y {span(y0, y1)}")
    if exact and found != (y0, y1):
        return Item(False, name, f"{across} at y {span(*found)}, the template row \"{row}\" asks y {span(y0, y1)}")
    if not exact and (found[0] > y0 or found[1] < y1):
        return Item(False, name, f"{across} at y {span(*found)}, the template row \"{row}\" asks it over y {span(y0, y1)}")
    return Item(True, name, f"{across} at y {span(*found)}")


def check_rail(cell, name, row, width, low, high, net, metal="Metal1"):
    item = check_band(cell, metal, name, row, width, low, high)
    if not item.passed:
        return item
    box = db.Box(0, to_dbu(low), width, to_dbu(high))
    names = labels_on(cell, tech.LAYERS[f"{metal}.text"], box)
    text_layer = "{}/{}".format(*tech.LAYERS[f"{metal}.text"])
    if net not in names:
        return Item(False, name, f"no {net} label ({metal} text {text_layer}) on it, the template row \"labels\" asks one on every rail piece and on the strap")
    others = [label for label in names if label != net]
    if others:
        return Item(False, name, f"it carries the labels {', '.join(names)}, the template row \"labels\" asks {net} alone")
    return Item(True, name, f"{item.text}, label {net}")


def check_strap(cell, width):
    if not any(string == "VDDH" for spec, string, point in cell.texts()):
        return Item(True, "VDDH strap", "no VDDH label, so the cell needs no strap")
    return check_rail(cell, "VDDH strap", "VDDH strap", width, *template.vddh_strap(), "VDDH", metal="Metal3")


def check_tie(cell, name, width, tie, tie_psd):
    item = check_band(cell, "Activ", name, "substrate ties", width, *tie)
    if not item.passed:
        return item
    cover = check_band(cell, "pSD", name, "substrate tie pSD", width, *tie_psd, exact=False, past_side=template.PSD_PAST_SIDE)
    if not cover.passed:
        return cover
    return Item(True, name, f"{item.text}, under {cover.text}")


def half_um(doubled):
    """A doubled coordinate in um, with the half database unit where there is one."""
    if doubled % 2 == 0:
        return um(doubled // 2)
    return f"{doubled * DBU / 2:.4f}"


def check_tie_contacts(cell, width):
    """Contacts of both substrate ties and of the 1.2 V NWell tie.

    Every Cont shape whose centre lies within the y range of a tie band, at any
    x, must be a rectangle centred at x = 0.24 + k * 0.48 inside the outline
    and on the band's centre line, and each substrate tie must hold at least
    one. The NWell tie band is judged across the full width, 3.3 V island
    included, because it lies under the VDD rail. Centres are compared doubled,
    so that a contact with an odd size in database units cannot round onto the
    grid."""
    name = "tie contacts"
    offset = to_dbu(template.TIE_CONT_OFFSET)
    pitch = to_dbu(template.TIE_CONT_PITCH)
    bands = [("bottom substrate tie", template.SUBSTRATE_TIES[0], True),
             ("top substrate tie", template.SUBSTRATE_TIES[1], True),
             ("1.2 V NWell tie", template.NWELL_TIE, False)]
    counts = {label: 0 for label, band, needed in bands}
    off = []

    # sort the contacts into the bands
    for polygon in cell.polygons("Cont"):
        box = polygon.bbox()
        x2 = box.left + box.right
        y2 = box.bottom + box.top
        for order, (label, (low, high), needed) in enumerate(bands):
            y0, y1 = to_dbu(low), to_dbu(high)
            if not 2 * y0 <= y2 <= 2 * y1:
                continue
            counts[label] += 1
            on_grid = (x2 - 2 * offset) % (2 * pitch) == 0 and 0 < x2 < 2 * width
            if not (polygon.is_box() and on_grid and y2 == y0 + y1):
                shape = "contact" if polygon.is_box() else "Cont shape that is not a rectangle"
                off.append((order, x2, y2, f"a {shape} at x {half_um(x2)}, y {half_um(y2)} um in the {label}"
                                           f" (centre line y {half_um(y0 + y1)} um)"))

    # judge them
    grid = f"x = {template.TIE_CONT_OFFSET:.2f} + k * {template.TIE_CONT_PITCH:.2f} um inside the outline"
    empty = [label for label, band, needed in bands if needed and counts[label] == 0]
    wrong = []
    if empty:
        wrong.append(f"no contact in the {' or the '.join(empty)}, the template row \"tie contacts\" asks contacts at {grid}")
    if off:
        off.sort()
        listed = "; ".join(text for order, x2, y2, text in off[:3])
        more = f"; and {len(off) - 3} more" if len(off) > 3 else ""
        wrong.append(f"{listed}{more}, the template row \"tie contacts\" asks centres at {grid} on the tie's centre line")
    if wrong:
        return Item(False, name, "; ".join(wrong))
    bottom, top, nwell = (counts[label] for label, band, needed in bands)
    return Item(True, name, f"{bottom} contacts in the bottom substrate tie, {top} in the top substrate tie and {nwell} in"
                            f" the 1.2 V NWell tie, all at {grid} on the tie's centre line")


def side_reach(inside, side):
    """The miss of an NWell edge that lies inside database units into the cell, or None."""
    past = to_dbu(template.NWELL_PAST_SIDE)
    clear = past + to_dbu(NW_SPACE)
    if inside == -past or inside >= clear:
        return None
    row = f"the template row \"1.2 V NWell\" asks {template.NWELL_PAST_SIDE:.2f} um past it"
    if inside < 0:
        return f"it reaches {um(-inside)} um past the {side} side, {row}"
    return (f"it stops {um(inside)} um inside the {side} side, {row}, or an edge at least {clear * DBU:.2f} um inside it"
            f" to keep NW.b ({NW_SPACE:.2f} um) from a neighbour's NWell")


def bare_nwell_tie(cell, held, others, width):
    """N+ Activ in the 1.2 V NWell tie's band that no 1.2 V NWell covers, outside the 3.3 V islands."""
    low, high = (to_dbu(y) for y in template.NWELL_TIE)
    reach = width + to_dbu(template.HEIGHT)
    tie = (cell.region("Activ") & db.Region(db.Box(-reach, low, 2 * reach, high))) - cell.region("pSD")
    for polygon in held + others:
        tie -= db.Region(polygon)
    return tie


def check_nwell_1v2(cell, held, nwells, width):
    """Every NWell polygon that is not a 3.3 V island.

    It must be a rectangle over exactly y = 1.75 to 5.81. Each of its left and
    right edges must either reach exactly 0.24 um past the side of the cell, or
    stop at least 0.24 + 0.62 = 0.86 um inside it. A kit neighbour's NWell
    reaches 0.24 um into the cell, and NW.b (0.62 um, same net) then holds
    between the two. An edge anywhere else, past the side or less than 0.86 um
    inside it, counts as reaching the side, and it misses."""
    name = "1.2 V NWell"
    islands = {id(polygon) for polygon in held}
    others = sorted((polygon for polygon in nwells if id(polygon) not in islands),
                    key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    bare = bare_nwell_tie(cell, held, others, width)
    if not bare.is_empty():
        box = bare.bbox()
        return Item(False, name, f"N+ Activ of the NWell tie at x {span(box.left, box.right)} has no 1.2 V NWell "
                                     f"over it, the template row \"1.2 V NWell\" asks y {span(*(to_dbu(y) for y in template.NWELL_1V2))}")
    if not others:
        return Item(True, name, "no 1.2 V NWell")
    low, high = (to_dbu(y) for y in template.NWELL_1V2)
    found = []
    problems = []
    for polygon in others:
        box = polygon.bbox()
        where = f"NWell at x {span(box.left, box.right)}, y {span(box.bottom, box.top)}"
        found.append(where)
        wrong = []
        if not polygon.is_box():
            wrong.append(f"it is not a rectangle, the template row \"1.2 V NWell\" asks y {span(low, high)}")
        elif (box.bottom, box.top) != (low, high):
            wrong.append(f"the template row \"1.2 V NWell\" asks y {span(low, high)}")
        for inside, side in ((box.left, "left"), (width - box.right, "right")):
            text = side_reach(inside, side)
            if text is not None:
                wrong.append(text)
        if wrong:
            problems.append(f"{where}: {', '.join(wrong)}")
    if problems:
        return Item(False, name, "; ".join(problems))
    return Item(True, name, "; ".join(found))


def side_margins(region, width):
    box = region.bbox()
    return box.left, width - box.right


def check_side_margin(region, name, row, what, width, limit):
    if region.is_empty():
        return Item(True, name, f"no {what}")
    left, right = side_margins(region, width)
    text = f"{what} lies {um(left)} um from the left side and {um(right)} um from the right side"
    least = min(left, right)
    if least < to_dbu(limit):
        return Item(False, name, f"{text}, the template row \"{row}\" asks {limit:.2f} um")
    return Item(True, name, text)


def thick_nactiv(cell, width):
    """Thick N+Activ within the template's band, where the side margin applies."""
    thick = (cell.region("Activ") & cell.region("ThickGateOx")) - cell.region("pSD")
    low, high = (to_dbu(y) for y in template.THICK_NACT_MARGIN_BAND)
    reach = width + to_dbu(template.HEIGHT)
    return thick & db.Region(db.Box(-reach, low, 2 * reach, high))


def islands(cell):
    """NWell polygons that hold a ThickGateOx PMOS gate, and all NWell polygons."""
    gates = cell.region("GatPoly") & cell.region("Activ") & cell.region("ThickGateOx") & cell.region("pSD")
    nwells = list(cell.region("NWell").each())
    held = [polygon for polygon in nwells if not (db.Region(polygon) & gates).is_empty()]
    return held, nwells


def point_distance(point, edge):
    """Distance from a point to an edge, in floating point.

    Edge.euclidian_distance rounds to whole database units, which could pass a
    diagonal spacing just below the limit."""
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


def segment_distance(a, b):
    """Least distance between two edges."""
    if a.intersects(b):
        return 0.0
    return min(point_distance(b.p1, a), point_distance(b.p2, a), point_distance(a.p1, b), point_distance(a.p2, b))


def polygon_distance(first, second):
    return min(segment_distance(a, b) for a in first.each_edge() for b in second.each_edge())


def check_island_sides(held, width):
    name = "3.3 V island to side"
    if not held:
        return Item(True, name, "no NWell holds a ThickGateOx PMOS")
    region = db.Region()
    for polygon in held:
        region.insert(polygon)
    return check_side_margin(region, name, "3.3 V island to side", "the 3.3 V NWell", width, template.ISLAND_TO_SIDE)


def check_island_spacing(held, nwells):
    name = "3.3 V island to NWell"
    if not held:
        return Item(True, name, "no NWell holds a ThickGateOx PMOS")
    least = None
    for island in held:
        for other in nwells:
            if other == island:
                continue
            distance = polygon_distance(island, other)
            if least is None or distance < least:
                least = distance
    if least is None:
        return Item(True, name, "no other NWell in the cell")
    text = f"nearest other NWell {least * DBU:.3f} um from an island"
    if least < to_dbu(template.ISLAND_TO_NWELL) - 1e-6:
        return Item(False, name, f"{text}, the template row \"3.3 V island to NWell\" asks {template.ISLAND_TO_NWELL:.2f} um")
    return Item(True, name, text)


def check(gds_path, cell_name):
    """Every item of the template for one cell; raises TemplateError on unreadable input."""
    cell = Layout(gds_path, cell_name)
    item, box = check_outline(cell)
    items = [item]
    if box is None:
        items.append(Item(False, "other items", "not checked, they are placed relative to the outline"))
        return items
    width = box.width()

    # rails, strap and ties
    (low_vss, high_vss) = template.VSS_RAILS
    items.append(check_rail(cell, "VSS rail (bottom)", "VSS rails", width, *low_vss, "VSS"))
    items.append(check_rail(cell, "VSS rail (top)", "VSS rails", width, *high_vss, "VSS"))
    items.append(check_rail(cell, "VDD rail", "VDD rail", width, *template.VDD_RAIL, "VDD"))
    items.append(check_strap(cell, width))
    for name, tie, tie_psd in zip(("substrate tie (bottom)", "substrate tie (top)"), template.SUBSTRATE_TIES, template.TIE_PSD):
        items.append(check_tie(cell, name, width, tie, tie_psd))
    items.append(check_tie_contacts(cell, width))

    # side margins of the thick-oxide section
    items.append(check_side_margin(cell.region("ThickGateOx"), "ThickGateOx side margin", "ThickGateOx side margin",
                                   "ThickGateOx", width, template.TGO_SIDE_MARGIN))
    band = "y {:.2f} to {:.2f} um".format(*template.THICK_NACT_MARGIN_BAND)
    items.append(check_side_margin(thick_nactiv(cell, width), "thick N+Activ side margin", "thick N+Activ side margin",
                                   f"thick N+Activ in {band}", width, template.THICK_NACT_SIDE_MARGIN))
    held, nwells = islands(cell)
    items.append(check_nwell_1v2(cell, held, nwells, width))
    items.append(check_island_sides(held, width))
    items.append(check_island_spacing(held, nwells))
    return items


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m malift.templatecheck",
                                     description="Check a double-height cell against the malift template.")
    parser.add_argument("gds", help="GDS file of the cell")
    parser.add_argument("cell", help="cell name")
    args = parser.parse_args(argv)
    try:
        items = check(args.gds, args.cell)
    except TemplateError as error:
        print(f"templatecheck: error: {error}", file=sys.stderr)
        return 1
    for item in items:
        print(item.line(args.cell))
    misses = sum(not item.passed for item in items)
    print(f"{args.cell}: {len(items)} items, {misses} missed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
