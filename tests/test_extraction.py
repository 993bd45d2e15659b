# -----------------------------------------------------------------------------
# test_extraction.py       RC extraction with coils put back as inductor2
# -----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from gaitrip import extraction, inductor
from gaitrip.extraction import ExtractionError
from gaitrip.inductor import Spiral
from gaitrip.primitives.spiral import Coil, SpiralCell

CASES = Path(__file__).resolve().parent / "cases" / "extraction"
PORTS = ["LA", "LB", "VSS"]
PAIR_PORTS = ["LA1", "LB1", "LA2", "LB2"]

TOPMETAL2       = (134, 0)
TOPMETAL2_TEXT  = (134, 25)
TOPMETAL2_PIN   = (134, 2)
IND_TEXT        = (27, 25)
TEXT            = (63, 0)
STUB            = 20.0          # um, lead stubs of the two-coil cell
GAP             = 20.0          # um between the markers of the two-coil cell
SCALE           = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def default_cell(tmp_path):
    gds = tmp_path / "spiral.gds"
    SpiralCell().build(tmp_path / "work", gds, tmp_path / "spiral.spice")
    return gds


def elements(text):
    """Word lists of the lines between .subckt and .ends."""
    lines = text.replace("\n+", " ").splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return body
        if line.strip() and not line.startswith("*"):
            body.append(line.split())
    raise AssertionError("no .ends")


def value(word):
    word = word.lower()
    return float(word[:-1]) * SCALE[word[-1]] if word[-1] in SCALE else float(word)


def resistive_groups(body):
    """{net: the set of nets it reaches through resistors alone}."""
    groups = {}
    for words in body:
        if words[0][0].upper() == "R":
            joined = groups.get(words[1], {words[1]}) | groups.get(words[2], {words[2]})
            for net in joined:
                groups[net] = joined
    return lambda net: groups.get(net, {net})


def sizes(words):
    return dict(word.split("=") for word in words if "=" in word)


# -----------------------------------------------------------------------------
# Default cell
# -----------------------------------------------------------------------------

def test_default_cell_netlist(tmp_path):
    out = tmp_path / "spiral_rc.spice"
    extraction.extract(default_cell(tmp_path), "spiral", PORTS, out, tmp_path / "extraction")
    text = out.read_text()
    assert sum(line.lower().startswith(".subckt") for line in text.splitlines()) == 1
    assert ".subckt spiral LA LB VSS" in text.splitlines()

    body = elements(text)
    coils = [words for words in body if "inductor2" in words]
    assert len(coils) == 1
    name, first, second, substrate = coils[0][:4]
    assert name == "XL1" and substrate == "VSS"
    assert sizes(coils[0]) == {"w": "10u", "s": "2u", "d": "140u", "nr_r": "1"}
    assert all(words[0][0].upper() in "RC" for words in body if words is not coils[0])

    # Magic joins a label to the port on the same wire when the stub is under its resistance tolerance
    assert first in ("coil1_LA", "LA") and second in ("coil1_LB", "LB")
    reach = resistive_groups(body)
    assert reach(first) & set(PORTS) == {"LA"}
    assert reach(second) & set(PORTS) == {"LB"}


def test_capacitance_is_counted_once(tmp_path):
    gds = default_cell(tmp_path)
    out = tmp_path / "spiral_rc.spice"
    extraction.extract(gds, "spiral", PORTS, out, tmp_path / "extraction")
    wiring = sum(value(words[3]) for words in elements(out.read_text()) if words[0][0].upper() == "C")
    coil = 2 * inductor.elements(Spiral()).oxide_c

    # Parallel plate over the whole TopMetal2 area of the cell
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("spiral")
    area = db.Region(top.begin_shapes_rec(layout.layer(*TOPMETAL2))).merged().area() * layout.dbu ** 2 * 1e-12
    plate = inductor.EPS0 * inductor.EPS_OXIDE * area / 11.23e-6

    assert wiring + coil >= plate / 2
    assert 0 < wiring < plate / 4


# -----------------------------------------------------------------------------
# Broken inputs
# -----------------------------------------------------------------------------

def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
                change(cell.shapes(index), shape, (info.layer, info.datatype))
    layout.write(str(target))
    return target


def garble_device_text(shapes, shape, layer):
    if layer == TEXT and shape.text_string.startswith("inductor2"):
        shape.text_string = "inductor2 w=10u s=2u d=wide nr_r=1"


def drop_lb_pin(shapes, shape, layer):
    if layer in (IND_TEXT, TOPMETAL2_PIN) and shape.text_string == "LB":
        shapes.erase(shape)


