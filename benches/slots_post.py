#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# slots_post.py             slot widths and rail range from a slots run
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

UI = 500e-12
SETTLE = 8e-9
MIN_PERIODS = 3
PHASES = ["p0", "p1", "p2", "p3"]
WAVE_FILE = "slots_wave.txt"


class SlotsError(Exception):
    pass


def read_wave(path):
    if not path.is_file():
        raise SlotsError(f"{path} is missing, so the run wrote no waveform")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SlotsError(f"{path} holds no samples")
    names = [name.lower() for name in lines[0].split()]
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise SlotsError(f"{path} has {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(wave, name):
    for key in (f"v({name})", name):
        if key in wave:
            return wave[key]
    raise SlotsError(f"the waveform has no column for {name}")


def crossings(time, value, level, direction=0):
    # linear interpolation between the samples either side of each crossing
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0 = value[index] - level
    v1 = value[index + 1] - level
    t = time[index] + (time[index + 1] - time[index]) * v0 / (v0 - v1)
    rising = above[index + 1]
    return t, rising


def pad_crossings(time, diff, hysteresis):
    # Every pad crossing must be followed by a full excursion beyond the
    # hysteresis band before the next one, else the run is void.
    times, rising = crossings(time, diff, 0.0)
    for number, (start, up) in enumerate(zip(times, rising)):
        end = times[number + 1] if number + 1 < len(times) else time[-1]
        window = (time > start) & (time <= end)
        if not window.any():
            raise SlotsError(f"pad crossing at {start * 1e9:.3f} ns is not resolved")
        peak = diff[window].max() if up else -diff[window].min()
        if peak < hysteresis and number + 1 < len(times):
            raise SlotsError(f"pad glitch at {start * 1e9:.3f} ns reaches only {peak * 1e3:.0f} mV")
    return times, rising


def slot_boundaries(time, wave, rail_mid, pad_times, pad_rising):
    # Each rising P_k opens a boundary, and the first pad crossing before the
    # next P edge belongs to it. A boundary without a crossing is a repeated
    # bit and stays empty.
    edges = []
    for slot, name in enumerate(PHASES):
        signal = column(wave, name) - rail_mid
        for t in crossings(time, signal, 0.0, direction=1)[0]:
            edges.append((t, slot))
    edges.sort()
    if len(edges) < 8:
        raise SlotsError("fewer than two periods of P edges")
    for (t_prev, s_prev), (t_next, s_next) in zip(edges, edges[1:]):
        if s_next != (s_prev + 1) % 4:
            raise SlotsError(f"P edges out of order at {t_next * 1e9:.3f} ns")
    boundaries = []
    for number, (start, slot) in enumerate(edges):
        end = edges[number + 1][0] if number + 1 < len(edges) else None
        inside = (pad_times > start) if end is None else (pad_times > start) & (pad_times <= end)
        found = np.nonzero(inside)[0]
        if len(found) > 1:
            raise SlotsError(f"{len(found)} pad crossings in the slot {slot} opened at {start * 1e9:.3f} ns")
        if end is None:
            break
        if len(found) == 1:
            boundaries.append((start, slot, pad_times[found[0]], bool(pad_rising[found[0]])))
        else:
            boundaries.append((start, slot, None, None))
    return boundaries


def slot_widths(boundaries):
    # The pattern is 1010 in every period, so every boundary has a crossing,
    # rising into slots 0 and 2 and falling into slots 1 and 3.
    widths = {slot: [] for slot in range(4)}
    pulses = {slot: [] for slot in range(4)}
    delays = []
    for (start, slot, cross, up), (start_next, _, cross_next, _) in zip(boundaries, boundaries[1:]):
        if cross is None:
            raise SlotsError(f"no pad crossing in slot {slot} opened at {start * 1e9:.3f} ns")
        if up != (slot % 2 == 0):
            raise SlotsError(f"slot {slot} opened at {start * 1e9:.3f} ns carries the wrong bit")
        if cross_next is None:
            continue
        widths[slot].append(cross_next - cross)
        pulses[slot].append(start_next - start)
        delays.append(cross - start)
    for slot, values in widths.items():
        if len(values) < MIN_PERIODS:
            raise SlotsError(f"slot {slot} measured {len(values)} times, {MIN_PERIODS} needed")
    return widths, pulses, delays


def measure(directory, settle=SETTLE):
    wave = read_wave(Path(directory) / WAVE_FILE)
    time = column(wave, "time")
    if np.any(np.diff(time) <= 0):
        raise SlotsError("time does not increase")
    settled = time >= settle
    if np.count_nonzero(settled) < 2:
        raise SlotsError(f"the run ends at {time[-1] * 1e9:.2f} ns, before settling")
    wave = {name: values[settled] for name, values in wave.items()}
    time = wave["time"]
    rail_vdd = column(wave, "rail_vdd")
    rail_vss = column(wave, "rail_vss")
    rail = rail_vdd - rail_vss
    rail_mid = 0.5 * (rail_vdd + rail_vss)
    diff = column(wave, "txp") - column(wave, "txn")

    pad_times, pad_rising = pad_crossings(time, diff, 0.1 * float(np.median(rail)))
    boundaries = slot_boundaries(time, wave, rail_mid, pad_times, pad_rising)
    widths, pulses, delays = slot_widths(boundaries)

    figures = {}
    means = [float(np.mean(widths[slot])) for slot in range(4)]
    for slot, mean in enumerate(means):
        figures[f"slot{slot}_width_ps"] = mean * 1e12
    figures["slot_spread_ui"] = (max(means) - min(means)) / UI

    # the same spread between P edges at the ser4 inputs, which separates the
    # clock path from ser4, predrivers and legs
    starts = [float(np.mean(pulses[slot])) for slot in range(4)]
    figures["pulse_start_spread_ui"] = (max(starts) - min(starts)) / UI
    figures["pad_delay_ps"] = float(np.mean(delays)) * 1e12
    figures["periods"] = min(len(values) for values in widths.values())
    figures["rail_min_v"] = float(rail.min())
    figures["rail_max_v"] = float(rail.max())
    return figures


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(directory)
    except (SlotsError, ValueError) as error:
        print(f"error: slots_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
