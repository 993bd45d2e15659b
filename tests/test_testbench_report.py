# -----------------------------------------------------------------------------
# test_testbench_report.py Lock and pm testbenches against limits and formula
# -----------------------------------------------------------------------------

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from blocks.tripler.design import DESIGN
from blocks.tripler.sizing import CONDITIONS, SizingError, report, study
from blocks.tripler.sizing.freerun import FreeRun, Oscillation
from blocks.tripler.sizing.report import (LOCK_ROWS, PM_ROWS, Agreement, agreement, agreement_lines,
                                          agreement_statements, agreements, calibrated_bands, lock_pm_statements,
                                          lock_values, pm_values, row_misses, worst_ratio)
from blocks.tripler.sizing.tank import Resonance

CASES           = Path(__file__).resolve().parent / "cases" / "crossings"
HEADER          = "row,where,value,unit,netlist"
UNITS           = {"lock_range": "%", "lock_low_edge": "GHz", "lock_high_edge": "GHz", "pm_transfer": "dB"}

# Figures of one condition that sit well inside every limit
INSIDE          = {"lock_range": 7.5, "lock_low_edge": 28.9, "lock_high_edge": 31.2, "pm_transfer": 9.5}

# Row, a value just past its limit, one just inside, and the limit as the report words it
EDGES           = [("lock_range",     5.99,  6.01,  "at least 6"),
                   ("lock_low_edge",  29.71, 29.69, "at most 29.7"),
                   ("lock_high_edge", 30.29, 30.31, "at least 30.3"),
                   ("pm_transfer",    9.03,  9.05,  "at least 9.04"),
                   ("pm_transfer",    10.05, 10.03, "at most 10.04")]


