#!/usr/bin/env python3
"""Layout picture with the kit's layer colours"""

import os
import pathlib
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

WIDTH = 800
TITLE_PX = 30


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise SystemExit(f"error: {path}: no such file (is PDK_ROOT set?)")
    return path


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    return box


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_layout.py LAYOUT_GDS OUTPUT_PNG [TITLE|none]")
    gds, png = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    title = sys.argv[3] if len(sys.argv) == 4 and sys.argv[3] != "none" else None
    if not gds.is_file():
        raise SystemExit(f"error: {gds}: no such file (build the layout first)")

    # render the layout alone, then add the title above it
    with tempfile.TemporaryDirectory() as folder:
        raw = pathlib.Path(folder) / "layout.png"
        box = render(gds, raw, WIDTH)
        image = mpimg.imread(raw)
    rows = image.shape[0] + (TITLE_PX if title else 0)
    figure = plt.figure(figsize=(WIDTH / 100, rows / 100), dpi=100)
    axes = figure.add_axes((0, 0, 1, image.shape[0] / rows))
    axes.imshow(image, interpolation="none")
    axes.set_axis_off()
    if title:
        figure.text(0.5, 1 - TITLE_PX / 2 / rows, title, ha="center", va="center", fontsize=10)
    # save with a small palette to keep the picture small in the repository
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)
    Image.open(png).convert("RGB").quantize(colors=64).save(png, optimize=True)
    print(f"wrote {png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
