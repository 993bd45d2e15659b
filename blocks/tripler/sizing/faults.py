# -----------------------------------------------------------------------------
# faults.py                Expected figures of the planted faults
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from gaitrip.primitives.guard_ring import snap

from ..design import DESIGN, UNIT_CURRENT
from . import SizingError, locked, specification

CORNERS         = ("tt", "slow", "fast")
LONG            = 1.3           # the ppf_resistor fault's length over the drawn length
SPREAD          = (-1, 0, 1)    # codes around the clean band, where the fault's calibration may land

def row_limit(name):
    """("min" or "max", limit) of a binding row of the locked specification."""
    row = specification()[name]
    side = "min" if "min" in row else "max"
    return side, float(row[side])


# Fault, the row that must catch it, its figure on Injected, and the row's bound
FAULTS = {fault: (row, figure, *row_limit(row)) for fault, row, figure in
          (("tail_halved", "swing", "swing_mvpk"), ("ppf_resistor", "iq_error", "iq_error_deg"))}


@dataclass(frozen=True)
class Expected:
    fault: str
    condition: str
    band: int                   # the clean design's band
    results: tuple              # Injected at each code of the spread that the bank holds

    @property
    def row(self):
        return FAULTS[self.fault][0]

    def value(self, item):
        figure = getattr(item, FAULTS[self.fault][1])
        return abs(figure) if FAULTS[self.fault][1] == "iq_error_deg" else figure

    def at_band(self):
        for item in self.results:
            if item.code == self.band:
                return item
        raise SizingError(f"{self.fault} at {self.condition}: the band {self.band} was not run")

    @property
    def expected(self):
        return self.value(self.at_band())

    def caught(self, item=None):
        """Whether the row fails at this code (the band unless given): unlocked, or the figure past the limit."""
        item = item or self.at_band()
        _, _, side, limit = FAULTS[self.fault]
        if not item.locked:
            return True
        value = self.value(item)
        return value < limit if side == "min" else value > limit

    def spread(self):
        """(least, greatest) of the figure over the locked codes of the spread."""
        values = [self.value(item) for item in self.results if item.locked]
        return (min(values), max(values)) if values else None


def long_resistor(netlist, factor=LONG):
    """The netlist with the P0 section resistor of the polyphase filter drawn longer by the factor."""
    pattern = re.compile(r"(?m)^(XR0 A P0 VSS rppd w=\S+ l=)([0-9.]+)u$")
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise SizingError(f"the polyphase filter's P0 resistor appears {len(found)} times in the netlist, not once")
    return pattern.sub(lambda match: f"{match[1]}{snap(float(match[2]) * factor):g}u", netlist)


def submit(pool, folder, includes, bands, design=DESIGN):
    """Each fault at each corner and each code of the spread around the clean band."""
    folder = Path(folder)
    schematic, model = includes
    faulty = folder / "tripler_ppf_resistor.spice"
    faulty.write_text(long_resistor(Path(schematic).read_text()))
    # Halving the reference halves every output of the mirror, as halving each output's width does
    variants = {"tail_halved": ((schematic, model), UNIT_CURRENT / 2), "ppf_resistor": ((faulty, model), UNIT_CURRENT)}
    for fault, (files, reference) in variants.items():
        for condition in CORNERS:
            for code in codes(bands[condition], design):
                pool.submit(("fault", fault, condition, code), locked.run,
                            folder / "faults" / fault / condition / f"code{code}", condition, code, locked.FREQUENCY,
                            files, design, reference=reference)


def codes(band, design=DESIGN):
    return [band + step for step in SPREAD if 0 <= band + step <= design.top_code]


def collect(pool, bands, design=DESIGN):
    return {(fault, condition): Expected(fault, condition, bands[condition],
                                         tuple(pool.result(("fault", fault, condition, code))
                                               for code in codes(bands[condition], design)))
            for fault in FAULTS for condition in CORNERS}
