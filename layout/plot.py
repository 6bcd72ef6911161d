import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png [x0 y0 x1 y1] [width]")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.exists(gds):
        sys.exit(f"{gds}: no such layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    width = 1600
    if len(sys.argv) >= 7:
        x0, y0, x1, y1 = (float(v) for v in sys.argv[3:7])
        view.zoom_box(db.DBox(x0, y0, x1, y1))
        if len(sys.argv) >= 8:
            width = int(sys.argv[7])
    else:
        view.zoom_fit()
        if len(sys.argv) == 4:
            width = int(sys.argv[3])
    box = view.box() if len(sys.argv) >= 7 else view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
