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


def main() -> int:
    if len(sys.argv) != 2:
        print("usage: plot_layout.py CELL", file=sys.stderr)
        return 2
    cell = sys.argv[1]
    root = Path(__file__).resolve().parent.parent
    gds = root / "build" / "layout" / f"{cell}.gds"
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
    for layer, datatype in LABEL_LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)

    box = top.dbbox().enlarged(3.0, 3.0)
    scale = LONG_SIDE_PX / max(box.width(), box.height())
    width = max(int(box.width() * scale), 64)
    height = max(int(box.height() * scale), 64)
    view.save_image_with_options(str(png), width, height, 1, 1, 0, box, False)
    print(f"wrote {png.relative_to(root)} ({width} x {height} px, {png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
