# ----------------------------------------------------------------------
# rows.py   Cell rows with a Metal2 channel between NMOS and PMOS
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from . import devices, mos
from .devices import CONT_SIZE, cut, strip_via
from .tech import RULES, VIAS, landing, rect, snap

# ---------------------------------------------------------------- choices (um)

RAIL          = 0.50
TRACK         = RULES["Metal2"]["width"]
SPUR          = RULES["Metal3"]["width"]
TRACK_END     = VIAS["Via1"]["size"] / 2 + devices.CUT_END
TRACK_LEAST   = snap(RULES["Metal2"]["area"] / TRACK)
SEGMENT_SPACE = snap(2 * TRACK_END + RULES["Metal2"]["space"])
LEAF_GAP      = mos.ACTIV_SPACE
TIE_INSET     = 0.10


# ---------------------------------------------------------------- leaf cells

@dataclass
class Leaf:
    """A schematic subcircuit drawn as one block of devices."""

    name: str
    ports: tuple
    mosfets: list

    def __post_init__(self):
        self.n = mos.place("n", [device for device in self.mosfets if device.kind == "n"])
        self.p = mos.place("p", [device for device in self.mosfets if device.kind == "p"])
        self.width = snap(max(self.n.right, self.p.right))

    def nets(self):
        return {net for device in self.mosfets for net in (device.drain, device.gate, device.source)}


def leaf_cell(layout, leaf, frame):
    """The GDS cell of a leaf for rows of one channel width, drawn once per layout."""
    name = f"{leaf.name}_t{frame.tracks}"
    if layout.has_cell(name):
        return layout.cell(layout.cell_by_name(name))
    cell = layout.create_cell(name)
    mos.draw_side(cell, leaf.n, frame)
    mos.draw_side(cell, leaf.p, frame)
    return cell


@dataclass
class Placed:
    """A leaf in a row: its x, instance name and the row's net of every leaf net."""

    leaf: Leaf
    x: float
    name: str
    nets: dict

    def __post_init__(self):
        unknown = set(self.nets) - set(self.leaf.ports)
        if unknown:
            raise ValueError(f"{self.name}: {self.leaf.name} has no port {', '.join(sorted(unknown))}")

    def net(self, local):
        if local in ("VDD", "VSS"):
            return local
        if local in self.nets:
            return self.nets[local]
        return f"{self.name}.{local}"


@dataclass
class Terminal:
    side: str
    x: float
    net: str
    gate: bool
    width: float


# ---------------------------------------------------------------- ties

def tie(cell, net, x1, x2, y):
    """Substrate tie (VSS) or well tie (VDD) under a rail from x1 to x2, contacts inset at both ends."""
    inner1, inner2 = x1 + TIE_INSET - devices.CONT_IN_ACTIV, x2 - TIE_INSET + devices.CONT_IN_ACTIV
    if net == "VSS":
        devices.substrate_tie(cell, inner1, inner2, y)
        rect(cell, "pSD", x1 - devices.PSD_OVER_ACTIV, y - devices.TIE_PSD / 2, x2 + devices.PSD_OVER_ACTIV,
             y + devices.TIE_PSD / 2)
    else:
        devices.well_tie(cell, inner1, inner2, y)
    rect(cell, "Activ", x1, y - devices.TIE_ACTIV / 2, x2, y + devices.TIE_ACTIV / 2)


# ---------------------------------------------------------------- one row

