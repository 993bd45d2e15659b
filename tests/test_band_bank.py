# -----------------------------------------------------------------------------
# test_band_bank.py        Band bank schematic and refused sizes
# -----------------------------------------------------------------------------

import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from gaitrip.primitives.band_bank import BandBank, ports, unit_side
from gaitrip.primitives.ppf_array import cmim_capacitance

ROOT = Path(__file__).resolve().parent.parent


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("bits", [3, 4])
def test_ports_follow_the_bit_count(bits):
    text = BandBank(bits=bits).schematic()
    expected = ["P", "N"] + [f"B{bit}" for bit in range(bits)] + ["VSS"]
    assert list(ports(bits)) == expected
    assert f".subckt band_bank {' '.join(expected)}\n" in text
    assert text.rstrip().endswith(".ends")


def test_every_bit_repeats_its_units_on_both_sides():
    bank = BandBank(4, 7.9, 10.0, 2)
    found = instances(bank.schematic())
    capacitors = {name: nodes for name, nodes in found.items() if nodes[2] == "cap_cmim"}
    switches = {name: nodes for name, nodes in found.items() if nodes[4] == "sg13_lv_nmos"}
    assert len(capacitors) == 30 and len(switches) == 8 and len(found) == 38

    # Capacitors per bit and side, counted on their bottom plates
    plates = Counter(nodes[1] for nodes in capacitors.values())
    assert plates == Counter({f"{side}{bit}": 2 ** bit for side in "PN" for bit in range(4)})
    assert all(nodes[0] in ("P", "N") for nodes in capacitors.values())

    # One switch per plate, 2**k units by the kit device's own multiplier
    for side in "PN":
        for bit in range(4):
            switch = switches[f"XM{side}{bit}"]
            assert switch[:4] == [f"{side}{bit}", f"B{bit}", "VSS", "VSS"]
            assert switch[5:] == ["w=10u", "l=0.13u", "ng=2", f"m={2 ** bit}"]


def test_multiplier_only_on_the_kit_switch():
    text = BandBank(bits=6).schematic()
    for line in text.splitlines():
        if " m=" in line:
            assert "sg13_lv_nmos" in line
    assert len(instances(text)) == 2 * (63 + 6)


def test_unit_side_from_the_kit_formula():
    # 1.5 s^2 + 0.16 s = 7.9 fF gives s = 2.2422 um, on the grid 2.24 um
    bank = BandBank(capacitance=7.9)
    assert bank.capacitor_side == pytest.approx(2.24)
    assert bank.unit_capacitance == pytest.approx((1.5 * 2.24 ** 2 + 0.16 * 2.24) * 1e-15, rel=1e-9)
    text = bank.schematic()
    assert all(nodes[3:] == ["w=2.24u", "l=2.24u"] for nodes in instances(text).values() if nodes[2] == "cap_cmim")
    assert "units of 7.88 fF" in text


# -----------------------------------------------------------------------------
# Refused sizes and codes
# -----------------------------------------------------------------------------

def test_limits_are_held_just_past_each_end():
    assert BandBank(bits=1).units == 1 and BandBank(bits=6).units == 63

    # The 1.3 um2 area binds before the 1.14 um side
    smallest = cmim_capacitance(1.145, 1.145)
    assert unit_side(smallest) == pytest.approx(1.145)
    BandBank(capacitance=smallest)
    with pytest.raises(ValueError, match="cmim"):
        BandBank(capacitance=cmim_capacitance(1.14, 1.14))
    BandBank(capacitance=cmim_capacitance(75, 75))
    with pytest.raises(ValueError, match="cmim"):
        BandBank(capacitance=cmim_capacitance(75.005, 75.005))
    BandBank(width=0.3, fingers=2)
    with pytest.raises(ValueError, match="finger"):
        BandBank(width=0.29, fingers=2)


@pytest.mark.parametrize("arguments", [{"bits": 0}, {"bits": 7}, {"bits": 2.0}, {"bits": True}, {"bits": "4"},
                                       {"capacitance": 0}, {"capacitance": -7.9}, {"capacitance": float("nan")},
                                       {"capacitance": None}, {"capacitance": "7.9 fF"}, {"width": 0},
                                       {"width": float("inf")}, {"fingers": 0}, {"fingers": 2.5}])
def test_garbled_sizes_are_refused(arguments):
    with pytest.raises(ValueError):
        BandBank(**arguments)


@pytest.mark.parametrize("bits", [3, 4])
def test_codes_outside_the_bank_are_refused(bits):
    bank = BandBank(bits=bits)
    assert bank.check_code(0) == 0 and bank.check_code(2 ** bits - 1) == 2 ** bits - 1
    for code in (-1, 2 ** bits, True, 1.0, "3", None):
        with pytest.raises(ValueError, match="band code"):
            bank.check_code(code)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line_writes_the_subcircuit(tmp_path):
    path = tmp_path / "netlists" / "bank.spice"
    command = [sys.executable, "-m", "gaitrip.primitives.band_bank", "--schematic", str(path), "--bits", "3",
               "--capacitance", "9", "--width", "12", "--fingers", "4"]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True, timeout=60)
    assert path.read_text() == BandBank(3, 9.0, 12.0, 4).schematic()


def test_command_line_refuses_a_bad_bit_count(tmp_path):
    path = tmp_path / "bank.spice"
    command = [sys.executable, "-m", "gaitrip.primitives.band_bank", "--schematic", str(path), "--bits", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "bits" in result.stderr
    assert not path.exists()
