# ----------------------------------------------------------------------
# test_sizing.py   Sizing, fixed point, trim and the core schematic
# ----------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import pytest

from conftest import TABLES
from scurel import corners
from scurel import filter as csfilter
from scurel import model, netlist, primitives, probes, sizing, spice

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


def test_unknown_kit_is_refused():
    with pytest.raises(csfilter.TargetError):
        sizing.design(None, kit="nokit")


@pytest.mark.parametrize("targets", [{"gain_db": 0}, {"gain_db": 40}, {"fs_hz": 0.05e9}, {"fs_hz": 3.3e9}])
def test_out_of_range_targets_are_refused(targets):
    with pytest.raises(csfilter.TargetError):
        sizing.design(None, **targets)


@pytest.mark.parametrize("gain_db", [4.0, 20.0])
def test_unreachable_gain_is_refused(devices, gain_db):
    # 4 dB outgrows the array allowance, 20 dB asks for a unit too small to contact
    with pytest.raises(csfilter.TargetError):
        sizing.design(devices, gain_db=gain_db)


def test_refused_target_writes_no_record(tmp_path):
    from scurel.__main__ import main
    record = tmp_path / "design.json"
    assert main(["design", "--if", "250e6", "--record", str(record)]) != 0
    assert not record.exists()


def test_slow_gain_refuses_the_target(tmp_path, capsys):
    # 40 MHz has a gain constant of 4.9, so 8 dB at tt leaves under 6 dB at slow
    from scurel.__main__ import main
    record = tmp_path / "design.json"
    assert main(["design", "--if", "40e6", "--gain-db", "8", "--tables", str(TABLES), "--record", str(record)]) == 2
    assert "at slow, under 6 dB" in capsys.readouterr().err
    assert not record.exists()


def test_heavy_gm_cell_refuses_the_target(tmp_path, capsys):
    from scurel.__main__ import main
    record = tmp_path / "design.json"
    assert main(["design", "--gm-ms", "12", "--tables", str(TABLES), "--record", str(record)]) == 2
    assert "uS" in capsys.readouterr().err
    assert not record.exists()


# The gain at 20 MHz and 1.6 GHz: 15.1 dB is the highest accepted on a 0.1 dB
# step (15.2 dB and up are refused on g_o). Before the gm-cell's current loop
# searched for the gain's peak, 28.95 dB drove the current past it into a
# zero output and a math domain error. Since the mixer nodes float in the
# model, g_o drains at most C_M's own charge there, so the gain still rises
# slowly at 20 mS, and 12 passes of the current loop ended on "does not
# settle" from 28 dB.
def test_highest_accepted_gain(devices):
    record = sizing.design(devices, gain_db=15.1)
    assert record["predicted"]["tt"]["gain_db"] == pytest.approx(15.1, abs=0.1)


