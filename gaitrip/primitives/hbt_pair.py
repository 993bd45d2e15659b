# -----------------------------------------------------------------------------
# hbt_pair.py              Common-centroid npn13G2 pair with dummies
# -----------------------------------------------------------------------------

import argparse
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, magic, templates
from .guard_ring import GuardRing, centred, snap

PORTS = ("C1", "C2", "B1", "B2", "E", "VSS")

# Wiring rules of the kit (um)
VIA = 0.2
VIA_SPACE = 0.22
STRAP = 0.8
BUS = 0.8
BUS_SPACE = 0.6
VIA_STACK = 0.62


@dataclass
class HbtPair:
    """Two npn13G2 halves in a row, A B B A for two units, shorted dummies at the ends."""

    emitters: int = 1
    units: int = 2
    dummies: int = 1
    spacing: float = 0.5
    ring_gap: float = 0.6
    ring_width: float = 0.8
    ring_pitch: float = 0.5
    name: str = "hbt_pair"
    order: list = field(init=False)

    def __post_init__(self):
        if not 1 <= self.emitters <= 10:
            raise ValueError("emitters per device must be 1 to 10 (the PCell's Nx)")
        if self.units < 1 or self.dummies < 0:
            raise ValueError("at least one unit per device, and no negative count of dummies")
        if self.spacing < 0.3 or self.ring_gap < 0.3:
            raise ValueError("devices need at least 0.3 um to each other and to the ring")
        pattern = "".join("AB" if index % 2 == 0 else "BA" for index in range(self.units))
        self.order = ["D"] * self.dummies + list(pattern) + ["D"] * self.dummies

    # -------------------------------------------------------------------------
    # Schematic
    # -------------------------------------------------------------------------

    def schematic(self):
        return templates.render("hbt_pair.spice.j2", name=self.name, units=self.units, emitters=self.emitters)

    # -------------------------------------------------------------------------
    # Layout
    # -------------------------------------------------------------------------

    def layout(self, device, script):
        strips = pin_boxes(device)
        collector, base, emitter = strips["C"], strips["B"], strips["E"]
        left, bottom, right, top = device.bbox
        pitch = snap(device.width + self.spacing)
        centres = [snap(index * pitch) for index in range(len(self.order))]

        ring = GuardRing((snap(left - self.ring_gap), snap(bottom - self.ring_gap),
                          snap(centres[-1] + right + self.ring_gap), snap(top + self.ring_gap)),
                         self.ring_width, self.ring_pitch)
        ring_left, ring_bottom, ring_right, ring_top = ring.outer

        # Buses above and below the ring
        upper = [snap(ring_top + BUS_SPACE + index * (BUS + BUS_SPACE)) for index in range(2)]
        lower = [snap(ring_bottom - BUS_SPACE - BUS - index * (BUS + BUS_SPACE)) for index in range(2)]
        span = (snap(ring_left), snap(ring_right))
        buses = {"C2": (span[0], upper[0], span[1], upper[0] + BUS), "C1": (span[0], upper[1], span[1], upper[1] + BUS),
                 "B2": (span[0], lower[0], span[1], lower[0] + BUS), "B1": (span[0], lower[1], span[1], lower[1] + BUS)}
        strap_top, strap_bottom = upper[1] + BUS, lower[1]
        emitter_bus = (span[0], snap(-BUS / 2), span[1], snap(BUS / 2))

        for index, (kind, x) in enumerate(zip(self.order, centres)):
            script.place(device.cell, f"q{index}", x, 0)
            if kind == "D":
                self.short_dummy(script, x, collector, base, emitter, ring)
                continue
            side = "1" if kind == "A" else "2"
            self.strap(script, x, collector, strap_top, buses["C" + side], up=True)
            self.strap(script, x, base, strap_bottom, buses["B" + side], up=False)
            script.paint("via2", centred(x, 0, VIA_STACK, VIA_STACK))

        for net, bus in buses.items():
            script.paint("metal3", bus)
            script.label(net, "metal3", label_box(bus))
        script.paint("metal3", emitter_bus)
        script.label("E", "metal3", label_box(emitter_bus))
        ring.draw(script)
        ring.label(script)
        return ring

    def strap(self, script, x, strip, end, bus, up):
        """Via1 row on the device strip, a metal2 strap to the far bus, via2 on its own bus."""
        strip_left, strip_bottom, strip_right, strip_top = strip

        # Metal2 kept to the via row, since the emitter's wide Metal2 needs 0.24 um (M2.e)
        centre_y = (strip_bottom + strip_top) / 2
        pad_bottom, pad_top = snap(centre_y - VIA / 2), snap(centre_y + VIA / 2)
        script.paint("metal2", (x + strip_left, pad_bottom, x + strip_right, pad_top))
        for offset in via_row(strip_left, strip_right):
            script.paint("via1", centred(x + offset, centre_y, VIA, VIA))
        if up:
            script.paint("metal2", (snap(x - STRAP / 2), pad_bottom, snap(x + STRAP / 2), end))
        else:
            script.paint("metal2", (snap(x - STRAP / 2), end, snap(x + STRAP / 2), pad_top))
        script.paint("via2", centred(x, (bus[1] + bus[3]) / 2, VIA_STACK, VIA_STACK))

    def short_dummy(self, script, x, collector, base, emitter, ring):
        """Collector, base and emitter joined in metal1 and tied down to the ring."""
        bar = (snap(x - 0.3), base[1], snap(x + 0.3), collector[3])
        script.paint("metal1", bar)
        script.paint("metal1", (bar[0], ring.outer[1], bar[2], base[3]))

    def build(self, folder, gds, schematic):
        folder = Path(folder)
        device = kit.npn13g2(self.emitters, folder / "kit")
        ring = magic.write_cell(self.name, lambda script: self.layout(device, script), folder / "magic", gds, [device.gds])
        Path(schematic).write_text(self.schematic())
        return ring


