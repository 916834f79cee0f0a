#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_retime.py            retiming window at three corners
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
MARGIN_PS = 200
FIGURE = re.compile(r"^(retime_\w+) = (\S+)\s*$")


class PlotError(Exception):
    pass


def read_steps(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path} holds no steps")
    try:
        steps = [(float(row["shift_ps"]), int(row["errors"]), float(row["worst_level"]))
                 for row in rows]
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path} is garbled") from None
    return sorted(steps)


def read_figures(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("retime_early_edge_ps", "retime_late_edge_ps", "retime_margin_ps"):
        if name not in figures:
            raise PlotError(f"{path} has no {name}")
    return figures


def plot(runs, source, output):
    figure, axes = plt.subplots(len(runs), 1, figsize=(8, 2.2 * len(runs) + 0.6), sharex=True)
    for axis, (corner, (steps, figures)) in zip(axes, runs.items()):
        early, late = figures["retime_early_edge_ps"], figures["retime_late_edge_ps"]
        colour = COLOURS[corner]
        axis.axvspan(early, late, color=colour, alpha=0.12)
        axis.axvspan(-MARGIN_PS, MARGIN_PS, color="0.5", alpha=0.15)
        axis.axvline(0, color="k", linewidth=0.8)
        axis.axhline(0, color="0.4", linewidth=0.6)
        for shift, errors, worst in steps:
            level = max(-1.2, min(1.2, worst))
            axis.plot(shift, level, "o", color=colour, fillstyle="full" if errors == 0 else "none")
        axis.set_ylim(-1.3, 1.3)
        axis.set_ylabel("worst level")
        axis.set_title(f"{corner}: error-free from {early:+.0f} to {late:+.0f} ps, "
                       f"margin {figures['retime_margin_ps']:.0f} ps", fontsize=9)
    axes[-1].set_xlabel("shift of the 250 MHz domain against the slot pulses (ps)")
    figure.suptitle(f"Retiming window, {source}", fontsize=10)
    figure.text(0.01, 0.005, "filled: no bit error in 64; open: errors. Level at the UI centre "
                "over the nominal amplitude. Grey: the 200 ps each side that the row requires.",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=120)


def main():
    parser = argparse.ArgumentParser(description="plot the retiming window at three corners")
    parser.add_argument("out", type=Path, help="--out folder of signoff sim of retime_window")
    parser.add_argument("--source", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--output", type=Path, default=Path("doc/img/retime_window.png"))
    arguments = parser.parse_args()
    try:
        runs = {}
        for corner in CORNERS:
            folder = arguments.out / "spec" / "retime_window" / corner
            runs[corner] = (read_steps(folder / "retime_steps.csv"),
                            read_figures(folder / "command.log"))
        plot(runs, arguments.source, arguments.output)
    except PlotError as error:
        print(f"plot_retime: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
