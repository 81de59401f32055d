# ----------------------------------------------------------------------
# mos.py   Thin-oxide NMOS and PMOS with shared diffusion
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from . import devices
from .devices import (CONT_IN_ACTIV, CONT_IN_POLY, CONT_SIZE, METAL1_END, POLY_CONT_ACTIV, POLY_ENDCAP, STRIP,
                      STRIP_EDGE, cut, finger_strips, gate_bridge, gate_pitch, strip_via)
from .tech import GRID, RULES, VIAS, rect, snap

# ---------------------------------------------------------------- rules (um)

NWELL_OVER_PACTIV = 0.31     # NW.c
NWELL_OVER_NTIE   = 0.24     # NW.e
PSD_OVER_PACTIV   = 0.18     # pSD.c
PSD_OVER_PGATE    = 0.30     # pSD.i
PSD_TO_NTIE       = 0.03     # pSD.d1
ACTIV_SPACE       = 0.21     # Act.b
GATE_LEAST        = 0.13     # Gat.a1, Gat.a2
METAL1_SPACE      = RULES["Metal1"]["space"]
METAL2_SPACE      = RULES["Metal2"]["space"]
METAL1_AREA       = RULES["Metal1"]["area"]
FINGER_LEAST      = devices.TIE_ACTIV

# ---------------------------------------------------------------- choices (um)

PAD               = 0.21     # gate pad and via patch width on Metal1
PATCH             = snap(VIAS["Via1"]["size"] + 2 * devices.CUT_END)
LANDING_WIDTH     = 0.29     # Metal2 and Metal3 landings of a PMOS stack
LANDING_HEIGHT    = 0.50
COLUMN            = snap(max(2 * STRIP_EDGE + ACTIV_SPACE, LANDING_WIDTH + METAL2_SPACE))
BRIDGE_HALF       = CONT_SIZE / 2 + CONT_IN_POLY
STRIP_METAL_LOW   = snap(CONT_IN_ACTIV - METAL1_END)
PAD_HEIGHT        = snap(math.ceil(METAL1_AREA / PAD / GRID - 1e-6) * GRID)
STRIP_HEIGHT      = snap(math.ceil((METAL1_AREA - (PAD - CONT_SIZE) * PATCH) / CONT_SIZE / GRID) * GRID)
STACK_ABOVE       = 0.25     # stack centre above the bottom of a PMOS finger

SUPPLY = {"n": "VSS", "p": "VDD"}


# ---------------------------------------------------------------- devices

@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    fingers: int
    length: float

    @property
    def supply(self):
        return SUPPLY[self.kind]


def from_size(name, kind, drain, gate, source, size):
    """A device from a record entry: total w_um, l_um and fingers."""
    try:
        total, length, fingers = float(size["w_um"]), float(size["l_um"]), size["fingers"]
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{name}: size {size!r} needs w_um, l_um and fingers") from None
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ValueError(f"{name}: finger count {fingers!r} is not a positive whole number")
    width = snap(total / fingers)
    if width < FINGER_LEAST - 1e-9:
        raise ValueError(f"{name}: {total:g} um in {fingers} fingers leaves {width:g} um a finger, "
                         f"under the {FINGER_LEAST:g} um that holds a contact")
    if length < GATE_LEAST - 1e-9 or abs(snap(length) - length) > 1e-6:
        raise ValueError(f"{name}: length {length:g} um is under {GATE_LEAST:g} um or off the grid")
    return Mos(name, kind, drain, gate, source, width, fingers, snap(length))


# ---------------------------------------------------------------- vertical frame

