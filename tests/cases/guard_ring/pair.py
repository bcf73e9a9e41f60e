"""Synthetic guarded input pairs for the guard ring check, written as OUTDIR/<case>.gds."""

import os
import sys

import klayout.db as kdb

DBU = 0.001
CONTACT = 0.17
PITCH = 0.5

# ring centre line, width 0.5 um
RING = (-3.25, -4.25, 16.25, 9.25)
RING_WIDTH = 0.5

# fingers from left to right, dummies at each end
ROLES = ("dummy", "IN", "VCM", "VCM", "IN", "dummy")

CASES = {
    "clean": {},
    "tap_gap": {"ring_gap": "tap"},
    "met1_gap": {"ring_gap": "met1"},
    "no_ring_licon": {"ring_licon": False},
    "licon_gap_over": {"licon_gap": 2.1},
    "mcon_gap_over": {"mcon_gap": 2.1},
    "contact_gap_under": {"licon_gap": 1.9, "mcon_gap": 1.9},
    "centroid_over": {"shift": 0.11},
    "centroid_under": {"shift": 0.09},
    "open_via": {"open_via": True},
    "no_in_label": {"labels": ("VCM",)},
    "two_tops": {"spare_top": True},
    "no_tap": {"tap": False},
}


def box(x1, y1, x2, y2):
    return kdb.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def square(x, y, size=CONTACT):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def ring_point(position):
    left, bottom, right, top = RING
    width, height = right - left, top - bottom
    position %= 2 * (width + height)
    if position < width:
        return left + position, bottom
    position -= width
    if position < height:
        return right, bottom + position
    position -= height
    if position < width:
        return right - position, top
    return left, top - (position - width)


def ring_contacts(gap, size=CONTACT):
    """Contact centres along the ring, with one stretch of exactly `gap` um on the right side."""
    left, bottom, right, top = RING
    length = 2 * (right - left + top - bottom)
    positions = [step * PITCH for step in range(round(length / PITCH))]
    if gap:
        start = (right - left) + (2.0 - bottom)
        clear = size / 2 + 0.3
        positions = [p for p in positions if not start - clear < p < start + gap + clear]
        positions += [start - size / 2, start + gap + size / 2]
    return [ring_point(position) for position in positions]


def ring_sides(gap_layer, layer_name):
    left, bottom, right, top = RING
    half = RING_WIDTH / 2
    sides = [
        box(left - half, bottom - half, right + half, bottom + half),
        box(left - half, top - half, right + half, top + half),
        box(left - half, bottom - half, left + half, top + half),
    ]
    if gap_layer == layer_name:
        sides += [box(right - half, bottom - half, right + half, 2.0),
                  box(right - half, 3.0, right + half, top + half)]
    else:
        sides.append(box(right - half, bottom - half, right + half, top + half))
    return sides


def build(path, ring_gap=None, ring_licon=True, licon_gap=None, mcon_gap=None, shift=0.0,
          open_via=False, labels=("IN", "VCM"), spare_top=False, tap=True):
    layout = kdb.Layout()
    layout.dbu = DBU
    layer = {name: layout.layer(*number) for name, number in {
        "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
        "licon": (66, 44), "li1": (67, 20), "li1_label": (67, 5), "mcon": (67, 44),
        "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "met2_pin": (69, 16),
        "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5),
    }.items()}

    top = layout.create_cell("PAIR")
    fingers = layout.create_cell("FINGERS")
    top.insert(kdb.CellInstArray(fingers.cell_index(), kdb.Trans()))

    def draw(cell, name, shape):
        cell.shapes(layer[name]).insert(shape)

    # fingers in their own cell
    draw(fingers, "diff", box(0, 0, 13, 5))
    for index, role in enumerate(ROLES):
        x = 1 + 2 * index + (shift if role == "IN" else 0.0)
        draw(fingers, "poly", box(x, -1.8, x + 1, 6.8))
        if role == "dummy":
            continue
        y = 6.4 if role == "IN" else -1.4
        centre = x + 0.5
        draw(fingers, "licon", square(centre, y))
        draw(fingers, "li1", box(x + 0.1, y - 0.4, x + 0.9, y + 0.4))
        draw(fingers, "mcon", square(centre, y))
        draw(fingers, "met1", box(x + 0.1, y - 0.4, x + 0.9, y + 0.4))
        if not (open_via and index == 4):
            draw(fingers, "via", square(centre, y, 0.15))

    # dummies tied to the li1 ring, with a stray IN label that only the subcell sees
    for x, reach in ((1, RING[0]), (11, RING[2])):
        draw(fingers, "licon", square(x + 0.5, -1.4))
        draw(fingers, "li1", box(min(x + 0.1, reach), -1.8, max(x + 0.9, reach), -1.0))
    fingers.shapes(layer["li1_label"]).insert(kdb.Text("IN", kdb.Trans(1500, -1400)))

    # gate buses out through the ring
    draw(top, "met2", box(-8, 6.2, 10.5, 6.6))
    draw(top, "met2", box(5, -1.6, 21, -1.2))
    draw(top, "via2", square(20.5, -1.4, 0.2))
    draw(top, "met3", box(20, -1.9, 21, -0.9))
    if "IN" in labels:
        top.shapes(layer["met2_pin"]).insert(kdb.Text("IN", kdb.Trans(-7500, 6400)))
    if "VCM" in labels:
        top.shapes(layer["met3_label"]).insert(kdb.Text("VCM", kdb.Trans(20500, -1400)))

    # guard ring, with met1 source straps that split its hole
    draw(top, "nwell", box(-5, -6, 18, 11))
    for name in ("tap", "li1", "met1"):
        if name == "tap" and not tap:
            continue
        for side in ring_sides(ring_gap, name):
            draw(top, name, side)
    for x in (4.5, 8.5):
        draw(top, "met1", box(x - 0.3, RING[1], x + 0.3, RING[3]))
    if ring_licon:
        for x, y in ring_contacts(licon_gap):
            draw(top, "licon", square(x, y))
    for x, y in ring_contacts(mcon_gap):
        draw(top, "mcon", square(x, y))

    if spare_top:
        spare = layout.create_cell("SPARE")
        draw(spare, "met1", box(30, 0, 31, 1))

    layout.write(path)


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, options in CASES.items():
        build(os.path.join(folder, f"{name}.gds"), **options)


if __name__ == "__main__":
    main()
