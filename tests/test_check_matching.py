# ----------------------------------------------------------------------
# test_check_matching.py   Matched-row check of the gm-cell
# ----------------------------------------------------------------------

import pytest

from cases import rows
from scurel import netlist
from scurel.layout import check, matching, tech

D = rows.DUMMY
INVERTER = rows.ACROSS["inverter_n"][1]
AXIS = (len(INVERTER) - 1) * rows.PITCH / 2


@pytest.fixture
def schematic(tmp_path):
    return rows.schematic(tmp_path / "csbpf_gm.spice")


def findings_of(tmp_path, schematic, axis=None, **drawing):
    path = rows.write(tmp_path / "gm.gds", **drawing)
    findings, _ = check.check_matched(path, "csbpf_gm", schematic, axis)
    return findings


def rules(findings):
    return {line.split(":")[0] for line in findings}


def run(*words):
    return check.main([str(word) for word in words])


# ---------------------------------------------------------------- passing layouts

def test_alternating_rows_with_dummies_and_mirror_pass(tmp_path, schematic, capsys):
    assert findings_of(tmp_path, schematic) == []
    assert run(tmp_path / "gm.gds", "--top", "csbpf_gm", "--matched", schematic) == 0
    out = capsys.readouterr().out
    assert f"mirror axis x {AXIS:.3f}" in out
    assert "check-layout: 0 findings" in out


def test_labels_on_the_text_layer_name_the_nets(tmp_path, schematic):
    assert findings_of(tmp_path, schematic, text_layer=True) == []


# ---------------------------------------------------------------- finger order

def test_moved_unit_fails_finger_order(tmp_path, schematic):
    moved = [D] + ["XMNN", "XMNN", "XMNP", "XMNP", "XMNP", "XMNP", "XMNN", "XMNN"] * 2 + [D]
    findings = findings_of(tmp_path, schematic, inverter_n=moved)
    assert any(line.startswith("finger order:") and "both XMNP" in line for line in findings)


def test_single_finger_units_fail_finger_order(tmp_path, schematic):
    single = [D] + ["XMNN", "XMNP"] * 8 + [D]
    findings = findings_of(tmp_path, schematic, inverter_n=single)
    assert any(line.startswith("finger order:") and "not a unit sharing its drain" in line for line in findings)


def test_group_split_over_rows_fails_finger_order(tmp_path, schematic):
    findings = findings_of(tmp_path, schematic, cm=[D, "XMCN", "XMCN", D, "XMCP", "XMCP", D])
    assert any(line.startswith("finger order:") and "holds no finger of XMCP" in line for line in findings)


# ---------------------------------------------------------------- dummies

@pytest.mark.parametrize("end", [0, -1])
def test_missing_end_dummy_fails(tmp_path, schematic, end):
    fingers = list(INVERTER)
    del fingers[end]
    assert "dummy" in rules(findings_of(tmp_path, schematic, inverter_n=fingers))


# ---------------------------------------------------------------- mirror

@pytest.mark.parametrize("side", ["shift_n", "shift_p"])
def test_mirror_shifted_one_grid_step_fails(tmp_path, schematic, side):
    findings = findings_of(tmp_path, schematic, **{side: 0.005})
    assert findings
    assert rules(findings) == {"mirror"}
    assert any("XMS1 finger" in line for line in findings)
    assert any("XMS3 finger" in line for line in findings)


def test_axis_argument_moves_the_mirror(tmp_path, schematic):
    findings = findings_of(tmp_path, schematic, axis=AXIS + 0.005)
    assert rules(findings) == {"mirror"}


# ---------------------------------------------------------------- identification

def test_missing_pair_fails(tmp_path, schematic):
    findings = findings_of(tmp_path, schematic, cm=None)
    assert "missing: matched device XMCP has no finger in the layout" in findings
    assert "missing: matched device XMCN has no finger in the layout" in findings


def test_finger_on_unlabelled_net_fails(tmp_path, schematic, capsys):
    rows.write(tmp_path / "gm.gds", bare=(2,))
    assert run(tmp_path / "gm.gds", "--top", "csbpf_gm", "--matched", schematic) == 1
    assert "FAIL unlabelled: nMOS finger" in capsys.readouterr().out


