# -----------------------------------------------------------------------------
# networks.py              Tail trap, notch and tank common mode on AC runs
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from gaitrip import kitsim
from gaitrip.measure.quadrature import WaveformError, read_wrdata

from ..design import DESIGN
from . import SizingError
from .tank import MODES, SWEEP, resonance, stage_lines, tank_codes

TRAP_SWEEP      = (5e9, 40e9, 3501)
NOTCH_SWEEP     = (5e9, 40e9, 3501)
COMMON_SWEEP    = (20e9, 70e9, 2001)
TRAP_AT         = 20e9
NOTCH_AT        = 10e9
CARRIER_AT      = 30e9
RING_HARMONICS  = (20e9, 60e9)  # common-mode lines of the limiter and of the ring


# -----------------------------------------------------------------------------
# Sampled impedance
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    frequencies: tuple
    impedances: tuple

    def at(self, frequency):
        """Impedance at a frequency, linear between the two nearest points."""
        points = self.frequencies
        if not points[0] <= frequency <= points[-1]:
            raise SizingError(f"{frequency / 1e9:g} GHz is outside the sweep")
        for index in range(len(points) - 1):
            if points[index] <= frequency <= points[index + 1]:
                weight = (frequency - points[index]) / (points[index + 1] - points[index])
                return self.impedances[index] + weight * (self.impedances[index + 1] - self.impedances[index])
        return self.impedances[-1]

    def peak(self):
        """(frequency, |Z|) of the largest magnitude, the first on a tie."""
        index = max(range(len(self.impedances)), key=lambda item: abs(self.impedances[item]))
        return self.frequencies[index], abs(self.impedances[index])

    def dip(self):
        """(frequency, |Z|) of the least magnitude, the first on a tie."""
        index = min(range(len(self.impedances)), key=lambda item: abs(self.impedances[item]))
        return self.frequencies[index], abs(self.impedances[index])

    def interior_peaks(self):
        """(frequency, |Z|) of every local maximum of |Z| inside the sweep."""
        magnitude = [abs(value) for value in self.impedances]
        return [(self.frequencies[index], magnitude[index]) for index in range(1, len(magnitude) - 1)
                if magnitude[index - 1] < magnitude[index] >= magnitude[index + 1]]


def sweep_of(frequencies, real, imaginary):
    if not (len(frequencies) == len(real) == len(imaginary)) or len(frequencies) < 3:
        raise SizingError("an impedance sweep needs equal columns of at least three points")
    return Sweep(tuple(frequencies), tuple(complex(a, b) for a, b in zip(real, imaginary)))


def run_impedances(folder, condition, circuits, includes, sweep, name):
    """AC run of circuits, each given as (lines, expression of its impedance), by label."""
    folder = Path(folder)
    waves = folder / f"{name}_{kitsim.condition(condition).name}.txt"
    if waves.exists():
        waves.unlink()
    start, stop, points = sweep
    lines, prints, vectors = ["Vdd vdd 0 {vdd}"], [], []
    for label, (circuit, expression) in circuits.items():
        lines += circuit
        prints += [f"let r_{label} = real({expression})", f"let x_{label} = imag({expression})"]
        vectors += [f"r_{label}", f"x_{label}"]
    lines += [".control", f"ac lin {points} {start:g} {stop:g}", *prints, f"wrdata {waves.name} {' '.join(vectors)}",
              'echo "done = 1"', ".endc"]
    kitsim.simulate(folder, name, "\n".join(lines) + "\n", ["done"], condition, includes)
    try:
        data = read_wrdata(waves, vectors)
    except WaveformError as error:
        raise SizingError(f"{name} sweep at {condition}: {error}") from error
    return {label: sweep_of(data.time, data.signals[f"r_{label}"], data.signals[f"x_{label}"]) for label in circuits}


# -----------------------------------------------------------------------------
# Circuits
# -----------------------------------------------------------------------------

