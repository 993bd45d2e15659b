# -----------------------------------------------------------------------------
# adler.py                 Adler-type phase model of the tripler
# -----------------------------------------------------------------------------

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from . import render
from .design import CARRIER, DESIGN
from .sizing import specification

DRIVE           = 0.4           # V-pk differential, the lock rows' vinj
SWING           = 0.6           # V-pk differential on each output
CODE_STEP       = 0.013         # of the carrier, window shift per band code
PULL            = 1e10          # 1/s, pull of the phase state back onto its unit circle
MARGIN          = 0.0015        # of the centre, the planted edges' distance from the lock range limit


@dataclass(frozen=True)
class Window:
    """Lock edges (Hz, output) of the model at its centre code."""

    low: float
    high: float

    @property
    def centre(self):
        return (self.low + self.high) / 2

    @property
    def range_pct(self):
        return 100 * (self.high - self.low) / self.centre


def netlist(window, design=DESIGN, carrier=CARRIER, drive=DRIVE, swing=SWING, step=CODE_STEP, phase=0.0, skew=0.0,
            injected=True):
    """The model as subcircuit tripler, with the tripler's ports.

    The injection 2 omega_L sin(3 theta) cos(phi + phase) carries omega_L
    sin(3 theta - phi - phase) and a line at twice the output, whose
    second-order pull moves the window down by omega_L^2 / (4 omega). The
    free-running frequency is raised by as much, so that the edges are those
    asked for. A skew k scales the lock strength by 1 + k sin(3 theta - phi -
    phase), so that it changes across the window and the edges lie at
    omega_0 - omega_L (1 - k) and omega_0 + omega_L (1 + k).
    """
    if not 0 < window.low < window.high:
        raise ValueError(f"no lock window from {window.low:g} to {window.high:g} Hz")
    if not 0 <= abs(skew) < 0.5:
        raise ValueError(f"a skew of {skew:g} leaves the lock strength without a single maximum")
    omega = 2 * math.pi * carrier
    lock = math.pi * (window.high - window.low)
    free = 2 * math.pi * window.centre - skew * lock + lock ** 2 / (4 * omega)
    return render("adler.spice.j2", low_ghz=f"{window.low / 1e9:.6g}", high_ghz=f"{window.high / 1e9:.6g}",
                  bits=design.bank_bits, centre_code=design.nominal_code, drive=f"{drive:g}",
                  omega_r=f"{omega:.12g}", offset_grad=f"{(free - omega) / 1e9:.12g}",
                  step_grad=f"{step * omega / 1e9:.12g}", injection_grad=f"{2 * lock / 1e9 if injected else 0:.12g}",
                  pull=f"{PULL:g}", swing=swing, cos_phase=f"{math.cos(phase):.12g}",
                  sin_phase=f"{math.sin(phase):.12g}", skew=f"{skew:g}" if skew else None)


# -----------------------------------------------------------------------------
# Planted lock-gate cases
# -----------------------------------------------------------------------------

def planted(name, carrier=CARRIER, margin=MARGIN):
    """Window of a planted case: both edges on the lock range limit, then one moved by the margin of the centre."""
    edge, side = name.split("_")
    limit = float(specification()["lock_range"]["min"]) / 100
    low, high = carrier * (1 - limit / 2), carrier * (1 + limit / 2)
    move = margin * carrier * (1 if side == "inside" else -1)
    if edge == "low":
        return Window(low - move, high)
    return Window(low, high + move)


CASES = ("low_inside", "low_outside", "high_inside", "high_outside")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the tripler's Adler model for a planted lock-gate case")
    parser.add_argument("--case", choices=CASES, required=True)
    parser.add_argument("--schematic", default="build/netlists/tripler.spice")
    arguments = parser.parse_args(argv)
    path = Path(arguments.schematic)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(planted(arguments.case)))


if __name__ == "__main__":
    main()
