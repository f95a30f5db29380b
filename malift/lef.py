"""LEF writer"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from malift import cdl

SITE = "ma_dh"
SITE_WIDTH = 480
CELL_HEIGHT = 7560
DBU = 0.001

BOUNDARY = (189, 4)
METALS = (("Metal1", 8), ("Metal2", 10), ("Metal3", 30))
DRAWING = 0
PIN = 2
TEXT = 25

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLY_USES = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
CLASSES = {"core": "CORE", "welltap": "CORE WELLTAP"}

HEADER = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


class LefError(Exception):
    pass


def um(value):
    # print database units as the kit does, at most 3 decimals
    whole, fraction = divmod(abs(value), 1000)
    text = str(whole)
    if fraction:
        text += "." + f"{fraction:03d}".rstrip("0")
    return "-" + text if value < 0 else text


def point_text(x, y):
    return f"({um(x)}, {um(y)})"


def rect_line(box, indent):
    return f"{' ' * indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def read_pininfo(cdl_path, cell_name):
    try:
        return cdl.pininfo(cdl_path, cell_name)
    except cdl.CdlError as error:
        raise LefError(str(error)) from None


def read_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"GDS file not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"cannot read GDS file {path}: {error}") from None
    if abs(layout.dbu - DBU) > 1e-9:
        raise LefError(f"{path}: database unit is {layout.dbu:g} um, the project uses {DBU:g} um")
    if not layout.has_cell(cell_name):
        raise LefError(f"{path}: no cell named {cell_name}")
    return layout, layout.cell(cell_name)


def read_boundary(layout, cell):
    # read the boundary from the cell's own shapes, never from its subcells
    shapes = list(cell.shapes(layout.layer(*BOUNDARY)).each())
    where = f"{cell.name}: prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})"
    if not shapes:
        raise LefError(f"{where} is missing")
    if len(shapes) > 1:
        raise LefError(f"{where} has {len(shapes)} shapes, the writer expects one rectangle")
    polygon = shapes[0].polygon
    if polygon is None or not polygon.is_box():
        raise LefError(f"{where} is not a rectangle")
    box = polygon.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{where} has its lower-left corner at {point_text(box.left, box.bottom)}, not at (0, 0)")
    if box.height() != CELL_HEIGHT:
        raise LefError(f"{where} is {um(box.height())} um high, the site {SITE} is {um(CELL_HEIGHT)} um high")
    if box.width() <= 0 or box.width() % SITE_WIDTH:
        raise LefError(f"{where} is {um(box.width())} um wide, not a multiple of the site width {um(SITE_WIDTH)} um")
    return box


def rectangles(region, what):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            corner = polygon.bbox().p1
            raise LefError(f"{what} near {point_text(corner.x, corner.y)} is not Manhattan, LEF RECT cannot hold it")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def read_pins(layout, cell):
    """Return {name: [(metal index, boxes)]} and the OBS boxes per metal."""
    pins = {}
    obstructions = []
    for index, (metal, number) in enumerate(METALS):
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(number, DRAWING))).merged()
        pin_shapes = db.Region(cell.begin_shapes_rec(layout.layer(number, PIN))).merged()
        labels = list(db.Texts(cell.begin_shapes_rec(layout.layer(number, TEXT))).each())

        # check pin shapes lie on drawn metal
        bare = pin_shapes - drawn
        if not bare.is_empty():
            corner = bare.bbox().p1
            raise LefError(
                f"{cell.name}: {metal} pin shape near {point_text(corner.x, corner.y)} "
                f"is not covered by drawn {metal} ({number}/{DRAWING})")

        # name each connected pin shape from its labels
        pieces = list(pin_shapes.each())
        names = [set() for _ in pieces]
        for label in labels:
            hit = next((k for k, piece in enumerate(pieces) if piece.inside(db.Point(label.x, label.y))), None)
            if hit is None:
                raise LefError(
                    f"{cell.name}: label {label.string} at {point_text(label.x, label.y)} "
                    f"does not sit on a {metal} ({number}/{PIN}) pin shape")
            names[hit].add(label.string)
        for piece, piece_names in zip(pieces, names):
            corner = piece.bbox().p1
            where = f"{cell.name}: {metal} pin shape near {point_text(corner.x, corner.y)}"
            if not piece_names:
                raise LefError(f"{where} has no label on {metal} ({number}/{TEXT})")
            if len(piece_names) > 1:
                raise LefError(f"{where} carries the labels {', '.join(sorted(piece_names))}")
            name = piece_names.pop()
            pins.setdefault(name, []).append((index, rectangles(db.Region(piece), f"{cell.name}: {name} pin shape")))

        obstructions.append(rectangles(drawn - pin_shapes, f"{cell.name}: {metal} obstruction"))
    return pins, obstructions


def check_sides(cell_name, pins, obstructions, width):
    """No metal of the macro lies past the boundary's left or right side, where a neighbour sits."""
    pieces = [(name, index, box) for name, ports in pins.items() for index, boxes in ports for box in boxes]
    pieces += [("OBS", index, box) for index, boxes in enumerate(obstructions) for box in boxes]
    for owner, index, box in sorted(pieces, key=lambda piece: (piece[0], piece[1], piece[2].left)):
        if box.left < 0 or box.right > width:
            what = "an obstruction" if owner == "OBS" else f"the {owner} pin"
            raise LefError(f"{cell_name}: {METALS[index][0]} of {what} spans x {um(box.left)} to {um(box.right)} um, "
                           f"past the boundary's 0 to {um(width)} um")


