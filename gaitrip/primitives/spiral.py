# -----------------------------------------------------------------------------
# spiral.py                Octagonal TopMetal2 spiral in a substrate ring
# -----------------------------------------------------------------------------

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import inductor, magic, templates
from .guard_ring import GRID, GuardRing, snap

# GDS layers of the kit
TOPMETAL2       = (134, 0)
TOPMETAL2_PIN   = (134, 2)
TOPMETAL1       = (126, 0)
TOPVIA2         = (133, 0)
IND             = (27, 0)
IND_PIN         = (27, 2)
IND_TEXT        = (27, 25)
TEXT            = (63, 0)
PWELL_BLOCK     = (46, 21)
NO_RCX          = (148, 0)
NO_FILL         = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]

DBU             = 0.001
PIN_DEPTH       = 1.0           # um, IND pin boxes reach this far into the marker


def octagon(flat, diagonal=None):
    """Octagon centred on the origin: flat-to-flat size and the x + y of its 45 degree sides, in um.

    Without a diagonal the octagon is regular to the grid.
    """
    half = snap(flat / 2)
    corner = snap(half * inductor.TAN) if diagonal is None else snap(diagonal - half)
    points = [(corner, half), (half, corner), (half, -corner), (corner, -half),
              (-corner, -half), (-half, -corner), (-half, corner), (-corner, half)]
    return db.DPolygon([db.DPoint(x, y) for x, y in points])


def box(left, bottom, right, top):
    return db.DPolygon(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))


def region(*polygons):
    found = db.Region()
    for polygon in polygons:
        found.insert(polygon.to_itype(DBU))
    return found


def mirrored(polygons):
    flip = db.DTrans(db.DTrans.M0)
    return [polygon.transformed(flip) for polygon in polygons]


# -----------------------------------------------------------------------------
# Coil
# -----------------------------------------------------------------------------

