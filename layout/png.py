# ------------------------------------------------------------------------------
# png.py                      layout plot of a drawn cell
# ------------------------------------------------------------------------------
"""Draw build/layout/CELL.gds with the kit's layer colours into a PNG.

Usage: $PYTHON_EXE layout/png.py CELL OUT.png
"""

import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 900
MIN_HEIGHT_PX = 240
MAX_HEIGHT_PX = 700

# Layers shown: wells, diffusion, poly, local interconnect and the metals.
# Implants and markers are hidden, so the devices and wires stay readable.
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
    (70, 20), (71, 20), (72, 20), (76, 20),
    (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44),
    (64, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5),
}


def scale_length(width_um):
    """Round bar length (1, 2 or 5 times a power of ten) near a fifth of the width."""
    magnitude = 10 ** math.floor(math.log10(width_um / 5))
    for step in (5, 2, 1):
        if step * magnitude <= width_um / 4:
            return step * magnitude
    return magnitude


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: png.py CELL OUT.png")
    cell, out = argv[1], argv[2]
    gds = os.path.join("build", "layout", cell + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"error: {gds} is missing; run make layout")
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                       "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(lyp)
    view.max_hier()

    # hide layers outside the shown set
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        visible = (props.source_layer, props.source_datatype) in SHOWN
        props.visible = visible
        view.set_layer_properties(node, props)
        node.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()

    # scale bar below the cell's lower left corner, clear of its labels
    size = max(box.width(), box.height())
    length = scale_length(box.width())
    y_bar = box.bottom - 0.08 * size
    bar = lay.Annotation()
    bar.p1 = db.DPoint(box.left, y_bar)
    bar.p2 = db.DPoint(box.left + length, y_bar)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = f"{length:g} um"
    view.insert_annotation(bar)

    # image height follows the shown area's aspect ratio
    margin = 0.04 * size
    shown = db.DBox(box.left - margin, y_bar - margin, box.right + margin, box.top + margin)
    width = WIDTH_PX
    height = max(MIN_HEIGHT_PX, round(width * shown.height() / shown.width()))
    if height > MAX_HEIGHT_PX:
        width = round(width * MAX_HEIGHT_PX / height)
        height = MAX_HEIGHT_PX

    view.zoom_box(shown)
    view.save_image(out, width, height)
    print(f"{cell}: {box.width():.2f} x {box.height():.2f} um drawn into {out}")


if __name__ == "__main__":
    main(sys.argv)
