# =============================================================================
# test_package_imports.py   Lower packages never import the upper ones
# =============================================================================

from pathlib import Path

import pytest

from tests.test_kit_imports import imported_modules, package_sources

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "handoffaudit"

# spice must not import ibis either, because ibis.table imports spice.output
BANNED = {
    "solver": ("characterise",),
    "spice":  ("characterise", "solver", "ibis"),
    "ibis":   ("characterise", "solver"),
}


class PackageTree:
    """Every module name at or below one of the given packages."""

    def __init__(self, *packages):
        self.packages = packages

    def __contains__(self, module):
        return any(module == package or module.startswith(package + ".")
                   for package in self.packages)


def banned_imports(sources, package, banned):
    """(module, imported module) pairs of the package's modules that import a banned one."""
    tree = PackageTree(*(f"handoffaudit.{name}" for name in banned))
    return sorted((name, module) for name, text in sources.items()
                  for module in imported_modules(name, text, tree, package))


def sources_of(name, root=SOURCE):
    return package_sources(Path(root) / name, f"handoffaudit.{name}")


# -----------------------------------------------------------------------------
# Packages of the project
# -----------------------------------------------------------------------------

def test_lower_packages_are_read():
    modules = set()
    for name in BANNED:
        modules |= set(sources_of(name))
    assert {"handoffaudit.solver.deck", "handoffaudit.solver.pad",
            "handoffaudit.spice.runner", "handoffaudit.spice.output",
            "handoffaudit.ibis.table"} <= modules


def test_solver_imports_are_seen():
    sources = sources_of("solver")
    tree = PackageTree("handoffaudit.spice", "handoffaudit.ibis")
    deck = imported_modules("handoffaudit.solver.deck", sources["handoffaudit.solver.deck"],
                            tree, "handoffaudit.solver")
    pad = imported_modules("handoffaudit.solver.pad", sources["handoffaudit.solver.pad"],
                           tree, "handoffaudit.solver")
    assert {"handoffaudit.spice.runner", "handoffaudit.spice.output"} <= deck
    assert "handoffaudit.ibis.table" in pad


@pytest.mark.parametrize("package", sorted(BANNED))
def test_no_upward_import(package):
    assert banned_imports(sources_of(package), f"handoffaudit.{package}",
                          BANNED[package]) == []


# -----------------------------------------------------------------------------
# Planted cases
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, imported", [
    ("from handoffaudit.characterise.vi import interpolate\n",
     "handoffaudit.characterise.vi"),
    ("def late():\n    from handoffaudit.characterise import runner\n",
     "handoffaudit.characterise"),
    ("def late():\n    import handoffaudit.characterise.runner\n",
     "handoffaudit.characterise.runner"),
    ("from ..characterise import vi\n", "handoffaudit.characterise"),
    ("from .. import characterise\n", "handoffaudit.characterise"),
    ("import handoffaudit.characterise.nokit\n", "handoffaudit.characterise.nokit"),
])
def test_planted_upward_import_is_flagged(text, imported):
    sources = {"handoffaudit.solver.deck": "import numpy as np\n",
               "handoffaudit.solver.pad": text}
    found = banned_imports(sources, "handoffaudit.solver", BANNED["solver"])
    assert ("handoffaudit.solver.pad", imported) in found
    assert all(name == "handoffaudit.solver.pad" for name, _ in found)


def test_planted_package_init_is_flagged():
    sources = {"handoffaudit.spice": "from ..solver import SolverError\n"}
    assert banned_imports(sources, "handoffaudit.spice", BANNED["spice"]) == [
        ("handoffaudit.spice", "handoffaudit.solver"),
        ("handoffaudit.spice", "handoffaudit.solver.SolverError"),
    ]


def test_downward_and_sibling_imports_pass():
    sources = {"handoffaudit.solver.deck": "from handoffaudit.spice import runner\n"
                                           "from handoffaudit.solver.pad import SolverError\n",
               "handoffaudit.solver.pad": "from handoffaudit.ibis.table import interpolate\n",
               "handoffaudit.solver.loads": "import handoffaudit.characterised\n"}
    assert banned_imports(sources, "handoffaudit.solver", BANNED["solver"]) == []


def test_garbled_module_fails():
    sources = {"handoffaudit.ibis.table": "from handoffaudit.spice.output import (\n"}
    with pytest.raises(SyntaxError):
        banned_imports(sources, "handoffaudit.ibis", BANNED["ibis"])


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sources_of("spice", tmp_path / "nokit")
