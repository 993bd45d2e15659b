# -----------------------------------------------------------------------------
# sizing.py                Tripler sizing from the kit models
# -----------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import inductor, kitsim, templates
from .characterise import bank as banks
from .characterise import limiter, mixer_port, switch
from .characterise.limiter import TrackingBias
from .inductor import Spiral
from .measure.quadrature import WaveformError, read_wrdata, wrap
from .primitives.band_bank import BandBank
from .primitives.guard_ring import snap
from .primitives.hbt_pair import HbtPair
from .primitives.mirror_array import MirrorArray
from .primitives.ppf_array import PpfArray, rppd_length, rppd_resistance
from .primitives.spiral import SpiralCell
from .templates import simple_table as table

CARRIER         = 30e9          # Hz, output
INPUT           = 10e9          # Hz
UNIT_CURRENT    = 50e-6         # A per mirror unit, the IBIAS reference
RPPD_WIDTH      = 1.0           # um, of every rppd outside the primitives
BIAS_RESISTOR_WIDTH = 2.0       # um, of the limiter bias drop

# Mixer LO port on each output until the mixer exists: series R and C at 30 GHz,
# typical corner, as gaitrip/characterise/mixer_port.py computes it
LOAD_OHM        = 37.0
LOAD_FARAD      = 12.9e-15


def rppd(resistance, width=RPPD_WIDTH):
    """Instance parameters of an rppd of this resistance (ohm), on the layout grid."""
    return f"w={width:g}u l={snap(rppd_length(width, resistance)):g}u"


def rppd_value(resistance, width=RPPD_WIDTH):
    """Ohm, of the drawn rppd, by the kit's typical terms."""
    return rppd_resistance(width, snap(rppd_length(width, resistance)))


# -----------------------------------------------------------------------------
# Design values
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    """Every value that the tripler's schematic is rendered from."""

    # Tank spiral, one per side, from the tank node to VDD
    spiral: Spiral = Spiral(turns=1, width=10.0, spacing=2.0, inner=140.0)

    # Mirror units of 50 uA on each tail
    cross_units: int = 10
    coupling_units: int = 5
    limiter_units: int = 24
    bias_units: int = 2

    # Pairs: emitters (Nx) and units per half
    cross_emitters: int = 1
    coupling_emitters: int = 1
    limiter_emitters: int = 1
    limiter_pair_units: int = 2

    # Limiter base bias: the PMOS mirror takes bias_units of the tail mirror and
    # gives bias_outputs times that to a diode at the limiter's emitter density
    bias_outputs: int = 3
    bias_drop: float = 0.25

    # R1, R2 in series with the coupling bases, and the de-Q resistor per side (0 for none)
    base_resistance: float = 1000.0
    dequeue_resistance: float = 0.0

    # Band bank per tank
    bank_bits: int = 4
    bank_unit_ff: float = 3.3
    bank_switch_width: float = 4.2
    bank_switch_fingers: int = 2

    # Code that puts the free-running ring nearest 30 GHz at tt
    nominal_code: int = 7

    @property
    def spiral_cell(self):
        return SpiralCell(spiral=self.spiral, name="spiral")

    @property
    def mirror(self):
        outputs = (("CROSS1", self.cross_units), ("CROSS2", self.cross_units),
                   ("COUPLING1", self.coupling_units), ("COUPLING2", self.coupling_units),
                   ("LIMITER1", self.limiter_units), ("LIMITER2", self.limiter_units), ("MBIAS", self.bias_units))
        total = 1 + sum(units for _, units in outputs)
        rows = next(rows for rows in range(int(math.sqrt(total)), 0, -1) if total % rows == 0)
        return MirrorArray(outputs=outputs, rows=rows, name="tripler_mirror")

    @property
    def bias(self):
        reference = self.bias_units * UNIT_CURRENT
        resistance = self.bias_drop / (self.bias_outputs * reference)
        length = snap(rppd_length(BIAS_RESISTOR_WIDTH, resistance))
        return TrackingBias(units=self.bias_outputs, reference=reference, resistor_width=BIAS_RESISTOR_WIDTH,
                            resistor_length=length)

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


# -----------------------------------------------------------------------------
# Sizing study on the kit's models
# -----------------------------------------------------------------------------

class SizingError(RuntimeError):
    pass


CONDITIONS      = tuple(kitsim.CONDITIONS)
SIGNED_OFF      = kitsim.SIGNED_OFF
EMITTER_CAP     = 1.0           # F on every common emitter, an AC ground for the pair
SWEEP           = (15e9, 50e9, 3501)
LOCK_K          = 2 / math.pi
HARMONIC        = 3
LEAD            = 90.0          # deg of Q on I when the ring turns the intended way
LEAD_TOLERANCE  = 45.0
START_SWING     = 10.0          # mV-pk differential; under it a ring that crosses zero is only ringing down
SAG             = 0.02          # fall under the saturation line that marks a mirror's saturation voltage
SPAN            = 0.2           # V above V_GS over which the saturation line is drawn
CURRENT_LIMIT   = 10e-3         # A, the core_current row
LOCK_ROW        = 0.06          # full lock range of the lock_range row
LOAD_TOLERANCE  = 0.05
OFFSETS         = (0.0, 5e-3, -10e-3, 10e-3, 15e-3, -20e-3, 20e-3, 25e-3, 30e-3, 35e-3, 40e-3, 50e-3)
OFFSET_CONDITIONS = ("tt", "slow")
SAMPLES         = 40


def top_code(design=DESIGN):
    return 2 ** design.bank_bits - 1


def tank_codes(design=DESIGN):
    return tuple(dict.fromkeys((design.nominal_code, 0, top_code(design))))


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def render(folder, design=DESIGN):
    """Write the tripler netlist, the spiral model and the freerun bench, and return the includes and the bench."""
    from blocks import tripler
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, model, bench = folder / "tripler.spice", folder / "inductor2.spice", folder / "freerun.sp"
    netlist.write_text(tripler.netlist(design))
    model.write_text(inductor.subcircuit())
    bench.write_text(freerun_bench())
    return (netlist, model), bench


