# ----------------------------------------------------------------------
# parasitics.py   Node parasitics from the drawn core geometry
# ----------------------------------------------------------------------

import math
import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from . import primitives
from .layout import gm, tech, top

KIT = "ihp-sg13g2"
VARIANT = "()"
DIRECTIONS = ("+x", "-x", "+y", "-y")

# Magic spreads the fringe of an edge over its halo as 2/pi atan(m d), with m
# this constant times the area coefficient of the layer pair. The constant is
# Magic's own (FRINGE_MULT in extract/ExtTech.c) and is not in the rule file.
FRINGE_MULT = 0.02          # 1/um per aF/um2

# ---------------------------------------------------------------- conductors

# Drawn conductor, Magic type and plane level, bottom up. Diffusion and poly
# share Magic's active plane. The MIM only shields, because the kit model of
# cap_cmim carries its area and perimeter.
CONDUCTORS = [
    ("diffusion", "alldifflvnonfet", 0),
    ("poly",      "allpoly",         0),
    ("Metal1",    "allm1",           1),
    ("Metal2",    "allm2",           2),
    ("Metal3",    "allm3",           3),
    ("Metal4",    "allm4",           4),
    ("Metal5",    "allm5",           5),
    ("MIM",       "mimcap",          6),
    ("TopMetal1", "allm6",           7),
]
TYPE  = {name: kind for name, kind, _ in CONDUCTORS}
LEVEL = {kind: level for _, kind, level in CONDUCTORS}

