# -----------------------------------------------------------------------------
# tank.py                  Loaded tank node from AC runs on the kit
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from gaitrip import inductor, kitsim
from gaitrip.measure.quadrature import WaveformError, read_wrdata

from .. import mixer_port
from ..design import CARRIER, DESIGN
from . import SizingError

EMITTER_CAP     = 1.0           # F on every common emitter, an AC ground for the pair
SWEEP           = (15e9, 50e9, 3501)


def tank_codes(design=DESIGN):
    return tuple(dict.fromkeys((design.nominal_code, 0, design.top_code)))


# -----------------------------------------------------------------------------
# Parts on one tank node
# -----------------------------------------------------------------------------

# Each part has one terminal on the node and every other terminal at its DC
# level on an AC ground, so no part closes a feedback loop.
PARTS = {
    "cross_collector":    ("cc", "Cross pair, own collector"),
    "cross_base":         ("cb", "Cross pair, opposite base"),
    "coupling_collector": ("kc", "Coupling pair, own collector"),
    "coupling_base":      ("kb", "Next stage's coupling base through R1"),
    "limiter_collector":  ("lc", "Limiter collector, base on the filter"),
    "mixer_port":         ("mx", "Mixer LO port"),
}
DEVICE_PARTS = tuple(part for part in PARTS if part != "mixer_port")


def part_lines(part, node, tag, design=DESIGN):
    def tail(emitter, current):
        return [f"I{tag}{emitter} {emitter}_{tag} 0 {current:g}",
                f"C{tag}{emitter} {emitter}_{tag} 0 {EMITTER_CAP:g}"]

    resistor = design.base_rppd
    if part == "cross_collector":
        return [f"X{tag}pair {node} vdd vdd vdd e_{tag} 0 {design.cross.name}", *tail("e", design.cross_current)]
    if part == "cross_base":
        return [f"X{tag}pair vdd vdd vdd {node} e_{tag} 0 {design.cross.name}", *tail("e", design.cross_current)]
    if part == "coupling_collector":
        return [f"X{tag}pair {node} vdd bp_{tag} bn_{tag} e_{tag} 0 {design.coupling.name}",
                f"X{tag}r1 vdd bp_{tag} 0 rppd {resistor}", f"X{tag}r2 vdd bn_{tag} 0 rppd {resistor}",
                *tail("e", design.coupling_current)]
    if part == "coupling_base":
        return [f"X{tag}pair vdd vdd bp_{tag} bn_{tag} e_{tag} 0 {design.coupling.name}",
                f"X{tag}r1 {node} bp_{tag} 0 rppd {resistor}", f"X{tag}r2 vdd bn_{tag} 0 rppd {resistor}",
                *tail("e", design.coupling_current)]
    if part == "limiter_collector":
        # Both limiters load the filter as in the tripler, the second with its collectors on VDD
        phases = " ".join(f"p{phase}_{tag}" for phase in (0, 90, 180, 270))
        return [f"X{tag}filter 0 0 {phases} vdd 0 {design.ppf.name}",
                f"X{tag}pair {node} vdd p0_{tag} p180_{tag} e_{tag} 0 {design.limiter.name}",
                f"X{tag}other vdd vdd p270_{tag} p90_{tag} f_{tag} 0 {design.limiter.name}",
                *tail("e", design.limiter_current), *tail("f", design.limiter_current)]
    if part == "mixer_port":
        lines = [f"V{tag}col col_{tag} 0 {{vdd - {mixer_port.HEADROOM:g}}}"]
        for index in range(mixer_port.BASES):
            lines += [f"X{tag}q{index} col_{tag} {node} e{index}_{tag} 0 npn13G2 Nx={mixer_port.EMITTERS}",
                      *tail(f"e{index}", mixer_port.CURRENT)]
        return lines
    raise ValueError(f"no tank part named {part!r}")


def tank_lines(code, node, tag, design=DESIGN):
    """One tank node with every part, its spiral to VDD and its side of the bank at a code."""
    bank = design.bank
    bank.check_code(code)
    lines = []
    for part, (short, _) in PARTS.items():
        lines += part_lines(part, node, f"{short}{tag}", design)
    pins = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(bank.bits))
    lines += [f"X{tag}spiral {node} vdd 0 {design.spiral_cell.name}",
              f"X{tag}bank {node} vdd {pins} 0 {bank.name}"]
    if design.dequeue_rppd:
        lines.append(f"X{tag}dequeue {node} vdd 0 rppd {design.dequeue_rppd}")
    return lines


# -----------------------------------------------------------------------------
# Node capacitance budget
# -----------------------------------------------------------------------------

def budget_deck(design=DESIGN, frequency=CARRIER):
    lines, prints = ["Vdd vdd 0 {vdd}"], []
    for part in DEVICE_PARTS:
        tag = PARTS[part][0]
        lines += [f"V{tag} n_{tag} 0 dc {{vdd}} ac 1", *part_lines(part, f"n_{tag}", tag, design)]
        for name, function in (("g", "real"), ("b", "imag")):
            prints += [f"let {name}_{tag} = {function}(-i(v{tag}))", f'echo "{name}_{tag} = $&{name}_{tag}"']
    lines += [".control", f"ac lin 1 {frequency:g} {frequency:g}", *prints, ".endc"]
    return "\n".join(lines) + "\n"


