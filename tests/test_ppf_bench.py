# -----------------------------------------------------------------------------
# test_ppf_bench.py        Filter phase against a hand calculation
# -----------------------------------------------------------------------------

import cmath
import math
import os
from pathlib import Path

import pytest

from gaitrip import benches
from gaitrip.measure.figures import run_ngspice
from gaitrip.measure.quadrature import measure, read_wrdata
from gaitrip.primitives.ppf_array import PpfArray

MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FREQUENCY = benches.PPF["fin"]
VINJ = benches.PPF["vinj"]


def hand_calculation(resistance, capacitance, coupling, bias, extra=0.0):
    """I and Q outputs against the differential input, with BIAS as AC ground.

    By symmetry B = -A. Each section loads A with jwC / (1 + jwRC), the lowpass
    output is A / (1 + jwRC), and the coupling capacitor feeds A from half the
    input. An extra load on P0 alone moves P0 and is left out of A.
    """
    s = 2j * math.pi * FREQUENCY
    sections = 2 * s * capacitance / (1 + s * resistance * capacitance)
    node_a = s * coupling / (s * coupling + 1 / bias + sections)
    i = node_a * (1 / (1 + s * resistance * (capacitance + extra)) + 1 / (1 + s * resistance * capacitance)) / 2
    q = node_a * s * resistance * capacitance / (1 + s * resistance * capacitance)
    return i, q


def sizes(cell):
    return cell.section_resistance, cell.section_capacitance, cell.coupling_capacitance, cell.bias_resistance


def deck(cell, extra=""):
    lines = ["* ppf hand check, typical, unloaded",
             f".lib {MODELS}/models/cornerRES.lib res_typ",
             f".lib {MODELS}/models/cornerCAP.lib cap_typ",
             ".temp 27",
             cell.schematic(),
             f"Vinp inp 0 sin(0 {VINJ / 2} {FREQUENCY})",
             f"Vinn inn 0 sin(0 {-VINJ / 2} {FREQUENCY})",
             "Vbias bias 0 1.0",
             "Vss vss 0 0",
             extra,
             "Xdut inp inn p0 p90 p180 p270 bias vss ppf_array",
             ".control",
             f"tran {benches.PPF['step']} {benches.PPF['stop']} {benches.PPF['start']} {benches.PPF['step']}",
             "let vi = v(p0) - v(p180)",
             "let vq = v(p90) - v(p270)",
             "let vin = v(inp) - v(inn)",
             "wrdata ppf.txt vi vq vin",
             "echo \"done = 1\"",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def simulate(folder, cell, extra=""):
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI models under {MODELS}"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    (folder / "ppf.sp").write_text(deck(cell, extra))
    run_ngspice("ppf.sp", cwd=folder, names=["done"], timeout_s=120)
    waves = read_wrdata(folder / "ppf.txt", ["vi", "vq", "vin"])
    return measure(waves, FREQUENCY, 4e-9, 6e-9)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    cell = PpfArray()
    return cell, simulate(tmp_path_factory.mktemp("ppf_hand"), cell)


def test_i_phase_matches_hand_calculation(simulated):
    cell, result = simulated
    expected, _ = hand_calculation(*sizes(cell))

    assert result.i_phase_deg == pytest.approx(math.degrees(cmath.phase(expected)), abs=1.0)
    assert result.i_mvpk == pytest.approx(1000 * VINJ * abs(expected), rel=0.02)
    assert result.phase_error_deg < 0.2


def test_tolerance_catches_twice_rc_and_a_swapped_output(simulated):
    cell, result = simulated
    resistance, capacitance, coupling, bias = sizes(cell)
    doubled, _ = hand_calculation(resistance, 2 * capacitance, coupling, bias)
    # P0 read where P90 is: the highpass output leads by 90 degrees
    _, swapped = hand_calculation(resistance, capacitance, coupling, bias)

    for wrong in (doubled, swapped):
        assert abs(result.i_phase_deg - math.degrees(cmath.phase(wrong))) > 10


def test_load_on_one_output_matches_hand_calculation(tmp_path):
    cell, extra = PpfArray(), 4e-15
    result = simulate(tmp_path, cell, f"Cextra p0 0 {extra}")

    i, q = hand_calculation(*sizes(cell), extra=extra)
    expected = math.degrees(cmath.phase(q) - cmath.phase(i)) - 90

    assert result.phase_error_deg == pytest.approx(abs(expected), abs=0.1)
