# ------------------------------------------------------------------------------
# margin.py                   eye margin at a target symbol error rate
# ------------------------------------------------------------------------------

import math

import numpy as np

from .tables import MeasurementError

Q_1E12   = 7.03
NOISE_V  = 1e-3
JITTER_S = 4e-12
LEVELS   = 4


def eye_margins(samples, slopes, sent, thresholds, noise_v=NOISE_V, jitter_s=JITTER_S, q=Q_1E12):
    """Margin of each of the three PAM4 eyes at the sampling instant, in volts.

    For the eye between levels i and i + 1, with decision threshold d_i,

        h_i     = min(min(y | level i + 1) - d_i,  d_i - max(y | level i))
        s_i     = max |dy/dt| over the symbols at levels i and i + 1
        sigma_i = sqrt(noise^2 + (s_i * jitter)^2)
        m_i     = h_i - Q * sigma_i

    where y and dy/dt are taken at the sampling instant, noise and jitter are
    rms values, and Q = 7.03 holds a Gaussian tail to a symbol error rate of
    1e-12. The margin of the lane is the smallest m_i.
    """
    samples = np.asarray(samples, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    sent = np.asarray(sent)
    thresholds = np.asarray(thresholds, dtype=float)

    # inputs
    if samples.ndim != 1 or samples.shape != slopes.shape or samples.shape != sent.shape:
        raise MeasurementError(f"samples, slopes and levels differ in shape: "
                               f"{samples.shape}, {slopes.shape}, {sent.shape}")
    if thresholds.shape != (LEVELS - 1,):
        raise MeasurementError(f"three thresholds needed, {thresholds.size} given")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(slopes))
            and np.all(np.isfinite(thresholds))):
        raise MeasurementError("a sample, slope or threshold is not finite")
    if np.any(np.diff(thresholds) <= 0):
        raise MeasurementError("thresholds do not rise from the bottom eye to the top")
    if not (noise_v >= 0 and jitter_s >= 0 and q > 0):
        raise MeasurementError("noise and jitter must not be negative, Q must be positive")
    groups = [sent == level for level in range(LEVELS)]
    for level, group in enumerate(groups):
        if not group.any():
            raise MeasurementError(f"no symbol at level {level}, eye margins undefined")

    # one eye at a time
    margins = np.empty(LEVELS - 1)
    for eye, threshold in enumerate(thresholds):
        lower, upper = groups[eye], groups[eye + 1]
        half = min(samples[upper].min() - threshold, threshold - samples[lower].max())
        slope = np.abs(slopes[lower | upper]).max()
        sigma = math.hypot(noise_v, slope * jitter_s)
        margins[eye] = half - q * sigma
    return margins


def sampled_slopes(grid, name, delay_index, symbols, points):
    # central difference over one grid step either side of each sample
    values = grid.values[name]
    index = delay_index + np.asarray(symbols) * points - grid.first_index
    if index.min() < 1 or index.max() + 1 >= len(values):
        raise MeasurementError("sampling instants too close to the waveform's ends for a slope")
    return (values[index + 1] - values[index - 1]) / (2 * grid.step)