@dataclass
class Coil:
    """The inductor2 device: every turn, underpass, lead and marker inside the IND octagon.

    The origin is the centre of the turns. The leads leave the octagon at its
    bottom side, LA on the left and LB on the right.
    """

    spiral: inductor.Spiral
    layers: dict = field(init=False)

    def __post_init__(self):
        self.layers = {}
        self.draw()

    @property
    def marker(self):
        """The leads run from the outer turn to the marker's edge, so the model counts them."""
        return snap(self.spiral.outer + 2 * inductor.LEAD)

    @property
    def bottom(self):
        return -snap(self.marker / 2)

    def lead(self, side):
        """x range of the LA (-1) or LB (+1) lead."""
        near, far = self.spiral.spacing / 2, self.spiral.spacing / 2 + self.spiral.width
        return (snap(-far), snap(-near)) if side < 0 else (snap(near), snap(far))

    def add(self, layer, polygons):
        self.layers.setdefault(layer, db.Region())
        self.layers[layer] += region(*polygons)

    # -------------------------------------------------------------------------
    # Turns, crossings and leads
    # -------------------------------------------------------------------------

    def draw(self):
        spiral = self.spiral
        width, spacing, turns = spiral.width, spiral.spacing, spiral.turns
        inner = [spiral.inner + 2 * index * spiral.pitch for index in range(turns)]
        metal = db.Region()
        for size, (near, far) in zip(inner, self.diagonals()):
            metal += region(octagon(size + 2 * width, far)) - region(octagon(size, near))
        cuts, straps = [], []

        # Crossing of turn k+1 over turn k, alternating top and bottom, outermost at the top
        for index in range(turns - 1):
            shapes, removed, under, vias = self.crossing(inner[index] / 2)
            if (turns - 2 - index) % 2:
                shapes, removed, under, vias = (mirrored(part) for part in (shapes, removed, under, vias))
            straps += shapes
            cuts += removed
            self.add(TOPMETAL1, under)
            self.add(TOPVIA2, vias)

        # Leads from the bottom of the outermost turn
        outer_bottom = -(inner[-1] / 2 + width)
        cuts.append(box(-spacing / 2, outer_bottom - 1, spacing / 2, -inner[-1] / 2 + 1))
        leads = []
        for side in (-1, 1):
            left, right = self.lead(side)
            leads.append(box(left, self.bottom, right, outer_bottom + width / 2))

        metal = (metal - region(*cuts)) + region(*straps) + region(*leads)
        self.layers[TOPMETAL2] = metal.merged()

        # Marker, blocks and pins
        outline = octagon(self.marker)
        for layer in [IND, PWELL_BLOCK, NO_RCX] + NO_FILL:
            self.add(layer, [outline])
        for side in (-1, 1):
            left, right = self.lead(side)
            pin = box(left, self.bottom, right, self.bottom + PIN_DEPTH)
            self.add(IND_PIN, [pin])
            self.add(TOPMETAL2_PIN, [pin])

    def diagonals(self):
        """x + y of the inner and outer edge of each turn's 45 degree sides.

        No grid point lies exactly w or s away across a 45 degree gap, so each
        width and gap is rounded up and the turns open out by a few nm.
        """
        across = lambda length: math.ceil(round(length * math.sqrt(2) / GRID, 6)) * GRID
        near = snap(snap(self.spiral.inner / 2) * (1 + inductor.TAN))
        edges = []
        for _ in range(self.spiral.turns):
            far = snap(near + across(self.spiral.width))
            edges.append((near, far))
            near = snap(far + across(self.spiral.spacing))
        return edges

    def crossing(self, radius):
        """Shapes of one crossing at the top: TopMetal2 straps, cuts from the turns, underpass, vias.

        The inner turn's top track starts at y = radius. The outer-left and
        inner-right tracks join through a 45 degree TopMetal2 band; the
        outer-right and inner-left tracks end in pads joined by the mirror
        image of that band on TopMetal1.
        """
        width, spacing = self.spiral.width, self.spiral.spacing
        end = self.spiral.crossing_end
        low, high = snap(radius), snap(radius + self.spiral.pitch)
        middle = low + width + spacing / 2
        left_edge, right_edge = snap(middle - width / math.sqrt(2)), snap(middle + width / math.sqrt(2))

        band = db.DPolygon([db.DPoint(left_edge - low, low), db.DPoint(right_edge - low, low),
                            db.DPoint(right_edge - high - width, high + width), db.DPoint(left_edge - high - width, high + width)])
        removed = [box(left_edge - high, high - 1, end, high + width + 1),
                   box(-end, low - 1, right_edge - low - width, low + width + 1)]
        pads = [box(end, high, end + width, high + width), box(-end - width, low, -end, low + width)]

        mirror = db.DTrans(db.DTrans.M90)
        under = [band.transformed(mirror), box(-end - width, low, low + width - right_edge, low + width),
                 box(high - left_edge, high, end + width, high + width)]
        vias = [via for pad in pads for via in self.via_array(pad.bbox())]
        return [band] + pads, removed, under, vias

    def via_array(self, pad):
        count = self.spiral.vias_per_side
        pitch = inductor.VIA + inductor.VIA_SPACE
        span = count * inductor.VIA + (count - 1) * inductor.VIA_SPACE
        x0, y0 = snap(pad.left + (pad.width() - span) / 2), snap(pad.bottom + (pad.height() - span) / 2)
        return [box(x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + inductor.VIA, y0 + row * pitch + inductor.VIA)
                for row in range(count) for column in range(count)]

    # -------------------------------------------------------------------------
    # Output
    # -------------------------------------------------------------------------

    @property
    def label(self):
        """Device text of the LVS deck; it also carries the sizes for the project's extraction."""
        spiral = self.spiral
        return f"inductor2 w={spiral.width:g}u s={spiral.spacing:g}u d={spiral.inner:g}u nr_r={spiral.turns}"

    def write(self, gds, cell):
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell(cell)
        for (number, datatype), shapes in self.layers.items():
            top.shapes(layout.layer(number, datatype)).insert(shapes)
        for side, name in ((-1, "LA"), (1, "LB")):
            left, right = self.lead(side)
            centre = db.DPoint((left + right) / 2, self.bottom + PIN_DEPTH / 2)
            top.shapes(layout.layer(*IND_TEXT)).insert(db.DText(name, db.DTrans(centre)))
            top.shapes(layout.layer(*TOPMETAL2_PIN)).insert(db.DText(name, db.DTrans(centre)))
        top.shapes(layout.layer(*TEXT)).insert(db.DText(self.label, db.DTrans(db.DPoint(0, 0))))
        Path(gds).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(gds))
        return Path(gds)


