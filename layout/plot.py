"""Layout plots"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LIMIT_BYTES = 150_000
WIDTHS = (900, 720, 560, 440)


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("plot: PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise SystemExit(f"plot: no layer properties at {path}")
    return path


def plot(name, gds, png):
    layout = db.Layout()
    layout.read(gds)
    tops = [cell for cell in layout.top_cells() if cell.name == name]
    if not tops:
        raise SystemExit(f"plot: {gds} has no top cell {name}")
    box = tops[0].dbbox()
    print(f"plot: {name} is {box.width():.1f} x {box.height():.1f} um")

    # Show the whole hierarchy with the kit's colours, labels off
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(layer_file())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.max_hier()
    view.select_cell(tops[0].cell_index(), 0)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    # Shrink the picture until the file fits
    for width in WIDTHS:
        height = max(1, round(width * box.height() / box.width()))
        view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
        size = os.path.getsize(png)
        print(f"plot: {png} at {width} x {height} px, {size} bytes")
        if size < LIMIT_BYTES:
            return
    os.remove(png)
    raise SystemExit(f"plot: {png} stays above {LIMIT_BYTES} bytes")


def main(names):
    if not names:
        raise SystemExit("usage: plot.py NAME [NAME ...]")
    for name in names:
        gds = os.path.join("build", "layout", f"{name}.gds")
        if not os.path.isfile(gds):
            raise SystemExit(f"plot: {gds} is missing; run make layout first")
        plot(name, gds, os.path.join("doc", f"layout_{name}.png"))


if __name__ == "__main__":
    main(sys.argv[1:])
