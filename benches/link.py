#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# link.py                   whole transistor lane at one corner
# ------------------------------------------------------------------------------

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

LEAD_IN_CYCLES = 2
PRBS_SYMBOLS = 168
FIRST_COMPARED = 23
UI = 500e-12


def fail(message):
    print(f"link: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name, "")
    if not value:
        fail(f"{name} is not set")
    return value


def run(command, cwd, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        sys.stderr.write(Path(log).read_text()[-4000:])
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def link_file(target, name, run_dir):
    path = run_dir / name
    if path.resolve() == Path(target).resolve():
        return
    if path.exists() or path.is_symlink():
        path.unlink()
    path.symlink_to(Path(target).resolve())


def far_end_v0(root):
    # the far end's fixed V0, as its subcircuit line gives it
    for line in (root / "board" / "far_end.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "far_end"]:
            for word in words:
                if word.lower().startswith("v0="):
                    return float(word.split("=", 1)[1])
    fail("board/far_end.spice gives no v0 on its subcircuit line")


def write_state_files(hex_path, run_dir):
    # State k > 0 holds word k - 1, so the first CLK250 edge launches word 0,
    # which state 0 already shows from the start.
    words = [int(line, 16) for line in hex_path.read_text().split()]
    if not words:
        fail(f"{hex_path} holds no words")
    states = [words[0], *words]
    for name, shift in (("seg_states_hi.txt", 32), ("seg_states_lo.txt", 0)):
        lines = []
        for index, word in enumerate(states):
            half = (word >> shift) & 0xFFFFFFFF
            bits = " ".join("1s" if (half >> bit) & 1 else "0s" for bit in range(31, -1, -1))
            following = min(index + 1, len(states) - 1)
            lines.append(f"{index} {bits} 0 -> {following}")
            lines.append(f"  1 -> {following}")
        (run_dir / name).write_text("\n".join(lines) + "\n")


def launch_time(wave, lead_in, vdd):
    # CLK250 edge that launches the first PRBS word
    names = wave.readline().split()
    data = np.loadtxt(wave)
    if "v(clk250)" not in names:
        fail("no v(clk250) column in link_wave.txt")
    time = data[:, names.index("time")]
    clock = data[:, names.index("v(clk250)")] > vdd / 2
    rising = np.flatnonzero(~clock[:-1] & clock[1:]) + 1
    if len(rising) <= lead_in:
        fail(f"CLK250 rose {len(rising)} times, fewer than the lead-in")
    return float(time[rising[lead_in]])


def main():
    root = Path.cwd()
    run_dir = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    coefficients = os.environ.get("LINK_COEFFS", "fw/coeffs/first_cut.txt")
    run_dir.mkdir(parents=True, exist_ok=True)

    # stimulus
    sources = sorted(str(p) for p in (root / "fw").glob("*.c"))
    run(["gcc", "-O2", "-std=c11", "-Wall", "-Wextra", "-Werror", "-o",
         str(run_dir / "lane_stim"), *sources, "-lm"], run_dir, run_dir / "gcc.log")
    table = ["--reset-table"] if coefficients == "reset" else ["--coeffs", str(root / coefficients)]
    run([str(run_dir / "lane_stim"), *table,
         "--symbols", str(PRBS_SYMBOLS), "--lead-in", str(LEAD_IN_CYCLES),
         "--out", str(run_dir)], run_dir, run_dir / "lane_stim.log")
    write_state_files(run_dir / "seg.hex", run_dir)

    # run folder
    link_file(header, "header.spice", run_dir)
    link_file(netlist, "cells.spice", run_dir)
    pdk = env("PDK_ROOT")
    link_file(f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
              "stdcells.spice", run_dir)
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    shutil.copy(root / "benches" / "link.sp", run_dir / "link.sp")
    (run_dir / "link_wave.txt").unlink(missing_ok=True)

    # transient
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(["ngspice", "-b", "link.sp"], run_dir, run_dir / "link.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log = (run_dir / "link.log").read_text(errors="replace")
    for marker in ("Error", "error:", "Fatal", "simulation(s) aborted", "Timestep too small"):
        if marker in log:
            fail(f"ngspice reported '{marker}', see {run_dir / 'link.log'}")
    wave_path = run_dir / "link_wave.txt"
    if not wave_path.is_file():
        fail("ngspice wrote no link_wave.txt")
    with open(wave_path) as wave:
        t_first = launch_time(wave, LEAD_IN_CYCLES, vdd)

    # measurement
    arguments = ["--wave", str(wave_path), "--sent", str(run_dir / "sent.txt"),
                 "--y-col", "v(fe_y)", "--x-col", "v(fe_x)", "--supply-col", "i(vip)",
                 "--supply-sign", "-1", "--vdd", str(vdd), "--t-first", repr(t_first),
                 "--first", str(FIRST_COMPARED), "--ui", repr(UI)]
    measure_env = {**os.environ, "PYTHONPATH": str(root / "measure")}
    result = subprocess.run([sys.executable, "-m", "lanemeas.link", *arguments],
                            cwd=root, capture_output=True, text=True, env=measure_env)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        fail("measurement failed")
    sys.stdout.write(result.stdout)
    print(f"far_end_v0_mv = {far_end_v0(root) * 1e3:.1f}")
    print(f"prbs_symbols_sent = {PRBS_SYMBOLS}")
    print(f"lead_in_cycles = {LEAD_IN_CYCLES}")
    print(f"lane_cpu_minutes = {cpu / 60:.2f}")

    # eye picture, on request
    picture = os.environ.get("LINK_EYE_PNG", "")
    if picture:
        run([sys.executable, "-m", "lanemeas.plot_eye", *arguments, "--out", picture],
            root, run_dir / "plot_eye.log", env=measure_env)


if __name__ == "__main__":
    main()
