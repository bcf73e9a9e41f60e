"""Floorplan picture of a layout's top cell for the datasheets, run with KLayout's Python."""

import argparse
import math
import os
import sys

import klayout.db as kdb
import klayout.lay as klay

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "checks"))
from layout_file import LayoutError, read_top  # noqa: E402

MIN_WIDTH = 200
MAX_WIDTH = 4000
SIZE_WARNING = 300_000
BACKGROUND = 0xFFFFFF
CHARACTER_WIDTH = 7.5  # pixels per character of KLayout's default font at scale 1

# Layers drawn on the floorplan, in drawing order from the bottom up, with the colour (RGB) and
# KLayout dither pattern used when the kit's own layer properties file is missing. Every other
# layer (implants, markers, labels, cuts) stays hidden.
KITS = {
    "sky130A": {
        "properties": "sky130A/libs.tech/klayout/tech/sky130A.lyp",
        "layers": [
            ("dnwell", 64, 18, 0x8A8A8A, 1),
            ("nwell", 64, 20, 0x6D8CC4, 9),
            ("pwell", 64, 44, 0xC49C6D, 9),
            ("diff", 65, 20, 0x2DA44E, 2),
            ("tap", 65, 44, 0x1B7A36, 2),
            ("poly", 66, 20, 0xD1242F, 4),
            ("diff.res", 65, 13, 0xE36209, 1),
            ("poly.res", 66, 13, 0xE36209, 1),
            ("li1", 67, 20, 0x8250DF, 5),
            ("met1", 68, 20, 0x0969DA, 8),
            ("met2", 69, 20, 0xBF3989, 4),
            ("met3", 70, 20, 0x1A7F37, 8),
            ("capm", 89, 44, 0x9A6700, 3),
            ("met4", 71, 20, 0x6E7781, 4),
            ("capm2", 97, 44, 0x9A6700, 3),
            ("met5", 72, 20, 0x57606A, 8),
        ],
    },
    "ihp-sg13g2": {
        "properties": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
        "layers": [
            ("nBuLay", 32, 0, 0x8A8A8A, 1),
            ("NWell", 31, 0, 0x6D8CC4, 9),
            ("PWell", 46, 0, 0xC49C6D, 9),
            ("Activ", 1, 0, 0x2DA44E, 2),
            ("GatPoly", 5, 0, 0xD1242F, 4),
            ("PolyRes", 128, 0, 0xE36209, 1),
            ("RES", 24, 0, 0xE36209, 1),
            ("Metal1", 8, 0, 0x0969DA, 8),
            ("Metal2", 10, 0, 0xBF3989, 4),
            ("Metal3", 30, 0, 0x1A7F37, 8),
            ("MIM", 36, 0, 0x9A6700, 3),
            ("Metal4", 50, 0, 0x6E7781, 4),
            ("Metal5", 67, 0, 0x57606A, 8),
            ("TopMetal1", 126, 0, 0x8250DF, 5),
            ("TopMetal2", 134, 0, 0x24292F, 1),
        ],
    },
}


class CannotDraw(LayoutError):
    pass


def warn(message):
    print(f"floorplan: WARNING {message}", file=sys.stderr)


# reading

def has_drawing(layout, cell, layers):
    for _, layer, datatype, _, _ in layers:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if not shapes.shape().is_text():
                return True
            shapes.next()
    return False


# layer properties

