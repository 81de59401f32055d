# ----------------------------------------------------------------------
# test_phasebench.py   Phase bench runs and their 3-sigma judgement
# ----------------------------------------------------------------------

import json

import numpy as np
import pytest

from scurel import corners, phasebench

SETTLE_PS = 400.0


def results(corner, gaps, full_on):
    return [{"corner": corner, "phase_gap_ps": gap, "full_on_min_ps": on, "core_minutes": 0.5}
            for gap, on in zip(gaps, full_on)]


def spread(mean, sigma, count=30):
    """`count` values with exactly this mean and sample sigma."""
    values = np.random.default_rng(7).standard_normal(count)
    values = (values - values.mean()) / values.std(ddof=1)
    return list(mean + sigma * values)


# ---------------------------------------------------------------- statistics

def test_statistics_of_a_known_set():
    figures = phasebench.statistics(spread(20.0, 1.5))
    assert figures["mean"] == pytest.approx(20.0)
    assert figures["sigma"] == pytest.approx(1.5)
    assert figures["low"] == pytest.approx(15.5)


@pytest.mark.parametrize("values, says", [
    (spread(20.0, 1.0, 29), "at least 30"),
    (spread(20.0, 1.0)[:-1] + [float("nan")], "no finite"),
    ([20.0] * 30, "the same value"),
])
def test_statistics_refuse_what_cannot_be_judged(values, says):
    with pytest.raises(phasebench.BenchError, match=says):
        phasebench.statistics(values)


# ---------------------------------------------------------------- judgement

@pytest.mark.parametrize("mean, passes", [(20.0 - 0.01, False), (20.0 + 0.01, True)])
def test_gap_judged_at_three_sigma(mean, passes):
    # sigma 5/3 puts mean - 3 sigma 5 ps under the mean, at the 15 ps target when the mean is 20
    found = results("fast", spread(mean, 5 / 3), spread(500.0, 5.0))
    summary, misses = phasebench.judge(found, SETTLE_PS)
    assert summary["fast"]["gap_ps"]["low"] == pytest.approx(mean - 5.0)
    assert (misses == []) is passes
    if not passes:
        assert misses[0].startswith("fast: least gap")


@pytest.mark.parametrize("mean, passes", [(430.0 - 0.1, False), (430.0 + 0.1, True)])
def test_full_on_time_judged_at_three_sigma(mean, passes):
    found = results("slow_cold", spread(60.0, 2.0), spread(mean, 10.0))
    summary, misses = phasebench.judge(found, SETTLE_PS)
    assert (misses == []) is passes
    if not passes:
        assert "full-on time" in misses[0]


@pytest.mark.parametrize("swap", [False, True])
def test_judgement_keeps_corners_apart(swap):
    groups = [results("fast", spread(30.0, 1.0), spread(520.0, 3.0)),
              results("slow_cold", spread(17.0, 1.0), spread(450.0, 3.0))]
    found = sum(groups[::-1] if swap else groups, [])
    summary, misses = phasebench.judge(found, SETTLE_PS)
    assert summary["fast"]["gap_ps"]["mean"] == pytest.approx(30.0)
    assert summary["slow_cold"]["gap_ps"]["mean"] == pytest.approx(17.0)
    assert misses == ["slow_cold: least gap 14.00 ps at 3 sigma, under 15 ps"]


@pytest.mark.parametrize("swap", [False, True])
def test_least_die_is_reported(swap):
    gaps = spread(25.0, 2.0)
    gaps[3], gaps[17] = 12.0, 14.0
    if swap:
        gaps[3], gaps[17] = gaps[17], gaps[3]
    summary, _ = phasebench.judge(results("fast", gaps, spread(500.0, 5.0)), SETTLE_PS)
    assert summary["fast"]["gap_ps"]["least"] == 12.0


# ---------------------------------------------------------------- run inputs

def test_corner_lines_draw_mismatch_only_with_a_seed():
    fast = corners.get("fast")
    assert "mos_ff\n" in phasebench.corner_lines(fast)
    assert "seed" not in phasebench.corner_lines(fast)
    lines = phasebench.corner_lines(fast, 12)
    assert "mos_ff_mismatch" in lines and ".option seed=12" in lines


@pytest.mark.parametrize("seed", [0, -3, 1.5, "7"])
def test_corner_lines_refuse_a_bad_seed(seed):
    with pytest.raises(phasebench.BenchError, match="seed"):
        phasebench.corner_lines(corners.get("fast"), seed)


