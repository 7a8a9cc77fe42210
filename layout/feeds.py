#!/usr/bin/env python3
"""Feed inductances of the drawn pa_unit from its test cell, by Ruehli's PEEC method."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

MU0 = 4e-7 * math.pi
MU0_4PI = 0.1  # pH/um
TINY = 1e-30

# Cells grow by GRADE times their distance from the nearest via, MIM or
# device. Bars more than FAR times their widest cross-section apart take the
# filament formula, which is within 0.7 % of the exact one there.
GRADE = 0.3
FAR = 4.0

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
VIAS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
        "TopVia1": (125, 0), "TopVia2": (133, 0)}
MIM, VMIM, TRANS = (36, 0), (129, 0), (26, 0)
PORTS = ("in", "out")


class FeedError(Exception):
    pass


# kit stack

def read_stack(path=None):
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise FeedError("PDK_ROOT is not set, so the kit's layer stack cannot be found")
        path = Path(root) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
    path = Path(path)
    if not path.is_file():
        raise FeedError(f"kit layer stack {path} is missing")
    entries = re.findall(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}",
                         path.read_text(), re.M)

    # The file lists the stack from the top. A conductor sits on the
    # dielectrics below it and does not add to the height itself.
    height, metals, vias = 0.0, {}, {}
    for kind, name, body in reversed(entries):
        fields = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", body))
        try:
            if kind == "DIELECTRIC":
                height += float(fields["THICKNESS"])
            elif kind == "CONDUCTOR":
                metals[name] = (height, float(fields["THICKNESS"]), float(fields["RPSQ"]))
            else:
                vias[name] = (fields["FROM"], fields["TO"], float(fields["AREA"]), float(fields["RPV"]))
        except (KeyError, ValueError):
            raise FeedError(f"{path}: cannot read {kind} {name}")
    for name in [name for name in METALS if name not in metals] + [name for name in VIAS if name not in vias]:
        raise FeedError(f"{path} has no layer {name}")
    return metals, vias


def sheet_resistance(rs_dc, thickness, freq):
    # Skin effect: we take the current on the face toward its return, as in a
    # slab with field on one side only, Zs = (1+j) rho/delta coth((1+j) t/delta).
    # This gives rs_dc for metal much thinner than delta and rho/delta for thick.
    if freq <= 0:
        return rs_dc
    rho = rs_dc * thickness * 1e-6
    delta = math.sqrt(rho / (math.pi * freq * MU0)) * 1e6
    k = (1 + 1j) * thickness / delta
    return ((1 + 1j) * rho * 1e6 / delta / np.tanh(k)).real


# closed forms

def hoer_love(x, y, z):
    """Antiderivative F with d2/dx2 d2/dy2 d2/dz2 F = 1/r (Hoer and Love 1965)."""
    x2, y2, z2 = x * x, y * y, z * z
    r = np.sqrt(x2 + y2 + z2)

    def log_term(a, b2, c2):
        return a * np.arcsinh(a / np.maximum(np.sqrt(b2 + c2), TINY))

    def atan_term(a, b, c):
        den = c * r
        ratio = np.divide(a * b, den, out=np.zeros_like(den), where=den != 0)
        return np.arctan(ratio)

    return ((y2 * z2 / 4 - y2 * y2 / 24 - z2 * z2 / 24) * log_term(x, y2, z2)
            + (x2 * z2 / 4 - x2 * x2 / 24 - z2 * z2 / 24) * log_term(y, x2, z2)
            + (x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24) * log_term(z, x2, y2)
            + (x2 * x2 + y2 * y2 + z2 * z2 - 3 * (x2 * y2 + y2 * z2 + z2 * x2)) * r / 60
            - x * y * z * (z2 * atan_term(x, y, z) + y2 * atan_term(x, z, y)
                           + x2 * atan_term(y, z, x)) / 6)


def corners(a, b):
    """Differences of two intervals (n, 2) and their signs for a double integral of g(u - v)."""
    values = np.stack([a[:, 1] - b[:, 0], a[:, 0] - b[:, 1], a[:, 0] - b[:, 0], a[:, 1] - b[:, 1]])
    return values, np.array([1.0, 1.0, -1.0, -1.0])


def partial_inductance(first, second):
    """Partial inductances (pH) between parallel bars, paired row by row.

    A bar is an (n, 3, 2) array of intervals in um: along the current, then
    the two cross directions. Pairs far apart for their cross-sections take the
    filament formula, the rest the exact one for rectangular bars.
    """
    first, second = np.broadcast_arrays(first, second)
    first, second = first.reshape(-1, 3, 2), second.reshape(-1, 3, 2)
    gaps = np.maximum(0, np.maximum(first[:, :, 0] - second[:, :, 1], second[:, :, 0] - first[:, :, 1]))
    gap = np.sqrt((gaps ** 2).sum(axis=1))
    widths = np.concatenate([np.diff(first[:, 1:], axis=2), np.diff(second[:, 1:], axis=2)], axis=1)[..., 0]
    far = gap > FAR * widths.max(axis=1)
    result = np.empty(len(first))

    # filaments on the bar axes
    f, s = first[far], second[far]
    d = np.hypot(f[:, 1].mean(axis=1) - s[:, 1].mean(axis=1), f[:, 2].mean(axis=1) - s[:, 2].mean(axis=1))
    u, signs = corners(f[:, 0], s[:, 0])
    d = np.maximum(d, TINY)
    result[far] = MU0_4PI * (signs[:, None] * (u * np.arcsinh(u / d) - np.sqrt(u * u + d * d))).sum(axis=0)

    # exact bars
    f, s = first[~far], second[~far]
    (u, su), (v, sv), (w, sw) = (corners(f[:, k], s[:, k]) for k in range(3))
    total = np.zeros(len(f))
    for i in range(4):
        for j in range(4):
            for k in range(4):
                total += su[i] * sv[j] * sw[k] * hoer_love(u[i], v[j], w[k])
    areas = np.prod(widths[~far], axis=1)
    result[~far] = MU0_4PI * total / areas
    return result


def inductance_matrix(bars, block=256):
    count = len(bars)
    matrix = np.zeros((count, count))
    for start in range(0, count, block):
        rows = bars[start:start + block]
        values = partial_inductance(rows[:, None], bars[None, start:]).reshape(len(rows), count - start)
        matrix[start:start + block, start:] = values
    upper = np.triu(matrix)
    return upper + np.triu(matrix, 1).T


# mesh

def boxes_of(region):
    pieces = []
    for polygon in region.each():
        for piece in polygon.decompose_convex(db.Polygon.PO_any):
            if not piece.is_box():
                raise FeedError(f"non-Manhattan shapes are not supported ({piece.bbox()} in database units)")
            box = piece.bbox()
            pieces.append((box.left, box.bottom, box.right, box.top))
    return np.array(pieces, dtype=np.int64).reshape(-1, 4)


def split_cells(boxes, features, max_cell, dbu):
    """Cut boxes across their long side until they fit the local cell size.

    The size is max_cell at a via, MIM or device and grows by GRADE times the
    distance from the nearest of them. Large boxes are halved, so that the
    grading follows, and the last cut is into equal parts just under the size.
    """
    done, pending = [], list(boxes)
    while pending:
        box = pending.pop()
        limit = max_cell / dbu
        if len(features):
            gaps = np.maximum(0, np.maximum(features[:, :2] - box[2:] * dbu, box[:2] * dbu - features[:, 2:]))
            limit += GRADE * np.hypot(gaps[:, 0], gaps[:, 1]).min() / dbu
        axis = 0 if box[2] - box[0] >= box[3] - box[1] else 1
        low, high = box[axis], box[axis + 2]
        if high - low <= limit:
            done.append(box)
            continue
        parts = math.ceil((high - low) / limit)
        parts = parts if parts <= 3 else 2
        edges = [low + (high - low) * k // parts for k in range(parts + 1)]
        for first, last in zip(edges, edges[1:]):
            piece = box.copy()
            piece[axis], piece[axis + 2] = first, last
            pending.append(piece)
    return np.array(done, dtype=np.int64).reshape(-1, 4)


def neighbours(cells, axis):
    """Pairs of cells that share an edge across the given axis (0: x, 1: y)."""
    lo, hi = cells[:, axis], cells[:, axis + 2]
    side_lo, side_hi = cells[:, 1 - axis], cells[:, 3 - axis]
    order = np.argsort(lo, kind="stable")
    pairs = []
    for left in range(len(cells)):
        start = np.searchsorted(lo[order], hi[left], side="left")
        stop = np.searchsorted(lo[order], hi[left], side="right")
        right = order[start:stop]
        overlap = np.minimum(side_hi[left], side_hi[right]) - np.maximum(side_lo[left], side_lo[right])
        pairs.extend((left, r) for r in right[overlap > 0])
    return np.array(pairs, dtype=np.int64).reshape(-1, 2)


class UnionFind:
    def __init__(self, count):
        self.parent = list(range(count))

    def find(self, item):
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, items):
        items = [self.find(int(i)) for i in items]
        for item in items[1:]:
            self.parent[item] = items[0]


# layout

def load(gds, cell_name):
    if not Path(gds).is_file():
        raise FeedError(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise FeedError(f"cannot read {gds}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise FeedError(f"{gds} has no cell {cell_name}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    # Magic writes labels on a text datatype, so every datatype of TopMetal2 is searched.
    labels = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).layer == METALS["TopMetal2"][0]:
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                labels.setdefault(shape.text_string, shape.text_pos)
    return layout.dbu, region, labels


def port_edge(label, position, topmetal2, dbu):
    """The straight TopMetal2 edge that a port label sits on, as (axis, line, low, high) in dbu.

    Axis 1 is an edge along x (at y = line), axis 0 one along y.
    """
    tolerance = max(1, round(0.005 / dbu))
    probe = db.Region(db.Box(position.x - tolerance, position.y - tolerance,
                             position.x + tolerance, position.y + tolerance))
    best = None
    for polygon in topmetal2.interacting(probe).each():
        for edge in polygon.each_edge():
            if edge.dx() != 0 and edge.dy() != 0:
                continue
            axis = 1 if edge.dy() == 0 else 0
            line = edge.p1.y if axis else edge.p1.x
            low, high = sorted([edge.p1.x, edge.p2.x] if axis else [edge.p1.y, edge.p2.y])
            along, across = (position.x, position.y) if axis else (position.y, position.x)
            distance = math.hypot(max(0, low - along, along - high), across - line)
            if best is None or distance < best[0]:
                best = (distance, (axis, line, low, high))
    if best is None or best[0] > tolerance:
        raise FeedError(f"label {label} at {position.x * dbu:.3f}, {position.y * dbu:.3f} um "
                        "is not on an edge of TopMetal2")
    return best[1]


# network

def overlaps(first, second):
    """Index pairs of boxes that overlap with some area, and the overlaps."""
    pairs = []
    for start in range(0, len(first), 256):
        block = first[start:start + 256, None]
        low = np.maximum(block[..., :2], second[None, :, :2])
        high = np.minimum(block[..., 2:], second[None, :, 2:])
        i, j = np.nonzero((high > low).all(axis=2))
        pairs.append(np.stack([i + start, j], axis=1))
    pairs = np.concatenate(pairs) if pairs else np.zeros((0, 2), dtype=int)
    low = np.maximum(first[pairs[:, 0], :2], second[pairs[:, 1], :2])
    high = np.minimum(first[pairs[:, 0], 2:], second[pairs[:, 1], 2:])
    return pairs, np.concatenate([low, high], axis=1)


class Network:
    """Bars of a meshed test cell between numbered nodes, by direction (x, y, vertical)."""

    def __init__(self, cells, count, terminals, bars):
        self.cells, self.count, self.terminals, self.bars = cells, count, terminals, bars

    def size(self):
        return (f"{self.cells} cells, {self.count} nodes, {len(self.bars[0][0])} x bars, "
                f"{len(self.bars[1][0])} y bars, {len(self.bars[2][0])} vertical bars")


def build(gds, cell_name, max_cell, freq, ports, stack):
    metals, vias = stack
    dbu, region, labels = load(gds, cell_name)
    for name in ports:
        if name not in labels:
            raise FeedError(f"{gds} has no label {name} on TopMetal2")

    devices = region(TRANS).merged()
    device_polygons = list(devices.each())

    # Vias, MIMs and devices set the fine mesh. Arrays are merged first, so
    # that the size rule looks at a few dozen boxes and not every cut.
    marks = devices.dup()
    for layer in list(VIAS.values()) + [VMIM, MIM]:
        marks += region(layer)
    features = boxes_of(marks.sized(round(0.5 / dbu)).merged()) * dbu

    # Cells of every metal. A device's terminals are its Metal1 contacts, so
    # only Metal1 is split at the device outlines and joined inside them; the
    # emitter strap, the collector stack and the straps above are feed metal.
    names = list(METALS)
    boxes, layer_of, device_of = [], [], []
    for number, name in enumerate(names):
        metal = region(METALS[name]).merged()
        if name != "Metal1":
            cells = split_cells(boxes_of(metal), features, max_cell, dbu)
            boxes.append(cells)
            layer_of.append(np.full(len(cells), number))
            device_of.append(np.full(len(cells), -1))
            continue
        outside = split_cells(boxes_of(metal - devices), features, max_cell, dbu)
        inside = boxes_of(metal & devices)
        owners = [next(i for i, p in enumerate(device_polygons)
                       if p.inside(db.Point(int(b[0] + b[2]) // 2, int(b[1] + b[3]) // 2))) for b in inside]
        boxes += [outside, inside]
        layer_of.append(np.full(len(outside) + len(inside), number))
        device_of += [np.full(len(outside), -1), np.array(owners, dtype=int)]
    boxes, layer_of, device_of = np.concatenate(boxes), np.concatenate(layer_of), np.concatenate(device_of)
    nodes = UnionFind(len(boxes))
    for device in range(len(device_polygons)):
        nodes.join(np.flatnonzero(device_of == device))

    # ports: signal on the labelled TopMetal2 edge, ground on Metal1 along the same line
    anchor_axis, anchor_at = np.full(len(boxes), -1), np.zeros(len(boxes), dtype=np.int64)
    topmetal2 = region(METALS["TopMetal2"]).merged()
    terminals = []
    for name in ports:
        axis, line, low, high = port_edge(name, labels[name], topmetal2, dbu)
        on_line = (boxes[:, axis] == line) | (boxes[:, axis + 2] == line)
        span = np.minimum(boxes[:, 3 - axis], high) - np.maximum(boxes[:, 1 - axis], low)
        signal = np.flatnonzero(on_line & (span > 0) & (layer_of == names.index("TopMetal2")))
        ground = np.flatnonzero(on_line & (layer_of == names.index("Metal1")))
        if len(signal) == 0 or len(ground) == 0:
            raise FeedError(f"port {name} has no {'Metal1' if len(signal) else 'TopMetal2'} along its reference plane")
        for group in (signal, ground):
            nodes.join(group)
            anchor_axis[group], anchor_at[group] = axis, line
        terminals.append((signal[0], ground[0]))

    # Bars run between cell centres. A bar into a device stops at the device
    # outline, and one from a port starts on the reference plane.
    z_mid, bars = [], {0: [], 1: [], 2: []}
    for number, name in enumerate(names):
        z0, thickness, rs_dc = metals[name]
        z_mid.append(z0 + thickness / 2)
        rs = sheet_resistance(rs_dc, thickness, freq)
        index = np.flatnonzero(layer_of == number)
        for axis in (0, 1):
            for a, b in index[neighbours(boxes[index], axis)]:
                start = boxes[a, axis + 2] if device_of[a] >= 0 else (boxes[a, axis] + boxes[a, axis + 2]) / 2
                end = boxes[b, axis] if device_of[b] >= 0 else (boxes[b, axis] + boxes[b, axis + 2]) / 2
                if anchor_axis[a] == axis:
                    start = anchor_at[a]
                if anchor_axis[b] == axis:
                    end = anchor_at[b]
                low = max(boxes[a, 1 - axis], boxes[b, 1 - axis])
                high = min(boxes[a, 3 - axis], boxes[b, 3 - axis])
                if end > start:
                    bars[axis].append((a, b, rs * (end - start) / (high - low),
                                       [[start * dbu, end * dbu], [low * dbu, high * dbu], [z0, z0 + thickness]]))

    # vertical bars through vias, and through each MIM from its Metal5 plate to TopMetal1
    connections = [(VIAS[name], *vias[name]) for name in VIAS] + [(VMIM, "Metal5", "TopMetal1", None, 0.0)]
    for layer, lower, upper, cut_area, cut_resistance in connections:
        cuts = region(layer)
        if layer == VMIM:
            cuts = cuts & region(MIM)
        cuts = boxes_of(cuts)
        if len(cuts) == 0:
            continue
        lower_cells = np.flatnonzero(layer_of == names.index(lower))
        upper_cells = np.flatnonzero(layer_of == names.index(upper))
        first, pieces = overlaps(cuts, boxes[lower_cells])
        second, pieces = overlaps(pieces, boxes[upper_cells])
        pairs = np.stack([lower_cells[first[second[:, 0], 1]], upper_cells[second[:, 1]]], axis=1)
        for pair in np.unique(pairs, axis=0):
            group = pieces[(pairs == pair).all(axis=1)]
            area = ((group[:, 2] - group[:, 0]) * (group[:, 3] - group[:, 1])).sum() * dbu ** 2
            resistance = cut_resistance * cut_area / area if cut_area else 0.0
            bars[2].append((pair[0], pair[1], resistance,
                            [[z_mid[names.index(lower)], z_mid[names.index(upper)]],
                             [group[:, 0].min() * dbu, group[:, 2].max() * dbu],
                             [group[:, 1].min() * dbu, group[:, 3].max() * dbu]]))

    # keep the metal that joins the ports
    reach = UnionFind(len(boxes))
    for direction in bars.values():
        for a, b, *_ in direction:
            reach.join([nodes.find(a), nodes.find(b)])
    port_nodes = [nodes.find(cell) for pair in terminals for cell in pair]
    if len({reach.find(node) for node in port_nodes}) > 1:
        raise FeedError("the ports are not joined by metal to each other and to their grounds")
    network = reach.find(port_nodes[0])
    numbering = {}
    for cell in range(len(boxes)):
        node = nodes.find(cell)
        if reach.find(node) == network and node not in numbering:
            numbering[node] = len(numbering)
    for axis, direction in bars.items():
        kept = [bar for bar in direction if nodes.find(bar[0]) != nodes.find(bar[1])
                and reach.find(nodes.find(bar[0])) == network]
        bars[axis] = (np.array([[numbering[nodes.find(bar[0])], numbering[nodes.find(bar[1])]]
                                for bar in kept], dtype=int).reshape(-1, 2),
                      np.array([bar[2] for bar in kept]), np.array([bar[3] for bar in kept]).reshape(-1, 3, 2))
    terminals = [(numbering[port_nodes[2 * k]], numbering[port_nodes[2 * k + 1]]) for k in range(len(ports))]
    return Network(len(boxes), len(numbering), terminals, bars)


def solve(network, freq):
    """Port impedance matrix (ohm), each port driven with the others open."""
    count, omega = network.count, 2 * math.pi * freq

    # Y = sum over directions of A Z^-1 A^T
    admittance = np.zeros(count * count, dtype=complex)
    for ends, resistance, geometry in network.bars.values():
        if len(ends) == 0:
            continue
        impedance = np.diag(resistance).astype(complex) + 1j * omega * 1e-12 * inductance_matrix(geometry)
        inverse = np.linalg.inv(impedance)
        for first, second, sign in ((0, 0, 1), (0, 1, -1), (1, 0, -1), (1, 1, 1)):
            index = (ends[:, first, None] * count + ends[None, :, second]).ravel()
            admittance += sign * (np.bincount(index, inverse.real.ravel(), count * count)
                                  + 1j * np.bincount(index, inverse.imag.ravel(), count * count))
    admittance = admittance.reshape(count, count)

    # the first port's ground is the reference
    terminals = network.terminals
    keep = np.arange(count) != terminals[0][1]
    currents = np.zeros((count, len(terminals)), dtype=complex)
    for k, (signal, ground) in enumerate(terminals):
        currents[signal, k] += 1
        currents[ground, k] -= 1
    voltages = np.zeros_like(currents)
    try:
        voltages[keep] = np.linalg.solve(admittance[np.ix_(keep, keep)], currents[keep])
    except np.linalg.LinAlgError:
        raise FeedError("the network is singular")
    if not np.isfinite(voltages).all() or np.abs(admittance @ voltages - currents).max() > 1e-6:
        raise FeedError("the network has no accurate solution")
    return np.array([voltages[signal] - voltages[ground] for signal, ground in terminals])


def extract(gds, cell_name="feed_cell", max_cell=2.0, freq=60e9, ports=PORTS, stack=None):
    network = build(gds, cell_name, max_cell, freq, ports, stack or read_stack())
    return solve(network, freq), network


# feeds

def tee(matrix, freq):
    """Base, collector and emitter feeds of the T that fits a 2 x 2 impedance matrix, in pH and mohm."""
    omega = 2 * math.pi * freq
    if abs(matrix[0, 1] - matrix[1, 0]) > 1e-6 * np.abs(matrix).max():
        raise FeedError(f"the network is not reciprocal: Z12 = {matrix[0, 1]:.6g}, Z21 = {matrix[1, 0]:.6g}")
    branches = {"b": matrix[0, 0] - matrix[0, 1], "c": matrix[1, 1] - matrix[0, 1], "e": matrix[0, 1]}
    feeds = {}
    for name, value in branches.items():
        feeds[f"l{name}_ph"] = value.imag / omega * 1e12
        feeds[f"r{name}_mohm"] = value.real * 1e3
    if not all(math.isfinite(value) for value in feeds.values()):
        raise FeedError("a feed is not finite")
    return feeds


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


FEEDS = ("lb", "lc", "le")


def _value(text, where):
    number = re.search(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text, re.I)
    if number is None:
        raise FeedError(f"{where}: no value in '{text}'")
    return float(number[1]) * SUFFIXES.get((number[2] or "").lower(), 1)


def read_deck(path):
    """Unit a's feeds of a SPICE deck (instances xlb_a, xlc_a, xle_a with l, r60 and rdc): pH and mohm."""
    path = Path(path)
    if not path.is_file():
        raise FeedError(f"{path} does not exist")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].lower() not in [f"x{name}_a" for name in FEEDS]:
            continue
        name = fields[0].lower()[1:3]
        settings = dict(field.split("=", 1) for field in fields if "=" in field)
        missing = {"l", "r60", "rdc"} - set(settings)
        if missing:
            raise FeedError(f"{path}: {fields[0]} has no {', '.join(sorted(missing))}")
        values[name] = {"l": _value(settings["l"], path) * 1e12, "r60": _value(settings["r60"], path) * 1e3,
                        "rdc": _value(settings["rdc"], path) * 1e3}
    missing = set(FEEDS) - set(values)
    if missing:
        raise FeedError(f"{path} has no {', '.join(f'x{name}_a' for name in sorted(missing))}")
    return values


