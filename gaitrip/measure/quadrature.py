# -----------------------------------------------------------------------------
# quadrature.py            I/Q phase and balance from waveforms
# -----------------------------------------------------------------------------

import argparse
import cmath
import math
import sys
from dataclasses import dataclass
from pathlib import Path


class WaveformError(Exception):
    pass


@dataclass
class Waveforms:
    """Sampled signals on one time axis, in s and V."""

    time: list
    signals: dict


@dataclass
class Quadrature:
    i_mvpk: float
    q_mvpk: float
    phase_deg: float
    i_phase_deg: float

    @property
    def phase_error_deg(self):
        return abs(wrap(self.phase_deg - 90.0))

    @property
    def balance_db(self):
        return 20 * math.log10(self.q_mvpk / self.i_mvpk)

    @property
    def imbalance_db(self):
        return abs(self.balance_db)


def wrap(degrees):
    """An angle folded into (-180, 180]."""
    folded = math.fmod(degrees, 360.0)
    if folded <= -180.0:
        folded += 360.0
    elif folded > 180.0:
        folded -= 360.0
    return folded


# -----------------------------------------------------------------------------
# Reading wrdata files
# -----------------------------------------------------------------------------

def numbers(path, number, line, width, names=""):
    """One row of a waveform file, every value finite."""
    try:
        values = [float(word) for word in line.split()]
    except ValueError as error:
        raise WaveformError(f"{path}:{number}: not a row of numbers") from error
    if len(values) != width:
        raise WaveformError(f"{path}:{number}: {len(values)} columns, expected {width}{names}")
    if not all(math.isfinite(value) for value in values):
        raise WaveformError(f"{path}:{number}: a value is not finite")
    return values


def rising_time(path, rows):
    """The first column, which must hold two samples or more and rise."""
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two samples")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not rise from sample to sample")
    return time


def read_wrdata(path, names):
    """ngspice's wrdata writes a time column before every vector's column."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        values = numbers(path, number, line, 2 * len(names), f" for {' '.join(names)}")
        if any(values[2 * index] != values[0] for index in range(len(names))):
            raise WaveformError(f"{path}:{number}: the time columns differ")
        rows.append(values)
    time = rising_time(path, rows)
    signals = {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)}
    return Waveforms(time, signals)


def read_table(path):
    """ngspice's wrdata with wr_vecnames and wr_singlescale: a line of names, the first the scale, then rows."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from error
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path}:1: not a line of distinct names that starts with time")
    rows = [numbers(path, number, line, len(names)) for number, line in enumerate(lines[1:], start=2)]
    time = rising_time(path, rows)
    return Waveforms(time, {name: [row[index] for row in rows] for index, name in enumerate(names) if index})


# -----------------------------------------------------------------------------
# Fourier coefficient over whole periods
# -----------------------------------------------------------------------------

def check_covers(waveforms, start, stop):
    """The data must reach each end of the window to within half its longest step."""
    step = max(later - earlier for earlier, later in zip(waveforms.time, waveforms.time[1:]))
    if waveforms.time[0] > start + step / 2 or waveforms.time[-1] < stop - step / 2:
        raise WaveformError(f"the waveform runs from {waveforms.time[0]:g} to {waveforms.time[-1]:g} s, "
                            f"short of the window {start:g} to {stop:g} s")


def window(waveforms, frequency, start, stop):
    """The last whole number of periods inside start to stop, which the data must cover."""
    if frequency <= 0 or stop <= start:
        raise WaveformError(f"no window at {frequency:g} Hz from {start:g} to {stop:g} s")
    check_covers(waveforms, start, stop)
    periods = math.floor((stop - start) * frequency * (1 + 1e-9))
    if periods < 1:
        raise WaveformError(f"the window {start:g} to {stop:g} s holds no whole period at {frequency:g} Hz")
    return stop - periods / frequency, stop


def interpolate(time, values, at):
    low, high = 0, len(time) - 1
    at = min(max(at, time[0]), time[-1])
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    weight = (at - time[low]) / span if span else 0.0
    return values[low] + weight * (values[high] - values[low])


def phasor(time, values, frequency, start, stop):
    """Peak amplitude and phase (cosine reference) at one frequency, trapezoidal over start to stop."""
    points = [(start, interpolate(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, interpolate(time, values, stop)))
    omega = 2 * math.pi * frequency
    total = 0j
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += 0.5 * (t1 - t0) * (v0 * cmath.exp(-1j * omega * t0) + v1 * cmath.exp(-1j * omega * t1))
    return 2 * total / (stop - start)


def post(label, module, description, measure, argv=None):
    """Command line of a bench's post script: a record and a waveform file in, "name = value" lines out.

    A measurement that raises WaveformError prints nothing and exits 1.
    """
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)
    parser.add_argument("record", type=Path)
    parser.add_argument("waves", type=Path)
    arguments = parser.parse_args(argv)
    try:
        found = measure(arguments.record, arguments.waves)
    except WaveformError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def measure(waveforms, frequency, start, stop, i_name="vi", q_name="vq", reference="vin"):
    for name in (i_name, q_name, reference):
        if name not in waveforms.signals:
            raise WaveformError(f"no waveform {name}")
    begin, end = window(waveforms, frequency, start, stop)
    i, q, source = (phasor(waveforms.time, waveforms.signals[name], frequency, begin, end)
                    for name in (i_name, q_name, reference))
    if abs(source) == 0 or min(abs(i), abs(q)) < 1e-6 * abs(source):
        raise WaveformError(f"a waveform has no component at {frequency:g} Hz")
    return Quadrature(i_mvpk=1000 * abs(i), q_mvpk=1000 * abs(q),
                      phase_deg=wrap(math.degrees(cmath.phase(q) - cmath.phase(i))),
                      i_phase_deg=wrap(math.degrees(cmath.phase(i) - cmath.phase(source))))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gaitrip.measure.quadrature",
                                     description="Print I/Q phase error and balance from a wrdata file of vi, vq and vin")
    parser.add_argument("data", type=Path)
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    arguments = parser.parse_args(argv)

    try:
        waveforms = read_wrdata(arguments.data, ["vi", "vq", "vin"])
        result = measure(waveforms, arguments.frequency, arguments.start, arguments.stop)
    except WaveformError as error:
        print(f"quadrature: {error}", file=sys.stderr)
        return 1

    print(f"phase_error_deg = {result.phase_error_deg:.6g}")
    print(f"imbalance_db = {result.imbalance_db:.6g}")
    print(f"phase_deg = {result.phase_deg:.6g}")
    print(f"balance_db = {result.balance_db:.6g}")
    print(f"i_mvpk = {result.i_mvpk:.6g}")
    print(f"q_mvpk = {result.q_mvpk:.6g}")
    print(f"i_phase_deg = {result.i_phase_deg:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
