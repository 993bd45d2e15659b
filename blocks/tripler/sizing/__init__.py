# -----------------------------------------------------------------------------
# __init__.py              Tripler sizing study on the kit's models
# -----------------------------------------------------------------------------

from gaitrip import kitsim

CONDITIONS = tuple(kitsim.CONDITIONS)
SIGNED_OFF = kitsim.SIGNED_OFF


class SizingError(RuntimeError):
    pass
