#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_tables.py         datasheet tables from one sign-off run
# ------------------------------------------------------------------------------
# usage: python3 scripts/datasheet_tables.py RUN_NAME [BUILD_SIGNOFF_DIR]
#
# Reads the locked limits files, the values.csv that `signoff run` left for
# each configuration, the logs of its link, model, slots, rail and flow runs,
# the extracted netlists of the drawn cells and the cell sizes that make
# cell-sizes wrote, and rewrites each table between its markers in
# doc/datasheet.md and the results table of README.md. RUN_NAME names the run
# that made the values.
#
# usage: python3 scripts/datasheet_tables.py --blocks RUN_NAME [RUN_DIR]
#
# Reads the logs that `signoff sim signoff/lane.toml BENCH ... --corner
# typical,slow,fast --out RUN_DIR` left (make blocks) and rewrites the
# blocks-table and output-table of doc/datasheet.md. A figure that a bench did
# not print stops the script.

import csv
import pathlib
import sys
import tomllib

ROOT      = pathlib.Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.md"
CORNERS   = ("typical", "slow", "fast")

README    = ROOT / "README.md"

CONFIGS = (("lane", ROOT / "signoff" / "lane.limits.toml"),
           ("serialiser", ROOT / "signoff" / "serialiser.limits.toml"),
           ("pad", ROOT / "signoff" / "pad.limits.toml"),
           ("mux2", ROOT / "signoff" / "mux2.limits.toml"))

# drawn cells and the configuration whose run extracted each
DRAWN = (("pulse_gen", "serialiser"), ("ser4", "serialiser"),
         ("pad_esd", "pad"), ("mux2_latch", "mux2"))

SOURCES = {
    "link":       "transistors, drawn cells extracted",
    "slots":      "transistors, drawn cells extracted, 10 mismatch samples",
    "rail":       "transistors, drawn cells extracted",
    "model":      "model",
    "logic":      "RTL (Verilator, Icarus)",
    "flow":       "routed netlist (OpenROAD)",
    "pulse_width": "extracted layout",
    "ser4_slots": "extracted layout",
    "pad_cap":    "extracted layout",
    "mux2_window": "extracted layout",
}
SOURCE_OF_ROW = {"model_agreement": "model against transistors"}


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_rows(path):
    rows = tomllib.loads(path.read_text()).get("spec", [])
    if not rows:
        raise TableError(f"{path.name} holds no [[spec]] row")
    return rows


def read_values(path):
    # worst sample where a row has samples, by the sense of its limit
    values = {}
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: value {record['value']!r} of {record['row']}") from None
            values.setdefault((record["row"], corner), []).append(value)
    return values


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def number(value):
    if value == int(value) and abs(value) >= 1:
        return f"{int(value)}"
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}{unit}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}{unit}")
    text = ", ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def figure_text(row, values, corner):
    found = values.get((row["name"], corner))
    if not found:
        return None
    worst = min(found) if "min" in row else max(found)
    return number(worst)


def met(row, text):
    value = float(text)
    low = row.get("min", float("-inf"))
    high = row.get("max", float("inf"))
    return low <= value <= high


def spec_table(signoff_dir):
    lines = ["| Row | What it holds | Limit | Typical | Slow | Fast | Source |",
             "|---|---|---|---|---|---|---|"]
    missing = []
    for config, limits in CONFIGS:
        values = read_values(signoff_dir / config / "spec" / "values.csv")
        for row in read_rows(limits):
            cells = []
            for corner in CORNERS:
                if corner not in row.get("corners", CORNERS):
                    cells.append("–")
                    continue
                text = figure_text(row, values, corner)
                if text is None:
                    missing.append(f"{config}:{row['name']} at {corner}")
                    cells.append("not run")
                    continue
                cells.append(text if met(row, text) else f"{text} (missed)")
            bench = row["figure"].split(".")[0]
            source = SOURCE_OF_ROW.get(row["name"], SOURCES.get(bench, bench))
            about = row.get("about", "").replace("|", "/")
            lines.append(f"| {row['name']} | {about} | {limit_text(row)} | "
                         + " | ".join(cells) + f" | {source} |")
    lines.append("")
    lines.append("slot_spread gives the worst of its samples. An eye's width is the span of sampling "
                 "phases over which it has any vertical opening, which is wider than its opening at a "
                 "fixed decision threshold.")
    if missing:
        lines.append("Not run: " + ", ".join(missing) + ".")
    return lines


