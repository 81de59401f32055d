# ----------------------------------------------------------------------
# switches.py   Rotation and mixer switch matrix of the CS-BPF
# ----------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from . import devices
from .devices import cut, finger_strips, gate_bridge, gate_pitch, strip_via, substrate_tie
from .tech import VIAS, rect, snap

PHASES = 8

# ---------------------------------------------------------------- floorplan (um)

MARGIN        = 0.20
PORT          = 0.50
LINE          = 0.20
LINE_SPACE    = 0.21
BUS_PITCH     = LINE + LINE_SPACE
METAL1_SPACE  = 0.18
STUB          = 0.21
STUB_LENGTH   = 0.45
COLUMN        = 0.50
TRUNK         = 0.50
TRUNK_SPACE   = 0.30
RAIL          = 0.50
RAIL_GAP      = 0.50
ARRAY_GAP     = 0.50
MIXER_GAP     = 0.40
PAD_WIDTH     = 0.50
PAD_HEIGHT    = 0.29
DRAIN_HEIGHT  = 0.20
HISTORY_DEPTH = 0.20

VIA           = VIAS["Via1"]["size"]
VIA_END       = devices.CUT_END
TIE_CLEAR     = devices.TIE_PSD / 2 + devices.PSD_TO_GATE


# ---------------------------------------------------------------- row frame

@dataclass
class Frame:
    """Heights in one row, measured up from the bottom of its Activ."""

    drain: float
    history: float
    metal_low: float
    metal_high: float
    contact: float
    poly_top: float
    bus: float
    tie: float

    def bus_centre(self, phase):
        return snap(self.bus + phase * BUS_PITCH + LINE / 2)


def row_frame(width):
    drain = DRAIN_HEIGHT
    history = snap(max(width - HISTORY_DEPTH, drain + LINE / 2 + LINE_SPACE + PAD_HEIGHT / 2))
    metal_low = snap(devices.CONT_IN_ACTIV - devices.METAL1_END)
    metal_high = snap(max(width - devices.CONT_IN_ACTIV + devices.METAL1_END, history + VIA / 2 + VIA_END))

    # Lift the gate contact until its pad clears the strip metal below by a
    # full Metal1 space. Cnt.e alone leaves the pad 0.11 um from the strip.
    contact = snap(max(width + devices.POLY_CONT_ACTIV, metal_high + METAL1_SPACE + devices.METAL1_END))
    poly_top = snap(contact + devices.CONT_SIZE + devices.CONT_IN_POLY)
    bus = snap(max(history + PAD_HEIGHT / 2 + LINE_SPACE, contact))

    stub_top = bus + (PHASES - 1) * BUS_PITCH + LINE / 2 + VIA / 2 + VIA_END
    tie = snap(stub_top + METAL1_SPACE + devices.TIE_METAL / 2)
    return Frame(drain, history, metal_low, metal_high, contact, poly_top, bus, tie)


# ---------------------------------------------------------------- one row

