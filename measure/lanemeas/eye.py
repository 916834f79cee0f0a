# ------------------------------------------------------------------------------
# eye.py                      PAM4 alignment, eyes, decisions and energy
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .tables import MeasurementError, resample

LEVEL_VALUES    = np.array([-3.0, -1.0, 1.0, 3.0])
EYE_NAMES       = ("bottom", "middle", "top")
MIN_COMPARED    = 127
MIN_CORRELATION = 0.5
PEAK_TOLERANCE  = 1e-9


@dataclass
class Settings:
    ui:              float = 500e-12
    points_per_ui:   int   = 64
    first:           int   = 23
    count:           int   = None
    delay_min_ui:    float = 0.0
    delay_max_ui:    float = 40.0
    min_compared:    int   = MIN_COMPARED
    min_correlation: float = MIN_CORRELATION


@dataclass
class Eye:
    delay_index:  int
    correlation:  float
    first:        int
    count:        int
    heights:      np.ndarray
    widths:       np.ndarray
    mean_levels:  np.ndarray
    thresholds:   np.ndarray
    errors:       int
    points:       int

    @property
    def latency_ui(self):
        return self.delay_index // self.points

    @property
    def phase_ui(self):
        return (self.delay_index % self.points) / self.points


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def _peak_centre(values):
    # Flat-topped responses tie over a run of phases. The centre of the run
    # holding the first maximum is taken, which is the eye centre of a
    # settled waveform rather than its early edge.
    values = np.asarray(values)
    best = int(np.argmax(values))
    floor = values[best] - PEAK_TOLERANCE * max(abs(values[best]), 1e-12)
    end = best
    while end + 1 < len(values) and values[end + 1] >= floor:
        end += 1
    return (best + end) // 2


class Sampler:
    def __init__(self, grid, name, points):
        self.values = grid.values[name]
        self.offset = grid.first_index
        self.points = points

    def fits(self, delay_index, symbol, margin):
        low = delay_index - margin + symbol * self.points - self.offset
        high = delay_index + margin + symbol * self.points - self.offset
        return low >= 0 and high < len(self.values)

    def last_fitting(self, delay_index, margin):
        return (len(self.values) - 1 - margin - delay_index + self.offset) // self.points

    def at(self, delay_index, symbols):
        index = np.asarray(delay_index)[..., None] + symbols * self.points - self.offset
        return self.values[index]


# ------------------------------------------------------------------------------
# Eye figures at one phase
# ------------------------------------------------------------------------------

def eye_heights(samples, sent):
    # Rows of samples are phases, columns are compared symbols.
    samples = np.atleast_2d(samples)
    heights = np.empty((samples.shape[0], 3))
    groups = [sent == level for level in range(4)]
    for level, group in enumerate(groups):
        if not group.any():
            raise MeasurementError(f"no compared symbol at level {level}, eyes undefined")
    for eye in range(3):
        lower = samples[:, groups[eye]].max(axis=1)
        upper = samples[:, groups[eye + 1]].min(axis=1)
        heights[:, eye] = upper - lower
    return heights


def eye_widths(heights, centre, points):
    # Each eye is traced outward from the best phase while it stays open,
    # never further than one UI in all.
    widths = np.zeros(3)
    for eye in range(3):
        open_eye = heights[:, eye] > 0
        if not open_eye[centre]:
            continue
        left = centre
        while left > 0 and open_eye[left - 1]:
            left -= 1
        right = centre
        while right + 1 < len(open_eye) and open_eye[right + 1]:
            right += 1
        widths[eye] = min(right - left + 1, points) / points
    return widths


def correlate(samples, levels):
    centred = samples - samples.mean(axis=-1, keepdims=True)
    reference = levels - levels.mean()
    spread = np.sqrt((centred ** 2).sum(axis=-1) * (reference ** 2).sum())
    return np.divide(centred @ reference, spread, out=np.zeros(spread.shape), where=spread > 0)


def best_phase(heights):
    return _peak_centre(heights.min(axis=1))


