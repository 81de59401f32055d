# ----------------------------------------------------------------------
# arrays.py   Small synthetic capacitor arrays for the layout check
# ----------------------------------------------------------------------

from scurel.layout import tech

SIDE = 4.0
PITCH_X = 6.0
PITCH_Y = 7.0


def ring_grid(inner, columns, rows):
    """Place `inner` (a dict (column, row) -> net, 1-based) inside a dummy ring."""
    grid = {}
    for column in range(columns + 2):
        for row in range(rows + 2):
            grid[column, row] = "VSS"
    grid.update(inner)
    return grid


def interleaved(nets, columns, rows):
    """Point-symmetric interleave of nets over the inner columns x rows."""
    inner = {}
    places = [(column, row) for row in range(1, rows + 1) for column in range(1, columns + 1)]
    half = places[: len(places) // 2]
    for index, (column, row) in enumerate(half):
        net = nets[index % len(nets)]
        inner[column, row] = net
        inner[columns + 1 - column, rows + 1 - row] = net
    return inner


def write(path, grid, name="test_array", missing=()):
    """A top cell holding one array cell; each unit's plate carries its net as a label."""
    layout = tech.new_layout()
    top = layout.create_cell("top")
    array = layout.create_cell(name)
    for (column, row), net in grid.items():
        if (column, row) in missing:
            continue
        x, y = column * PITCH_X, row * PITCH_Y
        tech.rect(array, "Metal5", x - 0.6, y - 0.6, x + SIDE + 0.6, y + SIDE + 0.6)
        tech.rect(array, "MIM", x, y, x + SIDE, y + SIDE)
        tech.rect(array, "TopVia1", x + 1.0, y + 1.0, x + 1.42, y + 1.42)
        tech.rect(array, "TopMetal1", x, y, x + SIDE, y + SIDE)
        tech.pin(array, "TopMetal1", net, x + 2.0, y + 2.0, x + 3.0, y + 3.0)
    top.insert(tech.db.DCellInstArray(array.cell_index(), tech.db.DTrans(10.0, 20.0)))
    layout.write(str(path))
    return path
