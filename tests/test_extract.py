# =============================================================================
# test_extract.py   Extracted pad netlist and its independent checks
# =============================================================================

import re
from pathlib import Path

import pytest

from handoffaudit.kit import extract, junction
from handoffaudit.kit.extract import ExtractionError

ROOT = Path(__file__).resolve().parents[1]
PLAIN = ROOT / "tests" / "fixtures" / "sky130_fd_io__top_gpiov2.spice"
COMMITTED = ROOT / "tests" / "cases" / "sky130_fd_io__top_gpiov2_extracted.spice"
MAGIC = ROOT / "build" / "netlist" / "magic"
LEF_AREA = 426.799988


def plain_ports():
    return extract.subckt_ports(PLAIN.read_text())


def extracted_text():
    if not COMMITTED.is_file():
        raise AssertionError(f"committed extracted netlist {COMMITTED} is missing")
    return COMMITTED.read_text()


# -----------------------------------------------------------------------------
# Committed netlist
# -----------------------------------------------------------------------------

def test_port_order_is_the_plain_netlists():
    assert extract.check_port_order(extracted_text(), plain_ports()) == plain_ports()


def test_exchanged_ports_fail():
    text = extracted_text()
    ports = plain_ports()
    header = "\n".join(extract.wrap([".subckt", extract.CELL] + ports))
    swapped = ports[:]
    swapped[0], swapped[1] = swapped[1], swapped[0]
    changed = text.replace(header, "\n".join(extract.wrap([".subckt", extract.CELL] + swapped)))
    assert changed != text
    with pytest.raises(ExtractionError, match="port 1"):
        extract.check_port_order(changed, ports)


def test_junction_area_matches_the_lef():
    lef = extract.kit_file(extract.KIT_LEF).read_text()
    area, reference = extract.check_junction_area(extracted_text(), lef)
    assert reference == pytest.approx(LEF_AREA, abs=1e-6)
    assert area == pytest.approx(reference, rel=0.01)


def test_junctions_scaled_by_two_fail():
    lef = extract.kit_file(extract.KIT_LEF).read_text()
    with pytest.raises(ExtractionError, match="junction area"):
        extract.check_junction_area(junction.scale_junctions(extracted_text(), 2.0), lef)


SMALL = """\
.subckt top PAD VSS
X1 PAD G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=50 pd=1 as=1 ps=1 w=5 l=0.6 m=2
X2 VSS G PAD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as={source} ps=1 w=5 l=0.6
.ends top
"""
SMALL_LEF = """\
MACRO top
  PIN PAD
    ANTENNADIFFAREA 200.0 ;
  END PAD
END top
"""


@pytest.mark.parametrize("source, passes", [(101.9, True), (98.1, True), (102.1, False), (97.9, False)])
def test_junction_limit_both_sides(source, passes):
    text = SMALL.format(source=source)
    assert extract.junction_area(text, cell="top") == pytest.approx(100 + source)
    area = extract.junction_area(text, cell="top")
    reference = extract.lef_diffusion_area(SMALL_LEF, cell="top")
    assert (abs(area - reference) / reference <= extract.JUNCTION_TOLERANCE) == passes


def test_lef_without_the_pin_fails():
    with pytest.raises(ExtractionError, match="ANTENNADIFFAREA"):
        extract.lef_diffusion_area(SMALL_LEF.replace("ANTENNADIFFAREA 200.0 ;", ""), cell="top")


# -----------------------------------------------------------------------------
# LVS
# -----------------------------------------------------------------------------

def first_pad_device(text):
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "nfet_g5v0d10v5" in line and "PAD" in words[1:4]:
            return line
    raise AssertionError("no PAD device in the extracted netlist")


def lvs_text():
    """The netlist that LVS judges, from the kept Magic output."""
    output = extract.magic_output(MAGIC)
    for path in (output.netlist, output.ext):
        assert path.is_file(), f"{path} is missing; run python -m handoffaudit netlist --extracted"
    body, _ = extract.devices(output.netlist.read_text(), output.ext.read_text(), plain_ports())
    return extract.lvs_netlist(body, plain_ports())


def planted_lvs(tmp_path, text):
    return extract.run_lvs(text, PLAIN.read_text(), tmp_path / "lvs")


def test_lvs_matches(tmp_path):
    verdict, summary, errors = planted_lvs(tmp_path, lvs_text())
    assert extract.LVS_MATCH in verdict
    assert errors == [(extract.ESD_STANDIN, "w", 5.57, 5.4)] * 2


