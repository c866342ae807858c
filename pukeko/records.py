# ----------------------------------------------------------------------------
# records.py    RST list tables of the records outside CI
# ----------------------------------------------------------------------------


def list_table(header, rows):
    """Lines of an RST list-table with one header row, and a blank line after it."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]
