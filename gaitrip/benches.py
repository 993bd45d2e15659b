# -----------------------------------------------------------------------------
# benches.py               Rendering of bench decks
# -----------------------------------------------------------------------------

import argparse
import math
from pathlib import Path

from . import inductor, templates
from .primitives import mirror_array

# Bench settings
PAIR = {"cell": "hbt_pair", "base_v": 0.9, "loop_gain": 1e6, "tail_a": 0.5e-3}
SPIRAL = {"cell": "spiral", "frequency": inductor.FREQUENCY, "pi": math.pi}

# The mirror's outputs, in port order, with their ratios to the 50 uA reference
MIRROR = {"cell": "mirror_array", "reference_a": 50e-6, "outputs": list(mirror_array.OUTPUTS),
          "levels": [(0.3, ""), (0.2, "_200mv")]}

# Settle for five input coupling time constants, then watch 20 input periods
PPF = {"cell": "ppf_array", "vinj": 0.4, "fin": 1e10, "bias_drop": 0.2, "emitters": 4, "tail_a": 0.8e-3,
       "step": "0.5p", "start": "4n", "stop": "6n"}


def render_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pair.sp").write_text(templates.render("benches/pair.sp.j2", **PAIR))
    (folder / "spiral.sp").write_text(templates.render("benches/spiral.sp.j2", **SPIRAL))
    (folder / "mirror.sp").write_text(templates.render("benches/mirror.sp.j2", **MIRROR))
    (folder / "ppf.sp").write_text(templates.render("benches/ppf.sp.j2", **PPF))


def main():
    parser = argparse.ArgumentParser(description="Render the bench decks")
    parser.add_argument("--folder", default="build/benches")
    render_all(parser.parse_args().folder)


if __name__ == "__main__":
    main()
