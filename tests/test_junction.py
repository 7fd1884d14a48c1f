# =============================================================================
# test_junction.py   PAD junction zeroing, kit parameters and hand calculation
# =============================================================================

import dataclasses
from pathlib import Path

import pytest

from handoffaudit.characterise import decks
from handoffaudit.kit import corners, junction
from handoffaudit.kit.junction import JunctionError
from handoffaudit.spice import runner
from handoffaudit.spice.output import read_numbers

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "tests" / "cases" / "sky130_fd_io__top_gpiov2_extracted.spice"
RUNS = ROOT / "build" / "netcheck" / "tests"
CACHE = ROOT / "build" / "cache"

# MOS devices with a drain or source on PAD in the committed netlist
PAD_DEVICES = 17


@pytest.fixture(scope="module")
def typ():
    return corners.load("typ")


@pytest.fixture(scope="module")
def kit_typ(typ):
    return junction.corner_library(typ)


def committed():
    if not COMMITTED.is_file():
        raise AssertionError(f"committed extracted netlist {COMMITTED} is missing")
    return COMMITTED.read_text()


# -----------------------------------------------------------------------------
# A small library written by hand
# -----------------------------------------------------------------------------

LIBRARY = """\
* hand-written section with one NMOS and one PMOS wrapper
.lib tt
.param corner_factor=1
.include "models.spice"
.endl tt
"""

MODELS = """\
.option scale=1.0u
.param sw_cj = {0.5e-3 * 2 * corner_factor}
.param sw_gauss = {1 + 0 * gauss(0, 0.025, 1)}

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
+
.param l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model l = {l} w = {w} ad = {ad} as = {as}
* a comment between continuation lines
+ pd = {pd} ps = {ps} nf = {nf}
.model nhv_model.1 nmos
+ level = 54 lmin = 1E-7 lmax = 5E-7 wmin = 1E-6 wmax = 1E-5 version = 4.5
+ tempmod = 0 permod = 1 xw = 0 xl = 0 wlc = 0 wwc = 0 wwlc = 0 wln = 1 wwn = 1
+ dwc = 0 cjs = {sw_cj * sw_gauss} mjs = 0.5 pbs = 0.8 cjsws = 1E-10 mjsws = 0.5
+ pbsws = 0.6 tcj = 1E-3 tcjsw = 0 tpb = 2E-3 tpbsw = 0 tnom = 30
.model nhv_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 1E-6 wmax = 1E-5 version = 4.5
+ tempmod = 0 permod = 1 xw = 0 xl = 0 wlc = 0 wwc = 0 wwlc = 0 wln = 1 wwn = 1
+ dwc = 0 cjs = {sw_cj * sw_gauss} mjs = 0.5 pbs = 0.8 cjsws = 1E-10 mjsws = 0.5
+ pbsws = 0.6 tcj = 1E-3 tcjsw = 0 tpb = 2E-3 tpbsw = 0 tnom = 30
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__pfet_g5v0d10v5 d g s b phv_model l = {l} w = {w} ad = {ad} as = {as}
+ pd = {pd} ps = {ps} nf = {nf}
.model phv_model.1 pmos
+ level = 54 lmin = 1E-7 lmax = 1E-6 wmin = 1E-6 wmax = 1E-5 version = 4.5
+ tempmod = 0 permod = 1 xw = 0 xl = 0 wlc = 0 wwc = 0 wwlc = 0 wln = 1 wwn = 1
+ dwc = 0 cjs = 1.1E-3 mjs = 0.5 pbs = 0.6 cjsws = 1E-10 mjsws = 0.5
+ pbsws = 0.6 tcj = 0 tcjsw = 0 tpb = 0 tpbsw = 0 tnom = 130
.ends sky130_fd_pr__pfet_g5v0d10v5
"""

NETLIST = """\
.subckt sky130_fd_io__top_gpiov2 PAD VDDIO VSSIO G
X1 PAD G VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=7 as=3 ps=9 w=5 l=0.5 m=2
X2 VDDIO G PAD VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=9 as=4 ps=7 w=5 l=0.5 m=2
X3 a G VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=1 l=0.5
.ends sky130_fd_io__top_gpiov2
"""


def write_library(folder, models=MODELS):
    (folder / "models.spice").write_text(models)
    path = folder / "sky130.lib.spice"
    path.write_text(LIBRARY)
    return path


