# ----------------------------------------------------------------------
# test_gmid.py   gm/ID tables against ngspice and hand values
# ----------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from scurel import corners, gmid, spice

CASES = Path(__file__).resolve().parent / "cases" / "gmid"


# ---------------------------------------------------------------- ngspice

@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    manifest = gmid.sweep(folder, jobs=2, corners=("tt",), lengths=(0.13,))
    return folder, manifest


def drain_current(folder, cell, vgs, vds, vsource=0.0, vbody=0.0):
    """Drain current of the reference device at tt from its own operating point."""
    deck = (f"Drain current at one bias\n{corners.get('tt').lib_lines()}\n"
            f"vg g 0 {vgs:.6f}\nvd d 0 {vds:.6f}\nvs s 0 {vsource:.6f}\nvb b 0 {vbody:.6f}\n"
            f"xm d g s b {cell} w={gmid.WIDTH:g}u l=0.13u ng={gmid.FINGERS}\n"
            ".control\nset num_threads=1\nset rndseed=1\nop\nlet drain = -i(vd)\nprint drain\n.endc\n.end\n")
    folder.mkdir(parents=True)
    (folder / "bias.sp").write_text(deck)
    return spice.run(folder / "bias.sp", folder)["drain"]


def test_unknown_kit_is_refused_before_any_run(tmp_path, capsys):
    tables = tmp_path / "tables"
    assert gmid.main(["--kit", "nokit", "--out", str(tables)]) == 2
    assert "scurel gmid: unknown kit 'nokit'; known: ihp-sg13g2" in capsys.readouterr().err
    assert not tables.exists()


def test_unknown_kit_in_pdk_is_refused_before_any_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    tables = tmp_path / "tables"
    assert gmid.main(["--out", str(tables)]) != 0
    assert "unknown kit 'nokit'; known: ihp-sg13g2" in capsys.readouterr().err
    assert not tables.exists()


def test_manifest(swept):
    folder, manifest = swept
    assert manifest["kit"] == gmid.KIT and manifest["core_minutes"] > 0
    assert json.loads((folder / "manifest.json").read_text())["tables"] == ["nmos_tt.json", "pmos_tt.json"]


def test_gm_id_against_a_finite_difference(swept, tmp_path):
    folder, _ = swept
    table = gmid.load("nmos", "tt", folder)
    vgs = table.vgs_at("gm_id", 12, 0.13, 0.3)
    upper = drain_current(tmp_path / "upper", "sg13_lv_nmos", vgs + 1e-3, 0.3)
    lower = drain_current(tmp_path / "lower", "sg13_lv_nmos", vgs - 1e-3, 0.3)
    difference = (upper - lower) / 2e-3 / ((upper + lower) / 2)
    assert table.value("gm_id", 0.13, 0.3, vgs) == pytest.approx(12, rel=1e-6)
    assert difference == pytest.approx(12, rel=0.02)


def test_on_resistance_against_an_operating_point(swept, tmp_path):
    folder, _ = swept
    current = drain_current(tmp_path / "on", "sg13_lv_nmos", 1.2, 0.310, vsource=0.305)
    simulated = 0.005 / current * gmid.WIDTH
    assert gmid.ron_ohm_um("tt", 0.305, 0.13, folder) == pytest.approx(simulated, rel=0.02)


def test_pmos_magnitudes(swept):
    table = gmid.load("pmos", "tt", swept[0])
    for quantity, values in table.quantities.items():
        assert np.all(values > 0), quantity
    on, off = table.value("id_w", 0.13, 0.9, 1.2), table.value("id_w", 0.13, 0.9, 0.0)
    assert on > 1e-5 and on > 1e4 * off


# ---------------------------------------------------------------- reader

@pytest.fixture
def hand():
    return gmid.load("nmos", "tt", CASES)


def test_interpolation_between_grid_points(hand):
    assert hand.value("id_w", 0.2225, 0.4, 0.42) == pytest.approx(2.8e-6, rel=1e-9)
    assert hand.value("gm_id", 0.13, 0.3, 0.55) == pytest.approx(14)
    assert hand.ron_ohm_um(0.25) == pytest.approx(1200)
    assert hand.ron_ohm_um(0.35, 0.315) == pytest.approx(2125)


@pytest.mark.parametrize("length, vds, vgs", [(0.1299, 0.3, 0.5), (0.5001, 0.3, 0.5), (0.13, 0.2999, 0.5),
                                              (0.13, 0.6001, 0.5), (0.13, 0.3, 0.2999), (0.13, 0.3, 0.7001)])
