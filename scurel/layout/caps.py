# ----------------------------------------------------------------------
# caps.py   Common-centroid MIM capacitor arrays
# ----------------------------------------------------------------------

import math

import klayout.db as db

from scurel.layout.tech import GRID, MIM_RULES, RULES, VIAS, rect, snap

# ---------------------------------------------------------------- rules (um)

MIM_SPACE       = MIM_RULES["space"]
PLANE_ENCLOSURE = MIM_RULES["m5_enclosure"]
PLATE_ENCLOSURE = MIM_RULES["tv1_enclosure"]
TM1_TO_MIM      = MIM_RULES["tm1_space"]

TV1             = VIAS["TopVia1"]["size"]
TV1_SPACE       = VIAS["TopVia1"]["space"]
TV1_BELOW       = VIAS["TopVia1"]["below"]
TV1_ABOVE       = VIAS["TopVia1"]["above"]
VIA             = VIAS["Via4"]["size"]
VIA_END         = VIAS["Via4"]["below"]
PAD             = VIA + 2 * VIA_END

TM1_WIDTH       = RULES["TopMetal1"]["width"]
TM1_SPACE       = RULES["TopMetal1"]["space"]
M5_SPACE        = RULES["Metal5"]["space"]
WIRE            = RULES["Metal3"]["width"]
WIRE_SPACE      = RULES["Metal3"]["space"]
WIRE_AREA       = RULES["Metal3"]["area"]

# ---------------------------------------------------------------- choices (um)

PLATE_VIAS      = 2        # TopVia1 rows and columns on each plate
HOLE_SIDE       = 1.00     # plane clearance beside the island
FRAME           = 0.30     # plane beyond the outer unit boxes
SLOT_MARGIN     = 0.40     # tracks kept off the column edges
BUS_MARGIN      = 0.20     # bus levels kept off the unit stubs
PORT_SIDE       = 0.60
PORT_SPACE      = 1.00
CENTROID_LIMIT  = 0.25     # pitches, taken before trying larger node groups

# Ratio of the row pitch to the column pitch at the first-cut unit, used
# only to pick a near-square default grid.
NOMINAL_ASPECT  = 8.65 / 6.90

EDGES = ("bottom", "left", "right", "top")


# ---------------------------------------------------------------- placement

def _grid_shape(count, groups, columns):
    if columns is not None:
        return columns, math.ceil(count / columns)
    best = None
    for width in range(groups * 2, max(count, groups * 2) + 1, groups * 2):
        height = math.ceil(count / width)
        spare = width * height - count
        aspect = abs(math.log(width / (height * NOMINAL_ASPECT)))
        score = (aspect + 0.02 * spare, spare)
        if best is None or score < best[0]:
            best = (score, width, height)
    return best[1], best[2]


