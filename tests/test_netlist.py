# ----------------------------------------------------------------------
# test_netlist.py   varactor count and passive split of a netlist
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from arrsteer import MeasurementError
from arrsteer import netlist

CASES = Path(__file__).parent / "cases" / "model"
REGULAR = ("ad=0.725", "as=0.725", "l=0.5", "nf=1", "pd=5.29", "ps=5.29", "w=5")


def read(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------

def test_continuation_lines_join():
    cells = netlist.subcircuits(read("loads_schematic.spice"))
    assert [line.split()[0] for line in cells["fingers"].lines] == ["XF0", "XF1"]
    assert cells["fingers"].lines[1].endswith("pd=5.29 ps=5.29")


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasurementError):
        netlist.subcircuits(".subckt open A B\nR1 A B 1k\n")


def test_instance_splits_nodes_and_model():
    device = netlist.instance("Xsec_a A1 A2 arrsteer_coil lval=4.71n")
    assert device.nodes == ("A1", "A2")
    assert device.model == "arrsteer_coil"
    assert device.parameters == ("lval=4.71n",)


# ----------------------------------------------------------------------
# Varactors
# ----------------------------------------------------------------------

def test_schematic_fingers_counted_through_the_hierarchy():
    counts = netlist.varactors(read("loads_schematic.spice"))
    assert counts == {REGULAR: {"A1V": 4, "A2V": 8, "B1V": 4, "B2V": 2}}


def test_extracted_kinds_kept_apart():
    counts = netlist.varactors(read("loads_extracted.spice"))
    assert len(counts) == 2
    wide = [kind for kind in counts if "ad=1.45" in kind][0]
    assert counts[wide] == {"A1V": 1}
    narrow = [kind for kind in counts if "ad=0.725" in kind][0]
    assert counts[narrow] == {"A1V": 1, "B1V": 1}


def test_non_varactor_nfet_fails():
    with pytest.raises(MeasurementError, match="not a varactor"):
        netlist.varactors(read("loads_not_varactor.spice"))


def test_missing_cell_fails():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        netlist.varactors(read("top.spice"))


def test_passive_loads_keep_everything_but_varactors():
    text = netlist.without_varactors(read("loads_schematic.spice"))
    names = [line.split()[0] for line in text.splitlines() if line and not line.startswith(".")]
    assert names == ["XCBA", "XRA1", "XCBB"]
    extracted = netlist.without_varactors(read("loads_extracted.spice"))
    assert "Cw0 A1V VRET" in extracted and "nfet" not in extracted
    assert extracted.startswith(".subckt arrsteer_loads_passive PA A1 A2")


# ----------------------------------------------------------------------
# Passive top
# ----------------------------------------------------------------------

def test_passive_top_drops_named_elements_and_adds_ports():
    text = netlist.passive_top(read("top.spice"), ["A1", "VRET"],
                               ["Rest_", "Xdac", "Cwire_vdac"])
    lines = text.splitlines()
    assert lines[0].endswith("VDD VSS A1 VRET")
    assert not any(line.startswith(("Rest_", "Xdac", "Cwire_vdac")) for line in lines)
    assert "Cwire_p2   P2   VSS 30f" in lines
    assert any(line.startswith("Xloads") and line.endswith("arrsteer_loads_passive") for line in lines)


def test_passive_top_refuses_a_prefix_that_matches_nothing():
    with pytest.raises(MeasurementError, match="Xbuf"):
        netlist.passive_top(read("top.spice"), ["A1"], ["Rest_", "Xbuf"])


def test_dc_block_found_in_either_form():
    assert netlist.dc_block(read("loads_schematic.spice")) == (
        "sky130_fd_pr__cap_mim_m3_1", ("w=33.50", "l=33.50"))
    assert netlist.dc_block(read("loads_extracted.spice"))[1] == ("l=33.5", "w=33.5")
    with pytest.raises(MeasurementError, match="no MIM"):
        netlist.dc_block(read("loads_not_varactor.spice"))