def check(deck, feeds, tolerance=0.03):
    """Lines for every deck value more than the tolerance away from its computed one."""
    problems = []
    for name in FEEDS:
        pairs = {"l": (f"{name}_ph", "pH"), "r60": (f"r{name[1]}_mohm", "mohm"),
                 "rdc": (f"r{name[1]}_dc_mohm", "mohm")}
        for key, (computed, unit) in pairs.items():
            drawn, lumped = feeds[computed], deck[name][key]
            if abs(lumped - drawn) > tolerance * abs(drawn):
                problems.append(f"x{name}_a {key} is {lumped:.4g} {unit} in the deck and {drawn:.4g} {unit} drawn")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Feed inductances of pa_unit from its test cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="feed_cell")
    parser.add_argument("--freq", type=float, default=60e9)
    parser.add_argument("--dc-freq", type=float, default=1e7, help="frequency of the DC resistances")
    parser.add_argument("--max-cell", type=float, default=2.0, help="cell size at vias and devices, um")
    parser.add_argument("--check", metavar="FILE", action="append", default=[],
                        help="SPICE deck whose xlb_a, xlc_a and xle_a must agree within 3 %% (repeatable)")
    args = parser.parse_args(argv)
    try:
        if args.freq <= 0 or args.dc_freq <= 0 or args.max_cell <= 0:
            raise FeedError("--freq, --dc-freq and --max-cell must be positive")
        decks = {path: read_deck(path) for path in args.check}
        stack = read_stack()
        network = build(args.gds, args.cell, args.max_cell, args.freq, PORTS, stack)
        print(f"mesh: {network.size()}", flush=True)
        matrix = solve(network, args.freq)
        feeds = tee(matrix, args.freq)

        # Resistance at DC from a second solve, since the sheets' skin factors follow the frequency
        dc = tee(solve(build(args.gds, args.cell, args.max_cell, args.dc_freq, PORTS, stack), args.dc_freq),
                 args.dc_freq)
    except FeedError as error:
        print(f"feeds: {error}", file=sys.stderr)
        return 2

    print(f"Z at {args.freq / 1e9:g} GHz, ohm:")
    for row in matrix:
        print("  " + "   ".join(f"{value.real:9.4f} {value.imag:+9.4f}j" for value in row))
    for name in "bce":
        feeds[f"r{name}_dc_mohm"] = dc[f"r{name}_mohm"]
        print(f"l{name}_ph = {feeds[f'l{name}_ph']:.2f}")
        print(f"r{name}_mohm = {feeds[f'r{name}_mohm']:.0f}")
        print(f"r{name}_dc_mohm = {feeds[f'r{name}_dc_mohm']:.0f}")
    failed = False
    for path, deck in decks.items():
        problems = check(deck, feeds)
        for problem in problems:
            print(f"feeds: {path}: {problem}", file=sys.stderr)
        if problems:
            failed = True
        else:
            print(f"{path} agrees within 3 %")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
