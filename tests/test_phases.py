# ----------------------------------------------------------------------
# test_phases.py   Phase generator sizes, netlist and start-up
# ----------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from scurel import corners, measure, netlist, parasitics, phases, startup

CASES = Path(__file__).resolve().parent / "cases"
LINES = [f"P{k}" for k in range(8)]
WIRING_BAND = 0.20          # the estimate read 10 to 15% high on the sized core


@pytest.fixture(scope="session")
def top_netlist(phase_record):
    return netlist.top(phase_record)


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert match, f"no subcircuit {name}"
    return match.group(0)


# ---------------------------------------------------------------- devices and driver

@pytest.mark.parametrize("width, fingers", [(0.5, 1), (2.5, 1), (2.51, 2), (5.0, 2), (5.01, 3)])
def test_fingers_stay_within_the_finger_limit(width, fingers):
    assert phases.device(width) == {"w_um": width, "l_um": 0.13, "fingers": fingers}


@pytest.mark.parametrize("load_ff", [10.0, 60.0, 266.0, 1000.0, 4000.0])
def test_driver_is_odd_with_a_sensible_effort(load_ff):
    driver = phases.size_driver(load_ff, 5.0, first_wn_um=1.0)
    assert len(driver["stages"]) % 2 == 1
    assert 1.0 < driver["effort"] < 9.0
    first, last = driver["stages"][0]["n"]["w_um"], driver["stages"][-1]["n"]["w_um"]
    assert first == 1.0
    assert last * 5.0 * driver["effort"] == pytest.approx(load_ff, rel=0.01)


def test_driver_widths_rise_stage_by_stage():
    stages = phases.size_driver(1000.0, 5.0)["stages"]
    widths = [stage["n"]["w_um"] for stage in stages]
    assert widths == sorted(widths) and len(set(widths)) == len(widths)
    assert all(stage["p"]["w_um"] == pytest.approx(phases.PMOS_RATIO * stage["n"]["w_um"], abs=0.02)
               for stage in stages)


@pytest.mark.parametrize("load_ff, passes", [(4.99, False), (5.01, True)])
def test_driver_load_just_past_its_own_input(load_ff, passes):
    if passes:
        assert len(phases.size_driver(load_ff, 5.0, first_wn_um=1.0)["stages"]) == 1
    else:
        with pytest.raises(phases.DriverError):
            phases.size_driver(load_ff, 5.0, first_wn_um=1.0)


@pytest.mark.parametrize("load_ff, per_um", [(0.0, 5.0), (-10.0, 5.0), (100.0, 0.0), (float("nan"), 5.0)])
def test_driver_refuses_a_bad_load(load_ff, per_um):
    with pytest.raises(phases.DriverError):
        phases.size_driver(load_ff, per_um)


# ---------------------------------------------------------------- loads

def wiring(heavy):
    return {line: (90.0 if line == heavy else 50.0) for line in LINES}


@pytest.mark.parametrize("heavy", ["P0", "P7"])
def test_driver_is_sized_for_the_heaviest_line(record, devices, heavy):
    sizes = phases.size(record, devices, wiring(heavy))
    lines = sizes["loads"]["lines_ff"]
    assert max(lines, key=lines.get) == heavy
    assert sizes["driver"]["load_ff"] == pytest.approx(lines[heavy])


def test_line_load_is_gates_wiring_and_routes(record, devices):
    loads = phases.line_loads(record, devices, wiring("P3"))
    switches = record["switches"]
    gate_um = 8 * switches["rotation"]["w_um"] + 2 * switches["mixer"]["w_um"]
    per_um, _ = phases.gate_ff_per_um(devices)
    assert loads["gate_um"] == pytest.approx(gate_um)
    assert 1.0 < per_um < 3.0
    assert loads["lines_ff"]["P3"] == pytest.approx(gate_um * per_um + 90.0 + phases.ROUTE_ALLOWANCE_FF)


def test_missing_line_wiring_fails(record, devices):
    partial = wiring("P0")
    del partial["P5"]
    with pytest.raises(phases.DriverError, match="P5"):
        phases.line_loads(record, devices, partial)


def test_drawn_core_gives_every_line_its_wiring(phase_record):
    drawn = phase_record["phases"]["loads"]["wiring_ff"]
    assert sorted(drawn) == LINES
    assert all(20.0 < value < 200.0 for value in drawn.values())


# ---------------------------------------------------------------- netlist