SOURCES = ["poly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
TARGETS = [name for name, _, _ in CONDUCTORS if name != "MIM"]

JOINS = [("Cont", ["diffusion", "tap", "poly"], "Metal1")]
JOINS += [(cut, [tech.METALS[index]], tech.METALS[index + 1]) for index, cut in enumerate(tech.CUTS[:-1])]
JOINS += [("TopVia1", ["Metal5"], "TopMetal1"), ("plate_via", ["MIM"], "TopMetal1")]


class RuleError(ValueError):
    """The kit's extraction rules are missing, incomplete or unreadable."""


class LabelError(ValueError):
    """A drawn net carries no label, or a node is not drawn."""


# ---------------------------------------------------------------- rule file

@dataclass
class Rules:
    """Layer capacitances of one Magic extraction variant (aF/um2, aF/um, um)."""

    path: Path
    halo: float
    area: dict
    perimeter: dict
    overlap: dict
    fringe: dict
    sidewall: dict

    def get(self, table, key):
        values = getattr(self, table)
        if key not in values:
            raise RuleError(f"{self.path} has no {table} rule for {key} in variant {VARIANT}")
        return values[key]

    def multiplier(self, kind, other=None):
        """Fringe halo multiplier of a layer pair, or of a layer to substrate, in 1/um."""
        if other is None:
            return FRINGE_MULT * self.get("area", kind)
        upper, lower = sorted((kind, other), key=LEVEL.get, reverse=True)
        return FRINGE_MULT * self.get("overlap", (upper, lower))


FORMS = {
    "defaultareacap":     ("area",      4),
    "defaultperimeter":   ("perimeter", 4),
    "defaultoverlap":     ("overlap",   6),
    "defaultsideoverlap": ("fringe",    6),
    "defaultsidewall":    ("sidewall",  5),
    "sidehalo":           ("halo",      2),
}


def rule_path(kit=KIT):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / kit / "libs.tech" / "magic" / f"{kit}-extract.tech"


def _parse(path, number, words):
    """One rule line as (table, keys, value)."""
    table, count = FORMS[words[0]]

    # the sidewall offset is optional
    if table == "sidewall" and len(words) == 4:
        words = words + ["0"]
    if len(words) != count:
        raise RuleError(f"{path}:{number}: {words[0]} takes {count - 1} fields: {' '.join(words)}")
    try:
        numbers = [float(word) for word in (words[3:5] if table == "sidewall" else words[-1:])]
    except ValueError:
        numbers = []
    if not numbers or not all(map(math.isfinite, numbers)) or numbers[0] <= 0:
        raise RuleError(f"{path}:{number}: garbled {words[0]} value: {' '.join(words)}")
    value = tuple(numbers) if table == "sidewall" else numbers[0]

    if table == "halo":
        return table, [None], value
    kinds = words[1].split(",")
    if table in ("overlap", "fringe"):
        return table, [(kind, other) for kind in kinds for other in words[3].split(",")], value
    return table, kinds, value


def load_rules(path=None):
    """The default variant of the kit's Magic extraction rules."""
    path = Path(path) if path else rule_path()
    if not path.is_file():
        raise RuleError(f"no Magic extraction rules at {path}")
    tables = {table: {} for table, _ in FORMS.values()}
    active = True
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            active = bool({VARIANT, "*"} & set(",".join(words[1:]).split(",")))
        elif words[0] in FORMS and active:
            table, keys, value = _parse(path, number, words)
            for key in keys:
                tables[table][key] = value
    if None not in tables["halo"]:
        raise RuleError(f"{path} has no sidehalo line")
    rules = Rules(path, tables.pop("halo")[None], **tables)

    # every rule the model reads, so that a gap fails here and not midway
    for name in SOURCES:
        for table in ("area", "perimeter", "sidewall"):
            rules.get(table, TYPE[name])
    for upper in SOURCES[1:]:
        for lower in TARGETS:
            if LEVEL[TYPE[lower]] < LEVEL[TYPE[upper]]:
                rules.get("overlap", (TYPE[upper], TYPE[lower]))
                rules.get("fringe", (TYPE[upper], TYPE[lower]))
                if lower in SOURCES:
                    rules.get("fringe", (TYPE[lower], TYPE[upper]))
    return rules


# ---------------------------------------------------------------- nets

def _drawn(layout, cell, name, purpose="drawing"):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, 25 if purpose == "text" else datatype)
    if purpose == "text":
        return db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def nets(layout, cell):
    """Names of the drawn nets and, per conductor, (net number, merged shapes).

    Net numbers count from 1 in the order of the names. A net that holds a
    conductor but no label raises LabelError.
    """
    activ = _drawn(layout, cell, "Activ")
    poly = _drawn(layout, cell, "GatPoly")
    implant = _drawn(layout, cell, "pSD")
    mim = _drawn(layout, cell, "MIM")
    top_via = _drawn(layout, cell, "TopVia1")

    # The substrate ties (Activ in pSD) carry no capacitance of their own, and
    # a PMOS gate cuts its pSD diffusion as an NMOS gate cuts its own.
    # A TopVia1 on a MIM lands on its top plate, not on the Metal5 below.
    layers = {
        "diffusion": activ - poly - implant,
        "tap":       (activ & implant) - poly,
        "poly":      poly,
        "MIM":       mim,
        "plate_via": top_via & mim,
        "TopVia1":   top_via - mim,
    }
    for name in tech.METALS + ["Cont"] + tech.CUTS[:-1]:
        layers[name] = _drawn(layout, cell, name)

    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    for name, region in layers.items():
        extractor.register(region, name)
    for name in ["diffusion", "tap", "poly", "MIM"] + tech.METALS:
        extractor.connect(layers[name])
    for cut, below, above in JOINS:
        for name in below + [above]:
            extractor.connect(layers[cut], layers[name])
    for name in tech.METALS:
        labels = _drawn(layout, cell, name, "text")
        extractor.register(labels, f"{name}_label")
        extractor.connect(layers[name], labels)
    extractor.extract_netlist()

    names, shapes = [], {name: [] for name, _, _ in CONDUCTORS}
    for net in extractor.netlist().circuit_by_name(cell.name).each_net():
        pieces = {name: extractor.shapes_of_net(net, layers[name], True) for name in shapes}
        drawn = [name for name, region in pieces.items() if not region.is_empty()]
        if not drawn:
            continue
        place = pieces[drawn[0]].bbox().center().to_dtype(layout.dbu)

        # An unlabelled piece is floating metal, or an inner net of a cell
        # labelled at its ports only. It still couples to its neighbours, so
        # it is kept under a name of its own.
        name = net.name or f"floating {drawn[0]} ({place.x:.3f}, {place.y:.3f}) net {net.cluster_id}"
        if name in names:
            raise LabelError(f"{name} labels two separate nets, one on {drawn[0]} at "
                             f"({place.x:.3f}, {place.y:.3f}) um")
        names.append(name)
        for name in drawn:
            shapes[name].append((len(names), pieces[name].merged()))
    return names, shapes


# ---------------------------------------------------------------- grid

