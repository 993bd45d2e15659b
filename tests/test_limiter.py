# -----------------------------------------------------------------------------
# test_limiter.py          Limiter harmonics, base bias and offset budget
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from blocks.tripler import limiter
from blocks.tripler.limiter import (FixedBias, Harmonic, LimiterError, LimiterRun, TrackingBias, analyse, harmonics,
                                    offset_budget, rejection_db, selectivity_db, tank_gain)
from gaitrip import kitsim
from gaitrip.primitives.ppf_array import PpfArray

CASES = Path(__file__).parent / "cases" / "limiter"
OMEGA = 2 * math.pi * limiter.FREQUENCY
PERIOD = 1 / limiter.FREQUENCY
STEP = 0.5e-12

# Differential I amplitude of the filter at tt under the same pairs (doc/ppf_array.rst)
AMPLITUDE = 0.2103
THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19


# -----------------------------------------------------------------------------
# Hand calculations
# -----------------------------------------------------------------------------

def square_harmonic(tail, order, crossing=0.0):
    """Peak of one harmonic of a +-tail square wave whose positive half is pi + 2 crossing wide."""
    return 4 * tail / (order * math.pi) * abs(math.sin(order * (math.pi / 2 + crossing)))


def tanh_harmonic(tail, amplitude, order, offset=0.0, points=4000):
    """Peak of one harmonic of tail * tanh((A sin + offset) / 2 Vt), the pair without resistances."""
    total = 0j
    for index in range(points):
        angle = 2 * math.pi * index / points
        current = tail * math.tanh((amplitude * math.sin(angle) + offset) / (2 * THERMAL))
        total += current * complex(math.cos(order * angle), -math.sin(order * angle))
    return 2 * abs(total) / points


# -----------------------------------------------------------------------------
# Kit runs at tt
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ppf(tmp_path_factory):
    path = tmp_path_factory.mktemp("ppf") / "ppf_array.spice"
    path.write_text(PpfArray().schematic())
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory, ppf):
    folder = tmp_path_factory.mktemp("limiter")
    tasks = {offset: (lambda offset=offset: harmonics(folder / f"offset_{offset * 1e3:g}", ppf, offset=offset))
             for offset in (0.0, 10e-3, -10e-3, 20e-3)}
    tasks["fixed"] = lambda: harmonics(folder / "fixed", ppf, bias=FixedBias(0.2))
    return dict(zip(tasks, limiter.run_all(5, list(tasks.values()))))


@pytest.fixture(scope="module")
def limiter_vbe(tmp_path_factory):
    """VBE of one limiter half at its quiescent current, from a separate diode run."""
    body = "\n".join(["Iq 0 b 0.4m", "XQ b b 0 0 npn13G2 Nx=4", ".control", "op", "let vbe = v(b)",
                      "echo \"vbe = $&vbe\"", ".endc"])
    return kitsim.simulate(tmp_path_factory.mktemp("vbe"), "vbe", body, ["vbe"], "tt")["vbe"]


def test_harmonics_at_tt_against_a_hard_switched_pair(runs):
    run = runs[0.0]
    square_i1 = square_harmonic(limiter.TAIL, 1)

    assert run.i.i1 == pytest.approx(square_i1, rel=0.1)
    # The kit's pair is softer, so I3 and h sit under the square wave's
    assert 0.6 < run.i.i3 / square_harmonic(limiter.TAIL, 3) < 1.2
    assert 0.6 < run.i.h / (1 / 3) < 1.2
    assert run.q.h == pytest.approx(run.i.h, rel=0.05)


def test_harmonics_at_tt_against_the_ideal_pair_on_the_filter_amplitude(runs):
    run = runs[0.0]

    assert run.i.i1 == pytest.approx(tanh_harmonic(limiter.TAIL, AMPLITUDE, 1), rel=0.05)
    assert run.i.i3 == pytest.approx(tanh_harmonic(limiter.TAIL, AMPLITUDE, 3), rel=0.1)


def test_tripled_quadrature_reads_minus_ninety(runs):
    run = runs[0.0]

    assert run.phase_deg == pytest.approx(-90, abs=1.0)
    assert abs(run.imbalance_db) < 0.2