def freerun_bench(codes=None):
    from . import benches
    values = dict(benches.FREERUN)
    if codes is not None:
        values["codes"] = list(codes)
    return templates.render("benches/freerun.sp.j2", **values)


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
        return [f"X{tag}filter 0 0 {phases} bias_{tag} 0 {design.ppf.name}",
                f"X{tag}bias vdd ref_{tag} bias_{tag} 0 {design.bias.name}",
                f"I{tag}ref ref_{tag} 0 {design.bias.reference:g}",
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


def run_tank(folder, condition, includes, design=DESIGN, codes=None):
    codes = tank_codes(design) if codes is None else codes
    circuits = {f"c{code}": tank_lines(code, f"t_c{code}", f"c{code}", design) for code in codes}
    found = run_sweep(folder, condition, circuits, includes)
    return {code: found[f"c{code}"] for code in codes}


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
# Free-running ring against band code
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Oscillation:
    code: int
    f0_ghz: float = math.nan
    lead_deg: float = math.nan
    swing_mvpk: float = math.nan
    started: bool = True
    note: str = ""

    @property
    def sense(self):
        """True where Q leads I by about 90 degrees, the intended rotation."""
        return self.started and abs(wrap(self.lead_deg - LEAD)) <= LEAD_TOLERANCE

    @property
    def usable(self):
        return self.started and self.sense


@dataclass(frozen=True)
class FreeRun:
    condition: str
    codes: tuple
    split: bool = False         # codes were run one by one after the whole deck failed

    def usable(self):
        return [found for found in self.codes if found.usable]

    def nearest(self, target=CARRIER):
        """The usable code whose frequency is nearest the target, the lower code on a tie."""
        usable = self.usable()
        if not usable:
            raise SizingError(f"freerun at {self.condition}: no code oscillates in the intended sense")
        return min(usable, key=lambda found: (abs(found.f0_ghz * 1e9 - target), found.code))

    def straddles(self, target=CARRIER):
        frequencies = [found.f0_ghz * 1e9 for found in self.usable()]
        return bool(frequencies) and min(frequencies) <= target <= max(frequencies)

    def at(self, code):
        return self.codes[code]


def freerun_names(codes):
    return [f"{figure}_code{code}_{unit}" for code in codes for figure, unit in (("f0", "ghz"), ("lead", "deg"),
                                                                                   ("swing", "mvpk"))]


def freerun_codes(condition, figures, codes):
    """Oscillations by code from a freerun run's figures, failing on a missing code."""
    found = []
    for code in codes:
        names = [name for name in freerun_names([code]) if name not in figures]
        if names:
            raise SizingError(f"freerun at {condition}: code {code} has no {', '.join(names)}")
        values = [float(figures[name]) for name in freerun_names([code])]
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"freerun at {condition}: code {code} has a figure that is not a number")
        f0, lead, swing = values
        found.append(Oscillation(code, f0, lead, swing, started=swing >= START_SWING))
    return found


# A ring that does not start leaves the frequency or lead measure empty, and
# the lines that use it fail. Any other ngspice error is a real failure.
MEASURE_FAILED = re.compile(r"\b(span|delay)\b")


def run_freerun(folder, condition, bench, includes, codes):
    """The whole deck, or None where a code's measure failed so that the codes can be run alone."""
    try:
        figures = kitsim.simulate(folder, "freerun", bench, freerun_names(codes), condition, includes, timeout_s=7200)
    except kitsim.KitError as error:
        if MEASURE_FAILED.search(str(error)):
            return None
        raise
    return FreeRun(kitsim.condition(condition).name, tuple(freerun_codes(condition, figures, codes)))


def run_freerun_code(folder, condition, code, includes):
    try:
        figures = kitsim.simulate(folder, "freerun", freerun_bench([code]), freerun_names([code]), condition,
                                  includes, timeout_s=1800)
    except kitsim.KitError as error:
        if MEASURE_FAILED.search(str(error)):
            return Oscillation(code, started=False, note=str(error).splitlines()[0])
        raise
    return freerun_codes(condition, figures, [code])[0]


# -----------------------------------------------------------------------------
# Mirror saturation and the tripler's operating point
# -----------------------------------------------------------------------------

def saturation_voltage(voltages, currents, reference, sag=SAG, span=SPAN):
    """Drain voltage where the output current falls sag under its saturation line.

    The line runs through the currents at the reference's own gate voltage and span above it, so the
    output's slope there (channel-length modulation) is not taken for a loss of saturation.
    """
    points = sorted(zip(voltages, currents))
    if len(points) < 2 or not points[0][0] <= reference <= reference + span <= points[-1][0]:
        raise SizingError(f"the sweep does not cover {reference:.4f} V to {reference + span:.4f} V")

    def current_at(voltage):
        for (v0, i0), (v1, i1) in zip(points, points[1:]):
            if v0 <= voltage <= v1:
                return i0 + (i1 - i0) * (voltage - v0) / (v1 - v0) if v1 > v0 else i0
        raise SizingError(f"no sweep point at {voltage:.4f} V")

    low, high = current_at(reference), current_at(reference + span)
    if low <= 0:
        raise SizingError("the output carries no current at the reference voltage")
    slope = (high - low) / span

    def shortfall(voltage, current):
        return current - (1 - sag) * (low + slope * (voltage - reference))

    trace = [point for point in points if point[0] < reference] + [(reference, low)]
    for index in range(len(trace) - 1, 0, -1):
        (v0, i0), (v1, i1) = trace[index - 1], trace[index]
        f0, f1 = shortfall(v0, i0), shortfall(v1, i1)
        if f0 <= 0:
            return v0 + (v1 - v0) * f0 / (f0 - f1) if f0 != f1 else v0
    raise SizingError(f"the output current stays within {sag:.0%} of its saturation line down to "
                      f"{points[0][0]:.3f} V")