class _Grid:
    """Every conductor on one grid whose lines are the drawn x and y coordinates.

    A cell holds the number of the net that covers it (0 for none), so the
    terms below are sums over cells and exact for Manhattan shapes.
    """

    def __init__(self, net, width, height, dbu):
        self.net, self.width, self.height, self.dbu = net, width, height, dbu

    @classmethod
    def drawn(cls, shapes, dbu):
        boxes = []
        for name, pieces in shapes.items():
            for number, region in pieces:
                for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
                    if not polygon.is_box():
                        raise ValueError(f"{name} holds a shape that is not Manhattan: {polygon}")
                    box = polygon.bbox()
                    boxes.append((name, number, box.left, box.bottom, box.right, box.top))
        if not boxes:
            raise ValueError("no conductor is drawn")
        x = np.unique([box[2] for box in boxes] + [box[4] for box in boxes])
        y = np.unique([box[3] for box in boxes] + [box[5] for box in boxes])
        net = {name: np.zeros((len(y) - 1, len(x) - 1), dtype=np.int32) for name in shapes}
        for name, number, left, bottom, right, top_ in boxes:
            columns = np.searchsorted(x, [left, right])
            rows = np.searchsorted(y, [bottom, top_])
            net[name][rows[0]:rows[1], columns[0]:columns[1]] = number
        return cls(net, np.diff(x) * dbu, np.diff(y) * dbu, dbu)

    def around(self, name, margin):
        """The part of the grid within `margin` um of one conductor."""
        rows, columns = np.nonzero(self.net[name])
        spans = []
        for sizes, used in ((self.height, rows), (self.width, columns)):
            lines = np.concatenate([[0.0], np.cumsum(sizes)])
            low = np.searchsorted(lines, lines[used.min()] - margin, side="right") - 1
            high = np.searchsorted(lines, lines[used.max() + 1] + margin)
            spans.append(slice(max(low, 0), min(high, len(sizes))))
        net = {other: grid[spans[0], spans[1]] for other, grid in self.net.items()}
        return _Grid(net, self.width[spans[1]], self.height[spans[0]], self.dbu)

    def nearest(self, name, upward):
        """Net and conductor index of the first conductor below (or above) each cell."""
        net = np.zeros_like(self.net[name])
        kind = np.full(net.shape, -1, dtype=np.int32)
        level = LEVEL[TYPE[name]]
        others = [(index, other) for index, (other, _, other_level) in enumerate(CONDUCTORS)
                  if (other_level > level if upward else other_level < level)]
        for index, other in sorted(others, key=lambda entry: LEVEL[TYPE[entry[1]]], reverse=upward):
            covered = self.net[other] > 0
            net[covered] = self.net[other][covered]
            kind[covered] = index
        return net, kind


def _turn(array, direction):
    """The array with `direction` along axis 1, increasing."""
    view = {"+x": lambda a: a, "-x": lambda a: a[:, ::-1],
            "+y": lambda a: a.T, "-y": lambda a: a.T[:, ::-1]}[direction](array)
    return np.ascontiguousarray(view)


def _spread(multiplier, near, far):
    """Share of an edge's fringe that lands between distances near and far."""
    return 2 / math.pi * (np.arctan(multiplier * far) - np.arctan(multiplier * near))


class _Ledger:
    """Capacitance between net pairs in aF; net 0 is the substrate."""

    def __init__(self, count):
        self.size = count + 1
        self.matrix = np.zeros((self.size, self.size))

    def couple(self, first, second, value):
        keep = (first != second) & (first > 0) & (second > 0)
        index = first[keep] * self.size + second[keep]
        added = np.bincount(index, weights=value[keep], minlength=self.size ** 2)
        added = added.reshape(self.size, self.size)
        self.matrix += added + added.T

    def ground(self, net, value):
        self.matrix[:, 0] += np.bincount(net, weights=value, minlength=self.size)


# ---------------------------------------------------------------- terms

def _area(grid, rules, ledger, name, below):
    """Area over the first conductor beneath, or over the substrate."""
    under, kind = below
    occupied = grid.net[name] > 0
    source = grid.net[name][occupied]
    area = np.outer(grid.height, grid.width)[occupied]
    under, kind = under[occupied], kind[occupied]

    bare = under == 0
    ledger.ground(source[bare], rules.get("area", TYPE[name]) * area[bare])
    for index, (other, other_type, _) in enumerate(CONDUCTORS):
        hit = kind == index
        if other in TARGETS and hit.any():
            value = rules.get("overlap", (TYPE[name], other_type)) * area[hit]
            ledger.couple(source[hit], under[hit], value)


