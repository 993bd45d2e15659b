# -----------------------------------------------------------------------------
# test_locked_post.py      The locked bench's post on synthetic watches
# -----------------------------------------------------------------------------

import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

from gaitrip.measure import lock, locked, spectrum
from gaitrip.measure.quadrature import read_table

ROOT            = Path(__file__).resolve().parent.parent
CASES           = ROOT / "tests" / "cases" / "locked"
FREQUENCY       = 10e9
START, STOP     = 2.9e-8, 3.04e-8
CARRIER_PERIOD  = 1 / (3 * FREQUENCY)

# Amplitudes (V-pk) written by make_cases.py: the 30 GHz line, then 10 and 20 GHz
LOCKED_I        = (0.25, 0.020, 0.008)
LOCKED_Q        = (0.24, 0.015, 0.010)
LARGE           = (0.30, 0.030, 0.006)
SMALL           = (0.20, 0.010, 0.008)
Q_LEAD_DEG      = 86.4


def db(ratio):
    return 20 * math.log10(ratio)


def post(post_run, case, record="calibration.txt"):
    return post_run(locked.main, CASES / record, CASES / case)


def waves(name):
    return read_table(CASES / name)


def drift(table, name):
    return lock.drift(table.time, table.signals[name], table.signals["vin"], FREQUENCY, 3, START, STOP, 2)


# -----------------------------------------------------------------------------
# Stored cases
# -----------------------------------------------------------------------------

def test_stored_cases_are_what_the_generator_writes(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), "--folder", str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    stored = sorted(path.name for path in CASES.iterdir() if path.suffix == ".txt")

    assert written == stored
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
        assert (CASES / name).stat().st_size < 60_000, name


# -----------------------------------------------------------------------------
# Locked output
# -----------------------------------------------------------------------------

def test_locked_figures_equal_their_analytic_values(post_run):
    # Each output's line and its 10 GHz term peak together at the frame's zero
    # and dip together half an input period on, where the 20 GHz term is back
    # at its peak: half the peak-to-peak is the line plus its 10 GHz term
    expected = {"band": 6, "in_lock": 1, "swing_mvpk": 1e3 * (LOCKED_Q[0] + LOCKED_Q[1]),
                "iq_error_deg": 90 - Q_LEAD_DEG, "iq_error_signed_deg": Q_LEAD_DEG - 90,
                "reject_10g_db": db(LOCKED_I[0] / LOCKED_I[1]), "reject_20g_db": db(LOCKED_Q[0] / LOCKED_Q[2]),
                "core_ma": 9.6, "vce_peak_v": 0.80 + 0.45 + 0.07, "steps": 8}
    code, figures, printed = post(post_run, "locked.txt")

    assert code == 0 and printed.err == ""
    assert set(figures) == {*expected, "drift_rad"}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-4), name
    assert figures["drift_rad"] < 1e-4


def test_figures_come_from_the_watch_alone():
    # The file opens on a start-up kick of 0.2 V on vi, 3 mA on the supply and
    # 0.6 V on the cross pair, gone by the watch: over the whole file each figure is off
    table = waves("locked.txt")
    first, last = table.time[0], table.time[-1]

    assert spectrum.peak(table, "vi", first, last) == pytest.approx(LOCKED_I[0] + LOCKED_I[1] + 0.2 / 2, abs=1e-5)
    assert spectrum.mean(table, "supply", first, last) > 9.615e-3
    assert spectrum.greatest(table, ["vce_cross1_loip"], first, last)[0] == pytest.approx(1.79, abs=1e-4)


def test_post_runs_as_a_module(capsys):
    arguments = [str(CASES / "calibration.txt"), str(CASES / "locked.txt")]
    run = subprocess.run([sys.executable, "-m", "gaitrip.measure.locked", *arguments], cwd=ROOT,
                         capture_output=True, text=True)
    locked.main(arguments)

    assert run.returncode == 0
    assert run.stdout == capsys.readouterr().out
    assert run.stdout.splitlines()[:2] == ["band = 6", "in_lock = 1"]


# -----------------------------------------------------------------------------
# Lock over the watch
# -----------------------------------------------------------------------------

def test_cycle_slip_inside_the_watch_is_not_locked(post_run):
    code, _, printed = post(post_run, "slip.txt")

    assert code == 0
    assert printed.out == "in_lock = 0\n"
    table = waves("slip.txt")
    for name in ("vi", "vq"):
        found = drift(table, name)
        assert found.drift > 1.0 and not found.locked, name


@pytest.mark.parametrize("name", ["vi", "vq"])
def test_one_output_slipping_is_enough(name):
    table = waves("locked.txt")
    table.signals[name] = waves("slip.txt").signals[name]

    assert locked.figures(locked.read_record(CASES / "calibration.txt"), table) == {"in_lock": 0}


