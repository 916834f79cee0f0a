# ------------------------------------------------------------------------------
# __init__.py                 lane eye, error and energy measurement
# ------------------------------------------------------------------------------

from .eye import (FIGURES, Eye, Settings, align_and_measure, best_phase, correlate,
                  decide, eye_heights, eye_widths, format_figures, measure_eye,
                  measure_link)
from .tables import Grid, MeasurementError, Wave, read_symbols, read_wave, resample

__all__ = [
    "FIGURES", "Eye", "Grid", "MeasurementError", "Settings", "Wave",
    "align_and_measure", "best_phase", "correlate", "decide", "eye_heights",
    "eye_widths", "format_figures", "measure_eye", "measure_link",
    "read_symbols", "read_wave", "resample",
]
