#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# block_table.py              datasheet block and output tables from one run
# ------------------------------------------------------------------------------
# usage: python3 scripts/block_table.py RUN_NAME [RUN_DIR]
#
# Reads the logs that `signoff sim signoff/lane.toml BENCH ... --corner
# typical,slow,fast --out RUN_DIR` left (make blocks) and rewrites the
# blocks-table and output-table of doc/datasheet.md. Every figure is the last
# "name = value" line that its bench printed at that corner; a missing figure
# stops the script.

import pathlib
import sys

ROOT      = pathlib.Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.md"
CORNERS   = ("typical", "slow", "fast")

# (bench, label, figures, format, target)
BLOCKS = (
    ("clkbuf_edge", "20–80 % rise / fall at pulse_gen", ("clkbuf_rise_ps", "clkbuf_fall_ps"),
     "{:.1f} / {:.1f} ps", "≤ 60 ps"),
    ("div2_start", "phase equal from both initial states", ("div2_phase_match",), "{:.0f}", "1"),
    ("div2_start", "CLK250 rise to CK250A capture edge", ("clk250_to_capture_ns",), "{:.2f} ns",
     "3.5 ± 0.3 ns"),
    ("div2_start", "CK250B after CK250A", ("ck250b_after_a_ps",), "{:.0f} ps", "1000 ± 100 ps"),
    ("pulse_width", "P0 width, spread of the four", ("p0_width_ps", "pulse_spread_ps"),
     "{:.1f} ps, {:.2f} ps", "500 ps, spread ≤ 40 ps"),
    ("pulse_width", "P against PB skew", ("pb_skew_ps",), "{:.2f} ps", "none"),
    ("clocks_stopped", "static current, worst ser4 / pulse_gen", ("ser4_static_ua", "pulse_gen_static_ua"),
     "{:.3f} / {:.3f} µA", "≤ 10 µA a ser4"),
    ("mux2_window", "capture with data 0.5 ns before and after CKC", ("mux2_setup_ok", "mux2_hold_ok"),
     "{:.0f} / {:.0f}", "1 / 1"),
    ("mux2_window", "CKC to Y", ("mux2_clk_to_y_ps",), "{:.1f} ps", "≤ 300 ps"),
    ("mux2_window", "stored-level droop", ("mux2_hold_droop_mv",), "{:.1f} mV", "≤ 50 mV"),
    ("ser4_slots", "slot width spread, no mismatch", ("slot_spread_ps",), "{:.3f} ps", "≤ 40 ps"),
    ("ser4_slots", "Q against QB skew", ("q_qb_skew_ps",), "{:.1f} ps", "none"),
    ("leg_drive", "32-unit leg resistance", ("leg_r_w32_ohm",), "{:.1f} Ω", "198.4 Ω"),
    ("leg_drive", "smallest resistor share of a leg", ("resistor_share_min",), "{:.3f}", "≥ 0.75"),
    ("pad_cap", "pad_esd capacitance at mid-rail", ("pad_cap_ff",), "{:.1f} fF", "200 ± 20 fF"),
    ("segment_skew", "skew across the eight weights", ("seg_skew_ps",), "{:.2f} ps", "≤ 10 ps"),
    ("segment_skew", "TXP against TXN", ("txp_txn_skew_ps",), "{:.2f} ps", "plan 10 ps"),
    ("decap_rail", "decap capacitance", ("decap_pf",), "{:.0f} pF", "none"),
    ("decap_rail", "rail impedance peak, at", ("rail_z_peak_ohm", "rail_f_peak_mhz"),
     "{:.2f} Ω, {:.0f} MHz", "goal 2.5 Ω"),
)

OUTPUT = (
    ("Differential swing, peak to peak, codes 0 and 127", ("swing_vppd",), "{:.2f} V"),
    ("Common mode", ("common_mode_v",), "{:.3f} V"),
    ("Source impedance of each side (leg_drive, untrimmed)", ("side_ohm",), "{:.1f} Ω"),
    ("Differential impedance at 1 MHz / 1 GHz", ("zdiff_1mhz_ohm", "zdiff_1ghz_ohm"),
     "{:.1f} / {:.1f} Ω"),
    ("Edge time 20 to 80 %, rise / fall", ("edge_rise_ps", "edge_fall_ps"), "{:.1f} / {:.1f} ps"),
    ("Differential return loss sdd22 at 1 GHz", ("sdd22_db_1ghz",), "{:.1f} dB"),
)

BENCHES = sorted({entry[0] for entry in BLOCKS} | {"return_loss"})


class TableError(Exception):
    pass


def printed(path):
    # last "name = number" line of each name in a bench log
    if not path.is_file():
        raise TableError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                pass
    return figures


def logs(run_dir):
    found = {}
    for bench in BENCHES:
        for corner in CORNERS:
            found[bench, corner] = printed(run_dir / "spec" / bench / corner / "run.log")
    return found


def cell(figures, bench, corner, names, form):
    values = []
    for name in names:
        if name not in figures[bench, corner]:
            raise TableError(f"{bench} at {corner} printed no {name}")
        values.append(figures[bench, corner][name])
    return form.format(*values)


def blocks_table(figures):
    lines = ["| Bench | Figure | Typical | Slow | Fast | Target |",
             "|---|---|---|---|---|---|"]
    for bench, label, names, form, target in BLOCKS:
        cells = [cell(figures, bench, corner, names, form) for corner in CORNERS]
        lines.append(f"| {bench} | {label} | " + " | ".join(cells) + f" | {target} |")
    return lines


def output_table(figures):
    lines = ["| Figure | Typical | Slow | Fast |", "|---|---|---|---|"]
    for label, names, form in OUTPUT:
        cells = [cell(figures, "return_loss", corner, names, form) for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def replace(text, name, body):
    begin, end = f"<!-- {name}-table begin -->", f"<!-- {name}-table end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise TableError(f"{DATASHEET.name} must hold each {name}-table marker once")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: block_table.py RUN_NAME [RUN_DIR]", file=sys.stderr)
        return 2
    run_name = argv[0]
    run_dir = pathlib.Path(argv[1]) if len(argv) == 2 else ROOT / "build" / "blocks"
    try:
        figures = logs(run_dir)
        text = DATASHEET.read_text()
        for name, make in (("blocks", blocks_table), ("output", output_table)):
            lines = make(figures)
            lines += ["", f"Generated by scripts/block_table.py from {run_name}."]
            text = replace(text, name, "\n".join(lines))
    except (TableError, OSError) as error:
        print(f"block_table: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