def saturation_deck(design, condition, waves):
    mirror, bias = design.mirror, design.bias
    nmos = f"sg13_lv_nmos w={mirror.width:g}u l={mirror.length:g}u ng={mirror.fingers}"
    pmos = f"sg13_lv_pmos w={bias.pmos_width:g}u l={bias.pmos_length:g}u ng={bias.pmos_fingers}"
    vdd = kitsim.condition(condition).vdd
    lines = ["Vdd vdd 0 {vdd}",
             f"Inref 0 gn {UNIT_CURRENT:g}", f"XMNREF gn gn 0 0 {nmos}",
             "Vn dn 0 0", f"XMNOUT dn gn 0 0 {nmos}",
             f"Ipref gp 0 {bias.reference:g}", f"XMPREF gp gp vdd vdd {pmos}",
             "Vp dp 0 0", f"XMPOUT dp gp vdd vdd {pmos}",
             ".control",
             f"dc Vn 0 {vdd:g} 1m", "let current = -i(vn)", "let gate = v(gn)", f"wrdata {waves[0]} current gate",
             f"dc Vp 0 {vdd:g} 1m", "let current = i(vp)", "let gate = v(gp)", f"wrdata {waves[1]} current gate",
             'echo "done = 1"', ".endc"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Saturation:
    nmos: float                 # V, drain-source
    pmos: float                 # V, source-drain
    nmos_gate: float
    pmos_gate: float


def run_saturation(folder, condition, design=DESIGN):
    folder = Path(folder)
    name = kitsim.condition(condition).name
    waves = [folder / f"nmos_{name}.txt", folder / f"pmos_{name}.txt"]
    for path in waves:
        if path.exists():
            path.unlink()
    kitsim.simulate(folder, "saturation", saturation_deck(design, condition, [path.name for path in waves]),
                    ["done"], condition)
    vdd = kitsim.condition(condition).vdd
    try:
        nmos, pmos = (read_wrdata(path, ["current", "gate"]) for path in waves)
    except WaveformError as error:
        raise SizingError(f"saturation sweep at {name}: {error}") from error
    nmos_gate = nmos.signals["gate"][0]
    pmos_gate = vdd - pmos.signals["gate"][0]
    return Saturation(saturation_voltage(nmos.time, nmos.signals["current"], nmos_gate),
                      saturation_voltage([vdd - value for value in pmos.time], pmos.signals["current"], pmos_gate),
                      nmos_gate, pmos_gate)


TAILS = ("CROSS1", "CROSS2", "COUPLING1", "COUPLING2", "LIMITER1", "LIMITER2", "MBIAS")


def operating_deck(design=DESIGN, code=None):
    code = design.nominal_code if code is None else code
    design.bank.check_code(code)
    bits = range(design.bank_bits)
    pins = " ".join(f"b{bit}" for bit in reversed(bits))
    lines = ["Vdd vdd 0 {vdd}", f"Ibias 0 ibias {UNIT_CURRENT:g}", "Vinp inp 0 0", "Vinn inn 0 0"]
    lines += [f"Vb{bit} b{bit} 0 {{vdd}}" if code >> bit & 1 else f"Vb{bit} b{bit} 0 0" for bit in bits]
    lines += [f"Xdut vdd 0 inp inn ibias {pins} loip loin loqp loqn tripler", ".control", "op"]
    probes = {"supply": "-i(vdd)", "bias": "v(xdut.lbias)", "vdd_level": "v(vdd)",
              "pmos_reference": "@n.xdut.xbias.xmref.nsg13_lv_pmos[ids]"}
    for port in TAILS:
        probes[f"v_{port.lower()}"] = f"v(xdut.{port.lower()})"
        probes[f"i_{port.lower()}"] = f"@n.xdut.xmirror.xm{port.lower()}.nsg13_lv_nmos[ids]"
    for output in range(design.bias_outputs):
        probes[f"pmos_{output}"] = f"@n.xdut.xbias.xmout_{output}.nsg13_lv_pmos[ids]"
    for stage in (1, 2):
        for half in (1, 2):
            for unit in range(design.limiter_pair_units):
                probes[f"base_{stage}_{half}_{unit}"] = f"@q.xdut.xlimit{stage}.xq{half}_{unit}.qnpn13g2[ib]"
    for name, expression in probes.items():
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    lines.append(".endc")
    return "\n".join(lines) + "\n", list(probes)


@dataclass(frozen=True)
class OperatingPoint:
    condition: str
    vdd: float
    figures: dict

    def tail(self, port):
        return self.figures[f"v_{port.lower()}"]

    def mirror_current(self, port):
        return self.figures[f"i_{port.lower()}"]

    @property
    def bias(self):
        return self.figures["bias"]

    @property
    def bias_headroom(self):
        return self.vdd - self.bias

    @property
    def supply(self):
        return self.figures["supply"]

    def branches(self):
        """Supply current by branch (A), with the limiters' base currents in the bias outputs."""
        bases = sum(value for name, value in self.figures.items() if name.startswith("base_"))
        pmos = sum(abs(value) for name, value in self.figures.items() if name.startswith("pmos_") and
                   name != "pmos_reference")
        return {"cross": self.mirror_current("CROSS1") + self.mirror_current("CROSS2"),
                "coupling": self.mirror_current("COUPLING1") + self.mirror_current("COUPLING2"),
                "limiter": self.mirror_current("LIMITER1") + self.mirror_current("LIMITER2") - bases,
                "bias": pmos,
                "reference": abs(self.figures["pmos_reference"])}


def run_operating_point(folder, condition, includes, design=DESIGN):
    deck, names = operating_deck(design)
    figures = kitsim.simulate(folder, "operating", deck, names, condition, includes)
    vdd = kitsim.condition(condition).vdd
    if abs(figures["vdd_level"] - vdd) > 1e-6:
        raise SizingError(f"operating point at {condition}: VDD is {figures['vdd_level']:.4f} V, not {vdd:g} V")
    return OperatingPoint(kitsim.condition(condition).name, vdd, figures)


@dataclass(frozen=True)
class Headroom:
    node: str
    voltage: float
    saturation: float

    @property
    def margin(self):
        return self.voltage - self.saturation

    @property
    def short(self):
        return self.margin < 0


def headrooms(point, saturation):
    rows = [Headroom(port, point.tail(port), saturation.nmos) for port in TAILS]
    rows.append(Headroom("BIAS (PMOS)", point.bias_headroom, saturation.pmos))
    return rows


def tightest(rows):
    """The row of least margin, the first on a tie."""
    if not rows:
        raise SizingError("no headroom rows")
    return min(rows, key=lambda row: row.margin)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass
class Study:
    design: Design
    budgets: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)
    banks: dict = field(default_factory=dict)
    tanks: dict = field(default_factory=dict)
    limiters: dict = field(default_factory=dict)
    mirrored: dict = field(default_factory=dict)
    freeruns: dict = field(default_factory=dict)
    switches: dict = field(default_factory=dict)
    saturations: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    sweeps: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)
    seconds: float = math.nan


