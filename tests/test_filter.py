# ----------------------------------------------------------------------
# test_filter.py   Transfer functions against the plan's filter table
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from scurel import filter as csfilter

PAPER_A = csfilter.history_ratio(31.4e-12, 1e-12)


# ---------------------------------------------------------------- design point

def test_design_point():
    a = csfilter.solve_ratio_88(20e6, 1.6e9)
    assert a == pytest.approx(0.89221, abs=1e-5)
    assert csfilter.centre_88(a, 1.6e9) == pytest.approx(20.00e6, abs=0.005e6)
    assert abs(csfilter.pole_88(a)) == pytest.approx(0.9714, abs=5e-5)
    assert csfilter.image_rejection_db(a, 1.6e9) == pytest.approx(14.8, abs=0.05)
    assert csfilter.bandwidth_88(a, 1.6e9) == pytest.approx(14.8e6, abs=0.05e6)
    assert a / (1 - a) == pytest.approx(8.28, abs=0.005)


def test_bandwidth_is_the_half_power_width():
    a = csfilter.solve_ratio_88(20e6, 1.6e9)
    centre, half = 2 * math.pi * 20e6 / 1.6e9, math.pi * csfilter.bandwidth_88(a, 1.6e9) / 1.6e9
    peak = abs(csfilter.transfer_88(centre, a))
    for edge in (centre - half, centre + half):
        assert abs(csfilter.transfer_88(edge, a)) / peak == pytest.approx(math.sqrt(0.5), rel=1e-3)


# ---------------------------------------------------------------- paper example

def test_paper_88():
    assert PAPER_A == pytest.approx(0.96914, abs=1e-5)
    assert csfilter.centre_88(PAPER_A, 8e9) == pytest.approx(28.04e6, abs=0.005e6)
    assert csfilter.image_rejection_db(PAPER_A, 8e9) == pytest.approx(14.1, abs=0.05)
    assert csfilter.harmonic_rejection_db(PAPER_A, 8e9, 8, 8, 3) == pytest.approx(17.8, abs=0.05)
    assert csfilter.harmonic_rejection_db(PAPER_A, 8e9, 8, 8, 5) == pytest.approx(17.8, abs=0.05)


def test_paper_816():
    assert csfilter.centre_mn(PAPER_A, 8e9, 16) == pytest.approx(15.07e6, abs=0.005e6)
    assert csfilter.image_rejection_db(PAPER_A, 8e9, 8, 16) == pytest.approx(19.7, abs=0.05)
    assert csfilter.harmonic_rejection_db(PAPER_A, 8e9, 8, 16, 3) == pytest.approx(22.9, abs=0.05)


# ---------------------------------------------------------------- forms agree

def test_general_form_reduces_to_88():
    w = np.linspace(-0.3, 0.3, 61)
    assert np.allclose(csfilter.transfer_mn(w, 0.9, 8, 8), csfilter.transfer_88(w, 0.9))


def test_eq8_is_the_peak_of_eq7():
    a = 0.9
    w = np.linspace(0, 0.3, 300001)
    peak = w[np.argmax(abs(csfilter.transfer_88(w, a)))]
    assert peak * 1.6e9 / (2 * math.pi) == pytest.approx(csfilter.centre_88(a, 1.6e9), rel=1e-5)


def test_eq4_is_the_peak_of_eq1():
    a = 0.9
    w = np.linspace(0, 0.5, 500001)
    peak = w[np.argmax(abs(csfilter.transfer_quadrature(w, a)))]
    assert peak * 1.6e9 / (2 * math.pi) == pytest.approx(csfilter.centre_quadrature(a, 1.6e9), rel=1e-5)


def test_ratio_solve_inverts_the_centre():
    for n in (4, 8, 16):
        a = csfilter.solve_ratio(15e6, 1.6e9, n)
        assert csfilter.centre_mn(a, 1.6e9, n) == pytest.approx(15e6, rel=1e-9)


def test_harmonic_phases_eq18():
    step = 2 * math.pi / 8
    assert csfilter.harmonic_phase(1, 8) == pytest.approx(step)
    assert csfilter.harmonic_phase(3, 8) == pytest.approx(-3 * step)
    assert csfilter.harmonic_phase(5, 8) == pytest.approx(5 * step)
    assert csfilter.harmonic_phase(7, 8) == pytest.approx(-7 * step)


@pytest.mark.parametrize("harmonic", [0, 2, -1])
def test_even_or_negative_harmonic_is_refused(harmonic):
    with pytest.raises(ValueError):
        csfilter.harmonic_phase(harmonic, 8)


def test_n_not_a_multiple_of_m_is_refused():
    with pytest.raises(ValueError):
        csfilter.transfer_mn(0.1, 0.9, 8, 12)


# ---------------------------------------------------------------- gain constant

@pytest.mark.parametrize("f_if, constant", [(10e6, 16.0), (20e6, 8.57), (40e6, 4.9)])
def test_gain_constant(f_if, constant):
    # 0.245 gm Ts / (C_tot (1 - |p|)) at 20 MHz, with the step's sinc at other IFs
    a = csfilter.solve_ratio_88(f_if, 1.6e9)
    assert csfilter.gain_constant(a, 1.6e9, f_if) == pytest.approx(constant, abs=0.05)


def test_gain_constant_at_design_point_by_hand():
    a = csfilter.solve_ratio_88(20e6, 1.6e9)
    assert csfilter.gain_constant(a, 1.6e9, 20e6) == pytest.approx(0.245 / (1 - 0.97142), rel=2e-3)
