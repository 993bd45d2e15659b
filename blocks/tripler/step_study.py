# -----------------------------------------------------------------------------
# step_study.py            Longest transient step within tolerance
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from gaitrip import kitsim
from gaitrip.measure import lock
from gaitrip.measure.quadrature import WaveformError
from gaitrip.measure.figures import NGSPICE_ERROR_PATTERNS

from . import benches
from .design import CARRIER

ROOT            = Path(__file__).resolve().parents[2]
SIGNOFF         = ROOT / "signoff" / "tripler.toml"
COMMAND         = "python3 -m blocks.tripler.step_study"
INCLUDES        = ("build/netlists/tripler.spice", "build/models/inductor2.spice")
FOLDER          = "build/study/step"
STEPS           = (0.25, 0.5, 1.0)          # ps
CORNERS         = ("tt", "fast")
SEED            = 1                         # signoff's seed with --samples 0
TIMEOUT         = 6 * 3600                  # s, one ngspice run
EDGE            = 0.0005 * CARRIER / 1e9    # GHz at the output, 0.05 % of the carrier
SLACK           = 1e-9                      # of a limit, so that a difference on the limit passes

POST_LINE       = re.compile(r"(?P<name>\w+) = (?P<value>\S+)")
MEASURE         = re.compile(r"\bmeas(?:ure)?\s+(?:tran\s+)?(?P<name>\w+)", re.IGNORECASE)
PAUSED          = re.compile(r"\bpause requested\b", re.IGNORECASE)
INTERRUPTED     = re.compile(r"\bsimulation interrupted\b", re.IGNORECASE)
WATCH_STOP      = re.compile(r"^watch_stop = (?P<value>\S+)\s*$", re.MULTILINE)


class StudyError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Benches and tolerances
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Tolerance:
    name: str
    limit: float
    unit: str = ""
    edge: bool = False          # output frequency in GHz, which the trapezoidal rule reads low


@dataclass(frozen=True)
class Bench:
    name: str
    render: object              # deck text from keyword changes, of which step is one
    post: str                   # module of the post script
    record: str
    waves: str
    tolerances: tuple
    shown: tuple = ()           # printed in the table, not compared


LOCKED_TOLERANCES = (
    Tolerance("in_lock",        0),
    Tolerance("iq_error_deg",   0.1,    "deg"),
    Tolerance("reject_10g_db",  0.5,    "dB"),
    Tolerance("reject_20g_db",  0.5,    "dB"),
    Tolerance("swing_mvpk",     5.0,    "mV"),
    Tolerance("core_ma",        0.02,   "mA"),
    Tolerance("vce_peak_v",     0.005,  "V"),
    Tolerance("band",           0),
)

LOCK_TOLERANCES = (
    Tolerance("f_low_read_ghz", EDGE,   "GHz",  edge=True),
    Tolerance("f_high_read_ghz", EDGE, "GHz",  edge=True),
)

BENCHES = {
    "locked": Bench("locked", benches.locked, "gaitrip.measure.locked", benches.LOCKED["record"],
                    benches.LOCKED["waves"], LOCKED_TOLERANCES, ("drift_rad", "steps")),
    "lock":   Bench("lock", benches.lock, "gaitrip.measure.lock", benches.LOCK["record"], benches.LOCK["waves"],
                    LOCK_TOLERANCES, ("band", "range_pct", "tests", "deck_disagrees")),
}


def bench(name):
    try:
        return BENCHES[name]
    except KeyError:
        raise StudyError(f"no bench named {name!r}; known: {', '.join(BENCHES)}") from None


# -----------------------------------------------------------------------------
# Comparison against the shortest step
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    step: float                 # ps, the print step and the longest step of the transient
    figures: dict = field(default_factory=dict)
    simulated_ns: float = math.nan
    seconds: float = math.nan   # wall, ngspice alone
    failure: str = ""

    @property
    def label(self):
        return f"{self.bench} at {self.corner}, {self.step:g} ps"

    @property
    def seconds_per_ns(self):
        return self.seconds / self.simulated_ns if self.simulated_ns > 0 else math.nan


@dataclass(frozen=True)
class Verdict:
    tolerance: Tolerance
    reference: float
    value: float

    @property
    def difference(self):
        return self.value - self.reference

    @property
    def passed(self):
        return abs(self.difference) <= self.tolerance.limit * (1 + SLACK)


def corrected(frequency, step):
    """The frequency (Hz) that the trapezoidal rule, at the longest step given (s), reads as the one given."""
    try:
        return lock.trapezoidal(frequency, step)
    except WaveformError as error:
        raise StudyError(str(error)) from None