@pytest.mark.parametrize("case, target, in_lock", [("drift_under.txt", 0.0126, True), ("drift_over.txt", 0.0186, False)])
def test_drift_just_under_and_over_the_limit(post_run, case, target, in_lock):
    code, figures, printed = post(post_run, case)
    table = waves(case)

    assert code == 0
    for name in ("vi", "vq"):
        assert drift(table, name).drift == pytest.approx(target, abs=2e-4), name
    if in_lock:
        assert figures["in_lock"] == 1
        assert figures["drift_rad"] == pytest.approx(target, abs=2e-4)
    else:
        assert printed.out == "in_lock = 0\n"


# -----------------------------------------------------------------------------
# Lock over the locked bench's 5 ns watch
# -----------------------------------------------------------------------------

SHORT_START_PS  = 20000
SHORT_STOP_PS   = 25000
SHORT_STEP_PS   = 2
SHORT_MARGIN_PS = 20
SHORT_SLICE_PS  = 200           # the post's lock-test slice, two input periods


def short_watch(folder, shift):
    """Record and waveforms of a 5 ns watch whose outputs turn by shift(ps) rad against three times the input."""
    lines = [line for line in (CASES / "calibration.txt").read_text().splitlines() if not line.startswith("watch_")]
    lines += [f"watch_start = {SHORT_START_PS * 1e-12:.6G}", f"watch_stop = {SHORT_STOP_PS * 1e-12:.6G}"]
    record = folder / "calibration.txt"
    record.write_text("\n".join(lines) + "\n")

    rows = ["time vi vq vin supply vce_cross1_loip"]
    for ps in range(SHORT_START_PS - SHORT_MARGIN_PS, SHORT_STOP_PS + 1, SHORT_STEP_PS):
        theta = 2 * math.pi * (ps % 100) / 100
        phase = 3 * theta + shift(ps)
        values = [ps * 1e-12, LOCKED_I[0] * math.cos(phase), LOCKED_Q[0] * math.cos(phase + math.pi / 2),
                  0.4 * math.sin(theta), 9.6e-3, 0.85 + 0.3 * math.cos(phase)]
        rows.append(" ".join(f"{value:.6g}" for value in values))
    waves = folder / "locked.txt"
    waves.write_text("\n".join(rows) + "\n")
    return record, waves


def short_ramp(drift):
    """A steady offset from 3 fin that turns by drift from the first slice of the watch to the last."""
    slices = (SHORT_STOP_PS - SHORT_START_PS) // SHORT_SLICE_PS
    middle = (SHORT_START_PS + SHORT_STOP_PS) / 2
    return lambda ps: drift * (ps - middle) / (SHORT_SLICE_PS * (slices - 1))


def late_slip(ps):
    """One cycle lost over about 0.3 ns, centred half a nanosecond before the watch ends."""
    return -2 * math.pi / (1 + math.exp(-(ps - (SHORT_STOP_PS - 500)) / 60))


def short_drift(path, stop_ps=SHORT_STOP_PS):
    table = read_table(path)
    start, stop = SHORT_START_PS * 1e-12, stop_ps * 1e-12
    return lock.drift(table.time, table.signals["vi"], table.signals["vin"], FREQUENCY, 3, start, stop, 2,
                      lock.drift_limit(stop - start))


def test_cycle_slip_in_the_last_nanosecond_is_not_locked(tmp_path, post_run):
    record, waves = short_watch(tmp_path, late_slip)
    code, _, printed = post_run(locked.main, record, waves)

    assert code == 0
    assert printed.out == "in_lock = 0\n"
    assert short_drift(waves, SHORT_STOP_PS - 1000).locked
    assert short_drift(waves).drift == pytest.approx(2 * math.pi, abs=0.05)


@pytest.mark.parametrize("target, in_lock", [(0.05, True), (0.06, False)])
def test_drift_either_side_of_the_limit_of_a_5_ns_watch(tmp_path, post_run, target, in_lock):
    # Both ramps pass the 0.1 rad of a 9 ns watch; over 5 ns the limit is 0.0556 rad
    record, waves = short_watch(tmp_path, short_ramp(target))
    code, figures, printed = post_run(locked.main, record, waves)

    assert code == 0
    assert short_drift(waves).drift == pytest.approx(target, abs=1e-3)
    assert target < lock.DRIFT_LIMIT
    if in_lock:
        assert figures["in_lock"] == 1
        assert figures["drift_rad"] == pytest.approx(target, abs=2e-4)
    else:
        assert printed.out == "in_lock = 0\n"