def test_line_loads_in_phase_order():
    table = {f"P{k}": 250.0 + k for k in range(8)}
    assert phasebench.line_loads({}, table) == [250.0 + k for k in range(8)]


@pytest.mark.parametrize("edit", [lambda t: t.pop("P5"), lambda t: t.update(P2=-1.0),
                                  lambda t: t.update(P7="260"), lambda t: t.update(P0=float("inf"))])
def test_line_loads_refuse_a_missing_or_bad_line(edit):
    table = {f"P{k}": 250.0 for k in range(8)}
    edit(table)
    with pytest.raises(phasebench.BenchError, match="load for P"):
        phasebench.line_loads({}, table)


@pytest.mark.parametrize("content", [None, "{", json.dumps({"P0": 1.0})])
def test_read_loads_refuses_a_missing_or_garbled_file(tmp_path, content):
    path = tmp_path / "loads.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(phasebench.BenchError):
        phasebench.read_loads(path)


# ---------------------------------------------------------------- gate taps

def core_text(edit=None):
    """Device lines of an extracted core: 64 rotation and 16 mixer switches, two fingers each."""
    lines = []
    for j in range(8):
        for h in range(8):
            lines.append((f"R{j}", f"P{(h - j) % 8}", f"H{h}"))
    for h in range(8):
        lines.append(("M_P", f"P{h}", f"H{h}"))
        lines.append(("M_N", f"P{(h + 4) % 8}", f"H{h}"))
    if edit:
        lines = edit(lines)
    text = []
    for index, (drain, gate, source) in enumerate(lines):
        for finger in range(2):
            text.append(f"X{index}{finger} {drain}__label1xt{index} {gate}__label2xt{index} "
                        f"{source}__label3xt{index} VSS__label0xt1 sg13_lv_nmos w=6u l=0.13u")
    return "\n".join([".subckt csbpf_core H0 VSS", *text, ".ends"])


def test_gate_taps_and_handovers_of_a_whole_core():
    taps = phasebench.gate_taps(core_text())
    assert len(taps) == 80
    assert taps[("H3", "R1")] == (2, ["P2__label2xt11"])
    pairs = phasebench.handovers(taps)
    assert len(pairs) == 64 * 2 + 16
    assert ("R1", ("H3", "R1"), ("H4", "R1")) in pairs
    assert ("H3", ("H3", "R1"), ("H3", "R0")) in pairs


@pytest.mark.parametrize("edit, says", [
    (lambda lines: lines[:-1], "79 core switches"),
    (lambda lines: [("R0", "VDD", "H0")] + lines[1:], "not on a phase line"),
    (lambda lines: [("R0", "P3", "H0")] + lines[1:], "does not take over"),
])
def test_gate_taps_refuse_a_wrong_core(edit, says):
    with pytest.raises(phasebench.BenchError, match=says):
        phasebench.handovers(phasebench.gate_taps(core_text(edit)))


def tap_waves(falls, rises):
    """Two switch gates: pulses that fall at `falls` and a partner rising at `rises`, 20 ps edges."""
    time = np.arange(0.0, 30e-9, 1e-12)

    def wave(rows):
        values = np.zeros_like(time)
        for rise, fall in rows:
            values += np.clip((time - rise + 10e-12) / 20e-12, 0, 1) * np.clip((fall + 10e-12 - time) / 20e-12, 0, 1)
        return 1.2 * values
    return time, {f"v(xcore.{name})": wave(rows) for name, rows in (("a", falls), ("b", rises),
                                                                    ("c", falls), ("d", rises))}


@pytest.mark.parametrize("swap", [False, True])
def test_tap_gap_is_the_least_over_handovers(swap):
    ts = 1 / 1.6e9
    edges = [(11e-9 + n * 8 * ts, 11e-9 + n * 8 * ts + 580e-12) for n in range(4)]
    late = [(rise, fall + 15e-12) for rise, fall in edges]
    time, vectors = tap_waves(edges, [(fall + 45e-12, fall + 625e-12) for _, fall in edges])
    vectors["v(xcore.c)"] = tap_waves(late, [])[1]["v(xcore.a)"]
    taps = {("H0", "R0"): (0, ["a"]), ("H1", "R0"): (1, ["b"]), ("H0", "R7"): (0, ["c"]), ("H1", "R7"): (1, ["d"])}
    pairs = [("R0", ("H0", "R0"), ("H1", "R0")), ("R7", ("H0", "R7"), ("H1", "R7"))]
    gap, where = phasebench.tap_gap(time, vectors, taps, pairs[::-1] if swap else pairs, 1.2,
                                    windows=((10.9e-9, 15.9e-9 + 1e-22), (21.9e-9, 26.9e-9 + 1e-22)))
    assert gap == pytest.approx(30e-12, abs=1e-13)
    assert where.startswith("R7")


