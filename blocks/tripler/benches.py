# -----------------------------------------------------------------------------
# benches.py               Rendering of the tripler's bench decks
# -----------------------------------------------------------------------------

import argparse
import math
from pathlib import Path

from gaitrip import templates
from gaitrip.measure.lock import RESOLUTION

from . import render
from .design import CARRIER, DESIGN, LOAD_FARAD, LOAD_OHM, UNIT_CURRENT

OUTPUTS = ("loip", "loin", "loqp", "loqn")

# Collector and emitter nets of every HBT of the ring, by stage
STAGES = {1: ("loip", "loin"), 2: ("loqp", "loqn")}

# Free-running ring: 4 ns per band code, the last ns measured. Sign-off runs
# the nominal code alone, because its one row is a stretch row; the crossings
# and the sizing study run every code.
FREERUN = {"cell": "tripler", "nominal": DESIGN.nominal_code, "bits": DESIGN.bank_bits,
           "codes": list(DESIGN.bank.codes), "reference_a": UNIT_CURRENT,
           "outputs": list(OUTPUTS), "load_r": LOAD_OHM, "load_c": LOAD_FARAD,
           "kick_a": "200u", "kick_at": "150p", "step": "0.5p", "start": "3n", "stop": "4n", "periods": 20}

# Locked ring: the calibration's steps of 2 ns settle and 1 ns watch, a lock
# test of 0.3 rad over ten input periods, then 2 ns settle at the band, which
# the calibration saw lock (3 ns where the last step slipped), and a 5 ns
# watch. A step that drifts by less than 2 rad (half a code) is watched once
# more. The search expects the run of
# locked codes 5 to 9 that tt finds (calibration record of the locked bench at
# tt, signoff sim at 296822e) and probes one code past each end of it first.
CALIBRATION = {"settle": 2e-9, "watch": 1e-9, "limit": 0.3, "crossings": 10, "periods": 27, "rewatch": 2.0,
               "first": 5, "last": 9, "jump": 3, "steps": 14}
LOCKED = {"cell": "tripler", "fin": 1e10, "vinj": 0.4, "reference_a": UNIT_CURRENT, "bits": DESIGN.bank_bits,
          "nominal": DESIGN.nominal_code, "top": DESIGN.top_code, "outputs": list(OUTPUTS), "load_r": LOAD_OHM,
          "load_c": LOAD_FARAD, "kick_a": "200u", "kick_at": "150p", "step": "0.5p", "final_settle": 2e-9,
          "final_watch": 5e-9, "margin": 20e-12, "record": "calibration.txt", "waves": "locked.txt",
          "modulation": None, "title": "locked: the tripler injected at fin, calibrated to its band, then watched",
          **CALIBRATION}

# Phase-modulated input: 0.05 rad at 100 MHz from the start, and after the
# calibration an 8 ns settle and a watch of one modulation period. The settle
# is longer than the locked bench's because after 2 ns the ring at slow still
# drifts, and the one-period fit reads the bend of that drift as modulation
# (0.16 dB high against settles of 5 to 16 ns).
PM = {**LOCKED, "modulation": 100e6, "depth": 0.05, "final_settle": 8e-9, "final_watch": 10e-9,
      "record": "calibration.txt", "waves": "pm.txt",
      "title": "pm: the tripler locked to a phase-modulated input, calibrated to its band, then watched"}


# Lock window: the calibration, the carrier in full, full tests at 0.4 % either
# side of it for an Adler fit of the locked phase, which is recorded but does
# not predict this ring, then each edge from the window that tt gives (lock
# bench at 0.5 ps, corrected edges 3.965 % under and 2.850 % over the carrier).
# Short tests of 2 ns settle and a 1 ns watch in steps of 0.1 % of the carrier
# bracket the edge, and at most eight full tests bisect it, each 2 ns at the
# carrier, then 5 ns settle and a 9 ns watch at its frequency. Off the carrier
# the input's crossings no longer fall on the watch's start, so a short test
# counts 8 of them and 25 output periods, and a full test 80 and 240, which fit
# down to 9.25 GHz, the search's reach. The input moves on a 100 kHz grid.
#
# The post corrects each edge for the trapezoidal rule, which reads the ring
# 0.075 % slow at the 0.5 ps step. The step study held 1 ps within 0.05 % of
# the 0.25 ps run at tt and fast, but at 1 ps the calibration finds no band at
# slow, so the bench keeps 0.5 ps.
LOCK = {**LOCKED, "record": "search.txt", "waves": "lock.txt", "fit_offset": 0.004,
        "fit_floor": 1e-9, "prior_low": 0.03965, "prior_high": 0.02850, "reach": 0.075, "sweep_step": 0.001,
        "sweep_run": 4, "sweep_steps": 10, "sweep_crossings": 8, "sweep_periods": 25, "full_tests": 8,
        "full_settle": 5e-9, "full_watch": 9e-9, "full_limit": 0.1, "full_crossings": 80, "full_periods": 240,
        "resolution_hz": RESOLUTION * LOCKED["fin"], "grid": 1e5}


