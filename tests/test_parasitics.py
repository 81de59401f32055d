# ----------------------------------------------------------------------
# test_parasitics.py   Node parasitics from drawn geometry
# ----------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import pytest

from scurel import parasitics, primitives
from scurel.layout import devices, tech

CASES = Path(__file__).resolve().parent / "cases"
KIT_RULES = parasitics.rule_path()


# ---------------------------------------------------------------- helpers

def kit_value(keyword, *fields):
    """Numbers of one line of the kit's nominal section, read apart from the module."""
    text = KIT_RULES.read_text()
    nominal = text[text.index("\nvariants ()\n"):]
    nominal = nominal[:nominal.index("\nvariants", 1)]
    pattern = r"^\s*" + r"\s+".join([keyword] + [re.escape(field) for field in fields]) + r"\s+(.*)$"
    return [float(word) for word in re.search(pattern, nominal, re.M)[1].split()]


def kit_halo():
    return float(re.search(r"^\s*sidehalo\s+(\S+)", KIT_RULES.read_text(), re.M)[1])


def spread(multiplier, distance):
    return 2 / math.pi * math.atan(multiplier * distance)


def drawing(*shapes):
    """A cell of boxes; a box with a net name also carries that label."""
    layout = tech.new_layout()
    cell = layout.create_cell("case")
    for layer, net, box in shapes:
        if net:
            tech.pin(cell, layer, net, *box)
        else:
            tech.rect(cell, layer, *box)
    return layout, cell


@pytest.fixture(scope="module")
def rules():
    return parasitics.load_rules()


def pair(layout, cell, rules, first, second):
    return parasitics.couplings(layout, cell, rules).get((first, second), 0.0)


# ---------------------------------------------------------------- rule file

def test_rules_are_the_kit_nominal_values(rules):
    assert rules.area["allm3"] == kit_value("defaultareacap", "allm3", "metal3")[0]
    assert rules.perimeter["allm3"] == kit_value("defaultperimeter", "allm3", "metal3")[0]
    assert rules.sidewall["allm3"] == tuple(kit_value("defaultsidewall", "allm3", "metal3"))
    assert rules.overlap[("allm5", "allm4")] == kit_value("defaultoverlap", "allm5", "metal5", "allm4", "metal4")[0]
    assert rules.fringe[("allm4", "allm5")] == kit_value("defaultsideoverlap", "allm4", "metal4", "allm5", "metal5")[0]
    assert rules.halo == kit_halo()


def test_a_corner_variant_after_the_nominal_one_is_not_read(tmp_path):
    path = tmp_path / "corner.tech"
    path.write_text(KIT_RULES.read_text() + "variants (hrhc)\n defaultareacap allm3 metal3 99.0\n")
    assert parasitics.load_rules(path).area["allm3"] == kit_value("defaultareacap", "allm3", "metal3")[0]


def test_missing_rule_file_fails(tmp_path):
    with pytest.raises(parasitics.RuleError):
        parasitics.load_rules(tmp_path / "absent.tech")
    with pytest.raises(parasitics.RuleError):
        parasitics.load_rules(parasitics.rule_path("nokit"))


@pytest.mark.parametrize("value", ["11,994", "nan", "-11.994"])
def test_garbled_coefficient_fails(tmp_path, value):
    text = KIT_RULES.read_text()
    path = tmp_path / "garbled.tech"
    path.write_text(text.replace(" defaultareacap     allm3 metal3 11.994", f" defaultareacap     allm3 metal3 {value}", 1))
    with pytest.raises(parasitics.RuleError, match="garbled"):
        parasitics.load_rules(path)


def test_line_with_a_field_missing_fails(tmp_path):
    text = KIT_RULES.read_text()
    path = tmp_path / "short.tech"
    path.write_text(text.replace(" defaultoverlap     allm5 metal5 allm4 metal4 67.225",
                                 " defaultoverlap     allm5 metal5 allm4 67.225", 1))
    with pytest.raises(parasitics.RuleError, match="fields"):
        parasitics.load_rules(path)