def draw_row(cell, y, width, fingers, length, columns, column_pitch, frame, phase_of):
    """Eight switches centred on the history columns, bottom of Activ at y.

    Neighbouring switches share a drain strip when they fill the column
    pitch. A row with fewer fingers than the widest row is drawn as one
    island of Activ per switch. Returns the drain strip centres.
    """
    pitch = gate_pitch(length)
    continuous = abs(fingers * pitch - column_pitch) < 1e-6

    # fingers and strips
    if continuous:
        segments = [(snap(columns[0] - fingers / 2 * pitch), PHASES * fingers, 0)]
    else:
        segments = [(snap(centre - fingers / 2 * pitch), fingers, column) for column, centre in enumerate(columns)]

    drains = set()
    histories = [[] for _ in columns]
    gates = [[] for _ in columns]
    for x_first, count, first_column in segments:
        strips, gate_left = finger_strips(cell, x_first, y, width, count, length,
                                          frame.metal_low, frame.metal_high, frame.poly_top)
        for index, x in enumerate(strips):
            if index % 2:
                histories[first_column + index // fingers].append(x)
            else:
                drains.add(x)
        for index, x in enumerate(gate_left):
            gates[first_column + index // fingers].append(x)
    drains = sorted(drains)

    # gate bridges and stubs
    for column, centre in enumerate(columns):
        bridge_left, bridge_right = min(gates[column]), max(gates[column]) + length
        gate_bridge(cell, bridge_left, bridge_right, y + frame.contact, centre, STUB)
        level = y + frame.bus_centre(phase_of(column))
        stub_bottom = y + frame.contact - devices.METAL1_END
        stub_top = max(level + VIA / 2 + VIA_END, stub_bottom + STUB_LENGTH)
        rect(cell, "Metal1", centre - STUB / 2, stub_bottom, centre + STUB / 2, stub_top)
        cut(cell, "Via1", centre, level)

    # history landings
    for column, centre in enumerate(columns):
        level = y + frame.history
        left, right = min(histories[column]), max(histories[column])
        rect(cell, "Metal2", left - PAD_WIDTH / 2, level - PAD_HEIGHT / 2, right + PAD_WIDTH / 2, level + PAD_HEIGHT / 2)
        for x in histories[column]:
            strip_via(cell, x, level)
        cut(cell, "Via2", centre, level)

    # drain vias
    for x in drains:
        strip_via(cell, x, y + frame.drain)
    return drains


# ---------------------------------------------------------------- matrix

def switch_matrix(layout, rotation_finger_um, rotation_fingers, mixer_finger_um, mixer_fingers,
                  length_um=0.13, name="csbpf_switches", rotation_order=None):
    """Draw the 10 by 8 switch matrix; returns the cell and its ports.

    Ports map a net name to (metal, DBox) places on the cell boundary.
    """
    for fingers in (rotation_fingers, mixer_fingers):
        if fingers < 2 or fingers % 2:
            raise ValueError(f"finger count {fingers} must be even to end a switch on drain strips")
    for width in (rotation_finger_um, mixer_finger_um):
        if width < devices.TIE_ACTIV:
            raise ValueError(f"finger width {width} um holds no contact")
    length = snap(length_um)
    rotation_width = snap(rotation_finger_um)
    mixer_width = snap(mixer_finger_um)
    pitch = gate_pitch(length)
    column_pitch = snap(max(rotation_fingers, mixer_fingers) * pitch)

    cell = layout.create_cell(name)
    ports = {}

    def port(net, metal, x1, y1, x2, y2):
        ports.setdefault(net, []).append((metal, db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))))

    # rows, bottom to top
    rows = [("M_N", mixer_width, mixer_fingers, lambda h: (h + 4) % PHASES),
            ("M_P", mixer_width, mixer_fingers, lambda h: h)]
    order = list(range(PHASES)) if rotation_order is None else list(rotation_order)
    if sorted(order) != list(range(PHASES)):
        raise ValueError(f"rotation rows {order} are not an order of 0 to {PHASES - 1}")
    for j in order:
        rows.append((f"R{j}", rotation_width, rotation_fingers, lambda h, j=j: (h - j) % PHASES))

    # columns across
    rail_left = MARGIN
    trunk_first = snap(rail_left + RAIL + RAIL_GAP)
    trunks = [snap(trunk_first + phase * (TRUNK + TRUNK_SPACE) + TRUNK / 2) for phase in range(PHASES)]
    x_first = snap(trunks[-1] + TRUNK / 2 + ARRAY_GAP)
    columns = [snap(x_first + column_pitch * (h + 0.5)) for h in range(PHASES)]
    array_right = snap(x_first + PHASES * column_pitch + devices.STRIP_EDGE)
    mixer_n = snap(array_right + MIXER_GAP)
    mixer_p = snap(mixer_n + PORT + MIXER_GAP)
    rail_right = snap(mixer_p + PORT + MIXER_GAP)
    right = snap(rail_right + RAIL + MARGIN)

    # rows and ties up the cell
    tie_levels = [snap(MARGIN + devices.TIE_PSD / 2)]
    placed = []
    for net, width, fingers, phase_of in rows:
        frame = row_frame(width)
        y = snap(tie_levels[-1] + TIE_CLEAR)
        drains = draw_row(cell, y, width, fingers, length, columns, column_pitch, frame, phase_of)
        placed.append((net, y, frame, drains, phase_of))
        tie_levels.append(snap(y + frame.tie))
    top = snap(tie_levels[-1] + devices.TIE_PSD / 2 + MARGIN)

    # substrate ties and rails
    for level in tie_levels:
        substrate_tie(cell, x_first - devices.STRIP_EDGE, array_right, level, rail_left, rail_right + RAIL)
    bottom_rail = tie_levels[0] - devices.TIE_METAL / 2
    top_rail = tie_levels[-1] + devices.TIE_METAL / 2
    rect(cell, "Metal1", rail_left, bottom_rail, rail_left + RAIL, top_rail)
    rect(cell, "Metal1", rail_right, bottom_rail, rail_right + RAIL, top_rail)
    for level in tie_levels:
        for x1, x2, via_x in ((0.0, rail_left + RAIL, rail_left + RAIL / 2),
                              (rail_right, right, rail_right + RAIL / 2)):
            rect(cell, "Metal2", x1, level - PORT / 2, x2, level + PORT / 2)
            cut(cell, "Via1", snap(via_x), level)
            port("VSS", "Metal2", x1, level - PORT / 2, x2, level + PORT / 2)

    # drain lines
    for net, y, frame, drains, _ in placed:
        level = y + frame.drain
        start = drains[0] - VIA / 2 - VIA_END
        if net == "M_N":
            rect(cell, "Metal2", start, level - LINE / 2, mixer_n + PORT, level + LINE / 2)
            rect(cell, "Metal2", mixer_n, 0.0, mixer_n + PORT, level + LINE / 2)
            port(net, "Metal2", mixer_n, 0.0, mixer_n + PORT, PORT)
        elif net == "M_P":
            centre = snap(mixer_p + PORT / 2)
            rect(cell, "Metal2", start, level - LINE / 2, mixer_p + PORT, level + LINE / 2)
            cut(cell, "Via2", centre, level)
            rect(cell, "Metal3", mixer_p, 0.0, mixer_p + PORT, level + PORT / 2)
            port(net, "Metal3", mixer_p, 0.0, mixer_p + PORT, PORT)
        else:
            rect(cell, "Metal2", start, level - LINE / 2, right, level + LINE / 2)
            rect(cell, "Metal2", rail_right, level - LINE / 2, right, level - LINE / 2 + PORT)
            port(net, "Metal2", right - PORT, level - LINE / 2, right, level - LINE / 2 + PORT)

    # phase buses onto the trunks
    trunk_top = [0.0] * PHASES
    for net, y, frame, _, phase_of in placed:
        for column, centre in enumerate(columns):
            phase = phase_of(column)
            level = y + frame.bus_centre(phase)
            rect(cell, "Metal2", trunks[phase] - VIA / 2 - VIA_END, level - LINE / 2,
                 centre + VIA / 2 + VIA_END, level + LINE / 2)
            cut(cell, "Via2", trunks[phase], level)
            trunk_top[phase] = max(trunk_top[phase], level + TRUNK / 2)
    for phase, centre in enumerate(trunks):
        rect(cell, "Metal3", centre - TRUNK / 2, 0.0, centre + TRUNK / 2, trunk_top[phase])
        port(f"P{phase}", "Metal3", centre - TRUNK / 2, 0.0, centre + TRUNK / 2, PORT)

    # history columns
    _, y, frame, _, _ = placed[0]
    column_bottom = y + frame.history - COLUMN / 2
    for h, centre in enumerate(columns):
        rect(cell, "Metal3", centre - COLUMN / 2, column_bottom, centre + COLUMN / 2, top)
        port(f"H{h}", "Metal3", centre - COLUMN / 2, top - PORT, centre + COLUMN / 2, top)

    return cell, ports
