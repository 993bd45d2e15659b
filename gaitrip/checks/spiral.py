# -----------------------------------------------------------------------------
# spiral.py                Spiral bench on the project's own extraction
# -----------------------------------------------------------------------------
"""Stands in for the spiral_q row while signoff's pex refuses the project's
extraction of the spiral (see signoff/pending). The spiral bench runs on that
extraction at every corner of the locked specification, and the row's limit is
read from the same file.
"""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..measure.figures import FigureError, run_ngspice

ROW = "spiral_q"


class CheckError(Exception):
    pass


@dataclass
class Corner:
    name: str
    temperature: float


@dataclass
class Result:
    corner: str
    q: float
    l_ph: float


def specification(limits, row=ROW):
    """(corners, the row's least q) from a limits file."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {limits}: {error}") from error
    corners = [Corner(entry["name"], float(entry["temp"])) for entry in data.get("corner", []) if "temp" in entry]
    rows = [entry for entry in data.get("spec", []) if entry.get("name") == row]
    if not corners:
        raise CheckError(f"{limits} lists no corner with a temperature")
    if len(rows) != 1 or "min" not in rows[0]:
        raise CheckError(f"{limits} has no single row {row} with a min")
    return corners, float(rows[0]["min"])


def deck(bench, includes, corner):
    try:
        body = Path(bench).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {bench}: {error.strerror}") from error
    if not body or not body[0].startswith("*"):
        raise CheckError(f"{bench} has no title line")
    lines = [f"{body[0]} ({corner.name})", *[f".include {Path(path).resolve()}" for path in includes],
             f".temp {corner.temperature:g}", *body[1:], ".end", ""]
    return "\n".join(lines)


def run(bench, includes, corners, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = []
    for corner in corners:
        path = folder / f"spiral_{corner.name}.sp"
        path.write_text(deck(bench, includes, corner))
        try:
            figures = run_ngspice(path.name, cwd=folder, names=["q", "l_ph"], timeout_s=120)
        except FigureError as error:
            raise CheckError(str(error)) from error
        results.append(Result(corner.name, figures["q"], figures["l_ph"]))
    return results


def judge(results, least):
    """(passed, the worst result): the corner with the lowest q."""
    if not results:
        raise CheckError("no corner was run")
    worst = min(results, key=lambda result: result.q)
    return worst.q >= least, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the spiral bench on the project's extraction at every corner")
    parser.add_argument("--bench", required=True, type=Path)
    parser.add_argument("--include", action="append", required=True, type=Path, help="model and extracted netlist")
    parser.add_argument("--limits", required=True, type=Path)
    parser.add_argument("--folder", required=True, type=Path)
    arguments = parser.parse_args(argv)
    try:
        for path in [arguments.bench, *arguments.include]:
            if not path.is_file():
                raise CheckError(f"{path} does not exist")
        corners, least = specification(arguments.limits)
        results = run(arguments.bench, arguments.include, corners, arguments.folder)
        passed, worst = judge(results, least)
    except CheckError as error:
        print(f"FAIL: spiral check cannot run: {error}")
        return 2
    for result in results:
        print(f"{result.corner:6s} q = {result.q:.3f}  l_ph = {result.l_ph:.2f}")
    verdict = "passed" if passed else "FAIL"
    print(f"{verdict}: {ROW} least q {worst.q:.3f} at {worst.corner}, limit {least:g}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