def test_second_harmonic_rises_with_offset_of_either_sign(runs):
    zero, plus, minus, double = runs[0.0], runs[10e-3], runs[-10e-3], runs[20e-3]

    assert zero.i.second < 2e-3
    assert plus.i.i2 > 50 * zero.i.i2
    assert plus.i.i2 == pytest.approx(minus.i.i2, rel=0.03)
    assert minus.i.i2 == pytest.approx(plus.i.i2, rel=0.03)
    assert double.i.i2 == pytest.approx(2 * plus.i.i2, rel=0.1)
    assert plus.q.i2 < 0.01 * plus.i.i2


def test_second_harmonic_against_shifted_crossings(runs):
    run = runs[10e-3]
    crossing = math.asin(10e-3 / AMPLITUDE)

    assert run.i.i2 == pytest.approx(square_harmonic(limiter.TAIL, 2, crossing), rel=0.25)
    assert run.i.i2 == pytest.approx(tanh_harmonic(limiter.TAIL, AMPLITUDE, 2, 10e-3), rel=0.1)


def test_tail_sits_at_the_drop_or_under_the_fixed_bias(runs, limiter_vbe):
    tracking, fixed = runs[0.0], runs["fixed"]

    # Diode and limiter run at one density, so their VBE cancel
    assert tracking.tail_quiescent_v == pytest.approx(tracking.drop_v, abs=0.01)
    assert tracking.drop_v == pytest.approx(TrackingBias().drop, rel=0.2)
    assert fixed.bias_v == pytest.approx(1.0, abs=1e-6)
    assert fixed.tail_quiescent_v == pytest.approx(1.0 - limiter_vbe, abs=0.005)
    assert fixed.tail_min_v < fixed.tail_quiescent_v


def test_measured_offset_balances_the_pair(tmp_path, ppf):
    sample = harmonics(tmp_path / "sample", ppf, seed=3)
    nulled, doubled = limiter.run_all(2, [
        lambda: harmonics(tmp_path / "nulled", ppf, seed=3, offset=-sample.offset_i_v),
        lambda: harmonics(tmp_path / "doubled", ppf, seed=3, offset=sample.offset_i_v)])

    assert abs(sample.offset_i_v) > 2e-3
    assert nulled.offset_i_v == pytest.approx(sample.offset_i_v, abs=1e-5)
    assert abs(nulled.balance_a) < 0.01 * abs(sample.balance_a)
    assert doubled.balance_a == pytest.approx(2 * sample.balance_a, rel=0.05)
    # The area mismatch also moves the pair's capacitances, so some 20 GHz is left
    assert nulled.i.i2 < 0.6 * sample.i.i2 < doubled.i.i2


def test_mismatch_header_names_the_mismatch_sections():
    text = kitsim.header(kitsim.condition("slow"), seed=7)

    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch", "dio_ss"):
        assert section in text
    assert ".option seed=7" in text and ".temp 85" in text and ".param vdd=1.14" in text


# -----------------------------------------------------------------------------
# Waveform analysis on written waveforms
# -----------------------------------------------------------------------------

def square(moment, crossing=0.0):
    angle = math.fmod(OMEGA * moment, 2 * math.pi)
    return 1.0 if angle < math.pi + crossing or angle > 2 * math.pi - crossing else -1.0


