# -----------------------------------------------------------------------------
# test_mixer_port.py       Mixer LO-port load against the model's junctions
# -----------------------------------------------------------------------------

import math
import os
from pathlib import Path

import pytest

from blocks.tripler.mixer_port import PortFigures, port
from gaitrip import kitsim

CASES = Path(__file__).resolve().parent / "cases" / "bank"


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return port("tt", tmp_path_factory.mktemp("mixer_port"))


def junction(zero_bias, voltage, potential, grading, forward=0.8):
    """Depletion capacitance, linear above forward * potential."""
    knee = forward * potential
    if voltage <= knee:
        return zero_bias / (1 - voltage / potential) ** grading
    return zero_bias / (1 - forward) ** grading * (1 + grading * (voltage - knee) / (potential * (1 - forward)))


def test_capacitance_against_the_model_junctions(typical):
    # npn13G2 Nx=1 at tt: B-E terms scale as 0.25**0.975, B-C terms as 0.25.
    # Emitter junction and its overlap, gm tf, and the three B-C terms at +0.2 V.
    area = 0.25 ** 0.975
    emitter = junction(8.418e-15 * area, typical.vbe, 0.92, 0.12) + 8.0e-16 * area
    diffusion = 0.25e-3 / (1.018 * 0.025852) * 2.08e-13
    collector = (junction(1.53e-15 * 0.25, 0.2, 0.558, 0.12) + 2.36e-15 * 0.25
                 + junction(3.56e-15 * 0.25, 0.2, 0.558, 0.12))
    hand = 2 * (emitter + diffusion + collector)
    assert hand == pytest.approx(13.8e-15, rel=0.02)
    assert typical.series_capacitance == pytest.approx(hand, rel=0.15)
    assert typical.parallel_capacitance == pytest.approx(hand, rel=0.15)


def test_series_and_parallel_forms_agree(typical):
    omega = 2 * math.pi * 30e9
    impedance = complex(typical.series_resistance, -1 / (omega * typical.series_capacitance))
    assert 1 / impedance == pytest.approx(typical.admittance, rel=1e-9)
    admittance = complex(1 / typical.parallel_resistance, omega * typical.parallel_capacitance)
    assert admittance == pytest.approx(typical.admittance, rel=1e-9)
    assert 10 < typical.series_resistance < 100
    assert typical.parallel_resistance > 1000
    assert 0.75 < typical.vbe < 0.9


def test_slow_loads_more_than_fast(tmp_path):
    slow, fast = port("slow", tmp_path / "slow"), port("fast", tmp_path / "fast")
    assert slow.series_capacitance > fast.series_capacitance
    assert slow.series_resistance > fast.series_resistance


def test_inductive_admittance_is_refused():
    figures = PortFigures("tt", 30e9, 0.82, complex(2e-4, -2e-3))
    with pytest.raises(ValueError, match="not capacitive"):
        figures.series_capacitance


@pytest.mark.parametrize("log, message", [("mixer_unbiased.txt", "VBE 0.051"), ("switch_garbled.txt", "vbe")])
def test_garbled_run_fails(tmp_path, monkeypatch, log, message):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{CASES / log}'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(kitsim.KitError, match=message):
        port("tt", tmp_path / "run")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kitsim.KitError, match="PDK_ROOT"):
        port("tt", tmp_path)
