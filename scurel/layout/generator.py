# ----------------------------------------------------------------------
# generator.py   Floorplan and wiring of the phase generator
# ----------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import logic, mos, rows, switches, tech
from .tech import RULES, VIAS, landing, rect, snap

PHASES = 8
INPUTS = ("CK", "CKB", "RSTB")

# ---------------------------------------------------------------- floorplan (um)

WIRE          = RULES["Metal4"]["width"]
VIA           = VIAS["Via3"]["size"]
LANDING       = snap(math.ceil(RULES["Metal4"]["area"] ** 0.5 / tech.GRID) * tech.GRID)
PITCH         = snap(LANDING + RULES["Metal4"]["space"] + 0.01)
ZONE_MARGIN   = 0.40
ZONE_GAP      = 0.60
STRAP         = 0.50
STRAP_GAP     = 0.40
BUS           = 1.00
BUS_GAP       = 0.60
SPINE         = 1.00
SPINE_GAP     = 0.80
ARRAY_GAP     = 1.00
FAN_MARGIN    = 0.60
FAN_LEVEL     = 2.00
DIP_SPACE     = 0.50
TRUNK         = switches.TRUNK
TRUNK_PITCH   = snap(switches.TRUNK + switches.TRUNK_SPACE)
TRUNK_LENGTH  = 1.50
PIN           = switches.PORT

# array lines, bottom to top of the band, and the risers that take each
LEVELS = ["LRET", None, None, "CKI", "CKBI", "RING", "RINGN", "L", "X", "EN", None, None, "XRET"]
REACH = {"CK": ("CKI", "CKBI"), "CKB": ("CKI", "CKBI"), "RST": ("RING", "RINGN"),
         "D": ("L", "LRET"), "L": ("L", "LRET"), "X": ("X", "XRET"), "B": ("X", "XRET"), "EN": ("EN",)}
CONTROL_REACH = {"CKI": ("CKI",), "CKBI": ("CKBI",), "RING": ("RING",), "RINGN": ("RINGN",), "EN": ("EN",)}
ORDER = [("D", "L"), ("X", "B")]


class LayoutError(ValueError):
    """The phase sizes cannot be drawn."""


# ---------------------------------------------------------------- leaves

def leaves(sizes):
    cells = logic.cells_of(sizes)
    found = {
        "latch_r": logic.latch_r(sizes),
        "latch_s": logic.latch_s(sizes),
        "nand3": logic.nand3(sizes),
        "nand2": logic.nand2(sizes),
        "stages": logic.driver_stages(sizes),
    }
    for name in ("clock_in", "clock_out", "reset", "ring"):
        found[name] = logic.inverter(f"csbpf_{name}", dict(zip(("n", "p"), logic.pair(cells, name))))
    return found


def slice_members(cells, set_stage):
    """Rows of one slice: its latch, then the phase gate and the driver packed to the widest leaf."""
    latch = cells["latch_s"] if set_stage else cells["latch_r"]
    reset = "RSTN" if set_stage else "RST"
    latch_row = [(latch, "XL", {"D": "D", "CK": "CK", "CKB": "CKB", reset: "RST", "Q": "L", "X": "X"})]
    limit = max(cells["latch_r"].width, cells["latch_s"].width, cells["nand3"].width)
    stages = [logic.split(stage, limit) for stage in cells["stages"]]
    limit = max([limit] + [part.width for parts in stages for part in parts])
    path = [(cells["nand3"], "XG", {"A": "L", "B": "B", "C": "EN", "Y": "PB"})]
    path += logic.driver(stages, "XD", {"A": "PB", "Y": "P"})

    packed, width = [[]], 0.0
    for member in path:
        need = member[0].width + (rows.LEAF_GAP if packed[-1] else 0.0)
        if packed[-1] and width + need > limit + 1e-6:
            packed.append([])
            width, need = 0.0, member[0].width
        packed[-1].append(member)
        width += need
    return [latch_row] + packed


