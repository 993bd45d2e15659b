# -----------------------------------------------------------------------------
# guard_ring.py            Guard-ring check of HBT layouts
# -----------------------------------------------------------------------------
"""Guard-ring check of npn13G2 layouts.

Every emitter window (EmWind) of the flattened cell must lie in the hole of a
closed p+ substrate ring (merged Activ AND pSD) that carries Cont, has Metal1
running along its whole length and is labelled VSS on that Metal1. The gap
from the window to the inner edge of the ring must not exceed the limit.
Anything that cannot be decided is a failure.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db


# =============================================================================
# Layers and limits
# =============================================================================

ACTIV           = (1, 0)
PSD             = (14, 0)
CONT            = (6, 0)
METAL1          = (8, 0)
METAL1_TEXTS    = ((8, 25), (8, 1), (8, 2))
EMWIND          = (33, 0)

GROUND_NET      = "VSS"
DEFAULT_LIMIT   = 10.0      # um, emitter window to inner ring edge
TOLERANCE       = 1e-6      # um

GDS_HEADER      = b"\x00\x06\x00\x02"


# =============================================================================
# Results
# =============================================================================

class CheckError(Exception):
    """The check cannot run on the given input."""


@dataclass
class EmitterFinding:
    index:       int
    x:           float
    y:           float
    box:         db.DBox
    ring:        db.DBox = None
    distance_um: float = None
    failure:     str = None

    @property
    def passed(self):
        return self.failure is None

    @property
    def name(self):
        return f"emitter {self.index} at ({self.x:.3f}, {self.y:.3f})"


@dataclass
class CheckResult:
    path:          str
    cell:          str
    limit_um:      float
    findings:      list = field(default_factory=list)
    failures:      list = field(default_factory=list)
    worst:         EmitterFinding = None

    @property
    def passed(self):
        return not self.failures

    @property
    def worst_distance_um(self):
        return None if self.worst is None else self.worst.distance_um


# =============================================================================
# Input
# =============================================================================

def _load(path, cell_name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise CheckError(f"cannot open {path}: {error.strerror}") from error

    # KLayout guesses the format from the contents and accepts some text
    # formats, so anything without a GDS header is refused here.
    if header != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), "
                         "name one with --cell")
    return layout, tops[0]


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _ground_points(layout, cell):
    points = []
    for layer in METAL1_TEXTS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            if text.string.strip().upper() == GROUND_NET:
                points.append(db.Point(text.x, text.y))
    return points


# =============================================================================
# Geometry
# =============================================================================

def _holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n)))
            for n in range(polygon.holes())]


def _enclosing_hole(polygon, box):
    window = db.Region(box)
    for hole in _holes(polygon):
        if (window - db.Region(hole)).is_empty():
            return hole
    return None


def _point_to_segment(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else ((px - ax) * dx + (py - ay) * dy) / length
    t = min(1.0, max(0.0, t))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def _segment_gap(first, second):
    # Segments here never cross, so the gap is set by an end point.
    (a, b), (c, d) = first, second
    return min(_point_to_segment(*a, *c, *d), _point_to_segment(*b, *c, *d),
               _point_to_segment(*c, *a, *b), _point_to_segment(*d, *a, *b))


def _gap(box, hole):
    """Smallest gap between a box and the boundary of a hole around it.

    For a rectangular hole this is the smallest of the four x and y gaps.
    """
    corners = [(box.left, box.bottom), (box.right, box.bottom),
               (box.right, box.top), (box.left, box.top)]
    sides = list(zip(corners, corners[1:] + corners[:1]))
    edges = [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in hole.each_edge()]
    return min(_segment_gap(side, edge) for side in sides for edge in edges)


def _dbox(box, dbu):
    return db.DBox(box.left * dbu, box.bottom * dbu,
                   box.right * dbu, box.top * dbu)


def _format_box(box):
    return (f"({box.left:.3f}, {box.bottom:.3f})"
            f"-({box.right:.3f}, {box.top:.3f})")


# =============================================================================
# Ring qualification
# =============================================================================

class _Ring:
    """One merged Activ AND pSD polygon with at least one hole."""

    def __init__(self, polygon, contacts, metal, ground, dbu):
        self.polygon = polygon
        self.region = db.Region(polygon)
        self.bbox = _dbox(polygon.bbox(), dbu)

        self.contacts = contacts & self.region

        # metal joined to the ring by contacts
        self.metal = []
        if not self.contacts.is_empty():
            for shape in metal.interacting(self.region).each():
                joined = self.contacts & db.Region(shape)
                if not joined.is_empty():
                    grounded = any(shape.inside(p) for p in ground)
                    self.metal.append((shape, grounded))

    def defect(self, box):
        """Reason the ring cannot guard the window box, or None."""
        if self.contacts.is_empty():
            return "no Cont"
        if not self.metal:
            return "no Metal1 joined by Cont"

        # Metal1 must follow the ring all the way round the window, not
        # just touch it at the contacts.
        along = [(shape, grounded) for shape, grounded in self.metal
                 if self._closed_under(shape, box)]
        if not along:
            return "Metal1 does not run along the whole ring"

        if not any(grounded for _, grounded in along):
            return f"no {GROUND_NET} label on its Metal1"
        return None

    def _closed_under(self, shape, box):
        covered = (self.region & db.Region(shape)).merged()
        return any(_enclosing_hole(part, box) is not None
                   for part in covered.each())


# =============================================================================
# Check
# =============================================================================

def check(path, cell=None, distance_um=DEFAULT_LIMIT):
    """Run the guard-ring check on one cell of a GDS file.

    Raises CheckError when the input cannot be read. A layout that can be
    read always gives a CheckResult, failing or passing.
    """
    path = str(path)
    layout, top = _load(path, cell)
    dbu = layout.dbu
    result = CheckResult(path=path, cell=top.name, limit_um=distance_um)

    # flattened layers
    activ = _region(layout, top, ACTIV)
    psd = _region(layout, top, PSD)
    contacts = _region(layout, top, CONT)
    metal = _region(layout, top, METAL1).merged()
    windows = _region(layout, top, EMWIND).merged()
    ground = _ground_points(layout, top)

    if windows.is_empty():
        result.failures.append(
            f"FAIL: guard ring: no npn13G2 found in cell {top.name} "
            f"(no EmWind {EMWIND[0]}/{EMWIND[1]} shapes)")
        return result

    # candidate rings
    diffusion = (activ & psd).merged()
    rings = [_Ring(polygon, contacts, metal, ground, dbu)
             for polygon in diffusion.each() if polygon.holes() > 0]

    # emitters, numbered from left to right
    boxes = sorted((polygon.bbox() for polygon in windows.each()),
                   key=lambda box: (box.left + box.right,
                                    box.bottom + box.top))

    for index, box in enumerate(boxes, start=1):
        window = _dbox(box, dbu)
        centre = window.center()
        finding = EmitterFinding(index=index, x=centre.x, y=centre.y,
                                 box=window)
        result.findings.append(finding)
        _judge(finding, box, rings, dbu, distance_um)
        if finding.failure:
            result.failures.append(finding.failure)

    measured = [f for f in result.findings if f.distance_um is not None]
    if measured:
        result.worst = max(measured, key=lambda f: f.distance_um)
    return result


def _judge(finding, box, rings, dbu, limit):
    defects = []
    best = None
    for ring in rings:
        hole = _enclosing_hole(ring.polygon, box)
        if hole is None:
            continue
        defect = ring.defect(box)
        if defect:
            defects.append(f"loop {_format_box(ring.bbox)}: {defect}")
            continue
        gap = _gap(box, hole) * dbu
        if best is None or gap < best[0]:
            best = (gap, ring)

    if best is None:
        reason = (f"FAIL: guard ring: {finding.name} lies in no closed "
                  f"guard ring tied to {GROUND_NET}")
        if defects:
            reason += " (" + ", ".join(defects) + ")"
        finding.failure = reason
        return

    finding.distance_um, ring = best
    finding.ring = ring.bbox
    if finding.distance_um > limit + TOLERANCE:
        finding.failure = (
            f"FAIL: guard ring: {finding.name} is "
            f"{finding.distance_um:.3f} um from the inner edge of its guard "
            f"ring, limit {limit:.3f} um")


# =============================================================================
# Command line
# =============================================================================

def report(result):
    lines = []
    for finding in result.findings:
        if finding.passed:
            lines.append(f"{finding.name}: guard ring "
                         f"{_format_box(finding.ring)}, "
                         f"distance {finding.distance_um:.3f} um")
        else:
            lines.append(finding.failure)
    if not result.findings:
        lines.extend(result.failures)

    if result.worst is not None:
        lines.append(f"worst distance {result.worst.distance_um:.3f} um "
                     f"at {result.worst.name}")

    count = len(result.findings)
    if result.passed:
        lines.append(f"guard ring check passed: {count} npn13G2 emitters, "
                     f"worst distance {result.worst.distance_um:.3f} um")
    elif count:
        failed = sum(1 for f in result.findings if not f.passed)
        lines.append(f"FAIL: guard ring check failed in cell {result.cell}: "
                     f"{failed} of {count} npn13G2 emitters")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gaitrip.checks.guard_ring",
        description="Check that every npn13G2 lies inside a closed p+ guard "
                    "ring tied to VSS.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the top cell)")
    parser.add_argument("--distance", type=float, default=DEFAULT_LIMIT,
                        help="largest emitter to ring gap in um "
                             f"(default {DEFAULT_LIMIT})")
    arguments = parser.parse_args(argv)

    if not arguments.distance >= 0:
        print("FAIL: guard ring check cannot run: --distance must be >= 0")
        return 2

    try:
        result = check(arguments.layout, arguments.cell, arguments.distance)
    except CheckError as error:
        print(f"FAIL: guard ring check cannot run: {error}")
        return 2
    except Exception as error:
        print(f"FAIL: guard ring check cannot run: "
              f"{type(error).__name__}: {error}")
        return 2

    for line in report(result):
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
