# -----------------------------------------------------------------------------
# inductor.py              Lumped pi model of the octagonal spiral
# -----------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import templates

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

PI              = math.pi
MU0             = 4e-7 * PI
EPS0            = 8.854187817e-12
TAN             = math.tan(math.pi / 8)
GRID            = 0.01          # um, keeps half-widths on the 5 nm layout grid

# Octagonal current-sheet coefficients (Mohan et al., 1999)
SHEET_C1        = 1.07
SHEET_C2        = 2.29
SHEET_C3        = 0.00
SHEET_C4        = 0.19

# Stack of the kit (parasitic ITF and the EM cross-section), SI units
TM2_SHEET       = 0.011         # ohm/sq at TNOM
TM2_THICKNESS   = 3.0e-6
TM2_HEIGHT      = 11.23e-6      # bottom of TopMetal2 above the substrate
TM1_SHEET       = 0.018
TM1_THICKNESS   = 2.0e-6
TV2_OHMS        = 1.1           # one TopVia2
TV2_GAP         = 2.8e-6        # TopMetal1 top to TopMetal2 bottom
TC              = 3.8e-3        # 1/K, aluminium
TNOM            = 27.0
EPS_OXIDE       = 4.1
EPS_SILICON     = 11.9

# Not stated in the kit's installed files; 50 ohm cm is taken for the p- substrate
RHO_SUBSTRATE   = 0.5           # ohm m

# TopMetal2 and TopVia2 rules (um)
MIN_WIDTH       = 2.0           # TM2.a
MIN_SPACE       = 2.0           # TM2.b
VIA             = 0.9           # TV2.a
VIA_SPACE       = 1.06          # TV2.b
VIA_ENCLOSURE   = 0.5           # TV2.c, TV2.d

FREQUENCY       = 30e9
LEAD            = 20.0          # um of each lead inside the IND marker, also the coil's clearance to it


class GeometryError(ValueError):
    pass


def snap_up(value):
    return math.ceil(round(value / GRID, 6)) * GRID


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spiral:
    """Symmetric octagonal spiral, lengths in um; inner is the inner flat-to-flat diameter."""

    turns: int = 1
    width: float = 10.0
    spacing: float = 2.0
    inner: float = 140.0

    def __post_init__(self):
        if not isinstance(self.turns, int) or isinstance(self.turns, bool) or self.turns < 1:
            raise GeometryError(f"turns must be a whole number of at least 1, not {self.turns!r}")
        for name in ("width", "spacing", "inner"):
            if not math.isfinite(getattr(self, name)):
                raise GeometryError(f"{name} must be a finite length, not {getattr(self, name)!r}")
        if self.width < MIN_WIDTH:
            raise GeometryError(f"width {self.width:g} um is under the TopMetal2 minimum of {MIN_WIDTH:g} um (TM2.a)")
        if self.spacing < MIN_SPACE:
            raise GeometryError(f"spacing {self.spacing:g} um is under the TopMetal2 minimum of {MIN_SPACE:g} um (TM2.b)")
        for name in ("width", "spacing", "inner"):
            value = getattr(self, name)
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise GeometryError(f"{name} {value:g} um is not on the {GRID:g} um grid")
        if self.inner < self.minimum_inner:
            raise GeometryError(f"inner diameter {self.inner:g} um is too small for {self.turns} turn(s) of "
                                f"{self.width:g} um at {self.spacing:g} um; at least {self.minimum_inner:g} um")

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def outer(self):
        return self.inner + 2 * self.turns * self.width + 2 * (self.turns - 1) * self.spacing

    @property
    def crossing_end(self):
        """Distance from the axis to the end of a track that meets an underpass."""
        return snap_up(self.spacing * (math.sqrt(2) - 0.5) + self.width / math.sqrt(2))

    @property
    def minimum_inner(self):
        """The flat side of the innermost turn must hold the leads or an underpass with its vias."""
        reach = self.spacing / 2 + self.width if self.turns == 1 else self.crossing_end + self.width
        return snap_up(2 * reach / TAN + 2 * GRID)

    @property
    def length(self):
        """Centre-line length of all turns, in um."""
        return 8 * TAN * self.turns * (self.inner + self.width + (self.turns - 1) * self.pitch)

    @property
    def conductor(self):
        """Centre-line length of the turns and both leads, in um."""
        return self.length + 2 * LEAD

    @property
    def underpass_length(self):
        """Centre-line length of one TopMetal1 underpass, pad centre to pad centre, in um."""
        return 2 * self.crossing_end + self.width + self.pitch * (math.sqrt(2) - 1)

    @property
    def vias_per_side(self):
        return math.floor((self.width - 2 * VIA_ENCLOSURE + VIA_SPACE) / (VIA + VIA_SPACE))

    @property
    def crossings(self):
        return self.turns - 1


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def skin(sheet, thickness, frequency):
    """(ratio of AC to DC resistance, its share of the resistivity's temperature coefficient)."""
    if frequency <= 0:
        return 1.0, 1.0
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * MU0))
    x = thickness / depth
    ratio = x / (1 - math.exp(-x))
    share = 0.5 + 0.5 * x * math.exp(-x) / (1 - math.exp(-x))
    return ratio, share