# -----------------------------------------------------------------------------
# Cell: coil, lead stubs and substrate ring
# -----------------------------------------------------------------------------

@dataclass
class SpiralCell:
    spiral: inductor.Spiral = field(default_factory=inductor.Spiral)
    ring_gap: float = 3.0
    ring_width: float = 2.0
    ring_pitch: float = 1.0
    name: str = "spiral"

    @property
    def coil_name(self):
        return f"{self.name}_coil"

    def schematic(self):
        spiral = self.spiral
        return templates.render("spiral.spice.j2", name=self.name, turns=spiral.turns, width=f"{spiral.width:g}",
                                spacing=f"{spiral.spacing:g}", inner=f"{spiral.inner:g}")

    def layout(self, coil, script):
        script.place(self.coil_name, "coil", 0, 0)
        outline = coil.layers[IND].bbox().to_dtype(DBU)
        ring = GuardRing((snap(outline.left - self.ring_gap), snap(outline.bottom - self.ring_gap),
                          snap(outline.right + self.ring_gap), snap(outline.top + self.ring_gap)),
                         self.ring_width, self.ring_pitch)

        # Lead stubs run over the ring and end past it
        stub_end = snap(ring.outer[1] - 2.0)
        for side, port in ((-1, "LA"), (1, "LB")):
            left, right = coil.lead(side)
            stub = (left, stub_end, right, coil.bottom)
            script.paint("metal7", stub)
            script.label(port, "metal7", (left, stub_end, right, snap(stub_end + self.spiral.width)))
        ring.draw(script)
        ring.label(script)
        return ring

    def build(self, folder, gds, schematic):
        folder = Path(folder)
        coil = Coil(self.spiral)
        coil_gds = coil.write(folder / "coil" / f"{self.coil_name}.gds", self.coil_name)
        magic.write_cell(self.name, lambda script: self.layout(coil, script), folder / "magic", gds, [coil_gds])
        Path(schematic).write_text(self.schematic())
        return coil


def main():
    parser = argparse.ArgumentParser(description="Build the octagonal TopMetal2 spiral in its substrate ring")
    parser.add_argument("--folder", default="build/work/spiral")
    parser.add_argument("--gds", default="build/gds/spiral.gds")
    parser.add_argument("--schematic", default="build/netlists/spiral.spice")
    parser.add_argument("--turns", type=int, default=inductor.Spiral.turns)
    parser.add_argument("--width", type=float, default=inductor.Spiral.width)
    parser.add_argument("--spacing", type=float, default=inductor.Spiral.spacing)
    parser.add_argument("--inner", type=float, default=inductor.Spiral.inner)
    parser.add_argument("--name", default="spiral")
    arguments = parser.parse_args()
    for path in (arguments.gds, arguments.schematic):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    spiral = inductor.Spiral(arguments.turns, arguments.width, arguments.spacing, arguments.inner)
    SpiralCell(spiral, name=arguments.name).build(arguments.folder, arguments.gds, arguments.schematic)


if __name__ == "__main__":
    main()
