# -----------------------------------------------------------------------------
# ppf_array.py             RC-CR polyphase filter in common centroid
# -----------------------------------------------------------------------------

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, magic, templates
from .guard_ring import GuardRing, centred, snap

PORTS = ("INP", "INN", "P0", "P90", "P180", "P270", "BIAS", "VSS")

# Output, corner (x and y mirror of the P0 corner), input node, lowpass
SECTIONS = (("P0", 1, 1, "A", True), ("P90", -1, 1, "A", False),
            ("P180", -1, -1, "B", True), ("P270", 1, -1, "B", False))
ORIENTATION = {(1, 1): "0", (-1, 1): "h", (1, -1): "v", (-1, -1): "180"}

# Kit models, typical
SHEET           = 260.0         # ohm per square of rppd
HEAD            = 35.0          # ohm um at each contacted end of rppd
WIDTH_GAIN      = 0.006         # um, rppd weff = w + 0.006
AREA_CAP        = 1.5           # fF/um2 of cmim
FRINGE_CAP      = 0.04          # fF/um of cmim perimeter

# Kit limits (um, um2)
RPPD_MIN        = 0.5
CMIM_MIN        = 1.14
CMIM_MIN_AREA   = 1.3
CMIM_MAX_AREA   = 5625.0

# Wiring (um)
VIA             = 0.29          # Via1 to Via4: one 0.19 cut with 0.05 of metal around
PAD             = 0.62          # Metal2 to Metal5 landing pads and the TopVia1 box
TOP             = 1.64          # TopMetal1 width and space
TOP_COVER       = 0.82          # TopMetal1 half width over a TopVia1
STUB            = 0.5           # Metal4 stubs to the buses
BUS             = 1.0           # Metal5 buses
SPACE           = 0.6           # Metal5 wide-metal space, also used between devices
TAB             = 4.0           # TopMetal1 tab from a coupling plate to its bus


# -----------------------------------------------------------------------------
# Kit formulas (w and l in um, C in fF)
# -----------------------------------------------------------------------------

def rppd_resistance(width, length):
    return SHEET * length / (width + WIDTH_GAIN) + 2 * HEAD / width


def rppd_length(width, resistance):
    return (resistance - 2 * HEAD / width) * (width + WIDTH_GAIN) / SHEET


def cmim_capacitance(width, length):
    return AREA_CAP * width * length + FRINGE_CAP * 2 * (width + length)


def cmim_side(capacitance):
    """Side of the square cmim with this capacitance (fF)."""
    fringe = 4 * FRINGE_CAP
    return (-fringe + math.sqrt(fringe ** 2 + 4 * AREA_CAP * capacitance)) / (2 * AREA_CAP)


def positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if isinstance(value, bool) or not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return number


# -----------------------------------------------------------------------------
# Drawing in one corner, mirrored into the others
# -----------------------------------------------------------------------------

@dataclass
class Drawing:
    """Boxes, labels and instances of the top cell, written metals first and cuts last."""

    metals: list = field(default_factory=list)
    cuts: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def corner(self, sx, sy):
        return Corner(self, sx, sy)

    def write(self, script):
        for cell, instance, x, y, orientation in self.instances:
            script.place(cell, instance, x, y, orientation)
        for layer, box in self.metals + self.cuts:
            script.paint(layer, box)
        for text, layer, box in self.labels:
            script.label(text, layer, box)


@dataclass
class Corner:
    """Coordinates given for the P0 corner (x < 0, y > 0), mirrored about the cell's axes."""

    drawing: Drawing
    sx: int
    sy: int

    def box(self, box):
        left, bottom, right, top = box
        xs = sorted((self.sx * left, self.sx * right))
        ys = sorted((self.sy * bottom, self.sy * top))
        return (snap(xs[0]), snap(ys[0]), snap(xs[1]), snap(ys[1]))

    def paint(self, layer, box):
        target = self.drawing.cuts if layer.startswith("via") else self.drawing.metals
        target.append((layer, self.box(box)))

    def label(self, text, layer, box):
        self.drawing.labels.append((text, layer, self.box(box)))

    def place(self, device, instance, x, y):
        self.drawing.instances.append((device.cell, instance, snap(self.sx * x), snap(self.sy * y),
                                       ORIENTATION[(self.sx, self.sy)]))

    def stack(self, x, y, low, high):
        """Cuts from metal<low> to metal<high> at (x, y), with pads on the levels between."""
        for level in range(low, high):
            self.paint(f"via{level}", centred(x, y, PAD if level == 5 else VIA))
        for level in range(low + 1, high):
            self.paint(f"metal{level}", centred(x, y, PAD))


