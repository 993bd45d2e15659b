# -----------------------------------------------------------------------------
# test_sizing.py           Sizing figures against hand calculations
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from blocks.tripler import benches
from blocks.tripler.design import CARRIER, DESIGN, LOAD_FARAD, LOAD_OHM
from blocks.tripler.mixer_port import PortFigures
from blocks.tripler.sizing import SizingError, freerun, networks, report, study, tank
from blocks.tripler.sizing.figures import (greatest, least, load_check, lock_range, oscillation_current,
                                           phase_noise_penalty)
from blocks.tripler.sizing.freerun import FreeRun, Oscillation
from blocks.tripler.sizing.headroom import (Headroom, run_operating_point, run_saturation, saturation_voltage,
                                            tightest)
from blocks.tripler.sizing.tank import resonance
from gaitrip import kitsim
from gaitrip.characterise.bank import BankFigures

CASES = Path(__file__).parent / "cases" / "sizing"
CODES = list(range(16))


# -----------------------------------------------------------------------------
# Loaded tank
# -----------------------------------------------------------------------------

def test_tank_q_of_a_plain_parallel_rlc(tmp_path):
    resistance, inductance, capacitance = 1e3, 400e-12, 70e-15
    circuit = [f"R1 t_rlc 0 {resistance:g}", f"L1 t_rlc 0 {inductance:g}", f"C1 t_rlc 0 {capacitance:g}"]
    found = tank.run_sweep(tmp_path, "tt", {"rlc": circuit})["rlc"]
    omega = 1 / math.sqrt(inductance * capacitance)

    assert found.frequency == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    assert found.quality == pytest.approx(resistance / (omega * inductance), rel=1e-3)
    assert found.capacitance == pytest.approx(capacitance, rel=1e-3)
    assert found.resistance == pytest.approx(resistance, rel=1e-3)


def test_no_resonance_in_the_sweep_fails():
    frequencies = [20e9, 21e9, 22e9]
    with pytest.raises(SizingError, match="does not cross"):
        resonance(frequencies, [complex(1e-3, -1e-3)] * 3)


