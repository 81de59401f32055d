# ----------------------------------------------------------------------
# test_cmloop.py   CM loop gain, phase margin and CM step of the gm-cell
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import ROOT
from scurel import cmloop, corners, measure, spice

KNOWN_LOOP = ROOT / "tests" / "cases" / "known_loop.sp"

FREQUENCY  = np.logspace(3, 10, 7 * cmloop.POINTS + 1)


def two_pole(dc, first_hz, second_hz, frequency=FREQUENCY):
    s = 2j * math.pi * np.asarray(frequency)
    return dc / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def two_pole_with_margin(pm_deg, unity_hz=10e6, first_hz=10e3):
    """Two-pole T whose phase margin is exactly pm_deg at unity_hz."""
    second = 180 - pm_deg - math.degrees(math.atan(unity_hz / first_hz))
    second_hz = unity_hz / math.tan(math.radians(second))
    dc = math.sqrt((1 + (unity_hz / first_hz) ** 2) * (1 + (unity_hz / second_hz) ** 2))
    return two_pole(dc, first_hz, second_hz)


def run_known_loop(folder, sign):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text("* ideal elements only\n")
    circuit = KNOWN_LOOP.read_text() + f"\nxloop known_loop sign={sign}\n"
    deck = folder / cmloop.LOOP_DECK
    deck.write_text(cmloop.render("ac", circuit=circuit, cell="xloop", figures=()))
    cmloop.check_injections(spice.run(deck, folder))
    frequency, *vectors = cmloop.read_loop(folder / cmloop.LOOP_DATA)
    return frequency, cmloop.loop_gain(*vectors)


def known_loop_by_hand(frequency):
    s = 2j * math.pi * frequency
    first = 1e-3 * 10e3 / (1 + s * 10e3 * 1.5915494309e-9)
    return first * 1e-3 / (1 / 20e3 + 1 / 20e3 + s * 7.9577471546e-12)


# ---------------------------------------------------------------- combination formula

def probe(admittance, vinj, iinj):
    """v(CMG) and i(VLOOP) of a two-port broken by VLOOP, current driven into CMG."""
    y11, y12, y21, y22 = admittance
    # unknowns v(CMC), v(CMG), i(VLOOP)
    matrix = np.array([[-1, 1, 0], [y11, y12, -1], [y21, y22, 1]], dtype=complex)
    v_cmc, v_cmg, current = np.linalg.solve(matrix, np.array([vinj, 0, iinj], dtype=complex))
    return v_cmg, current


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_formula_on_a_general_two_port(seed):
    generator = np.random.default_rng(seed)
    admittance = generator.normal(size=4) + 1j * generator.normal(size=4)
    y11, y12, y21, y22 = admittance
    v1, i1 = probe(admittance, 1, 0)
    v2, i2 = probe(admittance, 0, 1)
    assert cmloop.loop_gain([v1], [i1], [v2], [i2])[0] == pytest.approx((y12 + y21) / (y11 + y22), rel=1e-12)


def test_formula_gives_the_return_ratio_without_reverse_transmission():
    output, transconductance, load = 2e-5, 3e-4, 1e-6 + 5e-6j
    admittance = (output, transconductance, 0.0, load)
    v1, i1 = probe(admittance, 1, 0)
    v2, i2 = probe(admittance, 0, 1)
    assert cmloop.loop_gain([v1], [i1], [v2], [i2])[0] == pytest.approx(transconductance / (output + load), rel=1e-12)


def test_formula_on_a_known_loop(tmp_path):
    frequency, loop = run_known_loop(tmp_path, 1)
    np.testing.assert_allclose(loop, known_loop_by_hand(frequency), rtol=1e-5)

    # unity gain and margin by hand
    first, second, dc = 2 * math.pi * 10e3, 2 * math.pi * 2e6, 100.0
    a, b = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - dc ** 2))) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    figures = cmloop.loop_figures(frequency, loop)
    assert figures.dc_db == pytest.approx(20 * math.log10(abs(known_loop_by_hand(np.array([1e3]))[0])), abs=1e-6)
    assert figures.unity_hz == pytest.approx(unity / (2 * math.pi), rel=2e-3)
    assert figures.pm_deg == pytest.approx(margin, abs=0.05)


