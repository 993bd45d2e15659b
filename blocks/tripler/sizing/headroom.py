# -----------------------------------------------------------------------------
# headroom.py              Mirror saturation and the tripler's operating point
# -----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from gaitrip import kitsim
from gaitrip.measure.quadrature import WaveformError, read_wrdata

from ..design import DESIGN, UNIT_CURRENT
from . import SizingError

SAG             = 0.02          # fall under the saturation line that marks a mirror's saturation voltage
SPAN            = 0.2           # V above V_GS over which the saturation line is drawn


# -----------------------------------------------------------------------------
# Saturation voltage of the mirror units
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
    mirror = design.mirror
    nmos = f"sg13_lv_nmos w={mirror.width:g}u l={mirror.length:g}u ng={mirror.fingers}"
    vdd = kitsim.condition(condition).vdd
    lines = ["Vdd vdd 0 {vdd}",
             f"Inref 0 gn {UNIT_CURRENT:g}", f"XMNREF gn gn 0 0 {nmos}",
             "Vn dn 0 0", f"XMNOUT dn gn 0 0 {nmos}",
             ".control",
             f"dc Vn 0 {vdd:g} 1m", "let current = -i(vn)", "let gate = v(gn)", f"wrdata {waves} current gate",
             'echo "done = 1"', ".endc"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Saturation:
    nmos: float                 # V, drain-source
    nmos_gate: float


def run_saturation(folder, condition, design=DESIGN):
    folder = Path(folder)
    name = kitsim.condition(condition).name
    waves = folder / f"nmos_{name}.txt"
    if waves.exists():
        waves.unlink()
    kitsim.simulate(folder, "saturation", saturation_deck(design, condition, waves.name), ["done"], condition)
    try:
        nmos = read_wrdata(waves, ["current", "gate"])
    except WaveformError as error:
        raise SizingError(f"saturation sweep at {name}: {error}") from error
    gate = nmos.signals["gate"][0]
    return Saturation(saturation_voltage(nmos.time, nmos.signals["current"], gate), gate)


# -----------------------------------------------------------------------------
# Operating point of the tripler
# -----------------------------------------------------------------------------

TAILS = ("CROSS1", "CROSS2", "COUPLING1", "COUPLING2", "LIMITER1", "LIMITER2")
EMITTERS = ("LE1", "LE2")


def operating_deck(design=DESIGN, code=None):
    code = design.nominal_code if code is None else code
    design.bank.check_code(code)
    bits = range(design.bank_bits)
    pins = " ".join(f"b{bit}" for bit in reversed(bits))
    lines = ["Vdd vdd 0 {vdd}", f"Ibias 0 ibias {UNIT_CURRENT:g}", "Vinp inp 0 0", "Vinn inn 0 0"]
    lines += [f"Vb{bit} b{bit} 0 {{vdd}}" if code >> bit & 1 else f"Vb{bit} b{bit} 0 0" for bit in bits]
    lines += [f"Xdut vdd 0 inp inn ibias {pins} loip loin loqp loqn tripler", ".control", "op"]
    probes = {"supply": "-i(vdd)", "vdd_level": "v(vdd)"}
    for port in TAILS:
        probes[f"v_{port.lower()}"] = f"v(xdut.{port.lower()})"
        probes[f"i_{port.lower()}"] = f"@n.xdut.xmirror.xm{port.lower()}.nsg13_lv_nmos[ids]"
    for node in EMITTERS:
        probes[f"v_{node.lower()}"] = f"v(xdut.{node.lower()})"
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

    def trap_drop(self, stage):
        """V across a limiter's trap, common emitter over mirror drain."""
        return self.figures[f"v_le{stage}"] - self.figures[f"v_limiter{stage}"]

    @property
    def supply(self):
        return self.figures["supply"]

    def branches(self):
        """Supply current by branch (A). The limiters' base currents reach VDD through the filter."""
        bases = sum(value for name, value in self.figures.items() if name.startswith("base_"))
        return {"cross": self.mirror_current("CROSS1") + self.mirror_current("CROSS2"),
                "coupling": self.mirror_current("COUPLING1") + self.mirror_current("COUPLING2"),
                "limiter": self.mirror_current("LIMITER1") + self.mirror_current("LIMITER2") - bases,
                "bases": bases}


def run_operating_point(folder, condition, includes, design=DESIGN):
    deck, names = operating_deck(design)
    figures = kitsim.simulate(folder, "operating", deck, names, condition, includes)
    vdd = kitsim.condition(condition).vdd
    if abs(figures["vdd_level"] - vdd) > 1e-6:
        raise SizingError(f"operating point at {condition}: VDD is {figures['vdd_level']:.4f} V, not {vdd:g} V")
    return OperatingPoint(kitsim.condition(condition).name, vdd, figures)


# -----------------------------------------------------------------------------
# Headroom of the tail nodes
# -----------------------------------------------------------------------------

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
    return [Headroom(port, point.tail(port), saturation.nmos) for port in TAILS]


def tightest(rows):
    """The row of least margin, the first on a tie."""
    if not rows:
        raise SizingError("no headroom rows")
    return min(rows, key=lambda row: row.margin)
