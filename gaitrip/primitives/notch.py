# -----------------------------------------------------------------------------
# notch.py                 Symmetric series LC notch across a tank
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from .. import inductor, templates
from .guard_ring import snap
from .ppf_array import cmim_capacitance, positive, rppd_length, rppd_resistance
from .tail_trap import check_cmim


@dataclass(frozen=True)
class Notch:
    """A spiral between two equal cap_cmim halves, from tank node P to tank node N.

    Each node sees one capacitor and one port of the spiral, so the network is
    the same from both sides. The series capacitance is half of one half's.
    The spiral floats between the capacitors, so each of its ports returns to
    VSS through an equal rppd that holds its DC level.
    """

    spiral: inductor.Spiral = field(default_factory=lambda: inductor.Spiral(turns=2, width=8.0, spacing=2.0,
                                                                             inner=80.0))
    capacitor_side: float = 14.0
    bias_resistance: float = 10e3
    bias_width: float = 0.5
    name: str = "notch"

    def __post_init__(self):
        check_cmim(self.capacitor_side, "capacitor")
        positive("bias resistance", self.bias_resistance)
        positive("bias width", self.bias_width)

    @property
    def bias_length(self):
        return snap(rppd_length(self.bias_width, self.bias_resistance))

    @property
    def bias(self):
        return f"w={self.bias_width:g}u l={self.bias_length:g}u"

    @property
    def half_capacitance(self):
        """Farad, of one capacitor by the kit's typical terms."""
        return cmim_capacitance(self.capacitor_side, self.capacitor_side) * 1e-15

    @property
    def capacitance(self):
        """Farad, both halves in series."""
        return self.half_capacitance / 2

    @property
    def inductance(self):
        """Henry, the model's series inductance."""
        return inductor.elements(self.spiral, 10e9).inductance

    def resonance(self):
        """Hz, of the series inductance with the two capacitors alone."""
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance))

    def schematic(self):
        spiral = self.spiral
        return templates.render("notch.spice.j2", name=self.name, turns=spiral.turns, width=f"{spiral.width:g}",
                                spacing=f"{spiral.spacing:g}", inner=f"{spiral.inner:g}",
                                side=f"{self.capacitor_side:g}", bias=self.bias,
                                bias_ohm=f"{rppd_resistance(self.bias_width, self.bias_length):.0f}",
                                capacitance=f"{self.half_capacitance * 1e15:.1f}",
                                resonance=f"{self.resonance() / 1e9:.2f}")

