# ----------------------------------------------------------------------
# test_layout_gm.py   gm-cell layout against the design record
# ----------------------------------------------------------------------

import copy
from collections import Counter

import klayout.db as db
import pytest

from scurel.layout import gm

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0), "pSD": (14, 0),
         "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal3": (30, 0), "Metal3.pin": (30, 2)}
DUMMIES = 2


@pytest.fixture(scope="module")
def drawn(record):
    layout, cell, info = gm.build(record)
    return layout, cell, info


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[name]))).merged()


def gates(layout, cell):
    return region(layout, cell, "Activ") & region(layout, cell, "GatPoly")


def band(layout, cell, name, low, high):
    window = db.Region(db.Box(cell.bbox().left, round(low * 1000), cell.bbox().right, round(high * 1000)))
    return region(layout, cell, name) & window


def finger_sizes(layout, cell, low, high):
    window = db.Region(db.Box(cell.bbox().left, round(low * 1000), cell.bbox().right, round(high * 1000)))
    found = Counter()
    for polygon in (gates(layout, cell) & window).each():
        box = polygon.bbox()
        found[round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)] += 1
    return found


# ---------------------------------------------------------------- devices

@pytest.mark.parametrize("rows, part, where", [
    (("inverter_n0", "inverter_n1"), "nmos", "gm_cell"),
    (("inverter_p0", "inverter_p1"), "pmos", "gm_cell"),
    (("cm",), "cm", "gm_cell"),
    (("tail",), "tail", "bias"),
])
def test_paired_fingers_have_the_record_sizes(drawn, record, rows, part, where):
    layout, cell, info = drawn
    entry = record[where][part]
    width = gm.snap(entry["w_um"] / entry["fingers"])
    count = Counter()
    for name in rows:
        count += finger_sizes(layout, cell, *info["matched"][name])
    assert count[width, entry["length_um"]] == 2 * entry["fingers"] + DUMMIES * len(rows)
    assert abs(width * entry["fingers"] - entry["w_um"]) / entry["w_um"] < 0.01


def test_sense_pairs_have_their_dummies(drawn, record):
    layout, cell, info = drawn
    entry = record["bias"]["sense"]
    width = gm.snap(entry["w_um"] / entry["fingers"])
    count = finger_sizes(layout, cell, *info["matched"]["sense"])
    assert count[width, entry["length_um"]] == 4 * entry["fingers"] + 2 * DUMMIES


def test_every_gate_is_wholly_nmos_or_pmos(drawn):
    layout, cell, _ = drawn
    p_type = region(layout, cell, "NWell") & region(layout, cell, "pSD")
    n_type = region(layout, cell, "NWell") | region(layout, cell, "pSD")
    for polygon in gates(layout, cell).each():
        gate = db.Region(polygon)
        assert (gate - p_type).is_empty() or (gate & n_type).is_empty(), f"gate at {polygon.bbox()} is mixed"


def test_matched_rows_are_mirror_images(drawn):
    layout, cell, info = drawn
    flip = db.Trans(db.Trans.M90)
    for name, (low, high) in info["matched"].items():
        for layer in ("Activ", "GatPoly"):
            shapes = band(layout, cell, layer, low, high)
            assert not shapes.is_empty()
            assert (shapes ^ shapes.transformed(flip)).is_empty(), f"{layer} of {name} is not symmetric"


# ---------------------------------------------------------------- pins

def pin_box(layout, cell, metal, net):
    text = layout.layer(LAYER[metal][0], 25)
    for shape in cell.shapes(text).each():
        if shape.is_text() and shape.text_string == net:
            point = shape.text.trans.disp
            for pin in region(layout, cell, f"{metal}.pin").each():
                if pin.bbox().contains(point):
                    return pin.bbox()
    raise AssertionError(f"no {net} pin on {metal}")


def test_outputs_leave_on_the_top_edge(drawn):
    layout, cell, _ = drawn
    top = cell.bbox().top
    m_n = pin_box(layout, cell, "Metal2", "M_N")
    m_p = pin_box(layout, cell, "Metal3", "M_P")
    for box in (m_n, m_p):
        assert box.top == top
        assert box.width() == 500
    assert m_n.right < 0 < m_p.left
    assert m_n.left == -m_p.right
    assert m_p.left - m_n.right == 400


# ---------------------------------------------------------------- refusals

def test_an_odd_finger_count_is_refused(record):
    odd = copy.deepcopy(record)
    odd["gm_cell"]["nmos"]["fingers"] += 1
    with pytest.raises(gm.LayoutError, match="must be even"):
        gm.build(odd)
