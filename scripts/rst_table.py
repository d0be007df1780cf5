"""reStructuredText list-table of the generated result tables."""


def list_table(title, header, rows):
    """Lines of a list-table with a header row; every cell is text."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append("   * - " + "\n     - ".join(cells))
    return lines
