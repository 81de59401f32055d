# ----------------------------------------------------------------------
# filter.py   CS-BPF transfer functions and ratio solve
# ----------------------------------------------------------------------

import math

PHASES = 8
KITS = ("ihp-sg13g2",)


class TargetError(ValueError):
    """A target that the 8/8 filter cannot reach."""


def centre_88(a, fs):
    """Centre frequency of the 8/8-phase filter at history ratio a."""
    angle = math.pi / 4
    return fs / (2 * math.pi) * math.atan((1 - a) * math.sin(angle) / (a + (1 - a) * math.cos(angle)))


def solve_ratio_88(f_if, fs):
    """History ratio a = C_H / (C_H + C_R) that puts the 8/8 centre at f_if."""
    if not fs > 0:
        raise TargetError(f"step rate {fs} Hz is not positive")
    if not 0 < f_if < fs / PHASES:
        raise TargetError(f"IF {f_if} Hz is outside (0, fs/8) = (0, {fs / PHASES:.6g}) Hz")
    tangent = math.tan(2 * math.pi * f_if / fs)
    angle = math.pi / 4
    share = tangent / (math.sin(angle) + tangent * (1 - math.cos(angle)))
    return 1 - share


def check_kit(kit):
    if kit not in KITS:
        raise TargetError(f"unknown kit {kit!r}; known: {', '.join(KITS)}")