@dataclass
class Frame:
    """Heights of one row, from its VSS rail (y 0) to its VDD rail (y height).

    NMOS sit on the VSS side with their bottoms aligned, PMOS on the VDD
    side with their tops aligned, and the Metal2 tracks of the channel lie
    between the two gate bridges. Rows of one channel width share their
    leaf cells.
    """

    n_width: float
    p_width: float
    tracks: int
    track_pitch: float = RULES["Metal2"]["width"] + RULES["Metal2"]["space"]

    def __post_init__(self):
        self.n_bottom = snap(devices.TIE_PSD / 2 + devices.PSD_TO_GATE)
        self.n_top = snap(self.n_bottom + self.n_width)

        # gate contacts clear the strip metal by a Metal1 space
        strip_clear = METAL1_SPACE + METAL1_END - STRIP_METAL_LOW
        self.n_contact = snap(self.n_top + max(POLY_CONT_ACTIV, strip_clear))
        self.n_poly_top = snap(self.n_contact + CONT_SIZE + CONT_IN_POLY)
        self.first_track = snap(self.n_contact - METAL1_END + PATCH / 2)

        # the PMOS gate pad grows down to its least area, clear of the top track's via patch
        top_track = self.track(self.tracks - 1)
        pad_below = PAD_HEIGHT - (CONT_SIZE + METAL1_END)
        self.p_contact = snap(top_track + PATCH / 2 + METAL1_SPACE + pad_below)
        self.p_bridge = snap(self.p_contact - CONT_IN_POLY)
        self.p_bottom = snap(self.p_contact + CONT_SIZE + max(POLY_CONT_ACTIV, strip_clear))
        self.p_top = snap(self.p_bottom + self.p_width)
        self.height = snap(self.p_top + devices.TIE_PSD / 2 + devices.PSD_TO_GATE)

    def track(self, index):
        return snap(self.first_track + index * self.track_pitch)


# ---------------------------------------------------------------- one side of a cell

@dataclass
class Column:
    x: float
    net: str
    gate: bool
    width: float


@dataclass
class Run:
    x_first: float
    width: float
    length: float
    gates: int


@dataclass
class Bridge:
    x1: float
    x2: float
    contact: float
    net: str


@dataclass
class Side:
    kind: str
    columns: list = field(default_factory=list)
    runs: list = field(default_factory=list)
    bridges: list = field(default_factory=list)

    @property
    def right(self):
        return snap(max(column.x for column in self.columns) + STRIP_EDGE) if self.columns else 0.0

    def strips(self, net=None):
        return [column for column in self.columns if not column.gate and (net is None or column.net == net)]


@dataclass
class _Last:
    x: float
    net: str
    width: float
    length: float
    open: bool


def _first_net(mos, following):
    """Source or drain first, so that the last strip can be shared with the next device."""
    for first in (mos.source, mos.drain):
        other = mos.drain if first == mos.source else mos.source
        last = first if mos.fingers % 2 == 0 else other
        if (following is not None and following.width == mos.width and following.length == mos.length
                and last in (following.source, following.drain)):
            return first
    return mos.source


