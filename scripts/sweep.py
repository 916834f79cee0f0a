#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep.py                    training sweep over channel loss and compression
# ------------------------------------------------------------------------------

import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

OUT      = Path("build") / "sweep"
DOC      = Path("doc") / "sweep.md"
CHANNEL  = Path("board") / "channel.spice"
LIMITS   = Path("signoff") / "lane.limits.toml"
CORNER   = "typical"
COMMAND  = "make sweep"

LOSSES_DB         = (6.0, 8.0, 10.0)
COMPRESSIONS      = (0.10, 0.20, 0.30)
NOMINAL_LOSS_DB   = 8.0
LOSS_TOLERANCE_DB = 0.001
LOSS_PASSES       = 8
V0_TOLERANCE_V    = 1e-3
V0_PASSES         = 3
RUN_SECONDS       = 45

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# sweep figure that each specification row judges, the link rows on the model
ROW_FIGURES = {
    "training_done":          "trained",
    "training_time":          "training_cycles",
    "level_mismatch":         "model_rlm",
    "level_mismatch_stretch": "model_rlm",
    "eye_height":             "worst_eye_mv",
    "eye_width":              "model_eye_width_ui",
    "margin_stretch":         "margin_mv",
}

POINT_FIGURES = ("training_cycles", "trained", "iterations", "model_rlm", "worst_eye_mv",
                 "model_eye_width_ui", "margin_mv")

EYE_FIGURES = ("model_eye_bottom_mv", "model_eye_middle_mv", "model_eye_top_mv")


class SweepError(Exception):
    pass


@dataclass
class Run:
    name:    str
    figures: dict = field(default_factory=dict)
    error:   str = ""
    seconds: float = 0.0
    cpu_s:   float = 0.0
    v0:      float = None


@dataclass
class Channel:
    loss_db: float
    scale:   float
    run_db:  float
    v0:      float = None
    runs:    int = 0
    settled: bool = False
    error:   str = ""


@dataclass
class Point:
    channel:     Channel
    compression: float
    figures:     dict = field(default_factory=dict)
    error:       str = ""


# ------------------------------------------------------------------------------
# Figures and limits
# ------------------------------------------------------------------------------

def parse_figures(text):
    # last value under each name, word figures such as train_status left out
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            value = float(match.group(2))
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2:
            values[words[0]] = words[1]
        elif len(words) == 4 and words[0] == ".param" and words[2] == "=":
            values[words[1]] = words[3]
    return values


def point_figures(figures):
    missing = [name for name in (*lane.TRAINING_FIGURES, *lane.MODEL_FIGURES) if name not in figures]
    if missing:
        raise SweepError(f"no figure {', '.join(missing)}")
    result = {name: figures[name] for name in POINT_FIGURES if name in figures}
    result["worst_eye_mv"] = min(figures[name] for name in EYE_FIGURES)
    return result


def read_limits(path):
    with open(path, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    limits = {}
    for spec in specs:
        if spec["name"] in ROW_FIGURES:
            limits[spec["name"]] = (spec.get("min"), spec.get("max"), bool(spec.get("stretch")),
                                    spec.get("unit", ""))
    missing = sorted(set(ROW_FIGURES) - set(limits))
    if missing:
        raise SweepError(f"{path} holds no row {', '.join(missing)}")
    return limits


def missed_rows(figures, limits):
    missed = []
    for row, (lowest, highest, _, _) in limits.items():
        value = figures.get(ROW_FIGURES[row])
        if value is None or (lowest is not None and value < lowest) \
                or (highest is not None and value > highest):
            missed.append(row)
    return missed


# ------------------------------------------------------------------------------
# Channel loss at 1 GHz
# ------------------------------------------------------------------------------

def channel_losses(folder, scales):
    lines = ["channel_line loss at 1 GHz between 50 ohm terminations",
             f".include {ROOT / CHANNEL}"]
    for index, scale in enumerate(scales):
        lines += [f"vsrc{index} src{index} 0 dc 0 ac 1",
                  f"rsrc{index} src{index} in{index} 50",
                  f"xline{index} in{index} out{index} channel_line loss_scale={scale!r}",
                  f"rload{index} out{index} 0 50"]
    lines += [".control", "set num_threads=1", "ac lin 1 1g 1g"]
    for index in range(len(scales)):
        lines += [f"let loss_{index} = -20 * log10(2 * mag(v(out{index})))", f"print loss_{index}"]
    lines += ["quit 0", ".endc", ".end", ""]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loss.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "loss.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loss.log").write_text(result.stdout + result.stderr)
    figures = parse_figures(result.stdout)
    losses = [figures.get(f"loss_{index}") for index in range(len(scales))]
    if result.returncode != 0 or None in losses:
        raise SweepError(f"the AC run of channel_line failed, see {folder / 'loss.log'}")
    return losses


