# ----------------------------------------------------------------------
# devices.py   Thin-oxide NMOS fingers, substrate ties and cuts
# ----------------------------------------------------------------------

import math

from .tech import GRID, VIAS, rect, snap

# ---------------------------------------------------------------- front-end rules (um)

CONT_SIZE         = 0.16
CONT_IN_ACTIV     = 0.07
CONT_TO_GATE      = 0.11
CONT_IN_POLY      = 0.07
POLY_CONT_ACTIV   = 0.14
POLY_ENDCAP       = 0.18
PSD_OVER_ACTIV    = 0.03
PSD_TO_GATE       = 0.30
METAL1_END        = 0.05
CUT_END           = 0.05

# Contacts are spaced 0.20 everywhere, the large-array value of Cnt.b1,
# because neighbouring strips can form an array the deck counts as large.
CONT_SPACE        = 0.20

STRIP             = CONT_SIZE + 2 * CONT_TO_GATE
STRIP_EDGE        = CONT_SIZE / 2 + CONT_IN_ACTIV
STRIP_METAL       = CONT_SIZE
VIA1_METAL1_SIDE  = 0.01

TIE_ACTIV         = CONT_SIZE + 2 * CONT_IN_ACTIV
TIE_METAL         = CONT_SIZE + 2 * METAL1_END
TIE_PSD           = TIE_ACTIV + 2 * PSD_OVER_ACTIV


def gate_pitch(length):
    return snap(STRIP + length)


# ---------------------------------------------------------------- cuts

def cut_size(name):
    return CONT_SIZE if name == "Cont" else VIAS[name]["size"]


def cut(cell, name, x, y):
    """One square contact or via cut centred on (x, y)."""
    half = cut_size(name) / 2
    return rect(cell, name, x - half, y - half, x + half, y + half)


def cut_run(cell, name, x1, y1, x2, y2):
    """Cuts spread along the longer side of a box, centred in it."""
    size = cut_size(name)
    pitch = size + CONT_SPACE
    vertical = (y2 - y1) >= (x2 - x1)
    low, high = (y1, y2) if vertical else (x1, x2)
    count = max(1, int(math.floor((high - low - size) / pitch + 1e-6)) + 1)
    slack = (high - low - size - (count - 1) * pitch) / 2
    start = snap(low + math.floor(slack / GRID + 1e-6) * GRID + size / 2)
    across = snap((x1 + x2) / 2) if vertical else snap((y1 + y2) / 2)
    centres = [snap(start + index * pitch) for index in range(count)]
    for centre in centres:
        if vertical:
            cut(cell, name, across, centre)
        else:
            cut(cell, name, centre, across)
    return centres


def strip_via(cell, x, y):
    """A Via1 on a strip's Metal1, widened locally to hold the cut."""
    size = cut_size("Via1")
    rect(cell, "Metal1", x - size / 2 - VIA1_METAL1_SIDE, y - size / 2 - CUT_END,
         x + size / 2 + VIA1_METAL1_SIDE, y + size / 2 + CUT_END)
    return cut(cell, "Via1", x, y)


# ---------------------------------------------------------------- fingers

def finger_strips(cell, x_first, y, width, gates, length, metal_low, metal_high, poly_top, poly_bottom=-POLY_ENDCAP):
    """A run of gates with a contacted strip of diffusion on either side.

    Heights are taken from the bottom of the Activ at y. The gates run from
    poly_bottom to poly_top, and a bridge joins them at one end. Returns the
    strip centres and the left edges of the gates.
    """
    pitch = gate_pitch(length)
    strips = [snap(x_first + index * pitch) for index in range(gates + 1)]
    gate_left = [snap(x + STRIP / 2) for x in strips[:-1]]

    rect(cell, "Activ", strips[0] - STRIP_EDGE, y, strips[-1] + STRIP_EDGE, y + width)

    for left in gate_left:
        rect(cell, "GatPoly", left, y + poly_bottom, left + length, y + poly_top)

    for x in strips:
        cut_run(cell, "Cont", x - CONT_SIZE / 2, y + CONT_IN_ACTIV, x + CONT_SIZE / 2, y + width - CONT_IN_ACTIV)
        rect(cell, "Metal1", x - STRIP_METAL / 2, y + metal_low, x + STRIP_METAL / 2, y + metal_high)
    return strips, gate_left


def gate_bridge(cell, x1, x2, y_cont, contact_x, metal_width):
    """Poly bar joining the tops of a switch's gates, with one contact.

    y_cont is the bottom of the contact. Returns the Metal1 pad.
    """
    rect(cell, "GatPoly", x1, y_cont - CONT_IN_POLY, x2, y_cont + CONT_SIZE + CONT_IN_POLY)
    cut(cell, "Cont", contact_x, y_cont + CONT_SIZE / 2)
    return rect(cell, "Metal1", contact_x - metal_width / 2, y_cont - METAL1_END,
                contact_x + metal_width / 2, y_cont + CONT_SIZE + METAL1_END)


# ---------------------------------------------------------------- substrate tie

def substrate_tie(cell, x1, x2, y_centre, metal_x1=None, metal_x2=None):
    """A horizontal p+ tie on Activ x1..x2, its Metal1 running metal_x1..metal_x2."""
    rect(cell, "Activ", x1, y_centre - TIE_ACTIV / 2, x2, y_centre + TIE_ACTIV / 2)
    rect(cell, "pSD", x1 - PSD_OVER_ACTIV, y_centre - TIE_PSD / 2, x2 + PSD_OVER_ACTIV, y_centre + TIE_PSD / 2)
    cut_run(cell, "Cont", x1 + CONT_IN_ACTIV, y_centre - CONT_SIZE / 2, x2 - CONT_IN_ACTIV, y_centre + CONT_SIZE / 2)
    left = x1 if metal_x1 is None else metal_x1
    right = x2 if metal_x2 is None else metal_x2
    return rect(cell, "Metal1", left, y_centre - TIE_METAL / 2, right, y_centre + TIE_METAL / 2)


# ---------------------------------------------------------------- well tie

def well_tie(cell, x1, x2, y_centre, metal_x1=None, metal_x2=None):
    """A horizontal n+ tie on Activ x1..x2, for inside an NWell, without pSD."""
    rect(cell, "Activ", x1, y_centre - TIE_ACTIV / 2, x2, y_centre + TIE_ACTIV / 2)
    cut_run(cell, "Cont", x1 + CONT_IN_ACTIV, y_centre - CONT_SIZE / 2, x2 - CONT_IN_ACTIV, y_centre + CONT_SIZE / 2)
    left = x1 if metal_x1 is None else metal_x1
    right = x2 if metal_x2 is None else metal_x2
    return rect(cell, "Metal1", left, y_centre - TIE_METAL / 2, right, y_centre + TIE_METAL / 2)
