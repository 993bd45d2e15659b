# -----------------------------------------------------------------------------
# test_lock_measure.py     Lock drift and harmonic content on synthetic waveforms
# -----------------------------------------------------------------------------

import math

import pytest

from gaitrip.measure import lock, spectrum
from gaitrip.measure.quadrature import WaveformError, Waveforms

FREQUENCY       = 10e9
STEP            = 0.5e-12
WIDTH           = 2 / FREQUENCY     # slice of two input periods
START, STOP     = 0.1e-9, 2.1e-9    # ten slices
SLICES          = 10


def samples(stop=2.2e-9, step=STEP):
    return [index * step for index in range(round(stop / step) + 1)]


def tone(time, amplitude, frequency, phase=0.0):
    return [amplitude * math.cos(2 * math.pi * frequency * moment + phase) for moment in time]


def add(*waves):
    return [sum(values) for values in zip(*waves)]


def drift_of(output, source, time, start=START, stop=STOP):
    return lock.drift(time, output, source, FREQUENCY, 3, start, stop, periods=2)


# -----------------------------------------------------------------------------
# Drift
# -----------------------------------------------------------------------------

def test_locked_output_holds_its_phase_against_three_times_the_input():
    # Input at 0.7 rad and output at 3 x 0.7 + 0.4 rad: each slice must read 0.4 rad, not 2.5 or 1.8
    time = samples()
    found = drift_of(tone(time, 0.3, 3 * FREQUENCY, 3 * 0.7 + 0.4), tone(time, 0.4, FREQUENCY, 0.7), time)

    assert len(found.phases) == SLICES
    assert found.phases == pytest.approx([0.4] * SLICES, abs=1e-4)
    assert found.drift < 1e-4 and found.slope == pytest.approx(0.0, abs=1e-5)
    assert found.locked


@pytest.mark.parametrize("offset", [20e6, -20e6])
def test_frequency_offset_slopes_by_its_phase_per_slice(offset):
    time = samples()
    found = drift_of(tone(time, 0.3, 3 * FREQUENCY + offset), tone(time, 0.4, FREQUENCY), time)
    slope = 2 * math.pi * offset * WIDTH

    assert found.slope == pytest.approx(slope, rel=1e-2)
    assert found.drift == pytest.approx(abs(slope) * (SLICES - 1), rel=1e-2)
    assert not found.locked


@pytest.mark.parametrize("target, locked", [(0.097, True), (0.103, False)])
def test_drift_just_under_and_over_the_limit(target, locked):
    offset = target / (2 * math.pi * WIDTH * (SLICES - 1))
    time = samples()
    found = drift_of(tone(time, 0.3, 3 * FREQUENCY + offset), tone(time, 0.4, FREQUENCY), time)

    assert found.drift == pytest.approx(target, abs=1e-3)
    assert found.locked is locked


@pytest.mark.parametrize("phases, locked", [((0.0, 0.05, 0.0999), True), ((0.0, -0.05, 0.0501), False),
                                            ((0.2, 0.3001, 0.25), False)])
def test_drift_limit_on_slice_phases(phases, locked):
    found = lock.Drift(phases, (1.0,) * len(phases))

    assert found.drift == pytest.approx(max(phases) - min(phases))
    assert found.locked is locked
    assert found.slope == pytest.approx((phases[-1] - phases[0]) / 2)


def test_unwrap_across_pi():
    assert lock.unwrap([3.0, -3.0, 3.0]) == pytest.approx([3.0, 2 * math.pi - 3.0, 3.0])

    rising = [2.0 * index for index in range(8)]
    wrapped = [math.atan2(math.sin(value), math.cos(value)) for value in rising]
    assert lock.unwrap(wrapped) == pytest.approx(rising)


# -----------------------------------------------------------------------------
# Drift refusals
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop", [(-0.1e-9, 2.0e-9), (0.1e-9, 2.3e-9)])
def test_watch_outside_the_waveform_fails(start, stop):
    time = samples()
    with pytest.raises(WaveformError, match="short of the watch"):
        drift_of(tone(time, 0.3, 3 * FREQUENCY), tone(time, 0.4, FREQUENCY), time, start, stop)


def test_three_slices_are_the_least():
    time = samples()
    output, source = tone(time, 0.3, 3 * FREQUENCY), tone(time, 0.4, FREQUENCY)

    assert len(drift_of(output, source, time, START, START + 3 * WIDTH).phases) == 3
    with pytest.raises(WaveformError, match="under 3"):
        drift_of(output, source, time, START, START + 2.9 * WIDTH)


def test_silent_output_fails():
    time = samples()
    with pytest.raises(WaveformError, match="no signal"):
        drift_of([0.0] * len(time), tone(time, 0.4, FREQUENCY), time)


@pytest.mark.parametrize("frequency, order, periods", [(0.0, 3, 2), (FREQUENCY, 0, 2), (FREQUENCY, 3, 0)])
def test_nonsense_lock_test_fails(frequency, order, periods):
    time = samples()
    with pytest.raises(WaveformError, match="no lock test"):
        lock.drift(time, time, time, frequency, order, START, STOP, periods)


