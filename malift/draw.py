"""Drawing primitives on klayout.db"""

import math
from pathlib import Path

import klayout.db as db

from malift import tech


def snap(value):
    return round(value / tech.GRID) * tech.GRID


class Drawing:
    """One cell of a layout, drawn in micrometres."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*spec) for key, spec in tech.LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        box = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} rectangle at {x0:.3f},{y0:.3f}")
        self.cell.shapes(self.layers[layer]).insert(box)
        return box

    def pin(self, metal, name, x0, y0, x1, y1, label_at=None):
        """Draw metal with its pin shape and a label on it."""
        self.rect(metal, x0, y0, x1, y1)
        self.rect(f"{metal}.pin", x0, y0, x1, y1)
        if label_at is None:
            label_at = ((x0 + x1) / 2, (y0 + y1) / 2)
        text = db.DText(name, db.DTrans(db.DVector(snap(label_at[0]), snap(label_at[1]))))
        self.cell.shapes(self.layers[f"{metal}.text"]).insert(text)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layers[layer]))

    def contacts(self, x0, y0, x1, y1):
        """Fill a box with contacts on the kit's pitch, centred; returns the count."""
        return self._array("Cont", tech.CONT, tech.CONT_SPACE, x0, y0, x1, y1)

    def _array(self, layer, size, space, x0, y0, x1, y1):
        pitch = size + space
        columns = int(math.floor((x1 - x0 - size) / pitch + 1e-6)) + 1
        rows = int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1
        if columns < 1 or rows < 1 or x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for {layer} in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
        xs = snap(x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2)
        ys = snap(y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x = xs + i * pitch
                y = ys + j * pitch
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def via1(self, x, y, vertical_m1=True, vertical_m2=True):
        """Via1 centred at x, y with Metal1 and Metal2 pads of legal area."""
        half = tech.VIA1 / 2
        self.rect("Via1", x - half, y - half, x + half, y + half)
        self._pad("Metal1", x, y, half + tech.VIA1_IN_M1, 0.16, vertical_m1)
        self._pad("Metal2", x, y, half + tech.VIA1_IN_M2, 0.26, vertical_m2)

    def via2(self, x, y, vertical_m2=True, vertical_m3=True):
        half = tech.VIA2 / 2
        self.rect("Via2", x - half, y - half, x + half, y + half)
        self._pad("Metal2", x, y, half + tech.VIA2_IN_M2, 0.26, vertical_m2)
        self._pad("Metal3", x, y, half + tech.VIA2_IN_M3, 0.26, vertical_m3)

    def _pad(self, metal, x, y, half, long_half, vertical):
        if vertical:
            self.rect(metal, x - half, y - long_half, x + half, y + long_half)
        else:
            self.rect(metal, x - long_half, y - half, x + long_half, y + half)

    def poly_contact(self, x, y):
        """A contact on a GatPoly pad centred at x, y, with a Metal1 pad."""
        half = tech.CONT / 2
        pad = half + tech.CONT_IN_POLY
        self.rect("Cont", x - half, y - half, x + half, y + half)
        self.rect("GatPoly", x - pad, y - pad, x + pad, y + pad)
        self.rect("Metal1", x - pad, y - pad, x + pad, y + pad)

    def close_notches(self, layer, space):
        """Fill gaps narrower than the layer's spacing rule between shapes of one layer.

        Such a gap can only lie between two shapes of one net in a layout that
        keeps its spacing rules, as between a via's pad and the line it sits on."""
        half = round(space / 2 / tech.DBU) - 1
        region = self.region(layer).merged()
        closed = region.sized(half, half, 2).sized(-half, -half, 2)
        self.cell.shapes(self.layers[layer]).clear()
        self.cell.shapes(self.layers[layer]).insert(closed.merged())

    def boundary(self, width, height):
        self.rect("prBoundary", 0, 0, width, height)

    def write(self, path):
        self.layout.write(str(path))


class SpacingError(Exception):
    pass


def _read_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise SpacingError(f"GDS file not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpacingError(f"cannot read GDS file {path}: {error}") from None
    if not layout.has_cell(cell_name):
        raise SpacingError(f"{path}: no cell named {cell_name}")
    return layout, layout.cell(cell_name)


def net_diffusions(gds_path, cell_name, probes):
    """Source and drain diffusion of the net under each probe point, in um.

    Diffusion is Activ less GatPoly; it is joined through Cont, Metal1, Via1,
    Metal2, Via2 and Metal3, and gate poly through Cont. probes maps a name to
    an (x, y) point on a piece of diffusion; returns name -> Region and the
    database unit of the Regions."""
    layout, cell = _read_cell(gds_path, cell_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        index = layout.find_layer(*tech.LAYERS[name])
        layers[name] = l2n.make_layer(index if index is not None else layout.layer(*tech.LAYERS[name]), name)
    diffusion = layers["Activ"] - layers["GatPoly"]
    l2n.register(diffusion, "diffusion")
    order = [diffusion, layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"], layers["Via2"], layers["Metal3"]]
    for region in order + [layers["GatPoly"]]:
        l2n.connect(region)
    for lower, upper in zip(order, order[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["GatPoly"], layers["Cont"])
    l2n.extract_netlist()

    # one net per probe, and its diffusion
    found = {}
    nets = {}
    for name, (x, y) in probes.items():
        point = db.DPoint(x, y)
        if (diffusion & db.Region(db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(layout.dbu))).is_empty():
            raise SpacingError(f"probe {name} at {x:.3f}, {y:.3f} um lies on no source or drain diffusion")
        net = l2n.probe_net(diffusion, point)
        if net is None:
            raise SpacingError(f"probe {name} at {x:.3f}, {y:.3f} um finds no net")
        for other, other_net in nets.items():
            if other_net.cluster_id == net.cluster_id:
                raise SpacingError(f"probes {other} and {name} lie on one net")
        nets[name] = net
        found[name] = l2n.shapes_of_net(net, diffusion, True)
    return found, layout.dbu


def _polygon_distance(first, second):
    """Least distance between two polygons, in database units, as a float."""
    if not (db.Region(first) & db.Region(second)).is_empty():
        return 0.0
    best = None
    for a in first.each_edge():
        for b in second.each_edge():
            for point, edge in ((b.p1, a), (b.p2, a), (a.p1, b), (a.p2, b)):
                dx, dy = edge.dx(), edge.dy()
                length = dx * dx + dy * dy
                t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
                distance = math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)
                if best is None or distance < best:
                    best = distance
    return best


def diffusion_spacing(gds_path, cell_name, first, second):
    """Least distance in um between the diffusion of any net probed in first
    and of any net probed in second (each a dict name -> (x, y) in um).

    Returns (distance, name in first, name in second)."""
    if not first or not second:
        raise SpacingError("both groups of probes need at least one point")
    overlap = set(first) & set(second)
    if overlap:
        raise SpacingError(f"probe names in both groups: {', '.join(sorted(overlap))}")
    regions, dbu = net_diffusions(gds_path, cell_name, {**first, **second})
    best = None
    for a in sorted(first):
        for b in sorted(second):
            for pa in regions[a].each():
                for pb in regions[b].each():
                    distance = _polygon_distance(pa, pb)
                    if best is None or distance < best[0]:
                        best = (distance, a, b)
    return best[0] * dbu, best[1], best[2]
