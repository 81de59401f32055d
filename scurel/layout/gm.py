# ----------------------------------------------------------------------
# gm.py   Floorplan and wiring of the gm-cell
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import devices, tech
from .devices import CONT_SIZE, STRIP_EDGE, cut, finger_strips, gate_bridge, gate_pitch, strip_via
from .tech import VIAS, landing, rect, snap

NAME = "csbpf_gm"

# ---------------------------------------------------------------- rules (um)

NWELL_OVER_PACTIV = 0.31     # NW.c
NWELL_OVER_NTIE   = 0.24     # NW.e
PSD_OVER_PACTIV   = 0.18     # pSD.c
PSD_OVER_PGATE    = 0.30     # pSD.i
PSD_TO_NTIE       = 0.03     # pSD.d1
FINGER_LEAST      = devices.TIE_ACTIV
MIM_SPACE         = tech.MIM_RULES["space"]
MIM_IN_METAL5     = tech.MIM_RULES["m5_enclosure"]
TV1               = VIAS["TopVia1"]["size"]
TV1_SPACE         = VIAS["TopVia1"]["space"]
TV1_IN_METAL5     = VIAS["TopVia1"]["below"]
TV1_IN_TM1        = VIAS["TopVia1"]["above"]
METAL_SPACE       = 0.21

# ---------------------------------------------------------------- row frame (um), from the rail centre

ACTIV_LOW     = snap(devices.TIE_PSD / 2 + devices.PSD_TO_GATE)
STRIP_LOW     = snap(devices.CONT_IN_ACTIV - devices.METAL1_END)
CONTACT_RISE  = 0.21
POLY_ABOVE    = snap(CONT_SIZE + devices.CONT_IN_POLY)
PAD_ABOVE     = snap(CONT_SIZE + devices.METAL1_END)
PAD           = 0.21
UPPER_FIRST   = 0.55
TRACK         = 0.29
HALF          = snap(TRACK / 2)
TRACK_PITCH   = 0.50
OVER_PITCH    = 0.60
ROW_SPACE     = 0.90
RAIL          = 0.50
ISLAND_GAP    = 0.80
WELL_GAP      = 1.60
TWIST         = 0.55
SEGMENT_GAP   = snap(TRACK + METAL_SPACE)
DRAIN_INSET   = snap(STRIP_LOW + devices.CUT_END + VIAS["Via1"]["size"] / 2)

# ---------------------------------------------------------------- floorplan (um)

# Neighbouring output buses always carry opposite outputs, so they stand
# well apart; the pins stay PIN_X off the axis.
BUS           = 0.50
BUS_INNER     = 1.75
BUS_OUTER     = 5.00
PIN_X         = 0.45
JOIN_GAP      = 0.30
RISER         = 0.30
RISER_FIRST   = 2.50
RISER_PITCH   = 0.80
STRAP         = 1.00
STRAP_GAP     = 0.50
COLUMN        = 0.50
COLUMN_GAP    = 0.90
BLOCK_MARGIN  = 1.00
CAP_GAP       = 0.80
PIN_LENGTH    = 1.00
TM1_INSET     = 0.60
TM1_STRAP     = 2.00
PLATE_VIAS    = 4
CAP_ROWS      = range(2, 9)
ASPECT_LIMIT  = 4.0
XCV_CLEAR     = 3.00
IBIAS_CLEAR   = 1.00

# Metal3 risers between the rows: net, side of the axis, column counted outward
RISERS = [("SB", -1, 0), ("SA", 1, 0), ("CMC", -1, 1), ("CMX", 1, 1), ("SNK", 1, 2), ("VGN", -1, 3),
          ("VGN", 1, 3), ("VGP", -1, 4), ("VGP", 1, 4), ("VCM", 1, 5)]


class LayoutError(ValueError):
    """The record's gm-cell cannot be drawn."""


# ---------------------------------------------------------------- sizes

@dataclass(frozen=True)
class Size:
    name: str
    width: float
    length: float
    fingers: int


def size_of(name, entry, paired=False):
    """Finger width, length and count of one record entry (w_um is the total width)."""
    try:
        total, length, fingers = float(entry["w_um"]), float(entry["length_um"]), entry["fingers"]
    except (KeyError, TypeError, ValueError):
        raise LayoutError(f"{name}: size {entry!r} needs w_um, length_um and fingers") from None
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"{name}: finger count {fingers!r} is not a positive whole number")
    if paired and fingers % 2:
        raise LayoutError(f"{name}: {fingers} fingers; the two sides are interdigitated in pairs of "
                          f"fingers that share a drain, so the count must be even")
    width = snap(total / fingers)
    if width < FINGER_LEAST - 1e-9:
        raise LayoutError(f"{name}: {total:g} um in {fingers} fingers leaves {width:g} um, "
                          f"under the {FINGER_LEAST:g} um that holds a contact")
    if abs(snap(length) - length) > 1e-6:
        raise LayoutError(f"{name}: length {length:g} um is off the grid")
    return Size(name, width, snap(length), fingers)


def sizes_of(record):
    try:
        cell, bias = record["gm_cell"], record["bias"]
    except KeyError as error:
        raise LayoutError(f"the record has no {error.args[0]} entry") from None
    found = {part: size_of(f"gm_cell.{part}", cell[part], paired=True) for part in ("nmos", "pmos", "cm")}
    for part in ("sense", "tail"):
        found[part] = size_of(f"bias.{part}", bias[part], paired=True)
    for part in ("reference", "to_replica_n", "to_sink", "replica_n", "replica_p", "sink", "diode_x",
                 "mirrored", "diode_y", "divider", "pseudo"):
        found[part] = size_of(f"bias.{part}", bias[part])
    if found["sense"].fingers != 2:
        raise LayoutError(f"bias.sense: {found['sense'].fingers} fingers; each sense PMOS is drawn as "
                          f"one pair of fingers")
    try:
        coupling = {part: int(bias["coupling"][part]) for part in ("nmos", "pmos")}
        filter_units = int(bias["filter_units"])
        side = float(bias["coupling_side_um"])
    except (KeyError, TypeError, ValueError) as error:
        raise LayoutError(f"the record's coupling caps are incomplete: {error}") from None
    if min(coupling.values()) < 1 or filter_units < 1:
        raise LayoutError("every capacitor needs at least one MIM unit")
    return found, coupling, filter_units, snap(side)


