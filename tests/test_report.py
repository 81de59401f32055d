# ----------------------------------------------------------------------
# test_report.py   Reading wiring capacitance from extracted netlists
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from scurel import report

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
