# =============================================================================
# test_bench_vi.py   V-I bench error, midpoints and references
# =============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from benches import vi as bench
from benches.vi import BenchError
from handoffaudit.ibis.model import Corners, Model, ViTable

VCC = 3.3
CORNER = SimpleNamespace(column="typ", vcc=VCC)

# Table axes: the clamp midpoints fall on both sides of Vcc
AXES = {
    "pulldown":    [0.0, 1.5, 4.0],
    "pullup":      [-1.0, 0.5, 3.0],
    "gnd_clamp":   [-1.0, 2.0, 5.0],
    "power_clamp": [-2.0, 1.0, 4.0],
}
PINS = {
    "pulldown":    [0.75, 2.75],
    "pullup":      [3.55, 1.55],
    "gnd_clamp":   [0.5, 3.5],
    "power_clamp": [3.8, 0.8],
}


def off(volts):
    return 1e-3 * volts + 1e-4 * volts ** 2


def analytic(state, pins):
    pins = np.asarray(pins, float)
    extra = {"low": pins / 1000.0, "high": (pins - VCC) / 800.0, "off": 0.0}[state]
    return off(pins) + extra


def expected_reference(table, pins):
    pins = np.asarray(pins, float)
    return {
        "pulldown":    pins / 1000.0,
        "pullup":      (pins - VCC) / 800.0,
        "gnd_clamp":   np.where(pins > VCC, off(VCC), off(pins)),
        "power_clamp": np.where(pins > VCC, off(pins) - off(VCC), 0.0),
    }[table]


def make_model(offsets=None):
    """Tables whose typ midpoints equal the reference plus an offset."""
    offsets = offsets or {}
    tables = {}
    for table, axis in AXES.items():
        target = expected_reference(table, PINS[table]) + np.array(offsets.get(table, [0, 0]))
        typ = [0.4e-3]
        for value in target:
            typ.append(2 * value - typ[-1])
        current = [Corners(value, 0.9 * value - 1e-4, 1.2 * value + 2e-4) for value in typ]
        tables[table] = ViTable(list(axis), current, relative=table in ("pullup", "power_clamp"))
    return Model(name="gpio", model_type="3-state", c_comp=Corners(1e-12, 0.9e-12, 1.1e-12),
                 voltage_range=Corners(VCC, 3.0, 5.5), **tables)


# -----------------------------------------------------------------------------
# Error measure
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("reference, difference, expected", [
    (1e-3,  0.1e-3,    2.0),
    (10e-3, 0.1e-3,    1.0),
    (1e-3,  0.1001e-3, 2.002),
    (-1e-3, 0.1e-3,    2.0),
    (0.0,   0.1e-3,    2.0),
])
def test_error_pct(reference, difference, expected):
    above = bench.error_pct([reference + difference], [reference])
    below = bench.error_pct([reference - difference], [reference])
    assert above == pytest.approx([expected], rel=1e-9)
    assert below == pytest.approx([expected], rel=1e-9)


def test_error_pct_limit():
    assert bench.error_pct([1.1001e-3], [1e-3])[0] > 2.0
    assert bench.error_pct([1.0999e-3], [1e-3])[0] < 2.0


@pytest.mark.parametrize("table, reference", [
    ([], []),
    ([1e-3, 2e-3], [1e-3]),
    ([1e-3], [1e-3, 2e-3]),
    ([np.nan], [1e-3]),
    ([1e-3], [np.nan]),
    ([1e-3], [np.inf]),
])
def test_error_pct_bad(table, reference):
    with pytest.raises(BenchError):
        bench.error_pct(table, reference)


# -----------------------------------------------------------------------------
# Midpoints and point files
# -----------------------------------------------------------------------------

def test_midpoints():
    table = ViTable([0.0, 1.0, 3.0], [Corners(1.0, 2.0, 5.0), Corners(3.0, 4.0, 9.0),
                                       Corners(4.0, 8.0, 6.0)])
    for column, expected in (("typ", [2.0, 3.5]), ("min", [3.0, 6.0]), ("max", [7.0, 7.5])):
        middle, values = bench.midpoints(table, column)
        assert middle.tolist() == [0.5, 2.0]
        assert values.tolist() == expected


def test_midpoints_na():
    table = ViTable([0.0, 1.0, 3.0], [Corners(1.0, 2.0, 5.0), Corners(3.0, None, 9.0),
                                       Corners(4.0, 8.0, 6.0)])
    assert bench.midpoints(table, "typ")[1].tolist() == [2.0, 3.5]
    with pytest.raises(BenchError):
        bench.midpoints(table, "min")


LISTED = np.array([-0.5, 1.5, 3.8])
POINTS = (" -5.0e-01  1.0e-03\n  1.5e+00 -2.0e-03\n"
          "  1.5025e+00 -2.1e-03\n  3.8e+00  4.0e-03\n")


