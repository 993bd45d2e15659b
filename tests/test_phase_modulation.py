# -----------------------------------------------------------------------------
# test_phase_modulation.py The pm bench's post on synthetic waveforms
# -----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from blocks.tripler.benches import PM
from gaitrip.measure import lock, phase_modulation

ROOT            = Path(__file__).resolve().parent.parent
FREQUENCY       = 10e9
STEP            = 0.5e-12
MARGIN          = 10e-12
RATE            = 100e6             # one modulation period in the window, as on the bench
START, STOP     = 1e-9, 11e-9
DEVIATION       = 0.05              # rad, on the input
IDEAL_DB        = 20 * math.log10(3)
INPUT_VPK       = 0.3
OUTPUT_VPK      = 0.25


def write_waves(path, start=START, stop=STOP, rate=RATE, deviation=DEVIATION, gains=(3, 3), offset=0.0, lag=0.0,
                shift=0.0, step=STEP, columns=("vi", "vq", "vin")):
    """Input A sin(wt + b sin(wm t)), and I and Q at 3w + shift with gain x b sin(wm t - lag), Q 90 degrees ahead."""
    omega, modulation = 2 * math.pi * FREQUENCY, 2 * math.pi * rate
    lines = [" ".join(("time", *columns))]
    for index in range(round((start - MARGIN) / step), round((stop + MARGIN) / step) + 1):
        moment = index * step
        carrier = 3 * omega * moment + 2 * math.pi * shift * moment + offset
        swing = deviation * math.sin(modulation * moment - lag)
        values = {"vi": OUTPUT_VPK * math.cos(carrier + gains[0] * swing),
                  "vq": OUTPUT_VPK * math.cos(carrier + gains[1] * swing + math.pi / 2),
                  "vin": INPUT_VPK * math.sin(omega * moment + deviation * math.sin(modulation * moment))}
        lines.append(" ".join([f"{moment:.12e}"] + [f"{values[name]:.9e}" for name in columns]))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_record(path, band=6, start=START, stop=STOP, modulation=f"{RATE:g}", depth=f"{DEVIATION:g}"):
    lines = ["calibration from code 7", "step = 1 code = 7 locked = 1 dir = -1",
             "drift = 0.0412 rad, beat = -1.93E+06 Hz", "steps = 1", f"band = {band}", "fin = 1E+10"]
    if modulation is not None:
        lines.append(f"modulation = {modulation}")
    if depth is not None:
        lines.append(f"depth = {depth}")
    if band >= 0:
        lines += [f"watch_start = {start:.6G}", f"watch_stop = {stop:.6G}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def post(post_run, record, waves):
    return post_run(phase_modulation.main, record, waves)


def case(folder, post_run, record=None, **waves):
    record = {"depth": f"{waves.get('deviation', DEVIATION):g}", **(record or {})}
    return post(post_run, write_record(folder / "calibration.txt", **record), write_waves(folder / "waves.txt", **waves))


# -----------------------------------------------------------------------------
# Transfer
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, lag", [(0.0, 0.0), (math.pi - 0.05, 0.2)])
def test_tripled_deviation_reads_9_54_db(tmp_path, post_run, offset, lag):
    # The output swings 0.3 rad peak to peak against the ideal carrier, over
    # the drift limit, so the lock test must take the input's phase from vin
    assert 2 * 3 * DEVIATION > lock.DRIFT_LIMIT
    # An offset just short of pi wraps the output's slice phases, and the lag
    # moves the phase of the output's tone, not its size
    code, figures, printed = case(tmp_path, post_run, offset=offset, lag=lag)

    assert code == 0 and printed.err == ""
    assert list(figures) == ["in_lock", "band", "transfer_db", "transfer_i_db", "transfer_q_db", "deviation_in_rad"]
    assert figures["in_lock"] == 1 and figures["band"] == 6
    for name in ("transfer_db", "transfer_i_db", "transfer_q_db"):
        assert figures[name] == pytest.approx(IDEAL_DB, abs=0.05), name
    assert figures["deviation_in_rad"] == pytest.approx(DEVIATION, rel=2e-3)


def test_unit_deviation_reads_0_db(tmp_path, post_run):
    # Against three times the input this output drifts by 4 x its deviation
    # peak to peak, so the deviation is kept small enough to stay locked
    code, figures, _ = case(tmp_path, post_run, deviation=0.01, gains=(1, 1))

    assert code == 0 and figures["in_lock"] == 1
    for name in ("transfer_db", "transfer_i_db", "transfer_q_db"):
        assert figures[name] == pytest.approx(0.0, abs=0.05), name
    assert figures["deviation_in_rad"] == pytest.approx(0.01, rel=2e-3)


def test_bench_window_of_one_modulation_period(tmp_path, post_run):
    rate, start = PM["modulation"], 20e-9
    stop = start + PM["final_watch"]
    code, figures, _ = case(tmp_path, post_run, record={"start": start, "stop": stop, "modulation": f"{rate:g}"},
                            start=start, stop=stop, rate=rate)

    assert code == 0 and figures["in_lock"] == 1
    assert figures["transfer_db"] == pytest.approx(IDEAL_DB, abs=0.01)
    assert figures["deviation_in_rad"] == pytest.approx(DEVIATION, rel=1e-3)


@pytest.mark.parametrize("gains, picked", [((3.6, 2.7), "transfer_i_db"), ((2.7, 3.6), "transfer_q_db"),
                                           ((2.4, 3.3), "transfer_i_db"), ((3.3, 2.4), "transfer_q_db")])
def test_transfer_is_the_one_farther_from_ideal(tmp_path, post_run, gains, picked):
    # 2.4 lies 1.9 dB under the ideal and 3.3 only 0.8 dB over it, and the farther is taken, not the larger
    code, figures, _ = case(tmp_path, post_run, gains=gains)

    assert code == 0 and figures["in_lock"] == 1
    assert figures["transfer_i_db"] == pytest.approx(20 * math.log10(gains[0]), abs=0.05)
    assert figures["transfer_q_db"] == pytest.approx(20 * math.log10(gains[1]), abs=0.05)
    assert figures["transfer_db"] == figures[picked]


@pytest.mark.parametrize("shift", [1.27e6, -1.27e6])
def test_drift_under_the_limit_leaves_the_transfer(tmp_path, post_run, shift):
    # 1.27 MHz off drifts 0.08 rad over the 10 ns window and stays locked.
    # Left in the phase track, that ramp would move the reading
    code, figures, _ = case(tmp_path, post_run, shift=shift)

    assert code == 0 and figures["in_lock"] == 1
    for name in ("transfer_db", "transfer_i_db", "transfer_q_db"):
        assert figures[name] == pytest.approx(IDEAL_DB, abs=0.05), name


def test_window_within_one_input_period_of_whole_periods(tmp_path, post_run):
    stop = STOP + 0.5 / FREQUENCY
    code, figures, _ = case(tmp_path, post_run, record={"stop": stop}, stop=stop)

    assert code == 0 and figures["in_lock"] == 1
    assert figures["transfer_db"] == pytest.approx(IDEAL_DB, abs=0.05)


def test_post_runs_as_a_module(tmp_path, capsys):
    record = write_record(tmp_path / "calibration.txt")
    waves = write_waves(tmp_path / "waves.txt")
    run = subprocess.run([sys.executable, "-m", "gaitrip.measure.phase_modulation", str(record), str(waves)],
                         cwd=ROOT, capture_output=True, text=True)
    phase_modulation.main([str(record), str(waves)])

    assert run.returncode == 0
    assert run.stdout == capsys.readouterr().out
    assert run.stdout.splitlines()[:2] == ["in_lock = 1", "band = 6"]


# -----------------------------------------------------------------------------
# Not locked
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [4e6, -4e6])
def test_slipping_ring_prints_only_not_locked(tmp_path, post_run, shift):
    # 4 MHz off over 10 ns is 0.25 rad of drift
    record = {"start": 5e-9, "stop": 15e-9, "modulation": "1e+08"}
    code, _, printed = case(tmp_path, post_run, record=record, start=5e-9, stop=15e-9, rate=100e6, shift=shift,
                            step=1e-12)

    assert code == 0
    assert printed.out == "in_lock = 0\n"


