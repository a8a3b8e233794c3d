import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer, datatype, name, fill colour, dither pattern (0 solid, 1 hollow, 5 and 9 hatched)
LAYERS = [
    (64, 20, "nwell", 0xc8c8c8, 1),
    (65, 20, "diff", 0x3fa34d, 0),
    (66, 20, "poly", 0xd43f3a, 0),
    (86, 20, "rpm", 0xe8a33d, 1),
    (66, 44, "licon", 0x202020, 0),
    (67, 20, "li1", 0x8e6cc4, 9),
    (67, 44, "mcon", 0x101010, 0),
    (68, 20, "met1", 0x2f7fd8, 5),
    (68, 44, "via1", 0x000000, 0),
    (69, 20, "met2", 0xd64fb8, 9),
    (69, 44, "via2", 0x000000, 0),
    (70, 20, "met3", 0x1fb5a8, 5),
    (89, 44, "capm", 0x7a5a2a, 1),
    (71, 20, "met4", 0x8a8a20, 9),
]
LABEL_LAYERS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]
LONG_SIDE_PX = 1400
# Each whole macro's GDS lies in build/gds. Its picture names only its pins, the labels of its
# own cell, drawn as letters this high (um) outside its edges; the blocks' labels would cover
# one another. PIN_LAYER holds the letters and is never written out.
MACROS = {"cocgain": 3.0, "cocgain_x4": 3.0, "cocgain_x9": 3.0}
PIN_LAYER = (255, 5)


def pin_labels(layout, top, size):
    """Writes the top cell's labels as polygons on PIN_LAYER, in letters size um high. A label
    on the macro's edge is written outwards from it, upwards on the south and north edges."""
    box = top.bbox()
    edge = 0.02 * max(box.width(), box.height())
    labels = [shape.text for index in layout.layer_indexes()
              for shape in top.shapes(index).each() if shape.is_text()]
    font = db.TextGenerator.default_generator()
    pins = layout.layer(*PIN_LAYER)
    for label in labels:
        glyphs = font.text(label.string, layout.dbu, size / font.dheight())
        extent = glyphs.bbox()
        x, y = label.x, label.y
        west, east = x - box.left < edge, box.right - x < edge
        south = not (west or east) and y - box.bottom < edge
        north = not (west or east) and box.top - y < edge
        # the label's anchor, in the glyphs' frame: the end of the line on the south and west
        # edges, its start elsewhere, half a letter off the edge
        dx = extent.right if (south or west) else extent.left
        dy = extent.center().y if (south or north or west or east) else extent.bottom
        gap = int(0.5 * size / layout.dbu) * (-1 if (south or west) else 1)
        move = db.ICplxTrans(1.0, 0.0, False, -dx + (gap if not (south or north) else 0), -dy)
        turn = db.ICplxTrans(1.0, 90.0 if (south or north) else 0.0, False,
                             x, y + (gap if (south or north) else 0))
        top.shapes(pins).insert(glyphs.transformed(turn * move))


def main() -> int:
    if len(sys.argv) != 2:
        print("usage: plot_layout.py CELL", file=sys.stderr)
        return 2
    cell = sys.argv[1]
    root = Path(__file__).resolve().parent.parent
    gds = root / "build" / ("gds" if cell in MACROS else "layout") / f"{cell}.gds"
    png = root / "doc" / f"{cell}_layout.png"
    if not gds.is_file():
        print(f"no layout at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.5")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        print(f"{gds} holds no cell {cell}", file=sys.stderr)
        return 1
    view.select_cell(top.cell_index(), index)
    view.max_hier()

    view.clear_layers()
    for layer, datatype, name, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    if cell in MACROS:
        pin_labels(layout, top, MACROS[cell])
    for layer, datatype in [PIN_LAYER] if cell in MACROS else LABEL_LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.frame_color = 0x000000
        props.fill_color = 0x000000
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)

    # room for the pin names written outwards from the macro's edges
    box = top.dbbox().enlarged(3.0 + 5.0 * MACROS.get(cell, 0.0), 3.0 + 5.0 * MACROS.get(cell, 0.0))
    scale = LONG_SIDE_PX / max(box.width(), box.height())
    width = max(int(box.width() * scale), 64)
    height = max(int(box.height() * scale), 64)
    view.save_image_with_options(str(png), width, height, 1, 1, 0, box, False)
    print(f"wrote {png.relative_to(root)} ({width} x {height} px, {png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