@pytest.mark.parametrize("watch, limit", [(9e-9, 0.1), (4.5e-9, 0.05), (5e-9, 0.1 * 5 / 9), (20e-9, 0.1)])
def test_drift_limit_scales_with_the_watch_up_to_9_ns(watch, limit):
    assert lock.drift_limit(watch) == pytest.approx(limit, rel=1e-12)


@pytest.mark.parametrize("watch", [0.0, -1e-9])
def test_no_drift_limit_without_a_watch(watch):
    with pytest.raises(lock.WaveformError, match="no drift limit"):
        lock.drift_limit(watch)


# -----------------------------------------------------------------------------
# The lesser or worse of I and Q
# -----------------------------------------------------------------------------

UNEQUAL = [("unequal_i.txt", LARGE, SMALL), ("unequal_q.txt", SMALL, LARGE)]


@pytest.mark.parametrize("case, i, q", UNEQUAL)
def test_swing_is_the_lesser_of_i_and_q(post_run, case, i, q):
    table = waves(case)
    swings = [spectrum.peak(table, name, START, STOP) for name in ("vi", "vq")]
    assert swings == pytest.approx([i[0] + i[1], q[0] + q[1]], abs=1e-5)

    code, figures, _ = post(post_run, case)
    assert code == 0
    assert figures["swing_mvpk"] == pytest.approx(1e3 * min(swings), abs=1e-3)
    assert figures["swing_mvpk"] == pytest.approx(1e3 * (SMALL[0] + SMALL[1]), abs=1e-3)


@pytest.mark.parametrize("case, i, q", UNEQUAL)
def test_rejection_is_the_worse_of_i_and_q(post_run, case, i, q):
    table = waves(case)
    found = [spectrum.spectrum(table, name, FREQUENCY, START, STOP) for name in ("vi", "vq")]
    assert [part.rejection_db(1) for part in found] == pytest.approx([db(i[0] / i[1]), db(q[0] / q[1])], abs=1e-3)
    assert [part.rejection_db(2) for part in found] == pytest.approx([db(i[0] / i[2]), db(q[0] / q[2])], abs=1e-3)

    code, figures, _ = post(post_run, case)
    assert code == 0
    assert figures["reject_10g_db"] == pytest.approx(db(LARGE[0] / LARGE[1]), abs=1e-3)
    assert figures["reject_20g_db"] == pytest.approx(db(SMALL[0] / SMALL[2]), abs=1e-3)


@pytest.mark.parametrize("case, peak, device", [("unequal_i.txt", 0.90 + 0.48 + 0.04, "vce_cross1_loip"),
                                                ("unequal_q.txt", 0.80 + 0.50 + 0.08, "vce_limiter1_loin")])
def test_vce_peak_is_the_greater_column(post_run, case, peak, device):
    table = waves(case)
    names = ["vce_cross1_loip", "vce_limiter1_loin"]
    assert spectrum.greatest(table, names, START, STOP) == pytest.approx((peak, device), abs=1e-5)
    assert all(spectrum.greatest(table, [name], START, STOP)[0] < peak - 0.05 for name in names if name != device)

    code, figures, _ = post(post_run, case)
    assert code == 0
    assert figures["vce_peak_v"] == pytest.approx(peak, abs=1e-5)


def test_swapped_quadrature_sense(post_run):
    code, figures, _ = post(post_run, "swapped.txt")

    assert code == 0 and figures["in_lock"] == 1
    assert figures["iq_error_deg"] == pytest.approx(90 + Q_LEAD_DEG, abs=1e-3)
    assert figures["iq_error_signed_deg"] == pytest.approx(-(90 + Q_LEAD_DEG), abs=1e-3)


# -----------------------------------------------------------------------------
# No band, and unreadable inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["locked.txt", "missing.txt"])
def test_no_band_prints_only_not_locked(post_run, case):
    # The deck writes no watch where the calibration found no band
    code, _, printed = post(post_run, case, record="calibration_no_window.txt")

    assert code == 0
    assert printed.out == "in_lock = 0\n"


@pytest.mark.parametrize("record, case, message", [
    ("calibration.txt", "missing.txt", "cannot read"),
    ("calibration.txt", "empty.txt", "is empty"),
    ("calibration.txt", "truncated.txt", "short of the watch"),
    ("calibration.txt", "garbled.txt", "not a row of numbers"),
    ("calibration_missing.txt", "locked.txt", "cannot read"),
    ("calibration_no_band.txt", "locked.txt", "has no band"),
    ("calibration_garbled_line.txt", "locked.txt", "holds no name = value"),
    ("calibration_garbled_value.txt", "locked.txt", "is not a number"),
])
def test_unreadable_inputs_exit_with_1(post_run, record, case, message):
    code, _, printed = post(post_run, case, record=record)

    assert code == 1
    assert printed.out == ""
    assert message in printed.err


