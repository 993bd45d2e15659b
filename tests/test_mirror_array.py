# -----------------------------------------------------------------------------
# test_mirror_array.py     Mirror array placement, schematic and build
# -----------------------------------------------------------------------------

import math
from collections import Counter

import klayout.db as db
import pytest

from gaitrip.primitives.mirror_array import DUMMY, OUTPUTS, REFERENCE, MirrorArray, arrangement, centroids

PORTS = ["IBIAS", "CROSS1", "CROSS2", "COUPLING1", "COUPLING2", "LIMITER1", "LIMITER2", "VSS"]

# An odd output shares the pair next to the reference, so its centroid moves
# by one pitch over its count (0.2 pitch for five units).
CENTROID_LIMIT = 0.25


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("rows, dummies", [(7, 1), (3, 2), (9, 0), (21, 1)])
def test_order_counts_centre_and_dummies(rows, dummies):
    order = arrangement(OUTPUTS, rows, dummies)
    columns = 63 // rows
    assert len(order) == rows
    assert all(len(row) == columns + 2 * dummies for row in order)

    counts = Counter(name for row in order for name in row)
    assert counts == Counter({REFERENCE: 1, DUMMY: 2 * dummies * rows, **dict(OUTPUTS)})
    assert order[rows // 2][dummies + columns // 2] == REFERENCE
    for row in order:
        assert row[:dummies] == [DUMMY] * dummies and row[len(row) - dummies:] == [DUMMY] * dummies
        assert DUMMY not in row[dummies:len(row) - dummies]


@pytest.mark.parametrize("rows", [3, 7, 9])
def test_every_output_is_centred(rows):
    found = centroids(arrangement(OUTPUTS, rows))
    assert found[REFERENCE] == (0, 0)
    for name, units in OUTPUTS:
        distance = abs(complex(*found[name]))
        assert distance < CENTROID_LIMIT
        if units % 2 == 0:
            assert distance < 1e-9


@pytest.mark.parametrize("rows", [3, 7, 9])
def test_no_row_holds_more_than_its_share(rows):
    order = arrangement(OUTPUTS, rows)
    for name, units in OUTPUTS:
        assert max(row.count(name) for row in order) <= math.ceil(units / rows)


def test_outputs_may_be_a_dict():
    assert MirrorArray(outputs=dict(OUTPUTS)).order == MirrorArray().order


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_schematic_repeats_one_instance_per_unit():
    text = MirrorArray().schematic()
    lines = instances(text)
    assert len(lines) == 63
    assert Counter(line[1] for line in lines) == Counter({REFERENCE: 1, **dict(OUTPUTS)})
    assert all(line[2:5] == ["IBIAS", "VSS", "VSS"] for line in lines)
    assert all(line[5:] == ["sg13_lv_nmos", "w=40u", "l=2u", "ng=4"] for line in lines)
    assert text.splitlines()[3].split()[2:] == PORTS
    assert " m=" not in text.lower()


def test_listed_dummies_are_shorted():
    lines = instances(MirrorArray(width=30, length=0.5, fingers=3, rows=3, dummies=2, listed_dummies=True).schematic())
    dummies = [line for line in lines if line[1:5] == ["VSS"] * 4]
    assert len(dummies) == 12
    assert all(line[6:] == ["w=30u", "l=0.5u", "ng=3"] for line in lines)


# -----------------------------------------------------------------------------
# Refused parameters
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    {"length": 0.1}, {"length": 12}, {"fingers": 0}, {"fingers": 17}, {"fingers": 2.5},
    {"width": 10}, {"width": 100}, {"fingers": 3},
    {"rows": 2}, {"rows": 0}, {"dummies": -1}, {"dummies": 1.5},
    {"ring_width": 0.2}, {"ring_pitch": 0.1},
])
def test_out_of_range_parameter_is_refused(arguments):
    with pytest.raises(ValueError):
        MirrorArray(**arguments)


@pytest.mark.parametrize("outputs", [
    (), {"CROSS1": 0, "CROSS2": 10}, {"CROSS1": -2, "CROSS2": 4}, {"CROSS1": 2.0, "CROSS2": 4},
    {"CROSS1": 11, "CROSS2": 10}, {"VSS": 2, "CROSS2": 4}, {"IBIAS": 2, "CROSS2": 4}, {"cross 1": 2, "CROSS2": 4},
    [("CROSS1", 4), ("CROSS1", 4)], [("CROSS1",)], ["CROSS1"],
])
def test_garbled_outputs_are_refused(outputs):
    with pytest.raises(ValueError):
        MirrorArray(outputs=outputs, rows=1)


# -----------------------------------------------------------------------------
# Built cell
# -----------------------------------------------------------------------------

def test_built_cell_has_every_port_and_unit(tmp_path):
    array = MirrorArray()
    gds = tmp_path / "mirror_array.gds"
    array.build(tmp_path / "work", gds, tmp_path / "mirror_array.spice")

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("mirror_array")
    assert sum(1 for _ in top.each_inst()) == 77
    metals = {8, 10, 30}
    labels = {shape.text_string for index in layout.layer_indexes() if layout.get_info(index).layer in metals
              for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == set(PORTS)
    size = top.dbbox()
    assert size.width() < 140 and size.height() < 95
