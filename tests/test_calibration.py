# -----------------------------------------------------------------------------
# test_calibration.py      Band search and lock test on planted inputs
# -----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from blocks.tripler.benches import CALIBRATION, LOCKED
from gaitrip.templates import LIBRARY

ROOT            = Path(__file__).resolve().parent.parent
CASES           = ROOT / "tests" / "cases" / "calibration"
RECORD          = "record.txt"

NOMINAL, TOP    = LOCKED["nominal"], LOCKED["top"]
CODES           = TOP + 1
STEPS           = CALIBRATION["steps"]
LIMIT           = CALIBRATION["limit"]
SEARCH          = {"nominal": NOMINAL, "top": TOP, "first": CALIBRATION["first"], "last": CALIBRATION["last"],
                   "jump": CALIBRATION["jump"]}
WATCH           = {name: CALIBRATION[name] for name in ("limit", "crossings", "periods")}

FIN             = 10e9
START           = 2e-9
OFFSET          = 300e6
LOCKED_MAY_FAIL = [bench for bench in tomllib.loads((ROOT / "signoff" / "tripler.toml").read_text())["bench"]
                   if bench["name"] == "locked"][0]["may_fail"]
REJECTION       = 30


def simulate(folder, name, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / name).write_text(deck)
    record = folder / RECORD
    record.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=60)
    # A measure that finds nothing is how the step sees a ring too slow to count, as the bench's may_fail allows
    allowed = re.compile(rf"^Error: measure\s+({'|'.join(LOCKED_MAY_FAIL)})\b")
    complaints = [line for line in (result.stdout + result.stderr).splitlines()
                  if line.lower().startswith(("error", "warning")) and not allowed.match(line)]

    assert result.returncode == 0, result.stderr
    assert not complaints, complaints
    return record.read_text()


# -----------------------------------------------------------------------------
# Planted maps
# -----------------------------------------------------------------------------

@dataclass
class SearchRecord:
    probes: list        # (code, locked, dir) of each step
    rejections: list
    outside: list
    first: int
    last: int
    steps: int
    band: int

    @property
    def codes(self):
        return [code for code, _, _ in self.probes]


def value_of(text, name):
    return float(re.search(rf"^{name} = (\S+)$", text, re.MULTILINE).group(1))


def parse_search(text):
    probes = [(int(float(code)), int(float(locked)), int(float(direction))) for code, locked, direction
              in re.findall(r"^step = \S+ code = (\S+) locked = (\S+) dir = (\S+)$", text, re.MULTILINE)]
    return SearchRecord(probes=probes,
                        rejections=[float(value) for value in re.findall(r"^rejection = (\S+)$", text, re.MULTILINE)],
                        outside=re.findall(r"^outside code = (\S+)$", text, re.MULTILINE),
                        first=int(value_of(text, "run_first")), last=int(value_of(text, "run_last")),
                        steps=int(value_of(text, "steps")), band=int(value_of(text, "band")))


def run_map(first, last):
    """Locked codes and dir of a window covering codes first to last."""
    locked = [int(first <= code <= last) for code in range(CODES)]
    direction = [1 if code < first else -1 if code > last else 0 for code in range(CODES)]
    return locked, direction


def gap_map(below):
    """No code locks; the window lies between code below and the next one up."""
    return [0] * CODES, [1 if code <= below else -1 for code in range(CODES)]


def search(folder, locked, direction, rejection=None, steps=STEPS):
    template = LIBRARY.from_string((CASES / "planted.sp.j2").read_text())
    deck = template.render(locked=locked, direction=direction, rejection=rejection or [REJECTION] * CODES,
                           steps=steps, record=RECORD, **SEARCH)
    found = parse_search(simulate(folder, "planted.sp", deck))

    assert len(found.probes) == found.steps
    assert not found.outside
    assert all(0 <= code <= TOP for code in found.codes)
    assert found.probes == [(code, locked[code], direction[code]) for code in found.codes]
    return found


def upper_middle(first, last):
    return (first + last + 1) // 2


RUNS = {
    "one_at_bottom":     (0, 0),
    "seven_at_bottom":   (0, 6),
    "eleven_at_bottom":  (0, 10),
    "one_in_middle":     (8, 8),
    "seven_in_middle":   (5, 11),
    "eleven_in_middle":  (3, 13),
    "one_at_top":        (15, 15),
    "seven_at_top":      (9, 15),
    "eleven_at_top":     (5, 15),
}


@pytest.mark.parametrize("first, last", RUNS.values(), ids=RUNS.keys())
def test_search_finds_middle_of_planted_run(tmp_path, first, last):
    found = search(tmp_path, *run_map(first, last))
    edges = {first, last} | {code for code in (first - 1, last + 1) if 0 <= code <= TOP}

    assert (found.first, found.last) == (first, last)
    assert found.band == upper_middle(first, last)
    assert found.steps <= STEPS
    assert edges <= set(found.codes)


