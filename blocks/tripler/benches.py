# -----------------------------------------------------------------------------
# benches.py               Rendering of the tripler's bench decks
# -----------------------------------------------------------------------------

import argparse
from pathlib import Path

from . import render
from .design import DESIGN, LOAD_FARAD, LOAD_OHM, UNIT_CURRENT

OUTPUTS = ("loip", "loin", "loqp", "loqn")

# Free-running ring: 4 ns per band code, the last ns measured
FREERUN = {"cell": "tripler", "nominal": DESIGN.nominal_code, "bits": DESIGN.bank_bits,
           "codes": list(DESIGN.bank.codes), "reference_a": UNIT_CURRENT,
           "outputs": list(OUTPUTS), "load_r": LOAD_OHM, "load_c": LOAD_FARAD,
           "kick_a": "200u", "kick_at": "150p", "step": "0.5p", "start": "3n", "stop": "4n", "periods": 20}


def freerun(codes=None):
    """The freerun deck, over every band code or the codes given."""
    values = dict(FREERUN)
    if codes is not None:
        values["codes"] = list(codes)
    return render("freerun.sp.j2", **values)


def render_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "freerun.sp").write_text(freerun())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the tripler's bench decks")
    parser.add_argument("--folder", default="build/benches")
    render_all(parser.parse_args(argv).folder)


if __name__ == "__main__":
    main()
