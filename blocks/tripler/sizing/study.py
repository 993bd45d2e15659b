# -----------------------------------------------------------------------------
# study.py                 Kit runs of the sizing study
# -----------------------------------------------------------------------------

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from gaitrip import inductor
from gaitrip.characterise import bank as banks
from gaitrip.characterise import switch

from .. import benches, limiter, mixer_port, netlist
from ..design import DESIGN, Design
from . import CONDITIONS, SIGNED_OFF, faults, freerun, headroom, locked, networks, resonance, tank

OFFSETS           = (0.0, 5e-3, -10e-3, 10e-3, 15e-3, -20e-3, 20e-3, 25e-3, 30e-3, 35e-3, 40e-3, 50e-3)
OFFSET_CONDITIONS = ("tt", "slow")
SAMPLES           = 40
CAPACITANCE_SCALES = (0.7, 1.3)   # every spiral's capacitance, for the end codes of the bank


def render(folder, design=DESIGN):
    """Write the tripler netlist, the spiral model and the freerun bench, and return the includes and the bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic, model, bench = folder / "tripler.spice", folder / "inductor2.spice", folder / "freerun.sp"
    schematic.write_text(netlist.netlist(design))
    model.write_text(inductor.subcircuit())
    bench.write_text(benches.freerun())
    return (schematic, model), bench


def scaled_includes(folder, includes, scale):
    """The includes with the spiral model's capacitances scaled."""
    model = Path(folder) / f"inductor2_c{scale:g}.spice"
    model.write_text(inductor.subcircuit(scale))
    return (includes[0], model)


@dataclass
class Study:
    design: Design
    budgets: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)
    banks: dict = field(default_factory=dict)
    tanks: dict = field(default_factory=dict)
    limiters: dict = field(default_factory=dict)
    mirrored: dict = field(default_factory=dict)
    freeruns: dict = field(default_factory=dict)
    switches: dict = field(default_factory=dict)
    saturations: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    sweeps: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)
    trapped: dict = field(default_factory=dict)
    networks: dict = field(default_factory=dict)
    scans: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)
    ends: dict = field(default_factory=dict)
    faults: dict = field(default_factory=dict)
    resonances: dict = field(default_factory=dict)
    seconds: float = math.nan


class Pool:
    """Kit runs on a fixed number of ngspice processes, results by key."""

    def __init__(self, jobs):
        self.executor = ThreadPoolExecutor(max_workers=max(1, jobs))
        self.futures = {}

    def submit(self, key, function, *args, **keywords):
        self.futures[key] = self.executor.submit(function, *args, **keywords)

    def result(self, key):
        return self.futures[key].result()

    def close(self, failed=False):
        self.executor.shutdown(wait=True, cancel_futures=failed)


def limiter_keywords(design, drawn=False):
    """The limiter as harmonics() takes it. Drawn gives each half as its own instances."""
    if drawn:
        return {"emitters": design.limiter_emitters, "units": design.limiter_pair_units,
                "tail": design.limiter_current, "bias": design.bias}
    return {"emitters": design.limiter_emitters * design.limiter_pair_units, "tail": design.limiter_current,
            "bias": design.bias}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def submit_limiters(pool, folder, ppf, design):
    for condition in OFFSET_CONDITIONS:
        for seed in range(1, SAMPLES + 1):
            pool.submit(("sample", condition, seed), limiter.harmonics, folder / "mismatch" / condition / str(seed),
                        ppf, condition, seed=seed, **limiter_keywords(design, drawn=True))
    for condition in CONDITIONS:
        pool.submit(("mirrored", condition), limiter.harmonics, folder / "limiter_mirror" / condition, ppf,
                    condition, mirror=True, **limiter_keywords(design))
        pool.submit(("trapped", condition), limiter.harmonics, folder / "limiter_trap" / condition, ppf,
                    condition, mirror=True, trap=design.trap, **limiter_keywords(design))
    for condition in OFFSET_CONDITIONS:
        for offset in OFFSETS:
            pool.submit(("offset", condition, offset), limiter.harmonics,
                        folder / "offset" / condition / f"{offset * 1e3:g}mV", ppf, condition, offset=offset,
                        **limiter_keywords(design, drawn=True))


def submit_conditions(pool, folder, ppf, includes, design, lock_bands):
    for condition in CONDITIONS:
        band = (lock_bands[condition],) if condition in lock_bands else ()
        codes = tuple(dict.fromkeys(tank.tank_codes(design) + band))
        pool.submit(("limiter", condition), limiter.harmonics, folder / "limiter" / condition, ppf, condition,
                    **limiter_keywords(design))
        pool.submit(("tank", condition), networks.run_tank, folder / "tank" / condition, condition, includes, design,
                    codes)
        pool.submit(("budget", condition), tank.run_budget, folder / "budget" / condition, condition, includes,
                    design)
        pool.submit(("port", condition), mixer_port.port, condition, folder / "mixer_port" / condition)
        pool.submit(("bank", condition), banks.simulate, design.bank, condition, folder / "bank" / condition)
        pool.submit(("saturation", condition), headroom.run_saturation, folder / "saturation" / condition,
                    condition, design)
        pool.submit(("operating", condition), headroom.run_operating_point, folder / "operating" / condition,
                    condition, includes, design)
        pool.submit(("networks", condition), networks.run_networks, folder / "networks" / condition, condition,
                    includes, design)
    for condition in SIGNED_OFF:
        pool.submit(("switch", condition), switch.characterise, design.bank_switch_width,
                    design.bank_switch_fingers, design.bank_unit_ff, condition, folder / "switch" / condition)


