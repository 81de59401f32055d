# ----------------------------------------------------------------------
# test_layout_phases.py   Phase generator layout from a small record
# ----------------------------------------------------------------------

import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from scurel.__main__ import main
from scurel.layout import generator, switches

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "phases_small.json"
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0), "pSD": (14, 0),
         "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0)}


@pytest.fixture(scope="module")
def sizes():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def drawn(sizes, tmp_path_factory):
    path = tmp_path_factory.mktemp("phases") / "csbpf_phases.gds"
    generator.write_phases(sizes, path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("csbpf_phases")


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[name])))


def leaf(layout, prefix):
    names = [cell.name for cell in layout.each_cell() if cell.name.startswith(prefix)]
    assert names, f"no cell {prefix}*"
    return layout.cell(names[0])


# ---------------------------------------------------------------- devices

def test_driver_stage_has_the_record_sizes(drawn, sizes):
    layout, _ = drawn
    stage = leaf(layout, "csbpf_stage1_t")
    gates = sorted((region(layout, stage, "Activ") & region(layout, stage, "GatPoly")).each(),
                   key=lambda polygon: polygon.bbox().center().y)
    middle = (gates[0].bbox().center().y + gates[-1].bbox().center().y) / 2
    for kind, found in (("n", [g for g in gates if g.bbox().center().y < middle]),
                        ("p", [g for g in gates if g.bbox().center().y > middle])):
        size = sizes["driver"]["stages"][0][kind]
        assert len(found) == size["fingers"]
        for gate in found:
            box = gate.bbox()
            assert box.width() * layout.dbu == pytest.approx(size["l_um"])
            assert box.height() * layout.dbu == pytest.approx(size["w_um"] / size["fingers"])


def test_every_gate_is_wholly_nmos_or_pmos(drawn):
    layout, top = drawn
    gates = region(layout, top, "Activ") & region(layout, top, "GatPoly")
    pmos = region(layout, top, "NWell") & region(layout, top, "pSD")
    inside = gates.inside(pmos)
    outside = gates.outside(region(layout, top, "NWell")).outside(region(layout, top, "pSD"))
    assert inside.count() > 0 and outside.count() > 0
    assert inside.count() + outside.count() == gates.count()


def test_driver_and_gate_rows_are_the_same_in_every_slice(drawn):
    layout, top = drawn
    kinds = [layout.cell(instance.cell_index).name for instance in top.each_inst()
             if layout.cell(instance.cell_index).name.startswith("csbpf_phases_slice")]
    assert sorted(kinds) == ["csbpf_phases_slice"] * 7 + ["csbpf_phases_slice_set"]
    index = 1
    while layout.has_cell(f"csbpf_phases_slice_row{index}"):
        reset = layout.cell(f"csbpf_phases_slice_row{index}")
        other = layout.cell(f"csbpf_phases_slice_set_row{index}")
        assert db.LayoutDiff().compare(reset, other, db.LayoutDiff.SmartCellMapping)
        index += 1
    assert index > 1


# ---------------------------------------------------------------- outputs

def test_outputs_leave_on_one_edge_in_order_at_the_trunk_pitch(drawn):
    layout, top = drawn
    texts = {text.text_string: text for text in top.shapes(layout.layer(30, 25)).each() if text.is_text()}
    pins = [box.to_dtype(layout.dbu) for box in db.Region(top.shapes(layout.layer(30, 2))).each()]
    places = {}
    for k in range(8):
        where = texts[f"P{k}"].text_dpos
        places[k] = next(box.bbox() for box in pins if box.bbox().contains(where))
    edge = top.dbbox().top
    assert all(abs(box.top - edge) < 1e-6 for box in places.values())
    xs = [places[k].center().x for k in range(8)]
    assert xs == sorted(xs)
    pitch = switches.TRUNK + switches.TRUNK_SPACE
    assert all(abs(b - a - pitch) < 1e-6 for a, b in zip(xs, xs[1:]))
    assert all(abs(box.width() - switches.TRUNK) < 1e-6 for box in places.values())


