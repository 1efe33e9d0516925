"""Drawn hold side layout plot."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["hold_pair", "cross_comp", "hold_ota", "fault_comp", "crossing_kick"]


def main():
    layout_dir = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
    cells = sys.argv[3:] or CELLS
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # gather the cells side by side in one layout
    merged = db.Layout()
    merged.dbu = 0.001
    top = merged.create_cell("hold_core")
    x = 0.0
    for name in cells:
        print(f"plot: reading {name}")
        part = db.Layout()
        part.read(os.path.join(layout_dir, f"{name}.gds"))
        source = part.cell(name)
        target = merged.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + 20.0

    # draw with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(merged, False)
    view.active_cellview().cell = top
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # size the image to the layout's aspect ratio
    box = top.dbbox()
    width = 1600
    height = int(width * box.height() / box.width()) + 40
    view.save_image(out, width, height)
    print(f"plot: wrote {out} ({os.path.getsize(out)} bytes)")


if __name__ == "__main__":
    main()