@pytest.fixture
def hand_corner(typ):
    # 130 C and a 1.8 V pad supply
    return dataclasses.replace(typ, temperature=130.0, vddio=1.8)


def hand_estimate(folder, corner, netlist=NETLIST, models=MODELS):
    library = junction.read_library(write_library(folder, models), "tt")
    return junction.hand_capacitance(junction.mos_devices(netlist), library, corner)


# -----------------------------------------------------------------------------
# Hand calculation
# -----------------------------------------------------------------------------

def test_depletion_charge_by_hand():
    # 4 fF at zero bias, pb 0.6 V, mj 0.5, 1.8 V reverse:
    # 4e-15 * 0.6 / 0.5 * (sqrt(1 + 1.8 / 0.6) - 1) = 4.8e-15 C
    assert junction.depletion_charge(4e-15, 0.6, 0.5, 1.8) == pytest.approx(4.8e-15,
                                                                            rel=1e-12)
    # mj 0.25: 4e-15 * 0.6 / 0.75 * (4 ** 0.75 - 1)
    assert junction.depletion_charge(4e-15, 0.6, 0.25, 1.8) == pytest.approx(
        4e-15 * 0.8 * (2 ** 1.5 - 1), rel=1e-12)


def test_depletion_charge_forward_fails():
    with pytest.raises(JunctionError, match="forward bias of 0.1 V"):
        junction.depletion_charge(4e-15, 0.6, 0.5, -0.1)


def test_one_device_by_hand(tmp_path, hand_corner):
    # X1 at 130 C, tnom 30 C: cj = 1e-3 * (1 + 1e-3 * 100) = 1.1e-3 F/m2 and
    # pb = 0.8 - 2e-3 * 100 = 0.6 V. Its drain on PAD goes from 0 to 1.8 V
    # reverse bias, so (1 + 1.8 / 0.6) ** 0.5 - 1 = 1 for both terms.
    #   area      4 um2 * m 2 = 8e-12 m2, 8.8e-15 F,  8.8e-15 * 0.6 / 0.5 = 1.056e-14 C
    #   sidewall  (7 - 5) um * 2 = 4e-6 m, 4e-16 F,   4e-16 * 0.6 / 0.5   = 4.8e-16 C
    # Its source sits on VSSIO, which is held, and takes no charge. Its
    # l = 0.5 um lies on the edge of both bins, which agree.
    estimate = hand_estimate(tmp_path, hand_corner)
    nmos = [term for term in estimate.terms if term.device == "X1"]
    assert [(term.terminal, term.kind, term.bins) for term in nmos] == \
        [("drain", "nmos", ("nhv_model.1", "nhv_model.2"))]
    assert nmos[0].area == pytest.approx(8e-12, rel=1e-12)
    assert nmos[0].perimeter == pytest.approx(4e-6, rel=1e-12)
    assert nmos[0].area_charge == pytest.approx(1.056e-14, rel=1e-9)
    assert nmos[0].sidewall_charge == pytest.approx(4.8e-16, rel=1e-9)


def test_pmos_by_hand(tmp_path, hand_corner):
    # X2's source is on PAD and its bulk on VDDIO = 1.8 V, so its reverse
    # bias falls from 1.8 to 0 V. At its own tnom of 130 C the numbers are
    # those of X1, so the NMOS and PMOS halves are equal:
    #   (1.056e-14 + 4.8e-16) C over 1.8 V = 6.1333e-15 F each
    estimate = hand_estimate(tmp_path, hand_corner)
    assert [(term.device, term.terminal) for term in estimate.terms] == \
        [("X1", "drain"), ("X2", "source")]
    assert estimate.of_kind("pmos") == pytest.approx(1.104e-14 / 1.8, rel=1e-9)
    assert estimate.of_kind("nmos") == pytest.approx(1.104e-14 / 1.8, rel=1e-9)
    assert estimate.total == pytest.approx(2 * 1.104e-14 / 1.8, rel=1e-9)
    assert estimate.sidewall == pytest.approx(2 * 4.8e-16 / 1.8, rel=1e-9)


def test_bulk_on_the_wrong_rail_fails(tmp_path, hand_corner):
    netlist = NETLIST.replace("X1 PAD G VSSIO VSSIO", "X1 PAD G VSSIO VDDIO")
    with pytest.raises(JunctionError, match="X1 drain: forward bias"):
        hand_estimate(tmp_path, hand_corner, netlist)


