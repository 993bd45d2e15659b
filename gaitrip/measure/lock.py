# -----------------------------------------------------------------------------
# lock.py                  Lock test and lock-bench edges of a locked output
# -----------------------------------------------------------------------------

import bisect
import cmath
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .quadrature import WaveformError, Waveforms, phasor, post, read_table

DRIFT_LIMIT     = 0.1           # rad over a watch of DRIFT_WATCH or longer
DRIFT_WATCH     = 9e-9          # s, the lock bench's watch
RESOLUTION      = 0.0005        # of the carrier, between the last locked and the first unlocked step of an edge
ORDER           = 3             # output over input frequency
SLICE_PERIODS   = 2             # input periods in each slice of the lock test
SHARE_LIMIT     = 0.7           # least amplitude at order times the input over half the peak-to-peak, per slice
FLOOR           = 1e-6          # of the slice's peak-to-peak, under which the output counts as absent


@dataclass(frozen=True)
class Drift:
    """Phase of each slice, and the share of each slice's swing that lies at order times the input.

    A slice of whole input periods has a null at every multiple of the input
    frequency, so a ring running one input frequency off the carrier leaves
    the phase steady. The share catches it.
    """

    phases: tuple               # rad, output against order times the input, unwrapped, one per slice
    shares: tuple = ()
    limit: float = DRIFT_LIMIT
    share_limit: float = SHARE_LIMIT

    @property
    def drift(self):
        return max(self.phases) - min(self.phases)

    @property
    def share(self):
        return min(self.shares) if self.shares else 0.0

    @property
    def locked(self):
        return self.drift < self.limit and self.share >= self.share_limit

    @property
    def slope(self):
        """rad per slice from the first slice to the last; its sign says which side of the window the ring runs."""
        return (self.phases[-1] - self.phases[0]) / (len(self.phases) - 1)


