# -----------------------------------------------------------------------------
# guard_ring.py            p+ substrate guard ring tied to VSS
# -----------------------------------------------------------------------------

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

GRID = 0.005
CONTACT = 0.16
CONTACT_SPACE = 0.18
CONTACT_ENCLOSURE = 0.12
MAX_PITCH = 6.0


class RingError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def centred(x, y, width, height=None):
    """A box about (x, y), square where no height is given."""
    height = width if height is None else height
    return (snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2))


@dataclass(frozen=True)
class GuardRing:
    """A closed ring around an inner box (um): psd and metal1, psc at a pitch."""

    inner: tuple
    width: float = 0.8
    pitch: float = 0.5

    def __post_init__(self):
        left, bottom, right, top = self.inner
        if right <= left or top <= bottom:
            raise RingError(f"empty inner box {self.inner}")
        if self.width < CONTACT + 2 * CONTACT_ENCLOSURE:
            raise RingError(f"ring width {self.width} um is under {CONTACT + 2 * CONTACT_ENCLOSURE:g} um")
        if not CONTACT + CONTACT_SPACE <= self.pitch <= MAX_PITCH:
            raise RingError(f"contact pitch {self.pitch} um is outside {CONTACT + CONTACT_SPACE:g} to {MAX_PITCH:g} um")

    @property
    def outer(self):
        left, bottom, right, top = self.inner
        return (snap(left - self.width), snap(bottom - self.width), snap(right + self.width), snap(top + self.width))

    def sides(self):
        left, bottom, right, top = self.outer
        inner_left, inner_bottom, inner_right, inner_top = (snap(value) for value in self.inner)
        return [(left, bottom, right, inner_bottom), (left, inner_top, right, top),
                (left, inner_bottom, inner_left, inner_top), (inner_right, inner_bottom, right, inner_top)]

    def contacts(self):
        """Contact centres along the ring's centre line, corners included."""
        left, bottom, right, top = self.outer
        half = self.width / 2
        x0, y0, x1, y1 = left + half, bottom + half, right - half, top - half
        centres = set()
        for start, end, fixed, horizontal in ((x0, x1, y0, True), (x0, x1, y1, True), (y0, y1, x0, False), (y0, y1, x1, False)):
            count = max(1, math.ceil((end - start) / self.pitch))
            for index in range(count + 1):
                along = snap(start + (end - start) * index / count)
                centres.add((along, fixed) if horizontal else (fixed, along))
        return sorted(centres)

    def draw(self, script):
        for side in self.sides():
            script.paint("psd", side)
            script.paint("metal1", side)
        half = CONTACT / 2
        for x, y in self.contacts():
            script.paint("psc", (snap(x - half), snap(y - half), snap(x + half), snap(y + half)))

    def label(self, script, text="VSS"):
        left, bottom, right, _ = self.outer
        script.label(text, "metal1", (left, bottom, snap(left + self.width), snap(bottom + self.width)))


# -----------------------------------------------------------------------------
# Default cell, drawn alone
# -----------------------------------------------------------------------------

def default():
    return GuardRing(inner=(0.0, 0.0, 10.0, 10.0))


def build(folder, gds, schematic):
    from .. import magic, templates

    ring = default()

    def draw(script):
        ring.draw(script)
        ring.label(script)

    magic.write_cell("guard_ring", draw, folder, gds)
    Path(schematic).write_text(templates.render("guard_ring.spice.j2", name="guard_ring"))
    return ring


def main():
    parser = argparse.ArgumentParser(description="Build the default guard ring alone")
    parser.add_argument("--folder", default="build/work/guard_ring")
    parser.add_argument("--gds", default="build/gds/guard_ring.gds")
    parser.add_argument("--schematic", default="build/netlists/guard_ring.spice")
    arguments = parser.parse_args()
    for path in (arguments.gds, arguments.schematic):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    build(arguments.folder, arguments.gds, arguments.schematic)


if __name__ == "__main__":
    main()
