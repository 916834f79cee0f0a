#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossed.py                  block benches at crossed corners
# ------------------------------------------------------------------------------

import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LANE_CONFIG = Path("signoff/lane.toml")
OUT = Path("build/crossed")
JOBS = 2

# ------------------------------------------------------------------------------
# Corners outside the locked set
# ------------------------------------------------------------------------------

CORNERS = [
    {"name": "cold_slow",    "process": "ss", "vdd": 1.89, "temp": 0,  "res": "high", "cap": "high"},
    {"name": "hot_fast_low", "process": "ff", "vdd": 1.71, "temp": 85, "res": "low",  "cap": "low"},
    {"name": "fast_rc_high", "process": "ff", "vdd": 1.8,  "temp": 27, "res": "high", "cap": "high"},
    {"name": "slow_rc_low",  "process": "ss", "vdd": 1.8,  "temp": 27, "res": "low",  "cap": "low"},
    {"name": "hot_ff",       "process": "ff", "vdd": 1.89, "temp": 85, "res": "low",  "cap": "low"},
    {"name": "hot_sf",       "process": "sf", "vdd": 1.89, "temp": 85},
    {"name": "hot_fs",       "process": "fs", "vdd": 1.89, "temp": 85},
]

# shortest bench of each block
BENCHES = ["pad_cap", "leg_drive", "clkbuf_edge", "ser4_slots",
           "pulse_width", "mux2_window", "div2_start", "segment_skew"]

# ------------------------------------------------------------------------------
# Targets: bench, figure, lowest, highest, target as written
# ------------------------------------------------------------------------------

TARGETS = [
    ("clkbuf_edge",  "clkbuf_rise_ps",            None,  60,    "≤ 60 ps"),
    ("clkbuf_edge",  "clkbuf_fall_ps",            None,  60,    "≤ 60 ps"),
    ("div2_start",   "div2_phase_match",          1,     1,     "1"),
    ("div2_start",   "clk250_to_capture_ns",      3.2,   3.8,   "3.5 ± 0.3 ns"),
    ("div2_start",   "ck250b_after_a_ps",         900,   1100,  "1000 ± 100 ps"),
    ("mux2_window",  "mux2_setup_ok",             1,     1,     "1"),
    ("mux2_window",  "mux2_hold_ok",              1,     1,     "1"),
    ("mux2_window",  "mux2_glitch_count",         None,  0,     "0"),
    ("mux2_window",  "mux2_read_ok",              1,     1,     "1"),
    ("mux2_window",  "mux2_delayed_read_ok",      1,     1,     "1"),
    ("mux2_window",  "mux2_clk_to_y_ps",          None,  None,  "none"),
    ("mux2_window",  "mux2_select_to_b_ps",       None,  None,  "none"),
    ("mux2_window",  "mux2_setup_need_ps",        None,  None,  "none"),
    ("mux2_window",  "mux2_delayed_setup_need_ps", None, None,  "none"),
    ("mux2_window",  "mux2_hold_need_ps",         None,  None,  "none"),
    ("mux2_window",  "mux2_hold_droop_mv",        None,  50,    "≤ 50 mV"),
    ("mux2_window",  "mux2_droop_cycle",          None,  None,  "none"),
    ("pulse_width",  "p0_width_ps",               None,  None,  "500 ps"),
    ("pulse_width",  "pulse_spread_ps",           None,  20,    "≤ 20 ps (design target, row 40 ps)"),
    ("pulse_width",  "pb_skew_ps",                None,  None,  "none"),
    ("ser4_slots",   "slot_spread_ps",            None,  20,    "≤ 20 ps (design target, row 40 ps)"),
    ("ser4_slots",   "q_qb_skew_ps",              None,  None,  "none"),
    ("leg_drive",    "leg_r_w32_ohm",             None,  None,  "198.4 Ω at typical"),
    ("leg_drive",    "resistor_share_min",        0.75,  None,  "≥ 0.75"),
    ("leg_drive",    "leg_edge_worst_ps",         None,  100,   "≤ 100 ps"),
    ("pad_cap",      "pad_cap_ff",                180,   220,   "200 ± 20 fF"),
    ("segment_skew", "seg_skew_ps",               None,  10,    "≤ 10 ps"),
    ("segment_skew", "txp_txn_skew_ps",           None,  10,    "≤ 10 ps"),
]

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
NAME_LINE = re.compile(r"^([a-z][a-z0-9_]*): ([A-Za-z][A-Za-z0-9_.]*)\s*$")

# a figure shown with the name that the bench prints beside it
NAMED = {"mux2_droop_cycle": "mux2_droop_node"}


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return str(value)


