# -----------------------------------------------------------------------------
# test_ppf_array.py        Filter sizes, schematic and output wiring
# -----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gaitrip.primitives.ppf_array import PORTS, PpfArray, rppd_resistance

ROOT = Path(__file__).resolve().parent.parent

# Metal1 up to TopMetal1 with the cuts between them, bottom first
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]
TEXT = 25
OUTPUTS = ("P0", "P90", "P180", "P270")

# Drawn wiring of the outputs must agree to this (um2 and um)
TOLERANCE = 1e-3


# -----------------------------------------------------------------------------
# Sizes against the kit's formulas
# -----------------------------------------------------------------------------

def test_default_sizes_match_hand_calculation():
    array = PpfArray()

    # l = (250 - 2 * 35 / 2) * 2.006 / 260 = 1.6588 um, on the grid 1.66 um
    assert array.resistor_length == pytest.approx(1.66)
    assert array.section_resistance == pytest.approx(260 * 1.66 / 2.006 + 35, rel=1e-9)

    # C = 1 / (2 pi 10 GHz 250 ohm) = 63.66 fF, so 1.5 s^2 + 0.16 s = 63.66 gives s = 6.4613 um
    assert array.capacitor_side == pytest.approx(6.46)
    assert array.section_capacitance == pytest.approx((1.5 * 6.46 ** 2 + 0.16 * 6.46) * 1e-15, rel=1e-9)
    assert array.section_pole == pytest.approx(10e9, rel=2e-3)
    assert 2 * math.pi * array.section_pole * array.section_resistance * array.section_capacitance == pytest.approx(1)

    assert array.coupling_capacitance == pytest.approx((1.5 * 400 + 0.04 * 80) * 1e-15, rel=1e-9)
    assert array.bias_resistance == pytest.approx(260 * 4 / 1.006 + 70, rel=1e-9)


def test_resistor_one_grid_step_under_minimum_is_refused():
    assert PpfArray(resistance=rppd_resistance(2.0, 0.5)).resistor_length == pytest.approx(0.5)
    with pytest.raises(ValueError, match="rppd minimum"):
        PpfArray(resistance=rppd_resistance(2.0, 0.495))


@pytest.mark.parametrize("arguments", [{"resistance": 0}, {"resistance": -250}, {"resistance": float("nan")},
                                       {"resistance": None}, {"resistance": "250 ohm"}, {"pole": 0},
                                       {"pole": 400e9}, {"resistor_width": 0.45}, {"coupling_side": 80},
                                       {"bias_length": -4}])
def test_garbled_sizes_are_refused(arguments):
    with pytest.raises(ValueError):
        PpfArray(**arguments)


def test_command_line_refuses_negative_resistance(tmp_path):
    gds = tmp_path / "ppf_array.gds"
    command = [sys.executable, "-m", "gaitrip.primitives.ppf_array", "--resistance", "-250",
               "--folder", str(tmp_path / "work"), "--gds", str(gds), "--schematic", str(tmp_path / "ppf_array.spice")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "resistance" in result.stderr
    assert not gds.exists()


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            model = next(word for word in words if word in ("rppd", "cap_cmim"))
            nodes = words[1:words.index(model)]
            sizes = dict(word.split("=") for word in words[words.index(model) + 1:])
            found[words[0]] = (nodes, model, sizes)
    return found


def test_schematic_devices_and_nets():
    array = PpfArray()
    text = array.schematic()
    assert ".subckt ppf_array " + " ".join(PORTS) in text
    assert " m=" not in text.lower()
    found = devices(text)
    assert len(found) == 12

    section_r = {"w": "2u", "l": f"{array.resistor_length:g}u"}
    section_c = {"w": f"{array.capacitor_side:g}u", "l": f"{array.capacitor_side:g}u"}
    assert found["XCA"] == (["A", "INP"], "cap_cmim", {"w": "20u", "l": "20u"})
    assert found["XCB"] == (["B", "INN"], "cap_cmim", {"w": "20u", "l": "20u"})
    assert found["XRA"] == (["A", "BIAS", "VSS"], "rppd", {"w": "1u", "l": "4u"})
    assert found["XRB"] == (["B", "BIAS", "VSS"], "rppd", {"w": "1u", "l": "4u"})
    assert found["XR0"] == (["A", "P0", "VSS"], "rppd", section_r)
    assert found["XC0"] == (["P0", "BIAS"], "cap_cmim", section_c)
    assert found["XC90"] == (["P90", "A"], "cap_cmim", section_c)
    assert found["XR90"] == (["BIAS", "P90", "VSS"], "rppd", section_r)
    assert found["XR180"] == (["B", "P180", "VSS"], "rppd", section_r)
    assert found["XC180"] == (["P180", "BIAS"], "cap_cmim", section_c)
    assert found["XC270"] == (["P270", "B"], "cap_cmim", section_c)
    assert found["XR270"] == (["BIAS", "P270", "VSS"], "rppd", section_r)


# -----------------------------------------------------------------------------
# Layout: the outputs' wiring, read back from the GDS
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ppf_array")
    gds = folder / "ppf_array.gds"
    command = [sys.executable, "-m", "gaitrip.primitives.ppf_array", "--folder", str(folder / "work"),
               "--gds", str(gds), "--schematic", str(folder / "ppf_array.spice")]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True, timeout=600)
    return gds


def nets(gds, cell="ppf_array"):
    """Area and perimeter per layer of the metal and cuts joined to each label, in um2 and um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    layers = [db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged() for layer in STACK]
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT or (info.layer, 0) not in STACK:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            level = STACK.index((info.layer, 0))
            net = [db.Region() for _ in STACK]
            net[level] = layers[level].interacting(db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1)))
            size = -1
            while size != sum(region.count() for region in net):
                size = sum(region.count() for region in net)
                for level in range(len(STACK)):
                    touching = net[level] + (net[level - 1] if level else db.Region()) + \
                        (net[level + 1] if level + 1 < len(STACK) else db.Region())
                    net[level] = layers[level].interacting(touching)
            found[shape.text_string] = [(region.merged().area() * layout.dbu ** 2, region.merged().perimeter() * layout.dbu)
                                        for region in net]
    return found


def test_every_port_is_labelled(built):
    assert set(nets(built)) == set(PORTS)


def test_outputs_have_the_same_wiring(built):
    wiring = nets(built)
    reference = wiring["P0"]
    assert sum(area for area, _ in reference) > 10
    for output in OUTPUTS[1:]:
        for (area, perimeter), (reference_area, reference_perimeter) in zip(wiring[output], reference):
            assert area == pytest.approx(reference_area, abs=TOLERANCE)
            assert perimeter == pytest.approx(reference_perimeter, abs=TOLERANCE)
    assert [area for area, _ in wiring["INP"]] == pytest.approx([area for area, _ in wiring["INN"]], abs=TOLERANCE)
