# -----------------------------------------------------------------------------
# test_kitsim.py           Kit runner: sections, conditions, failures
# -----------------------------------------------------------------------------

import pytest

from gaitrip import kitsim


def test_passives_move_apart_from_transistors():
    text = kitsim.header("passives_high")
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert "cornerHBT.lib hbt_wcs" in text
    assert ".temp 27" in text and ".param vdd=1.2" in text


def test_signed_off_conditions_match_the_specification():
    import tomllib
    from pathlib import Path
    limits = tomllib.loads(Path("signoff/tripler.limits.toml").read_text())
    for entry in limits["corner"]:
        corner = kitsim.condition(entry["name"])
        assert (corner.mos, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], entry["temp"])
        assert (corner.res, corner.cap, corner.hbt) == (entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
    assert tuple(entry["name"] for entry in limits["corner"]) == kitsim.SIGNED_OFF


def test_unknown_condition_fails():
    with pytest.raises(kitsim.KitError, match="nokit"):
        kitsim.header("nokit")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitsim.KitError, match="missing"):
        kitsim.header("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kitsim.KitError, match="PDK_ROOT"):
        kitsim.spiceinit()


BODY = """
I1 0 b 0.4m
XQ b b 0 0 npn13G2 Nx=4
.control
op
let vbe = v(b)
echo "vbe = $&vbe"
.endc
"""


def test_diode_voltage_is_read(tmp_path):
    figures = kitsim.simulate(tmp_path, "vbe", BODY, ["vbe"], "tt")
    assert 0.75 < figures["vbe"] < 0.9


def test_missing_figure_and_broken_deck_fail(tmp_path):
    with pytest.raises(kitsim.KitError, match="not found"):
        kitsim.simulate(tmp_path, "vbe", BODY, ["vce"], "tt")
    with pytest.raises(kitsim.KitError):
        kitsim.simulate(tmp_path, "broken", BODY.replace("npn13G2", "npn_nokit"), ["vbe"], "tt")
    with pytest.raises(kitsim.KitError, match="include"):
        kitsim.simulate(tmp_path, "vbe", BODY, ["vbe"], "tt", includes=[tmp_path / "absent.spice"])