def place(kind, mosfets):
    """Columns of one side: devices left to right, neighbours sharing a strip where they can.

    Each device has one gate contact on a bridge, placed over one of its
    supply strips, whose metal leaves the other way, or else in a column of
    its own beside the device. Strips left of x 0 never occur.
    """
    side = Side(kind)
    next_x = STRIP_EDGE
    last = None
    for index, mos in enumerate(mosfets):
        if mos.kind != kind:
            raise ValueError(f"{mos.name} is not a {kind}MOS")
        pitch = gate_pitch(mos.length)
        merged = (last is not None and last.open and last.width == mos.width and last.length == mos.length
                  and last.net in (mos.source, mos.drain))
        following = mosfets[index + 1] if index + 1 < len(mosfets) else None
        first = last.net if merged else _first_net(mos, following)
        other = mos.drain if first == mos.source else mos.source
        nets = [first if strip % 2 == 0 else other for strip in range(mos.fingers + 1)]

        # gate contact
        supply = [strip for strip, net in enumerate(nets) if net == mos.supply]
        inner = [strip for strip in supply if 0 < strip < mos.fingers]
        if inner:
            where, closes = inner[len(inner) // 2], False
        elif 0 in supply and not merged:
            where, closes = 0, False
        elif mos.fingers in supply:
            where, closes = mos.fingers, True
        elif not merged:
            where, closes = "left", False
        else:
            where, closes = "right", True

        x_first = last.x if merged else snap(next_x + (COLUMN if where == "left" else 0.0))
        strips = [snap(x_first + strip * pitch) for strip in range(mos.fingers + 1)]
        if where == "left":
            contact = snap(x_first - COLUMN)
        elif where == "right":
            contact = snap(strips[-1] + COLUMN)
        else:
            contact = strips[where]

        for strip, (x, net) in enumerate(zip(strips, nets)):
            if not (strip == 0 and merged):
                side.columns.append(Column(x, net, False, mos.width))
        side.columns.append(Column(contact, mos.gate, True, mos.width))
        if merged:
            side.runs[-1].gates += mos.fingers
        else:
            side.runs.append(Run(x_first, mos.width, mos.length, mos.fingers))
        gate_left = [snap(x + STRIP / 2) for x in strips[:-1]]
        side.bridges.append(Bridge(snap(min(gate_left[0], contact - BRIDGE_HALF)),
                                   snap(max(gate_left[-1] + mos.length, contact + BRIDGE_HALF)), contact, mos.gate))
        next_x = snap(max(strips[-1], contact) + COLUMN)
        last = _Last(strips[-1], nets[-1], mos.width, mos.length, not closes)
    return side


# ---------------------------------------------------------------- drawing

def p_stack(cell, x, y):
    """Via1 and Via2 on a PMOS strip or gate pad at (x, y), with landings on Metal2 and Metal3."""
    strip_via(cell, x, y)
    for metal in ("Metal2", "Metal3"):
        rect(cell, metal, x - LANDING_WIDTH / 2, y - LANDING_HEIGHT / 2, x + LANDING_WIDTH / 2, y + LANDING_HEIGHT / 2)
    cut(cell, "Via2", x, y)


def p_stack_y(frame, column):
    """Centre of the stack on a PMOS strip, its landings below the finger's top, or on a gate pad."""
    if column.gate:
        return snap(frame.p_contact + CONT_SIZE + METAL1_END - PATCH / 2)
    return snap(min(frame.p_top - column.width + STACK_ABOVE, frame.p_top - LANDING_HEIGHT / 2))


def n_terminal_y(frame, column):
    """Bottom of the Metal1 that a spur from an NMOS column starts on."""
    if column.gate:
        return snap(frame.n_contact - METAL1_END)
    return snap(frame.n_bottom + column.width - STRIP_METAL_LOW)


def draw_side(cell, side, frame):
    """Fingers, bridges, gate pads and supply strips of one side, in row coordinates."""
    if side.kind == "n":
        for run in side.runs:
            finger_strips(cell, run.x_first, frame.n_bottom, run.width, run.gates, run.length,
                          STRIP_METAL_LOW, run.width - STRIP_METAL_LOW, frame.n_poly_top - frame.n_bottom)
        for bridge in side.bridges:
            gate_bridge(cell, bridge.x1, bridge.x2, frame.n_contact, bridge.contact, PAD)
        for column in side.strips("VSS"):
            rect(cell, "Metal1", column.x - CONT_SIZE / 2, 0.0, column.x + CONT_SIZE / 2,
                 frame.n_bottom + column.width - STRIP_METAL_LOW)
        return

    for run in side.runs:
        bottom = snap(frame.p_top - run.width)
        finger_strips(cell, run.x_first, bottom, run.width, run.gates, run.length,
                      STRIP_METAL_LOW, run.width - STRIP_METAL_LOW, run.width + POLY_ENDCAP,
                      poly_bottom=frame.p_bridge - bottom)
    for bridge in side.bridges:
        pad = gate_bridge(cell, bridge.x1, bridge.x2, frame.p_contact, bridge.contact, PAD)
        rect(cell, "Metal1", pad.left, pad.top - PAD_HEIGHT, pad.right, pad.top)
    for column in side.columns:
        if column.gate:
            p_stack(cell, column.x, p_stack_y(frame, column))
        elif column.net == "VDD":
            rect(cell, "Metal1", column.x - CONT_SIZE / 2, frame.p_top - column.width + STRIP_METAL_LOW,
                 column.x + CONT_SIZE / 2, frame.height)
        else:
            top = frame.p_top - STRIP_METAL_LOW
            bottom = min(top - STRIP_HEIGHT, top - column.width + 2 * STRIP_METAL_LOW)
            rect(cell, "Metal1", column.x - CONT_SIZE / 2, bottom, column.x + CONT_SIZE / 2, top)
            p_stack(cell, column.x, p_stack_y(frame, column))