def test_bulk_not_held_fails(tmp_path, hand_corner):
    netlist = NETLIST.replace("X1 PAD G VSSIO VSSIO", "X1 PAD G VSSIO a")
    with pytest.raises(JunctionError, match="bulk a is not a held net"):
        hand_estimate(tmp_path, hand_corner, netlist)


def test_other_side_not_held_fails(tmp_path, hand_corner):
    netlist = NETLIST.replace("X1 PAD G VSSIO VSSIO", "X1 PAD G a VSSIO")
    with pytest.raises(JunctionError, match="its source is on a, which is not a held net"):
        hand_estimate(tmp_path, hand_corner, netlist)


def test_perimeter_mode_zero_keeps_the_gate_edge(tmp_path, hand_corner):
    # perMod 0: the whole 7 um drain perimeter, times m 2, is sidewall
    models = MODELS.replace("tempmod = 0 permod = 1", "tempmod = 0 permod = 0")
    estimate = hand_estimate(tmp_path, hand_corner, models=models)
    assert estimate.terms[0].perimeter == pytest.approx(14e-6, rel=1e-12)


def test_temperature_clamps():
    values = {"tnom": 30.0, "cjs": 1e-3, "cjsws": 1e-10, "pbs": 0.05, "pbsws": 0.8,
              "mjs": 0.5, "mjsws": 0.3, "tcj": 0.02, "tcjsw": 0.0, "tpb": 0.0,
              "tpbsw": 0.01}
    # 130 C: tcj * dT = 2, within range; the given pbs of 0.05 V is raised to 0.1 V
    side = junction.temperature_side(values, "s", 130.0)
    assert side.area_capacitance == pytest.approx(3e-3, rel=1e-12)
    assert side.area_potential == pytest.approx(0.1, rel=1e-12)
    # pbsws 0.8 - 0.01 * 100 is below 0.01 V, so it is held at 0.01 V
    assert side.sidewall_potential == pytest.approx(0.01, rel=1e-12)
    # -40 C: tcj * dT = -1.4, below -1, so the area capacitance is zero
    assert junction.temperature_side(values, "s", -40.0).area_capacitance == 0.0


# -----------------------------------------------------------------------------
# Library reading
# -----------------------------------------------------------------------------

def test_library_reading(tmp_path):
    library = junction.read_library(write_library(tmp_path), "tt")
    assert library.scale == pytest.approx(1e-6)
    assert set(library.subckts) == {"sky130_fd_pr__nfet_g5v0d10v5",
                                    "sky130_fd_pr__pfet_g5v0d10v5"}
    assert junction.Scope(library).value("sw_cj") == pytest.approx(1e-3, rel=1e-12)


def test_missing_include_fails(tmp_path):
    path = write_library(tmp_path)
    path.write_text(LIBRARY.replace("models.spice", "nokit.spice"))
    with pytest.raises(JunctionError, match="kit file not found: .*nokit.spice"):
        junction.read_library(path, "tt")


def test_missing_section_fails(tmp_path):
    with pytest.raises(JunctionError, match="no .lib section nokit"):
        junction.read_library(write_library(tmp_path), "nokit")


def test_parameter_defined_twice_differently_fails(tmp_path, hand_corner):
    models = MODELS + ".param sw_cj = 2e-3\n"
    with pytest.raises(JunctionError, match="sw_cj is defined 2 times"):
        hand_estimate(tmp_path, hand_corner, models=models)


def test_missing_card_parameter_fails(tmp_path, hand_corner):
    models = MODELS.replace("mjsws = 0.5\n+ pbsws = 0.6 tcj = 1E-3",
                            "mjsws = 0.5\n+ tcj = 1E-3")
    with pytest.raises(JunctionError, match="gives no pbsws"):
        hand_estimate(tmp_path, hand_corner, models=models)


def test_garbled_card_value_fails(tmp_path, hand_corner):
    models = MODELS.replace("mjs = 0.5 pbs = 0.8", "mjs = 0.5 pbs = {0.8 *}")
    with pytest.raises(JunctionError, match="nhv_model.1 pbs: expression"):
        hand_estimate(tmp_path, hand_corner, models=models)


def test_other_temperature_mode_fails(tmp_path, hand_corner):
    models = MODELS.replace("tempmod = 0", "tempmod = 1")
    with pytest.raises(JunctionError, match="tempMod 1"):
        hand_estimate(tmp_path, hand_corner, models=models)


