# =============================================================================
# test_columns.py   C_comp and [Package] columns by magnitude
# =============================================================================

from itertools import permutations

import pytest

from handoffaudit.characterise import build
from handoffaudit.ibis.model import Corners

# -----------------------------------------------------------------------------
# Corners.extremes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values", list(permutations((1.0, 2.0, 3.0))),
                         ids=lambda values: "-".join(f"{value:g}" for value in values))
def test_typ_kept_in_every_order(values):
    typ = values[0]
    assert Corners(*values).extremes() == Corners(typ, 1.0, 3.0)


def test_typ_greatest_equals_max():
    assert Corners(3.0, 1.0, 2.0).extremes() == Corners(3.0, 1.0, 3.0)
    assert Corners(3.0, 2.0, 1.0).extremes() == Corners(3.0, 1.0, 3.0)


def test_typ_least_equals_min():
    assert Corners(1.0, 2.0, 3.0).extremes() == Corners(1.0, 1.0, 3.0)
    assert Corners(1.0, 3.0, 2.0).extremes() == Corners(1.0, 1.0, 3.0)


def test_min_and_max_in_both_orders():
    assert Corners(2.0, 1.0, 3.0).extremes() == Corners(2.0, 1.0, 3.0)
    assert Corners(2.0, 3.0, 1.0).extremes() == Corners(2.0, 1.0, 3.0)


def test_close_values_keep_their_order():
    low, high = 1.117e-12, 1.117e-12 * (1 + 1e-12)
    assert Corners(high, low, low).extremes() == Corners(high, low, high)
    assert Corners(low, high, high).extremes() == Corners(low, low, high)


def test_equal_values():
    assert Corners(2.0, 2.0, 2.0).extremes() == Corners(2.0, 2.0, 2.0)


@pytest.mark.parametrize("corners, expected", [
    (Corners(2.0, None, 1.0), Corners(2.0, None, 2.0)),
    (Corners(2.0, None, 3.0), Corners(2.0, None, 3.0)),
    (Corners(2.0, 3.0, None), Corners(2.0, 2.0, None)),
    (Corners(2.0, 1.0, None), Corners(2.0, 1.0, None)),
    (Corners(2.0, None, None), Corners(2.0, None, None)),
])
def test_na_stays_na_and_takes_no_part(corners, expected):
    assert corners.extremes() == expected


def test_na_typ_fails():
    with pytest.raises(ValueError, match="typ"):
        Corners(None, 1.0, 2.0).extremes()


# -----------------------------------------------------------------------------
# [Package] description
# -----------------------------------------------------------------------------

def package_file(tmp_path, text):
    path = tmp_path / "package.toml"
    path.write_text(text)
    return path


def test_package_columns(tmp_path):
    # typ greatest in r_pkg, least in l_pkg, between in c_pkg with min > max
    path = package_file(tmp_path, "r_pkg = [0.30, 0.20, 0.25]\n"
                                  "l_pkg = [2.0e-9, 3.0e-9, 2.5e-9]\n"
                                  "c_pkg = [0.5e-12, 0.6e-12, 0.4e-12]\n")
    package = build.load_package(path)
    assert package.r_pkg == Corners(0.30, 0.20, 0.30)
    assert package.l_pkg == Corners(2.0e-9, 2.0e-9, 3.0e-9)
    assert package.c_pkg == Corners(0.5e-12, 0.4e-12, 0.6e-12)


@pytest.mark.parametrize("text, message", [
    ('r_pkg = [0.3, 0.2]\nl_pkg = [1e-9, 1e-9, 1e-9]\nc_pkg = [1e-12, 1e-12, 1e-12]\n',
     "three numbers"),
    ('r_pkg = [0.3, "NA", 0.2]\nl_pkg = [1e-9, 1e-9, 1e-9]\nc_pkg = [1e-12, 1e-12, 1e-12]\n',
     "three numbers"),
    ('r_pkg = [0.3, -0.2, 0.4]\nl_pkg = [1e-9, 1e-9, 1e-9]\nc_pkg = [1e-12, 1e-12, 1e-12]\n',
     "negative"),
    ('l_pkg = [1e-9, 1e-9, 1e-9]\nc_pkg = [1e-12, 1e-12, 1e-12]\n', "r_pkg"),
    ('r_pkg = [0.3, 0.2, 0.4\n', "package description"),
])
def test_garbled_package_fails(tmp_path, text, message):
    with pytest.raises(build.BuildError, match=message):
        build.load_package(package_file(tmp_path, text))


# -----------------------------------------------------------------------------
# Column lists of the command line
# -----------------------------------------------------------------------------

def test_column_list():
    from handoffaudit.__main__ import column_list
    assert column_list("max,typ") == ["max", "typ"]
    assert column_list("") == []
    with pytest.raises(SystemExit, match="no columns given"):
        column_list("", empty=False)
    with pytest.raises(SystemExit, match="unknown column 'nokit'"):
        column_list("typ,nokit")
