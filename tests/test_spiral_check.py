# -----------------------------------------------------------------------------
# test_spiral_check.py     Stand-in check of the spiral quality factor
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from gaitrip import benches, inductor, templates
from gaitrip.checks import spiral as check
from gaitrip.checks.spiral import CheckError, Corner, Result

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "spiral_check"
LIMITS  = ROOT / "signoff" / "primitives.limits.toml"


def arguments(tmp_path, bench, includes, limits=CASES / "slow.limits.toml"):
    words = ["--bench", str(bench), "--limits", str(limits), "--folder", str(tmp_path / "work")]
    for path in includes:
        words += ["--include", str(path)]
    return words


def inputs(tmp_path):
    """The rendered spiral bench and inductor2 subcircuit, as make builds them."""
    bench = tmp_path / "spiral.sp"
    bench.write_text(templates.render("benches/spiral.sp.j2", **benches.SPIRAL))
    model = tmp_path / "inductor2.spice"
    model.write_text(inductor.subcircuit())
    return bench, model


# -----------------------------------------------------------------------------
# Verdict
# -----------------------------------------------------------------------------

def test_q_just_under_limit_fails():
    passed, _ = check.judge([Result("tt", 9.999, 400.0)], 10)
    assert not passed

    passed, _ = check.judge([Result("tt", 10.0, 400.0)], 10)
    assert passed


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_q_is_reported(order):
    results = [Result("tt", 16.7, 397.3), Result("slow", 15.2, 397.3)][::order]
    passed, worst = check.judge(results, 10)
    assert passed
    assert (worst.corner, worst.q) == ("slow", 15.2)


def test_no_corner_fails():
    with pytest.raises(CheckError):
        check.judge([], 10)


# -----------------------------------------------------------------------------
# Specification and deck
# -----------------------------------------------------------------------------

def test_specification_reads_limits():
    corners, least = check.specification(LIMITS)
    assert corners == [Corner("tt", 27.0), Corner("slow", 85.0), Corner("fast", -40.0)]
    assert least == 10.0


@pytest.mark.parametrize("limits", [CASES / "no_spiral_q.limits.toml", CASES / "garbled.limits.toml",
                                    CASES / "absent.limits.toml"], ids=["no_row", "garbled", "missing"])
def test_bad_limits_fail(limits):
    with pytest.raises(CheckError):
        check.specification(limits)


def test_deck_wraps_bench(tmp_path):
    bench, model = inputs(tmp_path)
    lines = check.deck(bench, [model], Corner("slow", 85.0)).splitlines()
    assert lines[0].startswith("* spiral:") and lines[0].endswith("(slow)")
    assert lines[1:3] == [f".include {model.resolve()}", ".temp 85"]
    assert lines[-1] == ".end"


def test_bench_without_title_fails():
    with pytest.raises(CheckError, match="title"):
        check.deck(CASES / "untitled.sp", [], Corner("tt", 27.0))


def test_missing_bench_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        check.deck(tmp_path / "missing.sp", [], Corner("tt", 27.0))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_one_corner_matches_model(tmp_path, capsys):
    bench, model = inputs(tmp_path)
    code = check.main(arguments(tmp_path, bench, [model, CASES / "spiral.spice"]))
    output = capsys.readouterr().out
    assert code == 0, output
    assert "passed: spiral_q" in output

    q = float(re.search(r"^slow\s+q = (\S+)", output, re.MULTILINE)[1])
    assert q == pytest.approx(inductor.figures(inductor.Spiral(), temperature=85).q, rel=0.01)


def test_bench_without_q_fails(tmp_path, capsys):
    _, model = inputs(tmp_path)
    code = check.main(arguments(tmp_path, CASES / "no_q.sp", [model, CASES / "spiral.spice"]))
    output = capsys.readouterr().out
    assert code != 0
    assert any(line.startswith("FAIL") and "q not found" in line for line in output.splitlines())


def test_missing_include_fails(tmp_path, capsys):
    bench, _ = inputs(tmp_path)
    code = check.main(arguments(tmp_path, bench, [tmp_path / "missing.spice", CASES / "spiral.spice"]))
    assert code != 0
    assert capsys.readouterr().out.startswith("FAIL")
