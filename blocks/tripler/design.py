# -----------------------------------------------------------------------------
# design.py                Design values of the tripler
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from gaitrip.inductor import Spiral
from gaitrip.primitives.band_bank import BandBank
from gaitrip.primitives.guard_ring import snap
from gaitrip.primitives.hbt_pair import HbtPair
from gaitrip.primitives.mirror_array import MirrorArray
from gaitrip.primitives.notch import Notch
from gaitrip.primitives.ppf_array import PpfArray, rppd_length, rppd_resistance
from gaitrip.primitives.spiral import SpiralCell
from gaitrip.primitives.tail_trap import TailTrap

from .limiter import FixedBias

CARRIER             = 30e9      # Hz, output
UNIT_CURRENT        = 50e-6     # A per mirror unit, the IBIAS reference
RPPD_WIDTH          = 1.0       # um, of every rppd outside the primitives

# Mixer LO port on each output until the mixer exists: series R and C at 30 GHz,
# typical corner, as blocks/tripler/mixer_port.py computes it
LOAD_OHM            = 37.0
LOAD_FARAD          = 12.9e-15


def rppd(resistance, width=RPPD_WIDTH):
    """Instance parameters of an rppd of this resistance (ohm), on the layout grid."""
    return f"w={width:g}u l={snap(rppd_length(width, resistance)):g}u"


def rppd_value(resistance, width=RPPD_WIDTH):
    """Ohm, of the drawn rppd, by the kit's typical terms."""
    return rppd_resistance(width, snap(rppd_length(width, resistance)))


@dataclass(frozen=True)
class Design:
    """Every value that the tripler's schematic is rendered from."""

    # Tank spiral, one per side, from the tank node to VDD
    spiral: Spiral = Spiral(turns=1, width=10.0, spacing=2.0, inner=115.0)

    # 20 GHz trap in each limiter tail, 10 GHz notch across each tank
    trap: TailTrap = TailTrap(Spiral(turns=2, width=6.0, spacing=2.0, inner=100.0), capacitor_side=6.0)
    notch: Notch = Notch(Spiral(turns=2, width=6.0, spacing=2.0, inner=140.0), capacitor_side=15.75)

    # Mirror units of 50 uA on each tail
    cross_units: int = 13
    coupling_units: int = 12
    limiter_units: int = 54

    # Pairs: emitters (Nx) and units per half
    cross_emitters: int = 1
    coupling_emitters: int = 1
    limiter_emitters: int = 1
    limiter_pair_units: int = 3

    # R1, R2 in series with the coupling bases, and the de-Q resistor per side (0 for none)
    base_resistance: float = 1000.0
    dequeue_resistance: float = 0.0

    # Band bank per tank
    bank_bits: int = 4
    bank_unit_ff: float = 8.0
    bank_switch_width: float = 10.5
    bank_switch_fingers: int = 5

    # Code where the calibration's search starts, at the middle of the bank
    nominal_code: int = 7

    @property
    def spiral_cell(self):
        return SpiralCell(spiral=self.spiral, name="tank_spiral")

    @property
    def mirror(self):
        outputs = (("CROSS1", self.cross_units), ("CROSS2", self.cross_units),
                   ("COUPLING1", self.coupling_units), ("COUPLING2", self.coupling_units),
                   ("LIMITER1", self.limiter_units), ("LIMITER2", self.limiter_units))
        total = 1 + sum(units for _, units in outputs)
        rows = next(rows for rows in range(int(math.sqrt(total)), 0, -1) if total % rows == 0)
        return MirrorArray(outputs=outputs, rows=rows, name="tripler_mirror")

    @property
    def bias(self):
        """The limiters' bases sit on VDD through the filter's bias resistors."""
        return FixedBias(drop=0.0)

    @property
    def ppf(self):
        return PpfArray()

    @property
    def bank(self):
        return BandBank(self.bank_bits, self.bank_unit_ff, self.bank_switch_width, self.bank_switch_fingers)

    @property
    def cross(self):
        return HbtPair(emitters=self.cross_emitters, units=1, name="cross_pair")

    @property
    def coupling(self):
        return HbtPair(emitters=self.coupling_emitters, units=1, name="coupling_pair")

    @property
    def limiter(self):
        return HbtPair(emitters=self.limiter_emitters, units=self.limiter_pair_units, name="limiter_pair")

    @property
    def base_rppd(self):
        return rppd(self.base_resistance)

    @property
    def dequeue_rppd(self):
        return rppd(self.dequeue_resistance) if self.dequeue_resistance else ""

    @property
    def top_code(self):
        return self.bank.codes[-1]

    # Currents
    @property
    def cross_current(self):
        return self.cross_units * UNIT_CURRENT

    @property
    def coupling_current(self):
        return self.coupling_units * UNIT_CURRENT

    @property
    def limiter_current(self):
        return self.limiter_units * UNIT_CURRENT


DESIGN = Design()
