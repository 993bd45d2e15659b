# -----------------------------------------------------------------------------
# mirror_array.py          NMOS bias mirror array, reference in the centre
# -----------------------------------------------------------------------------

import argparse
import math
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, magic, templates
from .guard_ring import GuardRing, snap

REFERENCE = "IBIAS"
GROUND    = "VSS"
DUMMY     = "DUMMY"
OUTPUTS   = (("CROSS1", 10), ("CROSS2", 10), ("COUPLING1", 5), ("COUPLING2", 5), ("LIMITER1", 16), ("LIMITER2", 16))

# Wiring rules of the kit and the row plan (um)
VIA         = 0.2
STRAP       = 0.29
UNIT_SPACE  = 0.8
RAIL        = 1.2
RAIL_GAP    = 0.2
GATE_GAP    = 0.25
GATE_LINE   = 0.4
ROW_SPACE   = 0.4
BUS_MARGIN  = 0.2
BUS_SPACE   = 0.6
BUS_MIN     = 0.5
SPINE       = 0.8
SPINE_SPACE = 0.6
RING_GAP    = 1.0
RING_SPACE  = 0.4

# Paint order: contacts and vias after the metals that they join
LAYERS = ("psd", "poly", "metal1", "metal2", "metal3", "psc", "pc", "via1", "via2")


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

def output_list(outputs):
    """(name, units) pairs from a dict or a sequence, checked."""
    pairs = list(outputs.items()) if isinstance(outputs, dict) else list(outputs)
    if not pairs:
        raise ValueError("the array needs at least one output")
    for pair in pairs:
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise ValueError(f"an output must be a name and a count of units (got {pair!r})")
        name, units = pair
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name) or name in (REFERENCE, GROUND, DUMMY):
            raise ValueError(f"{name!r} cannot name an output")
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise ValueError(f"output {name} needs a whole number of units, at least one (got {units!r})")
    names = [name for name, _ in pairs]
    if len(set(names)) != len(names):
        raise ValueError(f"output names repeat: {names}")
    return tuple((name, units) for name, units in pairs)


