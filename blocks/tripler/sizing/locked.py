# -----------------------------------------------------------------------------
# locked.py                Injected ring at each band code and at stepped inputs
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from gaitrip import kitsim
from gaitrip.measure import lock, spectrum
from gaitrip.measure.quadrature import WaveformError, read_wrdata

from .. import render
from ..benches import OUTPUTS, devices
from ..design import DESIGN, LOAD_FARAD, LOAD_OHM, UNIT_CURRENT
from . import SizingError

FREQUENCY       = 10e9          # Hz, input
DRIVE           = 0.4           # V-pk, differential at INP - INN
SETTLE          = 4e-9
WATCH           = 4e-9
STEP            = 0.5e-12
MARGIN          = 20e-12        # written before the watch, so that interpolation covers its start
SLICE_PERIODS   = 2             # input periods in each slice of the lock test
RESOLUTION      = 0.001         # of the carrier, edge search
REACH           = 0.08          # of the carrier, from the centre to the far bracket of an edge

def emitter_nodes():
    return sorted({emitter for _, _, emitter in devices()})


def column(node):
    return node.replace("xdut.", "x_")


def probes():
    """Nets written out besides the differential outputs: the tank nodes, every emitter and the limiter drains."""
    return [*OUTPUTS, *emitter_nodes(), "xdut.limiter1", "xdut.limiter2"]


def deck(code, frequency, waves, design=DESIGN, drive=DRIVE, reference=UNIT_CURRENT):
    design.bank.check_code(code)
    nodes = probes()
    body = render("lockscan.sp.j2", frequency=f"{frequency:.9g}", drive=f"{drive:g}", reference_a=f"{reference:g}",
                  bits=design.bank_bits, high=[bit for bit in range(design.bank_bits) if code >> bit & 1], cell="tripler", outputs=list(OUTPUTS), load_r=LOAD_OHM,
                  load_c=LOAD_FARAD, kick_a="200u", kick_at="150p", step=f"{STEP:g}", start=f"{SETTLE - MARGIN:g}",
                  stop=f"{SETTLE + WATCH:g}", waves=waves, saved=["inp", "inn", "vdd#branch", *nodes],
                  nodes=[f"v({node})" for node in nodes])
    return body


def columns():
    return ["vi", "vq", "vin", "supply", *(column(node) for node in probes())]


@dataclass(frozen=True)
class Injected:
    condition: str
    code: int
    frequency: float            # Hz, input
    locked: bool
    drift: float                # rad, the larger of I and Q
    slope: float                # rad per slice, of the output that drifts more
    swing_mvpk: float
    reject_10g_db: float
    reject_20g_db: float
    iq_error_deg: float
    supply_ma: float
    vce_peak_v: float
    vce_device: str
    drain_min_v: float
    share: float = math.nan     # least share of the swing at 30 GHz over the slices of I and Q


def vce_peaks(waves, begin, end):
    """Largest collector-emitter voltage of every HBT over the samples begin to end."""
    found = {}
    for label, collector, emitter in devices():
        collector_wave = waves.signals[collector]
        emitter_wave = waves.signals[column(emitter)]
        found[label] = max(collector_wave[index] - emitter_wave[index] for index in range(begin, end))
    return found


def measure(path, condition, code, frequency, start=SETTLE, stop=SETTLE + WATCH):
    try:
        waves = read_wrdata(path, columns())
        found = [lock.drift(waves.time, waves.signals[name], waves.signals["vin"], frequency, 3, start, stop,
                            SLICE_PERIODS) for name in ("vi", "vq")]
        i, q = (spectrum.spectrum(waves, name, frequency, start, stop) for name in ("vi", "vq"))
        swing = min(spectrum.peak(waves, name, start, stop) for name in ("vi", "vq"))
    except WaveformError as error:
        raise SizingError(f"lockscan at {condition}, code {code}: {error}") from error
    worst = max(found, key=lambda item: item.drift)
    inside = [index for index, moment in enumerate(waves.time) if start <= moment <= stop]
    begin, end = inside[0], inside[-1] + 1
    peaks = vce_peaks(waves, begin, end)
    device = max(peaks, key=peaks.get)
    supply = sum(waves.signals["supply"][begin:end]) / (end - begin)
    drains = min(min(waves.signals[column(node)][begin:end]) for node in ("xdut.limiter1", "xdut.limiter2"))
    return Injected(kitsim.condition(condition).name, code, frequency, all(item.locked for item in found),
                    worst.drift, worst.slope, swing * 1e3, min(i.rejection_db(1), q.rejection_db(1)),
                    min(i.rejection_db(2), q.rejection_db(2)), spectrum.quadrature_error_deg(i, q), supply * 1e3,
                    peaks[device], device, drains, min(item.share for item in found))


