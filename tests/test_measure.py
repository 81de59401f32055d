# ----------------------------------------------------------------------
# test_measure.py   Pulse checks, spectra and figures from waveforms
# ----------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from scurel import filter as csfilter
from scurel import measure, model

FS = 1.6e9
TS = 1 / FS
F_IF = 20e6
VDD = 1.2
EDGE = 20e-12
RISE = 30e-12
WIDTH = 585e-12
CYCLES = 24
FIRST = 2
START = FIRST * 8 * TS
STEPS = 160
STOP = START + STEPS * TS
WINDOW = 80
SETTLE = 500e-12
EDGES = 0.8 * EDGE      # VDD/2 to 0.9 VDD on a linear 20 ps edge, rise and fall


# ---------------------------------------------------------------- helpers

def ring():
    """(rise, fall) at VDD/2 of a clean ring, with P_k rising 30 ps into slot k."""
    return [[(8 * c * TS + k * TS + RISE, 8 * c * TS + k * TS + RISE + WIDTH) for c in range(CYCLES)]
            for k in range(8)]


def corners(rows):
    times, values = [0.0], [0.0]
    for rise, fall in rows:
        times += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    return times, values


def trapezoids(pulses, end=CYCLES * 8 * TS, extra=()):
    """Phase waveforms with 20 ps edges, sampled at every corner and on a 50 ps grid."""
    shapes = [corners(rows) for rows in pulses]
    knots = np.concatenate([np.arange(0, end, 50e-12), [end], extra, *(times for times, _ in shapes)])
    time = np.unique(np.round(knots, 16))
    return time, [np.interp(time, times, values) for times, values in shapes]


def design_core(f_if=F_IF, fs=FS):
    a = csfilter.solve_ratio_88(f_if, fs)
    return model.Core(fs=fs, c_h=a * 4e-12, c_r=(1 - a) * 4e-12, gm=3e-3)


def plan_inputs(tones):
    return [(tones.input_hz(b), tones.amplitudes[b], 0.4 * b) for b in (*tones.wanted, tones.image)]


def plan_samples(core, tones, settle):
    """Step-model OUT0..OUT7 over the window for every tone of the plan."""
    return model.simulate(core, plan_inputs(tones), settle + tones.steps)[settle:]


def with_amplitudes(tones, image_ratio):
    amplitudes = {b: 1.0 for b in tones.wanted}
    amplitudes[tones.image] = image_ratio
    return measure.Tones(tones.fs, tones.f_if, tones.steps, tones.wanted, tones.image, amplitudes)


def write_wrdata(path, time, vectors):
    names = ["time", *vectors]
    table = np.column_stack([time, *vectors.values()])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- pulse check

@pytest.mark.parametrize("width, passes", [(SETTLE + EDGES - 1e-12, False), (SETTLE + EDGES + 1e-12, True),
                                           (724e-12, True), (726e-12, False)])
def test_width_limits(width, passes):
    pulses = ring()
    rise, _ = pulses[3][10]
    pulses[3][10] = (rise, rise + width)
    time, phases = trapezoids(pulses)
    if passes:
        checked = measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE)
        rise, fall = checked[3][10 - FIRST]
        assert fall - rise == pytest.approx(width, abs=1e-15)
    else:
        with pytest.raises(measure.MeasurementError, match="wide"):
            measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE)


def slow_edged(pulses, k, cycle, edge):
    """Phase waveforms with one pulse's edges `edge` long, its VDD/2 crossings kept."""
    time, phases = trapezoids(pulses)
    rise, fall = pulses[k][cycle]
    shape = [0.0, rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2, time[-1]]
    values = [0.0, 0.0, VDD, VDD, 0.0, 0.0]
    knots = np.unique(np.concatenate([time, shape]))
    phases = [np.interp(knots, time, values_k) for values_k in phases]
    phases[k] = np.where((knots > rise - TS / 4) & (knots < fall + TS / 4), np.interp(knots, shape, values), phases[k])
    return knots, phases


@pytest.mark.parametrize("edge, passes", [(100e-12, True), (125e-12, False)])
def test_least_width_counts_the_pulse_own_edges(edge, passes):
    # 585 ps at VDD/2 holds 500 ps of settling with up to 85 ps of edges, 0.8 of one edge's length
    time, phases = slow_edged(ring(), 5, 9, edge)
    if passes:
        measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE)
    else:
        with pytest.raises(measure.MeasurementError, match="of edges"):
            measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE)


@pytest.mark.parametrize("settle, passes", [(WIDTH - EDGES - 1e-12, True), (WIDTH - EDGES + 1e-12, False)])
def test_least_width_follows_the_settling_time(settle, passes):
    time, phases = trapezoids(ring())
    if passes:
        measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=settle)
    else:
        with pytest.raises(measure.MeasurementError, match="of settling"):
            measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=settle)


def test_runt_pulse_fails():
    # a pulse that crosses VDD/2 but stops at 0.85 VDD never turns a rotation switch fully on
    time, phases = trapezoids(ring())
    rise, fall = ring()[2][11]
    inside = (time > rise - EDGE) & (time < fall + EDGE)
    phases[2] = np.where(inside, np.minimum(phases[2], 0.85 * VDD), phases[2])
    with pytest.raises(measure.MeasurementError, match="never reaches"):
        measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE)


@pytest.mark.parametrize("settle", [0.0, -1e-12, float("nan"), float("inf"), TS])
def test_settling_time_must_lie_inside_a_step(settle):
    time, phases = trapezoids(ring())
    with pytest.raises(measure.MeasurementError, match="settling time"):
        measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=settle)


def test_full_on_time_is_the_least_over_pulses():
    pulses = ring()
    for k, cycle, width in ((1, 6, WIDTH - 30e-12), (6, 12, WIDTH - 20e-12)):
        rise, _ = pulses[k][cycle]
        pulses[k][cycle] = (rise, rise + width)
    for order in (pulses, [pulses[0], pulses[6], *pulses[2:6], pulses[1], pulses[7]]):
        time, phases = trapezoids(order)
        checked = [measure.pulses(time, values, VDD / 2)[FIRST:FIRST + 20].tolist() for values in phases]
        assert measure.full_on(time, phases, checked, VDD) == pytest.approx(WIDTH - 30e-12 - EDGES, abs=1e-15)