def test_known_loop_with_its_sign_swapped_fails(tmp_path):
    frequency, loop = run_known_loop(tmp_path, -1)
    with pytest.raises(cmloop.LoopError, match="does not feed back negatively"):
        cmloop.loop_figures(frequency, loop)


@pytest.mark.parametrize("edit", [{"inject_i2": 0.0}, {"inject_v1": 0.5}, {"inject_i1": 1.0}])
def test_wrong_injection_fails(edit):
    with pytest.raises(cmloop.LoopError, match="not"):
        cmloop.check_injections(cmloop.INJECTIONS | edit)


def test_missing_injection_fails():
    figures = dict(cmloop.INJECTIONS)
    del figures["inject_v2"]
    with pytest.raises(cmloop.LoopError, match="no inject_v2"):
        cmloop.check_injections(figures)


# ---------------------------------------------------------------- loop figures

@pytest.mark.parametrize("pm_deg, passing", [(44.9, False), (45.1, True)])
def test_margin_either_side_of_the_limit(pm_deg, passing):
    figures = cmloop.loop_figures(FREQUENCY, two_pole_with_margin(pm_deg))
    assert figures.pm_deg == pytest.approx(pm_deg, abs=0.02)
    assert figures.unity_hz == pytest.approx(10e6, rel=1e-3)
    assert cmloop.passes({"pm_deg": figures.pm_deg}) is passing


def test_swapped_sign_fails():
    with pytest.raises(cmloop.LoopError, match="does not feed back negatively"):
        cmloop.loop_figures(FREQUENCY, -two_pole_with_margin(60))


@pytest.mark.parametrize("dc", [0.5, 1e6])
def test_no_crossing_fails(dc):
    with pytest.raises(cmloop.LoopError, match="does not cross 1"):
        cmloop.loop_figures(FREQUENCY, two_pole(dc, 1e12, 2e12))


def test_several_crossings_fail():
    gain_db = np.interp(np.log10(FREQUENCY), [3, 6, 7, 8, 10], [20, -3, 3, -3, -40])
    loop = 10 ** (gain_db / 20) * np.exp(-1j * math.pi / 4)
    with pytest.raises(cmloop.LoopError, match="crosses 1 3 times"):
        cmloop.loop_figures(FREQUENCY, loop)


def test_rising_crossing_fails():
    gain_db = np.interp(np.log10(FREQUENCY), [3, 10], [-10, 10])
    with pytest.raises(cmloop.LoopError, match="rises through 1"):
        cmloop.loop_figures(FREQUENCY, 10 ** (gain_db / 20) + 0j)


def test_loop_that_is_not_a_number_fails():
    loop = two_pole_with_margin(60)
    loop[10] = np.nan
    with pytest.raises(cmloop.LoopError, match="not a number"):
        cmloop.loop_figures(FREQUENCY, loop)


@pytest.mark.parametrize("margins", [(50.0, 60.0), (60.0, 50.0)])
def test_worst_corner_in_both_orders(margins):
    results = [{"corner": name, "pm_deg": margin} for name, margin in zip(("tt", "slow"), margins)]
    assert cmloop.worst(results)["pm_deg"] == 50.0
    assert cmloop.worst(results)["corner"] == ("tt" if margins[0] == 50.0 else "slow")


def test_worst_of_nothing_fails():
    with pytest.raises(cmloop.LoopError):
        cmloop.worst([])


# ---------------------------------------------------------------- loop data file

