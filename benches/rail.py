#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rail.py                   IP rail through the package resonance
# ------------------------------------------------------------------------------

import math
import re
import shutil
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

from lane import (LaneError, child_cpu_s, env, finish_ngspice, prepare_corner_run, stage,
                  start_ngspice)
from pad_wiring import WiringError

UI             = 500e-12
EDGE           = 80e-12
SPAN_SYMBOLS   = 48
WINDOW_SYMBOLS = 24
CLOCK_PERIOD   = 8e-9
CLOCK_WINDOWS  = ((8e-9, 16e-9), (16e-9, 24e-9))
CLOCK_STEP     = 25e-12
CLOCK_AGREE    = 0.03

# Repeat periods of the pattern in symbols, 300 MHz down to 100 MHz, each one
# whole within a window. Half symbols are reached by alternating groups, so
# 23/2 sends six outer and six inner symbols, then six and five.
PERIODS = tuple(Fraction(text) for text in (
    "20/3", "7", "15/2", "8", "17/2", "9", "19/2", "10", "21/2", "11", "23/2", "12",
    "13", "14", "16", "20"))

# Outer symbols hold one level, so the DAC draws its least static current and
# no switching current. Inner symbols alternate between codes 63 and 64, which
# flips all seven bits, so the DAC draws its most static current and switches
# half of its units at every unit interval.
OUTER_CODES = (127, 127)
INNER_CODES = (63, 64)

SEGMENTS = ("b0", "b1", "b2", "b3", "b4", "t0", "t1", "t2")

WINDOW_LINE = re.compile(r"^rail window (\S+) lowest (\S+) highest (\S+)\s*$")


def fail(message):
    print(f"rail: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def is_outer(index, period):
    # first half of every repeat period, counted in exact fractions
    return (Fraction(index) / period) % 1 < Fraction(1, 2)


def span_codes(period, first):
    codes = []
    for index in range(SPAN_SYMBOLS):
        levels = OUTER_CODES if is_outer(index, period) else INNER_CODES
        codes.append(levels[(first + index) % 2])
    return codes


def pattern_codes(periods):
    codes = []
    for period in periods:
        codes += span_codes(period, len(codes))
    return codes


def segment_bits(code):
    # bits 4:0 drive B0..B4, bits 6:5 count the thermometer segments T0..T2
    if not 0 <= code <= 127:
        raise LaneError(f"code {code} is outside 0 to 127")
    bits = {f"b{k}": (code >> k) & 1 for k in range(5)}
    for k in range(3):
        bits[f"t{k}"] = int((code >> 5) > k)
    return bits


def bit_points(levels, phase, vdd):
    # symbol n > 0 starts with an edge centred on n * UI + phase
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            centre = index * UI + phase
            points.append((centre - EDGE / 2, levels[index - 1] * vdd))
            points.append((centre + EDGE / 2, levels[index] * vdd))
    return points


# ------------------------------------------------------------------------------
# Clock and serialiser current
# ------------------------------------------------------------------------------

def read_columns(path, names):
    if not path.is_file():
        raise LaneError(f"{path.name} is missing, so the run wrote no waveform")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise LaneError(f"{path.name} holds no samples")
    header = [name.lower() for name in lines[0].split()]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise LaneError(f"{path.name} cannot be read: {error}") from None
    if data.shape[1] != len(header):
        raise LaneError(f"{path.name} has {data.shape[1]} columns for {len(header)} names")
    columns = {}
    for name in names:
        if name not in header:
            raise LaneError(f"{path.name} has no column {name}")
        columns[name] = data[:, header.index(name)]
    if not np.all(np.isfinite(data)):
        raise LaneError(f"{path.name} holds a value that is not finite")
    if np.any(np.diff(columns["time"]) <= 0):
        raise LaneError(f"{path.name}: time does not increase")
    return columns


def window_mean(time, value, start, stop):
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def clock_replay(time, current, q, vdd):
    # One CLK125 period of the supply current, checked against the period
    # before it, and the phase of the serialiser's output edges in a UI.
    if time[-1] < CLOCK_WINDOWS[-1][1] - 1e-12:
        raise LaneError(f"the clock run ends at {time[-1] * 1e9:.2f} ns")
    means = [window_mean(time, current, start, stop) for start, stop in CLOCK_WINDOWS]
    if not means[-1] > 0:
        raise LaneError(f"the clocks draw {means[-1] * 1e3:.3f} mA, not a supply current")
    if abs(means[0] - means[1]) > CLOCK_AGREE * means[1]:
        raise LaneError(f"the clock current is not periodic yet: {means[0] * 1e3:.3f} and "
                        f"{means[1] * 1e3:.3f} mA in the last two periods")

    start, stop = CLOCK_WINDOWS[-1]
    # Each replayed point is the mean over its own step, so the charge of
    # every step is kept while spikes narrower than a step are spread out.
    steps = int(round(CLOCK_PERIOD / CLOCK_STEP))
    edges = start + CLOCK_STEP * (np.arange(steps + 1) - 0.5)
    fine = np.linspace(edges[0], edges[-1], 40 * steps + 1)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(fine) * 0.5 *
                             (np.interp(fine[1:], time, current) + np.interp(fine[:-1], time, current)))])
    samples = np.diff(np.interp(edges, fine, charge)) / CLOCK_STEP

    inside = (time >= start) & (time <= stop)
    above = q[inside] > vdd / 2
    crossing = np.nonzero(above[1:] != above[:-1])[0]
    if len(crossing) < 8:
        raise LaneError(f"the serialiser output crosses mid-rail {len(crossing)} times in 8 ns")
    t = time[inside]
    v = q[inside] - vdd / 2
    times = t[crossing] - v[crossing] * (t[crossing + 1] - t[crossing]) / (v[crossing + 1] - v[crossing])
    angles = 2 * math.pi * ((times - start) % UI) / UI
    phase = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))) % (2 * math.pi)
    return samples, means[-1], phase * UI / (2 * math.pi)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pwl_lines(name, positive, points, repeat=None):
    lines = [f"{name} {positive} 0 pwl("]
    lines += [f"+ {t:.7e} {v:.7e}" for t, v in points]
    lines.append("+ )" + ("" if repeat is None else f" r={repeat}"))
    return lines