def test_lvs_netlist_holds_no_capacitor():
    assert not [line for line in lvs_text().splitlines() if line[:1] in "Cc"]


def test_lvs_device_width_fails(tmp_path):
    text = lvs_text()
    line = first_pad_device(text)
    changed = re.sub(r"\bw=([0-9.]+)", lambda match: f"w={float(match.group(1)) * 1.5:g}", line)
    with pytest.raises(ExtractionError, match="LVS"):
        planted_lvs(tmp_path, text.replace(line, changed, 1))


def test_lvs_exchanged_nets_fail(tmp_path):
    text = lvs_text()
    line = first_pad_device(text)
    words = line.split()
    words[2], words[4] = words[4], words[2]
    with pytest.raises(ExtractionError, match="LVS"):
        planted_lvs(tmp_path, text.replace(line, " ".join(words), 1))


def test_lvs_dropped_device_fails(tmp_path):
    text = lvs_text()
    line = first_pad_device(text)
    with pytest.raises(ExtractionError, match="LVS"):
        planted_lvs(tmp_path, text.replace(line + "\n", "", 1))


REPORT = """\
Netlists match with 26 symmetries with property errors.
{pairs}
Final result: Circuits match uniquely.
Property errors were found.
"""
ESD_PAIR = ("sky130_fd_pr__nfet_g5v0d10v5:1480 vs. sky130_fd_pr__nfet_g5v0d10v5:1242:\n"
            " w circuit1: 5.57   circuit2: 5.4   (delta=3.1%, cutoff=1%)")


def test_lvs_verdict_allows_only_the_substitution():
    assert extract.lvs_verdict(REPORT.format(pairs=ESD_PAIR + "\n" + ESD_PAIR))[2] == \
        [(extract.ESD_STANDIN, "w", 5.57, 5.4)] * 2
    other = ESD_PAIR.replace("5.57", "5.75")
    with pytest.raises(ExtractionError, match="property errors"):
        extract.lvs_verdict(REPORT.format(pairs=ESD_PAIR + "\n" + other))
    with pytest.raises(ExtractionError, match="property errors"):
        extract.lvs_verdict(REPORT.format(pairs=ESD_PAIR))


@pytest.mark.parametrize("text", ["", "Netlists do not match.\n",
                                  "Final result: Top level cell failed pin matching.\n"])
def test_lvs_verdict_garbled_or_mismatched(text):
    with pytest.raises(ExtractionError):
        extract.lvs_verdict(text)


# -----------------------------------------------------------------------------
# Post-processing
# -----------------------------------------------------------------------------

MAGIC_TEXT = """\
.subckt top PAD VSS VDD_uq0 VDD
X0 PAD G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=5 as=1 ps=3 w=5 l=0.6
X1 VSS G PAD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=7 as=4 ps=9 w=5 l=0.6
X2 PAD G VDD_uq0 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=7 l=0.5
X3 PAD G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=7 l=0.5
X4 G IN VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=5.57 l=0.6
X5 PAD PAD sky130_fd_pr__res_generic_po w=2 l=3
R0 G IN sky130_fd_pr__res_generic_m1 w=0.02 l=5m
C0 PAD FLOAT 1f
C1 FLOAT VSS 2f
.ends
"""


def ext_ports(rows):
    return "\n".join(f'port "{name}" 1 {left} 0 {right} 10 m4' for name, left, right in rows)


EDGES = ext_ports([("PAD", 100, 200), ("VSS", 0, 16000), ("VDD", 0, 16000),
                   ("VDD_uq0", 0, 50), ("VDD_uq0", 15900, 16000)])


def test_postprocess_edits():
    ports = ["VDD", "PAD", "VSS"]
    with pytest.raises(ExtractionError, match="layout lacks: IN"):
        extract.postprocess(MAGIC_TEXT, EDGES, ports + ["IN"], cell="top")
    text, edits = extract.postprocess(MAGIC_TEXT, EDGES, ports, cell="top")
    assert edits.joins == [("VDD_uq0", "VDD")]
    assert edits.esd == 1
    assert edits.shorted == {"sky130_fd_pr__res_generic_po": 1}
    assert [name for name, *_ in edits.slivers] == ["R0"]
    assert edits.floating == 1
    assert ".subckt top VDD PAD VSS" in text
    assert "VDD_uq0" not in text.split("ports:")[-1]

    # fingers merged with drain and source either way round, totals kept
    lines = [line for line in text.splitlines() if "nfet_g5v0d10v5" in line and "w=5 " in line]
    assert len(lines) == 1
    assert "m=2" in lines[0]
    assert extract.junction_area(text, cell="top") == pytest.approx((2 + 4) + (1 + 1))


