#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# strap_current.py            pad_esd metal and via current at the HBM peak
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
GDS  = ROOT / "build" / "layout" / "pad_esd.gds"

# ------------------------------------------------------------------------------
# Zap and short-pulse limit
# ------------------------------------------------------------------------------

ZAP_A        = 1.33
PULSE_S      = 150e-9
START_C      = 85.0
MELT_C       = 660.0
HEAT_J_CM3_K = 2.43

# sheet resistance (ohm/sq) and thickness (um) from the kit's Magic technology,
# temperature coefficient (1/K) from the kit's res_generic_m* models
METALS = {
    "m1": {"layer": (68, 20), "sheet": 0.125, "thick": 0.36,  "tc1": 3.179e-3},
    "m2": {"layer": (69, 20), "sheet": 0.125, "thick": 0.36,  "tc1": 3.161e-3},
    "m3": {"layer": (70, 20), "sheet": 0.047, "thick": 0.845, "tc1": 3.424e-3},
    "m4": {"layer": (71, 20), "sheet": 0.047, "thick": 0.845, "tc1": 3.424e-3},
    "m5": {"layer": (72, 20), "sheet": 0.029, "thick": 1.26,  "tc1": 3.500e-3},
}

# each cut layer with the metals that it joins
CUTS = {
    "mcon": {"layer": (67, 44), "joins": ("m1",)},
    "via1": {"layer": (68, 44), "joins": ("m1", "m2")},
    "via2": {"layer": (69, 44), "joins": ("m2", "m3")},
    "via3": {"layer": (70, 44), "joins": ("m3", "m4")},
    "via4": {"layer": (71, 44), "joins": ("m4", "m5")},
}

DIFF  = (65, 20)
NWELL = (64, 20)
GLASS = (76, 20)
STEP_UM  = 0.1
PROBE_UM = 0.01


class StrapError(Exception):
    pass


def resistivity_ohm_cm(metal):
    return METALS[metal]["sheet"] * METALS[metal]["thick"] * 1e-4


def short_pulse_limit(rho_ohm_cm, tc1, pulse_s=PULSE_S, start_c=START_C, melt_c=MELT_C,
                      heat=HEAT_J_CM3_K):
    """Current density (A/cm2) that heats a line to its melting point in pulse_s.

    Adiabatic, with rho = rho0 (1 + tc1 (T - T0)): J^2 rho0 (1 + tc1 dT) dt = c dT,
    so J^2 t = c ln(1 + tc1 (Tm - T0)) / (rho0 tc1).
    """
    if min(rho_ohm_cm, tc1, pulse_s, heat) <= 0 or melt_c <= start_c:
        raise StrapError("short-pulse limit needs positive resistivity, coefficient, time and heat")
    return math.sqrt(heat * math.log1p(tc1 * (melt_c - start_c)) / (rho_ohm_cm * tc1 * pulse_s))


def metal_limit(metal):
    return short_pulse_limit(resistivity_ohm_cm(metal), METALS[metal]["tc1"])


def cut_limit(cut):
    # a plug is held to the lower limit of the metals at its ends
    return min(metal_limit(metal) for metal in CUTS[cut]["joins"])


LIMIT_A_CM2 = min(metal_limit(metal) for metal in METALS)

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------


