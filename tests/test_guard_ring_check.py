# -----------------------------------------------------------------------------
# test_guard_ring_check.py Tests of the guard-ring check
# -----------------------------------------------------------------------------

import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gaitrip.checks.guard_ring import CheckError, check

REPO = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "")) / \
    "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"


# =============================================================================
# Synthetic layouts
# =============================================================================

ACTIV       = (1, 0)
PSD         = (14, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_TEXT = (8, 25)
EMWIND      = (33, 0)

DBU         = 0.001
HOLE        = (0.0, 0.0, 40.0, 40.0)    # um, inner edge of the guard ring
WIDTH       = 2.0                       # um, ring diffusion width
PSD_MARGIN  = 0.3
HALF_WIDTH  = 0.035                     # um, half of the 0.07 um window
SEPARATE    = (-20.0, -20.0)            # um, a Metal1 island off the ring


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2).to_itype(DBU)


def frame(outer, inner):
    return db.Region(box(*outer)) - db.Region(box(*inner))


def grow(bounds, amount):
    x1, y1, x2, y2 = bounds
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def fake_npn(layout):
    """Device-like cell with its own contactless Activ/pSD frame."""
    cell = layout.create_cell("npn13G2")
    shapes = lambda layer: cell.shapes(layout.layer(*layer))

    shapes(EMWIND).insert(box(-HALF_WIDTH, -0.45, HALF_WIDTH, 0.45))
    shapes(ACTIV).insert(frame((-3.15, -3.13, 3.15, 3.13),
                               (-2.65, -2.63, 2.65, 2.63)))
    shapes(PSD).insert(frame((-3.35, -3.33, 3.35, 3.33),
                             (-2.45, -2.43, 2.45, 2.43)))

    # base, collector and emitter strips
    shapes(ACTIV).insert(box(-0.9, -1.0, 0.9, 1.0))
    shapes(METAL1).insert(box(-0.9, 0.6, 0.9, 0.85))
    shapes(METAL1).insert(box(-0.95, -0.85, 0.95, -0.6))
    shapes(METAL1).insert(box(-0.35, -0.55, 0.35, 0.55))
    shapes(CONT).insert(box(-0.8, 0.65, 0.8, 0.8))
    shapes(CONT).insert(box(-0.8, -0.8, 0.8, -0.65))
    return cell


def kit_npn(layout):
    layout.read(str(KIT_CELLS))
    return layout.cell("npn13G2")


def build(path, emitters, ring="closed", contacts=True, metal="full",
          label="VSS", label_layer=METAL1_TEXT, label_at=(-1.0, -1.0),
          device=fake_npn):
    layout = db.Layout()
    layout.dbu = DBU

    # devices
    npn = device(layout) if emitters else None
    top = layout.create_cell("TOP")
    shapes = lambda layer: top.shapes(layout.layer(*layer))
    for x, y in emitters:
        top.insert(db.DCellInstArray(npn.cell_index(),
                                     db.DTrans(db.DVector(x, y))))

    # guard ring
    if ring:
        outer = grow(HOLE, WIDTH)
        diffusion = frame(outer, HOLE)
        implant = frame(grow(outer, PSD_MARGIN), grow(HOLE, -PSD_MARGIN))
        wiring = diffusion.dup()
        if metal == "side":
            wiring &= db.Region(box(outer[0], outer[1], outer[2], HOLE[1]))
        if ring == "gap":
            cut = db.Region(box(HOLE[2] - 1.0, 19.0, outer[2] + 1.0, 21.0))
            diffusion -= cut
            implant -= cut
            wiring -= cut
        shapes(ACTIV).insert(diffusion)
        shapes(PSD).insert(implant)
        shapes(METAL1).insert(wiring)

        if contacts:
            for step in range(0, 40, 2):
                x = HOLE[0] + step + 0.5
                for y in (HOLE[1] - WIDTH / 2, HOLE[3] + WIDTH / 2):
                    shapes(CONT).insert(box(x - 0.08, y - 0.08,
                                            x + 0.08, y + 0.08))

    # ground label
    shapes(METAL1).insert(box(SEPARATE[0] - 2, SEPARATE[1] - 2,
                              SEPARATE[0] + 2, SEPARATE[1] + 2))
    if label:
        shapes(label_layer).insert(
            db.DText(label, db.DTrans(db.DVector(*label_at))))

    # the kit library brings many unused cells along
    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)

    layout.write(str(path))
    return path


def left(gap):
    return (HOLE[0] + gap + HALF_WIDTH, 20.0)


def right(gap):
    return (HOLE[2] - gap - HALF_WIDTH, 20.0)


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run(
        [sys.executable, "-m", "gaitrip.checks.guard_ring",
         *map(str, arguments)],
        cwd=REPO, env=environment, capture_output=True, text=True, timeout=120)


@pytest.fixture
def pair(tmp_path):
    return build(tmp_path / "pair.gds", [left(5.0), right(8.0)])


# =============================================================================
# Passing layouts
# =============================================================================

def test_pair_in_grounded_ring_passes(pair):
    result = check(pair)
    assert result.passed, result.failures
    assert len(result.findings) == 2
    assert result.worst_distance_um == pytest.approx(8.0, abs=1e-3)


@pytest.mark.parametrize("label, layer", [
    ("VSS", (8, 1)), ("VSS", (8, 2)), ("vss", METAL1_TEXT)])
