# -----------------------------------------------------------------------------
# tables.py                Tables of the sizing report
# -----------------------------------------------------------------------------

import math
import statistics

from gaitrip import inductor, kitsim
from gaitrip.templates import simple_table as table

from .. import limiter
from ..design import LOAD_FARAD, LOAD_OHM, UNIT_CURRENT, rppd_value
from . import CONDITIONS, SIGNED_OFF, faults, locked, networks, resonance
from .figures import (CURRENT_LIMIT, LOCK_ROW, bank_model, budget, conductances, femto, lock, node_capacitance,
                      offset_budget, offset_points, rejection_product)
from .headroom import headrooms, tightest
from .study import OFFSET_CONDITIONS, OFFSETS
from .tank import tank_codes


def yes(flag):
    return "yes" if flag else "no"


def coil(spiral):
    turns = "turn" if spiral.turns == 1 else "turns"
    return (f"{spiral.turns} {turns}, w {spiral.width:g} µm, s {spiral.spacing:g} µm, inner {spiral.inner:g} µm, "
            f"{inductor.elements(spiral).inductance * 1e12:.0f} pH")


def design_table(design):
    spiral, bank, trap, notch = design.spiral, design.bank, design.trap, design.notch
    rows = [("Tank spiral", coil(spiral)),
            ("Tail trap", f"{coil(trap.spiral)}, cmim {trap.capacitor_side:g} µm ({femto(trap.capacitance):.1f} fF)"),
            ("10 GHz notch", f"{coil(notch.spiral)} between two cmim of {notch.capacitor_side:g} µm "
                             f"({femto(notch.half_capacitance):.0f} fF each), rppd {notch.bias} to VSS on each "
                             "spiral port"),
            ("Cross pair", f"Nx {design.cross_emitters} per half, {design.cross_units} units, "
                           f"{design.cross_current * 1e3:g} mA"),
            ("Coupling pair", f"Nx {design.coupling_emitters} per half, {design.coupling_units} units, "
                              f"{design.coupling_current * 1e3:g} mA"),
            ("Limiter pair", f"{design.limiter_pair_units} x Nx {design.limiter_emitters} per half, "
                             f"{design.limiter_units} units, {design.limiter_current * 1e3:g} mA"),
            ("Limiter base bias", "VDD, through the filter's bias resistors"),
            ("R1, R2", f"rppd {design.base_rppd}, {rppd_value(design.base_resistance):.0f} Ω"),
            ("De-Q resistor", f"rppd {design.dequeue_rppd}" if design.dequeue_rppd else "none"),
            ("Band bank", f"{bank.bits} bits, unit {bank.unit_capacitance * 1e15:.2f} fF "
                          f"(cmim {bank.capacitor_side:g} µm), switch {bank.switch}"),
            ("Nominal code", f"{design.nominal_code}"),
            ("Mixer load in the benches", f"{LOAD_OHM:g} Ω in series with {LOAD_FARAD * 1e15:g} fF"),
            ("Mirror unit", f"sg13_lv_nmos w {design.mirror.width:g} µm, l {design.mirror.length:g} µm, "
                            f"{design.mirror.fingers} fingers, {UNIT_CURRENT * 1e6:g} µA")]
    return table(("Item", "Value"), rows)


# -----------------------------------------------------------------------------
# Tank
# -----------------------------------------------------------------------------

def spiral_table(study):
    rows = []
    for condition in SIGNED_OFF:
        temperature = kitsim.condition(condition).temp
        figures = inductor.figures(study.design.spiral, temperature=temperature)
        rows.append((condition, f"{temperature:g}", f"{figures.inductance_ph:.0f}", f"{figures.resistance:.2f}",
                     f"{figures.q:.1f}", f"{figures.dc_resistance:.3f}"))
    return table(("Condition", "T (°C)", "L (pH)", "R (Ω)", "Q", "R at DC (Ω)"), rows)


