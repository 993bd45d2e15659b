# -----------------------------------------------------------------------------
# band_bank.py             Binary-weighted switched cmim bank of the tank
# -----------------------------------------------------------------------------

import argparse
from dataclasses import dataclass
from pathlib import Path

from .. import templates
from .guard_ring import snap
from .ppf_array import CMIM_MAX_AREA, CMIM_MIN, CMIM_MIN_AREA, cmim_capacitance, cmim_side, positive

SIDES = ("P", "N")

# Kit limits (um)
LENGTH          = 0.13          # sg13_lv_nmos minimum length
FINGER_MIN      = 0.15          # sg13_lv_nmos finger width
BITS_MAX        = 6


def ports(bits):
    return ("P", "N") + tuple(f"B{bit}" for bit in range(bits)) + ("VSS",)


def unit_side(capacitance):
    """Side on the grid of the square cmim nearest to this capacitance (fF)."""
    return snap(cmim_side(positive("capacitance", capacitance)))


# -----------------------------------------------------------------------------
# Bank
# -----------------------------------------------------------------------------

@dataclass
class BandBank:
    """Single-ended band bank on both tank nodes, one switch per unit capacitor.

    Bit k holds 2**k units on each side. A unit is a cap_cmim from the tank
    node to its own bottom plate and an sg13_lv_nmos from that plate to VSS,
    gated by the bit's pin.
    """

    bits: int = 4
    capacitance: float = 8.0
    width: float = 10.5
    fingers: int = 5
    name: str = "band_bank"

    def __post_init__(self):
        for name in ("bits", "fingers"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int):
                raise ValueError(f"{name} must be a whole number, not {value!r}")
        if not 1 <= self.bits <= BITS_MAX:
            raise ValueError(f"bits must be 1 to {BITS_MAX}, not {self.bits}")
        if self.fingers < 1:
            raise ValueError(f"fingers must be 1 or more, not {self.fingers}")
        self.capacitance = positive("capacitance", self.capacitance)
        self.width = positive("width", self.width)
        side = self.capacitor_side
        if side < CMIM_MIN or side * side < CMIM_MIN_AREA or side * side > CMIM_MAX_AREA:
            raise ValueError(f"unit capacitor side {side:g} um is outside the cmim range ({CMIM_MIN:g} um and "
                             f"{CMIM_MIN_AREA:g} um2 at least, {CMIM_MAX_AREA:g} um2 at most)")
        if self.width / self.fingers < FINGER_MIN:
            raise ValueError(f"{self.width:g} um in {self.fingers} fingers is under the sg13_lv_nmos finger "
                             f"minimum of {FINGER_MIN:g} um")

    @property
    def ports(self):
        return ports(self.bits)

    @property
    def units(self):
        """Units on each side."""
        return 2 ** self.bits - 1

    @property
    def codes(self):
        return range(2 ** self.bits)

    @property
    def capacitor_side(self):
        return unit_side(self.capacitance)

    @property
    def unit_capacitance(self):
        """Farad, of the drawn unit capacitor by the kit's typical terms."""
        return cmim_capacitance(self.capacitor_side, self.capacitor_side) * 1e-15

    @property
    def capacitor(self):
        return f"w={self.capacitor_side:g}u l={self.capacitor_side:g}u"

    @property
    def switch(self):
        return f"w={self.width:g}u l={LENGTH:g}u ng={self.fingers}"

    def check_code(self, code):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** self.bits:
            raise ValueError(f"band code {code!r} is outside 0 to {2 ** self.bits - 1}")
        return code

    def schematic(self):
        return templates.render("band_bank.spice.j2", name=self.name, ports=self.ports, sides=SIDES, bits=self.bits,
                                capacitor=self.capacitor, switch=self.switch,
                                capacitance=f"{self.unit_capacitance * 1e15:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the band bank's schematic")
    parser.add_argument("--schematic", default="build/netlists/band_bank.spice")
    parser.add_argument("--name", default=BandBank.name)
    parser.add_argument("--bits", type=int, default=BandBank.bits)
    parser.add_argument("--capacitance", type=float, default=BandBank.capacitance, help="unit capacitor, fF")
    parser.add_argument("--width", type=float, default=BandBank.width, help="unit switch width, um")
    parser.add_argument("--fingers", type=int, default=BandBank.fingers, help="unit switch fingers")
    arguments = parser.parse_args(argv)
    try:
        bank = BandBank(arguments.bits, arguments.capacitance, arguments.width, arguments.fingers, arguments.name)
    except ValueError as error:
        parser.error(str(error))
    path = Path(arguments.schematic)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bank.schematic())


if __name__ == "__main__":
    main()
