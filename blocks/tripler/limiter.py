# -----------------------------------------------------------------------------
# limiter.py               Limiter harmonics, base bias and offset budget
# -----------------------------------------------------------------------------

import argparse
import cmath
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gaitrip import inductor, kitsim, templates
from gaitrip.measure.quadrature import WaveformError, phasor, read_wrdata, window, wrap
from gaitrip.primitives.ppf_array import cmim_capacitance, positive, rppd_resistance


class LimiterError(RuntimeError):
    pass


# Drive and limiter
FREQUENCY       = 10e9          # Hz, input
DRIVE           = 0.4           # V-pk, differential at INP - INN
EMITTERS        = 4             # Nx of each half of a pair
TAIL            = 0.8e-3        # A per pair
REFERENCE       = 50e-6         # A, one mirror unit

# Transient: the coupling caps settle into the bias resistors first
COUPLING_TIME   = 603e-15 * 1.1e3
SETTLE          = 4e-9
PERIODS         = 20
STEP            = 0.5e-12

# Tank and output rows
CARRIER         = 3 * FREQUENCY
REJECTION_DB    = 20.0
TANK_SWING      = 0.25          # V-pk, single-ended at the collectors
VCE_LIMIT       = 1.4
QUALITIES       = (6, 8, 10)

WAVES = ("di", "dq", "ti", "tq")


# -----------------------------------------------------------------------------
# Base bias
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class FixedBias:
    """BIAS held at VDD less a fixed drop by an ideal source."""

    drop: float = 0.2

    @property
    def label(self):
        return f"VDD - {self.drop:g} V"

    def bench(self, folder):
        return [f"Vbias   bias  0     {{vdd - {self.drop:g}}}"], []


