# -----------------------------------------------------------------------------
# test_figures.py          Tests of the ngspice figure reader
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from gaitrip.measure.figures import (
    FigureError,
    main,
    read_figures,
    run_ngspice,
)

CASES = Path(__file__).parent / "cases" / "figures"

DIVIDER_DECK = """\
* divider
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.control
op
let vout = v(out)
echo "vout = $&vout"
.endc
.end
"""


def write_deck(folder, text, name="bench.cir"):
    deck = folder / name
    deck.write_text(text)
    return deck


# -----------------------------------------------------------------------------
# Reading logs
# -----------------------------------------------------------------------------

def test_reads_figures_among_noise():
    names = ["vbe1", "vmax", "offset_mv", "pair.offset_mv", "q", "v(out)"]
    figures = read_figures(CASES / "divider.log", names)

    assert figures == {
        "vbe1":           0.765432,
        "vmax":           0.9958335,
        "offset_mv":      0.1234,
        "pair.offset_mv": 0.1234,
        "q":              12.0,
        "v(out)":         1.0,
    }


@pytest.mark.parametrize("text, value", [
    ("x = 1",            1.0),
    ("x=-2.5",           -2.5),
    ("  x  =  +.5  ",    0.5),
    ("x = 5.",           5.0),
    ("x = 3E-3",         3e-3),
    ("x = 1.5e+02",      150.0),
    ("X = 4",            4.0),
])
def test_float_forms(text, value):
    log = f"Circuit: * bench\n{text}\nNote: done\n"
    assert read_figures(log, ["x"]) == {"x": pytest.approx(value)}


def test_figure_named_error_is_read():
    assert read_figures("error_pct = 1.5\n", ["error_pct"]) == {
        "error_pct": 1.5
    }


def test_same_value_twice_is_read():
    log = "vout = 0.5\nvout = 5.000000e-01\n"
    assert read_figures(log, ["vout"]) == {"vout": 0.5}


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_figure_fails():
    with pytest.raises(FigureError, match=r"bench\.log.*gain_db"):
        read_figures("q = 1\n", ["q", "gain_db"], source="bench.log")


@pytest.mark.parametrize("text", ["", "  \n\n"])
def test_empty_text_fails(text):
    with pytest.raises(FigureError, match="empty"):
        read_figures(text, ["q"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FigureError, match="absent.log"):
        read_figures(tmp_path / "absent.log", ["q"])
    with pytest.raises(FigureError, match="absent.log"):
        read_figures(str(tmp_path / "absent.log"), ["q"])


@pytest.mark.parametrize("value", [
    "nan", "inf", "-inf", "1e999", "1.2.3", "abc", "failed", "", "1.2 mV",
])
def test_garbled_value_fails(value):
    with pytest.raises(FigureError, match="offset_mv") as caught:
        read_figures(f"offset_mv = {value}\n", ["offset_mv"], source="q.log")
    assert "q.log" in str(caught.value)


@pytest.mark.parametrize("first, second", [("0.5", "0.6"), ("0.6", "0.5")])
def test_duplicate_with_different_values_fails(first, second):
    log = f"vout = {first}\nNote: again\nvout = {second}\n"
    with pytest.raises(FigureError, match="vout.*twice"):
        read_figures(log, ["vout"])


@pytest.mark.parametrize("line", [
    "Error: measure  vbe1  :  failed",
    " .meas tran vbad when v(out)=5 failed!",
    "Error on line 4 or its substitute:",
    "ERROR: fatal error in ngspice, exit(1)",
    "Fatal error: out of memory",
    "could not find a valid modelname",
    "Error: no such vector v(zz)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "    Simulation interrupted due to error!",
    "no simulations run!",
])
def test_error_line_fails_with_figure_present(line):
    log = f"Circuit: * bench\nvbe1 = 0.7\n{line}\n"
    with pytest.raises(FigureError, match="error"):
        read_figures(log, ["vbe1"])


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

def test_divider_matches_hand_calculation(tmp_path):
    deck = write_deck(tmp_path, DIVIDER_DECK)
    figures = run_ngspice(deck, cwd=tmp_path, names=["vout"])

    # 1 V across two equal 1 kOhm resistors
    assert figures["vout"] == pytest.approx(0.5, abs=1e-9)


def test_syntax_error_fails(tmp_path):
    deck = write_deck(tmp_path, "* broken\nV1 in 0 1\nR1 in out\n"
                                "Q1 a b\n.op\n.end\n")
    with pytest.raises(FigureError):
        run_ngspice(deck, cwd=tmp_path, names=["vout"])


def test_missing_include_fails(tmp_path):
    include = "* divider\n.include gone.lib\n"
    text = DIVIDER_DECK.replace("* divider\n", include)
    deck = write_deck(tmp_path, text)
    with pytest.raises(FigureError):
        run_ngspice(deck, cwd=tmp_path, names=["vout"])


def test_missing_simulator_fails(tmp_path):
    deck = write_deck(tmp_path, DIVIDER_DECK)
    with pytest.raises(FigureError, match="nokit-ngspice"):
        run_ngspice(deck, names=["vout"], ngspice="nokit-ngspice")


def test_timeout_fails(tmp_path):
    text = DIVIDER_DECK.replace("op\n", "tran 1p 10m\n")
    deck = write_deck(tmp_path, text)
    with pytest.raises(FigureError, match="timed out"):
        run_ngspice(deck, cwd=tmp_path, timeout_s=0.5, names=["vout"])


def fake_ngspice(folder, stdout, stderr):
    """A stand-in simulator that writes stdout and stderr interleaved, unbuffered."""
    script = folder / "fake-ngspice"
    lines = ["#!/usr/bin/env python3", "import sys"]
    for stream, text in (("stdout", stdout[0]), ("stderr", stderr), ("stdout", stdout[1])):
        lines.append(f"sys.{stream}.write({text!r}); sys.{stream}.flush()")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    return str(script)


def test_note_on_stderr_does_not_split_a_figure(tmp_path):
    deck = write_deck(tmp_path, DIVIDER_DECK)
    simulator = fake_ngspice(tmp_path, ("vout = 0.", "5\n"), "Note: Starting dynamic gmin stepping\n")
    assert run_ngspice(deck, cwd=tmp_path, names=["vout"], ngspice=simulator) == {"vout": 0.5}


def test_error_on_stderr_fails(tmp_path):
    deck = write_deck(tmp_path, DIVIDER_DECK)
    simulator = fake_ngspice(tmp_path, ("vout = 0.5\n", ""), "Error: no such vector vout2\n")
    with pytest.raises(FigureError, match="stderr line 1"):
        run_ngspice(deck, cwd=tmp_path, names=["vout"], ngspice=simulator)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line(capsys):
    assert main([str(CASES / "divider.log"), "q", "vbe1"]) == 0
    assert capsys.readouterr().out == "q = 12.0\nvbe1 = 0.765432\n"

    assert main([str(CASES / "divider.log"), "gain_db"]) == 1
    assert "gain_db" in capsys.readouterr().err