def budget_table(study):
    nominal = study.design.nominal_code
    parts = {condition: budget(study, condition) for condition in CONDITIONS}
    names = list(parts["tt"])
    rows = [(name, *(f"{femto(parts[condition][name]):.2f}" for condition in CONDITIONS)) for name in names]
    rows.append(("Node without the bank", *(f"{femto(node_capacitance(study, condition)):.2f}"
                                            for condition in CONDITIONS)))
    rows.append((f"Node with code {nominal}",
                 *(f"{femto(node_capacitance(study, condition) + parts[condition][names[-1]]):.2f}"
                   for condition in CONDITIONS)))
    return table(("Part (fF)", *CONDITIONS), rows)


def conductance_table(study):
    nominal = study.design.nominal_code
    losses = {condition: conductances(study, condition) for condition in CONDITIONS}
    rows = [(name, *(f"{losses[condition][name] * 1e6:.0f}" for condition in CONDITIONS)) for name in losses["tt"]]
    rows.append(("Sum", *(f"{sum(losses[condition].values()) * 1e6:.0f}" for condition in CONDITIONS)))
    rows.append((f"Loaded tank at code {nominal}", *(f"{study.tanks[condition][nominal].conductance * 1e6:.0f}"
                                                    for condition in CONDITIONS)))
    return table(("Part (µS)", *CONDITIONS), rows)


def tank_table(study):
    rows = []
    for condition in CONDITIONS:
        for code in tank_codes(study.design):
            tank = study.tanks[condition][code]
            rows.append((condition, code, f"{tank.frequency / 1e9:.2f}", f"{femto(tank.capacitance):.1f}",
                         f"{tank.inductance * 1e12:.0f}", f"{tank.conductance * 1e6:.0f}", f"{tank.resistance:.0f}",
                         f"{tank.quality:.2f}"))
    return table(("Condition", "Code", "f_res (GHz)", "C (fF)", "L_eff (pH)", "G (µS)", "Rp (Ω)", "Q_T"), rows)


# -----------------------------------------------------------------------------
# Limiter and lock range
# -----------------------------------------------------------------------------

def limiter_table(study):
    rows = []
    for condition in CONDITIONS:
        run = study.limiters[condition]
        rows.append((condition, f"{run.i.i1 * 1e3:.3f}", f"{run.i.i3 * 1e3:.3f}", f"{run.q.i3 * 1e3:.3f}",
                     f"{run.i.h:.3f}", f"{run.q.h:.3f}", f"{run.imbalance_db:+.2f}", f"{run.phase_deg:.2f}",
                     f"{run.tail_quiescent_v:.3f}", f"{run.tail_min_v:.3f}"))
    return table(("Condition", "I1 (mA)", "I3 I (mA)", "I3 Q (mA)", "h I", "h Q", "I3 Q/I (dB)", "Phase (°)",
                  "Tail q (V)", "Tail min (V)"), rows)


def mirrored_table(study):
    rows = []
    for condition in CONDITIONS:
        run = study.mirrored[condition]
        rows.append((condition, f"{run.i.i1 * 1e3:.3f}", f"{run.i.i3 * 1e3:.3f}", f"{run.q.i3 * 1e3:.3f}",
                     f"{min(run.i.h, run.q.h):.3f}", f"{run.imbalance_db:+.2f}", f"{run.phase_deg:.2f}",
                     f"{run.tail_quiescent_v:.3f}"))
    return table(("Condition", "I1 (mA)", "I3 I (mA)", "I3 Q (mA)", "h least", "I3 Q/I (dB)", "Phase (°)",
                  "Tail q (V)"), rows)


def product_table(study):
    rows = []
    for condition in CONDITIONS:
        h = min(study.limiters[condition].i.h, study.limiters[condition].q.h)
        trapped = min(study.trapped[condition].i.h, study.trapped[condition].q.h)
        product, through = rejection_product(h), rejection_product(trapped)
        rows.append((condition, f"{h:.3f}", f"{product:.3f}", f"{20 * math.log10(product / LOCK_ROW):.1f}",
                     f"{trapped:.3f}", f"{through:.3f}", f"{20 * math.log10(through / LOCK_ROW):.1f}"))
    return table(("Condition", "h ideal", "LR Rj ideal", f"Rj at {LOCK_ROW * 100:g} % (dB)", "h trap", "LR Rj trap",
                  f"Rj at {LOCK_ROW * 100:g} % trap (dB)"), rows)


