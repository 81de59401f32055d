# ----------------------------------------------------------------------
# test_model.py   Step-level charge model
# ----------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from scurel import filter as csfilter
from scurel import model

A = csfilter.solve_ratio_88(20e6, 1.6e9)
C_TOT = 4e-12
TS = 1 / 1.6e9


def design_core(**changes):
    values = {"fs": 1.6e9, "c_h": A * C_TOT, "c_r": (1 - A) * C_TOT, "gm": 3e-3}
    return model.Core(**(values | changes))


# ---------------------------------------------------------------- plan figures

def test_complex_output_sign():
    wanted = model.Response(design_core(), 180e6)
    assert abs(wanted.v_c(20e6)) == pytest.approx(8.0, abs=0.05)
    assert abs(wanted.v_c(-20e6)) < 1e-9
    image = model.Response(design_core(), 220e6)
    assert abs(image.v_c(-20e6)) == pytest.approx(1.44, abs=0.01)
    assert abs(image.v_c(20e6)) < 1e-9


def test_gain_at_3ms_and_4pf():
    assert model.gain_db(design_core(), 20e6) == pytest.approx(12.1, abs=0.05)


def test_gain_follows_the_closed_form():
    closed = csfilter.gain_constant(A, 1.6e9, 20e6) * 3e-3 * TS / C_TOT
    assert model.gain_db(design_core(), 20e6) == pytest.approx(20 * math.log10(closed), abs=1e-6)


def test_third_harmonic_at_580_and_620():
    core = design_core()
    wanted = model.Response(core, 180e6).differential(0, 20e6)
    below = model.Response(core, 580e6).differential(0, 20e6)
    above = model.Response(core, 620e6).differential(0, 20e6)
    assert 20 * math.log10(wanted / below) == pytest.approx(17.8, abs=0.05)
    assert 20 * math.log10(wanted / above) == pytest.approx(20.5, abs=0.05)
    assert model.harmonic_rejection_db(core, 20e6) == pytest.approx(17.8, abs=0.05)


def test_ideal_packets_give_eq7():
    core = design_core(integrating=False)
    for f_out in (10e6, 20e6, 30e6, -30e6):
        code = 3e-3 * TS / C_TOT / 2 * abs(csfilter.transfer_88(2 * math.pi * f_out / 1.6e9, A))
        assert abs(model.Response(core, 200e6 - f_out).v_c(f_out)) == pytest.approx(code, rel=1e-9)
    assert model.centre_hz(core, 20e6) == pytest.approx(20e6, rel=1e-9)
    assert model.image_rejection_db(core, 20e6) == pytest.approx(csfilter.image_rejection_db(A, 1.6e9), abs=1e-6)


# ---------------------------------------------------------------- losses and parasitics

@pytest.mark.parametrize("loss, image_db", [(0.005, 13.5), (0.01, 12.3), (0.02, 10.5)])
def test_loss_per_step_against_the_plan_table(loss, image_db):
    # g_o at the two active nodes costs g_o Ts / (4 C_tot) per step
    core = design_core(g_o=loss * 4 * C_TOT / TS, integrating=False)
    assert model.image_rejection_db(core, 20e6) == pytest.approx(image_db, abs=0.1)


def test_gm_node_capacitance_moves_the_centre():
    # about 0.5% for each 10 fF of C_M
    base = model.centre_hz(design_core(), 20e6)
    moved = model.centre_hz(design_core(c_m=20e-15), 20e6)
    assert 100 * (moved / base - 1) == pytest.approx(1.0, abs=0.15)


def test_floating_mixer_node_carries_its_drooped_charge():
    # C_M floats 185 ps on 122.5 uS: it keeps exp(-0.181) = 0.834 of its
    # charge, as a plain C_M of 0.834 times its value would carry
    droop = math.exp(-122.5e-6 * 185e-12 / 125e-15)
    assert droop == pytest.approx(0.8342, abs=1e-4)
    floating = model.centre_hz(design_core(c_m=125e-15, g_o=122.5e-6, float_s=185e-12), 20e6)
    plain = model.centre_hz(design_core(c_m=125e-15 * droop, g_o=122.5e-6), 20e6)
    held = model.centre_hz(design_core(c_m=125e-15, g_o=122.5e-6), 20e6)
    assert floating == pytest.approx(plain, rel=1e-4)
    assert 100 * (floating / held - 1) == pytest.approx(-1.0, abs=0.15)


def test_float_time_without_conductance_changes_nothing():
    floating = model.centre_hz(design_core(c_m=125e-15, float_s=185e-12), 20e6)
    assert floating == pytest.approx(model.centre_hz(design_core(c_m=125e-15), 20e6), rel=1e-12)


def test_incomplete_settling_lowers_the_centre():
    # the same e^-4.6 residue in an ngspice run with 318 ohm ideal switches
    # gave 19.908 MHz (test_proof holds that run)
    base = model.centre_hz(design_core(integrating=False), 20e6)
    slow = model.centre_hz(design_core(integrating=False, settle=math.exp(-4.6)), 20e6)
    assert 100 * (slow / base - 1) == pytest.approx(-0.46, abs=0.03)


def test_mismatch_per_node():
    # every C_R visits every node, so its mismatch averages out; a C_H does not
    def spread(core):
        outputs = [model.Response(core, 180e6).differential(h, 20e6) for h in range(4)]
        return max(outputs) / min(outputs) - 1

    c_r = np.full(8, (1 - A) * C_TOT)
    c_r[3] *= 1.05
    c_h = np.full(8, A * C_TOT)
    c_h[3] *= 1.05
    assert spread(design_core(c_r=c_r)) < 1e-9
    assert spread(design_core(c_h=c_h)) > 1e-3


# ---------------------------------------------------------------- two solutions agree

def test_steady_state_matches_time_domain():
    core = design_core(c_m=30e-15, g_o=80e-6, settle=0.01)
    steps, window = 1600, 160
    out = model.simulate(core, [(180e6, 1.0, 0.3), (230e6, 0.5, 1.1)], steps)[-window:]
    v_c = out @ np.exp(1j * np.arange(8) * math.pi / 4)
    spectrum = np.fft.fft(v_c) / window
    wanted = model.Response(core, 180e6).v_c(20e6)
    image = model.Response(core, 230e6, amplitude=0.5).v_c(-30e6)
    assert abs(spectrum[2]) == pytest.approx(abs(wanted), rel=1e-4)
    assert abs(spectrum[-3]) == pytest.approx(abs(image), rel=1e-4)
    real = np.fft.fft(out[:, 1] - out[:, 5]) / window
    assert 2 * abs(real[2]) == pytest.approx(model.Response(core, 180e6).differential(1, 20e6), rel=1e-3)


# ---------------------------------------------------------------- refused inputs

@pytest.mark.parametrize("changes", [{"c_r": 0.0}, {"c_h": -1e-12}, {"c_m": -1e-15}, {"settle": 1.0},
                                     {"settle": -0.1}, {"float_s": -1e-12}, {"float_s": TS}])
def test_bad_core_is_refused(changes):
    core = dataclasses.replace(design_core(), **changes)
    with pytest.raises(ValueError):
        model.Response(core, 180e6)
