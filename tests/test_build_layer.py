# -----------------------------------------------------------------------------
# test_build_layer.py      Magic writer, kit export and guard-ring primitive
# -----------------------------------------------------------------------------

import pytest

from gaitrip import kit, magic
from gaitrip.primitives.guard_ring import GuardRing, RingError


def one_box(cell, layer, gds):
    script = magic.Script()
    script.new_cell(cell)
    script.paint(layer, (0, 0, 1, 1))
    script.write(cell, gds)
    return script


def test_empty_box_is_refused():
    with pytest.raises(magic.MagicError):
        magic.Script().paint("metal1", (1.0, 0.0, 1.0, 2.0))


def test_unknown_layer_fails_the_run(tmp_path):
    script = one_box("broken", "nokitmetal", tmp_path / "broken.gds")
    with pytest.raises(magic.MagicError):
        magic.run(script, tmp_path / "run", "broken")


def test_clean_script_writes_gds(tmp_path):
    script = one_box("plain", "metal1", tmp_path / "plain.gds")
    magic.run(script, tmp_path / "run", "plain")
    assert (tmp_path / "plain.gds").stat().st_size > 0


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        kit.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError):
        kit.kit_root()


def test_unknown_pcell_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.export_pcell("nokit_device", {}, "nokit_device", tmp_path)


def test_exported_npn_has_its_pins(tmp_path):
    device = kit.npn13g2(1, tmp_path)
    assert {"C", "B", "E"} <= set(device.pins)
    assert device.width == pytest.approx(6.7, abs=0.01)


# -----------------------------------------------------------------------------
# Guard ring geometry
# -----------------------------------------------------------------------------

def test_ring_contacts_keep_pitch_and_corners():
    ring = GuardRing((0, 0, 10, 4), width=0.8, pitch=0.5)
    contacts = ring.contacts()
    left, bottom, right, top = ring.outer
    assert (left + 0.4, bottom + 0.4) in contacts and (right - 0.4, top - 0.4) in contacts
    bottom_row = sorted(x for x, y in contacts if y == bottom + 0.4)
    gaps = [b - a for a, b in zip(bottom_row, bottom_row[1:])]
    assert max(gaps) <= 0.5 + 1e-9 and min(gaps) >= 0.34


@pytest.mark.parametrize("arguments", [
    {"inner": (0, 0, 0, 4)},
    {"inner": (0, 0, 4, 4), "width": 0.39},
    {"inner": (0, 0, 4, 4), "pitch": 0.33},
    {"inner": (0, 0, 4, 4), "pitch": 6.01},
])
def test_impossible_ring_is_refused(arguments):
    with pytest.raises(RingError):
        GuardRing(**arguments)
