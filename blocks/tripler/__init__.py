# -----------------------------------------------------------------------------
# __init__.py              30 GHz quadrature injection-locked tripler
# -----------------------------------------------------------------------------

from pathlib import Path

from gaitrip.templates import environment

TEMPLATES = environment(Path(__file__).resolve().parent / "templates")


def render(template, **values):
    return TEMPLATES.get_template(template).render(**values)