def test_ring_alternates_clocks_and_holds_one_set_stage(top_netlist):
    block = subckt(top_netlist, "csbpf_phases")
    stages = re.findall(r"^XL(\d) (\S+) (\S+) (\S+) (\S+) L(\d) X(\d) VDD VSS (\S+)$", block, re.M)
    assert len(stages) == 8
    for k, data, clock, clock_bar, reset, output, node, cell in (
            (int(s[0]), s[1], s[2], s[3], s[4], int(s[5]), int(s[6]), s[7]) for s in stages):
        assert data == f"L{(k - 1) % 8}" and output == k and node == k
        assert (clock, clock_bar) == (("CKI", "CKBI") if k % 2 == 0 else ("CKBI", "CKI"))
        assert (reset, cell) == (("RINGN", "csbpf_latch_s") if k == 7 else ("RING", "csbpf_latch_r"))


def test_phase_gate_takes_its_stage_and_the_next_stage_node(top_netlist):
    block = subckt(top_netlist, "csbpf_phases")
    for k in range(8):
        assert re.search(rf"^XG{k} L{k} X{(k + 1) % 8} EN PB{k} VDD VSS csbpf_nand3$", block, re.M)
        assert re.search(rf"^XD{k} PB{k} P{k} VDD VSS csbpf_driver$", block, re.M)


def test_driver_netlist_follows_the_record(phase_record, top_netlist):
    stages = phase_record["phases"]["driver"]["stages"]
    block = subckt(top_netlist, "csbpf_driver")
    assert len(re.findall(r"^X\d ", block, re.M)) == len(stages)
    for index, stage in enumerate(stages, 1):
        cell = subckt(top_netlist, f"csbpf_stage{index}")
        assert f"w={stage['n']['w_um']}u l=0.13u ng={stage['n']['fingers']}" in cell
        assert f"w={stage['p']['w_um']}u l=0.13u ng={stage['p']['fingers']}" in cell


def test_top_cell_holds_no_ideal_element(top_netlist):
    for name in ("csbpf", "csbpf_phases", "csbpf_core", "csbpf_gm"):
        for line in subckt(top_netlist, name).splitlines()[1:-1]:
            assert not line or line[0] in "X*", f"{name}: {line}"


def test_top_cell_ports(top_netlist):
    assert re.search(r"^\.subckt csbpf IN_P IN_N OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 CK CKB RSTB IBIAS VDD VSS$",
                     top_netlist, re.M)


# ---------------------------------------------------------------- start-up

def starts(*cycles):
    return [measure.Start(release=n * 20e-9, cycles=value, first_phase=2) for n, value in enumerate(cycles)]


@pytest.mark.parametrize("cycles", [(6.0, 9.0), (9.0, 6.0)])
def test_slowest_release_is_taken(cycles):
    assert measure.slowest_start(starts(*cycles), startup.MAX_CYCLES).cycles == 9.0


@pytest.mark.parametrize("slowest, passes", [(9.99, True), (10.01, False)])
def test_start_up_limit(slowest, passes):
    if passes:
        assert measure.slowest_start(starts(6.0, slowest), startup.MAX_CYCLES).cycles == slowest
    else:
        with pytest.raises(measure.MeasurementError, match="more than 10"):
            measure.slowest_start(starts(6.0, slowest), startup.MAX_CYCLES)


def test_start_up_without_a_release_fails():
    with pytest.raises(measure.MeasurementError):
        measure.slowest_start([], startup.MAX_CYCLES)


def test_ring_starts_one_token_at_every_corner(phase_record, tmp_path):
    schematic = tmp_path / "csbpf.spice"
    schematic.write_text(netlist.top(phase_record))
    results = startup.run_corners(phase_record, list(corners.load()), tmp_path / "runs", schematic, jobs=2)
    assert [result["corner"] for result in results] == list(corners.load())
    for result in results:
        assert result["releases"] == 4
        assert result["startup_cycles"] <= startup.MAX_CYCLES


# ---------------------------------------------------------------- wiring against the extraction

def test_line_wiring_estimate_against_the_extraction():
    case = json.loads((CASES / "core_phase_lines.json").read_text())
    estimate = parasitics.phase_wiring_ff(case["record"])
    assert sorted(estimate) == LINES
    for line, extracted in case["wiring_ff"].items():
        assert estimate[line] == pytest.approx(extracted, rel=WIRING_BAND), line