def test_no_bin_fails(tmp_path, hand_corner):
    netlist = NETLIST.replace("w=5 l=0.5 m=2", "w=50 l=0.5 m=2", 1)
    with pytest.raises(JunctionError, match="no bin of nhv_model holds"):
        hand_estimate(tmp_path, hand_corner, netlist)


def test_bins_on_an_edge_must_agree(tmp_path, hand_corner):
    # l = 0.5 um lies on the edge of both NMOS bins
    models = MODELS.replace("pbsws = 0.6 tcj = 1E-3", "pbsws = 0.7 tcj = 1E-3", 1)
    with pytest.raises(JunctionError, match="bins nhv_model.1, nhv_model.2 all hold"):
        hand_estimate(tmp_path, hand_corner, models=models)


def test_unknown_instance_parameter_fails(tmp_path, hand_corner):
    netlist = NETLIST.replace("w=5 l=0.5 m=2", "w=5 l=0.5 m=2 nokit=1", 1)
    with pytest.raises(JunctionError, match="nokit not parameters of"):
        hand_estimate(tmp_path, hand_corner, netlist)


def test_missing_model_fails(tmp_path, hand_corner):
    netlist = NETLIST.replace("sky130_fd_pr__pfet_g5v0d10v5", "nokit_pfet")
    with pytest.raises(JunctionError, match="no subckt nokit_pfet"):
        hand_estimate(tmp_path, hand_corner, netlist)


@pytest.mark.parametrize("text, value", [
    ("{1 + 2 * 3}", 7.0), ("'2 ** 3 ** 2 / 64'", 8.0), ("-2^2", -4.0), ("1.5u", 1.5e-6),
    ("2meg", 2e6), ("3pF", 3e-12), ("sqrt(16) + max(1, 2)", 6.0),
    ("agauss(0.5, 0.1, 3)", 0.5)])
def test_expressions(text, value):
    assert junction.evaluate(text, lambda name: 0.0) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("1 +", "expected more"), ("(1 + 2", "expected \\)"), ("nokit(1)", "unknown function"),
    ("1 / 0", "division by zero"), ("1 2", "unread"), ("1 # 2", "cannot read")])
def test_garbled_expressions_fail(text, message):
    with pytest.raises(JunctionError, match=message):
        junction.evaluate(text, lambda name: 0.0)


# -----------------------------------------------------------------------------
# The kit's own cards
# -----------------------------------------------------------------------------

def device(model, width=5, length=0.6):
    return junction.Device("X1", "PAD", "G", "VSSIO", "VSSIO", model,
                           {"ad": 1.0, "as": 1.0, "pd": 6.0, "ps": 6.0, "w": width,
                            "l": length}, 1)


def test_kit_nmos_parameters(typ, kit_typ):
    # From the kit's cards: cjs = 8.310E-04 * sw_func_nsd_pw_cj, with
    # sw_func_nsd_pw_cj = sw_nsd_pw_cj / 1.35E-03 = 1 at tt, tcj = 6.7434E-4,
    # tnom = 30; pbs = 0.72468, tpb = 1.344E-3; cjsws = 8.643094E-11 with
    # tcjsw = 2.493E-4, pbsws = 0.29067, tpbsw = 9.9005E-4. At 25 C, dT = -5.
    junctions = junction.device_junctions(device("sky130_fd_pr__nfet_g5v0d10v5"), kit_typ,
                                          typ.temperature)
    side = junctions.drain
    assert junctions.kind == "nmos"
    assert side.area_capacitance == pytest.approx(8.31e-4 * (1 - 5 * 6.7434e-4), rel=1e-9)
    assert side.area_potential == pytest.approx(0.72468 + 5 * 1.344e-3, rel=1e-9)
    assert side.area_grading == 0.295
    assert side.sidewall_capacitance == pytest.approx(8.643094e-11 * (1 - 5 * 2.493e-4),
                                                      rel=1e-9)
    assert side.sidewall_potential == pytest.approx(0.29067 + 5 * 9.9005e-4, rel=1e-9)
    assert junctions.weff_cj == pytest.approx(5e-6, rel=1e-12)
    assert junctions.perimeter_mode == 1
    # w = 5 and l = 0.6 um sit on the corners of four bins
    assert len(junctions.bins) == 4


