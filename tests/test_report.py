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
