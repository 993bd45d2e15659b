# -----------------------------------------------------------------------------
# resonance.py             Self-resonance of each spiral as driven in circuit
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from gaitrip import kitsim
from gaitrip.primitives.ppf_array import rppd_resistance

from ..design import CARRIER, DESIGN
from . import SizingError
from .networks import run_impedances

SWEEP           = (5e9, 200e9, 3901)    # 50 MHz steps
NOTCH_LIMIT     = 1.5 * CARRIER         # the notch spiral must resonate above this

SPIRALS = {
    "tank":  ("Tank spiral",      "into LA, LB on VDD"),
    "trap":  ("Tail trap spiral", "into the emitter end, mirror end on AC ground"),
    "notch": ("Notch spiral",     "differential across its ports, rppd returns to VSS"),
}


# -----------------------------------------------------------------------------
# Circuits
# -----------------------------------------------------------------------------

def instance(label, spiral, la, lb):
    return (f"X{label} {la} {lb} 0 inductor2 w={spiral.width:g}u s={spiral.spacing:g}u d={spiral.inner:g}u "
            f"nr_r={spiral.turns}")


def tank_circuit(design=DESIGN, label="tank"):
    return [f"I{label} 0 {label}_a dc 0 ac 1", instance(label, design.spiral, f"{label}_a", "vdd")], f"v({label}_a)"


def trap_circuit(design=DESIGN, label="trap"):
    # The mirror's drain capacitance holds the trap's mirror end (LA) at AC ground
    return [f"I{label} 0 {label}_b dc 0 ac 1", instance(label, design.trap.spiral, "0", f"{label}_b")], f"v({label}_b)"


def notch_circuit(design=DESIGN, label="notch", ideal_returns=False):
    """The notch's spiral alone between its ports, fed differentially, with both DC returns to VSS.

    Ideal returns are plain resistors of the drawn rppd's value. A resistance to
    ground on each port of a symmetric pair adds only to the real part of the
    differential admittance, so those returns cannot move the crossing; the
    rppd can, through its body capacitance.
    """
    notch = design.notch
    p, n = f"{label}_p", f"{label}_n"
    if ideal_returns:
        ohms = rppd_resistance(notch.bias_width, notch.bias_length)
        returns = [f"R{label}p {p} 0 {ohms:g}", f"R{label}n {n} 0 {ohms:g}"]
    else:
        returns = [f"XR{label}p {p} 0 0 rppd {notch.bias}", f"XR{label}n {n} 0 0 rppd {notch.bias}"]
    lines = [f"I{label}p 0 {p} dc 0 ac 1", f"I{label}n {n} 0 dc 0 ac 1", instance(label, notch.spiral, p, n), *returns]
    return lines, f"v({p}) - v({n})"


def circuits(design=DESIGN):
    return {"tank": tank_circuit(design), "trap": trap_circuit(design), "notch": notch_circuit(design)}


# -----------------------------------------------------------------------------
# Crossing
# -----------------------------------------------------------------------------

def self_resonance(sweep):
    """Hz, of the first change of the reactance from inductive to capacitive, linear between points."""
    frequencies, impedances = sweep.frequencies, sweep.impedances
    if len(frequencies) != len(impedances) or len(frequencies) < 2:
        raise SizingError("a resonance sweep needs as many impedances as frequencies, and at least two")
    if not all(math.isfinite(value) and value > 0 for value in frequencies):
        raise SizingError("the sweep holds a frequency that is not positive and finite")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise SizingError("the sweep's frequencies do not rise")
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in impedances):
        raise SizingError("the sweep holds an impedance that is not finite")

    # Resonance below the sweep
    if impedances[0].imag <= 0:
        raise SizingError(f"the reactance is already capacitive at {frequencies[0] / 1e9:g} GHz, "
                          "so the self-resonance lies below the sweep")

    for index in range(len(frequencies) - 1):
        low, high = impedances[index].imag, impedances[index + 1].imag
        if high <= 0:
            weight = low / (low - high)
            return frequencies[index] + weight * (frequencies[index + 1] - frequencies[index])
    raise SizingError(f"the reactance stays inductive from {frequencies[0] / 1e9:g} to "
                      f"{frequencies[-1] / 1e9:g} GHz, so no self-resonance lies inside the sweep")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class SpiralResonance:
    label: str
    frequency: float            # Hz

    @property
    def name(self):
        return SPIRALS[self.label][0]

    @property
    def drive(self):
        return SPIRALS[self.label][1]

    @property
    def ratio(self):
        """Self-resonance over the 30 GHz carrier."""
        return self.frequency / CARRIER


@dataclass(frozen=True)
class Resonances:
    condition: str
    tank: SpiralResonance
    trap: SpiralResonance
    notch: SpiralResonance

    @property
    def spirals(self):
        return (self.tank, self.trap, self.notch)

    @property
    def notch_margin(self):
        """Share by which the notch spiral's self-resonance lies above 45 GHz, negative below."""
        return self.notch.frequency / NOTCH_LIMIT - 1

    @property
    def notch_clears(self):
        return self.notch.frequency > NOTCH_LIMIT


def resonances_of(condition, sweeps):
    """Resonances from the tank, trap and notch sweeps of one condition."""
    missing = [label for label in SPIRALS if label not in sweeps]
    if missing:
        raise SizingError(f"no sweep of the {', '.join(missing)} spiral at {condition}")
    found = {}
    for label in SPIRALS:
        try:
            found[label] = SpiralResonance(label, self_resonance(sweeps[label]))
        except SizingError as error:
            raise SizingError(f"{SPIRALS[label][0].lower()} at {condition}: {error}") from error
    return Resonances(condition, found["tank"], found["trap"], found["notch"])


def self_resonances(folder, condition, includes, design=DESIGN, sweep=SWEEP):
    """One AC run of the three spirals at a condition; includes must hold the inductor2 model."""
    try:
        name = kitsim.condition(condition).name
        sweeps = run_impedances(Path(folder), name, circuits(design), includes, sweep, "spirals")
    except kitsim.KitError as error:
        raise SizingError(f"spiral self-resonance run at {condition}: {error}") from error
    return resonances_of(name, sweeps)