class Pool:
    """Kit runs on a fixed number of ngspice processes, results by key."""

    def __init__(self, jobs):
        self.executor = ThreadPoolExecutor(max_workers=max(1, jobs))
        self.futures = {}

    def submit(self, key, function, *args, **keywords):
        self.futures[key] = self.executor.submit(function, *args, **keywords)

    def result(self, key):
        return self.futures[key].result()

    def close(self, failed=False):
        self.executor.shutdown(wait=True, cancel_futures=failed)


def limiter_keywords(design, drawn=False):
    """The limiter as harmonics() takes it. Drawn gives each half as its own instances."""
    if drawn:
        return {"emitters": design.limiter_emitters, "units": design.limiter_pair_units,
                "tail": design.limiter_current, "bias": design.bias}
    return {"emitters": design.limiter_emitters * design.limiter_pair_units, "tail": design.limiter_current,
            "bias": design.bias}


def run_study(folder, jobs, design=DESIGN):
    start = time.monotonic()
    folder = Path(folder)
    includes, bench = render(folder, design)
    ppf = folder / "ppf_array.spice"
    ppf.write_text(design.ppf.schematic())
    codes = list(range(top_code(design) + 1))
    found = Study(design)
    pool = Pool(jobs)
    try:
        # Longest first
        for condition in CONDITIONS:
            pool.submit(("freerun", condition), run_freerun, folder / "freerun" / condition, condition,
                        bench.read_text(), includes, codes)
        for condition in OFFSET_CONDITIONS:
            for seed in range(1, SAMPLES + 1):
                pool.submit(("sample", condition, seed), limiter.harmonics, folder / "mismatch" / condition / str(seed),
                            ppf, condition, seed=seed, **limiter_keywords(design, drawn=True))
        for condition in CONDITIONS:
            pool.submit(("mirrored", condition), limiter.harmonics, folder / "limiter_mirror" / condition, ppf,
                        condition, mirror=True, **limiter_keywords(design))
        for condition in OFFSET_CONDITIONS:
            for offset in OFFSETS:
                pool.submit(("offset", condition, offset), limiter.harmonics,
                            folder / "offset" / condition / f"{offset * 1e3:g}mV", ppf, condition, offset=offset,
                            **limiter_keywords(design, drawn=True))
        for condition in CONDITIONS:
            pool.submit(("limiter", condition), limiter.harmonics, folder / "limiter" / condition, ppf, condition,
                        **limiter_keywords(design))
            pool.submit(("tank", condition), run_tank, folder / "tank" / condition, condition, includes, design)
            pool.submit(("budget", condition), run_budget, folder / "budget" / condition, condition, includes, design)
            pool.submit(("port", condition), mixer_port.port, condition, folder / "mixer_port" / condition)
            pool.submit(("bank", condition), banks.simulate, design.bank, condition, folder / "bank" / condition)
            pool.submit(("saturation", condition), run_saturation, folder / "saturation" / condition, condition,
                        design)
            pool.submit(("operating", condition), run_operating_point, folder / "operating" / condition, condition,
                        includes, design)
        for condition in SIGNED_OFF:
            pool.submit(("switch", condition), switch.characterise, design.bank_switch_width,
                        design.bank_switch_fingers, design.bank_unit_ff, condition, folder / "switch" / condition)

        # Codes one by one where the whole deck failed
        split = [condition for condition in CONDITIONS if pool.result(("freerun", condition)) is None]
        for condition in split:
            for code in codes:
                pool.submit(("code", condition, code), run_freerun_code,
                            folder / "freerun" / condition / f"code{code}", condition, code, includes)

        for condition in CONDITIONS:
            whole = pool.result(("freerun", condition))
            found.freeruns[condition] = whole if whole else FreeRun(
                condition, tuple(pool.result(("code", condition, code)) for code in codes), split=True)
            found.limiters[condition] = pool.result(("limiter", condition))
            found.mirrored[condition] = pool.result(("mirrored", condition))
            found.tanks[condition] = pool.result(("tank", condition))
            found.budgets[condition] = pool.result(("budget", condition))
            found.ports[condition] = pool.result(("port", condition))
            found.banks[condition] = pool.result(("bank", condition))
            found.saturations[condition] = pool.result(("saturation", condition))
            found.points[condition] = pool.result(("operating", condition))
        for condition in SIGNED_OFF:
            found.switches[condition] = pool.result(("switch", condition))
        for condition in OFFSET_CONDITIONS:
            found.sweeps[condition] = [(offset, pool.result(("offset", condition, offset))) for offset in OFFSETS]
            found.samples[condition] = [pool.result(("sample", condition, seed)) for seed in range(1, SAMPLES + 1)]
    except BaseException:
        pool.close(failed=True)
        raise
    pool.close()
    found.seconds = time.monotonic() - start
    return found


# -----------------------------------------------------------------------------
# Figures derived from the runs
# -----------------------------------------------------------------------------

def femto(value):
    return value * 1e15


def capacitance(admittance, frequency=CARRIER):
    return admittance.imag / (2 * math.pi * frequency)


def budget(study, condition):
    """Capacitance (F) by part on one tank node, in the order of the table."""
    design = study.design
    parts = {PARTS[part][1]: capacitance(study.budgets[condition][part]) for part in DEVICE_PARTS}
    parts[PARTS["mixer_port"][1]] = capacitance(study.ports[condition].admittance)
    parts["Spiral, own share"] = capacitance(spiral_share(design.spiral))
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
    parts[f"Bank at code {design.nominal_code}"] = study.banks[condition].conductance(design.nominal_code)
    return parts


