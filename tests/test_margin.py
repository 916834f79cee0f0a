# ------------------------------------------------------------------------------
# test_margin.py              eye margin and model comparison
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from lanemeas import MeasurementError  # noqa: E402
from lanemeas import compare  # noqa: E402
from lanemeas.margin import Q_1E12, eye_margins  # noqa: E402

UI      = 500e-12
POINTS  = 64
FIGURE_LINE = re.compile(r"^([a-z_]+) = (\S+)$")


# ------------------------------------------------------------------------------
# Synthetic eye samples
# ------------------------------------------------------------------------------

def clean_table(spread=(0.01, 0.01, 0.01, 0.01), slope=(1e9, 1e9, 1e9, 1e9)):
    # Levels at -0.3, -0.1, 0.1 and 0.3 V, each with two symbols at +- spread
    # and slopes of +- slope in V/s. Thresholds sit at -0.2, 0 and 0.2 V.
    levels = np.array([-0.3, -0.1, 0.1, 0.3])
    sent, samples, slopes = [], [], []
    for level in range(4):
        for sign in (-1, 1):
            sent.append(level)
            samples.append(levels[level] + sign * spread[level])
            slopes.append(sign * slope[level])
    return np.array(samples), np.array(slopes), np.array(sent), np.array([-0.2, 0.0, 0.2])


def expected(half_v, slope):
    return half_v - Q_1E12 * math.sqrt(1e-3 ** 2 + (slope * 4e-12) ** 2)


def test_clean_table_gives_known_margins():
    samples, slopes, sent, thresholds = clean_table()
    margins = eye_margins(samples, slopes, sent, thresholds)

    # half-opening 90 mV, sigma sqrt(1 + 16) mV
    assert margins == pytest.approx([expected(0.09, 1e9)] * 3, abs=1e-9)
    assert margins[0] == pytest.approx(0.09 - 7.03 * 4.1231e-3, abs=1e-6)


def test_noise_alone_when_slopes_are_zero():
    samples, slopes, sent, thresholds = clean_table(slope=(0, 0, 0, 0))
    margins = eye_margins(samples, slopes, sent, thresholds, noise_v=2e-3)
    assert margins == pytest.approx([0.09 - 7.03 * 2e-3] * 3, abs=1e-12)


def test_jitter_scales_with_slope():
    samples, slopes, sent, thresholds = clean_table(slope=(0, 0, 0, 0))
    flat = eye_margins(samples, slopes, sent, thresholds, noise_v=0.0)
    samples, slopes, sent, thresholds = clean_table(slope=(2e9, 2e9, 2e9, 2e9))
    steep = eye_margins(samples, slopes, sent, thresholds, noise_v=0.0)
    assert flat - steep == pytest.approx([7.03 * 2e9 * 4e-12] * 3, abs=1e-12)


def test_nearest_edge_sets_the_half_opening():
    # level 1 wide, so the bottom and middle eyes lose 20 mV on that side
    samples, slopes, sent, thresholds = clean_table(spread=(0.01, 0.03, 0.01, 0.01), slope=(0,) * 4)
    margins = eye_margins(samples, slopes, sent, thresholds, noise_v=0.0)
    assert margins == pytest.approx([0.07, 0.07, 0.09], abs=1e-12)


@pytest.mark.parametrize("wide, worst", [(0, 0), (3, 2)])
def test_worst_eye_in_both_orders(wide, worst):
    spread = [0.01] * 4
    spread[wide] = 0.05
    samples, slopes, sent, thresholds = clean_table(spread=tuple(spread), slope=(0,) * 4)
    margins = eye_margins(samples, slopes, sent, thresholds, noise_v=0.0)
    assert int(np.argmin(margins)) == worst
    assert margins.min() == pytest.approx(0.05, abs=1e-12)


@pytest.mark.parametrize("steep, eyes", [(0, (0,)), (3, (2,)), (1, (0, 1))])
def test_steepest_bounding_symbol_sets_sigma(steep, eyes):
    slope = [0.0] * 4
    slope[steep] = 5e9
    samples, slopes, sent, thresholds = clean_table(slope=tuple(slope))
    margins = eye_margins(samples, slopes, sent, thresholds)
    for eye in range(3):
        want = expected(0.09, 5e9 if eye in eyes else 0.0)
        assert margins[eye] == pytest.approx(want, abs=1e-12)


def test_missing_level_fails():
    samples, slopes, sent, thresholds = clean_table()
    keep = sent != 2
    with pytest.raises(MeasurementError, match="no symbol at level 2"):
        eye_margins(samples[keep], slopes[keep], sent[keep], thresholds)


@pytest.mark.parametrize("damage", ["nan", "shape", "thresholds", "order", "noise"])
def test_garbled_input_fails(damage):
    samples, slopes, sent, thresholds = clean_table()
    noise = 1e-3
    if damage == "nan":
        samples[3] = math.nan
    elif damage == "shape":
        slopes = slopes[:-1]
    elif damage == "thresholds":
        thresholds = thresholds[:2]
    elif damage == "order":
        thresholds = thresholds[::-1]
    else:
        noise = -1e-3
    with pytest.raises(MeasurementError):
        eye_margins(samples, slopes, sent, thresholds, noise_v=noise)


