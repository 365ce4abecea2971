"""Render a cell's GDS to a PNG in the kit's layer colours: python3 doc/render.py CELL.gds OUT.png"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
MARGIN = 0.05          # of the cell's larger side
BACKGROUND = "#000000"


def fail(message):
    sys.exit(f"render.py: {message}")


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        fail(f"no layer properties at {path}")
    return path


def top_cell(gds):
    if not gds.is_file():
        fail(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"{gds}: can't be read ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if not tops:
        fail(f"{gds}: holds no cell")
    if len(tops) > 1:
        fail(f"{gds}: has {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), one is needed")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"{gds}: cell {tops[0].name} holds no shapes")
    return tops[0].name, box


def render(gds, png):
    name, box = top_cell(gds)
    properties = layer_file()

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", "0.12")
    view.set_config("text-font", "2")
    view.set_config("text-lazy-rendering", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties), 0, True)
    view.remove_unused_layers()

    # the kit hides some layers, prBoundary among them, and we show every one
    layers = view.begin_layers()
    while not layers.at_end():
        shown = layers.current().dup()
        shown.visible = True
        view.set_layer_properties(layers, shown)
        layers.next()

    view.max_hier()
    frame = box.enlarged(MARGIN * max(box.width(), box.height()))
    view.zoom_box(frame)
    height = round(WIDTH * frame.height() / frame.width())
    pixels = view.get_pixels_with_options(WIDTH, height, 0, 0, 0, frame)

    # a blank frame means nothing was drawn, so it is refused rather than written
    blank = pixels.pixel(0, 0)
    if all(pixels.pixel(x, y) == blank for x in range(0, WIDTH, 4) for y in range(0, height, 4)):
        fail(f"{gds}: cell {name} rendered as a blank image")

    png.parent.mkdir(parents=True, exist_ok=True)
    pixels.write_png(str(png))
    if png.stat().st_size == 0:
        png.unlink()
        fail(f"{png}: written empty")
    print(f"{png}: {name}, {WIDTH} x {height} px, {frame.width():.2f} um by {frame.height():.2f} um")


def main(argv):
    if len(argv) != 3:
        fail("usage: python3 doc/render.py CELL.gds OUT.png")
    render(Path(argv[1]), Path(argv[2]))


if __name__ == "__main__":
    main(sys.argv)
