# Current density of the drawn core

import argparse
import math
import os
import sys
import time

# keep numpy on one thread, as every other job on the machine
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np
import klayout.db as db

# metals: name, GDS layer, sheet resistance (ohm/sq), limit (mA/um), narrow band (um) and its limit (mA)
METALS = [
    ("Metal1", 8, 0.110, 1.0, (0.16, 0.36), 0.36),
    ("Metal2", 10, 0.088, 2.0, (0.2, 0.3), 0.6),
    ("Metal3", 30, 0.088, 2.0, (0.2, 0.3), 0.6),
    ("Metal4", 50, 0.088, 2.0, (0.2, 0.3), 0.6),
    ("Metal5", 67, 0.088, 2.0, (0.2, 0.3), 0.6),
    ("TopMetal1", 126, 0.018, 15.0, None, None),
    ("TopMetal2", 134, 0.011, 16.0, None, None),
]

# cuts: name, GDS layer, metal below, metal above, ohm a cut, mA a cut, gap that still joins a cluster (um)
CUTS = [
    ("Via1", 19, "Metal1", "Metal2", 9.0, 0.4, 0.35),
    ("Via2", 29, "Metal2", "Metal3", 9.0, 0.4, 0.35),
    ("Via3", 49, "Metal3", "Metal4", 9.0, 0.4, 0.35),
    ("Via4", 66, "Metal4", "Metal5", 9.0, 0.4, 0.35),
    ("TopVia1", 125, "Metal5", "TopMetal1", 2.2, 1.4, 0.6),
    ("TopVia2", 133, "TopMetal1", "TopMetal2", 1.1, 10.0, 1.2),
]

CONTACT = 6
POLY_RESISTOR = 128

# sheet resistance of the resistor bodies (ohm/sq), and the highest supply at any corner (V)
RESISTOR_SHEET = {"rsil": 7.0, "rppd": 260.0}
SUPPLY_MAX = 2.0
CONTACT_LIMIT = 0.3
TEXT_DATATYPE = 25
PIN_DATATYPE = 2

# largest mesh cell on thin and thick metals (um)
CELL_THIN = 1.0
CELL_THICK = 2.0

CG_LIMIT = 20000
CG_TOLERANCE = 1e-10

SHEET = {m[0]: m[2] for m in METALS}
METAL_INDEX = {m[0]: i for i, m in enumerate(METALS)}


class CheckError(Exception):
    pass


def say(message):
    print("density: " + message, flush=True)


def metal_limit(layer, width):
    name, _, _, density, band, narrow = METALS[METAL_INDEX[layer]]
    if band is not None and band[0] - 1e-6 <= width <= band[1] + 1e-6:
        return narrow
    return density * width


# currents file
CURRENT_KEYS = {"icol_ma", "icas_unit_peak_ma", "ia_ma", "ia_unit_peak_ma", "ib_ma", "icore_ma"}
REQUIRED_KEYS = ["icol_ma", "ia_ma", "ib_ma", "icore_ma"]


