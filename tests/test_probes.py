# ----------------------------------------------------------------------
# test_probes.py   Pair-settling and inverter benches
# ----------------------------------------------------------------------

import os

import pytest

from scurel import corners, probes, spice

PAIR = dict(fingers=2, length_um=0.13, c_h_ff=3570, c_r_ff=431, v_cm=0.29, on_ps=560)
INVERTER = dict(wn_um=10, wp_um=20, length_um=0.5, vsg_p=0.55, v_out=0.3)


def fake_ngspice(tmp_path, monkeypatch, lines):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'END'\n" + "\n".join(lines) + "\nEND\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


# ---------------------------------------------------------------- pair settling

@pytest.mark.xfail(strict=True, reason="turn-off injection of a 200 um switch leaves -1.5e-3 after the fall")
def test_wide_switch_leaves_no_residual(tmp_path):
    assert abs(probes.pair_residual("slow_cold", 200, folder=tmp_path, **PAIR)) < 1e-4


def test_wide_switch_settles_while_on(tmp_path):
    plus, minus = probes.pair_runs("slow_cold", 200, folder=tmp_path, **PAIR)
    assert abs((plus.held - minus.held) / (plus.start - minus.start)) < 1e-4


def test_halved_switch_leaves_more(tmp_path):
    full = probes.pair_residual("slow_cold", 13, folder=tmp_path / "full", **PAIR)
    half = probes.pair_residual("slow_cold", 6.5, folder=tmp_path / "half", **PAIR)
    assert 0 < full and half > 5 * full


def test_both_swings_leave_the_same_sign(tmp_path):
    plus, minus, zero = probes.pair_runs("slow_cold", 13, folder=tmp_path, swings=(0.02, -0.02, 0), **PAIR)
    residuals = [(share.final - zero.final) / (share.start - zero.start) for share in (plus, minus)]
    assert all(residual > 0 for residual in residuals)
    assert residuals[0] == pytest.approx(residuals[1], rel=0.2)


def test_gate_pulse_width(tmp_path):
    plus, minus = probes.pair_runs("tt", 13, folder=tmp_path / "long", **PAIR)
    assert plus.gate_on_ps == pytest.approx(560, abs=0.5)
    short = dict(PAIR, on_ps=21)
    assert probes.pair_runs("tt", 13, folder=tmp_path / "short", **short)[0].gate_on_ps == pytest.approx(21, abs=0.5)
    with pytest.raises(ValueError):
        probes.pair_runs("tt", 13, folder=tmp_path / "edge", **dict(PAIR, on_ps=20))


def test_pair_unknown_corner(tmp_path):
    with pytest.raises(corners.CornerError):
        probes.pair_residual("nocorner", 13, folder=tmp_path, **PAIR)


@pytest.mark.parametrize("lines", [
    ["Circuit: garbled"],
    ["start = 0.02", "held = 1e-05", "gate_on_ps = 560"],
    ["start = 0", "held = 1e-05", "final = -0.0158", "gate_on_ps = 560"],
], ids=["no figure", "no final", "initial condition lost"])
def test_pair_garbled_output(tmp_path, monkeypatch, lines):
    fake_ngspice(tmp_path, monkeypatch, lines)
    with pytest.raises(spice.SimulationError):
        probes.pair_residual("tt", 13, folder=tmp_path / "run", **PAIR)


# ---------------------------------------------------------------- inverter

def test_gm_against_finite_difference(tmp_path):
    centre = probes.inverter_op("tt", vgs_n=0.5, folder=tmp_path / "centre", **INVERTER)
    above = probes.inverter_op("tt", vgs_n=0.501, folder=tmp_path / "above", **INVERTER)
    below = probes.inverter_op("tt", vgs_n=0.499, folder=tmp_path / "below", **INVERTER)
    assert centre["gm_n"] == pytest.approx((above["id_n"] - below["id_n"]) / 2e-3, rel=0.01)


def test_gm_rises_with_gate_voltage(tmp_path):
    def stronger(first, second):
        gm = {vgs: probes.inverter_op("tt", vgs_n=vgs, folder=tmp_path / f"{vgs:g}", **INVERTER)["gm_n"]
              for vgs in (first, second)}
        return max(gm, key=gm.get)

    assert stronger(0.45, 0.55) == 0.55
    assert stronger(0.55, 0.45) == 0.55


def test_pmos_terms_are_positive(tmp_path):
    figures = probes.inverter_op("tt", vgs_n=0.5, folder=tmp_path, **INVERTER)
    assert all(figures[name] > 0 for name in ("gm_p", "gds_p", "id_p"))
    assert figures["gm_p"] > figures["gds_p"]


def test_inverter_unknown_corner(tmp_path):
    with pytest.raises(corners.CornerError):
        probes.inverter_op("nocorner", vgs_n=0.5, folder=tmp_path, **INVERTER)


def test_inverter_garbled_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, ["id_n = 1e-4", "id_p = 4e-5"])
    with pytest.raises(spice.SimulationError):
        probes.inverter_op("tt", vgs_n=0.5, folder=tmp_path / "run", **INVERTER)