def run_budget(folder, condition, includes, design=DESIGN, frequency=CARRIER):
    """Admittance (S) that each device part puts on one tank node."""
    names = [f"{name}_{PARTS[part][0]}" for part in DEVICE_PARTS for name in "gb"]
    figures = kitsim.simulate(folder, "budget", budget_deck(design, frequency), names, condition, includes)
    found = {}
    for part in DEVICE_PARTS:
        tag = PARTS[part][0]
        found[part] = complex(figures[f"g_{tag}"], figures[f"b_{tag}"])
        if found[part].imag <= 0:
            raise SizingError(f"budget at {condition}: {part} gives {found[part]} S, which is not capacitive")
    return found


def spiral_share(spiral=DESIGN.spiral, frequency=CARRIER):
    """Admittance (S) of the spiral model's shunt branch at the tank port, the other port at AC ground."""
    values = inductor.elements(spiral, frequency)
    omega = 2 * math.pi * frequency
    substrate = 1 / (1 / values.substrate_r + 1j * omega * values.substrate_c)
    return 1 / (1 / (1j * omega * values.oxide_c) + substrate) + 1j * omega * values.series_c


# -----------------------------------------------------------------------------
# Loaded tank from its admittance against frequency
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Resonance:
    frequency: float            # Hz, where Im(Y) crosses zero upward
    capacitance: float          # F, half of dB/domega there
    conductance: float          # S

    @property
    def omega(self):
        return 2 * math.pi * self.frequency

    @property
    def quality(self):
        return self.omega * self.capacitance / self.conductance

    @property
    def resistance(self):
        """Parallel resistance, which is also Q_T omega0 L_eff."""
        return 1 / self.conductance

    @property
    def inductance(self):
        """L_eff that resonates with the capacitance."""
        return 1 / (self.omega ** 2 * self.capacitance)


def resonance(frequencies, admittances):
    """Resonance of a parallel tank from Y = G + jB sampled on rising frequencies."""
    if len(frequencies) != len(admittances) or len(frequencies) < 2:
        raise SizingError("the tank sweep needs as many admittances as frequencies, and at least two")
    for index in range(len(frequencies) - 1):
        low, high = admittances[index], admittances[index + 1]
        if low.imag < 0 <= high.imag:
            f_low, f_high = frequencies[index], frequencies[index + 1]
            weight = -low.imag / (high.imag - low.imag)
            slope = (high.imag - low.imag) / (2 * math.pi * (f_high - f_low))
            conductance = low.real + weight * (high.real - low.real)
            if slope <= 0 or conductance <= 0:
                raise SizingError(f"the tank near {f_low / 1e9:.3f} GHz has slope {slope:.3g} and conductance "
                                  f"{conductance:.3g}, which is not a lossy parallel resonance")
            return Resonance(f_low + weight * (f_high - f_low), slope / 2, conductance)
    raise SizingError(f"Im(Y) does not cross zero upward between {frequencies[0] / 1e9:.2f} and "
                      f"{frequencies[-1] / 1e9:.2f} GHz")


def sweep_deck(circuits, waves, sweep=SWEEP):
    """AC run of several one-node circuits, each fed by 1 A into its node t_label."""
    start, stop, points = sweep
    lines, vectors, prints = ["Vdd vdd 0 {vdd}"], [], []
    for label, circuit in circuits.items():
        lines += [f"I{label} 0 t_{label} dc 0 ac 1", *circuit]
        prints += [f"let g_{label} = real(1 / v(t_{label}))", f"let b_{label} = imag(1 / v(t_{label}))"]
        vectors += [f"g_{label}", f"b_{label}"]
    lines += [".control", f"ac lin {points} {start:g} {stop:g}", *prints, f"wrdata {waves} {' '.join(vectors)}",
              'echo "done = 1"', ".endc"]
    return "\n".join(lines) + "\n"


def read_sweep(path, labels):
    names = [f"{part}_{label}" for label in labels for part in "gb"]
    try:
        data = read_wrdata(path, names)
    except WaveformError as error:
        raise SizingError(f"tank sweep: {error}") from error
    return {label: (data.time, [complex(g, b) for g, b in zip(data.signals[f"g_{label}"], data.signals[f"b_{label}"])])
            for label in labels}


def run_sweep(folder, condition, circuits, includes=(), sweep=SWEEP, name="tank"):
    """Resonance of each circuit, by label."""
    folder = Path(folder)
    waves = folder / f"{name}_{kitsim.condition(condition).name}.txt"
    if waves.exists():
        waves.unlink()
    kitsim.simulate(folder, name, sweep_deck(circuits, waves.name, sweep), ["done"], condition, includes)
    return {label: resonance(*found) for label, found in read_sweep(waves, list(circuits)).items()}


# -----------------------------------------------------------------------------
# Both nodes of one stage with the notch across them
# -----------------------------------------------------------------------------

MODES = {"differential": -1, "common": 1}


def stage_lines(code, tag, design=DESIGN, notch=True):
    """Both tank nodes of one stage, t_<tag>p and t_<tag>n, each loaded as tank_lines does, and the notch."""
    lines = tank_lines(code, f"t_{tag}p", f"{tag}p", design) + tank_lines(code, f"t_{tag}n", f"{tag}n", design)
    if notch:
        lines.append(f"X{tag}notch t_{tag}p t_{tag}n 0 {design.notch.name}")
    return lines