def _column_pairs(columns, rows):
    """Mirror pairs of places, gathered by column pair (0 is the outermost)."""
    pairs = {}
    for left in range((columns + 1) // 2):
        right = columns - 1 - left
        members = []
        for row in range(rows):
            place = (left, row)
            other = (right, rows - 1 - row)
            if left == right and row >= other[1]:
                continue
            members.append((place, other))
        pairs[left] = members
    return pairs


def _fill_group(assignment, names, pairs, units, centre):
    """Place the nets of one group over its mirror pairs, or return False."""
    full = units // 2
    split = len(names) // 2 if units % 2 else 0
    if len(pairs) < full * len(names) + split:
        return False

    def distance(pair):
        (column, row), _ = pair
        return math.hypot(column - centre[0], (row - centre[1]) * NOMINAL_ASPECT)

    by_distance = sorted(pairs, key=distance)
    singles = by_distance[:split]
    spare = len(pairs) - full * len(names) - split
    dummies = by_distance[len(by_distance) - spare:] if spare else []

    # singles of an odd count share a near-centre pair
    for index, (place, other) in enumerate(singles):
        assignment[place] = names[2 * index]
        assignment[other] = names[2 * index + 1]

    # every node takes one run of rows in each column pair of the group
    skip = set(singles) | set(dummies)
    columns = sorted({pair[0][0] for pair in pairs})
    runs = []
    for column in columns:
        members = [pair for pair in pairs if pair[0][0] == column and pair not in skip]
        runs.append(sorted(members, key=lambda pair: pair[0][1]))
    extra = {name: 0 for name in names}
    for rank, members in enumerate(runs):
        order = names[rank % len(names):] + names[:rank % len(names)]
        sizes = {name: len(members) // len(names) for name in names}
        for name in sorted(order, key=lambda name: extra[name])[:len(members) % len(names)]:
            sizes[name] += 1
            extra[name] += 1
        index = 0
        for name in order:
            for place, other in members[index:index + sizes[name]]:
                assignment[place] = name
                assignment[other] = name
            index += sizes[name]
    return True


def centroid_grid(nodes, units_per_node, columns=None):
    """Rows of net names, bottom first, "" for a dummy, inside a dummy ring.

    `columns` counts the inner columns only.  Each column pair (c and its
    mirror) is given to a small group of nodes, and each node of the group
    takes one run of rows in it, so that every node needs few and short
    vertical tracks.  Every unit has a point-symmetric partner of the same
    node, apart from one unit per node near the centre when the count is odd.
    """
    nodes = list(nodes)
    count = len(nodes) * units_per_node
    best = None
    for size in [size for size in range(2, len(nodes) + 1) if len(nodes) % size == 0]:
        if units_per_node % 2 and size % 2:
            continue
        groups = len(nodes) // size
        width, height = _grid_shape(count, groups, columns)
        centre = ((width - 1) / 2, (height - 1) / 2)
        column_pairs = _column_pairs(width, height)
        assignment = {}
        for group in range(groups):
            names = nodes[group * size:(group + 1) * size]
            pairs = [pair for left, members in column_pairs.items() if left % groups == group
                     for pair in members]
            if not _fill_group(assignment, names, pairs, units_per_node, centre):
                break
        else:
            rows = [[""] * (width + 2)]
            for row in range(height):
                rows.append([""] + [assignment.get((column, row), "") for column in range(width)] + [""])
            rows.append([""] * (width + 2))

            # small groups keep the wiring short, but with an odd count
            # their centre units may sit too far out
            worst = max(max(abs(dx), abs(dy)) for dx, dy in centroid_offsets(rows).values())
            if worst <= CENTROID_LIMIT:
                return rows
            if best is None or worst < best[0]:
                best = (worst, rows)
    if best is None:
        raise ValueError(f"no common-centroid placement of {len(nodes)} x {units_per_node} units")
    return best[1]


def centroid_offsets(grid):
    """Offset of each net's unit centroid from the array centre, in pitches (x, y)."""
    height, width = len(grid), len(grid[0])
    centre = ((width - 1) / 2, (height - 1) / 2)
    places = {}
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            if name:
                places.setdefault(name, []).append((column, row))
    offsets = {}
    for name, spots in places.items():
        x = sum(column for column, _ in spots) / len(spots)
        y = sum(row for _, row in spots) / len(spots)
        offsets[name] = (x - centre[0], y - centre[1])
    return offsets


# ---------------------------------------------------------------- unit cell

class Unit:
    """Coordinates of one unit in its own pitch box, origin at the lower left."""

    def __init__(self, side):
        if abs(side / 0.01 - round(side / 0.01)) > 1e-6:
            raise ValueError(f"side_um {side} is off the 0.01 um grid")
        side = round(side, 2)
        self.side = side
        self.pitch_x = snap(side + MIM_SPACE)
        self.mim_x = snap(MIM_SPACE / 2)
        self.mim_y = PLANE_ENCLOSURE
        self.mim_top = snap(self.mim_y + side)
        self.centre = snap(self.pitch_x / 2)

        # island above the plate, clear of the plane around the MIM
        self.island_y = snap(self.mim_top + PLANE_ENCLOSURE + M5_SPACE)
        self.island_top = snap(self.island_y + TV1 + 2 * TV1_BELOW)
        self.island_x = snap(self.centre - TV1 / 2 - TV1_BELOW)
        self.island_right = snap(self.centre + TV1 / 2 + TV1_BELOW)
        self.via_x = snap(self.centre - VIA / 2)
        self.via_y = snap((self.island_y + self.island_top) / 2 - VIA / 2)
        self.stub_top = snap(self.island_y + TV1_BELOW + TV1 + TV1_ABOVE)

        # the stub end sets the row pitch through MIM.e
        next_mim = max(self.stub_top + TM1_TO_MIM, self.island_top + M5_SPACE + PLANE_ENCLOSURE)
        self.pitch_y = snap(next_mim - self.mim_y)
        self.hole = (
            snap(self.island_x - HOLE_SIDE),
            snap(self.island_y - M5_SPACE),
            snap(self.island_right + HOLE_SIDE),
            snap(self.pitch_y + self.mim_y - PLANE_ENCLOSURE),
        )

        # small plate under the stub, far from the plates of other nodes
        plate = (2 * PLATE_VIAS + 1) * TV1
        self.plate_x = snap(self.centre - plate / 2)
        self.plate_right = snap(self.plate_x + plate)
        self.plate_bottom = snap(self.mim_top - plate)
        clear = (plate <= side
                 and self.pitch_x - plate >= TM1_SPACE
                 and self.pitch_y + self.plate_bottom - self.stub_top >= TM1_SPACE)
        if not clear:
            raise ValueError(f"side_um {side} is too small for the plate contact")

    @property
    def wire_y(self):
        """Height of the Via4 and the node stub above the unit box."""
        return snap(self.via_y + VIA / 2)

    def plate_vias(self):
        x0, x1 = self.plate_x + TV1_ABOVE, self.plate_right - TV1_ABOVE
        y0, y1 = self.plate_bottom + TV1_ABOVE, self.mim_top - TV1_ABOVE
        x0 = max(x0, self.mim_x + PLATE_ENCLOSURE)
        y0 = max(y0, self.mim_y + PLATE_ENCLOSURE)
        pitch = TV1 + TV1_SPACE
        places = []
        for low, high in ((x0, x1), (y0, y1)):
            count = int((high - low - TV1) / pitch + 1e-6) + 1
            slack = high - low - (count - 1) * pitch - TV1
            start = snap(low + math.floor(slack / 2 / GRID + 1e-6) * GRID)
            places.append([snap(start + index * pitch) for index in range(count)])
        return [(x, y) for x in places[0] for y in places[1]]


def _unit_cell(layout, name, unit, active):
    cell = layout.create_cell(name)
    pitch_x, pitch_y = unit.pitch_x, unit.pitch_y

    # capacitor and top plate
    rect(cell, "MIM", unit.mim_x, unit.mim_y, unit.mim_x + unit.side, unit.mim_top)
    rect(cell, "TopMetal1", unit.plate_x, unit.plate_bottom, unit.plate_right, unit.mim_top)
    for x, y in unit.plate_vias():
        rect(cell, "TopVia1", x, y, x + TV1, y + TV1)

    # stub to the island, or to the plane for a dummy
    half = TM1_WIDTH / 2
    rect(cell, "TopMetal1", unit.centre - half, unit.mim_top, unit.centre + half, unit.stub_top)
    via_y = snap(unit.island_y + TV1_BELOW)
    rect(cell, "TopVia1", unit.centre - TV1 / 2, via_y, unit.centre + TV1 / 2, via_y + TV1)

    # bottom plate, with a hole around the island
    if not active:
        rect(cell, "Metal5", 0, 0, pitch_x, pitch_y)
        return cell
    hole = unit.hole
    rect(cell, "Metal5", 0, 0, pitch_x, hole[1])
    if hole[3] < pitch_y:
        rect(cell, "Metal5", 0, hole[3], pitch_x, pitch_y)
    rect(cell, "Metal5", 0, hole[1], hole[0], hole[3])
    rect(cell, "Metal5", hole[2], hole[1], pitch_x, hole[3])
    rect(cell, "Metal5", unit.island_x, unit.island_y, unit.island_right, unit.island_top)

    # down to Metal4
    rect(cell, "Via4", unit.via_x, unit.via_y, unit.via_x + VIA, unit.via_y + VIA)
    rect(cell, "Metal4", unit.via_x - VIA_END, unit.via_y - VIA_END,
         unit.via_x + VIA + VIA_END, unit.via_y + VIA + VIA_END)
    return cell


# ---------------------------------------------------------------- routing

def _via3(cell, x, y):
    rect(cell, "Via3", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for metal in ("Metal3", "Metal4"):
        rect(cell, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def _horizontal(cell, metal, x0, x1, y):
    x0, x1 = sorted((x0, x1))
    x0, x1 = x0 - PAD / 2, x1 + PAD / 2
    least = WIRE_AREA / WIRE
    if x1 - x0 < least:
        grow = (least - (x1 - x0)) / 2
        x0, x1 = x0 - grow, x1 + grow
    rect(cell, metal, x0, y - WIRE / 2, x1, y + WIRE / 2)


def _vertical(cell, metal, x, y0, y1):
    y0, y1 = sorted((y0, y1))
    rect(cell, metal, x - WIRE / 2, y0 - PAD / 2, x + WIRE / 2, y1 + PAD / 2)


def _slots(members, pitch_x):
    """Track positions inside one column, spread evenly across it."""
    step = (pitch_x - 2 * SLOT_MARGIN) / max(1, len(members))
    return {name: snap(SLOT_MARGIN + step * (index + 0.5)) for index, name in enumerate(members)}


def _port_columns(spans, order, centre):
    """One column per node for its port, the one reaching lowest, then nearest the centre."""
    chosen, used = {}, set()
    for name in order:
        columns = sorted(spans[name], key=lambda column: (spans[name][column][1], abs(column - centre)))
        free = [column for column in columns if column not in used]
        chosen[name] = (free or columns)[0]
        used.add(chosen[name])
    return chosen


def _bus_order(nets, spans):
    """Bus levels with long and short buses alternating, to cut bus-to-bus coupling."""
    def length(net):
        xs = [x for x, _, _ in spans[net].values()]
        return max(xs) - min(xs)
    ranked = sorted(nets, key=lambda net: (-length(net), _net_order(net)))
    half = (len(ranked) + 1) // 2
    order = []
    for long, short in zip(ranked[:half], ranked[half:][::-1] + [None]):
        order += [long] + ([short] if short else [])
    return order


def _edge_transform(edge, width, height):
    if edge == "bottom":
        return db.DTrans()
    if edge == "top":
        return db.DTrans(db.DTrans.R180, db.DVector(width, height))
    if edge == "left":
        return db.DTrans(db.DTrans.R270, db.DVector(0, width))
    return db.DTrans(db.DTrans.R90, db.DVector(height, 0))


def cap_array(layout, name, grid, side_um, port_edge="bottom"):
    """Array cell of unit MIM capacitors on `grid`, and its port boxes."""
    if port_edge not in EDGES:
        raise ValueError(f"port_edge must be one of {EDGES}")
    rows, columns = len(grid), len(grid[0])
    if any(len(names) != columns for names in grid):
        raise ValueError("grid rows differ in length")
    ring = grid[0] + grid[-1] + [names[0] for names in grid] + [names[-1] for names in grid]
    if any(ring):
        raise ValueError("the outermost rows and columns must be dummies")

    unit = Unit(side_um)
    pitch_x, pitch_y = unit.pitch_x, unit.pitch_y
    active = _unit_cell(layout, f"{name}_unit", unit, True)
    dummy = _unit_cell(layout, f"{name}_dummy", unit, False)
    cell = layout.create_cell(name)
    width = snap(columns * pitch_x + 2 * FRAME)
    height = snap(rows * pitch_y + 2 * FRAME)

    # units
    for row, names in enumerate(grid):
        for column, net in enumerate(names):
            origin = db.DVector(FRAME + column * pitch_x, FRAME + row * pitch_y)
            target = active if net else dummy
            cell.insert(db.DCellInstArray(target.cell_index(), db.DTrans(origin)))

    # plane frame
    rect(cell, "Metal5", 0, 0, width, FRAME)
    rect(cell, "Metal5", 0, height - FRAME, width, height)
    rect(cell, "Metal5", 0, 0, FRAME, height)
    rect(cell, "Metal5", width - FRAME, 0, width, height)

    # tracks, one per node in every column it uses
    nets = []
    for names in grid:
        nets.extend(net for net in names if net and net not in nets)
    nets.sort(key=_net_order)
    spans = {net: {} for net in nets}
    for column in range(columns):
        present = [net for net in nets if any(names[column] == net for names in grid)]
        for net, x in _slots(present, pitch_x).items():
            used = [row for row in range(rows) if grid[row][column] == net]
            spans[net][column] = (FRAME + column * pitch_x + x, min(used), max(used))

    def stub_y(row):
        return FRAME + row * pitch_y + unit.wire_y

    # bus levels fit between the stubs of two rows
    low = unit.wire_y - pitch_y + PAD + WIRE_SPACE + BUS_MARGIN
    high = unit.wire_y - PAD - WIRE_SPACE - BUS_MARGIN
    step = (high - low) / max(1, len(nets) - 1)
    levels = {net: low + index * step for index, net in enumerate(_bus_order(nets, spans))}

    # each bus goes in the row that needs the least extra track
    bus_y = {}
    for net in nets:
        def extra(row):
            y = FRAME + row * pitch_y + levels[net]
            return sum(max(0.0, y - stub_y(top)) + max(0.0, stub_y(bottom) - y)
                       for _, bottom, top in spans[net].values())
        row = min(range(rows), key=lambda row: (round(extra(row), 3), abs(row - (rows - 1) / 2)))
        bus_y[net] = snap(FRAME + row * pitch_y + levels[net])

    ports = _port_columns(spans, nets, (columns - 1) / 2)
    port_boxes = {}
    for net in nets:
        joined = len(spans[net]) > 1
        for column, (x, bottom, top) in spans[net].items():
            y0, y1 = stub_y(bottom), stub_y(top)
            if joined:
                y0, y1 = min(y0, bus_y[net]), max(y1, bus_y[net])
                _via3(cell, x, bus_y[net])
            if ports[net] == column:
                y0 = PAD / 2
            _vertical(cell, "Metal3", x, y0, y1)

            # stubs from the units of this column
            via_x = FRAME + column * pitch_x + unit.centre
            for row in range(rows):
                if grid[row][column] == net:
                    _horizontal(cell, "Metal4", via_x, x, stub_y(row))
                    _via3(cell, x, stub_y(row))
        if joined:
            xs = [x for x, _, _ in spans[net].values()]
            _horizontal(cell, "Metal4", min(xs), max(xs), bus_y[net])

        x = spans[net][ports[net]][0]
        box = rect(cell, "Metal3", x - PORT_SIDE / 2, 0, x + PORT_SIDE / 2, PORT_SIDE)
        port_boxes[net] = [("Metal3", box)]
    _check_port_spacing(port_boxes)

    # plane ports on the other three edges
    port_boxes["VSS"] = [
        ("Metal5", db.DBox(0, 0, FRAME, height)),
        ("Metal5", db.DBox(width - FRAME, 0, width, height)),
        ("Metal5", db.DBox(0, height - FRAME, width, height)),
    ]

    # Turn the whole array to put the ports on the requested edge. For left
    # and right the grid rows then run vertically.
    transform = _edge_transform(port_edge, width, height)
    if port_edge != "bottom":
        cell.transform(transform)
        port_boxes = {
            net: [(metal, transform * box) for metal, box in boxes] for net, boxes in port_boxes.items()
        }
    return cell, port_boxes


def _net_order(net):
    digits = "".join(ch for ch in net if ch.isdigit())
    stem = net.rstrip("0123456789")
    return (stem, int(digits) if digits and net.endswith(digits) else -1, net)


def _check_port_spacing(port_boxes):
    boxes = sorted(box for entries in port_boxes.values() for _, box in entries)
    for left, right in zip(boxes, boxes[1:]):
        if right.left - left.right < PORT_SPACE - 1e-6:
            raise ValueError(f"ports at x {left.left:.2f} and {right.left:.2f} are under {PORT_SPACE} um apart")