@dataclass(frozen=True)
class TrackingBias:
    """Diode-connected npn13G2 on an rppd drop, fed by a PMOS mirror of the reference."""

    units: int = 2
    emitters: int = 1
    resistor_width: float = 2.0
    resistor_length: float = 17.0
    pmos_width: float = 320.0
    pmos_length: float = 1.0
    pmos_fingers: int = 32
    capacitor_side: float = 40.0
    reference: float = REFERENCE
    name: str = "limiter_bias"

    def __post_init__(self):
        for name in ("resistor_width", "resistor_length", "pmos_width", "pmos_length", "capacitor_side",
                     "reference"):
            positive(name, getattr(self, name))
        for name in ("units", "emitters", "pmos_fingers"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ValueError(f"{name} must be a whole number of at least 1, not {value!r}")
        if not 1 <= self.emitters <= 10:
            raise ValueError(f"the diode's Nx must be 1 to 10, not {self.emitters}")

    @property
    def label(self):
        return "VBE + drop"

    @property
    def current(self):
        """A, through the diode."""
        return self.units * self.reference

    @property
    def resistance(self):
        """Ohm, typical."""
        return rppd_resistance(self.resistor_width, self.resistor_length)

    @property
    def drop(self):
        """V, typical, with every mirror unit in saturation."""
        return self.current * self.resistance

    @property
    def capacitance(self):
        """Farad."""
        return cmim_capacitance(self.capacitor_side, self.capacitor_side) * 1e-15

    def density(self):
        """A per emitter in the diode."""
        return self.current / self.emitters

    def schematic(self):
        return templates.render("limiter_bias.spice.j2", name=self.name, units=self.units, emitters=self.emitters,
                                current=f"{self.current * 1e6:g}",
                                resistance=f"{self.resistance:.0f}",
                                pmos=f"w={self.pmos_width:g}u l={self.pmos_length:g}u ng={self.pmos_fingers}",
                                resistor=f"w={self.resistor_width:g}u l={self.resistor_length:g}u",
                                capacitor=f"w={self.capacitor_side:g}u l={self.capacitor_side:g}u")

    def bench(self, folder):
        path = Path(folder) / f"{self.name}.spice"
        path.write_text(self.schematic())
        lines = ["* reference unit of the tail mirror, sinking from IREF",
                 f"Iref    vdd   nref  {self.reference:g}",
                 "XMNREF  nref  nref  vss vss sg13_lv_nmos w=40u l=2u ng=4",
                 "XMNOUT  iref  nref  vss vss sg13_lv_nmos w=40u l=2u ng=4",
                 "Vnet    vnet  0     {vdd}",
                 f"Xbias   vnet  iref  bias vss {self.name}",
                 "* Start the operating point near the bias, because some mismatch samples at slow",
                 "* fail it from zero.",
                 ".nodeset v(bias)={vdd - 0.15} v(iref)={vdd - 0.5} v(nref)=0.4"]
        return lines, [path]


def check_density(bias, emitters, tail):
    """The diode must run at the limiter's quiescent density, half the tail per half."""
    if isinstance(bias, TrackingBias):
        limiter = tail / 2 / emitters
        if abs(bias.density() / limiter - 1) > 0.01:
            raise LimiterError(f"the bias diode runs at {bias.density() * 1e6:.1f} uA per emitter and the limiter at "
                               f"{limiter * 1e6:.1f} uA per emitter; they must match")


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Harmonic:
    """Peak amplitudes (A) of one pair's differential collector current."""

    i1: float
    i2: float
    i3: float
    phase3_deg: float

    @property
    def h(self):
        return self.i3 / self.i1

    @property
    def second(self):
        """I2 / I3."""
        return self.i2 / self.i3


@dataclass(frozen=True)
class LimiterRun:
    condition: str
    seed: int
    vdd: float
    i: Harmonic
    q: Harmonic
    tail_min_v: float
    tail_quiescent_v: float
    bias_v: float
    collectors_a: float
    balance_a: float
    supply_a: float = math.nan
    drop_v: float = math.nan
    offset_i_v: float = math.nan
    offset_q_v: float = math.nan

    @property
    def imbalance_db(self):
        """20 log10 of Q's I3 over I's I3."""
        return 20 * math.log10(self.q.i3 / self.i.i3)

    @property
    def phase_deg(self):
        """Q pair's I3 against the I pair's I3."""
        return wrap(self.q.phase3_deg - self.i.phase3_deg)

    @property
    def vce_peak_v(self):
        return self.vdd + TANK_SWING - self.tail_min_v


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def tail_lines(tail, mirror, trap=None):
    """Ideal tail sources, or units of the tail mirror on a diode fed with the reference.

    With a trap the mirror's units drain into the trap, whose other end is the common emitter.
    """
    if not mirror:
        if trap is not None:
            raise LimiterError("a trap needs the mirror's units on the tail")
        return [f"Iti     ti    vss   {tail:g}", f"Itq     tq    vss   {tail:g}"]
    units = round(tail / REFERENCE)
    if units < 1 or abs(units * REFERENCE - tail) > 1e-3 * tail:
        raise LimiterError(f"a mirrored tail must be a whole number of {REFERENCE * 1e6:g} uA units, "
                           f"not {tail * 1e6:g} uA")
    unit = "vss vss sg13_lv_nmos w=40u l=2u ng=4"
    drain = "m" if trap is not None else "t"
    lines = [f"Itref   vdd   tref  {REFERENCE:g}", f"XMTREF  tref  tref  {unit}"]
    lines += [f"XMT{pair}_{index} {drain}{pair} tref {unit}" for pair in ("i", "q") for index in range(units)]
    if trap is not None:
        lines += [f"XTRAP{pair} m{pair} t{pair} vss {trap.name}" for pair in ("i", "q")]
    return lines


def pair_lines(emitters, units):
    """Both pairs, each half drawn as units instances of Nx = emitters."""
    lines = []
    for pair, first, second in (("i", "bi", "p180"), ("q", "bq", "p270")):
        for half, base in ((1, first), (2, second)):
            for unit in range(units):
                name = f"XQ{pair}{half}" + (f"_{unit}" if units > 1 else "")
                lines.append(f"{name:8s}{f'c{pair}{half}':6s}{base:6s}t{pair}  vss npn13G2 Nx={emitters}")
    return lines


def deck(emitters, tail, bias_lines, offset=0.0, delay=0.0, measure_offset=False, waves="limiter.txt",
         bias_figures=(), mirror=False, units=1, trap=None):
    stop = SETTLE + PERIODS / FREQUENCY
    lines = [f".param fin={FREQUENCY:g} drive={DRIVE:g}",
             "",
             "Vdd     vdd   0     {vdd}",
             "Vss     vss   0     0",
             f"Vinp    inp   0     sin(0 {{drive / 2}} {{fin}} {delay:g})",
             f"Vinn    inn   0     sin(0 {{-drive / 2}} {{fin}} {delay:g})",
             *bias_lines,
             "",
             "Xppf    inp inn p0 p90 p180 p270 bias vss ppf_array",
             "",
             "* offsets in series with the first base of each pair",
             f"Voffi   p0    bi    dc {offset:g}",
             "Voffq   p90   bq    dc 0",
             *pair_lines(emitters, units),
             *tail_lines(tail, mirror, trap),
             "Vci1    vdd   ci1   0",
             "Vci2    vdd   ci2   0",
             "Vcq1    vdd   cq1   0",
             "Vcq2    vdd   cq2   0",
             "",
             ".control",
             "op"]

    # Input offset by two Newton steps on each pair's base source. Every op
    # starts a new plot, so values are carried over in variables.
    if measure_offset:
        lines += ["let d = i(Vci1) - i(Vci2)", "set d0i = \"$&d\"",
                  "let d = i(Vcq1) - i(Vcq2)", "set d0q = \"$&d\"",
                  f"alter Voffi dc = {offset + 1e-3:g}",
                  "alter Voffq dc = 1e-3",
                  "op",
                  "let s = (i(Vci1) - i(Vci2) - ($d0i)) / 1e-3", "set si = \"$&s\"",
                  "let s = (i(Vcq1) - i(Vcq2) - ($d0q)) / 1e-3", "set sq = \"$&s\"",
                  f"let n = {offset:g} - ($d0i) / ($si)", "set ni = \"$&n\"",
                  "let n = -($d0q) / ($sq)", "set nq = \"$&n\"",
                  "alter Voffi dc = $ni",
                  "alter Voffq dc = $nq",
                  "op",
                  "let offset_i = -(($ni) - (i(Vci1) - i(Vci2)) / ($si))",
                  "let offset_q = -(($nq) - (i(Vcq1) - i(Vcq2)) / ($sq))",
                  "echo \"offset_i = $&offset_i\"",
                  "echo \"offset_q = $&offset_q\"",
                  f"alter Voffi dc = {offset:g}",
                  "alter Voffq dc = 0",
                  "op"]

    lines += ["let tail_i = v(ti)",
              "let tail_q = v(tq)",
              "let bias_quiescent = v(bias)",
              "let collectors = i(Vci1) + i(Vci2)",
              "let balance = i(Vci1) - i(Vci2)",
              "echo \"collectors = $&collectors\"",
              "echo \"balance = $&balance\"",
              "echo \"tail_i = $&tail_i\"",
              "echo \"tail_q = $&tail_q\"",
              "echo \"bias_quiescent = $&bias_quiescent\""]
    if "supply" in bias_figures:
        lines += ["let supply = -i(Vnet)", "echo \"supply = $&supply\""]
    if "drop" in bias_figures:
        lines += ["let drop = v(xbias.drop)", "echo \"drop = $&drop\""]

    lines += [f"tran {STEP:g} {stop:g} {SETTLE:g} {STEP:g}",
              "let di = i(Vci1) - i(Vci2)",
              "let dq = i(Vcq1) - i(Vcq2)",
              f"wrdata {waves} di dq ti tq",
              "echo \"done = 1\"",
              ".endc"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Waveform analysis
# -----------------------------------------------------------------------------

def analyse(path, start=SETTLE, stop=SETTLE + PERIODS / FREQUENCY):
    """Harmonics of both pairs over whole input periods, and the lowest tail voltage there."""
    try:
        waves = read_wrdata(path, WAVES)
        begin, end = window(waves, FREQUENCY, start, stop)
    except WaveformError as error:
        raise LimiterError(f"limiter waveform: {error}") from error

    pairs = []
    for name in ("di", "dq"):
        one, two, three = (phasor(waves.time, waves.signals[name], order * FREQUENCY, begin, end)
                           for order in (1, 2, 3))
        if abs(one) == 0 or abs(three) < 1e-6 * abs(one):
            raise LimiterError(f"{path}: {name} has no current at {FREQUENCY * 3 / 1e9:g} GHz")
        pairs.append(Harmonic(abs(one), abs(two), abs(three), math.degrees(cmath.phase(three))))

    tail = [value for name in ("ti", "tq")
            for moment, value in zip(waves.time, waves.signals[name]) if begin <= moment <= end]
    return pairs[0], pairs[1], min(tail)


# -----------------------------------------------------------------------------
# Kit runs
# -----------------------------------------------------------------------------

def harmonics(folder, ppf, condition="tt", emitters=EMITTERS, tail=TAIL, bias=None, offset=0.0, delay=0.0,
              seed=None, mirror=False, name="limiter", units=1, trap=None):
    """One transient of the filter driving both pairs on ideal tails, collectors held at VDD.

    Each half is units instances of Nx = emitters, as the pair is drawn.
    """
    bias = bias if bias is not None else TrackingBias()
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise LimiterError(f"units per half must be a whole number of at least 1, not {units!r}")
    check_density(bias, emitters * units, tail)
    if SETTLE < 5 * COUPLING_TIME:
        raise LimiterError(f"settling of {SETTLE:g} s is under five coupling time constants")
    ppf = Path(ppf)
    if not ppf.is_file():
        raise LimiterError(f"no filter netlist at {ppf}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = kitsim.condition(condition)
    run = f"{name}_{corner.name}" + (f"_seed{seed}" if seed is not None else "")
    waves = folder / f"{run}.txt"
    if waves.exists():
        waves.unlink()

    bias_lines, includes = bias.bench(folder)
    if trap is not None:
        model, cell = folder / "inductor2.spice", folder / f"{trap.name}.spice"
        model.write_text(inductor.subcircuit())
        cell.write_text(trap.schematic())
        includes = [*includes, model, cell]
    bias_figures = ("supply", "drop") if isinstance(bias, TrackingBias) else ()
    body = deck(emitters, tail, bias_lines, offset, delay, measure_offset=seed is not None, waves=waves.name,
                bias_figures=bias_figures, mirror=mirror, units=units, trap=trap)
    names = ["tail_i", "tail_q", "bias_quiescent", "collectors", "balance", "done", *bias_figures]
    if seed is not None:
        names += ["offset_i", "offset_q"]
        figures = kitsim.simulate(folder, name, body, names, corner, [ppf, *includes], seed=seed)
    else:
        figures = kitsim.simulate(folder, name, body, names, corner, [ppf, *includes])

    i, q, tail_min = analyse(waves)
    return LimiterRun(condition=corner.name, seed=seed, vdd=corner.vdd, i=i, q=q, tail_min_v=tail_min,
                      tail_quiescent_v=min(figures["tail_i"], figures["tail_q"]),
                      bias_v=figures["bias_quiescent"], collectors_a=figures["collectors"],
                      balance_a=figures["balance"],
                      supply_a=figures.get("supply", math.nan), drop_v=figures.get("drop", math.nan),
                      offset_i_v=figures.get("offset_i", math.nan), offset_q_v=figures.get("offset_q", math.nan))


def run_all(jobs, tasks):
    """Kit runs in parallel, one ngspice thread each, results in task order."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


# -----------------------------------------------------------------------------
# Tank selectivity and offset budget
# -----------------------------------------------------------------------------

def tank_gain(frequency, quality, resonance=CARRIER):
    """|Z| of a parallel RLC over its resistance."""
    positive("quality", quality)
    positive("frequency", frequency)
    detuning = frequency / resonance - resonance / frequency
    return 1 / math.sqrt(1 + (quality * detuning) ** 2)


def selectivity_db(quality, unwanted=2 * FREQUENCY, resonance=CARRIER):
    return 20 * math.log10(tank_gain(resonance, quality, resonance) / tank_gain(unwanted, quality, resonance))


def rejection_db(carrier, spur, quality, unwanted=2 * FREQUENCY):
    """Output rejection of a spur current against the carrier current through the tank."""
    if not carrier > 0:
        raise LimiterError(f"carrier current must be positive, not {carrier!r}")
    if not math.isfinite(spur) or spur < 0:
        raise LimiterError(f"spur current must be finite and not negative, not {spur!r}")
    if spur == 0:
        return math.inf
    return 20 * math.log10(carrier / spur) + selectivity_db(quality, unwanted)


def folded(points):
    """(offset, I2 / I3) points of a sweep folded onto offset magnitude, the larger ratio of the two signs kept."""
    worst = {}
    for offset, ratio in points:
        if not (math.isfinite(offset) and math.isfinite(ratio)) or ratio < 0:
            raise LimiterError(f"sweep point ({offset!r}, {ratio!r}) is not a finite offset and ratio")
        worst[abs(offset)] = max(ratio, worst.get(abs(offset), 0.0))
    magnitudes = sorted(worst)
    if len(magnitudes) < 2 or magnitudes[0] != 0:
        raise LimiterError("the offset sweep needs a point at zero and at least one offset")
    return [(magnitude, worst[magnitude]) for magnitude in magnitudes]


def crossing(curve, level):
    """Offset where a folded curve that starts under level first reaches it, linear between points."""
    for (low, low_ratio), (high, high_ratio) in zip(curve, curve[1:]):
        if high_ratio > level:
            return low + (high - low) * (level - low_ratio) / (high_ratio - low_ratio)
    return None


def offset_budget(points, quality, rejection=REJECTION_DB):
    """Largest base offset (V) that keeps 20 GHz the given rejection under the carrier at this Q_T."""
    allowed = 10 ** ((selectivity_db(quality) - rejection) / 20)
    curve = folded(points)
    if curve[0][1] > allowed:
        raise LimiterError(f"I2 / I3 is {curve[0][1]:.4f} at zero offset, over the {allowed:.4f} allowed at "
                           f"Q_T = {quality:g}")
    found = crossing(curve, allowed)
    if found is None:
        raise LimiterError(f"I2 / I3 stays under {allowed:.4f} up to {curve[-1][0] * 1e3:g} mV, the end of the "
                           f"sweep, so the budget at Q_T = {quality:g} is beyond it")
    return found


def equivalent_offset(points, ratio):
    """Base offset (V) that gives this I2 / I3 on the sweep.

    A mismatch sample's I2 is not all from its DC offset, so this is the
    figure to hold against the budget.
    """
    if not math.isfinite(ratio) or ratio < 0:
        raise LimiterError(f"I2 / I3 must be finite and not negative, not {ratio!r}")
    curve = folded(points)
    if ratio <= curve[0][1]:
        return 0.0
    found = crossing(curve, ratio)
    if found is None:
        raise LimiterError(f"I2 / I3 of {ratio:.4f} is beyond the sweep, which ends at {curve[-1][1]:.4f}")
    return found


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def harmonics_table(runs, title):
    print(f"\n{title}")
    print(f"{'condition':14s} {'I1 I mA':>7s} {'I1 Q mA':>7s} {'I3 I mA':>7s} {'I3 Q mA':>7s} {'h I':>6s} "
          f"{'h Q':>6s} {'I3 Q/I dB':>9s} {'phase':>7s} {'I2/I3 dB':>8s} {'BIAS V':>7s} {'tail q':>7s} "
          f"{'tail min':>8s} {'Vce pk':>7s} {'Ic mA':>6s} {'supply uA':>9s} {'drop V':>7s}")
    for run in runs:
        print(f"{run.condition:14s} {run.i.i1 * 1e3:7.3f} {run.q.i1 * 1e3:7.3f} {run.i.i3 * 1e3:7.3f} "
              f"{run.q.i3 * 1e3:7.3f} {run.i.h:6.3f} {run.q.h:6.3f} {run.imbalance_db:9.3f} {run.phase_deg:7.2f} "
              f"{db(max(run.i.second, run.q.second)):8.1f} {run.bias_v:7.4f} {run.tail_quiescent_v:7.4f} "
              f"{run.tail_min_v:8.4f} {run.vce_peak_v:6.3f}{'*' if run.vce_peak_v > VCE_LIMIT else ' '} "
              f"{run.collectors_a * 1e3:6.3f} {run.supply_a * 1e6:9.2f} {run.drop_v:7.4f}")


def sweep(arguments, condition, common):
    runs = run_all(arguments.jobs, [
        (lambda offset=offset: harmonics(arguments.folder / f"offset_{condition}_{offset * 1e3:g}mv",
                                         condition=condition, offset=offset, **common))
        for offset in arguments.offsets])
    points = [(offset, run.i.second) for offset, run in zip(arguments.offsets, runs)]
    print(f"\n{condition}: I pair against the offset on its first base")
    print(f"{'offset mV':>9s} {'I2 uA':>8s} {'I3 uA':>8s} {'I2/I3 dB':>9s}")
    for offset, run in zip(arguments.offsets, runs):
        print(f"{offset * 1e3:9.2f} {run.i.i2 * 1e6:8.3f} {run.i.i3 * 1e6:8.2f} {db(run.i.second):9.2f}")
    budgets = {quality: offset_budget(points, quality) for quality in QUALITIES}
    for quality, budget in budgets.items():
        print(f"Q_T {quality:>3d}: selectivity {selectivity_db(quality):6.2f} dB, budget {budget * 1e3:6.2f} mV")
    return points, budgets


def monte_carlo(arguments, condition, common, points, budgets):
    runs = run_all(arguments.jobs, [
        (lambda seed=seed: harmonics(arguments.folder / f"mismatch_{condition}_{seed}", condition=condition,
                                     seed=seed, **common))
        for seed in range(1, arguments.samples + 1)])
    print(f"\n{condition}: {arguments.samples} mismatch samples, DC offset and the offset equivalent to I2 / I3")
    print(f"{'seed':>4s} {'DC I mV':>8s} {'DC Q mV':>8s} {'I2/I3 I dB':>10s} {'I2/I3 Q dB':>10s} "
          f"{'equiv I mV':>10s} {'equiv Q mV':>10s}")
    equivalent = []
    for run in runs:
        pair = (equivalent_offset(points, run.i.second), equivalent_offset(points, run.q.second))
        equivalent.append(max(pair))
        print(f"{run.seed:4d} {run.offset_i_v * 1e3:8.3f} {run.offset_q_v * 1e3:8.3f} {db(run.i.second):10.2f} "
              f"{db(run.q.second):10.2f} {pair[0] * 1e3:10.3f} {pair[1] * 1e3:10.3f}")
    for label, values in (("I", [run.offset_i_v for run in runs]), ("Q", [run.offset_q_v for run in runs])):
        print(f"pair {label}: DC offset mean {statistics.mean(values) * 1e3:.3f} mV, sigma "
              f"{statistics.stdev(values) * 1e3:.3f} mV, worst {max(values, key=abs) * 1e3:.3f} mV")
    worst_dc = max(max(abs(run.offset_i_v), abs(run.offset_q_v)) for run in runs)
    worst_ratio = max(max(run.i.second, run.q.second) for run in runs)
    for quality in QUALITIES:
        print(f"Q_T {quality:>3d}: budget {budgets[quality] * 1e3:6.2f} mV; worst DC offset {worst_dc * 1e3:.2f} mV, "
              f"worst equivalent {max(equivalent) * 1e3:.2f} mV; worst sample rejects 20 GHz by "
              f"{rejection_db(1, worst_ratio, quality):.2f} dB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.tripler.limiter",
                                     description="Limiter harmonics, base bias and offset budget on the kit")
    parser.add_argument("study", choices=("harmonics", "offset", "mismatch"))
    parser.add_argument("--ppf", type=Path, required=True, help="ppf_array subcircuit file")
    parser.add_argument("--folder", type=Path, default=Path("build/work/limiter"))
    parser.add_argument("--emitters", type=int, default=EMITTERS)
    parser.add_argument("--tail", type=float, default=TAIL, help="A")
    parser.add_argument("--conditions", nargs="+", help="default: all seven, or tt and slow for mismatch")
    parser.add_argument("--offsets", nargs="+", type=float, help="V, on the I pair's first base",
                        default=[0, 5e-3, -10e-3, 10e-3, 15e-3, -20e-3, 20e-3, 25e-3, 30e-3, 35e-3, 40e-3, 50e-3])
    parser.add_argument("--mirror", action="store_true", help="tails from units of the tail mirror")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    conditions = arguments.conditions or (["tt", "slow"] if arguments.study == "mismatch"
                                          else list(kitsim.CONDITIONS))

    tracking = TrackingBias()
    common = {"ppf": arguments.ppf, "emitters": arguments.emitters, "tail": arguments.tail,
              "mirror": arguments.mirror}
    try:
        if arguments.study == "harmonics":
            print(f"bias network: {tracking.current * 1e6:g} uA, {tracking.resistance:.0f} ohm, "
                  f"drop {tracking.drop:.3f} V, {tracking.capacitance * 1e12:.3f} pF")
            results = {}
            for bias, tag in ((tracking, "tracking"), (FixedBias(0.2), "fixed")):
                results[tag] = run_all(arguments.jobs, [
                    (lambda condition=condition, bias=bias, tag=tag: harmonics(
                        arguments.folder / f"{tag}_{condition}", condition=condition, bias=bias, **common))
                    for condition in conditions])
                harmonics_table(results[tag], f"base bias {bias.label}")

            # Same measure as the 20 GHz row, for the input's own frequency
            print(f"\n10 GHz rejection of the weaker pair, dB, at Q_T {', '.join(map(str, QUALITIES))}")
            for run in results["tracking"]:
                weaker = min(run.i.h, run.q.h)
                print(f"{run.condition:14s} " + " ".join(f"{rejection_db(weaker, 1, quality, FREQUENCY):6.2f}"
                                                        for quality in QUALITIES))
        else:
            for condition in conditions:
                points, budgets = sweep(arguments, condition, common)
                if arguments.study == "mismatch":
                    monte_carlo(arguments, condition, common, points, budgets)
    except (LimiterError, kitsim.KitError, ValueError) as error:
        print(f"limiter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