def cap_shapes(device):
    """Bottom plate (Metal5), dielectric (MIM) and top plate (TopMetal1) of a cmim cell, about its origin."""
    found = []
    for layer in ((36, 0), (126, 0)):
        boxes = kit.shapes(device.gds, device.cell, *layer)
        if len(boxes) != 1:
            raise kit.KitError(f"{device.cell} does not have the one MIM and one TopMetal1 plate of a cmim")
        found.append((boxes[0].left, boxes[0].bottom, boxes[0].right, boxes[0].top))
    return device.bbox, found[0], found[1]


def resistor_pins(device):
    """Centres of the two Metal1 heads of an rppd cell, lower first."""
    heads = sorted(kit.shapes(device.gds, device.cell, 8, 0), key=lambda box: box.center().y)
    if len(heads) != 2:
        raise kit.KitError(f"{device.cell} does not have the two Metal1 heads of an rppd")
    return [(head.center().x, head.center().y) for head in heads]


def moved(box, x, y):
    left, bottom, right, top = box
    return (snap(left + x), snap(bottom + y), snap(right + x), snap(top + y))


# -----------------------------------------------------------------------------
# Filter
# -----------------------------------------------------------------------------

@dataclass
class PpfArray:
    """Single-stage RC-CR polyphase filter with coupling capacitors and bias resistors.

    The four sections sit in a 2 x 2 array, P0 and P180 on one diagonal, each
    one drawn in the P0 corner and mirrored into its own.
    """

    resistance: float = 250.0
    pole: float = 10e9
    resistor_width: float = 2.0
    coupling_side: float = 20.0
    bias_width: float = 1.0
    bias_length: float = 4.0
    ring_gap: float = 1.0
    ring_width: float = 0.8
    ring_pitch: float = 0.5
    name: str = "ppf_array"

    def __post_init__(self):
        for name in ("resistance", "pole", "resistor_width", "coupling_side", "bias_width", "bias_length"):
            setattr(self, name, positive(name, getattr(self, name)))
        for name, value in (("resistor_width", self.resistor_width), ("bias_width", self.bias_width),
                            ("bias_length", self.bias_length)):
            if value < RPPD_MIN:
                raise ValueError(f"{name} {value:g} um is under the rppd minimum of {RPPD_MIN:g} um")
        if self.resistor_length < RPPD_MIN:
            raise ValueError(f"{self.resistance:g} ohm needs l = {self.resistor_length:g} um at w = "
                             f"{self.resistor_width:g} um, under the rppd minimum of {RPPD_MIN:g} um")
        for name, side in (("section capacitor", self.capacitor_side), ("coupling capacitor", self.coupling_side)):
            if side < CMIM_MIN or side * side < CMIM_MIN_AREA or side * side > CMIM_MAX_AREA:
                raise ValueError(f"{name} side {side:g} um is outside the cmim range ({CMIM_MIN:g} um and "
                                 f"{CMIM_MIN_AREA:g} um2 at least, {CMIM_MAX_AREA:g} um2 at most)")

    # -------------------------------------------------------------------------
    # Sizes
    # -------------------------------------------------------------------------

    @property
    def resistor_length(self):
        return snap(rppd_length(self.resistor_width, self.resistance))

    @property
    def capacitor_side(self):
        """Side of the square section capacitor that puts the pole where asked with the asked R."""
        return snap(cmim_side(1e15 / (2 * math.pi * self.pole * self.resistance)))

    @property
    def section_resistance(self):
        """Ohm, of the drawn section resistor."""
        return rppd_resistance(self.resistor_width, self.resistor_length)

    @property
    def section_capacitance(self):
        """Farad, of the drawn section capacitor."""
        return cmim_capacitance(self.capacitor_side, self.capacitor_side) * 1e-15

    @property
    def section_pole(self):
        """Hertz, 1 / (2 pi R C) of the drawn section."""
        return 1 / (2 * math.pi * self.section_resistance * self.section_capacitance)

    @property
    def coupling_capacitance(self):
        """Farad."""
        return cmim_capacitance(self.coupling_side, self.coupling_side) * 1e-15

    @property
    def bias_resistance(self):
        """Ohm."""
        return rppd_resistance(self.bias_width, self.bias_length)

    # -------------------------------------------------------------------------
    # Schematic
    # -------------------------------------------------------------------------

    def schematic(self):
        return templates.render("ppf_array.spice.j2", name=self.name, ports=" ".join(PORTS),
                                sections=[(output, node, lowpass) for output, _, _, node, lowpass in SECTIONS],
                                resistor=f"w={self.resistor_width:g}u l={self.resistor_length:g}u",
                                capacitor=f"w={self.capacitor_side:g}u l={self.capacitor_side:g}u",
                                bias=f"w={self.bias_width:g}u l={self.bias_length:g}u",
                                coupling=f"w={self.coupling_side:g}u l={self.coupling_side:g}u",
                                resistance=f"{self.section_resistance:.1f}",
                                capacitance=f"{self.section_capacitance * 1e15:.2f}",
                                pole=f"{self.section_pole / 1e9:.3f}")

    # -------------------------------------------------------------------------
    # Layout
    # -------------------------------------------------------------------------

    def devices(self, folder):
        return {"section_r": kit.rppd(self.resistor_width, self.resistor_length, folder),
                "section_c": kit.cmim(self.capacitor_side, self.capacitor_side, folder),
                "bias_r": kit.rppd(self.bias_width, self.bias_length, folder),
                "coupling_c": kit.cmim(self.coupling_side, self.coupling_side, folder)}

    def layout(self, devices, drawing):
        resistor, capacitor = devices["section_r"], devices["section_c"]
        plate, dielectric, top_plate = cap_shapes(capacitor)
        near, far = resistor_pins(resistor)
        cap_width = plate[2] - plate[0]
        inset = top_plate[0] - plate[0]

        # The TopMetal1 cross of BIAS runs between the four top plates
        half = snap(max(SPACE / 2, TOP / 2 + TOP - inset))

        # Section corner: capacitor at the centre, resistor outside it
        plate_box = (snap(-half - cap_width), half, -half, snap(half + cap_width))
        cap_x, cap_y = snap(plate_box[0] - plate[0]), snap(plate_box[1] - plate[1])
        top_box = moved(top_plate, cap_x, cap_y)
        output_y = snap((plate_box[1] + plate_box[3]) / 2)
        resistor_x = snap(plate_box[0] - SPACE - (resistor.bbox[2] - resistor.bbox[0]) / 2)
        origin_x = snap(resistor_x - near[0])
        origin_y = snap(output_y - near[1])
        far_y = snap(origin_y + far[1])
        stub_x = snap((plate_box[0] + plate_box[2]) / 2)

        # Buses over the array: BIAS nearer, then the input node
        bias_resistor = devices["bias_r"]
        bias_near, bias_far = resistor_pins(bias_resistor)
        bias_y = snap(max(plate_box[3], far_y + PAD / 2) + SPACE + BUS / 2)
        node_y = snap(bias_y + max(bias_far[1] - bias_near[1], TOP + 2 * TOP_COVER))
        bus_left = snap(resistor_x - SPACE)

        coupling = devices["coupling_c"]
        coupling_plate, _, coupling_top = cap_shapes(coupling)
        coupling_bottom = snap(node_y + BUS / 2 + SPACE)
        coupling_x = snap(-(coupling_plate[0] + coupling_plate[2]) / 2)
        coupling_y = snap(coupling_bottom - coupling_plate[1])
        coupling_box = moved(coupling_plate, coupling_x, coupling_y)
        coupling_top_box = moved(coupling_top, coupling_x, coupling_y)

        for output, sx, sy, node, lowpass in SECTIONS:
            corner = drawing.corner(sx, sy)
            corner.place(resistor, f"r{output[1:]}", origin_x, origin_y)
            corner.place(capacitor, f"c{output[1:]}", cap_x, cap_y)

            # Output: top plate to the near head of the resistor
            strap = (snap(resistor_x - TOP_COVER), snap(output_y - TOP / 2), snap(top_box[0] + TOP / 2),
                     snap(output_y + TOP / 2))
            corner.paint("metal6", strap)
            corner.stack(resistor_x, output_y, 1, 6)
            corner.label(output, "metal6", centred(snap((resistor_x + top_box[0]) / 2), output_y, 0.6))

            # Stubs from the far head and the bottom plate, each cut to its own bus
            corner.stack(resistor_x, far_y, 1, 4)
            corner.paint("metal4", (snap(resistor_x - STUB / 2), snap(far_y - STUB / 2),
                                    snap(resistor_x + STUB / 2), snap(node_y + STUB / 2)))
            plate_via_y = snap(plate_box[3] - (plate[3] - dielectric[3]) / 2)
            corner.paint("metal4", (snap(stub_x - STUB / 2), snap(plate_via_y - STUB / 2),
                                    snap(stub_x + STUB / 2), snap(node_y + STUB / 2)))
            corner.paint("via4", centred(stub_x, plate_via_y, VIA))
            resistor_bus, plate_bus = (node_y, bias_y) if lowpass else (bias_y, node_y)
            corner.paint("via4", centred(resistor_x, resistor_bus, VIA))
            corner.paint("via4", centred(stub_x, plate_bus, VIA))

        for sy, node, port in ((1, "A", "INP"), (-1, "B", "INN")):
            corner = drawing.corner(1, sy)
            for sx in (1, -1):
                for y in (bias_y, node_y):
                    drawing.corner(sx, sy).paint("metal5", (bus_left, snap(y - BUS / 2), 0, snap(y + BUS / 2)))

            # Bias resistor on the axis, from the BIAS bus to the node's bus
            bias_x = snap(-(bias_resistor.bbox[0] + bias_resistor.bbox[2]) / 2)
            bias_origin = snap(bias_y - bias_near[1])
            corner.place(bias_resistor, f"r{node.lower()}", bias_x, bias_origin)
            corner.stack(bias_x + bias_near[0], bias_y, 1, 6)
            top_head = snap(bias_origin + bias_far[1])
            corner.stack(bias_x + bias_far[0], top_head, 1, 4)
            corner.paint("metal4", (snap(bias_x + bias_far[0] - PAD / 2), snap(top_head - PAD / 2),
                                    snap(bias_x + bias_far[0] + PAD / 2), snap(node_y + PAD / 2)))
            corner.paint("via4", centred(bias_x + bias_far[0], node_y, VIA))

            # Coupling capacitor: top plate on the node, bottom plate on the input port
            corner.place(coupling, f"c{node.lower()}", coupling_x, coupling_y)
            corner.paint("metal6", (-TAB / 2, snap(node_y - TOP_COVER), TAB / 2, snap(coupling_top_box[1] + TOP)))
            for x in (-TAB / 4, TAB / 4):
                corner.paint("via5", centred(x, node_y, PAD))
            port_box = (-0.5, snap(coupling_box[3] - 0.5), 0.5, snap(coupling_box[3] - 0.1))
            corner.paint("metal5", port_box)
            corner.label(port, "metal5", port_box)

        # BIAS cross in TopMetal1, cut to both BIAS buses on the axis
        reach = snap(-resistor_x + TOP_COVER)
        top_corner = drawing.corner(1, 1)
        top_corner.paint("metal6", (-TOP / 2, snap(-bias_y - TOP_COVER), TOP / 2, snap(bias_y + TOP_COVER)))
        top_corner.paint("metal6", (-reach, -TOP / 2, reach, TOP / 2))
        bias_label = (bus_left, snap(bias_y - BUS / 2), snap(bus_left + BUS), snap(bias_y + BUS / 2))
        top_corner.label("BIAS", "metal5", bias_label)

        # Substrate ring
        left = min(snap(resistor_x - (resistor.bbox[2] - resistor.bbox[0]) / 2), bus_left, coupling_box[0], -reach)
        ring = GuardRing((snap(left - self.ring_gap), snap(-coupling_box[3] - self.ring_gap),
                          snap(-left + self.ring_gap), snap(coupling_box[3] + self.ring_gap)),
                         self.ring_width, self.ring_pitch)
        return ring

    def build(self, folder, gds, schematic):
        folder = Path(folder)
        devices = self.devices(folder / "kit")

        def draw(script):
            drawing = Drawing()
            ring = self.layout(devices, drawing)
            drawing.write(script)
            ring.draw(script)
            ring.label(script)
            return ring

        ring = magic.write_cell(self.name, draw, folder / "magic", gds, [device.gds for device in devices.values()])
        Path(schematic).write_text(self.schematic())
        return ring


