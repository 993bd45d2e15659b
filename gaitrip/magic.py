# -----------------------------------------------------------------------------
# magic.py                 Magic Tcl writer and runner
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

from . import kit


class MagicError(RuntimeError):
    pass


def um(value):
    return f"{round(value, 4):g}um"


def box_words(box):
    left, bottom, right, top = box
    if right <= left or top <= bottom:
        raise MagicError(f"empty box {box}")
    return " ".join(um(value) for value in (left, bottom, right, top))


class Script:
    """Tcl for one Magic session that draws a cell and writes its GDS."""

    def __init__(self):
        self.lines = ["drc off", "locking disable", "snap internal"]

    def __str__(self):
        return "\n".join(self.lines) + "\n"

    def read_readonly(self, gds):
        # Kit devices keep their own layers only when read this way.
        self.lines += ["gds readonly true", "gds rescale false", f"gds read {tcl_word(gds)}"]

    def new_cell(self, name):
        self.lines += [f"load {name} -silent", "box values 0 0 0 0"]

    def paint(self, layer, box):
        self.lines += [f"box values {box_words(box)}", f"paint {layer}"]

    def label(self, text, layer, box):
        self.lines += [f"box values {box_words(box)}", f"label {text} FreeSans 0.1um 0 0 0 c {layer}"]

    def place(self, cell, instance, x, y, orientation="0"):
        """An instance whose origin lands on (x, y) um, in Magic's orientation ('h' mirrors x, 'v' mirrors y)."""
        self.lines += ["box values 0 0 0 0", f"getcell {cell} {orientation} child 0 0 parent {um(x)} {um(y)}",
                       f"identify {instance}"]

    def write(self, cell, gds):
        self.lines += [f"load {cell}", "select top cell", f"save {cell}", f"gds write {tcl_word(gds)}", "quit -noprompt"]


def tcl_word(value):
    text = str(value)
    return "{" + text + "}" if re.search(r"[\s$\[\]{}\"\\;]", text) else text


def run(script, folder, name="layout"):
    """Run the script in an empty folder, so that no stale .mag is loaded."""
    magic = shutil.which("magic")
    if not magic:
        raise MagicError("magic is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    path = folder / f"{name}.tcl"
    path.write_text(str(script))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), path.name]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"Magic timed out on {path}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = re.search(r"(?im)^.*(error|couldn't|unknown|invalid|not found|bad |expected).*$", log)
    if result.returncode != 0 or trouble:
        raise MagicError(f"Magic failed on {path}: {trouble[0].strip() if trouble else 'exit ' + str(result.returncode)}")
    return log


def write_cell(name, draw, folder, gds, readonly=()):
    """Read the given GDS files as they are, draw the cell and write its GDS. Returns what draw returns."""
    script = Script()
    for path in sorted({Path(path).resolve() for path in readonly}):
        script.read_readonly(path)
    script.new_cell(name)
    drawn = draw(script)
    script.write(name, Path(gds).resolve())
    run(script, folder, name)
    return drawn
