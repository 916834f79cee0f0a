# ------------------------------------------------------------------------------
# test_sweep.py               sweep script: figures, rows and tables
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("sweep_script", ROOT / "scripts" / "sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

COMMAND_LOG = """\
training_cycles = 1194
trained = 1
iterations = 3
train_status = converged
model_eye_width_ui = 0.546875
model_rlm = 0.9844
model_eye_bottom_mv = 236.070
model_eye_middle_mv = 239.464
model_eye_top_mv = 232.253
margin_mv = 85.394
block_cpu_minutes = 0.64
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_are_read_and_words_skipped():
    figures = sweep.parse_figures(COMMAND_LOG + "lane: step deck failed\nmargin_mv = nan\n")
    assert figures["training_cycles"] == 1194
    assert figures["margin_mv"] == 85.394
    assert "train_status" not in figures


def test_ngspice_print_line_is_read():
    assert sweep.parse_figures("loss_0 = 8.000001e+00\n") == {"loss_0": 8.000001}


def test_point_takes_the_smallest_eye():
    figures = sweep.point_figures(sweep.parse_figures(COMMAND_LOG))
    assert figures["worst_eye_mv"] == 232.253
    assert set(figures) == set(sweep.POINT_FIGURES)


def test_point_without_its_eye_fails():
    text = "\n".join(line for line in COMMAND_LOG.splitlines() if not line.startswith("margin_mv"))
    with pytest.raises(sweep.SweepError, match="margin_mv"):
        sweep.point_figures(sweep.parse_figures(text))


def test_parameter_and_param_lines_are_read(tmp_path):
    path = tmp_path / "step_pad.spice"
    path.write_text(".param pad_f = 1.99887e-13\n.param loss_scale = 0.75\nv0_v 0.583\n")
    assert sweep.read_parameters(path) == {"pad_f": "1.99887e-13", "loss_scale": "0.75",
                                           "v0_v": "0.583"}


def test_lane_failure_is_its_last_line():
    assert sweep.lane_failure("lane: first\nngspice\nlane: second\n") == "second"
    assert sweep.lane_failure(COMMAND_LOG) == ""


# ------------------------------------------------------------------------------
# Loss search
# ------------------------------------------------------------------------------

def test_first_scale_is_proportional():
    assert sweep.next_scale([(1.0, 8.0)], 6.0) == pytest.approx(0.75)


def test_secant_meets_a_straight_line():
    assert sweep.next_scale([(0.75, 6.1), (0.8, 6.5)], 6.0) == pytest.approx(0.7375)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def test_limits_come_from_the_limits_file():
    limits = sweep.read_limits(ROOT / sweep.LIMITS)
    assert set(limits) == set(sweep.ROW_FIGURES)
    assert limits["level_mismatch"] == (0.93, None, False, "")
    assert limits["margin_stretch"][2:] == (True, "mV")


def test_rows_missed_and_missing_figures():
    limits = {"level_mismatch": (0.93, None, False, ""), "training_time": (None, 125000, False, "word clocks"),
              "margin_stretch": (25, None, True, "mV")}
    figures = {"model_rlm": 0.95, "training_cycles": 130000}
    assert sweep.missed_rows(figures, limits) == ["training_time", "margin_stretch"]
    assert sweep.row_text(["training_time", "margin_stretch"], limits) == \
        "training_time, margin_stretch (stretch)"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def channel(v0=0.583):
    return sweep.Channel(8.0, 1.0, 8.000001, v0=v0, runs=2, settled=True)


def test_table_has_one_row_for_each_point():
    limits = sweep.read_limits(ROOT / sweep.LIMITS)
    trained = sweep.Point(channel(), 0.2, sweep.point_figures(sweep.parse_figures(COMMAND_LOG)))
    failed = sweep.Point(channel(), 0.3, {"training_cycles": 125000, "trained": 0},
                         "ngspice exited with 1 on step.sp")
    lines = sweep.point_table([trained, failed], limits)
    assert len(lines) == 4
    assert lines[2] == ("| 8 dB | 0.20 | 1194 | 1 | 3 | 0.9844 | 232.3 | 0.547 | 85.4 | none |")
    assert lines[3].startswith("| 8 dB | 0.30 | 125000 | 0 | n/a |")
    assert lines[3].endswith("| run failed: ngspice exited with 1 on step.sp |")


def test_untrained_point_is_kept_with_its_miss():
    limits = sweep.read_limits(ROOT / sweep.LIMITS)
    figures = sweep.point_figures(sweep.parse_figures(COMMAND_LOG.replace("trained = 1", "trained = 0")))
    row = sweep.point_row(sweep.Point(channel(), 0.1, figures), limits)
    assert row[3] == "0"
    assert row[-1] == "training_done"
    assert sweep.summary([sweep.Point(channel(), 0.1, figures)], limits).startswith("0 of the 1 points")


def test_channel_table_marks_an_unsettled_v0():
    unsettled = channel()
    unsettled.settled = False
    lines = sweep.channel_table([channel(), unsettled])
    assert lines[2] == "| 8 dB | 1.00000 | 8.000 dB | 583.0 mV | 2 |"
    assert "not settled" in lines[3]


def test_limit_text_carries_the_unit():
    limits = sweep.read_limits(ROOT / sweep.LIMITS)
    assert sweep.limit_text("eye_height", limits) == "at least 60 mV"
    assert sweep.limit_text("level_mismatch", limits) == "at least 0.93"


def test_summary_names_every_failed_point():
    limits = sweep.read_limits(ROOT / sweep.LIMITS)
    failed = [sweep.Point(channel(), c, {}, "no V0 for its channel") for c in (0.1, 0.2)]
    text = sweep.summary(failed, limits)
    assert "8 dB at c = 0.10 and 8 dB at c = 0.20" in text
