# -----------------------------------------------------------------------------
# test_lock_edges.py       The lock bench's post on synthetic searches
# -----------------------------------------------------------------------------

import math

import pytest

from gaitrip.measure import lock

CARRIER         = 10e9          # Hz, input
WATCH           = 1e-9
STEP            = 1e-12
SPACING         = 2e-9          # from one watch to the next
BEAT            = 60e6          # Hz at the output, an unlocked ring
RESOLUTION_HZ   = lock.RESOLUTION * CARRIER
MAX_STEP        = 1e-15         # s, a correction of 3 parts in 10^9 at 30 GHz, under the tests' tolerance

# Offset from the carrier (Hz, input) and verdict of each full test, as a
# search ends: the high edge between 215.6 and 218.8 MHz, the low one between
# 328.1 and 331.2 MHz
HIGH            = [(200.0e6, "locked"), (250.0e6, "unlocked"), (225.0e6, "unlocked"), (212.5e6, "locked"),
                   (218.8e6, "unlocked"), (215.6e6, "locked")]
LOW             = [(300.0e6, "locked"), (350.0e6, "unlocked"), (325.0e6, "locked"), (337.5e6, "unlocked"),
                   (331.2e6, "unlocked"), (328.1e6, "locked")]


def plan(high=HIGH, low=LOW, carrier="locked"):
    """(input frequency, side, verdict) of every full test, the carrier's first."""
    return ([(CARRIER, 0, carrier)] + [(CARRIER + offset, 1, verdict) for offset, verdict in high]
            + [(CARRIER - offset, -1, verdict) for offset, verdict in low])


def output_phase(verdict, moment):
    """Output phase against three times the input's, over one watch from its start."""
    if verdict == "locked":
        return 0.7
    if verdict == "unlocked":
        return 0.7 + 2 * math.pi * BEAT * moment
    # One slip of 2 pi over the watch's last quarter
    late = max(0.0, moment - 0.75 * WATCH) / (0.2 * WATCH)
    return 0.7 + 2 * math.pi * min(late, 1.0)


def write(folder, tests, band=7, extra=(), columns=("vi", "vq", "vin")):
    """A search record and its waves. The deck's own verdict misses a late slip."""
    record = ["calibration from code 7", "step = 1 code = 7 locked = 1 dir = -1",
              "drift = 0.0011 rad, beat = 120 Hz", "run_first = 5", "run_last = 9", "steps = 6",
              f"band = {band}", f"fin = {CARRIER:.6G}", f"max_step = {MAX_STEP:.6G}"]
    rows = [" ".join(("time", *columns))]
    for index, (frequency, side, verdict) in enumerate(tests):
        start = (index + 1) * SPACING
        record += ["drift = 0.0012 rad, beat = -40 Hz",
                   f"full = {frequency:.6G} side = {side} start = {start:.6G} stop = {start + WATCH:.6G} "
                   f"locked = {int(verdict != 'unlocked')}"]
        for sample in range(round(1.1 * WATCH / STEP) + 1):
            moment = start - 0.05 * WATCH + sample * STEP
            input_phase = 2 * math.pi * frequency * moment + 0.3 * index
            output = 3 * input_phase + output_phase(verdict, moment - start)
            values = {"vi": 0.25 * math.cos(output), "vq": 0.25 * math.cos(output + math.pi / 2),
                      "vin": 0.4 * math.sin(input_phase)}
            rows.append(" ".join([f"{moment:.12e}"] + [f"{values[name]:.9e}" for name in columns]))
    record += list(extra) + [f"simulated = {(len(tests) + 1) * SPACING:.6G}"]
    (folder / "search.txt").write_text("\n".join(record) + "\n")
    (folder / "lock.txt").write_text("\n".join(rows) + "\n")
    return folder / "search.txt", folder / "lock.txt"


def run(post_run, paths):
    return post_run(lock.main, *paths)


def failed(post_run, paths, message):
    code, _, printed = run(post_run, paths)
    assert code == 1 and printed.out == ""
    assert printed.err.startswith("lock: ") and message in printed.err


def edges(high, low):
    return 3 * (CARRIER - low) / 1e9, 3 * (CARRIER + high) / 1e9


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def test_edges_are_the_last_locked_tests(tmp_path, post_run):
    code, figures, printed = run(post_run, write(tmp_path, plan()))
    low, high = edges(215.6e6, 328.1e6)

    assert code == 0 and printed.err == ""
    assert figures["f_low_ghz"] == pytest.approx(low, abs=1e-5)
    assert figures["f_high_ghz"] == pytest.approx(high, abs=1e-5)
    assert figures["range_pct"] == pytest.approx(200 * (high - low) / (high + low), rel=1e-5)
    assert figures["band"] == 7 and figures["tests"] == 13 and figures["deck_disagrees"] == 0


