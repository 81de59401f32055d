# ----------------------------------------------------------------------
# test_report.py   Reading wiring capacitance from extracted netlists
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from scurel import primitives, report

CASES = Path(__file__).resolve().parent / "cases"


def test_wiring_per_net():
    wiring = report.wiring_ff(CASES / "extracted_small.spice")
    # R0: 2.5 fF to VSS and 1.5 fF to H0; the 4 fF between its own pieces is not wiring
    assert wiring["R0"] == pytest.approx(4.0)
    assert wiring["H0"] == pytest.approx(11.5)
    assert wiring["VSS"] == pytest.approx(12.5)


def test_netlist_without_capacitance_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt bare A B\nR1 A B 10\n.ends\n")
    with pytest.raises(ValueError):
        report.wiring_ff(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt g A B\nC1 A B lots\n.ends\n")
    with pytest.raises(ValueError):
        report.wiring_ff(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.wiring_ff(tmp_path / "absent.spice")


def test_node_bench_reads_known_capacitance(tmp_path):
    # R0 and H0 share a 2 fF coupling, and R1 has 3 fF to a phase held at ground
    totals = report.node_ff(CASES / "core_known_caps.spice", tmp_path / "run")
    expected = {f"H{h}": 100 + h for h in range(8)} | {f"R{j}": 10 + j for j in range(8)} | {"M_P": 5, "M_N": 6}
    expected["R0"] += 2
    expected["H0"] += 2
    expected["R1"] += 3
    for node, value in expected.items():
        assert totals[node] == pytest.approx(value, rel=1e-3), node


# ---------------------------------------------------------------- estimate column

CAPS = {"cr_units": 6, "ch_units": 59, "unit_side_um": 6.17}


def drawn_ff(node):
    units = {"R": CAPS["cr_units"], "H": CAPS["ch_units"], "M": 0}[node[0]]
    return units * primitives.unit_cap_ff(CAPS["unit_side_um"])


def estimate_case(error_pct):
    """Record and node totals with 100 fF of parasitic on every node, estimated off by error_pct."""
    record = {"caps": CAPS, "parasitics_ff": {"estimate": "drawn geometry", "nodes": {}}}
    totals = {}
    for node in primitives.NODES:
        totals[node] = drawn_ff(node) + 100.0
        record["parasitics_ff"]["nodes"][node] = 100.0 * (1 + error_pct.get(node, 0.0) / 100)
    return record, totals


@pytest.mark.parametrize("node, error, flag", [
    ("R3", 4.99, "in"), ("R3", 5.01, "OUT"), ("R3", -4.99, "in"), ("R3", -5.01, "OUT"),
    ("H5", 9.99, "in"), ("H5", 10.01, "OUT"), ("H5", -9.99, "in"), ("H5", -10.01, "OUT"),
    ("M_P", 30.0, "-"),
])
def test_estimate_error_and_band(node, error, flag):
    record, totals = estimate_case({node: error})
    rows = {row[0]: row for row in report.table(record, totals, {})}
    _, total, drawn, parasitic, estimate, error_pct, band, _ = rows[node]
    assert parasitic == pytest.approx(100.0)
    assert error_pct == pytest.approx(error)
    assert band == flag
    assert rows["R0"][6] == "in" and rows["H0"][6] == "in"


def test_record_without_node_estimates_fails():
    record, totals = estimate_case({})
    record["parasitics_ff"] = {"R": 86.0, "H": 105.1, "M": 26.4, "estimate": "first cut"}
    with pytest.raises(ValueError, match="per-node"):
        report.table(record, totals, {})


def test_node_missing_from_the_estimate_fails():
    record, totals = estimate_case({})
    del record["parasitics_ff"]["nodes"]["H7"]
    with pytest.raises(ValueError, match="H7"):
        report.table(record, totals, {})


def test_node_without_parasitic_over_the_mim_fails():
    record, totals = estimate_case({})
    totals["R2"] = drawn_ff("R2") - 1.0
    with pytest.raises(ValueError, match="R2"):
        report.table(record, totals, {})