def lock_table(study):
    rows = []
    for condition in CONDITIONS:
        found = lock(study, condition)
        if found is None:
            rows.append((condition, *["not run"] * 8))
            continue
        tank = found.tank
        rows.append((condition, f"{tank.quality:.2f}", f"{tank.resistance:.0f}", f"{found.swing_mvpk:.0f}",
                     f"{found.oscillation * 1e3:.3f}", f"{found.injected * 1e3:.3f}", f"{found.ratio:.3f}",
                     f"{found.range * 100:.2f}", f"{found.range_trap * 100:.2f}"))
    return table(("Condition", "Q_T", "Rp (Ω)", "Swing (mV)", "I_osc (mA)", "I_inj (mA)", "I_inj/I_osc",
                  "Range (%)", "Trap tail (%)"), rows)


# -----------------------------------------------------------------------------
# Band bank and free-running ring
# -----------------------------------------------------------------------------

def bank_tables(study):
    top = study.design.top_code
    rows, checks = [], []
    for condition in SIGNED_OFF:
        unit, bank = study.switches[condition], study.banks[condition]
        inductance, node = bank_model(study, condition)
        steps = bank.steps(inductance, node)
        rows.append((condition, f"{unit.ron:.1f}", f"{femto(unit.coff):.2f}", f"{femto(unit.ron_coff):.0f}",
                     f"{femto(unit.capacitor):.2f}", f"{femto(bank.floor):.2f}", f"{femto(bank.capacitance(top)):.2f}",
                     f"{100 * statistics.mean(steps):.2f}", f"{100 * max(steps):.2f}", f"{bank.q(top):.1f}",
                     f"{study.tanks[condition][top].quality:.2f}"))
        checks.append((condition, f"{inductance * 1e12:.0f}", f"{femto(node):.1f}",
                       f"{bank.frequency_at(0, inductance, node) / 1e9:.2f}",
                       f"{study.tanks[condition][0].frequency / 1e9:.2f}",
                       f"{bank.frequency_at(top, inductance, node) / 1e9:.2f}",
                       f"{study.tanks[condition][top].frequency / 1e9:.2f}"))
    return {"bank": table(("Condition", "Ron (Ω)", "Coff (fF)", "Ron Coff (fs)", "Cu (fF)", "Floor (fF)",
                           "Top (fF)", "Mean step (%)", "Largest (%)", "Bank Q top", "Q_T top"), rows),
            "bank_check": table(("Condition", "L_eff (pH)", "Node (fF)", "Code 0 model", "Code 0 run",
                                 f"Code {top} model", f"Code {top} run"), checks)}


def freerun_tables(study):
    top = study.design.top_code
    rows = []
    for code in study.design.bank.codes:
        cells = []
        for condition in CONDITIONS:
            oscillation = study.freeruns[condition].at(code)
            if not oscillation.started:
                cells.append("no start")
            else:
                cells.append(f"{oscillation.f0_ghz:.2f}" + ("" if oscillation.sense else " r"))
        rows.append((code, *cells))
    summary = []
    for condition in CONDITIONS:
        run = study.freeruns[condition]
        best = run.nearest()
        summary.append((condition, best.code, f"{best.f0_ghz:.2f}", f"{best.swing_mvpk:.0f}",
                        f"{best.lead_deg:.1f}", yes(best.code in (0, top)), yes(run.straddles())))
    return {"freerun": table(("Code", *CONDITIONS), rows),
            "freerun_summary": table(("Condition", "Code", "f0 (GHz)", "Swing (mV)", "Lead (°)", "End code",
                                      "Straddles"), summary)}


# -----------------------------------------------------------------------------
# Headroom and current
# -----------------------------------------------------------------------------

