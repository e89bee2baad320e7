"""Render a built GDS to a small PNG with the kit's layer colours.

Run under $PYTHON_EXE: plot.py BLOCK.gds OUT.png
"""
import os
import sys

import klayout.lay as lay

WIDTH = 900
HIDDEN = {(63, 0), (189, 4), (51, 0), (52, 0), (26, 0), (128, 0)}  # text, boundary and marker layers


def main(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit(f"plot: no layout at {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                       "sg13g2.lyp"))
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box.enlarged(box.width() * 0.01), False)
    print(f"{png}: {WIDTH} x {height} px from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py BLOCK.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