def properties_file(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        warn("PDK_ROOT is not set, drawing with the fixed colours")
        return None
    path = os.path.join(root, KITS[kit]["properties"])
    if not os.path.isfile(path):
        warn(f"no layer properties at {path}, drawing with the fixed colours")
        return None
    return path


def fixed_properties(name, layer, datatype, colour, pattern):
    properties = klay.LayerPropertiesNode()
    properties.name = f"{name} {layer}/{datatype}"
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    return properties


def set_layers(view, kit):
    layers = KITS[kit]["layers"]
    wanted = {(layer, datatype) for _, layer, datatype, _, _ in layers}
    path = properties_file(kit)
    if path is None:
        view.clear_layers()
    else:
        try:
            view.load_layer_props(path)
        except RuntimeError as error:
            raise CannotDraw(f"cannot load the layer properties {path}: {error}")

    shown = set()
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current()
        source = (properties.source_layer, properties.source_datatype)
        properties.visible = source in wanted and source not in shown
        if properties.visible:
            shown.add(source)
        entry.next()

    for name, layer, datatype, colour, pattern in layers:
        if (layer, datatype) not in shown:
            if path is not None:
                warn(f"{name} {layer}/{datatype} is not in {path}, drawn with a fixed colour")
            properties = fixed_properties(name, layer, datatype, colour, pattern)
            view.insert_layer(view.end_layers(), properties)


# picture geometry

def scale_bar_length(span):
    # largest 1, 2 or 5 times a power of ten that fits a fifth of the span
    target = span / 5
    decade = 10 ** math.floor(math.log10(target))
    for step in (5, 2, 1):
        if step * decade <= target:
            return step * decade
    return decade


def length_text(value):
    return f"{value:g} um"


def frame(box):
    note = klay.Annotation()
    note.p1 = box.p1
    note.p2 = box.p2
    note.style = klay.Annotation.StyleLine
    note.outline = klay.Annotation.OutlineBox
    note.fmt = ""
    note.fmt_x = ""
    note.fmt_y = ""
    return note


def caption(box, text):
    # The caption hangs off a line drawn over the frame's top edge, because a zero-length line
    # would leave a stray dot. It is centred so that a narrow cell does not clip it.
    note = klay.Annotation()
    note.p1 = kdb.DPoint(box.left, box.top)
    note.p2 = kdb.DPoint(box.right, box.top)
    note.style = klay.Annotation.StyleLine
    note.outline = klay.Annotation.OutlineDiag
    note.fmt = text
    note.main_position = klay.Annotation.PositionCenter
    note.main_xalign = klay.Annotation.AlignCenter
    note.main_yalign = klay.Annotation.AlignBottom
    return note


def scale_bar(left, y, length):
    note = klay.Annotation()
    note.p1 = kdb.DPoint(left, y)
    note.p2 = kdb.DPoint(left + length, y)
    note.style = klay.Annotation.StyleRuler
    note.outline = klay.Annotation.OutlineDiag
    note.fmt = length_text(length)
    note.main_position = klay.Annotation.PositionCenter
    note.main_xalign = klay.Annotation.AlignCenter
    note.main_yalign = klay.Annotation.AlignTop
    return note


def distinct_colours(pixels, width, left, right, first_row, last_row):
    # to_bytes gives two 32-bit words (width, height), then the rows from the top as ARGB words
    words = memoryview(pixels)[8:].cast("I")
    colours = set()
    for row in range(first_row, last_row):
        colours.update(words[row * width + left:row * width + right])
        if len(colours) > 1:
            break
    return colours


# drawing

def draw(arguments):
    if not MIN_WIDTH <= arguments.width <= MAX_WIDTH:
        raise CannotDraw(f"--width must be {MIN_WIDTH} to {MAX_WIDTH} pixels, "
                         f"not {arguments.width}")

    layout, cell = read_top(arguments.layout, arguments.cell)
    layers = KITS[arguments.kit]["layers"]
    if not has_drawing(layout, cell, layers):
        raise CannotDraw(f"cell {cell.name} has no shapes on the {arguments.kit} floorplan layers")
    bounds = cell.dbbox()
    cell_width, cell_height = bounds.width(), bounds.height()
    if cell_width <= 0 or cell_height <= 0:
        raise CannotDraw(f"cell {cell.name} has no area ({cell_width:g} x {cell_height:g} um)")

    # Tall cells are drawn on their side so that the picture fills a page-wide figure. The
    # wrapper cell lives only in this in-memory copy of the layout.
    turned = cell_height > cell_width and not arguments.upright
    shown_cell = cell
    if turned:
        shown_cell = layout.create_cell(f"{cell.name}_turned")
        shown_cell.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DTrans.R90)))
    box = shown_cell.dbbox()

    view = klay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = shown_cell
    settings = {
        "background-color": f"#{BACKGROUND:06x}",
        "grid-visible": "false",
        "grid-show-ruler": "false",
        "text-visible": "false",
        "ruler-color": "#000000",
        "ruler-halo": "false",
    }
    for name, value in settings.items():
        view.set_config(name, value)
    set_layers(view, arguments.kit)
    view.max_hier()

    # Fonts and lines grow with the width, so the text stays readable when the figure is shrunk
    # to the page.
    width = arguments.width
    font_scale = max(1.0, width / 600)
    top_strip = round(24 * font_scale)
    bottom_strip = round(36 * font_scale)
    side = round(12 * font_scale)
    scale = (width - 2 * side) / box.width()

    # The picture is never taller than it is wide, so an upright tall cell gets white space on
    # its sides.
    tallest = width - top_strip - bottom_strip
    if box.height() * scale > tallest:
        scale = tallest / box.height()
    height = round(box.height() * scale) + top_strip + bottom_strip
    window_left = box.center().x - width / scale / 2
    window_top = box.top + top_strip / scale
    window = kdb.DBox(window_left, window_top - height / scale, window_left + width / scale, window_top)

    # cell frame and caption above, scale bar below
    size = f"{cell_width:.2f} x {cell_height:.2f} um"
    title = size
    if turned:
        title += "  (turned 90 deg)"
    if len(cell.name) + len(title) + 2 <= (width - 2 * side) / (CHARACTER_WIDTH * font_scale):
        title = f"{cell.name}  {title}"
    view.insert_annotation(frame(box))
    view.insert_annotation(caption(box, title))
    view.insert_annotation(scale_bar(box.left, box.bottom - bottom_strip * 0.3 / scale,
                                     scale_bar_length(window.width())))

    pixels = view.get_pixels_with_options(width, height, 0, 1, 1 / font_scale, window)
    if pixels.width() != width or pixels.height() != height:
        raise CannotDraw(f"KLayout drew {pixels.width()} x {pixels.height()} pixels, "
                         f"not {width} x {height}")

    # The annotations always leave some ink, so only the inside of the cell frame is checked for
    # a blank picture.
    inset = math.ceil(2 * font_scale)
    left = math.floor((box.left - window.left) * scale) + inset
    right = math.ceil((box.right - window.left) * scale) - inset
    first_row = math.floor((window.top - box.top) * scale) + inset
    last_row = math.ceil((window.top - box.bottom) * scale) - inset
    if len(distinct_colours(pixels.to_bytes(), width, left, right, first_row, last_row)) < 2:
        raise CannotDraw(f"the picture of {cell.name} came out blank")

    data = pixels.to_png_data()
    write(arguments.picture, data)
    if len(data) > SIZE_WARNING:
        warn(f"{arguments.picture} is {len(data) // 1000} kB, try a smaller --width")
    print(f"floorplan: {arguments.picture} {width} x {height} px, {len(data) // 1000} kB, "
          f"{cell.name} {size}")
    return 0


def write(path, data):
    try:
        stream = open(path, "wb")
    except OSError as error:
        raise CannotDraw(f"cannot write {path}: {error}")
    try:
        with stream:
            stream.write(data)
    except OSError as error:
        # Remove the truncated picture so that it is never taken for a finished one, but only
        # a regular file, never a device such as /dev/full.
        if os.path.isfile(path):
            os.remove(path)
        raise CannotDraw(f"cannot write {path}: {error}")


def main():
    parser = argparse.ArgumentParser(description="Draw a layout's top cell as a small PNG.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("picture", help="PNG file to write")
    parser.add_argument("--kit", required=True, choices=sorted(KITS), help="PDK of the layout")
    parser.add_argument("--width", type=int, default=1200,
                        help="picture width in pixels (default 1200)")
    parser.add_argument("--cell", help="top cell, when the file has several")
    parser.add_argument("--upright", action="store_true", help="never turn a tall cell on its side")
    arguments = parser.parse_args()
    try:
        return draw(arguments)
    except LayoutError as error:
        print(f"floorplan: ERROR {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"floorplan: ERROR internal: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
