"""Picture of a GDS layout"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build/gds/tsense_ref.gds"
PNG = ROOT / "doc/pictures/tsense_ref_layout.png"

# Layers shown, with their colours, in drawing order
SHOWN = [
    ("nwell", "64/20", "#b0b0b0", 0),
    ("diff", "65/20", "#2e9e3e", 0),
    ("tap", "65/44", "#8c6d1f", 0),
    ("poly", "66/20", "#d03030", 0),
    ("li", "67/20", "#8050c0", 0),
    ("met1", "68/20", "#3070e0", 1),
    ("met2", "69/20", "#e08a20", 1),
    ("via1", "68/44", "#202020", 0),
    ("met3", "70/20", "#20b0b0", 1),
    ("capm", "89/44", "#c040a0", 1),
    ("met4", "71/20", "#606060", 1),
]


def main(gds=GDS, png=PNG, width=1000):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        print(f"draw_layout: {gds} is missing, run make layout first", file=sys.stderr)
        return 1
    print(f"draw_layout: reading {gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)

    # Replace the default layer list with a few layers, half transparent
    view.clear_layers()
    for name, source, colour, pattern in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = source + "@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's aspect ratio in the picture
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"draw_layout: wrote {png} ({width} x {height} pixels, {os.path.getsize(png) // 1024} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3], *map(int, sys.argv[3:4])))
