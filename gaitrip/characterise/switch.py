# -----------------------------------------------------------------------------
# switch.py                Band bank switch and unit on the kit's models
# -----------------------------------------------------------------------------

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from .. import kitsim
from ..primitives.band_bank import BandBank

FREQUENCY = 30e9
DRIVE     = 1e-3                # V on the drain for the on resistance

NAMES = ("ron", "on_g", "on_b", "off_g", "off_b", "capacitor_b",
         "unit_on_g", "unit_on_b", "unit_off_g", "unit_off_b")


# -----------------------------------------------------------------------------
# Admittance forms
# -----------------------------------------------------------------------------

def series(admittance, frequency):
    """Series resistance (ohm) and capacitance (F) of an admittance."""
    impedance = 1 / admittance
    if impedance.imag >= 0:
        raise ValueError(f"admittance {admittance} is not capacitive")
    return impedance.real, -1 / (2 * math.pi * frequency * impedance.imag)


def parallel(admittance, frequency):
    """Parallel resistance (ohm) and capacitance (F) of an admittance."""
    if admittance.real <= 0:
        raise ValueError(f"admittance {admittance} has no loss to give a parallel resistance")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def quality(admittance):
    if admittance.real <= 0:
        raise ValueError(f"admittance {admittance} has no loss to give a quality factor")
    return admittance.imag / admittance.real


# -----------------------------------------------------------------------------
# Figures of one switch and one unit
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class SwitchFigures:
    condition: str
    width: float
    fingers: int
    capacitance: float          # fF asked of the unit capacitor
    frequency: float
    ron: float                  # ohm, DC
    on_admittance: complex      # S, switch alone, gate at vdd
    off_admittance: complex     # S, switch alone, gate and source at 0 V
    capacitor: float            # F, unit capacitor alone
    unit_on: complex            # S, capacitor and switch in series
    unit_off: complex

    @classmethod
    def from_figures(cls, figures, condition, width, fingers, capacitance, frequency):
        missing = [name for name in NAMES if name not in figures]
        if missing:
            raise kitsim.KitError(f"switch run at {condition} lacks {', '.join(missing)}")
        values = {name: float(figures[name]) for name in NAMES}
        bad = [name for name, value in values.items() if not math.isfinite(value)]
        if bad:
            raise kitsim.KitError(f"switch run at {condition}: {', '.join(bad)} not finite")
        found = cls(condition, width, fingers, capacitance, frequency, values["ron"],
                    complex(values["on_g"], values["on_b"]), complex(values["off_g"], values["off_b"]),
                    values["capacitor_b"] / (2 * math.pi * frequency),
                    complex(values["unit_on_g"], values["unit_on_b"]),
                    complex(values["unit_off_g"], values["unit_off_b"]))

        # A swapped sign or a dead device shows here rather than as a strange bank
        checks = (("on resistance", found.ron), ("off capacitance", found.coff), ("capacitor", found.capacitor),
                  ("on unit susceptance", found.unit_on.imag), ("off unit susceptance", found.unit_off.imag),
                  ("on unit conductance", found.unit_on.real), ("off unit conductance", found.unit_off.real))
        wrong = [f"{name} {value:.4g}" for name, value in checks if value <= 0]
        if wrong:
            raise kitsim.KitError(f"switch run at {condition} gives a non-positive {', '.join(wrong)}")
        return found

    @property
    def coff(self):
        """F, Im(Y)/omega of the off switch from the drain."""
        return self.off_admittance.imag / (2 * math.pi * self.frequency)

    @property
    def ron_coff(self):
        """s."""
        return self.ron * self.coff

    @property
    def on_impedance(self):
        return 1 / self.on_admittance

    @property
    def unit_on_resistance(self):
        return series(self.unit_on, self.frequency)[0]

    @property
    def unit_on_capacitance(self):
        return series(self.unit_on, self.frequency)[1]

    @property
    def unit_on_q(self):
        return quality(self.unit_on)

    @property
    def unit_off_capacitance(self):
        return series(self.unit_off, self.frequency)[1]

    @property
    def unit_off_q(self):
        return quality(self.unit_off)


