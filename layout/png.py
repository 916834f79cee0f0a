# ------------------------------------------------------------------------------
# png.py                      layout plot of a drawn cell
# ------------------------------------------------------------------------------
"""Draw build/layout/CELL.gds with the kit's layer colours into a PNG.

Usage: $PYTHON_EXE layout/png.py CELL OUT.png
"""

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
    (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
    (66, 44), (67, 44), (68, 44), (69, 44),
    (64, 5), (67, 5), (68, 5), (69, 5), (70, 5),
}


def add_scale_bar(view, box):
    """Ruler under the cell, of a round length near a fifth of its width."""
    length = next(step for step in (1, 2, 5, 10, 20, 50, 100) if step >= box.width() / 5)
    y = box.bottom - 0.06 * box.height()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, y)
    ruler.p2 = db.DPoint(box.left + length, y)
    ruler.style = lay.Annotation.StyleRuler
    ruler.outline = lay.Annotation.OutlineDiag
    ruler.fmt = f"{length} um"
    view.insert_annotation(ruler)
    return db.DBox(box.left, y - 0.08 * box.height(), box.right, box.top)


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
    # image height follows the cell's aspect ratio, with a margin
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    width = WIDTH_PX
    height = max(MIN_HEIGHT_PX, round(width * box.height() / box.width() * 1.25))
    if height > MAX_HEIGHT_PX:
        width = round(width * MAX_HEIGHT_PX / height)
        height = MAX_HEIGHT_PX

    view.zoom_box(add_scale_bar(view, box).enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(out, width, height)
    print(f"{cell}: {box.width():.2f} x {box.height():.2f} um drawn into {out}")


if __name__ == "__main__":
    main(sys.argv)
