# -----------------------------------------------------------------------------
# conftest.py              Shared fixtures of the test suite
# -----------------------------------------------------------------------------

import os
import stat
import sys

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch, request):
    """The test module's FAKE script first on PATH as ngspice."""
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(request.module.FAKE.format(python=sys.executable))
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return monkeypatch


@pytest.fixture
def post_run(capsys):
    """A post script's main run on its arguments: exit code, printed figures and the captured text."""
    def run(main, *paths):
        code = main([str(path) for path in paths])
        printed = capsys.readouterr()
        figures = {}
        for line in printed.out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return code, figures, printed
    return run
