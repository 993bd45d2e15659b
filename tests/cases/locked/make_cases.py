# -----------------------------------------------------------------------------
# make_cases.py            Writes every case file of this folder
# -----------------------------------------------------------------------------

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

FOLDER          = Path(__file__).resolve().parent
PERIOD_PS       = 100
STEP_PS         = 2
MARGIN_PS       = 200
WATCH_START_PS  = 29000
WATCH_STOP_PS   = 30400
SLICE_PS        = 200           # the post's lock-test slice, two input periods
KICK_PS         = 10            # start-up kick, gone long before the watch
TRUNCATED_PS    = 30200
GARBLED_PS      = 30000

# Every extreme of the outputs and collectors falls on a sample: a shift of a
# frame (a third of the 30 GHz lead) is a whole number of 2 ps samples, 7.2
# degrees of the input each. That is why Q leads by 86.4 degrees, not 90.
LEAD_DEG        = 86.4


@dataclass(frozen=True)
class Line:
    """The 30 GHz line and the 10 and 20 GHz feedthrough, peaking together at frame zero."""

    third: float                # V-pk
    first: float
    second: float
    lead_deg: float = 0.0       # 30 GHz phase on vi's

    def at(self, theta, shift=0.0):
        frame = theta + math.radians(self.lead_deg) / 3
        return (self.third * math.cos(3 * frame + shift) + self.first * math.cos(frame)
                + self.second * math.cos(2 * frame))


@dataclass(frozen=True)
class Case:
    vi: Line
    vq: Line
    vce: tuple                  # (name, bias in V, Line)
    shift: object = None        # rad on the 30 GHz line, of time in ps


# Outputs and collectors
LOCKED_I        = Line(0.25, 0.020, 0.008)
LOCKED_Q        = Line(0.24, 0.015, 0.010, LEAD_DEG)
LARGE           = Line(0.30, 0.030, 0.006)
SMALL           = Line(0.20, 0.010, 0.008)
CROSS           = "vce_cross1_loip"
LIMITER         = "vce_limiter1_loin"
COLLECTORS      = ((CROSS, 0.85, Line(0.30, 0.040, 0.000)), (LIMITER, 0.80, Line(0.45, 0.000, 0.070, 108.0)))
CROSS_HIGH      = ((CROSS, 0.90, Line(0.48, 0.040, 0.000)), (LIMITER, 0.80, Line(0.45, 0.000, 0.060, 108.0)))
LIMITER_HIGH    = ((CROSS, 0.90, Line(0.31, 0.040, 0.000)), (LIMITER, 0.80, Line(0.50, 0.000, 0.080, 108.0)))


def quadrature(line):
    return Line(line.third, line.first, line.second, LEAD_DEG)


def ramp(drift):
    """A steady offset from 3 fin that turns by drift over the post's slices."""
    slices = (WATCH_STOP_PS - WATCH_START_PS) // SLICE_PS
    middle = (WATCH_START_PS + WATCH_STOP_PS) / 2
    return lambda ps: drift * (ps - middle) / (SLICE_PS * (slices - 1))


def slip(ps):
    """One cycle lost over about 0.2 ns, as a ring just outside its lock range does."""
    return -2 * math.pi / (1 + math.exp(-(ps - 30030) / 50))


CASES = {
    "locked":       Case(LOCKED_I, LOCKED_Q, COLLECTORS),
    "slip":         Case(LOCKED_I, LOCKED_Q, COLLECTORS, slip),
    # The lock test allows 0.1 rad per 9 ns, 0.0156 rad over this 1.4 ns watch
    "drift_under":  Case(LOCKED_I, LOCKED_Q, COLLECTORS, ramp(0.0126)),
    "drift_over":   Case(LOCKED_I, LOCKED_Q, COLLECTORS, ramp(0.0186)),
    "unequal_i":    Case(LARGE, quadrature(SMALL), CROSS_HIGH),
    "unequal_q":    Case(SMALL, quadrature(LARGE), LIMITER_HIGH),
}