def next_scale(history, target):
    # proportional first guess, then the secant through the last two runs
    scale, loss = history[-1]
    if len(history) < 2 or history[-2][1] == loss:
        return scale * target / loss
    before, loss_before = history[-2]
    return scale + (target - loss) * (scale - before) / (loss - loss_before)


def find_scales(folder):
    history = {target: [(target / NOMINAL_LOSS_DB, None)] for target in LOSSES_DB}
    found = {}
    for number in range(1, LOSS_PASSES + 1):
        pending = [target for target in LOSSES_DB if target not in found]
        if not pending:
            break
        scales = [history[target][-1][0] for target in pending]
        losses = channel_losses(folder / f"pass{number}", scales)
        for target, scale, loss in zip(pending, scales, losses):
            history[target][-1] = (scale, loss)
            if abs(loss - target) <= LOSS_TOLERANCE_DB:
                found[target] = (scale, loss)
            else:
                history[target].append((next_scale(history[target], target), None))
    missing = [f"{target:g} dB" for target in LOSSES_DB if target not in found]
    if missing:
        raise SweepError(f"no loss_scale within {LOSS_TOLERANCE_DB} dB of {', '.join(missing)} "
                         f"after {LOSS_PASSES} AC runs")
    return [Channel(target, *found[target]) for target in LOSSES_DB]


# ------------------------------------------------------------------------------
# Lane runs
# ------------------------------------------------------------------------------

def measure_v0(run_dir, vdd):
    try:
        return lane.untrained_v0(run_dir, vdd)
    except lane.LaneError as error:
        raise SweepError(str(error)) from None


def lane_failure(text):
    lines = [line for line in text.splitlines() if line.startswith("lane: ")]
    return lines[-1][len("lane: "):] if lines else ""