def read_share(share, step, carrier=CARRIER):
    """An offset from the carrier (share) as the trapezoidal rule at the step (s) reads it at the output."""
    frequency = carrier * (1 + share)
    read = math.atan(math.pi * frequency * step) / (math.pi * step)
    return read / carrier - 1


def devices():
    """(label, collector, emitter) of every npn13G2 of the ring, nets as the schematic names them."""
    found = []
    for stage, (positive, negative) in STAGES.items():
        for pair, emitter in (("cross", f"cross{stage}"), ("coupling", f"coupling{stage}"),
                              ("limiter", f"le{stage}")):
            for collector in (positive, negative):
                found.append((f"{pair}{stage} {collector}", collector, f"xdut.{emitter}"))
    return found


def picoseconds(step):
    """A step written for ngspice in ps ("0.5p"), as a number."""
    if not (isinstance(step, str) and step.endswith("p")):
        raise ValueError(f"step {step!r} is not written in ps")
    return float(step[:-1])


def longest_locked(values):
    """Simulated time that bounds a locked or pm deck: every step watched twice, and a step more of settle."""
    step = values["settle"] + values["watch"]
    return values["steps"] * (step + values["watch"]) + step + values["final_settle"] + values["final_watch"]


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
    longest = longest_locked(values)
    return templates.render("benches/locked.sp.j2", columns=columns, longest=f"{longest + 1e-9:.6g}",
                            saved=[*values["outputs"], "inp", "inn", "vdd#branch", *emitters], **values)


def pm(**changes):
    """The pm deck: the locked deck's calibration and watch on a phase-modulated input."""
    values = {**PM, **changes}
    columns = [("vi", "v(loip) - v(loin)"), ("vq", "v(loqp) - v(loqn)"), ("vin", "v(inp) - v(inn)")]
    longest = longest_locked(values)
    return templates.render("benches/locked.sp.j2", columns=columns, longest=f"{longest + 1e-9:.6g}",
                            saved=[*values["outputs"], "inp", "inn"], **values)


def lock(**changes):
    """The lock deck: calibration, the carrier, then both edges, written out for gaitrip.measure.lock."""
    values = {**LOCK, **changes}
    calibration = values["steps"] * (values["settle"] + 2 * values["watch"])
    full = values["full_settle"] + values["full_watch"]
    sweep = values["settle"] + values["sweep_steps"] * (values["settle"] + 2 * values["watch"])
    longest = calibration + 3 * full + 2 * (sweep + values["full_tests"] * (full + values["settle"]))
    columns = [("vi", "v(loip) - v(loin)"), ("vq", "v(loqp) - v(loqn)"), ("vin", "v(inp) - v(inn)")]
    step = picoseconds(values["step"]) * 1e-12
    starts = {"start_low": -read_share(-values["prior_low"], step), "start_high": read_share(values["prior_high"], step)}
    return templates.render("benches/lock.sp.j2", columns=columns, longest=f"{longest + 1e-9:.6g}",
                            saved=[*values["outputs"], "inp", "inn"], max_step=f"{step:.6g}",
                            **{name: f"{value:.6g}" for name, value in starts.items()}, **values)


def render_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "freerun.sp").write_text(freerun([FREERUN["nominal"]]))
    (folder / "freerun_codes.sp").write_text(freerun())
    (folder / "locked.sp").write_text(locked())
    (folder / "lock.sp").write_text(lock())
    (folder / "pm.sp").write_text(pm())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the tripler's bench decks")
    parser.add_argument("--folder", default="build/benches")
    render_all(parser.parse_args(argv).folder)


if __name__ == "__main__":
    main()