def unwrap(phases):
    found = [phases[0]]
    for phase in phases[1:]:
        step = phase - found[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        found.append(found[-1] + step)
    return found


def swing(time, values, start, stop):
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    return max(inside) - min(inside) if inside else 0.0


def drift_limit(watch):
    """Drift limit of a watch of the given length (s): 0.1 rad per 9 ns, and never more than 0.1 rad."""
    if not watch > 0:
        raise WaveformError(f"no drift limit for a watch of {watch:g} s")
    return DRIFT_LIMIT * min(1.0, watch / DRIFT_WATCH)


def drift(time, output, source, frequency, order, start, stop, periods=2, limit=DRIFT_LIMIT):
    """Phase of the output at order times the input frequency against order times the input phase.

    The watch from start to stop is cut into slices of whole input periods, and
    both phasors are taken over each slice. A slice holds at least one period.
    """
    if frequency <= 0 or order < 1 or periods < 1:
        raise WaveformError(f"no lock test at {frequency:g} Hz, order {order}, slices of {periods} periods")
    if time[0] > start or time[-1] < stop:
        raise WaveformError(f"the waveform runs from {time[0]:g} to {time[-1]:g} s, short of the watch "
                            f"{start:g} to {stop:g} s")
    width = periods / frequency
    count = math.floor((stop - start) / width * (1 + 1e-9))
    if count < 3:
        raise WaveformError(f"the watch {start:g} to {stop:g} s holds {count} slices of {width:g} s, under 3")
    phases, shares = [], []
    for index in range(count):
        begin = start + index * width
        out = phasor(time, output, order * frequency, begin, begin + width)
        into = phasor(time, source, frequency, begin, begin + width)
        span = swing(time, output, begin, begin + width)
        if abs(out) <= FLOOR * span or abs(into) == 0:
            raise WaveformError(f"no signal at {order * frequency:g} Hz in the slice from {begin:g} s")
        phases.append(cmath.phase(out) - order * cmath.phase(into))
        shares.append(abs(out) / (span / 2))
    return Drift(tuple(unwrap(phases)), tuple(shares), limit)


# -----------------------------------------------------------------------------
# Edges of the lock bench
# -----------------------------------------------------------------------------

NUMBER          = r"([-+0-9.eE]+)"
FULL            = re.compile(rf"^full = {NUMBER} side = (-?[01]) start = {NUMBER} stop = {NUMBER} locked = {NUMBER}"
                             rf"(?: psi = {NUMBER})?$")
PREDICT         = re.compile(rf"^fit edges low = {NUMBER} high = {NUMBER}$")
PAIRS           = re.compile(r"(\w+) = (\S+)")
NOTES           = ("calibration from", "watched again", "no count of", "no unlocked test")


@dataclass(frozen=True)
class Test:
    """One full test of the search: the input frequency, its side of the carrier and its watch."""

    frequency: float            # Hz, input
    side: int                   # -1 low, +1 high, 0 the carrier
    start: float
    stop: float
    locked_in_deck: bool


@dataclass(frozen=True)
class Search:
    band: int
    carrier: float              # Hz, input
    tests: tuple
    simulated: float = math.nan
    predicted: dict = field(default_factory=dict)     # side: offset of the fit's edge from the carrier, Hz
    step: float = math.nan                            # s, the transient's longest step


def value(text, path, name):
    try:
        found = float(text)
    except ValueError:
        raise WaveformError(f"{path}: {name} = {text} is not a number") from None
    if not math.isfinite(found):
        raise WaveformError(f"{path}: {name} is not finite")
    return found


def read_search(path):
    """The band, the carrier and every full test that the lock bench's record holds."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from error
    pairs, tests, predicted = {}, [], {}
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line or line.startswith(NOTES):
            continue
        if line.startswith("full ="):
            found = FULL.match(line)
            if not found:
                raise WaveformError(f"{path}:{number}: a full test line that does not parse")
            frequency, side, start, stop, locked, _ = found.groups()
            tests.append(Test(value(frequency, path, "full"), int(side), value(start, path, "start"),
                              value(stop, path, "stop"), value(locked, path, "locked") == 1))
            continue
        if line.startswith("fit edges"):
            found = PREDICT.match(line)
            if not found:
                raise WaveformError(f"{path}:{number}: a fit line that does not parse")
            predicted = {-1: value(found[1], path, "low"), 1: value(found[2], path, "high")}
            continue
        found = PAIRS.findall(line)
        if not found:
            raise WaveformError(f"{path}:{number}: a line holds no name = value: {line[:60]}")
        # Only the lines of the search itself carry the figures read below
        if not line.startswith(("step =", "drift =", "sweep =", "edge side =", "fit ", "start side =")):
            pairs.update(found)
    for key in ("band", "fin"):
        if key not in pairs:
            raise WaveformError(f"{path} has no {key}")
    band, carrier = value(pairs["band"], path, "band"), value(pairs["fin"], path, "fin")
    if band != int(band) or band < -1 or carrier <= 0:
        raise WaveformError(f"{path}: band {band:g} at {carrier:g} Hz")
    if band >= 0 and not any(test.side == 0 for test in tests):
        raise WaveformError(f"{path}: band {band:g} but no full test at the carrier")
    if any(not 0 < test.start < test.stop for test in tests):
        raise WaveformError(f"{path}: a full test has no watch")
    simulated = value(pairs["simulated"], path, "simulated") if "simulated" in pairs else math.nan
    if "max_step" not in pairs:
        raise WaveformError(f"{path} has no max_step, so its edges cannot be corrected")
    step = value(pairs["max_step"], path, "max_step")
    if not 0 < step < 1 / (2 * ORDER * carrier):
        raise WaveformError(f"{path}: max_step = {step:g} s does not resolve {ORDER * carrier:g} Hz")
    return Search(int(band), carrier, tuple(tests), simulated, predicted, step)


def bounds(time, start, stop):
    """Slice indices of the samples from start to stop and one more beyond each end."""
    return max(bisect.bisect_right(time, start) - 1, 0), min(bisect.bisect_left(time, stop) + 1, len(time))


def cut(waves, start, stop):
    """The samples of one watch, for a fast lock test."""
    first, last = bounds(waves.time, start, stop)
    return Waveforms(waves.time[first:last], {name: values[first:last] for name, values in waves.signals.items()})


def judge(test, waves):
    """Locked where I and Q both pass the drift test over the test's watch."""
    # The record's times carry six digits, so a stop within half a step past the last sample is that sample
    stop = test.stop
    if 0 < stop - waves.time[-1] <= (waves.time[-1] - waves.time[-2]) / 2:
        stop = waves.time[-1]
    part = cut(waves, test.start, stop)
    return all(drift(part.time, part.signals[name], part.signals["vin"], test.frequency, ORDER, test.start, stop,
                     SLICE_PERIODS).locked for name in ("vi", "vq"))


def edge(search, verdicts, side, resolution=RESOLUTION):
    """Input frequency of the last locked full test on one side, with an unlocked one within the resolution."""
    offsets = sorted((abs(test.frequency - search.carrier), locked) for test, locked in verdicts
                     if test.side in (0, side))
    unlocked = [offset for offset, locked in offsets if not locked]
    if not unlocked:
        raise WaveformError(f"no full test on side {side:+d} is unlocked, so the edge is not bracketed")
    outside = unlocked[0]
    beyond = [offset for offset, locked in offsets if locked and offset > outside]
    if beyond:
        raise WaveformError(f"side {side:+d} locks {beyond[0]:g} Hz from the carrier, past an unlocked test at "
                            f"{outside:g} Hz")
    inside = max((offset for offset, locked in offsets if locked and offset < outside), default=None)
    if inside is None:
        raise WaveformError(f"no full test locks on side {side:+d}")
    if outside - inside > resolution * search.carrier * (1 + 1e-6):
        raise WaveformError(f"the edge on side {side:+d} lies between {inside:g} and {outside:g} Hz from the "
                            f"carrier, wider than the resolution")
    return search.carrier + side * inside


def trapezoidal(frequency, step):
    """A resonance that the trapezoidal rule with this longest step reads at frequency, where it lies (Hz)."""
    if not 0 < frequency * step < 0.5:
        raise WaveformError(f"no trapezoidal correction of {frequency:g} Hz at a step of {step:g} s")
    return math.tan(math.pi * frequency * step) / (math.pi * step)


def figures(search, waves, resolution=RESOLUTION):
    """{name: value} to print. Where no band or no lock at the carrier is found the range is 0 and no edge is given.

    A full test counts as locked only where both the deck's test (the phase at
    every input period) and the slice test here pass. Near an edge the ring
    can still ring at a few hundred MHz after its settle, which the two tests
    weigh differently, and the stricter verdict keeps the edge on the locked side.
    """
    if search.band < 0:
        return {"band": -1, "range_pct": 0.0}
    slices = [judge(test, waves) for test in search.tests]
    verdicts = [(test, locked and test.locked_in_deck) for test, locked in zip(search.tests, slices)]
    carrier = [locked for test, locked in verdicts if test.side == 0]
    found = {"band": search.band, "tests": len(search.tests)}
    if math.isfinite(search.simulated):
        found["simulated_ns"] = search.simulated * 1e9
    if not all(carrier):
        return {**found, "range_pct": 0.0}
    # The trapezoidal rule runs the ring slow, so the window that the transient finds lies low by that much
    read_low, read_high = (ORDER * edge(search, verdicts, side, resolution) for side in (-1, 1))
    low, high = trapezoidal(read_low, search.step), trapezoidal(read_high, search.step)
    disagree = sum(locked != test.locked_in_deck for test, locked in zip(search.tests, slices))
    found.update({"range_pct": 200 * (high - low) / (high + low), "f_low_ghz": low / 1e9, "f_high_ghz": high / 1e9,
                  "f_low_read_ghz": read_low / 1e9, "f_high_read_ghz": read_high / 1e9, "deck_disagrees": disagree})
    for side, name in ((-1, "predicted_low_ghz"), (1, "predicted_high_ghz")):
        if side in search.predicted:
            found[name] = ORDER * (search.carrier + side * search.predicted[side]) / 1e9
    return found


def measure(search_path, waves_path, resolution=RESOLUTION):
    search = read_search(search_path)
    if search.band < 0:
        return figures(search, None, resolution)
    waves = read_table(waves_path)
    for name in ("vi", "vq", "vin"):
        if name not in waves.signals:
            raise WaveformError(f"{waves_path} has no column {name}")
    return figures(search, waves, resolution)


def main(argv=None):
    return post("lock", "gaitrip.measure.lock",
                "Print the lock window of a lock bench from its search record and the waveforms of its full tests", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
