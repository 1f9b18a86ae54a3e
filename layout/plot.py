# ---------------------------------------------------------------------------
# plot.py  picture of the drawn OTA and CMFB
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, colour, fill pattern (index into KLayout's dither patterns)
STYLE = [
    ((64, 20), 0x8080ff, 9), ((65, 20), 0x00cc66, 5), ((65, 44), 0x66ffcc, 5),
    ((93, 44), 0xffff99, 1), ((94, 20), 0xffcc99, 1), ((125, 44), 0xcc99ff, 1),
    ((66, 20), 0xff3333, 3), ((66, 44), 0x000000, 0), ((67, 20), 0x33cccc, 2),
    ((68, 20), 0x3366ff, 4), ((68, 44), 0x000066, 0), ((69, 20), 0xcc33cc, 6),
    ((69, 44), 0x660066, 0), ((70, 20), 0x66cc00, 7), ((70, 44), 0x336600, 0),
    ((89, 44), 0xff9900, 8), ((71, 20), 0x996633, 10),
    ((68, 5), 0x000000, 1), ((69, 5), 0x000000, 1), ((70, 5), 0x000000, 1), ((71, 5), 0x000000, 1),
]
WIDTH = 1400


def main():
    build = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    output = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/core.png")

    # both cells side by side in one layout
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = layout.create_cell("core")
    x = 0.0
    for name in ("ota", "cmfb"):
        path = build / f"{name}.gds"
        if not path.exists():
            sys.exit(f"plot.py: {path} is missing, run make layout first")
        part = db.Layout()
        part.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        sheet.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-color", "#000000")
    index = view.show_layout(layout, True)
    view.clear_layers()
    for (number, datatype), colour, dither in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    bounds = sheet.dbbox()
    height = int(WIDTH * bounds.height() / bounds.width()) + 20
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), WIDTH, height)


if __name__ == "__main__":
    main()