def _edges(grid, rules, ledger, name, below, above, direction):
    """Sidewall, fringe and perimeter of the edges that face one direction.

    From each edge the halo is walked cell by cell until the first shape of
    the same layer (any net) or the halo distance, as Magic walks it. The
    fringe lands on the first conductor below and above each cell of that
    strip, and what lands below is taken off the perimeter to substrate.
    """
    kind = TYPE[name]
    layer = _turn(grid.net[name], direction)
    along = grid.width if direction[1] == "x" else grid.height
    across = grid.height if direction[1] == "x" else grid.width
    along = along[::-1] if direction[0] == "-" else along
    rows, columns = layer.shape
    position = np.concatenate([[0.0], np.cumsum(along)])

    # nearest shape of this layer behind and ahead of every cell
    occupied = layer > 0
    index = np.arange(columns)
    behind = np.maximum.accumulate(np.where(occupied, index, -1), axis=1)
    ahead = np.minimum.accumulate(np.where(occupied, index, columns)[:, ::-1], axis=1)[:, ::-1]

    # edges and the gap in front of each
    edge = occupied & ~np.pad(occupied[:, 1:], ((0, 0), (0, 1)))
    edge_rows, edge_columns = np.nonzero(edge)
    source = layer[edge_rows, edge_columns]
    start = position[edge_columns + 1]
    facing = np.full(len(edge_rows), columns)
    inner = edge_columns + 1 < columns
    facing[inner] = ahead[edge_rows[inner], edge_columns[inner] + 1]
    blocked = facing < columns
    gap = np.full(len(edge_rows), np.inf)
    gap[blocked] = position[facing[blocked]] - start[blocked]
    blocked &= gap < rules.halo
    width = across[edge_rows]

    # sidewall to the shape in front, half booked from each side as Magic does
    sidewall, offset = rules.get("sidewall", kind)
    partner = np.zeros(len(edge_rows), dtype=source.dtype)
    partner[blocked] = layer[edge_rows[blocked], facing[blocked]]
    coupling = np.zeros(len(edge_rows))
    coupling[blocked] = sidewall * width[blocked] / (gap[blocked] + offset)
    ledger.couple(source, partner, coupling / 2)

    # cells of each edge's strip
    owner_of = np.full(layer.shape, -1)
    owner_of[edge_rows, edge_columns] = np.arange(len(edge_rows))
    cell_rows, cell_columns = np.nonzero(~occupied & (behind >= 0))
    owner = owner_of[cell_rows, behind[cell_rows, cell_columns]]
    depth = np.where(blocked, gap, rules.halo)[owner]
    near = position[cell_columns] - start[owner]
    inside = near < depth
    cell_rows, cell_columns, owner = cell_rows[inside], cell_columns[inside], owner[inside]
    near = near[inside]
    far = np.minimum(position[cell_columns + 1] - start[owner], depth[inside])
    height = across[cell_rows]

    # fringe onto the first conductor below and above
    covered = np.zeros(len(edge_rows))
    for downward, (targets, kinds) in ((True, below), (False, above)):
        target = _turn(targets, direction)[cell_rows, cell_columns]
        target_kind = _turn(kinds, direction)[cell_rows, cell_columns]
        for conductor, (other, other_type, _) in enumerate(CONDUCTORS):
            hit = target_kind == conductor
            if other not in TARGETS or not hit.any():
                continue
            share = _spread(rules.multiplier(kind, other_type), near[hit], far[hit])
            fringe = rules.get("fringe", (kind, other_type)) * height[hit] * share
            ledger.couple(source[owner[hit]], target[hit], fringe)
            if downward:
                share = _spread(rules.multiplier(kind), near[hit], far[hit])
                covered += np.bincount(owner[hit], weights=share, minlength=len(edge_rows))

    # Perimeter to substrate: all of it for an open edge, the part up to the
    # shape in front for a blocked one, less what lands on conductors below.
    seen = np.ones(len(edge_rows))
    seen[blocked] = _spread(rules.multiplier(kind), 0.0, gap[blocked])
    ledger.ground(source, rules.get("perimeter", kind) * width * (seen - covered))


