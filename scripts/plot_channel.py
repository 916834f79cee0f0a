#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_channel.py             generates doc/img/channel_loss.png
# ------------------------------------------------------------------------------
# usage: python3 scripts/plot_channel.py   (from the project root)

import pathlib
import subprocess
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "board" / "channel.spice"
IMAGE   = ROOT / "doc" / "img" / "channel_loss.png"
SCALES  = (0.75, 1.0, 1.25)


# ------------------------------------------------------------------------------
# AC run between 50 ohm terminations
# ------------------------------------------------------------------------------

def simulate(folder):
    lines = []
    for index, scale in enumerate(SCALES):
        lines += [f"Vsrc{index} src{index} 0 dc 0 ac 1",
                  f"Rsrc{index} src{index} in{index} 50",
                  f"Xline{index} in{index} out{index} channel_line loss_scale={scale}",
                  f"Rload{index} out{index} 0 50"]
    names = " ".join(f"v(out{index})" for index in range(len(SCALES)))
    deck = "\n".join(["channel loss plot", f".include {CHANNEL}", *lines,
                      ".control", "set num_threads=1", "set wr_singlescale",
                      "set wr_vecnames", "ac dec 50 10meg 10g",
                      f"wrdata loss.txt {names}", ".endc", ".end", ""])
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True)
    table = folder / "loss.txt"
    if result.returncode != 0 or not table.is_file():
        sys.exit("plot_channel: ngspice failed\n" + result.stdout + result.stderr)
    data = np.loadtxt(table, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + 2 * len(SCALES) or data.shape[0] < 100:
        sys.exit(f"plot_channel: {table} has the wrong shape {data.shape}")
    frequency = data[:, 0]
    losses = [-20 * np.log10(2 * np.hypot(data[:, 1 + 2 * i], data[:, 2 + 2 * i]))
              for i in range(len(SCALES))]
    return frequency, losses


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def main():
    with tempfile.TemporaryDirectory() as folder:
        frequency, losses = simulate(pathlib.Path(folder))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for scale, loss in zip(SCALES, losses):
        axes.semilogx(frequency, loss, label=f"loss_scale {scale}",
                      linewidth=2 if scale == 1.0 else 1)
    nominal = losses[SCALES.index(1.0)]
    at_1ghz = np.interp(9.0, np.log10(frequency), nominal)
    axes.axvline(1e9, color="grey", linestyle=":")
    axes.plot([1e9], [at_1ghz], "ko")
    axes.annotate(f"{at_1ghz:.2f} dB at 1 GHz", (1e9, at_1ghz),
                  textcoords="offset points", xytext=(10, 8))
    axes.set_xlim(1e7, 1e10)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE)
    print(f"wrote {IMAGE.relative_to(ROOT)}, {at_1ghz:.3f} dB at 1 GHz")


if __name__ == "__main__":
    main()
