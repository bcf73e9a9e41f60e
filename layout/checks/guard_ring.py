"""Guard ring and common-centroid check for the SKY130 input pair, run with KLayout's Python.

The pair's gates are the poly-over-diff areas on the nets labelled IN and VCM in the flattened top
cell, traced from the labels down through the metals, li1 and poly. On each of tap, li1 and met1 we
look for a merged polygon whose outer contour holds every gate, with each gate in one of its holes.
Licon is then walked along the centre line of the tap ring and mcon along the met1 ring, and the
area-weighted centroids of the IN and VCM gates are compared. Exit status is 0 for a pass, 1 for a
failure and 2 when the layout cannot be judged.
"""

import argparse
import math
import os
import sys

import klayout.db as kdb

MAX_CONTACT_GAP = 2.0
CENTROID_TOLERANCE = 0.1
PAIR_NETS = ("IN", "VCM")

# sky130A GDS layers, as in the kit's KLayout LVS deck and Magic's GDS output
DRAWN = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
}
REQUIRED = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1")
STACK = ("poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4",
         "via4", "met5")
LABELS = {
    "poly": ((66, 5), (66, 16)),
    "li1": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
    "met5": ((72, 5), (72, 16)),
}

# closing steps (um) tried when straps split a ring's hole, or to locate a gap
CLOSING_STEPS = (0.25, 0.5, 1.0, 2.0, 4.0, 8.0)


class CannotRun(Exception):
    pass


def um(value, dbu):
    return f"{round(value * dbu, 3) + 0.0:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)}) um"


def point_text(x, y, dbu):
    return f"({um(x, dbu)}, {um(y, dbu)})"


def layer_name(name):
    return f"{name} {DRAWN[name][0]}/{DRAWN[name][1]}"


# reading

def read_top(path, cell_name):
    if not os.path.isfile(path):
        raise CannotRun(f"layout file not found: {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CannotRun(f"no cell named {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise CannotRun(f"no cells in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CannotRun(f"several top cells ({names}), name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def top_labels(layout, cell):
    """Texts placed in the top cell itself, as (string, conductor, layer, point)."""
    labels = []
    for conductor, layers in LABELS.items():
        for layer in layers:
            index = layout.find_layer(*layer)
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                text = shape.text
                labels.append((text.string.strip(), conductor, layer, text.trans.disp))
    return labels


# connectivity

def extract(cell, dbu, regions):
    # Diff and tap stay out of the stack because diffusion runs under the gates and would join
    # every source and drain along a row into one net.
    l2n = kdb.LayoutToNetlist(cell.name, dbu)
    for name in STACK:
        l2n.register(regions[name], name)
        l2n.connect(regions[name])
    for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.extract_netlist()
    return l2n


def labelled_nets(l2n, regions, labels, name, dbu):
    found = [label for label in labels if label[0] == name]
    if not found:
        raise CannotRun(f"no {name} label in the top cell")

    nets = {}
    for _, conductor, layer, position in found:
        net = l2n.probe_net(regions[conductor], kdb.DPoint(position.x * dbu, position.y * dbu))
        if net is None:
            where = point_text(position.x, position.y, dbu)
            raise CannotRun(f"label {name} at {where} um on {layer[0]}/{layer[1]} is on no "
                            f"{conductor} shape")
        nets[net.cluster_id] = net
    return list(nets.values())


def gates_of(l2n, nets, regions):
    poly = kdb.Region()
    for net in nets:
        poly += l2n.shapes_of_net(net, regions["poly"], True)
    return (poly & regions["diff"]).merged()


def centroid(region):
    area = 0
    moment_x = 0
    moment_y = 0
    for polygon in region.each_merged():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(h)) for h in range(polygon.holes())]
        for points in contours:
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                area += cross
                moment_x += (first.x + second.x) * cross
                moment_y += (first.y + second.y) * cross
    # hull and hole contours run in opposite senses, so the holes subtract
    return moment_x / (3 * area), moment_y / (3 * area), abs(area) / 2


# ring geometry

def hull_region(polygon):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))


def encloses(polygon, pair):
    """True when every pair gate sits inside the polygon's outer contour and in one of its holes."""
    if polygon.holes() == 0:
        return False
    hull = hull_region(polygon)
    if not (pair - hull).is_empty():
        return False
    holes = hull - kdb.Region(polygon)
    return pair.not_overlapping(holes).is_empty()