# ---------------------------------------------------------------- estimates

def couplings(layout, cell, rules=None, drawn=None):
    """Capacitance in fF between every pair of nets, and to the substrate.

    Keys are (net, other net) in both orders, and (net, "substrate").
    """
    rules = rules or load_rules()
    names, shapes = drawn or nets(layout, cell)
    grid = _Grid.drawn(shapes, layout.dbu)
    ledger = _Ledger(len(names))
    for name in SOURCES:
        if not grid.net[name].any():
            continue
        part = grid.around(name, rules.halo)
        below, above = part.nearest(name, upward=False), part.nearest(name, upward=True)
        _area(part, rules, ledger, name, below)
        for direction in DIRECTIONS:
            _edges(part, rules, ledger, name, below, above, direction)

    labels = ["substrate"] + names
    return {(labels[first], labels[second]): ledger.matrix[first, second] / 1000
            for first in range(1, ledger.size) for second in range(ledger.size)
            if ledger.matrix[first, second]}


def wiring_ff(layout, cell, rules=None, drawn=None):
    """Wiring capacitance of every net to all other nets and the substrate, in fF."""
    names, shapes = drawn or nets(layout, cell)
    totals = dict.fromkeys(names, 0.0)
    for (net, _), value in couplings(layout, cell, rules, (names, shapes)).items():
        totals[net] += value
    return totals


def drain_ff(layout, cell, drawn=None):
    """Junction and overlap capacitance of the switch diffusions on every net, in fF.

    Every gate edge along a net's diffusion counts at the measured figure per
    um of width, and the diffusion at the figure per um2. A strip shared by
    two switches is counted once with both of its gate edges, which gives
    each switch half of it.
    """
    names, shapes = drawn or nets(layout, cell)
    gates = (_drawn(layout, cell, "Activ") & _drawn(layout, cell, "GatPoly")).edges()
    totals = {}
    for number, region in shapes["diffusion"]:
        edge_um = (region.edges() & gates).length() * layout.dbu
        area_um2 = region.area() * layout.dbu ** 2
        totals[names[number - 1]] = primitives.DRAIN_EDGE_FF_UM * edge_um + primitives.DRAIN_AREA_FF_UM2 * area_um2
    return totals


def estimate(record, rules=None):
    """Parasitic of every core node in fF, from the core drawn in memory.

    The drawn MIM and the bench load are not included.
    """
    rules = rules or load_rules(rule_path(record.get("target", {}).get("kit", KIT)))
    layout, core = top.build(record)
    drawn = nets(layout, core)
    wiring = wiring_ff(layout, core, rules, drawn)
    drains = drain_ff(layout, core, drawn)
    require(wiring)
    return {node: wiring[node] + drains.get(node, 0.0) for node in primitives.NODES}


def phase_wiring_ff(record, rules=None):
    """Wiring capacitance of the phase lines P0..P7 in the drawn core, in fF."""
    rules = rules or load_rules(rule_path(record.get("target", {}).get("kit", KIT)))
    layout, core = top.build(record)
    wiring = wiring_ff(layout, core, rules, nets(layout, core))
    lines = [f"P{k}" for k in range(8)]
    missing = [line for line in lines if line not in wiring]
    if missing:
        raise LabelError(f"the drawn core has no net {', '.join(missing)}")
    return {line: wiring[line] for line in lines}


def gm_wiring_ff(record, rules=None):
    """Wiring that the drawn gm-cell adds to each mixer node, in fF.

    The two outputs swing against each other, so their coupling counts twice.
    """
    rules = rules or load_rules(rule_path(record.get("target", {}).get("kit", KIT)))
    layout, cell, _ = gm.build(record)
    found = couplings(layout, cell, rules, nets(layout, cell))
    totals = {}
    for node, other in (("M_P", "M_N"), ("M_N", "M_P")):
        own = [value for (net, _), value in found.items() if net == node]
        if not own:
            raise LabelError(f"the drawn gm-cell has no net {node}")
        totals[node] = sum(own) + found.get((node, other), 0.0)
    return totals


def require(wiring):
    """Every core node must be a labelled net of the drawing."""
    missing = [node for node in primitives.NODES if node not in wiring]
    if missing:
        raise LabelError(f"the drawn core has no net {', '.join(missing)}")