# ------------------------------------------------------------------------------
# Model waveform through the command line
# ------------------------------------------------------------------------------

def prbs7_levels(count):
    state = 0x7F
    levels = []
    for _ in range(count):
        bits = []
        for _ in range(2):
            bit = ((state >> 6) ^ (state >> 5)) & 1
            state = ((state << 1) | bit) & 0x7F
            bits.append(bit)
        levels.append(2 * bits[0] + bits[1])
    return np.array(levels)


def write_model_wave(folder, levels_v, latency_ui=11.0, symbols=180):
    # Raised-cosine transitions one UI long, so the waveform is flat at each
    # symbol centre and the eyes are the level spacings.
    sent = prbs7_levels(symbols)
    t_first = 2e-9
    step = UI / POINTS
    time = np.arange(0, t_first + (symbols + latency_ui + 4) * UI, step)
    position = (time - t_first) / UI - latency_ui - 0.5
    index = np.clip(np.floor(position).astype(int), 0, symbols - 1)
    following = np.clip(index + 1, 0, symbols - 1)
    fraction = np.clip(position - np.floor(position), 0, 1)
    blend = 0.5 - 0.5 * np.cos(np.pi * fraction)
    y = levels_v[sent[index]] * (1 - blend) + levels_v[sent[following]] * blend
    y[position < 0] = levels_v[sent[0]]
    clock = np.where(((time - t_first) / (8 * UI)) % 1 < 0.5, 1.8, 0.0)

    wave = folder / "model_wave.txt"
    rows = "\n".join(f"{t:.10e} {v:.9e} {v:.9e} {c:.3f}" for t, v, c in zip(time, y, clock))
    wave.write_text("time v(fe_x) v(fe_y) v(clk250)\n" + rows + "\n")
    sent_path = folder / "sent.txt"
    sent_path.write_text("# level index\n" + "\n".join(str(level) for level in sent) + "\n")
    return wave, sent_path, t_first


def run_compare(capsys, arguments):
    status = compare.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return status, figures, captured.err


def test_model_wave_figures(tmp_path, capsys):
    levels = np.array([-0.36, -0.12, 0.10, 0.34])
    wave, sent, t_first = write_model_wave(tmp_path, levels)
    status, figures, _ = run_compare(capsys, ["--wave", wave, "--sent", sent, "--y-col", "v(fe_y)",
                                              "--t-first", t_first, "--first", 23])
    assert status == 0
    assert figures["model_eye_bottom_mv"] == pytest.approx(240.0, abs=0.01)
    assert figures["model_eye_middle_mv"] == pytest.approx(220.0, abs=0.01)
    assert figures["model_eye_top_mv"] == pytest.approx(240.0, abs=0.01)
    assert figures["model_rlm"] == pytest.approx(220.0 / (700.0 / 3), abs=1e-4)
    assert figures["model_latency_ui"] == 11
    assert figures["model_symbol_errors"] == 0

    # flat at the centre, so the margin is half the smallest eye less Q times 1 mV
    assert figures["margin_middle_mv"] == pytest.approx(110.0 - 7.03, abs=0.05)
    assert figures["margin_mv"] == pytest.approx(110.0 - 7.03, abs=0.05)


LANE_HEIGHTS_TEXT = "symbol_errors = 0\neye_bottom_mv = 200.000\neye_middle_mv = 250.000\neye_top_mv = 240.000\n"


def test_model_error_against_lane(tmp_path, capsys):
    levels = np.array([-0.36, -0.12, 0.10, 0.34])
    wave, sent, t_first = write_model_wave(tmp_path, levels)
    lane = tmp_path / "lane.txt"
    lane.write_text(LANE_HEIGHTS_TEXT + "latency_ui = 11\nsampling_phase_ui = 0.500000\n")
    status, figures, _ = run_compare(capsys, ["--wave", wave, "--sent", sent, "--y-col", "v(fe_y)",
                                              "--t-first", t_first, "--lane", lane])
    assert status == 0
    # the lane sampled where the model's own search lands
    assert figures["model_phase_offset_ui"] == 0
    assert figures["model_lane_phase_eye_bottom_mv"] == pytest.approx(240.0, abs=0.01)
    # bottom 240 against 200 is the largest, 20 %
    assert figures["model_error_pct"] == pytest.approx(20.0, abs=0.01)


