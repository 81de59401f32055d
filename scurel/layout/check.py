# ----------------------------------------------------------------------
# check.py   Capacitor-array and matched-row checks of the layouts
# ----------------------------------------------------------------------

import math
import statistics
import sys
from pathlib import Path

import klayout.db as db

from . import matching
from .tech import LAYERS

ARRAY_SUFFIX = "_array"
DUMMY_NET = "VSS"
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


class LayoutError(Exception):
    """The layout cannot be judged."""


# ---------------------------------------------------------------- reading

def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None
    if top is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top}")
    return layout, cell


def _extract(layout, cell):
    """Nets of the metal stack, with the MIM top plates, named by top-cell labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def polygons(name):
        number, datatype = LAYERS[name]
        return l2n.make_layer(layout.layer(number, datatype), name)

    layers = {name: polygons(name) for name in STACK + ["MIM", "TopVia1", "TopMetal1"]}
    mim = layers["MIM"]
    on_mim = layers["TopVia1"] & mim
    off_mim = layers["TopVia1"] - mim
    l2n.register(on_mim, "tv1_mim")
    l2n.register(off_mim, "tv1_m5")

    for region in list(layers.values()) + [on_mim, off_mim]:
        l2n.connect(region)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["Metal5"], off_mim)
    l2n.connect(off_mim, layers["TopMetal1"])
    l2n.connect(layers["TopMetal1"], on_mim)
    l2n.connect(on_mim, mim)
    for name in STACK[::2] + ["TopMetal1"]:
        number, _ = LAYERS[name]
        texts = l2n.make_text_layer(layout.layer(number, 25), f"{name}.text")
        l2n.connect(layers[name], texts)
    l2n.extract_netlist()
    return l2n, mim


def _centres(cell, transform):
    layer = cell.layout().layer(*LAYERS["MIM"])
    centres = []
    shapes = cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        centres.append(shapes.shape().dbbox().transformed(transform * shapes.dtrans()).center())
        shapes.next()
    return centres


def units(layout, cell):
    """Every MIM of every array instance: array name -> list of (x, y, net)."""
    found = {}
    if cell.name.endswith(ARRAY_SUFFIX):
        found[cell.name] = _centres(cell, db.DCplxTrans())
    instances = cell.begin_instances_rec()
    while not instances.at_end():
        child = instances.inst_cell()
        if child.name.endswith(ARRAY_SUFFIX):
            transform = instances.dtrans() * instances.inst_dtrans()
            found[f"{child.name}@{transform.disp.x:g},{transform.disp.y:g}"] = _centres(child, transform)
        instances.next()

    # Labels of the top cell name the nets only after the hierarchy is flattened.
    cell.flatten(-1, True)
    l2n, mim = _extract(layout, cell)
    named = {}
    for key, centres in found.items():
        named[key] = []
        for centre in centres:
            net = l2n.probe_net(mim, centre)
            named[key].append((round(centre.x, 3), round(centre.y, 3), net.expanded_name() if net else ""))
    return named


# ---------------------------------------------------------------- judging

def _pitch(values):
    steps = [b - a for a, b in zip(values, values[1:]) if b - a > 1e-3]
    if not steps:
        raise LayoutError("an array needs at least two rows and two columns of units")
    return statistics.median(steps)


def judge(name, members):
    """Findings of one array, and the worst centroid offset in pitches."""
    if not members:
        return [f"{name}: no MIM units"], math.inf
    xs = sorted({x for x, _, _ in members})
    ys = sorted({y for _, y, _ in members})
    pitch_x, pitch_y = _pitch(xs), _pitch(ys)
    columns = round((xs[-1] - xs[0]) / pitch_x) + 1
    rows = round((ys[-1] - ys[0]) / pitch_y) + 1
    grid = {}
    findings = []
    for x, y, net in members:
        column = round((x - xs[0]) / pitch_x)
        row = round((y - ys[0]) / pitch_y)
        if abs(xs[0] + column * pitch_x - x) > 0.05 * pitch_x or abs(ys[0] + row * pitch_y - y) > 0.05 * pitch_y:
            findings.append(f"{name}: unit at ({x:g}, {y:g}) is off the array grid")
        grid[column, row] = net

    # dummy ring
    for column in range(columns):
        for row in range(rows):
            if column not in (0, columns - 1) and row not in (0, rows - 1):
                continue
            where = f"column {column}, row {row}"
            if (column, row) not in grid:
                findings.append(f"{name}: dummy ring incomplete, no unit at {where}")
            elif grid[column, row] != DUMMY_NET:
                findings.append(f"{name}: dummy ring broken, unit of {grid[column, row] or 'no net'} at {where}")

    # common centroid
    centre_x, centre_y = (xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2
    nodes = {}
    for x, y, net in members:
        if net != DUMMY_NET:
            nodes.setdefault(net, []).append((x, y))
    worst = 0.0
    for net, places in sorted(nodes.items()):
        if not net:
            findings.append(f"{name}: {len(places)} units on no labelled net")
            continue
        offset_x = (sum(x for x, _ in places) / len(places) - centre_x) / pitch_x
        offset_y = (sum(y for _, y in places) / len(places) - centre_y) / pitch_y
        offset = math.hypot(offset_x, offset_y)
        worst = max(worst, offset)
        if offset >= 1.0:
            findings.append(f"{name}: centroid of {net} is {offset:.3f} pitches from the array centre")
    if not nodes:
        findings.append(f"{name}: no active units")
    return findings, worst


def check(path, top=None, expect=()):
    """All findings for a layout; an empty list is a pass."""
    layout, cell = load(path, top)
    arrays = units(layout, cell)
    findings = []
    names = {key.split("@")[0] for key in arrays}
    for wanted in expect:
        if wanted not in names:
            findings.append(f"{wanted}: array not found in {cell.name}")
    if not arrays:
        findings.append(f"{cell.name}: no cell named *{ARRAY_SUFFIX}")
    report = []
    for key, members in sorted(arrays.items()):
        found, worst = judge(key, members)
        findings += found
        report.append(f"{key}: {len(members)} units, worst offset from the centre {worst:.3f} pitches")
    return findings, report


def check_matched(path, top, schematic, axis=None):
    """Findings and report lines of the matched transistor rows of a layout."""
    layout, cell = load(path, top)
    return matching.check(layout, cell, schematic, axis)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="scurel check-layout")
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--expect", default="", help="comma-separated array cells that must be present")
    parser.add_argument("--matched", metavar="SPICE",
                        help="check the matched transistor rows against this schematic instead of the arrays")
    parser.add_argument("--axis", type=float, help="mirror axis x in um, by default the centre of the drawn box")
    args = parser.parse_args(argv)
    expect = [name for name in args.expect.split(",") if name]
    try:
        findings, report = [], []
        if args.matched:
            findings, report = check_matched(args.gds, args.top, args.matched, args.axis)
        if expect or not args.matched:
            found, lines = check(args.gds, args.top, expect)
            findings, report = findings + found, report + lines
    except (LayoutError, matching.InputError) as error:
        print(f"check-layout: error: {error}")
        return 2
    for line in report:
        print(line)
    for line in findings:
        print(f"FAIL {line}")
    print(f"check-layout: {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