# ------------------------------------------------------------------------------
# Bench figures by corner
# ------------------------------------------------------------------------------

def printed(path):
    # name = number lines of a bench log
    figures = {}
    if not path.is_file():
        raise TableError(f"{path} is missing")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                pass
    return figures


def corner_logs(folder, log):
    return {corner: printed(folder / corner / log) for corner in CORNERS}


def need(figures, name, where):
    if name not in figures:
        raise TableError(f"{where} printed no {name}")
    return figures[name]


def figure_rows(logs, where, entries):
    lines = []
    for label, names, form in entries:
        cells = []
        for corner in CORNERS:
            values = [need(logs[corner], name, f"{where} at {corner}") for name in names]
            cells.append(form.format(*values))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


LINK_ENTRIES = (
    ("Eye heights, bottom / middle / top", ("eye_bottom_mv", "eye_middle_mv", "eye_top_mv"),
     "{:.1f} / {:.1f} / {:.1f} mV"),
    ("Eye widths, bottom / middle / top", ("eye_bottom_width_ui", "eye_middle_width_ui", "eye_top_width_ui"),
     "{:.3f} / {:.3f} / {:.3f} UI"),
    ("Model eye heights, same symbols", ("model_eye_bottom_mv", "model_eye_middle_mv", "model_eye_top_mv"),
     "{:.1f} / {:.1f} / {:.1f} mV"),
    ("Model eye error against transistors", ("model_error_pct",), "{:.1f} %"),
    ("Energy per bit", ("energy_pj_per_bit",), "{:.2f} pJ"),
    ("IP rail, lowest and highest", ("rail_min_v", "rail_max_v"), "{:.3f} to {:.3f} V"),
    ("Latency, sampling phase", ("latency_ui", "sampling_phase_ui"), "{:.0f} UI, {:.3f} UI"),
    ("Symbols sent, compared", ("prbs_symbols_sent", "symbols_compared"), "{:.0f}, {:.0f}"),
    ("CPU time of the transistor lane", ("lane_cpu_minutes",), "{:.1f} min"),
)

MODEL_ENTRIES = (
    ("Word clocks from reset release to trained", ("training_cycles",), "{:.0f}"),
    ("Trained flag, iterations", ("trained", "iterations"), "{:.0f}, {:.0f}"),
    ("Eye heights, bottom / middle / top", ("model_eye_bottom_mv", "model_eye_middle_mv", "model_eye_top_mv"),
     "{:.1f} / {:.1f} / {:.1f} mV"),
    ("Eye width", ("model_eye_width_ui",), "{:.3f} UI"),
    ("Level mismatch ratio", ("model_rlm",), "{:.3f}"),
    ("Margin at 1e-12, bottom / middle / top", ("margin_bottom_mv", "margin_middle_mv", "margin_top_mv"),
     "{:.1f} / {:.1f} / {:.1f} mV"),
    ("CPU time, block runs and model", ("block_cpu_minutes", "model_cpu_minutes"), "{:.2f} + {:.2f} min"),
)


def link_table(signoff_dir):
    logs = corner_logs(signoff_dir / "lane" / "spec" / "link", "command.log")
    return (["| Figure | Typical | Slow | Fast |", "|---|---|---|---|"]
            + figure_rows(logs, "link", LINK_ENTRIES))


def model_table(signoff_dir):
    logs = corner_logs(signoff_dir / "lane" / "spec" / "model", "command.log")
    return (["| Figure | Typical | Slow | Fast |", "|---|---|---|---|"]
            + figure_rows(logs, "model", MODEL_ENTRIES))