def test_device_missing_from_the_schematic_leaves_its_fingers_unidentified(tmp_path, schematic):
    schematic.write_text("\n".join(line for line in schematic.read_text().splitlines()
                                   if not line.startswith("XMREF")) + "\n")
    findings = findings_of(tmp_path, schematic)
    assert len(findings) == 2
    assert all("matches no schematic device" in line for line in findings)


def test_finger_matching_two_devices_fails(tmp_path, schematic):
    text = schematic.read_text().replace(".ends csbpf_gm", "XMREF2 IBIAS IBIAS VDD VDD sg13_lv_pmos w=1u l=1u\n"
                                                         ".ends csbpf_gm")
    schematic.write_text(text)
    findings = findings_of(tmp_path, schematic)
    assert findings and all("matches XMREF and XMREF2" in line for line in findings)


def test_gate_in_nwell_without_psd_fails(tmp_path, schematic):
    path = rows.write(tmp_path / "gm.gds")
    layout = tech.new_layout()
    layout.read(str(path))
    tech.rect(layout.top_cell(), "NWell", 1.0, -0.5, 2.0, 2.5)
    layout.write(str(path))
    findings, _ = check.check_matched(path, "csbpf_gm", schematic)
    assert "unidentified: gate at (1.500, 1.000) is neither NMOS nor PMOS" in findings


# ---------------------------------------------------------------- inputs that cannot be judged

def test_missing_gds_fails(tmp_path, schematic):
    assert run(tmp_path / "absent.gds", "--top", "csbpf_gm", "--matched", schematic) == 2


def test_missing_top_cell_fails(tmp_path, schematic):
    rows.write(tmp_path / "gm.gds", top="other")
    assert run(tmp_path / "gm.gds", "--top", "csbpf_gm", "--matched", schematic) == 2


@pytest.mark.parametrize("text", [
    None,
    "* nothing here\n",
    ".subckt csbpf_gm M_P\nXMNP M_P GN_P VSS VSS sg13_lv_nmos w=1u l=1u\n",
    ".subckt csbpf_gm M_P\nXMNP M_P GN_P sg13_lv_nmos w=1u l=1u\n.ends\n",
    ".subckt csbpf_gm M_P\nXMNP M_P GN_P VSS VSS sg13_lv_nmos w=1u l=1u\n.include other.spice\n.ends\n",
    "\xff\xfe\x00",
], ids=["absent", "no subcircuit", "no ends", "short line", "unknown line", "not text"])
def test_unreadable_schematic_fails(tmp_path, text):
    rows.write(tmp_path / "gm.gds")
    path = tmp_path / "broken.spice"
    if text is not None:
        path.write_bytes(text.encode("latin-1"))
    assert run(tmp_path / "gm.gds", "--top", "csbpf_gm", "--matched", path) == 2


# ---------------------------------------------------------------- the gm-cell schematic

def test_gm_cell_schematic_tells_every_finger_apart(tmp_path, record):
    netlist.write_gm_cell(record, tmp_path / "csbpf_gm.spice")
    devices = matching.read_schematic(tmp_path / "csbpf_gm.spice", "csbpf_gm")

    for p_side, n_side in matching.PAIRS.items():
        assert devices[p_side].kind == devices[n_side].kind
    for group in matching.GROUPS:
        assert all(name in devices for name in group)

    signatures = [(device.kind, device.gate, frozenset((device.drain, device.source))) for device in devices.values()]
    assert len(set(signatures)) == len(signatures)
    assert not any(len({device.gate, device.drain, device.source}) == 1 for device in devices.values())


def test_dummy_on_two_nets_is_no_dummy(tmp_path, schematic):
    # gate on VDD, diffusions on the pair's source: a device, and one that matches nothing
    findings = findings_of(tmp_path, schematic, sense_dummy_gate="VDD")
    assert "unidentified" in rules(findings) and "dummy" in rules(findings)
