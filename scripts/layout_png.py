"""Render a GDS layout to a small PNG with KLayout's layout view.

    python scripts/layout_png.py IN.gds OUT.png [WIDTH]

Uses the kit's layer properties where $PDK_ROOT has them, and draws the
top cell flat, on a white background, WIDTH pixels wide (default 1200). Only
the top cell's labels are shown: the device generators' terminal letters would
hide the wiring.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main(source, target, width="1200"):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "3")
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                cell.shapes(index).clear(db.Shapes.STexts)
    view.show_layout(layout, True)
    props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if props.exists():
        view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = int(width)
    height = max(1, int(width * box.height() / box.width()))
    view.save_image_with_options(target, width, height, 0, 0, 0, db.DBox(), False)
    print(f"{target}: {width} x {height} pixels of {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:])
