# ----------------------------------------------------------------------------
# rst_table.py  reStructuredText simple table of the sweep records in doc/
# ----------------------------------------------------------------------------


def table(header, rows):
    """Lines of a simple table, each column as wide as its widest cell."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]
