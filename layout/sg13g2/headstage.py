"""Headstage layout on ihp-sg13g2, drawn by KLayout from the sized values with the kit's PCells."""

import argparse
import math
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

# saunter's check of a sizes file and its kit tables; they need nothing beyond the standard library
sys.path.insert(0, str(ROOT))
from saunter import kits  # noqa: E402
from saunter import sizes as sizing  # noqa: E402

PCELLS = {model: pcell for model, (pcell, _) in kits.SG13G2_PCELLS.items()}
GRID = 0.005
DBU = 0.001

# GDS layers of the kit
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}

THICK = ("sg13_hv_nmos", "sg13_hv_pmos")

MIM_LARGEST = 30.0
RESISTOR_PIECE = 40.0

RAIL_PITCH = 0.7
TRUNK_PITCH = 0.8
FINGER_GAP = 0.6
BLOCK_GAP = 3.0
BLOCK_WEST = 0.0


class Refused(Exception):
    pass


def snap(x):
    return round(x / GRID) * GRID


def on_grid(x):
    return abs(x / GRID - round(x / GRID)) < 1e-6


def dbu(x):
    return int(round(x / DBU))


# Sizes
#
# Every key of sizes.toml is drawn as given or refused before anything is drawn.

def refuse(key, value, reason):
    raise Refused(f"sizes: {key} = {value}: {reason}")


def check_sizes(sizes, plan, path):
    """saunter's check of a sizes file, then what this generator alone knows."""
    sizing.check(sizes, "ihp-sg13g2", plan, path)
    for table, kind in plan["roles"].items():
        if table not in sizes:
            continue
        size = sizes[table]
        model, w, l = size["model"], size["w"], size["l"]
        if kind in ("capacitor", "trim"):
            for key, side in (("w", w), ("l", l)):
                if side > MIM_LARGEST:
                    refuse(f"{table}.{key}", side, f"a MIM unit is drawn up to {MIM_LARGEST} um on a side")
        if kind == "resistor":
            pieces = resistor_pieces(l)
            if not on_grid(l / pieces):
                refuse(f"{table}.l", l, f"drawn in {pieces} equal pieces, each must lie on the 5 nm grid")
            least = kits.kit("ihp-sg13g2").least(model, w).l
            if l / pieces < least - 1e-9:
                refuse(f"{table}.l", l, f"drawn in {pieces} pieces, each under the {least} um that the kit's PCell takes")
        # the PCells leave a finger under 0.3 um without contacts unless it is a multiple of 10 nm
        if kind in ("nfet", "pfet") and w < 0.3 and abs(w * 100 - round(w * 100)) > 1e-6:
            refuse(f"{table}.w", w, "a finger under 0.3 um must be a multiple of 10 nm")
    if sizes["pair"]["fingers"] % 4:
        refuse("pair.fingers", sizes["pair"]["fingers"],
               "the pair is drawn as two mirrored ABBA rows, so it takes a multiple of four")


# Long resistors are drawn in an odd number of pieces of at most 40 um
def resistor_pieces(l):
    count = math.ceil(l / RESISTOR_PIECE)
    return count + 1 if count % 2 == 0 else count


def is_thick(model):
    return model in THICK


# Drawing

class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1 = min(x1, x2), min(y1, y2)
        self.x2, self.y2 = max(x1, x2), max(y1, y2)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2