def write_loop_file(path, rows=3, header=None, edit=None):
    lines = [" ".join(header or cmloop.LOOP_COLUMNS)]
    for row in range(rows):
        lines.append(" ".join(f"{value:.6e}" for value in [1e3 * 10 ** row] + [0.5] * 8))
    if edit:
        lines = edit(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_loop_file_is_read(tmp_path):
    frequency, v1, i1, v2, i2 = cmloop.read_loop(write_loop_file(tmp_path / "loop.txt"))
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert v1[0] == 0.5 + 0.5j and i2[2] == 0.5 + 0.5j


def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(cmloop.LoopError, match="no such file"):
        cmloop.read_loop(tmp_path / "cm_loop.txt")


@pytest.mark.parametrize("edit, reason", [
    (lambda lines: [], "empty"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: [lines[0].replace("i_iinj", "i_vinj")] + lines[1:], "header"),
    (lambda lines: lines[:1], "0 data rows"),
    (lambda lines: lines[:2] + [lines[2].rsplit(" ", 1)[0]] + lines[3:], "8 columns"),
    (lambda lines: lines[:2] + [lines[2].replace("5.000000e-01", "garbage", 1)] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [lines[2].replace("5.000000e-01", "nan", 1)] + lines[3:], "not a number"),
    (lambda lines: [lines[0], lines[2], lines[1], lines[3]], "does not rise"),
])
def test_garbled_loop_file_fails(tmp_path, edit, reason):
    path = write_loop_file(tmp_path / "loop.txt", edit=edit)
    with pytest.raises(cmloop.LoopError, match=reason):
        cmloop.read_loop(path)


# ---------------------------------------------------------------- step prediction

def test_predicted_step_of_a_single_pole():
    corner_hz = 20e6
    loop = 2 * math.pi * corner_hz / (2j * math.pi * FREQUENCY)
    times = np.linspace(1e-10, 100e-9, 200)
    expected = 1 - np.exp(-2 * math.pi * corner_hz * times)
    np.testing.assert_allclose(cmloop.closed_loop_step(FREQUENCY, loop, times), expected, atol=1e-3)


def test_predicted_step_of_a_second_order_loop():
    zeta, natural = 0.4, 2 * math.pi * 20e6
    s = 2j * math.pi * FREQUENCY
    loop = natural ** 2 / (s * (s + 2 * zeta * natural))
    times = np.linspace(1e-10, 300e-9, 600)
    damped = natural * math.sqrt(1 - zeta ** 2)
    expected = 1 - np.exp(-zeta * natural * times) * (np.cos(damped * times)
                                                      + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * times))
    response = cmloop.closed_loop_step(FREQUENCY, loop, times)
    np.testing.assert_allclose(response, expected, atol=2e-3)
    figures = cmloop.step_figures(np.concatenate([[0], times]), np.concatenate([[0], response]), 0.0)
    assert figures.overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=3e-3)


@pytest.mark.parametrize("tail, passing", [(0.0099, True), (0.0101, False)])
def test_predicted_step_needs_a_small_tail(tail, passing):
    # |H| of an integrator loop at the last point
    top = 2 * math.pi * FREQUENCY[-1]
    corner = top * tail / math.sqrt(1 - tail ** 2)
    loop = corner / (2j * math.pi * FREQUENCY)
    if passing:
        cmloop.closed_loop_step(FREQUENCY, loop, [1e-9])
    else:
        with pytest.raises(cmloop.LoopError, match="not below"):
            cmloop.closed_loop_step(FREQUENCY, loop, [1e-9])


def test_predicted_step_before_the_step_fails():
    with pytest.raises(cmloop.LoopError, match="after the step"):
        cmloop.closed_loop_step(FREQUENCY, two_pole_with_margin(60), [0.0, 1e-9])


# ---------------------------------------------------------------- step figures

TIMES = np.arange(0, 101) * 1e-9


def response(points):
    """Piecewise-linear response through (ns, value) points, zero until the step at 0."""
    times, values = zip(*points)
    return np.interp(TIMES * 1e9, times, values)


@pytest.mark.parametrize("peaks", [(1.10, 1.05), (1.05, 1.10)])
def test_overshoot_is_the_highest_peak_in_both_orders(peaks):
    values = response([(0, 0), (10, peaks[0]), (20, 1), (30, peaks[1]), (40, 1), (100, 1)])
    assert cmloop.step_figures(TIMES, values, 0.0).overshoot == pytest.approx(0.10)