def write_stimulus(path, periods, phase, clock_samples, vdd):
    codes = pattern_codes(periods)
    bits = [segment_bits(code) for code in codes]
    lines = ["* rail_stimulus.spice written by rail.py for one run",
             f".csparam points = {len(periods)}",
             f".csparam span = {SPAN_SYMBOLS * UI!r}",
             f".csparam window = {WINDOW_SYMBOLS * UI!r}"]
    for segment in SEGMENTS:
        levels = [symbol[segment] for symbol in bits]
        lines += pwl_lines(f"vsrc_p_{segment}", f"src_p_{segment}", bit_points(levels, phase, vdd))
        levels = [1 - level for level in levels]
        lines += pwl_lines(f"vsrc_n_{segment}", f"src_n_{segment}", bit_points(levels, phase, vdd))
    replay = [(k * CLOCK_STEP, value) for k, value in enumerate(clock_samples)]
    replay.append((CLOCK_PERIOD, clock_samples[0]))
    lines += pwl_lines("vclocks", "clocks_wave", replay, repeat=0)
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_windows(text, count, vdd):
    found = {}
    for line in text.splitlines():
        match = WINDOW_LINE.match(line.strip())
        if not match:
            continue
        try:
            index = int(float(match.group(1)))
            low, high = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise LaneError(f"garbled window line: {line.strip()}") from None
        if index in found:
            raise LaneError(f"window {index} is reported twice")
        if not (0 < low <= high < 2 * vdd):
            raise LaneError(f"window {index} reads {low} to {high} V")
        found[index] = (low, high)
    missing = [index for index in range(count) if index not in found]
    if missing or len(found) != count:
        raise LaneError(f"windows {missing} of {count} were not measured")
    return [found[index] for index in range(count)]


def worst_windows(windows, periods, vdd):
    rates = [1 / (float(period) * UI) / 1e6 for period in periods]
    droops = [vdd - low for low, _ in windows]
    peaks = [high - vdd for _, high in windows]
    droop = max(range(len(droops)), key=droops.__getitem__)
    peak = max(range(len(peaks)), key=peaks.__getitem__)
    return {"rail_droop_mv": droops[droop] * 1e3, "rail_droop_rate_mhz": rates[droop],
            "rail_peak_mv": peaks[peak] * 1e3, "rail_peak_rate_mhz": rates[peak]}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run_deck(root, run_dir, name):
    deck = run_dir / name
    shutil.copy(root / "benches" / name, deck)
    return finish_ngspice(deck, *start_ngspice(deck, run_dir), run_dir)


def main():
    root = Path.cwd()
    try:
        run_dir, _, pad_ff = prepare_corner_run(root)
        vdd = float(env("SIGNOFF_VDD"))
        corner = env("SIGNOFF_CORNER")
        start = child_cpu_s()

        stage(f"rail at {corner}: clock and serialiser current, 24 ns")
        (run_dir / "rail_clocks_wave.txt").unlink(missing_ok=True)
        run_deck(root, run_dir, "rail_clocks.sp")
        wave = read_columns(run_dir / "rail_clocks_wave.txt", ["time", "i(vclk)", "v(q)"])
        samples, clock_mean, phase = clock_replay(wave["time"], -wave["i(vclk)"], wave["v(q)"], vdd)

        stage(f"rail at {corner}: {len(PERIODS)} repeat rates, "
              f"{len(PERIODS) * SPAN_SYMBOLS * UI * 1e9:.0f} ns")
        write_stimulus(run_dir / "rail_stimulus.spice", PERIODS, phase, samples, vdd)
        text = run_deck(root, run_dir, "rail.sp")
        figures = worst_windows(read_windows(text, len(PERIODS), vdd), PERIODS, vdd)

        for name, value in figures.items():
            print(f"{name} = {value:.2f}")
        print(f"clock_current_ma = {clock_mean * 1e3:.3f}")
        print(f"rail_windows = {len(PERIODS)}")
        print(f"pad_wiring_ff = {pad_ff:.4f}")
        print(f"rail_cpu_minutes = {(child_cpu_s() - start) / 60:.2f}")
    except (LaneError, WiringError, OSError, ValueError) as error:
        fail(error)


if __name__ == "__main__":
    main()
