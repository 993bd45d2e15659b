# -----------------------------------------------------------------------------
# mixer_port.py            Mixer LO-port load of one tripler output
# -----------------------------------------------------------------------------

import argparse
from dataclasses import dataclass
from pathlib import Path

from gaitrip import kitsim
from gaitrip.characterise.switch import FREQUENCY, parallel, series

# Switching quad of the planned Gilbert cell, seen from one tripler output
BASES     = 2                   # one in each quad pair
EMITTERS  = 1                   # npn13G2 Nx
CURRENT   = 0.25e-3             # A per device, half of a quad pair's tail
HEADROOM  = 0.2                 # V, collectors under vdd

NAMES = ("vbe", "port_g", "port_b")


@dataclass(frozen=True)
class PortFigures:
    condition: str
    frequency: float
    vbe: float
    admittance: complex         # S, every base in parallel

    @property
    def series_resistance(self):
        return series(self.admittance, self.frequency)[0]

    @property
    def series_capacitance(self):
        return series(self.admittance, self.frequency)[1]

    @property
    def parallel_resistance(self):
        return parallel(self.admittance, self.frequency)[0]

    @property
    def parallel_capacitance(self):
        return parallel(self.admittance, self.frequency)[1]


def deck(frequency, bases=BASES, emitters=EMITTERS, current=CURRENT, headroom=HEADROOM):
    # Each emitter takes its share of the tail from an ideal source and is
    # held at AC ground by 1 F, standing in for the other half of its pair.
    lines = [f"VCOL collector 0 {{vdd - {headroom:g}}}", "VB base 0 dc {vdd} ac 1"]
    for index in range(bases):
        lines += [f"XQ{index} collector base e{index} 0 npn13G2 Nx={emitters}",
                  f"I{index} e{index} 0 {current:g}", f"CE{index} e{index} 0 1"]
    lines += [".control", "op", "let vbe = v(base) - v(e0)", 'echo "vbe = $&vbe"',
              f"ac lin 1 {frequency:g} {frequency:g}",
              "let port_g = real(-i(vb))", "let port_b = imag(-i(vb))",
              'echo "port_g = $&port_g"', 'echo "port_b = $&port_b"', ".endc"]
    return "\n".join(lines) + "\n"


def port(condition="tt", folder="build/work/mixer_port", frequency=FREQUENCY):
    """Admittance of the quad bases on one tripler output at one condition."""
    name = kitsim.condition(condition).name
    figures = kitsim.simulate(folder, "mixer_port", deck(frequency), NAMES, name)
    found = PortFigures(name, frequency, figures["vbe"], complex(figures["port_g"], figures["port_b"]))
    if not 0.5 < found.vbe < 1.1:
        raise kitsim.KitError(f"mixer port at {name}: VBE {found.vbe:.3f} V is not that of a biased npn13G2")
    if found.admittance.real <= 0 or found.admittance.imag <= 0:
        raise kitsim.KitError(f"mixer port at {name}: admittance {found.admittance} is not a lossy capacitance")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LO-port load of the planned mixer on one tripler output")
    parser.add_argument("--folder", default="build/work/mixer_port")
    parser.add_argument("--conditions", nargs="+", default=list(kitsim.CONDITIONS))
    arguments = parser.parse_args(argv)

    print(f"{BASES} npn13G2 Nx={EMITTERS} bases at {CURRENT * 1e3:g} mA each, at {FREQUENCY / 1e9:g} GHz\n")
    print(f"{'condition':14s} {'VBE':>6s} {'G':>7s} {'B':>7s} {'Rs':>6s} {'Cs':>6s} {'Rp':>7s} {'Cp':>6s}")
    print(f"{'':14s} {'V':>6s} {'mS':>7s} {'mS':>7s} {'ohm':>6s} {'fF':>6s} {'ohm':>7s} {'fF':>6s}")
    for condition in arguments.conditions:
        found = port(condition, Path(arguments.folder) / condition)
        print(f"{condition:14s} {found.vbe:6.3f} {found.admittance.real * 1e3:7.3f} {found.admittance.imag * 1e3:7.3f} "
              f"{found.series_resistance:6.1f} {found.series_capacitance * 1e15:6.2f} "
              f"{found.parallel_resistance:7.0f} {found.parallel_capacitance * 1e15:6.2f}")


if __name__ == "__main__":
    main()