def test_no_band_prints_only_not_locked(tmp_path, post_run):
    # The deck writes no watch where the calibration found no band
    record = write_record(tmp_path / "calibration.txt", band=-1)
    code, _, printed = post(post_run, record, tmp_path / "missing.txt")

    assert code == 0
    assert printed.out == "in_lock = 0\n"


# -----------------------------------------------------------------------------
# Unreadable inputs
# -----------------------------------------------------------------------------

def remove(path):
    path.unlink()


def empty(path):
    path.write_text("")


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("target, fault, message", [("calibration.txt", remove, "cannot read"),
                                                    ("waves.txt", remove, "cannot read"),
                                                    ("waves.txt", empty, "is empty"),
                                                    ("waves.txt", garble, "not a row of numbers")])
def test_unreadable_files_exit_with_1(tmp_path, post_run, target, fault, message):
    record = write_record(tmp_path / "calibration.txt")
    waves = write_waves(tmp_path / "waves.txt")
    fault(tmp_path / target)
    code, _, printed = post(post_run, record, waves)

    assert code == 1 and printed.out == ""
    assert printed.err.startswith("pm: ") and message in printed.err


@pytest.mark.parametrize("modulation, message", [(None, "has no modulation"), ("0", "must be positive"),
                                                 ("-5e+08", "must be positive"), ("nan", "is not finite"),
                                                 ("5e+O8", "is not a number")])
