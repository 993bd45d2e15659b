# -----------------------------------------------------------------------------
# templates.py             Jinja2 rendering of SPICE templates
# -----------------------------------------------------------------------------

from pathlib import Path

import jinja2

FOLDER = Path(__file__).resolve().parent.parent / "templates"

environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(FOLDER)), undefined=jinja2.StrictUndefined,
                                 keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(template, **values):
    return environment.get_template(template).render(**values)
