"""Synthetic SG13G2 guarded input pairs for the guard ring check, written as OUTDIR/<case>.gds."""

import os
import sys

import klayout.db as kdb

from pair import RING, ROLES, box, ring_contacts, ring_sides, square

CONT = 0.16
VIA = 0.19

CASES = {
    "clean": {},
    "activ_gap": {"ring_gap": "Activ"},
    "metal1_gap": {"ring_gap": "Metal1"},
    "no_ring_cont": {"ring_cont": False},
    "cont_gap_over": {"cont_gap": 2.1},
    "cont_gap_under": {"cont_gap": 1.9},
    "centroid_over": {"shift": 0.11},
    "centroid_under": {"shift": 0.09},
    "ring_under_psd": {"ring_psd": True},
    "no_in_label": {"labels": ("VCM",)},
    "in_pin_text_only": {"in_text": (10, 2)},
    "no_activ": {"activ": False},
}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1_label": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3_label": (30, 25), "NWell": (31, 0), "pSD": (14, 0),
    "ThickGateOx": (44, 0),
}


def build(path, ring_gap=None, ring_cont=True, cont_gap=None, shift=0.0, ring_psd=False,
          labels=("IN", "VCM"), in_text=(10, 25), activ=True):
    layout = kdb.Layout()
    layout.dbu = 0.001
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
    in_layer = layout.layer(*in_text)

    top = layout.create_cell("PAIR")
    fingers = layout.create_cell("FINGERS")
    top.insert(kdb.CellInstArray(fingers.cell_index(), kdb.Trans()))

    def draw(cell, name, shape):
        if name == "Activ" and not activ:
            return
        cell.shapes(layer[name]).insert(shape)

    # sg13_hv_pmos fingers in their own cell
    draw(fingers, "Activ", box(0, 0, 13, 5))
    draw(fingers, "pSD", box(-0.2, -0.2, 13.2, 5.2))
    draw(fingers, "ThickGateOx", box(-0.5, -2.3, 13.5, 7.3))
    for index, role in enumerate(ROLES):
        x = 1 + 2 * index + (shift if role == "IN" else 0.0)
        draw(fingers, "GatPoly", box(x, -1.8, x + 1, 6.8))
        if role == "dummy":
            continue
        y = 6.4 if role == "IN" else -1.4
        centre = x + 0.5
        draw(fingers, "Cont", square(centre, y, CONT))
        draw(fingers, "Metal1", box(x + 0.1, y - 0.4, x + 0.9, y + 0.4))
        draw(fingers, "Via1", square(centre, y, VIA))

    # dummies tied to the Metal1 ring, with a stray IN label that only the subcell sees
    for x, reach in ((1, RING[0]), (11, RING[2])):
        draw(fingers, "Cont", square(x + 0.5, -1.4, CONT))
        draw(fingers, "Metal1", box(min(x + 0.1, reach), -1.8, max(x + 0.9, reach), -1.0))
    fingers.shapes(layer["Metal1_label"]).insert(kdb.Text("IN", kdb.Trans(1500, -1400)))

    # gate buses out through the ring
    draw(top, "Metal2", box(-8, 6.2, 10.5, 6.6))
    draw(top, "Metal2", box(5, -1.6, 21, -1.2))
    draw(top, "Via2", square(20.5, -1.4, VIA))
    draw(top, "Metal3", box(20, -1.9, 21, -0.9))
    if "IN" in labels:
        top.shapes(in_layer).insert(kdb.Text("IN", kdb.Trans(-7500, 6400)))
    if "VCM" in labels:
        top.shapes(layer["Metal3_label"]).insert(kdb.Text("VCM", kdb.Trans(20500, -1400)))

    # n-tap guard ring, with Metal1 source straps that split its hole
    draw(top, "NWell", box(-5, -6, 18, 11))
    for name in ("Activ", "Metal1"):
        for side in ring_sides(ring_gap, name):
            draw(top, name, side)
    if ring_psd:
        draw(top, "pSD", box(RING[2] - 0.5, RING[1] - 0.5, RING[2] + 0.5, RING[3] + 0.5))
    for x in (4.5, 8.5):
        draw(top, "Metal1", box(x - 0.3, RING[1], x + 0.3, RING[3]))
    if ring_cont:
        for x, y in ring_contacts(cont_gap, CONT):
            draw(top, "Cont", square(x, y, CONT))

    layout.write(path)


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, options in CASES.items():
        build(os.path.join(folder, f"{name}.gds"), **options)


if __name__ == "__main__":
    main()