@dataclass
class Row:
    """Leaves side by side, wired in their own channel; `exits` leave it to the left."""

    name: str
    placed: list
    exits: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    left: float = 0.0
    right: float = None
    pinned: dict = field(default_factory=dict)

    def __post_init__(self):
        self.terminals = {}
        for item in self.placed:
            for side in (item.leaf.n, item.leaf.p):
                for column in side.columns:
                    net = item.net(column.net)
                    if not column.gate and net == mos.SUPPLY[side.kind]:
                        continue
                    self.terminals.setdefault(net, []).append(
                        Terminal(side.kind, snap(item.x + column.x), net, column.gate, column.width))
        if self.right is None:
            self.right = snap(max(item.x + item.leaf.width for item in self.placed))

        # a gate held at a supply takes that supply from the nearest strip
        for supply, kind in (("VDD", "p"), ("VSS", "n")):
            if supply not in self.terminals:
                continue
            gates = self.terminals[supply]
            strips = []
            for item in self.placed:
                side = item.leaf.p if kind == "p" else item.leaf.n
                contacts = {column.x for column in side.columns if column.gate}
                strips += [(snap(item.x + column.x), column) for column in side.strips(supply)
                           if column.x not in contacts]
            if not strips:
                raise ValueError(f"row {self.name}: a gate is held at {supply} but no strip carries it")
            x, column = min(strips, key=lambda strip: abs(strip[0] - gates[0].x))
            gates.append(Terminal(kind, x, supply, False, column.width))

        missing = [net for net in list(self.exits) + list(self.pins) if net not in self.terminals]
        if missing:
            raise ValueError(f"row {self.name}: no device on {', '.join(missing)}")
        self.tracks = self._assign()

    def _assign(self):
        """Left-edge track assignment; exits run to the left end, so each has a track of its own."""
        spans = []
        for net, terminals in self.terminals.items():
            xs = [terminal.x for terminal in terminals]
            if net in self.exits or net in self.pins:
                low, high = self.left, max(xs)
            else:
                low, high = min(xs), max(min(xs) + TRACK_LEAST - 2 * TRACK_END, max(xs))
            spans.append((low, high, net))
        spans.sort()
        tracks = [[] for _ in range(1 + max(self.pinned.values(), default=-1))]
        for low, high, net in spans:
            if net in self.pinned:
                tracks[self.pinned[net]].append((low, high, net))
        for low, high, net in spans:
            if net in self.pinned:
                continue
            for members in tracks:
                if all(high + SEGMENT_SPACE <= other_low + 1e-6 or other_high + SEGMENT_SPACE <= low + 1e-6
                       for other_low, other_high, _ in members):
                    members.append((low, high, net))
                    break
            else:
                tracks.append([(low, high, net)])

        # NMOS-heavy tracks low, PMOS-heavy tracks high
        def lean(members):
            count = [0, 0]
            for _, _, net in members:
                for terminal in self.terminals[net]:
                    count[terminal.side == "p"] += 1
            return (count[1] - count[0]) / max(1, sum(count))

        if not self.pinned:
            tracks.sort(key=lean)
        self.spans = {net: (low, high) for members in tracks for low, high, net in members}
        return {net: index for index, members in enumerate(tracks) for _, _, net in members}

    @property
    def track_count(self):
        return 1 + max(self.tracks.values(), default=0)

    def exit_y(self, frame, net):
        return frame.track(self.tracks[net])

    # ------------------------------------------------------------ drawing

    def draw(self, layout, frame, exit_x=None, ties=True):
        """Row cell in its own coordinates; exit_x maps each exit to its column.

        Rows that share a rail with a row of another cell leave the ties to
        the level above (ties False), which draws each tie once along all of them.
        """
        exit_x = exit_x or {}
        cell = layout.create_cell(self.name)
        for item in self.placed:
            leaf = leaf_cell(layout, item.leaf, frame)
            cell.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(item.x, 0.0))))
        self._draw_frame(cell, frame)
        if ties:
            tie(cell, "VSS", self.left, self.right, 0.0)
            tie(cell, "VDD", self.left, self.right, frame.height)

        for net, terminals in self.terminals.items():
            y = frame.track(self.tracks[net])
            for terminal in terminals:
                if terminal.side == "n":
                    self._n_spur(cell, frame, terminal, y)
                else:
                    self._p_spur(cell, frame, terminal, y)
            low, high = self.spans[net]
            if net in self.exits:
                if net not in exit_x:
                    raise ValueError(f"row {self.name}: no column for exit {net}")
                low = exit_x[net]
                cut(cell, "Via2", low, y)
                landing(cell, "Metal3", low - VIAS["Via2"]["size"] / 2, y - VIAS["Via2"]["size"] / 2,
                        low + VIAS["Via2"]["size"] / 2, y + VIAS["Via2"]["size"] / 2)
                cut(cell, "Via3", low, y)
                landing(cell, "Metal4", low - VIAS["Via3"]["size"] / 2, y - VIAS["Via3"]["size"] / 2,
                        low + VIAS["Via3"]["size"] / 2, y + VIAS["Via3"]["size"] / 2)
            if net in self.pins:
                low = self.left + TRACK_END
            rect(cell, "Metal2", low - TRACK_END, y - TRACK / 2, high + TRACK_END, y + TRACK / 2)
        return cell

    def _draw_frame(self, cell, frame):
        left, right = self.left, self.right
        height = frame.height

        # rails
        for y in (0.0, height):
            rect(cell, "Metal1", left, y - RAIL / 2, right, y + RAIL / 2)

        # well and PMOS implant
        well_bottom = frame.p_bottom - mos.NWELL_OVER_PACTIV
        reach = devices.TIE_ACTIV / 2 + mos.NWELL_OVER_NTIE
        side = max(mos.NWELL_OVER_NTIE, mos.NWELL_OVER_PACTIV)
        rect(cell, "NWell", left - side, well_bottom, right + side, height + reach)
        xs = [item.x + run.x_first for item in self.placed for run in item.leaf.p.runs]
        ends = [item.x + item.leaf.p.right for item in self.placed if item.leaf.p.runs]
        if xs:
            rect(cell, "pSD", min(xs) - devices.STRIP_EDGE - mos.PSD_OVER_PACTIV, frame.p_bottom - mos.PSD_OVER_PGATE,
                 max(ends) + mos.PSD_OVER_PACTIV, height - devices.TIE_ACTIV / 2 - mos.PSD_TO_NTIE)

    def _n_spur(self, cell, frame, terminal, y):
        bottom = mos.n_terminal_y(frame, terminal)
        width = mos.PAD if terminal.gate else CONT_SIZE
        top = max(y + mos.PATCH / 2, bottom + (mos.PAD_HEIGHT if terminal.gate else 0.0))
        rect(cell, "Metal1", terminal.x - width / 2, bottom, terminal.x + width / 2, top)
        strip_via(cell, terminal.x, y)

    def _p_spur(self, cell, frame, terminal, y):
        column = mos.Column(terminal.x, terminal.net, terminal.gate, terminal.width)
        top = mos.p_stack_y(frame, column)
        if not terminal.gate and terminal.net == "VDD":
            mos.p_stack(cell, terminal.x, top)
        rect(cell, "Metal3", terminal.x - SPUR / 2, y - TRACK_END, terminal.x + SPUR / 2, top)
        cut(cell, "Via2", terminal.x, y)