# -----------------------------------------------------------------------------
# Geometry helpers
# -----------------------------------------------------------------------------

def pin_boxes(device):
    """Collector and base strips (Metal1 pins) and the emitter's Metal2, in um."""
    metal1 = sorted(kit.shapes(device.gds, device.cell, 8, 2), key=lambda box: box.center().y)
    metal2 = kit.shapes(device.gds, device.cell, 10, 0)
    if len(metal1) != 2 or len(metal2) != 1:
        raise kit.KitError(f"{device.cell} does not have the npn13G2 pins expected (two Metal1 strips, one Metal2 emitter)")
    as_tuple = lambda box: (box.left, box.bottom, box.right, box.top)
    return {"B": as_tuple(metal1[0]), "C": as_tuple(metal1[1]), "E": as_tuple(metal2[0])}


def via_row(left, right):
    """Via centres along a strip, spread evenly with the kit's spacing."""
    usable = right - left - 2 * 0.05
    count = max(1, int((usable + VIA_SPACE) // (VIA + VIA_SPACE)))
    step = (usable - VIA) / (count - 1) if count > 1 else 0
    first = left + 0.05 + VIA / 2 if count > 1 else (left + right) / 2
    return [snap(first + index * step) for index in range(count)]


def label_box(box):
    left, bottom, right, top = box
    return (left, bottom, snap(left + (top - bottom)), top)


def main():
    parser = argparse.ArgumentParser(description="Build the common-centroid npn13G2 pair")
    parser.add_argument("--folder", default="build/work/hbt_pair")
    parser.add_argument("--gds", default="build/gds/hbt_pair.gds")
    parser.add_argument("--schematic", default="build/netlists/hbt_pair.spice")
    parser.add_argument("--emitters", type=int, default=1)
    parser.add_argument("--units", type=int, default=2)
    parser.add_argument("--dummies", type=int, default=1)
    arguments = parser.parse_args()
    for path in (arguments.gds, arguments.schematic):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    HbtPair(arguments.emitters, arguments.units, arguments.dummies).build(arguments.folder, arguments.gds, arguments.schematic)


if __name__ == "__main__":
    main()