def region(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def window(layout, x1, y1, x2, y2):
    dbu = layout.dbu
    return kdb.Region(kdb.Box(int(round(x1 / dbu)), int(round(y1 / dbu)),
                              int(round(x2 / dbu)), int(round(y2 / dbu))))


def crossing_width(metal, layout, x1, x2, y):
    # width of metal cut by a horizontal probe from x1 to x2 at height y
    probe = window(layout, x1, y, x2, y + PROBE_UM)
    return sum(polygon.bbox().width() for polygon in (metal & probe).merged().each()) * layout.dbu


def cuts_inside(cuts, layout, x1, y1, x2, y2):
    # cuts whose centre lies in the window, as (count, area in um2)
    box = window(layout, x1, y1, x2, y2).bbox()
    found = [polygon for polygon in cuts.each() if box.contains(polygon.bbox().center())]
    return len(found), sum(polygon.area() for polygon in found) * layout.dbu ** 2


def stripe_boxes(layout):
    # diode stripes as (diode, box in um), D2 being the ones in the n-well
    well = region(layout, NWELL)
    stripes = []
    for polygon in region(layout, DIFF).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if not polygon.is_box() or box.height() < 4 * box.width():
            raise StrapError(f"diffusion {box} is not a stripe")
        name = "D2" if well.interacting(kdb.Region(polygon)).count() else "D1"
        stripes.append((name, box))
    if not stripes:
        raise StrapError("no diode stripe in the cell")
    return stripes


def opening_bottom(layout):
    glass = region(layout, GLASS)
    if glass.count() != 1:
        raise StrapError(f"{glass.count()} passivation openings, not one")
    return glass.bbox().to_dtype(layout.dbu).bottom


def metal_rows(metals, layout, x1, x2, y, current, what):
    # Layers joined by via rows share the current as their conductances do,
    # so each carries J = I / (rho G), G being the section's total conductance.
    widths = {name: crossing_width(metal, layout, x1, x2, y) for name, metal in metals.items()}
    conductance = sum(widths[name] * METALS[name]["thick"] * 1e-8 / resistivity_ohm_cm(name)
                      for name in widths)
    if conductance <= 0:
        raise StrapError(f"no metal crosses the {what} at y = {y:.2f} um")
    rows = []
    for name, width in widths.items():
        if width > 0:
            density = current / (resistivity_ohm_cm(name) * conductance)
            rows.append({"layer": name, "current": current, "section": width * METALS[name]["thick"],
                         "density": density, "limit": metal_limit(name), "where": f"{what} y={y:.2f}"})
    return rows


def cut_row(cuts, layout, name, x1, y1, x2, y2, current, what):
    count, area = cuts_inside(cuts[name], layout, x1, y1, x2, y2)
    if count == 0:
        raise StrapError(f"no {name} cut on the {what}")
    return {"layer": name, "current": current, "section": area, "cuts": count,
            "density": current / (area * 1e-8), "limit": cut_limit(name), "where": what}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def current_rows(gds=GDS):
    """Every metal section and cut group on the zap path, at the 1.33 A peak.

    A diode stripe's current is collected evenly along its length and rises
    in its strap, then crosses via1 to via3 in its riser (the cuts between the
    stripe's top and the opening's bottom, one pitch wide) and via4 under the
    bar, which carries the whole zap. A tap strap carries a whole stripe's
    current down into the rail bus. The strap via rows are not counted.
    """
    if not Path(gds).is_file():
        raise StrapError(f"{gds} is missing (make layout)")
    layout = kdb.Layout()
    layout.read(str(gds))
    metals = {name: region(layout, spec["layer"]) for name, spec in METALS.items()}
    cuts = {name: region(layout, spec["layer"]) for name, spec in CUTS.items()}
    stripes = stripe_boxes(layout)
    top = opening_bottom(layout)

    rows = []
    for diode in ("D1", "D2"):
        boxes = sorted((box for name, box in stripes if name == diode), key=lambda box: box.left)
        if len(boxes) < 2:
            raise StrapError(f"{diode} has {len(boxes)} stripes")
        pitch = min(b.center().x - a.center().x for a, b in zip(boxes, boxes[1:]))
        current = ZAP_A / len(boxes)
        for index, box in enumerate(boxes):
            middle = box.center().x
            tap = middle + pitch / 2
            what = f"{diode} stripe {index}"
            steps = int(math.floor(box.height() / STEP_UM + 1e-6))
            for k in range(1, steps + 1):
                y = box.bottom + k * STEP_UM
                share = (y - box.bottom) / box.height()
                for row in metal_rows(metals, layout, middle - pitch / 4, middle + pitch / 4,
                                      y - PROBE_UM, current * share, f"{what} strap"):
                    rows.append({"diode": diode, **row})
                y = box.top - k * STEP_UM
                share = (box.top - y) / box.height()
                for row in metal_rows(metals, layout, tap - pitch / 4, tap + pitch / 4,
                                      y, current * share, f"{what} tap strap"):
                    rows.append({"diode": diode, **row})
            riser_steps = int(math.floor((top - box.top) / STEP_UM + 1e-6))
            for k in range(riser_steps):
                y = box.top + k * STEP_UM
                for row in metal_rows(metals, layout, middle - pitch / 2, middle + pitch / 2,
                                      y, current, f"{what} riser"):
                    rows.append({"diode": diode, **row})
            for name in ("mcon",):
                rows.append({"diode": diode, **cut_row(cuts, layout, name, box.left, box.bottom,
                                                       box.right, box.top, current, f"{what} stripe")})
                rows.append({"diode": diode, **cut_row(cuts, layout, name, tap - pitch / 4, box.bottom,
                                                       tap + pitch / 4, box.top, current, f"{what} tap")})
            for name in ("via1", "via2", "via3"):
                rows.append({"diode": diode, **cut_row(cuts, layout, name, middle - pitch / 2, box.top,
                                                       middle + pitch / 2, top, current, f"{what} riser")})
    bar = cuts["via4"].bbox().to_dtype(layout.dbu)
    rows.append({"diode": "both", **cut_row(cuts, layout, "via4", bar.left, bar.bottom, bar.right,
                                            bar.top, ZAP_A, "bar")})
    return rows


def strap_figures(gds=GDS):
    """Worst row for each diode and layer: {diode: {layer: row}}."""
    worst = {}
    for row in current_rows(gds):
        found = worst.setdefault(row["diode"], {})
        layer = row["layer"]
        if layer not in found or row["density"] / row["limit"] > found[layer]["density"] / found[layer]["limit"]:
            found[layer] = row
    return worst


def main(argv):
    if len(argv) > 1:
        print("usage: strap_current.py [CELL.gds]", file=sys.stderr)
        return 2
    try:
        worst = strap_figures(argv[0] if argv else GDS)
    except StrapError as error:
        print(f"strap_current: {error}", file=sys.stderr)
        return 1
    print(f"{'diode':<6} {'layer':<6} {'current':>10} {'section':>11} {'cuts':>5} {'density':>13} "
          f"{'limit':>9} {'share':>6}  where")
    failed = 0
    for diode, layers in worst.items():
        for layer in list(METALS) + list(CUTS):
            if layer not in layers:
                continue
            row = layers[layer]
            share = row["density"] / row["limit"]
            failed += share > 1
            print(f"{diode:<6} {layer:<6} {row['current'] * 1e3:7.1f} mA {row['section']:7.4f} um2 "
                  f"{row.get('cuts', ''):>5} {row['density']:9.3g} A/cm2 {row['limit']:9.3g} "
                  f"{share:6.2f}  {row['where']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
