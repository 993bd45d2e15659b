# -----------------------------------------------------------------------------
# test_crossing_report.py  Locked crossing values against the tripler's limits
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from blocks.tripler.sizing import SizingError
from blocks.tripler.sizing.report import CROSSING_ROWS, crossing_misses, crossing_statements, crossing_values

CASES           = Path(__file__).resolve().parent / "cases" / "crossings"
CROSSINGS       = ("slow_cold", "fast_hot_low", "passives_high", "passives_low")
HEADER          = "row,where,value,unit,netlist"
UNITS           = {"band": "", "in_lock": "", "swing": "mV", "iq_error": "deg", "reject_10g": "dB",
                   "reject_20g": "dB", "core_current": "mA", "vce_peak": "V"}

# Figures of one condition that sit well inside every limit
INSIDE          = {"band": 6.0, "in_lock": 1.0, "swing": 447.2, "iq_error": 1.8, "reject_10g": 27.0,
                   "reject_20g": 90.4, "core_current": 6.5, "vce_peak": 1.12}

# Row, a value just past its limit, one just inside, and the limit as the report words it
EDGES           = [("in_lock",      0.0,   1.0,   "at least 1"),
                   ("swing",        299.9, 300.1, "at least 300"),
                   ("iq_error",     5.01,  4.99,  "at most 5"),
                   ("reject_10g",   19.99, 20.01, "at least 20"),
                   ("reject_20g",   19.99, 20.01, "at least 20"),
                   ("core_current", 10.01, 9.99,  "at most 10"),
                   ("vce_peak",     1.401, 1.399, "at most 1.4")]


def where(condition, sample=None):
    text = f"{condition} fin=10000000000.0 vinj=0.4"
    return text if sample is None else f"{text} sample {sample}"


def write(path, values, samples=()):
    """A values.csv of {condition: {row: value}}, then (condition, row, sample, value) of mismatch runs."""
    lines = [HEADER]
    lines += [f"{row},{where(condition)},{value:.6g},{UNITS[row]},schematic"
              for condition, rows in values.items() for row, value in rows.items()]
    lines += [f"{row},{where(condition, sample)},{value:.6g},{UNITS[row]},schematic"
              for condition, row, sample, value in samples]
    path.write_text("\n".join(lines) + "\n")
    return path


def misses_at(condition, misses):
    return [(name, value, limit) for found, name, value, limit in misses if found == condition]


# -----------------------------------------------------------------------------
# Reading signoff's values
# -----------------------------------------------------------------------------

def test_values_of_the_four_crossings():
    found = crossing_values(CASES / "inside.csv")

    assert set(found) == set(CROSSINGS)
    assert all(set(rows) == set(CROSSING_ROWS) for rows in found.values())
    assert found["slow_cold"]["swing"] == 361.508
    assert found["fast_hot_low"]["vce_peak"] == 1.16402
    assert found["passives_low"]["band"] == 9.0
    assert found["passives_high"]["core_current"] == 6.47206


def test_mismatch_samples_are_left_out():
    # The stored file holds a slow_cold swing sample at 215 mV and a tt sample with no plain run
    found = crossing_values(CASES / "inside.csv")

    assert "tt" not in found
    assert found["slow_cold"]["swing"] == 361.508
    assert crossing_misses(found) == []


def test_samples_past_the_limit_in_either_order(tmp_path):
    samples = [("passives_high", "swing", 1, 120.0), ("passives_high", "iq_error", 2, 9.0),
               ("passives_high", "swing", 10, 250.0)]
    for order in (samples, samples[::-1]):
        path = write(tmp_path / "values.csv", {"passives_high": INSIDE}, order)
        assert crossing_values(path) == {"passives_high": INSIDE}