def test_label_layers_and_case(tmp_path, label, layer):
    path = build(tmp_path / "label.gds", [left(5.0)], label=label,
                 label_layer=layer)
    assert check(path).passed


def test_kit_npn13g2_pair(tmp_path):
    guarded = build(tmp_path / "kit.gds", [left(5.0), right(8.0)],
                    device=kit_npn)
    result = check(guarded)
    assert result.passed, result.failures
    assert result.worst_distance_um == pytest.approx(8.0, abs=1e-3)

    bare = build(tmp_path / "kit_bare.gds", [left(5.0), right(8.0)],
                 device=kit_npn, ring=None)
    result = check(bare)
    assert len(result.failures) == 2
    assert all("no closed guard ring" in f for f in result.failures)


# =============================================================================
# Broken rings
# =============================================================================

RING = "(-2.000, -2.000)-(42.000, 42.000)"


@pytest.mark.parametrize("options, reason", [
    (dict(ring=None, label_at=(left(5.0)[0], 20.0 - 0.7)), None),
    (dict(ring="gap"), None),
    (dict(contacts=False), "no Cont"),
    (dict(metal="side"), "Metal1 does not run along the whole ring"),
    (dict(label=None), "no VSS label"),
    (dict(label="VDD"), "no VSS label"),
    (dict(label_at=SEPARATE), "no VSS label"),
    (dict(label_at=(20.0, 20.0)), "no VSS label"),
], ids=["removed", "gap", "no-cont", "metal-one-side", "no-label",
        "wrong-label", "label-on-other-metal", "label-off-metal"])
def test_broken_ring_fails(tmp_path, options, reason):
    path = build(tmp_path / "broken.gds", [left(5.0), right(8.0)], **options)
    result = check(path)
    assert not result.passed
    assert len(result.failures) == 2
    for failure in result.failures:
        assert "guard ring" in failure
        if reason is None:
            assert RING not in failure
        else:
            assert f"{RING}: {reason}" in failure


def test_hbt_outside_ring_fails(tmp_path):
    path = build(tmp_path / "outside.gds",
                 [left(5.0), right(8.0), (60.0, 20.0)])
    result = check(path)
    assert [f.passed for f in result.findings] == [True, True, False]
    assert len(result.failures) == 1
    assert "emitter 3" in result.failures[0]
    assert "no closed guard ring" in result.failures[0]


# =============================================================================
# Distance
# =============================================================================

@pytest.mark.parametrize("gap, passed", [(9.9, True), (10.1, False)])
def test_distance_limit(tmp_path, gap, passed):
    path = build(tmp_path / "limit.gds", [left(gap)])
    result = check(path, distance_um=10.0)
    assert result.passed is passed
    assert result.worst_distance_um == pytest.approx(gap, abs=1e-3)
    if not passed:
        assert "guard ring" in result.failures[0]


@pytest.mark.parametrize("gaps, worst", [((5.0, 8.0), 2), ((8.0, 5.0), 1)])
def test_worst_distance_either_order(tmp_path, gaps, worst):
    path = build(tmp_path / "order.gds", [left(gaps[0]), right(gaps[1])])
    result = check(path)
    assert result.passed
    assert result.worst_distance_um == pytest.approx(8.0, abs=1e-3)
    assert result.worst.index == worst


# =============================================================================
# Input errors
# =============================================================================

def test_input_errors(tmp_path, pair):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(pair.read_bytes()[:300])

    for path in (tmp_path / "missing.gds", garbled, truncated):
        with pytest.raises(CheckError):
            check(path)
    with pytest.raises(CheckError):
        check(pair, cell="NOSUCH")


def test_several_top_cells_need_a_name(tmp_path, pair):
    layout = db.Layout()
    layout.read(str(pair))
    layout.create_cell("SPARE").shapes(layout.layer(*METAL1)).insert(
        box(0, 0, 1, 1))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))

    with pytest.raises(CheckError):
        check(path)
    assert check(path, cell="TOP").passed


def test_cell_without_hbt_fails(tmp_path):
    result = check(build(tmp_path / "empty.gds", []))
    assert not result.passed
    assert "no npn13G2 found" in result.failures[0]


# =============================================================================
# Command line
# =============================================================================

def test_cli_pass_and_fail(tmp_path, pair):
    passed = run_cli(pair)
    assert passed.returncode == 0, passed.stdout
    assert passed.stdout.splitlines()[-1] == (
        "guard ring check passed: 2 npn13G2 emitters, worst distance 8.000 um")

    removed = build(tmp_path / "removed.gds", [left(5.0), right(8.0)],
                    ring=None)
    failed = run_cli(removed)
    assert failed.returncode == 1
    assert "FAIL: guard ring" in failed.stdout

    strict = run_cli(pair, "--distance", "7.5")
    assert strict.returncode == 1
    assert "guard ring" in strict.stdout


def test_cli_input_errors(tmp_path, pair):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(2).randbytes(1024))
    empty = build(tmp_path / "empty.gds", [])

    for arguments, code in [((tmp_path / "missing.gds",), 2),
                            ((garbled,), 2),
                            ((pair, "--cell", "NOSUCH"), 2),
                            ((empty,), 1)]:
        completed = run_cli(*arguments)
        assert completed.returncode == code, completed.stdout
        assert "FAIL: guard ring" in completed.stdout
