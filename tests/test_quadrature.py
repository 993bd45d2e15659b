# -----------------------------------------------------------------------------
# test_quadrature.py       Tests of the I/Q phase and balance reader
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from gaitrip.measure.quadrature import WaveformError, main, measure, read_wrdata, wrap

CASES = Path(__file__).parent / "cases" / "quadrature"

FREQUENCY = 1e10
START, STOP, STEP = 4e-9, 6e-9, 0.5e-12


def write_waves(path, i_amplitude=0.2, q_amplitude=0.2, q_phase_deg=90.0, i_phase_deg=-45.0,
                start=START, stop=STOP, step=STEP):
    """vi, vq and vin as wrdata writes them, with Q's phase given against I."""
    omega = 2 * math.pi * FREQUENCY
    i_phase = math.radians(i_phase_deg)
    q_phase = i_phase + math.radians(q_phase_deg)
    count = round((stop - start) / step)
    lines = []
    for index in range(count + 1):
        t = start + index * step
        values = (i_amplitude * math.cos(omega * t + i_phase), q_amplitude * math.cos(omega * t + q_phase),
                  0.4 * math.cos(omega * t))
        lines.append("  ".join(f"{t:.9e}  {value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys, start=START, stop=STOP):
    code = main([str(path), "--frequency", str(FREQUENCY), "--start", str(start), "--stop", str(stop)])
    printed = capsys.readouterr().out
    figures = {}
    for line in printed.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


# -----------------------------------------------------------------------------
# Phase
# -----------------------------------------------------------------------------

def test_exact_quadrature_reads_zero(tmp_path, capsys):
    code, figures = run(write_waves(tmp_path / "ppf.txt"), capsys)

    assert code == 0
    assert figures["phase_error_deg"] == pytest.approx(0, abs=1e-3)
    assert figures["phase_deg"] == pytest.approx(90, abs=1e-3)
    assert figures["i_mvpk"] == pytest.approx(200, rel=1e-4)
    assert figures["i_phase_deg"] == pytest.approx(-45, abs=1e-3)


@pytest.mark.parametrize("offset", [1.05, -1.05, 0.95, -0.95])
def test_error_either_side_of_one_degree(tmp_path, capsys, offset):
    code, figures = run(write_waves(tmp_path / "ppf.txt", q_phase_deg=90 + offset), capsys)

    assert code == 0
    assert figures["phase_error_deg"] == pytest.approx(abs(offset), abs=2e-3)
    assert (figures["phase_error_deg"] > 1) == (abs(offset) > 1)


def test_swapped_sense_reads_near_180(tmp_path, capsys):
    code, figures = run(write_waves(tmp_path / "ppf.txt", q_phase_deg=-90), capsys)

    assert code == 0
    assert figures["phase_error_deg"] == pytest.approx(180, abs=1e-3)
    assert figures["phase_deg"] == pytest.approx(-90, abs=1e-3)


def test_phase_wraps_across_180(tmp_path, capsys):
    code, figures = run(write_waves(tmp_path / "ppf.txt", i_phase_deg=170, q_phase_deg=90.5), capsys)

    assert code == 0
    assert figures["phase_error_deg"] == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("angle, folded", [(180, 180), (-180, 180), (270, -90), (-270, 90), (540, 180), (0, 0)])
def test_wrap(angle, folded):
    assert wrap(angle) == pytest.approx(folded)


# -----------------------------------------------------------------------------
# Balance
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("i_amplitude, q_amplitude, sign", [(0.25, 0.2, -1), (0.2, 0.25, 1)])
def test_unequal_amplitudes_in_both_orders(tmp_path, capsys, i_amplitude, q_amplitude, sign):
    code, figures = run(write_waves(tmp_path / "ppf.txt", i_amplitude=i_amplitude, q_amplitude=q_amplitude), capsys)
    expected = 20 * math.log10(0.25 / 0.2)

    assert code == 0
    assert figures["imbalance_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["balance_db"] == pytest.approx(sign * expected, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(0, abs=1e-3)


# -----------------------------------------------------------------------------
# Window
# -----------------------------------------------------------------------------

def test_takes_whole_periods_only(tmp_path):
    # 2.05 ns holds 20.5 periods, so the last 20 whole periods are used
    waves = read_wrdata(write_waves(tmp_path / "ppf.txt", start=3.95e-9), ["vi", "vq", "vin"])
    result = measure(waves, FREQUENCY, 3.95e-9, STOP)

    assert result.phase_error_deg == pytest.approx(0, abs=1e-3)
    assert result.i_mvpk == pytest.approx(200, rel=1e-4)


@pytest.mark.parametrize("start, stop", [(3.9e-9, STOP), (START, 6.1e-9)])
def test_waveform_short_of_its_window_fails(tmp_path, capsys, start, stop):
    code, figures = run(write_waves(tmp_path / "ppf.txt"), capsys, start=start, stop=stop)

    assert code != 0
    assert figures == {}


def test_window_under_one_period_fails(tmp_path, capsys):
    code, figures = run(write_waves(tmp_path / "ppf.txt"), capsys, start=5.95e-9, stop=STOP)

    assert code != 0
    assert figures == {}


# -----------------------------------------------------------------------------
# Bad files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "short_row.txt"])
def test_bad_file_fails_and_prints_nothing(capsys, name):
    code, figures = run(CASES / name, capsys)

    assert code != 0
    assert figures == {}


def test_nan_value_fails(tmp_path, capsys):
    path = write_waves(tmp_path / "ppf.txt")
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(lines[10].split()[1], "nan", 1)
    path.write_text("\n".join(lines) + "\n")

    code, figures = run(path, capsys)

    assert code != 0
    assert figures == {}


def test_time_going_back_fails(tmp_path):
    path = write_waves(tmp_path / "ppf.txt")
    lines = path.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(WaveformError, match="time"):
        read_wrdata(path, ["vi", "vq", "vin"])


def test_flat_waveform_fails(tmp_path):
    path = write_waves(tmp_path / "ppf.txt", q_amplitude=0.0)
    waves = read_wrdata(path, ["vi", "vq", "vin"])

    with pytest.raises(WaveformError, match="no component"):
        measure(waves, FREQUENCY, START, STOP)