def test_unlocked_condition_has_only_in_lock():
    found = crossing_values(CASES / "unlocked.csv")

    assert found["passives_low"] == {"in_lock": 0.0}
    assert set(found["slow_cold"]) == set(CROSSING_ROWS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        crossing_values(tmp_path / "absent.csv")
    with pytest.raises(SizingError, match="cannot read"):
        crossing_statements(tmp_path / "absent.csv")


@pytest.mark.parametrize("case", [
    "not_csv.csv",
    "bad_value.csv",
    "truncated.csv",
])
def test_garbled_file_fails(case):
    with pytest.raises(SizingError, match="cannot read"):
        crossing_values(CASES / case)


@pytest.mark.parametrize("line", ["swing", "swing,,510.0,mV,schematic", "swing,slow_cold fin=1e10,nan,mV,schematic"])
def test_line_cut_short_or_empty_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(f"{HEADER}\nin_lock,{where('slow_cold')},1.0,,schematic\n{line}\n")
    with pytest.raises(SizingError, match="cannot read"):
        crossing_values(path)


def test_second_value_at_one_condition_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(f"{HEADER}\nswing,slow_cold fin=1e10 vinj=0.3,280.0,mV,schematic\n"
                    f"swing,{where('slow_cold')},361.5,mV,schematic\n")
    with pytest.raises(SizingError, match="given twice"):
        crossing_values(path)


def test_same_value_twice_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(f"{HEADER}\n" + f"swing,{where('slow_cold')},361.5,mV,schematic\n" * 2)
    assert crossing_values(path) == {"slow_cold": {"swing": 361.5}}


@pytest.mark.parametrize("case", ["empty.csv", "header_only.csv", "other_rows.csv"])
def test_file_without_a_locked_row_fails(case):
    with pytest.raises(SizingError, match="no value of the locked rows"):
        crossing_values(CASES / case)


# -----------------------------------------------------------------------------
# Misses against the limits
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("row, past, inside, limit", EDGES)
def test_value_just_past_the_limit_is_a_miss(tmp_path, row, past, inside, limit):
    path = write(tmp_path / "values.csv", {"slow_cold": {**INSIDE, row: past}, "fast_hot_low": INSIDE})
    assert crossing_misses(crossing_values(path)) == [("slow_cold", row, past, limit)]


@pytest.mark.parametrize("row, past, inside, limit", EDGES)
def test_value_just_inside_the_limit_is_no_miss(tmp_path, row, past, inside, limit):
    path = write(tmp_path / "values.csv", {"slow_cold": {**INSIDE, row: inside}})
    assert crossing_misses(crossing_values(path)) == []


def test_values_on_the_limits_are_no_miss():
    on = {"band": 0.0, "in_lock": 1.0, "swing": 300.0, "iq_error": 5.0, "reject_10g": 20.0, "reject_20g": 20.0,
          "core_current": 10.0, "vce_peak": 1.4}
    assert crossing_misses({"slow_cold": on}) == []


@pytest.mark.parametrize("band", [-1.0, 0.0, 15.0, 99.0, None])
def test_band_is_never_a_miss(band):
    rows = {name: value for name, value in INSIDE.items() if name != "band"}
    if band is not None:
        rows["band"] = band
    assert crossing_misses({"passives_high": rows}) == []


def test_unlocked_condition_lists_every_missing_row():
    misses = crossing_misses(crossing_values(CASES / "unlocked.csv"))
    found = misses_at("passives_low", misses)

    assert {condition for condition, *_ in misses} == {"passives_low"}
    assert found[0] == ("in_lock", 0.0, "at least 1")
    assert [name for name, _, _ in found[1:]] == ["swing", "iq_error", "reject_10g", "reject_20g", "core_current",
                                                 "vce_peak"]
    assert all(math.isnan(value) and limit == "no value" for _, value, limit in found[1:])


@pytest.mark.parametrize("swings", [(299.0, 301.0), (301.0, 299.0)])
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_conditions_in_both_orders(tmp_path, swings, reverse):
    values = {condition: {**INSIDE, "swing": swing} for condition, swing in zip(("slow_cold", "fast_hot_low"), swings)}
    if reverse:
        values = dict(reversed(values.items()))
    low = min(values, key=lambda condition: values[condition]["swing"])

    misses = crossing_misses(crossing_values(write(tmp_path / "values.csv", values)))
    assert misses == [(low, "swing", 299.0, "at least 300")]


# -----------------------------------------------------------------------------
# Statements of the datasheet
# -----------------------------------------------------------------------------

def test_statements_of_a_clean_run():
    found = crossing_statements(CASES / "inside.csv")
    lines = found["crossings"].splitlines()
    rows = [line.split() for line in lines if line.split()[0] in CROSSINGS]

    assert found["crossing_misses"] == "none"
    assert [row[0] for row in rows] == list(CROSSINGS)
    assert len(lines) == len(rows) + 4
    assert rows[0] == ["slow_cold", "3", "1", "362", "0.91", "26.4", "88", "6.02", "0.981"]


def test_statements_of_an_unlocked_crossing():
    found = crossing_statements(CASES / "unlocked.csv")
    lines = found["crossings"].splitlines()
    row = next(line for line in lines if line.startswith("passives_low"))
    column = lines[1].index("In lock")

    assert row.split() == ["passives_low", "0"]
    assert row[column] == "0"
    assert found["crossing_misses"].startswith("in_lock at passives_low (0 against at least 1), ")
    for name in ("swing", "iq_error", "reject_10g", "reject_20g", "core_current", "vce_peak"):
        assert f"{name} at passives_low (nan against no value)" in found["crossing_misses"]
    assert "band" not in found["crossing_misses"]


def test_statements_name_the_miss(tmp_path):
    path = write(tmp_path / "values.csv", {"passives_low": {**INSIDE, "vce_peak": 1.45}, "slow_cold": INSIDE})
    assert crossing_statements(path)["crossing_misses"] == "vce_peak at passives_low (1.45 against at most 1.4)"


def test_no_crossings_give_empty_statements():
    assert crossing_statements(None) == {"crossings": "", "crossing_misses": "", "crossings_file": ""}
