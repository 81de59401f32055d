# ----------------------------------------------------------------------
# tech.py   SG13G2 layers, rules and drawing primitives
# ----------------------------------------------------------------------

import math
from pathlib import Path

import klayout.db as db

DBU = 0.001
GRID = 0.005

# ---------------------------------------------------------------- layers

LAYERS = {
    "Activ":     (1, 0),
    "NWell":     (31, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "MIM":       (36, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# ---------------------------------------------------------------- rules (um)

RULES = {
    "Metal1":    {"width": 0.16, "space": 0.18, "area": 0.09},
    "Metal2":    {"width": 0.20, "space": 0.21, "area": 0.144},
    "Metal3":    {"width": 0.20, "space": 0.21, "area": 0.144},
    "Metal4":    {"width": 0.20, "space": 0.21, "area": 0.144},
    "Metal5":    {"width": 0.20, "space": 0.21, "area": 0.144},
    "TopMetal1": {"width": 1.64, "space": 1.64, "area": 0.0},
}

# Cut size, cut space, and the enclosure by the metal below and above.
# The enclosures are the end-cap values, so a square landing is legal
# from every side.
VIAS = {
    "Via1":    {"size": 0.19, "space": 0.22, "below": 0.05, "above": 0.05},
    "Via2":    {"size": 0.19, "space": 0.22, "below": 0.05, "above": 0.05},
    "Via3":    {"size": 0.19, "space": 0.22, "below": 0.05, "above": 0.05},
    "Via4":    {"size": 0.19, "space": 0.22, "below": 0.05, "above": 0.05},
    "TopVia1": {"size": 0.42, "space": 0.42, "below": 0.10, "above": 0.42},
}

MIM_RULES = {"space": 0.60, "m5_enclosure": 0.60, "tv1_enclosure": 0.36, "tm1_space": 0.60}


def snap(value):
    """Round a coordinate in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def layer(layout, name, purpose="drawing"):
    number, datatype = LAYERS[name]
    datatype = {"drawing": datatype, "pin": 2, "text": 25}[purpose]
    return layout.layer(number, datatype)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


# ---------------------------------------------------------------- drawing

def rect(cell, name, x1, y1, x2, y2):
    """Draw a box on a drawing layer, corners in um on the grid."""
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def pin(cell, name, net, x1, y1, x2, y2):
    """Metal, pin shape and text label of one port, all in one cell."""
    box = rect(cell, name, x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), name, "pin")).insert(box)
    cell.shapes(layer(cell.layout(), name, "text")).insert(db.DText(net, box.center().x, box.center().y))
    return box


def metal_index(name):
    return METALS.index(name)


def via(cell, cut, x, y, columns=1, rows=1):
    """An array of cuts centred on (x, y) with the landings of both metals."""
    rule = VIAS[cut]
    size, space = rule["size"], rule["space"]
    pitch = size + space
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    x0, y0 = snap(x - width / 2), snap(y - height / 2)
    for i in range(columns):
        for j in range(rows):
            rect(cell, cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    below = METALS[CUTS.index(cut)]
    above = METALS[CUTS.index(cut) + 1]
    for metal, enclosure in ((below, rule["below"]), (above, rule["above"])):
        landing(cell, metal, x0 - enclosure, y0 - enclosure, x0 + width + enclosure, y0 + height + enclosure)
    return db.DBox(x0, y0, x0 + width, y0 + height)


def landing(cell, name, x1, y1, x2, y2):
    """A metal pad around cuts, grown about its centre to the least width and area."""
    rule = RULES[name]
    side = max(rule["width"], rule["area"] ** 0.5)
    grow_x = max(0.0, math.ceil((side - (x2 - x1)) / 2 / GRID) * GRID)
    grow_y = max(0.0, math.ceil((side - (y2 - y1)) / 2 / GRID) * GRID)
    return rect(cell, name, x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y)


def via_stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Cuts from metal `bottom` up to metal `top`, centred on (x, y)."""
    low, high = sorted((metal_index(bottom), metal_index(top)))
    for index in range(low, high):
        via(cell, CUTS[index], x, y, columns, rows)


def wire(cell, name, points, width):
    """A Manhattan path of one metal, square ends extended by half the width."""
    path = db.DPath([db.DPoint(snap(x), snap(y)) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(cell.layout(), name)).insert(path.polygon())


# ---------------------------------------------------------------- files

def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def drawn_box(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout.cell(name).dbbox()
