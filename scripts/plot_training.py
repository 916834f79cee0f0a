#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_training.py            training trace of one model run
# ------------------------------------------------------------------------------
# usage: python3 scripts/plot_training.py TRACE PNG "run label"

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ("iteration", "words", "rlm", "worst_eye_v", "isi_v")
RLM_LIMIT = 0.93
RLM_TARGET = 0.97


def read_trace(path):
    lines = Path(path).read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ValueError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: expected {len(COLUMNS)} values")
        rows.append([float(word) for word in words])
    if not rows:
        raise ValueError(f"{path}: no iterations")
    return {name: np.array(column) for name, column in zip(COLUMNS, zip(*rows))}


def plot(trace, image, label):
    figure, rlm_axis = plt.subplots(figsize=(5.6, 3.2), dpi=110)
    eye_axis = rlm_axis.twinx()

    # level mismatch ratio
    rlm_axis.plot(trace["iteration"], trace["rlm"], "o-", color="tab:blue", label="rlm")
    rlm_axis.axhline(RLM_LIMIT, color="tab:blue", linestyle=":", linewidth=1)
    rlm_axis.axhline(RLM_TARGET, color="tab:blue", linestyle="--", linewidth=1)
    rlm_axis.set_ylabel("level mismatch ratio", color="tab:blue")
    rlm_axis.set_ylim(0.0, 1.05)

    # worst eye
    eye_axis.plot(trace["iteration"], trace["worst_eye_v"] * 1e3, "s-", color="tab:red")
    eye_axis.set_ylabel("worst eye (mV)", color="tab:red")

    rlm_axis.set_xlabel("iteration")
    rlm_axis.set_xticks(trace["iteration"])
    rlm_axis.set_title(f"Training on the model, {label}", fontsize=9)
    rlm_axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image)


def main(argv):
    if len(argv) != 4:
        print("usage: plot_training.py TRACE PNG LABEL", file=sys.stderr)
        return 2
    try:
        plot(read_trace(argv[1]), argv[2], argv[3])
    except (OSError, ValueError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