@pytest.mark.parametrize("shift", [0.0, 3.5 * TS])
def test_clean_ring_passes(shift):
    time, phases = trapezoids(ring())
    checked = measure.pulse_check(time, phases, VDD, FS, START + shift, STOP + shift, settle=SETTLE)
    assert [len(rows) for rows in checked] == [20] * 8
    gap, overlap = measure.phase_gap_overlap(checked, FS)
    assert gap == pytest.approx(40e-12, abs=1e-15)
    assert overlap == 0.0


def extra_pulse(pulses):
    rise, fall = pulses[5][10]
    pulses[5].insert(11, (rise + 4 * TS, fall + 4 * TS))


def missing_pulse(pulses):
    del pulses[5][10]


def doubled_pulse(pulses):
    rise, fall = pulses[2][8]
    pulses[2][8:9] = [(rise, rise + 250e-12), (rise + 335e-12, fall)]


@pytest.mark.parametrize("edit", [extra_pulse, missing_pulse, doubled_pulse])
def test_pulse_count_off_by_one_fails(edit):
    pulses = ring()
    edit(pulses)
    time, phases = trapezoids(pulses)
    with pytest.raises(measure.MeasurementError, match="pulses in the window"):
        measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE)


@pytest.mark.parametrize("spacing, passes", [(0.49, False), (0.51, True), (1.49, True), (1.51, False)])
def test_rise_spacing_limits(spacing, passes):
    # one pulse of P4 moved, so its spacing to the one before is `spacing` LO periods
    pulses = ring()
    previous, _ = pulses[4][9]
    rise = previous + spacing * 8 * TS
    pulses[4][10] = (rise, rise + WIDTH)
    time, phases = trapezoids(pulses)
    if passes:
        measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE)
    else:
        with pytest.raises(measure.MeasurementError, match="LO periods after"):
            measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE)


@pytest.mark.parametrize("phase, level, reason", [(6, VDD, "P6 is stuck high"), (1, 0.0, "P1 is stuck low")])
def test_stuck_phase_fails(phase, level, reason):
    time, phases = trapezoids(ring())
    phases[phase] = np.full_like(time, level)
    with pytest.raises(measure.MeasurementError, match=reason):
        measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE)


def test_dead_ring_fails():
    time, phases = trapezoids([[] for _ in range(8)])
    with pytest.raises(measure.MeasurementError, match="dead ring"):
        measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE)


def test_window_shorter_than_lo_period_fails():
    time, phases = trapezoids(ring())
    with pytest.raises(measure.MeasurementError, match="shorter than one LO period"):
        measure.pulse_check(time, phases, VDD, FS, START, START + 7 * TS, settle=SETTLE)


def test_swapped_phases_fail():
    pulses = ring()
    pulses[1], pulses[2] = pulses[2], pulses[1]
    time, phases = trapezoids(pulses)
    checked = measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE)
    with pytest.raises(measure.MeasurementError, match="phase order"):
        measure.phase_gap_overlap(checked, FS)


# ---------------------------------------------------------------- gap and overlap

def late_falls(delays):
    """Ring with the fall of P_k in one cycle delayed, {k: (cycle, delay)}."""
    pulses = ring()
    for k, (cycle, delay) in delays.items():
        rise, fall = pulses[k][cycle]
        pulses[k][cycle] = (rise, fall + delay)
    return pulses


@pytest.mark.parametrize("delays", [{7: (12, 25e-12), 0: (5, 10e-12)}, {7: (12, 10e-12), 0: (5, 25e-12)}])
def test_least_gap_follows_the_worst_pair(delays):
    time, phases = trapezoids(late_falls(delays))
    gap, overlap = measure.phase_gap_overlap(measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE), FS)
    assert gap == pytest.approx(15e-12, abs=1e-15)
    assert overlap == 0.0


@pytest.mark.parametrize("delays", [{7: (12, 60e-12), 0: (5, 50e-12)}, {7: (12, 50e-12), 0: (5, 60e-12)}])
def test_longest_overlap_follows_the_worst_pair(delays):
    time, phases = trapezoids(late_falls(delays))
    gap, overlap = measure.phase_gap_overlap(measure.pulse_check(time, phases, VDD, FS, START, STOP, settle=SETTLE), FS)
    assert gap == pytest.approx(-20e-12, abs=1e-15)
    assert overlap == pytest.approx(20e-12, abs=1e-15)


# ---------------------------------------------------------------- sample instants

def test_step_times_follow_the_phases():
    time, phases = trapezoids(ring())
    instants = measure.step_times_from_phases(time, phases, VDD, FS, START, STEPS)
    # the gap after each step runs from 10 ps before to 30 ps after the slot edge
    assert instants == pytest.approx(measure.grid_times(START, FS, STEPS, offset=TS + 10e-12), abs=1e-15)

    time, phases = trapezoids(late_falls({4: (6, 30e-12)}))
    moved = measure.step_times_from_phases(time, phases, VDD, FS, START, STEPS)
    step = 8 * (6 - FIRST) + 4
    assert moved[step] - instants[step] == pytest.approx(15e-12, abs=1e-15)
    assert np.delete(moved, step) == pytest.approx(np.delete(instants, step), abs=1e-15)


def test_sample_outside_the_data_fails():
    time = np.linspace(0, 1e-9, 11)
    assert measure.sample(time, 2 * time, [0.25e-9]) == pytest.approx([0.5e-9])
    with pytest.raises(measure.MeasurementError):
        measure.sample(time, time, [1.1e-9])


# ---------------------------------------------------------------- spectra and figures

@pytest.mark.parametrize("f_in, lands, empty", [(180e6, 2, -2), (220e6, -2, 2)])
def test_wanted_and_image_land_on_their_own_side(f_in, lands, empty):
    core = design_core()
    samples = model.simulate(core, [(f_in, 1.0, 0.0)], 1000 + STEPS)[1000:]
    v_c = measure.spectrum(measure.complex_output(samples))
    expected = abs(model.Response(core, f_in).v_c(lands * 10e6))
    assert abs(v_c[lands]) == pytest.approx(expected, rel=1e-6)
    assert abs(v_c[empty]) < 1e-6 * abs(v_c[lands])
    assert expected == pytest.approx({2: 8.03, -2: 1.444}[lands], abs=0.01)


