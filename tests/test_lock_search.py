# -----------------------------------------------------------------------------
# test_lock_search.py      Adler fit and edge search of the lock bench
# -----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from blocks.tripler import adler, benches
from gaitrip.measure import lock
from gaitrip.measure.quadrature import WaveformError
from gaitrip.templates import LIBRARY

CARRIER         = 3 * benches.LOCK["fin"]
RESOLUTION      = lock.RESOLUTION * CARRIER
# The model's centre moves by a part in 10^5 with the third-order terms that
# it leaves in, and the input by its 100 kHz grid
SLACK           = 3e6

FIT_DECK        = """* fit: planted locked phases
{% from "benches/fit.j2" import adler_fit %}
Vdummy  a  0  0
Rdummy  a  0  1
.control
op
{% for index, offset, phase in points %}
let fit_x{{ index }} = {{ offset }}
let fit_p{{ index }} = {{ phase }}
{% endfor %}
{{ adler_fit(floor, "record.txt") }}
.endc
.end
"""


# -----------------------------------------------------------------------------
# Fit through three points
# -----------------------------------------------------------------------------

def fit(folder, offsets, phases):
    """fit ok, centre and half width (Hz, input) that the deck's fit finds."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    points = [(index, f"{offset:.17g}", f"{phase:.17g}") for index, (offset, phase)
              in enumerate(zip(offsets, phases), start=1)]
    deck = LIBRARY.from_string(FIT_DECK).render(points=points, floor=benches.LOCK["fit_floor"])
    (folder / "fit.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr[-2000:]
    text = (folder / "record.txt").read_text()
    ok = int(re.search(r"^fit ok = (\S+)$", text, re.MULTILINE)[1])
    if not ok:
        return 0, None, None
    centre, half = re.search(r"^fit centre = (\S+) half = (\S+)$", text, re.MULTILINE).groups()
    return ok, float(centre), float(half)


def adler_phases(offsets, centre, half, offset_phase, sense=1):
    return [offset_phase + sense * math.asin((offset - centre) / half) for offset in offsets]


FIT_POINTS      = (-4e7, 0.0, 4e7)
HALF            = 3.4e8

FITS = {
    "symmetric":            (0.0, 1.3, 1, FIT_POINTS),
    "centre_above":         (6e7, -2.0, 1, FIT_POINTS),
    "centre_below":         (-6e7, -2.0, 1, FIT_POINTS),
    "falling_phase":        (6e7, 0.4, -1, FIT_POINTS),
    "points_reversed":      (-6e7, 2.9, 1, tuple(reversed(FIT_POINTS))),
    "points_near_edge":     (-6e7, 0.7, 1, (2.0e8, 2.3e8, 2.7e8)),
}


@pytest.mark.parametrize("centre, offset_phase, sense, offsets", FITS.values(), ids=FITS.keys())
def test_fit_recovers_adler_window(tmp_path, centre, offset_phase, sense, offsets):
    ok, found_centre, found_half = fit(tmp_path, offsets, adler_phases(offsets, centre, HALF, offset_phase, sense))

    assert ok == 1
    assert found_centre == pytest.approx(centre, abs=1e3)
    assert found_half == pytest.approx(HALF, rel=1e-5)


def test_fit_refuses_three_equal_phases(tmp_path):
    assert fit(tmp_path, FIT_POINTS, [0.8, 0.8, 0.8]) == (0, None, None)


def test_fit_refuses_points_that_no_stable_branch_holds(tmp_path):
    # A phase that turns back on itself lies on both sides of an edge at once
    assert fit(tmp_path, FIT_POINTS, [0.0, 0.6, 0.0])[0] == 0


# -----------------------------------------------------------------------------
# Search on the Adler model
# -----------------------------------------------------------------------------

def carrier_share(share):
    return CARRIER * (1 + share)


# Edges as shares of the carrier, the injection's fixed phase (rad) and the skew
# of the lock strength across the window
MODELS = {
    "symmetric":        (-0.034, 0.034, 1.0, 0.0),
    "centre_below":     (-0.040, 0.028, -2.0, 0.0),
    "centre_above":     (-0.030, 0.036, 2.5, 0.0),
    "stronger_high":    (-0.034, 0.034, 1.0, 0.3),
    "stronger_low":     (-0.034, 0.034, 1.0, -0.3),
}
# The skewed model's lock strength comes through a 3 GHz low-pass, whose
# 60 GHz ripple moves its edges by up to 0.07 % of the carrier
SKEWED_SLACK    = 0.001 * CARRIER


def run_model(folder, low, high, phase, skew, injected=True):
    folder.mkdir()
    window = adler.Window(carrier_share(low), carrier_share(high))
    model = adler.netlist(window, phase=phase, skew=skew, injected=injected)
    deck = benches.lock().splitlines()
    (folder / "lock.sp").write_text("\n".join([deck[0], ".param vdd=1.2", model, *deck[1:], ".end", ""]))
    run = subprocess.run(["ngspice", "-b", "lock.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stderr[-2000:]
    return window, lock.measure(folder / "search.txt", folder / "lock.txt"), (folder / "search.txt").read_text()


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("lock_search")
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = {name: pool.submit(run_model, folder / name, *values) for name, values in MODELS.items()}
        # Free-running half a code step off the carrier, where no code runs at exactly three times the input
        runs["never_locks"] = pool.submit(run_model, folder / "never_locks", -0.028, 0.040, 1.0, 0.0, False)
        return {name: run.result() for name, run in runs.items()}


def moved(window, band):
    """The model's edges at the band that the calibration chose; each code moves them by the bank's step."""
    shift = (band - benches.LOCK["nominal"]) * adler.CODE_STEP * CARRIER
    return window.low - shift, window.high - shift


@pytest.mark.parametrize("name", MODELS)
def test_search_finds_each_edge_within_its_count(searched, name):
    window, figures, record = searched[name]
    low, high = moved(window, figures["band"])
    slack = RESOLUTION + SLACK + (SKEWED_SLACK if MODELS[name][3] else 0)
    edges = re.findall(r"^edge side = \S+ inside = \S+ outside = \S+ tests = (\S+) sweeps = (\S+)$", record, re.MULTILINE)

    assert figures["range_pct"] > 0
    # As read: the model has no resonance for the trapezoidal rule to slow
    assert -slack <= figures["f_low_read_ghz"] * 1e9 - low <= slack
    assert -slack <= high - figures["f_high_read_ghz"] * 1e9 <= slack
    assert len(edges) == 2
    for tests, sweeps in edges:
        assert float(tests) <= benches.LOCK["full_tests"]
        assert float(sweeps) <= benches.LOCK["sweep_steps"]


@pytest.mark.parametrize("name", ["stronger_high", "stronger_low"])
def test_skewed_window_defeats_the_prediction_but_not_the_search(searched, name):
    window, figures, _ = searched[name]
    misses = [abs(figures[f"predicted_{side}_ghz"] - figures[f"f_{side}_ghz"]) * 1e9 for side in ("low", "high")]

    assert max(misses) > RESOLUTION
    assert figures["f_high_ghz"] - figures["f_low_ghz"] > 0


def test_unequal_windows_are_found_both_ways_round(searched):
    below, above = searched["centre_below"][1], searched["centre_above"][1]
    centre = {name: (figures["f_low_ghz"] + figures["f_high_ghz"]) / 2 for name, figures
              in (("below", below), ("above", above))}
    shift = {name: (searched[f"centre_{name}"][1]["band"] - benches.LOCK["nominal"]) * adler.CODE_STEP * CARRIER / 1e9
             for name in ("below", "above")}

    assert centre["below"] + shift["below"] < CARRIER / 1e9 < centre["above"] + shift["above"]


def test_ring_that_never_locks_has_no_window(searched):
    _, figures, record = searched["never_locks"]

    assert figures == {"band": -1, "range_pct": 0.0}
    assert "full =" not in record


# -----------------------------------------------------------------------------
# Missing and garbled records
# -----------------------------------------------------------------------------

def test_missing_waveform_fails(searched, tmp_path):
    record = tmp_path / "search.txt"
    record.write_text(searched["symmetric"][2])

    with pytest.raises(WaveformError):
        lock.measure(record, tmp_path / "lock.txt")


@pytest.mark.parametrize("old, new", [(" psi = ", " psi = x"), ("fit edges low = ", "fit edges low = x")],
                         ids=["phase", "fit"])
def test_garbled_record_fails(searched, tmp_path, old, new):
    text = searched["symmetric"][2]
    assert old in text
    record = tmp_path / "search.txt"
    record.write_text(text.replace(old, new, 1))

    with pytest.raises(WaveformError):
        lock.read_search(record)


def test_garbled_waveform_fails(searched, tmp_path):
    record = tmp_path / "search.txt"
    record.write_text(searched["symmetric"][2])
    (tmp_path / "lock.txt").write_text("time vi vq vin\n1e-9 0.1 0.2 nonsense\n")

    with pytest.raises(WaveformError):
        lock.measure(record, tmp_path / "lock.txt")


# -----------------------------------------------------------------------------
# The tripler's own phase
# -----------------------------------------------------------------------------

RING            = tomllib.loads((Path(__file__).resolve().parent / "cases" / "lock_search" / "ring_phases.toml")
                                .read_text())
# Where the fit would start the search, its edges must lie within a few sweep steps of the found ones
FIT_TOLERANCE   = 0.005 * benches.LOCK["fin"]


@pytest.mark.xfail(strict=True, reason="misses:lock_fit, the ring's locked phase is not Adler-shaped near the carrier")
@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_fit_predicts_the_tripler_edges(tmp_path, corner):
    ok, centre, half = fit(tmp_path, RING["offsets"], RING[corner]["phases"])
    low, high = RING[corner]["edges"]
    carrier = benches.LOCK["fin"]

    assert ok == 1
    assert abs(carrier + centre - half - low) < FIT_TOLERANCE
    assert abs(carrier + centre + half - high) < FIT_TOLERANCE
