"""Draws a layout's GDS to a PNG with the kit's KLayout layer colours.

Usage: layout_png.py LAYOUT.gds OUT.png [width_px]
"""
import os
import sys

import klayout.lay as lay

# wells, implants and markers only cloud the picture
HIDDEN = {(64, 20), (64, 16), (93, 44), (94, 20), (95, 20), (81, 4), (125, 44), (236, 0), (64, 44), (81, 53)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()

    layout = view.cellview(0).layout()
    top = layout.top_cell()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in HIDDEN or info.datatype not in (20, 44):
            node.visible = False
        it.next()
    view.zoom_fit()

    box = top.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