@pytest.mark.parametrize("change", [garble_device_text, drop_lb_pin])
def test_broken_coil_text_fails(tmp_path, change):
    gds = edited(default_cell(tmp_path), tmp_path / "broken.gds", change)
    with pytest.raises(ExtractionError):
        extraction.extract(gds, "spiral", PORTS, tmp_path / "out.spice", tmp_path / "extraction")


def test_coil_without_stubs_fails(tmp_path):
    gds = Coil(Spiral()).write(tmp_path / "coil.gds", "coil")
    with pytest.raises(ExtractionError):
        extraction.extract(gds, "coil", ["LA", "LB"], tmp_path / "out.spice", tmp_path / "extraction")


def test_missing_cell_fails(tmp_path):
    gds = Coil(Spiral()).write(tmp_path / "coil.gds", "coil")
    with pytest.raises(ExtractionError):
        extraction.extract(gds, "spiral", PORTS, tmp_path / "out.spice", tmp_path / "extraction")


def case_coil():
    return extraction.Coil(1, {"w": "10", "s": "2", "d": "140", "turns": "1"}, db.Polygon(), {}, {})


def test_assemble_keeps_magic_elements():
    text = extraction.assemble((CASES / "magic_rc.spice").read_text(), "spiral", PORTS, [case_coil()], "VSS")
    body = elements(text)
    assert len(body) == 8
    assert body[-1] == ["XL1", "coil1_LA", "coil1_LB", "VSS", "inductor2", "w=10u", "s=2u", "d=140u", "nr_r=1"]


@pytest.mark.parametrize("old, new", [(".subckt spiral LA LB VSS\n", ""), ("VSS", "GND"), ("coil1_LA", "n7")])
def test_assemble_refuses_incomplete_netlist(old, new):
    text = (CASES / "magic_rc.spice").read_text()
    assert old in text
    with pytest.raises(ExtractionError):
        extraction.assemble(text.replace(old, new), "spiral", PORTS, [case_coil()], "VSS")


# -----------------------------------------------------------------------------
# Two coils in one cell
# -----------------------------------------------------------------------------

def two_coils(tmp_path):
    """A 1-turn and a 2-turn coil side by side, each lead with a labelled TopMetal2 stub."""
    layout = db.Layout()
    layout.dbu = 0.001
    placed, x = [], 0.0
    for number, spiral in ((1, Spiral()), (2, Spiral(2, 5.0, 2.0, 56.0))):
        coil = Coil(spiral)
        layout.read(str(coil.write(tmp_path / f"coil{number}.gds", f"coil{number}")))
        x += coil.marker / 2
        placed.append((number, coil, x))
        x += coil.marker / 2 + GAP

    top = layout.create_cell("pair")
    for number, coil, x in placed:
        top.insert(db.DCellInstArray(layout.cell(f"coil{number}").cell_index(), db.DTrans(db.DVector(x, 0))))
        for side, port in ((-1, "LA"), (1, "LB")):
            left, right = coil.lead(side)
            top.shapes(layout.layer(*TOPMETAL2)).insert(db.DBox(x + left, coil.bottom - STUB, x + right, coil.bottom))
            end = db.DBox(x + left, coil.bottom - STUB, x + right, coil.bottom - STUB + 2.0)
            top.shapes(layout.layer(*TOPMETAL2_TEXT)).insert(end)
            text = db.DText(f"{port}{number}", db.DTrans(end.center().x, end.center().y))
            top.shapes(layout.layer(*TOPMETAL2_TEXT)).insert(text)
    gds = tmp_path / "pair.gds"
    layout.write(str(gds))
    return gds


def pair_netlist(tmp_path):
    out = tmp_path / "pair_rc.spice"
    extraction.extract(two_coils(tmp_path), "pair", PAIR_PORTS, out, tmp_path / "extraction")
    return elements(out.read_text())


def test_two_coils_get_their_own_nets(tmp_path):
    body = pair_netlist(tmp_path)
    coils = {words[0]: words for words in body if "inductor2" in words}
    assert set(coils) == {"XL1", "XL2"}
    assert len({net for words in coils.values() for net in words[1:3]}) == 4

    # Each instance sits on the stubs of its own coil
    reach = resistive_groups(body)
    for words in coils.values():
        number = "1" if sizes(words)["nr_r"] == "1" else "2"
        assert reach(words[1]) & set(PAIR_PORTS) == {f"LA{number}"}
        assert reach(words[2]) & set(PAIR_PORTS) == {f"LB{number}"}
    assert sorted(sizes(words)["nr_r"] for words in coils.values()) == ["1", "2"]


def test_unlabelled_substrate_is_one_node(tmp_path):
    body = pair_netlist(tmp_path)
    wiring = {net for words in body if words[0][0].upper() in "RC" for net in words[1:3]}
    for words in body:
        if "inductor2" in words:
            assert words[3] in wiring
