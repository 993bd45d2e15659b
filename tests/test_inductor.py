# -----------------------------------------------------------------------------
# test_inductor.py         Spiral pi model, its subcircuit and hand numbers
# -----------------------------------------------------------------------------

import pytest

from gaitrip import benches, inductor, templates
from gaitrip.checks import spiral as check
from gaitrip.checks.spiral import Corner
from gaitrip.inductor import GeometryError, Spiral
from gaitrip.measure.figures import FigureError, run_ngspice
from gaitrip.primitives.spiral import SpiralCell

GEOMETRIES  = [Spiral(1, 10.0, 2.0, 140.0), Spiral(2, 5.0, 2.0, 56.0), Spiral(3, 4.0, 2.0, 44.0)]
FREQUENCY   = 30e9

# Hand calculation of the default spiral (d_in 140 um, d_out 160 um, d_avg 150 um, rho 0.0667)
# Wheeler: 2.25 mu0 150 um / (1 + 3.55 * 0.0667) = 424.12 pH / 1.2367
WHEELER_H   = 342.95e-12
# Centre line 150 um: 8 tan(22.5 deg) 150 = 497.06 um of coil, plus two 20 um
# leads = 537.06 um, 53.71 sq at 0.011 ohm/sq
HAND_OHMS   = 0.5908

def within(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


def bench(folder, spiral, *, temperature=inductor.TNOM, include=None, edit=None):
    """The spiral bench on a cell holding one inductor2 of this geometry, edited where asked."""
    if include is None:
        include = folder / "inductor2.spice"
        include.write_text(inductor.subcircuit())
    cell = folder / "spiral.spice"
    cell.write_text(SpiralCell(spiral).schematic())
    text = templates.render("benches/spiral.sp.j2", **benches.SPIRAL)
    source = folder / "bench.sp"
    source.write_text(edit(text) if edit else text)
    deck = folder / "spiral.sp"
    deck.write_text(check.deck(source, [include, cell], Corner("run", temperature)))
    return deck


# -----------------------------------------------------------------------------
# Python model against the SPICE subcircuit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("spiral, temperature", [(spiral, None) for spiral in GEOMETRIES] + [(GEOMETRIES[1], 85)],
                         ids=["default", "two_turns", "three_turns", "two_turns_85c"])
def test_subcircuit_matches_model(tmp_path, spiral, temperature):
    temperature = inductor.TNOM if temperature is None else temperature
    figures = run_ngspice(bench(tmp_path, spiral, temperature=temperature), cwd=tmp_path,
                          names=["l_ph", "q"], timeout_s=60)
    model = inductor.figures(spiral, FREQUENCY, temperature)
    assert figures["l_ph"] == pytest.approx(model.inductance_ph, rel=0.01)
    assert figures["q"] == pytest.approx(model.q, rel=0.01)


# -----------------------------------------------------------------------------
# Hand calculation
# -----------------------------------------------------------------------------

def test_inductance_matches_wheeler():
    series = inductor.elements(Spiral(), FREQUENCY).inductance
    assert within(series, WHEELER_H, 0.10)

    # A model off by a factor of 2, or just past the bound, is caught
    assert not within(2 * series, WHEELER_H, 0.10)
    assert not within(series / 2, WHEELER_H, 0.10)
    assert not within(1.101 * WHEELER_H, WHEELER_H, 0.10)


def test_dc_resistance_matches_hand_calculation():
    resistance = inductor.figures(Spiral()).dc_resistance
    assert within(resistance, HAND_OHMS, 0.01)

    assert not within(2 * resistance, HAND_OHMS, 0.01)
    assert not within(1.011 * HAND_OHMS, HAND_OHMS, 0.01)


# -----------------------------------------------------------------------------
# Geometry rules
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("geometry, message", [
    ((0, 10.0, 2.0, 140.0),    "turns"),
    ((1.5, 10.0, 2.0, 140.0),  "turns"),
    ((1, 1.99, 2.0, 140.0),    r"width 1\.99 .*TM2\.a"),
    ((2, 5.0, 1.99, 56.0),     r"spacing 1\.99 .*TM2\.b"),
    ((2, 5.0, 2.0, 40.0),      r"inner diameter 40 .*too small"),
    ((1, 10.005, 2.0, 140.0),  r"width .*grid"),
    ((1, 10.0, 2.0, 140.001),  r"inner .*grid"),
    ((True, 10.0, 2.0, 140.0), "turns"),
    ((1, float("nan"), 2.0, 140.0), "width must be a finite"),
    ((1, 10.0, float("inf"), 140.0), "spacing must be a finite"),
])
def test_impossible_geometry_is_refused(geometry, message):
    with pytest.raises(GeometryError, match=message):
        Spiral(*geometry)