def test_read_points(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text(POINTS)
    assert bench.read_points(path, LISTED).tolist() == [1e-3, -2e-3, 4e-3]


@pytest.mark.parametrize("text", [
    "\n".join(POINTS.splitlines()[:2]),
    POINTS.replace("  1.5e+00", "  1.500002e+00"),
    POINTS.replace("  1.5e+00 -2.0e-03", "  1.5e+00  1.5e+00 -2.0e-03"),
    POINTS.replace("-2.0e-03", "-2.0e-O3"),
    POINTS.replace(" -2.0e-03", ""),
    "",
])
def test_read_points_bad(tmp_path, text):
    path = tmp_path / "points.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        bench.read_points(path, LISTED)


def covered(volts, segments):
    return any(start - 1e-12 <= volts <= stop + 1e-12
               and abs(round((volts - start) / step) * step + start - volts) < 1e-9
               for start, stop, step in segments)


def test_segments_pass_through_every_pin():
    pins = np.array([-7.575, -0.8475, -0.8325, -0.5025, 0.0125, 1.0001, 3.3])
    found = bench.segments(pins, unit=2.5e-3, op_cost=20)
    assert (1.0001, 1.0001, 2.5e-3) in found
    for volts in pins:
        assert covered(volts, found)


def test_segments_use_common_step():
    found = bench.segments(np.array([0.0, 0.05, 0.1, 0.15]), unit=2.5e-3, op_cost=20)
    assert len(found) == 1
    assert found[0][2] == pytest.approx(0.05)


def test_segments_cost_limit():
    # joined: 20 + 24 points, split: 21 + 22
    apart = bench.segments(np.array([0.0, 21 * 2.5e-3, 21 * 2.5e-3 + 2 * 2.5e-3]),
                           unit=2.5e-3, op_cost=20)
    together = bench.segments(np.array([0.0, 19 * 2.5e-3, 19 * 2.5e-3 + 2 * 2.5e-3]),
                              unit=2.5e-3, op_cost=20)
    assert len(apart) == 2
    assert len(together) == 1


@pytest.mark.parametrize("count", [1, 2, 3, 7, 50])
def test_chunks_split_every_pin_once_in_order(count):
    pins = {"low": np.array([0.1, 0.2, 0.3]), "high": np.array([0.4]),
            "off": np.array([0.5, 0.6, 0.7])}
    parts = bench.chunks(pins, count)
    assert len(parts) == min(count, 7)
    sizes = [sum(len(values) for values in part.values()) for part in parts]
    assert max(sizes) - min(sizes) <= 1
    joined = [(state, float(volts)) for part in parts for state, values in part.items()
              for volts in values]
    assert joined == [(state, float(volts)) for state, values in pins.items()
                      for volts in values]


def test_chunks_of_no_worker_is_one_part():
    pins = {"off": np.array([0.5, 0.6])}
    assert len(bench.chunks(pins, 0)) == 1


def test_store_splits_the_runs_by_count(store_setup, tt, monkeypatch):
    tmp_path, calls = store_setup
    seen = []
    pool = bench.runner.execute_all

    def record(runs, **options):
        seen.append(len(runs))
        return pool(runs, **options)
    monkeypatch.setattr(bench.runner, "execute_all", record)
    monkeypatch.setattr(bench, "POINT_RUN_SIZE", 3)
    pins = {"low": np.array([0.1, 0.2]), "off": np.array([0.1, 0.3, 0.4])}
    found = bench.reference_currents(tt, "* header", "* netlist", pins, tmp_path / "a")
    assert seen == [2]
    for state, values in pins.items():
        assert found[state] == pytest.approx(analytic(state, values), rel=1e-12, abs=0)

    # one run up to the size, two just past it
    more = {"high": np.array([0.5, 0.6, 0.7])}
    bench.reference_currents(tt, "* header", "* netlist", more, tmp_path / "b")
    most = {"high": np.array([0.8, 0.9, 1.0, 1.1])}
    bench.reference_currents(tt, "* header", "* netlist", most, tmp_path / "c")
    assert seen == [2, 1, 2]


def test_point_deck_alters_each_state():
    corner = SimpleNamespace(column="typ", temperature=25, vccd=1.8, vcchib=1.8,
                             vddio=3.3, vddio_q=3.3, vdda=3.3, vswitch=3.3, vcc=3.3)
    deck = bench.point_deck(corner, "* header", {"low": np.array([0.1]),
                                                 "off": np.array([0.2])})
    assert "alter VOUT dc = 0\nalter VOE_N dc = 0\ndc VPAD 0.1 0.1" in deck
    assert "alter VOUT dc = 0\nalter VOE_N dc = 1.8\ndc VPAD 0.2 0.2" in deck
    assert "wrdata points_off.txt -i(VPAD)" in deck


# -----------------------------------------------------------------------------
# Comparison against fresh currents
# -----------------------------------------------------------------------------

def test_compare_reference():
    rows = bench.compare(make_model(), CORNER, analytic)
    assert [row[0] for row in rows] == [name for name in AXES for _ in range(2)]

    for table in AXES:
        mine = [row for row in rows if row[0] == table]
        middle = np.array(AXES[table])
        assert [row[1] for row in mine] == pytest.approx((middle[:-1] + middle[1:]) / 2)
        assert [row[2] for row in mine] == pytest.approx(PINS[table])
        reference = expected_reference(table, PINS[table])
        assert [row[4] for row in mine] == pytest.approx(reference, abs=1e-15)
        assert [row[3] for row in mine] == pytest.approx(reference, abs=1e-15)
        assert [row[5] for row in mine] == pytest.approx([0.0, 0.0], abs=1e-9)

    # hand values: GND clamp holds off(Vcc) above Vcc, POWER clamp is zero below
    gnd = [row[4] for row in rows if row[0] == "gnd_clamp"]
    power = [row[4] for row in rows if row[0] == "power_clamp"]
    assert gnd == pytest.approx([0.525e-3, 4.389e-3], rel=1e-12)
    assert power == pytest.approx([3.8e-3 + 1.444e-3 - 4.389e-3, 0.0], rel=1e-12)


@pytest.mark.parametrize("larger, smaller", [("pulldown", "power_clamp"),
                                             ("power_clamp", "pulldown")])
def test_compare_worst_row(larger, smaller):
    model = make_model({larger: [0.0, 0.3e-3], smaller: [-0.2e-3, 0.0]})
    rows = bench.compare(model, CORNER, analytic)
    worst = max(rows, key=lambda row: row[5])
    assert worst[0] == larger
    assert worst[5] == pytest.approx(6.0, rel=1e-9)
    assert sorted(row[5] for row in rows)[-2] == pytest.approx(4.0, rel=1e-9)


def test_compare_missing_table():
    model = make_model()
    model.gnd_clamp = None
    with pytest.raises(BenchError, match="gnd_clamp"):
        bench.compare(model, CORNER, analytic)


def test_pins_needed():
    needed = bench.pins_needed(make_model(), CORNER)
    assert needed["low"].tolist() == PINS["pulldown"]
    assert needed["high"].tolist() == sorted(PINS["pullup"])
    # the GND clamp above Vcc and the POWER clamp up to Vcc take no off current
    used = set(PINS["pulldown"]) | set(PINS["pullup"]) | {0.5, 3.8, VCC}
    assert needed["off"].tolist() == pytest.approx(sorted(used), abs=1e-9)


def test_compare_asks_only_for_the_pins_needed():
    model = make_model()
    needed = bench.pins_needed(model, CORNER)

    def currents_at(state, pins):
        for volts in np.round(pins, 9):
            assert np.any(np.abs(needed[state] - volts) < 1e-9), (state, volts)
        return analytic(state, pins)
    rows = bench.compare(model, CORNER, currents_at)
    assert max(row[5] for row in rows) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("table, volts, used", [
    ("gnd_clamp", VCC, True), ("gnd_clamp", VCC + 1e-8, False),
    ("power_clamp", VCC, False), ("power_clamp", VCC + 1e-8, True),
    ("pulldown", VCC + 1e-8, True), ("pullup", -1.0, True),
])
def test_off_used_at_vcc(table, volts, used):
    assert bench.off_used(table, np.array([volts]), VCC).tolist() == [used]


@pytest.mark.parametrize("larger, smaller", [("pulldown", "power_clamp"),
                                             ("power_clamp", "pulldown")])
def test_main_worst_row(tmp_path, monkeypatch, capsys, larger, smaller):
    model = make_model({larger: [0.0, 0.3e-3], smaller: [-0.2e-3, 0.0]})
    for name in ("header", "netlist"):
        (tmp_path / name).write_text(f"* {name}\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.kit_corners, "load", lambda name: CORNER)
    monkeypatch.setattr(bench, "read_file",
                        lambda path: SimpleNamespace(model=lambda name: model))
    monkeypatch.setattr(bench, "reference_currents",
                        lambda corner, header, netlist, needed, work:
                        {state: analytic(state, pins) for state, pins in needed.items()})
    monkeypatch.setattr(bench.report, "REPORT", tmp_path / "report")

    bench.main()
    assert capsys.readouterr().out == "vi_error_pct = 6.0000\n"
    assert (tmp_path / "vi_points.csv").read_text().count(larger) == 2


# -----------------------------------------------------------------------------
# Point store
# -----------------------------------------------------------------------------



@pytest.fixture(scope="module")
def tt():
    from handoffaudit.kit import corners
    return corners.load("typ")


def fake_pool(calls):
    """Stands in for ngspice: writes each state's sweep with analytic currents."""
    def execute_all(runs, cache_dir=None, jobs=None):
        assert jobs is not None and len(runs) <= jobs
        calls.append("\n".join(run.deck for run in runs))
        results = {}
        for run in runs:
            run.folder.mkdir(parents=True, exist_ok=True)
            sweeps, paths = [], {}
            for line in run.deck.splitlines():
                words = line.split()
                if words[:2] == ["dc", "VPAD"]:
                    start, stop, step = (float(word) for word in words[2:5])
                    sweeps.append(np.round(np.arange(start, stop + step / 2, step), 9))
                if words[:1] == ["wrdata"]:
                    name = words[1]
                    state = name[len("points_"):-len(".txt")]
                    with open(run.folder / name, "a") as handle:
                        for volts in sweeps.pop():
                            current = float(analytic(state, [volts])[0])
                            handle.write(f"{float(volts)!r} {current!r}\n")
                    paths[name] = run.folder / name
            results[run.name] = paths
        return results
    return execute_all


@pytest.fixture
def store_setup(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        (tmp_path / name).write_text(f"* {name}\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / name))
    monkeypatch.setattr(bench, "CACHE", tmp_path / "cache")
    calls = []
    monkeypatch.setattr(bench.runner, "execute_all", fake_pool(calls))
    return tmp_path, calls


def test_store_runs_only_the_missing_pins(store_setup, tt):
    tmp_path, calls = store_setup
    first = {"low": np.array([0.1, 0.2]), "off": np.array([0.1])}
    found = bench.reference_currents(tt, "* header", "* netlist", first, tmp_path / "a")
    assert found["low"] == pytest.approx(analytic("low", [0.1, 0.2]), rel=1e-12, abs=0)
    assert len(calls) == 1

    # same pins again: nothing runs
    again = bench.reference_currents(tt, "* header", "* netlist", first, tmp_path / "b")
    assert len(calls) == 1
    assert again["off"] == pytest.approx(found["off"], rel=0, abs=0)

    # one new pin of one state: only that pin runs
    more = {"low": np.array([0.2, 0.35]), "off": np.array([0.1])}
    found = bench.reference_currents(tt, "* header", "* netlist", more, tmp_path / "c")
    assert len(calls) == 2
    assert "dc VPAD 0.35 0.35" in calls[-1] and "0.2 " not in calls[-1].split("pin source")[1]
    assert "points_off" not in calls[-1]
    assert found["low"] == pytest.approx(analytic("low", [0.2, 0.35]), rel=1e-12, abs=0)


def test_store_follows_the_netlist(store_setup, tt):
    tmp_path, calls = store_setup
    pins = {"low": np.array([0.1])}
    bench.reference_currents(tt, "* header", "* netlist", pins, tmp_path / "a")
    bench.reference_currents(tt, "* header", "* other netlist", pins, tmp_path / "b")
    bench.reference_currents(tt, "* other header", "* netlist", pins, tmp_path / "c")
    assert len(calls) == 3


def test_store_follows_the_startup_file(store_setup, tt, monkeypatch):
    tmp_path, calls = store_setup
    pins = {"low": np.array([0.1])}
    bench.reference_currents(tt, "* header", "* netlist", pins, tmp_path / "a")
    monkeypatch.setattr(bench, "SPICEINIT", "set norefvalue\n")
    bench.reference_currents(tt, "* header", "* netlist", pins, tmp_path / "b")
    assert len(calls) == 2


def test_reference_runs_use_the_kit_setting(store_setup, tt, monkeypatch):
    tmp_path, calls = store_setup
    seen = []
    pool = bench.runner.execute_all

    def record(runs, **options):
        seen.extend(runs)
        return pool(runs, **options)
    monkeypatch.setattr(bench.runner, "execute_all", record)
    bench.reference_currents(tt, "* header", "* netlist", {"low": np.array([0.1])},
                             tmp_path / "a")
    assert "set ngbehavior=hsa" in seen[0].files[".spiceinit"].splitlines()


@pytest.mark.parametrize("text", ["low,0.1\n", "low,0.1,x\n", "nokit,0.1,1e-3\n",
                                  "low,0.1,nan\n", "low,0.1,1e-3,4\n"])
def test_garbled_store_fails(store_setup, tt, text):
    tmp_path, calls = store_setup
    path = tmp_path / "cache" / "points" / bench.point_key(tt, "* header", "* netlist")
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(BenchError, match="unparsed point"):
        bench.reference_currents(tt, "* header", "* netlist", {"low": np.array([0.1])},
                                 tmp_path / "a")
    assert calls == []