def main():
    parser = argparse.ArgumentParser(description="Build the RC-CR polyphase filter array")
    parser.add_argument("--folder", default="build/work/ppf_array")
    parser.add_argument("--gds", default="build/gds/ppf_array.gds")
    parser.add_argument("--schematic", default="build/netlists/ppf_array.spice")
    parser.add_argument("--resistance", type=float, default=PpfArray.resistance, help="section R, ohm")
    parser.add_argument("--pole", type=float, default=PpfArray.pole, help="section pole, Hz")
    parser.add_argument("--resistor-width", type=float, default=PpfArray.resistor_width, help="um")
    parser.add_argument("--coupling-side", type=float, default=PpfArray.coupling_side, help="um")
    parser.add_argument("--bias-width", type=float, default=PpfArray.bias_width, help="um")
    parser.add_argument("--bias-length", type=float, default=PpfArray.bias_length, help="um")
    arguments = parser.parse_args()
    try:
        array = PpfArray(arguments.resistance, arguments.pole, arguments.resistor_width, arguments.coupling_side,
                         arguments.bias_width, arguments.bias_length)
    except ValueError as error:
        parser.error(str(error))
    for path in (arguments.gds, arguments.schematic):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    array.build(arguments.folder, arguments.gds, arguments.schematic)


if __name__ == "__main__":
    main()
