# -----------------------------------------------------------------------------
# benches.py               Rendering of the tripler's bench decks
# -----------------------------------------------------------------------------

import argparse
from pathlib import Path

from gaitrip import templates
from gaitrip.measure.lock import RESOLUTION

from . import render
from .design import DESIGN, LOAD_FARAD, LOAD_OHM, UNIT_CURRENT

OUTPUTS = ("loip", "loin", "loqp", "loqn")

# Collector and emitter nets of every HBT of the ring, by stage
STAGES = {1: ("loip", "loin"), 2: ("loqp", "loqn")}

# Free-running ring: 4 ns per band code, the last ns measured
FREERUN = {"cell": "tripler", "nominal": DESIGN.nominal_code, "bits": DESIGN.bank_bits,
           "codes": list(DESIGN.bank.codes), "reference_a": UNIT_CURRENT,
           "outputs": list(OUTPUTS), "load_r": LOAD_OHM, "load_c": LOAD_FARAD,
           "kick_a": "200u", "kick_at": "150p", "step": "0.5p", "start": "3n", "stop": "4n", "periods": 20}

# Locked ring: the calibration's steps of 2 ns settle and 1 ns watch, a lock
# test of 0.3 rad over ten input periods, then 5 ns settle and a 9 ns watch.
# A step that drifts by less than 2 rad (half a code) is watched once more.
CALIBRATION = {"settle": 2e-9, "watch": 1e-9, "limit": 0.3, "crossings": 10, "periods": 27, "rewatch": 2.0,
               "expected": 7, "jump": 3, "steps": 14}
LOCKED = {"cell": "tripler", "fin": 1e10, "vinj": 0.4, "reference_a": UNIT_CURRENT, "bits": DESIGN.bank_bits,
          "nominal": DESIGN.nominal_code, "top": DESIGN.top_code, "outputs": list(OUTPUTS), "load_r": LOAD_OHM,
          "load_c": LOAD_FARAD, "kick_a": "200u", "kick_at": "150p", "step": "0.5p", "final_settle": 5e-9,
          "final_watch": 9e-9, "margin": 20e-12, "record": "calibration.txt", "waves": "locked.txt",
          "modulation": None, "title": "locked: the tripler injected at fin, calibrated to its band, then watched",
          **CALIBRATION}

# Phase-modulated input: 0.05 rad at 50 MHz from the start, and after the
# calibration a 5 ns settle and a watch of one modulation period
PM = {**LOCKED, "modulation": 50e6, "depth": 0.05, "final_settle": 5e-9, "final_watch": 20e-9,
      "record": "calibration.txt", "waves": "pm.txt",
      "title": "pm: the tripler locked to a phase-modulated input, calibrated to its band, then watched"}


# Lock window: the calibration, the carrier in full, then each edge bracketed
# by a sweep of 0.75 % steps with the short test and bisected by at most ten
# full tests of 5 ns settle and a 9 ns watch. Off the carrier the input's
# crossings no longer fall on the watch's start, so a sweep step counts 8 of
# them and 25 output periods in its 1 ns, and a full test 80 and 240 in its
# 9 ns, which fit down to 9.25 GHz, the sweep's reach. The input frequency moves
# on a 100 kHz grid.
LOCK = {**LOCKED, "record": "search.txt", "waves": "lock.txt", "sweep_step": 0.0075, "sweep_steps": 10,
        "sweep_crossings": 8, "sweep_periods": 25, "full_settle": 5e-9, "full_watch": 9e-9, "full_limit": 0.1,
        "full_crossings": 80, "full_periods": 240, "full_tests": 10, "resolution_hz": RESOLUTION * LOCKED["fin"],
        "grid": 1e5}


def devices():
    """(label, collector, emitter) of every npn13G2 of the ring, nets as the schematic names them."""
    found = []
    for stage, (positive, negative) in STAGES.items():
        for pair, emitter in (("cross", f"cross{stage}"), ("coupling", f"coupling{stage}"),
                              ("limiter", f"le{stage}")):
            for collector in (positive, negative):
                found.append((f"{pair}{stage} {collector}", collector, f"xdut.{emitter}"))
    return found


def freerun(codes=None):
    """The freerun deck, over every band code or the codes given."""
    values = dict(FREERUN)
    if codes is not None:
        values["codes"] = list(codes)
    return render("freerun.sp.j2", **values)


def locked(**changes):
    """The locked deck: calibration, then the watch written out for gaitrip.measure.locked."""
    values = {**LOCKED, **changes}
    emitters = sorted({emitter for _, _, emitter in devices()})
    columns = [("vi", "v(loip) - v(loin)"), ("vq", "v(loqp) - v(loqn)"), ("vin", "v(inp) - v(inn)"),
               ("supply", "-i(vdd)")]
    columns += [("vce_" + label.replace(" ", "_"), f"v({collector}) - v({emitter})")
                for label, collector, emitter in devices()]
    longest = values["steps"] * (values["settle"] + 2 * values["watch"]) + values["final_settle"] + values["final_watch"]
    return templates.render("benches/locked.sp.j2", columns=columns, longest=f"{longest + 1e-9:.6g}",
                            saved=[*values["outputs"], "inp", "inn", "vdd#branch", *emitters], **values)


def pm(**changes):
    """The pm deck: the locked deck's calibration and watch on a phase-modulated input."""
    values = {**PM, **changes}
    columns = [("vi", "v(loip) - v(loin)"), ("vq", "v(loqp) - v(loqn)"), ("vin", "v(inp) - v(inn)")]
    longest = values["steps"] * (values["settle"] + 2 * values["watch"]) + values["final_settle"] + values["final_watch"]
    return templates.render("benches/locked.sp.j2", columns=columns, longest=f"{longest + 1e-9:.6g}",
                            saved=[*values["outputs"], "inp", "inn"], **values)


def lock(**changes):
    """The lock deck: calibration, the carrier, then both edges, written out for gaitrip.measure.lock."""
    values = {**LOCK, **changes}
    calibration = values["steps"] * (values["settle"] + 2 * values["watch"])
    full = values["full_settle"] + values["full_watch"]
    sweep = values["settle"] + values["sweep_steps"] * (values["settle"] + 2 * values["watch"])
    longest = calibration + full + 2 * (sweep + values["full_tests"] * full)
    columns = [("vi", "v(loip) - v(loin)"), ("vq", "v(loqp) - v(loqn)"), ("vin", "v(inp) - v(inn)")]
    return templates.render("benches/lock.sp.j2", columns=columns, longest=f"{longest + 1e-9:.6g}",
                            saved=[*values["outputs"], "inp", "inn"], **values)


def render_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "freerun.sp").write_text(freerun())
    (folder / "locked.sp").write_text(locked())
    (folder / "lock.sp").write_text(lock())
    (folder / "pm.sp").write_text(pm())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the tripler's bench decks")
    parser.add_argument("--folder", default="build/benches")
    render_all(parser.parse_args(argv).folder)


if __name__ == "__main__":
    main()