@pytest.mark.parametrize("order", ["reversed", "sides_swapped"])
def test_order_of_the_tests_does_not_matter(tmp_path, post_run, order):
    tests = plan()
    tests = list(reversed(tests)) if order == "reversed" else tests[:1] + tests[7:] + tests[1:7]
    _, figures, _ = run(post_run, write(tmp_path, tests))
    low, high = edges(215.6e6, 328.1e6)

    assert figures["f_low_ghz"] == pytest.approx(low, abs=1e-5)
    assert figures["f_high_ghz"] == pytest.approx(high, abs=1e-5)


@pytest.mark.parametrize("high, low", [((100e6, 400e6), (105e6, 395e6)), ((400e6, 100e6), (395e6, 105e6))])
def test_unequal_edges_in_both_orders(tmp_path, post_run, high, low):
    """A window far off centre each way: the high edge near and the low far, then the reverse."""
    tests = plan(high=[(high[1] - 5e6, "locked"), (high[1], "unlocked")],
                 low=[(low[1] - 5e6, "locked"), (low[1], "unlocked")])
    _, figures, _ = run(post_run, write(tmp_path, tests))
    expected_low, expected_high = edges(high[1] - 5e6, low[1] - 5e6)

    assert figures["f_low_ghz"] == pytest.approx(expected_low, abs=1e-5)
    assert figures["f_high_ghz"] == pytest.approx(expected_high, abs=1e-5)


def test_late_slip_in_the_outermost_locked_test_moves_the_edge_in(tmp_path, post_run):
    high = [(offset, "slip" if offset == 215.6e6 else verdict) for offset, verdict in HIGH]
    _, figures, _ = run(post_run, write(tmp_path, plan(high=high)))

    assert figures["f_high_ghz"] == pytest.approx(3 * (CARRIER + 212.5e6) / 1e9, abs=1e-5)
    assert figures["deck_disagrees"] == 1


def test_deck_verdict_of_unlocked_counts_where_the_slices_pass(tmp_path, post_run):
    """The stricter of the two tests rules, this time the deck's: its unlocked step bounds the edge."""
    record, waves = write(tmp_path, plan())
    text = record.read_text().replace("full = 1.02156E+10 side = 1 start = 1.4E-08 stop = 1.5E-08 locked = 1",
                                      "full = 1.02156E+10 side = 1 start = 1.4E-08 stop = 1.5E-08 locked = 0")
    assert text != record.read_text()
    record.write_text(text)
    _, figures, _ = run(post_run, (record, waves))

    assert figures["f_high_ghz"] == pytest.approx(3 * (CARRIER + 212.5e6) / 1e9, abs=1e-5)
    assert figures["deck_disagrees"] == 1


def test_late_slip_inside_the_edge_fails(tmp_path, post_run):
    """A test that slips with a locked one beyond it is not a window, so no edge is given."""
    high = [(offset, "slip" if offset == 212.5e6 else verdict) for offset, verdict in HIGH]
    failed(post_run, write(tmp_path, plan(high=high)), "past an unlocked test")


# The record carries six digits, so frequencies step by 100 kHz
@pytest.mark.parametrize("gap, passes", [(RESOLUTION_HZ - 0.1e6, True), (RESOLUTION_HZ + 0.1e6, False)])
def test_bracket_just_inside_and_past_the_resolution(tmp_path, post_run, gap, passes):
    tests = plan(high=[(200e6, "locked"), (200e6 + gap, "unlocked")])
    code, figures, printed = run(post_run, write(tmp_path, tests))
    if passes:
        assert code == 0 and figures["f_high_ghz"] == pytest.approx(3 * (CARRIER + 200e6) / 1e9, abs=1e-5)
    else:
        assert code == 1 and printed.out == "" and "wider than the resolution" in printed.err


def test_side_without_an_unlocked_test_fails(tmp_path, post_run):
    failed(post_run, write(tmp_path, plan(low=[(300e6, "locked"), (325e6, "locked")])), "is not bracketed")


def test_side_without_a_locked_test_beside_the_carrier(tmp_path, post_run):
    """The carrier counts as the locked side, so a first unlocked test within the resolution still brackets."""
    _, figures, _ = run(post_run, write(tmp_path, plan(high=[(4e6, "unlocked")])))

    assert figures["f_high_ghz"] == pytest.approx(3 * CARRIER / 1e9, abs=1e-5)


# -----------------------------------------------------------------------------
# No window
# -----------------------------------------------------------------------------

def test_no_band_gives_no_range(tmp_path, post_run):
    record, _ = write(tmp_path, [], band=-1)
    code, figures, printed = run(post_run, (record, tmp_path / "absent.txt"))

    assert code == 0 and figures == {"band": -1, "range_pct": 0}


