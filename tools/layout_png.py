"""Picture of a GDS with the kit's layer colours, for the datasheet."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=1600, box=None):
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_png: {gds} is missing (make layout)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    if box is None:
        view.zoom_fit()
        box = view.active_cellview().cell.dbbox()
    else:
        box = db.DBox(*box)
        view.zoom_box(box)
        width = min(width, int(900 * box.width() / box.height()))
    height = max(200, int(width * box.height() / box.width() * 1.1))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 7):
        raise SystemExit("usage: layout_png.py LAYOUT.gds PICTURE.png [LEFT BOTTOM RIGHT TOP]")
    render(sys.argv[1], sys.argv[2], box=[float(value) for value in sys.argv[3:]] or None)