def test_unjoined_piece_fails():
    edges = ext_ports([("PAD", 100, 200), ("VSS", 0, 16000), ("VDD", 0, 16000),
                       ("VDD_uq0", 0, 50)])
    with pytest.raises(ExtractionError, match="VDD_uq0"):
        extract.postprocess(MAGIC_TEXT, edges, ["VDD", "PAD", "VSS"], cell="top")


def test_piece_without_a_port_label_fails():
    text = MAGIC_TEXT.replace("VDD_uq0", "NOPE_uq0")
    edges = EDGES.replace("VDD_uq0", "NOPE_uq0")
    with pytest.raises(ExtractionError, match="NOPE_uq0"):
        extract.postprocess(text, edges, ["VDD", "PAD", "VSS"], cell="top")


def test_missing_esd_device_fails():
    text = "\n".join(line for line in MAGIC_TEXT.splitlines() if "esd_nfet" not in line)
    with pytest.raises(ExtractionError, match="ESD"):
        extract.postprocess(text, EDGES, ["VDD", "PAD", "VSS"], cell="top")


def test_garbled_port_line_fails():
    with pytest.raises(ExtractionError, match="unparsed"):
        extract.edge_ports('port "PAD" x y\n')
    with pytest.raises(ExtractionError, match="no port lines"):
        extract.edge_ports("node \"PAD\" 0 0\n")


HIERARCHY = """\
.SUBCKT leaf A B
R1 A B sky130_fd_pr__res_generic_po W=2 L=3
XM1 A B A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ENDS leaf
.SUBCKT top X Y VSS
XI1 X X leaf
XI2 X Y leaf
.ENDS top
"""


def test_schematic_flattening_drops_resistors_shorted_above():
    text, shorted = extract.flatten_schematic(HIERARCHY, top="top")
    assert shorted == 1
    devices = [line.split() for line in text.splitlines() if line[:1] in "RX"]
    assert len(devices) == 3
    assert [words[1:3] for words in devices if words[0].startswith("R")] == [["X", "Y"]]


def test_schematic_unknown_element_fails():
    with pytest.raises(ExtractionError, match="element kind"):
        extract.flatten_schematic(HIERARCHY.replace("R1 A B", "L1 A B"), top="top")


# -----------------------------------------------------------------------------
# Tools and layout
# -----------------------------------------------------------------------------

def test_missing_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractionError, match="magic is not on PATH"):
        extract.run_magic(tmp_path / "magic")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ExtractionError, match="nokit_pad"):
        extract.flatten_layout(extract.kit_file(extract.KIT_GDS), "nokit_pad", tmp_path / "x.gds")


def test_kept_magic_output_builds_the_committed_netlist(tmp_path):
    output = extract.magic_output(MAGIC)
    for path in (output.netlist, output.ext):
        assert path.is_file(), f"{path} is missing; run python -m handoffaudit netlist --extracted"
    text, _ = extract.postprocess(output.netlist.read_text(), output.ext.read_text(), plain_ports())
    built, committed = text.splitlines(), extracted_text().splitlines()
    first = next((index for index, (mine, theirs) in enumerate(zip(built, committed))
                  if mine != theirs), min(len(built), len(committed)))
    assert built == committed, (f"line {first + 1} differs: "
                                f"{(built + [''])[first]!r} against {(committed + [''])[first]!r}")


def test_capacitors_sorted_and_zero_dropped():
    text = MAGIC_TEXT.replace("C0 PAD FLOAT 1f\nC1 FLOAT VSS 2f\n",
                              "C0 VSS FLOAT 2f\nC1 PAD FLOAT 1f\nC2 PAD VSS 0\nC3 PAD VSS -0\n")
    result, edits = extract.postprocess(text, EDGES, ["VDD", "PAD", "VSS"], cell="top")
    assert edits.zero == 2
    capacitors = [line for line in result.splitlines() if line.startswith("C")]
    assert capacitors == ["C0 FLOAT PAD 1f", "C1 FLOAT VSS 2f"]


@pytest.mark.parametrize("value", ["1x", "-2f", "f"])
def test_garbled_or_negative_capacitance_fails(value):
    text = MAGIC_TEXT.replace("C1 FLOAT VSS 2f", f"C1 FLOAT VSS {value}")
    with pytest.raises(ExtractionError, match="capacitance"):
        extract.postprocess(text, EDGES, ["VDD", "PAD", "VSS"], cell="top")
