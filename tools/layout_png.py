# ----------------------------------------------------------------------------
# layout_png.py    Renders a GDS cell to a PNG with KLayout
# ----------------------------------------------------------------------------

"""Usage: $PYTHON_EXE tools/layout_png.py GDS CELL PNG [WIDTH] [x1 y1 x2 y2]"""

import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, cell, png, width=1600, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    top = view.cellview(index).layout().cell(cell)
    view.select_cell(top.cell_index(), 0)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    if window:
        import klayout.db as db
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    box = top.dbbox() if window is None else view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    args = sys.argv[1:]
    window = [float(v) for v in args[4:8]] if len(args) >= 8 else None
    main(args[0], args[1], args[2], int(args[3]) if len(args) > 3 else 1600, window)
