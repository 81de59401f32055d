# ----------------------------------------------------------------------
# model.py   Step-level charge model of the 8/8-phase CS-BPF
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from . import measure
from .filter import PHASES

# State vector: H0..H7, R0..R7, M_P, M_N
H = np.arange(PHASES)
R = PHASES + np.arange(PHASES)
M_P, M_N = 2 * PHASES, 2 * PHASES + 1
STATES = 2 * PHASES + 2


@dataclass
class Core:
    """Capacitances in F, conductance in S, settling as the fraction left per share.

    float_s is the part of each step in which a mixer node is not held to
    its history node, so that g_o drains the charge C_M carries alone.
    """
    fs: float
    c_h: object
    c_r: object
    c_m: float = 0.0
    g_o: float = 0.0
    settle: float = 0.0
    gm: float = 1.0
    integrating: bool = True
    float_s: float = 0.0

    def capacitance(self):
        c = np.empty(STATES)
        c[H] = np.broadcast_to(np.asarray(self.c_h, dtype=float), (PHASES,))
        c[R] = np.broadcast_to(np.asarray(self.c_r, dtype=float), (PHASES,))
        c[[M_P, M_N]] = self.c_m
        if np.any(c[:2 * PHASES] <= 0) or self.c_m < 0:
            raise ValueError("every history and rotating capacitance must be positive")
        if not 0 <= self.settle < 1:
            raise ValueError(f"settling fraction {self.settle} is outside [0, 1)")
        if not 0 <= self.float_s < 1 / self.fs:
            raise ValueError(f"mixer float time {self.float_s} s is outside one step")
        return c