def test_carrier_not_locked_gives_no_range_and_no_edges(tmp_path, post_run):
    code, figures, _ = run(post_run, write(tmp_path, plan(carrier="unlocked")))

    assert code == 0 and figures["range_pct"] == 0
    assert "f_low_ghz" not in figures and "f_high_ghz" not in figures


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

def test_missing_waves_fail(tmp_path, post_run):
    record, waves = write(tmp_path, plan())
    waves.unlink()
    failed(post_run, (record, waves), "cannot read")


def test_missing_record_fails(tmp_path, post_run):
    failed(post_run, (tmp_path / "absent.txt", tmp_path / "lock.txt"), "cannot read")


def test_garbled_waves_fail(tmp_path, post_run):
    record, waves = write(tmp_path, plan())
    lines = waves.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    waves.write_text("\n".join(lines) + "\n")
    failed(post_run, (record, waves), "not a row of numbers")


def test_missing_column_fails(tmp_path, post_run):
    failed(post_run, write(tmp_path, plan(), columns=("vi", "vin")), "has no column vq")


@pytest.mark.parametrize("change, message", [
    (("band = 7", "band = seven"), "is not a number"),
    (("band = 7", "bend = 7"), "has no band"),
    (("band = 7", "band = 7.5"), "band 7.5"),
    (("side = 1 start", "side = 2 start"), "does not parse"),
    (("locked = 1\n", "locked = \n"), "does not parse"),
    (("fin = 1E+10", "fin = nan"), "is not finite"),
    (("steps = 6", "steps 6"), "holds no name = value"),
])
def test_garbled_record_fails(tmp_path, post_run, change, message):
    record, waves = write(tmp_path, plan())
    record.write_text(record.read_text().replace(*change, 1))
    failed(post_run, (record, waves), message)


def test_band_without_a_carrier_test_fails(tmp_path, post_run):
    failed(post_run, write(tmp_path, plan()[1:]), "no full test at the carrier")


def test_watch_past_the_waves_fails(tmp_path, post_run):
    record, waves = write(tmp_path, plan())
    lines = waves.read_text().splitlines()
    waves.write_text("\n".join(lines[:-600]) + "\n")
    failed(post_run, (record, waves), "short of the watch")


# -----------------------------------------------------------------------------
# Trapezoidal correction
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("step, share", [(1e-12, 0.00297), (0.5e-12, 0.00074)])
def test_correction_against_the_plan_formula(step, share):
    # (2 pi f h)^2 / 12 is the leading term of the tangent's correction
    corrected = lock.trapezoidal(30e9, step)

    assert corrected / 30e9 - 1 == pytest.approx(share, abs=0.00002)
    assert corrected / 30e9 - 1 == pytest.approx((2 * math.pi * 30e9 * step) ** 2 / 12, rel=0.01)


def test_edges_are_raised_by_the_step_correction(tmp_path, post_run):
    record, waves = write(tmp_path, plan())
    record.write_text(record.read_text().replace(f"max_step = {MAX_STEP:.6G}", "max_step = 1E-12"))
    _, figures, _ = run(post_run, (record, waves))
    low, high = edges(215.6e6, 328.1e6)

    assert figures["f_low_read_ghz"] == pytest.approx(low, abs=1e-5)
    assert figures["f_high_read_ghz"] == pytest.approx(high, abs=1e-5)
    # Six digits printed: 0.1 MHz, against a correction of 87 MHz
    assert figures["f_low_ghz"] == pytest.approx(lock.trapezoidal(low * 1e9, 1e-12) / 1e9, abs=1e-4)
    assert figures["f_high_ghz"] == pytest.approx(lock.trapezoidal(high * 1e9, 1e-12) / 1e9, abs=1e-4)
    assert figures["f_low_ghz"] > low and figures["f_high_ghz"] > high
    assert figures["range_pct"] == pytest.approx(200 * (figures["f_high_ghz"] - figures["f_low_ghz"])
                                                 / (figures["f_high_ghz"] + figures["f_low_ghz"]), rel=1e-4)


@pytest.mark.parametrize("change, message", [
    ((f"max_step = {MAX_STEP:.6G}\n", ""), "has no max_step"),
    ((f"max_step = {MAX_STEP:.6G}", "max_step = half"), "is not a number"),
    ((f"max_step = {MAX_STEP:.6G}", "max_step = 2E-11"), "does not resolve"),
    ((f"max_step = {MAX_STEP:.6G}", "max_step = 0"), "does not resolve"),
])
def test_missing_or_unusable_step_fails(tmp_path, post_run, change, message):
    record, waves = write(tmp_path, plan())
    text = record.read_text()
    assert change[0] in text
    record.write_text(text.replace(*change, 1))

    failed(post_run, (record, waves), message)