@dataclass(frozen=True)
class Element:
    """Values of the pi model at one frequency: series L, R (at TNOM) and its TC, Cs, and per port Cox, Rsi, Csi."""

    inductance: float
    resistance: float
    tc: float
    series_c: float
    oxide_c: float
    substrate_r: float
    substrate_c: float


def elements(spiral, frequency=FREQUENCY):
    um = 1e-6
    length, width = spiral.conductor * um, spiral.width * um

    # Current-sheet inductance
    outer, inner = spiral.outer * um, spiral.inner * um
    average, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
    inductance = (MU0 * spiral.turns ** 2 * average * SHEET_C1 / 2
                  * (math.log(SHEET_C2 / fill) + SHEET_C3 * fill + SHEET_C4 * fill ** 2))

    # Series resistance: coil, underpasses and their vias
    coil_ratio, coil_share = skin(TM2_SHEET, TM2_THICKNESS, frequency)
    under_ratio, under_share = skin(TM1_SHEET, TM1_THICKNESS, frequency)
    coil = TM2_SHEET * length / width * coil_ratio
    under = spiral.crossings * TM1_SHEET * spiral.underpass_length / spiral.width * under_ratio
    vias = spiral.crossings * 2 * TV2_OHMS / spiral.vias_per_side ** 2
    resistance = coil + under + vias
    tc = TC * (coil * coil_share + under * under_share + vias) / resistance

    # Oxide capacitance, area and edge (Sakurai and Tamaru), split to both ports
    per_length = EPS0 * EPS_OXIDE * (1.15 * width / TM2_HEIGHT + 2.80 * (TM2_THICKNESS / TM2_HEIGHT) ** 0.222)
    oxide = per_length * length / 2
    footprint = length * per_length * TM2_HEIGHT / (EPS0 * EPS_OXIDE)

    # Substrate under the footprint, to a depth of half the outer diameter
    depth = outer / 2
    substrate_c = EPS0 * EPS_SILICON * footprint / depth / 2
    substrate_r = 2 * RHO_SUBSTRATE * depth / footprint

    series_c = spiral.crossings * EPS0 * EPS_OXIDE * width ** 2 / TV2_GAP
    return Element(inductance, resistance, tc, series_c, oxide, substrate_r, substrate_c)


def impedance(spiral, frequency=FREQUENCY, temperature=TNOM):
    """Impedance into LA with LB and the substrate at ground."""
    values = elements(spiral, frequency)
    omega = 2 * math.pi * frequency
    resistance = values.resistance * (1 + values.tc * (temperature - TNOM))
    series = resistance + 1j * omega * values.inductance
    substrate = 1 / (1 / values.substrate_r + 1j * omega * values.substrate_c)
    shunt = 1 / (1j * omega * values.oxide_c) + substrate
    admittance = 1 / series + 1j * omega * values.series_c + 1 / shunt
    return 1 / admittance


