# -----------------------------------------------------------------------------
# __init__.py              Tripler sizing study on the kit's models
# -----------------------------------------------------------------------------

import tomllib
from pathlib import Path

from gaitrip import kitsim

CONDITIONS = tuple(kitsim.CONDITIONS)
SIGNED_OFF = kitsim.SIGNED_OFF
LIMITS     = Path(__file__).resolve().parents[3] / "signoff" / "tripler.limits.toml"
CROSSED    = Path(__file__).resolve().parents[3] / "signoff" / "tripler_crossings.toml"


class SizingError(RuntimeError):
    pass


def specification(path=LIMITS):
    """{name: row} of the locked specification's rows, or of another file's."""
    return {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
