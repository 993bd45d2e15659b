# -----------------------------------------------------------------------------
# test_networks.py         Trap and notch impedance sweeps and their figures
# -----------------------------------------------------------------------------

import math

import pytest

from blocks.tripler.design import DESIGN
from blocks.tripler.sizing import SizingError, networks
from blocks.tripler.sizing.networks import Networks, Sweep, formula_resonance, sweep_of
from gaitrip import inductor


# -----------------------------------------------------------------------------
# Sampled impedance
# -----------------------------------------------------------------------------

def sweep(magnitudes):
    frequencies = tuple(1e9 * (index + 1) for index in range(len(magnitudes)))
    return Sweep(frequencies, tuple(complex(value) for value in magnitudes))


def test_impedance_between_points_is_linear():
    found = Sweep((1e9, 2e9, 3e9), (10 + 0j, 20 + 10j, 0j))

    assert found.at(1.5e9) == pytest.approx(15 + 5j)
    assert found.at(2.75e9) == pytest.approx(5 + 2.5j)
    assert found.at(1e9) == 10 and found.at(3e9) == 0


@pytest.mark.parametrize("frequency", [0.99e9, 3.01e9])
def test_impedance_outside_the_sweep_fails(frequency):
    with pytest.raises(SizingError, match="outside the sweep"):
        Sweep((1e9, 2e9, 3e9), (1, 2, 3)).at(frequency)


@pytest.mark.parametrize("magnitudes, peak, dip", [((1, 5, 3, 0.5, 2), 2e9, 4e9), ((2, 0.5, 3, 5, 1), 4e9, 2e9),
                                                    ((1, 5, 5, 0.5, 0.5), 2e9, 4e9)])
def test_peak_and_dip_in_both_orders_and_the_first_on_a_tie(magnitudes, peak, dip):
    found = sweep(magnitudes)

    assert found.peak() == (peak, 5)
    assert found.dip() == (dip, 0.5)


def test_peak_and_dip_use_the_magnitude():
    found = Sweep((1e9, 2e9, 3e9), (-4 + 0j, 3j, 1 - 1j))

    assert found.peak() == (1e9, 4)
    assert found.dip() == (3e9, pytest.approx(math.sqrt(2)))


def test_interior_peaks_leave_out_the_ends():
    assert sweep((9, 1, 4, 2, 3, 2, 8)).interior_peaks() == [(3e9, 4), (5e9, 3)]
    assert sweep((1, 2, 3)).interior_peaks() == []


def test_sweep_of_columns():
    found = sweep_of([1e9, 2e9, 3e9], [1.0, 2.0, 3.0], [-1.0, 0.0, 1.0])
    assert found.impedances == (1 - 1j, 2 + 0j, 3 + 1j)


@pytest.mark.parametrize("columns", [([1e9, 2e9], [1, 2], [0, 0]), ([1e9, 2e9, 3e9], [1, 2, 3], [0, 0])])
def test_short_or_unequal_columns_fail(columns):
    with pytest.raises(SizingError, match="equal columns"):
        sweep_of(*columns)


def test_formula_resonance():
    # 1 nH with 1 pF: 1 / (2 pi sqrt(1e-21)) = 5.0329 GHz
    assert formula_resonance(1e-9, 1e-12) == pytest.approx(5.0329212e9, rel=1e-7)
    assert formula_resonance(DESIGN.trap.inductance, DESIGN.trap.capacitance) == pytest.approx(DESIGN.trap.resonance())
    assert formula_resonance(DESIGN.notch.inductance, DESIGN.notch.capacitance) == \
        pytest.approx(DESIGN.notch.resonance())


@pytest.mark.parametrize("values", [(0.0, 1e-12), (1e-9, -1e-12), (math.nan, 1e-12), (1e-9, math.inf)])
def test_formula_resonance_refuses_nonsense(values):
    with pytest.raises(SizingError, match="positive and finite"):
        formula_resonance(*values)


def test_asymmetry_is_taken_on_the_p_side():
    side_p = Sweep((10e9, 30e9), (100 + 0j, 100j))
    side_n = Sweep((10e9, 30e9), (101 + 0j, 98j))
    found = Networks("tt", side_p, side_p, side_p, side_n, {}, {})

    assert found.asymmetry(10e9) == pytest.approx(0.01)
    assert found.asymmetry(30e9) == pytest.approx(0.02)
    assert found.asymmetry(20e9) == pytest.approx(abs((50 + 50j) - (50.5 + 49j)) / abs(50 + 50j))


