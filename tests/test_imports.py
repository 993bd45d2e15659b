# -----------------------------------------------------------------------------
# test_imports.py          The library never imports a block
# -----------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "imports"
DYNAMIC = ("import_module", "__import__")


class ImportCheckError(RuntimeError):
    pass


def imported(path, tree, top):
    """(line, module) of every import in one module, relative ones resolved against its package."""
    package = list(path.parent.relative_to(top).parts)
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from ((node.lineno, alias.name) for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            # A relative import that climbs above the top package resolves from the top
            base = package[:max(0, len(package) - node.level + 1)] if node.level else []
            names = [node.module] if node.module else [alias.name for alias in node.names]
            yield from ((node.lineno, ".".join(base + [name])) for name in names)
        elif isinstance(node, ast.Call) and node.args:
            function = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
            argument = node.args[0]
            if function in DYNAMIC and isinstance(argument, ast.Constant) and isinstance(argument.value, str):
                yield node.lineno, argument.value


def block_imports(folder):
    """Every import of blocks in the modules under folder, as 'path:line: module'."""
    folder = Path(folder)
    modules = sorted(folder.rglob("*.py")) if folder.is_dir() else []
    if not modules:
        raise ImportCheckError(f"no Python module under {folder}")
    found = []
    for path in modules:
        try:
            tree = ast.parse(path.read_text(encoding="utf-8"), filename=str(path))
        except (OSError, UnicodeDecodeError, SyntaxError, ValueError) as error:
            raise ImportCheckError(f"{path}: its imports cannot be read ({error})") from error
        for line, module in imported(path, tree, folder.parent):
            if module == "blocks" or module.startswith("blocks."):
                found.append(f"{path.relative_to(folder.parent)}:{line}: {module}")
    return found


# -----------------------------------------------------------------------------
# The library
# -----------------------------------------------------------------------------

def test_library_imports_no_block():
    assert block_imports(ROOT / "gaitrip") == []


def test_scan_sees_the_relative_imports_inside_blocks():
    found = block_imports(ROOT / "blocks")

    assert any(entry.startswith("blocks/tripler/sizing/study.py:") and entry.endswith(": blocks.tripler.benches")
               for entry in found)


# -----------------------------------------------------------------------------
# Planted cases
# -----------------------------------------------------------------------------

def test_names_that_only_start_like_blocks_pass():
    assert block_imports(CASES / "clean" / "gaitrip") == []


@pytest.mark.parametrize("case, expected", [
    ("absolute", "gaitrip/__init__.py:2: blocks.tripler.design"),
    ("nested", "gaitrip/__init__.py:2: blocks.tripler.design"),
    ("relative", "gaitrip/checks/__init__.py:1: blocks"),
    ("dynamic", "gaitrip/__init__.py:3: blocks.tripler"),
])
def test_each_form_of_import_is_found(case, expected):
    assert block_imports(CASES / case / "gaitrip") == [expected]


def test_garbled_module_fails():
    with pytest.raises(ImportCheckError, match="cannot be read"):
        block_imports(CASES / "garbled" / "gaitrip")


def test_undecodable_module_fails(tmp_path):
    package = tmp_path / "gaitrip"
    package.mkdir()
    (package / "__init__.py").write_bytes(b"import os\n\xff\xfe\n")
    with pytest.raises(ImportCheckError, match="cannot be read"):
        block_imports(package)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(ImportCheckError, match="no Python module"):
        block_imports(tmp_path / "absent")
    with pytest.raises(ImportCheckError, match="no Python module"):
        block_imports(tmp_path)
