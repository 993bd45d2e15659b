# -----------------------------------------------------------------------------
# freerun.py               Free-running ring against band code
# -----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from gaitrip import kitsim
from gaitrip.measure.quadrature import wrap

from .. import benches
from ..design import CARRIER
from . import SizingError

LEAD            = 90.0          # deg of Q on I when the ring turns the intended way
LEAD_TOLERANCE  = 45.0
START_SWING     = 10.0          # mV-pk differential; under it a ring that crosses zero is only ringing down


@dataclass(frozen=True)
class Oscillation:
    code: int
    f0_ghz: float = math.nan
    lead_deg: float = math.nan
    swing_mvpk: float = math.nan
    started: bool = True
    note: str = ""

    @property
    def sense(self):
        """True where Q leads I by about 90 degrees, the intended rotation."""
        return self.started and abs(wrap(self.lead_deg - LEAD)) <= LEAD_TOLERANCE

    @property
    def usable(self):
        return self.started and self.sense


@dataclass(frozen=True)
class FreeRun:
    condition: str
    codes: tuple
    split: bool = False         # codes were run one by one after the whole deck failed

    def usable(self):
        return [found for found in self.codes if found.usable]

    def nearest(self, target=CARRIER):
        """The usable code whose frequency is nearest the target, the lower code on a tie."""
        usable = self.usable()
        if not usable:
            raise SizingError(f"freerun at {self.condition}: no code oscillates in the intended sense")
        return min(usable, key=lambda found: (abs(found.f0_ghz * 1e9 - target), found.code))

    def straddles(self, target=CARRIER):
        frequencies = [found.f0_ghz * 1e9 for found in self.usable()]
        return bool(frequencies) and min(frequencies) <= target <= max(frequencies)

    def at(self, code):
        return self.codes[code]


def figure_names(codes):
    return [f"{figure}_code{code}_{unit}" for code in codes for figure, unit in (("f0", "ghz"), ("lead", "deg"),
                                                                                   ("swing", "mvpk"))]


def oscillations(condition, figures, codes):
    """Oscillations by code from a freerun run's figures, failing on a missing code."""
    found = []
    for code in codes:
        names = [name for name in figure_names([code]) if name not in figures]
        if names:
            raise SizingError(f"freerun at {condition}: code {code} has no {', '.join(names)}")
        values = [float(figures[name]) for name in figure_names([code])]
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"freerun at {condition}: code {code} has a figure that is not a number")
        f0, lead, swing = values
        found.append(Oscillation(code, f0, lead, swing, started=swing >= START_SWING))
    return found


# A ring that does not start leaves the frequency or lead measure empty, and
# the lines that use it fail. Any other ngspice error is a real failure.
MEASURE_FAILED = re.compile(r"\b(span|delay)\b")


def run(folder, condition, bench, includes, codes):
    """The whole deck, or None where a code's measure failed so that the codes can be run alone."""
    try:
        figures = kitsim.simulate(folder, "freerun", bench, figure_names(codes), condition, includes, timeout_s=7200)
    except kitsim.KitError as error:
        if MEASURE_FAILED.search(str(error)):
            return None
        raise
    return FreeRun(kitsim.condition(condition).name, tuple(oscillations(condition, figures, codes)))


def run_code(folder, condition, code, includes):
    try:
        figures = kitsim.simulate(folder, "freerun", benches.freerun([code]), figure_names([code]), condition,
                                  includes, timeout_s=1800)
    except kitsim.KitError as error:
        if MEASURE_FAILED.search(str(error)):
            return Oscillation(code, started=False, note=str(error).splitlines()[0])
        raise
    return oscillations(condition, figures, [code])[0]