def control_members(cells):
    reset, flop = cells["reset"], cells["latch_r"]
    members = [
        (cells["clock_in"], "XBC1", {"A": "CK", "Y": "CKX"}),
        (cells["clock_out"], "XBC2", {"A": "CKX", "Y": "CKI"}),
        (cells["clock_in"], "XBB1", {"A": "CKB", "Y": "CKBX"}),
        (cells["clock_out"], "XBB2", {"A": "CKBX", "Y": "CKBI"}),
        (reset, "XRI", {"A": "RSTB", "Y": "RST"}),
    ]
    members += logic.flop(flop, "XF1", {"D": "VDD", "CK": "CKI", "CKB": "CKBI", "RST": "RST", "Q": "S1"})
    members += logic.flop(flop, "XF2", {"D": "S1", "CK": "CKI", "CKB": "CKBI", "RST": "RST", "Q": "RINGN",
                                        "M": "M2"})
    members += logic.flop(flop, "XF3", {"D": "RINGN", "CK": "CKI", "CKB": "CKBI", "RST": "RST", "Q": "ENX"})
    members += [
        (cells["ring"], "XRR", {"A": "M2", "Y": "RING"}),
        (cells["nand2"], "XE1", {"A": "ENX", "B": "RSTB", "Y": "ENB"}),
        (cells["ring"], "XE2", {"A": "ENB", "Y": "EN"}),
    ]
    return members


# ---------------------------------------------------------------- risers

@dataclass
class Riser:
    net: str
    low: float
    high: float
    column: int = None


def allocate(risers, order=()):
    """Columns for vertical Metal4 risers; two in one column keep a landing and a space apart.

    `order` holds pairs (a, b) whose columns must be a < b, so that the
    array lines of neighbouring slices on one level do not meet.
    """
    clear = LANDING / 2 + RULES["Metal4"]["space"] / 2 + 0.01
    taken = {}
    least = {}
    for riser in risers:
        start = least.get(riser.net, 0)
        column = start
        while any(riser.low - clear < other.high + clear and other.low - clear < riser.high + clear
                  for other in taken.get(column, [])):
            column += 1
        riser.column = column
        taken.setdefault(column, []).append(riser)
        for first, second in order:
            if riser.net == first:
                least[second] = max(least.get(second, 0), column + 1)
    return risers


def even(value):
    """Round up to twice the grid, so that half of a difference is still on the grid."""
    return snap(math.ceil(value / (2 * tech.GRID) - 1e-6) * 2 * tech.GRID)


def column_x(column):
    return even(ZONE_MARGIN + LANDING / 2 + column * PITCH)


def zone_width(risers):
    count = 1 + max((riser.column for riser in risers), default=-1)
    return even(column_x(count - 1) + LANDING / 2 + ZONE_GAP) if count else ZONE_GAP