def slots_table(signoff_dir):
    folder = signoff_dir / "lane" / "spec" / "slots"
    lines = ["| Figure | Typical | Slow | Fast |", "|---|---|---|---|"]
    spread, low, high, count = [], [], [], []
    for corner in CORNERS:
        samples = sorted(folder.glob(f"{corner}_sample_*"))
        if not samples:
            raise TableError(f"{folder} holds no sample of {corner}")
        logs = [printed(sample / "post.log") for sample in samples]
        spread.append(max(need(log, "slot_spread_ui", f"slots {corner}") for log in logs))
        low.append(min(need(log, "rail_min_v", f"slots {corner}") for log in logs))
        high.append(max(need(log, "rail_max_v", f"slots {corner}") for log in logs))
        count.append(len(logs))
    lines.append("| Mismatch samples | " + " | ".join(f"{n}" for n in count) + " |")
    lines.append("| Slot width spread, worst sample | " + " | ".join(f"{v:.4f} UI" for v in spread) + " |")
    lines.append("| IP rail, lowest and highest of all samples | "
                 + " | ".join(f"{a:.3f} to {b:.3f} V" for a, b in zip(low, high)) + " |")
    return lines


def energy_table(signoff_dir):
    sys.path.insert(0, str(ROOT / "scripts"))
    import energy_budget
    lines = ["| Figure | Typical | Slow | Fast |", "|---|---|---|---|"]
    rows = []
    for corner in CORNERS:
        try:
            rows.append(energy_budget.budget(signoff_dir / "lane" / "spec" / "link" / corner))
        except energy_budget.BudgetError as error:
            raise TableError(str(error)) from None
    for label, name, form in (("Supply", "vdd_v", "{:.2f} V"),
                              ("Measured supply power", "measured_mw", "{:.1f} mW"),
                              ("SST DAC, settled, from the codes sent", "dac_static_mw", "{:.1f} mW"),
                              ("Switching, the difference", "switching_mw", "{:.1f} mW"),
                              ("Measured energy per bit", "measured_pj_per_bit", "{:.2f} pJ"),
                              ("SST DAC share", "dac_static_pj_per_bit", "{:.2f} pJ"),
                              ("Switching share", "switching_pj_per_bit", "{:.2f} pJ")):
        lines.append(f"| {label} | " + " | ".join(form.format(row[name]) for row in rows) + " |")
    return lines


RAIL_ENTRIES = (
    ("Largest dip below the supply, at the repeat rate", ("rail_droop_mv", "rail_droop_rate_mhz"),
     "{:.1f} mV at {:.0f} MHz"),
    ("Largest rise above the supply, at the repeat rate", ("rail_peak_mv", "rail_peak_rate_mhz"),
     "{:.1f} mV at {:.0f} MHz"),
    ("Clock and serialiser current, replayed", ("clock_current_ma",), "{:.2f} mA"),
    ("CPU time", ("rail_cpu_minutes",), "{:.1f} min"),
)


def rail_table(signoff_dir):
    logs = corner_logs(signoff_dir / "lane" / "spec" / "rail", "command.log")
    return (["| Figure | Typical | Slow | Fast |", "|---|---|---|---|"]
            + figure_rows(logs, "rail", RAIL_ENTRIES))


def flow_log(signoff_dir):
    path = signoff_dir / "lane" / "spec" / "flow" / "typical" / "command.log"
    figures = printed(path)
    paths = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("worst ") and ", slack " in line:
            head, slack = line.rsplit(", slack ", 1)
            kind, rest = head[len("worst "):].split(" path at ", 1)
            corner, route = rest.split(": ", 1)
            paths[kind, corner] = (route, slack)
    return figures, paths


