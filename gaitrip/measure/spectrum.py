# -----------------------------------------------------------------------------
# spectrum.py              Harmonic content and swing of a locked output
# -----------------------------------------------------------------------------

import cmath
import math
from dataclasses import dataclass

from .quadrature import WaveformError, check_covers, phasor, window, wrap

FLOOR           = 1e-6          # of the largest harmonic, under which a harmonic counts as absent


@dataclass(frozen=True)
class Spectrum:
    """Peak amplitudes (V) of one differential output at the input frequency and its next two harmonics."""

    first: float
    second: float
    third: float
    phase_deg: float            # of the third harmonic

    def rejection_db(self, harmonic):
        """Third harmonic over the first (1) or the second (2) harmonic."""
        spur = {1: self.first, 2: self.second}[harmonic]
        return math.inf if spur == 0 else 20 * math.log10(self.third / spur)


def spectrum(waveforms, name, frequency, start, stop):
    """DFT of one signal at exactly 1, 2 and 3 times the input frequency over whole input periods."""
    if name not in waveforms.signals:
        raise WaveformError(f"no waveform {name}")
    begin, end = window(waveforms, frequency, start, stop)
    values = waveforms.signals[name]
    parts = [phasor(waveforms.time, values, order * frequency, begin, end) for order in (1, 2, 3)]
    if abs(parts[2]) <= FLOOR * max(abs(part) for part in parts):
        raise WaveformError(f"{name} has nothing at {3 * frequency:g} Hz")
    return Spectrum(abs(parts[0]), abs(parts[1]), abs(parts[2]), math.degrees(cmath.phase(parts[2])))


def quadrature_error_deg(i, q):
    """Deviation of Q's third-harmonic phase on I's from a lead of 90 degrees, signed."""
    return wrap(q.phase_deg - i.phase_deg - 90.0)


def peak(waveforms, name, start, stop):
    """Half of the peak-to-peak value over the window."""
    if name not in waveforms.signals:
        raise WaveformError(f"no waveform {name}")
    values = [value for moment, value in zip(waveforms.time, waveforms.signals[name]) if start <= moment <= stop]
    if len(values) < 2:
        raise WaveformError(f"{name} has fewer than two samples from {start:g} to {stop:g} s")
    return (max(values) - min(values)) / 2


def covered(waveforms, start, stop):
    """The indices of the samples from start to stop, which the data must cover."""
    if stop <= start:
        raise WaveformError(f"no window from {start:g} to {stop:g} s")
    check_covers(waveforms, start, stop)
    inside = [index for index, moment in enumerate(waveforms.time) if start <= moment <= stop]
    if len(inside) < 2:
        raise WaveformError(f"fewer than two samples from {start:g} to {stop:g} s")
    return inside


def greatest(waveforms, names, start, stop):
    """(value, name) of the largest sample of any of the signals over the window."""
    if not names:
        raise WaveformError("no signal to take the greatest of")
    inside = covered(waveforms, start, stop)
    found = []
    for name in names:
        if name not in waveforms.signals:
            raise WaveformError(f"no waveform {name}")
        found.append((max(waveforms.signals[name][index] for index in inside), name))
    return max(found)


def mean(waveforms, name, start, stop):
    """Time average over the window, trapezoidal, so that an uneven step weighs nothing."""
    if name not in waveforms.signals:
        raise WaveformError(f"no waveform {name}")
    inside = covered(waveforms, start, stop)
    time, values = waveforms.time, waveforms.signals[name]
    area = sum(0.5 * (time[b] - time[a]) * (values[a] + values[b]) for a, b in zip(inside, inside[1:]))
    return area / (time[inside[-1]] - time[inside[0]])
