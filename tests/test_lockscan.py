# -----------------------------------------------------------------------------
# test_lockscan.py         Injected ring figures, code scans and lock edges
# -----------------------------------------------------------------------------

import math
import re
from types import SimpleNamespace

import pytest

from blocks.tripler.sizing import SizingError, locked
from blocks.tripler.sizing.locked import Edge, Injected, Scan, lock_range

FREQUENCY       = locked.FREQUENCY
STEP            = 0.5e-12
START, STOP     = 0.2e-9, 1.0e-9    # four slices
CARRIER         = 3 * FREQUENCY


# -----------------------------------------------------------------------------
# Synthetic lockscan waveforms
# -----------------------------------------------------------------------------

def tone(time, amplitude, frequency, phase=0.0, offset=0.0):
    return [offset + amplitude * math.cos(2 * math.pi * frequency * moment + phase) for moment in time]


def waves(emitters=None, i_offset=0.0, q_offset=0.0, stop=1.1e-9):
    """Every column of the lockscan file, Q leading I by 93 degrees at the carrier."""
    time = [index * STEP for index in range(round(stop / STEP) + 1)]
    lead = math.radians(93.0)
    found = {
        "vi":           [sum(values) for values in zip(tone(time, 0.40, CARRIER + i_offset),
                                                       tone(time, 0.004, FREQUENCY), tone(time, 0.008, 2 * FREQUENCY))],
        "vq":           tone(time, 0.38, CARRIER + q_offset, lead),
        "vin":          tone(time, 0.4, FREQUENCY),
        "supply":       [12e-3] * len(time),
        "loip":         tone(time, 0.20, CARRIER, 0.0, 1.20),
        "loin":         tone(time, -0.20, CARRIER, 0.0, 1.19),
        "loqp":         tone(time, 0.19, CARRIER, lead, 1.20),
        "loqn":         tone(time, -0.19, CARRIER, lead, 1.19),
        "x_limiter1":   [0.50] * len(time),
        "x_limiter2":   [0.45] * len(time),
    }
    for name, level in {**dict.fromkeys(locked.emitter_nodes(), 0.40), **(emitters or {})}.items():
        found[locked.column(name)] = [level] * len(time)

    # A spike before the watch, which no figure may see
    found["loin"][0] = 3.0
    return time, found