def figure(run, name):
    if run.failure:
        raise StudyError(f"{run.label} failed: {run.failure}")
    if name not in run.figures:
        raise StudyError(f"{run.label} has no {name}")
    value = run.figures[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{run.label}: {name} = {value!r} is not a number")
    return float(value)


def compared(run, tolerance):
    value = figure(run, tolerance.name)
    if tolerance.edge:
        return corrected(value * 1e9, run.step * 1e-12) / 1e9
    return value


def compare(tolerances, reference, run):
    """One verdict per tolerance of the run against the reference run."""
    if not tolerances:
        raise StudyError("no tolerance to compare against")
    return tuple(Verdict(tolerance, compared(reference, tolerance), compared(run, tolerance))
                 for tolerance in tolerances)


def judge(tolerances, runs, steps, corners):
    """{(step, corner): verdicts, or the reason that none could be drawn}, against the shortest step."""
    if not steps or not corners:
        raise StudyError("a study needs at least one step and one corner")
    shortest = min(steps)
    judged = {}
    for corner in corners:
        reference = runs.get((shortest, corner))
        for step in steps:
            run = runs.get((step, corner))
            if reference is None or run is None:
                missing = step if run is None else shortest
                judged[(step, corner)] = f"no run at {corner}, {missing:g} ps"
                continue
            try:
                judged[(step, corner)] = compare(tolerances, reference, run)
            except StudyError as error:
                judged[(step, corner)] = str(error)
    return judged


def choose(judged, steps, corners):
    """The longest step within every tolerance at every corner. Any run or figure missing fails the study."""
    if not steps or not corners:
        raise StudyError("a study needs at least one step and one corner")
    problems = []
    for step in sorted(steps):
        for corner in corners:
            found = judged.get((step, corner))
            if found is None:
                problems.append(f"{step:g} ps at {corner} was not judged")
            elif isinstance(found, str):
                problems.append(found)
            elif not found:
                problems.append(f"{step:g} ps at {corner}: no figure was compared")
    if problems:
        raise StudyError("; ".join(dict.fromkeys(problems)))
    passing = [step for step in steps
               if all(verdict.passed for corner in corners for verdict in judged[(step, corner)])]
    if not passing:
        raise StudyError("no step passes, not even the shortest against itself")
    return max(passing)


# -----------------------------------------------------------------------------
# Logs and post output
# -----------------------------------------------------------------------------

def may_fail(name, path=SIGNOFF):
    """Measures of the bench that signoff lets fail, as signoff's configuration names them."""
    try:
        configuration = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from error
    for entry in configuration.get("bench", []):
        if entry.get("name") == name:
            return tuple(entry.get("may_fail", ()))
    raise StudyError(f"{path} has no bench {name}")


def log_error(text, allowed=()):
    """The first error line of an ngspice log, a failed measure of an allowed name read over; None if clean."""
    paused = False
    for line in text.splitlines():
        if PAUSED.search(line):
            paused = True
            continue
        if not any(pattern.search(line) for pattern in NGSPICE_ERROR_PATTERNS):
            continue

        # Every "stop when" of the calibration pauses the transient, which
        # ngspice reports as an interrupted simulation. Only an interruption
        # that answers a requested pause is read over.
        if paused and INTERRUPTED.search(line):
            paused = False
            continue

        found = MEASURE.search(line)
        if found and found["name"].lower() in {name.lower() for name in allowed}:
            continue
        return line.strip()
    return None


def read_post(text):
    """{name: value} of a post script's output, failing on an empty output or a line that is no figure."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = POST_LINE.fullmatch(line.strip())
        if not match:
            raise StudyError(f"post printed a line that is no figure: {line.strip()[:60]}")
        try:
            value = float(match["value"])
        except ValueError:
            raise StudyError(f"post printed {match['name']} = {match['value']}, not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"post printed {match['name']} = {match['value']}, not a finite number")
        found[match["name"]] = value
    if not found:
        raise StudyError("post printed no figure")
    return found


def simulated_ns(figures, record):
    """Simulated time (ns): the post's figure, else the end of the record's watch, else nan."""
    if "simulated_ns" in figures:
        return figures["simulated_ns"]
    found = WATCH_STOP.search(record)
    if found:
        try:
            return float(found["value"]) * 1e9
        except ValueError:
            pass
    return math.nan


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def deck(bench, corner, step, includes):
    """The bench at the step, on the kit's sections for the corner, as kitsim writes its decks."""
    corner = kitsim.condition(corner)
    # kitsim's seed draws a mismatch sample, which signoff's --samples 0 does
    # not, so the fixed seed is written here as an option of its own.
    lines = [f"* {bench.name} ({corner.name}, step {step:g} ps, seed {SEED})", kitsim.header(corner).rstrip(),
             f".option seed={SEED}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [bench.render(step=f"{step:g}p").rstrip(), ".end", ""]
    return "\n".join(lines)


def run(bench, folder, corner, step, text, timeout=TIMEOUT):
    """One deck of the bench in a folder of its own: figures, simulated time and wall time."""
    folder = Path(folder)
    seconds = math.nan
    try:
        allowed = may_fail(bench.name)

        # Folder
        folder.mkdir(parents=True, exist_ok=True)
        for name in (bench.record, bench.waves, "run.log", "run.err", "post.log"):
            (folder / name).unlink(missing_ok=True)
        path = folder / f"{bench.name}_{corner}.sp"
        path.write_text(text)
        (folder / ".spiceinit").write_text(kitsim.spiceinit())

        # Simulation
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        began = time.monotonic()
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    capture_output=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise StudyError(f"ngspice timed out after {timeout:g} s") from None
        seconds = time.monotonic() - began
        output = result.stdout.decode("utf-8", errors="replace")
        errors = result.stderr.decode("utf-8", errors="replace")
        (folder / "run.log").write_text(output)
        (folder / "run.err").write_text(errors)
        if result.returncode != 0:
            raise StudyError(f"ngspice exited with code {result.returncode}")
        problem = log_error(output, allowed) or log_error(errors, allowed)
        if problem:
            raise StudyError(f"ngspice reported an error: {problem}")

        # Post
        result = subprocess.run([sys.executable, "-m", bench.post, str((folder / bench.record).resolve()),
                                 str((folder / bench.waves).resolve())], cwd=ROOT, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=600)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            tail = (result.stderr.strip().splitlines() or ["no message"])[-1]
            raise StudyError(f"post exited with code {result.returncode}: {tail}")
        figures = read_post(result.stdout)
        record = (folder / bench.record).read_text(errors="replace")
    except (StudyError, kitsim.KitError, OSError, subprocess.SubprocessError) as error:
        return Run(bench.name, corner, step, seconds=seconds, failure=str(error))
    return Run(bench.name, corner, step, figures, simulated_ns(figures, record), seconds)


def run_all(bench, folder, steps, corners, includes, jobs=1, timeout=TIMEOUT):
    """{(step, corner): Run}, each in folder/CORNER_STEPps, at most jobs at once."""
    missing = [str(path) for path in includes if not Path(path).is_file()]
    if missing:
        raise StudyError(f"include file missing: {', '.join(missing)}")

    # Every deck is rendered before the first run, so that a template edited
    # meanwhile cannot reach the later runs.
    texts = {(step, corner): deck(bench, corner, step, includes) for step in sorted(steps) for corner in corners}

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {(step, corner): pool.submit(run, bench, Path(folder) / f"{corner}_{step:g}ps", corner, step, text,
                                               timeout)
                   for (step, corner), text in texts.items()}
        return {key: future.result() for key, future in futures.items()}


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def cell(value, digits=6):
    return "-" if value is None or not math.isfinite(value) else f"{value:.{digits}g}"


def columns(bench):
    names = [tolerance.name for tolerance in bench.tolerances]
    names += [name for name in bench.shown if name not in names]
    return names


def table(bench, runs, judged, steps, corners, kept, problem, command):
    """Markdown of the figures and the verdicts of every run, and the step kept."""
    shortest = min(steps)
    edges = [tolerance.name for tolerance in bench.tolerances if tolerance.edge]
    names = columns(bench)
    lines = [f"# Transient step, {bench.name} bench", "",
             f"Steps of {', '.join(f'{step:g}' for step in sorted(steps))} ps at {', '.join(corners)}, on the "
             f"schematic, seed {SEED}, one ngspice thread per run. Each step is compared with the {shortest:g} ps run.",
             ""]
    if edges:
        lines += ["The trapezoidal rule reads an LC resonance low by about (2 pi f h)^2 / 12 at a longest step h, "
                  "so each edge is corrected to tan(pi f h) / (pi h) before it is compared.", ""]
    lines += [f"Made by `{command}`", ""]

    # Figures
    header = ["step ps", "corner", *names, *(f"{name} corrected" for name in edges), "simulated ns", "wall s",
              "s per ns"]
    lines += ["## Figures", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for step in sorted(steps):
        for corner in corners:
            found = runs.get((step, corner))
            if found is None or found.failure:
                reason = "not run" if found is None else f"failed: {found.failure}"
                lines.append(f"| {step:g} | {corner} | {reason} |" + " |" * (len(header) - 3))
                continue
            values = [cell(found.figures.get(name)) for name in names]
            for name in edges:
                try:
                    values.append(cell(corrected(found.figures[name] * 1e9, step * 1e-12) / 1e9))
                except (KeyError, StudyError):
                    values.append("-")
            values += [cell(found.simulated_ns, 4), cell(found.seconds, 4), cell(found.seconds_per_ns, 3)]
            lines.append(f"| {step:g} | {corner} | " + " | ".join(values) + " |")

    # Verdicts
    header = ["step ps", "corner", *(f"{tolerance.name} ±{tolerance.limit:g} {tolerance.unit}".rstrip()
                                     for tolerance in bench.tolerances), "all"]
    lines += ["", f"## Against the {shortest:g} ps run", "", "| " + " | ".join(header) + " |",
              "|" + "---|" * len(header)]
    for step in sorted(steps):
        for corner in corners:
            found = judged.get((step, corner))
            if not isinstance(found, tuple) or not found:
                reason = found if isinstance(found, str) else "not judged"
                lines.append(f"| {step:g} | {corner} |" + " |" * (len(header) - 3) + f" FAIL: {reason} |")
                continue
            values = [f"{verdict.difference:+.3g} {'pass' if verdict.passed else 'FAIL'}" for verdict in found]
            verdict = "pass" if all(item.passed for item in found) else "FAIL"
            lines.append(f"| {step:g} | {corner} | " + " | ".join(values) + f" | {verdict} |")

    # Step kept
    lines.append("")
    if problem:
        lines.append(f"No step kept: {problem}")
    else:
        lines.append(f"Longest step within every tolerance at {', '.join(corners)}: {kept:g} ps. The corners "
                     f"left out of the study can still refuse it.")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run a bench at several transient steps and keep "
                                     "the longest step whose figures hold to the shortest step's")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--steps", type=float, nargs="+", default=list(STEPS), help="longest steps, ps")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--folder", type=Path, default=Path(FOLDER))
    parser.add_argument("--table", type=Path, help="Markdown table; FOLDER/BENCH/table.md unless given")
    parser.add_argument("--include", nargs="+", default=list(INCLUDES), help="schematic netlist and spiral model")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="s, one ngspice run")
    arguments = parser.parse_args(argv)
    if any(not step > 0 for step in arguments.steps):
        parser.error("every step must be above 0 ps")
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    command = " ".join([COMMAND, shlex.join(sys.argv[1:] if argv is None else argv)])

    chosen = bench(arguments.bench)
    folder = arguments.folder / chosen.name
    steps = sorted(set(arguments.steps))
    corners = list(dict.fromkeys(arguments.corners))
    try:
        for corner in corners:
            kitsim.condition(corner)

        # Every run reads one copy of the circuit, whatever is rendered meanwhile
        copies = folder / "includes"
        copies.mkdir(parents=True, exist_ok=True)
        includes = []
        for path in map(Path, arguments.include):
            if not path.is_file():
                raise StudyError(f"include file missing: {path}")
            includes.append(Path(shutil.copyfile(path, copies / path.name)))
        runs = run_all(chosen, folder, steps, corners, includes, arguments.jobs, arguments.timeout)
    except (StudyError, kitsim.KitError, OSError) as error:
        print(f"step_study: {error}", file=sys.stderr)
        return 1

    judged = judge(chosen.tolerances, runs, steps, corners)
    kept, problem = None, ""
    try:
        kept = choose(judged, steps, corners)
    except StudyError as error:
        problem = str(error)

    path = arguments.table or folder / "table.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(table(chosen, runs, judged, steps, corners, kept, problem, command))
    for key in sorted(runs):
        found = runs[key]
        state = f"failed: {found.failure}" if found.failure else (f"{cell(found.simulated_ns, 4)} ns simulated in "
                                                                  f"{cell(found.seconds, 4)} s")
        print(f"{found.label}: {state}")
    print(f"table written to {path}")
    if problem:
        print(f"step_study: {chosen.name}: no step kept: {problem}", file=sys.stderr)
        return 1
    print(f"{chosen.name}: longest step within tolerance at {', '.join(corners)} {kept:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