# -----------------------------------------------------------------------------
# Second method: zero crossings and the analytic signal
# -----------------------------------------------------------------------------

def rising_crossings(table, name):
    """Linearly interpolated rising zero crossings inside the watch."""
    time, values = table.time, table.signals[name]
    found = []
    for k in range(1, len(time)):
        if values[k - 1] < 0 <= values[k] and START <= time[k - 1] and time[k] <= STOP:
            found.append(time[k - 1] - values[k - 1] * (time[k] - time[k - 1]) / (values[k] - values[k - 1]))
    return found


def analytic_carrier(table, name):
    """The analytic signal of the 25 to 35 GHz band, over the samples of whole input periods."""
    inside = [k for k, moment in enumerate(table.time) if START <= moment < STOP]
    values = [table.signals[name][k] for k in inside]
    count, step = len(values), table.time[inside[1]] - table.time[inside[0]]
    bins = range(math.ceil(25e9 * count * step), math.floor(35e9 * count * step) + 1)
    parts = {k: sum(value * cmath.exp(-2j * math.pi * k * n / count) for n, value in enumerate(values))
             for k in bins}
    return [2 / count * sum(part * cmath.exp(2j * math.pi * k * n / count) for k, part in parts.items())
            for n in range(count)]


def test_zero_crossings_and_analytic_signal_agree_with_the_post(post_run):
    table = waves("locked.txt")
    code, figures, _ = post(post_run, "locked.txt")
    assert code == 0

    # Q's crossing nearest each of I's; the 10 and 20 GHz terms shift the three
    # crossings of an input period by amounts that sum to nothing
    i_times, q_times = rising_crossings(table, "vi"), rising_crossings(table, "vq")
    assert len(i_times) == len(q_times) == 3 * round((STOP - START) * FREQUENCY)
    leads = []
    for moment in i_times:
        nearest = min(q_times, key=lambda other: abs(other - moment))
        leads.append(360 * (moment - nearest) / CARRIER_PERIOD)
    lead = sum(leads) / len(leads)
    assert lead == pytest.approx(Q_LEAD_DEG, abs=0.01)
    assert figures["iq_error_signed_deg"] == pytest.approx(lead - 90, abs=0.01)
    assert figures["iq_error_deg"] == pytest.approx(abs(lead - 90), abs=0.01)

    # The carrier's envelope is flat; half the peak-to-peak lies within the
    # spurs' sum of it, which the post's own rejections bound
    envelopes = {name: [abs(value) for value in analytic_carrier(table, name)] for name in ("vi", "vq")}
    amplitudes = {name: sum(values) / len(values) for name, values in envelopes.items()}
    assert max(envelopes["vi"]) - min(envelopes["vi"]) < 1e-6
    assert amplitudes["vi"] == pytest.approx(LOCKED_I[0], rel=1e-5)
    assert amplitudes["vq"] == pytest.approx(LOCKED_Q[0], rel=1e-5)
    for name in ("vi", "vq"):
        assert spectrum.spectrum(table, name, FREQUENCY, START, STOP).third == pytest.approx(amplitudes[name], rel=1e-5)
    spurs = 10 ** (-figures["reject_10g_db"] / 20) + 10 ** (-figures["reject_20g_db"] / 20)
    least = min(amplitudes.values())
    assert abs(figures["swing_mvpk"] / 1e3 - least) <= spurs * max(amplitudes.values())


# -----------------------------------------------------------------------------
# Watch end against the record's six digits
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("past, passes", [(0.4, True), (0.6, False)])
def test_stop_within_half_a_step_of_the_last_sample(past, passes):
    table = waves("locked.txt")
    step = table.time[-1] - table.time[-2]
    record = locked.Record(6, 8, FREQUENCY, START, table.time[-1] + past * step)

    if passes:
        assert locked.figures(record, table)["in_lock"] == 1
    else:
        with pytest.raises(locked.WaveformError):
            locked.figures(record, table)


def test_notes_of_the_calibration_steps_are_read_over(tmp_path, capsys):
    lines = (CASES / "calibration.txt").read_text().splitlines()
    notes = ["watched again", "no count of 27 periods in the watch"]
    record = tmp_path / "calibration.txt"
    record.write_text("\n".join(lines[:3] + notes + lines[3:]) + "\n")

    assert locked.main([str(record), str(CASES / "locked.txt")]) == 0
    assert "in_lock = 1" in capsys.readouterr().out