def trap_circuit(design=DESIGN):
    """The trap with its emitter end on AC ground, fed at the mirror end."""
    return [f"Itrap 0 trap_a dc 0 ac 1", f"Xtrap trap_a 0 0 {design.trap.name}"], "v(trap_a)"


def notch_circuit(design=DESIGN):
    """The notch alone, fed differentially."""
    return [f"Inotchp 0 notch_p dc 0 ac 1", f"Inotchn notch_n 0 dc 0 ac 1",
            f"Xnotch notch_p notch_n 0 {design.notch.name}"], "v(notch_p) - v(notch_n)"


def side_circuit(side, cell, label):
    """One node of a two-terminal cell driven with the other on AC ground."""
    driven, grounded = ("p", "n") if side == "p" else ("n", "p")
    return [f"I{label} 0 {label}_{driven} dc 0 ac 1", f"V{label} {label}_{grounded} 0 0",
            f"X{label} {label}_p {label}_n 0 {cell}"], f"v({label}_{driven})"


def stage_circuit(code, label, mode, design=DESIGN):
    """Both tank nodes of one stage fed in a mode; the impedance is that of one node."""
    sign = MODES[mode]
    lines = [f"I{label}p 0 t_{label}p dc 0 ac 1",
             f"I{label}n 0 t_{label}n dc 0 ac 1 {0 if sign > 0 else 180}",
             *stage_lines(code, label, design)]
    return lines, f"v(t_{label}p)"


def run_tank(folder, condition, includes, design=DESIGN, codes=None):
    """Differential resonance of one node of a stage, with the notch across the two nodes, by code."""
    codes = tank_codes(design) if codes is None else codes
    circuits = {f"c{code}": stage_circuit(code, f"c{code}", "differential", design) for code in codes}
    found = run_impedances(folder, condition, circuits, includes, SWEEP, "tank")
    return {code: resonance(found[f"c{code}"].frequencies, [1 / value for value in found[f"c{code}"].impedances])
            for code in codes}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Networks:
    condition: str
    trap: Sweep
    notch: Sweep
    notch_p: Sweep              # P driven, N grounded
    notch_n: Sweep
    common: dict                # code: Sweep of one node in common mode
    differential: dict

    @property
    def trap_resonance(self):
        return self.trap.peak()[0]

    @property
    def trap_at(self):
        return abs(self.trap.at(TRAP_AT))

    @property
    def notch_resonance(self):
        return self.notch.dip()[0]

    @property
    def notch_at(self):
        return abs(self.notch.at(NOTCH_AT))

    def asymmetry(self, frequency):
        """|Z_P - Z_N| over |Z_P| of the notch's two sides at one frequency."""
        one, other = self.notch_p.at(frequency), self.notch_n.at(frequency)
        return abs(one - other) / abs(one)


def formula_resonance(inductance, capacitance):
    for name, value in (("inductance", inductance), ("capacitance", capacitance)):
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"{name} must be positive and finite, not {value!r}")
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def run_networks(folder, condition, includes, design=DESIGN, codes=None):
    folder = Path(folder)
    codes = codes if codes is not None else (0, design.nominal_code, design.top_code)
    trap, notch = trap_circuit(design), notch_circuit(design)
    found = run_impedances(folder / "trap", condition, {"trap": trap}, includes, TRAP_SWEEP, "trap")
    found.update(run_impedances(folder / "notch", condition,
                                {"notch": notch, "side_p": side_circuit("p", design.notch.name, "sp"),
                                 "side_n": side_circuit("n", design.notch.name, "sn")},
                                includes, NOTCH_SWEEP, "notch"))
    stages = {}
    for code in codes:
        for mode in MODES:
            stages[f"{mode[0]}{code}"] = stage_circuit(code, f"{mode[0]}{code}", mode, design)
    found.update(run_impedances(folder / "stage", condition, stages, includes, COMMON_SWEEP, "stage"))
    return Networks(kitsim.condition(condition).name, found["trap"], found["notch"], found["side_p"],
                    found["side_n"], {code: found[f"c{code}"] for code in codes},
                    {code: found[f"d{code}"] for code in codes})