def test_search_finds_middle_of_every_run_in_bank(tmp_path):
    misses = []
    for first in range(CODES):
        for last in range(first, CODES):
            found = search(tmp_path, *run_map(first, last))
            if found.band != upper_middle(first, last) or found.steps > STEPS:
                misses.append((first, last, found.band, found.steps))

    assert not misses


NO_LOCK = {
    "window_above_bank":     ([0] * CODES, [1] * CODES),
    "window_below_bank":     ([0] * CODES, [-1] * CODES),
    "window_between_9_10":   gap_map(9),
    "window_between_2_3":    gap_map(2),
}


@pytest.mark.parametrize("locked, direction", NO_LOCK.values(), ids=NO_LOCK.keys())
def test_search_gives_up_where_no_code_locks(tmp_path, locked, direction):
    found = search(tmp_path, locked, direction)
    flips = [code for code in range(TOP) if direction[code] != direction[code + 1]]

    assert found.band == -1
    assert found.steps < STEPS
    assert all(code in found.codes and code + 1 in found.codes for code in flips)


# Two steps leave the search short of the run; five find it but not both ends
@pytest.mark.parametrize("first, last, steps", [(14, 15, 2), (0, 10, 5)])
def test_search_stops_at_step_limit(tmp_path, first, last, steps):
    found = search(tmp_path, *run_map(first, last), steps=steps)

    assert found.steps == steps
    assert found.band == -1


# -----------------------------------------------------------------------------
# Tie rule
# -----------------------------------------------------------------------------

TIES = {
    "two_at_bottom":    (0, 1),
    "three_at_bottom":  (0, 2),
    "four_at_bottom":   (0, 3),
    "two_at_top":       (14, 15),
    "three_at_top":     (13, 15),
    "four_at_top":      (12, 15),
}


@pytest.mark.parametrize("first, last", TIES.values(), ids=TIES.keys())
def test_search_picks_upper_middle_whatever_the_rejection(tmp_path, first, last):
    # Best rejection on the pick, then on the code under it
    pick = upper_middle(first, last)
    found = []
    for high, low in ((pick, pick - 1), (pick - 1, pick)):
        rejection = [REJECTION] * CODES
        rejection[high], rejection[low] = 45, 35
        found.append(search(tmp_path, *run_map(first, last), rejection=rejection))
        assert found[-1].rejections == [rejection[code] for code in found[-1].codes]

    assert [result.band for result in found] == [pick, pick]
    assert found[0].probes == found[1].probes


# -----------------------------------------------------------------------------
# Lock test on synthetic outputs
# -----------------------------------------------------------------------------

def watch(folder, harmonic=3, ramp=0.0, phase=0.0):
    template = LIBRARY.from_string((CASES / "synthetic.sp.j2").read_text())
    deck = template.render(harmonic=harmonic, ramp=f"{ramp:.12g}", phase=f"{phase:.12g}", fin=FIN, start=START,
                           record=RECORD, **WATCH)
    text = simulate(folder, "synthetic.sp", deck)
    drift, beat = re.search(r"^drift = (\S+) rad, beat = (\S+) Hz$", text, re.MULTILINE).groups()
    locked, direction = re.search(r"^locked = (\S+) dir = (\S+)$", text, re.MULTILINE).groups()
    return {"drift": float(drift), "beat": float(beat), "locked": int(float(locked)), "dir": int(float(direction))}


def sampled_crossings(ramp, phase):
    """Output's first rising crossing after each input crossing, for cos(2 pi 3 fin t + phase + ramp (t - start))."""
    rate = 2 * math.pi * 3 * FIN + ramp
    lead = phase - ramp * START
    times = []
    for period in range(WATCH["crossings"]):
        moment = START + period / FIN
        # cos rises through zero at 3 pi / 2
        turns = math.floor((rate * moment + lead - 1.5 * math.pi) / (2 * math.pi)) + 1
        times.append((1.5 * math.pi + 2 * math.pi * turns - lead) / rate)
    return times


def hand(ramp, phase):
    """Drift and slip of a planted ramp: the ramp over the sampled crossings, and over the counted periods."""
    times = sampled_crossings(ramp, phase)
    span = WATCH["periods"] * 2 * math.pi / (2 * math.pi * 3 * FIN + ramp)
    return abs(ramp) * (times[-1] - times[0]), abs(ramp) * span


def ramp_for(target, sign, phase):
    """Ramp whose larger figure is the target."""
    low, high = 0.0, 2 * target / (WATCH["crossings"] / FIN)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if max(hand(sign * middle, phase)) < target else (low, middle)
    return sign * (low + high) / 2


# The phase at the watch start sets how many output periods the sampled
# crossings span. From pi / 2 they span the 27 periods the slip counts, so the
# two figures agree. Just under 3 pi / 2 a rising ramp pushes one crossing into
# the next period, 28 periods, and the drift decides; just over -pi / 2 a
# falling ramp pulls one back, 26 periods, and the slip decides.
DECIDERS = {
    "both":   (1, math.pi / 2),
    "drift":  (1, 1.5 * math.pi - 0.15),
    "slip":   (-1, 0.15 - math.pi / 2),
}


