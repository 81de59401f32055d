# ----------------------------------------------------------------------
# test_proof.py   Ideal-switch ngspice runs against the code
# ----------------------------------------------------------------------

import pytest

from scurel import proof


def check(rows):
    failed = [f"{row.case} {row.quantity}: {row.simulated:.4f} against {row.code:.4f}"
              for row in rows if not row.passed]
    assert not failed, "; ".join(failed)


# ---------------------------------------------------------------- paper example

def test_paper_example(tmp_path):
    rows = proof.paper_comparisons(tmp_path)
    check(rows)
    by_name = {row.quantity: row for row in rows}
    assert by_name["fc (MHz), eq. 8"].code == pytest.approx(28.04, abs=0.005)
    assert by_name["image rejection (dB), H88"].code == pytest.approx(14.1, abs=0.05)


# ---------------------------------------------------------------- design points

@pytest.mark.parametrize("f_if", [20e6, 10e6, 40e6])
def test_design_point_against_the_step_model(tmp_path, f_if):
    check(proof.design_comparisons(f_if, tmp_path))


def test_third_harmonic_against_the_step_model(tmp_path):
    rows = proof.harmonic_comparisons(tmp_path)
    check(rows)
    assert [round(row.code, 1) for row in rows] == [17.8, 20.5]


def test_settling_residue_against_slow_switches(tmp_path):
    row = proof.settling_comparison(tmp_path)
    check([row])
    # the residue must show: 4.6 time constants pull the centre down by about 0.46%
    assert 100 * (row.simulated / 20 - 1) == pytest.approx(-0.46, abs=0.05)


# ---------------------------------------------------------------- deck

def test_deck_connections():
    text = proof.deck(proof.design_case(20e6))
    switches = [line.split() for line in text.splitlines() if line.startswith("S")]
    assert len(switches) == 64
    for name, rotating, history, phase, ground, model in switches:
        j, h, k = int(rotating[1:]), int(history[1:]), int(phase[1:])
        assert k == (h - j) % 8 and ground == "0" and model == "switch"
    assert text.count("\nCH") == 8 and text.count("\nCR") == 8
    assert text.count("\nIQ") == 8 and text.count("\nVP") == 8
