#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py                    Stock ORFS run and corner timing of lane_logic
# ------------------------------------------------------------------------------

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "lane_logic.sdc"
RTL_MAKEFILE = ROOT / "rtl" / "rtl.mk"
STAGE = Path("sky130hd") / "lane_logic" / "base"

THREADS = len(os.sched_getaffinity(0))
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
SEG_BITS = 64

# The flow's own worst slack and the corner runs below read the same odb and
# SPEF, so they may differ by rounding only.
AGREEMENT_NS = 0.002

FIGURE = re.compile(r"^(\w+) = (\S+)$")
WORST_PATH = re.compile(r"^worst_path (setup|hold) (\S+) (\S+) (\S+)$")
DRT_START = re.compile(r"^\[INFO DRT-0194\] Start detail routing\.")
DRT_ITERATION = re.compile(r"^\[INFO DRT-0195\] Start (\d+)\w* [\w ]*iteration")
DRT_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
DRT_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"{what} is not a number: {text!r}")
    if value != value or value in (float("inf"), float("-inf")):
        fail(f"{what} is not finite: {text}")
    return value


def work_folder():
    # Under signoff every bench runs in its own folder, and alone the flow
    # keeps its results under build/.
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return Path(folder).resolve() / "flow"
    return ROOT / "build" / "flow"


WORK = work_folder()
ORFS_WORK = WORK / "orfs"


def shown(path):
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def rtl_files():
    text = RTL_MAKEFILE.read_text().replace("\\\n", " ")
    match = re.search(r"^RTL_FILES\s*:=\s*(.+)$", text, re.MULTILINE)
    if not match:
        fail(f"no RTL_FILES in {RTL_MAKEFILE.relative_to(ROOT)}")
    files = match.group(1).split()
    missing = [name for name in files if not (ROOT / name).is_file()]
    if not files or missing:
        fail(f"RTL files missing: {' '.join(missing) or 'none listed'}")
    return files


def environment():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    paths = {corner: library / name for corner, name in CORNERS.items()}
    for path in paths.values():
        if not path.is_file():
            fail(f"missing Liberty {path.name}")
    return Path(os.environ["FLOW_HOME"]), paths


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run_flow(flow_home, files):
    if ORFS_WORK.exists():
        shutil.rmtree(ORFS_WORK)
    ORFS_WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={ORFS_WORK}",
        f"LANE_RTL_FILES={' '.join(files)}",
        f"NUM_CORES={THREADS}",
    ]
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"ORFS stopped with status {status}, see {shown(log)}")


def route_figures():
    log = ORFS_WORK / "logs" / STAGE / "5_2_route.log"
    if not log.is_file():
        fail("no detailed routing log")

    # one entry per detailed_route call: passes, last count, completed
    calls = []
    for line in log.read_text(errors="replace").splitlines():
        if DRT_START.match(line):
            calls.append({"passes": 0, "violations": None, "done": False})
            continue
        if not calls:
            continue
        call = calls[-1]
        if DRT_ITERATION.match(line):
            call["passes"] += 1
            call["violations"] = None
        match = DRT_VIOLATIONS.match(line)
        if match and call["passes"]:
            call["violations"] = int(match.group(1))
        if DRT_DONE.match(line):
            call["done"] = True

    if not calls:
        fail("detailed routing log holds no routing call")
    for index, call in enumerate(calls, 1):
        if not call["done"]:
            fail(f"detailed routing call {index} did not complete")
    last = calls[-1]
    if last["passes"] == 0 or last["violations"] is None:
        fail("last detailed routing call has no final violation count")

    # the stage's own metric holds the last call's count
    metrics = read_json(log.with_suffix(".json"), "detailed routing metrics")
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        fail(f"detailed routing metrics lack {key}")
    if number(str(metrics[key]), key) != last["violations"]:
        fail(f"{key} ({metrics[key]}) differs from the log's last count ({last['violations']})")
    return {
        "route_violations": last["violations"],
        "route_iterations": sum(call["passes"] for call in calls),
        "route_calls": len(calls),
    }


def read_json(path, what):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"{what} unreadable: {error}")