def headroom_tables(study):
    rows = []
    for condition in CONDITIONS:
        found = study.saturations[condition]
        rows.append((condition, f"{found.nmos_gate:.3f}", f"{found.nmos:.3f}"))
    grid = {condition: headrooms(study.points[condition], study.saturations[condition]) for condition in CONDITIONS}
    nodes = []
    for index, row in enumerate(grid["tt"]):
        cells = []
        for condition in CONDITIONS:
            entry = grid[condition][index]
            cells.append(f"{entry.voltage:.3f} ({entry.margin:+.3f})" + (" *" if entry.short else ""))
        nodes.append((row.node, *cells))
    least = []
    for condition in CONDITIONS:
        row = tightest(grid[condition])
        least.append((condition, row.node, f"{row.voltage:.3f}", f"{row.saturation:.3f}", f"{row.margin:+.3f}"))
    return {"saturation": table(("Condition", "VGS (V)", "Vsat (V)"), rows),
            "headroom": table(("Node", *CONDITIONS), nodes),
            "tightest": table(("Condition", "Node", "Voltage (V)", "Vsat (V)", "Margin (V)"), least)}


def current_table(study):
    labels = {"cross": "Cross pairs", "coupling": "Coupling pairs", "limiter": "Limiter collectors",
              "bases": "Limiter bases"}
    currents = {condition: study.points[condition].branches() for condition in CONDITIONS}
    rows = [(labels[name], *(f"{currents[condition][name] * 1e3:.3f}" for condition in CONDITIONS)) for name in labels]
    rows.append(("Sum of branches", *(f"{sum(currents[condition].values()) * 1e3:.3f}" for condition in CONDITIONS)))
    rows.append(("Supply from VDD", *(f"{study.points[condition].supply * 1e3:.3f}" for condition in CONDITIONS)))
    rows.append((f"Margin to {CURRENT_LIMIT * 1e3:g} mA",
                 *(f"{(CURRENT_LIMIT - study.points[condition].supply) * 1e3:.3f}" for condition in CONDITIONS)))
    return table(("Branch (mA)", *CONDITIONS), rows)


# -----------------------------------------------------------------------------
# Mixer port and limiter offset
# -----------------------------------------------------------------------------

def port_table(study):
    rows = []
    for condition in CONDITIONS:
        port = study.ports[condition]
        rows.append((condition, f"{port.vbe:.3f}", f"{port.series_resistance:.1f}",
                     f"{femto(port.series_capacitance):.2f}", f"{port.parallel_resistance:.0f}",
                     f"{femto(port.parallel_capacitance):.2f}"))
    return table(("Condition", "VBE (V)", "Rs (Ω)", "Cs (fF)", "Rp (Ω)", "Cp (fF)"), rows)


def offset_table(study):
    nominal = study.design.nominal_code
    rows = []
    for condition in OFFSET_CONDITIONS:
        quality = study.tanks[condition][nominal].quality
        allowed = offset_budget(study, condition)
        rows.append((condition, f"{quality:.2f}", f"{limiter.selectivity_db(quality):.2f}",
                     f"{allowed * 1e3:.1f}" if allowed is not None else f"over {max(OFFSETS) * 1e3:g}"))
    return table(("Condition", "Q_T", "Selectivity (dB)", "Budget (mV)"), rows)


def mismatch_table(study):
    nominal = study.design.nominal_code
    rows = []
    for condition in OFFSET_CONDITIONS:
        samples = study.samples[condition]
        points = offset_points(study, condition)
        quality = study.tanks[condition][nominal].quality
        worst_dc = max(max(abs(run.offset_i_v), abs(run.offset_q_v)) for run in samples)
        equivalent = max(max(limiter.equivalent_offset(points, run.i.second),
                             limiter.equivalent_offset(points, run.q.second)) for run in samples)
        worst = max(max(run.i.second, run.q.second) for run in samples)
        rows.append((condition, f"{statistics.stdev(run.offset_i_v for run in samples) * 1e3:.2f}",
                     f"{statistics.stdev(run.offset_q_v for run in samples) * 1e3:.2f}", f"{worst_dc * 1e3:.2f}",
                     f"{equivalent * 1e3:.2f}", f"{limiter.rejection_db(1, worst, quality):.1f}"))
    return table(("Condition", "Sigma I (mV)", "Sigma Q (mV)", "Worst DC (mV)", "Worst equiv. (mV)",
                  "Worst rejection (dB)"), rows)


