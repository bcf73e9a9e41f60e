"""Guard ring and common-centroid check for the input pair, run with KLayout's Python.

The pair's gates are the poly-over-diffusion areas on the nets labelled IN and VCM in the flattened
top cell, traced from the labels down through the metal stack to the gate poly. On each ring layer
of the kit (tap, li1 and met1 on sky130A, Activ and Metal1 on ihp-sg13g2) we look for a merged
polygon whose outer contour holds every gate, with each gate in one of its holes. The contacts are
then walked along the centre line of each ring, and the area-weighted centroids of the IN and VCM
gates are compared. On ihp-sg13g2 the gates and the tap are both Activ, and the Activ ring must
also sit in NWell without pSD. Exit status is 0 for a pass, 1 for a failure and 2 when the layout
cannot be judged.
"""

import argparse
import math
import sys

import klayout.db as kdb

from layout_file import LayoutError, read_top

MAX_CONTACT_GAP = 2.0
CENTROID_TOLERANCE = 0.1
PAIR_NETS = ("IN", "VCM")


class Kit:
    """Layers, conductor stack, labels, ring layers and contact walks of one PDK."""

    def __init__(self, drawn, required, stack, labels, gate, rings, walks, tap=None):
        self.drawn = drawn
        self.required = required
        self.stack = stack
        self.labels = labels
        self.gate = gate
        self.rings = rings
        self.walks = walks
        self.tap = tap

    def layer_name(self, name):
        return f"{name} {self.drawn[name][0]}/{self.drawn[name][1]}"


# sky130A GDS layers, as in the kit's KLayout LVS deck and Magic's GDS output
SKY130 = Kit(
    drawn={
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
    },
    required=("diff", "tap", "poly", "licon", "li1", "mcon", "met1"),
    stack=("poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4",
           "via4", "met5"),
    labels={
        "poly": ((66, 5), (66, 16)),
        "li1": ((67, 5), (67, 16)),
        "met1": ((68, 5), (68, 16)),
        "met2": ((69, 5), (69, 16)),
        "met3": ((70, 5), (70, 16)),
        "met4": ((71, 5), (71, 16)),
        "met5": ((72, 5), (72, 16)),
    },
    gate=("poly", "diff"),
    rings=("tap", "li1", "met1"),
    walks=(("licon", "tap", "licon", "li1"), ("mcon", "met1", "mcon", "li1")),
)

# ihp-sg13g2 GDS layers, as in the kit's KLayout LVS deck
SG13G2 = Kit(
    drawn={
        "Activ": (1, 0),
        "GatPoly": (5, 0),
        "Cont": (6, 0),
        "Metal1": (8, 0),
        "Via1": (19, 0),
        "Metal2": (10, 0),
        "Via2": (29, 0),
        "Metal3": (30, 0),
        "Via3": (49, 0),
        "Metal4": (50, 0),
        "Via4": (66, 0),
        "Metal5": (67, 0),
        "TopVia1": (125, 0),
        "TopMetal1": (126, 0),
        "NWell": (31, 0),
        "pSD": (14, 0),
    },
    required=("Activ", "GatPoly", "Cont", "Metal1"),
    stack=("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
           "Via4", "Metal5", "TopVia1", "TopMetal1"),
    # The LVS deck takes net names only from the texts on datatype 25. The pin datatype 2 is
    # read as polygons there, so its texts are not labels.
    labels={
        "Metal1": ((8, 25),),
        "Metal2": ((10, 25),),
        "Metal3": ((30, 25),),
        "Metal4": ((50, 25),),
        "Metal5": ((67, 25),),
        "TopMetal1": ((126, 25),),
    },
    gate=("GatPoly", "Activ"),
    rings=("Activ", "Metal1"),
    walks=(("Activ Cont", "Activ", "Cont", "Metal1"), ("Metal1 Cont", "Metal1", "Cont", "Activ")),
    tap=("Activ", "NWell", "pSD"),
)

KITS = {"sky130A": SKY130, "ihp-sg13g2": SG13G2}

# closing steps (um) tried when straps split a ring's hole, or to locate a gap
CLOSING_STEPS = (0.25, 0.5, 1.0, 2.0, 4.0, 8.0)


class CannotRun(LayoutError):
    pass


def um(value, dbu):
    return f"{round(value * dbu, 3) + 0.0:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)}) um"


def point_text(x, y, dbu):
    return f"({um(x, dbu)}, {um(y, dbu)})"


# reading

def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def top_labels(layout, cell, kit):
    """Texts placed in the top cell itself, as (string, conductor, layer, point)."""
    labels = []
    for conductor, layers in kit.labels.items():
        for layer in layers:
            index = layout.find_layer(*layer)
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                text = shape.text
                labels.append((text.string.strip(), conductor, layer, text.trans.disp))
    return labels


# connectivity

def extract(cell, dbu, regions, kit):
    # Diffusion and taps stay out of the stack because diffusion runs under the gates and would
    # join every source and drain along a row into one net.
    l2n = kdb.LayoutToNetlist(cell.name, dbu)
    for name in kit.stack:
        l2n.register(regions[name], name)
        l2n.connect(regions[name])
    for lower, cut, upper in zip(kit.stack[0::2], kit.stack[1::2], kit.stack[2::2]):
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


