# -----------------------------------------------------------------------------
# locked.py                Figures of a calibrated, injection-locked output
# -----------------------------------------------------------------------------
#
# Where the calibration found no band or the watch fails the lock test, only
# in_lock = 0 is printed, so that no other row can pass on an unlocked ring.

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import lock, spectrum
from .quadrature import WaveformError, post, read_table

ORDER           = lock.ORDER
SLICE_PERIODS   = lock.SLICE_PERIODS
PAIR            = re.compile(r"(\w+) = (\S+)")
NOTES           = ("calibration from", "watched again", "no count of")


class RecordError(WaveformError):
    pass


@dataclass(frozen=True)
class Record:
    """What the calibration wrote: the band (-1 where none), its steps and the watch."""

    band: int
    steps: int
    frequency: float            # Hz, input
    watch_start: float = math.nan
    watch_stop: float = math.nan


def number(pairs, key, path):
    if key not in pairs:
        raise RecordError(f"{path} has no {key}")
    return lock.value(pairs[key], path, key)


def read_pairs(path):
    """Every name = value of a record, the calibration steps' own lines read over."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from error
    pairs = {}
    for line in lines:
        found = PAIR.findall(line)
        if line.strip() and not found and not line.startswith(NOTES):
            raise RecordError(f"{path}: a line holds no name = value: {line.strip()[:60]}")
        if not line.startswith(("step =", "drift =")):
            pairs.update(found)
    return pairs


def read_record(path):
    pairs = read_pairs(path)
    band, steps = number(pairs, "band", path), number(pairs, "steps", path)
    if band != int(band) or steps != int(steps) or band < -1 or steps < 1:
        raise RecordError(f"{path}: band {band:g} after {steps:g} steps")
    frequency = number(pairs, "fin", path)
    if band < 0:
        return Record(-1, int(steps), frequency)
    start, stop = number(pairs, "watch_start", path), number(pairs, "watch_stop", path)
    if not 0 < start < stop:
        raise RecordError(f"{path}: no watch from {start:g} to {stop:g} s")
    return Record(int(band), int(steps), frequency, start, stop)


def figures(record, waves):
    """{name: value} to print, or {"in_lock": 0} where the ring is not locked over the watch."""
    if record.band < 0:
        return {"in_lock": 0}
    start, stop, frequency = record.watch_start, record.watch_stop, record.frequency

    # The record's times carry six digits, so a stop within half a step past the last sample is that sample
    if 0 < stop - waves.time[-1] <= (waves.time[-1] - waves.time[-2]) / 2:
        stop = waves.time[-1]
    tests = [lock.drift(waves.time, waves.signals[name], waves.signals["vin"], frequency, ORDER, start, stop,
                        SLICE_PERIODS, lock.drift_limit(stop - start)) for name in ("vi", "vq")]
    if not all(test.locked for test in tests):
        return {"in_lock": 0}
    i, q = (spectrum.spectrum(waves, name, frequency, start, stop) for name in ("vi", "vq"))
    error = spectrum.quadrature_error_deg(i, q)
    vce, _ = spectrum.greatest(waves, sorted(name for name in waves.signals if name.startswith("vce_")), start, stop)
    return {"band": record.band, "in_lock": 1,
            "swing_mvpk": 1e3 * min(spectrum.peak(waves, name, start, stop) for name in ("vi", "vq")),
            "iq_error_deg": abs(error), "iq_error_signed_deg": error,
            "reject_10g_db": min(i.rejection_db(1), q.rejection_db(1)),
            "reject_20g_db": min(i.rejection_db(2), q.rejection_db(2)),
            "core_ma": 1e3 * spectrum.mean(waves, "supply", start, stop), "vce_peak_v": vce,
            "drift_rad": max(test.drift for test in tests), "steps": record.steps}


def measure(record_path, waves_path):
    record = read_record(record_path)
    if record.band < 0:
        return figures(record, None)
    waves = read_table(waves_path)
    for name in ("vi", "vq", "vin", "supply"):
        if name not in waves.signals:
            raise WaveformError(f"{waves_path} has no column {name}")
    return figures(record, waves)


def main(argv=None):
    return post("locked", "gaitrip.measure.locked",
                "Print the figures of a locked bench from its calibration record and the waveforms of its watch", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
