# ------------------------------------------------------------------------------
# compare.py                  model lane eyes, margin and agreement
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

from .eye import EYE_NAMES, align_and_measure, heights_at_delay
from .margin import eye_margins, sampled_slopes
from .options import fail, parser, settings
from .tables import MeasurementError, read_symbols, read_wave

TOOL = "lanemeas.compare"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
LANE_HEIGHTS = tuple(f"eye_{name}_mv" for name in EYE_NAMES)
LANE_TIMING = ("latency_ui", "sampling_phase_ui")
MIN_LANE_HEIGHT_MV = 1e-3
PHASE_STEP_TOLERANCE = 1e-3

FIGURES = (
    ("model_symbol_errors",     "{:d}"),
    ("model_symbols_compared",  "{:d}"),
    ("model_eye_height_mv",     "{:.3f}"),
    ("model_eye_width_ui",      "{:.6f}"),
    ("model_rlm",               "{:.4f}"),
    ("model_eye_bottom_mv",     "{:.3f}"),
    ("model_eye_middle_mv",     "{:.3f}"),
    ("model_eye_top_mv",        "{:.3f}"),
    ("model_sampling_phase_ui", "{:.6f}"),
    ("model_latency_ui",        "{:d}"),
    ("margin_mv",               "{:.3f}"),
    ("margin_bottom_mv",        "{:.3f}"),
    ("margin_middle_mv",        "{:.3f}"),
    ("margin_top_mv",           "{:.3f}"),
)


# ------------------------------------------------------------------------------
# Model eyes and margin
# ------------------------------------------------------------------------------

def measure_model(wave, sent, y_name, t_first, options):
    grid, eye = align_and_measure(wave, sent, y_name, t_first, options)
    return model_figures(grid, eye, sent, y_name), grid, eye


def model_figures(grid, eye, sent, y_name):
    # The ratio is taken over the magnitude of the mean, as for the lane.
    mean_height = abs(eye.heights.mean())
    if mean_height == 0:
        raise MeasurementError("mean eye height is zero, level mismatch ratio undefined")

    symbols = np.arange(eye.first, eye.first + eye.count)
    index = eye.delay_index + symbols * eye.points - grid.first_index
    samples = grid.values[y_name][index]
    slopes = sampled_slopes(grid, y_name, eye.delay_index, symbols, eye.points)
    margins = eye_margins(samples, slopes, sent[symbols], eye.thresholds)

    figures = {
        "model_symbol_errors":     eye.errors,
        "model_symbols_compared":  eye.count,
        "model_eye_height_mv":     eye.heights.min() * 1e3,
        "model_eye_width_ui":      eye.widths.min(),
        "model_rlm":               eye.heights.min() / mean_height,
        "model_sampling_phase_ui": eye.phase_ui,
        "model_latency_ui":        eye.latency_ui,
        "margin_mv":               margins.min() * 1e3,
    }
    for position, name in enumerate(EYE_NAMES):
        figures[f"model_eye_{name}_mv"] = eye.heights[position] * 1e3
        figures[f"margin_{name}_mv"] = margins[position] * 1e3
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is not finite")
    return {name: figures[name] for name, _ in FIGURES}


def format_figures(figures):
    return [f"{name} = {form.format(figures[name])}" for name, form in FIGURES]


# ------------------------------------------------------------------------------
# Agreement with the transistor lane
# ------------------------------------------------------------------------------

def parse_figures(text, names, source):
    # Every named figure must appear once as `name = number` with a finite
    # value. Other lines are passed over, so ngspice's own output can stay.
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise MeasurementError(f"{source}:{number}: {name} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasurementError(f"{source}:{number}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source}:{number}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)}")
    return found


def read_figures(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"figure file {path} cannot be read: {error}") from None
    return parse_figures(text, names, path)


def lane_delay_index(lane, points):
    # the lane's latency and sampling phase as a delay on the model's grid
    latency = lane["latency_ui"]
    steps = lane["sampling_phase_ui"] * points
    if latency != round(latency) or latency < 0:
        raise MeasurementError(f"lane latency_ui {latency:g} is not a whole number of UI")
    if not 0 <= steps < points or abs(steps - round(steps)) > PHASE_STEP_TOLERANCE:
        raise MeasurementError(f"lane sampling_phase_ui {lane['sampling_phase_ui']:g} "
                               f"is not a step of 1/{points} UI")
    return int(round(latency)) * points + int(round(steps))


def lane_phase_figures(grid, eye, sent, y_name, lane):
    # The model is read where the lane was, so that a timing error of the
    # model shows in its heights instead of being searched away.
    delay = lane_delay_index(lane, eye.points)
    heights_mv = heights_at_delay(grid, y_name, sent, eye.first, eye.count, delay, eye.points) * 1e3
    lane_mv = [lane[name] for name in LANE_HEIGHTS]
    figures = {f"model_lane_phase_eye_{name}_mv": heights_mv[position]
               for position, name in enumerate(EYE_NAMES)}
    figures["model_phase_offset_ui"] = (eye.delay_index - delay) / eye.points
    figures["model_error_pct"] = model_error_pct(heights_mv, lane_mv)
    return figures


def model_error_pct(model_mv, lane_mv):
    # Largest relative error of the three eye heights against the lane's.
    model_mv = np.asarray(model_mv, dtype=float)
    lane_mv = np.asarray(lane_mv, dtype=float)
    if model_mv.shape != (3,) or lane_mv.shape != (3,):
        raise MeasurementError("three eye heights are needed from the model and from the lane")
    if not (np.all(np.isfinite(model_mv)) and np.all(np.isfinite(lane_mv))):
        raise MeasurementError("an eye height is not finite")
    if np.any(np.abs(lane_mv) < MIN_LANE_HEIGHT_MV):
        raise MeasurementError("a transistor eye height is zero, the relative error is undefined")
    return float(np.max(np.abs(model_mv - lane_mv) / np.abs(lane_mv)) * 100)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    options = parser("Eyes, level mismatch and margin of one model lane run.", False)
    options.add_argument("--lane", help="figures of the transistor lane; prints model_error_pct "
                         "from the model's eyes at the lane's latency and sampling phase")
    arguments = options.parse_args(argv)
    try:
        wave = read_wave(arguments.wave, [arguments.y_col])
        sent = read_symbols(arguments.sent)
        figures, grid, eye = measure_model(wave, sent, arguments.y_col, arguments.t_first,
                                           settings(arguments))
        lines = format_figures(figures)
        if arguments.lane:
            lane = read_figures(arguments.lane, LANE_HEIGHTS + LANE_TIMING)
            at_lane = lane_phase_figures(grid, eye, sent, arguments.y_col, lane)
            lines += [f"{name} = {value:.3f}" for name, value in at_lane.items()
                      if name != "model_phase_offset_ui"]
            lines.append(f"model_phase_offset_ui = {at_lane['model_phase_offset_ui']:.6f}")
    except Exception as error:
        return fail(TOOL, error)

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
