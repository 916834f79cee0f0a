#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# energy_budget.py            DAC static power against the measured energy
# ------------------------------------------------------------------------------
# usage: python3 scripts/energy_budget.py LINK_RUN_DIR [LINK_RUN_DIR ...]
#
# Each folder is a link bench run (params.txt, seg.hex, link_figures.txt).
# The settled power of the SST DAC is computed for every compared symbol from
# its code and the leg resistances that the block runs measured. The rest of
# the measured supply energy is the switching of predrivers, ser4, latch muxes,
# clocks and the legs' own gates.

import pathlib
import sys

LEAD_IN_WORDS   = 2
SYMBOLS_PER_WORD = 8
BIT_RATE        = 4e9
SEGMENT_WEIGHTS = (1, 2, 4, 8, 16, 32, 32, 32)
TERMINATION_OHM = 100.0
LINE_DC_OHM     = 30 * 0.184105


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_pairs(path):
    pairs = {}
    for line in path.read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2:
            pairs[words[0]] = words[1]
    return pairs


def number(pairs, name, path):
    if name not in pairs:
        raise BudgetError(f"{path} gives no {name}")
    return float(pairs[name])


def symbol_bits(seg_path):
    # SEG bit 8g + 2k + h carries segment g of symbol k + 4h
    symbols = []
    words = [int(line, 16) for line in seg_path.read_text().split()]
    if len(words) <= LEAD_IN_WORDS:
        raise BudgetError(f"{seg_path} holds {len(words)} words")
    for word in words[LEAD_IN_WORDS:]:
        for symbol in range(SYMBOLS_PER_WORD):
            k, h = symbol % 4, symbol // 4
            symbols.append([(word >> (8 * g + 2 * k + h)) & 1 for g in range(8)])
    return symbols


# ------------------------------------------------------------------------------
# Settled DAC power
# ------------------------------------------------------------------------------

def dac_power_w(bits, up_ohm, down_ohm, vdd):
    """Supply power of both pads for one symbol, settled into the line and load.

    Side P takes the segment bits and side N their complements. With G_up and
    G_down the conductances of the legs that pull a pad up and down, the pads
    solve

        (VDD - V_p) G_up,p - V_p G_down,p = (V_p - V_n) / R_load
        (VDD - V_n) G_up,n - V_n G_down,n = (V_n - V_p) / R_load

    and the supply gives P = VDD ((VDD - V_p) G_up,p + (VDD - V_n) G_up,n).
    """
    g_up_p = sum(bit / up_ohm[w] for bit, w in zip(bits, SEGMENT_WEIGHTS))
    g_dn_p = sum((1 - bit) / down_ohm[w] for bit, w in zip(bits, SEGMENT_WEIGHTS))
    g_up_n = sum((1 - bit) / up_ohm[w] for bit, w in zip(bits, SEGMENT_WEIGHTS))
    g_dn_n = sum(bit / down_ohm[w] for bit, w in zip(bits, SEGMENT_WEIGHTS))
    g_load = 1 / (TERMINATION_OHM + 2 * LINE_DC_OHM)

    a11, a12 = g_up_p + g_dn_p + g_load, -g_load
    a21, a22 = -g_load, g_up_n + g_dn_n + g_load
    b1, b2 = vdd * g_up_p, vdd * g_up_n
    det = a11 * a22 - a12 * a21
    v_p = (b1 * a22 - a12 * b2) / det
    v_n = (a11 * b2 - a21 * b1) / det
    return vdd * ((vdd - v_p) * g_up_p + (vdd - v_n) * g_up_n)


def budget(run_dir):
    params_path = run_dir / "params.txt"
    figures_path = run_dir / "link_figures.txt"
    params = read_pairs(params_path)
    figures = read_pairs(figures_path)
    vdd = number(params, "vdd_v", params_path)
    up_ohm = {w: number(params, f"leg_up_ohm_{w}", params_path) for w in set(SEGMENT_WEIGHTS)}
    down_ohm = {w: number(params, f"leg_down_ohm_{w}", params_path) for w in set(SEGMENT_WEIGHTS)}
    first = int(number(figures, "first_compared", figures_path))
    count = int(number(figures, "symbols_compared", figures_path))
    measured = number(figures, "energy_pj_per_bit", figures_path)

    symbols = symbol_bits(run_dir / "seg.hex")
    if first + count > len(symbols):
        raise BudgetError(f"{run_dir}: {first + count} symbols asked of {len(symbols)}")
    compared = symbols[first:first + count]
    static_w = sum(dac_power_w(bits, up_ohm, down_ohm, vdd) for bits in compared) / count
    static_pj = static_w / BIT_RATE * 1e12
    return {"vdd_v": vdd, "measured_pj_per_bit": measured, "measured_mw": measured * BIT_RATE * 1e-9,
            "dac_static_pj_per_bit": static_pj, "dac_static_mw": static_w * 1e3,
            "switching_pj_per_bit": measured - static_pj,
            "switching_mw": (measured - static_pj) * BIT_RATE * 1e-9}


def main(argv):
    if not argv:
        print("usage: energy_budget.py LINK_RUN_DIR [LINK_RUN_DIR ...]", file=sys.stderr)
        return 2
    try:
        rows = [(pathlib.Path(folder), budget(pathlib.Path(folder))) for folder in argv]
    except (BudgetError, OSError, ValueError) as error:
        print(f"energy_budget: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':<10} {'VDD V':>6} {'total mW':>9} {'DAC mW':>8} {'rest mW':>8} "
          f"{'total pJ/b':>10} {'DAC pJ/b':>9} {'rest pJ/b':>9}")
    for folder, row in rows:
        print(f"{folder.name:<10} {row['vdd_v']:>6.3f} {row['measured_mw']:>9.1f} "
              f"{row['dac_static_mw']:>8.1f} {row['switching_mw']:>8.1f} "
              f"{row['measured_pj_per_bit']:>10.2f} {row['dac_static_pj_per_bit']:>9.2f} "
              f"{row['switching_pj_per_bit']:>9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
