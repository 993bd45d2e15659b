# -----------------------------------------------------------------------------
# kit.py                   Kit paths and devices exported from PCells
# -----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
HERE = Path(__file__).resolve().parent


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must hold ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"PDK_ROOT has no {KIT}")
    return path


def klayout_path():
    return kit_root() / "libs.tech" / "klayout"


def magicrc():
    return kit_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"


# -----------------------------------------------------------------------------
# Devices from the kit's PCells
# -----------------------------------------------------------------------------

@dataclass
class Device:
    """A PCell written to GDS, with its pin boxes in um about the cell origin."""

    cell: str
    gds: Path
    bbox: tuple
    pins: dict

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]


def export_pcell(pcell, parameters, cell, folder):
    """Run KLayout on the kit's SG13_dev library and write one static cell."""
    klayout = shutil.which("klayout")
    if not klayout:
        raise KitError("klayout is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{cell}.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path()))
    command = [klayout, "-zz", "-r", str(HERE / "pcell_export.py"),
               "-rd", f"pcell={pcell}", "-rd", f"cell={cell}", "-rd", f"out={gds}",
               "-rd", f"parameters={json.dumps(parameters)}"]
    result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not gds.exists():
        raise KitError(f"KLayout did not write {cell}: {(result.stdout + result.stderr).strip()[-400:]}")
    return read_device(gds, cell)


def read_device(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise KitError(f"{gds} holds no cell {cell}")
    box = top.dbbox()
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                pins.setdefault(shape.text_string, []).append((info.layer, info.datatype, shape.text_dpos.x, shape.text_dpos.y))
    return Device(cell, Path(gds), (box.left, box.bottom, box.right, box.top), pins)


def shapes(gds, cell, layer, datatype=0):
    """Merged boxes of one layer of a cell, in um."""
    layout = db.Layout()
    layout.read(str(gds))
    region = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(layer, datatype))).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def static_name(device, **sizes):
    """The project's name for one PCell variant, such as gaitrip_rppd_w2_l1p66."""
    return "_".join(["gaitrip", device, *(f"{key}{value:g}" for key, value in sizes.items())]).replace(".", "p")


def npn13g2(emitters, folder):
    """One npn13G2 with the given number of emitters (Nx), from the kit's PCell."""
    return export_pcell("npn13G2", {"Nx": emitters}, static_name("npn13g2", nx=emitters), folder)


def nmos(width, length, fingers, folder):
    """One sg13_lv_nmos of total width and length in um, from the kit's PCell."""
    name = static_name("nmos", w=width, l=length, ng=fingers)
    return export_pcell("nmos", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, name, folder)


def rppd(width, length, folder):
    """One straight rppd resistor (b = 0), w and l in um."""
    name = static_name("rppd", w=width, l=length)
    return export_pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, name, folder)


def cmim(width, length, folder):
    """One cmim capacitor, w and l in um."""
    name = static_name("cmim", w=width, l=length)
    return export_pcell("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"}, name, folder)
