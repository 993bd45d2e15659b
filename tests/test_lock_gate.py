# -----------------------------------------------------------------------------
# test_lock_gate.py        Lock bench on the Adler model with planted edges
# -----------------------------------------------------------------------------

import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from blocks.tripler import adler, benches
from blocks.tripler.sizing import specification
from gaitrip.measure import lock

ROOT            = Path(__file__).resolve().parent.parent
CARRIER         = 3 * benches.LOCK["fin"]
RESOLUTION      = lock.RESOLUTION * CARRIER
# Beyond the model's own edge: the window's centre moves by a part in 10^5
# with the third-order terms that the model leaves in, and the input by its
# 100 kHz grid
SLACK           = 3e6
RANGE_ROW       = float(specification()["lock_range"]["min"])
LOW_ROW         = float(specification()["lock_low_edge"]["max"]) * 1e9
HIGH_ROW        = float(specification()["lock_high_edge"]["min"]) * 1e9

# Windows whose edges lie 0.1 % of the carrier on either side of the edge rows,
# one edge inside and the other outside, both ways round
UNEQUAL         = {"low_in_high_out": adler.Window(LOW_ROW - 0.001 * CARRIER, HIGH_ROW - 0.001 * CARRIER),
                   "low_out_high_in": adler.Window(LOW_ROW + 0.001 * CARRIER, HIGH_ROW + 0.001 * CARRIER)}
WINDOWS         = {**{name: adler.planted(name) for name in adler.CASES}, **UNEQUAL}


def bench(folder, window):
    """The signed-off lock deck on the model, as signoff would run it at tt."""
    folder.mkdir()
    deck = benches.lock().splitlines()
    text = [deck[0], ".param vdd=1.2", adler.netlist(window), *deck[1:], ".end", ""]
    (folder / "lock.sp").write_text("\n".join(text))
    run = subprocess.run(["ngspice", "-b", "lock.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    return lock.measure(folder / "search.txt", folder / "lock.txt")


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("lock_gate")
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = {name: pool.submit(bench, folder / name, window) for name, window in WINDOWS.items()}
        return {name: run.result() for name, run in runs.items()}


# -----------------------------------------------------------------------------
# Planted cases
# -----------------------------------------------------------------------------

def test_planted_windows_sit_at_the_margin_from_the_row():
    for name in adler.CASES:
        window = adler.planted(name)
        moved = window.low if name.startswith("low") else window.high
        assert abs(moved - (CARRIER * (1 - RANGE_ROW / 200) if name.startswith("low")
                            else CARRIER * (1 + RANGE_ROW / 200))) == pytest.approx(adler.MARGIN * CARRIER)
        assert (window.range_pct > RANGE_ROW) == name.endswith("inside")


@pytest.mark.parametrize("name", adler.CASES)
def test_planted_case_on_its_side_of_the_lock_range_row(found, name):
    figures = found[name]

    assert figures["band"] == benches.LOCK["nominal"]
    assert (figures["range_pct"] >= RANGE_ROW) == name.endswith("inside")


@pytest.mark.parametrize("name", list(WINDOWS))
def test_recovered_edges_against_the_model(found, name):
    """Each edge is the last locked step, so it lies inside the model's edge by up to the resolution.

    The model turns its phase in a rotating frame with no resonance for the
    trapezoidal rule to slow, so the edges are taken as read, before the
    bench's correction.
    """
    window, figures = WINDOWS[name], found[name]
    low, high = figures["f_low_read_ghz"] * 1e9, figures["f_high_read_ghz"] * 1e9

    assert window.low - SLACK <= low <= window.low + RESOLUTION + SLACK
    assert window.high - RESOLUTION - SLACK <= high <= window.high + SLACK


@pytest.mark.parametrize("name", list(UNEQUAL))
def test_unequal_edges_on_their_sides_of_the_edge_rows(found, name):
    figures = found[name]

    assert (figures["f_low_ghz"] * 1e9 <= LOW_ROW) == name.startswith("low_in")
    assert (figures["f_high_ghz"] * 1e9 >= HIGH_ROW) == name.endswith("high_in")