def sample(case, ps):
    theta = 2 * math.pi * (ps % PERIOD_PS) / PERIOD_PS
    shift = case.shift(ps) if case.shift else 0.0
    # The kick is set large so that a figure taken over the whole file, not
    # the watch alone, comes out wrong
    kick = math.exp(-(ps - (WATCH_START_PS - MARGIN_PS)) / KICK_PS)
    supply = 9.6e-3 + 0.6e-3 * math.cos(2 * theta + 0.3) + 0.25e-3 * math.cos(3 * theta + 1.1) + 3e-3 * kick
    row = [case.vi.at(theta, shift) + 0.2 * kick, case.vq.at(theta, shift), 0.4 * math.sin(theta), supply]
    row += [bias + line.at(theta) + (0.6 * kick if index == 0 else 0.0)
            for index, (_, bias, line) in enumerate(case.vce)]
    return row


def table(case, names=("vi", "vq"), last_ps=WATCH_STOP_PS, garbled_ps=None):
    header = ["time", *names, "vin", "supply", *(name for name, _, _ in case.vce)]
    lines = [" ".join(header)]
    for ps in range(WATCH_START_PS - MARGIN_PS, last_ps + 1, STEP_PS):
        words = [f"{value:.6g}" for value in [ps * 1e-12, *sample(case, ps)]]
        if ps == garbled_ps:
            words[2] = words[2].replace(".", ".x", 1)
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


# Calibration records
SEARCH = """\
calibration from code 7
step = 1 code = 7 locked = 1 dir = -1
drift = 0.0412 rad, beat = -1.93E+06 Hz
step = 2 code = 10 locked = 0 dir = -1
drift = 2.71 rad, beat = -1.28E+08 Hz
step = 3 code = 8 locked = 1 dir = 1
drift = 0.0187 rad, beat = 884210 Hz
step = 4 code = 9 locked = 0 dir = -1
drift = 0.652 rad, beat = -3.07E+07 Hz
step = 5 code = 2 locked = 0 dir = 0
step = 6 code = 5 locked = 1 dir = -1
drift = 0.0291 rad, beat = -1.37E+06 Hz
step = 7 code = 4 locked = 1 dir = -1
drift = 0.0004 rad, beat = -76666.5 Hz
step = 8 code = 3 locked = 0 dir = 1
drift = 1.12 rad, beat = 5.29E+07 Hz
run_first = 4
run_last = 8
steps = 8
"""

NO_WINDOW = """\
calibration from code 7
step = 1 code = 7 locked = 0 dir = -1
drift = 3.02 rad, beat = -1.46E+08 Hz
step = 2 code = 4 locked = 0 dir = 1
drift = 2.87 rad, beat = 1.35E+08 Hz
step = 3 code = 5 locked = 0 dir = 1
drift = 0.914 rad, beat = 4.31E+07 Hz
step = 4 code = 6 locked = 0 dir = -1
drift = 0.377 rad, beat = -1.78E+07 Hz
run_first = -1
run_last = -1
steps = 4
band = -1
fin = 1E+10
"""

WATCH = f"watch_start = {WATCH_START_PS * 1e-12:.6G}\nwatch_stop = {WATCH_STOP_PS * 1e-12:.6G}\n"

RECORDS = {
    "calibration.txt":                  SEARCH + "band = 6\nfin = 1E+10\n" + WATCH,
    "calibration_no_window.txt":        NO_WINDOW,
    "calibration_no_band.txt":          SEARCH + "fin = 1E+10\n" + WATCH,
    "calibration_garbled_line.txt":     SEARCH + "band = 6\nfin = 1E+10\n" + "watch_start 2.9E-08\n" + WATCH,
    "calibration_garbled_value.txt":    SEARCH + "band = 6\nfin = 1E+1O\n" + WATCH,
}


def files():
    """{name: text} of every case."""
    found = {f"{name}.txt": table(case) for name, case in CASES.items()}
    found["swapped.txt"] = table(CASES["locked"], names=("vq", "vi"))
    found["truncated.txt"] = table(CASES["locked"], last_ps=TRUNCATED_PS)
    found["garbled.txt"] = table(CASES["locked"], garbled_ps=GARBLED_PS)
    found["empty.txt"] = ""
    found.update(RECORDS)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the synthetic cases of the locked post")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    folder = parser.parse_args(argv).folder
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main()