def write_config(path):
    with open(ROOT / LANE_CONFIG, "rb") as handle:
        lane = tomllib.load(handle)

    lines = [
        "# " + "-" * 78,
        f"# {path.name:<28}block benches at crossed corners",
        "# " + "-" * 78,
        "",
        'kind = "models"',
        'kit  = "sky130"',
        "",
        "[models]",
        'no_liberty = "block benches only, no Liberty and no specification rows"',
    ]

    for corner in CORNERS:
        lines += ["", "[[corner]]"]
        lines += [f"{key:<7} = {toml_value(value)}" for key, value in corner.items()]

    lines += ["", "[library]"]
    lines += [f"{key:<9} = {toml_value(value)}" for key, value in lane["library"].items()]

    # drawn cells: their extracted netlists, as in the lane
    for cell in lane.get("cell", []):
        lines += ["", "[[cell]]"]
        lines += [f"{key:<6} = {toml_value(value)}" for key, value in cell.items()]

    for bench in lane["bench"]:
        if "deck" in bench or bench["name"] in BENCHES:
            lines += ["", "[[bench]]"]
            lines += [f"{key:<7} = {toml_value(value)}" for key, value in bench.items()]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_bench(config, bench, corner):
    out = OUT / "runs" / f"{bench}.{corner}"
    log = OUT / "runs" / f"{bench}.{corner}.txt"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out)]

    # os.wait4 gives the CPU time of this run alone, ngspice included
    with open(ROOT / log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    # a deck prints into run.log, a command bench into command.log
    figures = {}
    names = {}
    for log_name in ("run.log", "command.log"):
        run_log = ROOT / out / "spec" / bench / corner / log_name
        if not run_log.exists():
            continue
        for line in run_log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
            match = NAME_LINE.match(line.strip())
            if match:
                names[match.group(1)] = match.group(2)

    edges = [value for name, value in figures.items() if re.fullmatch(r"leg_edge_w\d+_ps", name)]
    if edges:
        figures["leg_edge_worst_ps"] = max(edges)

    cpu_s = usage.ru_utime + usage.ru_stime
    print(f"{bench:<13} {corner:<13} rc={process.returncode} cpu={cpu_s:7.1f} s", flush=True)
    return {"bench": bench, "corner": corner, "rc": process.returncode, "cpu_s": cpu_s,
            "figures": figures, "names": names, "command": " ".join(command)}


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def verdict(value, lowest, highest):
    if value is None:
        return "no figure"
    if lowest is None and highest is None:
        return "report"
    if lowest is not None and value < lowest:
        return "miss"
    if highest is not None and value > highest:
        return "miss"
    return "pass"


def commit_label():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return f"working tree after commit {head}" if dirty else f"commit {head}"


def main():
    parser = argparse.ArgumentParser(description="block benches at crossed corners")
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--corner", action="append", choices=[c["name"] for c in CORNERS])
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, (os.cpu_count() or 1) + 1))
    args = parser.parse_args()

    benches = args.bench or BENCHES
    corners = args.corner or [c["name"] for c in CORNERS]
    config = OUT / "crossed.toml"
    write_config(ROOT / config)
    label = commit_label()

    pairs = [(bench, corner) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(lambda pair: run_bench(config, *pair), pairs))

    # every figure of every run
    with open(ROOT / OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "value", "rc", "cpu_s", "run"])
        for run in runs:
            for name, value in run["figures"].items():
                writer.writerow([run["bench"], run["corner"], name, f"{value:.6g}",
                                 run["rc"], f"{run['cpu_s']:.1f}", label])

    # targets
    failures = 0
    misses = 0
    by_key = {(run["bench"], run["corner"]): run for run in runs}
    rows = []
    for bench, figure, lowest, highest, target in TARGETS:
        if bench not in benches:
            continue
        for corner in corners:
            run = by_key[(bench, corner)]
            value = run["figures"].get(figure) if run["rc"] == 0 else None
            result = verdict(value, lowest, highest)
            failures += result == "no figure"
            misses += result == "miss"
            shown = "-" if value is None else f"{value:.4g}"
            if value is not None and figure in NAMED:
                shown += " " + run["names"].get(NAMED[figure], "?")
            rows.append([bench, figure, corner, shown, target, result])

    with open(ROOT / OUT / "judged.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "figure", "corner", "value", "target", "verdict"])
        writer.writerows(rows)

    print()
    for row in rows:
        print(f"{row[0]:<13} {row[1]:<27} {row[2]:<13} {row[3]:>18}  {row[4]:<20} {row[5]}")

    cpu_total = sum(run["cpu_s"] for run in runs)
    print(f"\ncrossed: {len(runs)} runs on the {label}, {cpu_total:.0f} CPU s, "
          f"{misses} misses, {failures} figures missing")
    for run in runs:
        if run["rc"] != 0:
            print(f"crossed: {run['bench']} at {run['corner']} failed, see {OUT}/runs/"
                  f"{run['bench']}.{run['corner']}.txt")

    return 1 if failures or misses else 0


if __name__ == "__main__":
    sys.exit(main())
