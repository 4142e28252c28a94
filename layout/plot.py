"""Write a PNG picture of a GDS layout with the kit's layer colours.

Usage: plot.py FILE.gds FILE.png [--width PIXELS]
"""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="longer side in pixels")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()

    # Only the top cell's labels (the ports) are drawn; the device generators label every terminal.
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                shapes = cell.shapes(index)
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell's aspect ratio, so the PNG has no empty margins.
    box = top.dbbox()
    scale = args.width / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(args.png, width, height)
    print(f"plot: {args.png}, {width} x {height} pixels, {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
