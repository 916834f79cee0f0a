# ------------------------------------------------------------------------------
# test_rtl.py                 Lane logic lint, synthesis and logic benches
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+)$")

# figures stated in the header of rtl/lane_logic.sv
ENABLE_LATENCY_CLK250 = 7
COMMIT_LATENCY_CLK250 = 3


# ------------------------------------------------------------------------------
# Running make targets
# ------------------------------------------------------------------------------

def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"not on PATH: {', '.join(missing)}")


def run_target(target, build):
    """Runs one rtl.mk target in its own build folder and returns its output."""
    result = subprocess.run(["make", "--no-print-directory", f"BUILD={build}", target],
                            cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        pytest.fail(f"make {target} exited {result.returncode}:\n{output[-3000:]}")
    return output


def figures(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = int(match.group(2))
    return values


def figure(values, name):
    if name not in values:
        pytest.fail(f"no '{name} = N' line in the output")
    return values[name]


@pytest.fixture(scope="module")
def seg_check(tmp_path_factory):
    require("make", "iverilog", "vvp", "gcc")
    output = run_target("seg-check", tmp_path_factory.mktemp("seg_check"))
    return figures(output)


# ------------------------------------------------------------------------------
# Lint, synthesis and reset
# ------------------------------------------------------------------------------

def test_lint_clean(tmp_path):
    require("make", "verilator")
    output = run_target("lint", tmp_path)
    assert "%Warning" not in output
    assert "%Error" not in output
    assert figure(figures(output), "lint_warnings") == 0


def test_synth_leaves_no_latch(tmp_path):
    require("make", "yosys")
    values = figures(run_target("synth", tmp_path))
    assert figure(values, "synth_latches") == 0
    assert figure(values, "synth_cells") > 1000


def test_reset_leaves_no_unknown_output(tmp_path):
    require("make", "iverilog", "vvp")
    values = figures(run_target("reset-test", tmp_path))
    assert figure(values, "reset_edges") >= 400
    assert figure(values, "reset_unknowns") == 0


# ------------------------------------------------------------------------------
# Logic against the C stimulus writer
# ------------------------------------------------------------------------------

def test_tables_after_reset_and_write(seg_check):
    assert figure(seg_check, "reset_table_failures") == 0
    assert figure(seg_check, "table_write_failures") == 0


def test_prbs_seg_equals_lane_stim(seg_check):
    assert figure(seg_check, "seg_words_compared") >= 256
    assert figure(seg_check, "seg_mismatches") == 0
    assert figure(seg_check, "disable_failures") == 0


def test_word_input_seg_equals_lane_stim(seg_check):
    assert figure(seg_check, "word_mismatches") == 0


def test_latencies_as_documented(seg_check):
    assert figure(seg_check, "enable_latency_clk250") == ENABLE_LATENCY_CLK250
    assert figure(seg_check, "word_latency_clk250") == ENABLE_LATENCY_CLK250
    assert figure(seg_check, "commit_latency_clk250") == COMMIT_LATENCY_CLK250


def test_commit_switches_at_word_boundary(seg_check):
    assert figure(seg_check, "commit_mismatches") == 0


def test_checker_counts_one_injected_error(seg_check):
    assert figure(seg_check, "prbs_errors_clean") == 0
    assert figure(seg_check, "prbs_errors_injected") == 1


def test_sequencer_and_registers(seg_check):
    assert figure(seg_check, "sequencer_failures") == 0
    assert figure(seg_check, "check_failures") == 0