def decide(samples, sent):
    means = np.array([samples[sent == level].mean() for level in range(4)])
    thresholds = (means[:-1] + means[1:]) / 2
    decisions = (samples[:, None] > thresholds[None, :]).sum(axis=1)
    return means, thresholds, int(np.count_nonzero(decisions != sent))


# ------------------------------------------------------------------------------
# Alignment and eye
# ------------------------------------------------------------------------------

def measure_eye(grid, y_name, sent, settings):
    # Every sampled symbol must have 1.5 UI of waveform on both sides, enough
    # for the half-UI phase search and the one-UI width trace beyond it.
    points = settings.points_per_ui
    half = points // 2
    margin = half + points
    first = settings.first
    sampler = Sampler(grid, y_name, points)

    # The latency search correlates over one PRBS7 period of compared symbols
    # and stops at the largest delay that still holds them. A run then needs
    # no 40 UI of spare waveform behind its last symbol.
    window = settings.min_compared
    if first < 0:
        raise MeasurementError(f"first compared symbol {first} is negative")
    if len(sent) < first + window:
        raise MeasurementError(
            f"{len(sent)} symbols sent, at least {first + window} needed "
            f"to compare {window} from symbol {first}")
    search = np.arange(math.ceil(settings.delay_min_ui * points - 1e-6),
                       math.floor(settings.delay_max_ui * points + 1e-6) + 1)
    search = [delay for delay in search
              if sampler.fits(delay, first, margin) and sampler.fits(delay, first + window - 1, margin)]
    if not search:
        raise MeasurementError(
            f"waveform too short to compare {window} symbols from symbol {first} "
            f"at any delay from {settings.delay_min_ui:g} to {settings.delay_max_ui:g} UI")
    search = np.array(search)
    symbols = np.arange(first, first + window)
    levels = LEVEL_VALUES[sent[symbols]]
    correlation = correlate(sampler.at(search, symbols), levels)
    peak = _peak_centre(correlation)
    if correlation[peak] < settings.min_correlation:
        raise MeasurementError(
            f"no alignment: best correlation with the sent levels is {correlation[peak]:.3f}, "
            f"below {settings.min_correlation}")
    aligned = int(search[peak])

    # compared symbols
    last = min(len(sent) - 1, sampler.last_fitting(aligned, margin))
    count = last - first + 1
    if settings.count is not None:
        if settings.count < settings.min_compared:
            raise MeasurementError(
                f"{settings.count} symbols requested, at least {settings.min_compared} needed")
        if settings.count > count:
            raise MeasurementError(
                f"{settings.count} symbols requested, only {count} fit in the waveform and symbol file")
        count = settings.count
    symbols = np.arange(first, first + count)
    compared = sent[symbols]

    # best phase within half a UI
    phases = np.arange(aligned - half, aligned + half + 1)
    best = int(phases[best_phase(eye_heights(sampler.at(phases, symbols), compared))])

    # heights and widths around the best phase
    span = np.arange(best - points + 1, best + points)
    heights = eye_heights(sampler.at(span, symbols), compared)
    widths = eye_widths(heights, points - 1, points)

    means, thresholds, errors = decide(sampler.at(best, symbols), compared)
    return Eye(best, float(correlation[peak]), first, count, heights[points - 1], widths,
               means, thresholds, errors, points)


def heights_at_delay(grid, y_name, sent, first, count, delay_index, points):
    # eyes over the given symbols at one fixed delay, with no search
    sampler = Sampler(grid, y_name, points)
    if count < 1 or not (sampler.fits(delay_index, first, 0)
                         and sampler.fits(delay_index, first + count - 1, 0)):
        raise MeasurementError(
            f"symbols {first} to {first + count - 1} at delay index {delay_index} "
            f"lie outside the waveform")
    symbols = np.arange(first, first + count)
    return eye_heights(sampler.at(delay_index, symbols), sent[symbols])[0]


# ------------------------------------------------------------------------------
# Supply energy and far-end helper
# ------------------------------------------------------------------------------