def test_model_read_at_the_lane_phase(tmp_path, capsys):
    # The lane sampled a quarter UI before the model's centre. There each
    # sample is b of its own level and 1 - b of the symbol before it, with
    # b = 0.5 - 0.5 cos(0.75 pi), so an eye of spacing d closes to
    # b d - (1 - b) (0.34 + 0.36).
    levels = np.array([-0.36, -0.12, 0.10, 0.34])
    wave, sent, t_first = write_model_wave(tmp_path, levels)
    lane = tmp_path / "lane.txt"
    lane.write_text(LANE_HEIGHTS_TEXT + "latency_ui = 11\nsampling_phase_ui = 0.250000\n")
    status, figures, _ = run_compare(capsys, ["--wave", wave, "--sent", sent, "--y-col", "v(fe_y)",
                                              "--t-first", t_first, "--lane", lane])
    assert status == 0
    blend = 0.5 - 0.5 * math.cos(0.75 * math.pi)
    expected = [1e3 * (blend * spacing - (1 - blend) * 0.70) for spacing in (0.24, 0.22, 0.24)]
    assert figures["model_phase_offset_ui"] == pytest.approx(0.25)
    assert figures["model_lane_phase_eye_bottom_mv"] == pytest.approx(expected[0], abs=0.01)
    assert figures["model_lane_phase_eye_middle_mv"] == pytest.approx(expected[1], abs=0.01)
    assert figures["model_lane_phase_eye_top_mv"] == pytest.approx(expected[2], abs=0.01)
    # the model's own eyes are still printed, at its own phase
    assert figures["model_eye_bottom_mv"] == pytest.approx(240.0, abs=0.01)
    # middle 85.3 against 250 is the largest error
    assert figures["model_error_pct"] == pytest.approx(100 * (250 - expected[1]) / 250, abs=0.01)


def test_model_one_ui_late_against_lane(tmp_path, capsys):
    # a whole UI of model delay reads the wrong symbols and closes the eyes
    levels = np.array([-0.36, -0.12, 0.10, 0.34])
    wave, sent, t_first = write_model_wave(tmp_path, levels)
    lane = tmp_path / "lane.txt"
    lane.write_text(LANE_HEIGHTS_TEXT + "latency_ui = 10\nsampling_phase_ui = 0.500000\n")
    status, figures, _ = run_compare(capsys, ["--wave", wave, "--sent", sent, "--y-col", "v(fe_y)",
                                              "--t-first", t_first, "--lane", lane])
    assert status == 0
    assert figures["model_phase_offset_ui"] == pytest.approx(1.0)
    assert figures["model_lane_phase_eye_middle_mv"] < 0
    assert figures["model_error_pct"] > 100


@pytest.mark.parametrize("model, lane, error", [
    ([100, 100, 100], [100, 100, 100], 0.0),
    ([90, 100, 130], [100, 100, 100], 30.0),
    ([130, 100, 90], [100, 100, 100], 30.0),
    ([100, 100, 100], [125, 100, 80], 25.0),
])
def test_model_error_picks_the_largest(model, lane, error):
    assert compare.model_error_pct(model, lane) == pytest.approx(error)


TIMING = "latency_ui = 11\nsampling_phase_ui = 0.5\n"


@pytest.mark.parametrize("text", [
    "eye_bottom_mv = 200\neye_middle_mv = 250\n" + TIMING,
    "eye_bottom_mv = 200\neye_middle_mv = 250\neye_top_mv = abc\n" + TIMING,
    "eye_bottom_mv = 200\neye_middle_mv = 250\neye_top_mv = 240\neye_top_mv = 240\n" + TIMING,
    "eye_bottom_mv = 0\neye_middle_mv = 250\neye_top_mv = 240\n" + TIMING,
    "eye_bottom_mv = 200\neye_middle_mv = 250\neye_top_mv = 240\nlatency_ui = 11\n",
    "eye_bottom_mv = 200\neye_middle_mv = 250\neye_top_mv = 240\n"
    "latency_ui = 11\nsampling_phase_ui = 0.51\n",
    "eye_bottom_mv = 200\neye_middle_mv = 250\neye_top_mv = 240\n"
    "latency_ui = 11.5\nsampling_phase_ui = 0.5\n",
    "eye_bottom_mv = 200\neye_middle_mv = 250\neye_top_mv = 240\n"
    "latency_ui = 400\nsampling_phase_ui = 0.5\n",
])
def test_missing_or_garbled_lane_figures_fail(tmp_path, capsys, text):
    levels = np.array([-0.36, -0.12, 0.10, 0.34])
    wave, sent, t_first = write_model_wave(tmp_path, levels)
    lane = tmp_path / "lane.txt"
    lane.write_text(text)
    status, figures, error = run_compare(capsys, ["--wave", wave, "--sent", sent, "--y-col",
                                                  "v(fe_y)", "--t-first", t_first, "--lane", lane])
    assert status == 1
    assert "model_error_pct" not in figures
    assert "error" in error


def test_garbled_model_wave_fails(tmp_path, capsys):
    levels = np.array([-0.36, -0.12, 0.10, 0.34])
    wave, sent, t_first = write_model_wave(tmp_path, levels)
    lines = wave.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    wave.write_text("\n".join(lines) + "\n")
    status, figures, error = run_compare(capsys, ["--wave", wave, "--sent", sent, "--y-col",
                                                  "v(fe_y)", "--t-first", t_first])
    assert status == 1
    assert figures == {}
    assert "non-numeric" in error


def test_missing_model_wave_fails(tmp_path, capsys):
    status, figures, error = run_compare(capsys, ["--wave", tmp_path / "none.txt", "--sent",
                                                  tmp_path / "none.txt", "--y-col", "v(fe_y)",
                                                  "--t-first", 0])
    assert status == 1
    assert figures == {}
