#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# jitter.py                   eye-width budget at the slow corner
# ------------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT          = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
from lanemeas import compare  # noqa: E402
from lanemeas.tables import MeasurementError  # noqa: E402

CORNER        = "slow"
UI_PS         = 500.0
SLOTS         = 4
SLOT_SAMPLES  = 10
Q_1E12        = 7.03
RJ_RMS_PS     = 4.0
ROW_EYE_UI    = 0.30
PLAN_EYE_UI   = 0.35
PLAN_ISI_UI   = 0.55
PLAN_SLOTS_UI = 0.04
PLAN_SKEW_UI  = 0.02

LOGS           = ("command.log", "run.log", "post.log")
PARAMETERS     = "params.txt"
FIGURE_LINE    = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PARAMETER_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\S+)\s*$")
SAMPLE_FOLDER  = re.compile(rf"^{CORNER}_sample_(\d+)$")

SLOT_START_NAMES = [f"slot_start_s_{slot}" for slot in range(SLOTS)]
LEG_DELAY_NAMES  = ["leg_delay_rise_s_32", "leg_delay_fall_s_32"]
BATHTUB_NAMES    = ("bathtub_margin_mv", "bathtub_width_ui", "bathtub_symbols")

FIGURES = (
    ("model_eye_width_ui",    "{:.6f}"),
    ("model_slot_offset_ui",  "{:.6f}"),
    ("model_slot_offset_ps",  "{:.3f}"),
    ("model_rise_fall_ps",    "{:.2f}"),
    ("budget_isi_ui",         "{:.6f}"),
    ("budget_isi_ps",         "{:.2f}"),
    ("budget_slot_spread_ui", "{:.6f}"),
    ("budget_slot_spread_ps", "{:.2f}"),
    ("budget_skew_ui",        "{:.6f}"),
    ("budget_skew_ps",        "{:.2f}"),
    ("budget_rj_ui",          "{:.6f}"),
    ("budget_rj_ps",          "{:.2f}"),
    ("budget_eye_no_rj_ui",   "{:.6f}"),
    ("budget_eye_no_rj_ps",   "{:.2f}"),
    ("budget_eye_width_ui",   "{:.6f}"),
    ("budget_eye_width_ps",   "{:.2f}"),
    ("budget_row_margin_ui",  "{:.6f}"),
    ("budget_plan_margin_ui", "{:.6f}"),
    ("lane_eye_width_ui",     "{:.6f}"),
    ("slot_samples",          "{:d}"),
)


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def scan(path, names, pattern, found):
    # Lines are read through lanemeas's own parser, one figure a line. A figure
    # printed twice, in one file or across a folder's logs, is refused rather
    # than one of the values being picked.
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BudgetError(f"{path} cannot be read: {error}") from None
    lines = []
    for line in text.splitlines():
        match = pattern.match(line)
        lines.append(f"{match.group(1)} = {match.group(2)}" if match else "")
    present = [name for name in names if any(line.startswith(f"{name} = ") for line in lines)]
    try:
        values = compare.parse_figures("\n".join(lines), present, str(path))
    except MeasurementError as error:
        raise BudgetError(str(error)) from None
    for name, value in values.items():
        if name in found:
            raise BudgetError(f"{path}: {name} is given twice")
        found[name] = value
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError(f"{source}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_folder(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise BudgetError(f"run folder {folder} does not exist")
    return folder


def corner_folder(folder):
    folder = run_folder(folder)
    if folder.name != CORNER:
        raise BudgetError(f"{folder} is not a run at the {CORNER} corner")
    return folder


def read_figures(folder, names):
    folder = run_folder(folder)
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise BudgetError(f"{folder} holds none of {', '.join(LOGS)}")
    found = {}
    for log in logs:
        scan(log, names, FIGURE_LINE, found)
    return require(found, names, folder)


def read_parameters(folder, names):
    path = run_folder(folder) / PARAMETERS
    if not path.is_file():
        raise BudgetError(f"{path} does not exist")
    return require(scan(path, names, PARAMETER_LINE, {}), names, path)


def read_slot_spreads(folder, samples=SLOT_SAMPLES):
    folder = run_folder(folder)
    numbered = []
    for path in folder.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if match and path.is_dir():
            numbered.append((int(match.group(1)), path))
    numbered.sort()
    found = [number for number, _ in numbered]
    if found != list(range(1, samples + 1)):
        listed = ", ".join(str(number) for number in found) or "none"
        raise BudgetError(f"{folder} holds {CORNER} samples {listed}, "
                          f"where 1 to {samples} are expected")
    return [read_figures(path, ["slot_spread_ui"])["slot_spread_ui"] for _, path in numbered]


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def slot_offsets_ps(slot_starts_s):
    # offset of each slot start from a uniform grid through slot 0
    starts_ps = np.asarray(slot_starts_s, dtype=float) * 1e12
    return starts_ps - starts_ps[0] - np.arange(len(starts_ps)) * UI_PS


def split(model_width_ui, slot_starts_s, slot_spreads_ui, skew_ps, lane_width_ui, rise_fall_ps):
    if not 0 < model_width_ui <= 1:
        raise BudgetError(f"model eye width {model_width_ui} UI lies outside 0 to 1 UI")
    if len(slot_starts_s) != SLOTS:
        raise BudgetError(f"{len(slot_starts_s)} slot starts, {SLOTS} expected")
    if not slot_spreads_ui:
        raise BudgetError("no slot spread sample")
    if min(slot_spreads_ui) < 0 or skew_ps < 0:
        raise BudgetError("a slot spread or the TXP against TXN skew is negative")

    offset_ps = float(np.ptp(slot_offsets_ps(slot_starts_s)))
    offset_ui = offset_ps / UI_PS

    # closure less the nominal slot starts' peak-to-peak, which the slots samples hold again
    isi_ui = 1.0 - model_width_ui - offset_ui
    if isi_ui < 0:
        raise BudgetError(f"model eye width {model_width_ui} UI and slot offsets "
                          f"{offset_ui:.6f} UI exceed one UI")

    slots_ui = max(slot_spreads_ui)
    skew_ui = skew_ps / UI_PS
    rj_ui = 2 * Q_1E12 * RJ_RMS_PS / UI_PS
    eye_no_rj_ui = 1.0 - isi_ui - slots_ui - skew_ui
    eye_ui = eye_no_rj_ui - rj_ui

    return {
        "model_eye_width_ui":    model_width_ui,
        "model_slot_offset_ui":  offset_ui,
        "model_slot_offset_ps":  offset_ps,
        "model_rise_fall_ps":    rise_fall_ps,
        "budget_isi_ui":         isi_ui,
        "budget_isi_ps":         isi_ui * UI_PS,
        "budget_slot_spread_ui": slots_ui,
        "budget_slot_spread_ps": slots_ui * UI_PS,
        "budget_skew_ui":        skew_ui,
        "budget_skew_ps":        skew_ps,
        "budget_rj_ui":          rj_ui,
        "budget_rj_ps":          rj_ui * UI_PS,
        "budget_eye_no_rj_ui":   eye_no_rj_ui,
        "budget_eye_no_rj_ps":   eye_no_rj_ui * UI_PS,
        "budget_eye_width_ui":   eye_ui,
        "budget_eye_width_ps":   eye_ui * UI_PS,
        "budget_row_margin_ui":  eye_ui - ROW_EYE_UI,
        "budget_plan_margin_ui": eye_ui - PLAN_EYE_UI,
        "lane_eye_width_ui":     lane_width_ui,
        "slot_samples":          len(slot_spreads_ui),
    }


def gather(model_folder, lane_folder, slots_folder, skew_folder, samples=SLOT_SAMPLES):
    model_folder = corner_folder(model_folder)
    lane_folder = corner_folder(lane_folder or model_folder)
    skew_folder = corner_folder(skew_folder)

    model = read_figures(model_folder, ["model_eye_width_ui"])
    parameters = read_parameters(model_folder, SLOT_START_NAMES + LEG_DELAY_NAMES)
    lane = read_figures(lane_folder, ["eye_width_ui"])
    spreads = read_slot_spreads(slots_folder, samples)
    skew = read_figures(skew_folder, ["txp_txn_skew_ps"])

    rise, fall = (parameters[name] for name in LEG_DELAY_NAMES)
    figures = split(model["model_eye_width_ui"], [parameters[name] for name in SLOT_START_NAMES],
                    spreads, skew["txp_txn_skew_ps"], lane["eye_width_ui"], (rise - fall) * 1e12)
    return figures, spreads


def read_bathtub(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"bathtub figures {path} do not exist")
    return require(scan(path, BATHTUB_NAMES, FIGURE_LINE, {}), BATHTUB_NAMES, path)


# ------------------------------------------------------------------------------
# Table and figure lines
# ------------------------------------------------------------------------------

def verdict(value, limit):
    return "meets" if value >= limit else "misses"


def rows(figures, bathtub=None):
    # term, UI, ps, plan, source
    scan = []
    if bathtub is not None:
        width = bathtub["bathtub_width_ui"]
        scan = [("Eye width at 1e-12, model phase scan", width, width * UI_PS, "none",
                 f"{verdict(width, ROW_EYE_UI)} the {ROW_EYE_UI:.2f} UI row, "
                 f"1 mV rms noise and {RJ_RMS_PS:g} ps rms random jitter (section 3)")]
    return [
        ("Residual ISI", figures["budget_isi_ui"], figures["budget_isi_ps"], f"{PLAN_ISI_UI:.2f}",
         f"model eye width {figures['model_eye_width_ui']:.4f} UI less its slot offsets "
         f"of {figures['model_slot_offset_ps']:.3f} ps"),
        ("Slot spread", figures["budget_slot_spread_ui"], figures["budget_slot_spread_ps"],
         f"{PLAN_SLOTS_UI:.2f}", f"worst of {figures['slot_samples']} slots samples"),
        ("TXP against TXN skew", figures["budget_skew_ui"], figures["budget_skew_ps"],
         f"{PLAN_SKEW_UI:.2f}", "segment_skew"),
        ("Random jitter", figures["budget_rj_ui"], figures["budget_rj_ps"], "none",
         f"2 x {Q_1E12} x {RJ_RMS_PS:g} ps rms at 1e-12"),
        ("Eye width left, no random jitter", figures["budget_eye_no_rj_ui"],
         figures["budget_eye_no_rj_ps"], "none", "one UI less the three terms above it"),
        ("Eye width left, random jitter", figures["budget_eye_width_ui"],
         figures["budget_eye_width_ps"], f"{PLAN_EYE_UI:.2f}",
         f"{verdict(figures['budget_eye_width_ui'], ROW_EYE_UI)} the {ROW_EYE_UI:.2f} UI row, "
         f"{verdict(figures['budget_eye_width_ui'], PLAN_EYE_UI)} the {PLAN_EYE_UI:.2f} UI plan"),
        *scan,
        ("Transistor lane, measured", figures["lane_eye_width_ui"],
         figures["lane_eye_width_ui"] * UI_PS, "none", "link bench, no random jitter"),
    ]


def table(figures):
    header = ("Term", "UI", "ps", "Plan UI", "Source")
    body = [(term, f"{ui:.4f}", f"{ps:.1f}", plan, source)
            for term, ui, ps, plan, source in rows(figures)]
    widths = [max(len(row[column]) for row in [header, *body]) for column in range(4)]
    lines = []
    for row in [header, *body]:
        cells = [row[0].ljust(widths[0])]
        cells += [row[column].rjust(widths[column]) for column in (1, 2, 3)]
        lines.append("  ".join([*cells, row[4]]))
    lines.insert(1, "-" * max(len(line) for line in lines))
    return lines


def figure_lines(figures):
    return [f"{name} = {form.format(figures[name])}" for name, form in FIGURES]


# ------------------------------------------------------------------------------
# Datasheet page
# ------------------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def describe():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True)
    except OSError as error:
        raise BudgetError(f"git cannot be run: {error}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise BudgetError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def scan_paragraph(figures, bathtub):
    # the phase scan beside the additive budget, and why they differ
    if bathtub is None:
        return []
    width = bathtub["bathtub_width_ui"]
    eye = figures["budget_eye_width_ui"]
    text = (f"The phase scan of section 3 keeps the estimated error rate of the worst eye below "
            f"1e-12 over {width:.3f} UI, which {verdict(width, ROW_EYE_UI)} the row's "
            f"{ROW_EYE_UI:.2f} UI")
    if width < eye:
        text += (f", {eye - width:.3f} UI less than the additive budget. The budget takes random "
                 f"jitter off as a horizontal 2 × {Q_1E12} × {RJ_RMS_PS:g} ps from an eye width "
                 f"read without noise, which holds for an eye with vertical edges. The model's eye "
                 f"closes gradually towards its edges, and at every phase the scan needs a vertical "
                 f"opening of {Q_1E12} times the noise of 1 mV rms combined with the jitter "
                 f"through the steepest slope, so it loses more width than 2 × {Q_1E12} × "
                 f"{RJ_RMS_PS:g} ps. The scan holds no slot mismatch or TXP against TXN skew "
                 f"beyond the model's own, so the difference does not come from those terms. "
                 f"Widening the scanned eye is a design goal, not a row of the specification.")
    else:
        text += f", and the additive budget gives {eye:.3f} UI."
    return [text, ""]


def markdown(figures, spreads, folders, command, bathtub=None, image=None):
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    eye = figures["budget_eye_width_ui"]
    lines = [
        "<!-- generated by budget/jitter.py, do not edit -->",
        f"<!-- command: {command} -->",
        f"<!-- commit: {describe()} -->",
        f"<!-- date: {stamp} -->",
        "",
        "# aster-lane jitter budget at the slow corner",
        "",
        "## 1 Budget",
        "",
        f"The eye width at the slow corner is split between residual ISI, the spread of the four "
        f"serialiser slots, the skew of TXP against TXN and random jitter. Residual ISI is the "
        f"closure of the trained model's worst eye less the peak-to-peak offset of the model's own "
        f"nominal slot starts from a uniform grid ({figures['model_slot_offset_ps']:.3f} ps), "
        f"because the slots samples measure those starts again with mismatch. The slot spread is "
        f"the worst of {figures['slot_samples']} mismatch samples. With four slots the spread of "
        f"their widths bounds the peak-to-peak offset of their starts, so it is counted once. "
        f"Random jitter of {RJ_RMS_PS:g} ps rms is taken at a symbol error rate of 1e-12 "
        f"(Q = {Q_1E12}) as 2 × {Q_1E12} × {RJ_RMS_PS:g} ps. The terms are listed below.",
        "",
        "| Term | UI | ps | Plan (UI) | Source |",
        "|---|---|---|---|---|",
    ]
    for term, ui, ps, plan, source in rows(figures, bathtub):
        lines.append(f"| {term} | {ui:.4f} | {ps:.1f} | {plan} | {source} |")
    lines += [
        "",
        f"The expected eye width with random jitter is {eye:.3f} UI "
        f"({figures['budget_eye_width_ps']:.1f} ps). It {verdict(eye, ROW_EYE_UI)} the "
        f"specification row's {ROW_EYE_UI:.2f} UI by "
        f"{abs(figures['budget_row_margin_ui']):.3f} UI and {verdict(eye, PLAN_EYE_UI)} the "
        f"plan's {PLAN_EYE_UI:.2f} UI by {abs(figures['budget_plan_margin_ui']):.3f} UI. "
        f"Because ngspice transients carry no noise, the transistor lane's measured "
        f"{figures['lane_eye_width_ui']:.3f} UI holds no random jitter and compares with the "
        f"{figures['budget_eye_no_rj_ui']:.3f} UI left before it. Every eye width is read on a "
        f"1/64 UI grid (7.8 ps).",
        "",
        *scan_paragraph(figures, bathtub),
        f"The model's legs switch TXP and TXN at their own rise and fall delays "
        f"({figures['model_rise_fall_ps']:.1f} ps apart for the 32-unit leg), so part of the "
        f"TXP against TXN skew is already in the model's eye and is counted again here.",
        "",
        "## 2 Runs",
        "",
        "The figures are read from the run folders below, which the slow-corner benches wrote.",
        "",
        "| Bench | Folder | Figures |",
        "|---|---|---|",
    ]
    if Path(folders["lane"]).resolve() == Path(folders["model"]).resolve():
        lines.append(f"| link | `{shown(folders['model'])}` | eye_width_ui, model_eye_width_ui, "
                     f"slot_start_s_0 to 3 and the 32-unit leg delays (params.txt) |")
    else:
        lines.append(f"| {Path(folders['model']).parent.name} | `{shown(folders['model'])}` | "
                     f"model_eye_width_ui, slot_start_s_0 to 3 and the 32-unit leg delays "
                     f"(params.txt) |")
        lines.append(f"| link | `{shown(folders['lane'])}` | eye_width_ui |")
    lines += [
        f"| slots | `{shown(folders['slots'])}` | slot_spread_ui of samples 1 to "
        f"{figures['slot_samples']}, {min(spreads):.4f} to {max(spreads):.4f} UI |",
        f"| segment_skew | `{shown(folders['skew'])}` | txp_txn_skew_ps |",
    ]
    if bathtub is not None:
        width = bathtub["bathtub_width_ui"]
        dual = figures["model_eye_width_ui"] - figures["budget_rj_ui"]
        lines += [
            "",
            "## 3 Margin against sampling phase",
            "",
            f"The plot below scans the sampling phase of the trained model's waveform over one UI "
            f"at the slow corner, with the thresholds held where the bench set them, and "
            f"gives the margin and the estimated symbol error rate of the worst eye with 1 mV rms "
            f"noise and {RJ_RMS_PS:g} ps rms random jitter over "
            f"{int(bathtub['bathtub_symbols'])} symbols. It is a model estimate under those "
            f"assumptions, not a measured error rate. The margin at the eye centre is "
            f"{bathtub['bathtub_margin_mv']:.1f} mV, and the estimated error rate of the worst "
            f"eye stays below 1e-12 over {width:.3f} UI, against {dual:.3f} UI for the model's "
            f"eye width less the random jitter of the budget.",
        ]
        if width < dual:
            lines[-1] += (" The margin pairs the sample nearest each threshold with the steepest "
                          "slope of either level, so away from the eye centre it is the more "
                          "pessimistic of the two.")
        lines += [
            "",
            f"![Margin and estimated error rate against sampling phase, slow]({image})",
        ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    options = argparse.ArgumentParser(description="Eye-width budget at the slow corner.")
    options.add_argument("--model", required=True, help="link or model run folder at slow")
    options.add_argument("--lane", help="link run folder at slow (default: --model)")
    options.add_argument("--slots", required=True, help="slots folder holding the slow samples")
    options.add_argument("--skew", required=True, help="segment_skew run folder at slow")
    options.add_argument("--samples", type=int, default=SLOT_SAMPLES, help="slots samples expected")
    options.add_argument("--bathtub", help="figures printed by scripts/plot_bathtub.py")
    options.add_argument("--image", default="img/bathtub_slow.png", help="plot, from the page")
    options.add_argument("--doc", help="datasheet page to write")
    options.add_argument("--command", default="python3 budget/jitter.py",
                         help="command named on the page")
    arguments = options.parse_args(argv)

    try:
        figures, spreads = gather(arguments.model, arguments.lane, arguments.slots,
                                  arguments.skew, arguments.samples)
        bathtub = read_bathtub(arguments.bathtub) if arguments.bathtub else None
        if arguments.doc:
            folders = {"model": arguments.model, "lane": arguments.lane or arguments.model,
                       "slots": arguments.slots, "skew": arguments.skew}
            page = markdown(figures, spreads, folders, arguments.command, bathtub, arguments.image)
            Path(arguments.doc).write_text(page)
    except (BudgetError, OSError) as error:
        message = str(error).replace("=", ":")
        print(f"jitter: error: {message}", file=sys.stderr)
        return 1

    print("\n".join(table(figures)))
    print()
    print("\n".join(figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
