# ------------------------------------------------------------------------------
# test_bench_vectors.py       measured vectors keep negative entries
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "negative_offset.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
COMPOSED_MEASURES = re.compile(r"^\s*compose\s+\w+\s+values\b.*\$&", re.MULTILINE)


def run_deck(tmp_path):
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def test_indexed_vector_keeps_a_negative_offset(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["indexed_count"] == 2
    assert figures["indexed_first_ps"] == pytest.approx(-1.67, abs=0.02)
    assert figures["indexed_second_ps"] == pytest.approx(8.05, abs=0.02)
    assert figures["indexed_skew_ps"] == pytest.approx(8.05, abs=0.02)


def test_compose_folds_the_negative_offset(tmp_path):
    # the hazard the benches avoid: one entry of 8.05 - 1.67 ps
    figures = run_deck(tmp_path)
    assert figures["folded_count"] == 1
    assert figures["folded_first_ps"] == pytest.approx(6.38, abs=0.02)


@pytest.mark.parametrize("deck", sorted((ROOT / "benches").rglob("*.sp")), ids=lambda path: path.name)
def test_no_bench_composes_measured_values(deck):
    assert not COMPOSED_MEASURES.search(deck.read_text()), f"{deck.name} composes measured values"