def test_centre_matches_the_model():
    core = design_core()
    tones = measure.Tones.default()
    figures = measure.response_figures(plan_samples(core, tones, settle=1000), tones, F_IF)
    reference = model.centre_hz(core, F_IF)
    assert figures["fc_hz"] == pytest.approx(reference, rel=1e-4)
    assert figures["fc_error_pct"] == pytest.approx(100 * (reference - F_IF) / F_IF, abs=0.01)


@pytest.mark.parametrize("image_ratio", [3.0, 1 / 3])
def test_unequal_image_amplitude(image_ratio):
    core = design_core()
    equal = measure.Tones.default()
    unequal = with_amplitudes(equal, image_ratio)
    base = measure.response_figures(plan_samples(core, equal, settle=1000), equal, F_IF)
    figures = measure.response_figures(plan_samples(core, unequal, settle=1000), unequal, F_IF)
    # the 230 MHz tone is moved back to -IF along the fit, the model reads 220 MHz directly
    assert figures["image_rejection_db"] == pytest.approx(base["image_rejection_db"], abs=0.05)
    assert figures["image_rejection_db"] == pytest.approx(model.image_rejection_db(core, F_IF), abs=0.2)
    assert figures["gain_db"] == pytest.approx(base["gain_db"], abs=1e-6)
    assert figures["gain_db"] == pytest.approx(model.gain_db(core, F_IF), abs=1e-6)


@pytest.mark.parametrize("weak", [0, 3])
def test_gain_follows_the_weakest_output(weak):
    core = design_core()
    tones = measure.Tones.default()
    samples = plan_samples(core, tones, settle=1000)
    samples[:, [weak, weak + 4]] *= 10 ** (-1 / 20)
    figures = measure.response_figures(samples, tones, F_IF)
    assert figures["weakest_output"] == weak
    assert figures["gain_db"] == pytest.approx(model.gain_db(core, F_IF) - 1, abs=1e-6)


def test_off_grid_if():
    fs, f_if = 8e9, 28.04e6
    core = design_core(f_if, fs)
    tones = measure.Tones.default(fs, f_if, steps=800)
    figures = measure.response_figures(plan_samples(core, tones, settle=3000), tones, f_if)
    offsets = [tones.hz(b) - f_if for b in tones.wanted]
    assert figures["fc_hz"] == pytest.approx(model.centre_hz(core, f_if, offsets), rel=1e-4)
    assert figures["image_rejection_db"] == pytest.approx(model.image_rejection_db(core, f_if), abs=0.05)
    assert figures["gain_db"] == pytest.approx(model.gain_db(core, f_if), abs=0.01)


@pytest.mark.parametrize("shape", [lambda w: np.ones_like(w), lambda w: 1 / np.sqrt(1 + 2 * np.cos(w))])
def test_no_band_pass_fails(shape):
    tones = measure.Tones.default()
    n = np.arange(tones.steps)[:, None]
    h = np.arange(8)
    samples = np.zeros((tones.steps, 8))
    for b in (*tones.wanted, tones.image):
        # a quarter of the amplitude on each output gives V_C that amplitude
        amplitude = shape(np.array(2 * np.pi * b / tones.steps))
        samples += amplitude / 4 * np.cos(2 * np.pi * b * n / tones.steps - h * np.pi / 4)
    with pytest.raises(measure.MeasurementError, match="band-pass"):
        measure.response_figures(samples, tones, F_IF)


# ---------------------------------------------------------------- supply

def test_supply_mean_and_sign():
    time = np.linspace(0, 100e-9, 4001)
    current = -1e-3 - 0.5e-3 * np.sin(2 * np.pi * 200e6 * time)
    assert measure.supply_ma(time, current, 20e-9, 70e-9) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(measure.MeasurementError, match="absorbs"):
        measure.supply_ma(time, -current, 20e-9, 70e-9)


# ---------------------------------------------------------------- waveform files

def test_read_waveforms(tmp_path):
    path = tmp_path / "run.txt"
    time = np.array([0.0, 1e-12, 2e-12])
    write_wrdata(path, time, {"v(OUT0)": np.array([0.1, 0.2, 0.3]), "i(vdd)": np.array([-1e-3, -2e-3, 0.0])})
    read_time, vectors = measure.read_waveforms(path)
    assert read_time == pytest.approx(time)
    assert measure.vector(vectors, "v(out0)") == pytest.approx([0.1, 0.2, 0.3])
    with pytest.raises(measure.MeasurementError, match=r"v\(p0\)"):
        measure.vector(vectors, "v(p0)")