def flow_table(signoff_dir):
    figures, paths = flow_log(signoff_dir)
    lines = ["| Figure | Slow | Fast |", "|---|---|---|"]
    for label, name, form in (("Setup slack", "setup_slack_ns", "{:+.3f} ns"),
                              ("Hold slack", "hold_slack_ns", "{:+.3f} ns"),
                              ("Slew violations", "slew_violations", "{:.0f}"),
                              ("Capacitance violations", "capacitance_violations", "{:.0f}"),
                              ("Fanout violations", "fanout_violations", "{:.0f}")):
        cells = [form.format(need(figures, f"{name}_{corner}", "flow")) for corner in ("slow", "fast")]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    for kind in ("setup", "hold"):
        cells = []
        for corner in ("slow", "fast"):
            if (kind, corner) not in paths:
                raise TableError(f"flow printed no worst {kind} path at {corner}")
            route, slack = paths[kind, corner]
            cells.append(f"`{route.replace('|', '/').replace('`', '')}` ({slack})")
        lines.append(f"| Worst {kind} path | " + " | ".join(cells) + " |")
    lines += ["", "| Figure | Value |", "|---|---|"]
    for label, name, form in (("Cells", "cells", "{:,.0f}"),
                              ("Cell area", "cell_area_um2", "{:,.0f} µm²"),
                              ("Core area", "core_area_um2", "{:,.0f} µm²"),
                              ("Utilisation", "utilisation_pct", "{:.1f} %"),
                              ("Detailed routing violations", "route_violations", "{:.0f}"),
                              ("Detailed routing passes, routing calls", None, None),
                              ("Threads, wall time, CPU time", None, None)):
        if name is None and label.startswith("Detailed"):
            value = (f"{need(figures, 'route_iterations', 'flow'):.0f}, "
                     f"{need(figures, 'route_calls', 'flow'):.0f}")
        elif name is None:
            value = (f"{need(figures, 'threads', 'flow'):.0f}, {need(figures, 'wall_minutes', 'flow'):.1f} min, "
                     f"{need(figures, 'cpu_minutes', 'flow'):.1f} min")
        else:
            value = form.format(need(figures, name, "flow"))
        lines.append(f"| {label} | {value} |")
    return lines


def drawn_figures(signoff_dir, cell, config):
    # device count and summed wiring capacitance of the extracted netlist that
    # the configuration's run simulated
    netlist = signoff_dir / config / "netlists" / f"{cell}.spice"
    if not netlist.is_file():
        raise TableError(f"{netlist} is missing")
    devices, wiring = 0, 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx" and any(word.startswith("sky130_fd_pr__") for word in words):
            devices += 1
        elif words[0][0] in "Cc" and len(words) >= 4:
            try:
                wiring += float(words[3])
            except ValueError:
                raise TableError(f"{netlist}: capacitor value {words[3]!r}") from None
    return devices, wiring


def cell_sizes(signoff_dir):
    path = signoff_dir.parent / "layout" / "sizes.txt"
    if not path.is_file():
        raise TableError(f"{path} is missing (make cell-sizes)")
    sizes = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 3:
            raise TableError(f"{path}: line {line!r}")
        sizes[words[0]] = (float(words[1]), float(words[2]))
    return sizes


def cells_table(signoff_dir):
    sizes = cell_sizes(signoff_dir)
    lines = ["| Cell | Size | Area | Wiring capacitance | Devices | Judged by |",
             "|---|---|---|---|---|---|"]
    for cell, config in DRAWN:
        if cell not in sizes:
            raise TableError(f"no size of {cell}")
        width, height = sizes[cell]
        devices, wiring = drawn_figures(signoff_dir, cell, config)
        lines.append(f"| {cell} | {width:.2f} × {height:.2f} µm | {width * height:.1f} µm² | "
                     f"{wiring * 1e15:.1f} fF | {devices} | signoff/{config}.toml |")
    return lines