def collect_freeruns(pool, folder, includes, codes):
    """Each condition's freerun, with its codes run one by one where the whole deck failed."""
    split = [condition for condition in CONDITIONS if pool.result(("freerun", condition)) is None]
    for condition in split:
        for code in codes:
            pool.submit(("code", condition, code), freerun.run_code,
                        folder / "freerun" / condition / f"code{code}", condition, code, includes)
    found = {}
    for condition in CONDITIONS:
        whole = pool.result(("freerun", condition))
        found[condition] = whole if whole else freerun.FreeRun(
            condition, tuple(pool.result(("code", condition, code)) for code in codes), split=True)
    return found


def submit_scans(pool, folder, includes, design):
    for condition in CONDITIONS:
        for code in design.bank.codes:
            pool.submit(("scan", condition, code), locked.run, folder / "lockscan" / condition / f"code{code}",
                        condition, code, locked.FREQUENCY, includes, design)
    for scale in (1.0, *CAPACITANCE_SCALES):
        pool.submit(("resonance", scale), resonance.self_resonances, folder / "resonance" / f"c{scale:g}", "tt",
                    includes if scale == 1.0 else scaled_includes(folder, includes, scale), design)
    for scale in CAPACITANCE_SCALES:
        scaled = scaled_includes(folder, includes, scale)
        for condition in CONDITIONS:
            for code in (0, design.top_code):
                pool.submit(("end", scale, condition, code), locked.run,
                            folder / "ends" / f"c{scale:g}" / condition / f"code{code}", condition, code,
                            locked.FREQUENCY, scaled, design)


def collect_scans(pool, folder, includes, found):
    """Each condition's run of locked codes, then the edges at its middle code."""
    design = found.design
    for condition in CONDITIONS:
        found.scans[condition] = locked.Scan(condition, tuple(pool.result(("scan", condition, code))
                                                              for code in design.bank.codes))
    for condition in CONDITIONS:
        scan = found.scans[condition]
        if not scan.runs():
            continue
        for side in (-1, 1):
            pool.submit(("edge", condition, side), locked.edge, folder / "edges" / condition / str(side), condition,
                        scan.middle(), side, includes, design)
    for scale in CAPACITANCE_SCALES:
        for condition in CONDITIONS:
            found.ends[(scale, condition)] = {code: pool.result(("end", scale, condition, code))
                                              for code in (0, design.top_code)}
    for condition in CONDITIONS:
        if found.scans[condition].runs():
            found.edges[condition] = tuple(pool.result(("edge", condition, side)) for side in (-1, 1))


def collect(pool, found):
    for condition in CONDITIONS:
        found.trapped[condition] = pool.result(("trapped", condition))
        found.networks[condition] = pool.result(("networks", condition))
        found.limiters[condition] = pool.result(("limiter", condition))
        found.mirrored[condition] = pool.result(("mirrored", condition))
        found.tanks[condition] = pool.result(("tank", condition))
        found.budgets[condition] = pool.result(("budget", condition))
        found.ports[condition] = pool.result(("port", condition))
        found.banks[condition] = pool.result(("bank", condition))
        found.saturations[condition] = pool.result(("saturation", condition))
        found.points[condition] = pool.result(("operating", condition))
    for condition in SIGNED_OFF:
        found.switches[condition] = pool.result(("switch", condition))
    for scale in (1.0, *CAPACITANCE_SCALES):
        found.resonances[scale] = pool.result(("resonance", scale))
    for condition in OFFSET_CONDITIONS:
        found.sweeps[condition] = [(offset, pool.result(("offset", condition, offset))) for offset in OFFSETS]
        found.samples[condition] = [pool.result(("sample", condition, seed)) for seed in range(1, SAMPLES + 1)]


def run_study(folder, jobs, design=DESIGN, lock_bands=None):
    """Every kit run of the report, with the loaded tank also at the lock testbench's band of each condition."""
    start = time.monotonic()
    folder = Path(folder)
    includes, bench = render(folder, design)
    ppf = folder / "ppf_array.spice"
    ppf.write_text(design.ppf.schematic())
    codes = list(design.bank.codes)
    found = Study(design)
    pool = Pool(jobs)
    try:
        # Longest first
        for condition in CONDITIONS:
            pool.submit(("freerun", condition), freerun.run, folder / "freerun" / condition, condition,
                        bench.read_text(), includes, codes)
        submit_scans(pool, folder, includes, design)
        submit_limiters(pool, folder, ppf, design)
        submit_conditions(pool, folder, ppf, includes, design, lock_bands or {})
        found.freeruns = collect_freeruns(pool, folder, includes, codes)
        collect_scans(pool, folder, includes, found)
        bands = {condition: found.scans[condition].middle() for condition in faults.CORNERS}
        faults.submit(pool, folder, includes, bands, design)
        collect(pool, found)
        found.faults = faults.collect(pool, bands, design)
    except BaseException:
        pool.close(failed=True)
        raise
    pool.close()
    found.seconds = time.monotonic() - start
    return found
