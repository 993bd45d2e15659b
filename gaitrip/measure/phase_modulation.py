# -----------------------------------------------------------------------------
# phase_modulation.py      PM transfer of a locked tripler
# -----------------------------------------------------------------------------
#
# Where the calibration found no band or the watch fails the lock test, only
# in_lock = 0 is printed, as the locked post does.

import cmath
import math
import sys

from . import lock, locked
from .locked import RecordError, read_record
from .quadrature import WaveformError, check_covers, phasor, post, read_table

ORDER           = locked.ORDER
LOCK_PERIODS    = locked.SLICE_PERIODS  # input periods in each slice of the lock test
PHASE_PERIODS   = 1                     # input periods in each slice of the phase track
LEAST_SLICES    = 8
DEPTH_TOLERANCE = 0.1                   # of the record's depth, for the input deviation measured
IDEAL_DB        = 20 * math.log10(ORDER)
COLUMNS         = ("vi", "vq", "vin")


def modulation(path):
    """The record's modulation frequency (Hz) and depth (rad)."""
    pairs = locked.read_pairs(path)
    rate, depth = (locked.number(pairs, key, path) for key in ("modulation", "depth"))
    if rate <= 0 or depth <= 0:
        raise RecordError(f"{path}: modulation = {rate:g} Hz and depth = {depth:g} rad must be positive")
    return rate, depth


def track(time, values, frequency, start, width, count):
    """Unwrapped phase of each slice against cos(2 pi frequency t) at absolute time."""
    phases = []
    for index in range(count):
        begin = start + index * width
        first, last = lock.bounds(time, begin, begin + width)
        found = phasor(time[first:last], values[first:last], frequency, begin, begin + width)
        if found == 0:
            raise WaveformError(f"no signal at {frequency:g} Hz in the slice from {begin:g} s")
        phases.append(cmath.phase(found))
    return lock.unwrap(phases)


def tone(phases, centres, frequency):
    """Peak amplitude of one tone in a phase track, fitted together with a constant and a ramp.

    Over whole periods a constant does not leak into the tone, but a ramp
    does. A drift that the lock test still passes (0.1 rad) would move a
    0.15 rad output deviation by up to 2 dB, so the ramp's slope is taken
    along the part of time that is neither constant nor the tone.
    """
    count = len(phases)
    omega = 2 * math.pi * frequency

    def coefficient(values):
        return 2 / count * sum(value * cmath.exp(-1j * omega * moment) for value, moment in zip(values, centres))

    middle = sum(centres) / count
    ramp = [moment - middle for moment in centres]
    leak = coefficient(ramp)
    residue = [value - (leak * cmath.exp(1j * omega * moment)).real for value, moment in zip(ramp, centres)]
    slope = (sum(phase * part for phase, part in zip(phases, residue))
             / sum(value * part for value, part in zip(ramp, residue)))
    mean = sum(phases) / count
    return abs(coefficient([phase - mean - slope * value for phase, value in zip(phases, ramp)]))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(record, rate, waves, depth=None):
    """{name: value} to print, or {"in_lock": 0} where the ring is not locked over the watch."""
    if record.band < 0:
        return {"in_lock": 0}
    start, stop, frequency = record.watch_start, record.watch_stop, record.frequency

    # Window
    check_covers(waves, start, stop)
    periods = round((stop - start) * rate)
    if periods < 1 or abs(stop - start - periods / rate) > 1 / frequency:
        raise WaveformError(f"the watch {start:g} to {stop:g} s is not a whole number of periods at {rate:g} Hz")
    width = PHASE_PERIODS / frequency
    count = math.floor((stop - start) / width * (1 + 1e-9))
    if count < LEAST_SLICES:
        raise WaveformError(f"the watch {start:g} to {stop:g} s holds {count} slices of {width:g} s, "
                            f"under {LEAST_SLICES}")

    # The coverage check allows half a step at each end, but the lock test
    # wants samples at or beyond both ends, so the watch is pulled in to the data
    start, stop = max(start, waves.time[0]), min(stop, waves.time[-1])
    first, last = lock.bounds(waves.time, start, stop)
    time = waves.time[first:last]
    signals = {name: waves.signals[name][first:last] for name in COLUMNS}

    # Lock
    tests = [lock.drift(time, signals[name], signals["vin"], frequency, ORDER, start, stop, LOCK_PERIODS,
                        lock.drift_limit(stop - start)) for name in ("vi", "vq")]
    if not all(test.locked for test in tests):
        return {"in_lock": 0}

    # Phase tracks
    centres = [start + (index + 0.5) * width for index in range(count)]
    deviation = tone(track(time, signals["vin"], frequency, start, width, count), centres, rate)
    if deviation == 0:
        raise WaveformError(f"the input carries no phase modulation at {rate:g} Hz")
    transfers = {}
    for name in ("vi", "vq"):
        found = tone(track(time, signals[name], ORDER * frequency, start, width, count), centres, rate)
        if found == 0:
            raise WaveformError(f"{name} carries no phase modulation at {rate:g} Hz")
        transfers[name] = 20 * math.log10(found / deviation)

    # Each slice averages the phase over its width, which scales both tracks
    # alike. Only the input deviation is scaled back to its amplitude
    spread = math.pi * rate * width
    deviation *= spread / math.sin(spread)
    if depth is not None and abs(deviation - depth) > DEPTH_TOLERANCE * depth:
        raise WaveformError(f"the input's phase deviates by {deviation:.4g} rad at {rate:g} Hz, not by the "
                            f"record's {depth:g} rad")
    worst = max(transfers.values(), key=lambda value: abs(value - IDEAL_DB))
    return {"in_lock": 1, "band": record.band, "transfer_db": worst, "transfer_i_db": transfers["vi"],
            "transfer_q_db": transfers["vq"], "deviation_in_rad": deviation}


def measure(record_path, waves_path):
    record = read_record(record_path)
    if record.band < 0:
        return figures(record, None, None)
    rate, depth = modulation(record_path)
    waves = read_table(waves_path)
    for name in COLUMNS:
        if name not in waves.signals:
            raise WaveformError(f"{waves_path} has no column {name}")
    return figures(record, rate, waves, depth)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    return post("pm", "gaitrip.measure.phase_modulation",
                "Print the PM transfer of a locked bench from its calibration record and the waveforms of whole modulation periods", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