GOOD = " time            v(out0)         i(vdd)\n 0.0e+00 1.0e-01 -1.0e-03\n 1.0e-12 2.0e-01 -1.0e-03\n"


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    (" 0.0e+00 1.0e-01 -1.0e-03\n", "header"),
    (" v(out0)  time  i(vdd)\n 0.0e+00 1.0e-01 -1.0e-03\n", "not time"),
    (GOOD + " 2.0e-12 abc -1.0e-03\n", "not a number"),
    (GOOD + " 2.0e-12 -1.0e-03\n", "columns"),
    (GOOD + " 1.0e-12 3.0e-01 -1.0e-03\n", "does not rise"),
])
def test_garbled_file_fails(tmp_path, text, reason):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError, match=reason):
        measure.read_waveforms(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no such file"):
        measure.read_waveforms(tmp_path / "absent.txt")


# ---------------------------------------------------------------- command line

def bench_file(path, settle, dead=False, late=None):
    """wrdata file of a clean ring clocking step-model outputs, as a response bench writes it.

    `late` is (step, delay): the fall of the pulse of that step comes `delay` late.
    """
    core = design_core()
    tones = measure.Tones.default()
    total = settle + WINDOW + 8
    out = model.simulate(core, plan_inputs(tones), total)

    # each output moves while its own step's phase is high and holds in the gap
    pulses = [[(n * TS + RISE, n * TS + RISE + WIDTH + (late[1] if late and n == late[0] else 0.0))
               for n in range(k, total, 8)] for k in range(8)]
    knots = np.array([n * TS + edge for n in range(total) for edge in (RISE, RISE + WIDTH)])
    time, phases = trapezoids([[] for _ in pulses] if dead else pulses, end=total * TS, extra=knots)
    before = np.vstack([np.zeros(8), out[:-1]])
    vectors = {f"v(out{h})": np.interp(time, knots, np.column_stack([before[:, h], out[:, h]]).ravel())
               for h in range(8)}
    vectors.update({f"v(p{k})": phases[k] for k in range(8)})
    vectors["i(vdd)"] = -1e-3 - 0.2e-3 * phases[0] / VDD
    write_wrdata(path, time, vectors)
    return core


def run_cli(path, capsys, settle, lead=0):
    code = measure.main(["response", str(path), "--fs", "1.6e9", "--if", "20e6", "--vdd", "1.2",
                         "--amplitude", "1", "--start", repr(settle * TS), "--steps", str(WINDOW),
                         "--lead", str(lead), "--settle", repr(SETTLE)])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def test_command_line_figures(tmp_path, capsys):
    path = tmp_path / "response.txt"
    core = bench_file(path, settle=1000)
    code, out, err = run_cli(path, capsys, settle=1000)
    assert code == 0, err
    figures = {name.strip(): float(value) for name, value in (line.split("=") for line in out.splitlines())}
    assert list(figures) == ["fc_error_pct", "image_rejection_db", "gain_db", "supply_ma",
                             "phase_gap_ps", "phase_overlap_ps", "fc_mhz", "cm_settled_ns"]

    tones = measure.Tones.default()
    direct = measure.response_figures(plan_samples(core, tones, settle=1000), tones, F_IF)
    assert figures["fc_error_pct"] == pytest.approx(direct["fc_error_pct"], rel=1e-5)
    assert figures["image_rejection_db"] == pytest.approx(direct["image_rejection_db"], rel=1e-5)
    assert figures["gain_db"] == pytest.approx(direct["gain_db"], rel=1e-5)
    # P0 is high for 585 ps of every 5 ns
    assert figures["supply_ma"] == pytest.approx(1.0 + 0.2 * 585 / 5000, rel=1e-5)
    assert figures["phase_gap_ps"] == pytest.approx(40.0, abs=1e-3)
    assert figures["phase_overlap_ps"] == 0.0


def test_command_line_short_settling_with_a_lead(tmp_path, capsys):
    """60 steps from rest, with 16 of them giving the pole, against a settled run."""
    path = tmp_path / "response.txt"
    bench_file(path, settle=60)
    code, out, err = run_cli(path, capsys, settle=60, lead=16)
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines())
    settled = tmp_path / "settled.txt"
    bench_file(settled, settle=1000)
    code, out, err = run_cli(settled, capsys, settle=1000)
    reference = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["fc_mhz"]) == pytest.approx(float(reference["fc_mhz"]), rel=2e-4)
    for name in ("image_rejection_db", "gain_db"):
        assert float(figures[name]) == pytest.approx(float(reference[name]), abs=0.01)


def test_command_line_lead_before_the_data(tmp_path, capsys):
    path = tmp_path / "response.txt"
    bench_file(path, settle=60)
    code, out, err = run_cli(path, capsys, settle=10, lead=16)
    assert code == 2 and out == ""
    assert "before the data" in err


@pytest.mark.parametrize("late, gap", [((47, 15e-12), 25.0), ((200, 20e-12), 20.0)])
def test_command_line_worst_gap_over_both_windows(tmp_path, capsys, late, gap):
    """A late fall in the phase window (step 47) or in the response window (step 200) sets the gap."""
    path = tmp_path / "response.txt"
    bench_file(path, settle=160, late=late)
    code = measure.main(["response", str(path), "--amplitude", "1", "--start", repr(160 * TS),
                         "--phase-window", repr(40 * TS), repr(56 * TS), "--settle", repr(SETTLE)])
    printed = capsys.readouterr()
    assert code == 0, printed.err
    figures = dict(line.split(" = ") for line in printed.out.splitlines())
    assert float(figures["phase_gap_ps"]) == pytest.approx(gap, abs=1e-3)


@pytest.mark.parametrize("window, says", [((40 * TS, 52 * TS), "whole number"), ((400 * TS, 416 * TS), "outside the data")])
def test_command_line_phase_window_must_be_whole_and_inside(tmp_path, capsys, window, says):
    path = tmp_path / "response.txt"
    bench_file(path, settle=160)
    code = measure.main(["response", str(path), "--amplitude", "1", "--start", repr(160 * TS),
                         "--phase-window", *(repr(value) for value in window), "--settle", repr(SETTLE)])
    assert code == 2
    assert says in capsys.readouterr().err


def test_command_line_dead_ring(tmp_path, capsys):
    path = tmp_path / "dead.txt"
    bench_file(path, settle=160, dead=True)
    code, out, err = run_cli(path, capsys, settle=160)
    assert code != 0
    assert "=" not in out
    assert err.startswith("measure: dead ring")


def test_command_line_missing_file(tmp_path, capsys):
    code, out, err = run_cli(tmp_path / "absent.txt", capsys, settle=160)
    assert code == 2 and out == "" and err.startswith("measure:")


# ---------------------------------------------------------------- phase generator runs

def phase_run(pulses, current_ma=1.0):
    time, phases = trapezoids(pulses)
    vectors = {f"v(p{k})": phases[k] for k in range(8)}
    vectors["i(vdd)"] = np.full_like(time, -current_ma * 1e-3)
    return time, vectors


def widened(k, cycle, width):
    pulses = ring()
    rise, _ = pulses[k][cycle]
    pulses[k][cycle] = (rise, rise + width)
    return pulses


@pytest.mark.parametrize("delays", [(25e-12, 10e-12), (10e-12, 25e-12)])
def test_least_gap_over_runs(delays):
    runs = [phase_run(late_falls({7: (12, delay)})) for delay in delays]
    figures = measure.phase_figures(runs, VDD, FS, START, STOP, settle=SETTLE)
    assert figures["phase_gap_ps"] == pytest.approx(15.0, abs=1e-3)
    assert figures["phase_overlap_ps"] == 0.0


