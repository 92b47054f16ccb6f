"""Plot a GDS to a PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1800


def main():
    if len(sys.argv) != 3:
        print("usage: plot.py LAYOUT.gds IMAGE.png", file=sys.stderr)
        return 2
    source, image = sys.argv[1:]
    if not os.path.isfile(source):
        print(f"plot.py: {source}: no such file", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    margin = box.width() * 0.02
    view.zoom_box(box.enlarged(db.DVector(margin, margin)))
    height = round(WIDTH * (box.height() + 2 * margin) / (box.width() + 2 * margin))
    view.save_image(image, WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