@pytest.mark.parametrize("target, locked", [(LIMIT - 0.005, 1), (LIMIT + 0.005, 0)], ids=["under", "over"])
@pytest.mark.parametrize("decider", DECIDERS)
def test_lock_verdict_on_phase_ramp(tmp_path, decider, target, locked):
    sign, phase = DECIDERS[decider]
    ramp = ramp_for(target, sign, phase)
    drift, slip = hand(ramp, phase)
    found = watch(tmp_path, ramp=ramp, phase=phase)

    if decider == "both":
        assert drift == pytest.approx(slip, abs=1e-6)
    else:
        deciding, other = (drift, slip) if decider == "drift" else (slip, drift)
        assert deciding == pytest.approx(target, abs=1e-6) and other < LIMIT
    assert found["drift"] == pytest.approx(drift, abs=1e-3)
    assert found["beat"] == pytest.approx(ramp / (2 * math.pi), rel=1e-3)
    assert found["locked"] == locked
    assert found["dir"] == sign


@pytest.mark.parametrize("sign", [1, -1], ids=["fast", "slow"])
def test_frequency_offset_reads_unlocked_with_its_direction(tmp_path, sign):
    ramp = sign * 2 * math.pi * OFFSET
    drift, slip = hand(ramp, math.pi / 2)
    found = watch(tmp_path, ramp=ramp, phase=math.pi / 2)

    assert slip > LIMIT
    assert found["drift"] == pytest.approx(drift, abs=1e-3)
    assert found["beat"] == pytest.approx(sign * OFFSET, rel=1e-3)
    assert found["locked"] == 0
    assert found["dir"] == sign


def test_ring_at_four_times_input_reads_unlocked(tmp_path):
    # Its phase at every input crossing is the same, so only the beat can catch it
    found = watch(tmp_path, harmonic=4, phase=0.4)

    assert found["drift"] < 1e-3
    assert found["beat"] == pytest.approx(FIN, rel=1e-3)
    assert found["locked"] == 0
    assert found["dir"] == 1


# -----------------------------------------------------------------------------
# A step that pulls in, and a ring too slow to count
# -----------------------------------------------------------------------------

def step(folder, ramp, hold, harmonic=3):
    template = LIBRARY.from_string((CASES / "acquiring.sp.j2").read_text())
    deck = template.render(harmonic=harmonic, ramp=f"{ramp:.12g}", hold=f"{hold:.12g}", fin=FIN, start=START,
                           stop="5n", watch=CALIBRATION["watch"], rewatch=CALIBRATION["rewatch"], record=RECORD,
                           **WATCH)
    text = simulate(folder, "acquiring.sp", deck)
    locked, direction = re.findall(r"^locked = (\S+) dir = (\S+)$", text, re.MULTILINE)[-1]
    drifts = [float(value) for value in re.findall(r"^drift = (\S+) rad", text, re.MULTILINE)]
    return {"locked": int(float(locked)), "dir": int(float(direction)), "again": "watched again" in text,
            "drifts": drifts, "text": text}


def test_output_pulling_in_is_watched_again_and_locks(tmp_path):
    # 0.8 rad over the first watch, then steady: under the 2 rad of a second look
    ramp = 0.8 / 0.9e-9
    found = step(tmp_path, ramp, hold=START + CALIBRATION["watch"] - 0.05e-9)

    assert found["again"]
    assert found["drifts"][0] == pytest.approx(0.8, abs=0.05)
    assert found["drifts"][1] < 0.01
    assert found["locked"] == 1


@pytest.mark.parametrize("target, again", [(1.9, True), (2.2, False)])
def test_second_watch_only_under_two_rad(tmp_path, target, again):
    ramp = -target / 0.9e-9
    drift, _ = hand(ramp, 0.0)
    found = step(tmp_path, ramp, hold=10e-9)

    assert (drift < CALIBRATION["rewatch"]) is again
    assert found["again"] is again
    assert found["drifts"][0] == pytest.approx(drift, abs=1e-3)
    assert found["locked"] == 0
    assert found["dir"] == -1


def test_ring_too_slow_to_count_steps_down(tmp_path):
    # 25 GHz holds only 25 rising edges in the 1 ns watch, short of the 28 the count needs
    found = step(tmp_path, 0.0, hold=10e-9, harmonic=2.5)

    assert f"no count of {CALIBRATION['periods']} periods" in found["text"]
    assert found["locked"] == 0
    assert found["dir"] == -1


# -----------------------------------------------------------------------------
# Probes bounded by the run that tt finds
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first, last, codes", [
    (5, 9, [7, 10, 9, 4, 5]),           # tt's run: one past each end, then the end
    (5, 10, [7, 10, 11, 4, 5]),         # the upper end one further: widened by one
    (6, 9, [7, 10, 9, 4, 5, 6]),        # the lower end one nearer: narrowed by one
    (8, 14, [7, 10, 13, 14, 15, 8]),    # nominal unlocked: both ends moved with the first locked code
])
def test_search_probes_one_past_each_expected_end_first(tmp_path, first, last, codes):
    found = search(tmp_path, *run_map(first, last))

    assert found.codes == codes
    assert (found.first, found.last) == (first, last)