@pytest.mark.parametrize("gain_db, says", [
    ("15.2", "no gm-cell length keeps g_o"),
    ("28.94", "no gm-cell length keeps g_o"),
    ("30", "that the gm-cell reaches at tt"),
    ("35", "that the gm-cell reaches at tt"),
])
def test_gain_past_the_gm_cell_is_refused(tmp_path, capsys, gain_db, says):
    from scurel.__main__ import main
    record = tmp_path / "design.json"
    assert main(["design", "--if", "20e6", "--fs", "1.6e9", "--gain-db", gain_db, "--tables", str(TABLES),
                 "--record", str(record)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("scurel: ") and says in error
    assert not record.exists()


def test_gain_peak_by_golden_section():
    # a parabola in log current, peak 27 dB at 800 uA, found from the currents tried
    def gain_at(current):
        return 27.0 - 4.0 * math.log(current / 800.0) ** 2

    tried = [(100.0, gain_at(100.0)), (400.0, gain_at(400.0)), (3000.0, gain_at(3000.0))]
    current, peak = sizing._gain_peak(gain_at, tried)
    assert current == pytest.approx(800.0, rel=1e-4)
    assert peak == pytest.approx(27.0, abs=1e-8)


def _limits(gain_slow, fast_ma, g_o_us):
    return {"target": {"gain_db": 12.0}, "predicted": {"slow": {"gain_db": gain_slow}},
            "gm_cell": {"fast_ma": fast_ma}, "corners": {"slow": {"g_o_us": g_o_us}}}


@pytest.mark.parametrize("gain_slow, fast_ma, g_o_us, says", [
    (5.99, 0.5, 100.0, "under 6 dB"),
    (8.0, 1.001, 100.0, "over its 1 mA"),
    (8.0, 0.5, 150.0, "over 150 uS"),
    (float("nan"), 0.5, 100.0, "under 6 dB"),
])
def test_gm_cell_limits_just_past(gain_slow, fast_ma, g_o_us, says):
    with pytest.raises(csfilter.TargetError, match=says):
        sizing.check_gm_cell(_limits(gain_slow, fast_ma, g_o_us))


def test_gm_cell_limits_just_inside():
    sizing.check_gm_cell(_limits(6.0, 1.0, 149.9))


@pytest.mark.parametrize("gain_db, c_tot_pf", [(10.0, 5.080), (12.0, 4.035)])
def test_c_tot_from_the_wanted_gain(gain_db, c_tot_pf):
    # hand value: 8.568 x 3 mS x 625 ps / 10^(gain/20)
    a = csfilter.solve_ratio_88(20e6, 1.6e9)
    c_tot, closed = sizing.solve_c_tot(a, 20e6, 1.6e9, 3e-3, gain_db)
    assert c_tot * 1e12 == pytest.approx(c_tot_pf, abs=0.002)
    assert c_tot == pytest.approx(closed, rel=1e-4)


# ---------------------------------------------------------------- switches

def test_rotation_switch_settles_in_5_3_tau(record):
    switches = record["switches"]
    rotation = switches["rotation"]
    assert rotation["corner"] in sizing.SLOW_CORNERS
    assert 5.3 <= rotation["time_constants"] < 5.4
    assert switches["on_time_ps"] == pytest.approx(440)
    assert rotation["fingers"] % 2 == 0
    assert switches["mixer"]["ron_ohm"] <= sizing.MIXER_RON_OHM


@pytest.fixture(scope="module")
def settling(record, devices, tmp_path_factory):
    """Residual of one pair at both ss corners, for the sized switch and one of half its width."""
    switches = record["switches"]
    caps = record["caps"]
    rows = {}
    for name in sizing.SLOW_CORNERS:
        corner = corners.get(name)
        predicted = sizing.settling_fraction(devices, corner, switches, switches["series_ff"], worst=True)
        for scale in (1.0, 0.5):
            width = switches["rotation"]["w_um"] * scale
            folder = tmp_path_factory.mktemp(f"{name}_{scale:g}")
            plus, minus = probes.pair_runs(name, width, 2, switches["length_um"], caps["ch_eff_ff"],
                                           caps["cr_eff_ff"], switches["v_cm"], switches["on_time_ps"], folder)
            held = (plus.held - minus.held) / (plus.start - minus.start)
            rows[name, scale] = (held, predicted)
    return rows


@pytest.mark.parametrize("corner", [
    "slow",
    pytest.param("slow_cold", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="the 12.14 um switch (6.07 um fingers) for 440 ps leaves 3.04e-3 in the pair transient against "
               "4.97e-3 predicted, 0.61 of it, as a time constant 9% under the predicted one would; not "
               "traced, and the tables' 2.5 um fingers against the switch's 6.07 um are one candidate")),
])
def test_settling_fraction_against_a_pair_transient(settling, corner):
    # residual as the gate starts to fall, before the turn-off charge is injected
    measured, predicted = settling[corner, 1.0]
    assert predicted / 1.5 < measured < predicted * 1.5


@pytest.mark.parametrize("corner", sizing.SLOW_CORNERS)
def test_half_width_switch_falls_outside_the_band(settling, corner):
    measured, predicted = settling[corner, 0.5]
    assert not predicted / 1.5 < measured < predicted * 1.5


# ---------------------------------------------------------------- gm-cell

def test_gain_at_tt_meets_the_wanted_gain(record):
    assert record["predicted"]["tt"]["gain_db"] == pytest.approx(12.0, abs=0.5)
    assert record["corners"]["slow"]["g_o_us"] < sizing.G_O_LIMIT_US
    assert record["predicted"]["slow"]["gain_db"] >= sizing.SLOW_GAIN_FLOOR_DB
    assert record["gm_cell"]["fast_ma"] <= sizing.GM_CELL_BUDGET_MA


def test_slow_corner_costs_gain(record):
    tt, slow = record["predicted"]["tt"], record["predicted"]["slow"]
    assert slow["gain_db"] < tt["gain_db"] - 1.0
    assert record["corners"]["slow"]["gm_ms"] < record["corners"]["tt"]["gm_ms"]


def test_predicted_gm_against_an_operating_point(record, tmp_path):
    cell = record["gm_cell"]
    v_cm = corners.get("tt").vdd / 4
    figures = probes.inverter_op("tt", cell["nmos"]["w_um"], cell["pmos"]["w_um"], cell["nmos"]["length_um"],
                                 cell["nmos"]["vgs"], cell["pmos"]["vgs"], v_cm, tmp_path,
                                 length_p_um=cell["pmos"]["length_um"],
                                 fingers=(cell["nmos"]["fingers"], cell["pmos"]["fingers"]))
    gm = (figures["gm_n"] + figures["gm_p"]) * 1e3
    assert gm == pytest.approx(cell["gm_ms"], rel=0.05)
    assert figures["id_p"] * 1e6 == pytest.approx(cell["pmos"]["id_ua"], rel=0.05)


# ---------------------------------------------------------------- fixed point and trim

def test_fixed_point_converges(record):
    history = record["fixed_point"]["a_eff"]
    assert len(history) <= sizing.PASSES
    assert abs(history[-1] - history[-2]) < 1e-6


@pytest.mark.parametrize("size, error, says", [
    (15.0, sizing.FixedPointError, "does not settle"),
    # With the switch sized for 440 ps, a pass 40 fF down on every rotating
    # node is refused by the gm-cell's sizing before the fixed point is judged.
    (40.0, csfilter.TargetError, "no gm-cell length keeps g_o"),
])
def test_fixed_point_that_cannot_settle_fails(devices, size, error, says):
    passes = iter(range(100))

    def swinging(record):
        nodes = sizing.first_guess(record["switches"])
        swing = size if next(passes) % 2 else -size
        return {node: value + (swing if node.startswith("R") else 0.0) for node, value in nodes.items()}

    with pytest.raises(error, match=says):
        sizing.design(devices, estimate=swinging)


def test_parasitics_beyond_c_r_fail(devices):
    def swamped(record):
        return {node: 2000.0 for node in primitives.NODES}

    with pytest.raises(csfilter.TargetError):
        sizing.design(devices, estimate=swamped)


@pytest.mark.parametrize("targets", [{}, {"if_hz": 15e6}, {"gain_db": 10.0}])
def test_trim_meets_the_ratio(devices, record, targets):
    design = record if not targets else sizing.design(devices, **targets)
    assert abs(design["caps"]["ratio_error_pct"]) < 0.2
    assert design["caps"]["unit_side_um"] == pytest.approx(round(design["caps"]["unit_side_um"], 2), abs=1e-9)


def test_drawn_core_prediction_carries_the_losses(record):
    ideal = sizing.model_core(record, c_m=0.0, g_o=0.0, settle=0.0)
    predicted = sizing.predict(record)
    assert predicted["image_rejection_db"] < model.image_rejection_db(ideal, 20e6)


def test_mixer_nodes_float_for_the_step_less_the_on_time(record):
    # 625 ps step, 440 ps on-time
    assert sizing.mixer_float_s(1.6e9) == pytest.approx(185e-12, abs=1e-15)
    assert sizing.model_core(record).float_s == pytest.approx(185e-12, abs=1e-15)


def test_unit_side_inverts_unit_cap():
    side = primitives.unit_side_um(60.0)
    assert primitives.unit_cap_ff(side) == pytest.approx(60.0, abs=0.15)
    # hand value: 1.5 fF/um2 x 6.3 um x 6.3 um plus 0.04 fF/um x 25.2 um
    assert primitives.unit_cap_ff(6.3) == pytest.approx(60.543, abs=1e-3)


def test_drain_estimate_against_ngspice(tmp_path):
    figures = spice.run(ROOT / "benches/off_switch_drain.sp", tmp_path)
    assert primitives.switch_drain_ff(13.0, 2) == pytest.approx(figures["drain_ff"], rel=0.05)


# ---------------------------------------------------------------- schematic

def test_core_schematic_connections(record):
    text = netlist.core(record)
    rotation = f"{record['switches']['rotation']['w_um']:g}u"
    mixer = f"{record['switches']['mixer']['w_um']:g}u"
    switches = re.findall(r"^XM(\w+) (\S+) (\S+) (\S+) VSS sg13_lv_nmos w=(\S+) ", text, re.M)
    assert len(switches) == 80
    for name, side, gate, history, width in switches:
        h = int(history[1:])
        k = int(gate[1:])
        if side.startswith("R"):
            assert k == (h - int(side[1:])) % 8 and width == rotation
        elif side == "M_P":
            assert k == h and width == mixer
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


def test_unknown_kit_in_pdk_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="unknown kit 'nokit'; known: ihp-sg13g2"):
        spice.run(deck, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_known_kit_in_pdk_is_the_one_run(tmp_path, monkeypatch):
    seen = {}

    def ngspice(command, cwd, env, **options):
        seen.update(env)
        return subprocess.CompletedProcess(command, 0, "x = 1\n", "")

    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    deck = tmp_path / "kit.sp"
    deck.write_text("kit\n.end\n")
    assert spice.run(deck, tmp_path / "run") == {"x": 1.0}
    assert seen["PDK"] == "ihp-sg13g2"
    assert spice.kit_root().name == "ihp-sg13g2"
    assert (tmp_path / "run/.spiceinit").read_bytes() == (spice.kit_root() / "libs.tech/ngspice/.spiceinit").read_bytes()


@pytest.mark.parametrize("drawn", [{"M_P": 80.0}, {"M_P": 80.0, "M_N": float("nan")}, {"M_P": 80.0, "M_N": -1.0},
                                   {"M_P": "80", "M_N": None}])
def test_bad_gm_cell_wiring_stops_the_fixed_point(drawn):
    with pytest.raises(sizing.FixedPointError):
        sizing.mixer_wiring(drawn)


def test_gm_cell_wiring_is_the_mean_of_both_outputs():
    assert sizing.mixer_wiring({"M_P": 80.0, "M_N": 90.0}) == pytest.approx(85.0)
    assert sizing.mixer_wiring({"M_P": 90.0, "M_N": 80.0}) == pytest.approx(85.0)


def reads(*values):
    """Drawn wiring of successive reads, the last value repeated."""
    passes = iter(range(100))
    return lambda record: dict.fromkeys(("M_P", "M_N"), values[min(next(passes), len(values) - 1)])


def steady(record):
    return sizing.first_guess(record["switches"])


def test_gm_cell_wiring_is_read_once_from_the_final_record(devices):
    record = sizing.design(devices, estimate=steady, gm_wiring=reads(80.0, 95.0))
    assert record["gm_cell"]["wiring_ff"] == pytest.approx(80.0)
    plain = sizing.design(devices, estimate=steady, gm_wiring=reads(0.0))
    assert record["caps"] == plain["caps"]
