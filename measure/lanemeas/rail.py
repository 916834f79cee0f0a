# ------------------------------------------------------------------------------
# rail.py                     IP rail extremes over the compared symbols
# ------------------------------------------------------------------------------

import math

import numpy as np

from .tables import MeasurementError

FIGURES = (
    ("rail_min_v", "{:.4f}"),
    ("rail_max_v", "{:.4f}"),
)


def rail_extremes(wave, vdd_name, vss_name, start, stop):
    # The span's end points are interpolated, so a dip that straddles an end
    # counts only as far as it lies inside.
    time = wave.time
    if not stop > start:
        raise MeasurementError(f"rail span {start:.4e} to {stop:.4e} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"rail span {start:.4e} to {stop:.4e} s lies outside the waveform "
            f"({time[0]:.4e} to {time[-1]:.4e} s)")
    rail = wave.columns[vdd_name] - wave.columns[vss_name]
    inside = (time > start) & (time < stop)
    values = np.concatenate((np.interp([start, stop], time, rail), rail[inside]))
    figures = {"rail_min_v": float(values.min()), "rail_max_v": float(values.max())}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is not finite")
    return figures


def format_rail(figures):
    return [f"{name} = {form.format(figures[name])}" for name, form in FIGURES]
