# -----------------------------------------------------------------------------
# figures.py               Reader of figures printed by ngspice
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path


class FigureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Patterns
# -----------------------------------------------------------------------------

# Any line matching one of these fails the whole log. They are kept narrow so
# that a figure such as "error_pct = 1.5" is still read as a figure.
NGSPICE_ERROR_PATTERNS = [
    re.compile(r"\berror\s*:", re.IGNORECASE),
    re.compile(r"^\s*error\b(?!\s*=)", re.IGNORECASE),
    re.compile(r"\bERROR\b"),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"\bcould not find\b", re.IGNORECASE),
    re.compile(r"\bno such vector\b", re.IGNORECASE),
    re.compile(r"\btimestep too small\b", re.IGNORECASE),
    re.compile(r"\bsimulation interrupted\b", re.IGNORECASE),
    re.compile(r"\bno simulations run\b", re.IGNORECASE),
    re.compile(r"\bsimulation\(s\) aborted\b", re.IGNORECASE),
    re.compile(r"^\s*\.?meas(ure)?\b.*\bfailed\b", re.IGNORECASE),
]

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"

FIGURE_LINE = re.compile(r"^\s*(?P<name>[^\s=]+)\s*=\s*(?P<value>.*?)\s*$")

# ngspice appends the abscissa of a measure (at=, from= to=, targ= trig=)
PLAIN_VALUE = re.compile(
    rf"^(?P<number>{NUMBER})"
    rf"(?:\s+(?:at|from|to|targ|trig)\s*=\s*{NUMBER})*$",
    re.IGNORECASE,
)


# -----------------------------------------------------------------------------
# Log reader
# -----------------------------------------------------------------------------

def _load(text_or_path, source):
    # A str is taken as a path only when it cannot be a log (one line, no
    # "="), so pass a Path when the file name is unusual.
    is_path = isinstance(text_or_path, os.PathLike) or (
        isinstance(text_or_path, str)
        and text_or_path.strip()
        and "\n" not in text_or_path
        and "=" not in text_or_path
    )
    if not is_path:
        return str(text_or_path), source or "<text>"

    path = Path(text_or_path)
    source = source or str(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        reason = error.strerror or error
        raise FigureError(f"{source}: cannot read log ({reason})") from error
    return text, source


def _check_names(names):
    if isinstance(names, str):
        raise TypeError("names must be a list of figure names, not a str")
    names = list(names)
    if not names:
        raise ValueError("no figure names given")
    return names


def read_figures(text_or_path, names, *, source=None):
    names = _check_names(names)
    text, source = _load(text_or_path, source)
    if not text.strip():
        raise FigureError(f"{source}: log is empty")

    # ngspice errors
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        if any(pattern.search(line) for pattern in NGSPICE_ERROR_PATTERNS):
            raise FigureError(
                f"{source}:{number}: ngspice reported an error: {line.strip()}"
            )

    # Expected figures
    # ngspice folds .meas names to lower case, so names match without case.
    wanted = {name.lower(): name for name in names}
    found = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE_LINE.match(line)
        if not match or match["name"].lower() not in wanted:
            continue
        name = wanted[match["name"].lower()]

        value = PLAIN_VALUE.match(match["value"])
        figure = float(value["number"]) if value else math.nan
        if not math.isfinite(figure):
            shown = repr(match["value"]) if match["value"] else "empty"
            raise FigureError(
                f"{source}:{number}: figure {name} is not a finite number "
                f"({shown})"
            )

        if name in found and found[name][0] != figure:
            raise FigureError(
                f"{source}:{number}: figure {name} printed twice with "
                f"different values ({found[name][0]!r} on line "
                f"{found[name][1]}, {figure!r} here)"
            )
        found.setdefault(name, (figure, number))

    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{source}: figure {', '.join(missing)} not found")

    return {name: found[name][0] for name in names}


# -----------------------------------------------------------------------------
# ngspice runner
# -----------------------------------------------------------------------------

def run_ngspice(deck_path, *, cwd=None, timeout_s=300.0, names=(),
                ngspice="ngspice"):
    names = _check_names(names)
    deck = Path(deck_path)
    source = str(deck)
    if not (Path(cwd or ".") / deck).is_file():
        raise FigureError(f"{source}: deck not found")

    # Pin ngspice to one thread so that parallel benches do not oversubscribe.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            [ngspice, "-b", str(deck)],
            cwd=cwd,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.PIPE,
            timeout=timeout_s,
        )
    except FileNotFoundError as error:
        raise FigureError(
            f"{source}: simulator {ngspice!r} not found"
        ) from error
    except subprocess.TimeoutExpired as error:
        raise FigureError(
            f"{source}: {ngspice} timed out after {timeout_s:g} s"
        ) from error
    except OSError as error:
        raise FigureError(
            f"{source}: cannot start {ngspice} ({error})"
        ) from error

    # ngspice writes its notes to stderr, which could land inside a figure's
    # line on a shared pipe, so figures come from stdout alone and errors are
    # looked for in both.
    output = result.stdout.decode("utf-8", errors="replace")
    errors = result.stderr.decode("utf-8", errors="replace")
    if result.returncode != 0:
        tail = "\n".join((output + "\n" + errors).strip().splitlines()[-5:])
        raise FigureError(
            f"{source}: {ngspice} exited with code {result.returncode}\n{tail}"
        )
    for number, line in enumerate(errors.splitlines(), start=1):
        if any(pattern.search(line) for pattern in NGSPICE_ERROR_PATTERNS):
            raise FigureError(
                f"{source}: stderr line {number}: ngspice reported an error: "
                f"{line.strip()}"
            )
    return read_figures(output, names, source=source)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gaitrip.measure.figures",
        description="Read figures from an ngspice log.",
    )
    parser.add_argument("log", type=Path, help="ngspice log file")
    parser.add_argument("names", nargs="+", metavar="NAME", help="figure name")
    arguments = parser.parse_args(argv)

    try:
        figures = read_figures(arguments.log, arguments.names)
    except FigureError as error:
        print(error, file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