def readme_table(signoff_dir):
    values = {}
    for config, _ in CONFIGS:
        for key, found in read_values(signoff_dir / config / "spec" / "values.csv").items():
            values[config, *key] = found
    flow, _ = flow_log(signoff_dir)

    link = corner_logs(signoff_dir / "lane" / "spec" / "link", "command.log")

    def worst(config, row, corner, sense):
        if row == "energy":
            # the row holds typical only; the link bench prints every corner
            return need(link[corner], "energy_pj_per_bit", f"link at {corner}")
        found = values.get((config, row, corner))
        if not found:
            raise TableError(f"{config}:{row} has no value at {corner}")
        return min(found) if sense == "min" else max(found)

    lines = ["| Figure | Typical | Slow | Fast | Limit |", "|---|---|---|---|---|"]
    for label, config, row, sense, form, limit in (
            ("Symbol errors (134 compared)", "lane", "prbs_errors", "max", "{:.0f}", "0"),
            ("Worst eye height at the far end", "lane", "eye_height", "min", "{:.1f} mV", "≥ 60 mV"),
            ("Worst eye width", "lane", "eye_width", "min", "{:.3f} UI", "≥ 0.30 UI"),
            ("Level mismatch ratio", "lane", "level_mismatch", "min", "{:.3f}", "≥ 0.93"),
            ("Energy per bit", "lane", "energy", "max", "{:.2f} pJ", "≤ 80 pJ at typical"),
            ("Slot spread, worst of 10 samples", "lane", "slot_spread", "max", "{:.4f} UI", "≤ 0.08 UI"),
            ("Model against transistors", "lane", "model_agreement", "max", "{:.1f} %", "≤ 20 %"),
            ("Word clocks to a trained table", "lane", "training_time", "max", "{:.0f}", "≤ 125,000"),
            ("Margin at 1e-12, model estimate", "lane", "margin_stretch", "min", "{:.1f} mV", "≥ 25 mV"),
            ("IP rail dip, resonant pattern (the project's own row)", "lane", "rail_droop", "max", "{:.1f} mV", "≤ 50 mV"),
            ("pad_esd capacitance, extracted", "pad", "pad_cap", "max", "{:.1f} fF", "180 to 220 fF"),
            ("mux2_latch droop, extracted", "mux2", "mux2_droop", "max", "{:.1f} mV", "≤ 50 mV")):
        cells = []
        for corner in CORNERS:
            cells.append(form.format(worst(config, row, corner, sense)))
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {limit} |")
    for label, name in (("Logic setup slack, routed, 5 % derate", "setup_slack_ns"),
                        ("Logic hold slack, routed, 5 % derate", "hold_slack_ns")):
        lines.append(f"| {label} | – | {need(flow, name + '_slow', 'flow'):+.3f} ns | "
                     f"{need(flow, name + '_fast', 'flow'):+.3f} ns | ≥ 0 |")
    return lines


TABLES = {"spec": spec_table, "link": link_table, "model": model_table,
          "slots": slots_table, "energy": energy_table, "rail": rail_table,
          "flow": flow_table, "cells": cells_table}


# ------------------------------------------------------------------------------
# Block benches (make blocks): the last "name = value" line that each bench
# printed at each corner
# ------------------------------------------------------------------------------

