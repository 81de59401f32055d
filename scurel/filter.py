# ----------------------------------------------------------------------
# filter.py   CS-BPF transfer functions and ratio solve
# ----------------------------------------------------------------------
#
# Equation numbers are those of "A High IIP2 SAW-Less Superheterodyne
# Receiver With Multistage Harmonic Rejection", Section IV. Every transfer
# function takes w in rad per step (z = e^(j w)) and k = 1/(C_H + C_R) = 1.

import cmath
import math

import numpy as np

PHASES = 8
KITS = ("ihp-sg13g2",)


class TargetError(ValueError):
    """A target that the 8/8 filter cannot reach."""


def history_ratio(c_h, c_r):
    """a = C_H / (C_H + C_R), eq. 3."""
    return c_h / (c_h + c_r)


# ---------------------------------------------------------------- quadrature

def transfer_quadrature(w, a):
    """Eq. 1."""
    z1 = np.exp(-1j * np.asarray(w))
    return 1 / (1 - (a + 1j * (1 - a)) * z1)


def centre_quadrature(a, fs):
    """Eq. 4."""
    return fs / (2 * math.pi) * math.atan((1 - a) / a)


# ---------------------------------------------------------------- 8/8 phase

def transfer_88(w, a):
    """Eq. 7."""
    z1 = np.exp(-1j * np.asarray(w))
    return 1 / ((1 - a * z1) - cmath.exp(1j * math.pi / 4) * (1 - a) * z1)


def centre_88(a, fs):
    """Centre frequency of the 8/8-phase filter at history ratio a, eq. 8."""
    return centre_mn(a, fs, PHASES)


def pole_88(a):
    return a + (1 - a) * cmath.exp(1j * math.pi / 4)


def bandwidth_88(a, fs):
    """-3 dB bandwidth of the first-order complex response."""
    radius = abs(pole_88(a))
    cosine = (1 + radius ** 2 - 2 * (1 - radius) ** 2) / (2 * radius)
    return 2 * math.acos(cosine) * fs / (2 * math.pi)


# ---------------------------------------------------------------- general M/N

def transfer_mn(w, a, m, n, phi=None):
    """Eq. 15, or eq. 17 when the harmonic phase phi is given."""
    if n % m:
        raise ValueError(f"N = {n} is not a multiple of M = {m}")
    order = n // m
    phi = 2 * math.pi / m if phi is None else phi
    z1 = np.exp(-1j * np.asarray(w))
    carried = (1 - a) * z1
    return carried ** (order - 1) / ((1 - a * z1) ** order - cmath.exp(1j * phi) * carried ** order)


def centre_mn(a, fs, n):
    """Eq. 16; exact for N = M, approximate above."""
    angle = 2 * math.pi / n
    return fs / (2 * math.pi) * math.atan((1 - a) * math.sin(angle) / (a + (1 - a) * math.cos(angle)))


def harmonic_phase(harmonic, m):
    """Phase step between adjacent lines for an odd LO harmonic, eq. 18."""
    if harmonic % 2 == 0 or harmonic < 1:
        raise ValueError(f"harmonic {harmonic} is not odd and positive")
    return (-1) ** ((harmonic - 1) // 2) * harmonic * 2 * math.pi / m


def harmonic_rejection_db(a, fs, m, n, harmonic):
    """Fundamental over the harmonic at the fundamental's centre, eq. 17."""
    w = 2 * math.pi * centre_mn(a, fs, n) / fs
    wanted = abs(transfer_mn(w, a, m, n, harmonic_phase(1, m)))
    unwanted = abs(transfer_mn(w, a, m, n, harmonic_phase(harmonic, m)))
    return 20 * math.log10(wanted / unwanted)


def image_rejection_db(a, fs, m=PHASES, n=PHASES):
    """|H(+IF)| over |H(-IF)| of the ideal filter."""
    w = 2 * math.pi * centre_mn(a, fs, n) / fs
    return 20 * math.log10(abs(transfer_mn(w, a, m, n)) / abs(transfer_mn(-w, a, m, n)))


# ---------------------------------------------------------------- targets

def solve_ratio(f_if, fs, n=PHASES):
    """History ratio a that puts the centre of eq. 16 at f_if."""
    if not fs > 0:
        raise TargetError(f"step rate {fs} Hz is not positive")
    if not 0 < f_if < fs / n:
        raise TargetError(f"IF {f_if} Hz is outside (0, fs/{n}) = (0, {fs / n:.6g}) Hz")
    tangent = math.tan(2 * math.pi * f_if / fs)
    angle = 2 * math.pi / n
    share = tangent / (math.sin(angle) + tangent * (1 - math.cos(angle)))
    return 1 - share


def solve_ratio_88(f_if, fs):
    """History ratio a = C_H / (C_H + C_R) that puts the 8/8 centre at f_if."""
    return solve_ratio(f_if, fs, PHASES)


def gain_constant(a, fs, f_if):
    """Gain over gm Ts / C_tot of the ideal 8/8 filter at its centre.

    The differential output is a quarter of the integrated input charge over
    C_tot (1 - |p|), and the mixer's integration over one step adds the sinc
    of the wanted tone at fLO - fIF.
    """
    x = math.pi * (fs / PHASES - f_if) / fs
    return math.sin(x) / x / 4 / (1 - abs(pole_88(a)))


def check_kit(kit):
    if kit not in KITS:
        raise TargetError(f"unknown kit {kit!r}; known: {', '.join(KITS)}")
