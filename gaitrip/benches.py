# -----------------------------------------------------------------------------
# benches.py               Rendering of bench decks
# -----------------------------------------------------------------------------

import argparse
import math
from pathlib import Path

from . import inductor, templates

# Bench settings
PAIR = {"cell": "hbt_pair", "base_v": 0.9, "loop_gain": 1e6, "tail_a": 0.5e-3}
SPIRAL = {"cell": "spiral", "frequency": inductor.FREQUENCY, "pi": math.pi}

# Tail currents of the tripler's budget, in the mirror's port order. They are
# kept apart from the cell's own ratios, so that a wrong ratio in the cell fails.
MIRROR = {"cell": "mirror_array", "reference_a": 50e-6,
          "outputs": [("CROSS1", 0.5e-3), ("CROSS2", 0.5e-3), ("COUPLING1", 0.25e-3), ("COUPLING2", 0.25e-3),
                      ("LIMITER1", 0.8e-3), ("LIMITER2", 0.8e-3)],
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
    parser = argparse.ArgumentParser(description="Render the bench decks of the primitives")
    parser.add_argument("--folder", default="build/benches")
    render_all(parser.parse_args().folder)


if __name__ == "__main__":
    main()
