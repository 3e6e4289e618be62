# Writes doc/CELL.png for each drawn block and for the whole macro, from build/layout.

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["notis_bgr", "notis_opamp", "notis_ladder", "notis_comp", "notis_startup", "notis"]
LONG_SIDE = 1600

# Drawn bottom first: GDS layer, fill colour, dither pattern (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ("64/20", 0xC8B560, 1),  # nwell
    ("65/44", 0x9BCF5A, 0),  # tap
    ("65/20", 0x2E9E3E, 0),  # diff
    ("82/44", 0xC9B400, 1),  # pnp
    ("66/13", 0xF0B070, 0),  # poly resistor
    ("66/20", 0xD93B2B, 0),  # poly
    ("68/20", 0x3A72C4, 5),  # met1
    ("69/20", 0xD0457A, 5),  # met2
    ("70/20", 0x3B9E74, 5),  # met3
    ("89/44", 0xD98C00, 1),  # capm
    ("71/20", 0x8C4A9E, 5),  # met4
    ("72/20", 0x5A5A5A, 5),  # met5
]


def darker(color):
    red, green, blue = (color >> 16) & 255, (color >> 8) & 255, color & 255
    return (red * 6 // 10) << 16 | (green * 6 // 10) << 8 | blue * 6 // 10


def write_png(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)

    # Frames darker than fills, so that neighbouring units stay apart
    view.clear_layers()
    for source, color, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.fill_color = color
        node.frame_color = darker(color)
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    scale = LONG_SIDE / max(box.width(), box.height())
    width = round(box.width() * scale)
    height = round(box.height() * scale)
    view.save_image_with_options(str(png), width, height, 0, 1, 0.0, db.DBox(), False)


def main():
    root = Path(__file__).resolve().parent.parent
    for cell in CELLS:
        gds = root / "build" / "layout" / f"{cell}.gds"
        if not gds.exists():
            sys.exit(f"{gds} is missing: run make layout first")
        write_png(gds, root / "doc" / f"{cell}.png")


if __name__ == "__main__":
    main()