@pytest.mark.parametrize("level, settle_ns", [(0.989, 60.0), (0.991, 20.0)])
def test_settling_is_the_last_exit_from_the_band(level, settle_ns):
    values = response([(0, 0), (20, 1), (50, 1), (60, level), (70, 1), (100, 1)])
    assert cmloop.step_figures(TIMES, values, 0.0).settle_s * 1e9 == pytest.approx(settle_ns, abs=1.0)


@pytest.mark.parametrize("dips", [(0.980, 0.985), (0.985, 0.980)])
def test_settling_after_two_dips_in_both_orders(dips):
    values = response([(0, 0), (20, 1), (40, dips[0]), (45, 1), (60, dips[1]), (65, 1), (100, 1)])
    later = 60 + 5 * (0.99 - dips[1]) / (1 - dips[1])
    assert cmloop.step_figures(TIMES, values, 0.0).settle_s * 1e9 == pytest.approx(later, abs=1e-6)


@pytest.mark.parametrize("bumps", [(0.03, 0.01), (0.01, 0.03)])
def test_step_deviation_is_the_largest_in_both_orders(bumps):
    corner = 2 * math.pi * 20e6
    loop = corner / (2j * math.pi * FREQUENCY)
    times = np.linspace(0, 300e-9, 3001)
    start = 10e-9
    values = np.where(times > start, 1 - np.exp(-corner * (times - start)), 0.0)
    for bump, centre in zip(bumps, (80e-9, 160e-9)):
        values = values + bump * np.exp(-(((times - centre) / 2e-9) ** 2))
    comparison = cmloop.compare_step(times, values, start, FREQUENCY, loop, 90.0)
    assert comparison.deviation == pytest.approx(0.03, abs=2e-3)


def test_falling_step_settles_in_the_same_way():
    values = response([(0, 0), (10, -1.2), (20, -1), (100, -1)])
    figures = cmloop.step_figures(TIMES, values, 0.0)
    assert figures.overshoot == pytest.approx(0.2)
    assert figures.step == pytest.approx(-1)


@pytest.mark.parametrize("times, values, start, reason", [
    (TIMES, TIMES[:-1], 0.0, "equal runs"),
    (TIMES, np.where(TIMES > 5e-9, np.nan, 0.0), 0.0, "not a number"),
    (TIMES, np.ones_like(TIMES), 0.0, "does not move"),
    (TIMES, TIMES, 200e-9, "outside the data"),
    (TIMES[::-1], TIMES, 0.0, "does not rise"),
])
def test_bad_step_data_fail(times, values, start, reason):
    with pytest.raises(cmloop.LoopError, match=reason):
        cmloop.step_figures(times, values, start)


# ---------------------------------------------------------------- second-order model and step judgement

def test_second_order_overshoot_at_half_damping():
    zeta = 0.5
    margin = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
    assert cmloop.second_order_overshoot(margin) == pytest.approx(0.1630, abs=1e-4)


@pytest.mark.parametrize("pm_deg, overshoot_is_zero", [(76.30, False), (76.40, True), (125.0, True)])
def test_second_order_overshoot_either_side_of_critical_damping(pm_deg, overshoot_is_zero):
    overshoot = cmloop.second_order_overshoot(pm_deg)
    assert (overshoot == 0.0) is overshoot_is_zero
    assert overshoot < 1e-3


def test_second_order_overshoot_without_margin_fails():
    with pytest.raises(cmloop.LoopError):
        cmloop.second_order_overshoot(0.0)


def figures(overshoot=0.0, settle_ns=80.0):
    return cmloop.StepFigures(overshoot, settle_ns * 1e-9, 1.0)


@pytest.mark.parametrize("deviation, passing", [(0.049, True), (0.051, False)])
def test_step_deviation_limit(deviation, passing):
    assert (cmloop.judge_step(figures(), figures(), 0.0, deviation) == ()) is passing


@pytest.mark.parametrize("predicted_ns, passing", [(91.0, True), (93.0, False), (69.0, True), (67.0, False)])
def test_step_settling_limit(predicted_ns, passing):
    assert (cmloop.judge_step(figures(), figures(settle_ns=predicted_ns), 0.0, 0.0) == ()) is passing


@pytest.mark.parametrize("simulated, model, passing", [(0.119, 0.10, True), (0.121, 0.10, False),
                                                       (0.10, 0.119, True), (0.10, 0.121, False)])