def run_lane(name, scale, compression, v0, untrained):
    out = OUT / "runs" / name
    shutil.rmtree(ROOT / out, ignore_errors=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    settings = {"LANE_LOSS_SCALE": repr(scale), "LANE_COMPRESSION": repr(compression),
                "LANE_V0": repr(v0)}
    run_env = {key: value for key, value in os.environ.items() if key != "LANE_TABLE"}
    run_env.update(settings)
    if untrained:
        run_env["LANE_TABLE"] = "reset"
    command = ["signoff", "sim", "signoff/lane.toml", "model", "--corner", CORNER, "--out", str(out)]

    # The exit status is not judged: signoff sim also exits non-zero on a
    # missed row, which is a result here, and so the bench's own log decides.
    run = Run(name)
    start = time.monotonic()
    with open(ROOT / OUT / "runs" / f"{name}.log", "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=ROOT, env=run_env, stdout=handle,
                                       stderr=subprocess.STDOUT)
        except OSError as error:
            run.error = f"signoff did not start: {error}"
            return run
        _, _, usage = os.wait4(process.pid, 0)
    run.seconds = time.monotonic() - start
    run.cpu_s = usage.ru_utime + usage.ru_stime

    run_dir = ROOT / out / "spec" / "model" / CORNER
    try:
        text = (run_dir / "command.log").read_text(errors="replace")
        run.figures = parse_figures(text)
        run.error = lane_failure(text)
        if not run.error:
            missing = [name for name in lane.MODEL_FIGURES if name not in run.figures]
            if missing:
                raise SweepError(f"no figure {', '.join(missing)} in {run_dir / 'command.log'}")
            taken = {**read_parameters(run_dir / "params.txt"),
                     **read_parameters(run_dir / "step_pad.spice")}
            for key, variable in (("loss_scale", "LANE_LOSS_SCALE"), ("compression", "LANE_COMPRESSION"),
                                  ("v0_v", "LANE_V0")):
                if float(taken.get(key, "nan")) != float(settings[variable]):
                    raise SweepError(f"the bench ran with {key} {taken.get(key)}, "
                                     f"not {settings[variable]}")
            if untrained:
                run.v0 = measure_v0(run_dir, float(taken["vdd_v"]))
    except (SweepError, OSError, ValueError) as error:
        run.error = str(error)

    # A bench that stops after training has printed nothing, so the
    # training figures are taken from the model's own log.
    if run.error and (run_dir / "model.log").is_file():
        for figure, value in parse_figures((run_dir / "model.log").read_text(errors="replace")).items():
            run.figures.setdefault(figure, value)
    if not run.figures and not run.error:
        run.error = f"the bench printed no figure, see {OUT / 'runs' / f'{name}.log'}"
    return run


class Progress:
    def __init__(self, total):
        self.total = total
        self.done = 0
        self.seconds = 0.0
        self.cpu_s = 0.0

    def start(self, text):
        left = (self.total - self.done) * (self.seconds / self.done if self.done else RUN_SECONDS)
        say(f"  run {self.done + 1}: {text} (about {left / 60:.0f} min left)")

    def finish(self, run):
        self.done += 1
        self.seconds += run.seconds
        self.cpu_s += run.cpu_s


def say(text):
    print(text, flush=True)


def channel_name(channel):
    return f"{channel.loss_db:g}db"


def settle_v0(channel, progress):
    v0 = lane.far_end_v0(ROOT)
    for number in range(1, V0_PASSES + 1):
        progress.start(f"{channel.loss_db:g} dB, reset table, far end at V0 {v0 * 1e3:.1f} mV")
        run = run_lane(f"{channel_name(channel)}_reset{number}", channel.scale, lane.COMPRESSION,
                       v0, untrained=True)
        progress.finish(run)
        channel.runs = number
        if run.error:
            channel.v0 = None
            channel.error = run.error
            say(f"    failed: {run.error}")
            return
        measured = round(run.v0, 4)
        say(f"    V0 {measured * 1e3:.1f} mV")
        channel.v0 = measured
        if abs(measured - v0) < V0_TOLERANCE_V:
            channel.settled = True
            return
        v0 = measured


def train_point(point, progress):
    channel = point.channel
    progress.start(f"{channel.loss_db:g} dB, c {point.compression:.2f}, training from reset")
    name = f"{channel_name(channel)}_c{point.compression:.2f}"
    run = run_lane(name, channel.scale, point.compression, channel.v0, untrained=False)
    progress.finish(run)
    try:
        if run.error:
            raise SweepError(run.error)
        point.figures = point_figures(run.figures)
    except SweepError as error:
        point.figures = {key: run.figures[key] for key in lane.TRAINING_FIGURES if key in run.figures}
        point.error = str(error)
    if point.error:
        say(f"    failed: {point.error}")
    else:
        figures = point.figures
        say(f"    {figures['training_cycles']:.0f} word clocks, trained {figures['trained']:.0f}, "
            f"worst eye {figures['worst_eye_mv']:.1f} mV, margin {figures['margin_mv']:.1f} mV")


# ------------------------------------------------------------------------------
# Tables and document
# ------------------------------------------------------------------------------

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def channel_table(channels):
    rows = []
    for channel in channels:
        if channel.v0 is None:
            v0 = f"failed: {channel.error}"
        elif channel.settled:
            v0 = f"{channel.v0 * 1e3:.1f} mV"
        else:
            v0 = f"{channel.v0 * 1e3:.1f} mV, not settled"
        rows.append([f"{channel.loss_db:g} dB", f"{channel.scale:.5f}", f"{channel.run_db:.3f} dB",
                     v0, str(channel.runs)])
    return markdown_table(["Channel", "loss_scale", "Loss at 1 GHz", "V0 on the model", "Untrained runs"],
                          rows)


def row_text(missed, limits):
    if not missed:
        return "none"
    return ", ".join(f"{row} (stretch)" if limits[row][2] else row for row in missed)


def point_row(point, limits):
    figures = point.figures

    def shown(name, form):
        return form.format(figures[name]) if name in figures else "n/a"

    if point.error:
        verdict = f"run failed: {point.error}"
    else:
        verdict = row_text(missed_rows(figures, limits), limits)
    return [f"{point.channel.loss_db:g} dB", f"{point.compression:.2f}",
            shown("training_cycles", "{:.0f}"), shown("trained", "{:.0f}"),
            shown("iterations", "{:.0f}"), shown("model_rlm", "{:.4f}"),
            shown("worst_eye_mv", "{:.1f}"), shown("model_eye_width_ui", "{:.3f}"),
            shown("margin_mv", "{:.1f}"), verdict]


def point_table(points, limits):
    header = ["Channel", "c", "Word clocks to trained", "Trained", "Iterations", "Level mismatch ratio",
              "Worst eye (mV)", "Eye width (UI)", "Margin (mV)", "Rows missed"]
    return markdown_table(header, [point_row(point, limits) for point in points])


def limit_text(row, limits):
    lowest, highest, _, unit = limits[row]
    text = f"at least {lowest:g}" if lowest is not None else f"at most {highest:g}"
    return f"{text} {unit}" if unit else text


def summary(points, limits):
    failed = [point for point in points if point.error]
    judged = [point for point in points if not point.error]
    untrained = [point for point in judged if point.figures.get("trained") != 1]
    missing = [point for point in judged
               if any(not limits[row][2] for row in missed_rows(point.figures, limits))]
    stretch = [point for point in judged
               if any(limits[row][2] for row in missed_rows(point.figures, limits))]

    def named(group):
        names = [f"{point.channel.loss_db:g} dB at c = {point.compression:.2f}" for point in group]
        return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]

    trained = len(judged) - len(untrained)
    if trained == len(points):
        sentences = ["Every point trained."]
    else:
        sentences = [f"{trained} of the {len(points)} points trained."]
    if failed:
        sentences.append(f"The run failed and gave no eye at {named(failed)}.")
    if untrained:
        sentences.append(f"Training did not end with the trained flag at {named(untrained)}.")
    if missing:
        sentences.append(f"A specification row was missed at {named(missing)}.")
    else:
        sentences.append("No point missed a specification row.")
    if stretch:
        sentences.append(f"A stretch row was missed at {named(stretch)}.")
    elif judged:
        sentences.append("The stretch rows were met as well.")
    return " ".join(sentences)


