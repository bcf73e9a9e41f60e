"""Copies the built SG13G2 headstage with its pair_ring instance removed or with a gap cut across it."""

import argparse
import sys

import klayout.db as kdb

TOP = "headstage"
RING = "pair_ring"
CUT_LAYERS = ((1, 0), (8, 0))
GAP = 1.0


def ring_cell(layout):
    top = layout.cell(TOP)
    ring = layout.cell(RING)
    if top is None or ring is None:
        sys.exit(f"ring_edit: {TOP} or {RING} is not a cell of the layout")
    instances = [inst for inst in top.each_inst() if inst.cell_index == ring.cell_index()]
    if len(instances) != 1:
        sys.exit(f"ring_edit: {TOP} holds {len(instances)} instances of {RING}, expected one")
    return top, ring, instances[0]


def remove(layout):
    _, ring, instance = ring_cell(layout)
    instance.delete()

    # the orphaned cells would otherwise show up as more top cells
    layout.prune_cell(ring.cell_index(), -1)


def cut(layout):
    _, ring, _ = ring_cell(layout)
    ring.flatten(True)

    # a band from the ring's middle out past its right side, so only that side is crossed
    activ = layout.find_layer(*CUT_LAYERS[0])
    if activ is None or ring.shapes(activ).is_empty():
        sys.exit(f"ring_edit: {RING} has no Activ")
    outline = kdb.Region(ring.shapes(activ)).bbox()
    half = round(GAP / layout.dbu / 2)
    centre = outline.center()
    band = kdb.Region(kdb.Box(centre.x, centre.y - half, outline.right + 2 * half, centre.y + half))

    for number in CUT_LAYERS:
        index = layout.find_layer(*number)
        if index is None:
            sys.exit(f"ring_edit: no layer {number[0]}/{number[1]} in the layout")
        shapes = ring.shapes(index)
        kept = kdb.Region(shapes) - band
        shapes.clear()
        shapes.insert(kept)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("edit", choices=("removed", "gap"))
    arguments = parser.parse_args()

    layout = kdb.Layout()
    layout.read(arguments.source)
    if arguments.edit == "removed":
        remove(layout)
    else:
        cut(layout)
    layout.write(arguments.output)


if __name__ == "__main__":
    main()