def write_waves(path, tail=1e-3, q_scale=1.0, crossing=0.0, tails=(0.25, 0.26), sine=False,
                start=limiter.SETTLE, stop=limiter.SETTLE + limiter.PERIODS * PERIOD):
    """di, dq, ti and tq as wrdata writes them, Q leading I by a quarter period."""
    lines = []
    for index in range(round((stop - start) / STEP) + 1):
        moment = start + index * STEP
        if sine:
            di, dq = tail * math.sin(OMEGA * moment), tail * math.cos(OMEGA * moment)
        else:
            # Half a step off, so every edge falls between two samples
            di = tail * square(moment + PERIOD / 8 + STEP / 2, crossing)
            dq = q_scale * tail * square(moment + PERIOD / 8 + STEP / 2 + PERIOD / 4)
        ripple = 0.01 * math.cos(2 * OMEGA * moment)
        values = (di, dq, tails[0] + ripple, tails[1] + ripple)
        lines.append("  ".join(f"{moment:.12e}  {value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_square_wave_reads_the_hand_harmonics(tmp_path):
    i, q, _ = analyse(write_waves(tmp_path / "waves.txt", q_scale=1.1))

    assert i.i1 == pytest.approx(square_harmonic(1e-3, 1), rel=2e-3)
    assert i.i3 == pytest.approx(square_harmonic(1e-3, 3), rel=5e-3)
    assert i.h == pytest.approx(1 / 3, rel=5e-3)
    assert i.i2 < 1e-6 * i.i3
    run = LimiterRun("tt", None, 1.2, i, q, 0.2, 0.21, 1.0, 8e-4, 0.0)
    assert run.imbalance_db == pytest.approx(20 * math.log10(1.1), abs=0.01)
    assert run.phase_deg == pytest.approx(-90, abs=0.5)
    assert run.vce_peak_v == pytest.approx(1.2 + 0.25 - 0.2)


def test_shifted_crossings_read_the_hand_second_harmonic(tmp_path):
    crossing = 3 * OMEGA * STEP
    i, _, _ = analyse(write_waves(tmp_path / "waves.txt", crossing=crossing))

    assert i.i2 == pytest.approx(square_harmonic(1e-3, 2, crossing), rel=0.02)


@pytest.mark.parametrize("tails", [(0.25, 0.26), (0.26, 0.25)])
def test_lowest_tail_of_either_pair(tmp_path, tails):
    _, _, lowest = analyse(write_waves(tmp_path / "waves.txt", tails=tails))

    assert lowest == pytest.approx(0.24, abs=1e-6)


@pytest.mark.parametrize("case, message", [("missing.txt", "cannot read"), ("garbled.txt", "not a row of numbers"),
                                           ("short_row.txt", "columns")])
def test_bad_waveform_fails(case, message):
    with pytest.raises(LimiterError, match=message):
        analyse(CASES / case)


def test_waveform_short_of_the_window_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt", stop=limiter.SETTLE + 10 * PERIOD)

    with pytest.raises(LimiterError, match="short of the window"):
        analyse(path)


def test_waveform_without_a_third_harmonic_fails(tmp_path):
    with pytest.raises(LimiterError, match="no current at 30 GHz"):
        analyse(write_waves(tmp_path / "waves.txt", sine=True))


# -----------------------------------------------------------------------------
# Kit runs that must fail
# -----------------------------------------------------------------------------

def test_broken_filter_netlist_fails_the_kit_run(tmp_path):
    with pytest.raises(kitsim.KitError, match="ngspice"):
        harmonics(tmp_path, CASES / "broken_ppf.spice", bias=FixedBias(0.2))


def test_missing_filter_netlist_and_wrong_density_fail(tmp_path, ppf):
    with pytest.raises(LimiterError, match="no filter netlist"):
        harmonics(tmp_path, tmp_path / "absent.spice")
    with pytest.raises(LimiterError, match="must match"):
        harmonics(tmp_path, ppf, bias=TrackingBias(emitters=2))
    with pytest.raises(LimiterError, match="whole number"):
        harmonics(tmp_path, ppf, tail=0.81e-3, bias=FixedBias(0.2), mirror=True)
    with pytest.raises(kitsim.KitError, match="nokit"):
        harmonics(tmp_path, ppf, condition="nokit")


@pytest.mark.parametrize("reference, matched", [(50.4e-6, True), (49.6e-6, True), (50.6e-6, False),
                                                (49.4e-6, False)])
def test_diode_density_within_one_percent(reference, matched):
    bias = TrackingBias(reference=reference)
    if matched:
        limiter.check_density(bias, limiter.EMITTERS, limiter.TAIL)
    else:
        with pytest.raises(LimiterError, match="must match"):
            limiter.check_density(bias, limiter.EMITTERS, limiter.TAIL)


def test_bias_network_schematic():
    text = TrackingBias().schematic()

    assert ".subckt limiter_bias VDD IREF BIAS VSS" in text
    assert text.count("sg13_lv_pmos") == 3 and " m=" not in text
    assert "XQD BIAS BIAS DROP VSS npn13G2 Nx=1" in text
    assert TrackingBias().density() == pytest.approx(limiter.TAIL / 2 / limiter.EMITTERS)
    # Well under the filter's 250 ohm sections at 10 GHz
    assert 1 / (OMEGA * TrackingBias().capacitance) < 250 / 20


# -----------------------------------------------------------------------------
# Tank selectivity and offset budget
# -----------------------------------------------------------------------------

def test_selectivity_against_hand_value():
    # At Q_T = 8 the 20 GHz detuning is 2/3 - 3/2 = -5/6
    assert selectivity_db(8) == pytest.approx(10 * math.log10(1 + (8 * 5 / 6) ** 2), abs=1e-9)
    assert selectivity_db(8) == pytest.approx(16.575, abs=0.001)
    assert tank_gain(30e9, 8) == 1
    assert tank_gain(10e9, 6) == pytest.approx(1 / math.sqrt(1 + 16 ** 2))
    assert rejection_db(0.25e-3, 0.025e-3, 8) == pytest.approx(20 + 16.575, abs=0.001)


def linear_sweep(slope, top=0.06, step=0.005):
    return [(index * step, slope * index * step) for index in range(round(top / step) + 1)]


@pytest.mark.parametrize("quality", [6, 8, 10])
def test_budget_meets_twenty_db_exactly(quality):
    slope = 3 / AMPLITUDE
    budget = offset_budget(linear_sweep(slope), quality)

    assert budget == pytest.approx(10 ** ((selectivity_db(quality) - 20) / 20) / slope, rel=1e-9)
    assert rejection_db(1, slope * budget * 1.01, quality) < 20 < rejection_db(1, slope * budget * 0.99, quality)


def test_budget_either_side_of_the_quality_that_just_allows_a_part():
    slope, part = 3 / AMPLITUDE, 0.02
    # Q_T where 20 GHz on this part is exactly 20 dB down
    quality = 6 / 5 * math.sqrt((10 * slope * part) ** 2 - 1)

    assert offset_budget(linear_sweep(slope), quality * 1.01) > part
    assert offset_budget(linear_sweep(slope), quality * 0.99) < part


@pytest.mark.parametrize("points", [
    [(0, 0), (0.01, 0.2), (-0.01, 0.4), (0.02, 0.9)],
    [(0, 0), (-0.01, 0.4), (0.01, 0.2), (0.02, 0.9)],
    [(0, 0), (0.01, 0.4), (-0.01, 0.2), (0.02, 0.9)],
    [(0.02, 0.9), (-0.01, 0.2), (0.01, 0.4), (0, 0)]])
def test_budget_takes_the_worse_sign_in_either_order(points):
    allowed = 10 ** ((selectivity_db(8) - 20) / 20)

    assert offset_budget(points, 8) == pytest.approx(0.01 + 0.01 * (allowed - 0.4) / 0.5, rel=1e-9)


@pytest.mark.parametrize("points, message", [
    ([(0.01, 0.1), (0.02, 0.9)], "point at zero"),
    ([(0, 0.9), (0.01, 1.0)], "at zero offset"),
    ([(0, 0), (0.01, 0.1), (0.02, 0.2)], "beyond"),
    ([(0, 0), (0.01, math.nan), (0.02, 0.9)], "not a finite"),
    ([(0, 0), (0.01, -0.1), (0.02, 0.9)], "not a finite")])
def test_bad_sweep_fails(points, message):
    with pytest.raises(LimiterError, match=message):
        offset_budget(points, 8)


@pytest.mark.parametrize("points", [
    [(0, 0.001), (0.01, 0.2), (-0.01, 0.4), (0.02, 0.9)],
    [(0.02, 0.9), (0.01, 0.2), (-0.01, 0.4), (0, 0.001)]])
def test_equivalent_offset_reads_the_sweep_backwards(points):
    assert limiter.equivalent_offset(points, 0.65) == pytest.approx(0.015, rel=1e-9)
    assert limiter.equivalent_offset(points, 0.4) == pytest.approx(0.01, rel=1e-9)
    assert limiter.equivalent_offset(points, 0.0005) == 0
    with pytest.raises(LimiterError, match="beyond the sweep"):
        limiter.equivalent_offset(points, 0.91)
    with pytest.raises(LimiterError, match="finite"):
        limiter.equivalent_offset(points, math.nan)


def test_bad_spur_fails():
    with pytest.raises(LimiterError, match="spur"):
        rejection_db(1, math.nan, 8)
    with pytest.raises(LimiterError, match="carrier"):
        rejection_db(0, 0.1, 8)
