# -----------------------------------------------------------------------------
# kitsim.py                ngspice runs on the kit's corner models
# -----------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path

from .measure.figures import FigureError, run_ngspice


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    mos: str
    res: str
    cap: str
    hbt: str
    vdd: float
    temp: float


# -----------------------------------------------------------------------------
# Operating conditions
# -----------------------------------------------------------------------------

CONDITIONS = {
    "tt":            Condition("tt",            "tt", "typ", "typ", "typ", 1.20,  27),
    "slow":          Condition("slow",          "ss", "wcs", "wcs", "wcs", 1.14,  85),
    "fast":          Condition("fast",          "ff", "bcs", "bcs", "bcs", 1.26, -40),
    "slow_cold":     Condition("slow_cold",     "ss", "wcs", "wcs", "wcs", 1.14, -40),
    "fast_hot_low":  Condition("fast_hot_low",  "ff", "bcs", "bcs", "bcs", 1.14,  85),
    "passives_high": Condition("passives_high", "ss", "bcs", "bcs", "wcs", 1.20,  27),
    "passives_low":  Condition("passives_low",  "ff", "wcs", "wcs", "bcs", 1.20,  27),
}

SIGNED_OFF = ("tt", "slow", "fast")
CROSSINGS  = ("slow_cold", "fast_hot_low", "passives_high", "passives_low")


def condition(name):
    try:
        return CONDITIONS[name]
    except KeyError:
        raise KitError(f"no operating condition named {name!r}; known: {', '.join(CONDITIONS)}") from None


# -----------------------------------------------------------------------------
# Kit files
# -----------------------------------------------------------------------------

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's models cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerHBT.lib").is_file():
        raise KitError(f"the kit's ngspice models are missing under {folder}")
    return folder


def header(corner, seed=None):
    """Model sections, temperature and vdd of one condition, as signoff writes them.

    A seed draws one mismatch sample: the mismatch sections, and the seed as an option.
    """
    corner = condition(corner) if isinstance(corner, str) else corner
    models = kit_root() / "models"
    end = "_mismatch" if seed is not None else ""
    sections = (("MOSlv", f"mos_{corner.mos}{end}"), ("RES", f"res_{corner.res}{end}"), ("CAP", f"cap_{corner.cap}{end}"),
                ("HBT", f"hbt_{corner.hbt}{end}"), ("DIO", f"dio_{corner.mos if corner.mos in ('ss', 'ff') else 'tt'}"))
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((kit_root() / "osdi").glob("*.osdi"))
    if not osdi:
        raise KitError("the kit's compiled device models (osdi) are missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def simulate(folder, name, body, names, corner="tt", includes=(), timeout_s=600, seed=None):
    """Run one deck at one condition; body holds the circuit and a .control block that prints "name = value"."""
    corner = condition(corner) if isinstance(corner, str) else corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    missing = [str(path) for path in includes if not Path(path).is_file()]
    if missing:
        raise KitError(f"{name}: include file missing: {', '.join(missing)}")
    sample = f", seed {seed}" if seed is not None else ""
    lines = [f"* {name} ({corner.name}{sample})", header(corner, seed).rstrip()]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [body.rstrip(), ".end", ""]
    deck = folder / (f"{name}_{corner.name}.sp" if seed is None else f"{name}_{corner.name}_seed{seed}.sp")
    deck.write_text("\n".join(lines))
    try:
        return run_ngspice(deck.name, cwd=folder, names=names, timeout_s=timeout_s)
    except FigureError as error:
        raise KitError(str(error)) from error
