#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lane.py                   model and transistor lane at one corner
# ------------------------------------------------------------------------------

import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from lanemeas import compare  # noqa: E402
from lanemeas.eye import Settings, align_and_measure, top_level_mean  # noqa: E402
from lanemeas.tables import MeasurementError, read_symbols, read_wave  # noqa: E402
from pad_wiring import WiringError, corner_netlist  # noqa: E402

LEAD_IN_CYCLES = 2
FIRST_COMPARED = 23
UI             = 500e-12
COMPRESSION    = 0.2
STEP_DT        = UI / 128
STEP_SPAN      = 60e-9
STEP_START     = 1e-9
STEP_EDGE      = 10e-12
WEIGHTS        = (1, 2, 4, 8, 16, 32)
SLOTS          = 4
SEG_SYMBOLS    = 8
PARALLEL_RUNS  = 2

LANE_TB = Path("build") / "tb" / "lane_tb"
BLOCKS  = Path("benches") / "blocks"

LOG_MARKERS = ("Error", "error:", "Fatal", "simulation(s) aborted", "Timestep too small")

# figures that each block deck must print
DECK_FIGURES = {
    "legs_dc": [f"leg_{side}_ohm_{w}" for w in WEIGHTS for side in ("up", "down")],
    "timing":  [f"leg_{name}_{w}" for w in WEIGHTS
                for name in ("delay_rise_s", "delay_fall_s", "edge_s")]
               + [f"slot_pad_s_{k}" for k in range(SLOTS)] + ["slot_latency_s"],
    "pad":     ["pad_cap_f"],
    "step":    ["step_final_v"],
}

SEGMENT_WEIGHTS = (1, 2, 4, 8, 16, 32, 32, 32)

TRAINING_FIGURES = ("training_cycles", "trained", "iterations")

SWEEP_VARIABLES = ("LANE_LOSS_SCALE", "LANE_COMPRESSION", "LANE_V0")

MODEL_FIGURES = ("margin_mv", "model_eye_bottom_mv", "model_eye_middle_mv", "model_eye_top_mv",
                 "model_rlm", "model_eye_width_ui")


class LaneError(Exception):
    pass


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name, "")
    if not value:
        raise LaneError(f"{name} is not set")
    return value


def stage(text):
    # progress for scripts/lane_sim.sh, which follows the log
    print(f"stage: {text}", file=sys.stderr, flush=True)


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Figures and parameter file
# ------------------------------------------------------------------------------

def parse_figures(text, names, source):
    try:
        return compare.parse_figures(text, names, source)
    except MeasurementError as error:
        raise LaneError(str(error)) from None