def write_doc(path, context, channels, points, limits):
    fixed_v0 = lane.far_end_v0(ROOT)
    nominal = [channel for channel in channels if channel.loss_db == NOMINAL_LOSS_DB and channel.v0]
    rows = ", ".join(f"{row} {limit_text(row, limits)}" for row in ROW_FIGURES)
    nominal_text = ""
    if nominal and nominal[0].scale == 1.0:
        nominal_text = (f" The {NOMINAL_LOSS_DB:g} dB point at c = {lane.COMPRESSION:.2f} is the model "
                        f"bench of CI with V0 at {nominal[0].v0 * 1e3:.1f} mV in place of "
                        f"{fixed_v0 * 1e3:.0f} mV.")

    lines = [
        "# aster-lane training sweep",
        "",
        f"Generated by `scripts/sweep.py` (`{COMMAND}`) at commit {context['commit']} "
        f"on {context['date']}, {CORNER} corner. The next run of the target rewrites it.",
        "",
        "## 1 Channels",
        "",
        "The lane model is trained from the reset table at the typical corner on three channels and "
        "three far-end compressions. The channel is board/channel.spice with its loss_scale, which "
        "scales the skin and dielectric branches together, set to give 6, 8 and 10 dB at 1 GHz in an "
        f"AC run of one channel_line between 50 Ω terminations (to within {LOSS_TOLERANCE_DB} dB). "
        "V0 is the mean of x at the sampling instant over the top symbols of the untrained model "
        "(reset table, PRBS7Q), measured once for each channel and held for all three compressions. "
        "The sampling instant is found on the compressed signal, so the first untrained run holds the "
        f"far end at the fixed V0 of {fixed_v0 * 1e3:.0f} mV with c = {lane.COMPRESSION:.2f}, and "
        "each further run at the V0 of the run before, until V0 moves by less than "
        f"{V0_TOLERANCE_V * 1e3:.0f} mV or {V0_PASSES} runs are made. The channels are listed below.",
        "",
        *channel_table(channels),
        "",
    ]
    if nominal:
        difference = (nominal[0].v0 - fixed_v0) * 1e3
        lines += [f"On the 8 dB channel the model gives V0 = {nominal[0].v0 * 1e3:.1f} mV, "
                  f"{abs(difference):.1f} mV {'above' if difference >= 0 else 'below'} the "
                  f"{fixed_v0 * 1e3:.0f} mV fixed in board/far_end.spice, which was measured on the "
                  "transistor lane.", ""]
    lines += [
        "## 2 Training",
        "",
        "Each point is one run of the model bench (`signoff sim signoff/lane.toml model --corner "
        "typical`) with LANE_LOSS_SCALE, LANE_COMPRESSION and LANE_V0 set to the point's channel, "
        "compression and V0, so its block runs, step response, training and eye measurement are made "
        "afresh. The worst eye is the smallest of the three model eye heights, and the margin is "
        "the model's estimate at 1e-12. The rows of signoff/lane.limits.toml are applied to the "
        f"model's own figures, the link rows included ({rows}). The results are listed below.",
        "",
        *point_table(points, limits),
        "",
        summary(points, limits) + nominal_text,
        "",
        "## 3 Runs",
        "",
        f"The sweep made {context['runs']} lane runs, one at a time, in {context['minutes']:.1f} min "
        f"of wall time and {context['cpu_minutes']:.1f} CPU minutes. The run folders are kept in "
        f"{OUT}/runs.",
        "",
    ]
    Path(path).write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def git_commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SweepError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def main():
    os.chdir(ROOT)
    try:
        limits = read_limits(LIMITS)
        context = {"commit": git_commit(),
                   "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
        started = time.monotonic()

        say(f"sweep: loss_scale for {', '.join(f'{loss:g}' for loss in LOSSES_DB[:-1])} "
            f"and {LOSSES_DB[-1]:g} dB at 1 GHz, AC runs of channel_line")
        channels = find_scales(OUT / "channel")
        for channel in channels:
            say(f"  {channel.loss_db:g} dB: loss_scale {channel.scale:.5f} gives {channel.run_db:.3f} dB")

        points = [Point(channel, compression) for channel in channels for compression in COMPRESSIONS]
        least = len(channels) + len(points)
        most = len(channels) * V0_PASSES + len(points)
        say(f"sweep: {least} to {most} model bench runs at {CORNER}, one at a time, "
            f"about {RUN_SECONDS} s each ({least * RUN_SECONDS / 60:.0f} to "
            f"{most * RUN_SECONDS / 60:.0f} min)")
        progress = Progress(most)

        say("sweep: V0 of each channel, untrained")
        for channel in channels:
            settle_v0(channel, progress)
        progress.total = progress.done + len(points)

        say("sweep: training from reset at each point")
        for point in points:
            if point.channel.v0 is None:
                point.error = "no V0 for its channel"
                continue
            train_point(point, progress)

        context.update(runs=progress.done, minutes=(time.monotonic() - started) / 60,
                       cpu_minutes=progress.cpu_s / 60)
        write_doc(DOC, context, channels, points, limits)
    except SweepError as error:
        sys.exit(f"sweep: {error}")

    print()
    print("\n".join(channel_table(channels)))
    print()
    print("\n".join(point_table(points, limits)))
    if any(point.error for point in points):
        sys.exit(f"sweep: a run failed, see {DOC}")


if __name__ == "__main__":
    main()
