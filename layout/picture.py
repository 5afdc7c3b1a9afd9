"""Render a drawn block from build/layout/ as a PNG: picture.py BLOCK OUTPUT.png"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers only: no implants, labels or pins
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20),
         (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)}


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: picture.py BLOCK OUTPUT.png")
    block, output = argv[1], Path(argv[2])
    gds = Path("build/layout") / f"{block}.gds"
    if not gds.is_file():
        sys.exit(f"picture.py: {gds} is missing; run sh layout/build.sh {block} first")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"picture.py: no layer properties at {properties}")

    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(block):
        sys.exit(f"picture.py: {gds} has no cell {block}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.active_cellview().cell_name = block
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = layout.cell(block).dbbox()
    height = 900
    width = max(200, round(height * box.width() / box.height()))
    view.save_image(str(output), width, height)
    print(f"{output}: {width} x {height} pixels, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv)