# -----------------------------------------------------------------------------
# Kit run
# -----------------------------------------------------------------------------

DECK = """
VG gate 0 {{vdd}}

* on resistance from a small DC drive
VR ron 0 dc {drive}
XMR ron gate 0 0 sg13_lv_nmos {switch}

* switch alone, on and off, from the drain
VON on 0 dc 0 ac 1
XMON on gate 0 0 sg13_lv_nmos {switch}
VOFF off 0 dc 0 ac 1
XMOFF off 0 0 0 sg13_lv_nmos {switch}

* unit capacitor alone
VC capacitor 0 dc 0 ac 1
XC capacitor 0 cap_cmim {capacitor}

* units, top plate at vdd as on the tank node
VUON unit_on 0 dc {{vdd}} ac 1
XCUON unit_on plate_on cap_cmim {capacitor}
XMUON plate_on gate 0 0 sg13_lv_nmos {switch}
VUOFF unit_off 0 dc {{vdd}} ac 1
XCUOFF unit_off plate_off cap_cmim {capacitor}
XMUOFF plate_off 0 0 0 sg13_lv_nmos {switch}

.control
op
let ron = {drive} / (-i(vr))
echo "ron = $&ron"
ac lin 1 {frequency} {frequency}
{prints}
.endc
"""


def deck(unit, frequency):
    prints = []
    for name, source in (("on", "von"), ("off", "voff"), ("capacitor", "vc"), ("unit_on", "vuon"),
                         ("unit_off", "vuoff")):
        for part, function in (("g", "real"), ("b", "imag")):
            prints += [f"let {name}_{part} = {function}(-i({source}))", f'echo "{name}_{part} = $&{name}_{part}"']
    return DECK.format(drive=DRIVE, switch=unit.switch, capacitor=unit.capacitor, frequency=f"{frequency:g}",
                       prints="\n".join(prints))


def characterise(width, fingers, capacitance, condition="tt", folder="build/work/switch", frequency=FREQUENCY):
    """Figures of one unit switch of this width (um) and fingers, and of its unit capacitor (fF)."""
    unit = BandBank(1, capacitance, width, fingers)
    name = kitsim.condition(condition).name
    figures = kitsim.simulate(folder, "switch", deck(unit, frequency), NAMES, name)
    return SwitchFigures.from_figures(figures, name, unit.width, unit.fingers, unit.capacitance, frequency)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise one band bank switch and unit on the kit's models")
    parser.add_argument("--folder", default="build/work/switch")
    parser.add_argument("--width", type=float, default=BandBank.width, help="um")
    parser.add_argument("--fingers", type=int, default=BandBank.fingers)
    parser.add_argument("--capacitance", type=float, default=BandBank.capacitance, help="unit capacitor, fF")
    parser.add_argument("--conditions", nargs="+", default=list(kitsim.CONDITIONS))
    arguments = parser.parse_args(argv)

    print(f"{'condition':14s} {'Ron':>7s} {'Coff':>6s} {'RonCoff':>8s} {'Cu':>6s} {'C on':>6s} {'Q on':>6s} "
          f"{'C off':>6s} {'Q off':>6s}")
    print(f"{'':14s} {'ohm':>7s} {'fF':>6s} {'fs':>8s} {'fF':>6s} {'fF':>6s} {'':>6s} {'fF':>6s} {'':>6s}")
    for condition in arguments.conditions:
        switch = characterise(arguments.width, arguments.fingers, arguments.capacitance, condition,
                              Path(arguments.folder) / condition)
        print(f"{condition:14s} {switch.ron:7.2f} {switch.coff * 1e15:6.3f} {switch.ron_coff * 1e15:8.1f} "
              f"{switch.capacitor * 1e15:6.3f} {switch.unit_on_capacitance * 1e15:6.3f} {switch.unit_on_q:6.2f} "
              f"{switch.unit_off_capacitance * 1e15:6.3f} {switch.unit_off_q:6.1f}")


if __name__ == "__main__":
    main()