def test_bad_modulation_line_exits_with_1(tmp_path, post_run, modulation, message):
    code, _, printed = case(tmp_path, post_run, record={"modulation": modulation})

    assert code == 1 and printed.out == ""
    assert printed.err.startswith("pm: ") and message in printed.err


@pytest.mark.parametrize("depth, message", [(None, "has no depth"), ("0", "must be positive"),
                                            ("nan", "is not finite")])
def test_bad_depth_line_exits_with_1(tmp_path, post_run, depth, message):
    code, _, printed = case(tmp_path, post_run, record={"depth": depth})

    assert code == 1 and printed.out == ""
    assert printed.err.startswith("pm: ") and message in printed.err


@pytest.mark.parametrize("depth", ["0.0445", "0.0565"])
def test_input_deviation_off_the_record_exits_with_1(tmp_path, post_run, depth):
    """An input over 10 % off the depth that the bench wrote, either way, means the modulation went astray."""
    code, _, printed = case(tmp_path, post_run, record={"depth": depth})

    assert code == 1 and printed.out == ""
    assert "not by the record's" in printed.err


@pytest.mark.parametrize("depth", ["0.0455", "0.0545"])
def test_input_deviation_within_the_tolerance_passes(tmp_path, post_run, depth):
    code, figures, _ = case(tmp_path, post_run, record={"depth": depth})

    assert code == 0 and figures["transfer_db"] == pytest.approx(IDEAL_DB, abs=0.05)


def test_missing_column_exits_with_1(tmp_path, post_run):
    code, _, printed = case(tmp_path, post_run, columns=("vi", "vin"))

    assert code == 1 and printed.out == ""
    assert printed.err.startswith("pm: ") and "has no column vq" in printed.err


@pytest.mark.parametrize("record, waves, message", [
    ({"stop": STOP + 0.2e-9}, {}, "short of the window"),
    ({"start": START - 0.2e-9}, {}, "short of the window"),
    ({"modulation": "1.5e+08"}, {}, "not a whole number of periods"),
    ({"stop": STOP + 1.5 / FREQUENCY}, {"stop": STOP + 0.2e-9}, "not a whole number of periods"),
    ({"stop": START + 0.7e-9, "modulation": f"{1 / 0.7e-9:g}"}, {}, "7 slices"),
])
def test_bad_window_exits_with_1(tmp_path, post_run, record, waves, message):
    code, _, printed = case(tmp_path, post_run, record=record, **waves)

    assert code == 1 and printed.out == ""
    assert printed.err.startswith("pm: ") and message in printed.err
