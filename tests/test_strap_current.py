# ------------------------------------------------------------------------------
# test_strap_current.py       zap current density on a small drawn cell
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import strap_current as strap  # noqa: E402

PITCH   = 1.2
STRIPES = (1.0, 2.2)
CURRENT = strap.ZAP_A / len(STRIPES)

CUT_SIZE = {"mcon": 0.17, "via1": 0.15, "via2": 0.20, "via3": 0.20, "via4": 0.80}


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

class Cell:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.005
        self.top = self.layout.create_cell("pad_esd")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def cuts(self, name, x, y_low, count, columns=1):
        size = CUT_SIZE[name]
        for k in range(count):
            column, row = k % columns, k // columns
            x1 = x - columns * size + column * 2 * size
            y1 = y_low + row * 2 * size
            self.box(strap.CUTS[name]["layer"], x1, y1, x1 + size, y1 + size)

    def write(self, path):
        self.layout.write(str(path))
        return path


def draw(tmp_path, via3=(6, 6), m3_strap=(False, False), glass=True, diffusion=True):
    # D1 at the left, D2 in an n-well 5 um to the right with six via3 cuts a riser
    cell = Cell()
    metal = {name: spec["layer"] for name, spec in strap.METALS.items()}
    for offset, cuts3, strap3 in ((0.0, via3, m3_strap), (5.0, (6, 6), (False, False))):
        for index, x in enumerate(STRIPES):
            x += offset
            tap = x + PITCH / 2
            if diffusion:
                cell.box(strap.DIFF, x - 0.125, 0.0, x + 0.125, 9.5)
            for name in ("m1", "m2"):
                cell.box(metal[name], x - 0.23, 0.0, x + 0.23, 9.6)
                cell.box(metal[name], tap - 0.23, -1.0, tap + 0.23, 9.44)
            if strap3[index]:
                cell.box(metal["m3"], x - 0.23, 0.0, x + 0.23, 9.6)
            for name in ("m1", "m2", "m3", "m4"):
                cell.box(metal[name], x - 0.45, 9.5, x + 0.45, 12.5)
            cell.cuts("mcon", x, 0.2, 20)
            cell.cuts("mcon", tap, 0.2, 20)
            cell.cuts("via1", x, 9.7, 12, columns=2)
            cell.cuts("via2", x, 9.7, 10, columns=2)
            cell.cuts("via3", x, 9.7, cuts3[index], columns=2)
    cell.box(strap.NWELL, 5.0, -0.5, 8.5, 10.0)
    cell.box(metal["m4"], 0.0, 12.0, 8.5, 14.0)
    cell.box(metal["m5"], 0.0, 12.0, 8.5, 20.0)
    cell.cuts("via4", 4.5, 12.6, 2, columns=2)
    if glass:
        cell.box(strap.GLASS, 0.5, 14.0, 8.0, 19.0)
    return cell.write(tmp_path / "pad_esd.gds")


def worst(gds, diode, layer):
    return strap.strap_figures(gds)[diode][layer]


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

def test_limit_known_answer():
    # 4.5 uohm.cm, 3.179e-3 /K, 2.43 J/cm3K from 85 to 660 C over 150 ns
    expected = math.sqrt(2.43 * math.log(1 + 3.179e-3 * 575) / (4.5e-6 * 3.179e-3 * 150e-9))
    assert strap.metal_limit("m1") == pytest.approx(expected, rel=1e-3)
    assert strap.metal_limit("m1") == pytest.approx(3.43e7, rel=0.01)


def test_limit_scales_with_time_and_resistivity():
    base = strap.short_pulse_limit(4.5e-6, 3.179e-3)
    assert strap.short_pulse_limit(4.5e-6, 3.179e-3, pulse_s=75e-9) == pytest.approx(base * math.sqrt(2))
    assert strap.short_pulse_limit(9.0e-6, 3.179e-3) == pytest.approx(base / math.sqrt(2))


def test_limit_refuses_nonsense():
    with pytest.raises(strap.StrapError):
        strap.short_pulse_limit(0.0, 3.179e-3)
    with pytest.raises(strap.StrapError):
        strap.short_pulse_limit(4.5e-6, 3.179e-3, melt_c=50.0)


def test_cut_held_to_lower_metal():
    assert strap.cut_limit("via3") == pytest.approx(strap.metal_limit("m3"))
    assert strap.cut_limit("via2") == pytest.approx(strap.metal_limit("m2"))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_via3_density(tmp_path):
    row = worst(draw(tmp_path), "D1", "via3")
    assert row["cuts"] == 6
    assert row["density"] == pytest.approx(CURRENT / (6 * 0.04e-8), rel=1e-3)


def test_strap_density_at_stripe_top(tmp_path):
    # m1 and m2 share the whole stripe current at its top
    row = worst(draw(tmp_path), "D1", "m1")
    assert row["density"] == pytest.approx(CURRENT / (2 * 0.46 * 0.36e-8), rel=1e-3)
    assert row["current"] == pytest.approx(CURRENT, rel=1e-3)


def test_strap_shares_by_conductance(tmp_path):
    # with an m3 strap the thicker, lower-resistivity m3 carries the higher density
    gds = draw(tmp_path, m3_strap=(True, True))
    conductance = 2 * 0.46 * 0.36e-8 / 4.5e-6 + 0.46 * 0.845e-8 / (0.047 * 0.845e-4)
    rows = [row for row in strap.current_rows(gds) if row["where"].startswith("D1 stripe 0 strap")]
    m1 = max((row for row in rows if row["layer"] == "m1"), key=lambda row: row["density"])
    m3 = max((row for row in rows if row["layer"] == "m3"), key=lambda row: row["density"])
    assert m1["density"] == pytest.approx(CURRENT / (4.5e-6 * conductance), rel=1e-3)
    assert m3["density"] == pytest.approx(CURRENT / (0.047 * 0.845e-4 * conductance), rel=1e-3)


def test_via4_carries_whole_zap(tmp_path):
    row = worst(draw(tmp_path), "both", "via4")
    assert row["cuts"] == 2
    assert row["density"] == pytest.approx(strap.ZAP_A / (2 * 0.64e-8), rel=1e-3)


@pytest.mark.parametrize("via3", [(6, 4), (4, 6)])
def test_worst_stripe_either_order(tmp_path, via3):
    row = worst(draw(tmp_path, via3=via3), "D1", "via3")
    assert row["cuts"] == 4
    assert row["density"] == pytest.approx(CURRENT / (4 * 0.04e-8), rel=1e-3)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(strap.StrapError, match="missing"):
        strap.current_rows(tmp_path / "pad_esd.gds")


def test_no_opening(tmp_path):
    with pytest.raises(strap.StrapError, match="openings"):
        strap.current_rows(draw(tmp_path, glass=False))


def test_no_stripe(tmp_path):
    with pytest.raises(strap.StrapError, match="stripe"):
        strap.current_rows(draw(tmp_path, diffusion=False))


def test_riser_without_via3(tmp_path):
    with pytest.raises(strap.StrapError, match="no via3"):
        strap.current_rows(draw(tmp_path, via3=(6, 0)))


def test_garbled_file(tmp_path):
    path = tmp_path / "pad_esd.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(Exception):
        strap.current_rows(path)
