# ----------------------------------------------------------------------
# test_layout.py   Core layout against the design record
# ----------------------------------------------------------------------

from collections import Counter

import klayout.db as db
import pytest

from scurel.layout import check, router, switches, tech, top


@pytest.fixture(scope="module")
def core_gds(tmp_path_factory, record):
    path = tmp_path_factory.mktemp("core") / "csbpf_core.gds"
    top.write_core(record, path)
    return record, path


def test_core_passes_layout_check(core_gds):
    _, path = core_gds
    findings, report = check.check(path, "csbpf_core", ["csbpf_ch_array", "csbpf_cr_array"])
    assert findings == []
    assert len(report) == 2


def test_units_per_node_follow_the_record(core_gds):
    record, path = core_gds
    layout, cell = check.load(path, "csbpf_core")
    counts = Counter()
    for members in check.units(layout, cell).values():
        counts.update(net for _, _, net in members)
    for h in range(8):
        assert counts[f"H{h}"] == record["caps"]["ch_units"]
    for j in range(8):
        assert counts[f"R{j}"] == record["caps"]["cr_units"]
    assert counts["VSS"] > 0


def test_every_port_is_labelled_in_the_top_cell(core_gds):
    _, path = core_gds
    layout, cell = check.load(path, "csbpf_core")
    labels = set()
    for layer in layout.layer_indexes():
        if layout.get_info(layer).datatype == 25:
            labels |= {shape.text_string for shape in cell.shapes(layer).each() if shape.is_text()}
    wanted = {f"H{h}" for h in range(8)} | {f"R{j}" for j in range(8)} | {f"P{k}" for k in range(8)}
    assert wanted | {"M_P", "M_N", "VSS"} <= labels


def test_matrix_refuses_a_bad_row_order():
    with pytest.raises(ValueError):
        switches.switch_matrix(tech.new_layout(), 6.5, 2, 1.5, 2, rotation_order=[0, 1, 2, 3, 4, 5, 6, 6])


def test_matrix_refuses_odd_fingers():
    with pytest.raises(ValueError):
        switches.switch_matrix(tech.new_layout(), 6.5, 3, 1.5, 2)


def test_narrow_channel_is_refused():
    layout = tech.new_layout()
    cell = layout.create_cell("channel")
    port = ("Metal3", db.DBox(0, -0.5, 0.5, 0))
    far = ("Metal3", db.DBox(0, 5.0, 0.5, 5.5))
    connections = [(f"N{k}", port, far) for k in range(8)]
    with pytest.raises(router.RouteError):
        router.channel(cell, connections, 0.0, 5.0)