class Drawing:
    def __init__(self, kdb):
        self.kdb = kdb
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("headstage")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.devices = {}
        self.rails = []
        self.extents = []

    def rect(self, layer, x1, y1, x2, y2, cell=None):
        box = self.kdb.Box(dbu(snap(min(x1, x2))), dbu(snap(min(y1, y2))),
                           dbu(snap(max(x1, x2))), dbu(snap(max(y1, y2))))
        (cell or self.top).shapes(self.layers[layer]).insert(box)

    def square(self, layer, x, y, side, cell=None):
        half = side / 2
        self.rect(layer, snap(x) - half, snap(y) - half, snap(x) + half, snap(y) + half, cell)

    def place(self, cell, x, y):
        self.top.insert(self.kdb.CellInstArray(cell.cell_index(),
                                               self.kdb.Trans(self.kdb.Point(dbu(snap(x)), dbu(snap(y))))))

    def label(self, net, layer, x, y):
        text = self.kdb.Text(net, self.kdb.Trans(self.kdb.Point(dbu(snap(x)), dbu(snap(y)))))
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(text)
        pin = self.kdb.Box(dbu(snap(x - 0.1)), dbu(snap(y - 0.1)), dbu(snap(x + 0.1)), dbu(snap(y + 0.1)))
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(pin)

    # cuts with their metal landings
    def via1(self, x, y):
        self.square("Via1", x, y, 0.19)
        self.square("Metal1", x, y, 0.29)
        self.square("Metal2", x, y, 0.29)

    def via2(self, x, y):
        self.square("Via2", x, y, 0.19)
        self.square("Metal2", x, y, 0.29)
        self.square("Metal3", x, y, 0.29)

    # Metal4 takes a wider landing for its least area (M4.d)
    def via_m5_to_m3(self, x, y):
        for layer, side in (("Via3", 0.19), ("Via4", 0.19), ("Metal3", 0.29), ("Metal4", 0.4), ("Metal5", 0.29)):
            self.square(layer, x, y, side)

    def via_tm1_to_m3(self, x, y):
        self.via_m5_to_m3(x, y)
        self.square("TopVia1", x, y, 0.42)
        self.square("Metal5", x, y, 0.62)
        self.square("TopMetal1", x, y, 1.64)

    def contact_row(self, x1, x2, y, pitch=0.36):
        for x in places(x1 + 0.15, x2 - 0.15, pitch):
            self.square("Cont", x, y, 0.16)

    # a rail is a horizontal wire that a trunk reaches at one end
    def rail(self, net, y, x1, x2, layer="Metal2", half=0.15):
        self.rect(layer, x1, y - half, x2, y + half)
        self.enrol(net, y, x1, x2, layer)

    def enrol(self, net, y, x1, x2, layer="Metal2"):
        self.rails.append((net, y, x1, x2, layer))

    def done(self, ytop, ybottom, xeast):
        self.extents.append((ytop, ybottom, xeast))
        return ybottom


def places(start, end, pitch):
    count = int(math.floor((end - start) / pitch + 1e-9)) + 1
    first = snap((start + end - (count - 1) * pitch) / 2)
    return [first + k * pitch for k in range(count)]


# Device cells from the kit's PCells

