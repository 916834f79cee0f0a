#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pad_wiring.py               pad_esd wiring scaled to the capacitance corner
# ------------------------------------------------------------------------------

import re
from pathlib import Path

WIRING = Path("build") / "layout" / "pad_esd_wiring.txt"
CELL   = "pad_esd"
PORT   = "PAD"

CAP_CORNERS = ("typ", "high", "low")
UNITS       = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
CAP_LINE    = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpn]?)\s*(.*)$", re.IGNORECASE)

# The table's nominal column comes from a flat Magic extraction in the same
# style as signoff's, so a pair that differs by more than this is from another
# drawing of the cell.
NOMINAL_AGREE = 0.02


class WiringError(Exception):
    pass


# ------------------------------------------------------------------------------
# Table and method
# ------------------------------------------------------------------------------

def read_wiring(path):
    # net pair -> {cap corner: fF}, from make layout
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing (make layout writes it)")
    table, header = {}, False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or line.startswith("#"):
            continue
        if fields[:2] == ["net", "net"]:
            if tuple(fields[2:]) != CAP_CORNERS:
                raise WiringError(f"{path}: columns {fields[2:]} are not {list(CAP_CORNERS)}")
            header = True
            continue
        if not header or len(fields) != 2 + len(CAP_CORNERS):
            raise WiringError(f"{path}: cannot read '{line}'")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise WiringError(f"{path}: cannot read '{line}'") from None
        if min(values) <= 0:
            raise WiringError(f"{path}: '{line}' holds a capacitance that is not positive")
        table[frozenset(fields[:2])] = dict(zip(CAP_CORNERS, values))
    if not table:
        raise WiringError(f"{path} holds no net pair")
    return table


def corner_factor(values, cap):
    """Factor on a net pair's nominal wiring at the capacitance corner cap.

    The corner styles are taken against their own midpoint, never against the
    nominal style, whose same-layer fringe model differs from theirs. The high
    corner can then never read below nominal, nor the low corner above it. A
    pair that the high style reads below the low one is kept at nominal.
    """
    if cap not in CAP_CORNERS:
        raise WiringError(f"capacitance corner '{cap}' is not one of {', '.join(CAP_CORNERS)}")
    if cap == "typ" or values["high"] < values["low"]:
        return 1.0
    return values[cap] / ((values["high"] + values["low"]) / 2)


def scale_wiring(netlist, table, cap):
    # Each wiring capacitor of pad_esd is scaled by its net pair's factor.
    factors = {pair: corner_factor(values, cap) for pair, values in table.items()}
    lines, inside, scaled, pad_ff = [], False, 0, 0.0
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        match = CAP_LINE.match(line) if inside else None
        if match:
            name, first, second, value, unit, rest = match.groups()
            pair = frozenset((first, second))
            if pair not in table:
                raise WiringError(f"wiring capacitor {name} between {first} and {second} "
                                  f"is not in {WIRING}")
            nominal = float(value) * UNITS[unit.lower()]
            if abs(nominal * 1e15 - table[pair]["typ"]) > NOMINAL_AGREE * table[pair]["typ"]:
                raise WiringError(f"wiring capacitor {name} reads {nominal * 1e15:.2f} fF against "
                                  f"{table[pair]['typ']:.2f} fF in {WIRING}, which is stale")
            farad = nominal * factors[pair]
            line = f"{name} {first} {second} {farad:.6e} {rest}".rstrip()
            scaled += 1
            if PORT in pair:
                pad_ff += farad * 1e15
        lines.append(line)
    if scaled == 0:
        raise WiringError(f"the netlist holds no wiring capacitor of an extracted {CELL}")
    return "\n".join(lines) + "\n", scaled, pad_ff


def corner_netlist(root, run_dir, netlist, cap):
    """Write the cells with pad_esd's wiring at corner cap into run_dir."""
    table = read_wiring(Path(root) / WIRING)
    text, scaled, pad_ff = scale_wiring(Path(netlist).read_text(), table, cap)
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    path = Path(run_dir) / "cells_corner.spice"
    path.write_text(text)
    return path, scaled, pad_ff
