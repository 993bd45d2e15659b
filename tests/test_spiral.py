# -----------------------------------------------------------------------------
# test_spiral.py           Coil geometry, kit LVS and the spiral cell
# -----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from gaitrip.inductor import Spiral
from gaitrip.primitives.spiral import DBU, IND, TOPMETAL2, TOPMETAL2_PIN, Coil, SpiralCell

GEOMETRIES = {1: Spiral(1, 10.0, 2.0, 140.0), 2: Spiral(2, 5.0, 2.0, 56.0),
              3: Spiral(3, 4.0, 2.0, 44.0), 4: Spiral(4, 4.0, 2.0, 44.0)}


def pieces(region):
    return [db.Region(polygon) for polygon in region.merged().each()]


# -----------------------------------------------------------------------------
# Coil outline (its continuity is tests/test_coil_check.py's)
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("turns", sorted(GEOMETRIES))
def test_coil_extent_and_leads(turns):
    spiral = GEOMETRIES[turns]
    coil = Coil(spiral)
    metal, marker = coil.layers[TOPMETAL2].merged(), coil.layers[IND].merged()
    assert (metal & marker).bbox().width() * DBU == pytest.approx(spiral.outer, abs=0.02)
    assert (metal - marker).is_empty()

    # Leads meet the marker outline on its bottom edge only
    crossing = metal.edges() & marker.edges()
    assert crossing.count() == 2
    assert {edge.p1.y for edge in crossing.each()} | {edge.p2.y for edge in crossing.each()} == {marker.bbox().bottom}
    spans = sorted((min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x)) for edge in crossing.each())
    pins = sorted((pin.bbox().left, pin.bbox().right) for pin in pieces(coil.layers[TOPMETAL2_PIN]))
    assert spans == pins


# -----------------------------------------------------------------------------
# Kit LVS deck on the bare coil
# -----------------------------------------------------------------------------

def kit_lvs(gds, cell, folder):
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "sg13g2.lvs"
    netlist = folder / f"{cell}.cir"
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
               "-rd", f"target_netlist={netlist}", "-rd", f"report={folder / cell}.lvsdb", "-rd", f"log={folder / cell}.log",
               "-rd", "run_mode=flat", "-rd", "thr=1", "-rd", "net_only=true", "-rd", "no_simplify=true",
               "-rd", "top_lvl_pins=true"]
    subprocess.run(command, check=True, capture_output=True, timeout=600)
    return netlist.read_text()


@pytest.mark.parametrize("turns", [1, 2, 3])
def test_kit_deck_measures_generator_sizes(tmp_path, turns):
    spiral = GEOMETRIES[turns]
    gds = Coil(spiral).write(tmp_path / f"coil{turns}.gds", f"coil{turns}")
    devices = [line.split() for line in kit_lvs(gds, f"coil{turns}", tmp_path).splitlines()
               if re.search(r"\sinductor\s", line)]
    assert len(devices) == 1
    assert devices[0][1:3] == ["LA", "LB"]
    sizes = dict(word.split("=") for word in devices[0] if "=" in word)
    assert float(sizes["w"].rstrip("u")) == pytest.approx(spiral.width, rel=0.01)
    assert float(sizes["s"].rstrip("u")) == pytest.approx(spiral.spacing, rel=0.01)
    assert float(sizes["d"].rstrip("u")) == pytest.approx(spiral.inner, rel=0.01)
    assert int(sizes["nr_r"]) == turns


# -----------------------------------------------------------------------------
# Assembled cell and its schematic
# -----------------------------------------------------------------------------

def top_texts(cell):
    layout = cell.layout()
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.add((shape.text_string, layout.get_info(index).layer))
    return found


def test_cell_labels_and_schematic(tmp_path):
    gds, schematic = tmp_path / "spiral.gds", tmp_path / "spiral.spice"
    SpiralCell().build(tmp_path / "work", gds, schematic)

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("spiral")
    assert top is not None and top.is_top()
    assert {("LA", 134), ("LB", 134), ("VSS", 8)} <= top_texts(top)

    lines = schematic.read_text().splitlines()
    devices = [line.split() for line in lines if line.startswith("X") and "inductor2" in line.split()]
    assert len(devices) == 1
    sizes = dict(word.split("=") for word in devices[0] if "=" in word)
    spiral = Spiral()
    assert float(sizes["w"].rstrip("u")) == spiral.width
    assert float(sizes["s"].rstrip("u")) == spiral.spacing
    assert float(sizes["d"].rstrip("u")) == spiral.inner
    assert int(sizes["nr_r"]) == spiral.turns
    assert not any(re.search(r"(?i)\bm\s*=", line) for line in lines)
