# -----------------------------------------------------------------------------
# test_coil_check.py       Coil continuity check on good and broken coils
# -----------------------------------------------------------------------------

import klayout.db as db
import pytest

from gaitrip.checks import coil as check
from gaitrip.inductor import Spiral
from gaitrip.primitives.spiral import IND_TEXT, TOPMETAL1, TOPMETAL2, TOPVIA2, Coil

TWO_TURNS = Spiral(2, 5.0, 2.0, 56.0)


def written(folder, spiral, name="coil", damage=None, at=(0, 0)):
    """A GDS whose top cell holds the coil, damaged in place where asked."""
    path = folder / f"{name}.gds"
    Coil(spiral).write(path, name)
    if damage:
        layout = db.Layout()
        layout.read(str(path))
        damage(layout, layout.cell(name))
        layout.write(str(path))
    return path


def clear(layer):
    return lambda layout, cell: cell.shapes(layout.layer(*layer)).clear()


def bridge(layout, cell):
    """TopMetal2 across the gap between the two turns on the right side."""
    spiral = TWO_TURNS
    x = spiral.inner / 2 + spiral.width - 0.5
    cell.shapes(layout.layer(*TOPMETAL2)).insert(db.DBox(x, -2, x + spiral.spacing + 1, 2))


def island(layout, cell):
    cell.shapes(layout.layer(*TOPMETAL2)).insert(db.DBox(-3, -3, 3, 3))


# -----------------------------------------------------------------------------
# Good coils
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("spiral", [Spiral(), TWO_TURNS, Spiral(3, 4.0, 2.0, 44.0), Spiral(4, 4.0, 2.0, 44.0)])
def test_drawn_coils_are_one_path(tmp_path, spiral):
    findings = check.check(written(tmp_path, spiral), "coil")
    assert [finding.passed for finding in findings] == [True]
    assert findings[0].vias == [spiral.vias_per_side ** 2] * 2 * spiral.crossings


def test_main_passes_the_built_coil(tmp_path, capsys):
    assert check.main([f"{written(tmp_path, TWO_TURNS)}:coil"]) == 0
    assert "coil check passed: 1 coils" in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Broken coils
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("damage, message", [
    (clear(TOPVIA2),   "lands on 0 TopMetal2 pieces"),
    (clear(TOPMETAL1), "0 TopMetal1 pieces"),
    (bridge,           "1 TopMetal2 and 1 TopMetal1 pieces"),
    (island,           "3 TopMetal2 and 1 TopMetal1 pieces"),
])
def test_broken_coil_fails(tmp_path, capsys, damage, message):
    path = written(tmp_path, TWO_TURNS, damage=damage)
    findings = check.check(path, "coil")
    assert not findings[0].passed and message in findings[0].failure
    assert check.main([f"{path}:coil"]) == 1
    assert "FAIL: coil check failed on 1 of 1 coils" in capsys.readouterr().out


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_the_broken_one_of_two_is_named(tmp_path, capsys, order):
    paths = {"good": written(tmp_path, TWO_TURNS, "good"), "bad": written(tmp_path, TWO_TURNS, "bad", clear(TOPVIA2))}
    assert check.main([f"{paths[name]}:{name}" for name in order]) == 1
    output = capsys.readouterr().out
    assert "coil 1 of bad: underpass 1 lands on 0" in output
    assert "coil 1 of good: 2 turn(s), one path from LA to LB" in output


# -----------------------------------------------------------------------------
# Inputs the check cannot judge
# -----------------------------------------------------------------------------

def drop_lb(layout, cell):
    shapes = cell.shapes(layout.layer(*IND_TEXT))
    kept = [shape.text for shape in shapes.each(db.Shapes.STexts) if shape.text_string != "LB"]
    shapes.clear()
    for text in kept:
        shapes.insert(text)


@pytest.mark.parametrize("argument, message", [
    ("{coil}:nokit_cell", "holds no cell nokit_cell"),
    ("{missing}:coil",    "cannot open"),
    ("{text}:coil",       "not a GDS file"),
    ("{empty}:empty",     "holds no coil"),
    ("{no_lb}:coil",      "not LA and LB"),
    ("{coil}",            "is not GDS:CELL"),
])
def test_undecidable_input_fails(tmp_path, capsys, argument, message):
    (tmp_path / "text.gds").write_text("not a layout\n")
    empty = db.Layout()
    empty.create_cell("empty")
    empty.write(str(tmp_path / "empty.gds"))
    (tmp_path / "lb").mkdir()
    paths = {"coil": written(tmp_path, TWO_TURNS), "missing": tmp_path / "missing.gds", "text": tmp_path / "text.gds",
             "empty": tmp_path / "empty.gds", "no_lb": written(tmp_path / "lb", TWO_TURNS, damage=drop_lb)}
    assert check.main([argument.format(**paths)]) == 2
    output = capsys.readouterr().out
    assert output.startswith("FAIL: coil check cannot run") and message in output
