# ------------------------------------------------------------------------------
# sizes.py                    width and height of each drawn cell
# ------------------------------------------------------------------------------
"""Write the bounding box of each drawn cell's top cell, in um, one line a cell.

Usage: $PYTHON_EXE layout/sizes.py OUT.txt CELL [CELL ...]
Reads build/layout/CELL.gds. The datasheet's table of drawn cells takes its
sizes from OUT.txt.
"""

import os
import sys

import klayout.db as db


def size(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        raise ValueError(f"{path} holds an empty top cell")
    return box.width(), box.height()


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    lines = []
    for cell in argv[2:]:
        path = os.path.join("build", "layout", f"{cell}.gds")
        try:
            width, height = size(path)
        except (RuntimeError, ValueError) as error:
            print(f"sizes: {cell}: {error}", file=sys.stderr)
            return 1
        lines.append(f"{cell} {width:.3f} {height:.3f}")
    with open(argv[1], "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