@pytest.mark.parametrize("delays", [(60e-12, 50e-12), (50e-12, 60e-12)])
def test_greatest_overlap_over_runs(delays):
    runs = [phase_run(late_falls({0: (5, delay)})) for delay in delays]
    figures = measure.phase_figures(runs, VDD, FS, START, STOP, settle=SETTLE)
    assert figures["phase_overlap_ps"] == pytest.approx(20.0, abs=1e-3)
    assert figures["phase_gap_ps"] == pytest.approx(-20.0, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_greatest_supply_and_width_range_over_runs(swap):
    # the narrow pulse and the larger current in one run, the wide pulse in the other
    runs = [phase_run(widened(2, 7, 560e-12), current_ma=1.5), phase_run(widened(6, 9, 650e-12), current_ma=1.0)]
    figures = measure.phase_figures(runs[::-1] if swap else runs, VDD, FS, START, STOP, settle=SETTLE)
    assert figures["supply_ma"] == pytest.approx(1.5, rel=1e-9)
    assert figures["pulse_min_ps"] == pytest.approx(560.0, abs=1e-3)
    assert figures["pulse_max_ps"] == pytest.approx(650.0, abs=1e-3)


@pytest.mark.parametrize("width, passes", [(SETTLE + EDGES - 1e-12, False), (SETTLE + EDGES + 1e-12, True),
                                           (724e-12, True), (726e-12, False)])
def test_run_width_limits(width, passes):
    runs = [phase_run(ring()), phase_run(widened(3, 10, width))]
    if passes:
        figures = measure.phase_figures(runs, VDD, FS, START, STOP, settle=SETTLE)
        assert min(figures["pulse_min_ps"], figures["pulse_max_ps"], key=lambda ps: abs(ps - width * 1e12)) == \
            pytest.approx(width * 1e12, abs=1e-3)
    else:
        with pytest.raises(measure.MeasurementError, match="run 2: P3 pulse .* wide"):
            measure.phase_figures(runs, VDD, FS, START, STOP, settle=SETTLE)


@pytest.mark.parametrize("slack, passes", [(0.5e-12, True), (-0.5e-12, True), (1.5e-12, False), (-1.5e-12, False),
                                           (4 * TS, False)])
def test_window_of_whole_lo_periods(slack, passes):
    runs = [phase_run(ring())]
    if passes:
        measure.phase_figures(runs, VDD, FS, START, STOP + slack, settle=SETTLE)
    else:
        with pytest.raises(measure.MeasurementError, match="not a whole number"):
            measure.phase_figures(runs, VDD, FS, START, STOP + slack, settle=SETTLE)


def test_no_phase_run_fails():
    with pytest.raises(measure.MeasurementError, match="no phase generator run"):
        measure.phase_figures([], VDD, FS, START, STOP, settle=SETTLE)


def test_run_without_supply_current_fails():
    time, vectors = phase_run(ring())
    del vectors["i(vdd)"]
    with pytest.raises(measure.MeasurementError, match=r"run 1: no vector i\(vdd\)"):
        measure.phase_figures([(time, vectors)], VDD, FS, START, STOP, settle=SETTLE)


def garble(path):
    path.write_text(path.read_text().replace("e-", "x-", 1))


def run_phases(paths, capsys):
    code = measure.main(["phases", *map(str, paths), "--fs", "1.6e9", "--vdd", "1.2",
                         "--start", repr(START), "--stop", repr(STOP), "--settle", repr(SETTLE)])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def test_phases_command_line(tmp_path, capsys):
    paths = [tmp_path / "duty48.txt", tmp_path / "duty52.txt"]
    for path, current in zip(paths, (1.0, 1.25)):
        write_wrdata(path, *phase_run(late_falls({4: (8, 20e-12)}), current))
    code, out, err = run_phases(paths, capsys)
    assert code == 0, err
    figures = {name.strip(): float(value) for name, value in (line.split("=") for line in out.splitlines())}
    pairs = {f"gap_p{k}_ps": 20.0 if k == 4 else 40.0 for k in range(8)}
    assert list(figures) == ["phase_gap_ps", "phase_overlap_ps", "supply_ma", "pulse_min_ps", "pulse_max_ps",
                             "full_on_min_ps", *pairs]
    assert figures == pytest.approx({"phase_gap_ps": 20.0, "phase_overlap_ps": 0.0, "supply_ma": 1.25,
                                     "pulse_min_ps": 585.0, "pulse_max_ps": 605.0,
                                     "full_on_min_ps": (585e-12 - EDGES) * 1e12} | pairs, abs=1e-3)


@pytest.mark.parametrize("second", ["absent", "garbled", "wide", "absorbing"])
def test_phases_command_line_bad_file(tmp_path, capsys, second):
    good, bad = tmp_path / "duty48.txt", tmp_path / "duty52.txt"
    write_wrdata(good, *phase_run(ring()))
    if second == "garbled":
        write_wrdata(bad, *phase_run(ring()))
        garble(bad)
    elif second == "wide":
        write_wrdata(bad, *phase_run(widened(3, 10, 726e-12)))
    elif second == "absorbing":
        write_wrdata(bad, *phase_run(ring(), current_ma=-0.1))
    code, out, err = run_phases([good, bad], capsys)
    assert code == 2 and out == ""
    assert err.startswith("measure: ") and str(bad) in err


def test_phases_command_line_without_files(capsys):
    code = measure.main(["phases", "--start", repr(START), "--stop", repr(STOP), "--settle", repr(SETTLE)])
    printed = capsys.readouterr()
    assert code == 2 and printed.out == "" and printed.err.startswith("measure: ")


# ---------------------------------------------------------------- start-up

CK = 2 * TS
RELEASE = 2.1e-9
DELAY = 1.4e-9


def token(start, count, first=0):
    """(rise, fall, phase) of one token that rises on P_first at `start`."""
    return [(start + n * TS, start + n * TS + WIDTH, (first + n) % 8) for n in range(count)]


def running(release, delay=DELAY, periods=5, first=0):
    """A release whose token starts after `delay` and runs until RSTB falls two steps after `periods`."""
    start = release + delay
    return release, start + (8 * periods + 2) * TS, token(start, 8 * periods + 2, first)


def reset_data(segments, end):
    """Phases and RSTB for [(release, reset, pulses)], where a reset of None holds RSTB high."""
    rows = [[] for _ in range(8)]
    times, levels = [0.0], [0.0]
    for release, reset, found in segments:
        times += [release - EDGE / 2, release + EDGE / 2]
        levels += [0.0, VDD]
        if reset is not None:
            times += [reset - EDGE / 2, reset + EDGE / 2]
            levels += [VDD, 0.0]
        for rise, fall, k in sorted(found):
            rows[k].append((rise, fall))
    time, phases = trapezoids(rows, end=end, extra=times)
    return time, phases, np.interp(time, times, levels)


def after(segment, gap=3 * CK + 0.3e-9):
    return segment[1] + gap


def startup_of(segments, end=None):
    end = end if end is not None else after(segments[-1])
    return measure.startup(*reset_data(segments, end), VDD, FS, settle=SETTLE)


@pytest.mark.parametrize("first", [0, 3])
def test_clean_start(first):
    starts = startup_of([running(RELEASE, first=first)])
    assert len(starts) == 1
    assert starts[0].release == pytest.approx(RELEASE, abs=1e-15)
    assert starts[0].cycles == pytest.approx((DELAY + 7 * TS + WIDTH) / CK, abs=1e-9)
    assert starts[0].first_phase == first


@pytest.mark.parametrize("width, moved", [(300e-12, True), (SETTLE + EDGES - 1e-12, True), (SETTLE + EDGES + 1e-12, False)])
def test_runt_first_pulse_moves_the_set(width, moved):
    release, reset, found = running(RELEASE)
    rise, _, k = found[0]
    found[0] = (rise, rise + width, k)
    start, = startup_of([(release, reset, found)])
    assert start.first_phase == (1 if moved else 0)
    assert start.cycles == pytest.approx((DELAY + (8 if moved else 7) * TS + WIDTH) / CK, abs=1e-9)


def releases_with_delays(delays):
    first = running(RELEASE, delays[0])
    second = running(after(first), delays[1])
    return [first, second]


def test_each_release_gets_its_own_start():
    segments = releases_with_delays((1.4e-9, 2.9e-9))
    starts = startup_of(segments)
    assert [start.release for start in starts] == pytest.approx([segment[0] for segment in segments], abs=1e-15)
    assert [start.cycles for start in starts] == pytest.approx([(delay + 7 * TS + WIDTH) / CK
                                                                for delay in (1.4e-9, 2.9e-9)], abs=1e-9)


def run_startup(tmp_path, capsys, segments, max_cycles, end=None):
    path = tmp_path / "startup.txt"
    time, phases, rstb = reset_data(segments, end if end is not None else after(segments[-1]))
    vectors = {f"v(p{k})": phases[k] for k in range(8)}
    vectors["v(rstb)"] = rstb
    write_wrdata(path, time, vectors)
    code = measure.main(["startup", str(path), "--fs", "1.6e9", "--vdd", "1.2", "--max-cycles", repr(max_cycles),
                         "--settle", repr(SETTLE)])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


@pytest.mark.parametrize("delays", [(1.4e-9, 2.9e-9), (2.9e-9, 1.4e-9)])
def test_greatest_startup_over_releases(tmp_path, capsys, delays):
    code, out, err = run_startup(tmp_path, capsys, releases_with_delays(delays), max_cycles=20)
    assert code == 0, err
    figures = {name.strip(): float(value) for name, value in (line.split("=") for line in out.splitlines())}
    assert list(figures) == ["startup_cycles", "releases"]
    assert figures["startup_cycles"] == pytest.approx((2.9e-9 + 7 * TS + WIDTH) / CK, abs=1e-5)
    assert figures["releases"] == 2


@pytest.mark.parametrize("margin, passes", [(0.01, True), (-0.01, False)])
def test_max_cycles_limit(tmp_path, capsys, margin, passes):
    measured = (DELAY + 7 * TS + WIDTH) / CK
    code, out, err = run_startup(tmp_path, capsys, [running(RELEASE)], max_cycles=measured + margin)
    if passes:
        assert code == 0, err
    else:
        assert code == 2 and out == ""
        assert err.startswith("measure: the ring takes")


def two_tokens_together(release, reset, found):
    return found + [(rise, fall, (k + 4) % 8) for rise, fall, k in found]


def second_token_joins(release, reset, found):
    return found + [(rise, fall, (k + 4) % 8) for rise, fall, k in found[16:]]


def stalled(release, reset, found):
    return found[:12]


def dead(release, reset, found):
    return []


@pytest.mark.parametrize("edit, reason", [(two_tokens_together, "did not start"),
                                          (second_token_joins, "P0 shows 8 pulses"),
                                          (stalled, "P0 shows 2 pulses"), (dead, "did not start")])
def test_ring_without_exactly_one_token_fails(edit, reason):
    release, reset, found = running(RELEASE)
    with pytest.raises(measure.MeasurementError, match=reason):
        startup_of([(release, reset, edit(release, reset, found))])


@pytest.mark.parametrize("late, passes", [(0.8 * TS, True), (1.2 * TS, False)])
def test_phase_held_low_after_reset(late, passes):
    # the last pulse before the reset falls `late` after RSTB
    first = running(RELEASE)
    release, reset, found = running(after(first))
    rise, _, k = found[-1]
    found[-1] = (rise, reset + late, k)
    segments = [first, (release, reset, found)]
    if passes:
        assert len(startup_of(segments)) == 2
    else:
        with pytest.raises(measure.MeasurementError, match=f"P{k} is above VDD/2 at .* while RSTB is low"):
            startup_of(segments)


def test_phase_high_before_the_first_release_fails():
    release, reset, found = running(RELEASE)
    found.append((1.0e-9, 1.0e-9 + WIDTH, 5))
    with pytest.raises(measure.MeasurementError, match="P5 is above VDD/2 at 1.0"):
        startup_of([(release, reset, found)])


def test_data_starting_with_rstb_high_fails():
    time, phases, rstb = reset_data([running(RELEASE)], after(running(RELEASE)))
    rstb = np.where(time < 1e-9, VDD, rstb)
    with pytest.raises(measure.MeasurementError, match="not low"):
        measure.startup(time, phases, rstb, VDD, FS, settle=SETTLE)


def test_no_release_fails():
    time, phases = trapezoids([[] for _ in range(8)], end=20e-9)
    with pytest.raises(measure.MeasurementError, match="never rises"):
        measure.startup(time, phases, np.zeros_like(time), VDD, FS, settle=SETTLE)


def test_rstb_low_for_less_than_a_step_fails():
    first = running(RELEASE)
    second = running(first[1] + 0.5 * TS)
    with pytest.raises(measure.MeasurementError, match="less than one step"):
        startup_of([first, second])


@pytest.mark.parametrize("slack, passes", [(5e-12, True), (-5e-12, False)])
def test_one_lo_period_after_the_set(slack, passes):
    # RSTB falls one LO period and one step after the first rise of the set
    release = RELEASE
    reset = release + DELAY + 9 * TS + slack
    segment = (release, reset, token(release + DELAY, 9))
    if passes:
        assert startup_of([segment])[0].first_phase == 0
    else:
        with pytest.raises(measure.MeasurementError, match="less than one LO period"):
            startup_of([segment])


def test_start_without_reset_runs_to_the_data_end():
    release, reset, found = running(RELEASE)
    start, = startup_of([(release, None, found)], end=reset + TS)
    assert start.cycles == pytest.approx((DELAY + 7 * TS + WIDTH) / CK, abs=1e-9)


@pytest.mark.parametrize("kind", ["absent", "garbled", "no rstb"])
def test_startup_command_line_bad_file(tmp_path, capsys, kind):
    path = tmp_path / "startup.txt"
    if kind != "absent":
        time, phases, rstb = reset_data([running(RELEASE)], after(running(RELEASE)))
        vectors = {f"v(p{k})": phases[k] for k in range(8)}
        if kind == "garbled":
            vectors["v(rstb)"] = rstb
        write_wrdata(path, time, vectors)
        if kind == "garbled":
            garble(path)
    code = measure.main(["startup", str(path), "--max-cycles", "20", "--settle", repr(SETTLE)])
    printed = capsys.readouterr()
    assert code == 2 and printed.out == ""
    assert printed.err.startswith("measure: ")


# ---------------------------------------------------------------- settling and imbalance

def settled_fc_spread(settle, lead=0, sets=20, tones=None, core=None, offsets=None):
    """Worst fc error over fixed-seed tone phases, against the settled plan.

    By default the mixer nodes carry 120 fF and 100 uS, as the gm-cell's do,
    so that the transient holds the pole's sidebands at multiples of fLO too.
    """
    core = core or dataclasses.replace(design_core(), c_m=120e-15, g_o=100e-6)
    tones = tones or measure.Tones.default()
    reference = model.centre_hz(core, F_IF, offsets)
    phases = np.random.default_rng(1).uniform(0, 2 * np.pi, (sets, 4))
    worst = 0.0
    for drawn in phases:
        inputs = [(tones.input_hz(b), 1.0, phase) for b, phase in zip((*tones.wanted, tones.image), drawn)]
        samples = model.simulate(core, inputs, settle + tones.steps)[settle - lead:]
        fc = measure.response_figures(samples, tones, F_IF, lead)["fc_hz"]
        worst = max(worst, abs(fc / reference - 1))
    return 100 * worst


@pytest.mark.xfail(strict=True, reason="listed miss: 160 steps of settling on the IF grid without the pole's "
                                       "transient taken out move fc by up to 0.20%")
def test_settling_alone_on_the_if_grid_leaves_fc_within_two_hundredths_of_a_percent():
    assert settled_fc_spread(160) < 0.02


def test_three_windows_of_settling_hold_fc():
    assert settled_fc_spread(480) < 0.02


@pytest.mark.parametrize("lead", [16, 24])
def test_transient_along_the_pole_holds_fc_after_sixty_steps(lead):
    assert settled_fc_spread(60, lead) < 0.02


def test_transient_without_the_pole_fails():
    """A slow mode on the image side, which one pole cannot take out, leaves the run unsettled."""
    core = design_core()
    tones = measure.Tones.default()
    samples = model.simulate(core, plan_inputs(tones), 60 + tones.steps)[44:]
    n = np.arange(len(samples))[:, None]
    samples = samples + 0.05 * 0.99 ** n * np.cos(np.pi * n / 40 + np.arange(8) * np.pi / 4)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        measure.response_figures(samples, tones, F_IF, lead=16)


def image_side_mode(size):
    """Step-model run 60 steps from rest, with a slow mode on the image side of the given size."""
    core = design_core()
    tones = measure.Tones.default()
    samples = model.simulate(core, plan_inputs(tones), 60 + tones.steps)[44:]
    n = np.arange(len(samples))[:, None]
    return samples + size * 0.99 ** n * np.cos(np.pi * n / 40 + np.arange(8) * np.pi / 4), tones


@pytest.mark.parametrize("ratio, passes", [(0.98, True), (1.02, False)])
def test_residue_limit(ratio, passes):
    """The mode's size is scaled to put the residue just either side of the limit."""
    samples, tones = image_side_mode(1e-3)
    residue = measure.response_figures(samples, tones, F_IF, lead=16)["residue"]
    samples, tones = image_side_mode(1e-3 * ratio * measure.SETTLED / residue)
    if passes:
        assert measure.response_figures(samples, tones, F_IF, lead=16)["residue"] < measure.SETTLED
    else:
        with pytest.raises(measure.MeasurementError, match="not settled"):
            measure.response_figures(samples, tones, F_IF, lead=16)


def test_growing_transient_fails():
    core = design_core()
    tones = measure.Tones.default()
    samples = model.simulate(core, plan_inputs(tones), 1000 + tones.steps)[1000 - 16:]
    n = np.arange(len(samples))[:, None]
    samples = samples + 0.05 * 1.01 ** n * np.cos(np.pi * n / 40 - np.arange(8) * np.pi / 4)
    with pytest.raises(measure.MeasurementError, match="do not settle"):
        measure.response_figures(samples, tones, F_IF, lead=16)


@pytest.mark.parametrize("other, passes", [(-0.49, True), (-0.51, False), (0.5j - 0.2, True)])
def test_wanted_share_limit(other, passes):
    """A mirror tone that cancels more than half of the wanted one leaves no readable gain."""
    if passes:
        assert measure.wanted_share(1.0, other, 0) == pytest.approx(1 / abs(1 + other))
    else:
        with pytest.raises(measure.MeasurementError, match="pair 0"):
            measure.wanted_share(1.0, other, 0)


def test_lead_one_step_short_of_two_lo_periods_fails():
    core = design_core()
    tones = measure.Tones.default()
    samples = model.simulate(core, plan_inputs(tones), 60 + tones.steps)[45:]
    with pytest.raises(measure.MeasurementError, match="at least 16"):
        measure.response_figures(samples, tones, F_IF, lead=15)


def imbalanced_figures(imbalance, image_ratio, image_bin=-1):
    core = design_core()
    plan = measure.Tones.default()
    amplitudes = {b: 1.0 for b in plan.wanted} | {image_bin: image_ratio}
    tones = measure.Tones(plan.fs, plan.f_if, plan.steps, plan.wanted, image_bin, amplitudes)
    samples = plan_samples(core, tones, settle=1000)
    samples[:, 0] *= 1 + imbalance
    return measure.response_figures(samples, tones, F_IF)


@pytest.mark.parametrize("imbalance", [0.03, -0.03])
@pytest.mark.parametrize("image_ratio", [1.0, 1 / 3, 3.0])
def test_image_at_minus_if_is_immune_to_output_imbalance(imbalance, image_ratio):
    """The leak between +IF and -IF is taken from the +40 MHz tone's empty mirror bin."""
    balanced = imbalanced_figures(0.0, image_ratio)
    figures = imbalanced_figures(imbalance, image_ratio)
    assert figures["image_rejection_db"] == pytest.approx(balanced["image_rejection_db"], abs=0.01)
    assert figures["fc_hz"] == pytest.approx(balanced["fc_hz"], rel=1e-4)
    assert figures["imbalance"] > 1e-3 > balanced["imbalance"]


@pytest.mark.parametrize("imbalance", [0.03, -0.03])
def test_weakest_pair_reads_its_own_gain_beside_the_image(imbalance):
    """OUT0 alone off by 3% moves pair 0 by half of that, as OUT4 carries the other half."""
    balanced = imbalanced_figures(0.0, 1.0)
    figures = imbalanced_figures(imbalance, 1.0)
    expected = balanced["gain_db"] + 20 * np.log10(1 + imbalance / 2) if imbalance < 0 else balanced["gain_db"]
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)


