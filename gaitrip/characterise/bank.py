# -----------------------------------------------------------------------------
# bank.py                  Band bank per code, tank figures and sizing
# -----------------------------------------------------------------------------

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from .. import kitsim
from ..primitives.band_bank import BandBank, unit_side
from ..primitives.ppf_array import FRINGE_CAP, rppd_resistance
from .switch import FREQUENCY, characterise, quality


def number(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if math.isnan(value) or value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return value


# -----------------------------------------------------------------------------
# Figures of one side of a bank
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class BankFigures:
    """Admittance that one side of the bank adds to its tank node at every code."""

    condition: str
    bits: int
    frequency: float
    admittance: tuple

    def __post_init__(self):
        if len(self.admittance) != 2 ** self.bits:
            raise ValueError(f"{len(self.admittance)} admittances given for {2 ** self.bits} codes")
        for code, value in enumerate(self.admittance):
            if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value.real <= 0 or value.imag <= 0:
                raise kitsim.KitError(f"bank at {self.condition}, code {code}: admittance {value} is not a lossy "
                                      f"capacitance")

    @property
    def top(self):
        return 2 ** self.bits - 1

    @property
    def middle(self):
        return self.top // 2

    def check(self, code):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= self.top:
            raise ValueError(f"band code {code!r} is outside 0 to {self.top}")
        return code

    def capacitance(self, code):
        """F added to the tank node."""
        return self.admittance[self.check(code)].imag / (2 * math.pi * self.frequency)

    def conductance(self, code):
        """S added to the tank node."""
        return self.admittance[self.check(code)].real

    def resistance(self, code):
        """Ohm, parallel equivalent."""
        return 1 / self.conductance(code)

    def q(self, code):
        return quality(self.admittance[self.check(code)])

    @property
    def floor(self):
        return self.capacitance(0)

    @property
    def step(self):
        """F per code, averaged over the range."""
        return (self.capacitance(self.top) - self.floor) / self.top

    # Tank of inductance L (H), node capacitance C without the bank (F), and parallel resistance Rp (ohm)

    def frequency_at(self, code, inductance, capacitance):
        inductance, capacitance = number("inductance", inductance), number("capacitance", capacitance)
        return 1 / (2 * math.pi * math.sqrt(inductance * (capacitance + self.capacitance(code))))

    def frequencies(self, inductance, capacitance):
        return [self.frequency_at(code, inductance, capacitance) for code in range(self.top + 1)]

    def steps(self, inductance, capacitance):
        """Fractional frequency step from every code to the next."""
        found = self.frequencies(inductance, capacitance)
        return [found[code] / found[code + 1] - 1 for code in range(self.top)]

    def span(self, inductance, capacitance):
        """Fractional reach of code 0 above and of the top code below the middle code."""
        found = self.frequencies(inductance, capacitance)
        return found[0] / found[self.middle] - 1, 1 - found[self.top] / found[self.middle]

    def middle_inductance(self, capacitance, frequency=FREQUENCY):
        """H that puts the middle code at this frequency."""
        capacitance = number("capacitance", capacitance)
        return 1 / ((2 * math.pi * number("frequency", frequency)) ** 2 * (capacitance + self.capacitance(self.middle)))

    def tank_q(self, inductance, capacitance, resistance=math.inf, code=None):
        """Q of the tank at a code (the top code if none), with the bank's conductance at the run frequency."""
        code = self.top if code is None else code
        inductance, capacitance = number("inductance", inductance), number("capacitance", capacitance)
        resistance = number("resistance", resistance)
        conductance = 1 / resistance + self.conductance(code)
        return math.sqrt((capacitance + self.capacitance(code)) / inductance) / conductance


# -----------------------------------------------------------------------------
# Bank from its units, and the series-RC formula
# -----------------------------------------------------------------------------

def series_bank(bits, capacitor, on_impedance, off_admittance, frequency=FREQUENCY, condition="formula"):
    """Bank of units of capacitor (F) in series with a switch given by its on impedance and off admittance."""
    omega = 2 * math.pi * frequency
    on = 1 / (1 / (1j * omega * capacitor) + on_impedance)
    off = 1 / (1 / (1j * omega * capacitor) + 1 / off_admittance)
    units = 2 ** bits - 1
    return BankFigures(condition, bits, frequency, tuple(code * on + (units - code) * off for code in range(units + 1)))


def formula(switch, bits):
    """Series RC of the unit capacitor with Ron when on and with Coff when off, plus the switch's off loss."""
    omega = 2 * math.pi * switch.frequency
    return series_bank(bits, switch.capacitor, switch.ron, complex(switch.off_admittance.real, omega * switch.coff),
                       switch.frequency, f"{switch.condition} formula")


# -----------------------------------------------------------------------------
# Kit run of the bank subcircuit
# -----------------------------------------------------------------------------

def deck(bank, frequency):
    lines = ["VH high 0 {vdd}"]
    prints = []
    for code in bank.codes:
        pins = " ".join("high" if code >> bit & 1 else "0" for bit in range(bank.bits))
        lines += [f"VP{code} p{code} 0 dc {{vdd}} ac 1", f"VN{code} n{code} 0 dc {{vdd}}",
                  f"XB{code} p{code} n{code} {pins} 0 {bank.name}"]
        prints += [f"let g{code} = real(-i(vp{code}))", f"let b{code} = imag(-i(vp{code}))",
                   f'echo "g{code} = $&g{code}"', f'echo "b{code} = $&b{code}"']
    lines += [".control", f"ac lin 1 {frequency:g} {frequency:g}"] + prints + [".endc"]
    return "\n".join(lines) + "\n"


def simulate(bank, condition="tt", folder="build/work/bank", frequency=FREQUENCY):
    """One side of the bank at every code, from an AC run with P driven and N at AC ground."""
    name = kitsim.condition(condition).name
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{bank.name}.spice"
    schematic.write_text(bank.schematic())
    names = [f"{part}{code}" for code in bank.codes for part in "gb"]
    figures = kitsim.simulate(folder, "bank", deck(bank, frequency), names, name, includes=[schematic])
    admittance = tuple(complex(figures[f"g{code}"], figures[f"b{code}"]) for code in bank.codes)
    return BankFigures(name, bank.bits, frequency, admittance)


# -----------------------------------------------------------------------------
# Sizing study
# -----------------------------------------------------------------------------

SIGNED_OFF   = kitsim.SIGNED_OFF
NODES        = (45e-15, 55e-15, 65e-15)
WIDTHS       = (4, 6, 8, 10, 12, 14, 16, 20)
FINGERS      = (2, 4, 8)
FINGER_SPAN  = (1.0, 5.0)       # um per finger
REFERENCE    = 7.6              # fF, unit capacitor of the switch runs
REACH        = 0.09             # each way from the middle code
STEP_LIMIT   = 0.025
CHOICE_NODE  = 55e-15
CHOICE_Q     = 10.0             # bank alone at the top code and tt, the bank_q row
UNIT_LIMIT   = 60.0             # fF


def rescaled(switch, bits, capacitance):
    """Bank with this switch and another unit capacitor (fF), on the switch run's own capacitor corner.

    The kit scales only the area term of cap_cmim over the corners, so the
    run's capacitor gives the area scale and the perimeter term is kept.
    """
    reference, side = unit_side(switch.capacitance), unit_side(capacitance)
    fringe = 4 * FRINGE_CAP * 1e-15
    area = (switch.capacitor - fringe * reference) / reference ** 2
    capacitor = area * side ** 2 + fringe * side
    return series_bank(bits, capacitor, switch.on_impedance, switch.off_admittance, switch.frequency,
                       switch.condition)


@dataclass(frozen=True)
class Candidate:
    node: float
    bits: int
    width: float
    fingers: int
    capacitance: float
    banks: dict

    @property
    def inductance(self):
        return self.banks["tt"].middle_inductance(self.node)

    def span(self, condition):
        return self.banks[condition].span(self.inductance, self.node)

    def largest_step(self, condition):
        return max(self.banks[condition].steps(self.inductance, self.node))

    def meets(self):
        return all(min(self.span(condition)) >= REACH and self.largest_step(condition) <= STEP_LIMIT
                   for condition in self.banks)

    def tank_q(self, condition):
        bank = self.banks[condition]
        return bank.tank_q(self.inductance, self.node)


def size(switches, node, bits):
    """Smallest unit capacitor (fF, 0.1 fF steps) that reaches REACH each way at every condition."""
    capacitance = 2.5
    while capacitance <= UNIT_LIMIT:
        banks = {condition: rescaled(switch, bits, capacitance) for condition, switch in switches.items()}
        inductance = banks["tt"].middle_inductance(node)
        if all(min(bank.span(inductance, node)) >= REACH for bank in banks.values()):
            return Candidate(node, bits, switches["tt"].width, switches["tt"].fingers, capacitance, banks)
        capacitance = round(capacitance + 0.1, 1)
    return None


def study(folder, conditions=kitsim.SIGNED_OFF):
    switches = {}
    for width in WIDTHS:
        for fingers in FINGERS:
            if FINGER_SPAN[0] <= width / fingers <= FINGER_SPAN[1]:
                switches[width, fingers] = {
                    condition: characterise(width, fingers, REFERENCE, condition,
                                            Path(folder) / "switch" / f"w{width}_ng{fingers}" / condition)
                    for condition in conditions}
    candidates = []
    for node in NODES:
        for bits in (3, 4):
            for found in switches.values():
                candidate = size(found, node, bits)
                if candidate:
                    candidates.append(candidate)
    return switches, candidates


def choose(candidates, node=CHOICE_NODE):
    """Four bits: the smallest switch whose bank alone has Q 10 at the top code at tt."""
    fitting = [candidate for candidate in candidates
               if candidate.node == node and candidate.bits == 4 and candidate.meets()
               and candidate.banks["tt"].q(candidate.banks["tt"].top) >= CHOICE_Q]
    if not fitting:
        raise ValueError("no candidate meets the reach, the step and the bank's own Q")
    width = min(candidate.width for candidate in fitting)
    return max((candidate for candidate in fitting if candidate.width == width),
               key=lambda candidate: min(candidate.tank_q(condition) for condition in candidate.banks))


# -----------------------------------------------------------------------------
# Bottom plates biased high
# -----------------------------------------------------------------------------

BIAS_DECK = """
VG gate 0 {{vdd}}
{units}
.control
op
{operating}
ac lin 1 {frequency:g} {frequency:g}
{prints}
.endc
"""

BIASES       = ("none", "supply", "node")
BIAS_WIDTH   = 0.5              # um
BIAS_LENGTHS = (10.0, 40.0)     # um


def bias_study(bank, condition="tt", folder="build/work/bank_bias", resistor="w=0.5u l=40u", frequency=FREQUENCY):
    """One unit off and on, with no bias, an rppd from the bottom plate to vdd, or one to the tank node."""
    units, prints, names = [], [], []
    for bias in BIASES:
        for state, gate in (("off", "0"), ("on", "gate")):
            label = f"{bias}_{state}"
            units += [f"VT_{label} t_{label} 0 dc {{vdd}} ac 1",
                      f"XC_{label} t_{label} b_{label} cap_cmim {bank.capacitor}",
                      f"XM_{label} b_{label} {gate} 0 0 sg13_lv_nmos {bank.switch}"]
            if bias == "supply":
                units += [f"VH_{label} h_{label} 0 {{vdd}}", f"XR_{label} b_{label} h_{label} 0 rppd {resistor}"]
            elif bias == "node":
                units.append(f"XR_{label} b_{label} t_{label} 0 rppd {resistor}")
            for part, function in (("g", "real"), ("b", "imag")):
                prints += [f"let {label}_{part} = {function}(-i(vt_{label}))",
                           f'echo "{label}_{part} = $&{label}_{part}"']
                names.append(f"{label}_{part}")
    operating = ['let plate_supply = v(b_supply_off)', 'echo "plate_supply = $&plate_supply"',
                 'let plate_node = v(b_node_off)', 'echo "plate_node = $&plate_node"',
                 'let current_supply = -i(vh_supply_on)', 'echo "current_supply = $&current_supply"',
                 'let current_node = -i(vt_node_on)', 'echo "current_node = $&current_node"']
    names += ["plate_supply", "plate_node", "current_supply", "current_node"]
    body = BIAS_DECK.format(units="\n".join(units), operating="\n".join(operating), prints="\n".join(prints),
                            frequency=frequency)
    figures = kitsim.simulate(folder, "bank_bias", body, names, condition)
    admittance = {label: complex(figures[f"{label}_g"], figures[f"{label}_b"])
                  for label in (f"{bias}_{state}" for bias in BIASES for state in ("off", "on"))}
    return admittance, figures


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def femto(value):
    return value * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description="Band bank sizing study on the kit's models")
    parser.add_argument("--folder", default="build/work/bank_study")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    omega = 2 * math.pi * FREQUENCY

    # Switches
    switches, candidates = study(folder)
    print("Unit switch at 30 GHz (Ron from DC, Coff = Im(Y)/omega from the drain)\n")
    print(f"{'width':>6s} {'ng':>3s}  " + "  ".join(f"{c + ' Ron':>9s} {'Coff':>6s} {'fs':>5s}" for c in SIGNED_OFF))
    for (width, fingers), found in switches.items():
        print(f"{width:6g} {fingers:3d}  " + "  ".join(f"{found[c].ron:9.2f} {femto(found[c].coff):6.3f} "
                                                       f"{femto(found[c].ron_coff):5.0f}" for c in SIGNED_OFF))

    # Trade
    print(f"\nSmallest unit reaching {REACH:.0%} each way at {', '.join(SIGNED_OFF)}; Q of the tank from the bank "
          "alone at the top code;\nL puts the middle code at 30 GHz at tt; Rp is the bank's own at the top code\n")
    print(f"{'node':>4s} {'bits':>4s} {'width':>5s} {'ng':>3s} {'Cu':>5s} {'floor':>5s} {'L':>5s} {'reach':>5s} "
          f"{'step':>5s} " + " ".join(f"{c + ' Q':>7s} {'Qtank':>5s} {'Rp':>5s}" for c in SIGNED_OFF))
    print(f"{'fF':>4s} {'':>4s} {'um':>5s} {'':>3s} {'fF':>5s} {'fF':>5s} {'pH':>5s} {'%':>5s} {'%':>5s}")
    shown = {}
    for candidate in candidates:
        key = (candidate.node, candidate.bits, candidate.width)
        best = shown.get(key)
        if best is None or min(map(candidate.tank_q, SIGNED_OFF)) > min(map(best.tank_q, SIGNED_OFF)):
            shown[key] = candidate
    for candidate in shown.values():
        reach = min(min(candidate.span(c)) for c in SIGNED_OFF)
        step = max(candidate.largest_step(c) for c in SIGNED_OFF)
        tt = candidate.banks["tt"]
        columns = " ".join(f"{candidate.banks[c].q(tt.top):7.2f} {candidate.tank_q(c):5.1f} "
                           f"{candidate.banks[c].resistance(tt.top):5.0f}" for c in SIGNED_OFF)
        print(f"{femto(candidate.node):4.0f} {candidate.bits:4d} {candidate.width:5g} {candidate.fingers:3d} "
              f"{candidate.capacitance:5.1f} {femto(tt.floor):5.1f} {candidate.inductance * 1e12:5.0f} "
              f"{reach * 100:5.1f} {step * 100:5.2f} {columns}")

    # Choice at every node, the middle one run on the bank subcircuit
    print(f"\nChoice at each node: four bits, the smallest switch whose bank alone has Q {CHOICE_Q:g} at the top code "
          "at tt\n")
    print(f"{'node':>4s} {'width':>5s} {'ng':>3s} {'Cu':>5s} {'L':>5s}")
    print(f"{'fF':>4s} {'um':>5s} {'':>3s} {'fF':>5s} {'pH':>5s}")
    for node in NODES:
        chosen = choose(candidates, node)
        print(f"{femto(node):4.0f} {chosen.width:5g} {chosen.fingers:3d} {chosen.capacitance:5.1f} "
              f"{chosen.inductance * 1e12:5.0f}")
    choice = choose(candidates)
    bank = BandBank(choice.bits, choice.capacitance, choice.width, choice.fingers)
    print(f"\nChoice: {bank.bits} bits, unit {bank.capacitance:g} fF (cmim {bank.capacitor_side:g} um), switch "
          f"{bank.switch}, L {choice.inductance * 1e12:.0f} pH at C {femto(choice.node):.0f} fF")
    print("Bank subcircuit, one side, AC run at 30 GHz, against the series-RC formula from Ron and Coff\n")
    print(f"{'condition':14s} {'floor':>6s} {'top':>6s} {'step':>5s} {'Q top':>6s} {'Rp top':>6s} {'Qtank':>5s} "
          f"{'reach+':>6s} {'reach-':>6s} {'f step':>6s} {'formula floor':>13s} {'top':>6s} {'Q top':>6s}")
    print(f"{'':14s} {'fF':>6s} {'fF':>6s} {'fF':>5s} {'':>6s} {'ohm':>6s} {'':>5s} {'%':>6s} {'%':>6s} {'%':>6s} "
          f"{'fF':>13s} {'fF':>6s}")
    for condition in kitsim.CONDITIONS:
        found = simulate(bank, condition, folder / "bank" / condition)
        hand = formula(characterise(bank.width, bank.fingers, bank.capacitance, condition,
                                    folder / "chosen_switch" / condition), bank.bits)
        above, below = found.span(choice.inductance, choice.node)
        print(f"{condition:14s} {femto(found.floor):6.2f} {femto(found.capacitance(found.top)):6.2f} "
              f"{femto(found.step):5.3f} {found.q(found.top):6.2f} {found.resistance(found.top):6.0f} "
              f"{found.tank_q(choice.inductance, choice.node):5.1f} {above * 100:6.2f} {below * 100:6.2f} "
              f"{max(found.steps(choice.inductance, choice.node)) * 100:6.2f} {femto(hand.floor):13.2f} "
              f"{femto(hand.capacitance(hand.top)):6.2f} {hand.q(hand.top):6.2f}")
        if condition == "tt":
            typical = found

    print("\nPer code at tt, one side\n")
    print(f"{'code':>4s} {'C':>7s} {'G':>7s} {'f':>6s}")
    print(f"{'':>4s} {'fF':>7s} {'uS':>7s} {'GHz':>6s}")
    for code in bank.codes:
        print(f"{code:4d} {femto(typical.capacitance(code)):7.2f} {typical.conductance(code) * 1e6:7.1f} "
              f"{typical.frequency_at(code, choice.inductance, choice.node) / 1e9:6.2f}")

    # Bias of the bottom plates
    for length in BIAS_LENGTHS:
        print(f"\nOne unit with its bottom plate biased through rppd w={BIAS_WIDTH:g}u l={length:g}u "
              f"({rppd_resistance(BIAS_WIDTH, length) / 1e3:.1f} kohm), at 30 GHz\n")
        print(f"{'condition':10s} {'bias':7s} {'C off':>6s} {'Q off':>6s} {'C on':>6s} {'Q on':>6s} {'plate':>6s} "
              f"{'I on':>6s}")
        print(f"{'':10s} {'':7s} {'fF':>6s} {'':>6s} {'fF':>6s} {'':>6s} {'V':>6s} {'uA':>6s}")
        for condition in SIGNED_OFF:
            admittance, figures = bias_study(bank, condition, folder / "bias" / f"l{length:g}" / condition,
                                             f"w={BIAS_WIDTH:g}u l={length:g}u")
            for bias in BIASES:
                off, on = admittance[f"{bias}_off"], admittance[f"{bias}_on"]
                plate = {"none": "", "supply": f"{figures['plate_supply']:6.3f}",
                         "node": f"{figures['plate_node']:6.3f}"}
                current = f"{figures[f'current_{bias}'] * 1e6:6.1f}" if bias != "none" else ""
                print(f"{condition:10s} {bias:7s} {femto(off.imag / omega):6.3f} {quality(off):6.1f} "
                      f"{femto(on.imag / omega):6.3f} {quality(on):6.2f} {plate[bias]:>6s} {current:>6s}")

if __name__ == "__main__":
    main()