@pytest.mark.parametrize("case", ["garbled_sweep.txt", "short_sweep.txt"])
def test_garbled_sweep_fails(case):
    with pytest.raises(SizingError, match="tank sweep"):
        tank.read_sweep(CASES / case, ["rlc"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        tank.read_sweep(tmp_path / "absent.txt", ["rlc"])


def test_design_tank_resonates_in_the_sweep(tmp_path):
    includes, _ = study.render(tmp_path)
    tanks = networks.run_tank(tmp_path / "tank", "tt", includes, codes=(0, 15))
    parts = tank.run_budget(tmp_path / "budget", "tt", includes)

    assert tank.SWEEP[0] < tanks[15].frequency < tanks[0].frequency < tank.SWEEP[1]
    assert tanks[15].capacitance > tanks[0].capacitance
    assert set(parts) == set(tank.DEVICE_PARTS)


# -----------------------------------------------------------------------------
# Lock range and phase noise
# -----------------------------------------------------------------------------

def test_lock_range_on_known_numbers():
    # omega_L / omega0 = 1 / (2 * 5) * (2 / pi) * 0.2 / 1.0 = 0.012732
    assert lock_range(5, 0.2e-3, 1.0e-3) == pytest.approx(2 * 0.0127324, rel=1e-4)
    assert lock_range(5, 0.2e-3, 1.0e-3, k=1.0) == pytest.approx(0.04, rel=1e-9)


@pytest.mark.parametrize("values", [(0, 1e-3, 1e-3), (5, -1e-3, 1e-3), (5, 1e-3, math.nan)])
def test_lock_range_refuses_nonsense(values):
    with pytest.raises(SizingError):
        lock_range(*values)


def test_oscillation_current_is_single_ended():
    loaded = tank.Resonance(30e9, 80e-15, 1 / 250)

    assert oscillation_current(400, loaded) == pytest.approx(0.8e-3)
    assert loaded.resistance == pytest.approx(loaded.quality * loaded.omega * loaded.inductance)


def test_phase_noise_penalty():
    assert phase_noise_penalty() == pytest.approx(9.54, abs=0.005)


# -----------------------------------------------------------------------------
# Band bank step
# -----------------------------------------------------------------------------

def test_bank_step_is_the_square_root_of_the_capacitance_ratio():
    omega = 2 * math.pi * 30e9
    floor, unit, node, inductance = 20e-15, 2e-15, 45e-15, 380e-12
    bank = BankFigures("hand", 4, 30e9, tuple(complex(1e-5, omega * (floor + code * unit)) for code in CODES))
    steps = bank.steps(inductance, node)

    for code in (0, 7, 14):
        ratio = (node + floor + (code + 1) * unit) / (node + floor + code * unit)
        assert steps[code] == pytest.approx(math.sqrt(ratio) - 1, rel=1e-9)
    # sqrt(67 / 65) - 1
    assert steps[0] == pytest.approx(0.01527, abs=1e-4)


# -----------------------------------------------------------------------------
# Mirror saturation and headroom
# -----------------------------------------------------------------------------

def test_saturation_voltage_of_a_tanh_output():
    # I = I0 tanh(V / 0.1): the saturation line runs through I(0.5) and I(0.7), and the knee is where
    # tanh(V / 0.1) = 0.98 (tanh 5 + (tanh 7 - tanh 5) (V - 0.5) / 0.2), solved here by bisection
    voltages = [index * 1e-3 for index in range(1201)]
    currents = [50e-6 * math.tanh(voltage / 0.1) for voltage in voltages]

    def gap(voltage):
        line = math.tanh(5) + (math.tanh(7) - math.tanh(5)) * (voltage - 0.5) / 0.2
        return math.tanh(voltage / 0.1) - 0.98 * line

    low, high = 0.1, 0.4
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if gap(middle) > 0 else (middle, high)
    assert saturation_voltage(voltages, currents, 0.5) == pytest.approx(low, abs=1e-5)
    assert saturation_voltage(voltages, currents, 0.5) == pytest.approx(0.2292, abs=1e-3)


def test_saturation_voltage_ignores_the_output_slope():
    # The same tanh knee with 20 %/V of channel-length modulation: the old reading (2 % under the
    # current at V_GS) moved the knee up to where the slope alone had cost 2 %.
    voltages = [index * 1e-3 for index in range(1201)]
    for slope in (0.0, 0.2, 0.5):
        currents = [50e-6 * math.tanh(voltage / 0.1) * (1 + slope * voltage) for voltage in voltages]
        found = saturation_voltage(voltages, currents, 0.5)
        assert found == pytest.approx(0.2295, abs=2e-3)


def test_saturation_voltage_just_past_the_sag():
    # A straight line that drops 1.9 % or 2.1 % under its extension at 0 V: only the deeper one has a knee
    voltages = [index * 1e-3 for index in range(1001)]
    for drop, has_knee in ((0.019, False), (0.021, True)):
        currents = [1e-5 * (1 - drop * max(0.0, 0.1 - voltage) / 0.1) for voltage in voltages]
        if has_knee:
            assert saturation_voltage(voltages, currents, 0.5) < 0.01
        else:
            with pytest.raises(SizingError, match="stays within"):
                saturation_voltage(voltages, currents, 0.5)


def test_saturation_voltage_needs_the_fall_and_the_reference():
    voltages = [index * 0.01 for index in range(101)]
    with pytest.raises(SizingError, match="stays within"):
        saturation_voltage(voltages, [1e-5] * 101, 0.5)
    with pytest.raises(SizingError, match="does not cover"):
        saturation_voltage(voltages, [1e-5] * 101, 0.9)


def test_saturation_run_at_tt(tmp_path):
    found = run_saturation(tmp_path, "tt")

    assert 0 < found.nmos < found.nmos_gate


@pytest.mark.parametrize("margins", [(0.05, 0.02), (0.02, 0.05)])
def test_tightest_headroom_in_both_orders(margins):
    rows = [Headroom(f"node{index}", 0.3 + margin, 0.3) for index, margin in enumerate(margins)]

    assert tightest(rows).margin == pytest.approx(0.02)
    assert tightest(rows).node == f"node{margins.index(0.02)}"


@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_least_and_greatest_in_both_orders(values):
    found = dict(zip(("slow", "fast"), values))

    assert found[least(found)] == 1.0
    assert found[greatest(found)] == 2.0


def test_branches_add_up_to_the_supply(tmp_path):
    includes, _ = study.render(tmp_path)
    point = run_operating_point(tmp_path / "operating", "tt", includes)

    assert sum(point.branches().values()) == pytest.approx(point.supply, abs=1e-6)
    assert point.branches()["cross"] == pytest.approx(2 * DESIGN.cross_current, rel=0.1)


# -----------------------------------------------------------------------------
# Free-running ring
# -----------------------------------------------------------------------------

def ring(frequencies, leads=None):
    leads = leads or [90.0] * len(frequencies)
    return FreeRun("tt", tuple(Oscillation(code, frequency, lead, 400.0)
                               for code, (frequency, lead) in enumerate(zip(frequencies, leads))))


@pytest.mark.parametrize("frequencies, code", [((30.2, 29.9), 1), ((29.9, 30.2), 0)])
def test_nearest_code_in_both_orders(frequencies, code):
    assert ring(frequencies).nearest().code == code


def test_nearest_code_skips_the_other_sense_and_a_dead_code():
    run = ring((30.05, 30.1, 29.5), leads=(270.0, 90.0, 90.0))
    assert run.nearest().code == 1

    dead = FreeRun("tt", (Oscillation(0, started=False), Oscillation(1, 31.0, 90.0, 400.0)))
    assert dead.nearest().code == 1
    assert not dead.straddles()


def test_straddle():
    assert ring((31.0, 29.0)).straddles()
    assert not ring((31.0, 30.5)).straddles()


def test_a_ring_that_only_rings_down_has_not_started():
    figures = {name: 1.0 if name.startswith("swing") else 90.0 for name in freerun.figure_names([0, 1])}
    figures["swing_code1_mvpk"] = 400.0
    found = freerun.oscillations("tt", figures, [0, 1])

    assert not found[0].started and found[1].started


def test_missing_code_in_the_figures_fails():
    figures = {name: 1.0 for name in freerun.figure_names(CODES) if "code5_" not in name}
    with pytest.raises(SizingError, match="code 5"):
        freerun.oscillations("tt", figures, CODES)


# -----------------------------------------------------------------------------
# ngspice stand-ins
# -----------------------------------------------------------------------------

FAKE = """#!{python}
import os, re, sys
deck = open(sys.argv[-1]).read()
log = os.environ.get("FAKE_LOG")
if log:
    sys.stdout.write(open(log).read())
    sys.exit(0)
# One code fails its measure, as a ring that does not start
for code in re.findall(r"alterparam code=(\\d+)", deck):
    if code == "5":
        print('Error: RHS "20 / span / 1e9" invalid')
        continue
    print(f"f0_code{{code}}_ghz = {{32.5 - 0.3 * int(code)}}")
    print(f"lead_code{{code}}_deg = 90")
    print(f"swing_code{{code}}_mvpk = 400")
"""


def test_freerun_log_with_a_missing_code_fails(tmp_path, fake_ngspice):
    fake_ngspice.setenv("FAKE_LOG", str(CASES / "freerun_missing_code.txt"))
    with pytest.raises(kitsim.KitError, match="f0_code5_ghz"):
        freerun.run(tmp_path, "tt", benches.freerun(), [], CODES)


def test_garbled_freerun_log_fails(tmp_path, fake_ngspice):
    fake_ngspice.setenv("FAKE_LOG", str(CASES / "freerun_garbled.txt"))
    with pytest.raises(kitsim.KitError, match="f0_code3_ghz"):
        freerun.run(tmp_path, "tt", benches.freerun(), [], CODES)


def test_code_that_does_not_start_is_run_alone(tmp_path, fake_ngspice):
    assert freerun.run(tmp_path / "whole", "tt", benches.freerun(), [], CODES) is None

    dead = freerun.run_code(tmp_path / "code5", "tt", 5, [])
    alive = freerun.run_code(tmp_path / "code6", "tt", 6, [])
    assert not dead.started and "span" in dead.note
    assert alive.started and alive.f0_ghz == pytest.approx(30.7)


# -----------------------------------------------------------------------------
# Kit and load constants
# -----------------------------------------------------------------------------

def test_wrong_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitsim.KitError, match="missing"):
        run_saturation(tmp_path / "saturation", "tt")


def test_command_fails_clearly_without_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert report.main(["--folder", str(tmp_path / "work"), "--jobs", "1"]) == 1
    assert "models are missing" in capsys.readouterr().err


@pytest.mark.parametrize("scale, expected", [(1.04, True), (0.96, True), (1.06, False), (0.94, False)])
def test_load_constants_against_the_port(scale, expected):
    omega = 2 * math.pi * CARRIER
    resistance, capacitance = LOAD_OHM * scale, LOAD_FARAD
    port = PortFigures("tt", CARRIER, 0.8, 1 / (resistance + 1 / (1j * omega * capacitance)))

    assert load_check(port) is expected