def write(path, values):
    """A values.csv of {condition: {row: value}} as the lock and pm testbenches leave it."""
    lines = [HEADER] + [f"{row},{condition} vinj=0.4,{value:.6g},{UNITS[row]},schematic"
                        for condition, rows in values.items() for row, value in rows.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def everywhere(rows, **changed):
    """The rows at every condition, with changes at some."""
    return {condition: {**rows, **changed.get(condition, {})} for condition in CONDITIONS}


def read(path, names):
    return (lock_values if names == LOCK_ROWS else pm_values)(path)


def without_band_row(monkeypatch):
    rows = report.specification()
    monkeypatch.setattr(report, "specification", lambda path=None: rows)


# -----------------------------------------------------------------------------
# Reading signoff's values
# -----------------------------------------------------------------------------

def test_lock_values_of_every_condition(monkeypatch):
    without_band_row(monkeypatch)
    found = lock_values(CASES / "lock_inside.csv")

    assert set(found) == set(CONDITIONS)
    assert all(set(rows) == set(LOCK_ROWS) for rows in found.values())
    assert found["slow"]["lock_low_edge"] == 28.705
    assert found["passives_low"]["lock_range"] == 7.00562


def test_band_is_read_only_with_its_row_in_the_configuration(monkeypatch):
    found = lock_values(CASES / "lock_inside.csv")
    assert found["tt"]["band"] == 6.0
    assert found["fast"]["band"] == 11.0
    assert all("lock_band" not in rows for rows in found.values())
    assert row_misses(found, LOCK_ROWS, CONDITIONS) == []

    without_band_row(monkeypatch)
    assert "band" not in lock_values(CASES / "lock_inside.csv")["tt"]


def test_pm_values_of_every_condition():
    found = pm_values(CASES / "pm_inside.csv")

    assert set(found) == set(CONDITIONS)
    assert found["slow_cold"] == {"pm_transfer": 9.43}
    assert row_misses(found, PM_ROWS, CONDITIONS) == []


@pytest.mark.parametrize("names, bench", [(LOCK_ROWS, "lock"), (PM_ROWS, "pm")])
def test_missing_file_fails(tmp_path, names, bench):
    with pytest.raises(SizingError, match=f"cannot read the {bench} values"):
        read(tmp_path / "absent.csv", names)


@pytest.mark.parametrize("case", ["empty.csv", "header_only.csv", "inside.csv"])
@pytest.mark.parametrize("names, bench", [(LOCK_ROWS, "lock"), (PM_ROWS, "pm")])
def test_file_without_a_row_of_the_testbench_fails(case, names, bench):
    with pytest.raises(SizingError, match=f"no value of the {bench} rows"):
        read(CASES / case, names)


@pytest.mark.parametrize("line", ["lock_range", "lock_range,,7.5,%,schematic", "lock_range,tt vinj=0.4"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(f"{HEADER}\nlock_low_edge,tt vinj=0.4,28.9,GHz,schematic\n{line}\n")
    with pytest.raises(SizingError, match="cannot read"):
        lock_values(path)


def test_simulator_messages_fail():
    with pytest.raises(SizingError, match="cannot read"):
        pm_values(CASES / "not_csv.csv")


@pytest.mark.parametrize("value", ["7.5 %", "nan", "inf", ""])
@pytest.mark.parametrize("row, names", [("lock_range", LOCK_ROWS), ("pm_transfer", PM_ROWS)])
def test_bad_value_fails(tmp_path, value, row, names):
    path = tmp_path / "values.csv"
    path.write_text(f"{HEADER}\n{row},tt vinj=0.4,{value},{UNITS[row]},schematic\n")
    with pytest.raises(SizingError, match="cannot read"):
        read(path, names)


def test_two_values_at_one_condition_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(f"{HEADER}\npm_transfer,tt fin=1e10 vinj=0.3,9.2,dB,schematic\n"
                    "pm_transfer,tt fin=1e10 vinj=0.4,9.5,dB,schematic\n")
    with pytest.raises(SizingError, match="given twice"):
        pm_values(path)


def test_missing_condition_misses_every_row():
    found = lock_values(CASES / "lock_without_slow.csv")
    misses = row_misses(found, LOCK_ROWS, CONDITIONS)

    assert "slow" not in found
    assert [(condition, name, limit) for condition, name, _, limit in misses] == [
        ("slow", name, "no value") for name in LOCK_ROWS]
    assert all(math.isnan(value) for _, _, value, _ in misses)


def test_missing_condition_in_the_statements(monkeypatch):
    without_band_row(monkeypatch)
    found = lock_pm_statements(CASES / "lock_without_slow.csv", CASES / "pm_inside.csv")
    row = next(line for line in found["testbenches"].splitlines() if line.startswith("slow "))

    assert row.split()[1:] == ["no", "value"] * 3 + ["9.47"]
    assert found["testbench_misses"] == ("lock_low_edge at slow (nan against no value), lock_high_edge at slow "
                                         "(nan against no value) and lock_range at slow (nan against no value)")


# -----------------------------------------------------------------------------
# Misses against the limits
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("row, past, inside, limit", EDGES)
def test_value_just_past_the_limit_is_a_miss(tmp_path, row, past, inside, limit):
    names = PM_ROWS if row in PM_ROWS else LOCK_ROWS
    rows = {name: INSIDE[name] for name in names}
    path = write(tmp_path / "values.csv", everywhere(rows, slow_cold={row: past}))

    assert row_misses(read(path, names), names, CONDITIONS) == [("slow_cold", row, past, limit)]


@pytest.mark.parametrize("row, past, inside, limit", EDGES)
def test_value_just_inside_the_limit_is_no_miss(tmp_path, row, past, inside, limit):
    names = PM_ROWS if row in PM_ROWS else LOCK_ROWS
    rows = {name: INSIDE[name] for name in names}
    path = write(tmp_path / "values.csv", everywhere(rows, slow_cold={row: inside}))

    assert row_misses(read(path, names), names, CONDITIONS) == []


def test_statements_name_every_miss(tmp_path):
    lock = write(tmp_path / "lock.csv", everywhere({name: INSIDE[name] for name in LOCK_ROWS},
                                                   fast={"lock_range": 5.5}, tt={"lock_high_edge": 30.2}))
    pm = write(tmp_path / "pm.csv", everywhere({"pm_transfer": 9.5}, slow={"pm_transfer": 10.2}))
    found = lock_pm_statements(lock, pm)

    assert found["testbench_misses"] == ("lock_high_edge at tt (30.2 against at least 30.3), pm_transfer at slow "
                                         "(10.2 against at most 10.04) and lock_range at fast (5.5 against at least 6)")
    assert found["testbench_files"] == f"``{lock}`` and ``{pm}``"


def test_statements_of_a_clean_run(monkeypatch):
    without_band_row(monkeypatch)
    found = lock_pm_statements(CASES / "lock_inside.csv", CASES / "pm_inside.csv")
    lines = found["testbenches"].splitlines()
    rows = [line.split() for line in lines[3:-1]]

    assert found["testbench_misses"] == "none"
    assert [row[0] for row in rows] == list(CONDITIONS)
    assert rows[0] == ["tt", "28.912", "31.184", "7.56", "9.51"]
    assert found["bench_range_least"] == "passives_low"
    assert found["bench_low_worst"] == "passives_low"
    assert found["bench_high_worst"] == "slow"


def test_pm_alone_has_no_lock_columns():
    found = lock_pm_statements(None, CASES / "pm_inside.csv")

    assert found["testbenches"].splitlines()[1].split() == ["Condition", "PM", "transfer", "(dB)"]
    assert found["bench_range_least"] == ""


def test_no_testbench_gives_empty_statements():
    found = lock_pm_statements(None, None)
    assert set(found.values()) == {""}


@pytest.mark.parametrize("ranges", [(6.5, 7.5), (7.5, 6.5)])
def test_least_range_in_both_orders(tmp_path, ranges):
    pair = dict(zip(("slow", "fast"), ranges))
    changed = {condition: {"lock_range": value} for condition, value in pair.items()}
    path = write(tmp_path / "lock.csv", everywhere({name: INSIDE[name] for name in LOCK_ROWS}, **changed))

    found = lock_pm_statements(path, None)
    assert found["bench_range_least"] == min(pair, key=pair.get)
    assert found["bench_range_least_pct"] == "6.50"


# -----------------------------------------------------------------------------
# Formula against the lock testbench
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("measured, expected", [(2.0, True), (8.0, True), (1.996, False), (8.004, False)])
def test_ratio_on_and_just_outside_the_acceptance(measured, expected):
    row = Agreement("tt", 7, measured, 4.0)

    assert agreement(row.ratio) is expected
    assert row.agrees is expected


def test_acceptance_ends_exactly():
    assert agreement(0.5) and agreement(2.0)
    assert not agreement(0.4999) and not agreement(2.0001)


@pytest.mark.parametrize("ratios, worst", [((0.6, 1.9), 1.9), ((0.45, 1.9), 0.45), ((1.2, 1.1), 1.2)])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_ratio_in_both_orders(ratios, worst, reverse):
    rows = [Agreement(condition, 7, 4.0 * ratio, 4.0) for condition, ratio in zip(("tt", "slow"), ratios)]
    if reverse:
        rows.reverse()

    found = worst_ratio(rows)
    assert found.ratio == pytest.approx(worst)
    assert agreement_statements(rows, "lock.csv")["ratio_worst_at"] == found.condition


def test_testbench_without_lock_is_the_worst_ratio():
    # The lock post gives a range of 0 where the ring does not lock at the carrier
    rows = [Agreement("tt", 7, 0.0, 4.0), Agreement("slow", 7, 40.0, 4.0)]

    assert worst_ratio(rows).condition == "tt"
    assert agreement_statements(rows, "lock.csv")["disagree_at"] == "tt (0.00) and slow (10.00)"


def test_agreement_statements_list_each_verdict():
    rows = [Agreement("tt", 6, 7.0, 4.0, 5.1), Agreement("slow", 3, 9.0, 4.0, 4.8),
            Agreement("fast", 7, math.nan, 4.0, 5.3), Agreement("slow_cold", 3, 7.0, math.nan)]
    found = agreement_statements(rows, "lock.csv", {"tt": {"band": 6.0}, "slow": {}}, {"tt": 6, "slow": 3})

    assert found["agree_at"] == "tt"
    assert found["disagree_at"] == "slow (2.25)"
    assert found["not_compared"] == "fast and slow_cold"
    assert found["at_nominal"] == "slow_cold"
    assert found["borrowed_bands"] == "slow"
    assert found["agreement_file"] == "lock.csv"
    assert agreement_lines(rows) == [
        "Lock range ratio at tt: 1.75 (7.00 % on the lock testbench, 4.00 % by formula at code 6), agrees",
        "Lock range ratio at slow: 2.25 (9.00 % on the lock testbench, 4.00 % by formula at code 3), disagrees",
        "Lock range ratio at fast: not compared (no testbench value)",
        "Lock range ratio at slow_cold: not compared (no formula at code 3)"]


def test_no_lock_values_give_empty_agreement():
    found = agreement_statements([], None)

    assert found["agreement"] == "" and found["agree_at"] == ""
    assert (found["agreement_low"], found["agreement_high"]) == ("0.5", "2")


def test_bands_from_the_lock_values_then_the_locked_ones():
    locks = {"tt": {"band": 6.0}, "slow": {}, "fast": {}}
    crossed = {"tt": {"band": 9.0}, "slow": {"band": 3.0}}

    assert calibrated_bands(locks, crossed) == {"tt": 6, "slow": 3}
    assert calibrated_bands(locks) == {"tt": 6}


def test_no_band_found_keeps_the_nominal_code():
    assert calibrated_bands({"tt": {"band": -1.0}}, {"tt": {"band": 6.0}}) == {}


@pytest.mark.parametrize("band", [6.5, -2.0, DESIGN.top_code + 1.0])
def test_band_outside_the_bank_fails(band):
    with pytest.raises(SizingError, match="not a code of the bank"):
        calibrated_bands({"tt": {"band": band}})


def fake_study():
    """Every condition with a tank that widens the formula's range with the code."""
    codes = DESIGN.bank.codes
    pair = SimpleNamespace(i=SimpleNamespace(i3=0.4e-3), q=SimpleNamespace(i3=0.5e-3))
    run = FreeRun("tt", tuple(Oscillation(code, 30.0, 90.0, 400.0) for code in codes))
    tanks = {code: Resonance(30e9, (60 + 2 * code) * 1e-15, 1 / 250) for code in codes}
    return SimpleNamespace(design=DESIGN, freeruns=dict.fromkeys(CONDITIONS, run),
                           limiters=dict.fromkeys(CONDITIONS, pair), trapped=dict.fromkeys(CONDITIONS, pair),
                           tanks=dict.fromkeys(CONDITIONS, tanks))


def test_formula_is_taken_at_the_band():
    fake = fake_study()
    locks = {"tt": {"lock_range": 7.0}, "passives_low": {"lock_range": 6.8}}
    rows = {row.condition: row for row in agreements(fake, locks, {"tt": 3, "passives_low": 12})}

    assert list(rows) == ["tt", "slow", "fast", "passives_low"]
    assert rows["tt"].code == 3
    assert rows["slow"].code == DESIGN.nominal_code
    assert rows["tt"].quality == pytest.approx(fake.tanks["tt"][3].quality)

    # I_inj 0.2 mA, I_osc 0.2 V / 250 ohm, and Q_T of the band's tank
    expected = 2 / (2 * rows["tt"].quality) * (2 / math.pi) * 0.2e-3 / 0.8e-3 * 100
    assert rows["tt"].formula == pytest.approx(expected)
    assert rows["tt"].ratio == pytest.approx(7.0 / expected)
    assert not rows["slow"].compared


def test_missing_tank_code_fails():
    fake = fake_study()
    fake.tanks = {condition: {DESIGN.nominal_code: tanks[DESIGN.nominal_code]}
                  for condition, tanks in fake.tanks.items()}
    with pytest.raises(SizingError, match="not run at code 3"):
        agreements(fake, {"tt": {"lock_range": 7.0}}, {"tt": 3})


def test_bad_lock_file_fails_before_the_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    arguments = ["--folder", str(tmp_path / "work"), "--jobs", "1", "--lock", str(tmp_path / "absent.csv")]

    assert report.main(arguments) == 1
    assert "cannot read the lock values" in capsys.readouterr().err


def test_bands_reach_the_runs(monkeypatch):
    given = {}

    def stop(folder, jobs, lock_bands=None):
        given.update(lock_bands)
        raise SizingError("stopped before the runs")

    monkeypatch.setattr(report, "run_study", stop)
    arguments = ["--jobs", "1", "--lock", str(CASES / "lock_inside.csv"), "--crossings", str(CASES / "inside.csv")]
    assert report.main(arguments) == 1
    assert given == {"tt": 6, "slow": 3, "fast": 11, "slow_cold": 3, "fast_hot_low": 11, "passives_high": 5,
                     "passives_low": 9}


def test_tank_runs_the_band_code():
    class Pool:
        def __init__(self):
            self.calls = {}

        def submit(self, key, function, *args, **keywords):
            self.calls[key] = args

    pool = Pool()
    study.submit_conditions(pool, Path("unused"), None, (), DESIGN, {"tt": 3, "slow": DESIGN.nominal_code})

    assert pool.calls[("tank", "tt")][-1] == (DESIGN.nominal_code, 0, DESIGN.top_code, 3)
    assert pool.calls[("tank", "slow")][-1] == (DESIGN.nominal_code, 0, DESIGN.top_code)
    assert pool.calls[("tank", "fast")][-1] == (DESIGN.nominal_code, 0, DESIGN.top_code)
