# ------------------------------------------------------------------------------
# plot.py    generates doc/int1_layout.png from the built GDS
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["ota1", "int1_sc"]
GAP_UM = 20.0
WIDTH_PX = 1600
HEIGHT_PX = 900


def combine(folder):
    layout = db.Layout()
    for cell in CELLS:
        path = os.path.join(folder, f"{cell}.gds")
        if not os.path.isfile(path):
            raise SystemExit(f"{path}: no such file, run make layout first")
        layout.read(path)
    top = layout.create_cell("int1_plot")
    x = 0
    for cell in CELLS:
        found = layout.cell(cell)
        if found is None:
            raise SystemExit(f"{cell}: not in its GDS")
        box = found.bbox()
        top.insert(db.CellInstArray(found.cell_index(), db.Trans(x - box.left, -box.top)))
        x += box.width() + int(GAP_UM / layout.dbu)
    return layout


def plot(folder, target):
    layout = combine(folder)
    combined = os.path.join(folder, "int1_plot.gds")
    layout.write(combined)
    view = lay.LayoutView()
    view.load_layout(combined, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(target, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    plot(sys.argv[1] if len(sys.argv) > 1 else "build/layout", sys.argv[2] if len(sys.argv) > 2 else "doc/int1_layout.png")
