# ----------------------------------------------------------------------------
# test_records.py    known answers of the records' table writer
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from pukeko.records import list_table

DOC = Path(__file__).parent.parent / "doc"


def test_small_table():
    assert list_table(["fC", "tt"], [[5, "121"], ["20", 293]]) == [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - fC",
        "     - tt",
        "   * - 5",
        "     - 121",
        "   * - 20",
        "     - 293",
        "",
    ]


def test_header_alone():
    assert list_table(["corner"], []) == [".. list-table::", "   :header-rows: 1", "", "   * - corner", ""]


def tables(text):
    """(text, rows) of each list-table in a record, its closing blank line included."""
    lines, found, index = text.split("\n"), [], 0
    while index < len(lines):
        if lines[index] != ".. list-table::":
            index += 1
            continue
        start, index, rows = index, index + 3, []
        while index < len(lines) and lines[index].startswith(("   * - ", "     - ")):
            if lines[index].startswith("   * - "):
                rows.append([])
            rows[-1].append(lines[index][7:])
            index += 1
        found.append(("\n".join(lines[start:index + 1]), rows))
    return found


@pytest.mark.parametrize("record", ["model_curves.rst", "error_budget.rst", "extracted.rst"])
def test_records_tables_written_again_unchanged(record):
    found = tables((DOC / record).read_text())
    assert found
    for text, rows in found:
        assert "\n".join(list_table(rows[0], rows[1:])) == text