@dataclass(frozen=True)
class Figures:
    inductance_ph: float
    resistance: float
    q: float
    dc_resistance: float


def figures(spiral, frequency=FREQUENCY, temperature=TNOM):
    z = impedance(spiral, frequency, temperature)
    dc = elements(spiral, 0).resistance * (1 + TC * (temperature - TNOM))
    return Figures(z.imag / (2 * math.pi * frequency) * 1e12, z.real, z.imag / z.real, dc)


def self_resonance(spiral, temperature=TNOM):
    """Lowest frequency where the reactance into LA changes sign, by bisection, in Hz."""
    low, high = 1e9, 1e9
    while impedance(spiral, high, temperature).imag > 0:
        low, high = high, high * 1.25
        if high > 1e13:
            raise GeometryError("no self-resonance under 10 THz")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if impedance(spiral, middle, temperature).imag > 0 else (low, middle)
    return (low + high) / 2


# -----------------------------------------------------------------------------
# SPICE subcircuit
# -----------------------------------------------------------------------------

def subcircuit(capacitance_scale=1.0):
    """The model's subcircuit. A scale other than 1 multiplies every capacitance of the copy."""
    if not (math.isfinite(capacitance_scale) and capacitance_scale > 0):
        raise GeometryError(f"capacitance scale must be positive and finite, not {capacitance_scale!r}")
    constants = {name: value for name, value in globals().items() if name.isupper() and isinstance(value, (int, float))}
    return templates.render("inductor2.spice.j2", CAP_SCALE=capacitance_scale, **constants)


# -----------------------------------------------------------------------------
# Datasheet table
# -----------------------------------------------------------------------------

TABLE = [(1, 10.0, 2.0, 100.0), (1, 10.0, 2.0, 140.0), (1, 10.0, 2.0, 170.0), (2, 5.0, 2.0, 52.0), (2, 5.0, 2.0, 56.0),
         (2, 6.0, 2.0, 60.0), (2, 4.0, 2.0, 56.0), (3, 4.0, 2.0, 44.0)]


def table(commit):
    rows = []
    for spiral in (Spiral(*row) for row in TABLE):
        result = figures(spiral)
        values = elements(spiral)
        rows.append((spiral.turns, spiral.width, spiral.spacing, spiral.inner, spiral.outer, result.inductance_ph,
                     result.resistance, result.q, values.oxide_c * 2e15, self_resonance(spiral) / 1e9))
    head = ("Turns", "w (um)", "s (um)", "d (um)", "Outer (um)", "L (pH)", "R (ohm)", "Q", "Cox (fF)", "SRF (GHz)")
    cells = [(f"{a}", f"{b:g}", f"{c:g}", f"{d:g}", f"{e:.1f}", f"{f:.0f}", f"{g:.2f}", f"{h:.1f}", f"{i:.1f}", f"{j:.0f}")
             for a, b, c, d, e, f, g, h, i, j in rows]
    return templates.render("spiral_table.rst.j2", table=templates.simple_table(head, cells), commit=commit)


def source_commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True,
                                cwd=Path(__file__).resolve().parent)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError("the table names its commit, and git could not give it") from error
    return result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spiral model: SPICE subcircuit and datasheet table")
    parser.add_argument("--subcircuit", type=Path, help="write the inductor2 subcircuit here")
    parser.add_argument("--table", type=Path, help="write the datasheet table here")
    arguments = parser.parse_args(argv)
    try:
        if arguments.subcircuit:
            arguments.subcircuit.parent.mkdir(parents=True, exist_ok=True)
            arguments.subcircuit.write_text(subcircuit())
        if arguments.table:
            arguments.table.write_text(table(source_commit()))
    except GeometryError as error:
        print(f"inductor: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
