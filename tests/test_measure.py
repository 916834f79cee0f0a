# ------------------------------------------------------------------------------
# test_measure.py             lane measurement against synthetic PAM4
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from lanemeas import (FIGURES, MeasurementError, Settings, best_phase, correlate,  # noqa: E402
                      decide, eye_heights, eye_widths, measure_link, read_symbols,
                      read_wave, resample)

UI       = 500e-12
POINTS   = 64
FIRST    = 23
T_FIRST  = 3.137e-9
VDD      = 1.8
I_INSIDE = 12e-3
I_OUTSIDE = 30e-3
COLUMNS  = ("v(x)", "i(vip)", "v(y)")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Synthetic lane waveform
# ------------------------------------------------------------------------------

@dataclass
class Lane:
    y_levels:   tuple
    latency_ui: float
    edge_ui:    float = 1.0
    symbols:    int = 180
    x_levels:   tuple = (-0.41, -0.14, 0.13, 0.52)
    tail_ui:    float = 4.0
    stop_ui:    float = None
    seed:       int = 7
    planted:    dict = field(default_factory=dict)
    sign:       float = 1.0

    def launched(self):
        return np.random.default_rng(self.seed).integers(0, 4, self.symbols)

    def sent(self):
        symbols = self.launched().copy()
        for index, level in self.planted.items():
            symbols[index] = level
        return symbols

    @property
    def heights(self):
        return np.diff(self.y_levels)

    @property
    def delay_ui(self):
        return self.latency_ui + 1

    def widths(self):
        # open from where the worst edge into the eye has crossed it to
        # where the worst edge out of it starts to cross it again
        swing = self.y_levels[3] - self.y_levels[0]
        late = self.edge_ui * np.arccos(1 - 2 * self.heights / (swing + self.heights)) / math.pi
        return 1 + 2 * late - self.edge_ui

    def energy_window(self, count):
        return T_FIRST + FIRST * UI, T_FIRST + (FIRST + count) * UI


def pam4(times, symbols, levels, latency_ui, edge_ui):
    levels = np.asarray(levels, dtype=float)
    sequence = np.concatenate(([levels.mean()], levels[symbols], [levels[symbols[-1]]]))
    position = (times - T_FIRST) / UI - latency_ui
    slot = np.floor(position).astype(int)
    fraction = np.clip((position - slot) / edge_ui, 0.0, 1.0)
    current = sequence[np.clip(slot + 1, 0, len(sequence) - 1)]
    previous = sequence[np.clip(slot, 0, len(sequence) - 1)]
    return previous + (current - previous) * (0.5 - 0.5 * np.cos(math.pi * fraction))


def write_table(path, names, columns):
    data = np.column_stack(columns)
    header = " " + "".join(f"{name:<16}" for name in names)
    body = "\n".join(" " + "  ".join(f"{value: .8e}" for value in row) for row in data)
    path.write_text(header + "\n" + body + "\n")


def write_sent(path, symbols):
    lines = ["# level index (0 to 3) of each PRBS symbol, first sent first"]
    lines += [str(int(level)) for level in symbols]
    path.write_text("\n".join(lines) + "\n")


def build(folder, lane, count=None):
    symbols = lane.launched()
    count = lane.symbols - FIRST if count is None else count
    stop_ui = lane.stop_ui or lane.latency_ui + lane.symbols + lane.tail_ui
    stop = T_FIRST + stop_ui * UI
    start, end = lane.energy_window(count)

    # non-uniform steps, with points on both energy window edges
    rng = np.random.default_rng(lane.seed + 1)
    steps = rng.uniform(0.5e-12, 3.0e-12, int(stop / 0.5e-12) + 10)
    times = np.cumsum(np.concatenate(([0.0], steps)))
    times = times[times < stop]
    times = np.unique(np.concatenate((times, [stop], [start, end] if end <= stop else [])))

    y = lane.sign * pam4(times, symbols, lane.y_levels, lane.latency_ui, lane.edge_ui)
    x = pam4(times, symbols, lane.x_levels, lane.latency_ui, lane.edge_ui)
    supply = np.where((times >= start) & (times <= end), -I_INSIDE, -I_OUTSIDE)

    folder.mkdir(parents=True, exist_ok=True)
    wave, sent = folder / "wave.txt", folder / "sent.txt"
    write_table(wave, ("time",) + COLUMNS, (times, x, supply, y))
    write_sent(sent, lane.sent())
    return wave, sent


