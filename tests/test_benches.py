# -----------------------------------------------------------------------------
# test_benches.py          Tests of the mirror bench's arithmetic
# -----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from gaitrip import benches, templates
from gaitrip.measure.figures import FigureError, run_ngspice
from gaitrip.primitives.mirror_array import MirrorArray
from gaitrip.primitives.ppf_array import PORTS as PPF_PORTS

ROOT = Path(__file__).resolve().parent.parent
OUTPUTS = [port for port, _ in benches.MIRROR["outputs"]]
CURRENTS = dict(benches.MIRROR["outputs"])


def stand_in(errors_300mv, errors_200mv=None):
    """A mirror_array of ideal sinks whose currents miss their ratios by the given percentages."""
    errors_200mv = errors_200mv or errors_300mv
    lines = [f".subckt mirror_array IBIAS {' '.join(OUTPUTS)} VSS", "Rref IBIAS VSS 6k"]
    for port in OUTPUTS:
        nominal = CURRENTS[port]
        high, low = (1 + errors_300mv.get(port, 0) / 100) * nominal, (1 + errors_200mv.get(port, 0) / 100) * nominal
        # Current that follows the output voltage linearly between the two levels
        slope = (high - low) / 0.1
        lines.append(f"G{port} {port} VSS {port} VSS {slope:.9e}")
        lines.append(f"I{port} {port} VSS {high - 0.3 * slope:.9e}")
    lines.append(".ends")
    return "\n".join(lines)


def run_bench(tmp_path, cell):
    deck = templates.render("benches/mirror.sp.j2", **benches.MIRROR).splitlines()
    text = "\n".join([deck[0], ".param vdd=1.2", cell, *deck[1:], ".end", ""])
    (tmp_path / "mirror.sp").write_text(text)
    names = ["error_pct", "error_200mv_pct", *(f"{port.lower()}_pct" for port in OUTPUTS)]
    return run_ngspice("mirror.sp", cwd=tmp_path, names=names, timeout_s=60)


def test_each_output_reads_its_own_error(tmp_path):
    figures = run_bench(tmp_path, stand_in({"CROSS1": 1.5, "COUPLING2": -2.5, "LIMITER2": 0.5}))

    assert figures["cross1_pct"] == pytest.approx(1.5, abs=1e-4)
    assert figures["coupling2_pct"] == pytest.approx(-2.5, abs=1e-4)
    assert figures["limiter2_pct"] == pytest.approx(0.5, abs=1e-4)
    assert figures["cross2_pct"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("errors", [{"CROSS1": 3.0, "LIMITER2": -4.0}, {"CROSS1": -4.0, "LIMITER2": 3.0}])
def test_worst_magnitude_in_both_orders(tmp_path, errors):
    figures = run_bench(tmp_path, stand_in(errors))

    assert figures["error_pct"] == pytest.approx(4.0, abs=1e-4)


@pytest.mark.parametrize("error", [5.01, -5.01, 4.99])
def test_either_side_of_the_limit(tmp_path, error):
    figures = run_bench(tmp_path, stand_in({"COUPLING1": error}))

    assert figures["error_pct"] == pytest.approx(abs(error), abs=1e-4)
    assert (figures["error_pct"] > 5) == (abs(error) > 5)


def test_second_level_is_read_at_200mv(tmp_path):
    figures = run_bench(tmp_path, stand_in({"LIMITER1": 1.0}, {"LIMITER1": -6.0, "CROSS2": 2.0}))

    assert figures["error_pct"] == pytest.approx(1.0, abs=1e-4)
    assert figures["error_200mv_pct"] == pytest.approx(6.0, abs=1e-4)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(FigureError):
        run_bench(tmp_path, "* no mirror_array here")


def seconds(word):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def test_post_window_is_the_end_of_the_ppf_run():
    configuration = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    post = next(bench["post"] for bench in configuration["bench"] if bench["name"] == "ppf")
    start = float(re.search(r"--start (\S+)", post)[1])
    stop = float(re.search(r"--stop (\S+)", post)[1])

    assert start == pytest.approx(seconds(benches.PPF["start"]))
    assert stop == pytest.approx(seconds(benches.PPF["stop"]))
    assert (stop - start) * benches.PPF["fin"] == pytest.approx(round((stop - start) * benches.PPF["fin"]))


def test_mirror_bench_follows_the_cell_ports_and_ratios():
    cell = MirrorArray()
    ratios = dict(cell.outputs)

    assert ["IBIAS", *OUTPUTS, "VSS"] == cell.ports
    for port, current in benches.MIRROR["outputs"]:
        assert current == pytest.approx(ratios[port] * benches.MIRROR["reference_a"])


def test_ppf_bench_wires_the_cell_ports_in_order():
    deck = templates.render("benches/ppf.sp.j2", **benches.PPF)
    instance = next(line.split() for line in deck.splitlines() if line.startswith("Xdut"))

    assert instance[-1] == "ppf_array"
    assert [node.upper() for node in instance[1:-1]] == list(PPF_PORTS)
