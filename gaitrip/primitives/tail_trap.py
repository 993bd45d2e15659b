# -----------------------------------------------------------------------------
# tail_trap.py             Spiral and cmim trap in a limiter tail
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from .. import inductor, templates
from .guard_ring import snap
from .ppf_array import CMIM_MAX_AREA, CMIM_MIN, CMIM_MIN_AREA, cmim_capacitance, positive


def check_cmim(side, what):
    positive(f"{what} side", side)
    if abs(side - snap(side)) > 1e-9:
        raise ValueError(f"{what} side {side:g} um is off the layout grid")
    if side < CMIM_MIN or side * side < CMIM_MIN_AREA or side * side > CMIM_MAX_AREA:
        raise ValueError(f"{what} side {side:g} um is outside the cmim range ({CMIM_MIN:g} um and "
                         f"{CMIM_MIN_AREA:g} um2 at least, {CMIM_MAX_AREA:g} um2 at most)")
    return side


@dataclass(frozen=True)
class TailTrap:
    """A spiral in parallel with a square cap_cmim between a tail mirror output (A) and a common emitter (B).

    Near its resonance the trap holds the emitter's even-harmonic ripple off the
    mirror's drain capacitance, and at DC it drops only the spiral's resistance.
    """

    spiral: inductor.Spiral = field(default_factory=lambda: inductor.Spiral(turns=2, width=6.0, spacing=2.0,
                                                                             inner=100.0))
    capacitor_side: float = 6.0
    name: str = "tail_trap"

    def __post_init__(self):
        check_cmim(self.capacitor_side, "capacitor")

    @property
    def capacitance(self):
        """Farad, by the kit's typical terms."""
        return cmim_capacitance(self.capacitor_side, self.capacitor_side) * 1e-15

    @property
    def inductance(self):
        """Henry, the model's series inductance."""
        return inductor.elements(self.spiral, 20e9).inductance

    def resonance(self):
        """Hz, of the series inductance with the capacitor alone."""
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance))

    def schematic(self):
        spiral = self.spiral
        return templates.render("tail_trap.spice.j2", name=self.name, turns=spiral.turns,
                                width=f"{spiral.width:g}", spacing=f"{spiral.spacing:g}", inner=f"{spiral.inner:g}",
                                side=f"{self.capacitor_side:g}",
                                capacitance=f"{self.capacitance * 1e15:.1f}",
                                resonance=f"{self.resonance() / 1e9:.1f}")

