# -----------------------------------------------------------------------------
# test_resonance.py        Spiral self-resonances as the tripler drives them
# -----------------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from blocks.tripler.design import DESIGN
from blocks.tripler.sizing import SizingError, resonance
from blocks.tripler.sizing.networks import Sweep, run_impedances
from blocks.tripler.sizing.resonance import NOTCH_LIMIT, Resonances, SpiralResonance, resonances_of, self_resonance
from blocks.tripler.sizing.tables import resonance_table
from gaitrip import inductor


def reactance(crossing, points=(40e9, 41e9, 42e9, 43e9, 44e9, 45.5e9, 46e9, 47e9, 48e9)):
    """Planted sweep whose reactance falls through zero at crossing, straight between the points."""
    return Sweep(points, tuple(complex(5, (crossing - point) / 1e8) for point in points))


def planted(notch, tank=100.2e9, trap=45.3e9):
    return {"tank": reactance(tank, (99e9, 100e9, 101e9)), "trap": reactance(trap), "notch": reactance(notch)}


# -----------------------------------------------------------------------------
# Crossing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("reactances, expected", [((3.0, -1.0), 45.5e9), ((1.0, -3.0), 44.5e9)])
def test_crossing_between_unequal_points_in_both_orders(reactances, expected):
    found = Sweep((44e9, 46e9), tuple(complex(1, value) for value in reactances))
    assert self_resonance(found) == pytest.approx(expected, rel=1e-12)


def test_crossing_on_a_point_and_the_first_of_two():
    on_point = Sweep((44e9, 45e9, 46e9), (2j, 0j, -2j))
    twice = Sweep((40e9, 41e9, 42e9, 43e9, 44e9), (1j, -1j, -2j, 1j, -1j))

    assert self_resonance(on_point) == 45e9
    assert self_resonance(twice) == pytest.approx(40.5e9)


@pytest.mark.parametrize("found, message", [
    (Sweep((40e9, 41e9, 42e9), (3j, 2j, 1j)), "stays inductive"),
    (Sweep((40e9, 41e9, 42e9), (-1j, -2j, 1j)), "below the sweep"),
    (Sweep((40e9, 41e9, 42e9), (0j, -2j, -3j)), "below the sweep"),
    (Sweep((40e9, 41e9, 42e9), (1j, complex(0, math.nan), -1j)), "not finite"),
    (Sweep((40e9, 41e9, 42e9), (1j, complex(math.inf, 0), -1j)), "not finite"),
    (Sweep((40e9, 42e9, 41e9), (1j, 0.5j, -1j)), "do not rise"),
    (Sweep((40e9, 40e9, 41e9), (1j, 0.5j, -1j)), "do not rise"),
    (Sweep((math.nan, 41e9, 42e9), (1j, 0.5j, -1j)), "positive and finite"),
    (Sweep((40e9, 41e9), (1j, 0.5j, -1j)), "as many impedances"),
    (Sweep((40e9,), (1j,)), "as many impedances"),
])
def test_sweep_without_a_crossing_or_garbled_fails(found, message):
    with pytest.raises(SizingError, match=message):
        self_resonance(found)


# -----------------------------------------------------------------------------
# 45 GHz limit on the notch
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("notch, clears", [(44.99e9, False), (45.01e9, True)])
def test_notch_judged_either_side_of_45_ghz(notch, clears):
    found = resonances_of("tt", planted(notch))

    assert found.notch.frequency == pytest.approx(notch, rel=1e-12)
    assert found.notch_clears is clears
    assert (found.notch_margin > 0) is clears
    assert found.notch_margin == pytest.approx(notch / 45e9 - 1, rel=1e-9)


def test_missing_or_flat_spiral_sweep_fails():
    sweeps = planted(46e9)
    del sweeps["trap"]
    with pytest.raises(SizingError, match="trap spiral at tt"):
        resonances_of("tt", sweeps)

    sweeps = planted(46e9)
    sweeps["notch"] = Sweep((40e9, 41e9, 42e9), (3j, 2j, 1j))
    with pytest.raises(SizingError, match="notch spiral at tt: the reactance stays inductive"):
        resonances_of("tt", sweeps)


