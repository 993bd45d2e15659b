# -----------------------------------------------------------------------------
# test_switch.py           Switch, unit and bank figures on the kit
# -----------------------------------------------------------------------------

import math
import os
from pathlib import Path

import pytest

from gaitrip import kitsim
from gaitrip.characterise import bank as banks
from gaitrip.characterise.switch import SwitchFigures, characterise
from gaitrip.primitives.band_bank import BandBank

CASES = Path(__file__).resolve().parent / "cases" / "bank"
OMEGA = 2 * math.pi * 30e9


BANK = BandBank(4, 7.9, 10.0, 2)


@pytest.fixture(scope="module")
def switch(tmp_path_factory):
    return characterise(BANK.width, BANK.fingers, BANK.capacitance, "tt", tmp_path_factory.mktemp("switch"))


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return banks.simulate(BANK, "tt", tmp_path_factory.mktemp("bank"))


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts an ngspice on PATH that prints a stored log instead of running."""
    def install(log):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat '{CASES / log}'\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install


# -----------------------------------------------------------------------------
# One switch and one unit at tt
# -----------------------------------------------------------------------------

RON_DECK = """
VG gate 0 {vdd}
I1 0 drain 0.1m
XM drain gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
.control
op
let resistance = v(drain) / 0.1m
echo "resistance = $&resistance"
.endc
"""


def test_on_resistance_against_a_current_driven_run(switch, tmp_path):
    # A second deck forces 0.1 mA into the drain (6 mV, deep triode)
    second = kitsim.simulate(tmp_path, "ron", RON_DECK, ["resistance"], "tt")["resistance"]
    assert 40 < switch.ron < 90
    assert switch.ron == pytest.approx(second, rel=0.02)
    assert switch.on_impedance.real == pytest.approx(switch.ron, rel=0.05)


def test_off_capacitance_against_overlap_and_junction(switch):
    # Overlap: 3.9 eps0 / 2.2404 nm * lov 29.423 nm * 10 um = 4.535 fF
    overlap = 3.9 * 8.854e-12 / 2.2404e-9 * 2.9423e-8 * 10e-6
    # Drain of two fingers: area 10 um * 0.19 um at 0.97636 fF/um2, STI edge
    # (5 + 0.38) * 2 um at 0.025279 fF/um, gate edge 10 um at 0.03 fF/um
    junction = 1.9e-12 * 9.7636e-4 + 10.76e-6 * 2.5279e-11 + 10e-6 * 3e-11
    assert overlap + junction == pytest.approx(6.96e-15, rel=1e-3)
    assert switch.coff == pytest.approx(overlap + junction, rel=0.15)
    assert switch.ron_coff == pytest.approx(switch.ron * switch.coff)
    assert 300e-15 < switch.ron_coff < 600e-15


def test_unit_against_series_rc(switch):
    capacitor = BANK.unit_capacitance
    assert switch.capacitor == pytest.approx(capacitor, rel=0.01)
    assert switch.unit_on_capacitance == pytest.approx(capacitor, rel=0.03)
    assert switch.unit_on_resistance == pytest.approx(switch.ron, rel=0.05)
    assert switch.unit_on_q == pytest.approx(1 / (OMEGA * capacitor * switch.ron), rel=0.05)
    series = capacitor * switch.coff / (capacitor + switch.coff)
    assert switch.unit_off_capacitance == pytest.approx(series, rel=0.02)
    assert switch.unit_off_q > 10 * switch.unit_on_q


def test_unknown_condition_fails():
    with pytest.raises(kitsim.KitError, match="no operating condition"):
        characterise(10, 2, 7.9, "typical")


# -----------------------------------------------------------------------------
# Bank subcircuit at tt
# -----------------------------------------------------------------------------

def test_bank_run_against_the_series_rc_formula(run, switch):
    formula = banks.formula(switch, 4)
    assert run.floor == pytest.approx(formula.floor, rel=0.02)
    assert run.capacitance(15) == pytest.approx(formula.capacitance(15), rel=0.03)
    assert run.conductance(15) == pytest.approx(formula.conductance(15), rel=0.10)
    assert run.q(15) == pytest.approx(formula.q(15), rel=0.10)


def test_added_capacitance_counts_units(run, switch):
    # Code 5 turns on bits 0 and 2, five units, and leaves ten off
    admittance = 5 * switch.unit_on + 10 * switch.unit_off
    assert run.capacitance(5) == pytest.approx(admittance.imag / OMEGA, rel=0.005)
    assert run.capacitance(5) - run.floor == pytest.approx(
        5 * (switch.unit_on_capacitance - switch.unit_off_capacitance), rel=0.02)
    assert run.floor == pytest.approx(15 * switch.unit_off_capacitance, rel=0.02)
    assert run.step == pytest.approx((run.capacitance(15) - run.floor) / 15)


def test_step_against_the_capacitance_ratio(run):
    inductance, node = 202e-12, 55e-15
    ratio = (node + run.capacitance(4)) / (node + run.capacitance(3))
    assert run.steps(inductance, node)[3] == pytest.approx(math.sqrt(ratio) - 1, rel=1e-9)
    assert run.steps(inductance, node)[3] == pytest.approx(run.step / (2 * (node + run.capacitance(3))), rel=0.03)
    frequencies = run.frequencies(inductance, node)
    assert frequencies == sorted(frequencies, reverse=True)
    assert frequencies[0] == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * (node + run.floor))))


def test_tank_q_against_resistance_over_reactance(run):
    inductance, node, resistance = 202e-12, 55e-15, 600.0
    total = 1 / (1 / resistance + run.conductance(15))
    omega = 2 * math.pi * run.frequency_at(15, inductance, node)
    assert run.tank_q(inductance, node, resistance) == pytest.approx(total / (omega * inductance), rel=1e-9)
    assert run.tank_q(inductance, node) == pytest.approx(run.resistance(15) / (omega * inductance), rel=1e-9)
    assert run.tank_q(inductance, node, resistance, code=0) > run.tank_q(inductance, node, resistance)


def test_middle_inductance_puts_the_middle_code_at_30_ghz(run):
    inductance = run.middle_inductance(55e-15)
    assert run.middle == 7
    assert run.frequency_at(7, inductance, 55e-15) == pytest.approx(30e9, rel=1e-9)


@pytest.mark.parametrize("code", [-1, 16, True, 3.0])
def test_codes_outside_the_bank_are_refused(run, code):
    for figure in (run.capacitance, run.conductance, run.resistance, run.q):
        with pytest.raises(ValueError, match="band code"):
            figure(code)
    with pytest.raises(ValueError, match="band code"):
        run.tank_q(202e-12, 55e-15, code=code)
    with pytest.raises(ValueError, match="band code"):
        run.frequency_at(code, 202e-12, 55e-15)


def test_top_code_is_accepted(run):
    assert run.capacitance(15) > run.capacitance(14) > run.floor > 0


@pytest.mark.parametrize("arguments", [(0, 55e-15), (-1e-12, 55e-15), (202e-12, float("nan")), (202e-12, None)])
def test_garbled_tank_is_refused(run, arguments):
    with pytest.raises(ValueError):
        run.tank_q(*arguments)


# -----------------------------------------------------------------------------
# Garbled and missing runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("log, message", [("switch_truncated.txt", "not found"),
                                          ("switch_garbled.txt", "not a finite number"),
                                          ("switch_swapped.txt", "non-positive off capacitance")])
def test_garbled_switch_run_fails(fake_ngspice, tmp_path, log, message):
    fake_ngspice(log)
    with pytest.raises(kitsim.KitError, match=message):
        characterise(10, 2, 7.9, "tt", tmp_path / "run")


@pytest.mark.parametrize("log, message", [("bank_truncated.txt", "b15 not found"),
                                          ("bank_garbled.txt", "g9 is not a finite number"),
                                          ("bank_swapped.txt", "code 3")])
def test_garbled_bank_run_fails(fake_ngspice, tmp_path, log, message):
    fake_ngspice(log)
    with pytest.raises(kitsim.KitError, match=message):
        banks.simulate(BANK, "tt", tmp_path / "run")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitsim.KitError, match="missing"):
        characterise(10, 2, 7.9, "tt", tmp_path / "switch")
    with pytest.raises(kitsim.KitError, match="missing"):
        banks.simulate(BANK, "tt", tmp_path / "bank")


def test_switch_figures_with_a_name_missing_fail():
    with pytest.raises(kitsim.KitError, match="lacks .*unit_off_b"):
        SwitchFigures.from_figures({"ron": 60.0}, "tt", 10, 2, 7.9, 30e9)


# -----------------------------------------------------------------------------
# Sizing search and choice
# -----------------------------------------------------------------------------

def made_switch(width, fingers=2, condition="tt", ron_width=650.0, coff_width=0.68e-15):
    bank = BandBank(1, banks.REFERENCE, width, fingers)
    return SwitchFigures(condition, width, fingers, banks.REFERENCE, 30e9, ron_width / width,
                         complex(width / ron_width, 0), complex(7e-7 * width, OMEGA * coff_width * width),
                         bank.unit_capacitance, 0j, 0j)


def made_candidate(width, fingers, q, capacitor=7.9e-15, coff=7.27e-15):
    ron = 1 / (OMEGA * capacitor * q)
    figures = banks.series_bank(4, capacitor, ron, complex(1e-6, OMEGA * coff))
    return banks.Candidate(55e-15, 4, width, fingers, capacitor * 1e15,
                           {condition: figures for condition in kitsim.SIGNED_OFF})


def test_size_takes_the_smallest_unit_that_reaches():
    switches = {condition: made_switch(10, condition=condition) for condition in kitsim.SIGNED_OFF}
    found = banks.size(switches, 55e-15, 4)
    assert min(found.span("tt")) >= banks.REACH
    smaller = {condition: banks.rescaled(switch, 4, found.capacitance - 0.1) for condition, switch in switches.items()}
    inductance = smaller["tt"].middle_inductance(55e-15)
    assert min(smaller["tt"].span(inductance, 55e-15)) < banks.REACH
    assert found.meets()


def test_size_gives_up_past_the_largest_unit():
    switches = {condition: made_switch(200, 8, condition=condition) for condition in kitsim.SIGNED_OFF}
    assert banks.size(switches, 55e-15, 4) is None


def test_three_bits_miss_the_step():
    switches = {condition: made_switch(10, condition=condition) for condition in kitsim.SIGNED_OFF}
    found = banks.size(switches, 55e-15, 3)
    assert found.largest_step("tt") > banks.STEP_LIMIT
    assert not found.meets()


def test_choice_takes_the_smallest_switch_in_either_order():
    narrow, wide = made_candidate(10, 2, 11.0), made_candidate(12, 4, 12.0)
    assert banks.choose([narrow, wide]) is narrow
    assert banks.choose([wide, narrow]) is narrow


def test_choice_takes_the_better_tank_among_fingers_in_either_order():
    worse, better = made_candidate(10, 4, 10.5), made_candidate(10, 2, 11.5)
    assert banks.choose([worse, better]) is better
    assert banks.choose([better, worse]) is better


def test_choice_holds_the_bank_q_limit():
    assert banks.choose([made_candidate(10, 2, 10.01)]).width == 10
    with pytest.raises(ValueError, match="no candidate"):
        banks.choose([made_candidate(10, 2, 9.99)])
    with pytest.raises(ValueError, match="no candidate"):
        banks.choose([])


@pytest.mark.parametrize("step, meets", [(0.0249, True), (0.0251, False)])
def test_step_limit_just_past(step, meets):
    node, floor = 55e-15, 40e-15
    increment = (node + floor) * ((1 + step) ** 2 - 1)
    admittance = tuple(complex(1e-5, OMEGA * (floor + code * increment)) for code in range(16))
    figures = banks.BankFigures("tt", 4, 30e9, admittance)
    candidate = banks.Candidate(node, 4, 10, 2, 7.9, {condition: figures for condition in kitsim.SIGNED_OFF})
    assert candidate.largest_step("tt") == pytest.approx(step, rel=1e-9)
    assert min(candidate.span("tt")) > banks.REACH
    assert candidate.meets() is meets
