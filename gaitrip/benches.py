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


def render_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pair.sp").write_text(templates.render("benches/pair.sp.j2", **PAIR))
    (folder / "spiral.sp").write_text(templates.render("benches/spiral.sp.j2", **SPIRAL))


def main():
    parser = argparse.ArgumentParser(description="Render the bench decks")
    parser.add_argument("--folder", default="build/benches")
    render_all(parser.parse_args().folder)


if __name__ == "__main__":
    main()