def test_output_lines_have_one_length(drawn):
    """Each line is one width per metal, so equal areas on Metal3 to Metal5 are equal lengths."""
    layout, top = drawn
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*LAYER[name]), name)
              for name in ("Metal3", "Via3", "Metal4", "Via4", "Metal5")}
    labels = extractor.make_text_layer(layout.layer(30, 25), "labels")
    for name in ("Metal3", "Metal4", "Metal5"):
        extractor.connect(layers[name])
    for cut, below, above in (("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5")):
        extractor.connect(layers[cut], layers[below])
        extractor.connect(layers[cut], layers[above])
    extractor.connect(layers["Metal3"], labels)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name("csbpf_phases")

    areas = {}
    for k in range(8):
        net = circuit.net_by_name(f"P{k}")
        assert net is not None
        areas[k] = [extractor.shapes_of_net(net, layers[name], True).area() for name in ("Metal3", "Metal4", "Metal5")]
    assert all(value > 0 for value in areas[0])
    assert all(areas[k] == areas[0] for k in range(8))


# ---------------------------------------------------------------- bad sizes

def test_missing_sizes_fail_plainly(tmp_path, capsys):
    with pytest.raises(generator.LayoutError, match="no phase generator sizes"):
        generator.read_sizes(tmp_path / "phases.json")
    assert main(["layout-phases", "--phases", str(tmp_path / "phases.json"), "--out", str(tmp_path / "x.gds")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("scurel: no phase generator sizes") and "Traceback" not in error
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("text, message", [
    ('{"cells": {"latch_input": ', "is not JSON"),
    ('[1, 2, 3]', "no cells and driver sections"),
    ('{"cells": {}, "driver": {"stages": []}}', "no n and p entry for"),
])
def test_garbled_sizes_fail_plainly(tmp_path, capsys, text, message):
    path = tmp_path / "phases.json"
    path.write_text(text)
    assert main(["layout-phases", "--phases", str(path), "--out", str(tmp_path / "x.gds")]) == 2
    error = capsys.readouterr().err
    assert message in error and "Traceback" not in error
    assert not (tmp_path / "x.gds").exists()


def test_even_driver_and_narrow_finger_fail_plainly(sizes):
    even = json.loads(json.dumps(sizes))
    even["driver"]["stages"] *= 2
    with pytest.raises(generator.LayoutError, match="odd number of stages"):
        generator.write_phases(even, "unused.gds")
    narrow = json.loads(json.dumps(sizes))
    narrow["cells"]["latch_keeper"]["n"] = {"w_um": 0.5, "l_um": 0.13, "fingers": 2}
    with pytest.raises(generator.LayoutError, match="holds a contact"):
        generator.write_phases(narrow, "unused.gds")


# ---------------------------------------------------------------- make

@pytest.mark.parametrize("sized", [True, False])
def test_forced_layout_keeps_the_sizes_already_made(tmp_path, sized):
    """make -B layout, as the planted faults run it, sizes the generator only when no sizes exist."""
    for name in ("Makefile", "pyproject.toml", "requirements.txt"):
        shutil.copy2(ROOT / name, tmp_path / name)
    for name in ("scurel", "templates", "signoff"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    if sized:
        (tmp_path / "build/csbpf").mkdir(parents=True)
        (tmp_path / "build/csbpf/phases.json").write_text("{}\n")
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run = subprocess.run(["make", "--no-print-directory", "-n", "-B", "layout"], cwd=tmp_path, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "scurel layout-phases" in run.stdout
    assert ("scurel phases " in run.stdout) is not sized


# ---------------------------------------------------------------- wiring against the extraction

def test_phase_line_wiring_against_its_extraction(tmp_path):
    """The drawn estimate of every phase line within 20% of Magic's extraction of the same drawing."""
    from scurel import parasitics
    case = json.loads((Path(__file__).parent / "cases" / "phases_line_wiring.json").read_text())
    path = generator.write_phases(case["phases"], tmp_path / "csbpf_phases.gds")
    layout = db.Layout()
    layout.read(str(path))
    rules = parasitics.load_rules(parasitics.rule_path("ihp-sg13g2"))
    wiring = parasitics.wiring_ff(layout, layout.cell("csbpf_phases"), rules)
    for line, extracted in case["wiring_ff"].items():
        assert abs(wiring[line] / extracted - 1) <= 0.20, f"{line}: {wiring[line]:.2f} fF against {extracted:.2f} fF"