def final_metrics():
    metrics = read_json(ORFS_WORK / "logs" / STAGE / "6_report.json", "final metrics")
    keys = {
        "cells": "finish__design__instance__count__stdcell",
        "cell_area_um2": "finish__design__instance__area__stdcell",
        "core_area_um2": "finish__design__core__area",
        "utilisation": "finish__design__instance__utilization__stdcell",
        "setup_slack_ns": "finish__timing__setup__ws",
        "hold_slack_ns": "finish__timing__hold__ws",
    }
    figures = {}
    for name, key in keys.items():
        if key not in metrics:
            fail(f"final metrics lack {key}")
        figures[name] = number(str(metrics[key]), key)
    return figures


# ------------------------------------------------------------------------------
# Corner timing
# ------------------------------------------------------------------------------

# The flow loads both corners in one session, and its final report and metrics
# give only the worse of the two (finish__timing__setup__ws and __hold__ws).
# Each corner is therefore timed alone here, on the flow's final odb and SPEF,
# and the worse of the two is checked against the flow's own figure.

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
set sta_recovery_removal_checks_enabled 1

proc figure {{name value}} {{
    puts "$name = $value"
}}

# worst slack, recovery and removal included
figure setup_slack_ns [format %.4f [worst_slack -max]]
figure hold_slack_ns [format %.4f [worst_slack -min]]

# worst path of each kind, for the datasheet
foreach {{kind min_max}} {{setup max hold min}} {{
    set worst ""
    foreach path [find_timing_paths -path_delay $min_max -group_path_count 1 -sort_by_slack] {{
        if {{$worst == "" || [get_property $path slack] < [get_property $worst slack]}} {{
            set worst $path
        }}
    }}
    if {{$worst != ""}} {{
        puts [format "worst_path %s %s %s %.4f" $kind \\
            [get_full_name [get_property $worst startpoint]] \\
            [get_full_name [get_property $worst endpoint]] \\
            [get_property $worst slack]]
    }}
}}

# the SDC's transition and fanout limits and Liberty's capacitance limits
# The report comes first, because the fanout count alone crashes OpenSTA.
report_check_types -max_slew -max_capacitance -max_fanout -violators > {reports}/limits.rpt
figure slew_violations [sta::max_slew_violation_count]
figure capacitance_violations [sta::max_capacitance_violation_count]
figure fanout_violations [sta::max_fanout_violation_count]

# unconstrained endpoints, missing clocks or delays, loops
set problems 0
foreach problem [sta::check_timing_cmd 1 1 1 1 1 1 1] {{
    puts "check_setup: [lindex $problem 0]"
    foreach object [lrange $problem 1 end] {{ puts "  [get_full_name $object]" }}
    incr problems [expr {{max(1, [llength $problem] - 1)}}]
}}
figure timing_problems $problems

# every SEG bit timed both ways against clk250
set seg_timed 0
foreach port [get_ports seg*] {{
    set kinds 0
    foreach path [find_timing_paths -to $port -path_delay min_max] {{
        if {{[get_property [get_property $path endpoint_clock] name] == "clk250"}} {{
            incr kinds
        }}
    }}
    if {{$kinds == 2}} {{ incr seg_timed }}
}}
figure seg_ports_timed $seg_timed

# clk125 flops into clk250 flops
set crossing 0
foreach path [find_timing_paths -from [get_clocks clk125] -to [get_clocks clk250] \\
        -path_delay min_max -group_path_count 100000 -endpoint_path_count 1] {{
    set start [get_property $path startpoint]
    set end [get_property $path endpoint]
    if {{![get_property $start is_port] && ![get_property $end is_port]}} {{ incr crossing }}
}}
figure crossing_checks $crossing

