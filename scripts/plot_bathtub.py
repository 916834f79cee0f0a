#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_bathtub.py             model margin against sampling phase
# ------------------------------------------------------------------------------
# usage: plot_bathtub.py RUN_DIR PNG [LABEL]

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

from lanemeas.compare import read_figures  # noqa: E402
from lanemeas.eye import Settings, align_and_measure, eye_widths  # noqa: E402
from lanemeas.margin import JITTER_S, NOISE_V, Q_1E12, eye_margins, sampled_slopes  # noqa: E402
from lanemeas.tables import MeasurementError, read_symbols, read_wave  # noqa: E402
import lane  # noqa: E402

Y_COLUMN        = "v(fe_y)"
POINTS_PER_UI   = 64
SER_FLOOR       = 1e-16
TARGET_SER      = 1e-12
MARGIN_ROUNDING = 1.5e-3
RUN_FIGURES     = ("model_symbols_compared", "margin_mv")


def read_vdd(path):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "vdd_v":
            return float(words[1])
    raise MeasurementError(f"{path} gives no vdd_v")


def tail(q):
    return 0.5 * np.vectorize(math.erfc)(np.asarray(q) / math.sqrt(2.0))


# ------------------------------------------------------------------------------
# Phase scan
# ------------------------------------------------------------------------------

def scan(run_dir):
    run_dir = Path(run_dir)
    wave_path = run_dir / "model_wave.txt"
    figures = read_figures(run_dir / "command.log", RUN_FIGURES)
    vdd = read_vdd(run_dir / "params.txt")

    # align as the bench did, over the symbols it compared
    t_first = lane.launch_time(wave_path, lane.LEAD_IN_CYCLES, vdd)
    settings = Settings(ui=lane.UI, points_per_ui=POINTS_PER_UI, first=lane.FIRST_COMPARED,
                        count=int(figures["model_symbols_compared"]))
    wave = read_wave(wave_path, [Y_COLUMN])
    sent = read_symbols(run_dir / "sent.txt")
    grid, eye = align_and_measure(wave, sent, Y_COLUMN, t_first, settings)

    # The thresholds stay where the bench set them at the eye centre.
    symbols = np.arange(eye.first, eye.first + eye.count)
    offsets = np.arange(-POINTS_PER_UI // 2, POINTS_PER_UI // 2 + 1)
    margins = np.empty((len(offsets), 3))
    sigmas = np.empty((len(offsets), 3))
    for row, offset in enumerate(offsets):
        delay = eye.delay_index + offset
        samples = grid.values[Y_COLUMN][delay + symbols * POINTS_PER_UI - grid.first_index]
        slopes = sampled_slopes(grid, Y_COLUMN, delay, symbols, POINTS_PER_UI)

        # The margin is linear in Q, so a second call at Q + 1 gives each
        # eye's sigma for the error-rate estimate.
        margins[row] = eye_margins(samples, slopes, sent[symbols], eye.thresholds)
        sigmas[row] = margins[row] - eye_margins(samples, slopes, sent[symbols], eye.thresholds,
                                                 q=Q_1E12 + 1.0)

    # The bench's own margin at the eye centre shows the scan is aligned as it was.
    centre = POINTS_PER_UI // 2
    if abs(margins[centre].min() * 1e3 - figures["margin_mv"]) > MARGIN_ROUNDING:
        raise MeasurementError(
            f"the scan gives {margins[centre].min() * 1e3:.3f} mV at the eye centre, "
            f"the bench printed {figures['margin_mv']:.3f} mV")

    rates = tail((margins + Q_1E12 * sigmas) / sigmas)
    return {
        "phase_ui":  offsets / POINTS_PER_UI,
        "margin_v":  margins.min(axis=1),
        "ser":       rates.max(axis=1),
        "width_ui":  float(eye_widths(margins, centre, POINTS_PER_UI).min()),
        "centre_mv": float(margins[centre].min() * 1e3),
        "symbols":   eye.count,
    }


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def draw(result, out, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phase = result["phase_ui"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 4.8), dpi=80, sharex=True)

    upper.plot(phase, 1e3 * result["margin_v"], color="tab:blue", linewidth=1.2)
    upper.axhline(0.0, color="black", linewidth=0.8)
    upper.set_ylabel("worst-eye margin (mV)")
    upper.set_title(f"Model estimate, {label}: {NOISE_V * 1e3:g} mV rms noise, "
                    f"{JITTER_S * 1e12:g} ps rms random jitter", fontsize=9)
    upper.grid(alpha=0.3)

    lower.semilogy(phase, np.clip(result["ser"], SER_FLOOR, 1.0), color="tab:red", linewidth=1.2)
    lower.axhline(TARGET_SER, color="black", linewidth=0.8, linestyle="--")
    lower.set_ylim(SER_FLOOR, 1.0)
    lower.set_ylabel("estimated symbol error rate")
    lower.set_xlabel("sampling phase from the eye centre (UI)")
    lower.set_xlim(phase[0], phase[-1])
    lower.grid(alpha=0.3)
    lower.text(0.02, 0.05,
               f"Gaussian tails, Q = {Q_1E12} at 1e-12, {result['symbols']} symbols\n"
               f"open {result['width_ui']:.3f} UI at 1e-12, "
               f"{result['centre_mv']:.1f} mV at the centre",
               transform=lower.transAxes, fontsize=7,
               bbox=dict(facecolor="white", edgecolor="none", alpha=0.8))

    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: plot_bathtub.py RUN_DIR PNG [LABEL]", file=sys.stderr)
        return 2
    label = argv[2] if len(argv) == 3 else "slow corner"
    try:
        result = scan(argv[0])
        draw(result, argv[1], label)
    except (MeasurementError, lane.LaneError, OSError, ValueError) as error:
        message = str(error).replace("=", ":")
        print(f"plot_bathtub: error: {message}", file=sys.stderr)
        return 1
    print(f"bathtub_margin_mv = {result['centre_mv']:.3f}")
    print(f"bathtub_width_ui = {result['width_ui']:.6f}")
    print(f"bathtub_symbols = {result['symbols']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
