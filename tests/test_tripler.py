# -----------------------------------------------------------------------------
# test_tripler.py          Tripler schematic and its free-running bench
# -----------------------------------------------------------------------------

import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from blocks.tripler import benches, netlist as schematic
from blocks.tripler.design import DESIGN
from gaitrip import kitsim
from gaitrip.measure import phase_modulation
from gaitrip.primitives.band_bank import BandBank

KIT = {"npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "inductor2"}


def subcircuits(text):
    """{name: (ports, [instance lines])} of a netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


@pytest.fixture(scope="module")
def netlist():
    return subcircuits(schematic.netlist())


def model(words):
    return [word for word in words[1:] if "=" not in word][-1]


def instance(cells, name):
    return next(words for words in cells["tripler"][1] if words[0] == name)


# -----------------------------------------------------------------------------
# Ports and structure
# -----------------------------------------------------------------------------

def test_ports_follow_the_plan_and_the_configuration(netlist):
    expected = "VDD VSS INP INN IBIAS B3 B2 B1 B0 LOIP LOIN LOQP LOQN".split()
    assert netlist["tripler"][0] == expected
    for config in ("signoff/tripler.toml", "signoff/tripler_crossings.toml"):
        cells = tomllib.loads(Path(config).read_text())["cell"]
        assert [cell["ports"].split() for cell in cells if cell["name"] == "tripler"] == [expected]


def test_every_element_is_a_kit_device_or_a_drawn_subcircuit(netlist):
    for name, (_, lines) in netlist.items():
        for words in lines:
            assert words[0][0].upper() == "X", f"{name}: {words[0]} is not a subcircuit instance"
            model = [word for word in words[1:] if "=" not in word][-1]
            assert model in KIT or model in netlist, f"{name}: {words[0]} calls {model}, which is nowhere"


def test_multiplier_only_on_kit_transistors(netlist):
    for name, (_, lines) in netlist.items():
        for words in lines:
            if any(word.lower().startswith("m=") for word in words):
                model = [word for word in words[1:] if "=" not in word][-1]
                assert model in ("sg13_lv_nmos", "sg13_lv_pmos"), f"{name}: {words[0]} has m= on {model}"


def test_tails_carry_the_budget(netlist):
    ports, lines = netlist["tripler_mirror"]
    counts = Counter()
    for words in lines:
        multiplier = next((int(word[2:]) for word in words if word.startswith("m=")), 1)
        if words[0] != "XMREF":
            counts[words[1]] += multiplier
    design = DESIGN
    assert counts == {"CROSS1": design.cross_units, "CROSS2": design.cross_units,
                      "COUPLING1": design.coupling_units, "COUPLING2": design.coupling_units,
                      "LIMITER1": design.limiter_units, "LIMITER2": design.limiter_units}
    assert design.cross_current == pytest.approx(0.65e-3) and design.limiter_current == pytest.approx(2.7e-3)

    # m, the coupling pair's current over the cross pair's, is 0.92 for the I/Q error over mismatch, and the
    # limiter's 2.7 mA keeps the lock range ("Design review", Section 6)
    assert design.coupling_current == pytest.approx(0.6e-3)
    assert design.coupling_current / design.cross_current == pytest.approx(12 / 13)


# -----------------------------------------------------------------------------
# Ring and injection sense
# -----------------------------------------------------------------------------

def test_ring_has_one_crossing(netlist):
    # Stage 1's coupling bases take Q crossed through R1 and R2, stage 2's take I straight
    assert instance(netlist, "XR1_1")[1:3] == ["LOQN", "CB1P"]
    assert instance(netlist, "XR2_1")[1:3] == ["LOQP", "CB1N"]
    assert instance(netlist, "XR1_2")[1:3] == ["LOIP", "CB2P"]
    assert instance(netlist, "XR2_2")[1:3] == ["LOIN", "CB2N"]
    assert instance(netlist, "XCOUPLE1")[1:5] == ["LOIP", "LOIN", "CB1P", "CB1N"]
    assert instance(netlist, "XCOUPLE2")[1:5] == ["LOQP", "LOQN", "CB2P", "CB2N"]


def test_lagging_stage_takes_the_leading_input_phase(netlist):
    # Q leads I at 30 GHz, so the I limiter takes P0 and the Q limiter P270 on its P side:
    # three times -90 degrees at 10 GHz is +90 degrees at 30 GHz.
    assert instance(netlist, "XLIMIT1")[1:5] == ["LOIP", "LOIN", "P0", "P180"]
    assert instance(netlist, "XLIMIT2")[1:5] == ["LOQP", "LOQN", "P270", "P90"]
    assert instance(netlist, "XPPF")[1:8] == ["INP", "INN", "P0", "P90", "P180", "P270", "VDD"]


def test_each_limiter_tail_runs_through_its_trap(netlist):
    for stage in (1, 2):
        assert instance(netlist, f"XTRAP{stage}")[1:4] == [f"LIMITER{stage}", f"LE{stage}", "VSS"]
        assert instance(netlist, f"XLIMIT{stage}")[5] == f"LE{stage}"
    ports, lines = netlist["tail_trap"]
    assert ports == ["A", "B", "VSS"]
    assert sorted(model(words) for words in lines) == ["cap_cmim", "inductor2"]


def test_notch_is_the_same_from_both_tank_nodes(netlist):
    for stage, (positive, negative) in ((1, ("LOIP", "LOIN")), (2, ("LOQP", "LOQN"))):
        assert instance(netlist, f"XNOTCH{stage}")[1:4] == [positive, negative, "VSS"]
    ports, lines = netlist["notch"]
    assert ports == ["P", "N", "VSS"]
    cells = {words[0]: words for words in lines}

    # Mirror image: swap P with N and each internal node with its twin
    twin = {"P": "N", "N": "P", "NP": "NN", "NN": "NP", "VSS": "VSS"}
    pairs = {"XCP": "XCN", "XCN": "XCP", "XRP": "XRN", "XRN": "XRP", "XL": "XL"}
    for name, words in cells.items():
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        other = [word for word in cells[pairs[name]][1:] if "=" not in word][:-1]
        parameters = [word for word in words if "=" in word]
        assert parameters == [word for word in cells[pairs[name]] if "=" in word]
        if name == "XL":
            assert [twin[node] for node in nodes[:2]] == nodes[1::-1]
        else:
            assert sorted(twin[node] for node in nodes) == sorted(other)


# -----------------------------------------------------------------------------
# Free-running bench
# -----------------------------------------------------------------------------

def test_freerun_runs_every_code_once_and_names_the_nominal():
    text = benches.freerun()
    codes = [int(code) for code in re.findall(r"^alterparam code=(\d+)$", text, re.M)]
    assert codes == list(range(16))
    assert text.count('echo "f0_ghz = ') == 1 and text.count('echo "swing_mvpk = ') == 1
    nominal = text.index(f"alterparam code={DESIGN.nominal_code}\n")
    following = text.find("alterparam", nominal + 1)
    assert nominal < text.index('echo "f0_ghz = ') < (following if following > 0 else len(text))
    assert "tran 0.5p 4n 0 0.5p" in text


def test_freerun_bits_decode_every_code():
    # The deck's bit expressions, evaluated as ngspice would
    for code in range(16):
        bits = [int(code // 2 ** bit - 2 * (code // 2 ** (bit + 1))) for bit in range(4)]
        assert sum(bit << index for index, bit in enumerate(bits)) == code


def test_freerun_has_no_injection_and_loads_every_output():
    text = benches.freerun()
    assert re.search(r"^Vinp\s+inp\s+0\s+0$", text, re.M) and re.search(r"^Vinn\s+inn\s+0\s+0$", text, re.M)
    for pin in ("loip", "loin", "loqp", "loqn"):
        assert re.search(rf"^Rl{pin}\s+{pin}\s+l{pin}\s+37.0$", text, re.M)
        assert re.search(rf"^Cl{pin}\s+l{pin}\s+vss\s+1.29e-14$", text, re.M)


def test_freerun_saves_only_what_it_reads_after_every_reset():
    lines = [line.strip() for line in benches.freerun().splitlines()]
    read = set(re.findall(r"\bv\((\w+)\)", "\n".join(line for line in lines if line.startswith("let "))))
    resets = [index for index, line in enumerate(lines) if line == "reset"]

    assert read == set(benches.OUTPUTS)
    assert len(resets) == len(benches.FREERUN["codes"])
    assert [lines[index + 1] for index in resets] == [f"save {' '.join(benches.OUTPUTS)}"] * len(resets)
    assert sum(line.startswith("save") for line in lines) == len(resets)
    assert all(lines[index + 2].startswith("tran ") for index in resets)


def test_signoff_runs_the_nominal_code_and_the_crossings_every_code(tmp_path):
    benches.render_all(tmp_path)
    codes = {}
    for config in ("signoff/tripler.toml", "signoff/tripler_crossings.toml"):
        bench = next(bench for bench in tomllib.loads(Path(config).read_text())["bench"] if bench["name"] == "freerun")
        assert Path(bench["deck"]).parent == Path("build/benches")
        text = (tmp_path / Path(bench["deck"]).name).read_text()
        codes[config] = [int(code) for code in re.findall(r"^alterparam code=(\d+)$", text, re.M)]
        assert text.count('echo "f0_ghz = ') == 1 and text.count('echo "swing_mvpk = ') == 1

    assert codes == {"signoff/tripler.toml": [DESIGN.nominal_code], "signoff/tripler_crossings.toml": list(range(16))}


def test_crossings_match_the_kit_conditions():
    corners = tomllib.loads(Path("signoff/tripler_crossings.toml").read_text())["corner"]
    assert tuple(corner["name"] for corner in corners) == kitsim.CROSSINGS
    for corner in corners:
        condition = kitsim.condition(corner["name"])
        assert (condition.mos, condition.res, condition.cap, condition.hbt, condition.vdd, condition.temp) == \
            (corner["process"], corner["res"], corner["cap"], corner["hbt"], corner["vdd"], corner["temp"])


def test_no_pmos_and_no_bias_diode_in_the_tripler(netlist):
    # The limiters' bases sit on VDD, so nothing sources a current from VDD
    for name, (_, lines) in netlist.items():
        for words in lines:
            assert model(words) != "sg13_lv_pmos", f"{name}: {words[0]}"
    limiter_bases = {words[2] for words in netlist["limiter_pair"][1]}
    assert limiter_bases == {"B1", "B2"}


def test_bank_cell_default_is_the_tripler_bank():
    # The cell signed off alone must be the one the tripler uses
    assert DESIGN.bank == BandBank()


# -----------------------------------------------------------------------------
# Locked bench deck
# -----------------------------------------------------------------------------

def test_locked_deck_probes_every_hbt_and_bounds_its_run():
    deck = benches.locked()
    written = re.search(r"(?m)^\s*wrdata locked\.txt (.+)$", deck)[1].split()

    assert written[:4] == ["vi", "vq", "vin", "supply"]
    assert len([name for name in written if name.startswith("vce_")]) == len(benches.devices()) == 12
    for _, collector, emitter in benches.devices():
        assert f"v({collector}) - v({emitter})" in deck

    # 14 steps of 4 ns at most (one watch again), a step more of settle where the
    # last one slipped, then 2 ns and 5 ns, with 1 ns to spare
    assert re.search(r"(?m)^\s*tran 0\.5p 6\.7e-08 0 0\.5p$", deck)
    assert "if cal_steps ge 14" in deck
    assert re.search(r"(?m)^Vinp\s+inp\s+0\s+sin\(0 \{vinj / 2\} \{fin\} 0\)$", deck)
    for bit in range(DESIGN.bank_bits):
        assert re.search(rf"(?m)^Vb{bit}\s+b{bit}\s+0\s+0$", deck)
        assert f"alter vb{bit} dc = $&cal_volts" in deck


# -----------------------------------------------------------------------------
# Lock and pm bench decks
# -----------------------------------------------------------------------------

def test_lock_deck_bounds_its_search_and_fits_its_counts():
    values, deck = benches.LOCK, benches.lock()
    reach = values["fin"] * (1 - values["reach"])

    # Input and output crossings of each test fit its watch down to the search's reach
    assert (values["sweep_crossings"] + 1 / 3) / reach < values["watch"]
    assert (values["sweep_periods"] + 1) / (3 * reach) < values["watch"]
    assert (values["full_crossings"] + 1 / 3) / reach < values["full_watch"]
    assert (values["full_periods"] + 1) / (3 * reach) < values["full_watch"]

    # Fixed counts, and a run long enough for all of them
    assert deck.count(f"while (edge_sweeps lt {values['sweep_steps']})") == 2
    assert deck.count(f"edge_tests lt {values['full_tests']}") == 4
    longest = float(re.search(r"(?m)^\s*tran 0\.5p (\S+) 0 0\.5p$", deck)[1])
    full = values["full_settle"] + values["full_watch"]
    short = values["settle"] + 2 * values["watch"]
    assert longest > (values["steps"] * 4e-9 + 3 * full
                      + 2 * (values["settle"] + values["sweep_steps"] * short
                             + values["full_tests"] * (values["settle"] + full)))

    # Fit points inside the window of the injection_shrunk copy at tt (this lock bench on the
    # patched copy: 0.55 % under and 0.92 % over the carrier), and the search's start from tt's window
    assert values["fit_offset"] < 0.0055 - values["sweep_step"]
    assert 0 < values["prior_high"] < values["reach"] and 0 < values["prior_low"] < values["reach"]

    # Both inputs move together, with their phase held, on the grid that six digits carry
    assert deck.count("alter @vinp[sin] = [ 0 $&cal_plus $&cal_fin 0 0 $&cal_phase ]") == \
        deck.count("alter @vinn[sin] = [ 0 $&cal_minus $&cal_fin 0 0 $&cal_phase ]") > 0
    assert values["grid"] >= values["fin"] / 1e5
    assert values["resolution_hz"] == pytest.approx(5e6)


def test_pm_deck_modulates_both_inputs_and_records_its_depth():
    deck = benches.pm()

    for pin, sign in (("inp", ""), ("inn", "-")):
        assert re.search(rf"(?m)^B{pin}\s+{pin}\s+0\s+v = \{{{sign}vinj / 2\}} \* sin\(2 \* pi \* \{{fin\}} \* time "
                         rf"\+ 0\.05 \* sin\(2 \* pi \* 100000000\.0 \* time\)\)$", deck)
    assert 'echo "modulation = 100000000.0" >> calibration.txt' in deck
    assert 'echo "depth = 0.05" >> calibration.txt' in deck
    assert re.search(r"(?m)^\s*wrdata pm\.txt vi vq vin$", deck)

    # One whole modulation period watched, in enough slices for the post
    assert benches.PM["final_watch"] * benches.PM["modulation"] == pytest.approx(1)
    slices = benches.PM["final_watch"] * benches.PM["fin"] / phase_modulation.PHASE_PERIODS
    assert slices >= phase_modulation.LEAST_SLICES