report_checks -path_delay max -group_path_count 3 -fields {{slew cap fanout}} -digits 3 > {reports}/max.rpt
report_checks -path_delay min -group_path_count 3 -fields {{slew cap fanout}} -digits 3 > {reports}/min.rpt
report_checks -path_delay max -to [get_ports seg*] -digits 3 > {reports}/seg_max.rpt
report_checks -path_delay min -to [get_ports seg*] -digits 3 > {reports}/seg_min.rpt
report_checks -path_delay min_max -from [get_clocks clk125] -to [get_clocks clk250] -digits 3 > {reports}/crossing.rpt
"""


def time_corner(corner, liberty):
    final = ORFS_WORK / "results" / STAGE
    odb = final / "6_final.odb"
    spef = final / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            fail(f"missing {path.name}")
    reports = WORK / "sta" / corner
    reports.mkdir(parents=True, exist_ok=True)
    script = reports / "sta.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=liberty, odb=odb, sdc=SDC, spef=spef, reports=reports))
    log = reports / "sta.log"
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(script)]
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=reports).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^(\[ERROR|Error)", text, re.MULTILINE):
        print("\n".join(text.splitlines()[-20:]), file=sys.stderr)
        fail(f"timing at {corner} failed, see {shown(log)}")

    figures = {}
    paths = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), f"{corner} {match.group(1)}")
        match = WORST_PATH.match(line)
        if match:
            kind, start, end, slack = match.groups()
            paths[kind] = (start, end, number(slack, f"{corner} worst {kind} path slack"))
    wanted = ("setup_slack_ns", "hold_slack_ns", "timing_problems", "seg_ports_timed", "crossing_checks",
              "slew_violations", "capacitance_violations", "fanout_violations")
    absent = [name for name in wanted if name not in figures]
    absent += [f"worst {kind} path" for kind in ("setup", "hold") if kind not in paths]
    if absent:
        fail(f"timing at {corner} printed no {', '.join(absent)}")
    if figures["timing_problems"] != 0:
        print("\n".join(line for line in text.splitlines() if line.startswith(("check_setup", "  "))),
              file=sys.stderr)
        fail(f"timing at {corner} has unconstrained or unclocked points")
    if figures["seg_ports_timed"] != SEG_BITS:
        fail(f"only {figures['seg_ports_timed']:.0f} of {SEG_BITS} SEG bits are timed at {corner}")
    if figures["crossing_checks"] == 0:
        fail(f"no clk125 path into a clk250 register is timed at {corner}")
    figures["paths"] = paths
    return figures


def check_agreement(corners, metrics):
    for name in ("setup_slack_ns", "hold_slack_ns"):
        ours = min(figures[name] for figures in corners.values())
        if abs(ours - metrics[name]) > AGREEMENT_NS:
            fail(f"{name} of the corner runs ({ours:.4f}) differs from the flow's own "
                 f"({metrics[name]:.4f})")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    flow_home, libraries = environment()
    files = rtl_files()
    WORK.mkdir(parents=True, exist_ok=True)
    print(f"flow: {THREADS} threads, results in {shown(WORK)}", flush=True)

    start = time.monotonic()
    run_flow(flow_home, files)
    route = route_figures()
    metrics = final_metrics()
    corners = {corner: time_corner(corner, path) for corner, path in libraries.items()}
    check_agreement(corners, metrics)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # worst paths
    for corner, figures in corners.items():
        for kind in ("setup", "hold"):
            start_point, end_point, slack = figures["paths"][kind]
            print(f"worst {kind} path at {corner}: {start_point} -> {end_point}, slack {slack:+.3f} ns")

    # corner figures
    for corner, figures in corners.items():
        print(f"setup_slack_ns_{corner} = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_ns_{corner} = {figures['hold_slack_ns']:.4f}")
        print(f"crossing_checks_{corner} = {figures['crossing_checks']:.0f}")
        for name in ("slew_violations", "capacitance_violations", "fanout_violations"):
            print(f"{name}_{corner} = {figures[name]:.0f}")

    # judged figures
    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in corners.values()):.4f}")
    print(f"route_violations = {route['route_violations']}")
    print(f"route_iterations = {route['route_iterations']}")
    print(f"route_calls = {route['route_calls']}")

    # size and run time
    print(f"cells = {metrics['cells']:.0f}")
    print(f"cell_area_um2 = {metrics['cell_area_um2']:.0f}")
    print(f"core_area_um2 = {metrics['core_area_um2']:.0f}")
    print(f"utilisation_pct = {100 * metrics['utilisation']:.1f}")
    print(f"threads = {THREADS}")
    print(f"wall_minutes = {wall / 60:.1f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    main()
