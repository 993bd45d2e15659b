# -----------------------------------------------------------------------------
# extraction.py            RC extraction of cells that hold spirals
# -----------------------------------------------------------------------------
"""Magic extracts no inductor. The metal of every coil is cut out of a flat
copy of the layout, a label is put on the wire that meets each of its ports
just outside the IND marker, Magic extracts the rest with resistance and
capacitance, and each coil goes back in as an inductor2 instance on the
labelled nets. The coil's own capacitance is in its model, so none of its
metal reaches the wiring figure.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import magic
from .primitives.spiral import IND, IND_PIN, IND_TEXT, TEXT, TOPMETAL1, TOPMETAL2, TOPMETAL2_PIN, TOPVIA2

COIL_LAYERS     = [TOPMETAL2, TOPMETAL2_PIN, TOPMETAL1, (126, 2), TOPVIA2]
LABEL           = (134, 25)
OUTSIDE         = 0.5           # um, from the marker's edge to the port's label

DEVICE_TEXT = re.compile(r"^inductor2\s+w=(?P<w>[\d.]+)u\s+s=(?P<s>[\d.]+)u\s+d=(?P<d>[\d.]+)u\s+nr_r=(?P<turns>\d+)$")


class ExtractionError(RuntimeError):
    pass


@dataclass
class Coil:
    number: int
    sizes: dict
    marker: db.Polygon
    ports: dict                 # {"LA": DPoint just outside the marker, "LB": ...}
    pins: dict                  # {"LA": Point of the pin text, "LB": ...}

    def net(self, port):
        return f"coil{self.number}_{port}"

    def instance(self, first, second, substrate):
        sizes = self.sizes
        return (f"XL{self.number} {first} {second} {substrate} inductor2 "
                f"w={sizes['w']}u s={sizes['s']}u d={sizes['d']}u nr_r={sizes['turns']}")


# -----------------------------------------------------------------------------
# Finding and cutting out the coils
# -----------------------------------------------------------------------------

def texts(cell, layer):
    layout = cell.layout()
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(layout.layer(*layer)).each(db.Shapes.STexts)]


def outside(marker, point, dbu):
    """The point moved out across the marker's nearest edge."""
    nearest = min(marker.each_edge(0), key=lambda edge: edge.distance_abs(point))
    normal = db.DVector(nearest.dy(), -nearest.dx())
    normal = normal * (1 / normal.length())
    step = nearest.distance_abs(point) * dbu + OUTSIDE
    moved = point.to_dtype(dbu) + normal * step
    if marker.inside(moved.to_itype(dbu)):
        moved = point.to_dtype(dbu) - normal * step
    return moved


def find_coils(cell):
    layout = cell.layout()
    markers = db.Region(cell.shapes(layout.layer(*IND))).merged()
    pins = db.Region(cell.shapes(layout.layer(*IND_PIN)))
    names = texts(cell, IND_TEXT)
    coils = []
    for text, position in texts(cell, TEXT):
        if not text.startswith("inductor2"):
            continue
        found = DEVICE_TEXT.match(text)
        if not found:
            raise ExtractionError(f"cannot read the sizes in the device text '{text}'")
        holding = [polygon for polygon in markers.each() if polygon.inside(position)]
        if len(holding) != 1:
            raise ExtractionError(f"the device text at {position.to_dtype(layout.dbu)} lies in {len(holding)} IND markers")
        marker = holding[0]
        ports, at = {}, {}
        for name, point in names:
            if name in ("LA", "LB") and marker.inside(point) and pins.interacting(db.Region(db.Box(point, point).enlarged(1))):
                if name in ports:
                    raise ExtractionError(f"coil {len(coils) + 1} has two {name} pins")
                ports[name], at[name] = outside(marker, point, layout.dbu), point
        if set(ports) != {"LA", "LB"}:
            raise ExtractionError(f"coil {len(coils) + 1} has pins {sorted(ports)}, not LA and LB")
        coils.append(Coil(len(coils) + 1, found.groupdict(), marker, ports, at))
    return coils


def cut_out(layout, cell, coils):
    markers = db.Region([coil.marker for coil in coils])
    for layer in COIL_LAYERS:
        index = layout.layer(*layer)
        kept = db.Region(cell.shapes(index)) - markers
        cell.shapes(index).clear(db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths)
        cell.shapes(index).insert(kept)

    # A label left on cut metal sends Magic's resistance extraction looking for a wire
    for index in layout.layer_indexes():
        kept = [shape.text for shape in cell.shapes(index).each(db.Shapes.STexts)
                if not any(coil.marker.inside(shape.text_pos) for coil in coils)]
        cell.shapes(index).clear(db.Shapes.STexts)
        for text in kept:
            cell.shapes(index).insert(text)
    metal = db.Region(cell.shapes(layout.layer(*TOPMETAL2)))
    for coil in coils:
        for port, point in coil.ports.items():
            spot = db.Region(db.DBox(point, point).enlarged(0.01, 0.01).to_itype(layout.dbu))
            if not metal.interacting(spot):
                raise ExtractionError(f"no TopMetal2 meets port {port} of coil {coil.number} outside its marker")
            cell.shapes(layout.layer(*LABEL)).insert(db.DText(coil.net(port), db.DTrans(point)))