def gates_of(l2n, nets, regions, kit):
    poly_name, diffusion_name = kit.gate
    poly = kdb.Region()
    for net in nets:
        poly += l2n.shapes_of_net(net, regions[poly_name], True)
    return (poly & regions[diffusion_name]).merged()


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


def locate_gap(layer, pair, dbu, holds_gates=False):
    """Name where the shape that comes nearest to a ring around the pair is open."""
    frame = pair.bbox()
    candidates = [p for p in layer.each_merged() if frame.inside(p.bbox())]
    if holds_gates:
        # The gates' own diffusion would otherwise be the nearest candidate, so we drop every
        # shape that runs under a gate when the ring is drawn on that layer.
        candidates = [p for p in candidates if kdb.Region(p).overlapping(pair).is_empty()]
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


def tap_problems(ring, regions, kit, dbu):
    """The ring must be an n-type tap: inside the well and clear of the p+ implant."""
    name, well, implant = kit.tap
    ring = kdb.Region(ring)
    problems = []
    outside = (ring - regions[well]).merged()
    if not outside.is_empty():
        where = ", ".join(box_text(p.bbox(), dbu) for p in list(outside.each())[:3])
        problems.append(f"{name}: the ring is not inside {kit.layer_name(well)} at {where}")
    implanted = (ring & regions[implant]).merged()
    if not implanted.is_empty():
        where = ", ".join(box_text(p.bbox(), dbu) for p in list(implanted.each())[:3])
        problems.append(f"{name}: the ring is under {kit.layer_name(implant)} at {where}")
    return problems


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

def check(path, cell_name, kit):
    layout, cell = read_top(path, cell_name)
    dbu = layout.dbu

    regions = {name: flat_region(layout, cell, layer) for name, layer in kit.drawn.items()}
    missing = [kit.layer_name(name) for name in kit.required if regions[name].is_empty()]
    if missing:
        raise CannotRun(f"no shapes on {', '.join(missing)} in {cell.name}")

    labels = top_labels(layout, cell, kit)
    l2n = extract(cell, dbu, regions, kit)
    nets = {name: labelled_nets(l2n, regions, labels, name, dbu) for name in PAIR_NETS}
    shared = {net.cluster_id for net in nets["IN"]} & {net.cluster_id for net in nets["VCM"]}

    poly_name, diffusion_name = kit.gate
    gates = {name: gates_of(l2n, nets[name], regions, kit) for name in PAIR_NETS}
    for name in PAIR_NETS:
        if gates[name].is_empty():
            raise CannotRun(f"no gate ({poly_name} over {diffusion_name}) on the net labelled {name}")
    pair = (gates["IN"] + gates["VCM"]).merged()

    problems = []
    if shared:
        problems.append("IN and VCM are one net")

    # rings
    rings = {}
    for name in kit.rings:
        merged = regions[name].merged()
        ring = find_ring(merged, pair)
        if ring is None:
            gap = locate_gap(merged, pair, dbu, holds_gates=name == diffusion_name)
            problems.append(f"{name}: no closed ring around the pair, {gap}")
        else:
            rings[name] = ring
    if kit.tap and kit.tap[0] in rings:
        problems += tap_problems(rings[kit.tap[0]], regions, kit, dbu)

    # contacts along the rings
    walks = {}
    interiors = {}
    widths = {}
    seed = regions[diffusion_name].merged().overlapping(pair)
    first = kit.walks[0][1]
    for title, name, contact, landing in kit.walks:
        if name not in rings:
            continue
        ring = kdb.Region(rings[name])
        interior = ring_interior(rings[name], interiors.get(first, seed), dbu)
        width = ring_width(interior, ring)
        interiors[name], widths[name] = interior, width
        band = interior.sized(width) - interior
        on_ring = regions[contact].merged().inside(ring).inside(regions[landing]).overlapping(band)
        found, count = contact_walk(title, on_ring, Loop(interior, width), dbu)
        problems += found
        walks[title] = count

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

    outline = interiors[first].sized(widths[first]).bbox()
    contacts = " and ".join(f"{walks[title]} {title}" for title, *_ in kit.walks)
    count = {name: gates[name].count() for name in PAIR_NETS}
    print(f"guard_ring: PASS {cell.name}: ring {box_text(outline, dbu)}, "
          f"{contacts} on the ring, "
          f"IN {count['IN']} gates at {point_text(x_in, y_in, dbu)} um, "
          f"VCM {count['VCM']} gates at {point_text(x_vcm, y_vcm, dbu)} um")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Check the input pair's guard ring and centroid.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", help="top cell, when the file has several")
    parser.add_argument("--kit", choices=sorted(KITS), default="sky130A", help="PDK of the layout")
    arguments = parser.parse_args()
    try:
        return check(arguments.layout, arguments.cell, KITS[arguments.kit])
    except LayoutError as error:
        print(f"guard_ring: ERROR {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a crash must never read as a verdict
        print(f"guard_ring: ERROR internal: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