def via_stack_4(cell, x, y, lower, upper):
    """Cuts between two of Metal3 to Metal5 at (x, y), with landings of the least area."""
    for index in range(tech.metal_index(lower), tech.metal_index(upper)):
        name = tech.CUTS[index]
        half = VIAS[name]["size"] / 2
        rect(cell, name, x - half, y - half, x + half, y + half)
        for metal in (tech.METALS[index], tech.METALS[index + 1]):
            landing(cell, metal, x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------- slices

def _route(member_rows, exits_of, x0, right, name, pins=(), like=None):
    """Rows of leaves from x0; `like` gives rows whose exit tracks these rows keep."""
    built = []
    for index, members in enumerate(member_rows):
        placed = logic.place_leaves(members, x0)
        nets = {placed_item.net(net) for placed_item in placed for net in placed_item.leaf.nets()}
        exits = sorted(net for net in nets if net in exits_of(index))
        pinned = {}
        if like:
            same = [(leaf.name, name) for leaf, name, _ in members] == [
                (item.leaf.name, item.name) for item in like[index].placed]
            pinned = dict(like[index].tracks) if same else {net: like[index].tracks[net] for net in exits}
        built.append(rows.Row(f"{name}_row{index}", placed, exits=exits,
                              pins=[net for net in pins if net in nets], left=0.0, right=right, pinned=pinned))
    return built


def _slice_exits(member_rows):
    """Nets that leave a row of the slice: array nets, the output and nets of several rows."""
    seen = {}
    for index, members in enumerate(member_rows):
        for item in logic.place_leaves(members):
            for net in item.leaf.nets():
                seen.setdefault(item.net(net), set()).add(index)
    leaving = set(REACH) | {"P"}
    return lambda index: {net for net, where in seen.items()
                          if index in where and net not in mos.SUPPLY.values() and (net in leaving or len(where) > 1)}


def _control_exits(index):
    return set(CONTROL_REACH)


@dataclass
class Stack:
    """Rows one above the other, each with its own frame; row 0 is mirrored (VDD at its bottom)."""

    frames: list
    first_mirrored: bool = True

    def __post_init__(self):
        self.bottoms = [0.0]
        for frame in self.frames:
            self.bottoms.append(snap(self.bottoms[-1] + frame.height))

    @property
    def height(self):
        return self.bottoms[-1]

    def mirrored(self, index):
        return (index % 2 == 0) == self.first_mirrored

    def y(self, index, local):
        if self.mirrored(index):
            return snap(self.bottoms[index + 1] - local)
        return snap(self.bottoms[index] + local)

    def trans(self, index):
        if self.mirrored(index):
            return db.DTrans(db.DTrans.M0, db.DVector(0.0, self.bottoms[index + 1]))
        return db.DTrans(db.DVector(0.0, self.bottoms[index]))

    def rail_nets(self):
        """Net of every rail, bottom to top."""
        low = "VDD" if self.first_mirrored else "VSS"
        other = {"VDD": "VSS", "VSS": "VDD"}
        return [low if index % 2 == 0 else other[low] for index in range(len(self.bottoms))]


class Slices:
    """The two slice cells (reset latch and set latch), sharing one zone of risers."""

    def __init__(self, cells, n_width, p_width):
        self.members = {kind: slice_members(cells, kind == "s") for kind in ("r", "s")}
        self.exits = {kind: _slice_exits(members) for kind, members in self.members.items()}
        reset = _route(self.members["r"], self.exits["r"], 0.0, None, "probe_r")
        self.plans = {"r": reset,
                      "s": _route(self.members["s"], self.exits["s"], 0.0, None, "probe_s", like=reset)}
        count = len(self.members["r"])
        tracks = [max(self.plans[kind][index].track_count for kind in self.plans) for index in range(count)]
        self.stack = Stack([mos.Frame(n_width, p_width, track) for track in tracks])
        self.frames = self.stack.frames

    def level_y(self):
        """Array levels in slice coordinates, centred on the boundary of rows 0 and 1."""
        centre = self.stack.bottoms[1]
        first = snap(centre - (len(LEVELS) - 1) / 2 * PITCH)
        return {name: snap(first + index * PITCH) for index, name in enumerate(LEVELS) if name}

    def bus_y(self):
        low = snap(self.stack.height + BUS_GAP + BUS / 2)
        return {"VSS": low, "VDD": snap(low + BUS + BUS_GAP)}

    def fan_start(self):
        return snap(max(self.bus_y().values()) + BUS / 2 + FAN_MARGIN)

    def exit_ys(self, kind, plan=None):
        plan = plan or self.plans[kind]
        ends = {}
        for index, row in enumerate(plan):
            for net in row.exits:
                ends.setdefault(net, []).append(self.stack.y(index, row.exit_y(self.frames[index], net)))
        levels = self.level_y()
        for net, ys in ends.items():
            ys += [levels[level] for level in REACH.get(net, ())]
            if net == "P":
                ys.append(self.fan_start())
        return ends

    def risers(self):
        spans = {}
        for kind in self.plans:
            for net, ys in self.exit_ys(kind).items():
                low, high = spans.get(net, (min(ys), max(ys)))
                spans[net] = (min(low, min(ys)), max(high, max(ys)))
        order = ["D", "X"] + sorted(net for net in spans if net not in ("D", "X"))
        return allocate([Riser(net, *spans[net]) for net in order], ORDER)

    def width(self, zone):
        content = max(row.right for plan in self.plans.values() for row in plan)
        return even(zone + content + STRAP_GAP + 2 * STRAP + 2 * STRAP_GAP)

    def strap_x(self, width):
        right = snap(width - STRAP_GAP - STRAP / 2)
        return {"VDD": right, "VSS": snap(right - STRAP - STRAP_GAP)}


def draw_slice(layout, slices, kind, risers, zone, width):
    name = "csbpf_phases_slice" + ("_set" if kind == "s" else "")
    cell = layout.create_cell(name)
    like = None if kind == "r" else slices.plans["r"]
    plan = _route(slices.members[kind], slices.exits[kind], zone, width, name, like=like)
    if [row.tracks for row in plan] != [row.tracks for row in slices.plans[kind]]:
        raise LayoutError(f"{name}: the rows took other tracks once moved past the zone")
    columns = {riser.net: column_x(riser.column) for riser in risers}
    for index, row in enumerate(plan):
        row_cell = row.draw(layout, slices.frames[index], {net: columns[net] for net in row.exits}, ties=False)
        cell.insert(db.DCellInstArray(row_cell.cell_index(), slices.stack.trans(index)))

    # risers, to every level the net may take in any slice, full width between close cuts
    for net, ys in slices.exit_ys(kind, plan).items():
        x = columns[net]
        points = sorted(set(ys))
        for y in points:
            landing(cell, "Metal4", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        for low, high in zip(points, points[1:]):
            half = LANDING / 2 if high - low < LANDING + RULES["Metal4"]["space"] else WIRE / 2
            rect(cell, "Metal4", x - half, low, x + half, high)

    # supply straps over every row, up to the buses
    buses = slices.bus_y()
    for net, x in slices.strap_x(width).items():
        rect(cell, "Metal3", x - STRAP / 2, -mos.PATCH / 2, x + STRAP / 2, buses[net] + BUS / 2)
        for y, rail in zip(slices.stack.bottoms, slices.stack.rail_nets()):
            if rail == net:
                strap_stack(cell, x, y)
    return cell


def strap_stack(cell, x, y):
    """Via1 and Via2 from a rail to a strap, their Metal2 no taller than a via patch.

    A square landing would reach past the rail into the row below, whose
    PMOS stacks may sit under the strap.
    """
    for name in ("Via1", "Via2"):
        half = VIAS[name]["size"] / 2
        rect(cell, name, x - half, y - half, x + half, y + half)
    rect(cell, "Metal2", x - STRAP / 2, y - mos.PATCH / 2, x + STRAP / 2, y + mos.PATCH / 2)


# ---------------------------------------------------------------- whole cell

def build(sizes, layout=None):
    layout = layout or tech.new_layout()
    cells = leaves(sizes)
    every = [leaf for name, leaf in cells.items() if name != "stages"] + list(cells["stages"])
    n_width = max(device.width for leaf in every for device in leaf.mosfets if device.kind == "n")
    p_width = max(device.width for leaf in every for device in leaf.mosfets if device.kind == "p")

    slices = Slices(cells, n_width, p_width)
    risers = slices.risers()
    zone = zone_width(risers)
    width = slices.width(zone)

    # control row below the slices, its risers reaching the array levels
    control_rows = [control_members(cells)]
    probe = _route(control_rows, _control_exits, 0.0, None, "probe_control", pins=INPUTS)
    control_frame = mos.Frame(n_width, p_width, probe[0].track_count)
    base = control_frame.height
    levels = {name: snap(base + y) for name, y in slices.level_y().items()}
    control_risers = []
    for net in CONTROL_REACH:
        y = probe[0].exit_y(control_frame, net)
        control_risers.append(Riser(net, min(y, levels[net]), max(y, levels[net])))
    allocate(control_risers)
    control_zone = zone_width(control_risers)
    x_array = even(control_zone + ARRAY_GAP)

    top = layout.create_cell("csbpf_phases")
    slice_cells = {kind: draw_slice(layout, slices, kind, risers, zone, width) for kind in ("r", "s")}
    origins = [snap(x_array + k * width) for k in range(PHASES)]
    for k, x in enumerate(origins):
        kind = "s" if k == PHASES - 1 else "r"
        top.insert(db.DCellInstArray(slice_cells[kind].cell_index(), db.DTrans(db.DVector(x, base))))

    control = _route(control_rows, _control_exits, control_zone, None, "csbpf_phases_control", pins=INPUTS)[0]
    if control.tracks != probe[0].tracks:
        raise LayoutError("the control row took other tracks once moved past its zone")
    control_x = {riser.net: column_x(riser.column) for riser in control_risers}
    control_cell = control.draw(layout, control_frame, control_x, ties=False)
    top.insert(db.DCellInstArray(control_cell.cell_index(), db.DTrans()))
    for riser in control_risers:
        x = control_x[riser.net]
        rect(top, "Metal4", x - WIRE / 2, riser.low - VIA / 2, x + WIRE / 2, riser.high + VIA / 2)

    columns = {riser.net: column_x(riser.column) for riser in risers}
    _array_lines(top, origins, columns, control_x, levels)
    spine = _power(top, slices, base, origins, width, control)
    fan = _fan_in(top, slices, base, origins, columns)
    _pins(top, control, control_frame, fan, spine)
    return layout, top, {"width": width, "origins": origins, "fan": fan, "zone": zone,
                         "heights": [frame.height for frame in slices.frames], "control_height": base}


def _array_lines(cell, origins, columns, control_x, levels):
    """Metal5 lines between slices and from the control row, with their Via4 cuts."""
    def at(k, net):
        return snap(origins[k] + columns[net])

    lines = []
    for k in range(PHASES - 1):
        lines.append(("L", [at(k, "L"), at(k + 1, "D")]))
        lines.append(("X", [at(k, "B"), at(k + 1, "X")]))
    lines.append(("LRET", [at(0, "D"), at(PHASES - 1, "L")]))
    lines.append(("XRET", [at(0, "X"), at(PHASES - 1, "B")]))
    for net, own, other in (("CKI", "CK", "CKB"), ("CKBI", "CKB", "CK")):
        lines.append((net, [control_x[net]] + [at(k, own if k % 2 == 0 else other) for k in range(PHASES)]))
    lines.append(("RING", [control_x["RING"]] + [at(k, "RST") for k in range(PHASES - 1)]))
    lines.append(("RINGN", [control_x["RINGN"], at(PHASES - 1, "RST")]))
    lines.append(("EN", [control_x["EN"]] + [at(k, "EN") for k in range(PHASES)]))

    for level, xs in lines:
        y = levels[level]
        end = VIA / 2 + VIAS["Via4"]["above"]
        rect(cell, "Metal5", min(xs) - end, y - WIRE / 2, max(xs) + end, y + WIRE / 2)
        for x in xs:
            via_stack_4(cell, x, y, "Metal4", "Metal5")


def _power(cell, slices, base, origins, width, control):
    """Spine at the left edge, every rail carried to it with its ties, and the two buses over the slices."""
    spine = {"VSS": snap(-SPINE_GAP - SPINE / 2), "VDD": snap(-2 * SPINE_GAP - 1.5 * SPINE)}
    array = (origins[0], origins[-1] + width)
    rails = [(0.0, "VSS", (0.0, control.right))]
    for index, (y, net) in enumerate(zip(slices.stack.bottoms, slices.stack.rail_nets())):
        span = (0.0, max(array[1], control.right)) if index == 0 else array
        rails.append((snap(base + y), net, span))
    for y, net, (low, high) in rails:
        rect(cell, "Metal1", spine[net] - SPINE / 2, y - rows.RAIL / 2, low, y + rows.RAIL / 2)
        tech.via_stack(cell, spine[net], y, "Metal1", "Metal3")
        rows.tie(cell, net, low, high, y)

    buses = {net: snap(base + y) for net, y in slices.bus_y().items()}
    straps = slices.strap_x(width)
    for net, y in buses.items():
        rect(cell, "Metal2", spine[net] - SPINE / 2, y - BUS / 2, array[1], y + BUS / 2)
        via_row(cell, spine[net], y, "Via2")
        for x in origins:
            via_row(cell, x + straps[net], y, "Via2")
    top = max(buses.values()) + BUS / 2
    for net, x in spine.items():
        rect(cell, "Metal3", x - SPINE / 2, -rows.RAIL / 2, x + SPINE / 2, top)
    return spine


def via_row(cell, x, y, name):
    """Two cuts one above the other, for a strap ending on a bus."""
    size, space = VIAS[name]["size"], VIAS[name]["space"]
    for offset in (-(size + space) / 2, (size + space) / 2):
        rect(cell, name, x - size / 2, y + offset - size / 2, x + size / 2, y + offset + size / 2)


def _fan_in(cell, slices, base, origins, columns):
    """Eight phase lines of one length from the drivers to the trunks on the top edge.

    Each line rises on Metal4 to the fan-in start, runs on Metal5 to its
    level, across to its trunk and up, then on Metal3 to the edge. Inner
    lines sit on lower levels, so that no two lines cross, and the shorter
    ones carry dips below their level that make up the difference.
    """
    start = snap(base + slices.fan_start())
    sources = [snap(x + columns["P"]) for x in origins]
    centre = even((sources[0] + sources[-1]) / 2)
    targets = [snap(centre + (k - (PHASES - 1) / 2) * TRUNK_PITCH) for k in range(PHASES)]
    reach = [abs(target - source) for source, target in zip(sources, targets)]
    longest = max(reach)

    # dips: the inner lines need the most, so the lowest level sits high enough for them
    rank = [int(abs(k - (PHASES - 1) / 2)) for k in range(PHASES)]
    room = []
    for k in range(PHASES):
        inward = 1 if k < PHASES // 2 else -1
        edge = sources[k + inward] if rank[k] > 0 else targets[k]
        room.append(abs(edge - sources[k]) - 2 * DIP_SPACE)
    need = []
    for k in range(PHASES):
        extra = longest - reach[k]
        count = max(0, int(room[k] // (2 * DIP_SPACE)))
        if extra > 1e-6 and count == 0:
            raise LayoutError(f"no room for the dips of P{k}")
        need.append((extra, count))
    depth_needed = max((extra / (2 * count) for extra, count in need if count and extra > 1e-6), default=0.0)
    lowest = snap(start + DIP_SPACE + math.ceil(depth_needed / tech.GRID) * tech.GRID + DIP_SPACE)
    levels = [snap(lowest + rank[k] * FAN_LEVEL) for k in range(PHASES)]
    join = snap(lowest + (max(rank) + 1) * FAN_LEVEL)
    edge = snap(join + TRUNK_LENGTH)

    lengths = []
    for k in range(PHASES):
        source, target, level = sources[k], targets[k], levels[k]
        inward = 1 if target > source else -1
        via_stack_4(cell, source, start, "Metal4", "Metal5")
        points = [(source, start), (source, level)]
        extra, count = need[k]
        if extra > 1e-6:
            depth = snap(extra / (2 * count))
            depths = [depth] * (count - 1) + [snap(extra / 2 - (count - 1) * depth)]
            x = source + inward * 2 * DIP_SPACE
            for down in depths:
                points += [(x, level), (x, level - down), (x + inward * DIP_SPACE, level - down),
                           (x + inward * DIP_SPACE, level)]
                x += inward * 2 * DIP_SPACE
        points += [(target, level), (target, join)]
        tech.wire(cell, "Metal5", points, WIRE)
        via_stack_4(cell, target, join, "Metal3", "Metal5")
        rect(cell, "Metal3", target - TRUNK / 2, join - LANDING / 2, target + TRUNK / 2, edge)
        lengths.append(snap(sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))))

    return {"sources": sources, "targets": targets, "levels": levels, "join": join, "edge": edge,
            "lengths": lengths, "start": start}


def _pins(cell, control, frame, fan, spine):
    for net in control.pins:
        y = control.exit_y(frame, net)
        tech.pin(cell, "Metal2", net, 0.0, y - rows.TRACK / 2, PIN, y + rows.TRACK / 2)
    for k, target in enumerate(fan["targets"]):
        tech.pin(cell, "Metal3", f"P{k}", target - TRUNK / 2, fan["edge"] - PIN, target + TRUNK / 2, fan["edge"])
    for net, x in spine.items():
        tech.pin(cell, "Metal3", net, x - SPINE / 2, -rows.RAIL / 2, x + SPINE / 2, -rows.RAIL / 2 + PIN)


# ---------------------------------------------------------------- files

def read_sizes(path):
    path = Path(path)
    try:
        sizes = json.loads(path.read_text())
    except FileNotFoundError:
        raise LayoutError(f"no phase generator sizes at {path}; run scurel phases first") from None
    except json.JSONDecodeError as error:
        raise LayoutError(f"{path} is not JSON: {error}") from None
    if not isinstance(sizes, dict) or "cells" not in sizes or "driver" not in sizes:
        raise LayoutError(f"{path} has no cells and driver sections")
    return sizes


def drawn_box(path, name="csbpf_phases"):
    return tech.drawn_box(path, name)


def write_phases(sizes, path):
    try:
        layout, _, _ = build(sizes)
    except ValueError as error:
        raise LayoutError(str(error)) from None
    return tech.write(layout, path)