# ---------------------------------------------------------------- earlier tone plan

# The response bench up to commit 8e7f7d9 read a 160-step window with wanted
# tones at +10, +20 and +30 MHz and the image at -30 MHz. Its two listed
# misses are kept on that plan, as it was.

def earlier_plan(amplitudes=None):
    bins = (1, 2, 3, -3)
    return measure.Tones(FS, F_IF, 160, (1, 2, 3), -3, amplitudes or {b: 1.0 for b in bins})


@pytest.mark.xfail(strict=True, reason="listed miss: 160 settling steps leave about 1% of the turn-on "
                                       "transient, which moves fc by up to 0.18%")
def test_plan_settling_leaves_fc_within_two_hundredths_of_a_percent():
    assert settled_fc_spread(160, tones=earlier_plan(), core=design_core(), offsets=(-10e6, 0.0, 10e6)) < 0.02


def earlier_imbalanced_image_db(image_bin, imbalance, image_ratio):
    core = design_core()
    plan = earlier_plan()
    amplitudes = {b: 1.0 for b in plan.wanted} | {image_bin: image_ratio}
    tones = measure.Tones(plan.fs, plan.f_if, plan.steps, plan.wanted, image_bin, amplitudes)
    samples = plan_samples(core, tones, settle=1000)
    samples[:, 0] *= 1 + imbalance
    return measure.response_figures(samples, tones, F_IF)["image_rejection_db"]


