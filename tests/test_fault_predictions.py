# -----------------------------------------------------------------------------
# test_fault_predictions.py Expected figures and netlists of the planted faults
# -----------------------------------------------------------------------------

import pytest

from blocks.tripler import netlist
from blocks.tripler.design import DESIGN
from blocks.tripler.sizing import SizingError, faults
from blocks.tripler.sizing.faults import Expected, codes, long_resistor
from blocks.tripler.sizing.locked import FREQUENCY, Injected

DRAWN           = "XR0 A P0 VSS rppd w=2u l=1.66u"
LONG            = "XR0 A P0 VSS rppd w=2u l=2.16u"
NEIGHBOUR       = "XR90 BIAS P90 VSS rppd w=2u l=1.66u"


def result(code, swing=400.0, error=1.0, locks=True):
    return Injected("slow", code, FREQUENCY, locks, 0.0, 0.0, swing, 30.0, 40.0, error, 9.0, 1.1, "cross1 loip", 0.4)


def tail(*results, band=7):
    return Expected("tail_halved", "slow", band, tuple(results))


def ppf(*results, band=7):
    return Expected("ppf_resistor", "slow", band, tuple(results))


# -----------------------------------------------------------------------------
# Rows and limits
# -----------------------------------------------------------------------------

def test_each_fault_names_its_row():
    assert tail(result(7)).row == "swing"
    assert ppf(result(7)).row == "iq_error"


@pytest.mark.parametrize("swing, caught", [(299.9, True), (300.1, False), (300.0, False)])
def test_halved_tail_against_the_swing_row(swing, caught):
    found = tail(result(6, 250.0), result(7, swing), result(8, 350.0))

    assert found.expected == swing
    assert found.caught() is caught


@pytest.mark.parametrize("error, caught", [(5.1, True), (-5.1, True), (4.9, False), (-4.9, False)])
def test_long_resistor_against_the_iq_error_row(error, caught):
    found = ppf(result(6, error=0.2), result(7, error=error), result(8, error=-9.0))

    assert found.expected == pytest.approx(abs(error))
    assert found.caught() is caught


@pytest.mark.parametrize("make", [tail, ppf])
def test_unlocked_band_is_caught_whatever_its_figures(make):
    assert make(result(6), result(7, locks=False), result(8)).caught()


def test_caught_at_a_given_code():
    found = tail(result(6, 280.0), result(7, 350.0))

    assert not found.caught()
    assert found.caught(found.results[0])


@pytest.mark.parametrize("make", [tail, ppf])
def test_band_not_run_fails(make):
    found = make(result(6), result(8))

    with pytest.raises(SizingError, match="band 7 was not run"):
        found.at_band()
    with pytest.raises(SizingError, match="band 7 was not run"):
        found.caught()
    with pytest.raises(SizingError):
        found.expected


# -----------------------------------------------------------------------------
# Spread over the neighbouring codes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("swings", [(310.0, 290.0, 350.0), (350.0, 290.0, 310.0)])
def test_swing_spread_in_both_orders(swings):
    found = tail(*(result(code, swing) for code, swing in zip((6, 7, 8), swings)))
    assert found.spread() == (290.0, 350.0)


@pytest.mark.parametrize("errors", [(-6.0, 2.0, 4.0), (4.0, 2.0, -6.0)])
def test_iq_error_spread_takes_magnitudes(errors):
    found = ppf(*(result(code, error=error) for code, error in zip((6, 7, 8), errors)))
    assert found.spread() == (2.0, 6.0)


def test_spread_leaves_out_unlocked_codes():
    found = tail(result(6, 100.0, locks=False), result(7, 320.0), result(8, 340.0))
    assert found.spread() == (320.0, 340.0)


def test_spread_without_a_locked_code_is_none():
    assert tail(result(6, locks=False), result(7, locks=False)).spread() is None


# -----------------------------------------------------------------------------
# Codes around the clean band
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("band, found", [(0, [0, 1]), (1, [0, 1, 2]), (7, [6, 7, 8]), (14, [13, 14, 15]),
                                         (15, [14, 15])])
def test_codes_clipped_to_the_bank(band, found):
    assert DESIGN.top_code == 15
    assert codes(band) == found


# -----------------------------------------------------------------------------
# Lengthened polyphase resistor
# -----------------------------------------------------------------------------

def test_long_resistor_on_the_tripler_netlist():
    clean = netlist.netlist()
    faulty = long_resistor(clean)
    before, after = clean.splitlines(keepends=True), faulty.splitlines(keepends=True)

    assert faults.LONG == 1.3
    assert before.count(DRAWN + "\n") == 1
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    assert before[changed[0]] == DRAWN + "\n"
    assert after[changed[0]] == LONG + "\n"

    # The other three sections keep the drawn length
    assert faulty.count("rppd w=2u l=1.66u") == 3


def test_long_resistor_snaps_to_the_grid():
    # 1.234 x 1.3 = 1.6042, which lies off the 5 nm grid
    assert long_resistor("XR0 A P0 VSS rppd w=2u l=1.234u\n") == "XR0 A P0 VSS rppd w=2u l=1.605u\n"


@pytest.mark.parametrize("lines, times", [
    ((NEIGHBOUR,),              0),
    (("* " + DRAWN,),           0),
    ((DRAWN, NEIGHBOUR, DRAWN), 2),
])
def test_long_resistor_needs_exactly_one_line(lines, times):
    with pytest.raises(SizingError, match=f"appears {times} times"):
        long_resistor("\n".join(lines) + "\n")


def test_long_resistor_on_a_doubled_netlist_fails():
    clean = netlist.netlist()
    with pytest.raises(SizingError, match="appears 2 times"):
        long_resistor(clean + clean)