def test_lookup_outside_the_grid(hand, length, vds, vgs):
    with pytest.raises(gmid.GmidError, match="outside"):
        hand.value("id_w", length, vds, vgs)


def test_on_resistance_outside_the_grid(hand):
    with pytest.raises(gmid.GmidError, match="outside"):
        hand.ron_ohm_um(0.4001)
    with pytest.raises(gmid.GmidError, match="outside"):
        hand.ron_ohm_um(0.3, 0.1299)


def test_inverse_lookup(hand):
    # gm/ID rises for one step and falls for three, fT the other way round
    assert hand.vgs_at("gm_id", 15, 0.13, 0.3) == pytest.approx(0.525)
    assert hand.vgs_at("gm_id", 20, 0.13, 0.3) == pytest.approx(0.4)
    assert hand.vgs_at("gm_id", 8, 0.13, 0.3) == pytest.approx(0.7)
    assert hand.vgs_at("ft", 3.8e9, 0.13, 0.3) == pytest.approx(0.58)
    for quantity, target in [("gm_id", 20.01), ("gm_id", 7.99), ("ft", 4.01e9), ("id_w", 16.01e-6)]:
        with pytest.raises(gmid.GmidError, match="not reached"):
            hand.vgs_at(quantity, target, 0.13, 0.3)


@pytest.mark.parametrize("row, stretch", [([1, 2, 3, 4, 3], (0, 3)), ([4, 3, 2, 1, 2], (0, 3)),
                                          ([1, 2, 1, 0, -1], (1, 4)), ([3, 4, 3, 2, 1], (1, 4)),
                                          ([1, 2, 3, 2, 1], (0, 2))])
def test_longest_stretch(row, stretch):
    assert gmid._stretch(np.array(row, dtype=float)) == stretch


def test_flat_curve_has_no_stretch():
    with pytest.raises(gmid.GmidError, match="no monotonic"):
        gmid._stretch(np.ones(5))


# ---------------------------------------------------------------- bad tables

def broken(tmp_path, change):
    data = json.loads((CASES / "nmos_tt.json").read_text())
    change(data)
    (tmp_path / "nmos_tt.json").write_text(json.dumps(data))
    return tmp_path


def test_missing_table(tmp_path):
    with pytest.raises(gmid.GmidError, match="no table"):
        gmid.load("nmos", "tt", tmp_path)


def test_garbled_table(tmp_path):
    (tmp_path / "nmos_tt.json").write_text((CASES / "nmos_tt.json").read_text()[:300])
    with pytest.raises(gmid.GmidError, match="not JSON"):
        gmid.load("nmos", "tt", tmp_path)


def test_missing_quantity(tmp_path, hand):
    folder = broken(tmp_path, lambda data: data["quantities"].pop("ft"))
    with pytest.raises(gmid.GmidError, match="holds no ft"):
        gmid.load("nmos", "tt", folder)
    with pytest.raises(gmid.GmidError, match="no quantity"):
        hand.value("gain", 0.13, 0.3, 0.5)


def test_missing_on_resistance(tmp_path):
    with pytest.raises(gmid.GmidError, match="incomplete"):
        gmid.load("nmos", "tt", broken(tmp_path, lambda data: data.pop("ron")))


def test_other_kit(tmp_path):
    folder = broken(tmp_path, lambda data: data.update(kit="nokit"))
    with pytest.raises(gmid.GmidError, match="nokit"):
        gmid.load("nmos", "tt", folder)


def test_wrong_shape(tmp_path):
    folder = broken(tmp_path, lambda data: data["quantities"]["gm_id"][0][0].pop())
    with pytest.raises(gmid.GmidError, match="shape"):
        gmid.load("nmos", "tt", folder)


def test_table_of_another_corner(tmp_path):
    shutil.copy(CASES / "nmos_tt.json", tmp_path / "nmos_slow.json")
    with pytest.raises(gmid.GmidError, match="not nmos at slow"):
        gmid.load("nmos", "slow", tmp_path)


def test_garbled_sweep_output(tmp_path):
    (tmp_path / "sweep.dat").write_text(" v-sweep v(g)\n 0.0 0.0\n 0.005 zero\n")
    with pytest.raises(gmid.GmidError):
        gmid._columns(tmp_path / "sweep.dat")
    with pytest.raises(gmid.GmidError):
        gmid._columns(tmp_path / "missing.dat")