def far_end_v0(root):
    # the far end's fixed V0, as its subcircuit line gives it
    for line in (root / "board" / "far_end.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "far_end"]:
            for word in words:
                if word.lower().startswith("v0="):
                    return float(word.split("=", 1)[1])
    raise LaneError("board/far_end.spice gives no v0 on its subcircuit line")


def model_parameters(blocks, vdd, v0, step_name, compression=COMPRESSION):
    missing = [name for names in DECK_FIGURES.values() for name in names if name not in blocks]
    if missing:
        raise LaneError(f"no block figure {', '.join(missing)}")

    params = {"vdd_v": vdd, "ui_s": UI, "v0_v": v0, "compression": compression}
    for w in WEIGHTS:
        for name in ("up_ohm", "down_ohm", "delay_rise_s", "delay_fall_s", "edge_s"):
            params[f"leg_{name}_{w}"] = blocks[f"leg_{name}_{w}"]

    # The model starts slot k at t_launch + slot_start_s_k and adds each leg's
    # own delay from the ser4 Q edge. The deck measures the slot starts at the
    # 32-unit pads from P0 and the latency from the launching CLK250 edge to
    # P0, so the 32-unit leg's mean delay is taken back out here.
    leg_32 = (blocks["leg_delay_rise_s_32"] + blocks["leg_delay_fall_s_32"]) / 2
    for k in range(SLOTS):
        params[f"slot_start_s_{k}"] = blocks["slot_latency_s"] + blocks[f"slot_pad_s_{k}"] - leg_32

    params["step_dt_s"] = STEP_DT
    params["step_file"] = step_name
    return params


def write_parameters(path, params):
    lines = []
    for name, value in params.items():
        if isinstance(value, str):
            if not value or any(character.isspace() for character in value):
                raise LaneError(f"parameter {name} = {value!r} is not one word")
            lines.append(f"{name} {value}")
        else:
            value = float(value)
            if not math.isfinite(value):
                raise LaneError(f"parameter {name} is not finite")
            lines.append(f"{name} {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def write_step(wave_path, step_path):
    # Samples start at the 50 % point of the source ramp and are taken
    # relative to the far-end level before the step.
    lines = Path(wave_path).read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(x)"]:
        raise LaneError(f"{wave_path} does not start with the columns time v(x)")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise LaneError(f"{wave_path}: {error}") from None
    if data.shape[0] < 1000 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise LaneError(f"{wave_path} holds {data.shape[0]} rows or values that are not finite")
    time, x = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise LaneError(f"{wave_path}: time does not increase")
    origin = STEP_START + STEP_EDGE / 2
    count = int(round(STEP_SPAN / STEP_DT)) + 1
    if time[-1] < origin + (count - 1) * STEP_DT:
        raise LaneError(f"{wave_path} ends at {time[-1]:.4e} s, before the step span")
    before = np.interp(STEP_START, time, x)
    samples = np.interp(origin + np.arange(count) * STEP_DT, time, x) - before
    Path(step_path).write_text("".join(f"{value:.9e}\n" for value in samples))
    return samples


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def link_file(target, name, run_dir):
    path = run_dir / name
    if path.resolve() == Path(target).resolve():
        return
    if path.exists() or path.is_symlink():
        path.unlink()
    path.symlink_to(Path(target).resolve())


def prepare_run_dir(root, run_dir, header, netlist):
    run_dir.mkdir(parents=True, exist_ok=True)
    link_file(header, "header.spice", run_dir)
    link_file(netlist, "cells.spice", run_dir)
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{root}' )\n")


def prepare_corner_run(root):
    # run folder with the corner's header and the cells, pad_esd's wiring
    # scaled to the corner's capacitance
    run_dir = Path(env("SIGNOFF_DIR"))
    netlist, scaled, pad_ff = corner_netlist(root, run_dir, env("SIGNOFF_NETLIST"), env("SIGNOFF_CAP"))
    prepare_run_dir(root, run_dir, env("SIGNOFF_HEADER"), netlist)
    return run_dir, scaled, pad_ff


def start_ngspice(deck, run_dir):
    log = open(run_dir / f"{deck.stem}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def finish_ngspice(deck, process, log, run_dir):
    returncode = process.wait()
    log.close()
    log_path = run_dir / f"{deck.stem}.log"
    text = log_path.read_text(errors="replace")
    if returncode != 0:
        sys.stderr.write(text[-4000:])
        raise LaneError(f"ngspice exited with {returncode} on {deck.name}, see {log_path}")
    for marker in LOG_MARKERS:
        if marker in text:
            raise LaneError(f"ngspice reported '{marker}' on {deck.name}, see {log_path}")
    return text


def run_decks(names, root, run_dir):
    # at most PARALLEL_RUNS ngspice runs at once
    texts = {}
    pending = list(names)
    running = []
    try:
        while pending or running:
            while pending and len(running) < PARALLEL_RUNS:
                deck = run_dir / f"{pending.pop(0)}.sp"
                shutil.copy(root / BLOCKS / deck.name, deck)
                running.append((deck, *start_ngspice(deck, run_dir)))
            deck, process, log = running[0]
            texts[deck.stem] = finish_ngspice(deck, process, log, run_dir)
            running.pop(0)
    finally:
        for _, process, log in running:
            process.kill()
            process.wait()
            log.close()
    return {name: parse_figures(texts[name], DECK_FIGURES[name], f"{name}.log")
            for name in names}


def source_ohm(figures):
    # Every leg drives the pad from one rail or the other, so the DAC's source
    # resistance is all eight segments in parallel, up and down averaged.
    conductance = 0.0
    for weight in SEGMENT_WEIGHTS:
        up = figures[f"leg_up_ohm_{weight}"]
        down = figures[f"leg_down_ohm_{weight}"]
        if not (up > 0 and down > 0):
            raise LaneError(f"leg resistance of weight {weight} is not positive")
        conductance += (1 / up + 1 / down) / 2
    return 1 / conductance


def block_runs(root, run_dir, loss_scale=1.0):
    # The step deck waits for the pad capacitance, the other three run first.
    figures = {}
    for group in run_decks(["timing", "legs_dc", "pad"], root, run_dir).values():
        figures.update(group)
    (run_dir / "step_pad.spice").write_text(f".param pad_f = {figures['pad_cap_f']!r}\n"
                                            f".param rsource = {source_ohm(figures)!r}\n"
                                            f".param loss_scale = {loss_scale!r}\n")
    (run_dir / "step_wave.txt").unlink(missing_ok=True)
    figures.update(run_decks(["step"], root, run_dir)["step"])
    write_step(run_dir / "step_wave.txt", run_dir / "step.txt")
    return figures


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def run_model(root, run_dir, params_path):
    binary = root / LANE_TB
    if not os.access(binary, os.X_OK):
        raise LaneError(f"{LANE_TB} is missing, build it with make all")
    # LANE_TABLE=reset sends the reset table untrained, for the far end's V0
    untrained = os.environ.get("LANE_TABLE", "trained") == "reset"
    case = ["+case=untrained"] if untrained else ["+case=train", f"+trace={run_dir / 'training.txt'}"]
    command = [str(binary), *case, f"+params={params_path}", f"+seg={run_dir / 'seg.hex'}",
               f"+sent={run_dir / 'sent.txt'}", f"+wave={run_dir / 'model_wave.txt'}"]
    for name in ("training.txt", "seg.hex", "sent.txt", "model_wave.txt"):
        (run_dir / name).unlink(missing_ok=True)
    log_path = run_dir / "model.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=root, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        log.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:])
        raise LaneError(f"lane_tb exited with {result.returncode}, see {log_path}")
    if untrained:
        return {}
    return parse_figures(result.stdout, TRAINING_FIGURES, "model.log")


def launch_time(wave_path, lead_in, vdd):
    # CLK250 edge that launches the first PRBS word
    with open(wave_path) as wave:
        names = wave.readline().split()
        if "time" not in names or "v(clk250)" not in names:
            raise LaneError(f"{wave_path} has no time or v(clk250) column")
        data = np.loadtxt(wave, ndmin=2)
    time = data[:, names.index("time")]
    clock = data[:, names.index("v(clk250)")] > vdd / 2
    rising = np.flatnonzero(~clock[:-1] & clock[1:]) + 1
    if len(rising) <= lead_in:
        raise LaneError(f"CLK250 rose {len(rising)} times in {wave_path}, fewer than the lead-in")
    return float(time[rising[lead_in]])


def untrained_v0(run_dir, vdd):
    # mean of x at the sampling instant over the top symbols of an untrained model run
    wave_path = run_dir / "model_wave.txt"
    try:
        t_first = launch_time(wave_path, LEAD_IN_CYCLES, vdd)
        wave = read_wave(wave_path, ["v(fe_x)", "v(fe_y)"])
        sent = read_symbols(run_dir / "sent.txt")
        grid, eye = align_and_measure(wave, sent, "v(fe_y)", t_first, Settings())
        return top_level_mean(grid, "v(fe_x)", eye, sent)
    except (MeasurementError, OSError, ValueError) as error:
        raise LaneError(f"no V0 from {wave_path}: {error}") from None


def measure(module, arguments, root, log_path):
    measure_env = {**os.environ, "PYTHONPATH": str(root / "measure")}
    result = subprocess.run([sys.executable, "-m", f"lanemeas.{module}", *arguments],
                            cwd=root, capture_output=True, text=True, env=measure_env)
    Path(log_path).write_text(result.stdout + result.stderr)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise LaneError(f"lanemeas.{module} failed, see {log_path}")
    return result.stdout


def measure_model(root, run_dir, vdd, count=None, lane_figures=None):
    wave = run_dir / "model_wave.txt"
    arguments = ["--wave", str(wave), "--sent", str(run_dir / "sent.txt"),
                 "--y-col", "v(fe_y)", "--t-first", repr(launch_time(wave, LEAD_IN_CYCLES, vdd)),
                 "--first", str(FIRST_COMPARED), "--ui", repr(UI)]
    if count is not None:
        arguments += ["--count", str(count)]
    if lane_figures is not None:
        arguments += ["--lane", str(lane_figures)]
    return measure("compare", arguments, root, run_dir / "compare.log")


def sweep_setting(name, default, lowest):
    text = os.environ.get(name, "")
    if not text:
        return default
    try:
        value = float(text)
    except ValueError:
        raise LaneError(f"{name} = {text!r} is not a number") from None
    if not (math.isfinite(value) and value >= lowest):
        raise LaneError(f"{name} = {text} is not at least {lowest}")
    return value


def sweep_settings(root):
    # channel and far end of a make sweep point, the bench's own without them
    return {"loss_scale":  sweep_setting("LANE_LOSS_SCALE", 1.0, 0.1),
            "compression": sweep_setting("LANE_COMPRESSION", COMPRESSION, 0.0),
            "v0":          sweep_setting("LANE_V0", far_end_v0(root), 0.1)}


def model_stage(root, run_dir, vdd, sweep):
    start = child_cpu_s()
    blocks = block_runs(root, run_dir, sweep["loss_scale"])
    block_cpu = child_cpu_s() - start

    params = model_parameters(blocks, vdd, sweep["v0"], "step.txt", sweep["compression"])
    write_parameters(run_dir / "params.txt", params)

    start = child_cpu_s()
    training = run_model(root, run_dir, run_dir / "params.txt")
    model_cpu = child_cpu_s() - start
    return blocks, params, training, block_cpu, model_cpu


def print_model(params, blocks, training, model_text):
    parse_figures(model_text, MODEL_FIGURES, "compare.log")
    for name in TRAINING_FIGURES:
        if name in training:
            print(f"{name} = {int(training[name])}")
    sys.stdout.write(model_text)
    for name, value in params.items():
        if name.startswith(("leg_", "slot_")):
            print(f"{name} = {value:.6g}")
    print(f"pad_cap_f = {blocks['pad_cap_f']:.6g}")


# ------------------------------------------------------------------------------
# Transistor lane
# ------------------------------------------------------------------------------

def write_state_files(hex_path, run_dir):
    # State k > 0 holds word k - 1, so the first CLK250 edge launches word 0,
    # which state 0 already shows from the start.
    words = [int(line, 16) for line in hex_path.read_text().split()]
    if not words:
        raise LaneError(f"{hex_path} holds no words")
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
    return len(words)


def count_symbols(sent_path):
    return sum(1 for line in sent_path.read_text().splitlines()
               if line.strip() and not line.lstrip().startswith("#"))


def link_stage(root, run_dir, vdd):
    # stimulus from the trained model
    words = write_state_files(run_dir / "seg.hex", run_dir)
    symbols = count_symbols(run_dir / "sent.txt")
    if words != LEAD_IN_CYCLES + symbols // SEG_SYMBOLS or symbols % SEG_SYMBOLS:
        raise LaneError(f"seg.hex holds {words} words for {symbols} symbols "
                        f"and {LEAD_IN_CYCLES} lead-in cycles")

    # run folder
    pdk = env("PDK_ROOT")
    link_file(f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
              "stdcells.spice", run_dir)
    shutil.copy(root / "benches" / "link.sp", run_dir / "link.sp")
    (run_dir / "link_wave.txt").unlink(missing_ok=True)

    # transient
    start = child_cpu_s()
    deck = run_dir / "link.sp"
    finish_ngspice(deck, *start_ngspice(deck, run_dir), run_dir)
    cpu = child_cpu_s() - start
    wave_path = run_dir / "link_wave.txt"
    if not wave_path.is_file():
        raise LaneError("ngspice wrote no link_wave.txt")
    t_first = launch_time(wave_path, LEAD_IN_CYCLES, vdd)

    # measurement
    arguments = ["--wave", str(wave_path), "--sent", str(run_dir / "sent.txt"),
                 "--y-col", "v(fe_y)", "--x-col", "v(fe_x)", "--supply-col", "i(vip)",
                 "--supply-sign", "-1", "--vdd", str(vdd), "--t-first", repr(t_first),
                 "--first", str(FIRST_COMPARED), "--ui", repr(UI)]
    link_text = measure("link", [*arguments, "--rail-cols", "v(rail_vdd)", "v(rail_vss)"],
                        root, run_dir / "link_measure.log")
    (run_dir / "link_figures.txt").write_text(link_text)
    compared = parse_figures(link_text, ["symbols_compared"], "link_measure.log")
    return arguments, link_text, int(compared["symbols_compared"]), symbols, cpu


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "link"):
        fail("usage: lane.py model|link")
    bench = argv[0]
    root = Path.cwd()
    try:
        run_dir, _, pad_ff = prepare_corner_run(root)
        vdd = float(env("SIGNOFF_VDD"))

        # The link deck holds the nominal channel and far end, so a swept
        # point runs on the model alone.
        sweep = sweep_settings(root)
        if bench == "link" and any(os.environ.get(name) for name in SWEEP_VARIABLES):
            raise LaneError(f"{', '.join(SWEEP_VARIABLES)} apply to the model bench alone")

        corner = os.environ.get("SIGNOFF_CORNER", "this corner")
        stage(f"{bench} at {corner}: block runs (timing, legs_dc, pad, step), about 1 CPU minute")
        blocks, params, training, block_cpu, model_cpu = model_stage(root, run_dir, vdd, sweep)
        if training:
            stage(f"{bench} at {corner}: trained on the model in "
                  f"{int(training['training_cycles'])} word clocks")
        else:
            stage(f"{bench} at {corner}: the reset table, untrained")
        if bench == "model":
            print_model(params, blocks, training, measure_model(root, run_dir, vdd))
            print(f"pad_wiring_ff = {pad_ff:.4f}")
            print(f"block_cpu_minutes = {block_cpu / 60:.2f}")
            print(f"model_cpu_minutes = {model_cpu / 60:.2f}")
            return

        stage(f"link at {corner}: transistor lane, 113 ns of transient (168 symbols), "
              f"about 22 CPU minutes")
        arguments, link_text, compared, symbols, lane_cpu = link_stage(root, run_dir, vdd)
        stage(f"link at {corner}: {compared} symbols compared, measuring the model on them")

        # The model is measured over exactly the symbols that the lane compared.
        model_text = measure_model(root, run_dir, vdd, compared, run_dir / "link_figures.txt")
        sys.stdout.write(link_text)
        print(f"far_end_v0_mv = {far_end_v0(root) * 1e3:.1f}")
        print(f"prbs_symbols_sent = {symbols}")
        print(f"lead_in_cycles = {LEAD_IN_CYCLES}")
        print(f"lane_cpu_minutes = {lane_cpu / 60:.2f}")
        print_model(params, blocks, training, model_text)
        print(f"pad_wiring_ff = {pad_ff:.4f}")
        print(f"block_cpu_minutes = {block_cpu / 60:.2f}")
        print(f"model_cpu_minutes = {model_cpu / 60:.2f}")

        # eye picture of a trained run in its folder, and a copy on request
        picture = os.environ.get("LINK_EYE_PNG", "")
        if training or picture:
            stage(f"link at {corner}: drawing the eye")
            measure("plot_eye", [*arguments, "--out", str(run_dir / "eye.png")], root,
                    run_dir / "plot_eye.log")
        if picture:
            shutil.copy(run_dir / "eye.png", picture)
    except (LaneError, WiringError, OSError, ValueError) as error:
        fail(error)


if __name__ == "__main__":
    main(sys.argv[1:])