def run_link(wave, sent, supply_sign=-1, **settings):
    table = read_wave(wave, ["v(y)", "v(x)", "i(vip)"])
    symbols = read_symbols(sent)
    return measure_link(table, symbols, "v(y)", "v(x)", "i(vip)", VDD, T_FIRST,
                        supply_sign, Settings(ui=UI, points_per_ui=POINTS, first=FIRST, **settings))


def command(tool, *arguments):
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "measure")}
    return subprocess.run([sys.executable, "-m", tool, *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def link_arguments(wave, sent):
    return ["--wave", wave, "--sent", sent, "--y-col", "v(y)", "--x-col", "v(x)",
            "--supply-col", "i(vip)", "--vdd", VDD, "--t-first", repr(T_FIRST),
            "--first", FIRST, "--ui", repr(UI)]


# ------------------------------------------------------------------------------
# Reference lanes
# ------------------------------------------------------------------------------

LANES = {
    "bottom_smallest": Lane((-0.30, -0.20, 0.00, 0.30), latency_ui=9 + 6 / POINTS),
    "top_smallest":    Lane((-0.30, 0.00, 0.20, 0.30), latency_ui=3 + 19 / POINTS, seed=11),
    "middle_smallest": Lane((-0.30, -0.05, 0.07, 0.29), latency_ui=17 + 38 / POINTS, seed=5),
}


@pytest.fixture(scope="module", params=sorted(LANES))
def reference(request, tmp_path_factory):
    lane = LANES[request.param]
    wave, sent = build(tmp_path_factory.mktemp(request.param), lane)
    figures, eye = run_link(wave, sent)
    return lane, wave, sent, figures


def test_every_transition_pair_is_compared():
    for lane in LANES.values():
        symbols = lane.sent()
        compared = np.arange(FIRST, lane.symbols - 1)
        pairs = {(symbols[n - 1], symbols[n]) for n in compared}
        following = {(symbols[n], symbols[n + 1]) for n in compared}
        assert len(pairs) == 16 and len(following) == 16


# ------------------------------------------------------------------------------
# Figures of the reference lanes
# ------------------------------------------------------------------------------

def test_latency_and_phase(reference):
    lane, _, _, figures = reference
    assert figures["latency_ui"] == math.floor(lane.delay_ui)
    assert figures["sampling_phase_ui"] == pytest.approx(lane.delay_ui % 1, abs=1e-9)
    assert figures["first_compared"] == FIRST


def test_eye_heights(reference):
    lane, _, _, figures = reference
    expected = 1e3 * lane.heights
    measured = [figures[f"eye_{name}_mv"] for name in ("bottom", "middle", "top")]
    assert measured == pytest.approx(expected, abs=0.05)
    assert figures["eye_height_mv"] == pytest.approx(expected.min(), abs=0.05)
    assert figures["rlm"] == pytest.approx(expected.min() / expected.mean(), abs=1e-4)


def test_eye_widths(reference):
    lane, _, _, figures = reference
    expected = lane.widths()
    measured = np.array([figures[f"eye_{name}_width_ui"] for name in ("bottom", "middle", "top")])
    assert np.all(np.abs(measured - expected) <= 1 / POINTS)
    assert figures["eye_width_ui"] == measured.min()
    assert np.argmin(measured) == np.argmin(lane.heights)


def test_errors_and_count(reference):
    lane, _, _, figures = reference
    assert figures["symbol_errors"] == 0
    assert figures["symbols_compared"] == lane.symbols - FIRST


def test_energy_per_bit(reference):
    _, _, _, figures = reference
    assert figures["energy_pj_per_bit"] == pytest.approx(1e12 * VDD * I_INSIDE * UI / 2, abs=1e-3)


def test_v0_from_top_level(reference):
    lane, _, _, figures = reference
    assert figures["v0_mv"] == pytest.approx(1e3 * lane.x_levels[3], abs=0.05)


# ------------------------------------------------------------------------------
# Planted faults and limits
# ------------------------------------------------------------------------------

def test_planted_symbol_errors(tmp_path):
    # Errors are planted in the sent list, on symbols inside runs of three
    # equal levels. The wrong sample then stays flat across the eye and
    # closes one eye to exactly zero at the eye centre, so the best phase
    # does not move and every planted error is a decision error.
    base = LANES["bottom_smallest"]
    launched = base.launched()
    runs = [n for n in range(FIRST, base.symbols - 1)
            if launched[n - 1] == launched[n] == launched[n + 1]]
    planted = {10: (launched[10] + 2) % 4}
    for level in range(3):
        n = next(n for n in runs if launched[n] == level)
        planted[n] = level + 1
    lane = Lane(base.y_levels, base.latency_ui, planted=planted)
    wave, sent_path = build(tmp_path, lane)
    figures, _ = run_link(wave, sent_path)
    assert figures["symbol_errors"] == 3
    assert figures["symbols_compared"] == lane.symbols - FIRST
    assert figures["latency_ui"] == math.floor(lane.delay_ui)
    assert figures["sampling_phase_ui"] == pytest.approx(lane.delay_ui % 1, abs=1e-9)
    assert figures["eye_height_mv"] == pytest.approx(0.0, abs=0.05)


def test_inverted_waveform_fails(tmp_path):
    base = LANES["top_smallest"]
    lane = Lane(base.y_levels, base.latency_ui, base.edge_ui, seed=base.seed, sign=-1.0)
    wave, sent = build(tmp_path, lane)
    with pytest.raises(MeasurementError, match="no alignment"):
        run_link(wave, sent)


def test_supply_sign_swapped_fails(reference):
    _, wave, sent, _ = reference
    with pytest.raises(MeasurementError, match="not positive"):
        run_link(wave, sent, supply_sign=1)


def test_count_limited_by_waveform(tmp_path):
    base = LANES["bottom_smallest"]
    last = 170
    stop_ui = base.delay_ui + last + 1.5 + 0.5
    lane = Lane(base.y_levels, base.latency_ui, base.edge_ui, symbols=200, stop_ui=stop_ui)
    wave, sent = build(tmp_path, lane, count=last - FIRST + 1)
    figures, _ = run_link(wave, sent)
    assert figures["symbols_compared"] == last - FIRST + 1
    assert figures["energy_pj_per_bit"] == pytest.approx(1e12 * VDD * I_INSIDE * UI / 2, abs=1e-3)


def test_requested_count(tmp_path):
    base = LANES["bottom_smallest"]
    wave, sent = build(tmp_path, base, count=130)
    figures, _ = run_link(wave, sent, count=130)
    assert figures["symbols_compared"] == 130
    assert figures["energy_pj_per_bit"] == pytest.approx(1e12 * VDD * I_INSIDE * UI / 2, abs=1e-3)
    with pytest.raises(MeasurementError, match="at least 127"):
        run_link(wave, sent, count=126)
    with pytest.raises(MeasurementError, match="only 157 fit"):
        run_link(wave, sent, count=158)


def test_too_few_symbols_sent(tmp_path):
    base = LANES["bottom_smallest"]
    lane = Lane(base.y_levels, base.latency_ui, base.edge_ui, symbols=FIRST + 126)
    wave, sent = build(tmp_path, lane)
    with pytest.raises(MeasurementError, match="at least 150 needed"):
        run_link(wave, sent)


def test_waveform_too_short(tmp_path):
    base = LANES["bottom_smallest"]
    lane = Lane(base.y_levels, base.latency_ui, base.edge_ui, stop_ui=base.latency_ui + 120)
    wave, sent = build(tmp_path, lane)
    with pytest.raises(MeasurementError, match="waveform too short"):
        run_link(wave, sent)


def test_search_range_short_of_latency_fails(reference):
    lane, wave, sent, _ = reference
    with pytest.raises(MeasurementError, match="no alignment"):
        run_link(wave, sent, delay_min_ui=lane.delay_ui + 2.0, delay_max_ui=lane.delay_ui + 2.4)


# ------------------------------------------------------------------------------
# Eye helpers, worst taken in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("levels", [(-3.0, -2.0, 0.0, 3.0), (-3.0, 0.0, 2.0, 3.0)])
def test_eye_heights_order(levels):
    sent = np.array([0, 1, 2, 3, 3, 2, 1, 0])
    samples = np.array(levels)[sent] + np.array([0.1, -0.1, 0.2, -0.3, 0.0, 0.0, 0.0, 0.0])
    heights = eye_heights(samples, sent)[0]
    spread = np.array([0.1 + 0.1, 0.0 + 0.0, 0.2 + 0.3])
    assert heights == pytest.approx(np.diff(levels) - spread)


def test_eye_heights_need_every_level():
    with pytest.raises(MeasurementError, match="level 2"):
        eye_heights(np.array([0.0, 1.0, 3.0]), np.array([0, 1, 3]))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_eye_widths_order(order):
    points = 8
    runs = {0: (5, 9), 1: (3, 12), 2: (0, 14)}
    heights = -np.ones((2 * points - 1, 3))
    for eye, kept in zip(order, (0, 1, 2)):
        low, high = runs[kept]
        heights[low:high + 1, eye] = 1.0
    heights[10, order[1]] = -1.0
    widths = eye_widths(heights, points - 1, points)
    expected = np.zeros(3)
    expected[order[0]] = 5 / points
    expected[order[1]] = 7 / points
    expected[order[2]] = 1.0
    assert widths == pytest.approx(expected)


def test_correlation_matches_pearson():
    rng = np.random.default_rng(2)
    levels = np.array([-3.0, -1.0, 1.0, 3.0])[rng.integers(0, 4, 127)]
    samples = np.vstack([0.1 * levels + rng.normal(0, 0.05, 127), -levels, np.full(127, 0.2)])
    expected = [np.corrcoef(samples[0], levels)[0, 1], -1.0, 0.0]
    assert correlate(samples, levels) == pytest.approx(expected)


@pytest.mark.parametrize("worst", [0, 2])
def test_best_phase_follows_smallest_eye(worst):
    small = [0.5, 1.0, 1.5, 2.0, 2.5, 2.0, 1.5]
    large = [5.0, 6.0, 5.0, 4.0, 3.0, 2.0, 1.0]
    flat = [4.0] * 7
    columns = [small, flat, large] if worst == 0 else [large, flat, small]
    assert best_phase(np.array(columns).T) == 4


def test_best_phase_takes_centre_of_flat_top():
    heights = np.array([[0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.5]] * 3).T
    assert best_phase(heights) == 3


def test_decisions_midway_between_means():
    sent = np.array([0, 1, 2, 3] * 5)
    samples = np.array([-0.6, -0.1, 0.2, 0.5])[sent]
    samples[[2, 7]] = [0.04, 0.06]
    means, thresholds, errors = decide(samples, sent)
    assert means == pytest.approx([-0.6, -0.1, 0.168, 0.412])
    assert thresholds == pytest.approx([-0.35, 0.034, 0.29])
    assert errors == 1


def test_closed_eye_has_no_width():
    heights = np.full((15, 3), 1.0)
    heights[7, 1] = -0.5
    assert eye_widths(heights, 7, 8)[1] == 0.0


# ------------------------------------------------------------------------------
# Readers and grid
# ------------------------------------------------------------------------------

def test_reads_ngspice_table():
    wave = read_wave(ROOT / "tests" / "cases" / "measure_wave_ngspice.txt", ["V(Y)", "v(x)"])
    assert len(wave.time) == 20
    assert wave.columns["V(Y)"] == pytest.approx(wave.columns["v(x)"] / 2)


def test_resample_is_exact_on_a_ramp(tmp_path):
    times = np.cumsum(np.random.default_rng(3).uniform(1e-12, 9e-12, 400))
    path = tmp_path / "ramp.txt"
    write_table(path, ("time", "v(a)"), (times, 2.0 + 3e9 * times))
    grid = resample(read_wave(path, ["v(a)"]), 1.0e-10, UI / POINTS)
    instants = 1.0e-10 + (grid.first_index + np.arange(len(grid))) * UI / POINTS
    assert instants[0] >= times[0] and instants[-1] <= times[-1]
    assert instants[0] - times[0] < UI / POINTS and times[-1] - instants[-1] < UI / POINTS
    assert grid.values["v(a)"] == pytest.approx(2.0 + 3e9 * instants, abs=1e-7)


GOOD_ROWS = [f" {1e-12 * k:.8e}  {0.1:.8e}" for k in range(20)]

BAD_TABLES = {
    "empty":          ([], "empty"),
    "header only":    ([" time  v(y)"], "0 rows"),
    "too few rows":   ([" time  v(y)"] + GOOD_ROWS[:5], "5 rows"),
    "non-numeric":    ([" time  v(y)"] + GOOD_ROWS[:8] + [" 8.1e-12  abc"] + GOOD_ROWS[9:], "non-numeric"),
    "nan":            ([" time  v(y)"] + GOOD_ROWS[:8] + [" 8.1e-12  nan"] + GOOD_ROWS[9:], "NaN"),
    "infinite":       ([" time  v(y)"] + GOOD_ROWS[:8] + [" 8.1e-12  inf"] + GOOD_ROWS[9:], "NaN or infinite"),
    "short row":      ([" time  v(y)"] + GOOD_ROWS[:8] + [" 8.1e-12"] + GOOD_ROWS[9:], "1 fields"),
    "time repeats":   ([" time  v(y)"] + GOOD_ROWS[:9] + GOOD_ROWS[8:], r":11: time .* does not increase"),
    "time falls":     ([" time  v(y)"] + GOOD_ROWS[:5] + [GOOD_ROWS[9]] + GOOD_ROWS[6:], "does not increase"),
    "no time column": ([" v(y)  v(x)"] + GOOD_ROWS, "not time"),
    "paired scales":  ([" time  v(y)  time  v(x)"] + [r + r for r in GOOD_ROWS], "repeated column"),
    "missing column": ([" time  v(x)"] + GOOD_ROWS, "no column 'v\\(y\\)'"),
}


@pytest.mark.parametrize("case", sorted(BAD_TABLES))
def test_bad_table_fails(tmp_path, case):
    lines, message = BAD_TABLES[case]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    with pytest.raises(MeasurementError, match=message):
        read_wave(path, ["v(y)"])


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        read_wave(tmp_path / "absent.txt", ["v(y)"])
    with pytest.raises(MeasurementError, match="does not exist"):
        read_symbols(tmp_path / "absent.txt")


BAD_SYMBOLS = {
    "level four":     ("4", "outside 0 to 3"),
    "negative":       ("-1", "outside 0 to 3"),
    "fraction":       ("2.5", "not a level index"),
    "word":           ("two", "not a level index"),
    "two per line":   ("1 2", "not a level index"),
}


@pytest.mark.parametrize("case", sorted(BAD_SYMBOLS))
def test_bad_symbol_fails(tmp_path, case):
    text, message = BAD_SYMBOLS[case]
    lines = ["# level index"] + ["1"] * 60 + [text] + ["2"] * 80
    path = tmp_path / "sent.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=message):
        read_symbols(path)


def test_symbol_count(tmp_path):
    path = tmp_path / "sent.txt"
    path.write_text("# comment\n" + "3\n" * 127)
    assert len(read_symbols(path)) == 127
    path.write_text("# comment\n" + "3\n" * 126)
    with pytest.raises(MeasurementError, match="126 symbols"):
        read_symbols(path)
    path.write_text("# only comments\n")
    with pytest.raises(MeasurementError, match="0 symbols"):
        read_symbols(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_link_command_prints_every_figure(reference):
    _, wave, sent, figures = reference
    result = command("lanemeas.link", *link_arguments(wave, sent))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    parsed = [FIGURE_LINE.match(line) for line in lines]
    assert all(parsed)
    assert [match.group(1) for match in parsed] == [name for name, _ in FIGURES]
    for match in parsed:
        assert float(match.group(2)) == pytest.approx(figures[match.group(1)], abs=1e-3)
        assert "e" not in match.group(2).lower()


@pytest.mark.parametrize("change", ["missing column", "missing file", "swapped sign", "no option"])
def test_link_command_fails_cleanly(reference, tmp_path, change):
    _, wave, sent, _ = reference
    arguments = link_arguments(wave, sent)
    if change == "missing column":
        arguments[arguments.index("v(x)")] = "v(absent)"
    elif change == "missing file":
        arguments[1] = tmp_path / "absent.txt"
    elif change == "swapped sign":
        arguments += ["--supply-sign", "1"]
    else:
        arguments = arguments[2:]
    result = command("lanemeas.link", *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not any(FIGURE_LINE.match(line) for line in result.stderr.splitlines())


def test_plot_eye_writes_small_png(reference, tmp_path):
    _, wave, sent, _ = reference
    out = tmp_path / "eye.png"
    result = command("lanemeas.plot_eye", "--wave", wave, "--sent", sent, "--y-col", "v(y)",
                     "--t-first", repr(T_FIRST), "--first", FIRST, "--out", out)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000
