"""Generates doc/core_layout.png, a picture of the drawn core leaves side by side.

Run with a Python that has the klayout module, for example:
    $PYTHON_EXE layout/picture.py build/layout doc/core_layout.png
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LEAVES = ["rf_pair", "bias_ota", "injector_caps", "envelope_detector"]
GAP_UM = 6.0
WIDTH_PX, HEIGHT_PX = 1400, 560

# implants, markers and fill masks only clutter a small picture
HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44), (81, 4), (235, 4), (86, 20), (66, 13), (64, 59), (122, 16)}


def main(source, target):
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for name in LEAVES:
        part = db.Layout()
        part.read(str(Path(source) / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.center().y)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    main(*sys.argv[1:3])