def arrangement(outputs, rows, dummies=1):
    """Rows of unit names, bottom row first, dummies at both ends of every row.

    The reference takes the central place. The other places are taken in point-symmetric
    pairs about it, nearest first, and shared out so that every output holds pairs at every
    distance and no row holds more than its share of one output. Outputs of odd count go
    two by two onto the nearest pairs.
    """
    outputs = output_list(outputs)
    if not isinstance(rows, int) or rows < 1:
        raise ValueError(f"rows must be a positive whole number (got {rows!r})")
    if not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies per row end must be zero or more (got {dummies!r})")
    total = 1 + sum(units for _, units in outputs)
    if total % 2 == 0:
        raise ValueError(f"{total} units have no central place; the outputs must add to an even count")
    if total % rows:
        raise ValueError(f"{total} units do not fill {rows} equal rows")
    columns = total // rows
    middle = (rows // 2, columns // 2)

    # Mirror pairs, nearest to the centre first
    pairs = []
    for row in range(rows):
        for column in range(columns):
            partner = (2 * middle[0] - row, 2 * middle[1] - column)
            if (row, column) < partner:
                pairs.append(((row, column), partner))

    def distance(pair):
        row, column = pair[0]
        dx, dy = column - middle[1], row - middle[0]
        return (round(math.hypot(dx, dy), 6), round(math.atan2(dy, dx) % math.pi, 6))

    pairs.sort(key=distance)
    grid = {middle: REFERENCE}
    in_row = {name: [0] * rows for name, _ in outputs}

    # Odd outputs share the nearest pairs
    odd = [name for name, units in outputs if units % 2]
    for first, second in zip(odd[::2], odd[1::2]):
        near, far = pairs.pop(0)
        grid[near], grid[far] = first, second
        in_row[first][near[0]] += 1
        in_row[second][far[0]] += 1

    # Whole pairs, each to the output furthest behind its share
    units = dict(outputs)
    quota = {name: count // 2 for name, count in outputs}
    given = dict.fromkeys(quota, 0)
    for step, (near, far) in enumerate(pairs):
        landing = Counter((near[0], far[0]))

        def urgency(name):
            crowded = max(in_row[name][row] + count for row, count in landing.items()) - math.ceil(units[name] / rows)
            return (quota[name] * (step + 1) - given[name] * len(pairs)) - max(0, crowded) * len(pairs)

        name = max((each for each in quota if given[each] < quota[each]), key=urgency)
        given[name] += 1
        for row, count in landing.items():
            in_row[name][row] += count
        grid[near] = grid[far] = name

    ends = [DUMMY] * dummies
    return [ends + [grid[(row, column)] for column in range(columns)] + ends for row in range(rows)]


def centroids(order):
    """Offset of each name's centroid from the array centre, in unit pitches."""
    rows, columns = len(order), len(order[0])
    places = {}
    for row, names in enumerate(order):
        for column, name in enumerate(names):
            places.setdefault(name, []).append((column - (columns - 1) / 2, row - (rows - 1) / 2))
    return {name: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
            for name, spots in places.items()}


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

@dataclass
class MirrorArray:
    """sg13_lv_nmos units in rows, every gate on IBIAS, inside a substrate ring."""

    width: float = 40.0
    length: float = 2.0
    fingers: int = 4
    outputs: tuple = OUTPUTS
    rows: int = 7
    dummies: int = 1
    listed_dummies: bool = False
    ring_width: float = 0.8
    ring_pitch: float = 0.5
    name: str = "mirror_array"
    order: list = field(init=False)

    def __post_init__(self):
        self.outputs = output_list(self.outputs)
        if not 0.13 <= self.length <= 10:
            raise ValueError(f"length {self.length} um is outside 0.13 to 10 um")
        if not isinstance(self.fingers, int) or not 1 <= self.fingers <= 16:
            raise ValueError(f"fingers must be 1 to 16 (got {self.fingers!r})")
        finger = self.width / self.fingers
        if abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise ValueError(f"finger width {finger:g} um is off the 10 nm grid, and the PCell would draw it without contacts")
        if not self.finger_needed() <= finger <= 20:
            raise ValueError(f"finger width {finger:g} um is outside {self.finger_needed():g} to 20 um "
                             f"(the drain buses of {len(self.outputs)} outputs run over the fingers)")
        GuardRing((0.0, 0.0, 1.0, 1.0), self.ring_width, self.ring_pitch)
        self.order = arrangement(self.outputs, self.rows, self.dummies)

    def finger_needed(self):
        count = max(1, len(self.outputs))
        return snap(2 * BUS_MARGIN + count * BUS_MIN + (count - 1) * BUS_SPACE)

    @property
    def ports(self):
        return [REFERENCE] + [name for name, _ in self.outputs] + [GROUND]

    # -------------------------------------------------------------------------
    # Schematic
    # -------------------------------------------------------------------------

    def schematic(self, merged=False):
        """Every unit as its own instance, or (merged) one kit instance per output with the kit's multiplier.

        The merged form simulates several times faster, since every unit is a PSP device.
        """
        if merged:
            units = [(name, None, count) for name, count in self.outputs]
        else:
            units = [(name, index, 1) for name, count in self.outputs for index in range(count)]
        return templates.render("mirror_array.spice.j2", name=self.name, ports=self.ports, units=units,
                                reference=REFERENCE, ground=GROUND, width=f"{self.width:g}u", length=f"{self.length:g}u",
                                fingers=self.fingers, dummies=2 * self.dummies * self.rows if self.listed_dummies else 0)

    # -------------------------------------------------------------------------
    # Layout
    # -------------------------------------------------------------------------

    def layout(self, device, script):
        plan = Plan(self, device)
        sheet = Sheet()
        for row, names in enumerate(self.order):
            plan.draw_row(sheet, row, names)
        plan.draw_spines(sheet)
        sheet.emit(script)
        for row, names in enumerate(self.order):
            for column, _ in enumerate(names):
                script.place(device.cell, f"m{row}_{column}", plan.column_x(column), plan.row_y(row))
        plan.ring.draw(script)
        plan.ring.label(script, GROUND)
        for name, box in plan.labels:
            script.label(name, "metal2", box)
        return plan

    def build(self, folder, gds, schematic):
        folder = Path(folder)
        device = kit.nmos(self.width, self.length, self.fingers, folder / "kit")
        plan = magic.write_cell(self.name, lambda script: self.layout(device, script), folder / "magic", gds, [device.gds])
        Path(schematic).write_text(self.schematic())
        return plan


class Sheet:
    """Boxes gathered by layer, painted in LAYERS order."""

    def __init__(self):
        self.boxes = {layer: [] for layer in LAYERS}

    def add(self, layer, box):
        self.boxes[layer].append(tuple(snap(value) for value in box))

    def emit(self, script):
        for layer in LAYERS:
            for box in self.boxes[layer]:
                script.paint(layer, box)


class Plan:
    """Coordinates of the rows, buses, ring and spines for one device."""

    def __init__(self, array, device):
        self.array = array
        self.strips, self.gates, self.active = device_boxes(device)
        finger = self.active[3] - self.active[1]
        self.finger = finger
        self.unit_pitch = snap(self.active[2] - self.active[0] + UNIT_SPACE)
        self.row_pitch = snap(RAIL + RAIL_GAP + finger + GATE_GAP + GATE_LINE + ROW_SPACE)
        columns = len(array.order[0])
        rows = len(array.order)

        # Drain bus slots over the fingers, one per output
        count = len(array.outputs)
        self.bus = snap((finger - 2 * BUS_MARGIN - (count - 1) * BUS_SPACE) / count)
        self.slots = {name: snap(BUS_MARGIN + index * (self.bus + BUS_SPACE)) for index, (name, _) in enumerate(array.outputs)}
        self.sides = {name: "left" if index % 2 == 0 else "right" for index, (name, _) in enumerate(array.outputs)}

        inner = (snap(self.active[0] - RING_GAP), snap(-RAIL_GAP - RAIL - RING_SPACE),
                 snap(self.column_x(columns - 1) + self.active[2] + RING_GAP),
                 snap(self.row_y(rows - 1) + finger + GATE_GAP + GATE_LINE + RING_SPACE))
        self.ring = GuardRing(inner, array.ring_width, array.ring_pitch)

        # Spines outside the ring: IBIAS nearest, then the outputs of each side
        self.spines = {}
        for side, sign in (("left", -1), ("right", 1)):
            edge = self.ring.outer[0] if side == "left" else self.ring.outer[2]
            names = [REFERENCE] + [name for name, _ in array.outputs if self.sides[name] == side]
            for index, name in enumerate(names):
                near = edge + sign * (SPINE_SPACE + index * (SPINE + SPINE_SPACE))
                self.spines[(name, side)] = tuple(sorted((snap(near), snap(near + sign * SPINE))))
        self.reach = {}
        self.labels = []

    def column_x(self, column):
        return snap(column * self.unit_pitch)

    def row_y(self, row):
        return snap(row * self.row_pitch)

    # -------------------------------------------------------------------------
    # One row
    # -------------------------------------------------------------------------

    def draw_row(self, sheet, row, names):
        y = self.row_y(row)
        finger = self.finger
        left, _, right, _ = self.ring.inner

        # Source rail, joined to the ring at both ends
        rail = (left, y - RAIL_GAP - RAIL, right, y - RAIL_GAP)
        sheet.add("metal1", rail)
        sheet.add("metal2", rail)
        sheet.add("via1", (left + 0.3, rail[1] + 0.2, right - 0.3, rail[1] + 0.2 + VIA))

        # Substrate tie under the rail, since the kit wants one within 20 um of every
        # device (LU.b) and the ring is further than that from the middle rows. It
        # stops short of the dummies, whose gates join over the rail.
        dummies = self.array.dummies
        first = self.column_x(dummies) + self.active[0]
        last = self.column_x(len(names) - 1 - dummies) + self.active[2]
        sheet.add("psd", (first, y - 0.9, last, y - 0.5))
        sheet.add("psc", (first + 0.1, y - 0.78, last - 0.1, y - 0.62))

        # Gate line, hopping to metal2 at both ends to cross the ring
        gate = (snap(left + RING_SPACE), y + finger + GATE_GAP, snap(right - RING_SPACE), y + finger + GATE_GAP + GATE_LINE)
        sheet.add("metal1", gate)
        middle = (gate[1] + gate[3]) / 2
        for side, start, end in (("left", gate[0] + 0.05, gate[0] + 0.95), ("right", gate[2] - 0.95, gate[2] - 0.05)):
            sheet.add("via1", (start, middle - VIA / 2, end, middle + VIA / 2))
            spine = self.spines[(REFERENCE, side)]
            sheet.add("metal2", (min(spine[0], start - 0.05), gate[1], max(spine[1], end + 0.05), gate[3]))
            self.extend((REFERENCE, side), gate[1], gate[3])

        # Units
        buses = {}
        for column, name in enumerate(names):
            x = self.column_x(column)
            if name == DUMMY:
                self.draw_dummy(sheet, x, y)
                continue
            self.draw_unit(sheet, x, y, name)
            if name != REFERENCE:
                centres = [x + (strip[0] + strip[2]) / 2 for strip in self.strips[1::2]]
                low, high = buses.get(name, (math.inf, -math.inf))
                buses[name] = (min(low, *centres), max(high, *centres))

        # Drain buses, each out to its own spine
        for name, (low, high) in buses.items():
            bottom = y + self.slots[name]
            top = bottom + self.bus
            spine = self.spines[(name, self.sides[name])]
            if self.sides[name] == "left":
                bus = (spine[0], bottom, high + STRAP / 2, top)
            else:
                bus = (low - STRAP / 2, bottom, spine[1], top)
            sheet.add("metal3", bus)
            sheet.add("via2", (spine[0] + 0.05, bottom + 0.05, spine[1] - 0.05, top - 0.05))
            self.extend((name, self.sides[name]), bottom, top)

    def draw_unit(self, sheet, x, y, name):
        finger = self.finger
        for index, strip in enumerate(self.strips):
            centre = x + (strip[0] + strip[2]) / 2
            sheet.add("metal1", (centre - STRAP / 2, y, centre + STRAP / 2, y + finger))
            sheet.add("via1", (centre - VIA / 2, y + 0.1, centre + VIA / 2, y + finger - 0.1))
            if index % 2 == 0:
                sheet.add("metal1", (centre - STRAP / 2, y - RAIL_GAP, centre + STRAP / 2, y))
                sheet.add("metal2", (centre - STRAP / 2, y - RAIL_GAP - RAIL, centre + STRAP / 2, y + finger))
                continue
            sheet.add("metal2", (centre - STRAP / 2, y + 0.05, centre + STRAP / 2, y + finger))
            if name == REFERENCE:
                # Diode connection: the drain strips run up into the gate line
                sheet.add("metal1", (centre - STRAP / 2, y + finger, centre + STRAP / 2, y + finger + GATE_GAP))
                continue
            bottom = y + self.slots[name]
            sheet.add("via2", (centre - VIA / 2, bottom + 0.1, centre + VIA / 2, bottom + self.bus - 0.1))

        # Poly bar over the fingers, contacted under the gate line
        first, last = x + self.gates[0][0], x + self.gates[-1][2]
        sheet.add("poly", (first, y + finger + 0.1, last, y + finger + GATE_GAP + GATE_LINE))
        sheet.add("pc", (first + 0.07, y + finger + GATE_GAP + 0.05, last - 0.07, y + finger + GATE_GAP + GATE_LINE - 0.05))

    def draw_dummy(self, sheet, x, y):
        """Every strip down to the rail; the gates join below the fingers, clear of the gate line."""
        finger = self.finger
        for strip in self.strips:
            centre = x + (strip[0] + strip[2]) / 2
            sheet.add("metal1", (centre - STRAP / 2, y - RAIL_GAP, centre + STRAP / 2, y + finger))
        first, last = x + self.gates[0][0], x + self.gates[-1][2]
        sheet.add("poly", (first, y - 0.9, last, y - 0.1))
        sheet.add("pc", (first + 0.07, y - 0.8, last - 0.07, y - 0.5))

    def extend(self, key, bottom, top):
        low, high = self.reach.get(key, (math.inf, -math.inf))
        self.reach[key] = (min(low, bottom), max(high, top))

    # -------------------------------------------------------------------------
    # Spines joining the rows
    # -------------------------------------------------------------------------

    def draw_spines(self, sheet):
        for key, (bottom, top) in self.reach.items():
            left, right = self.spines[key]
            sheet.add("metal2", (left, bottom, right, top))
            name, side = key
            if name != REFERENCE or side == "left":
                self.labels.append((name, (left, bottom, right, snap(bottom + SPINE))))


def device_boxes(device):
    """Source and drain strips, gates and the active area of the PCell, in um."""
    as_tuple = lambda box: (box.left, box.bottom, box.right, box.top)
    strips = sorted((as_tuple(box) for box in kit.shapes(device.gds, device.cell, 8, 0)), key=lambda box: box[0])
    gates = sorted((as_tuple(box) for box in kit.shapes(device.gds, device.cell, 5, 0)), key=lambda box: box[0])
    active = kit.shapes(device.gds, device.cell, 1, 0)
    if len(active) != 1 or active[0].bottom != 0 or len(gates) < 1 or len(strips) != len(gates) + 1:
        raise kit.KitError(f"{device.cell} does not have the nmos layers expected (one Activ from y = 0, n gates, n + 1 strips)")
    return strips, gates, as_tuple(active[0])


def main():
    parser = argparse.ArgumentParser(description="Build the NMOS bias mirror array")
    parser.add_argument("--folder", default="build/work/mirror_array")
    parser.add_argument("--gds", default="build/gds/mirror_array.gds")
    parser.add_argument("--schematic", default="build/netlists/mirror_array.spice")
    parser.add_argument("--name", default="mirror_array")
    parser.add_argument("--width", type=float, default=40.0)
    parser.add_argument("--length", type=float, default=2.0)
    parser.add_argument("--fingers", type=int, default=4)
    parser.add_argument("--rows", type=int, default=7)
    parser.add_argument("--dummies", type=int, default=1)
    parser.add_argument("--listed-dummies", action="store_true")
    arguments = parser.parse_args()
    for path in (arguments.gds, arguments.schematic):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    array = MirrorArray(arguments.width, arguments.length, arguments.fingers, rows=arguments.rows,
                        dummies=arguments.dummies, listed_dummies=arguments.listed_dummies, name=arguments.name)
    array.build(arguments.folder, arguments.gds, arguments.schematic)


if __name__ == "__main__":
    main()