def tables(study):
    """Every table of the report, by key."""
    found = {"spiral": spiral_table(study), "budget": budget_table(study),
             "conductance": conductance_table(study), "tank": tank_table(study),
             "limiter": limiter_table(study), "mirrored": mirrored_table(study), "product": product_table(study),
             "lock": lock_table(study), "current": current_table(study), "port": port_table(study),
             "offset": offset_table(study), "mismatch": mismatch_table(study)}
    found.update(bank_tables(study))
    found.update(freerun_tables(study))
    found.update(headroom_tables(study))
    found.update(network_tables(study))
    found.update(scan_tables(study))
    found["trapped"] = trapped_table(study)
    found["ends"] = ends_table(study)
    found["faults"] = faults_table(study)
    found["resonance"] = resonance_table(study)
    return found


# -----------------------------------------------------------------------------
# Trap, notch and common mode
# -----------------------------------------------------------------------------

def network_tables(study):
    design = study.design
    rows = []
    for condition in CONDITIONS:
        found = study.networks[condition]
        rows.append((condition, f"{found.trap_resonance / 1e9:.2f}", f"{found.trap_at:.0f}",
                     f"{found.notch_resonance / 1e9:.2f}", f"{found.notch_at:.1f}",
                     f"{100 * found.asymmetry(networks.TRAP_AT):.2f}",
                     f"{100 * found.asymmetry(networks.CARRIER_AT):.2f}"))
    filters = table(("Condition", "Trap f_res (GHz)", "Trap Z 20 GHz (Ω)", "Notch f_res (GHz)",
                     "Notch Z 10 GHz (Ω)", "Sides 20 GHz (%)", "Sides 30 GHz (%)"), rows)
    modes = []
    for condition in CONDITIONS:
        found = study.networks[condition]
        for code in sorted(found.common):
            common = found.common[code]
            peaks = common.interior_peaks()
            peak = max(peaks, key=lambda item: item[1]) if peaks else None
            modes.append((condition, code, f"{peak[0] / 1e9:.1f}" if peak else "none",
                          f"{peak[1]:.0f}" if peak else "",
                          *(f"{abs(common.at(frequency)):.0f}" for frequency in networks.RING_HARMONICS),
                          f"{abs(found.differential[code].at(networks.CARRIER_AT)):.0f}"))
    common = table(("Condition", "Code", "CM peak (GHz)", "CM peak Z (Ω)",
                    *(f"CM Z {frequency / 1e9:g} GHz (Ω)" for frequency in networks.RING_HARMONICS),
                    "DM Z 30 GHz (Ω)"), modes)
    return {"filters": filters, "common": common}


def trapped_table(study):
    rows = []
    for condition in CONDITIONS:
        ideal, mirrored, trapped = study.limiters[condition], study.mirrored[condition], study.trapped[condition]
        least = {name: min(run.i.i3, run.q.i3) for name, run in (("ideal", ideal), ("mirror", mirrored),
                                                                 ("trap", trapped))}
        rows.append((condition, f"{least['ideal'] * 1e3:.3f}", f"{least['mirror'] * 1e3:.3f}",
                     f"{least['trap'] * 1e3:.3f}", f"{least['mirror'] / least['ideal']:.2f}",
                     f"{least['trap'] / least['ideal']:.2f}", f"{min(trapped.i.h, trapped.q.h):.3f}",
                     f"{trapped.imbalance_db:+.2f}", f"{trapped.tail_quiescent_v:.3f}"))
    return table(("Condition", "I3 ideal (mA)", "I3 mirror (mA)", "I3 trap (mA)", "Mirror/ideal", "Trap/ideal",
                  "h trap", "I3 Q/I trap (dB)", "Emitter q (V)"), rows)


