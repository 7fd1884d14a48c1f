# =============================================================================
# test_kit_imports.py   No two kit modules import each other
# =============================================================================

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = ROOT / "handoffaudit" / "kit"
PACKAGE = "handoffaudit.kit"


def package_sources(folder=KIT, package=PACKAGE):
    paths = sorted(Path(folder).glob("*.py"))
    if not paths:
        raise FileNotFoundError(f"no modules in {folder}")
    return {package if path.stem == "__init__" else f"{package}.{path.stem}": path.read_text()
            for path in paths}


def imported_modules(name, text, modules, package=PACKAGE):
    """Modules of the package that one module imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(text, filename=name)):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                # the package's __init__ resolves from itself, not its parent
                parts = name.split(".")
                base = parts[:len(parts) - node.level + (name == package)]
                source = ".".join(base + ([node.module] if node.module else []))
            else:
                source = node.module
            found.add(source)
            found.update(f"{source}.{alias.name}" for alias in node.names)
    return {module for module in found if module in modules and module != name}


def mutual_imports(sources, package=PACKAGE):
    """Pairs of modules, in name order, that import each other."""
    graph = {name: imported_modules(name, text, set(sources), package)
             for name, text in sources.items()}
    return sorted({tuple(sorted((first, second)))
                   for first, targets in graph.items() for second in targets
                   if first in graph.get(second, set())})


# -----------------------------------------------------------------------------
# Kit package
# -----------------------------------------------------------------------------

def test_kit_modules_are_read():
    sources = package_sources()
    assert {f"{PACKAGE}.extract", f"{PACKAGE}.wiring", f"{PACKAGE}.common"} <= set(sources)


def test_no_two_kit_modules_import_each_other():
    assert mutual_imports(package_sources()) == []


def test_extract_and_wiring_share_common():
    sources = package_sources()
    modules = set(sources)
    extract = imported_modules(f"{PACKAGE}.extract", sources[f"{PACKAGE}.extract"], modules)
    wiring = imported_modules(f"{PACKAGE}.wiring", sources[f"{PACKAGE}.wiring"], modules)
    assert {f"{PACKAGE}.common", f"{PACKAGE}.wiring"} <= extract
    assert f"{PACKAGE}.common" in wiring and f"{PACKAGE}.extract" not in wiring


# -----------------------------------------------------------------------------
# Planted cases
# -----------------------------------------------------------------------------

ALPHA = "from handoffaudit.kit.beta import value\n"
BETA = "def late():\n    from handoffaudit.kit import alpha\n    return alpha\n"
ONE_WAY = "import os\n"


@pytest.mark.parametrize("order", [("alpha", "beta"), ("beta", "alpha")])
def test_planted_pair_is_flagged_in_either_order(order):
    texts = {"alpha": ALPHA, "beta": BETA}
    sources = {f"{PACKAGE}.{name}": texts[name] for name in order}
    assert mutual_imports(sources) == [(f"{PACKAGE}.alpha", f"{PACKAGE}.beta")]


def test_planted_relative_pair_is_flagged():
    sources = {f"{PACKAGE}.alpha": "from .beta import value\n",
               f"{PACKAGE}.beta": "from . import alpha\n"}
    assert mutual_imports(sources) == [(f"{PACKAGE}.alpha", f"{PACKAGE}.beta")]


def test_planted_plain_import_pair_is_flagged():
    sources = {f"{PACKAGE}.alpha": "import handoffaudit.kit.beta\n",
               f"{PACKAGE}.beta": "def late():\n    import handoffaudit.kit.alpha\n"}
    assert mutual_imports(sources) == [(f"{PACKAGE}.alpha", f"{PACKAGE}.beta")]


def test_one_way_import_passes():
    sources = {f"{PACKAGE}.alpha": ALPHA, f"{PACKAGE}.beta": ONE_WAY}
    assert mutual_imports(sources) == []


def test_garbled_module_fails():
    sources = {f"{PACKAGE}.alpha": ALPHA, f"{PACKAGE}.beta": "from handoffaudit.kit import (\n"}
    with pytest.raises(SyntaxError):
        mutual_imports(sources)


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        package_sources(tmp_path / "nokit")
