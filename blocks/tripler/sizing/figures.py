# -----------------------------------------------------------------------------
# figures.py               Sizing figures computed from the kit runs
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from gaitrip import inductor, kitsim

from .. import limiter
from ..design import CARRIER, LOAD_FARAD, LOAD_OHM
from . import SizingError
from .tank import DEVICE_PARTS, PARTS, Resonance, spiral_share

LOCK_K          = 2 / math.pi
HARMONIC        = 3
CURRENT_LIMIT   = 10e-3         # A, the core_current row
LOCK_ROW        = 0.06          # full lock range of the lock_range row
LOAD_TOLERANCE  = 0.05


# -----------------------------------------------------------------------------
# Lock range by formula
# -----------------------------------------------------------------------------

def lock_range(quality, injected, oscillation, k=LOCK_K):
    """Full lock range over omega0 of omega_L = omega0 / (2 Q_T) k I_inj / I_osc, taken both ways."""
    for name, value in (("Q_T", quality), ("I_inj", injected), ("I_osc", oscillation)):
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"{name} must be positive and finite, not {value!r}")
    return 2 * (1 / (2 * quality)) * k * injected / oscillation


def oscillation_current(swing_mvpk, tank):
    """In-phase fundamental (A) on one node, from the differential peak swing (mV) and the tank's Rp."""
    return swing_mvpk / 2e3 / tank.resistance


def phase_noise_penalty(order=HARMONIC):
    return 20 * math.log10(order)


def rejection_product(h, k=LOCK_K):
    """LR Rj of a limiter with this I3 / I1."""
    return k * 8 / 3 * h


# -----------------------------------------------------------------------------
# Figures derived from the runs
# -----------------------------------------------------------------------------

def femto(value):
    return value * 1e15


def capacitance(admittance, frequency=CARRIER):
    return admittance.imag / (2 * math.pi * frequency)


def notch_half(study, condition, frequency=CARRIER):
    """Admittance (S) that the notch puts on one node when the two nodes swing in opposition."""
    return 2 / study.networks[condition].notch.at(frequency)


def budget(study, condition):
    """Capacitance (F) by part on one tank node, in the order of the table."""
    design = study.design
    parts = {PARTS[part][1]: capacitance(study.budgets[condition][part]) for part in DEVICE_PARTS}
    parts[PARTS["mixer_port"][1]] = capacitance(study.ports[condition].admittance)
    parts["Spiral, own share"] = capacitance(spiral_share(design.spiral))
    parts["Notch, half in differential mode"] = capacitance(notch_half(study, condition))
    bank = study.banks[condition]
    parts["Bank floor (code 0)"] = bank.capacitance(0)
    parts[f"Bank at code {design.nominal_code}"] = bank.capacitance(design.nominal_code)
    return parts


def conductances(study, condition):
    """Conductance (S) by part on one tank node at the carrier, the spiral with its series loss."""
    design = study.design
    parts = {PARTS[part][1]: study.budgets[condition][part].real for part in DEVICE_PARTS}
    parts[PARTS["mixer_port"][1]] = study.ports[condition].admittance.real
    temperature = kitsim.condition(condition).temp
    parts["Spiral, series loss and shunt"] = (1 / inductor.impedance(design.spiral, CARRIER, temperature)).real
    parts["Notch, half in differential mode"] = notch_half(study, condition).real
    parts[f"Bank at code {design.nominal_code}"] = study.banks[condition].conductance(design.nominal_code)
    return parts


def node_capacitance(study, condition):
    """Without the bank: the devices, the mixer port and the spiral's share."""
    parts = budget(study, condition)
    return sum(value for name, value in parts.items() if not name.startswith("Bank"))


@dataclass(frozen=True)
class Lock:
    condition: str
    code: int
    tank: Resonance
    swing_mvpk: float
    injected: float             # A, third harmonic into one node
    injected_trap: float        # A, the same through the tail trap and the mirror's units

    @property
    def oscillation(self):
        return oscillation_current(self.swing_mvpk, self.tank)

    @property
    def ratio(self):
        return self.injected / self.oscillation

    @property
    def range(self):
        return lock_range(self.tank.quality, self.injected, self.oscillation)

    @property
    def range_trap(self):
        return lock_range(self.tank.quality, self.injected_trap, self.oscillation)


def lock(study, condition, code=None):
    """Formula lock range at a band code, the nominal one unless given, or None where the ring does not run there."""
    code = study.design.nominal_code if code is None else code
    oscillation = study.freeruns[condition].at(code)
    if not oscillation.usable:
        return None
    if code not in study.tanks[condition]:
        raise SizingError(f"the loaded tank was not run at code {code} at {condition}")

    # I3 is the pair's differential amplitude, so half of it enters each node
    run, trapped = study.limiters[condition], study.trapped[condition]
    return Lock(condition, code, study.tanks[condition][code], oscillation.swing_mvpk,
                min(run.i.i3, run.q.i3) / 2, min(trapped.i.i3, trapped.q.i3) / 2)


def bank_model(study, condition):
    """L_eff and the node capacitance without the bank, from the modelled tank at the nominal code."""
    tank = study.tanks[condition][study.design.nominal_code]
    bank = study.banks[condition]
    return tank.inductance, tank.capacitance - bank.capacitance(study.design.nominal_code)


def offset_points(study, condition):
    return [(offset, run.i.second) for offset, run in study.sweeps[condition]]


def offset_budget(study, condition):
    """Budget (V) at the modelled Q_T of the nominal code, or None where it lies beyond the sweep."""
    quality = study.tanks[condition][study.design.nominal_code].quality
    try:
        return limiter.offset_budget(offset_points(study, condition), quality)
    except limiter.LimiterError as error:
        if "beyond" in str(error):
            return None
        raise


# -----------------------------------------------------------------------------
# Worst picks and the load check
# -----------------------------------------------------------------------------

def least(values):
    """Key of the least value, the first key on a tie."""
    if not values:
        raise SizingError("nothing to choose the least of")
    return min(values, key=values.get)


def greatest(values):
    """Key of the greatest value, the first key on a tie."""
    if not values:
        raise SizingError("nothing to choose the greatest of")
    return max(values, key=values.get)


def load_check(port):
    """True where the benches' series load is within the tolerance of the port's figures."""
    return (abs(LOAD_OHM / port.series_resistance - 1) <= LOAD_TOLERANCE and
            abs(LOAD_FARAD / port.series_capacitance - 1) <= LOAD_TOLERANCE)