def node_capacitance(study, condition):
    """Without the bank: the devices, the mixer port and the spiral's share."""
    parts = budget(study, condition)
    return sum(value for name, value in parts.items() if not name.startswith("Bank"))


@dataclass(frozen=True)
class Lock:
    condition: str
    tank: Resonance
    swing_mvpk: float
    injected: float             # A, third harmonic into one node
    injected_mirror: float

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
    def range_mirror(self):
        return lock_range(self.tank.quality, self.injected_mirror, self.oscillation)


def lock(study, condition):
    """Formula lock range at the nominal code, or None where the ring does not run there."""
    nominal = study.design.nominal_code
    oscillation = study.freeruns[condition].at(nominal)
    if not oscillation.usable:
        return None

    # I3 is the pair's differential amplitude, so half of it enters each node
    run, mirrored = study.limiters[condition], study.mirrored[condition]
    return Lock(condition, study.tanks[condition][nominal], oscillation.swing_mvpk,
                min(run.i.i3, run.q.i3) / 2, min(mirrored.i.i3, mirrored.q.i3) / 2)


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
# Tables
# -----------------------------------------------------------------------------

def yes(flag):
    return "yes" if flag else "no"


def tables(study):
    design = study.design
    nominal, top = design.nominal_code, top_code(design)
    found = {}

    # Spiral
    rows = []
    for condition in SIGNED_OFF:
        temperature = kitsim.condition(condition).temp
        figures = inductor.figures(design.spiral, temperature=temperature)
        rows.append((condition, f"{temperature:g}", f"{figures.inductance_ph:.0f}", f"{figures.resistance:.2f}",
                     f"{figures.q:.1f}", f"{figures.dc_resistance:.3f}"))
    found["spiral"] = table(("Condition", "T (°C)", "L (pH)", "R (Ω)", "Q", "R at DC (Ω)"), rows)

    # Node capacitance
    parts = {condition: budget(study, condition) for condition in CONDITIONS}
    names = list(parts["tt"])
    rows = [(name, *(f"{femto(parts[condition][name]):.2f}" for condition in CONDITIONS)) for name in names]
    rows.append(("Node without the bank", *(f"{femto(node_capacitance(study, condition)):.2f}"
                                            for condition in CONDITIONS)))
    rows.append((f"Node with code {nominal}", *(f"{femto(node_capacitance(study, condition) + parts[condition][names[-1]]):.2f}"
                                               for condition in CONDITIONS)))
    found["budget"] = table(("Part (fF)", *CONDITIONS), rows)
    losses = {condition: conductances(study, condition) for condition in CONDITIONS}
    rows = [(name, *(f"{losses[condition][name] * 1e6:.0f}" for condition in CONDITIONS)) for name in losses["tt"]]
    rows.append(("Sum", *(f"{sum(losses[condition].values()) * 1e6:.0f}" for condition in CONDITIONS)))
    rows.append((f"Loaded tank at code {nominal}", *(f"{study.tanks[condition][nominal].conductance * 1e6:.0f}"
                                                    for condition in CONDITIONS)))
    found["conductance"] = table(("Part (µS)", *CONDITIONS), rows)

    # Modelled tank
    rows = []
    for condition in CONDITIONS:
        for code in tank_codes(design):
            tank = study.tanks[condition][code]
            rows.append((condition, code, f"{tank.frequency / 1e9:.2f}", f"{femto(tank.capacitance):.1f}",
                         f"{tank.inductance * 1e12:.0f}", f"{tank.conductance * 1e6:.0f}", f"{tank.resistance:.0f}",
                         f"{tank.quality:.2f}"))
    found["tank"] = table(("Condition", "Code", "f_res (GHz)", "C (fF)", "L_eff (pH)", "G (µS)", "Rp (Ω)", "Q_T"),
                          rows)

    # Limiter
    rows = []
    for condition in CONDITIONS:
        run = study.limiters[condition]
        rows.append((condition, f"{run.i.i1 * 1e3:.3f}", f"{run.i.i3 * 1e3:.3f}", f"{run.q.i3 * 1e3:.3f}",
                     f"{run.i.h:.3f}", f"{run.q.h:.3f}", f"{run.imbalance_db:+.2f}", f"{run.phase_deg:.2f}",
                     f"{run.tail_quiescent_v:.3f}", f"{run.tail_min_v:.3f}"))
    found["limiter"] = table(("Condition", "I1 (mA)", "I3 I (mA)", "I3 Q (mA)", "h I", "h Q", "I3 Q/I (dB)",
                              "Phase (°)", "Tail q (V)", "Tail min (V)"), rows)
    rows = []
    for condition in CONDITIONS:
        run = study.mirrored[condition]
        rows.append((condition, f"{run.i.i1 * 1e3:.3f}", f"{run.i.i3 * 1e3:.3f}", f"{run.q.i3 * 1e3:.3f}",
                     f"{min(run.i.h, run.q.h):.3f}", f"{run.imbalance_db:+.2f}", f"{run.phase_deg:.2f}",
                     f"{run.tail_quiescent_v:.3f}"))
    found["mirrored"] = table(("Condition", "I1 (mA)", "I3 I (mA)", "I3 Q (mA)", "h least", "I3 Q/I (dB)",
                               "Phase (°)", "Tail q (V)"), rows)
    rows = []
    for condition in CONDITIONS:
        h = min(study.limiters[condition].i.h, study.limiters[condition].q.h)
        product = rejection_product(h)
        rows.append((condition, f"{h:.3f}", f"{product:.3f}", f"{20 * math.log10(product / LOCK_ROW):.1f}"))
    found["product"] = table(("Condition", "h least", "LR Rj", f"Rj at {LOCK_ROW * 100:g} % (dB)"), rows)

    # Lock range
    rows = []
    for condition in CONDITIONS:
        found_lock = lock(study, condition)
        if found_lock is None:
            rows.append((condition, *["not run"] * 8))
            continue
        tank = found_lock.tank
        rows.append((condition, f"{tank.quality:.2f}", f"{tank.resistance:.0f}", f"{found_lock.swing_mvpk:.0f}",
                     f"{found_lock.oscillation * 1e3:.3f}", f"{found_lock.injected * 1e3:.3f}",
                     f"{found_lock.ratio:.3f}", f"{found_lock.range * 100:.2f}",
                     f"{found_lock.range_mirror * 100:.2f}"))
    found["lock"] = table(("Condition", "Q_T", "Rp (Ω)", "Swing (mV)", "I_osc (mA)", "I_inj (mA)", "I_inj/I_osc",
                           "Range (%)", "Mirror tail (%)"), rows)

    # Band bank
    rows, checks = [], []
    for condition in SIGNED_OFF:
        unit, bank = study.switches[condition], study.banks[condition]
        inductance, node = bank_model(study, condition)
        steps = bank.steps(inductance, node)
        rows.append((condition, f"{unit.ron:.1f}", f"{femto(unit.coff):.2f}", f"{femto(unit.ron_coff):.0f}",
                     f"{femto(unit.capacitor):.2f}", f"{femto(bank.floor):.2f}", f"{femto(bank.capacitance(top)):.2f}",
                     f"{100 * statistics.mean(steps):.2f}", f"{100 * max(steps):.2f}", f"{bank.q(top):.1f}",
                     f"{study.tanks[condition][top].quality:.2f}"))
        checks.append((condition, f"{inductance * 1e12:.0f}", f"{femto(node):.1f}",
                       f"{bank.frequency_at(0, inductance, node) / 1e9:.2f}",
                       f"{study.tanks[condition][0].frequency / 1e9:.2f}",
                       f"{bank.frequency_at(top, inductance, node) / 1e9:.2f}",
                       f"{study.tanks[condition][top].frequency / 1e9:.2f}"))
    found["bank"] = table(("Condition", "Ron (Ω)", "Coff (fF)", "Ron Coff (fs)", "Cu (fF)", "Floor (fF)", "Top (fF)",
                           "Mean step (%)", "Largest (%)", "Bank Q top", "Q_T top"), rows)
    found["bank_check"] = table(("Condition", "L_eff (pH)", "Node (fF)", "Code 0 model", "Code 0 run",
                                 f"Code {top} model", f"Code {top} run"), checks)

    # Free-running ring
    rows = []
    for code in range(top + 1):
        cells = []
        for condition in CONDITIONS:
            oscillation = study.freeruns[condition].at(code)
            if not oscillation.started:
                cells.append("no start")
            else:
                cells.append(f"{oscillation.f0_ghz:.2f}" + ("" if oscillation.sense else " r"))
        rows.append((code, *cells))
    found["freerun"] = table(("Code", *CONDITIONS), rows)
    rows = []
    for condition in CONDITIONS:
        run = study.freeruns[condition]
        best = run.nearest()
        rows.append((condition, best.code, f"{best.f0_ghz:.2f}", f"{best.swing_mvpk:.0f}", f"{best.lead_deg:.1f}",
                     yes(best.code in (0, top)), yes(run.straddles())))
    found["freerun_summary"] = table(("Condition", "Code", "f0 (GHz)", "Swing (mV)", "Lead (°)", "End code",
                                      "Straddles"), rows)

    # Headroom
    rows = []
    for condition in CONDITIONS:
        found_saturation = study.saturations[condition]
        rows.append((condition, f"{found_saturation.nmos_gate:.3f}", f"{found_saturation.nmos:.3f}",
                     f"{found_saturation.pmos_gate:.3f}", f"{found_saturation.pmos:.3f}"))
    found["saturation"] = table(("Condition", "NMOS VGS (V)", "NMOS Vsat (V)", "PMOS VSG (V)", "PMOS Vsat (V)"), rows)
    grid = {condition: headrooms(study.points[condition], study.saturations[condition]) for condition in CONDITIONS}
    rows = []
    for index, row in enumerate(grid["tt"]):
        cells = []
        for condition in CONDITIONS:
            entry = grid[condition][index]
            cells.append(f"{entry.voltage:.3f} ({entry.margin:+.3f})" + (" *" if entry.short else ""))
        rows.append((row.node, *cells))
    found["headroom"] = table(("Node", *CONDITIONS), rows)
    rows = []
    for condition in CONDITIONS:
        least = tightest(grid[condition])
        rows.append((condition, least.node, f"{least.voltage:.3f}", f"{least.saturation:.3f}", f"{least.margin:+.3f}"))
    found["tightest"] = table(("Condition", "Node", "Voltage (V)", "Vsat (V)", "Margin (V)"), rows)

    # Current
    labels = {"cross": "Cross pairs", "coupling": "Coupling pairs", "limiter": "Limiters",
              "bias": "Bias outputs", "reference": "Bias reference"}
    currents = {condition: study.points[condition].branches() for condition in CONDITIONS}
    rows = [(labels[name], *(f"{currents[condition][name] * 1e3:.3f}" for condition in CONDITIONS)) for name in labels]
    rows.append(("Sum of branches", *(f"{sum(currents[condition].values()) * 1e3:.3f}" for condition in CONDITIONS)))
    rows.append(("Supply from VDD", *(f"{study.points[condition].supply * 1e3:.3f}" for condition in CONDITIONS)))
    rows.append((f"Margin to {CURRENT_LIMIT * 1e3:g} mA",
                 *(f"{(CURRENT_LIMIT - study.points[condition].supply) * 1e3:.3f}" for condition in CONDITIONS)))
    found["current"] = table(("Branch (mA)", *CONDITIONS), rows)

    # Mixer port
    rows = []
    for condition in CONDITIONS:
        port = study.ports[condition]
        rows.append((condition, f"{port.vbe:.3f}", f"{port.series_resistance:.1f}",
                     f"{femto(port.series_capacitance):.2f}", f"{port.parallel_resistance:.0f}",
                     f"{femto(port.parallel_capacitance):.2f}"))
    found["port"] = table(("Condition", "VBE (V)", "Rs (Ω)", "Cs (fF)", "Rp (Ω)", "Cp (fF)"), rows)

    # Offset budget
    rows = []
    for condition in OFFSET_CONDITIONS:
        quality = study.tanks[condition][nominal].quality
        allowed = offset_budget(study, condition)
        rows.append((condition, f"{quality:.2f}", f"{limiter.selectivity_db(quality):.2f}",
                     f"{allowed * 1e3:.1f}" if allowed is not None else f"over {max(OFFSETS) * 1e3:g}"))
    found["offset"] = table(("Condition", "Q_T", "Selectivity (dB)", "Budget (mV)"), rows)
    rows = []
    for condition in OFFSET_CONDITIONS:
        samples = study.samples[condition]
        points = offset_points(study, condition)
        quality = study.tanks[condition][nominal].quality
        worst_dc = max(max(abs(run.offset_i_v), abs(run.offset_q_v)) for run in samples)
        equivalent = max(max(limiter.equivalent_offset(points, run.i.second),
                             limiter.equivalent_offset(points, run.q.second)) for run in samples)
        worst = max(max(run.i.second, run.q.second) for run in samples)
        rows.append((condition, f"{statistics.stdev(run.offset_i_v for run in samples) * 1e3:.2f}",
                     f"{statistics.stdev(run.offset_q_v for run in samples) * 1e3:.2f}", f"{worst_dc * 1e3:.2f}",
                     f"{equivalent * 1e3:.2f}", f"{limiter.rejection_db(1, worst, quality):.1f}"))
    found["mismatch"] = table(("Condition", "Sigma I (mV)", "Sigma Q (mV)", "Worst DC (mV)", "Worst equiv. (mV)",
                               "Worst rejection (dB)"), rows)
    return found


