"""reStructuredText list-tables for the recorded results in doc/results."""


def list_table(titles, rows) -> list[str]:
    """Lines of a list-table with one header row, each row a list of cell texts."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [titles] + list(rows):
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines
