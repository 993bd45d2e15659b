# -----------------------------------------------------------------------------
# test_step_study.py       Step study: comparison, correction, choice
# -----------------------------------------------------------------------------

import math

import pytest

from blocks.tripler import step_study
from blocks.tripler.step_study import (EDGE, LOCK_TOLERANCES, LOCKED_TOLERANCES, Run, StudyError, choose, compare,
                                       corrected, judge, log_error, read_post, simulated_ns)

CORNERS         = ("tt", "fast")
STEPS           = (0.25, 0.5, 1.0)

LOCKED          = {"in_lock": 1.0, "iq_error_deg": 0.0737897, "reject_10g_db": 28.8934, "reject_20g_db": 88.982,
                   "swing_mvpk": 574.574, "core_ma": 8.41877, "vce_peak_v": 1.12916, "band": 7.0}
EDGES           = {"f_low_read_ghz": 29.4, "f_high_read_ghz": 30.6}


def locked(step=0.25, corner="tt", **changes):
    return Run("locked", corner, step, {**LOCKED, **changes}, 22.0, 35.0)


def read(frequency, step):
    """Frequency (GHz) that the trapezoidal rule at a step (ps) reads for a true one."""
    angle = math.atan(math.pi * frequency * 1e9 * step * 1e-12)
    return angle / (math.pi * step * 1e-12) / 1e9


def edges(step, low=EDGES["f_low_read_ghz"], high=EDGES["f_high_read_ghz"]):
    return Run("lock", "tt", step, {"f_low_read_ghz": read(low, step), "f_high_read_ghz": read(high, step), "band": 7.0})


def passed(verdicts):
    return {verdict.tolerance.name: verdict.passed for verdict in verdicts}


# -----------------------------------------------------------------------------
# Trapezoidal correction
# -----------------------------------------------------------------------------

def test_correction_against_hand_value():
    # (2 pi f h)^2 / 12 = (2 pi 0.03)^2 / 12 = 0.296 % at 30 GHz and 1 ps, and
    # the tangent's next term adds 0.001 %
    assert corrected(30e9, 1e-12) / 30e9 - 1 == pytest.approx(0.00297, abs=0.00001)
    assert corrected(30e9, 0.5e-12) / 30e9 - 1 == pytest.approx(0.00074, abs=0.00001)
    assert corrected(read(30.0, 0.25) * 1e9, 0.25e-12) == pytest.approx(30e9, rel=1e-12)


@pytest.mark.parametrize("frequency, step", [(30e9, 0.0), (30e9, -1e-12), (-30e9, 1e-12), (math.nan, 1e-12),
                                             (30e9, math.inf), (0.5e12, 1e-12)])
def test_correction_out_of_reach_fails(frequency, step):
    with pytest.raises(StudyError, match="no trapezoidal correction"):
        corrected(frequency, step)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tolerance", [item for item in LOCKED_TOLERANCES if item.limit > 0], ids=lambda item: item.name)
@pytest.mark.parametrize("sign", [1, -1])
def test_locked_figure_just_inside_passes_and_just_past_fails(tolerance, sign):
    reference = locked()
    for share, expected in ((0.99, True), (1.01, False)):
        moved = locked(0.5, **{tolerance.name: LOCKED[tolerance.name] + sign * share * tolerance.limit})
        found = passed(compare(LOCKED_TOLERANCES, reference, moved))
        assert found[tolerance.name] is expected
        assert all(found[name] for name in found if name != tolerance.name)


@pytest.mark.parametrize("name, value", [("in_lock", 0.0), ("band", 8.0), ("band", 6.0)])
def test_locked_equal_figures_differ_and_fail(name, value):
    found = passed(compare(LOCKED_TOLERANCES, locked(), locked(0.5, **{name: value})))
    assert found[name] is False


def test_edges_compared_after_correction():
    found = compare(LOCK_TOLERANCES, edges(0.25), edges(1.0))
    assert all(verdict.passed for verdict in found)
    assert [verdict.difference for verdict in found] == pytest.approx([0, 0], abs=1e-9)

    # Read as printed, the 1 ps edges lie some 0.09 GHz low
    assert edges(0.25).figures["f_high_read_ghz"] - edges(1.0).figures["f_high_read_ghz"] > 5 * EDGE


@pytest.mark.parametrize("name", ["f_low_read_ghz", "f_high_read_ghz"])
@pytest.mark.parametrize("sign", [1, -1])
def test_edge_just_inside_passes_and_just_past_fails(name, sign):
    assert EDGE == pytest.approx(0.015)
    for share, expected in ((0.99, True), (1.01, False)):
        moved = edges(1.0, **{name.split("_")[1]: EDGES[name] + sign * share * EDGE})
        assert passed(compare(LOCK_TOLERANCES, edges(0.25), moved))[name] is expected


@pytest.mark.parametrize("where", ["reference", "run"])
def test_missing_figure_fails(where):
    short = {name: value for name, value in LOCKED.items() if name != "core_ma"}
    runs = {"reference": locked(), "run": locked(0.5)}
    runs[where] = Run("locked", "tt", runs[where].step, short)
    with pytest.raises(StudyError, match="has no core_ma"):
        compare(LOCKED_TOLERANCES, runs["reference"], runs["run"])


def test_failed_run_and_garbled_figure_fail():
    with pytest.raises(StudyError, match="failed: ngspice timed out"):
        compare(LOCKED_TOLERANCES, locked(), Run("locked", "tt", 0.5, failure="ngspice timed out"))
    with pytest.raises(StudyError, match="not a number"):
        compare(LOCKED_TOLERANCES, locked(), locked(0.5, swing_mvpk=math.nan))
    with pytest.raises(StudyError, match="not a number"):
        compare(LOCKED_TOLERANCES, locked(), locked(0.5, swing_mvpk="574"))
    with pytest.raises(StudyError, match="no tolerance"):
        compare((), locked(), locked(0.5))


def test_unlocked_ring_prints_in_lock_alone_and_fails():
    unlocked = Run("locked", "tt", 0.5, {"in_lock": 0.0})
    with pytest.raises(StudyError, match="has no iq_error_deg"):
        compare(LOCKED_TOLERANCES, locked(), unlocked)


# -----------------------------------------------------------------------------
# Choice of the step
# -----------------------------------------------------------------------------

def grid(failing=(), steps=STEPS):
    """Runs at every step and corner, 1 mV off the shortest step's swing, or 6 mV at the (step, corner) given."""
    runs = {}
    for step in steps:
        for corner in CORNERS:
            offset = 6 if (step, corner) in failing else 0 if step == min(steps) else 1
            runs[(step, corner)] = locked(step, corner, swing_mvpk=LOCKED["swing_mvpk"] + offset)
    return runs


@pytest.mark.parametrize("steps", [STEPS, tuple(reversed(STEPS)), (0.5, 1.0, 0.25)])
def test_longest_passing_step_kept(steps):
    assert choose(judge(LOCKED_TOLERANCES, grid(), steps, CORNERS), steps, CORNERS) == 1.0
    failing = grid([(1.0, "fast")])
    assert choose(judge(LOCKED_TOLERANCES, failing, steps, CORNERS), steps, CORNERS) == 0.5
    failing = grid([(1.0, "tt")])
    assert choose(judge(LOCKED_TOLERANCES, failing, steps, CORNERS), steps, CORNERS) == 0.5
    failing = grid([(0.5, "fast"), (1.0, "tt")])
    assert choose(judge(LOCKED_TOLERANCES, failing, steps, CORNERS), steps, CORNERS) == 0.25


def test_longest_step_kept_even_past_a_failing_one():
    steps = STEPS
    assert choose(judge(LOCKED_TOLERANCES, grid([(0.5, "tt")]), steps, CORNERS), steps, CORNERS) == 1.0


def test_failure_at_any_step_fails_the_study():
    runs = grid()
    runs[(1.0, "fast")] = Run("locked", "fast", 1.0, failure="ngspice exited with code 1")
    with pytest.raises(StudyError, match="ngspice exited"):
        choose(judge(LOCKED_TOLERANCES, runs, STEPS, CORNERS), STEPS, CORNERS)


def test_missing_reference_or_run_fails_the_study():
    runs = grid()
    del runs[(0.25, "tt")]
    with pytest.raises(StudyError, match="no run at tt, 0.25 ps"):
        choose(judge(LOCKED_TOLERANCES, runs, STEPS, CORNERS), STEPS, CORNERS)
    runs = grid()
    del runs[(0.5, "fast")]
    with pytest.raises(StudyError, match="no run at fast, 0.5 ps"):
        choose(judge(LOCKED_TOLERANCES, runs, STEPS, CORNERS), STEPS, CORNERS)


def test_missing_figure_at_any_step_fails_the_study():
    runs = grid()
    runs[(1.0, "tt")] = Run("locked", "tt", 1.0, {"in_lock": 0.0})
    with pytest.raises(StudyError, match="has no"):
        choose(judge(LOCKED_TOLERANCES, runs, STEPS, CORNERS), STEPS, CORNERS)


def test_unjudged_or_empty_entries_fail_the_study():
    judged = judge(LOCKED_TOLERANCES, grid(), STEPS, CORNERS)
    del judged[(0.5, "tt")]
    with pytest.raises(StudyError, match="not judged"):
        choose(judged, STEPS, CORNERS)
    judged = judge(LOCKED_TOLERANCES, grid(), STEPS, CORNERS)
    judged[(0.5, "tt")] = ()
    with pytest.raises(StudyError, match="no figure was compared"):
        choose(judged, STEPS, CORNERS)
    with pytest.raises(StudyError, match="at least one step"):
        choose(judged, (), CORNERS)


# -----------------------------------------------------------------------------
# Logs and post output
# -----------------------------------------------------------------------------

def test_failed_measure_allowed_by_signoff_is_read_over():
    allowed = step_study.may_fail("locked")
    assert set(allowed) == {"cal_t", "cal_span"}
    text = ("Error: measure  cal_span  trig(TARG) : out of interval\n"
            " meas tran cal_span trig vi val=0 rise=1 td=5e-09 targ vi val=0 rise=28 td=5e-09 failed!\n"
            "cal_t               =  1.402284e-08\n")
    assert log_error(text, allowed) is None


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "Error: measure  cal_other  when : out of interval",
                                  " meas tran swing trig vi val=0 rise=1 failed!",
                                  "simulation(s) aborted"])