def test_plan_image_tone_is_immune_to_output_imbalance():
    """The earlier listed miss, which the leak taken from the empty mirror bins now meets."""
    for image_ratio in (1.0, 1 / 3):
        assert earlier_imbalanced_image_db(-3, 0.03, image_ratio) == pytest.approx(
            earlier_imbalanced_image_db(-3, 0.0, image_ratio), abs=0.05)


def test_image_tone_two_bins_beyond_is_immune_to_output_imbalance():
    for image_ratio in (1.0, 1 / 3):
        assert earlier_imbalanced_image_db(-4, 0.03, image_ratio) == pytest.approx(
            earlier_imbalanced_image_db(-4, 0.0, image_ratio), abs=0.05)


# ---------------------------------------------------------------- output common mode

def common_mode_run(drops, end=200e-9):
    """Outputs at 0.3 V plus exponential drops, [(time, size, tau)], on a 10 ps grid."""
    time = np.arange(0, end + 5e-12, 10e-12)
    level = np.full_like(time, 0.3)
    for at, size, tau in drops:
        later = time >= at
        level[later] -= size * np.exp(-(time[later] - at) / tau)
    return time, [level + (0.01 if h % 2 else -0.01) for h in range(8)]


@pytest.mark.parametrize("start, passes", [(50e-9, False), (55e-9, True)])
def test_common_mode_settling_limit(start, passes):
    """A 50 mV drop at 10 ns with tau 10 ns averages 1.19 mV over 45 to 50 ns and 0.72 mV over 50 to 55 ns."""
    time, outputs = common_mode_run([(10e-9, 0.05, 10e-9)])
    if passes:
        settled = measure.cm_settling(time, outputs, FS, start, start + 100e-9)
        assert settled == pytest.approx(50e-9, abs=1e-12)
    else:
        with pytest.raises(measure.MeasurementError, match="still moving"):
            measure.cm_settling(time, outputs, FS, start, start + 100e-9)


