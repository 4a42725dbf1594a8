"""PNG of a cell's layout with the kit's layer colours: python -m enqlatch.picture GDS CELL PNG"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def layout_png(gds, cell, png, width_px=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    target = view.active_cellview().layout().cell(cell)
    view.select_cell(target.cell_index(), 0)
    view.max_hier()
    box = target.dbbox().enlarged(0.3, 0.3)
    height_px = min(max(150, int(width_px * box.height() / box.width())), 4 * width_px)
    view.resize(width_px, height_px)
    view.zoom_box(box)
    view.save_image(png, width_px, height_px)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    layout_png(*sys.argv[1:])