def run(folder, condition, code, frequency, includes, design=DESIGN, reference=UNIT_CURRENT):
    folder = Path(folder)
    name = kitsim.condition(condition).name
    waves = folder / f"lockscan_{name}.txt"
    if waves.exists():
        waves.unlink()
    kitsim.simulate(folder, "lockscan", deck(code, frequency, waves.name, design, reference=reference), ["done"],
                    condition, includes, timeout_s=3600)
    return measure(waves, condition, code, frequency)


# -----------------------------------------------------------------------------
# Run of locked codes at one condition
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Scan:
    condition: str
    results: tuple             # Injected, one per code in code order

    def codes(self):
        return [item.code for item in self.results]

    def runs(self):
        """Every run of consecutive locked codes, as (first, last)."""
        found, first, previous = [], None, None
        for item in self.results:
            if first is not None and (not item.locked or item.code != previous + 1):
                found.append((first, previous))
                first = None
            if item.locked and first is None:
                first = item.code
            previous = item.code
        if first is not None:
            found.append((first, previous))
        return found

    def run(self):
        """The longest run of locked codes, the lower one on a tie."""
        runs = self.runs()
        if not runs:
            raise SizingError(f"lockscan at {self.condition}: no code locks")
        return max(runs, key=lambda run: (run[1] - run[0], -run[0]))

    def middle(self):
        """Middle code of the run, the upper of the two middle codes where the run has an even length."""
        first, last = self.run()
        return (first + last + 1) // 2

    def at(self, code):
        for item in self.results:
            if item.code == code:
                return item
        raise SizingError(f"lockscan at {self.condition}: code {code} was not run")

    def reaches_end(self):
        first, last = self.run()
        return first == self.results[0].code or last == self.results[-1].code

    def near(self):
        """Results of the run and of the code on each side of it."""
        first, last = self.run()
        return [item for item in self.results if first - 1 <= item.code <= last + 1]

    def vce_peak(self):
        """The result of greatest peak Vce near the run, the lower code on a tie."""
        return max(self.near(), key=lambda item: (item.vce_peak_v, -item.code))


# -----------------------------------------------------------------------------
# Lock edges at one code by bisection of the input frequency
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    condition: str
    code: int
    side: int                   # -1 low, +1 high
    locked: float               # Hz at the output, last locked step
    unlocked: float             # Hz at the output, first unlocked step

    @property
    def edge(self):
        return self.locked


def edge(folder, condition, code, side, includes, design=DESIGN, reach=REACH, resolution=RESOLUTION):
    """The lock edge on one side of the carrier, bracketed to the resolution from the locked side."""
    if side not in (-1, 1):
        raise SizingError(f"an edge lies on side -1 or +1, not {side!r}")
    folder = Path(folder)
    inside, outside = 1.0, 1.0 + side * reach
    if run(folder / "far", condition, code, FREQUENCY * outside, includes, design).locked:
        raise SizingError(f"lockscan at {condition}, code {code}: still locked {reach:.0%} from the carrier")
    step = 0
    while abs(outside - inside) > resolution:
        middle = (inside + outside) / 2
        if run(folder / f"step{step}", condition, code, FREQUENCY * middle, includes, design).locked:
            inside = middle
        else:
            outside = middle
        step += 1
    carrier = 3 * FREQUENCY
    return Edge(kitsim.condition(condition).name, code, side, carrier * inside, carrier * outside)


def lock_range(low, high):
    """Full range over its centre, from the two edges."""
    if not (low.side == -1 and high.side == 1 and low.code == high.code):
        raise SizingError("a lock range needs the low and the high edge of one code")
    if not low.locked < high.locked:
        raise SizingError(f"the low edge {low.locked / 1e9:.3f} GHz is not under the high edge "
                          f"{high.locked / 1e9:.3f} GHz")
    return 2 * (high.locked - low.locked) / (high.locked + low.locked)
