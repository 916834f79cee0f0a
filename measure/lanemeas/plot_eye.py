# ------------------------------------------------------------------------------
# plot_eye.py                 eye diagram of one lane waveform
# ------------------------------------------------------------------------------

import sys

import numpy as np

from .eye import EYE_NAMES, align_and_measure
from .options import fail, parser, settings
from .tables import read_symbols, read_wave

TOOL = "lanemeas.plot_eye"


def draw(grid, y_name, eye, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = eye.points
    offsets = np.arange(-points, points + 1)
    phase = offsets / points
    values = grid.values[y_name]
    symbols = np.arange(eye.first, eye.first + eye.count)
    index = eye.delay_index + symbols[:, None] * points + offsets[None, :] - grid.first_index

    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=90)
    axes.plot(phase, 1e3 * values[index].T, color="tab:blue", linewidth=0.6, antialiased=False)
    axes.axvline(0.0, color="black", linewidth=0.8, linestyle="--", label="sampling instant")
    for index, threshold in enumerate(eye.thresholds):
        axes.axhline(1e3 * threshold, color="tab:red", linewidth=0.8,
                     label="thresholds" if index == 0 else None)

    heights = ", ".join(f"{name} {1e3 * height:.1f}" for name, height in zip(EYE_NAMES, eye.heights))
    axes.set_title(f"{eye.count} symbols from {eye.first}, eyes {heights} mV", fontsize=9)
    axes.set_xlabel("time from sampling instant (UI)")
    axes.set_ylabel(f"{y_name} (mV)")
    axes.set_xlim(-1.0, 1.0)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    options = parser("Eye diagram of one lane run at the far end.", False)
    options.add_argument("--out", required=True, help="PNG file to write")
    arguments = options.parse_args(argv)
    try:
        wave = read_wave(arguments.wave, [arguments.y_col])
        sent = read_symbols(arguments.sent)
        grid, eye = align_and_measure(wave, sent, arguments.y_col, arguments.t_first,
                                      settings(arguments))
        draw(grid, arguments.y_col, eye, arguments.out)
    except Exception as error:
        return fail(TOOL, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