def check_supply_reach(cell_name, name, ports, width):
    """Every piece of a supply pin spans the boundary, so that it abuts its neighbours' rails."""
    for index, boxes in ports:
        if not any(box.left <= 0 and box.right >= width for box in boxes):
            left = min(box.left for box in boxes)
            right = max(box.right for box in boxes)
            raise LefError(
                f"{cell_name}: {METALS[index][0]} {name} pin shape spans x {um(left)} to {um(right)} um, "
                f"not the boundary's 0 to {um(width)} um, so it would not abut")


def pin_lines(name, direction, ports):
    use = SUPPLY_USES.get(name, "SIGNAL")
    lines = [f"  PIN {name}", f"    DIRECTION {DIRECTIONS[direction]} ;", f"    USE {use} ;"]
    if use != "SIGNAL":
        lines.append("    SHAPE ABUTMENT ;")
    for index, boxes in sorted(ports, key=lambda port: (port[0], port[1][0].left, port[1][0].bottom)):
        lines += ["    PORT", f"      LAYER {METALS[index][0]} ;"]
        lines += [rect_line(box, 8) for box in boxes]
        lines.append("    END")
    lines.append(f"  END {name}")
    return lines


def macro_text(gds_path, cell_name, cdl_path, cell_class="core"):
    if cell_class not in CLASSES:
        raise LefError(f"unknown cell class '{cell_class}', expected one of {', '.join(CLASSES)}")
    directions = read_pininfo(cdl_path, cell_name)
    layout, cell = read_cell(gds_path, cell_name)
    boundary = read_boundary(layout, cell)
    pins, obstructions = read_pins(layout, cell)

    # match labels against the CDL ports
    unknown = sorted(set(pins) - set(directions))
    if unknown:
        raise LefError(f"{cell_name}: labels {', '.join(unknown)} are not ports of the CDL {cdl_path}")
    unlabelled = sorted(set(directions) - set(pins))
    if unlabelled:
        raise LefError(f"{cell_name}: CDL ports {', '.join(unlabelled)} have no label in the GDS")
    for name in sorted(set(directions) & set(SUPPLY_USES)):
        if directions[name] != "B":
            raise LefError(f"{cdl_path}: supply pin {name} is {name}:{directions[name]} in *.PININFO, "
                           f"a supply pin is {name}:B (INOUT)")
    check_sides(cell_name, pins, obstructions, boundary.width())

    lines = [f"# Generated by malift/lef.py from {Path(gds_path).name} and {Path(cdl_path).name}. "
             "Do not edit this file."]
    lines += HEADER
    lines += [
        f"MACRO {cell_name}",
        f"  CLASS {CLASSES[cell_class]} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    for name in sorted(pins):
        if name in SUPPLY_USES:
            check_supply_reach(cell_name, name, pins[name], boundary.width())
        lines += pin_lines(name, directions[name], pins[name])

    # write what no pin covers
    if any(obstructions):
        lines.append("  OBS")
        for (metal, _), boxes in zip(METALS, obstructions):
            if boxes:
                lines.append(f"    LAYER {metal} ;")
                lines += [rect_line(box, 6) for box in boxes]
        lines.append("  END")
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_text():
    lines = ["# Generated by malift/lef.py, the project's LEF writer (python -m malift.lef --site). "
             "Do not edit this file."]
    lines += HEADER
    lines += [
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {um(SITE_WIDTH)} BY {um(CELL_HEIGHT)} ;",
        f"END {SITE}",
        "",
        "END LIBRARY",
        "",
    ]
    return "\n".join(lines)


def write(path, text):
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        raise LefError(f"cannot write {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m malift.lef",
                                     description="Write a cell's LEF macro or the site LEF.")
    parser.add_argument("--site", action="store_true", help=f"write the site {SITE}")
    parser.add_argument("--gds", help="GDS file of the cell")
    parser.add_argument("--cell", help="cell name")
    parser.add_argument("--cdl", help="hand-written CDL of the cell, with its *.PININFO line")
    parser.add_argument("--out", required=True, help="LEF file to write")
    parser.add_argument("--class", dest="cell_class", choices=sorted(CLASSES), default="core", help="cell class")
    args = parser.parse_args(argv)

    cell_args = [args.gds, args.cell, args.cdl]
    if args.site and any(cell_args):
        parser.error("--site takes only --out")
    if not args.site and not all(cell_args):
        parser.error("--gds, --cell and --cdl are required unless --site is given")

    try:
        if args.site:
            write(args.out, site_text())
            print(f"lef: site {SITE} -> {args.out}")
        else:
            write(args.out, macro_text(args.gds, args.cell, args.cdl, args.cell_class))
            print(f"lef: {args.cell} -> {args.out}")
    except LefError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
