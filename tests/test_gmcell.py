# ----------------------------------------------------------------------
# test_gmcell.py   Bias sizes and netlist of the gm-cell
# ----------------------------------------------------------------------

import re

import pytest

from scurel import gmcell, netlist, sizing


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert match, f"no subcircuit {name}"
    return match.group(0)


def devices_on(block, net):
    """Instance names with `net` on a MOSFET drain or gate."""
    found = {}
    for line in block.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_lv_"):
            for pin, node in zip(("d", "g"), words[1:3]):
                if node == net:
                    found.setdefault(words[0], []).append(pin)
    return found


@pytest.fixture(scope="module")
def block(record):
    return subckt(netlist.gm_cell(record), "csbpf_gm")


# ---------------------------------------------------------------- sizes

@pytest.mark.parametrize("width, fingers", [(2.0, 2), (7.4, 2), (7.6, 4), (53.61, 22), (129.04, 52)])
def test_paired_devices_take_the_even_count_nearest_the_table_finger(width, fingers):
    assert gmcell.paired({"w_um": width, "fingers": 1}, 2.5)["fingers"] == fingers


def test_interdigitated_devices_of_the_record_have_even_fingers(record):
    cell, bias = record["gm_cell"], record["bias"]
    for device in (cell["nmos"], cell["pmos"], cell["cm"], bias["sense"], bias["tail"]):
        assert device["fingers"] % 2 == 0

def test_replicas_copy_the_inverter_density(record):
    cell, bias = record["gm_cell"], record["bias"]
    for part, replica in (("nmos", bias["replica_n"]), ("pmos", bias["replica_p"])):
        assert replica["length_um"] == cell[part]["length_um"]
        assert replica["id_ua"] == pytest.approx(cell[part]["id_ua"] * gmcell.REPLICA_SHARE)
        # the diode's own VDS moves its density by under 20 %
        density = (replica["w_um"] / replica["id_ua"]) / (cell[part]["w_um"] / cell[part]["id_ua"])
        assert 0.8 < density < 1.2


def test_control_diode_mirrors_the_cm_device(record):
    cell, bias = record["gm_cell"], record["bias"]
    ratio = cell["cm"]["w_um"] / bias["diode_y"]["w_um"]
    assert ratio == pytest.approx(cell["cm"]["id_ua"] / bias["diode_y"]["id_ua"], rel=0.02)
    assert bias["mirrored"]["id_ua"] + bias["diode_y"]["id_ua"] == pytest.approx(gmcell.TAIL_UA)


def test_bias_current_is_the_sum_of_its_branches(record):
    bias = record["bias"]
    branches = (gmcell.REFERENCE_UA + bias["replica_n"]["id_ua"] + 2 * bias["replica_p"]["id_ua"]
                + 2 * gmcell.TAIL_UA)
    assert bias["current_ua"] == pytest.approx(branches)
    assert record["gm_cell"]["fast_ma"] <= sizing.GM_CELL_BUDGET_MA


def test_output_capacitance_counts_every_device_on_the_mixer_node(record):
    cell, bias = record["gm_cell"], record["bias"]
    bare = dict(bias, sense=dict(bias["sense"], cgg_ff=0.0))
    assert gmcell.output_ff(cell, bias) - gmcell.output_ff(cell, bare) == pytest.approx(bias["sense"]["cgg_ff"])
    wider = dict(cell, pmos=dict(cell["pmos"], w_um=2 * cell["pmos"]["w_um"]))
    added = gmcell.output_ff(wider, bias) - gmcell.output_ff(cell, bias)
    assert added == pytest.approx(gmcell.OUTPUT_FF_UM["pmos"] * cell["pmos"]["w_um"])


def test_step_model_carries_the_gm_cell_on_the_mixer_nodes(record):
    nodes = record["parasitics_ff"]["nodes"]
    core = sizing.model_core(record)
    expected = 0.5 * (nodes["M_P"] + nodes["M_N"]) + record["gm_cell"]["output_ff"]
    assert core.c_m == pytest.approx(expected * 1e-15)


def test_drawn_wiring_is_recorded_and_raises_the_predicted_centre(record):
    predicted = record["predicted"]["tt"]
    assert record["gm_cell"]["wiring_ff"] > 0
    assert predicted["fc_error_drawn_pct"] > predicted["fc_error_pct"]


# ---------------------------------------------------------------- netlist

def test_mixer_nodes_carry_the_inverters_the_cm_devices_and_the_sense_gates(block):
    for side, sense in (("P", "XMS1"), ("N", "XMS3")):
        assert devices_on(block, f"M_{side}") == {f"XMN{side}": ["d"], f"XMP{side}": ["d"],
                                                  f"XMC{side}": ["d"], sense: ["g"]}


def test_gate_bias_stays_outside_the_cm_loop(block):
    """The inverter gates are fed from the replicas only, never from the CM amplifier."""
    for side in ("P", "N"):
        assert re.search(rf"^XRN{side} GN_{side} VDD VGN VSS sg13_lv_nmos ", block, re.M)
        assert re.search(rf"^XRP{side} GP_{side} VSS VGP VDD sg13_lv_pmos ", block, re.M)
    loop = {"XMS1", "XMS2", "XMS3", "XMS4", "XMDX", "XMMY", "XMDY", "XMCP", "XMCN"}
    for net in ("VGN", "VGP", "GN_P", "GP_P", "GN_N", "GP_N"):
        assert not loop & set(devices_on(block, net))


def test_divider_holds_four_pmos_each_in_its_own_well(block):
    divider = re.findall(r"^XMV\d (\S+) (\S+) (\S+) (\S+) sg13_lv_pmos ", block, re.M)
    assert len(divider) == 4
    for drain, gate, source, bulk in divider:
        assert drain == gate and bulk == source
    assert {source for _, _, source, _ in divider} == {"VDD", "T3", "T2", "VCM"}


def test_instance_names_are_unique(block):
    names = [line.split()[0] for line in block.splitlines()[1:-1] if line and line[0] == "X"]
    assert len(names) == len(set(names))


def test_loop_break_is_only_in_the_bench_copy(record, block):
    assert "VLOOP" not in block and "CMG" not in block
    broken = subckt(netlist.gm_cell(record, loop_break=True), "csbpf_gm")
    assert re.search(r"^VLOOP CMG CMC 0$", broken, re.M)
    assert set(devices_on(broken, "CMG")) == {"XMCP", "XMCN"}
