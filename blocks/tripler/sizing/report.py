# -----------------------------------------------------------------------------
# report.py                Statements and command line of the sizing report
# -----------------------------------------------------------------------------

import argparse
import csv
import math
import pickle
import sys
from dataclasses import dataclass
from pathlib import Path

from gaitrip import inductor, kitsim
from gaitrip.measure import lock as lock_test
from gaitrip.templates import simple_table

from .. import limiter, render
from ..design import CARRIER, DESIGN, LOAD_FARAD, LOAD_OHM, UNIT_CURRENT
from . import CONDITIONS, CROSSED, SIGNED_OFF, SizingError, faults, locked, networks, resonance, specification
from .figures import (CURRENT_LIMIT, HARMONIC, LOAD_TOLERANCE, LOCK_K, LOCK_ROW, greatest, least, load_check, lock,
                      node_capacitance, phase_noise_penalty)
from .freerun import LEAD_TOLERANCE
from .headroom import SAG, SPAN, headrooms
from .study import OFFSET_CONDITIONS, OFFSETS, SAMPLES, run_study
from .tables import design_table, tables, yes
from .tank import SWEEP

COMMAND = "python3 -m blocks.tripler.sizing"


def listing(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


# -----------------------------------------------------------------------------
# Statements of the datasheet
# -----------------------------------------------------------------------------

def settings(study):
    design = study.design
    return {"nominal": design.nominal_code, "top": design.top_code, "bits": design.bank_bits,
            "carrier_ghz": f"{CARRIER / 1e9:g}", "conditions": listing(CONDITIONS), "signed_off": listing(SIGNED_OFF),
            "samples": SAMPLES, "offset_conditions": listing(OFFSET_CONDITIONS), "sweep": SWEEP,
            "sweep_start_ghz": f"{SWEEP[0] / 1e9:g}", "sweep_stop_ghz": f"{SWEEP[1] / 1e9:g}",
            "sweep_points": SWEEP[2], "lead_tolerance": f"{LEAD_TOLERANCE:g}", "sag_pct": f"{SAG * 100:g}",
            "span_mv": f"{SPAN * 1000:g}", "penalty_db": f"{phase_noise_penalty():.2f}", "harmonic": HARMONIC,
            "k": f"{LOCK_K:.4f}", "lock_row_pct": f"{LOCK_ROW * 100:g}", "limit_ma": f"{CURRENT_LIMIT * 1e3:g}",
            "tolerance_pct": f"{LOAD_TOLERANCE * 100:g}", "minutes": f"{study.seconds / 60:.1f}",
            "unit_ua": f"{UNIT_CURRENT * 1e6:g}",
            "offsets_mv": listing(f"{offset * 1e3:g}" for offset in sorted(set(OFFSETS))),
            "drawn_units": design.limiter_pair_units, "drawn_emitters": design.limiter_emitters,
            "limiter_nx": design.limiter_emitters * design.limiter_pair_units}


def tank_statements(study):
    """The tank against the budget, and the limiter on the mirror's units."""
    nominal = study.design.nominal_code
    series = inductor.elements(study.design.spiral, CARRIER).inductance
    total = node_capacitance(study, "tt") + study.banks["tt"].capacitance(nominal)
    ratios = {condition: min(study.mirrored[condition].i.i3, study.mirrored[condition].q.i3) /
              min(study.limiters[condition].i.i3, study.limiters[condition].q.i3) for condition in CONDITIONS}
    imbalance = {condition: abs(study.mirrored[condition].imbalance_db) for condition in CONDITIONS}
    return {"series_ph": f"{series * 1e12:.0f}",
            "budget_ghz": f"{1 / (2 * math.pi * math.sqrt(series * total)) / 1e9:.2f}",
            "tank_ghz": f"{study.tanks['tt'][nominal].frequency / 1e9:.2f}",
            "mirror_low": f"{min(ratios.values()):.2f}", "mirror_low_at": least(ratios),
            "mirror_high": f"{max(ratios.values()):.2f}",
            "mirror_imbalance": f"{max(imbalance.values()):.1f}", "mirror_imbalance_at": greatest(imbalance)}


def lock_statements(study):
    design = study.design
    locks = {condition: lock(study, condition) for condition in CONDITIONS}
    ranges = {condition: found.range for condition, found in locks.items() if found}
    found = {"lock_missing": listing(condition for condition, item in locks.items() if not item)}
    found["lock_least"] = least(ranges) if ranges else ""
    found["lock_least_pct"] = f"{ranges[found['lock_least']] * 100:.2f}" if ranges else ""
    found["lock_under_row"] = listing(condition for condition, value in ranges.items() if value < LOCK_ROW)
    available = 2 / math.pi * (design.cross_current + design.coupling_current)
    found["available_ma"] = f"{available * 1e3:.3f}"
    found["over_available"] = listing(condition for condition, item in locks.items()
                                      if item and item.oscillation > available)
    return found


def freerun_statements(study):
    top = study.design.top_code
    ends, gaps, unstarted, reversed_codes = [], [], [], []
    for condition in CONDITIONS:
        run = study.freeruns[condition]
        if run.nearest().code in (0, top):
            ends.append(f"{condition} (code {run.nearest().code})")
        if not run.straddles():
            gaps.append(condition)
        unstarted += [f"code {item.code} at {condition}" for item in run.codes if not item.started]
        reversed_codes += [f"code {item.code} at {condition}" for item in run.codes if item.started and not item.sense]
    return {"end_codes": listing(ends), "gaps": listing(gaps), "unstarted": listing(unstarted),
            "reversed_codes": listing(reversed_codes),
            "split": listing(condition for condition in CONDITIONS if study.freeruns[condition].split),
            "tt_code": study.freeruns["tt"].nearest().code}


def supply_statements(study):
    """Short tail nodes grouped by where they are short, the supply, and the mixer load constants."""
    short = {}
    for condition in CONDITIONS:
        for row in headrooms(study.points[condition], study.saturations[condition]):
            if row.short:
                short.setdefault(row.node, []).append(condition)
    groups = {}
    for node, where in short.items():
        groups.setdefault(tuple(where), []).append(node)
    found = {"short": [(listing(nodes), "is" if len(nodes) == 1 else "are",
                        "every condition" if len(where) == len(CONDITIONS) else listing(where))
                       for where, nodes in groups.items()]}
    drops = {f"{condition}, stage {stage}": study.points[condition].trap_drop(stage)
             for condition in CONDITIONS for stage in (1, 2)}
    found["trap_drop_mv"] = f"{drops[greatest(drops)] * 1e3:.1f}"
    found["trap_drop_at"] = greatest(drops)
    design = study.design
    found["trap_dc_mv"] = f"{design.limiter_current * inductor.figures(design.trap.spiral).dc_resistance * 1e3:.1f}"
    found["limiter_ma"] = f"{design.limiter_current * 1e3:g}"
    supplies = {condition: study.points[condition].supply for condition in CONDITIONS}
    found["supply_worst"] = greatest(supplies)
    found["supply_worst_ma"] = f"{supplies[found['supply_worst']] * 1e3:.2f}"
    found["supply_over"] = listing(condition for condition, value in supplies.items() if value > CURRENT_LIMIT)
    port = study.ports["tt"]
    found["load_ohm"] = f"{LOAD_OHM:g}"
    found["load_ff"] = f"{LOAD_FARAD * 1e15:g}"
    found["load_ohm_pct"] = f"{(LOAD_OHM / port.series_resistance - 1) * 100:+.1f}"
    found["load_ff_pct"] = f"{(LOAD_FARAD / port.series_capacitance - 1) * 100:+.1f}"
    found["load_ok"] = load_check(port)
    return found


def network_statements(study):
    design = study.design
    notch = {condition: study.networks[condition].notch_resonance for condition in CONDITIONS}
    trapped = {condition: min(study.trapped[condition].i.i3, study.trapped[condition].q.i3) /
               min(study.limiters[condition].i.i3, study.limiters[condition].q.i3) for condition in CONDITIONS}
    common = {}
    for condition in CONDITIONS:
        for code, sweep in study.networks[condition].common.items():
            for frequency, magnitude in sweep.interior_peaks():
                common[f"{frequency / 1e9:.1f} GHz at {condition}, code {code}"] = frequency
    return {"trap_formula_ghz": f"{networks.formula_resonance(design.trap.inductance, design.trap.capacitance) / 1e9:.2f}",
            "notch_formula_ghz": f"{networks.formula_resonance(design.notch.inductance, design.notch.capacitance) / 1e9:.2f}",
            "trap_tt_ghz": f"{study.networks['tt'].trap_resonance / 1e9:.2f}",
            "notch_low_at": least(notch), "notch_low_ghz": f"{notch[least(notch)] / 1e9:.2f}",
            "notch_high_at": greatest(notch), "notch_high_ghz": f"{notch[greatest(notch)] / 1e9:.2f}",
            "trap_low": f"{min(trapped.values()):.2f}", "trap_low_at": least(trapped),
            "trap_high": f"{max(trapped.values()):.2f}",
            "common_low": min(common, key=common.get) if common else "",
            "common_high": max(common, key=common.get) if common else "",
            "sweep_common": f"{networks.COMMON_SWEEP[0] / 1e9:g} to {networks.COMMON_SWEEP[1] / 1e9:g}"}


def scan_statements(study):
    top = study.design.top_code
    found = {"no_run": listing(condition for condition in CONDITIONS if not study.scans[condition].runs())}
    scans = {condition: study.scans[condition] for condition in CONDITIONS if study.scans[condition].runs()}
    middles = {condition: scan.at(scan.middle()) for condition, scan in scans.items()}
    found["ends_reached"] = listing(condition for condition, scan in scans.items() if scan.reaches_end())
    found["split_runs"] = listing(condition for condition, scan in scans.items() if len(scan.runs()) > 1)
    swing = {condition: item.swing_mvpk for condition, item in middles.items()}
    rejection = {condition: item.reject_10g_db for condition, item in middles.items()}
    error = {condition: abs(item.iq_error_deg) for condition, item in middles.items()}
    supply = {condition: item.supply_ma for condition, item in middles.items()}
    peaks = {condition: scan.vce_peak().vce_peak_v for condition, scan in scans.items()}
    if middles:
        found.update({"swing_least": least(swing), "swing_least_mv": f"{swing[least(swing)]:.0f}",
                      "reject_least": least(rejection), "reject_least_db": f"{rejection[least(rejection)]:.1f}",
                      "iq_worst": greatest(error), "iq_worst_deg": f"{error[greatest(error)]:.2f}",
                      "scan_supply_worst": greatest(supply),
                      "scan_supply_worst_ma": f"{supply[greatest(supply)]:.2f}",
                      "vce_worst": greatest(peaks), "vce_worst_v": f"{peaks[greatest(peaks)]:.3f}",
                      "vce_worst_code": scans[greatest(peaks)].vce_peak().code,
                      "vce_worst_device": scans[greatest(peaks)].vce_peak().vce_device,
                      "vce_margin_v": f"{VCE_LIMIT - peaks[greatest(peaks)]:.3f}"})
    ranges = {condition: locked.lock_range(*edges) for condition, edges in study.edges.items()}
    found["range_least"] = least(ranges) if ranges else ""
    found["range_least_pct"] = f"{100 * ranges[least(ranges)]:.2f}" if ranges else ""
    lows = {condition: edges[0].locked for condition, edges in study.edges.items()}
    highs = {condition: edges[1].locked for condition, edges in study.edges.items()}
    found["low_worst"] = greatest(lows) if lows else ""
    found["low_worst_ghz"] = f"{lows[greatest(lows)] / 1e9:.3f}" if lows else ""
    found["high_worst"] = least(highs) if highs else ""
    found["high_worst_ghz"] = f"{highs[least(highs)] / 1e9:.3f}" if highs else ""
    found["ends_locked"] = listing(f"code {code} at {condition} with the spiral capacitance scaled by {scale:g}"
                                   for (scale, condition), results in study.ends.items()
                                   for code, item in results.items() if item.locked)
    found["settle_ns"] = f"{locked.SETTLE * 1e9:g}"
    found["watch_ns"] = f"{locked.WATCH * 1e9:g}"
    found["drift_rad"] = f"{lock_test.DRIFT_LIMIT:g}"
    found["share_limit"] = f"{lock_test.SHARE_LIMIT:g}"
    found["slice_periods"] = locked.SLICE_PERIODS
    found["resolution_pct"] = f"{locked.RESOLUTION * 100:g}"
    found["reach_pct"] = f"{locked.REACH * 100:g}"
    found["drive_v"] = f"{locked.DRIVE:g}"
    found["vce_limit"] = f"{VCE_LIMIT:g}"
    return found


def resonance_statements(study):
    nominal = study.resonances[1.0]
    scaled = {scale: found.notch.frequency for scale, found in study.resonances.items()}
    below = [scale for scale, frequency in sorted(scaled.items()) if frequency <= resonance.NOTCH_LIMIT]
    return {"notch_self_ghz": f"{nominal.notch.frequency / 1e9:.2f}",
            "notch_margin_pct": f"{100 * nominal.notch_margin:+.1f}",
            "notch_limit_ghz": f"{resonance.NOTCH_LIMIT / 1e9:g}",
            "notch_below": listing(f"{scale:g}" for scale in below),
            "notch_below_ghz": listing(f"{scaled[scale] / 1e9:.2f}" for scale in below)}


def fault_statements(study):
    expected = study.faults.values()
    return {"faults_missed": listing(f"{item.fault} at {item.condition}" for item in expected if not item.caught()),
            "fault_long": f"{faults.LONG:g}", "fault_corners": listing(faults.CORNERS)}


def facts(study):
    found = settings(study)
    for part in (tank_statements, lock_statements, freerun_statements, supply_statements, network_statements,
                 scan_statements, fault_statements, resonance_statements):
        statements = part(study)
        repeated = sorted(set(found) & set(statements))
        if repeated:
            raise SizingError(f"{part.__name__} gives {', '.join(repeated)} again")
        found.update(statements)
    return found


# -----------------------------------------------------------------------------
# Testbenches at the crossings, from signoff's values
# -----------------------------------------------------------------------------

CROSSING_ROWS   = ("band", "in_lock", "swing", "iq_error", "reject_10g", "reject_20g", "core_current", "vce_peak")
LOCK_ROWS       = ("lock_low_edge", "lock_high_edge", "lock_range")
PM_ROWS         = ("pm_transfer",)
BAND_FIGURE     = "lock.band"
AGREEMENT       = (0.5, 2.0)    # lock testbench range over the formula's


def bench_values(path, names, bench):
    """{condition: {row: value}} of the named rows in the plain runs (no mismatch sample) of a signoff values.csv."""
    found = {}
    try:
        with open(path, newline="") as file:
            for number, line in enumerate(csv.DictReader(file), start=2):
                if None in line.values() or None in line:
                    raise ValueError(f"line {number} does not hold the header's fields")
                if line["row"] not in names or " sample " in line["where"] + " ":
                    continue
                condition, value = line["where"].split()[0], float(line["value"])
                if not math.isfinite(value):
                    raise ValueError(f"line {number}: {line['row']} is {line['value']}")

                # A sweep of vinj or fin, or a figure printed twice, gives one condition two values
                rows = found.setdefault(condition, {})
                if rows.get(line["row"], value) != value:
                    raise ValueError(f"line {number}: {line['row']} at {condition} is given twice")
                rows[line["row"]] = value
    except (OSError, KeyError, ValueError, IndexError, csv.Error) as error:
        raise SizingError(f"cannot read the {bench} values {path}: {error}") from error
    if not found:
        raise SizingError(f"{path} holds no value of the {bench} rows")
    return found


def crossing_values(path):
    return bench_values(path, CROSSING_ROWS, "locked")


def band_rows():
    """Rows of the specification or of the crossing configuration that carry the lock testbench's band."""
    rows = {**specification(), **specification(CROSSED)}
    return tuple(name for name, row in rows.items() if row.get("figure") == BAND_FIGURE)


def lock_values(path):
    """The lock testbench's rows by condition, with its band under "band" where the specification has a row for it."""
    bands = band_rows()
    found = bench_values(path, LOCK_ROWS + bands, "lock")
    for rows in found.values():
        for name in bands:
            if name in rows:
                rows["band"] = rows.pop(name)
    return found


def pm_values(path):
    return bench_values(path, PM_ROWS, "pm")


def row_misses(values, names, conditions=None):
    """Every (condition, row, value, limit text) outside its row's limit, by the locked specification.
    A condition named in conditions but absent from the values misses every row."""
    rows_of = specification()
    misses = []
    for condition in values if conditions is None else conditions:
        rows = values.get(condition, {})
        for name in names:
            row = rows_of[name]
            if row.get("stretch"):
                continue
            if name not in rows:
                misses.append((condition, name, math.nan, "no value"))
            elif "min" in row and rows[name] < row["min"]:
                misses.append((condition, name, rows[name], f"at least {row['min']:g}"))
            elif "max" in row and rows[name] > row["max"]:
                misses.append((condition, name, rows[name], f"at most {row['max']:g}"))
    return misses


def crossing_misses(values):
    return row_misses(values, CROSSING_ROWS)


def miss_listing(misses):
    return listing(f"{name} at {condition} ({value:g} against {limit})" for condition, name, value, limit in misses)


def crossing_statements(path):
    if path is None:
        return {"crossings": "", "crossing_misses": "", "crossings_file": ""}
    values = crossing_values(path)
    order = [condition for condition in CONDITIONS if condition in values]
    head = ("Condition", "Band", "In lock", "Swing (mV)", "I/Q error (°)", "10 GHz rej. (dB)", "20 GHz rej. (dB)",
            "Core (mA)", "Peak Vce (V)")
    formats = ("{:.0f}", "{:.0f}", "{:.0f}", "{:.2f}", "{:.1f}", "{:.0f}", "{:.2f}", "{:.3f}")
    rows = [(condition, *(fmt.format(values[condition][name]) if name in values[condition] else "" for name, fmt in
                          zip(CROSSING_ROWS, formats))) for condition in order]
    misses = crossing_misses({condition: values[condition] for condition in order})
    return {"crossings": simple_table(head, rows), "crossings_file": str(path),
            "crossing_misses": miss_listing(misses) or "none"}


# -----------------------------------------------------------------------------
# Lock and pm testbenches
# -----------------------------------------------------------------------------

LOCK_COLUMNS    = (("band", "Band", "{:.0f}"), ("lock_low_edge", "Low edge (GHz)", "{:.3f}"),
                   ("lock_high_edge", "High edge (GHz)", "{:.3f}"), ("lock_range", "Range (%)", "{:.2f}"))
PM_COLUMNS      = (("pm_transfer", "PM transfer (dB)", "{:.2f}"),)


def lock_pm_statements(lock_path, pm_path):
    """The lock and pm testbenches at every condition, and every row that they miss."""
    found = {"testbenches": "", "testbench_misses": "", "testbench_files": "", "bench_range_least": "",
             "bench_range_least_pct": "", "bench_low_worst": "", "bench_low_worst_ghz": "", "bench_high_worst": "",
             "bench_high_worst_ghz": ""}
    if lock_path is None and pm_path is None:
        return found
    values = {condition: {} for condition in CONDITIONS}
    columns, misses, files = [], [], []
    for path, read, names, chosen in ((lock_path, lock_values, LOCK_ROWS, LOCK_COLUMNS),
                                      (pm_path, pm_values, PM_ROWS, PM_COLUMNS)):
        if path is None:
            continue
        given = read(path)
        for condition in CONDITIONS:
            values[condition].update(given.get(condition, {}))
        columns += [column for column in chosen if column[0] != "band" or any("band" in rows for rows in
                                                                              given.values())]
        misses += row_misses(given, names, CONDITIONS)
        files.append(f"``{path}``")

    misses.sort(key=lambda miss: CONDITIONS.index(miss[0]))
    table = [(condition, *(fmt.format(values[condition][name]) if name in values[condition] else "no value"
                           for name, _, fmt in columns)) for condition in values]
    found.update({"testbenches": simple_table(("Condition", *(title for _, title, _ in columns)), table),
                  "testbench_misses": miss_listing(misses) or "none", "testbench_files": listing(files)})

    ranges = {condition: rows["lock_range"] for condition, rows in values.items() if "lock_range" in rows}
    lows = {condition: rows["lock_low_edge"] for condition, rows in values.items() if "lock_low_edge" in rows}
    highs = {condition: rows["lock_high_edge"] for condition, rows in values.items() if "lock_high_edge" in rows}
    if ranges:
        found["bench_range_least"] = least(ranges)
        found["bench_range_least_pct"] = f"{ranges[least(ranges)]:.2f}"
    if lows:
        found["bench_low_worst"] = greatest(lows)
        found["bench_low_worst_ghz"] = f"{lows[greatest(lows)]:.3f}"
    if highs:
        found["bench_high_worst"] = least(highs)
        found["bench_high_worst_ghz"] = f"{highs[least(highs)]:.3f}"
    return found


# -----------------------------------------------------------------------------
# Formula against the lock testbench
# -----------------------------------------------------------------------------

def band_code(value, condition, design=DESIGN):
    if not (value == int(value) and 0 <= value <= design.top_code):
        raise SizingError(f"the band {value:g} at {condition} is not a code of the bank (0 to {design.top_code})")
    return int(value)


def calibrated_bands(locks, crossings=None, design=DESIGN):
    """{condition: band code} of the lock testbench, or of the locked one's calibration where the lock gives none."""
    found = {}
    for condition, rows in locks.items():
        value = rows.get("band", (crossings or {}).get(condition, {}).get("band"))

        # The lock post gives band -1 where its calibration found none, and the formula stays at the nominal code
        if value is not None and value != -1:
            found[condition] = band_code(value, condition, design)
    return found


def agreement(ratio):
    low, high = AGREEMENT
    return low <= ratio <= high


@dataclass(frozen=True)
class Agreement:
    condition: str
    code: int                   # band at which the formula is taken
    measured: float             # %, lock.range_pct, nan where the testbench gave none
    formula: float              # %, trap tail, nan where the ring does not run at the code
    quality: float = math.nan   # Q_T of the loaded tank at the code

    @property
    def ratio(self):
        return self.measured / self.formula

    @property
    def compared(self):
        return math.isfinite(self.measured) and math.isfinite(self.formula)

    @property
    def agrees(self):
        return self.compared and agreement(self.ratio)


def agreements(study, locks, bands):
    """The formula against the lock testbench at tt, slow and fast, and at every other condition with a value."""
    found = []
    for condition in CONDITIONS:
        if condition not in SIGNED_OFF and condition not in locks:
            continue
        code = bands.get(condition, study.design.nominal_code)
        formula = lock(study, condition, code)
        found.append(Agreement(condition, code, locks.get(condition, {}).get("lock_range", math.nan),
                               formula.range_trap * 100 if formula else math.nan,
                               formula.tank.quality if formula else math.nan))
    return found


def worst_ratio(rows):
    """The compared row whose ratio lies furthest from 1 either way, the first on a tie."""
    compared = {index: abs(math.log(row.ratio)) if row.ratio > 0 else math.inf
                for index, row in enumerate(rows) if row.compared}
    return rows[greatest(compared)] if compared else None


def agreement_lines(rows):
    lines = []
    for row in rows:
        if row.compared:
            verdict = "agrees" if row.agrees else "disagrees"
            lines.append(f"Lock range ratio at {row.condition}: {row.ratio:.2f} ({row.measured:.2f} % on the "
                         f"lock testbench, {row.formula:.2f} % by formula at code {row.code}), {verdict}")
        else:
            reason = "no testbench value" if not math.isfinite(row.measured) else f"no formula at code {row.code}"
            lines.append(f"Lock range ratio at {row.condition}: not compared ({reason})")
    return lines


def agreement_statements(rows, path, locks=None, bands=None):
    found = {"agreement": "", "agreement_file": "", "agree_at": "", "disagree_at": "", "not_compared": "",
             "ratio_worst": "", "ratio_worst_at": "", "at_nominal": "", "borrowed_bands": "",
             "agreement_low": f"{AGREEMENT[0]:g}", "agreement_high": f"{AGREEMENT[1]:g}"}
    if path is None:
        return found
    locks, bands = locks or {}, bands or {}
    head = ("Condition", "Band", "Q_T", "Formula (%)", "Testbench (%)", "Ratio", "Agrees")
    table = [(row.condition, row.code, f"{row.quality:.2f}" if math.isfinite(row.quality) else "",
              f"{row.formula:.2f}" if math.isfinite(row.formula) else "not run",
              f"{row.measured:.2f}" if math.isfinite(row.measured) else "no value",
              f"{row.ratio:.2f}" if row.compared else "", yes(row.agrees) if row.compared else "")
             for row in rows]
    found.update({"agreement": simple_table(head, table), "agreement_file": str(path),
                  "agree_at": listing(row.condition for row in rows if row.agrees),
                  "disagree_at": listing(f"{row.condition} ({row.ratio:.2f})" for row in rows
                                         if row.compared and not row.agrees),
                  "not_compared": listing(row.condition for row in rows if not row.compared),
                  "at_nominal": listing(row.condition for row in rows
                                        if math.isfinite(row.measured) and row.condition not in bands),
                  "borrowed_bands": listing(condition for condition in bands
                                            if "band" not in locks.get(condition, {}))})
    worst = worst_ratio(rows)
    if worst:
        found["ratio_worst"], found["ratio_worst_at"] = f"{worst.ratio:.2f}", worst.condition
    return found


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

VCE_LIMIT = 1.4                 # V, the vce_peak row

SECTIONS = (("spiral", "Spiral at 30 GHz"), ("budget", "Node capacitance at 30 GHz, one tank node"),
            ("conductance", "Node conductance at 30 GHz, one tank node"),
            ("tank", "Loaded tank without negative resistance"), ("filters", "Tail trap and notch"),
            ("common", "Tank common and differential mode"), ("limiter", "Limiter, ideal tails"),
            ("mirrored", "Limiter, tail mirror units"), ("trapped", "Limiter, tail trap"), ("product", "Lock range against 10 GHz rejection"),
            ("lock", "Lock range by formula at the nominal code"), ("bank", "Band bank"),
            ("bank_check", "Band bank step model against the tank run (GHz)"),
            ("freerun", "Free-running frequency (GHz) against band code"),
            ("freerun_summary", "Code nearest 30 GHz"), ("scan", "Injected ring at the middle locked code"),
            ("near", "Injected ring near each locked run"), ("edges", "Lock edges at the middle code"),
            ("ends", "End codes with the spiral capacitance scaled"), ("faults", "Expected figures of the faults"),
            ("resonance", "Spiral self-resonance as the circuit drives it"), ("saturation", "Mirror saturation voltage"),
            ("headroom", "Tail nodes (V) and their margin over saturation"), ("tightest", "Tightest tail node"),
            ("current", "Supply current by branch"), ("port", "Mixer LO-port load at 30 GHz"),
            ("offset", "Limiter offset budget for 20 dB at 20 GHz"), ("mismatch", "Limiter mismatch"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Tripler sizing figures from the kit's models")
    parser.add_argument("--folder", type=Path, default=Path("build/work/sizing"))
    parser.add_argument("--report", type=Path, help="write the datasheet here")
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice processes")
    parser.add_argument("--crossings", type=Path, help="signoff's values.csv of the locked testbench at the crossings")
    parser.add_argument("--lock", type=Path, help="signoff's values.csv of the lock testbench at the crossings")
    parser.add_argument("--pm", type=Path, help="signoff's values.csv of the pm testbench at the crossings")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        # The datasheet names its commit, so fail before the runs rather than after
        commit = inductor.source_commit() if arguments.report else None

        # Testbench values are read first for the same reason, and the lock bands add tank codes to the runs
        crossed = crossing_values(arguments.crossings) if arguments.crossings else None
        locks = lock_values(arguments.lock) if arguments.lock else {}
        if arguments.pm:
            pm_values(arguments.pm)
        bands = calibrated_bands(locks, crossed)
        study = run_study(arguments.folder, arguments.jobs, lock_bands=bands)

        # Kept with the runs, so that a failing table can be mended without running them again
        with open(arguments.folder / "study.pickle", "wb") as file:
            pickle.dump(study, file)
        found = tables(study)
        statements = facts(study)
        statements.update(crossing_statements(arguments.crossings))
        statements.update(lock_pm_statements(arguments.lock, arguments.pm))
        compared = agreements(study, locks, bands) if arguments.lock else []
        statements.update(agreement_statements(compared, arguments.lock, locks, bands))
    except (SizingError, kitsim.KitError, limiter.LimiterError, RuntimeError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    for key, title in SECTIONS:
        print(f"{title}\n\n{found[key]}\n")
    print(f"Phase-noise penalty of the x{HARMONIC} multiplier: {statements['penalty_db']} dB")
    print(f"Mixer load constants within {statements['tolerance_pct']} % of tt: {yes(statements['load_ok'])}")
    for line in agreement_lines(compared):
        print(line)
    print(f"Run time {study.seconds / 60:.1f} min with {arguments.jobs} ngspice processes")

    if arguments.report:
        command = f"{COMMAND} --folder {arguments.folder} --report {arguments.report} --jobs {arguments.jobs}"
        for option in ("crossings", "lock", "pm"):
            if getattr(arguments, option):
                command += f" --{option} {getattr(arguments, option)}"
        text = render("sizing.rst.j2", commit=commit, command=command, jobs=arguments.jobs,
                      design=design_table(study.design), tables=found, **statements)
        arguments.report.parent.mkdir(parents=True, exist_ok=True)
        arguments.report.write_text(text)
    if not statements["load_ok"]:
        print(f"sizing: LOAD_OHM or LOAD_FARAD is more than {statements['tolerance_pct']} % from the mixer port "
              "at tt", file=sys.stderr)
        return 1
    return 0