# ---------------------------------------------------------------- islands

@dataclass
class Group:
    """Gates joined by one poly bridge with one contact, above a strip or a gate."""

    first: int
    count: int
    net: str
    strip: int = None
    join: bool = False


@dataclass
class Island:
    """One run of Activ: strips and gates at one pitch."""

    kind: str
    width: float
    length: float
    x: float
    strips: list
    groups: list
    rail: str
    over: set = field(default_factory=set)

    @property
    def pitch(self):
        return gate_pitch(self.length)

    @property
    def gates(self):
        return len(self.strips) - 1

    def strip_x(self, index):
        return snap(self.x + index * self.pitch)

    def gate_left(self, index):
        return snap(self.strip_x(index) + devices.STRIP / 2)

    def contact_x(self, group):
        if group.strip is not None:
            return self.strip_x(group.strip)
        return snap(self.strip_x(group.first + group.count // 2) + self.pitch / 2)

    @property
    def left(self):
        return snap(self.x - STRIP_EDGE)

    @property
    def right(self):
        return snap(self.strip_x(self.gates) + STRIP_EDGE)

    def span(self):
        return snap(self.right - self.left)

    def moved(self, x):
        self.x = snap(x)
        return self


@dataclass
class Terminal:
    zone: str
    x: float
    net: str
    pad: bool


def terminals(island):
    joined = {group.strip for group in island.groups if group.join}
    found = []
    for index, net in enumerate(island.strips):
        if net == island.rail or index in joined:
            continue
        zone = "over" if index in island.over else "upper"
        found.append(Terminal(zone, island.strip_x(index), net, False))
    for group in island.groups:
        if group.join and group.net == island.rail:
            continue
        found.append(Terminal("upper", island.contact_x(group), group.net, True))
    return found


def unit_island(kind, size, units, source, rail):
    """Units of two fingers around a shared drain (S g D g S), a dummy finger at each end.

    `units` holds (gate, drain) per unit, left to right; neighbours share
    their source strip.
    """
    strips, groups = [rail], [Group(0, 1, rail, strip=0, join=True)]
    for index, (gate, drain) in enumerate(units):
        strips += [source, drain]
        groups.append(Group(1 + 2 * index, 2, gate, strip=2 + 2 * index))
    strips += [source, rail]
    last = len(strips) - 1
    groups.append(Group(last - 1, 1, rail, strip=last, join=True))
    island = Island(kind, size.width, size.length, 0.0, strips, groups, rail,
                    over={2 + 2 * index for index in range(len(units))})
    return island.moved(-island.gates / 2 * island.pitch)


def device_island(kind, size, drain, gate, source, rail):
    """One device, sources and drains alternating; a diode's contact sits on its middle drain."""
    strips = [source if index % 2 == 0 else drain for index in range(size.fingers + 1)]
    if gate == drain:
        drains = list(range(1, size.fingers + 1, 2))
        group = Group(0, size.fingers, gate, strip=drains[(len(drains) - 1) // 2], join=True)
    else:
        group = Group(0, size.fingers, gate)
    return Island(kind, size.width, size.length, 0.0, strips, [group], rail)


def pack(islands, gap=ISLAND_GAP):
    """Islands left to right, centred on the axis."""
    total = sum(island.span() for island in islands) + gap * (len(islands) - 1)
    x = snap(-total / 2)
    for island in islands:
        island.moved(x + STRIP_EDGE)
        x = snap(island.right + gap)
    return islands


def mirrored(island):
    """The same island reflected about the axis."""
    strips = island.strips[::-1]
    last = island.gates
    groups = [Group(last - group.first - group.count, group.count, group.net,
                    None if group.strip is None else last - group.strip, group.join) for group in island.groups]
    copy = Island(island.kind, island.width, island.length, 0.0, strips, groups, island.rail,
                  {last - index for index in island.over})
    return copy.moved(-island.strip_x(last))


# ---------------------------------------------------------------- rows

@dataclass
class Segment:
    zone: str
    track: int
    net: str
    low: float
    high: float


@dataclass
class Row:
    """Devices on a rail, their gate contacts above, Metal2 tracks over and above the Activ."""

    name: str
    kind: str
    islands: list
    rails: list
    wells: list = field(default_factory=list)
    over: list = field(default_factory=list)
    segments: list = field(default_factory=list)
    twists: list = field(default_factory=list)
    stacks: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    y: float = 0.0

    @property
    def activ_top(self):
        return snap(ACTIV_LOW + max(island.width for island in self.islands))

    @property
    def contact(self):
        return snap(self.activ_top + CONTACT_RISE)

    def upper(self, index):
        return snap(self.contact + UPPER_FIRST + index * TRACK_PITCH)

    @property
    def upper_count(self):
        return 1 + max((segment.track for segment in self.segments if segment.zone == "upper"), default=0)

    @property
    def height(self):
        return snap(self.upper(self.upper_count - 1) + ROW_SPACE)

    def track_y(self, zone, index):
        return snap(self.y + (self.over[index] if zone == "over" else self.upper(index)))

    def segment(self, zone, net, x):
        for segment in self.segments:
            if segment.zone == zone and segment.net == net and segment.low - 1e-6 <= x <= segment.high + 1e-6:
                return segment
        raise LayoutError(f"row {self.name}: no {zone} track of {net} reaches x {x:.3f}")

    def at(self, zone, net, x):
        """Height of the track of `net` that passes x."""
        return self.track_y(zone, self.segment(zone, net, x).track)

    def rail_of(self, net, x):
        for low, high, name in self.rails:
            if name == net and low - 1e-6 <= x <= high + 1e-6:
                return self.y
        raise LayoutError(f"row {self.name}: no {net} rail reaches x {x:.3f}")


def over_tracks(width, count):
    middle = ACTIV_LOW + width / 2
    return [snap(middle + (index - (count - 1) / 2) * OVER_PITCH) for index in range(count)]


def shielded_tracks(width):
    """Drain tracks at the two ends of the strips, a rail track halfway between them."""
    low = snap(ACTIV_LOW + DRAIN_INSET)
    high = snap(ACTIV_LOW + width - DRAIN_INSET)
    return [low, high, snap((low + high) / 2)]


def assign(row, wanted):
    """Upper tracks by left edge: `wanted` maps a net to the x that its track must reach."""
    spans = {}
    for island in row.islands:
        for terminal in terminals(island):
            if terminal.zone == "upper":
                spans.setdefault(terminal.net, []).append(terminal.x)
    for net, xs in wanted.items():
        spans.setdefault(net, []).extend(xs)
    tracks = []
    for low, high, net in sorted((min(xs), max(xs), net) for net, xs in spans.items()):
        for index, members in enumerate(tracks):
            if all(high + SEGMENT_GAP <= other_low + 1e-6 or other_high + SEGMENT_GAP <= low + 1e-6
                   for other_low, other_high in members):
                members.append((low, high))
                break
        else:
            index = len(tracks)
            tracks.append([(low, high)])
        row.segments.append(Segment("upper", index, net, low, high))


def paired_pieces(island, zone, nets, reach, lower):
    """Segments of two nets that change places at the axis.

    `nets` is (x_net, y_net): on the left x_net runs on the lower track, on
    the right on the upper one; y_net the other way round. `reach` adds x
    that a net must reach on each side, keyed (net, side).
    """
    xs = {}
    for terminal in terminals(island):
        if terminal.zone == zone and terminal.net in nets:
            side = "left" if terminal.x < 0 else "right"
            xs.setdefault((terminal.net, side), []).append(terminal.x)
    for key, extra in reach.items():
        xs.setdefault(key, []).extend(extra)
    x_net, y_net = nets
    upper = lower + 1
    return [
        Segment(zone, lower, x_net, min(xs[x_net, "left"]), -TWIST),
        Segment(zone, upper, x_net, TWIST, max(xs[x_net, "right"])),
        Segment(zone, upper, y_net, min(xs[y_net, "left"]), 0.0),
        Segment(zone, lower, y_net, 0.0, max(xs[y_net, "right"])),
    ]


def side_piece(island, zone, net, side, track, reach=()):
    xs = [terminal.x for terminal in terminals(island)
          if terminal.zone == zone and terminal.net == net and (terminal.x < 0) == (side == "left")]
    xs += list(reach)
    return Segment(zone, track, net, min(xs), max(xs))


# ---------------------------------------------------------------- row builders

def split_units(units, rows):
    """Units per device in each of `rows` rows, the larger share first."""
    share = [units // rows + (1 if index < units % rows else 0) for index in range(rows)]
    if min(share) < 1:
        raise LayoutError(f"{units} units cannot fill {rows} rows")
    return share


def inverter_rows(prefix, kind, size, rail, nets, exit_x, count):
    """Rows of the inverter pair: N-side and P-side units alternating, N first.

    `nets` holds (gate, drain) of the N side and of the P side. An
    alternating row of an even count is its own mirror image with the sides
    swapped.
    """
    built = []
    for index, units in enumerate(split_units(size.fingers // 2, count)):
        order = [nets[position % 2] for position in range(2 * units)]
        island = unit_island(kind, size, order, rail, rail)
        (n_gate, n_drain), (p_gate, p_drain) = nets
        row = Row(f"{prefix}{index}", kind, [island], [(-math.inf, math.inf, rail)],
                  over=shielded_tracks(size.width))
        row.segments += [
            side_piece(island, "over", n_drain, "left", 0, [-BUS_INNER]),
            side_piece(island, "over", p_drain, "left", 1, [-BUS_OUTER]),
            side_piece(island, "over", p_drain, "right", 0, [BUS_INNER]),
            side_piece(island, "over", n_drain, "right", 1, [BUS_OUTER]),
        ]
        row.stacks += [("over", 0, -BUS_INNER), ("over", 1, -BUS_OUTER), ("over", 0, BUS_INNER),
                       ("over", 1, BUS_OUTER)]

        # M_P and M_N run the length of the row here. The rail track between
        # them takes their coupling and also hides the far gates from each.
        sources = [island.strip_x(index) for index, net in enumerate(island.strips)
                   if net == rail and 0 < index < island.gates]
        row.segments.append(Segment("over", 2, rail, min(sources), max(sources)))
        row.ties += [("over", 2, x) for x in sources]

        row.segments += paired_pieces(island, "upper", (p_gate, n_gate),
                                      {(n_gate, "left"): [-exit_x], (p_gate, "right"): [exit_x]}, 0)
        row.twists.append(("upper", 0))
        row.wells = [(island.left, island.right, rail)] if kind == "p" else []
        built.append(row)
    return built


def pseudo_pair(size, kind, gate, source, drains, rail, inner):
    """The two gate bias resistors, mirror images, their inner edges `inner` off the axis."""
    left = Island(kind, size.width, size.length, 0.0, [drains[0], source], [Group(0, 1, gate)], rail)
    left.moved(-inner - STRIP_EDGE - left.pitch)
    right = mirrored(left)
    right.strips = [source, drains[1]]
    return left, right


def pseudo_segments(row, pair, source, gate, drains, source_x, gate_x, exit_x, first):
    left, right = pair
    for island, side, sign in ((left, "left", -1), (right, "right", 1)):
        row.segments += [
            side_piece(island, "upper", source, side, first, [sign * source_x]),
            side_piece(island, "upper", drains[0 if side == "left" else 1], side, first + 1, [sign * exit_x]),
            side_piece(island, "upper", gate, side, first + 2, [sign * gate_x]),
        ]


def cm_row(sizes, exit_x, straps, risers):
    size = sizes["cm"]
    island = unit_island("n", size, [("CMC", "M_N"), ("CMC", "M_P")], "VSS", "VSS")
    pair = pseudo_pair(sizes["pseudo"], "n", "VDD", "VGN", ("GN_N", "GN_P"), "VSS", -island.left + ISLAND_GAP)
    row = Row("cm", "n", [island, *pair], [(-math.inf, math.inf, "VSS")], over=over_tracks(size.width, 1))
    row.segments += [
        side_piece(island, "over", "M_N", "left", 0, [-BUS_INNER]),
        side_piece(island, "over", "M_P", "right", 0, [BUS_INNER]),
    ]
    row.stacks += [("over", 0, -BUS_INNER), ("over", 0, BUS_INNER)]
    pads = [terminal.x for terminal in terminals(island) if terminal.net == "CMC"]
    row.segments.append(Segment("upper", 0, "CMC", min(pads + risers["CMC"]), max(pads + risers["CMC"])))
    pseudo_segments(row, pair, "VGN", "VDD", ("GN_N", "GN_P"), risers["VGN"][1], straps["VDD"], exit_x, 1)
    return row


def tail_row(sizes, exit_x, straps, risers):
    size = sizes["tail"]
    order = [("IBIAS", "SB") if position % 2 == 0 else ("IBIAS", "SA") for position in range(size.fingers)]
    island = unit_island("p", size, order, "VDD", "VDD")
    pair = pseudo_pair(sizes["pseudo"], "p", "VSS", "VGP", ("GP_N", "GP_P"), "VDD", -island.left + ISLAND_GAP)
    row = Row("tail", "p", [island, *pair], [(-math.inf, math.inf, "VDD")], over=over_tracks(size.width, 2))
    row.segments += paired_pieces(island, "over", ("SA", "SB"),
                                  {("SB", "left"): risers["SB"], ("SA", "right"): risers["SA"]}, 0)
    row.twists.append(("over", 0))
    pads = [terminal.x for terminal in terminals(island) if terminal.net == "IBIAS"]
    row.segments.append(Segment("upper", 0, "IBIAS", min(pads + risers["IBIAS"]), max(pads)))
    pseudo_segments(row, pair, "VGP", "VSS", ("GP_N", "GP_P"), risers["VGP"][1], straps["VSS"], exit_x, 1)
    row.wells = [(pair[0].left, pair[1].right, "VDD")]
    return row


def sense_row(sizes, risers):
    """Each sense pair in a well of its own, on its own source, the P side the mirror of the N side."""
    size = sizes["sense"]
    left = unit_island("p", size, [("VCM", "CMC"), ("M_N", "CMX")], "SB", "SB")
    left.moved(-WELL_GAP / 2 - left.span() + STRIP_EDGE)
    right = mirrored(left)
    right.strips = [{"SB": "SA"}.get(net, net) for net in right.strips]
    right.rail = "SA"
    right.groups = [Group(group.first, group.count, {"SB": "SA", "M_N": "M_P"}.get(group.net, group.net),
                          group.strip, group.join) for group in right.groups]
    rails = [(min(left.left, *risers["SB"]), left.right, "SB"), (right.left, max(right.right, *risers["SA"]), "SA")]
    row = Row("sense", "p", [left, right], rails, over=over_tracks(size.width, 2))
    row.wells = [(left.left, left.right, "SB"), (right.left, right.right, "SA")]
    everything = terminals(left) + terminals(right)
    for track, net in ((0, "CMX"), (1, "CMC")):
        xs = [terminal.x for terminal in everything if terminal.net == net] + risers[net]
        row.segments.append(Segment("over", track, net, min(xs), max(xs)))
    row.segments += [
        side_piece(left, "upper", "M_N", "left", 0, [-BUS_INNER]),
        side_piece(right, "upper", "M_P", "right", 0, [BUS_INNER]),
    ]
    row.stacks += [("upper", 0, -BUS_INNER), ("upper", 0, BUS_INNER)]
    xs = [terminal.x for terminal in everything if terminal.net == "VCM"] + risers["VCM"]
    row.segments.append(Segment("upper", 1, "VCM", min(xs), max(xs)))
    return row


def bias_rows(sizes, risers):
    n = [
        device_island("n", sizes["diode_y"], "CMC", "CMC", "VSS", "VSS"),
        device_island("n", sizes["mirrored"], "CMC", "CMX", "VSS", "VSS"),
        device_island("n", sizes["diode_x"], "CMX", "CMX", "VSS", "VSS"),
        device_island("n", sizes["replica_n"], "VGN", "VGN", "VSS", "VSS"),
        device_island("n", sizes["sink"], "SNK", "SNK", "VSS", "VSS"),
        device_island("n", sizes["sink"], "VGP", "SNK", "VSS", "VSS"),
    ]
    p = [
        device_island("p", sizes["to_replica_n"], "VGN", "IBIAS", "VDD", "VDD"),
        device_island("p", sizes["reference"], "IBIAS", "IBIAS", "VDD", "VDD"),
        device_island("p", sizes["to_sink"], "SNK", "IBIAS", "VDD", "VDD"),
        device_island("p", sizes["replica_p"], "VGP", "VGP", "VDD", "VDD"),
    ]
    mirrors = Row("bias_n", "n", pack(n), [(-math.inf, math.inf, "VSS")])
    assign(mirrors, {net: risers[net] for net in ("CMC", "CMX", "VGN", "SNK", "VGP")})
    sources = Row("bias_p", "p", pack(p), [(-math.inf, math.inf, "VDD")])
    assign(sources, {net: risers[net] for net in ("VGN", "IBIAS", "SNK", "VGP")})
    sources.wells = [(sources.islands[0].left, sources.islands[-1].right, "VDD")]
    return mirrors, sources


def divider_row(sizes, straps, risers):
    """Four diode PMOS from VDD to VSS, each in a well of its own on its own source."""
    chain = [("T3", "VDD"), ("T2", "T3"), ("VCM", "T2"), ("VSS", "VCM")]
    islands = pack([device_island("p", sizes["divider"], drain, drain, source, source) for drain, source in chain],
                   WELL_GAP)
    between = [snap((first.right + second.left) / 2) for first, second in zip(islands, islands[1:])]
    local = {"T3": between[0], "T2": between[1]}
    rails = [(-straps["VDD"], islands[0].right, "VDD"),
             (local["T3"] - RAIL / 2, islands[1].right, "T3"),
             (local["T2"] - RAIL / 2, islands[2].right, "T2"),
             (min(islands[3].left, *risers["VCM"]), max(islands[3].right, *risers["VCM"]), "VCM")]
    row = Row("divider", "p", islands, rails)
    row.wells = [(island.left, island.right, island.rail) for island in islands]
    assign(row, {"T3": [local["T3"]], "T2": [local["T2"]], "VCM": risers["VCM"], "VSS": [straps["VSS"]]})
    return row, local


# ---------------------------------------------------------------- drawing rows

def draw_row(cell, row):
    y = row.y
    for island in row.islands:
        bottom = snap(y + ACTIV_LOW)
        finger_strips(cell, island.x, bottom, island.width, island.gates, island.length,
                      STRIP_LOW, island.width - STRIP_LOW, row.contact + POLY_ABOVE - ACTIV_LOW)
        strip_top = snap(bottom + island.width - STRIP_LOW)

        for group in island.groups:
            x = island.contact_x(group)
            low = min(island.gate_left(group.first), x - devices.CONT_IN_POLY - CONT_SIZE / 2)
            high = max(island.gate_left(group.first + group.count - 1) + island.length,
                       x + devices.CONT_IN_POLY + CONT_SIZE / 2)
            gate_bridge(cell, low, high, y + row.contact, x, PAD)
            if group.join:
                rect(cell, "Metal1", x - CONT_SIZE / 2, strip_top, x + CONT_SIZE / 2,
                     y + row.contact - devices.METAL1_END)

        for index, net in enumerate(island.strips):
            if net == island.rail:
                x = island.strip_x(index)
                rect(cell, "Metal1", x - CONT_SIZE / 2, y, x + CONT_SIZE / 2, bottom + STRIP_LOW)

        for terminal in terminals(island):
            level = row.at(terminal.zone, terminal.net, terminal.x)
            if terminal.zone == "upper":
                start = y + row.contact - devices.METAL1_END if terminal.pad else strip_top
                half = PAD / 2 if terminal.pad else CONT_SIZE / 2
                rect(cell, "Metal1", terminal.x - half, start, terminal.x + half, level + HALF)
            strip_via(cell, terminal.x, level)

    for segment in row.segments:
        level = row.track_y(segment.zone, segment.track)
        rect(cell, "Metal2", segment.low - HALF, level - HALF, segment.high + HALF, level + HALF)
    for zone, lower in row.twists:
        twist(cell, row.track_y(zone, lower), row.track_y(zone, lower + 1))
    for zone, track, x in row.stacks:
        stack_to_metal4(cell, x, row.track_y(zone, track))
    for zone, track, x in row.ties:
        strip_via(cell, x, row.track_y(zone, track))

    _rails_and_wells(cell, row)


def _rails_and_wells(cell, row):
    y = row.y
    left = min(island.left for island in row.islands)
    right = max(island.right for island in row.islands)
    for low, high, _ in row.rails:
        rect(cell, "Metal1", max(low, row.rail_left), y - RAIL / 2, min(high, row.rail_right), y + RAIL / 2)
    if row.kind == "n":
        devices.substrate_tie(cell, left, right, y)
        return
    for low, high, _ in row.wells:
        islands = [island for island in row.islands if island.left >= low - 1e-6 and island.right <= high + 1e-6]
        top = snap(y + ACTIV_LOW + max(island.width for island in islands))
        devices.well_tie(cell, low, high, y)
        rect(cell, "NWell", low - NWELL_OVER_PACTIV, y - devices.TIE_ACTIV / 2 - NWELL_OVER_NTIE,
             high + NWELL_OVER_PACTIV, top + NWELL_OVER_PACTIV)
        rect(cell, "pSD", low - PSD_OVER_PACTIV, y + devices.TIE_ACTIV / 2 + PSD_TO_NTIE,
             high + PSD_OVER_PACTIV, top + PSD_OVER_PGATE)


def twist(cell, lower, upper):
    """Two nets change tracks at the axis: one steps across on Metal2, the other bridges it on Metal3.

    This is the one place in a row where the two sides are not drawn alike;
    the crossing cannot be mirrored.
    """
    for x, y in ((-TWIST, lower), (TWIST, upper)):
        cut(cell, "Via2", x, y)
    rect(cell, "Metal3", -TWIST - HALF, lower - HALF, HALF, lower + HALF)
    rect(cell, "Metal3", -HALF, lower - HALF, HALF, upper + HALF)
    rect(cell, "Metal3", -HALF, upper - HALF, TWIST + HALF, upper + HALF)
    rect(cell, "Metal2", -HALF, lower - HALF, HALF, upper + HALF)


def via2_on_track(cell, x, y):
    cut(cell, "Via2", x, y)
    size = VIAS["Via2"]["size"]
    landing(cell, "Metal3", x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack_to_metal4(cell, x, y):
    via2_on_track(cell, x, y)
    cut(cell, "Via3", x, y)
    size = VIAS["Via3"]["size"]
    landing(cell, "Metal4", x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def rail_stack(cell, x, y):
    """Via1 and Via2 from a rail up to a riser, with a Metal2 landing."""
    tech.via(cell, "Via1", x, y)
    cut(cell, "Via2", x, y)
    size = VIAS["Via2"]["size"]
    landing(cell, "Metal3", x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ---------------------------------------------------------------- capacitors

@dataclass
class Unit:
    x: float
    y: float
    side: float

    @property
    def box(self):
        return (self.x, self.y, snap(self.x + self.side), snap(self.y + self.side))

    @property
    def centre(self):
        return snap(self.x + self.side / 2), snap(self.y + self.side / 2)


def draw_unit(cell, unit):
    """MIM, its top plate on TopMetal1 inset from the MIM edge, and an array of TopVia1 in the middle."""
    x1, y1, x2, y2 = unit.box
    rect(cell, "MIM", x1, y1, x2, y2)
    rect(cell, "TopMetal1", x1 + TM1_INSET, y1 + TM1_INSET, x2 - TM1_INSET, y2 - TM1_INSET)
    pitch = TV1 + TV1_SPACE
    span = PLATE_VIAS * TV1 + (PLATE_VIAS - 1) * TV1_SPACE
    cx, cy = unit.centre
    for i in range(PLATE_VIAS):
        for j in range(PLATE_VIAS):
            x, y = snap(cx - span / 2 + i * pitch), snap(cy - span / 2 + j * pitch)
            rect(cell, "TopVia1", x, y, x + TV1, y + TV1)


def plate_strap(cell, first, second):
    """TopMetal1 across the gap between two neighbouring units of one capacitor."""
    (ax, ay), (bx, by) = first.centre, second.centre
    half = TM1_STRAP / 2
    if abs(ay - by) < 1e-6:
        low, high = sorted((ax, bx))
        rect(cell, "TopMetal1", low + first.side / 2 - TM1_INSET, ay - half, high - first.side / 2 + TM1_INSET, ay + half)
    else:
        low, high = sorted((ay, by))
        rect(cell, "TopMetal1", ax - half, low + first.side / 2 - TM1_INSET, ax + half, high - first.side / 2 + TM1_INSET)


def top_via_down(cell, x, y):
    """TopVia1 from a TopMetal1 strap to a Metal5 pad, and Via4 on to Metal4."""
    rect(cell, "TopVia1", x - TV1 / 2, y - TV1 / 2, x + TV1 / 2, y + TV1 / 2)
    pad = snap(TV1 / 2 + TV1_IN_METAL5)
    rect(cell, "Metal5", x - pad, y - pad, x + pad, y + pad)
    cut(cell, "Via4", x, y)
    size = VIAS["Via4"]["size"]
    landing(cell, "Metal4", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return pad


def slots(groups, rows, columns):
    """Place of every unit, (row, column) with column 0 nearest the axis.

    The first group fills from the top row down, the second from the bottom
    row up, each row from the axis outward; both then touch column 0, where
    they leave the array.
    """
    (first_net, first_count), (second_net, second_count) = groups
    order = [(row, column) for row in range(rows - 1, -1, -1) for column in range(columns)]
    places = {first_net: order[:first_count]}
    taken = set(places[first_net])
    rising = [(row, column) for row in range(rows) for column in range(columns)]
    places[second_net] = [place for place in rising if place not in taken][:second_count]
    if len(places[second_net]) < second_count:
        raise LayoutError(f"{rows} x {columns} MIM units cannot hold {first_count + second_count}")
    for net, members in places.items():
        if not any(column == 0 for _, column in members):
            raise LayoutError(f"the {net} units of a {rows} x {columns} array do not reach its inner column")
    return places


def coupling_array(cell, sign, inner, groups, side, rows):
    """One side's coupling caps on one Metal5 plate; returns each top net's exit height."""
    pitch = snap(side + MIM_SPACE)
    total = sum(count for _, count in groups)
    columns = math.ceil(total / rows)
    width = snap(2 * MIM_IN_METAL5 + columns * side + (columns - 1) * MIM_SPACE)
    height = snap(2 * MIM_IN_METAL5 + rows * side + (rows - 1) * MIM_SPACE)

    def unit(row, column):
        left = snap(inner + MIM_IN_METAL5 + column * pitch)
        x = left if sign > 0 else snap(-left - side)
        return Unit(x, snap(MIM_IN_METAL5 + row * pitch), side)

    plate = rect(cell, "Metal5", sign * inner, 0.0, sign * (inner + width), height)
    exits = {}
    for net, members in slots(groups, rows, columns).items():
        placed = {place: unit(*place) for place in members}
        for found in placed.values():
            draw_unit(cell, found)
        for (row, column), found in placed.items():
            for neighbour in ((row, column + 1), (row + 1, column)):
                if neighbour in placed:
                    plate_strap(cell, found, placed[neighbour])
        exit_row = max(row for row, column in members if column == 0)
        exits[net] = placed[exit_row, 0]
    return plate, exits


def exit_strap(cell, unit, x):
    """TopMetal1 from a unit's plate over the plate edge to a TopVia1 at x."""
    cx, cy = unit.centre
    half = TM1_STRAP / 2
    edge = unit.x + TM1_INSET if x < cx else unit.x + unit.side - TM1_INSET
    reach = TV1 / 2 + TV1_IN_TM1
    rect(cell, "TopMetal1", edge, cy - half, x - reach if x < cx else x + reach, cy + half)
    top_via_down(cell, x, cy)
    return cy


# ---------------------------------------------------------------- whole cell

def riser_x(side, column):
    return snap(side * (RISER_FIRST + column * RISER_PITCH))


def build(record, layout=None):
    sizes, coupling, filter_units, side = sizes_of(record)
    layout = layout or tech.new_layout()
    cell = layout.create_cell(NAME)

    risers = {}
    for net, side_of_axis, column in RISERS:
        risers.setdefault(net, []).append(riser_x(side_of_axis, column))
    for net in risers:
        risers[net].sort()

    # widths first: the straps and the cap arrays sit outside the widest row
    probe = {"VSS": 0.0, "VDD": 0.0}
    probe_rows = [*inverter_rows("n", "n", sizes["nmos"], "VSS", (("GN_N", "M_N"), ("GN_P", "M_P")), 0.0, 2),
                  *inverter_rows("p", "p", sizes["pmos"], "VDD", (("GP_N", "M_N"), ("GP_P", "M_P")), 0.0, 2),
                  cm_row(sizes, 0.0, probe, {**risers, "IBIAS": [0.0]}),
                  tail_row(sizes, 0.0, probe, {**risers, "IBIAS": [0.0]}),
                  *bias_rows(sizes, {**risers, "IBIAS": [0.0]})]
    widest = max(max(abs(island.left), abs(island.right)) for row in probe_rows for island in row.islands)
    xcv_half = snap((filter_units * side + (filter_units - 1) * MIM_SPACE) / 2 + MIM_IN_METAL5)
    risers["IBIAS"] = [-snap(xcv_half + IBIAS_CLEAR)]
    vss = snap(max(widest + NWELL_OVER_PACTIV, xcv_half + IBIAS_CLEAR) + BLOCK_MARGIN + STRAP / 2)
    straps = {"VSS": vss, "VDD": snap(vss + STRAP + STRAP_GAP)}
    columns = {"GN": snap(straps["VDD"] + STRAP / 2 + COLUMN_GAP), "GP": snap(straps["VDD"] + STRAP / 2 + 2 * COLUMN_GAP)}
    cap_inner = snap(columns["GP"] + COLUMN / 2 + CAP_GAP)

    # rows, bottom to top
    divider, local = divider_row(sizes, straps, risers)
    mirrors, sources = bias_rows(sizes, risers)
    rows = [divider, mirrors, sources, tail_row(sizes, columns["GP"], straps, risers), sense_row(sizes, risers),
            cm_row(sizes, columns["GN"], straps, risers),
            *inverter_rows("inverter_n", "n", sizes["nmos"], "VSS", (("GN_N", "M_N"), ("GN_P", "M_P")),
                           columns["GN"], 2),
            *inverter_rows("inverter_p", "p", sizes["pmos"], "VDD", (("GP_N", "M_N"), ("GP_P", "M_P")),
                           columns["GP"], 2)]
    y = snap(side + 2 * MIM_IN_METAL5 + XCV_CLEAR)
    for row in rows:
        row.y = y
        y = snap(y + row.height)
        reach = straps.get(row.rails[0][2]) if row.name != "divider" else None
        row.rail_left, row.rail_right = (-reach - STRAP / 2, reach + STRAP / 2) if reach else (-math.inf, math.inf)
        draw_row(cell, row)
    by_name = {row.name: row for row in rows}

    _power(cell, rows, straps)
    top = _outputs(cell, by_name, y)
    top = max(top, _caps(cell, by_name, coupling, side, cap_inner, columns, risers, straps, filter_units, top))
    _risers(cell, by_name, risers, local)
    _pins(cell, by_name, straps, risers, top)
    _labels(cell, by_name)
    matched = {row.name: (snap(row.y - devices.TIE_ACTIV), snap(row.y + row.contact + PAD_ABOVE + devices.METAL1_END))
               for row in rows if row.name not in ("divider", "bias_n", "bias_p")}
    return layout, cell, {"matched": matched, "cap_rows": by_name["cap_rows"], "straps": straps}


def _power(cell, rows, straps):
    """Straps on Metal3 at both ends of every row, from the cell's bottom edge to the top rail."""
    for net, x in straps.items():
        levels = [row.y for row in rows if row.rails[0][2] == net and row.name != "divider"]
        if net == "VDD":
            levels.append(rows[0].y)
        for sign in (-1, 1):
            rect(cell, "Metal3", sign * x - STRAP / 2, 0.0, sign * x + STRAP / 2, max(levels) + RAIL / 2)
            for level in levels:
                if net == "VDD" and level == rows[0].y and sign > 0:
                    continue
                tech.via(cell, "Via1", sign * x, level, columns=2)
                for offset in (-0.205, 0.205):
                    cut(cell, "Via2", sign * x + offset, level)

    # ties of the resistors' gates and of the divider's foot
    for row in rows:
        for segment in row.segments:
            if segment.net in straps:
                level = row.track_y(segment.zone, segment.track)
                for sign in (-1, 1):
                    x = sign * straps[segment.net]
                    if segment.low - 1e-6 <= x <= segment.high + 1e-6:
                        cut(cell, "Via2", x, level)


def _risers(cell, rows, risers, local):
    """Metal3 risers between the rows, with a via wherever a riser meets a track or rail of its net."""
    def points(net, x):
        found = []
        for row in rows.values():
            if not isinstance(row, Row):
                continue
            for segment in row.segments:
                if segment.net == net and segment.low - 1e-6 <= x <= segment.high + 1e-6:
                    found.append((row.track_y(segment.zone, segment.track), "track"))
            for low, high, name in row.rails:
                if name == net and low - 1e-6 <= x <= high + 1e-6:
                    found.append((row.y, "rail"))
        return found

    ends = {"IBIAS": 0.0, "VCM": rows["vcm_foot"]}
    wanted = {net: list(xs) for net, xs in risers.items()}
    for net, x in local.items():
        wanted.setdefault(net, []).append(x)
    for net, xs in wanted.items():
        for x in xs:
            found = points(net, x)
            if net in ends:
                found.append((ends[net], "end"))
            if len(found) < 2:
                raise LayoutError(f"riser {net} at x {x:.2f} meets {len(found)} tracks")
            for level, kind in found:
                if kind == "track":
                    via2_on_track(cell, x, level)
                elif kind == "rail":
                    rail_stack(cell, x, level)
            levels = [level for level, _ in found]
            low = min(levels) - (0.0 if net == "IBIAS" else 0.19)
            rect(cell, "Metal3", x - RISER / 2, low, x + RISER / 2, max(levels) + 0.19)


def _outputs(cell, rows, y):
    """Metal4 buses of each side's half of M_P and M_N, joined below the top edge."""
    sense, lowest = rows["sense"], rows["inverter_n0"]
    start = {-BUS_INNER: sense.track_y("upper", 0), BUS_INNER: sense.track_y("upper", 0),
             -BUS_OUTER: lowest.track_y("over", 1), BUS_OUTER: lowest.track_y("over", 1)}
    m_n = y
    m_p = snap(m_n + BUS + JOIN_GAP)
    ends = {-BUS_INNER: m_n, BUS_OUTER: m_n, BUS_INNER: m_p, -BUS_OUTER: m_p}
    for x, low in start.items():
        rect(cell, "Metal4", x - BUS / 2, low - 0.19, x + BUS / 2, ends[x] + BUS / 2)
        cut(cell, "Via3", x, ends[x])

    # The sides' halves cross here, M_N on Metal3 below M_P, so the pins can
    # leave as the core takes them: M_N on Metal2 left, M_P on Metal3 right.
    rect(cell, "Metal3", -BUS_INNER - BUS / 2, m_n - BUS / 2, BUS_OUTER + BUS / 2, m_n + BUS / 2)
    rect(cell, "Metal3", -BUS_OUTER - BUS / 2, m_p - BUS / 2, BUS_INNER + BUS / 2, m_p + BUS / 2)
    cut(cell, "Via2", -PIN_X, m_n)
    rows["join"] = (m_n, m_p)
    return snap(m_p + BUS / 2 + PIN_LENGTH)


def _caps(cell, rows, coupling, side, inner, columns, risers, straps, filter_units, block_top):
    """Coupling caps beside the rows, each side on its input's plate; V_CM's filter cap under the rows."""
    total = coupling["nmos"] + coupling["pmos"]
    best = None
    for count in CAP_ROWS:
        height = 2 * MIM_IN_METAL5 + count * side + (count - 1) * MIM_SPACE
        across = math.ceil(total / count)
        width = 2 * (inner + 2 * MIM_IN_METAL5 + across * side + (across - 1) * MIM_SPACE)
        tall = max(height, block_top)
        if width / tall > ASPECT_LIMIT:
            continue
        try:
            slots([("a", coupling["pmos"]), ("b", coupling["nmos"])], count, across)
        except LayoutError:
            continue
        if best is None or width * tall < best[0]:
            best = (width * tall, count, height)
    if best is None:
        raise LayoutError("no arrangement of the coupling caps fits")
    _, count, height = best
    rows["cap_rows"] = count

    for sign, suffix in ((-1, "N"), (1, "P")):
        plate, exits = coupling_array(cell, sign, inner, [(f"GP_{suffix}", coupling["pmos"]),
                                                           (f"GN_{suffix}", coupling["nmos"])], side, count)
        rows[f"plate_{suffix}"] = plate
        for net, column in ((f"GP_{suffix}", "GP"), (f"GN_{suffix}", "GN")):
            x = sign * columns[column]
            level = exit_strap(cell, exits[net], x)
            levels = [level]
            for row in rows.values():
                if not isinstance(row, Row):
                    continue
                for segment in row.segments:
                    if segment.net == net and segment.low - 1e-6 <= x <= segment.high + 1e-6:
                        track = row.track_y(segment.zone, segment.track)
                        stack_to_metal4(cell, x, track)
                        levels.append(track)
            rect(cell, "Metal4", x - COLUMN / 2, min(levels) - 0.31, x + COLUMN / 2, max(levels) + 0.31)

    # filter cap, its top plate rising to the V_CM riser
    pitch = snap(side + MIM_SPACE)
    first = snap(-(filter_units * side + (filter_units - 1) * MIM_SPACE) / 2)
    units = [Unit(snap(first + index * pitch), MIM_IN_METAL5, side) for index in range(filter_units)]
    plate = rect(cell, "Metal5", first - MIM_IN_METAL5, 0.0, -first + MIM_IN_METAL5, side + 2 * MIM_IN_METAL5)
    for unit in units:
        draw_unit(cell, unit)
    for first_unit, second_unit in zip(units, units[1:]):
        plate_strap(cell, first_unit, second_unit)
    x = risers["VCM"][0]
    holder = [unit for unit in units if unit.x + TM1_INSET + TM1_STRAP / 2 <= x <= unit.x + side - TM1_INSET - TM1_STRAP / 2]
    if not holder:
        raise LayoutError("the V_CM riser misses every filter cap unit")
    pad_y = snap(plate.top + METAL_SPACE + TV1 / 2 + TV1_IN_METAL5)
    rect(cell, "TopMetal1", x - TM1_STRAP / 2, holder[0].y + side - TM1_INSET, x + TM1_STRAP / 2,
         pad_y + TV1 / 2 + TV1_IN_TM1)
    top_via_down(cell, x, pad_y)
    cut(cell, "Via3", x, pad_y)
    size = VIAS["Via3"]["size"]
    landing(cell, "Metal3", x - size / 2, pad_y - size / 2, x + size / 2, pad_y + size / 2)
    rows["vcm_foot"] = pad_y

    # its bottom plate to the right VSS strap
    level = snap(plate.center().y)
    rect(cell, "Metal5", plate.right - 0.01, level - TM1_STRAP / 2, straps["VSS"] + STRAP / 2, level + TM1_STRAP / 2)
    for offset in (-0.205, 0.205):
        for name in ("Via3", "Via4"):
            cut(cell, name, straps["VSS"], level + offset)
    rect(cell, "Metal4", straps["VSS"] - STRAP / 2, level - 0.5, straps["VSS"] + STRAP / 2, level + 0.5)
    return height


def _pins(cell, rows, straps, risers, top):
    m_n, m_p = rows["join"]
    tech.pin(cell, "Metal2", "M_N", -PIN_X - BUS / 2, m_n - BUS / 2, -PIN_X + BUS / 2, top)
    tech.pin(cell, "Metal3", "M_P", PIN_X - BUS / 2, m_p - BUS / 2, PIN_X + BUS / 2, top)
    for sign, suffix in ((-1, "N"), (1, "P")):
        plate = rows[f"plate_{suffix}"]
        x = plate.left if sign > 0 else plate.right - 2.0
        tech.pin(cell, "Metal5", f"IN_{suffix}", x, 0.0, x + 2.0, PIN_LENGTH)
    x = risers["IBIAS"][0]
    tech.pin(cell, "Metal3", "IBIAS", x - BUS / 2, 0.0, x + BUS / 2, PIN_LENGTH)
    for net in ("VSS", "VDD"):
        x = -straps[net]
        tech.pin(cell, "Metal3", net, x - STRAP / 2, 0.0, x + STRAP / 2, PIN_LENGTH)


def _labels(cell, rows):
    """Names of the inner nets on a Metal2 track of each, for checks that name fingers by net."""
    where = {"GN_N": "inverter_n0", "GN_P": "inverter_n0", "GP_N": "inverter_p0", "GP_P": "inverter_p0",
             "SA": "tail", "SB": "tail", "CMX": "sense", "CMC": "sense", "VCM": "sense", "VGN": "cm",
             "VGP": "tail", "SNK": "bias_n", "T2": "divider", "T3": "divider"}
    text = tech.layer(cell.layout(), "Metal2", "text")
    for net, name in where.items():
        row = rows[name]
        found = [segment for segment in row.segments if segment.net == net]
        segment = max(found, key=lambda segment: segment.high - segment.low)
        x = snap((segment.low + segment.high) / 2)
        cell.shapes(text).insert(db.DText(net, x, row.track_y(segment.zone, segment.track)))


# ---------------------------------------------------------------- files

def drawn_box(path, name=NAME):
    return tech.drawn_box(path, name)


def write_gm(record, path):
    try:
        layout, _, _ = build(record)
    except ValueError as error:
        raise LayoutError(str(error)) from None
    return tech.write(layout, path)