def test_missing_layer_line_fails(tmp_path):
    text = KIT_RULES.read_text()
    path = tmp_path / "gap.tech"
    path.write_text(text.replace(" defaultsidewall    allm3 metal3 37.679 -0.045\n", "", 1))
    with pytest.raises(parasitics.RuleError, match="sidewall"):
        parasitics.load_rules(path)


def test_pair_multiplier_takes_the_upper_layer_in_both_orders(rules):
    expected = parasitics.FRINGE_MULT * rules.overlap[("allm5", "allm3")]
    assert rules.multiplier("allm3", "allm5") == expected
    assert rules.multiplier("allm5", "allm3") == expected


# ---------------------------------------------------------------- wiring

def test_lone_metal3_wire_is_area_and_perimeter(rules):
    layout, cell = drawing(("Metal3", "A", (0, 0, 0.5, 20)))
    area = kit_value("defaultareacap", "allm3", "metal3")[0]
    perimeter = kit_value("defaultperimeter", "allm3", "metal3")[0]
    expected = (area * 0.5 * 20 + perimeter * 2 * 20.5) / 1000
    assert parasitics.wiring_ff(layout, cell, rules)["A"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("space", [0.3, 1.0])
def test_parallel_metal3_wires_couple_by_sidewall(rules, space):
    layout, cell = drawing(("Metal3", "A", (0, 0, 0.5, 20)), ("Metal3", "B", (0.5 + space, 0, 1 + space, 20)))
    value, offset = kit_value("defaultsidewall", "allm3", "metal3")
    area = kit_value("defaultareacap", "allm3", "metal3")[0]
    perimeter = kit_value("defaultperimeter", "allm3", "metal3")[0]
    assert pair(layout, cell, rules, "A", "B") == pytest.approx(value * 20 / (space + offset) / 1000, rel=1e-9)

    # the facing edge keeps the fringe up to the neighbour only
    seen = spread(parasitics.FRINGE_MULT * area, space)
    expected = (area * 10 + perimeter * (21 + 20 * seen)) / 1000
    assert pair(layout, cell, rules, "A", "substrate") == pytest.approx(expected, rel=1e-9)


def test_closer_wires_couple_more(rules):
    values = []
    for space in (0.3, 1.0):
        layout, cell = drawing(("Metal3", "A", (0, 0, 0.5, 20)), ("Metal3", "B", (0.5 + space, 0, 1 + space, 20)))
        values.append(pair(layout, cell, rules, "A", "B"))
    assert values[0] > values[1] > 0


@pytest.mark.parametrize("near, far", [("B", "C"), ("C", "B")])
def test_sidewall_stops_at_the_nearest_wire(rules, near, far):
    layout, cell = drawing(("Metal3", "A", (0, 0, 0.5, 20)), ("Metal3", near, (1.0, 0, 1.5, 20)),
                           ("Metal3", far, (2.5, 0, 3.0, 20)))
    value, offset = kit_value("defaultsidewall", "allm3", "metal3")
    assert pair(layout, cell, rules, "A", near) == pytest.approx(value * 20 / (0.5 + offset) / 1000, rel=1e-9)
    assert pair(layout, cell, rules, "A", far) == 0.0


@pytest.mark.parametrize("metal3, metal2", [("B", "C"), ("C", "B")])
def test_overlap_goes_to_the_nearest_layer_below(rules, metal3, metal2):
    layout, cell = drawing(("Metal4", "A", (0, 0, 2, 10)), ("Metal3", metal3, (0, 0, 2, 10)),
                           ("Metal2", metal2, (0, 0, 2, 10)))
    overlap = kit_value("defaultoverlap", "allm4", "metal4", "allm3", "metal3")[0]
    assert pair(layout, cell, rules, "A", metal3) == pytest.approx(overlap * 20 / 1000, rel=1e-9)
    assert pair(layout, cell, rules, "A", metal2) == 0.0


def test_metal4_under_a_metal5_plate(rules):
    layout, cell = drawing(("Metal4", "A", (0, 0, 0.5, 10)), ("Metal5", "B", (-15, -10, 15, 20)))
    overlap = kit_value("defaultoverlap", "allm5", "metal5", "allm4", "metal4")[0]
    fringe = kit_value("defaultsideoverlap", "allm4", "metal4", "allm5", "metal5")[0]
    share = spread(parasitics.FRINGE_MULT * overlap, kit_halo())
    expected = (overlap * 5 + fringe * 21 * share) / 1000
    assert pair(layout, cell, rules, "A", "B") == pytest.approx(expected, rel=1e-9)

    # the wire shields the substrate under its own area from the plate
    area = kit_value("defaultareacap", "allm5", "metal5")[0]
    perimeter = kit_value("defaultperimeter", "allm5", "metal5")[0]
    expected = (area * (900 - 5) + perimeter * 120) / 1000
    assert pair(layout, cell, rules, "B", "substrate") == pytest.approx(expected, rel=1e-9)


def test_metal4_over_a_metal3_plate_fringes_down(rules):
    layout, cell = drawing(("Metal4", "A", (0, 0, 0.5, 10)), ("Metal3", "B", (-15, -10, 15, 20)))
    overlap = kit_value("defaultoverlap", "allm4", "metal4", "allm3", "metal3")[0]
    fringe = kit_value("defaultsideoverlap", "allm4", "metal4", "allm3", "metal3")[0]
    share = spread(parasitics.FRINGE_MULT * overlap, kit_halo())
    expected = (overlap * 5 + fringe * 21 * share) / 1000
    assert pair(layout, cell, rules, "A", "B") == pytest.approx(expected, rel=1e-9)

    # the plate takes the wire's fringe within the halo off the substrate
    area = kit_value("defaultareacap", "allm4", "metal4")[0]
    perimeter = kit_value("defaultperimeter", "allm4", "metal4")[0]
    expected = perimeter * 21 * (1 - spread(parasitics.FRINGE_MULT * area, kit_halo())) / 1000
    assert pair(layout, cell, rules, "A", "substrate") == pytest.approx(expected, rel=1e-9)


def test_label_less_net_is_floating_metal(rules):
    layout, cell = drawing(("Metal3", "A", (0, 0, 0.5, 20)), ("Metal3", None, (5, 0, 5.5, 20)))
    wiring = parasitics.wiring_ff(layout, cell, rules)
    floating = [name for name in wiring if name.startswith("floating Metal3")]
    assert len(floating) == 1
    assert pair(layout, cell, rules, "A", floating[0]) > 0


def test_core_node_without_its_label_fails():
    wiring = {node: 1.0 for node in primitives.NODES if node != "R3"}
    wiring["floating Metal2 (1.000, 2.000)"] = 1.0
    with pytest.raises(parasitics.LabelError, match="no net R3"):
        parasitics.require(wiring)
    parasitics.require(wiring | {"R3": 1.0})


def test_one_label_on_two_separate_nets_fails(rules):
    layout, cell = drawing(("Metal3", "A", (0, 0, 0.5, 20)), ("Metal3", "A", (5, 0, 5.5, 20)))
    with pytest.raises(parasitics.LabelError, match="separate"):
        parasitics.wiring_ff(layout, cell, rules)


# ---------------------------------------------------------------- devices

def switch_pair(gates):
    """Switches of 6.5 um fingers: odd strips H0, H1.., even strips R, gates joined to G."""
    layout = tech.new_layout()
    cell = layout.create_cell("switch")
    strips, gate_left = devices.finger_strips(cell, 0, 0, 6.5, gates, 0.13, 0.02, 6.48, 7.1)
    devices.gate_bridge(cell, gate_left[0], gate_left[-1] + 0.13, 6.9, strips[1], 0.21)
    tech.pin(cell, "Metal1", "G", strips[1] - 0.1, 6.85, strips[1] + 0.1, 7.1)
    for x in strips[::2]:
        tech.rect(cell, "Metal1", x - 0.08, -0.6, x + 0.08, 0.1)
    tech.pin(cell, "Metal1", "R", strips[0] - 0.08, -0.6, strips[-1] + 0.08, -0.4)
    for index, x in enumerate(strips[1::2]):
        tech.pin(cell, "Metal1", f"H{index}", x - 0.08, 2, x + 0.08, 3)
    return layout, cell


def test_drains_of_one_switch_match_the_sizing_figure():
    layout, cell = switch_pair(2)
    drains = parasitics.drain_ff(layout, cell)
    assert drains["H0"] == pytest.approx(primitives.switch_drain_ff(13.0, 2), rel=1e-9)

    # the outer strips end the Activ, so they are narrower than a shared one
    end = devices.STRIP_EDGE + devices.STRIP / 2
    expected = primitives.DRAIN_EDGE_FF_UM * 13 + primitives.DRAIN_AREA_FF_UM2 * 2 * 6.5 * end
    assert drains["R"] == pytest.approx(expected, rel=1e-9)


def test_shared_strip_counts_once_with_both_gate_edges():
    layout, cell = switch_pair(4)
    end = devices.STRIP_EDGE + devices.STRIP / 2
    expected = primitives.DRAIN_EDGE_FF_UM * 26 + primitives.DRAIN_AREA_FF_UM2 * 6.5 * (2 * end + devices.STRIP)
    assert parasitics.drain_ff(layout, cell)["R"] == pytest.approx(expected, rel=1e-9)


# ---------------------------------------------------------------- drawn core

@pytest.mark.parametrize("case", ["core_gain12.json", "core_gain10.json", "core_gain14.json", "core_sized.json"])
def test_core_estimate_within_bands_of_the_extraction(rules, case):
    data = json.loads((CASES / case).read_text())
    estimate = parasitics.estimate(data["record"], rules)
    assert set(estimate) == set(primitives.NODES)
    # the M nodes have no band of their own and are held to the R band
    for node, extracted in data["parasitic_ff"].items():
        band = {"R": 0.05, "H": 0.10, "M": 0.05}[node[0]]
        assert estimate[node] == pytest.approx(extracted, rel=band), node


# ---------------------------------------------------------------- gm-cell outputs

def outputs(monkeypatch, rules, *shapes):
    layout, cell = drawing(*shapes)
    monkeypatch.setattr(parasitics.gm, "build", lambda record: (layout, cell, {}))
    return parasitics.gm_wiring_ff({}, rules)


def test_gm_outputs_count_their_coupling_twice(monkeypatch, rules):
    shapes = (("Metal3", "M_P", (0, 0, 0.5, 20)), ("Metal3", "M_N", (0.8, 0, 1.3, 20)))
    layout, cell = drawing(*shapes)
    alone = parasitics.wiring_ff(layout, cell, rules)
    between = pair(layout, cell, rules, "M_P", "M_N")
    wiring = outputs(monkeypatch, rules, *shapes)
    assert between > 0
    assert wiring["M_P"] == pytest.approx(alone["M_P"] + between)
    assert wiring["M_N"] == pytest.approx(alone["M_N"] + between)


def test_gm_outputs_of_unequal_length_in_both_orders(monkeypatch, rules):
    longer = outputs(monkeypatch, rules, ("Metal3", "M_P", (0, 0, 0.5, 30)), ("Metal3", "M_N", (5, 0, 5.5, 20)))
    assert longer["M_P"] > longer["M_N"]
    shorter = outputs(monkeypatch, rules, ("Metal3", "M_P", (0, 0, 0.5, 20)), ("Metal3", "M_N", (5, 0, 5.5, 30)))
    assert shorter["M_P"] < shorter["M_N"]


def test_gm_cell_without_an_output_label_fails(monkeypatch, rules):
    with pytest.raises(parasitics.LabelError, match="no net M_N"):
        outputs(monkeypatch, rules, ("Metal3", "M_P", (0, 0, 0.5, 20)))