def test_tap_gap_needs_every_tap():
    time, vectors = tap_waves([(11e-9, 11.58e-9)], [(11.625e-9, 12.2e-9)])
    del vectors["v(xcore.b)"]
    taps = {("H0", "R0"): (0, ["a"]), ("H1", "R0"): (1, ["b"])}
    with pytest.raises(Exception, match="b"):
        phasebench.tap_gap(time, vectors, taps, [("R0", ("H0", "R0"), ("H1", "R0"))], 1.2)


@pytest.mark.parametrize("swap", [False, True])
def test_a_die_that_fails_the_pulse_check_misses_its_corner(swap):
    found = results("slow_cold", spread(60.0, 2.0), spread(470.0, 3.0))
    found[4] = {"corner": "slow_cold", "seed": 5, "error": "P3 pulse at 10.000 ns is 400.0 ps wide"}
    found += results("fast", spread(30.0, 1.0), spread(520.0, 3.0))
    summary, misses = phasebench.judge(found[::-1] if swap else found, SETTLE_PS)
    assert misses == ["slow_cold: 1 of 30 dies fail the pulse check, seed 5: P3 pulse at 10.000 ns is 400.0 ps wide"]
    assert summary["slow_cold"] == {"samples": 30, "failed": 1}
    assert summary["fast"]["gap_ps"]["mean"] == pytest.approx(30.0)


# ---------------------------------------------------------------- schematic against extracted

def test_table_prints_every_point_and_fails_on_a_missed_one(tmp_path, monkeypatch, capsys):
    from scurel import measure
    figures = {"phase_gap_ps": 30.0, "phase_overlap_ps": 0.0, "pulse_min_ps": 560.0, "full_on_min_ps": 500.0,
               "supply_ma": 2.0, "core_minutes": 0.5}

    def fake_run(record, name, folder, generator, seed, loads):
        if "extracted" in str(folder) and name == "slow_cold":
            raise measure.MeasurementError("P1 pulse at 10.000 ns is 462.4 ps wide")
        return dict(figures)

    monkeypatch.setattr(phasebench, "run", fake_run)
    monkeypatch.setattr(phasebench, "extracted_loads", lambda record, core: {f"P{k}": 280.0 for k in range(8)})
    monkeypatch.setattr(phasebench.sizing, "read_record", lambda path: {})
    monkeypatch.setattr(phasebench.phases, "read", lambda path: {})
    for name in ("schematic.spice", "extracted.spice", "core.spice"):
        (tmp_path / name).write_text("* netlist\n")
    code = phasebench.table_main(["--schematic", str(tmp_path / "schematic.spice"),
                                  "--extracted", str(tmp_path / "extracted.spice"), "--core", str(tmp_path / "core.spice"),
                                  "--folder", str(tmp_path / "runs"), "--jobs", "1"])
    out = capsys.readouterr().out
    assert code == 1
    assert "fails: slow_cold, extracted: P1 pulse" in out
    assert "\ntt " in out and "\nfast " in out and "\ntt s6 " in out
    assert "\nslow_cold " not in out


def test_table_needs_every_netlist(tmp_path, capsys):
    code = phasebench.table_main(["--schematic", str(tmp_path / "none.spice"), "--folder", str(tmp_path)])
    assert code == 2
    assert capsys.readouterr().err.startswith("phase-table: ")


@pytest.mark.parametrize("log, minutes", [
    ("Total analysis time (seconds) = 90.0\n", 1.5),
    ("", None),
    ("Total analysis time (seconds) = 90.0\nTotal analysis time (seconds) = 30.0\n", None),
])
def test_core_minutes_need_one_analysis_time(tmp_path, log, minutes):
    (tmp_path / "ngspice.out").write_text(log)
    if minutes is None:
        with pytest.raises(phasebench.BenchError, match="analysis times"):
            phasebench.core_minutes(tmp_path)
    else:
        assert phasebench.core_minutes(tmp_path) == pytest.approx(minutes)