# (bench, label, figures, format, target)
BLOCKS = (
    ("clkbuf_edge", "20–80 % rise / fall at pulse_gen", ("clkbuf_rise_ps", "clkbuf_fall_ps"),
     "{:.1f} / {:.1f} ps", "≤ 60 ps"),
    ("div2_start", "phase equal from both initial states", ("div2_phase_match",), "{:.0f}", "1"),
    ("ck250_tree", "CK180 to the farthest CKC pin", ("ck250_delay_ps",), "{:.0f} ps", "none"),
    ("ck250_tree", "20–80 % rise / fall at the farthest CKC pin", ("ck250a_edge_ps", "ck250a_fall_edge_ps"),
     "{:.1f} / {:.1f} ps", "≤ 100 ps"),
    ("ck250_tree", "CK250AB against CK250A at the pins, A rising / falling", ("ab_skew_rise_ps", "ab_skew_fall_ps"),
     "{:.1f} / {:.1f} ps", "none"),
    ("ck250_tree", "spare of Y to the ser4 windows, streams 0 and 1 / 2 and 3", ("y01_spare_ps", "y23_spare_ps"),
     "{:.0f} / {:.0f} ps", "≥ 150 ps"),
    ("ck250_tree", "local clocks of eight segments, energy per bit", ("tree_energy_pj_per_bit",), "{:.2f} pJ", "none"),
    ("div2_start", "CLK250 rise to CK250A capture edge", ("clk250_to_capture_ns",), "{:.2f} ns",
     "3.5 ± 0.3 ns"),
    ("div2_start", "CK250B after CK250A", ("ck250b_after_a_ps",), "{:.0f} ps", "1000 ± 100 ps"),
    ("pulse_width", "P0 width, spread of the four", ("p0_width_ps", "pulse_spread_ps"),
     "{:.1f} ps, {:.2f} ps", "one UI (500 ps), spread ≤ 40 ps"),
    ("pulse_width", "P against PB skew", ("pb_skew_ps",), "{:.2f} ps", "none"),
    ("clocks_stopped", "static current, worst ser4 / pulse_gen", ("ser4_static_ua", "pulse_gen_static_ua"),
     "{:.3f} / {:.3f} µA", "≤ 10 µA a ser4"),
    ("mux2_window", "capture with data 0.5 ns before and after CKC", ("mux2_setup_ok", "mux2_hold_ok"),
     "{:.0f} / {:.0f}", "1 / 1"),
    ("mux2_window", "Y held in the ser4 read windows, streams 0 and 1 / 2 and 3",
     ("mux2_read_ok", "mux2_delayed_read_ok"), "{:.0f} / {:.0f}", "1 / 1"),
    ("mux2_window", "CKC to Y, CKS to Y of streams 2 and 3", ("mux2_clk_to_y_ps", "mux2_delayed_clk_to_y_ps"),
     "{:.1f} / {:.1f} ps", "none"),
    ("mux2_window", "setup need", ("mux2_setup_need_ps",), "{:.1f} ps", "none"),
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


def block_logs(run_dir):
    # a deck prints into run.log, a command bench into command.log
    found = {}
    for bench in BENCHES:
        for corner in CORNERS:
            folder = run_dir / "spec" / bench / corner
            log = folder / "run.log"
            found[bench, corner] = printed(log if log.is_file() else folder / "command.log")
    return found


def block_cell(figures, bench, corner, names, form):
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
        cells = [block_cell(figures, bench, corner, names, form) for corner in CORNERS]
        lines.append(f"| {bench} | {label} | " + " | ".join(cells) + f" | {target} |")
    return lines


def output_table(figures):
    lines = ["| Figure | Typical | Slow | Fast |", "|---|---|---|---|"]
    for label, names, form in OUTPUT:
        cells = [block_cell(figures, "return_loss", corner, names, form) for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def replace(text, name, body):
    begin, end = f"<!-- {name}-table begin -->", f"<!-- {name}-table end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise TableError(f"the document must hold each {name}-table marker once")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def arguments(argv, usage, default_dir):
    # RUN_NAME and an optional folder, or None after printing the usage
    if len(argv) not in (1, 2):
        print(f"usage: {usage}", file=sys.stderr)
        return None
    return argv[0], pathlib.Path(argv[1]) if len(argv) == 2 else default_dir


def rewrite(text, makers, source, stamp):
    # each (name, make) table of the text made again from source, stamped
    for name, make in makers:
        text = replace(text, name, "\n".join(make(source) + ["", stamp]))
    return text


def main(argv):
    # --blocks RUN_NAME [RUN_DIR]: the block and output tables from make blocks
    blocks = argv[:1] == ["--blocks"]
    usage = ("datasheet_tables.py --blocks RUN_NAME [RUN_DIR]" if blocks
             else "datasheet_tables.py RUN_NAME [BUILD_SIGNOFF_DIR]")
    given = arguments(argv[1:] if blocks else argv, usage,
                      ROOT / "build" / ("blocks" if blocks else "signoff"))
    if given is None:
        return 2
    run_name, folder = given
    try:
        if blocks:
            stamp = f"Generated by scripts/datasheet_tables.py --blocks from {run_name}."
            text = rewrite(DATASHEET.read_text(), (("blocks", blocks_table), ("output", output_table)),
                           block_logs(folder), stamp)
            readme = None
        else:
            stamp = f"Generated by scripts/datasheet_tables.py from the {run_name}."
            text = rewrite(DATASHEET.read_text(), TABLES.items(), folder, stamp)
            readme = rewrite(README.read_text(), (("results", readme_table),), folder, stamp)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    if readme is not None:
        README.write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
