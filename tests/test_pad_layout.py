# ------------------------------------------------------------------------------
# test_pad_layout.py          pad_esd opening and zap current in the GDS
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS  = ROOT / "build" / "layout" / "pad_esd.gds"
sys.path.insert(0, str(ROOT / "layout"))

from strap_current import CUTS, current_rows  # noqa: E402

GLASS   = (76, 20)
OPENING = (60.0, 70.0)
GRID    = 0.005


@pytest.fixture(scope="module")
def layout():
    # make layout writes the cell; a missing GDS is a failure, never a skip
    assert GDS.is_file(), f"{GDS} is missing (make layout)"
    loaded = kdb.Layout()
    loaded.read(str(GDS))
    return loaded


def glass_boxes(layout):
    index = layout.find_layer(*GLASS)
    if index is None:
        return []
    top = layout.top_cell()
    region = kdb.Region(top.begin_shapes_rec(index)).merged()
    return [polygon for polygon in region.each()]


def test_one_glass_shape(layout):
    shapes = glass_boxes(layout)
    assert len(shapes) == 1, f"{len(shapes)} glass shapes on {GLASS[0]}/{GLASS[1]}"


def test_glass_opening_size(layout):
    shapes = glass_boxes(layout)
    assert len(shapes) == 1
    opening = shapes[0]
    assert opening.is_box(), "the opening is not a rectangle"
    box = opening.bbox().to_dtype(layout.dbu)
    assert box.width() == pytest.approx(OPENING[0], abs=GRID)
    assert box.height() == pytest.approx(OPENING[1], abs=GRID)


def test_opening_inside_metal5(layout):
    # the pad's metal5 must cover the opening with margin on every side
    shapes = glass_boxes(layout)
    assert len(shapes) == 1
    metal5 = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(72, 20))).merged()
    opening = kdb.Region(shapes[0])
    assert (opening - metal5).is_empty()
    assert (opening.sized(int(round(2.0 / layout.dbu))) - metal5).is_empty()


@pytest.fixture(scope="module")
def zap_rows():
    return current_rows(GDS)


@pytest.mark.parametrize("layer", ["m1", "m2", "m3", "m4", *CUTS])
def test_layer_on_zap_path(zap_rows, layer):
    # every metal and cut layer of the path from a stripe to the pad is counted
    assert any(row["layer"] == layer for row in zap_rows), f"no {layer} on the zap path"


@pytest.mark.parametrize("diode", ["D1", "D2"])
def test_zap_current_density(zap_rows, diode):
    # every metal section and cut group below its short-pulse limit at the 2 kV peak
    rows = [row for row in zap_rows if row["diode"] in (diode, "both")]
    assert rows
    rows.sort(key=lambda row: row["density"] / row["limit"], reverse=True)
    over = [f"{row['where']} {row['layer']}: {row['density']:.3g} A/cm2 against {row['limit']:.3g}"
            for row in rows if row["density"] > row["limit"]]
    assert not over, "; ".join(over[:6])