def groups(step):
    """Nodes joined in one step: each H_h with its C_R, and the two mixer nodes."""
    k = step % PHASES
    joined = []
    for h in range(PHASES):
        members = [H[h], R[(h - k) % PHASES]]
        if h == k:
            members.append(M_P)
        elif h == (k + PHASES // 2) % PHASES:
            members.append(M_N)
        joined.append(members)
    return joined


def step_matrices(core):
    """Per-step state update x' = A_k x + b_k q, q the differential input charge."""
    c = core.capacitance()
    joined_s = 1.0 / core.fs - core.float_s
    droop = math.exp(-core.g_o * core.float_s / core.c_m) if core.c_m > 0 else 1.0
    matrices = []
    for k in range(PHASES):
        a = np.eye(STATES)
        b = np.zeros(STATES)
        for members in groups(k):
            total = c[members].sum()
            share = c[members] / total
            decay = 1.0
            if M_P in members or M_N in members:
                decay = math.exp(-core.g_o * joined_s / total)
            for i in members:
                a[i, :] = 0.0
                a[i, i] = core.settle
                a[i, members] += (1 - core.settle) * share
                a[i, :] *= decay
                # half of the differential charge enters each side
                if M_P in members:
                    b[i] = 0.5 * decay / total
                elif M_N in members:
                    b[i] = -0.5 * decay / total

        # the mixer nodes float towards their bias before the next share
        for node in (M_P, M_N):
            a[node, :] *= droop
            b[node] *= droop
        matrices.append((a, b))
    return matrices


def packet(core, f_in):
    """Charge per unit differential input amplitude in one step.

    The mixer integrates the gm current over the whole step. With ideal
    packets the charge is gm Ts times the input at the middle of the step.
    """
    ts = 1.0 / core.fs
    x = math.pi * f_in * ts
    sinc = 1.0 if x == 0 or not core.integrating else math.sin(x) / x
    # e^(j w t) integrated over [n Ts, (n + 1) Ts] = Ts sinc e^(j w (n + 1/2) Ts)
    return core.gm * ts * sinc * np.exp(1j * x)


# ---------------------------------------------------------------- steady state

class Tone:
    """Periodic steady state for a complex input e^(j 2 pi f_in t) of unit amplitude.

    y[k] is the state at the end of every step n with n mod 8 = k, divided by
    e^(j omega n).
    """

    def __init__(self, core, f_in):
        self.core, self.f_in = core, f_in
        omega = 2 * math.pi * f_in / core.fs
        charge = packet(core, f_in)
        size = PHASES * STATES
        system = np.zeros((size, size), dtype=complex)
        rhs = np.zeros(size, dtype=complex)
        # y[k] = e^(-j omega) A_k y[k-1] + b_k Q
        for k, (a, b) in enumerate(step_matrices(core)):
            rows = slice(k * STATES, (k + 1) * STATES)
            previous = (k - 1) % PHASES
            system[rows, rows] += np.eye(STATES)
            system[rows, previous * STATES:(previous + 1) * STATES] -= a * np.exp(-1j * omega)
            rhs[rows] = b * charge
        self.omega = omega
        self.y = np.linalg.solve(system, rhs).reshape(PHASES, STATES)

    def component(self, signal, f_out):
        """Complex amplitude at f_out of a per-step signal given as y[k] weights."""
        shift = (2 * math.pi * f_out / self.core.fs - self.omega) * PHASES / (2 * math.pi)
        m = round(shift)
        if abs(shift - m) > 1e-6:
            return 0.0
        k = np.arange(PHASES)
        return np.mean(signal * np.exp(-2j * math.pi * m * k / PHASES))


class Response:
    """Steady-state response of the core to a real tone A cos(2 pi f t)."""

    def __init__(self, core, f_in, amplitude=1.0):
        self.core, self.f_in, self.amplitude = core, f_in, amplitude
        self.positive = Tone(core, f_in)
        self.negative = Tone(core, -f_in)

    def _pair(self, weights, f_out):
        value = 0.0
        for tone in (self.positive, self.negative):
            value = value + tone.component(tone.y @ weights, f_out)
        return 0.5 * self.amplitude * value

    def v_c(self, f_out):
        """Complex amplitude of V_C = sum OUT_h e^(+j h pi/4) at f_out."""
        weights = np.zeros(STATES, dtype=complex)
        weights[H] = np.exp(1j * H * math.pi / 4)
        return self._pair(weights, f_out)

    def differential(self, h, f_out):
        """Amplitude of the real output OUT_h - OUT_(h+4) at the frequency |f_out|."""
        weights = np.zeros(STATES)
        weights[H[h]] = 1.0
        weights[H[(h + PHASES // 2) % PHASES]] = -1.0
        return 2 * abs(self._pair(weights, abs(f_out)))


# ---------------------------------------------------------------- time domain

def simulate(core, tones, steps):
    """Per-step OUT0..OUT7 (end of each step) for real tones [(f, amplitude, phase)]."""
    matrices = step_matrices(core)
    ts = 1.0 / core.fs
    n = np.arange(steps)
    charge = np.zeros(steps)
    for f_in, amplitude, phase in tones:
        charge += amplitude * np.real(packet(core, f_in) * np.exp(1j * (2 * math.pi * f_in * n * ts + phase)))
    state = np.zeros(STATES)
    out = np.empty((steps, PHASES))
    for step in range(steps):
        a, b = matrices[step % PHASES]
        state = a @ state + b * charge[step]
        out[step] = state[H]
    return out


# ---------------------------------------------------------------- figures

def centre_hz(core, f_if, offsets=None):
    """Centre from the bench's first-order fit to wanted tones at f_if + offsets.

    The offsets default to the wanted tones of the response bench, because
    the mixer's step integration bends the response and the fitted centre
    moves with the tones' spread (by 0.4% from 10 to 20 MHz at 1.6 GHz).
    """
    if offsets is None:
        tones = measure.Tones.default(core.fs, f_if)
        offsets = [tones.hz(b) - f_if for b in tones.wanted]
    f_lo = core.fs / PHASES
    frequencies = [f_if + offset for offset in offsets]
    magnitudes = [abs(Response(core, f_lo - f).v_c(f)) for f in frequencies]
    return measure.fit_first_order(frequencies, magnitudes, core.fs).centre_hz


def image_rejection_db(core, f_if):
    f_lo = core.fs / PHASES
    wanted = abs(Response(core, f_lo - f_if).v_c(f_if))
    image = abs(Response(core, f_lo + f_if).v_c(-f_if))
    return 20 * math.log10(wanted / image)


def gain_db(core, f_if):
    """Weakest differential output at IF over the differential input amplitude."""
    response = Response(core, core.fs / PHASES - f_if)
    return 20 * math.log10(min(response.differential(h, f_if) for h in range(PHASES // 2)))


def harmonic_rejection_db(core, f_if, harmonic=3):
    """I-channel output at IF for the wanted tone over the worse of n fLO -/+ IF."""
    f_lo = core.fs / PHASES
    wanted = Response(core, f_lo - f_if).differential(0, f_if)
    worst = max(Response(core, harmonic * f_lo + sign * f_if).differential(0, f_if) for sign in (-1, 1))
    return 20 * math.log10(wanted / worst)
