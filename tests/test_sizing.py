# ----------------------------------------------------------------------
# test_sizing.py   First-cut sizes, targets and the core schematic
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from scurel import filter as csfilter
from scurel import model, netlist, sizing, spice

ROOT = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------- ratio solve

def test_design_point_ratio():
    a = csfilter.solve_ratio_88(20e6, 1.6e9)
    assert a == pytest.approx(0.89221, abs=1e-5)
    assert csfilter.centre_88(a, 1.6e9) == pytest.approx(20e6, rel=1e-9)


@pytest.mark.parametrize("f_if, fs", [(200e6, 1.6e9), (201e6, 1.6e9), (0.0, 1.6e9), (-1e6, 1.6e9), (20e6, 0.0)])
def test_unreachable_if_is_refused(f_if, fs):
    with pytest.raises(csfilter.TargetError):
        csfilter.solve_ratio_88(f_if, fs)


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(csfilter.TargetError):
        sizing.first_cut(kit="nokit")


@pytest.mark.parametrize("targets", [{"gain_db": 0}, {"gain_db": 40}, {"fs_hz": 0.05e9}, {"fs_hz": 3.3e9}])
def test_out_of_range_targets_are_refused(targets):
    with pytest.raises(csfilter.TargetError):
        sizing.first_cut(**targets)


@pytest.mark.parametrize("gain_db", [4.0, 20.0])
def test_unreachable_gain_is_refused(gain_db):
    # 4 dB outgrows the array allowance, 20 dB asks for a unit too small to contact
    with pytest.raises(csfilter.TargetError):
        sizing.first_cut(gain_db=gain_db)


def test_refused_target_writes_no_record(tmp_path):
    from scurel.__main__ import main
    record = tmp_path / "design.json"
    assert main(["design", "--if", "250e6", "--record", str(record)]) != 0
    assert not record.exists()


# ---------------------------------------------------------------- first cut

def test_first_cut_sizes():
    record = sizing.first_cut()
    caps = record["caps"]
    assert caps["cr_units"] == 6
    assert 55 <= caps["ch_units"] <= 61
    assert caps["unit_ff"] == pytest.approx(60, rel=0.06)
    assert abs(caps["fc_first_cut_error_pct"]) < 1.0
    assert record["switches"]["rotation"]["w_um"] == 13.0


@pytest.mark.parametrize("gain_db, c_tot_pf", [(10.0, 5.080), (12.0, 4.035)])
def test_c_tot_from_the_wanted_gain(gain_db, c_tot_pf):
    # hand value: 8.568 x 3 mS x 625 ps / 10^(gain/20)
    a = csfilter.solve_ratio_88(20e6, 1.6e9)
    c_tot, closed = sizing.solve_c_tot(a, 20e6, 1.6e9, 3e-3, gain_db)
    assert c_tot * 1e12 == pytest.approx(c_tot_pf, abs=0.002)
    assert c_tot == pytest.approx(closed, rel=1e-4)


def test_drawn_core_prediction_carries_the_losses():
    record = sizing.first_cut()
    ideal = sizing.model_core(record, c_m=0.0, g_o=0.0, settle=0.0)
    predicted = sizing.predict(record)
    assert predicted["gain_db"] < model.gain_db(ideal, 20e6) - 0.5
    assert predicted["image_rejection_db"] < model.image_rejection_db(ideal, 20e6)


def test_unit_side_inverts_unit_cap():
    side = sizing.unit_side_um(60.0)
    assert sizing.unit_cap_ff(side) == pytest.approx(60.0, abs=0.15)
    # hand value: 1.5 fF/um2 x 6.3 um x 6.3 um plus 0.04 fF/um x 25.2 um
    assert sizing.unit_cap_ff(6.3) == pytest.approx(60.543, abs=1e-3)


def test_drain_estimate_against_ngspice(tmp_path):
    figures = spice.run(ROOT / "benches/off_switch_drain.sp", tmp_path)
    assert sizing.switch_drain_ff(13.0, 2) == pytest.approx(figures["drain_ff"], rel=0.05)


# ---------------------------------------------------------------- schematic

def test_core_schematic_connections():
    text = netlist.core(sizing.first_cut())
    switches = re.findall(r"^XM(\w+) (\S+) (\S+) (\S+) VSS sg13_lv_nmos w=(\S+) ", text, re.M)
    assert len(switches) == 80
    for name, side, gate, history, width in switches:
        h = int(history[1:])
        k = int(gate[1:])
        if side.startswith("R"):
            assert k == (h - int(side[1:])) % 8 and width == "13u"
        elif side == "M_P":
            assert k == h and width == "3u"
        else:
            assert side == "M_N" and k == (h + 4) % 8
    caps = re.findall(r"^XC\w+ (\S+) VSS cap_cmim w=\S+ l=\S+ m=(\d+)$", text, re.M)
    assert sorted(node for node, _ in caps) == sorted([f"H{h}" for h in range(8)] + [f"R{j}" for j in range(8)])


# ---------------------------------------------------------------- ngspice runner

def test_garbled_deck_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("garbled\nxq1 a b nosuchmodel\n.control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path / "run")


def test_deck_without_figures_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("quiet\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path / "run")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.run(tmp_path / "absent.sp", tmp_path / "run")
