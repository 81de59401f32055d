# ----------------------------------------------------------------------
# router.py   Channel router on a fixed track grid
# ----------------------------------------------------------------------

import klayout.db as db

from . import tech

LANDING = 1.0     # room for a via stack between a channel edge and its nearest track


class RouteError(Exception):
    """A channel that cannot hold its connections."""


def _frame(vertical):
    """Map (along, across) channel coordinates to layout (x, y)."""
    if vertical:
        return lambda along, across: (along, across)
    return lambda along, across: (across, along)


def _along(box, vertical):
    return box.center().x if vertical else box.center().y


def span(count, width=0.5, space=0.3, margin=1.0):
    """Channel width that `count` tracks need, landings at both edges included."""
    return 2 * (margin + LANDING) + count * width + (count - 1) * space


def channel(cell, connections, low, high, vertical=True, width=0.5, space=0.3,
            layers=("Metal3", "Metal4", "Metal5"), margin=1.0):
    """Route each (net, low port, high port) across a channel from `low` to `high`.

    Ports are (metal, DBox) on the channel's two edges. Each net gets its own
    track on layers[1]; the leg from the low edge runs on layers[0] and the
    leg from the high edge on layers[2], so legs never cross legs. Returns
    net -> (metal, track box), a place for the net's label.
    """
    point = _frame(vertical)
    low_leg, track_layer, high_leg = layers
    pitch = width + space
    need = span(len(connections), width, space, margin)
    if need > high - low + 1e-6:
        raise RouteError(f"{len(connections)} tracks need {need:.2f} um, the channel is {high - low:.2f} um")
    first = low + margin + LANDING + width / 2

    tracks = {}
    for index, (net, (low_metal, low_box), (high_metal, high_box)) in enumerate(connections):
        across = tech.snap(first + index * pitch)
        start, end = tech.snap(_along(low_box, vertical)), tech.snap(_along(high_box, vertical))

        # low leg, from the port edge to the track
        entry = low + margin / 2
        _stub(cell, low_metal, low_box, entry, vertical, width, facing_high=True)
        _stack(cell, low_metal, low_leg, point(start, entry))
        tech.wire(cell, low_leg, [point(start, entry), point(start, across)], width)
        _stack(cell, low_leg, track_layer, point(start, across))

        # track
        tech.wire(cell, track_layer, [point(start, across), point(end, across)], width)
        tracks[net] = (track_layer, db.DBox(*point(min(start, end), across - width / 2),
                                            *point(max(start, end), across + width / 2)))

        # high leg, from the track to the port edge
        exit_ = high - margin / 2
        _stack(cell, track_layer, high_leg, point(end, across))
        tech.wire(cell, high_leg, [point(end, across), point(end, exit_)], width)
        _stack(cell, high_leg, high_metal, point(end, exit_))
        _stub(cell, high_metal, high_box, exit_, vertical, width, facing_high=False)
    return tracks


def _stub(cell, metal, box, across, vertical, width, facing_high):
    """Extend a port on its own metal from the cell edge to `across`.

    The stub starts at the port's outer edge, never inside the cell, and is
    no wider than the port, so it cannot crowd the cell's own wiring.
    """
    if vertical:
        lo, hi, centre, extent = box.bottom, box.top, box.center().x, box.width()
    else:
        lo, hi, centre, extent = box.left, box.right, box.center().y, box.height()
    edge = hi if facing_high else lo
    half = min(width, extent) / 2
    near, far = sorted((edge, across + (half if facing_high else -half)))
    if vertical:
        tech.rect(cell, metal, centre - half, near, centre + half, far)
    else:
        tech.rect(cell, metal, near, centre - half, far, centre + half)


def _stack(cell, lower, upper, where):
    if lower != upper:
        tech.via_stack(cell, where[0], where[1], lower, upper)
