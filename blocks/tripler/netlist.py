# -----------------------------------------------------------------------------
# netlist.py               Tripler schematic from its design values
# -----------------------------------------------------------------------------

import argparse
from dataclasses import dataclass
from pathlib import Path

from . import render
from .design import DESIGN

PORTS = ("VDD", "VSS", "INP", "INN", "IBIAS")
OUTPUTS = ("LOIP", "LOIN", "LOQP", "LOQN")


@dataclass(frozen=True)
class Stage:
    index: int
    label: str
    p: str
    n: str
    drive_p: str
    drive_n: str
    inject_p: str
    inject_n: str


# The ring has one crossing, in the drive of stage 1. Q leads I by 90 degrees,
# so stage 1 lags and takes the filter phase that leads (P0 against P270),
# because tripling turns a lead of 90 degrees into a lag.
STAGES = (Stage(1, "I", "LOIP", "LOIN", "LOQN", "LOQP", "P0", "P180"),
          Stage(2, "Q", "LOQP", "LOQN", "LOIP", "LOIN", "P270", "P90"))


def ports(design=DESIGN):
    bits = tuple(f"B{bit}" for bit in reversed(range(design.bank.bits)))
    return PORTS + bits + OUTPUTS


def children(design=DESIGN):
    """Subcircuits of every primitive that the tripler instantiates, by role."""
    return {"ppf": design.ppf, "mirror": design.mirror, "spiral": design.spiral_cell,
            "bank": design.bank, "trap": design.trap, "notch": design.notch, "cross": design.cross, "coupling": design.coupling, "limiter": design.limiter}


def netlist(design=DESIGN, name="tripler"):
    parts = children(design)
    body = render("tripler.spice.j2", name=name, ports=ports(design), stages=STAGES,
                  mirror_ports=list(design.mirror.ports[1:-1]),
                  bank_ports=[f"B{bit}" for bit in range(design.bank.bits)],
                  dequeue=design.dequeue_rppd, base_resistor=design.base_rppd,
                  **{role: cell.name for role, cell in parts.items()})
    texts = [cell.schematic(merged=True) if role == "mirror" else cell.schematic() for role, cell in parts.items()]
    return body + "\n" + "\n".join(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the tripler's schematic netlist")
    parser.add_argument("--schematic", default="build/netlists/tripler.spice")
    arguments = parser.parse_args(argv)
    path = Path(arguments.schematic)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist())


if __name__ == "__main__":
    main()