def test_minimum_width_and_spacing_are_accepted():
    spiral = Spiral(2, 2.0, 2.0, 56.0)
    assert (spiral.width, spiral.spacing) == (2.0, 2.0)


# -----------------------------------------------------------------------------
# Broken SPICE output
# -----------------------------------------------------------------------------

def test_deck_without_q_fails(tmp_path):
    deck = bench(tmp_path, Spiral(), edit=lambda text: text.replace('echo "q = $&q"\n', ""))
    with pytest.raises(FigureError, match="q not found"):
        run_ngspice(deck, cwd=tmp_path, names=["l_ph", "q"], timeout_s=60)


def test_nan_q_fails(tmp_path):
    # ngspice refuses a division by zero, so the NaN is made as ln(0) - ln(0)
    nan = 'let void = ln(0 * real(z))\nlet q = void - void\necho "q = $&q"\n'
    deck = bench(tmp_path, Spiral(), edit=lambda text: text.replace('echo "q = $&q"\n', nan))
    with pytest.raises(FigureError, match="not a finite number"):
        run_ngspice(deck, cwd=tmp_path, names=["l_ph", "q"], timeout_s=60)


def test_missing_subcircuit_fails(tmp_path):
    deck = bench(tmp_path, Spiral(), include=tmp_path / "missing.spice")
    with pytest.raises(FigureError, match="missing.spice"):
        run_ngspice(deck, cwd=tmp_path, names=["l_ph", "q"], timeout_s=60)


# -----------------------------------------------------------------------------
# Low frequency, resonance and table
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("spiral", GEOMETRIES, ids=["default", "two_turns", "three_turns"])
def test_low_frequency_resistance_is_dc(spiral):
    result = inductor.figures(spiral, 1e6)
    assert result.resistance == pytest.approx(result.dc_resistance, rel=0.02)


@pytest.mark.parametrize("spiral", GEOMETRIES, ids=["default", "two_turns", "three_turns"])
def test_reactance_changes_sign_at_self_resonance(spiral):
    resonance = inductor.self_resonance(spiral)
    assert inductor.impedance(spiral, resonance * 0.999).imag > 0
    assert inductor.impedance(spiral, resonance * 1.001).imag < 0


def test_table_names_commit_and_every_geometry():
    text = inductor.table("abc1234")
    assert "abc1234" in text

    rows = [line.split() for line in text.splitlines() if line[:1].isdigit()]
    assert len(rows) == len(inductor.TABLE)
    for row, (turns, width, spacing, inner) in zip(rows, inductor.TABLE):
        assert row[:4] == [f"{turns}", f"{width:g}", f"{spacing:g}", f"{inner:g}"]


# -----------------------------------------------------------------------------
# Capacitance scale of a sensitivity copy
# -----------------------------------------------------------------------------

def port_susceptance(folder, scale, frequency=500e9):
    """Im(Y) into LA with LB and the substrate grounded, far above self-resonance."""
    include = folder / f"inductor2_{scale:g}.spice"
    include.write_text(inductor.subcircuit(scale))
    deck = folder / f"scale_{scale:g}.sp"
    deck.write_text("\n".join([
        "* capacitance scale", f".include {include}",
        "Iin 0 la dc 0 ac 1", "Xl la 0 0 inductor2 w=10u s=2u d=140u nr_r=2",
        ".control", f"ac lin 1 {frequency:g} {frequency:g}", "let b = imag(1 / v(la))", 'echo "b = $&b"',
        ".endc", ".end", ""]))
    return run_ngspice(deck.name, cwd=folder, names=["b"], timeout_s=60)["b"]


def test_capacitance_scale_moves_every_capacitance(tmp_path):
    plain, raised = port_susceptance(tmp_path, 1.0), port_susceptance(tmp_path, 1.3)
    assert raised / plain == pytest.approx(1.3, rel=0.05)
    assert "scaled by 1.3" in inductor.subcircuit(1.3)
    assert "scaled" not in inductor.subcircuit()


@pytest.mark.parametrize("scale", [0, -1.3, float("nan")])
def test_capacitance_scale_must_be_positive(scale):
    with pytest.raises(GeometryError, match="capacitance scale"):
        inductor.subcircuit(scale)