def find_ring(layer, pair):
    rings = [polygon for polygon in layer.each_merged() if encloses(polygon, pair)]
    if not rings:
        return None
    return min(rings, key=lambda polygon: polygon.bbox().area())


def closing(region, step):
    return region.sized(step).sized(-step)


def locate_gap(layer, pair, dbu):
    """Name where the shape that comes nearest to a ring around the pair is open."""
    frame = pair.bbox()
    candidates = [p for p in layer.each_merged() if frame.inside(p.bbox())]
    if not candidates:
        return f"no shape surrounds the pair {box_text(frame, dbu)}"
    candidate = min(candidates, key=lambda polygon: polygon.bbox().area())
    shape = kdb.Region(candidate)

    for step in CLOSING_STEPS:
        closed = closing(shape, int(round(step / dbu)))
        if not any(encloses(polygon, pair) for polygon in closed.each_merged()):
            continue
        gaps = []
        for piece in (closed - shape).each_merged():
            rest = closed - kdb.Region(piece)
            if not any(encloses(polygon, pair) for polygon in rest.each_merged()):
                gaps.append(piece.bbox())
        if gaps:
            where = ", ".join(box_text(box, dbu) for box in gaps[:3])
            return f"the shape {box_text(candidate.bbox(), dbu)} is open at {where}"
    return f"the shape {box_text(candidate.bbox(), dbu)} does not close around the pair"


def ring_interior(polygon, seed, dbu):
    """The region the ring loop bounds: the holes over the seed, joined across inner straps."""
    holes = hull_region(polygon) - kdb.Region(polygon)
    inside = holes.overlapping(seed).merged()
    for step in (0.0,) + CLOSING_STEPS:
        joined = closing(inside, int(round(step / dbu))) if step else inside
        pieces = list(joined.each_merged())
        if len(pieces) == 1:
            return kdb.Region(kdb.Polygon(list(pieces[0].each_point_hull())))
    raise CannotRun(f"cannot trace the ring {box_text(polygon.bbox(), dbu)}: "
                    "straps split its hole too widely")


def ring_width(interior, ring):
    """Narrowest width of the ring loop, from a search on the band just outside the interior."""
    low, high = 1, max(2, min(interior.bbox().width(), interior.bbox().height()))
    if not ((interior.sized(low) - interior) - ring).is_empty():
        return low
    while high - low > 1:
        middle = (low + high) // 2
        if ((interior.sized(middle) - interior) - ring).is_empty():
            low = middle
        else:
            high = middle
    return low