# -----------------------------------------------------------------------------
# Statements of the datasheet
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


def listing(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def design_table(design=DESIGN):
    spiral, bias, bank = design.spiral, design.bias, design.bank
    rows = [("Tank spiral", f"{spiral.turns} turn, w {spiral.width:g} µm, s {spiral.spacing:g} µm, "
                            f"inner {spiral.inner:g} µm"),
            ("Cross pair", f"Nx {design.cross_emitters} per half, {design.cross_units} units, "
                           f"{design.cross_current * 1e3:g} mA"),
            ("Coupling pair", f"Nx {design.coupling_emitters} per half, {design.coupling_units} units, "
                              f"{design.coupling_current * 1e3:g} mA"),
            ("Limiter pair", f"{design.limiter_pair_units} x Nx {design.limiter_emitters} per half, "
                             f"{design.limiter_units} units, {design.limiter_current * 1e3:g} mA"),
            ("Limiter base bias", f"{design.bias_outputs} PMOS outputs of {bias.reference * 1e6:g} µA, "
                                  f"{bias.resistance:.0f} Ω, drop {bias.drop:.3f} V"),
            ("R1, R2", f"rppd {design.base_rppd}, {rppd_value(design.base_resistance):.0f} Ω"),
            ("De-Q resistor", f"rppd {design.dequeue_rppd}" if design.dequeue_rppd else "none"),
            ("Band bank", f"{bank.bits} bits, unit {bank.unit_capacitance * 1e15:.2f} fF "
                          f"(cmim {bank.capacitor_side:g} µm), switch {bank.switch}"),
            ("Nominal code", f"{design.nominal_code}"),
            ("Mixer load in the benches", f"{LOAD_OHM:g} Ω in series with {LOAD_FARAD * 1e15:g} fF"),
            ("Mirror unit", f"sg13_lv_nmos w {design.mirror.width:g} µm, l {design.mirror.length:g} µm, "
                            f"{design.mirror.fingers} fingers, {UNIT_CURRENT * 1e6:g} µA")]
    return table(("Item", "Value"), rows)


def facts(study):
    design = study.design
    nominal, top = design.nominal_code, top_code(design)
    found = {"nominal": nominal, "top": top, "bits": design.bank_bits, "carrier_ghz": f"{CARRIER / 1e9:g}",
             "conditions": listing(CONDITIONS), "signed_off": listing(SIGNED_OFF), "samples": SAMPLES,
             "offset_conditions": listing(OFFSET_CONDITIONS), "sweep": SWEEP,
             "sweep_start_ghz": f"{SWEEP[0] / 1e9:g}", "sweep_stop_ghz": f"{SWEEP[1] / 1e9:g}",
             "sweep_points": SWEEP[2], "lead_tolerance": f"{LEAD_TOLERANCE:g}", "sag_pct": f"{SAG * 100:g}", "span_mv": f"{SPAN * 1000:g}",
             "penalty_db": f"{phase_noise_penalty():.2f}", "harmonic": HARMONIC, "k": f"{LOCK_K:.4f}",
             "lock_row_pct": f"{LOCK_ROW * 100:g}", "limit_ma": f"{CURRENT_LIMIT * 1e3:g}",
             "tolerance_pct": f"{LOAD_TOLERANCE * 100:g}", "minutes": f"{study.seconds / 60:.1f}",
             "unit_ua": f"{UNIT_CURRENT * 1e6:g}", "pmos_reference_ua": f"{design.bias.reference * 1e6:g}",
             "offsets_mv": listing(f"{offset * 1e3:g}" for offset in sorted(set(OFFSETS))),
             "drawn_units": design.limiter_pair_units, "drawn_emitters": design.limiter_emitters,
             "limiter_nx": design.limiter_emitters * design.limiter_pair_units}

    # Tank against the budget
    series = inductor.elements(design.spiral, CARRIER).inductance
    total = node_capacitance(study, "tt") + study.banks["tt"].capacitance(nominal)
    found["series_ph"] = f"{series * 1e12:.0f}"
    found["budget_ghz"] = f"{1 / (2 * math.pi * math.sqrt(series * total)) / 1e9:.2f}"
    found["tank_ghz"] = f"{study.tanks['tt'][nominal].frequency / 1e9:.2f}"

    # Limiter on the mirror's units
    ratios = {condition: min(study.mirrored[condition].i.i3, study.mirrored[condition].q.i3) /
              min(study.limiters[condition].i.i3, study.limiters[condition].q.i3) for condition in CONDITIONS}
    imbalance = {condition: abs(study.mirrored[condition].imbalance_db) for condition in CONDITIONS}
    found["mirror_low"] = f"{min(ratios.values()):.2f}"
    found["mirror_low_at"] = least(ratios)
    found["mirror_high"] = f"{max(ratios.values()):.2f}"
    found["mirror_imbalance"] = f"{max(imbalance.values()):.1f}"
    found["mirror_imbalance_at"] = greatest(imbalance)

    # Lock range
    locks = {condition: lock(study, condition) for condition in CONDITIONS}
    ranges = {condition: found_lock.range for condition, found_lock in locks.items() if found_lock}
    found["lock_missing"] = listing(condition for condition, found_lock in locks.items() if not found_lock)
    found["lock_least"] = least(ranges) if ranges else ""
    found["lock_least_pct"] = f"{ranges[found['lock_least']] * 100:.2f}" if ranges else ""
    found["lock_under_row"] = listing(condition for condition, value in ranges.items() if value < LOCK_ROW)
    available = 2 / math.pi * (design.cross_current + design.coupling_current)
    found["available_ma"] = f"{available * 1e3:.3f}"
    found["over_available"] = listing(condition for condition, found_lock in locks.items()
                                      if found_lock and found_lock.oscillation > available)

    # Free-running ring
    ends, gaps, unstarted, reversed_codes = [], [], [], []
    for condition in CONDITIONS:
        run = study.freeruns[condition]
        if run.nearest().code in (0, top):
            ends.append(f"{condition} (code {run.nearest().code})")
        if not run.straddles():
            gaps.append(condition)
        unstarted += [f"code {item.code} at {condition}" for item in run.codes if not item.started]
        reversed_codes += [f"code {item.code} at {condition}" for item in run.codes if item.started and not item.sense]
    found.update(end_codes=listing(ends), gaps=listing(gaps), unstarted=listing(unstarted),
                 reversed_codes=listing(reversed_codes),
                 split=listing(condition for condition in CONDITIONS if study.freeruns[condition].split),
                 tt_code=study.freeruns["tt"].nearest().code)

    # Headroom and current
    short = {}
    for condition in CONDITIONS:
        for row in headrooms(study.points[condition], study.saturations[condition]):
            if row.short:
                short.setdefault(row.node, []).append(condition)
    groups = {}
    for node, where in short.items():
        groups.setdefault(tuple(where), []).append(node)
    found["short"] = [(listing(nodes), "is" if len(nodes) == 1 else "are",
                       "every condition" if len(where) == len(CONDITIONS) else listing(where))
                      for where, nodes in groups.items()]
    supplies = {condition: study.points[condition].supply for condition in CONDITIONS}
    found["supply_worst"] = greatest(supplies)
    found["supply_worst_ma"] = f"{supplies[found['supply_worst']] * 1e3:.2f}"
    found["supply_over"] = listing(condition for condition, value in supplies.items() if value > CURRENT_LIMIT)

    # Mixer load constants
    port = study.ports["tt"]
    found["load_ohm"] = f"{LOAD_OHM:g}"
    found["load_ff"] = f"{LOAD_FARAD * 1e15:g}"
    found["load_ohm_pct"] = f"{(LOAD_OHM / port.series_resistance - 1) * 100:+.1f}"
    found["load_ff_pct"] = f"{(LOAD_FARAD / port.series_capacitance - 1) * 100:+.1f}"
    found["load_ok"] = load_check(port)
    return found


def load_check(port):
    """True where the benches' series load is within the tolerance of the port's figures."""
    return (abs(LOAD_OHM / port.series_resistance - 1) <= LOAD_TOLERANCE and
            abs(LOAD_FARAD / port.series_capacitance - 1) <= LOAD_TOLERANCE)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

SECTIONS = (("spiral", "Spiral at 30 GHz"), ("budget", "Node capacitance at 30 GHz, one tank node"),
            ("conductance", "Node conductance at 30 GHz, one tank node"),
            ("tank", "Loaded tank without negative resistance"), ("limiter", "Limiter, ideal tails"),
            ("mirrored", "Limiter, tail mirror units"), ("product", "Lock range against 10 GHz rejection"),
            ("lock", "Lock range by formula at the nominal code"), ("bank", "Band bank"),
            ("bank_check", "Band bank step model against the tank run (GHz)"),
            ("freerun", "Free-running frequency (GHz) against band code"),
            ("freerun_summary", "Code nearest 30 GHz"), ("saturation", "Mirror saturation voltage"),
            ("headroom", "Tail nodes (V) and their margin over saturation"), ("tightest", "Tightest tail node"),
            ("current", "Supply current by branch"), ("port", "Mixer LO-port load at 30 GHz"),
            ("offset", "Limiter offset budget for 20 dB at 20 GHz"), ("mismatch", "Limiter mismatch"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaitrip.sizing",
                                     description="Tripler sizing figures from the kit's models")
    parser.add_argument("--folder", type=Path, default=Path("build/work/sizing"))
    parser.add_argument("--report", type=Path, help="write the datasheet here")
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice processes")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        # The datasheet names its commit, so fail before the runs rather than after
        commit = inductor.source_commit() if arguments.report else None
        study = run_study(arguments.folder, arguments.jobs)
        found = tables(study)
        statements = facts(study)
    except (SizingError, kitsim.KitError, limiter.LimiterError, RuntimeError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    for key, title in SECTIONS:
        print(f"{title}\n\n{found[key]}\n")
    print(f"Phase-noise penalty of the x{HARMONIC} multiplier: {statements['penalty_db']} dB")
    print(f"Mixer load constants within {statements['tolerance_pct']} % of tt: {yes(statements['load_ok'])}")
    print(f"Run time {study.seconds / 60:.1f} min with {arguments.jobs} ngspice processes")

    if arguments.report:
        command = (f"python3 -m gaitrip.sizing --folder {arguments.folder} --report {arguments.report} "
                   f"--jobs {arguments.jobs}")
        text = templates.render("sizing.rst.j2", commit=commit, command=command, jobs=arguments.jobs,
                                design=design_table(study.design), tables=found, **statements)
        arguments.report.parent.mkdir(parents=True, exist_ok=True)
        arguments.report.write_text(text)
    if not statements["load_ok"]:
        print(f"sizing: LOAD_OHM or LOAD_FARAD is more than {statements['tolerance_pct']} % from the mixer port "
              "at tt", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
