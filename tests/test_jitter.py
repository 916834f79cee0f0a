# ------------------------------------------------------------------------------
# test_jitter.py              eye-width budget on hand-written run folders
# ------------------------------------------------------------------------------

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("jitter", ROOT / "budget" / "jitter.py")
jitter = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(jitter)

CASES       = ROOT / "tests" / "cases" / "jitter"
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

# the hand-written folders: slot offsets 0, +2, -1 and +0.5 ps, three slots
# samples with 0.025 UI the worst, 8 ps of TXP against TXN skew, and the
# 32-unit leg rising 7.5 ps later than it falls
OFFSET_UI = 3.0 / 500
ISI_UI    = 1 - 0.53125 - OFFSET_UI
RJ_UI     = 2 * 7.03 * 4 / 500
NO_RJ_UI  = 1 - ISI_UI - 0.025 - 8.0 / 500


def copy_cases(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path / "cases"


def arguments(cases, *more):
    return ["--model", str(cases / "link" / "slow"), "--slots", str(cases / "slots"),
            "--skew", str(cases / "segment_skew" / "slow"), "--samples", "3", *more]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def test_slot_offsets_from_a_uniform_grid():
    offsets = jitter.slot_offsets_ps([4e-9, 4.502e-9, 4.999e-9, 5.5005e-9])
    assert offsets == pytest.approx([0.0, 2.0, -1.0, 0.5], abs=1e-9)


def test_split_of_the_hand_written_folders():
    figures, spreads = jitter.gather(CASES / "link" / "slow", None, CASES / "slots",
                                     CASES / "segment_skew" / "slow", samples=3)
    assert spreads == pytest.approx([0.0125, 0.025, 0.02])
    assert figures["model_slot_offset_ps"] == pytest.approx(3.0, abs=1e-9)
    assert figures["model_rise_fall_ps"] == pytest.approx(7.5, abs=1e-9)
    assert figures["budget_isi_ui"] == pytest.approx(ISI_UI, abs=1e-12)
    assert figures["budget_slot_spread_ui"] == pytest.approx(0.025)
    assert figures["budget_skew_ui"] == pytest.approx(0.016)
    assert figures["budget_rj_ps"] == pytest.approx(56.24)
    assert figures["budget_rj_ui"] == pytest.approx(RJ_UI)
    assert figures["budget_eye_no_rj_ui"] == pytest.approx(NO_RJ_UI, abs=1e-12)
    assert figures["budget_eye_width_ui"] == pytest.approx(NO_RJ_UI - RJ_UI, abs=1e-12)
    assert figures["budget_row_margin_ui"] == pytest.approx(NO_RJ_UI - RJ_UI - 0.30, abs=1e-12)
    assert figures["budget_plan_margin_ui"] == pytest.approx(NO_RJ_UI - RJ_UI - 0.35, abs=1e-12)
    assert figures["lane_eye_width_ui"] == pytest.approx(0.546875)
    assert figures["slot_samples"] == 3


def test_uniform_slots_leave_the_model_closure_as_isi():
    figures = jitter.split(0.5, [4e-9, 4.5e-9, 5e-9, 5.5e-9], [0.01], 5.0, 0.55, 0.0)
    assert figures["budget_isi_ui"] == pytest.approx(0.5, abs=1e-9)
    assert figures["budget_eye_no_rj_ui"] == pytest.approx(0.5 - 0.01 - 0.01, abs=1e-9)


def test_slot_offsets_beyond_the_closure_are_refused():
    with pytest.raises(jitter.BudgetError, match="exceed one UI"):
        jitter.split(1.0, [4e-9, 4.502e-9, 5e-9, 5.5e-9], [0.01], 5.0, 0.55, 0.0)


def test_negative_skew_is_refused():
    with pytest.raises(jitter.BudgetError, match="negative"):
        jitter.split(0.5, [4e-9, 4.5e-9, 5e-9, 5.5e-9], [0.01], -1.0, 0.55, 0.0)


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def test_slot_starts_come_from_the_parameter_file(tmp_path):
    cases = copy_cases(tmp_path)
    edit(cases / "link" / "slow" / "command.log", "slot_start_s_1 = 4.502e-09",
         "slot_start_s_1 = 4.6e-09")
    figures, _ = jitter.gather(cases / "link" / "slow", None, cases / "slots",
                               cases / "segment_skew" / "slow", samples=3)
    assert figures["model_slot_offset_ps"] == pytest.approx(3.0, abs=1e-9)


def test_missing_folder_is_an_error(tmp_path):
    with pytest.raises(jitter.BudgetError, match="does not exist"):
        jitter.gather(tmp_path / "slow", None, CASES / "slots", CASES / "segment_skew" / "slow", 3)


def test_folder_without_logs_is_an_error(tmp_path):
    (tmp_path / "slow").mkdir()
    with pytest.raises(jitter.BudgetError, match="holds none of"):
        jitter.read_figures(tmp_path / "slow", ["txp_txn_skew_ps"])


def test_missing_figure_is_an_error(tmp_path):
    cases = copy_cases(tmp_path)
    edit(cases / "segment_skew" / "slow" / "run.log", "txp_txn_skew_ps = 8.0\n", "")
    with pytest.raises(jitter.BudgetError, match="no txp_txn_skew_ps"):
        jitter.read_figures(cases / "segment_skew" / "slow", ["txp_txn_skew_ps"])


def test_missing_parameter_is_an_error(tmp_path):
    cases = copy_cases(tmp_path)
    edit(cases / "link" / "slow" / "params.txt", "slot_start_s_3 5.5005e-09\n", "")
    with pytest.raises(jitter.BudgetError, match="no slot_start_s_3"):
        jitter.read_parameters(cases / "link" / "slow", jitter.SLOT_START_NAMES)


def test_figure_given_twice_is_an_error(tmp_path):
    cases = copy_cases(tmp_path)
    sample = cases / "slots" / "slow_sample_2"
    (sample / "run.log").write_text("slot_spread_ui = 0.001\n")
    with pytest.raises(jitter.BudgetError, match="given twice"):
        jitter.read_figures(sample, ["slot_spread_ui"])


def test_non_numeric_figure_is_an_error(tmp_path):
    cases = copy_cases(tmp_path)
    edit(cases / "link" / "slow" / "command.log", "model_eye_width_ui = 0.531250",
         "model_eye_width_ui = nan")
    with pytest.raises(jitter.BudgetError, match="not finite"):
        jitter.read_figures(cases / "link" / "slow", ["model_eye_width_ui"])
    edit(cases / "link" / "slow" / "command.log", "model_eye_width_ui = nan",
         "model_eye_width_ui = open")
    with pytest.raises(jitter.BudgetError, match="not a number"):
        jitter.read_figures(cases / "link" / "slow", ["model_eye_width_ui"])


def test_sample_count_is_checked(tmp_path):
    cases = copy_cases(tmp_path)
    with pytest.raises(jitter.BudgetError, match="1 to 10 are expected"):
        jitter.read_slot_spreads(cases / "slots", 10)
    shutil.rmtree(cases / "slots" / "slow_sample_2")
    with pytest.raises(jitter.BudgetError, match="samples 1, 3"):
        jitter.read_slot_spreads(cases / "slots", 3)


def test_other_corner_is_refused(tmp_path):
    cases = copy_cases(tmp_path)
    (cases / "segment_skew" / "slow").rename(cases / "segment_skew" / "typical")
    with pytest.raises(jitter.BudgetError, match="slow corner"):
        jitter.gather(cases / "link" / "slow", None, cases / "slots",
                      cases / "segment_skew" / "typical", 3)


def test_model_folder_needs_a_link_folder_for_the_lane(tmp_path):
    cases = copy_cases(tmp_path)
    edit(cases / "link" / "slow" / "command.log", "eye_width_ui = 0.546875\n", "")
    with pytest.raises(jitter.BudgetError, match="no eye_width_ui"):
        jitter.gather(cases / "link" / "slow", None, cases / "slots",
                      cases / "segment_skew" / "slow", 3)
    figures, _ = jitter.gather(cases / "link" / "slow", CASES / "link" / "slow", cases / "slots",
                               cases / "segment_skew" / "slow", 3)
    assert figures["lane_eye_width_ui"] == pytest.approx(0.546875)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_prints_table_and_figures(capsys):
    assert jitter.main(arguments(CASES)) == 0
    out = capsys.readouterr().out.splitlines()
    figures = dict(FIGURE_LINE.match(line).groups() for line in out if FIGURE_LINE.match(line))
    assert [name for name, _ in jitter.FIGURES] == list(figures)
    assert float(figures["budget_eye_width_ui"]) == pytest.approx(NO_RJ_UI - RJ_UI, abs=1e-6)

    # every row ends its UI, ps and plan columns at the header's ends
    table = out[:out.index("")]
    assert len(table) == 9
    header = table[0]
    for title in ("UI", "ps", "Plan UI"):
        end = header.index(title) + len(title)
        assert all(line[end - 1] != " " and line[end] == " " for line in table[2:])


def test_main_fails_without_printing_a_figure(tmp_path, capsys):
    cases = copy_cases(tmp_path)
    shutil.rmtree(cases / "slots" / "slow_sample_3")
    assert jitter.main(arguments(cases)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "=" not in captured.err


def test_page_names_its_generator_and_run(tmp_path, capsys):
    bathtub = tmp_path / "bathtub.txt"
    bathtub.write_text("bathtub_margin_mv = 71.634\nbathtub_width_ui = 0.296875\n"
                       "bathtub_symbols = 134\n")
    page = tmp_path / "jitter_budget.md"
    assert jitter.main(arguments(CASES, "--doc", str(page), "--bathtub", str(bathtub),
                                 "--command", "make jitter")) == 0
    lines = page.read_text().splitlines()
    assert "budget/jitter.py" in lines[0]
    assert lines[1] == "<!-- command: make jitter -->"
    assert lines[2].startswith("<!-- commit: ")
    assert lines[3].startswith("<!-- date: ")
    assert "## 1 Budget" in lines
    assert "## 3 Margin against sampling phase" in lines
    assert any(line.startswith("| Eye width left, random jitter | 0.3838 |") for line in lines)
    # the scanned width stands beside the budget, with the difference explained
    assert any(line.startswith("| Eye width at 1e-12, model phase scan | 0.2969 |") for line in lines)
    assert any(line.startswith("The phase scan of section 3") and "0.297 UI" in line
               and "0.087 UI less than the additive budget" in line for line in lines)


def test_page_without_scan_has_no_scan_row(tmp_path):
    page = tmp_path / "jitter_budget.md"
    assert jitter.main(arguments(CASES, "--doc", str(page))) == 0
    text = page.read_text()
    assert "model phase scan" not in text and "## 3 Margin" not in text


def test_bathtub_figures_must_be_complete(tmp_path):
    bathtub = tmp_path / "bathtub.txt"
    bathtub.write_text("bathtub_margin_mv = 71.634\n")
    assert jitter.main(arguments(CASES, "--bathtub", str(bathtub))) != 0