# -----------------------------------------------------------------------------
# Injected ring
# -----------------------------------------------------------------------------

def scan_tables(study):
    top = study.design.top_code
    summary, near, edges = [], [], []
    for condition in CONDITIONS:
        scan = study.scans[condition]
        if not scan.runs():
            summary.append((condition, "none", *[""] * 9))
            continue
        first, last = scan.run()
        middle = scan.at(scan.middle())
        worst = scan.vce_peak()
        summary.append((condition, f"{first} to {last}", middle.code, f"{middle.swing_mvpk:.0f}",
                        f"{middle.reject_10g_db:.1f}", f"{middle.reject_20g_db:.0f}", f"{middle.iq_error_deg:+.2f}",
                        f"{middle.supply_ma:.2f}", f"{middle.vce_peak_v:.3f}",
                        f"{worst.vce_peak_v:.3f} (code {worst.code})", yes(first == 0 or last == top)))
        for item in scan.near():
            near.append((condition, item.code, "yes" if item.locked else "no", f"{item.drift:.3f}",
                         f"{item.share:.2f}", f"{item.swing_mvpk:.0f}", f"{item.reject_10g_db:.1f}", f"{item.vce_peak_v:.3f}",
                         item.vce_device, f"{item.drain_min_v:.3f}"))
        if condition in study.edges:
            low, high = study.edges[condition]
            span = locked.lock_range(low, high)
            ratio = 10 ** (-middle.reject_10g_db / 20)
            edges.append((condition, middle.code, f"{low.locked / 1e9:.3f}", f"{high.locked / 1e9:.3f}",
                          f"{100 * span:.2f}", f"{middle.reject_10g_db:.1f}", f"{span / ratio:.2f}"))
    return {"scan": table(("Condition", "Locked run", "Code", "Swing (mV)", "10 GHz rej. (dB)", "20 GHz rej. (dB)",
                           "I/Q error (°)", "Supply (mA)", "Vce (V)", "Peak Vce near run (V)", "End code"),
                          summary),
            "near": table(("Condition", "Code", "Locked", "Drift (rad)", "30 GHz share", "Swing (mV)",
                           "10 GHz rej. (dB)",
                           "Peak Vce (V)", "Device", "Mirror drain min (V)"), near),
            "edges": table(("Condition", "Code", "Low edge (GHz)", "High edge (GHz)", "Range (%)",
                            "10 GHz rej. (dB)", "LR·Rj"), edges)}


def ends_table(study):
    top = study.design.top_code
    rows = []
    for (scale, condition), found in sorted(study.ends.items(), key=lambda item: (item[0][0],
                                                                                  CONDITIONS.index(item[0][1]))):
        rows.append((f"{scale:g}", condition, yes(found[0].locked), yes(found[top].locked)))
    return table(("Spiral C scale", "Condition", "Code 0 locks", f"Code {top} locks"), rows)


def faults_table(study):
    rows = []
    for (fault, condition), expected in study.faults.items():
        item = expected.at_band()
        spread = expected.spread()
        _, _, side, limit = faults.FAULTS[fault]
        rows.append((fault, expected.row, condition, expected.band,
                     f"{expected.expected:.1f}" if item.locked else "unlocked",
                     f"{spread[0]:.1f} to {spread[1]:.1f}" if spread else "none locked",
                     f"{'at least' if side == 'min' else 'at most'} {limit:g}", yes(expected.caught())))
    return table(("Fault", "Row", "Corner", "Band", "Expected at band", "Band ± 1, locked", "Row limit",
                  "Caught"), rows)


def resonance_table(study):
    scales = sorted(study.resonances)
    rows = []
    for index in range(len(resonance.SPIRALS)):
        first = study.resonances[scales[0]].spirals[index]
        rows.append((first.name, first.drive,
                     *(f"{study.resonances[scale].spirals[index].frequency / 1e9:.2f}" for scale in scales)))
    return table(("Spiral", "Driven", *(f"f_self at C × {scale:g} (GHz)" for scale in scales)), rows)