def test_table_gives_each_scale_in_its_column():
    def planted(tank, trap, notch):
        return Resonances("tt", SpiralResonance("tank", tank), SpiralResonance("trap", trap),
                          SpiralResonance("notch", notch))

    # Given out of order, so that the columns must be sorted by scale
    study = SimpleNamespace(resonances={1.3: planted(90.91e9, 39.85e9, 42.37e9),
                                        0.7: planted(123.89e9, 54.30e9, 56.65e9),
                                        1.0: planted(103.65e9, 45.43e9, 47.99e9)})
    lines = resonance_table(study).splitlines()

    assert "C × 0.7" in lines[1] and lines[1].index("C × 0.7") < lines[1].index("C × 1 ") < lines[1].index("C × 1.3")
    assert lines[3].split()[-3:] == ["123.89", "103.65", "90.91"]
    assert lines[4].split()[-3:] == ["54.30", "45.43", "39.85"]
    assert lines[5].split()[-3:] == ["56.65", "47.99", "42.37"]
    assert lines[5].startswith("Notch spiral")


# -----------------------------------------------------------------------------
# Kit runs at tt
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def includes(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "inductor2.spice"
    path.write_text(inductor.subcircuit())
    return [path]


@pytest.fixture(scope="module")
def found(tmp_path_factory, includes):
    return resonance.self_resonances(tmp_path_factory.mktemp("spirals"), "tt", includes)


@pytest.mark.parametrize("label, spiral", [("tank", DESIGN.spiral), ("trap", DESIGN.trap.spiral)])
def test_one_ended_spirals_against_the_python_model(found, label, spiral):
    # The model is symmetric, so the trap fed at its emitter end matches the model's figure into LA
    assert getattr(found, label).frequency == pytest.approx(inductor.self_resonance(spiral), rel=0.01)


def test_notch_spiral_against_its_differential_lc(tmp_path, includes, found):
    spiral = DESIGN.notch.spiral
    values = inductor.elements(spiral)
    shunt = values.oxide_c * values.substrate_c / (values.oxide_c + values.substrate_c)
    capacitance = values.series_c + shunt / 2
    hand = 1 / (2 * math.pi * math.sqrt(values.inductance * capacitance))

    # The hand value takes the substrate resistance as open and the coil as lossless. Each moves the crossing by
    # under the square of its ratio, 1 / (w Rsub Csub) and R / (w L), which sets the tolerance (about 0.5 %).
    omega = 2 * math.pi * hand
    tolerance = (1 / (omega * values.substrate_r * values.substrate_c)) ** 2 + \
        (values.resistance / (omega * values.inductance)) ** 2
    sweeps = run_impedances(tmp_path, "tt", {"ideal": resonance.notch_circuit(label="ideal", ideal_returns=True)},
                            includes, resonance.SWEEP, "notch")
    ideal = self_resonance(sweeps["ideal"])

    assert tolerance < 0.01
    assert ideal == pytest.approx(hand, rel=tolerance)

    # The rppd returns lower it through their body capacitance, by about 3 %
    assert 0 < 1 - found.notch.frequency / ideal < 0.05


def test_notch_clears_45_ghz_at_tt(found):
    assert found.notch.frequency > NOTCH_LIMIT and found.notch_clears


# -----------------------------------------------------------------------------
# Runs that cannot be read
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
def test_missing_or_garbled_run_fails(tmp_path, fake_ngspice, includes, waves, message):
    # A file left by an earlier run must not stand in for a run that wrote none
    fake_ngspice.setenv("FAKE_WAVES", waves)
    row = "".join(f" {value:g} 0 {value:g} 1" for value in range(3))
    (tmp_path / "spirals_tt.txt").write_text("".join(f"{value:g}{row}\n" for value in (5e9, 6e9, 7e9)))
    with pytest.raises(SizingError, match=message):
        resonance.self_resonances(tmp_path, "tt", includes)


def test_missing_model_or_condition_fails(tmp_path, includes):
    with pytest.raises(SizingError, match="include file missing"):
        resonance.self_resonances(tmp_path, "tt", [tmp_path / "absent.spice"])
    with pytest.raises(SizingError, match="no operating condition named 'typical'"):
        resonance.self_resonances(tmp_path, "typical", includes)