class Loop:
    """Closed centre line of a ring, with arc-length positions along it."""

    def __init__(self, interior, width):
        contour = list(interior.sized(width // 2).each_merged())[0]
        self.points = [(p.x, p.y) for p in contour.each_point_hull()]
        self.edges = []
        position = 0.0
        for first, second in zip(self.points, self.points[1:] + self.points[:1]):
            length = math.hypot(second[0] - first[0], second[1] - first[1])
            if length > 0:
                self.edges.append((first, second, length, position))
                position += length
        self.length = position

    def nearest_edge(self, x, y):
        def distance(edge):
            (x1, y1), (x2, y2), length, _ = edge
            t = ((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) / (length * length)
            t = min(1.0, max(0.0, t))
            return math.hypot(x - x1 - t * (x2 - x1), y - y1 - t * (y2 - y1))
        return min(self.edges, key=distance)

    def span(self, box):
        centre = box.center()
        (x1, y1), (x2, y2), length, start = self.nearest_edge(centre.x, centre.y)
        ux, uy = (x2 - x1) / length, (y2 - y1) / length
        corners = ((box.left, box.bottom), (box.left, box.top), (box.right, box.bottom),
                   (box.right, box.top))
        along = [(cx - x1) * ux + (cy - y1) * uy for cx, cy in corners]
        return start + max(0.0, min(along)), start + min(length, max(along))

    def point_at(self, position):
        position %= self.length
        for (x1, y1), (x2, y2), length, start in self.edges:
            if position <= start + length:
                t = (position - start) / length
                return x1 + t * (x2 - x1), y1 + t * (y2 - y1)
        return self.edges[-1][1]

    def gaps(self, spans):
        """Stretches of the loop covered by no span, as (length, start, end)."""
        spans = sorted(spans)
        merged = [list(spans[0])]
        for low, high in spans[1:]:
            if low <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        stretches = []
        for index, (_, high) in enumerate(merged):
            following = merged[(index + 1) % len(merged)][0]
            if index == len(merged) - 1:
                following += self.length
            stretches.append((following - high, high, following))
        return stretches


def contact_walk(name, contacts, loop, dbu):
    problems = []
    if contacts.is_empty():
        return [f"{name}: none on the ring"], 0
    spans = [loop.span(polygon.bbox()) for polygon in contacts.each_merged()]
    limit = MAX_CONTACT_GAP / dbu + 1e-6
    for length, start, end in sorted(loop.gaps(spans), reverse=True):
        if length <= limit:
            break
        x1, y1 = loop.point_at(start)
        x2, y2 = loop.point_at(end)
        problems.append(f"{name}: {length * dbu:.3f} um of the ring without a contact, "
                        f"between {point_text(x1, y1, dbu)} and {point_text(x2, y2, dbu)} um")
    return problems, contacts.count()


# verdict

def check(path, cell_name):
    layout, cell = read_top(path, cell_name)
    dbu = layout.dbu

    regions = {name: flat_region(layout, cell, layer) for name, layer in DRAWN.items()}
    missing = [layer_name(name) for name in REQUIRED if regions[name].is_empty()]
    if missing:
        raise CannotRun(f"no shapes on {', '.join(missing)} in {cell.name}")

    labels = top_labels(layout, cell)
    l2n = extract(cell, dbu, regions)
    nets = {name: labelled_nets(l2n, regions, labels, name, dbu) for name in PAIR_NETS}
    shared = {net.cluster_id for net in nets["IN"]} & {net.cluster_id for net in nets["VCM"]}

    gates = {name: gates_of(l2n, nets[name], regions) for name in PAIR_NETS}
    for name in PAIR_NETS:
        if gates[name].is_empty():
            raise CannotRun(f"no gate (poly over diff) on the net labelled {name}")
    pair = (gates["IN"] + gates["VCM"]).merged()

    problems = []
    if shared:
        problems.append("IN and VCM are one net")

    # rings on tap, li1 and met1
    rings = {}
    for name in ("tap", "li1", "met1"):
        ring = find_ring(regions[name].merged(), pair)
        if ring is None:
            problems.append(f"{name}: no closed ring around the pair, "
                            f"{locate_gap(regions[name].merged(), pair, dbu)}")
        else:
            rings[name] = ring

    # contacts along the tap and met1 rings
    walks = {}
    interiors = {}
    widths = {}
    seed = regions["diff"].merged().overlapping(pair)
    for name, contact in (("tap", "licon"), ("met1", "mcon")):
        if name not in rings:
            continue
        ring = kdb.Region(rings[name])
        interior = ring_interior(rings[name], interiors.get("tap", seed), dbu)
        width = ring_width(interior, ring)
        interiors[name], widths[name] = interior, width
        band = interior.sized(width) - interior
        on_ring = regions[contact].merged().inside(ring).inside(regions["li1"]).overlapping(band)
        found, count = contact_walk(contact, on_ring, Loop(interior, width), dbu)
        problems += found
        walks[contact] = count

    # common centroid
    centres = {name: centroid(gates[name]) for name in PAIR_NETS}
    (x_in, y_in, _), (x_vcm, y_vcm, _) = centres["IN"], centres["VCM"]
    dx, dy = (x_in - x_vcm) * dbu, (y_in - y_vcm) * dbu
    if not shared and max(abs(dx), abs(dy)) > CENTROID_TOLERANCE + 1e-9:
        problems.append(f"centroids differ by ({dx:.3f}, {dy:.3f}) um, IN at "
                        f"{point_text(x_in, y_in, dbu)} um, VCM at {point_text(x_vcm, y_vcm, dbu)} um")

    if problems:
        for problem in problems:
            print(f"guard_ring: FAIL {cell.name}: {problem}")
        return 1

    outline = interiors["tap"].sized(widths["tap"]).bbox()
    count = {name: gates[name].count() for name in PAIR_NETS}
    print(f"guard_ring: PASS {cell.name}: ring {box_text(outline, dbu)}, "
          f"{walks['licon']} licon and {walks['mcon']} mcon on the ring, "
          f"IN {count['IN']} gates at {point_text(x_in, y_in, dbu)} um, "
          f"VCM {count['VCM']} gates at {point_text(x_vcm, y_vcm, dbu)} um")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Check the input pair's guard ring and centroid.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", help="top cell, when the file has several")
    arguments = parser.parse_args()
    try:
        return check(arguments.layout, arguments.cell)
    except CannotRun as error:
        print(f"guard_ring: ERROR {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a crash must never read as a verdict
        print(f"guard_ring: ERROR internal: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
