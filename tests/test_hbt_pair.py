# -----------------------------------------------------------------------------
# test_hbt_pair.py         Pair generator, its layout and its bench
# -----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gaitrip import benches, templates
from gaitrip.checks import guard_ring as check
from gaitrip.measure.figures import FigureError, run_ngspice
from gaitrip.primitives.hbt_pair import HbtPair

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pair"
BOLTZMANN_OVER_Q = 8.617333e-5


# -----------------------------------------------------------------------------
# Schematic and placement
# -----------------------------------------------------------------------------

def test_default_order_is_common_centroid():
    pair = HbtPair()
    assert pair.order == ["D", "A", "B", "B", "A", "D"]
    for units in (2, 4):
        order = HbtPair(units=units).order
        centre = lambda kind: sum(index for index, each in enumerate(order) if each == kind) / units
        assert centre("A") == centre("B")


def test_schematic_repeats_instances():
    text = HbtPair(emitters=2, units=3).schematic()
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 6
    assert sum(line[1:4] == ["C1", "B1", "E"] for line in lines) == 3
    assert sum(line[1:4] == ["C2", "B2", "E"] for line in lines) == 3
    assert all(line[5] == "npn13G2" and line[6] == "Nx=2" for line in lines)
    assert " m=" not in text.lower()


@pytest.mark.parametrize("arguments", [{"emitters": 0}, {"emitters": 11}, {"units": 0}, {"dummies": -1}, {"spacing": 0.25}, {"ring_gap": 0.25}])
def test_impossible_pair_is_refused(arguments):
    with pytest.raises(ValueError):
        HbtPair(**arguments)


# -----------------------------------------------------------------------------
# Layout against the guard-ring check
# -----------------------------------------------------------------------------

def build_copy(tmp_path, patch=None):
    """Build the default pair from a copy of the package, patched where asked."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "gaitrip", copy / "gaitrip", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "templates", copy / "templates")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    gds = tmp_path / "hbt_pair.gds"
    command = [sys.executable, "-m", "gaitrip.primitives.hbt_pair", "--folder", str(tmp_path / "work"),
               "--gds", str(gds), "--schematic", str(tmp_path / "hbt_pair.spice")]
    subprocess.run(command, cwd=copy, check=True, capture_output=True, timeout=600)
    return gds


def test_built_pair_passes_guard_ring_check(tmp_path):
    result = check.check(build_copy(tmp_path), "hbt_pair")
    assert result.passed
    assert len(result.findings) == 6
    assert result.worst_distance_um < 5


def test_pair_without_ring_fails_guard_ring_check(tmp_path):
    gds = build_copy(tmp_path, ROOT / "tests" / "faults" / "guard_ring_removed.patch")
    result = check.check(gds, "hbt_pair")
    assert not result.passed
    assert any("guard ring" in line for line in result.failures)


# -----------------------------------------------------------------------------
# Pair bench against a hand calculation
# -----------------------------------------------------------------------------

def pair_deck(tmp_path, netlist):
    """The rendered bench with the typical models, the way signoff wraps it."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    bench = templates.render("benches/pair.sp.j2", **benches.PAIR)
    title, body = bench.split("\n", 1)
    deck = tmp_path / "pair.sp"
    deck.write_text(f"{title}\n.lib {models}/cornerHBT.lib hbt_typ\n.temp 27\n.param vdd=1.2\n"
                    f".include {netlist}\n{body}\n.end\n")
    return deck


def test_matched_pair_has_no_offset(tmp_path):
    netlist = tmp_path / "hbt_pair.spice"
    netlist.write_text(HbtPair().schematic())
    figures = run_ngspice(pair_deck(tmp_path, netlist), names=["offset_mv", "collector_ma"], timeout_s=120)
    assert abs(figures["offset_mv"]) < 0.01
    assert figures["collector_ma"] == pytest.approx(benches.PAIR["tail_a"] * 1e3 / 2, rel=0.01)


def test_area_ratio_offset_matches_hand_calculation(tmp_path):
    # Three units against two at 0.25 mA each: nf VT ln(3/2) plus the emitter
    # resistance (re = 28.52 ohm, nf = 1.018 for Nx = 1 in the kit's model)
    # carrying 0.125 against 0.0833 mA per unit.
    per_unit = benches.PAIR["tail_a"] / 2
    junction = 1.018 * BOLTZMANN_OVER_Q * 300.15 * math.log(3 / 2)
    resistive = (per_unit / 2 - per_unit / 3) * 28.52
    expected = -(junction + resistive) * 1e3
    figures = run_ngspice(pair_deck(tmp_path, CASES / "area_ratio.spice"), names=["offset_mv"], timeout_s=120)
    assert figures["offset_mv"] == pytest.approx(expected, abs=0.3)


def test_bench_without_cell_fails(tmp_path):
    with pytest.raises(FigureError):
        run_ngspice(pair_deck(tmp_path, tmp_path / "missing.spice"), names=["offset_mv"], timeout_s=120)