def energy_per_bit(wave, supply_name, vdd, start, stop, count, sign):
    time = wave.time
    current = wave.columns[supply_name]
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"energy window {start:.4e} to {stop:.4e} s lies outside the waveform "
            f"({time[0]:.4e} to {time[-1]:.4e} s)")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, current)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.concatenate(([ends[0]], current[inside], [ends[1]]))
    charge = float(np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time)))
    energy = sign * vdd * charge / (2 * count)
    if not energy > 0:
        raise MeasurementError(
            f"supply energy is {energy * 1e12:.4f} pJ/bit, not positive "
            f"(check the supply column and its sign)")
    return energy


def top_level_mean(grid, x_name, eye, sent):
    symbols = np.arange(eye.first, eye.first + eye.count)
    top = symbols[sent[symbols] == 3]
    sampler = Sampler(grid, x_name, eye.points)
    return float(sampler.at(eye.delay_index, top).mean())


# ------------------------------------------------------------------------------
# Link figures
# ------------------------------------------------------------------------------

FIGURES = (
    ("symbol_errors",       "{:d}"),
    ("symbols_compared",    "{:d}"),
    ("eye_height_mv",       "{:.3f}"),
    ("eye_width_ui",        "{:.6f}"),
    ("rlm",                 "{:.4f}"),
    ("energy_pj_per_bit",   "{:.4f}"),
    ("eye_bottom_mv",       "{:.3f}"),
    ("eye_middle_mv",       "{:.3f}"),
    ("eye_top_mv",          "{:.3f}"),
    ("eye_bottom_width_ui", "{:.6f}"),
    ("eye_middle_width_ui", "{:.6f}"),
    ("eye_top_width_ui",    "{:.6f}"),
    ("sampling_phase_ui",   "{:.6f}"),
    ("latency_ui",          "{:d}"),
    ("first_compared",      "{:d}"),
    ("v0_mv",               "{:.3f}"),
)


def align_and_measure(wave, sent, y_name, t_first, settings):
    grid = resample(wave, t_first, settings.ui / settings.points_per_ui)
    return grid, measure_eye(grid, y_name, sent, settings)


def measure_link(wave, sent, y_name, x_name, supply_name, vdd, t_first,
                 supply_sign=-1, settings=None):
    settings = settings or Settings()
    if supply_sign not in (-1, 1):
        raise MeasurementError(f"supply sign must be -1 or 1, not {supply_sign}")
    if not vdd > 0:
        raise MeasurementError(f"supply voltage must be positive, not {vdd}")
    grid, eye = align_and_measure(wave, sent, y_name, t_first, settings)

    # The ratio is taken over the magnitude of the mean. With most of the eye
    # closed it then stays negative and fails, where two negative heights
    # would otherwise give a passing ratio.
    mean_height = abs(eye.heights.mean())
    if mean_height == 0:
        raise MeasurementError("mean eye height is zero, level mismatch ratio undefined")

    start = t_first + eye.first * settings.ui
    stop = t_first + (eye.first + eye.count) * settings.ui
    energy = energy_per_bit(wave, supply_name, vdd, start, stop, eye.count, supply_sign)

    figures = {
        "symbol_errors":       eye.errors,
        "symbols_compared":    eye.count,
        "eye_height_mv":       eye.heights.min() * 1e3,
        "eye_width_ui":        eye.widths.min(),
        "rlm":                 eye.heights.min() / mean_height,
        "energy_pj_per_bit":   energy * 1e12,
        "latency_ui":          eye.latency_ui,
        "sampling_phase_ui":   eye.phase_ui,
        "first_compared":      eye.first,
        "v0_mv":               top_level_mean(grid, x_name, eye, sent) * 1e3,
    }
    for index, name in enumerate(EYE_NAMES):
        figures[f"eye_{name}_mv"] = eye.heights[index] * 1e3
        figures[f"eye_{name}_width_ui"] = eye.widths[index]
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is not finite")
    return {name: figures[name] for name, _ in FIGURES}, eye


def format_figures(figures):
    return [f"{name} = {form.format(figures[name])}" for name, form in FIGURES]