# -----------------------------------------------------------------------------
# Kit runs at tt
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def includes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    notch = DESIGN.notch
    spiral = notch.spiral

    # The notch's spiral and one of its capacitors in series, with the spiral on the P side only
    lopsided = "\n".join([".subckt lopsided P N VSS",
                          f"XL P M VSS inductor2 w={spiral.width:g}u s={spiral.spacing:g}u d={spiral.inner:g}u "
                          f"nr_r={spiral.turns}",
                          f"XC M N cap_cmim w={notch.capacitor_side:g}u l={notch.capacitor_side:g}u",
                          ".ends", ""])
    texts = {"inductor2": inductor.subcircuit(), "trap": DESIGN.trap.schematic(), "notch": notch.schematic(),
             "lopsided": lopsided}
    paths = []
    for name, text in texts.items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


@pytest.fixture(scope="module")
def notch_sweeps(tmp_path_factory, includes):
    circuits = {"notch": networks.notch_circuit(),
                "side_p": networks.side_circuit("p", DESIGN.notch.name, "sp"),
                "side_n": networks.side_circuit("n", DESIGN.notch.name, "sn"),
                "lopsided_p": networks.side_circuit("p", "lopsided", "lp"),
                "lopsided_n": networks.side_circuit("n", "lopsided", "ln")}
    return networks.run_impedances(tmp_path_factory.mktemp("notch"), "tt", circuits, includes,
                                   networks.NOTCH_SWEEP, "notch")


def test_trap_resonance_against_the_formula(tmp_path, includes):
    found = networks.run_impedances(tmp_path, "tt", {"trap": networks.trap_circuit()}, includes,
                                    networks.TRAP_SWEEP, "trap")["trap"]
    formula = formula_resonance(DESIGN.trap.inductance, DESIGN.trap.capacitance)

    assert found.peak()[0] == pytest.approx(formula, rel=0.15)


def test_notch_resonance_against_the_formula(notch_sweeps):
    formula = formula_resonance(DESIGN.notch.inductance, DESIGN.notch.capacitance)
    assert notch_sweeps["notch"].dip()[0] == pytest.approx(formula, rel=0.05)


@pytest.mark.parametrize("frequency", [20e9, 30e9])
def test_notch_looks_the_same_from_both_sides(notch_sweeps, frequency):
    design = Networks("tt", notch_sweeps["notch"], notch_sweeps["notch"], notch_sweeps["side_p"],
                      notch_sweeps["side_n"], {}, {})
    lopsided = Networks("tt", notch_sweeps["notch"], notch_sweeps["notch"], notch_sweeps["lopsided_p"],
                        notch_sweeps["lopsided_n"], {}, {})

    assert design.asymmetry(frequency) < 1e-6
    assert lopsided.asymmetry(frequency) > 0.01


# -----------------------------------------------------------------------------
# ngspice stand-in
# -----------------------------------------------------------------------------

FAKE = """#!{python}
import os, re, sys
deck = open(sys.argv[-1]).read()
name = re.search(r"^wrdata (\\S+)", deck, re.M).group(1)
if os.environ["FAKE_WAVES"] == "garbled":
    open(name, "w").write("5e9 1.0 5e9 oops\\n")
print("done = 1")
"""


@pytest.mark.parametrize("waves, message", [("none", "cannot read"), ("garbled", "not a row of numbers")])
def test_missing_or_garbled_sweep_fails(tmp_path, fake_ngspice, waves, message):
    # A file left by an earlier run must not stand in for a run that wrote none
    fake_ngspice.setenv("FAKE_WAVES", waves)
    folder = tmp_path / "trap"
    folder.mkdir()
    (folder / "trap_tt.txt").write_text("".join(f"{value:g} 1 {value:g} 0\n" for value in (5e9, 6e9, 7e9)))
    with pytest.raises(SizingError, match=message):
        networks.run_impedances(folder, "tt", {"trap": networks.trap_circuit()}, [], networks.TRAP_SWEEP, "trap")