def test_common_mode_that_repeats_with_the_window_is_settled():
    """A 5 mV swing of the common mode at the 10 MHz grid is the tones' own, not a transient."""
    time, outputs = common_mode_run([])
    swing = 5e-3 * np.sin(2 * np.pi * 10e6 * time)
    settled = measure.cm_settling(time, [values + swing for values in outputs], FS, 60e-9, 160e-9)
    assert settled < 1e-9


@pytest.mark.parametrize("drops", [[(5e-9, 0.05, 4e-9), (30e-9, 0.01, 4e-9)],
                                   [(5e-9, 0.01, 4e-9), (30e-9, 0.05, 4e-9)]])
def test_common_mode_settling_takes_the_latest_excursion(drops):
    time, outputs = common_mode_run(drops)
    late = 30e-9 + 4e-9 * np.log(drops[1][1] / 1e-3)
    settled = measure.cm_settling(time, outputs, FS, 80e-9, 180e-9)
    assert abs(settled - late) < 8 * TS


def test_common_mode_needs_eight_outputs():
    time, outputs = common_mode_run([])
    with pytest.raises(measure.MeasurementError, match="8 needed"):
        measure.cm_settling(time, outputs[:7], FS, 50e-9, 150e-9)


def test_common_mode_window_outside_the_data():
    time, outputs = common_mode_run([], end=100e-9)
    with pytest.raises(measure.MeasurementError, match="outside the data"):
        measure.cm_settling(time, outputs, FS, 50e-9, 150e-9)
