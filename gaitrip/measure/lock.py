# -----------------------------------------------------------------------------
# lock.py                  Phase-drift lock test of an injection-locked output
# -----------------------------------------------------------------------------

import cmath
import math
from dataclasses import dataclass

from .quadrature import WaveformError, phasor

DRIFT_LIMIT     = 0.1           # rad over the watch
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
