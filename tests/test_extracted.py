# ----------------------------------------------------------------------
# test_extracted.py   Finger and node readers of extracted cells
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from scurel import extracted

CASE = Path(__file__).parent / "cases" / "gm_extracted_small.spice"

SCHEMATIC = """.subckt csbpf_gm IN_P IN_N M_P M_N IBIAS VDD VSS
XMNP M_P GN_P VSS VSS sg13_lv_nmos w=5u l=1u ng=2
XMCP M_P CMC VSS VSS sg13_lv_nmos w=3.5u l=1u ng=1
XMCN M_N CMC VSS VSS sg13_lv_nmos w=3.5u l=1u ng=1
XCNP GN_P IN_P cap_cmim w=20u l=20u m=10
.ends csbpf_gm
"""


@pytest.fixture
def lines():
    return extracted.subckt(CASE.read_text(), "csbpf_gm")


@pytest.fixture
def schematic():
    return extracted.mosfets(extracted.subckt(SCHEMATIC, "csbpf_gm"))


# ---------------------------------------------------------------- reading

def test_continuation_lines_are_joined(lines):
    fingers = extracted.mosfets(lines)
    assert [finger.name for finger in fingers] == ["X0", "X1", "X2", "X3", "X4"]
    assert fingers[0].nets() == ("M_P", "GN_P", "VSS")


def test_missing_subcircuit_fails():
    with pytest.raises(extracted.ExtractedError, match="no complete subcircuit"):
        extracted.subckt(CASE.read_text(), "csbpf_core")


def test_unended_subcircuit_fails():
    with pytest.raises(extracted.ExtractedError, match="no complete subcircuit"):
        extracted.subckt(CASE.read_text().replace(".ends csbpf_gm", ""), "csbpf_gm")


def test_subcircuit_defined_twice_fails():
    text = CASE.read_text()
    with pytest.raises(extracted.ExtractedError, match="twice"):
        extracted.subckt(text + text, "csbpf_gm")


def test_mosfet_with_a_missing_node_fails():
    text = CASE.read_text().replace("X3 M_N CMC__2 VSS VSS", "X3 M_N CMC__2 VSS")
    with pytest.raises(extracted.ExtractedError, match="3 nodes"):
        extracted.mosfets(extracted.subckt(text, "csbpf_gm"))


# ---------------------------------------------------------------- matching

def test_fingers_match_with_drain_and_source_either_way(lines, schematic):
    found = extracted.fingers_of(extracted.mosfets(lines), schematic, ["XMNP", "XMCP", "XMCN"])
    assert found == {"XMNP": ["X0", "X1"], "XMCP": ["X2"], "XMCN": ["X3"]}


def test_device_without_a_finger_fails(lines, schematic):
    text = CASE.read_text().replace("X3 M_N CMC__2", "X3 M_N GN_P")
    with pytest.raises(extracted.ExtractedError, match="no extracted finger of XMCN"):
        extracted.fingers_of(extracted.mosfets(extracted.subckt(text, "csbpf_gm")), schematic, ["XMCN"])


def test_device_missing_from_the_schematic_fails(lines, schematic):
    with pytest.raises(extracted.ExtractedError, match="no XMPP"):
        extracted.fingers_of(extracted.mosfets(lines), schematic, ["XMNP", "XMPP"])


def test_finger_that_fits_two_devices_fails(lines):
    twins = SCHEMATIC.replace("XMCN M_N CMC", "XMCQ M_P CMC")
    schematic = extracted.mosfets(extracted.subckt(twins, "csbpf_gm"))
    with pytest.raises(extracted.ExtractedError, match="fits XMCP and XMCQ"):
        extracted.fingers_of(extracted.mosfets(lines), schematic, ["XMCP", "XMCQ"])


# ---------------------------------------------------------------- nodes

def test_node_takes_the_net_name_before_a_piece(lines):
    assert extracted.node_of(lines, "M_P") == "M_P"
    assert extracted.node_of(lines, "CMC") == "CMC__1"
    assert extracted.node_of(lines, "VCM") == "VCM__3"


def test_missing_net_fails(lines):
    with pytest.raises(extracted.ExtractedError, match="no node of net SA"):
        extracted.node_of(lines, "SA")


# ---------------------------------------------------------------- loop break

def test_loop_break_moves_every_gate_and_closes_through_vloop(lines):
    broken = extracted.break_gates(lines, ["X2", "X3"], "CMC", "CMG")
    assert broken[-1].startswith(".ends")
    assert broken[-2] == "VLOOP CMG CMC__1 0"
    moved = [line.split() for line in broken if line.split()[0] in ("X2", "X3")]
    assert [words[2] for words in moved] == ["CMG", "CMG"]
    assert sum("CMC" in line for line in broken if line.split()[0] in ("X2", "X3")) == 0


def test_loop_break_refuses_a_gate_on_another_net(lines):
    with pytest.raises(extracted.ExtractedError, match="X0 has its gate on GN_P"):
        extracted.break_gates(lines, ["X0"], "CMC", "CMG")


def test_loop_break_refuses_a_missing_finger(lines):
    with pytest.raises(extracted.ExtractedError, match="no finger X9"):
        extracted.break_gates(lines, ["X2", "X9"], "CMC", "CMG")


def test_loop_break_refuses_a_node_in_use(lines):
    with pytest.raises(extracted.ExtractedError, match="GN_P is already"):
        extracted.break_gates(lines, ["X2"], "CMC", "GN_P")


def test_inner_nets_in_lower_case_are_matched(schematic):
    text = CASE.read_text().replace("GN_P", "gn_p").replace("CMC__", "cmc__").replace("VCM__3", "vcm__3")
    lines = extracted.subckt(text, "csbpf_gm")
    found = extracted.fingers_of(extracted.mosfets(lines), schematic, ["XMNP", "XMCP"])
    assert found == {"XMNP": ["X0", "X1"], "XMCP": ["X2"]}
    assert extracted.node_of(lines, "VCM") == "vcm__3"
    assert extracted.break_gates(lines, ["X2"], "CMC", "CMG")[-2] == "VLOOP CMG cmc__1 0"