def write(path, time, signals, names=None):
    names = names or locked.columns()
    rows = ["  ".join(f"{moment:.9e}  {signals[name][index]:.9e}" for name in names)
            for index, moment in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")
    return path


def measure(path):
    return locked.measure(path, "tt", 7, FREQUENCY, START, STOP)


# -----------------------------------------------------------------------------
# One injected run
# -----------------------------------------------------------------------------

def test_figures_of_a_locked_run(tmp_path):
    found = measure(write(tmp_path / "lockscan_tt.txt", *waves()))

    assert (found.condition, found.code, found.frequency) == ("tt", 7, FREQUENCY)
    assert found.locked and found.drift < 1e-3
    assert found.swing_mvpk == pytest.approx(380.0, abs=0.5)
    assert found.reject_10g_db == pytest.approx(40.0, abs=0.01)
    assert found.reject_20g_db == pytest.approx(20 * math.log10(50), abs=0.01)
    assert found.iq_error_deg == pytest.approx(3.0, abs=0.01)
    assert found.supply_ma == pytest.approx(12.0)
    assert found.drain_min_v == pytest.approx(0.45)


@pytest.mark.parametrize("emitters, device, vce", [
    ({"xdut.cross1": 0.10, "xdut.le2": 0.15}, "cross1 loip", 1.40 - 0.10),
    ({"xdut.cross1": 0.15, "xdut.le2": 0.10}, "limiter2 loqp", 1.39 - 0.10),
])
def test_vce_peak_names_the_worst_device_in_both_orders(tmp_path, emitters, device, vce):
    found = measure(write(tmp_path / "lockscan_tt.txt", *waves(emitters)))

    assert found.vce_device == device
    assert found.vce_peak_v == pytest.approx(vce, abs=1e-3)


@pytest.mark.parametrize("i_offset, q_offset, sign", [(3e6, -12e6, -1), (12e6, -3e6, 1)])
def test_worse_of_i_and_q_drift_in_both_orders(tmp_path, i_offset, q_offset, sign):
    # 12 MHz at the carrier over three slices of 200 ps is 2 pi 12e6 200e-12 3 = 0.045 rad
    found = measure(write(tmp_path / "lockscan_tt.txt", *waves(i_offset=i_offset, q_offset=q_offset)))
    slope = sign * 2 * math.pi * 12e6 * 2 / FREQUENCY

    assert found.drift == pytest.approx(3 * abs(slope), rel=0.02)
    assert found.slope == pytest.approx(slope, rel=0.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        measure(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "lockscan_tt.txt", *waves(), names=locked.columns()[:-1])
    with pytest.raises(SizingError, match="columns"):
        measure(path)


def test_watch_past_the_file_fails(tmp_path):
    path = write(tmp_path / "lockscan_tt.txt", *waves(stop=0.9e-9))
    with pytest.raises(SizingError, match="short of the watch"):
        measure(path)


def test_deck_writes_the_columns_in_the_order_they_are_read():
    deck = locked.deck(5, FREQUENCY, "lockscan_tt.txt")
    written = re.search(r"^wrdata lockscan_tt\.txt (.*)$", deck, re.M).group(1).split()
    saved = re.search(r"^save (.*)$", deck, re.M).group(1).split()
    nodes = [re.fullmatch(r"v\((.*)\)", name).group(1) if name.startswith("v(") else name for name in written]

    assert [locked.column(node) for node in nodes] == locked.columns()
    assert set(nodes[4:]) <= set(saved)
    assert len({label for label, _, _ in locked.devices()}) == len(locked.devices()) == 12
    assert all(node in nodes for _, collector, emitter in locked.devices() for node in (collector, emitter))


# -----------------------------------------------------------------------------
# Scan of codes
# -----------------------------------------------------------------------------

def result(code, locks=True, vce=1.0):
    return Injected("tt", code, FREQUENCY, locks, 0.0, 0.0, 400.0, 30.0, 30.0, 0.0, 10.0, vce, "cross1 loip", 0.4)


def scan(pattern, vces=None):
    vces = vces or [1.0] * len(pattern)
    return Scan("tt", tuple(result(code, flag == "x", vce) for code, (flag, vce) in enumerate(zip(pattern, vces))))


@pytest.mark.parametrize("pattern, runs, run", [
    ("xxx.xx",  [(0, 2), (4, 5)], (0, 2)),
    ("xx.xxx",  [(0, 1), (3, 5)], (3, 5)),
    (".xx.xx.", [(1, 2), (4, 5)], (1, 2)),
    ("...x",    [(3, 3)],         (3, 3)),
])
def test_longest_run_in_both_orders_and_the_lower_on_a_tie(pattern, runs, run):
    assert scan(pattern).runs() == runs
    assert scan(pattern).run() == run


def test_a_code_left_out_splits_the_run():
    found = Scan("tt", tuple(result(code) for code in (0, 1, 3, 4, 5)))
    assert found.runs() == [(0, 1), (3, 5)]
    assert found.run() == (3, 5)


def test_no_locked_code_fails():
    with pytest.raises(SizingError, match="no code locks"):
        scan("....").run()


@pytest.mark.parametrize("pattern, middle", [(".xxx.", 2), (".xxxx.", 3), ("x", 0)])
def test_middle_takes_the_upper_of_two(pattern, middle):
    assert scan(pattern).middle() == middle


@pytest.mark.parametrize("pattern, reaches", [("xx..", True), ("..xx", True), (".xx.", False)])
def test_run_reaching_an_end_of_the_bank(pattern, reaches):
    assert scan(pattern).reaches_end() is reaches


def test_near_takes_one_code_on_each_side():
    assert [item.code for item in scan("x..xx..").near()] == [2, 3, 4, 5]
    assert [item.code for item in scan("xx...").near()] == [0, 1, 2]


@pytest.mark.parametrize("vces, code", [((1.0, 1.3, 1.2, 1.1, 2.0), 1), ((1.0, 1.1, 1.2, 1.3, 2.0), 3),
                                        ((1.0, 1.3, 1.3, 1.0, 2.0), 1)])
def test_vce_peak_near_the_run_in_both_orders(vces, code):
    # Code 4 lies two codes past the run, so its 2.0 V must not count
    assert scan("xxx...", vces).vce_peak().code == code


def test_code_not_run_fails():
    assert scan("xx").at(1).code == 1
    with pytest.raises(SizingError, match="code 5 was not run"):
        scan("xx").at(5)


# -----------------------------------------------------------------------------
# Lock edges and range
# -----------------------------------------------------------------------------

def window(low, high):
    """A stand-in for one lockscan run, locked between two input frequencies."""
    def run(folder, condition, code, frequency, includes, design):
        return SimpleNamespace(locked=low < frequency / FREQUENCY < high)
    return run


def test_edges_bracket_the_lock_window(tmp_path, monkeypatch):
    monkeypatch.setattr(locked, "run", window(0.97, 1.025))
    low = locked.edge(tmp_path, "tt", 7, -1, [])
    high = locked.edge(tmp_path, "tt", 7, 1, [])

    assert low.unlocked <= 0.97 * CARRIER < low.locked <= low.unlocked + locked.RESOLUTION * CARRIER
    assert high.locked < 1.025 * CARRIER <= high.unlocked <= high.locked + locked.RESOLUTION * CARRIER
    assert lock_range(low, high) == pytest.approx(2 * 0.055 / 1.995, abs=2 * locked.RESOLUTION)


def test_edge_still_locked_at_the_reach_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(locked, "run", window(0.9, 1.1))
    with pytest.raises(SizingError, match="still locked"):
        locked.edge(tmp_path, "tt", 7, 1, [])
    with pytest.raises(SizingError, match="side"):
        locked.edge(tmp_path, "tt", 7, 0, [])


def test_lock_range_on_known_edges():
    low, high = Edge("tt", 7, -1, 29.4e9, 29.37e9), Edge("tt", 7, 1, 30.6e9, 30.63e9)

    assert low.edge == 29.4e9
    assert lock_range(low, high) == pytest.approx(0.04)


@pytest.mark.parametrize("low, high", [
    (Edge("tt", 7, 1, 29.4e9, 29.37e9), Edge("tt", 7, 1, 30.6e9, 30.63e9)),
    (Edge("tt", 6, -1, 29.4e9, 29.37e9), Edge("tt", 7, 1, 30.6e9, 30.63e9)),
    (Edge("tt", 7, -1, 30.6e9, 30.57e9), Edge("tt", 7, 1, 29.4e9, 29.43e9)),
])
def test_lock_range_refuses_mismatched_edges(low, high):
    with pytest.raises(SizingError):
        lock_range(low, high)