def test_kit_ss_corner_multiplier():
    # ss: sw_nsd_pw_cj = 0.00135 + 0.0002, so the NMOS cjs is 8.31e-4 * 1.55 / 1.35,
    # and at 100 C, dT = 70
    corner = corners.load("min")
    junctions = junction.device_junctions(device("sky130_fd_pr__nfet_g5v0d10v5"),
                                          junction.corner_library(corner),
                                          corner.temperature)
    assert junctions.source.area_capacitance == pytest.approx(
        8.31e-4 * 1.55 / 1.35 * (1 + 70 * 6.7434e-4), rel=1e-9)


def test_kit_pmos_parameters(typ, kit_typ):
    # cjs = sw_psd_nw_cj = 0.0007408 at tt, tcj = 9.6E-4; pbs = 0.6587, tpb = 1.671E-3
    junctions = junction.device_junctions(device("sky130_fd_pr__pfet_g5v0d10v5"), kit_typ,
                                          typ.temperature)
    assert junctions.kind == "pmos"
    assert junctions.source.area_capacitance == pytest.approx(7.408e-4 * (1 - 5 * 9.6e-4),
                                                              rel=1e-9)
    assert junctions.source.area_potential == pytest.approx(0.6587 + 5 * 1.671e-3, rel=1e-9)


def test_kit_library_has_the_section_scale(kit_typ):
    assert kit_typ.scale == pytest.approx(1e-6)


# Formula against ngspice on one device of each kind at tt: the charge of
# a drain ramped from 0 to 3.3 V less that of the same device with ad = pd
# = 0, which leaves the overlap and gate-edge terms out as in the pad runs.
SINGLE = """\
* junction: NMOS and PMOS drain ramps, with and without drain geometry
.lib "{library}" {section}
.temp {temperature}
VDD  vdd 0   3.3
VNF  nf  0   pwl(0 0 20n 3.3)
VNZ  nz  0   pwl(0 0 20n 3.3)
VPF  pf  0   pwl(0 0 20n 3.3)
VPZ  pz  0   pwl(0 0 20n 3.3)
XNF  nf  0   0   0   sky130_fd_pr__nfet_g5v0d10v5 ad=3.875 pd=6.55 as=0 ps=0 w=5 l=0.6 m=8
XNZ  nz  0   0   0   sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=0 ps=0 w=5 l=0.6 m=8
XPF  pf  vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.775 pd=11.51 as=0 ps=0 w=5 l=0.6 m=6
XPZ  pz  vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0 pd=0 as=0 ps=0 w=5 l=0.6 m=6
.options klu
.control
set num_threads=1
set wr_singlescale
tran 20p 20n
wrdata charges.txt integ(-i(VNF)) integ(-i(VNZ)) integ(-i(VPF)) integ(-i(VPZ))
quit 0
.endc
.end
"""

HAND_SINGLE = """\
.subckt sky130_fd_io__top_gpiov2 PAD VDDIO VSSIO
X1 PAD VSSIO VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=3.875 pd=6.55 as=0 ps=0 w=5 l=0.6 m=8
X2 PAD VDDIO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=3.775 pd=11.51 as=0 ps=0 w=5 l=0.6 m=6
.ends sky130_fd_io__top_gpiov2
"""


def test_formula_against_ngspice(typ, kit_typ):
    library, section = corners.model_library(typ)
    deck = SINGLE.format(library=library, section=section,
                         temperature=decks.volts(typ.temperature))
    run = runner.Run("junction/single", RUNS / "single", deck, ["charges.txt"],
                     files={".spiceinit": decks.SPICEINIT})
    paths, _ = runner.execute(run, cache_dir=CACHE)
    data = read_numbers(paths["charges.txt"], 5, error=AssertionError)
    nmos_full, nmos_zeroed, pmos_full, pmos_zeroed = data[-1, 1:]
    assert data[-1, 0] == pytest.approx(20e-9, rel=1e-9)

    estimate = junction.hand_capacitance(junction.mos_devices(HAND_SINGLE), kit_typ, typ)
    assert typ.vcc == 3.3
    assert (nmos_full - nmos_zeroed) / 3.3 == pytest.approx(estimate.of_kind("nmos"),
                                                            rel=0.01)
    assert (pmos_full - pmos_zeroed) / 3.3 == pytest.approx(estimate.of_kind("pmos"),
                                                            rel=0.01)