def shapes_box(cell, layer_index, kdb):
    region = kdb.Region(cell.begin_shapes_rec(layer_index))
    if region.is_empty():
        return None
    box = region.bbox()
    return Box(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def fet(drawing, size, table):
    key = (size["model"], size["w"], size["l"])
    if key in drawing.devices:
        return drawing.devices[key]
    kdb = drawing.kdb
    cell = drawing.layout.create_cell(PCELLS[size["model"]], "SG13_dev",
                                      {"w": f"{size['w']}u", "l": f"{size['l']}u", "ng": "1"})
    layers = drawing.layers
    activ = shapes_box(cell, layers["Activ"], kdb)
    poly = shapes_box(cell, layers["GatPoly"], kdb)
    # narrow fingers are drawn as dogbones, so W is read where the gate crosses Activ
    channel = (kdb.Region(cell.begin_shapes_rec(layers["Activ"]))
               & kdb.Region(cell.begin_shapes_rec(layers["GatPoly"]))).bbox()
    metal = kdb.Region(cell.begin_shapes_rec(layers["Metal1"])).merged()
    strips = sorted((Box(p.bbox().left * DBU, p.bbox().bottom * DBU, p.bbox().right * DBU, p.bbox().top * DBU)
                     for p in metal.each()), key=lambda b: b.x1)
    if activ is None or poly is None or channel.empty() or len(strips) != 2:
        raise Refused(f"sizes: {table}: the kit's {PCELLS[size['model']]} PCell drew no usable device "
                      f"at {size['w']}/{size['l']}")
    drawn_w, drawn_l = channel.height() * DBU, channel.width() * DBU
    for key_name, given, drawn in (("w", size["w"], drawn_w), ("l", size["l"], drawn_l)):
        if abs(given - drawn) > 1e-6:
            raise Refused(f"sizes: {table}.{key_name} = {given}: the kit's PCell draws {drawn:.3f}")
    bounds = cell.bbox()
    found = {
        "cell": cell,
        "activ": activ,
        "gate": Box(channel.left * DBU, channel.bottom * DBU, channel.right * DBU, channel.top * DBU),
        "left": strips[0],
        "right": strips[1],
        "box": Box(bounds.left * DBU, bounds.bottom * DBU, bounds.right * DBU, bounds.top * DBU),
        "psd": shapes_box(cell, layers["pSD"], kdb),
    }
    drawing.devices[key] = found
    return found


# Rows of single-finger devices
#
# A finger spec is (table, gate, drain, source, dummy). Rows point "up" (gate
# contacts on top, source and drain rails below) or "down". Each device has its
# own Activ, so fingers of either half can sit anywhere in the row.

PAD_GAP = 0.2
PAD = 0.3


def place_row(drawing, sizes, specs, side, x, ytop):
    devices = [fet(drawing, sizes[spec[0]], spec[0]) for spec in specs]
    tallest = max(d["activ"].y2 for d in devices)
    y = snap(ytop - PAD_GAP - PAD - tallest)
    placed = []
    for spec, device in zip(specs, devices):
        table, gate, drain, source, *rest = spec
        if side == "down":
            oy = snap(ytop - device["activ"].y2)
        else:
            oy = y
        ox = snap(x - device["activ"].x1)
        drawing.place(device["cell"], ox, oy)
        placed.append({"gate": gate, "drain": drain, "source": source, "dummy": bool(rest),
                       "activ": device["activ"].moved(ox, oy), "poly": device["gate"].moved(ox, oy),
                       "dcol": device["left"].moved(ox, oy), "scol": device["right"].moved(ox, oy),
                       "box": device["box"].moved(ox, oy),
                       "psd": device["psd"].moved(ox, oy) if device["psd"] else None})
        x = ox + device["activ"].x2 + FINGER_GAP
    # one implant over a row of pfets, as the fingers' own are too close to stand apart
    implants = [finger["psd"] for finger in placed if finger["psd"]]
    if implants:
        drawing.rect("pSD", min(b.x1 for b in implants), min(b.y1 for b in implants),
                     max(b.x2 for b in implants), max(b.y2 for b in implants))
    bottom = min(p["activ"].y1 for p in placed)
    if side == "down":
        bottom -= PAD_GAP + PAD
    return placed, x, bottom


def gate_pad(drawing, finger, up):
    poly, activ = finger["poly"], finger["activ"]
    cx = snap(poly.cx)
    if up:
        y1, y2 = activ.y2 + PAD_GAP, activ.y2 + PAD_GAP + PAD
        drawing.rect("GatPoly", poly.x1, activ.y2, poly.x2, y2)
    else:
        y1, y2 = activ.y1 - PAD_GAP - PAD, activ.y1 - PAD_GAP
        drawing.rect("GatPoly", poly.x1, y1, poly.x2, activ.y1)
    drawing.rect("GatPoly", cx - PAD / 2, y1, cx + PAD / 2, y2)
    drawing.square("Cont", cx, (y1 + y2) / 2, 0.16)
    drawing.rect("Metal1", cx - 0.13, y1 + 0.02, cx + 0.13, y2 - 0.02)
    return cx, y1 + 0.02, y2 - 0.02


def stub(drawing, x1, x2, y_from, y_rail):
    drawing.rect("Metal1", x1, y_from, x2, y_rail)
    drawing.via1((x1 + x2) / 2, y_rail)


def wire_row(drawing, placed, side, gate_rails, sd_rails):
    up = side == "up"
    for finger in placed:
        dcol, scol, activ = finger["dcol"], finger["scol"], finger["activ"]
        cx, pad_low, pad_high = gate_pad(drawing, finger, up)
        if finger["dummy"]:
            # gate, drain and source of a dummy joined in Metal1 over its gate pad
            if up:
                drawing.rect("Metal1", dcol.x1, activ.y2 - 0.1, dcol.x2, pad_high)
                drawing.rect("Metal1", scol.x1, activ.y2 - 0.1, scol.x2, pad_high)
                drawing.rect("Metal1", dcol.x1, pad_low, scol.x2, pad_high)
            else:
                drawing.rect("Metal1", dcol.x1, pad_low, dcol.x2, activ.y1 + 0.1)
                drawing.rect("Metal1", scol.x1, pad_low, scol.x2, activ.y1 + 0.1)
                drawing.rect("Metal1", dcol.x1, pad_low, scol.x2, pad_high)
        else:
            rail = gate_rails[finger["gate"]]
            stub(drawing, cx - 0.08, cx + 0.08, pad_high - 0.1 if up else pad_low + 0.1, rail)
        for column, net in ((dcol, finger["drain"]), (scol, finger["source"])):
            start = column.y1 + 0.1 if up else column.y2 - 0.1
            stub(drawing, column.x1, column.x2, start, sd_rails[net])


def nets_of(specs, roles):
    found = set()
    for spec in specs:
        table, gate, drain, source, *rest = spec
        values = {"gate": gate, "drain": drain, "source": source}
        for role in roles:
            if role == "gate" and rest:
                continue
            found.add(values[role])
    return sorted(found)


def stack(nets, y, clearance):
    """Rails stacked below the edge y with the given clearance: {net: centre} and the new lower edge."""
    found = {}
    edge = y
    centre = y - clearance - 0.15
    for net in nets:
        found[net] = centre
        edge = centre - 0.15
        centre -= RAIL_PITCH
    return found, edge


# strip of substrate or well taps under a rail
def tap_strip(drawing, kind, net, y, x1, x2):
    drawing.rect("Activ", x1, y - 0.25, x2, y + 0.25)
    if kind == "p":
        drawing.rect("pSD", x1 - 0.1, y - 0.35, x2 + 0.1, y + 0.35)
    drawing.rect("Metal1", x1, y - 0.17, x2, y + 0.17)
    drawing.contact_row(x1, x2, y)
    for x in places(x1 + 0.3, x2 - 0.3, 2.0):
        drawing.square("Via1", x, y, 0.19)
        drawing.square("Metal1", x, y, 0.29)


# Closed guard ring of n-type taps on Activ, Cont and Metal1, in a cell of its own
def guard_ring(drawing, x1, y1, x2, y2):
    cell = drawing.layout.create_cell("pair_ring")
    for layer, half in (("Activ", 0.25), ("Metal1", 0.25)):
        for box in ((x1 - half, y1 - half, x2 + half, y1 + half), (x1 - half, y2 - half, x2 + half, y2 + half),
                    (x1 - half, y1 - half, x1 + half, y2 + half), (x2 - half, y1 - half, x2 + half, y2 + half)):
            drawing.rect(layer, *box, cell=cell)
    pitch = 0.36
    across = int(round((x2 - x1) / pitch))
    along = int(round((y2 - y1) / pitch))
    cx1 = snap((x1 + x2 - across * pitch) / 2)
    cy1 = snap((y1 + y2 - along * pitch) / 2)
    points = []
    for k in range(across + 1):
        x = cx1 + k * pitch
        points += [(x, cy1), (x, cy1 + along * pitch)]
    for k in range(1, along):
        y = cy1 + k * pitch
        points += [(cx1, y), (cx1 + across * pitch, y)]
    for x, y in points:
        drawing.square("Cont", x, y, 0.16, cell=cell)
    drawing.rect("NWell", x1 - 0.75, y1 - 0.75, x2 + 0.75, y2 + 0.75, cell=cell)
    drawing.top.insert(drawing.kdb.CellInstArray(cell.cell_index(), drawing.kdb.Trans()))


# Transistor block
#
# rows holds one or two finger lists, the second drawn upside down below the
# first. frame is plain (substrate taps), nwell (an n-well with its taps) or
# ring (own n-well inside a tap ring on ring_net). taps is (kind, net) for the
# strips along the top and bottom.

def mos_block(drawing, sizes, ytop, rows, frame, taps=None, ring_net=None):
    thick = any(is_thick(sizes[spec[0]]["model"]) for row in rows for spec in row)
    margin = 1.2 if thick else 0.6
    if frame == "ring":
        ring_x1 = BLOCK_WEST + 1.5
        ring_y2 = ytop - 0.8
        cx = ring_x1 + 2.0
        y = ring_y2 - 1.6
    else:
        cx = BLOCK_WEST + 1.5
        y = ytop - 0.4
    content_top = y

    strips = []
    if taps:
        strips.append(y - 0.25)
        y -= 0.5 + margin
    plan = []
    east = cx
    rows_top = y
    for specs, side in zip(rows, ("up", "down")):
        if not specs:
            continue
        gate_nets = nets_of(specs, ["gate"])
        sd_nets = nets_of(specs, ["drain", "source"])
        if side == "up":
            gate_rails, y = stack(list(reversed(gate_nets)), y, 0.3)
            placed, end, bottom = place_row(drawing, sizes, specs, "up", cx, y - 0.3)
            sd_rails, y = stack(sd_nets, bottom, 0.45)
        else:
            sd_rails, y = stack(list(reversed(sd_nets)), y, 0.3)
            placed, end, bottom = place_row(drawing, sizes, specs, "down", cx, y - 0.45)
            gate_rails, y = stack(gate_nets, bottom, 0.3)
        east = max(east, end)
        plan.append((placed, side, gate_rails, sd_rails))
    rows_bottom = y
    if taps:
        y -= margin
        strips.append(y - 0.25)
        y -= 0.5
    content_bottom = y
    east -= FINGER_GAP

    if frame == "ring":
        ring_x2 = east + 2.0
        ring_y1 = content_bottom - 1.6
        west = ring_x1 - 1.0
        rail_east = ring_x2 + 1.0
    else:
        west = BLOCK_WEST
        rail_east = east + 0.5

    for placed, side, gate_rails, sd_rails in plan:
        wire_row(drawing, placed, side, gate_rails, sd_rails)
        for net, y_rail in list(gate_rails.items()) + list(sd_rails.items()):
            drawing.rail(net, y_rail, west, rail_east)
    for y_strip in strips:
        kind, net = taps
        tap_strip(drawing, kind, net, y_strip, cx - 0.5, east + 0.3)
        drawing.rail(net, y_strip, west, rail_east)

    # oxide and wells
    fingers = [finger for placed, *_ in plan for finger in placed]
    if thick:
        x1 = min(f["box"].x1 for f in fingers) - 0.1
        x2 = max(f["box"].x2 for f in fingers) + 0.1
        drawing.rect("ThickGateOx", x1, rows_bottom + 0.2, x2, rows_top - 0.2)
    if frame == "nwell":
        drawing.rect("NWell", cx - 1.0, content_bottom - 0.4, east + 0.8, content_top + 0.4)
        return drawing.done(ytop, content_bottom - 0.4, east + 0.8)
    if frame == "ring":
        guard_ring(drawing, ring_x1, ring_y1, ring_x2, ring_y2)
        # the ring joins the pair's own rail where it crosses the ring's west side
        for placed, side, gate_rails, sd_rails in plan:
            if ring_net in sd_rails:
                drawing.via1(ring_x1, sd_rails[ring_net])
        return drawing.done(ytop, ring_y1 - 1.5, ring_x2 + 1.0)
    return drawing.done(ytop, content_bottom, rail_east)


# Poly resistor of a table, split into an odd number of equal pieces in series when long
def resistor_block(drawing, sizes, ytop, table, low_net, high_net):
    size = sizes[table]
    count = resistor_pieces(size["l"])
    piece = snap(size["l"] / count)
    cell = drawing.layout.create_cell(PCELLS[size["model"]], "SG13_dev",
                                      {"w": f"{size['w']}u", "l": f"{piece}u", "b": "0"})
    kdb = drawing.kdb
    metal = kdb.Region(cell.begin_shapes_rec(drawing.layers["Metal1"])).merged()
    pads = sorted((Box(p.bbox().left * DBU, p.bbox().bottom * DBU, p.bbox().right * DBU, p.bbox().top * DBU)
                   for p in metal.each()), key=lambda b: b.y1)
    if len(pads) != 2:
        raise Refused(f"sizes: {table}: the kit's {PCELLS[size['model']]} PCell drew no usable resistor")
    bounds = cell.bbox()
    box = Box(bounds.left * DBU, bounds.bottom * DBU, bounds.right * DBU, bounds.top * DBU)

    cx = BLOCK_WEST + 2.0
    pitch = box.x2 - box.x1 + 1.5
    east = cx + count * pitch - 1.5 + 0.5
    upper = ytop - 0.5
    oy = snap(upper - 2.5 - box.y2)
    ends = []
    for k in range(count):
        ox = snap(cx - box.x1 + k * pitch)
        drawing.place(cell, ox, oy)
        ends.append([pad.moved(ox, oy) for pad in pads])

    # pieces joined alternately at the top and the bottom, x1 on the last piece's top
    for k in range(count - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = ends[k][end], ends[k + 1][end]
        drawing.rect("Metal1", a.x1, a.cy - 0.15, b.x2, a.cy + 0.15)
    top_end, bottom_end = ends[-1][1], ends[0][0]
    y_low = snap(top_end.y2 + 0.6)
    drawing.rect("Metal1", top_end.x1, top_end.y1 + 0.1, top_end.x2, y_low)
    drawing.via1(top_end.cx, y_low)
    drawing.rail(low_net, y_low, BLOCK_WEST, top_end.x2 + 0.2)
    y_high = snap(bottom_end.y1 - 0.6)
    drawing.rect("Metal1", bottom_end.x1, y_high, bottom_end.x2, bottom_end.y2 - 0.1)
    drawing.via1(bottom_end.cx, y_high)
    drawing.rail(high_net, y_high, BLOCK_WEST, east)

    # substrate taps above and below
    lower = y_high - 0.15 - 1.5 - 0.25
    for y_strip in (upper, lower):
        tap_strip(drawing, "p", "VSS", y_strip, cx - 0.5, east)
        drawing.rail("VSS", y_strip, BLOCK_WEST, east)
    return drawing.done(ytop, lower - 0.5, east)


# MIM capacitors
#
# Each group is (table, units, bottom_net), drawn as columns of equal units
# from west to east. The first group takes about as many columns as rows, and
# later groups put as many units in a column as fit its height. The top plates
# of every unit lie under one TopMetal1 sheet on top_net. Each group's bottom
# plates join on a Metal5 strap of their own above the array, stacked away from
# it in group order and ending at the group's last column, so no drop crosses
# the strap of another group.

MIM_SPACE = 0.6
COLUMN_SPACE = 2.0


def mim_cell(drawing, size):
    key = ("cmim", size["w"], size["l"])
    if key not in drawing.devices:
        cell = drawing.layout.create_cell("cmim", "SG13_dev", {"w": f"{size['w']}u", "l": f"{size['l']}u"})
        plate = shapes_box(cell, drawing.layers["Metal5"], drawing.kdb)
        mim = shapes_box(cell, drawing.layout.layer(36, 0), drawing.kdb)
        if plate is None or mim is None or abs(mim.x2 - mim.x1 - size["w"]) > 1e-6 \
                or abs(mim.y2 - mim.y1 - size["l"]) > 1e-6:
            raise Refused(f"sizes: cap_cmim {size['w']}/{size['l']}: the kit's cmim PCell draws another size")
        drawing.devices[key] = {"cell": cell, "mim": mim, "plate": plate}
    return drawing.devices[key]


def spread(units, columns):
    return [units // columns + (1 if c < units % columns else 0) for c in range(columns)]


def cap_block(drawing, sizes, ytop, top_net, groups):
    columns = []
    height = 0.0
    for table, units, bottom_net in groups:
        unit = mim_cell(drawing, sizes[table])["mim"]
        step = unit.y2 - unit.y1 + MIM_SPACE
        if not columns:
            counts = spread(units, int(math.ceil(math.sqrt(units))))
            height = max(counts) * step - MIM_SPACE
        else:
            most = max(1, int((height + MIM_SPACE + 1e-6) // step))
            counts = spread(units, (units + most - 1) // most)
        columns += [(table, count, bottom_net) for count in counts]
    bottom_nets = []
    for _, _, net in groups:
        if net not in bottom_nets:
            bottom_nets.append(net)

    strap_pitch = 2.0
    # the first group's strap is nearest the array
    straps = {net: ytop - 1.0 - (len(bottom_nets) - 1 - k) * strap_pitch for k, net in enumerate(bottom_nets)}
    array_top = min(straps.values()) - 0.5 - 2.0
    array_bottom = array_top - height

    x = BLOCK_WEST + 4.0
    west_edge = x
    ends = {}
    for table, count, bottom_net in columns:
        unit = mim_cell(drawing, sizes[table])
        mim = unit["mim"]
        step = mim.y2 - mim.y1 + MIM_SPACE
        ox = snap(x - mim.x1)
        for k in range(count):
            oy = snap(array_top - mim.y2 - k * step)
            drawing.place(unit["cell"], ox, oy)
        # bottom plates joined in Metal5 up to their strap
        drawing.rect("Metal5", ox + mim.x1 - 0.6, array_top - (count - 1) * step - (mim.y2 - mim.y1) - 0.6,
                     ox + mim.x2 + 0.6, straps[bottom_net] + 0.5)
        ends[bottom_net] = ox + mim.x2 + 0.6
        x = ox + mim.x2 + COLUMN_SPACE
    east = x - COLUMN_SPACE + 0.6

    # one top-plate sheet over the array, and its arm west to the trunks
    drawing.rect("TopMetal1", west_edge - 0.04, array_bottom - 0.04, east - 0.6 + 0.04, array_top + 0.04)
    y_top = snap(array_bottom + 1.0)
    drawing.rect("TopMetal1", BLOCK_WEST - 0.5, y_top - 0.82, west_edge, y_top + 0.82)
    drawing.enrol(top_net, y_top, BLOCK_WEST - 0.5, west_edge, "TopMetal1")
    for net, y_strap in straps.items():
        drawing.rail(net, y_strap, BLOCK_WEST, ends[net], "Metal5", 0.5)
    return drawing.done(ytop, array_bottom - 1.0, east)


# Fingers of each block

def pair_rows(sizes):
    count = sizes["pair"]["fingers"]
    in_side = ("pair", "IN", "x0", "tail")
    vcm_side = ("pair", "VCM", "x1", "tail")
    dummy = ("pair", "tail", "tail", "tail", "dummy")
    upper, lower = [dummy], [dummy]
    for k in range(count):
        first = k % 4 in (0, 3)
        upper.append(in_side if first else vcm_side)
        lower.append(vcm_side if first else in_side)
    return [upper + [dummy], lower + [dummy]]


def by_oxide(sizes, specs):
    thin = [s for s in specs if not is_thick(sizes[s[0]]["model"])]
    thick = [s for s in specs if is_thick(sizes[s[0]]["model"])]
    return [group for group in (thin, thick) if group]


def row_width(drawing, sizes, specs):
    return sum(fet(drawing, sizes[s[0]], s[0])["activ"].x2 + FINGER_GAP for s in specs)


def folded(drawing, sizes, specs):
    """Split one list of fingers over two rows when a single row would be too wide."""
    if row_width(drawing, sizes, specs) < 45.0 or len(specs) < 2:
        return [specs]
    half = (len(specs) + 1) // 2
    return [specs[:half], specs[half:]]


# Trunks
#
# Nets that reach more than one rail get a vertical Metal3 trunk. Most run west
# of the blocks, with IN on the track next to them. The reset clocks and the
# trim controls run east, so that RST and RSTB never cross the summing node.

def trunks(drawing, ports, east_nets):
    west_order = ["IN", "VCM", "FB", "mid", "tail", "x1", "x0", "z", "fg", "OUT", "IBIAS", "VDD", "VSS"]
    by_net = {}
    for entry in drawing.rails:
        by_net.setdefault(entry[0], []).append(entry)

    west, east = [], []
    for net in west_order + sorted(by_net):
        if net not in by_net or len(by_net[net]) < 2 or net in west or net in east:
            continue
        (east if net in east_nets else west).append(net)

    def span(net):
        ys = [entry[1] for entry in by_net[net]]
        return min(ys) - 1.5, max(ys) + 1.5

    def overlap(a, b):
        return a[0] < b[1] and a[1] > b[0]

    trunk_x = {}
    tracks = []
    for net in west:
        extent = span(net)
        track = next((k for k, spans in enumerate(tracks) if not any(overlap(extent, s) for s in spans)), None)
        if track is None:
            track = len(tracks)
            tracks.append([])
        tracks[track].append(extent)
        trunk_x[net] = BLOCK_WEST - 2.5 - track * TRUNK_PITCH

    groups = []
    for net in east:
        extent = span(net)
        members = [net]
        kept = []
        for low, high, nets in groups:
            if overlap(extent, (low, high)):
                extent = (min(extent[0], low), max(extent[1], high))
                members = nets + members
            else:
                kept.append((low, high, nets))
        groups = kept + [(extent[0], extent[1], members)]
    for low, high, nets in groups:
        edge = max([BLOCK_WEST] + [xeast for ytop, ybottom, xeast in drawing.extents
                                   if ybottom <= high and ytop >= low])
        for track, net in enumerate(nets):
            trunk_x[net] = edge + 1.5 + track * TRUNK_PITCH

    for net, x in trunk_x.items():
        ys = []
        for _, y, x1, x2, layer in by_net[net]:
            ys.append(y)
            if layer == "TopMetal1":
                drawing.rect("TopMetal1", x - 0.82, y - 0.82, x1 + 0.5, y + 0.82)
                drawing.via_tm1_to_m3(x, y)
            elif layer == "Metal5":
                drawing.rect("Metal5", x - 0.5, y - 0.5, x1 + 0.5, y + 0.5)
                drawing.via_m5_to_m3(x, y)
            elif net in east_nets:
                drawing.rect("Metal2", x2 - 0.2, y - 0.15, x + 0.2, y + 0.15)
                drawing.via2(x, y)
            else:
                drawing.rect("Metal2", x - 0.2, y - 0.15, x1 + 0.2, y + 0.15)
                drawing.via2(x, y)
        drawing.rect("Metal3", x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)

    # port labels, on the trunk or else on the one rail
    for net in ports:
        if net not in by_net:
            raise Refused(f"port {net} has no wire")
        if net in trunk_x:
            ys = [entry[1] for entry in by_net[net]]
            drawing.label(net, "Metal3", trunk_x[net], snap((min(ys) + max(ys)) / 2))
        else:
            _, y, x1, x2, layer = by_net[net][0]
            if layer != "Metal2":
                raise Refused(f"port {net} is on {layer} alone")
            drawing.label(net, "Metal2", x2 - 0.3 if net in east_nets else x1 + 0.3, y)


def draw(sizes, kdb):
    drawing = Drawing(kdb)
    bits = list(range(sizes["trim"]["bits"] - 1, -1, -1))

    # trim switches, an inverter and two transmission gates a bit
    trim_p, trim_n = [], []
    for bit in bits:
        code = f"TRIM[{bit}]"
        for spec in (("trim_p", code, f"trimb{bit}", "VDD"), ("trim_p", f"trimb{bit}", "FB", f"plate{bit}"),
                     ("trim_p", code, f"plate{bit}", "VCM")):
            trim_p += [spec] * sizes["trim_p"]["fingers"]
        for spec in (("trim_n", code, f"trimb{bit}", "VSS"), ("trim_n", code, "FB", f"plate{bit}"),
                     ("trim_n", f"trimb{bit}", f"plate{bit}", "VCM")):
            trim_n += [spec] * sizes["trim_n"]["fingers"]
    y = 0.0
    y = mos_block(drawing, sizes, y, folded(drawing, sizes, trim_p), "nwell", ("n", "VDD")) - BLOCK_GAP
    y = mos_block(drawing, sizes, y, folded(drawing, sizes, trim_n), "plain", ("p", "VSS")) - BLOCK_GAP

    # C_F and its trim units under one IN sheet
    feedback = [("cf", sizes["cf"]["units"], "FB")] + [("trim", 2 ** bit, f"plate{bit}") for bit in bits]
    y = cap_block(drawing, sizes, y, "IN", feedback) - BLOCK_GAP

    # reset T-switch, with S1 from [switch_in] where the sizes give one
    s1 = "switch_in" if "switch_in" in sizes else "switch"
    s1_fingers = [(s1, "RST", "IN", "mid")] * sizes[s1]["fingers"]
    s2_s3 = [("switch", "RST", "FB", "mid")] * sizes["switch"]["fingers"] \
        + [("switch", "RSTB", "mid", "VCM")] * sizes["switch"]["fingers"]
    s2_p = [("switch_p", "RSTB", "FB", "mid")] * sizes["switch_p"]["fingers"]
    for group in by_oxide(sizes, s1_fingers + s2_s3):
        y = mos_block(drawing, sizes, y, folded(drawing, sizes, group), "plain", ("p", "VSS")) - BLOCK_GAP
    y = mos_block(drawing, sizes, y, folded(drawing, sizes, s2_p), "nwell", ("n", "VDD")) - BLOCK_GAP

    y = mos_block(drawing, sizes, y, pair_rows(sizes), "ring", None, "tail") - BLOCK_GAP
    pmos = [("tail", "IBIAS", "tail", "VDD")] * sizes["tail"]["fingers"] \
        + [("bias", "IBIAS", "IBIAS", "VDD")] * sizes["bias"]["fingers"] \
        + [("load2", "fg", "OUT", "VDD")] * sizes["load2"]["fingers"]
    for group in by_oxide(sizes, pmos):
        y = mos_block(drawing, sizes, y, folded(drawing, sizes, group), "nwell", ("n", "VDD")) - BLOCK_GAP
    nmos = [("mirror", "x0", "x0", "VSS")] * sizes["mirror"]["fingers"] \
        + [("mirror", "x0", "x1", "VSS")] * sizes["mirror"]["fingers"] \
        + [("stage2", "x1", "OUT", "VSS")] * sizes["stage2"]["fingers"]
    for group in by_oxide(sizes, nmos):
        y = mos_block(drawing, sizes, y, folded(drawing, sizes, group), "plain", ("p", "VSS")) - BLOCK_GAP
    y = resistor_block(drawing, sizes, y, "rz", "x1", "z") - BLOCK_GAP
    y = cap_block(drawing, sizes, y, "z", [("cc", sizes["cc"]["units"], "OUT")]) - BLOCK_GAP

    # class-AB coupling: rb from IBIAS to mp7's gate fg, and cb from fg to x1
    y = resistor_block(drawing, sizes, y, "rb", "IBIAS", "fg") - BLOCK_GAP
    cap_block(drawing, sizes, y, "fg", [("cb", sizes["cb"]["units"], "x1")])

    ports = ["VDD", "VSS", "IN", "VCM", "OUT", "FB", "RST", "RSTB", "IBIAS"] + [f"TRIM[{bit}]" for bit in bits]
    east_nets = {"RST", "RSTB"} | {f"TRIM[{bit}]" for bit in bits} | {f"trimb{bit}" for bit in bits}
    trunks(drawing, ports, east_nets)
    return drawing


def load_kit():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    python = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not python.is_dir():
        raise Refused(f"no ihp-sg13g2 PCells under {python}")
    sys.path[:0] = [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
    import klayout.db as kdb
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
    return kdb


def main():
    parser = argparse.ArgumentParser(description="Draw the SG13G2 headstage from its sizes.")
    parser.add_argument("sizes", help="sizes.toml")
    parser.add_argument("out", help="folder for headstage.gds")
    parser.add_argument("--roles", default=str(ROOT / "designs" / "headstage" / "roles.json"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / "headstage.gds"
    target.unlink(missing_ok=True)
    try:
        try:
            plan = sizing.load_roles(arguments.roles)
            sizes = sizing.read(arguments.sizes)
        except sizing.SizesError as error:
            raise Refused(str(error))
        try:
            check_sizes(sizes, plan, arguments.sizes)
        except (sizing.SizesError, kits.KitError) as error:
            raise Refused(str(error))
        # the PCell loader writes scratch files to TMPDIR
        os.environ["TMPDIR"] = str(out)
        kdb = load_kit()
        drawing = draw(sizes, kdb)
    except Refused as error:
        print(error, file=sys.stderr)
        return 1
    # PCell variants made while sizing rows but never placed
    for cell in drawing.layout.top_cells():
        if cell.cell_index() != drawing.top.cell_index():
            drawing.layout.prune_cell(cell.cell_index(), -1)
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    drawing.layout.write(str(target), options)
    box = drawing.top.dbbox()
    print(f"headstage: {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