def test_other_errors_fail(line):
    assert log_error(f"cal_t = 1e-9\n{line}\n", ("cal_t", "cal_span")) == line.strip()


def test_interruption_read_over_only_after_a_requested_pause():
    pause = "14: condition met: stop  when time = 3e-09\ndoAnalyses: pause requested\n\n"
    assert log_error(f"{pause}tran simulation interrupted\n{pause}simulation interrupted\n") is None
    assert log_error("simulation interrupted\n") == "simulation interrupted"
    assert log_error(f"{pause}simulation interrupted\nsimulation interrupted\n") == "simulation interrupted"


def test_unknown_bench_fails():
    with pytest.raises(StudyError, match="no bench"):
        step_study.may_fail("nobench")
    with pytest.raises(StudyError, match="no bench"):
        step_study.bench("nobench")


def test_post_output_read_and_garbled_output_fails():
    assert read_post("band = 7\nin_lock = 1\n\nswing_mvpk = 574.574\n") == {"band": 7, "in_lock": 1,
                                                                          "swing_mvpk": 574.574}
    for text, message in (("", "no figure"), ("band = 7\nlocked: cannot read\n", "no figure"),
                          ("swing_mvpk = nan\n", "not a finite"), ("swing_mvpk = 5x\n", "not a number")):
        with pytest.raises(StudyError, match=message):
            read_post(text)


def test_simulated_time_from_figure_or_record():
    assert simulated_ns({"simulated_ns": 321.5}, "watch_stop = 2.5E-08\n") == 321.5
    assert simulated_ns({}, "band = 7\nwatch_start = 2E-08\nwatch_stop = 2.5E-08\n") == pytest.approx(25.0)
    assert math.isnan(simulated_ns({}, "band = -1\n"))


def test_table_names_the_kept_step_or_the_failure():
    bench = step_study.bench("locked")
    runs = grid([(1.0, "fast")])
    judged = judge(LOCKED_TOLERANCES, runs, STEPS, CORNERS)
    text = step_study.table(bench, runs, judged, STEPS, CORNERS, 0.5, "", "make step-study")
    assert "| 1 | fast | +0 pass |" in text and "+6 FAIL" in text
    assert text.rstrip().endswith("Longest step within every tolerance at tt, fast: 0.5 ps. The corners left out "
                                  "of the study can still refuse it.")

    runs[(0.5, "tt")] = Run("locked", "tt", 0.5, failure="ngspice exited with code 1")
    judged = judge(LOCKED_TOLERANCES, runs, STEPS, CORNERS)
    text = step_study.table(bench, runs, judged, STEPS, CORNERS, None, "ngspice exited", "make step-study")
    assert "| 0.5 | tt | failed: ngspice exited with code 1 |" in text
    assert "FAIL: locked at tt, 0.5 ps failed" in text and "No step kept: ngspice exited" in text


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(step_study.BENCHES))
def test_step_reaches_the_transient(name):
    text = step_study.deck(step_study.bench(name), "fast", 1.0, [])
    assert any(line.split()[:2] == ["tran", "1p"] and line.split()[-2:] == ["0", "1p"] for line in text.splitlines())
    assert ".option seed=1" in text and "hbt_bcs" in text


# A failed measure that signoff allows, and a calibration that found no band,
# unless the deck plants a hazard
FAKE = """#!/bin/sh
if grep -q plant_timestep "$2"; then
    echo 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-08'
    exit 0
fi
echo 'Error: measure  cal_span  trig(TARG) : out of interval'
if grep -q plant_garbled "$2"; then
    echo 'band = none' > calibration.txt
else
    printf 'band = -1\\nsteps = 14\\nfin = 1e10\\n' > calibration.txt
fi
"""


def test_unlocked_run_reads_in_lock_alone_and_fails_the_study(fake_ngspice, tmp_path):
    found = step_study.run(step_study.bench("locked"), tmp_path / "run", "tt", 0.5, "* plain\n")
    assert found.failure == "" and found.figures == {"in_lock": 0}
    assert math.isnan(found.simulated_ns) and found.seconds >= 0
    runs = {**grid(), (0.5, "tt"): found}
    with pytest.raises(StudyError, match="has no iq_error_deg"):
        choose(judge(LOCKED_TOLERANCES, runs, STEPS, CORNERS), STEPS, CORNERS)


@pytest.mark.parametrize("plant, message", [("plant_timestep", "Timestep too small"),
                                            ("plant_garbled", "post exited with code 1")])
def test_ngspice_or_post_error_fails_the_run(fake_ngspice, tmp_path, plant, message):
    found = step_study.run(step_study.bench("locked"), tmp_path / "run", "tt", 0.5, f"* {plant}\n")
    assert message in found.failure and found.figures == {}
    assert (tmp_path / "run" / ("post.log" if "post" in message else "run.log")).is_file()
