# -----------------------------------------------------------------------------
# templates.py             Jinja2 rendering of SPICE templates
# -----------------------------------------------------------------------------

from pathlib import Path

import jinja2

FOLDER = Path(__file__).resolve().parent.parent / "templates"


def environment(folder):
    """Jinja2 environment of one template folder, strict on undefined values."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


LIBRARY = environment(FOLDER)


def render(template, **values):
    return LIBRARY.get_template(template).render(**values)


def simple_table(head, rows):
    """reStructuredText simple table. The first column must never be empty."""
    cells = [[str(cell) for cell in head]] + [[str(cell) for cell in row] for row in rows]
    if any(not row[0] for row in cells):
        raise ValueError("a table row has an empty first cell")
    widths = [max(len(row[column]) for row in cells) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule, *map(line, cells[1:]), rule])
