# ----------------------------------------------------------------------
# top.py   Floorplan and wiring of the charge-sharing core
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from . import caps, router, switches, tech

PHASES = 8
CHANNEL_WIDTH = 0.5
CHANNEL_SPACE = 0.3
VSS_WIDTH = 2.0
VSS_GAP = 2.0
TRUNK_GAP = VSS_WIDTH + 2 * VSS_GAP

HISTORY = [f"H{h}" for h in range(PHASES)]
ROTATING = [f"R{j}" for j in range(PHASES)]


def _shift(ports, dx, dy):
    return {net: [(metal, box.moved(db.DVector(dx, dy))) for metal, box in places]
            for net, places in ports.items()}


def _edge(places, side, cell_box):
    """The port boxes that touch one side of a placed cell."""
    test = {
        "left": lambda box: abs(box.left - cell_box.left) < 1e-3,
        "right": lambda box: abs(box.right - cell_box.right) < 1e-3,
        "bottom": lambda box: abs(box.bottom - cell_box.bottom) < 1e-3,
        "top": lambda box: abs(box.top - cell_box.top) < 1e-3,
    }[side]
    return [(metal, box) for metal, box in places if test(box)]


def build(record, layout=None):
    layout = layout or tech.new_layout()
    core = layout.create_cell("csbpf_core")
    size = record["caps"]
    rotation, mixer = record["switches"]["rotation"], record["switches"]["mixer"]

    # blocks, with the matrix rows stacked in the order of the C_R ports so
    # that no two rotating-node routes cross
    history, history_ports = caps.cap_array(
        layout, "csbpf_ch_array", caps.centroid_grid(HISTORY, size["ch_units"]), size["unit_side_um"], port_edge="bottom")
    rotating, rotating_ports = caps.cap_array(
        layout, "csbpf_cr_array", caps.centroid_grid(ROTATING, size["cr_units"]), size["unit_side_um"], port_edge="left")
    order = sorted(range(PHASES), key=lambda j: rotating_ports[f"R{j}"][0][1].center().y)
    matrix, matrix_ports = switches.switch_matrix(
        layout, rotation["finger_um"], rotation["fingers"], mixer["finger_um"], mixer["fingers"],
        record["switches"]["length_um"], rotation_order=order)

    # placement: matrix at the origin, C_R array to its right, C_H array above both
    matrix_box = matrix.dbbox()
    rotating_box = rotating.dbbox()
    history_box = history.dbbox()
    rotating_at = db.DVector(
        tech.snap(matrix_box.right + router.span(PHASES, CHANNEL_WIDTH, CHANNEL_SPACE) - rotating_box.left),
        tech.snap(max(matrix_box.center().y - rotating_box.center().y, matrix_box.bottom - rotating_box.bottom)))
    below_history = max(matrix_box.top, rotating_box.top + rotating_at.y)
    history_at = db.DVector(tech.snap(matrix_box.left - TRUNK_GAP - history_box.left),
                            tech.snap(below_history + router.span(PHASES, CHANNEL_WIDTH, CHANNEL_SPACE) - history_box.bottom))
    core.insert(db.DCellInstArray(matrix.cell_index(), db.DTrans()))
    core.insert(db.DCellInstArray(rotating.cell_index(), db.DTrans(rotating_at)))
    core.insert(db.DCellInstArray(history.cell_index(), db.DTrans(history_at)))
    rotating_ports = _shift(rotating_ports, rotating_at.x, rotating_at.y)
    history_ports = _shift(history_ports, history_at.x, history_at.y)
    placed_rotating = rotating_box.moved(rotating_at)
    placed_history = history_box.moved(history_at)

    # rotating nodes: matrix right edge to the C_R array's left edge
    connections = [(net, _edge(matrix_ports[net], "right", matrix_box)[0],
                    _edge(rotating_ports[net], "left", placed_rotating)[0]) for net in ROTATING]
    tracks = router.channel(core, connections, matrix_box.right, placed_rotating.left, vertical=False,
                            width=CHANNEL_WIDTH, space=CHANNEL_SPACE)
    labels = dict(tracks)

    # history nodes: matrix top edge to the C_H array's bottom edge
    connections = [(net, _edge(matrix_ports[net], "top", matrix_box)[0],
                    _edge(history_ports[net], "bottom", placed_history)[0]) for net in HISTORY]
    tracks = router.channel(core, connections, below_history, placed_history.bottom, vertical=True,
                            width=CHANNEL_WIDTH, space=CHANNEL_SPACE)
    labels.update(tracks)

    # ground
    trunk = _ground(core, matrix_box, matrix_ports["VSS"], placed_rotating, rotating_ports["VSS"],
                    placed_history, history_ports["VSS"])
    tech.pin(core, "Metal5", "VSS", trunk.left, trunk.bottom, trunk.right, trunk.bottom + VSS_WIDTH)

    # pins
    for net in ["M_P", "M_N"] + [f"P{k}" for k in range(PHASES)]:
        labels[net] = _edge(matrix_ports[net], "bottom", matrix_box)[0]
    for net, (metal, box) in labels.items():
        tech.pin(core, metal, net, box.left, box.bottom, box.right, box.top)
    return layout, core


def _ground(cell, matrix_box, matrix_vss, rotating_box, rotating_vss, history_box, history_vss):
    """A Metal5 trunk left of the matrix, joined to every ground port; returns the trunk."""
    right = tech.snap(history_box.left - VSS_GAP)
    left = right - VSS_WIDTH
    bottom = tech.snap(min(matrix_box.bottom, rotating_box.bottom) - VSS_GAP - VSS_WIDTH)
    history_edge = [box for metal, box in history_vss if abs(box.left - history_box.left) < 1e-3]
    if not history_edge:
        raise ValueError("the C_H array has no ground port on its left edge")
    top = tech.snap(history_edge[0].bottom + VSS_WIDTH)
    trunk = tech.rect(cell, "Metal5", left, bottom, right, top)
    tech.rect(cell, "Metal5", left, top - VSS_WIDTH, history_edge[0].right, top)

    # matrix ties, from the left edge down onto the trunk
    for metal, box in matrix_vss:
        if abs(box.left - matrix_box.left) > 1e-3:
            continue
        centre = box.center().y
        tech.rect(cell, metal, left + VSS_WIDTH / 2 - 0.25, box.bottom, box.left + 0.01, box.top)
        tech.via_stack(cell, left + VSS_WIDTH / 2, centre, metal, "Metal5")

    # C_R array, by a strap under the matrix into its bottom edge
    rotating_edge = [box for metal, box in rotating_vss if abs(box.bottom - rotating_box.bottom) < 1e-3]
    if not rotating_edge:
        raise ValueError("the C_R array has no ground port on its bottom edge")
    x = tech.snap(rotating_edge[0].center().x)
    tech.rect(cell, "Metal5", left, bottom, x + VSS_WIDTH / 2, bottom + VSS_WIDTH)
    tech.rect(cell, "Metal5", x - VSS_WIDTH / 2, bottom, x + VSS_WIDTH / 2, rotating_edge[0].top)
    return trunk


def write_core(record, path):
    layout, core = build(record)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