# -----------------------------------------------------------------------------
# Magic and the netlist
# -----------------------------------------------------------------------------

def magic_netlist(gds, top, folder):
    """(Magic's netlist, its substrate node, the pairs of names that Magic joined)."""
    script = magic.Script()
    script.lines += [f"gds read {magic.tcl_word(gds)}", f"load {top}", "select top cell", "extract do local", "extract all",
                     "ext2sim labels on", "ext2sim", "extresist tolerance 10", "extresist all",
                     "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist on", f"ext2spice -o {top}_rc.spice", "quit -noprompt"]
    magic.run(script, folder, "extract")
    netlist, ext = folder / f"{top}_rc.spice", folder / f"{top}.ext"
    if not netlist.exists() or not ext.exists():
        raise ExtractionError(f"Magic wrote no netlist for {top}; see {folder / 'extract.log'}")
    text = ext.read_text()
    substrate = re.search(r'^substrate "([^"]+)"', text, re.M)
    if not substrate:
        raise ExtractionError(f"Magic named no substrate node in {ext}")
    # ext2spice writes a global node such as sub! without its mark
    return netlist.read_text(), substrate[1].rstrip("!"), re.findall(r'^equiv "([^"]+)" "([^"]+)"', text, re.M)


def names(pairs, ports):
    """{name: the name it takes}: a joined group takes its port's name, and two ports in one group are shorted."""
    groups = {}
    for first, second in pairs:
        joined = groups.get(first, {first}) | groups.get(second, {second})
        for name in joined:
            groups[name] = joined
    final = {}
    for group in {frozenset(group) for group in groups.values()}:
        held = sorted(port for port in ports if port in group)
        if len(held) > 1:
            raise ExtractionError(f"the ports {' and '.join(held)} are one net in the layout")
        for name in group:
            final[name] = held[0] if held else min(group)
    return final


def renamed(word, final):
    base, dot, rest = word.partition(".")
    return final.get(word) or (final[base] + dot + rest if base in final else word)


def assemble(text, top, ports, coils, substrate, pairs=()):
    """One .subckt with the schematic's ports: Magic's elements and a line for each coil."""
    lines = text.replace("\n+", " ").splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {top.lower()} ")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(header) != 1 or not ends:
        raise ExtractionError(f"Magic's netlist holds no single .subckt {top}")
    final = names(pairs, ports)
    body = []
    for line in lines[header[0] + 1:ends[0]]:
        if line.strip() and not line.startswith("*"):
            name, *words = line.split()
            body.append(" ".join([name, *(renamed(word, final) for word in words)]))
    nets = {net for line in body for net in line.split()[1:3]} | {renamed(word, final) for word in lines[header[0]].split()[2:]}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ExtractionError(f"Magic's netlist of {top} has no net {', '.join(missing)}")
    instances = []
    for coil in coils:
        ends_at = {port: renamed(coil.net(port), final) for port in ("LA", "LB")}
        lost = [name for name in ends_at.values() if name not in nets]
        if lost:
            raise ExtractionError(f"Magic's netlist of {top} lost the label {', '.join(lost)}")
        instances.append(coil.instance(ends_at["LA"], ends_at["LB"], renamed(substrate, final)))
    return "\n".join([f"* {top}: Magic RC extraction with {len(coils)} coil(s) as inductor2",
                      "* written by gaitrip/extraction.py", "",
                      f".subckt {top} {' '.join(ports)}", *body, *instances, f".ends {top}", ""])


def flat_cell(gds, top):
    """(layout, top cell flattened in place)."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    if cell is None:
        raise ExtractionError(f"{gds} holds no cell {top}")
    cell.flatten(True)
    return layout, cell


def extract(gds, top, ports, out, folder):
    folder = Path(folder)
    layout, cell = flat_cell(gds, top)
    coils = find_coils(cell)
    cut_out(layout, cell, coils)
    folder.mkdir(parents=True, exist_ok=True)
    flat = folder / f"{top}_cut.gds"
    layout.write(str(flat))
    text, substrate, pairs = magic_netlist(flat.resolve(), top, folder / "magic")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(assemble(text, top, ports, coils, substrate, pairs))
    return coils


def main(argv=None):
    parser = argparse.ArgumentParser(description="RC extraction of a cell with its spirals as inductor2 instances")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", required=True, help="the schematic's ports, in order")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--folder", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        extract(arguments.gds, arguments.cell, arguments.ports.split(), arguments.out, arguments.folder)
    except (ExtractionError, magic.MagicError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