# -----------------------------------------------------------------------------
# Harmonics
# -----------------------------------------------------------------------------

def test_harmonics_of_a_sum_of_cosines():
    time = samples()
    wave = add(tone(time, 0.02, FREQUENCY, 1.0), tone(time, 0.01, 2 * FREQUENCY, 0.3),
               tone(time, 0.2, 3 * FREQUENCY, math.radians(40.0)))
    found = spectrum.spectrum(Waveforms(time, {"vi": wave}), "vi", FREQUENCY, START, STOP)

    assert (found.first, found.second, found.third) == pytest.approx((0.02, 0.01, 0.2), rel=1e-4)
    assert found.phase_deg == pytest.approx(40.0, abs=0.01)
    assert found.rejection_db(1) == pytest.approx(20.0, abs=0.01)
    assert found.rejection_db(2) == pytest.approx(20 * math.log10(20), abs=0.01)


def test_rejection_without_a_spur_is_infinite():
    assert spectrum.Spectrum(0.0, 0.01, 0.2, 0.0).rejection_db(1) == math.inf
    assert spectrum.Spectrum(0.1, 0.0, 0.2, 0.0).rejection_db(2) == math.inf


def test_spectrum_needs_the_signal():
    time = samples()
    waves = Waveforms(time, {"vi": [0.0] * len(time)})
    with pytest.raises(WaveformError, match="no waveform vq"):
        spectrum.spectrum(waves, "vq", FREQUENCY, START, STOP)
    with pytest.raises(WaveformError, match="nothing at"):
        spectrum.spectrum(waves, "vi", FREQUENCY, START, STOP)


def test_fundamental_alone_has_no_third_harmonic():
    # The DFT leaves about 1e-17 V at 30 GHz, which must count as nothing rather than as a phase
    time = samples()
    waves = Waveforms(time, {"vi": tone(time, 0.2, FREQUENCY)})
    with pytest.raises(WaveformError, match="nothing at"):
        spectrum.spectrum(waves, "vi", FREQUENCY, START, STOP)


@pytest.mark.parametrize("lead_deg, error_deg", [(90.0, 0.0), (95.0, 5.0), (85.0, -5.0)])
def test_quadrature_error_sign(lead_deg, error_deg):
    time = samples()
    waves = Waveforms(time, {"vi": tone(time, 0.2, 3 * FREQUENCY, 0.5),
                             "vq": tone(time, 0.2, 3 * FREQUENCY, 0.5 + math.radians(lead_deg))})
    i, q = (spectrum.spectrum(waves, name, FREQUENCY, START, STOP) for name in ("vi", "vq"))

    assert spectrum.quadrature_error_deg(i, q) == pytest.approx(error_deg, abs=0.01)


def test_quadrature_error_wraps():
    i, q = spectrum.Spectrum(0, 0, 0.2, 170.0), spectrum.Spectrum(0, 0, 0.2, -95.0)
    assert spectrum.quadrature_error_deg(i, q) == pytest.approx(5.0)


# -----------------------------------------------------------------------------
# Swing
# -----------------------------------------------------------------------------

def test_peak_of_a_sine_with_an_offset():
    time = samples()
    wave = [0.1 + value for value in tone(time, 0.3, FREQUENCY, -math.pi / 2)]
    wave[0] = 5.0
    waves = Waveforms(time, {"vi": wave})

    assert spectrum.peak(waves, "vi", START, STOP) == pytest.approx(0.3, rel=1e-6)


def test_peak_needs_the_signal_and_two_samples():
    time = samples()
    waves = Waveforms(time, {"vi": tone(time, 0.3, FREQUENCY)})
    with pytest.raises(WaveformError, match="no waveform vq"):
        spectrum.peak(waves, "vq", START, STOP)
    with pytest.raises(WaveformError, match="fewer than two"):
        spectrum.peak(waves, "vi", START + STEP / 4, START + STEP / 2)


@pytest.mark.parametrize("shares, locked", [((0.9, 0.701, 0.8), True), ((0.9, 0.699, 0.8), False), ((), False)])
def test_share_limit_on_slices(shares, locked):
    assert lock.Drift((0.0, 0.01, 0.02), shares).locked is locked


def test_ring_one_input_frequency_off_is_not_locked():
    # A 25 GHz ring with a weak 30 GHz line reads a steady phase, because the
    # slice's transform has a null 10 GHz away; the share must fail it
    time = samples()
    output = [a + b for a, b in zip(tone(time, 0.187, 25e9), tone(time, 0.058, 3 * FREQUENCY, 0.3))]
    found = drift_of(output, tone(time, 0.4, FREQUENCY), time)

    assert found.drift < lock.DRIFT_LIMIT
    assert found.share < lock.SHARE_LIMIT
    assert not found.locked
