# -----------------------------------------------------------------------------
# coil.py                  Continuity of every coil from LA to LB
# -----------------------------------------------------------------------------
"""The kit's LVS deck knows a coil by its markers and counts its TopMetal2
pieces as turns, so a coil whose underpass lost its TopVia2 still extracts as
the right inductor2. This check walks each coil inside its IND marker: the
TopMetal2 and TopMetal1 pieces, joined by TopVia2, must form one path from the
piece under the LA pin to the piece under the LB pin, with as many TopMetal2
pieces as turns and one underpass fewer. Anything it cannot decide fails.
"""

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from ..extraction import ExtractionError, find_coils, flat_cell
from ..primitives.spiral import TOPMETAL1, TOPMETAL2, TOPVIA2

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


@dataclass
class Finding:
    cell: str
    number: int
    turns: int
    vias: list = field(default_factory=list)
    failure: str = None

    @property
    def passed(self):
        return self.failure is None

    def line(self):
        if not self.passed:
            return f"coil {self.number} of {self.cell}: {self.failure}"
        landings = ", ".join(str(count) for count in self.vias) or "no underpass"
        return f"coil {self.number} of {self.cell}: {self.turns} turn(s), one path from LA to LB (TopVia2 per landing: {landings})"


# -----------------------------------------------------------------------------
# Walk
# -----------------------------------------------------------------------------

def pieces(region):
    return [db.Region(polygon) for polygon in region.merged().each()]


def walk(cell, coil):
    """The failure of one coil, or None, and the via count of each landing."""
    layout = cell.layout()
    marker = db.Region(coil.marker)
    grab = lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))) & marker
    metal, under, vias = pieces(grab(TOPMETAL2)), pieces(grab(TOPMETAL1)), grab(TOPVIA2).merged()
    turns = int(coil.sizes["turns"])
    if len(metal) != turns or len(under) != turns - 1:
        return f"{len(metal)} TopMetal2 and {len(under)} TopMetal1 pieces for {turns} turn(s)", []

    # Graph of pieces joined through vias
    neighbours = {("top", index): set() for index in range(len(metal))}
    counts = []
    for number, strap in enumerate(under):
        landed = vias.inside(strap)
        ends = [(index, landed.inside(piece).count()) for index, piece in enumerate(metal)]
        ends = [(index, count) for index, count in ends if count]
        if len(ends) != 2:
            return f"underpass {number + 1} lands on {len(ends)} TopMetal2 pieces through TopVia2, not 2", []
        neighbours[("under", number)] = {("top", index) for index, _ in ends}
        for index, count in ends:
            neighbours[("top", index)].add(("under", number))
            counts.append(count)

    # Ends under the pins
    ends = {}
    for port, point in coil.pins.items():
        spot = db.Region(db.Box(point, point).enlarged(1))
        holding = [index for index, piece in enumerate(metal) if piece.interacting(spot).count()]
        if len(holding) != 1:
            return f"the {port} pin lies on {len(holding)} TopMetal2 pieces", []
        ends[port] = ("top", holding[0])

    # One path through every piece
    path, previous = [ends["LA"]], None
    while True:
        following = sorted(neighbours[path[-1]] - {previous})
        if len(following) > 1:
            return f"the path branches at {path[-1][0]} piece {path[-1][1] + 1}", []
        if not following:
            break
        if following[0] in path:
            return "the path closes on itself", []
        previous = path[-1]
        path.append(following[0])
    if path[-1] != ends["LB"]:
        return "the path from LA ends before LB, so the coil is open", []
    if len(path) != len(neighbours):
        return f"{len(neighbours) - len(path)} pieces lie off the path from LA to LB", []
    return None, counts


def check(gds, cell_name):
    try:
        with open(gds, "rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise CheckError(f"{gds} is not a GDS file")
    except OSError as error:
        raise CheckError(f"cannot open {gds}: {error.strerror}") from error
    try:
        _, cell = flat_cell(gds, cell_name)
        coils = find_coils(cell)
    except ExtractionError as error:
        raise CheckError(str(error)) from error
    if not coils:
        raise CheckError(f"{cell_name} holds no coil")
    findings = []
    for coil in coils:
        failure, counts = walk(cell, coil)
        findings.append(Finding(cell_name, coil.number, int(coil.sizes["turns"]), counts, failure))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every coil is one path from LA to LB")
    parser.add_argument("layouts", nargs="+", metavar="GDS:CELL")
    arguments = parser.parse_args(argv)
    findings = []
    try:
        for item in arguments.layouts:
            gds, colon, cell = item.rpartition(":")
            if not colon or not gds or not cell:
                raise CheckError(f"'{item}' is not GDS:CELL")
            findings += check(gds, cell)
    except CheckError as error:
        print(f"FAIL: coil check cannot run: {error}")
        return 2
    for finding in findings:
        print(finding.line())
    failed = [finding for finding in findings if not finding.passed]
    if failed:
        print(f"FAIL: coil check failed on {len(failed)} of {len(findings)} coils")
        return 1
    print(f"coil check passed: {len(findings)} coils")
    return 0


if __name__ == "__main__":
    sys.exit(main())