def read_currents(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CheckError("currents file %s: %s" % (path, error.strerror))
    values = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        if len(words) != 3 or words[1] != "=" or words[0] not in CURRENT_KEYS:
            raise CheckError("%s:%d: unparsed line \"%s\"" % (path, number, line))
        try:
            value = float(words[2])
        except ValueError:
            raise CheckError("%s:%d: garbled value \"%s\"" % (path, number, words[2]))
        if not math.isfinite(value) or value < 0:
            raise CheckError("%s:%d: garbled value \"%s\"" % (path, number, words[2]))
        if words[0] in values:
            raise CheckError("%s:%d: %s given twice" % (path, number, words[0]))
        values[words[0]] = value
    missing = [key for key in REQUIRED_KEYS if key not in values]
    if missing:
        raise CheckError("currents file %s lacks %s" % (path, ", ".join(missing)))
    return values


# devices
class Terminal:
    def __init__(self, device, name, layer, box, contacts=0):
        self.device = device
        self.name = name
        self.layer = layer
        self.box = box
        self.contacts = contacts
        self.net = None


class Device:
    def __init__(self, kind, cell, where, bound=None):
        self.kind = kind
        self.cell = cell
        self.where = where
        self.bound = bound
        self.terminals = {}

    def net(self, name):
        return self.terminals[name].net


def cell_boxes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    boxes = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            boxes.append(shape.dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return boxes


def device_template(layout, cell):
    name = cell.name
    if name.startswith("npn13G2"):
        pins = cell_boxes(layout, cell, 8, PIN_DATATYPE)
        emitters = cell_boxes(layout, cell, 10, PIN_DATATYPE)
        if len(pins) != 2 or len(emitters) != 1:
            raise CheckError("cell %s: expected two Metal1 pins and one Metal2 pin" % name)
        base, collector = sorted(pins, key=lambda box: box.center().y)
        return "npn", [("C", "Metal1", collector, 0), ("B", "Metal1", base, 0),
                       ("E", "Metal2", emitters[0], 0)], None
    if name.startswith(("rsil_", "rppd_")):
        metal2 = cell_boxes(layout, cell, 10, 0)
        contacts = cell_boxes(layout, cell, CONTACT, 0)
        heads = [box for box in cell_boxes(layout, cell, 8, 0)
                 if any(box.overlaps(other) for other in metal2)]
        if len(heads) != 2:
            raise CheckError("cell %s: expected two terminal heads, found %d" % (name, len(heads)))
        terminals = []
        for label, head in zip(("R1", "R2"), sorted(heads, key=lambda box: box.center().y)):
            count = sum(1 for box in contacts if head.contains(box.center()))
            terminals.append((label, "Metal1", head, count))
        # Bound the current by the supply across the body alone, which
        # overstates it because the heads' resistance is left out.
        bodies = cell_boxes(layout, cell, POLY_RESISTOR, 0)
        if len(bodies) != 1:
            raise CheckError("cell %s: expected one resistor body" % name)
        body = bodies[0]
        ohms = RESISTOR_SHEET[name[:4]] * body.height() / body.width()
        return "resistor", terminals, SUPPLY_MAX / ohms * 1e3
    if name.startswith("cap_cmim"):
        return "capacitor", [], None
    raise CheckError("unknown device cell %s in the top cell" % name)


def collect_devices(layout, top):
    templates = {}
    devices = []
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if cell.name not in templates:
            templates[cell.name] = device_template(layout, cell)
        kind, terminals, bound = templates[cell.name]
        if kind == "capacitor":
            continue
        transforms = [instance.dcplx_trans]
        if instance.is_regular_array():
            transforms = [db.DCplxTrans(instance.da * i + instance.db * j) * instance.dcplx_trans
                          for i in range(instance.na) for j in range(instance.nb)]
        for trans in transforms:
            centre = trans * db.DPoint(0, 0)
            device = Device(kind, cell.name, (centre.x, centre.y), bound)
            for name, layer, box, contacts in terminals:
                device.terminals[name] = Terminal(device, name, layer, box.transformed(trans), contacts)
            devices.append(device)
    return devices


# connectivity
class Extraction:
    def __init__(self, path):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CheckError("cannot read %s: %s" % (path, error))
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError("%s has %d top cells, not one" % (path, len(tops)))
        self.top = tops[0]
        self.devices = collect_devices(self.layout, self.top)
        self.top.flatten(-1, True)

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.regions = {}
        for name, layer, *_ in METALS + CUTS:
            self.regions[name] = self.l2n.make_layer(self.layout.layer(layer, 0), name)
        for name, *_ in METALS:
            self.l2n.connect(self.regions[name])
        for name, _, below, above, *_ in CUTS:
            self.l2n.connect(self.regions[name])
            self.l2n.connect(self.regions[below], self.regions[name])
            self.l2n.connect(self.regions[name], self.regions[above])
        self.l2n.extract_netlist()

        self.labels = {}
        for name, layer, *_ in METALS:
            index = self.layout.find_layer(layer, TEXT_DATATYPE)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if not shape.is_text():
                    continue
                point = db.DPoint(shape.text.x * self.layout.dbu, shape.text.y * self.layout.dbu)
                net = self.l2n.probe_net(self.regions[name], point)
                if net is not None:
                    self.labels.setdefault(shape.text_string, []).append((net, name, point))

        for device in self.devices:
            for terminal in device.terminals.values():
                net = self.l2n.probe_net(self.regions[terminal.layer], terminal.box.center())
                terminal.net = net.cluster_id if net is not None else None

    def net(self, label):
        found = self.labels.get(label)
        if not found:
            raise CheckError("no net labelled %s" % label)
        ids = {net.cluster_id for net, _, _ in found}
        if len(ids) != 1:
            raise CheckError("label %s names %d different nets" % (label, len(ids)))
        return found[0][0]

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.regions[layer], True).merged()


# mesh of one net
class Mesh:
    def __init__(self, extraction, net):
        self.dbu = extraction.layout.dbu
        self._components = None
        self.slabs = []
        self.polygon_count = 0
        origin = []
        centres_x, centres_y, sizes_x, sizes_y, layers = [], [], [], [], []
        self.links_a, self.links_b, self.links_g = [], [], []
        offset = 0
        by_layer = {}
        for layer_index, (layer, *_ignored) in enumerate(METALS):
            region = extraction.shapes(net, layer)
            limit = CELL_THICK if layer.startswith("Top") else CELL_THIN
            slabs = []
            for polygon in region.each():
                polygon_id = self.polygon_count
                self.polygon_count += 1
                parts = db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
                for part in parts.each():
                    if not part.is_box():
                        raise CheckError("%s: shape %s is not Manhattan" % (layer, part))
                    box = part.bbox()
                    x0, y0 = box.left * self.dbu, box.bottom * self.dbu
                    x1, y1 = box.right * self.dbu, box.top * self.dbu
                    ny = max(1, int(math.ceil((y1 - y0) / limit - 1e-9)))
                    dy = (y1 - y0) / ny
                    target = min(limit, max(4 * dy, 0.25))
                    nx = max(1, int(math.ceil((x1 - x0) / target - 1e-9)))
                    dx = (x1 - x0) / nx
                    slab = dict(layer=layer, polygon=polygon_id, box=(x0, y0, x1, y1),
                                nx=nx, ny=ny, dx=dx, dy=dy, offset=offset)
                    slabs.append(slab)
                    self.slabs.append(slab)
                    ix, iy = np.meshgrid(np.arange(nx), np.arange(ny))
                    centres_x.append((x0 + (ix.ravel() + 0.5) * dx))
                    centres_y.append((y0 + (iy.ravel() + 0.5) * dy))
                    sizes_x.append(np.full(nx * ny, dx))
                    sizes_y.append(np.full(nx * ny, dy))
                    layers.append(np.full(nx * ny, layer_index))
                    self.internal_links(slab)
                    offset += nx * ny
            by_layer[layer] = slabs
            self.boundary_links(slabs)
        self.size = offset
        if offset == 0:
            raise CheckError("the net has no metal")
        self.cx = np.concatenate(centres_x)
        self.cy = np.concatenate(centres_y)
        self.layer_of = np.concatenate(layers)
        self.by_layer = by_layer
        self.cut_links(extraction, net)

    def internal_links(self, slab):
        nx, ny, dx, dy, base = slab["nx"], slab["ny"], slab["dx"], slab["dy"], slab["offset"]
        sheet = SHEET[slab["layer"]]
        index = base + np.arange(nx * ny).reshape(ny, nx)
        if nx > 1:
            self.links_a.append(index[:, :-1].ravel())
            self.links_b.append(index[:, 1:].ravel())
            self.links_g.append(np.full((nx - 1) * ny, dy / (sheet * dx)))
        if ny > 1:
            self.links_a.append(index[:-1, :].ravel())
            self.links_b.append(index[1:, :].ravel())
            self.links_g.append(np.full(nx * (ny - 1), dx / (sheet * dy)))

    def boundary_links(self, slabs):
        if len(slabs) < 2:
            return
        boxes = np.array([slab["box"] for slab in slabs])
        eps = 0.5 * self.dbu
        for i, slab in enumerate(slabs):
            x0, y0, x1, y1 = slab["box"]
            # neighbours above
            above = np.nonzero((np.abs(boxes[:, 1] - y1) < eps) & (boxes[:, 0] < x1 - eps)
                               & (boxes[:, 2] > x0 + eps))[0]
            for j in above:
                self.join(slab, slabs[j], "y")
            # neighbours to the right
            right = np.nonzero((np.abs(boxes[:, 0] - x1) < eps) & (boxes[:, 1] < y1 - eps)
                               & (boxes[:, 3] > y0 + eps))[0]
            for j in right:
                self.join(slab, slabs[j], "x")

    def join(self, lower, upper, axis):
        sheet = SHEET[lower["layer"]]
        if axis == "y":
            ea = lower["box"][0] + lower["dx"] * np.arange(lower["nx"] + 1)
            eb = upper["box"][0] + upper["dx"] * np.arange(upper["nx"] + 1)
            distance = 0.5 * (lower["dy"] + upper["dy"])
        else:
            ea = lower["box"][1] + lower["dy"] * np.arange(lower["ny"] + 1)
            eb = upper["box"][1] + upper["dy"] * np.arange(upper["ny"] + 1)
            distance = 0.5 * (lower["dx"] + upper["dx"])
        overlap = (np.minimum(ea[1:, None], eb[None, 1:]) - np.maximum(ea[:-1, None], eb[None, :-1]))
        ia, ib = np.nonzero(overlap > 1e-6)
        if axis == "y":
            a = lower["offset"] + (lower["ny"] - 1) * lower["nx"] + ia
            b = upper["offset"] + ib
        else:
            a = lower["offset"] + ia * lower["nx"] + lower["nx"] - 1
            b = upper["offset"] + ib * upper["nx"]
        self.links_a.append(a)
        self.links_b.append(b)
        self.links_g.append(overlap[ia, ib] / (sheet * distance))
        key = "up" if axis == "y" else "right"
        lower.setdefault(key, []).append((len(self.links_g) - 1))
        upper.setdefault("down" if axis == "y" else "left", []).append(len(self.links_g) - 1)

    def locate(self, layer, x, y):
        # cell of the layer's mesh under each point, -1 where there is none
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        found = np.full(x.shape, -1, dtype=np.int64)
        for slab in self.by_layer.get(layer, []):
            x0, y0, x1, y1 = slab["box"]
            inside = (found < 0) & (x >= x0) & (x < x1) & (y >= y0) & (y < y1)
            if not inside.any():
                continue
            ix = np.minimum(((x[inside] - x0) / slab["dx"]).astype(np.int64), slab["nx"] - 1)
            iy = np.minimum(((y[inside] - y0) / slab["dy"]).astype(np.int64), slab["ny"] - 1)
            found[inside] = slab["offset"] + iy * slab["nx"] + ix
        return found

    def cut_links(self, extraction, net):
        self.clusters = []
        self.cut_a, self.cut_b, self.cut_g, self.cut_cluster = [], [], [], []
        for name, _, below, above, ohms, limit, gap in CUTS:
            region = extraction.l2n.shapes_of_net(net, extraction.regions[name], True)
            boxes = np.array([[b.left, b.bottom, b.right, b.top] for b in
                              (polygon.bbox() for polygon in region.each())], dtype=float)
            if len(boxes) == 0:
                continue
            boxes *= self.dbu
            x = 0.5 * (boxes[:, 0] + boxes[:, 2])
            y = 0.5 * (boxes[:, 1] + boxes[:, 3])
            a = self.locate(below, x, y)
            b = self.locate(above, x, y)
            if (a < 0).any() or (b < 0).any():
                k = int(np.nonzero((a < 0) | (b < 0))[0][0])
                raise CheckError("%s cut at (%.3f, %.3f) lies outside its metal" % (name, x[k], y[k]))
            groups = cluster_cuts(boxes, gap)
            first = len(self.clusters)
            for group in range(groups.max() + 1):
                members = np.nonzero(groups == group)[0]
                self.clusters.append(dict(layer=name, limit=limit, count=len(members),
                                          box=(boxes[members, 0].min(), boxes[members, 1].min(),
                                               boxes[members, 2].max(), boxes[members, 3].max())))
            self.cut_a.append(a)
            self.cut_b.append(b)
            self.cut_g.append(np.full(len(a), 1.0 / ohms))
            self.cut_cluster.append(first + groups)
        if self.cut_a:
            self.cut_a = np.concatenate(self.cut_a)
            self.cut_b = np.concatenate(self.cut_b)
            self.cut_g = np.concatenate(self.cut_g)
            self.cut_cluster = np.concatenate(self.cut_cluster)
        else:
            self.cut_a = self.cut_b = self.cut_cluster = np.zeros(0, dtype=np.int64)
            self.cut_g = np.zeros(0)
        self.all_a = np.concatenate(self.links_a + [self.cut_a]) if self.links_a else self.cut_a
        self.all_b = np.concatenate(self.links_b + [self.cut_b]) if self.links_b else self.cut_b
        self.all_g = np.concatenate(self.links_g + [self.cut_g]) if self.links_g else self.cut_g

    def injection(self, layer, box, current):
        # spread a current over the cells under a box, by overlap area
        x0, y0, x1, y1 = box
        rhs = np.zeros(self.size)
        weights = []
        for slab in self.by_layer.get(layer, []):
            sx0, sy0, sx1, sy1 = slab["box"]
            if sx0 >= x1 or sx1 <= x0 or sy0 >= y1 or sy1 <= y0:
                continue
            ex = sx0 + slab["dx"] * np.arange(slab["nx"] + 1)
            ey = sy0 + slab["dy"] * np.arange(slab["ny"] + 1)
            wx = np.clip(np.minimum(ex[1:], x1) - np.maximum(ex[:-1], x0), 0, None)
            wy = np.clip(np.minimum(ey[1:], y1) - np.maximum(ey[:-1], y0), 0, None)
            area = np.outer(wy, wx).ravel()
            cells = slab["offset"] + np.arange(slab["nx"] * slab["ny"])
            keep = area > 0
            weights.append((cells[keep], area[keep]))
        if not weights:
            raise CheckError("no %s under the terminal at (%.3f, %.3f)" % (layer, 0.5 * (x0 + x1), 0.5 * (y0 + y1)))
        cells = np.concatenate([w[0] for w in weights])
        area = np.concatenate([w[1] for w in weights])
        np.add.at(rhs, cells, current * area / area.sum())
        return rhs

    def solve(self, rhs):
        n = self.size
        a, b, g = self.all_a, self.all_b, self.all_g
        diagonal = np.bincount(a, g, n) + np.bincount(b, g, n)
        if (diagonal <= 0).any():
            diagonal = np.where(diagonal <= 0, 1.0, diagonal)
        # Tie the cell of the largest sink to ground. The injections sum to
        # zero, so the tie carries no current and only fixes the potential.
        ground = int(np.argmin(rhs))
        tie = np.zeros(n)
        tie[ground] = diagonal[ground]
        diagonal = diagonal + tie
        components = self.components()

        def apply(v):
            flow = g * (v[a] - v[b])
            return tie * v + np.bincount(a, flow, n) - np.bincount(b, flow, n)

        # Cells that no path joins to the tie carry no current, so their
        # potential is fixed at zero and they stay out of the solve.
        live = components == components[ground]
        if np.abs(rhs[~live]).sum() > 1e-9 * max(np.abs(rhs).sum(), 1e-30):
            raise CheckError("current is injected into metal that is not joined to the rest of the net")
        mask = live.astype(float)
        x = np.zeros(n)
        r = (rhs - apply(x)) * mask
        z = r / diagonal
        p = z.copy()
        rz = r.dot(z)
        norm = np.linalg.norm(rhs)
        if norm == 0:
            return x
        for iteration in range(1, CG_LIMIT + 1):
            q = apply(p) * mask
            alpha = rz / p.dot(q)
            x += alpha * p
            r -= alpha * q
            if np.linalg.norm(r) <= CG_TOLERANCE * norm:
                self.iterations = iteration
                return x
            z = r / diagonal
            rz_new = r.dot(z)
            p = z + (rz_new / rz) * p
            rz = rz_new
        raise CheckError("the solve did not converge in %d iterations (residual %.3g)"
                         % (CG_LIMIT, np.linalg.norm(r) / norm))

    def chords(self, members, columns):
        slabs = [self.slabs[i] for i in members]
        boxes = np.array([slab["box"] for slab in slabs])
        order = np.argsort(boxes[:, 1])
        edges = np.unique(boxes[:, [0, 2]])
        pieces = []
        for position, slab in enumerate(slabs):
            if slab["nx"] < 2:
                continue
            faces = slab["box"][0] + slab["dx"] * np.arange(1, slab["nx"])
            intervals = np.searchsorted(edges, faces)
            for interval in np.unique(intervals):
                x = faces[intervals == interval]
                probe = x[0]
                cover = [i for i in order if boxes[i, 0] < probe < boxes[i, 2]]
                at = cover.index(position)
                low = high = at
                while low > 0 and abs(boxes[cover[low - 1], 3] - boxes[cover[low], 1]) < 1e-6:
                    low -= 1
                while high < len(cover) - 1 and abs(boxes[cover[high], 3] - boxes[cover[high + 1], 1]) < 1e-6:
                    high += 1
                chord = cover[low:high + 1]
                current = np.zeros(len(x))
                for i in chord:
                    current += chord_current(slabs[i], columns[members[i]], x)
                width = float(sum(boxes[i, 3] - boxes[i, 1] for i in chord))
                value = float(np.abs(current).max())
                limit = metal_limit(slab["layer"], width)
                y0 = boxes[chord[0], 1]
                pieces.append(dict(layer=slab["layer"], polygon=slab["polygon"],
                                   box=(x.min(), y0, x.max(), y0 + width), width=width,
                                   current=value, limit=limit, ratio=value / limit))
        return pieces

    def components(self):
        # label propagation, quick enough for meshes of this size; the mesh
        # does not change between solves, so it runs once
        if self._components is not None:
            return self._components
        labels = np.arange(self.size)
        a, b = self.all_a, self.all_b
        while True:
            low = np.minimum(labels[a], labels[b])
            new = labels.copy()
            np.minimum.at(new, a, low)
            np.minimum.at(new, b, low)
            new = new[new]
            if np.array_equal(new, labels):
                self._components = labels
                return labels
            labels = new

    def judge(self, potential):
        # wire pieces: largest current through any cut across each slab
        flow = self.all_g * (potential[self.all_a] - potential[self.all_b])
        link_flows = []
        start = 0
        for g in self.links_g:
            link_flows.append(flow[start:start + len(g)])
            start += len(g)
        # Slabs are horizontal bands, so a slab's width is the whole chord
        # across a vertical current. A horizontal current is summed over the
        # vertical chord of bands that meet above and below the face.
        columns = []
        pieces = []
        for slab in self.slabs:
            nx, ny, base = slab["nx"], slab["ny"], slab["offset"]
            v = potential[base:base + nx * ny].reshape(ny, nx)
            sheet = SHEET[slab["layer"]]
            column = np.zeros(0)
            iy = 0.0
            if nx > 1:
                column = ((v[:, :-1] - v[:, 1:]) * slab["dy"] / (sheet * slab["dx"])).sum(axis=0)
            if ny > 1:
                fy = (v[:-1, :] - v[1:, :]) * slab["dx"] / (sheet * slab["dy"])
                iy = np.abs(fy.sum(axis=1)).max()
            columns.append(column)
            iy = max(iy, boundary_current(slab, link_flows, "up"), boundary_current(slab, link_flows, "down"))
            x0, y0, x1, y1 = slab["box"]
            limit = metal_limit(slab["layer"], x1 - x0)
            pieces.append(dict(layer=slab["layer"], polygon=slab["polygon"], box=slab["box"],
                               width=x1 - x0, current=iy, limit=limit, ratio=iy / limit))
        by_polygon = {}
        for index, slab in enumerate(self.slabs):
            by_polygon.setdefault((slab["layer"], slab["polygon"]), []).append(index)
        for members in by_polygon.values():
            pieces.extend(self.chords(members, columns))
        # via clusters: net current through each cluster over its cuts
        cut_flow = self.cut_g * (potential[self.cut_a] - potential[self.cut_b])
        totals = np.bincount(self.cut_cluster, cut_flow, len(self.clusters)) if len(self.clusters) else []
        clusters = []
        for cluster, total in zip(self.clusters, totals):
            current = abs(total)
            clusters.append(dict(cluster, current=current,
                                 ratio=current / (cluster["count"] * cluster["limit"])))
        return pieces, clusters


def chord_current(slab, column, x):
    if slab["nx"] < 2:
        return np.zeros(len(x))
    k = np.clip(np.rint((x - slab["box"][0]) / slab["dx"]).astype(np.int64) - 1, 0, slab["nx"] - 2)
    return column[k]


def boundary_current(slab, link_flows, key):
    indices = slab.get(key, [])
    if not indices:
        return 0.0
    return abs(sum(link_flows[i].sum() for i in indices))


def cluster_cuts(boxes, gap):
    # join cuts whose boxes lie within gap of each other
    n = len(boxes)
    parent = list(range(n))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    size = max(gap, float((boxes[:, 2:] - boxes[:, :2]).max())) * 2
    buckets = {}
    keys = np.floor(boxes[:, :2] / size).astype(np.int64)
    for i, (kx, ky) in enumerate(keys):
        buckets.setdefault((int(kx), int(ky)), []).append(i)
    for (kx, ky), members in buckets.items():
        near = []
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                near.extend(buckets.get((kx + dx, ky + dy), []))
        near = np.array(near)
        for i in members:
            other = near[near > i]
            if len(other) == 0:
                continue
            gx = np.maximum(boxes[other, 0] - boxes[i, 2], boxes[i, 0] - boxes[other, 2])
            gy = np.maximum(boxes[other, 1] - boxes[i, 3], boxes[i, 1] - boxes[other, 3])
            for j in other[(gx <= gap) & (gy <= gap)]:
                ri, rj = find(i), find(int(j))
                if ri != rj:
                    parent[rj] = ri
    roots = np.array([find(i) for i in range(n)])
    _, groups = np.unique(roots, return_inverse=True)
    return groups


# nets and their currents
class Net:
    def __init__(self, name, net, current, scenarios, method):
        self.name = name
        self.net = net
        self.current = current
        self.scenarios = scenarios
        self.method = method


def injection_box(terminal):
    box = terminal.box
    return terminal.layer, (box.left, box.bottom, box.right, box.top)


def port_box(extraction, label):
    _, layer, point = extraction.labels[label][0]
    return layer, (point.x - 0.05, point.y - 0.05, point.x + 0.05, point.y + 0.05)


def plan_nets(extraction, currents):
    nets = {label: extraction.net(label) for label in ("COL", "E", "VSS", "VCC", "VB", "xbrb_eb")}
    ids = {label: net.cluster_id for label, net in nets.items()}
    units = sorted((label for label in extraction.labels if label.startswith("xbra_e")),
                   key=lambda label: int(label[6:]) if label[6:].isdigit() else -1)
    if not units or any(not label[6:].isdigit() for label in units):
        raise CheckError("no branch A emitter labels xbra_eN")
    unit_ids = {extraction.net(label).cluster_id: label for label in units}

    npns = [d for d in extraction.devices if d.kind == "npn"]
    resistors = [d for d in extraction.devices if d.kind == "resistor"]
    cascode = [d for d in npns if d.net("E") == ids["E"] and d.net("C") == ids["COL"]]
    branch_a = [d for d in npns if d.net("C") == ids["E"] and d.net("E") in unit_ids]
    branch_b = [d for d in npns if d.net("C") == ids["E"] and d.net("E") == ids["xbrb_eb"]]
    for name, group in (("cascode", cascode), ("branch A", branch_a), ("branch B", branch_b)):
        if not group:
            raise CheckError("no %s units found in the layout" % name)
    say("%d cascode units, %d branch A units, %d branch B units"
        % (len(cascode), len(branch_a), len(branch_b)))

    def other(resistor, net):
        first, second = resistor.terminals["R1"], resistor.terminals["R2"]
        if first.net == net:
            return first, second
        if second.net == net:
            return second, first
        return None

    icol, ia, ib, icore = (currents[k] for k in ("icol_ma", "ia_ma", "ib_ma", "icore_ma"))
    ia_unit = ia / len(branch_a)
    ib_unit = ib / len(branch_b)
    plans = []

    # collector bus
    scenario = [port_box(extraction, "COL") + (icol,)]
    scenario += [injection_box(d.terminals["C"]) + (-icol / len(cascode),) for d in cascode]
    plans.append(Net("COL", nets["COL"], icol, [scenario], "solved"))

    # branch collectors and cascode emitters
    scenario = [injection_box(d.terminals["C"]) + (ia_unit,) for d in branch_a]
    scenario += [injection_box(d.terminals["C"]) + (ib_unit,) for d in branch_b]
    scenario += [injection_box(d.terminals["E"]) + (-(ia + ib) / len(cascode),) for d in cascode]
    plans.append(Net("E", nets["E"], ia + ib, [scenario], "solved"))

    # branch B emitters and RB
    rb = [pair for pair in (other(r, ids["xbrb_eb"]) for r in resistors) if pair]
    if not rb or any(far.net != ids["VSS"] for _, far in rb):
        raise CheckError("RB (xbrb_eb to VSS) not found")
    scenario = [injection_box(d.terminals["E"]) + (ib_unit,) for d in branch_b]
    scenario += [injection_box(near) + (-ib / len(rb),) for near, _ in rb]
    plans.append(Net("xbrb_eb", nets["xbrb_eb"], ib, [scenario], "solved"))

    # branch A emitter links
    ballasts = []
    for device in branch_a:
        label = unit_ids[device.net("E")]
        ballast = [pair for pair in (other(r, device.net("E")) for r in resistors) if pair]
        if len(ballast) != 1 or ballast[0][1].net != ids["VSS"]:
            raise CheckError("%s: expected one ballast to VSS, found %d" % (label, len(ballast)))
        near, far = ballast[0]
        ballasts.append((near, far))
        scenario = [injection_box(device.terminals["E"]) + (ia_unit,), injection_box(near) + (-ia_unit,)]
        plans.append(Net(label, extraction.net(label), ia_unit, [scenario], "solved"))
    if len(branch_a) != len(units):
        raise CheckError("%d branch A units but %d xbra_eN labels" % (len(branch_a), len(units)))

    # VB source path: VB, the nets one resistor away from it, and the foot
    # that a shunt regulator's units (collector on VB) return to
    path = [ids["VB"]]
    for resistor in resistors:
        pair = other(resistor, ids["VB"])
        if pair and pair[1].net not in (ids["VCC"], ids["VSS"]) and pair[1].net not in path:
            path.append(pair[1].net)
    shunts = [d for d in npns if d.net("C") == ids["VB"] and d.net("E") not in (ids["VSS"], ids["E"])]
    shunt_feet = []
    for device in shunts:
        if device.net("E") not in path:
            path.append(device.net("E"))
        if device.net("E") not in shunt_feet:
            shunt_feet.append(device.net("E"))
    feet = [d for d in npns if d.net("C") in path and d.net("E") == ids["VSS"]]

    # ground returns
    scenario = [injection_box(far) + (ia_unit,) for _, far in ballasts]
    scenario += [injection_box(far) + (ib / len(rb),) for _, far in rb]
    scenario += [injection_box(d.terminals["E"]) + (icore / len(feet),) for d in feet]
    total = ia + ib + (icore if feet else 0.0)
    scenario += [port_box(extraction, "VSS") + (-total,)]
    plans.append(Net("VSS", nets["VSS"], total, [scenario], "solved"))

    # whole-current nets: every feed to every load in turn, each carrying
    # the core's supply current unless a resistor's own bound is lower
    def whole(name, net, feeds, feed_bound, loads):
        if not feeds:
            raise CheckError("%s: no feed found" % name)
        if not loads:
            raise CheckError("%s: no load found" % name)
        scenarios = []
        for group, bound in loads:
            current = min(icore, feed_bound, bound)
            scenario = [box + (current / len(feeds),) for box in feeds]
            scenario += [injection_box(t) + (-current / len(group),) for t in group]
            scenarios.append(scenario)
        return Net(name, net, min(icore, feed_bound), scenarios, "whole")

    def loads_on(net, skip, transistors):
        loads = []
        for resistor in resistors:
            for terminal in resistor.terminals.values():
                if terminal.net == net and terminal not in skip:
                    loads.append(([terminal], resistor.bound))
        if transistors:
            bases = [d.terminals["B"] for d in npns if d.net("B") == net]
            if bases:
                loads.append((bases, icore))
            for device in npns:
                for name in ("C", "E"):
                    if device.net(name) == net:
                        loads.append(([device.terminals[name]], npn_bound(device, name)))
        return loads

    # An npn13G2 whose other terminals reach the rest of the core through
    # resistors alone carries no more than those resistors' bounds: its
    # collector current through the collector's resistors, its base current
    # through the base's, by Kirchhoff's current law. Any other device
    # carries the core's supply current.
    high = set(ids.values())

    def fed_bound(net_id, device):
        if net_id in high:
            return None
        if any(t.net == net_id for d in npns if d is not device for t in d.terminals.values()):
            return None
        bounds = [r.bound for r in resistors for t in r.terminals.values() if t.net == net_id]
        return sum(bounds) if bounds else None

    def npn_bound(device, name):
        others = ("C", "B") if name == "E" else ("E",)
        parts = [fed_bound(device.net(other), device) for other in others]
        if any(part is None for part in parts):
            return icore
        return min(icore, sum(parts))

    # The beta helpers' collectors, on their filtered supply VCCH, carry base
    # currents only and are not judged, so VCC is followed from its pin to
    # every resistor on it, the helpers' filter resistor among them.
    plans.append(whole("VCC", nets["VCC"], [port_box(extraction, "VCC")], icore,
                       loads_on(ids["VCC"], [], False)))
    bounds = {}
    for index, net_id in enumerate(path):
        if net_id in shunt_feet and index > 0:
            feeds = [d.terminals["E"] for d in shunts if d.net("E") == net_id]
            net = extraction.l2n.netlist().top_circuit().net_by_cluster_id(net_id)
            loads = [(group, bound) for group, bound in loads_on(net_id, [], True)
                     if not any(t in feeds for t in group)]
            plans.append(whole("VB foot", net, [injection_box(t) for t in feeds], icore, loads))
            continue
        if index == 0:
            pairs = [(pair[0], r.bound) for r, pair in ((r, other(r, ids["VB"])) for r in resistors)
                     if pair and pair[1].net == ids["VCC"]]
            name, net = "VB", nets["VB"]
        else:
            pairs = [(pair[0], r.bound) for r, pair in ((r, other(r, net_id)) for r in resistors)
                     if pair and pair[1].net == ids["VB"]]
            name = "VB foot" if len(path) == 2 else "VB tap %d" % index
            net = extraction.l2n.netlist().top_circuit().net_by_cluster_id(net_id)
        feeds = [t for t, _ in pairs]
        feed_bound = sum(bound for _, bound in pairs)
        plans.append(whole(name, net, [injection_box(t) for t in feeds], feed_bound,
                           loads_on(net_id, feeds, True)))

    contacts = [(t, ia_unit) for pair in ballasts for t in pair]
    contacts += [(t, ib / len(rb)) for pair in rb for t in pair]
    for resistor in resistors:
        for terminal in resistor.terminals.values():
            if terminal.net in path or terminal.net == ids["VCC"]:
                contacts.append((terminal, min(icore, resistor.bound)))
    return plans, contacts


# judging and report
def worst(items):
    return max(items, key=lambda item: item["ratio"]) if items else None


def run(gds, currents_path, verbose):
    start = time.time()
    currents = read_currents(currents_path)
    say("currents: " + ", ".join("%s %.4g" % (k, currents[k]) for k in REQUIRED_KEYS))
    say("reading %s" % gds)
    extraction = Extraction(gds)
    plans, contacts = plan_nets(extraction, currents)

    rows = []
    violations = []
    for plan in plans:
        mesh = Mesh(extraction, plan.net)
        pieces = clusters = None
        iterations = 0
        for scenario in plan.scenarios:
            rhs = np.zeros(mesh.size)
            for layer, box, current in scenario:
                rhs += mesh.injection(layer, box, current)
            if abs(rhs.sum()) > 1e-9 * np.abs(rhs).sum():
                raise CheckError("%s: injected currents do not balance" % plan.name)
            potential = mesh.solve(rhs)
            iterations = max(iterations, mesh.iterations)
            p, c = mesh.judge(potential)
            if pieces is None:
                pieces, clusters = p, c
            else:
                pieces = [a if a["ratio"] >= b["ratio"] else b for a, b in zip(pieces, p)]
                clusters = [a if a["ratio"] >= b["ratio"] else b for a, b in zip(clusters, c)]
        if verbose or not plan.name.startswith("xbra_e"):
            say("%s: %d cells, %d cuts, %d solve(s), at most %d iterations"
                % (plan.name, mesh.size, len(mesh.cut_a), len(plan.scenarios), iterations))

        # one violation for each wire polygon or cut cluster over its limit
        over = {}
        for piece in pieces:
            if piece["ratio"] > 1.0:
                key = piece["polygon"]
                if key not in over or piece["ratio"] > over[key]["ratio"]:
                    over[key] = piece
        for piece in over.values():
            violations.append((plan.name, "%s wire %.3f um wide at (%.2f, %.2f) carries %.3f mA, limit %.3f mA"
                               % (piece["layer"], piece["width"], 0.5 * (piece["box"][0] + piece["box"][2]),
                                  0.5 * (piece["box"][1] + piece["box"][3]), piece["current"],
                                  piece["limit"]), piece["ratio"]))
        for cluster in clusters:
            if cluster["ratio"] > 1.0:
                box = cluster["box"]
                violations.append((plan.name, "%s cluster of %d cuts at (%.2f, %.2f) carries %.3f mA, limit %.3f mA"
                                   % (cluster["layer"], cluster["count"], 0.5 * (box[0] + box[2]),
                                      0.5 * (box[1] + box[3]), cluster["current"],
                                      cluster["count"] * cluster["limit"]), cluster["ratio"]))
        carrying = [p for p in pieces if p["current"] >= 0.25 * plan.current] or pieces
        narrowest = min(carrying, key=lambda p: p["width"])
        wire = worst(pieces)
        cuts = worst(clusters)
        rows.append(dict(name=plan.name, method=plan.method, current=plan.current, wire=wire,
                         narrowest=narrowest, cuts=cuts,
                         ratio=max(wire["ratio"], cuts["ratio"] if cuts else 0.0)))

    contact_ratio = 0.0
    for terminal, current in contacts:
        if terminal.contacts == 0:
            raise CheckError("%s terminal at (%.2f, %.2f) has no contacts"
                             % (terminal.device.cell, *terminal.device.where))
        ratio = current / (terminal.contacts * CONTACT_LIMIT)
        contact_ratio = max(contact_ratio, ratio)
        if ratio > 1.0:
            violations.append((terminal.device.cell, "terminal at (%.2f, %.2f) with %d contacts carries %.3f mA"
                               % (*terminal.device.where, terminal.contacts, current), ratio))

    report(rows, contact_ratio, violations)
    say("done in %.1f s" % (time.time() - start))
    worst_ratio = max([row["ratio"] for row in rows] + [contact_ratio])
    print("violations = %d" % len(violations))
    print("worst_ratio = %.4f" % worst_ratio)


def report(rows, contact_ratio, violations):
    print("")
    print("%-10s %-6s %9s  %-30s  %-28s  %-24s %7s" % (
        "net", "method", "I (mA)", "narrowest carrying metal", "worst wire", "worst cuts", "ratio"))
    units = [row for row in rows if row["name"].startswith("xbra_e")]
    shown = [row for row in rows if not row["name"].startswith("xbra_e")]
    if units:
        shown.append(dict(worst(units), name="xbra_e*"))
    for row in shown:
        narrow = row["narrowest"]
        wire = row["wire"]
        cuts = row["cuts"]
        print("%-10s %-6s %9.3f  %-30s  %-28s  %-24s %7.3f" % (
            row["name"], row["method"], row["current"],
            "%s %.3f um (%.2f mA)" % (narrow["layer"], narrow["width"], narrow["current"]),
            "%s %.3f um %.2f mA" % (wire["layer"], wire["width"], wire["current"]),
            "%s %d cuts %.2f mA" % (cuts["layer"], cuts["count"], cuts["current"]) if cuts else "none",
            row["ratio"]))
    print("%-10s %-6s %9s  %-30s  %-28s  %-24s %7.3f" % ("contacts", "", "", "", "", "", contact_ratio))
    print("")
    for row in rows:
        print("net %s: wire ratio %.4f, cut ratio %.4f" % (
            row["name"], row["wire"]["ratio"], row["cuts"]["ratio"] if row["cuts"] else 0.0))
    print("")
    for net, text, ratio in sorted(violations, key=lambda v: -v[2]):
        print("over: %-10s %s (ratio %.3f)" % (net, text, ratio))
    if violations:
        print("")


def main(argv):
    parser = argparse.ArgumentParser(prog="density.py")
    parser.add_argument("--gds", default="build/layout/alotone_core.gds")
    parser.add_argument("--currents", required=True)
    parser.add_argument("--verbose", action="store_true")
    try:
        args = parser.parse_args(argv)
    except SystemExit:
        return 2
    try:
        if not os.path.isfile(args.gds):
            raise CheckError("GDS %s is missing" % args.gds)
        run(args.gds, args.currents, args.verbose)
    except CheckError as error:
        print("density: error: %s" % error, file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