def test_step_overshoot_limit(simulated, model, passing):
    assert (cmloop.judge_step(figures(overshoot=simulated), figures(), model, 0.0) == ()) is passing


def test_step_that_never_leaves_the_band_fails():
    assert cmloop.judge_step(figures(settle_ns=0.0), figures(), 0.0, 0.0)


# ---------------------------------------------------------------- command

def test_command_without_a_record_fails(tmp_path, capsys):
    assert cmloop.main(["--record", str(tmp_path / "design.json"), "--folder", str(tmp_path)]) == 2
    assert "no design record" in capsys.readouterr().err


def test_command_with_a_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "design.json").write_text('{"caps": ')
    assert cmloop.main(["--record", str(tmp_path / "design.json"), "--folder", str(tmp_path)]) == 2


@pytest.mark.parametrize("margins, status", [((60.0, 44.9), 1), ((45.1, 60.0), 0)])
def test_command_exit_follows_the_worst_margin(tmp_path, monkeypatch, capsys, margins, status):
    (tmp_path / "design.json").write_text("{}")

    def results(record, names, folder, jobs, cell=None):
        return [{"corner": name, "dc_db": 20.0, "unity_hz": 20e6, "pm_deg": margin, "mp_v": 0.3, "vcm_v": 0.3,
                 "cmc_v": 0.45, "core_minutes": 0.01} for name, margin in zip(("tt", "slow"), margins)]

    monkeypatch.setattr(cmloop, "run_corners", results)
    assert cmloop.main(["--record", str(tmp_path / "design.json"), "--folder", str(tmp_path)]) == status
    assert f"pm_min = {min(margins):.4g}" in capsys.readouterr().out


# ---------------------------------------------------------------- gm-cell bench

@pytest.fixture(scope="module")
def bench(record, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmloop")
    results = cmloop.run_corners(record, list(corners.load()), folder, jobs=2)
    return record, folder, results


def test_bench_margin_at_every_corner(bench):
    record, folder, results = bench
    assert [result["corner"] for result in results] == list(corners.load())
    assert cmloop.passes(cmloop.worst(results))


@pytest.fixture(scope="module")
def step(bench):
    record, folder, results = bench
    tt = next(result for result in results if result["corner"] == cmloop.STEP_CORNER)
    comparison, minutes = cmloop.run_step(record, tt, folder / "tt_step")
    data_time, vectors = measure.read_waveforms(folder / "tt_step" / cmloop.STEP_DATA)
    return tt, comparison, data_time, measure.vector(vectors, "v(xgm.cmc)")


def test_bench_step_matches_the_loop_gain(step):
    tt, comparison, data_time, control = step
    assert comparison.failures == ()


@pytest.mark.parametrize("scale", [2, 0.5, -1])
def test_bench_step_tells_a_wrong_loop_gain(step, scale):
    tt, comparison, data_time, control = step
    start = cmloop.STEP_AT + cmloop.STEP_RISE / 2
    wrong = cmloop.compare_step(data_time, control, start, tt["frequency"], scale * tt["loop"], tt["pm_deg"])
    assert wrong.failures


# ---------------------------------------------------------------- extracted view

def test_extracted_cell_is_broken_at_the_cm_gates(record):
    schematic = cmloop.netlist.gm_cell(record)
    text, vcm, cmc = cmloop.broken_cell(record, schematic)
    assert (vcm, cmc) == ("vcm", "cmc")
    lines = text.splitlines()
    assert lines[-2] == "VLOOP CMG CMC 0"
    for name in ("XMCP", "XMCN"):
        words = next(line for line in lines if line.startswith(name)).split()
        assert words[2] == "CMG"


def test_extracted_cell_without_cm_devices_fails(record, tmp_path):
    schematic = "\n".join(line for line in cmloop.netlist.gm_cell(record).splitlines() if not line.startswith("XMCN"))
    with pytest.raises(cmloop.LoopError, match="no extracted finger of XMCN"):
        cmloop.write_bench(record, cmloop.corners.get("tt"), tmp_path, "ac", schematic)
