# ------------------------------------------------------------------------------
# test_docs.py                review tables render without warnings
# ------------------------------------------------------------------------------

import io
from pathlib import Path

import pytest
from docutils.core import publish_doctree

ROOT = Path(__file__).resolve().parent.parent
PAGES = sorted(ROOT.glob("doc/*.rst"))


def render_warnings(text):
    stream = io.StringIO()
    publish_doctree(text, settings_overrides={"warning_stream": stream, "report_level": 2,
                                              "halt_level": 5})
    return stream.getvalue()


@pytest.mark.parametrize("page", PAGES, ids=lambda path: path.name)
def test_page_renders_cleanly(page):
    assert render_warnings(page.read_text()) == ""


def test_short_table_row_is_caught():
    # a list-table row with three cells in a five-column table, as L1 once was
    text = ("Title\n=====\n\n.. list-table::\n   :header-rows: 1\n\n"
            "   * - A\n     - B\n     - C\n     - D\n     - E\n"
            "   * - 1\n     - 2\n     - 3\n")
    assert "list-table" in render_warnings(text) or "uniform" in render_warnings(text)


def test_review_page_exists():
    assert (ROOT / "doc" / "design_review.rst") in PAGES
