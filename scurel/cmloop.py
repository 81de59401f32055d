# ----------------------------------------------------------------------
# cmloop.py   CM loop gain and CM step of the gm-cell
# ----------------------------------------------------------------------

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, special

from . import corners, extracted, measure, netlist, sizing, spice

# ---------------------------------------------------------------- bench

LOOP_DECK     = "cm_loop.sp"
STEP_DECK     = "cm_step.sp"
LOOP_DATA     = "cm_loop.txt"
STEP_DATA     = "cm_step.txt"
F_START       = 1e3           # Hz
F_STOP        = 10e9          # Hz
POINTS        = 40            # per decade
IN_V          = 0.6           # V on IN_P and IN_N
CELL          = "xgm"
OPERATING     = (("mp_v", "v(m_p)"), ("vcm_v", f"v({CELL}.vcm)"), ("cmc_v", f"v({CELL}.cmc)"))

STEP_A        = 2e-6          # into each mixer node
STEP_AT       = 50e-9
STEP_RISE     = 20e-12
STEP_WINDOW   = 1e-6          # simulated after the step
STEP_MAX_DT   = 0.2e-9
STEP_CORNER   = "tt"

# ---------------------------------------------------------------- limits

MIN_PM_DEG    = 45.0
SETTLE_BAND   = 0.01          # of the step
TAIL_MAX      = 0.01          # |T/(1+T)| at the last point of the sweep
DEVIATION_MAX = 0.05          # of the step, simulated against predicted
SETTLE_MAX    = 0.15          # relative difference of the settling times
OVERSHOOT_MAX = 0.02          # of the step, simulated against the second-order model

INJECTIONS    = {"inject_v1": 1.0, "inject_i1": 0.0, "inject_v2": 0.0, "inject_i2": 1.0}
LOOP_COLUMNS  = ["frequency"] + [name for name in ("v_vinj", "i_vinj", "v_iinj", "i_iinj") for _ in range(2)]


class LoopError(RuntimeError):
    """The loop data cannot give a figure, or the loop is not one that can be judged."""


# ---------------------------------------------------------------- decks

def load_ff(record):
    """Capacitance that loads each mixer node through its on switch, in fF."""
    caps = record["caps"]
    return 4 * (caps["ch_total_ff"] + caps["cr_total_ff"])


def render(mode, record=None, vdd=1.2, circuit=None, cell=CELL, figures=OPERATING, control=f"{CELL}.cmc"):
    """The loop-gain deck (mode "ac") or the closed-loop step deck (mode "step").

    circuit replaces the gm-cell bench with other lines that hold a VLOOP
    from CMG to CMC in the subcircuit instance `cell`.
    """
    if mode not in ("ac", "step"):
        raise ValueError(f"unknown bench mode {mode!r}")
    values = {
        "title":   "CS-BPF gm-cell CM loop gain" if mode == "ac" else "CS-BPF gm-cell CM step",
        "mode":    mode,
        "cell":    cell,
        "circuit": circuit,
        "figures": list(figures),
        "control": control,
        "data":    LOOP_DATA if mode == "ac" else STEP_DATA,
        "sweep":   {"points": POINTS, "start": f"{F_START:g}", "stop": f"{F_STOP:g}"},
        "step":    {"at": f"{STEP_AT:g}", "at_end": f"{STEP_AT + STEP_RISE:g}", "current": f"{STEP_A:g}",
                    "print": "0.1n", "stop": f"{STEP_AT + STEP_WINDOW:g}", "max_step": f"{STEP_MAX_DT:g}"},
    }
    if circuit is None:
        switches = record["switches"]
        mixer = switches["mixer"]
        values |= {
            "vdd":     f"{vdd:g}",
            "vin":     f"{IN_V:g}",
            "load_ff": f"{load_ff(record):.1f}",
            "switch":  {"w_um": f"{mixer['w_um']:g}", "length_um": f"{switches['length_um']:g}",
                        "fingers": mixer["fingers"]},
        }
    return netlist.render("cm_loop.spice.j2", **values)


def broken_cell(record, cell):
    """An extracted csbpf_gm with its CM device gates on CMG, and its V_CM and CMC nodes.

    The gates of every finger of the two CM devices leave the CMC wiring
    for one node, so the wire between those gates is not in the loop.
    """
    lines = extracted.subckt(cell, "csbpf_gm")
    schematic = extracted.mosfets(extracted.subckt(netlist.gm_cell(record), "csbpf_gm"))
    found = extracted.fingers_of(extracted.mosfets(lines), schematic, ["XMCP", "XMCN"])
    broken = extracted.break_gates(lines, found["XMCP"] + found["XMCN"], "CMC", "CMG")
    return "\n".join(broken) + "\n", extracted.node_of(lines, "VCM").lower(), extracted.node_of(lines, "CMC").lower()


def operating(vcm="vcm", cmc="cmc"):
    return (("mp_v", "v(m_p)"), ("vcm_v", f"v({CELL}.{vcm})"), ("cmc_v", f"v({CELL}.{cmc})"))


def write_bench(record, corner, folder, mode, cell=None):
    """Deck, corner.inc and the broken-loop gm-cell in `folder`; returns the deck's path and its CMC probe.

    cell is the text of an extracted csbpf_gm to run in place of the schematic.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(corner.lib_lines())
    if cell is None:
        text, vcm, cmc = netlist.gm_cell(record, loop_break=True), "vcm", "cmc"
    else:
        try:
            text, vcm, cmc = broken_cell(record, cell)
        except extracted.ExtractedError as error:
            raise LoopError(f"extracted gm-cell: {error}") from None
    (folder / "csbpf_gm.spice").write_text(text)
    deck = folder / (LOOP_DECK if mode == "ac" else STEP_DECK)
    deck.write_text(render(mode, record, corner.vdd, figures=operating(vcm, cmc), control=f"{CELL}.{cmc}"))
    return deck, f"v({CELL}.{cmc})"


# ---------------------------------------------------------------- loop data

def read_loop(path):
    """Frequency and the four complex vectors of the two injection runs from wrdata."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise LoopError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LoopError(f"{path}: {error}") from None
    if not lines:
        raise LoopError(f"{path}: empty file")
    if [name.lower() for name in lines[0]] != LOOP_COLUMNS:
        raise LoopError(f"{path}: the header is {' '.join(lines[0])!r}, expected {' '.join(LOOP_COLUMNS)!r}")
    rows = lines[1:]
    if len(rows) < 2:
        raise LoopError(f"{path}: {len(rows)} data rows")
    for number, words in enumerate(rows, start=2):
        if len(words) != len(LOOP_COLUMNS):
            raise LoopError(f"{path}: row {number} holds {len(words)} columns, the header {len(LOOP_COLUMNS)}")
        for word in words:
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise LoopError(f"{path}: row {number} holds {word!r}, not a number")
    table = np.array(rows, dtype=float)
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: the frequency does not rise from above zero")
    vectors = [table[:, column] + 1j * table[:, column + 1] for column in (1, 3, 5, 7)]
    return frequency, *vectors


def check_injections(figures):
    """The AC magnitudes of VLOOP and IINJ that the deck printed before each run."""
    for name, wanted in INJECTIONS.items():
        if name not in figures:
            raise LoopError(f"no {name} in the ngspice output")
        if figures[name] != wanted:
            raise LoopError(f"{name} is {figures[name]:g}, not {wanted:g}")


def loop_gain(v_vinj, i_vinj, v_iinj, i_iinj):
    """Loop gain T from the two injection runs, in Tian's form.

    Run 1 has 1 V in VLOOP (CMG minus CMC), run 2 drives 1 A into CMG. v is
    v(CMG) and i is i(VLOOP), the current from CMG through VLOOP to CMC.
    With the rest of the circuit taken as a two-port with admittances y
    (port 1 at CMC, port 2 at CMG, currents into the circuit):

        v1 = (y11 + y21) / S        i1 = (y12 y21 - y11 y22) / S
        v2 = 1 / S                  i2 = (y11 + y12) / S
        S  = y11 + y12 + y21 + y22

    so that

        D = 2 (i1 v2 - v1 i2) + v1 + i2 = (y12 + y21) / S
        T = D / (1 - D)                 = (y12 + y21) / (y11 + y22)

    Without reverse transmission (y21 = 0), T is y12 / (y11 + y22), the
    return ratio of the loop with each side loaded by the other. T is
    positive at low frequency for negative feedback, and the closed loop
    goes as 1 / (1 + T).
    """
    v1, i1, v2, i2 = (np.asarray(vector, dtype=complex) for vector in (v_vinj, i_vinj, v_iinj, i_iinj))
    combined = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = combined / (1 - combined)
    if not np.all(np.isfinite(loop)):
        raise LoopError("the injection runs give no finite loop gain")
    return loop


# ---------------------------------------------------------------- loop figures

@dataclass(frozen=True)
class LoopFigures:
    dc_db: float          # |T| at the first point
    unity_hz: float
    pm_deg: float


def loop_figures(frequency, loop):
    """DC loop gain, unity-gain frequency and phase margin of T(f).

    The phase margin is 180 deg plus the phase of T where |T| falls through
    1, with the phase unwrapped from its value at the first point. That
    value must lie within 90 deg of zero, which a loop with positive
    feedback at low frequency does not meet. |T| must fall through 1
    exactly once in the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 2:
        raise LoopError("frequency and loop gain must be two equal runs of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("the loop gain holds a value that is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequency does not rise from above zero")

    # sign at the first point
    first = math.degrees(np.angle(loop[0]))
    if abs(first) >= 90:
        raise LoopError(f"T has a phase of {first:.1f} deg at {frequency[0]:.4g} Hz, so the loop does not "
                        f"feed back negatively there")

    # unity crossing
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    above = gain_db > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) == 0:
        raise LoopError(f"|T| does not cross 1 from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                        f"({gain_db[0]:.1f} to {gain_db[-1]:.1f} dB)")
    if len(changes) > 1:
        near = ", ".join(f"{frequency[index] / 1e6:.4g}" for index in changes)
        raise LoopError(f"|T| crosses 1 {len(changes)} times, near {near} MHz")
    index = int(changes[0])
    if not above[index]:
        raise LoopError(f"|T| rises through 1 near {frequency[index] / 1e6:.4g} MHz")

    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index])
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return LoopFigures(float(gain_db[0]), float(10 ** log_f), float(180 + crossing_phase))


def worst(results):
    """The corner result with the least phase margin."""
    if not results:
        raise LoopError("no corner result")
    return min(results, key=lambda result: result["pm_deg"])


def passes(result, limit=MIN_PM_DEG):
    return result["pm_deg"] >= limit


# ---------------------------------------------------------------- step prediction

def closed_loop_step(frequency, loop, times):
    """Step response of T / (1 + T) at `times` (s, above zero) after an ideal step.

    s(t) = 2/pi * integral of Re H(w) sin(w t) / w dw over w from zero.
    Re H / w is taken as linear between the sampled points, and each piece
    is integrated exactly against sin(w t), so that t can be long against
    the point spacing. H is held at its first value below the first point.
    The integral above the last point is dropped, so |H| must be small there.
    """
    frequency = np.asarray(frequency, dtype=float)
    times = np.asarray(times, dtype=float)
    if np.any(times <= 0):
        raise LoopError("the step response is taken at times after the step only")
    closed = np.asarray(loop, dtype=complex) / (1 + np.asarray(loop, dtype=complex))
    if not abs(closed[-1]) < TAIL_MAX:
        raise LoopError(f"|T/(1+T)| is {abs(closed[-1]):.3g} at {frequency[-1]:.4g} Hz, not below {TAIL_MAX:g}")

    omega = 2 * math.pi * frequency
    density = closed.real / omega
    slope = np.diff(density) / np.diff(omega)
    offset = density[:-1] - slope * omega[:-1]
    t = times[:, None]

    def primitive(w):
        return -offset * np.cos(w * t) / t + slope * (np.sin(w * t) / t ** 2 - w * np.cos(w * t) / t)

    pieces = np.sum(primitive(omega[1:]) - primitive(omega[:-1]), axis=1)
    below = closed[0].real * special.sici(omega[0] * times)[0]
    return 2 / math.pi * (pieces + below)


@dataclass(frozen=True)
class StepFigures:
    overshoot: float      # of the step
    settle_s: float       # to SETTLE_BAND of the step, after the step
    step: float


def step_figures(times, values, start):
    """Overshoot and settling of a step at `start`, whose last sample is taken as final."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise LoopError("times and values must be two equal runs of at least two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise LoopError("the step holds a value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise LoopError("time does not rise")
    if not times[0] <= start < times[-1]:
        raise LoopError(f"the step at {start:.4g} s lies outside the data")

    before = float(np.interp(start, times, values))
    after = times > start
    step = values[-1] - before
    if not abs(step) > 0:
        raise LoopError("the response does not move")
    share = (values[after] - before) / step
    instants = times[after] - start

    outside = np.flatnonzero(np.abs(share - 1) > SETTLE_BAND)
    if len(outside) == 0:
        settle = 0.0
    else:
        # band edge between the last sample outside and the one after it
        last = int(outside[-1])
        edge = 1 + math.copysign(SETTLE_BAND, share[last] - 1)
        fraction = (share[last] - edge) / (share[last] - share[last + 1])
        settle = float(instants[last] + fraction * (instants[last + 1] - instants[last]))
    return StepFigures(max(0.0, float(np.max(share)) - 1), settle, float(step))


def second_order_overshoot(pm_deg):
    """Overshoot of the closed loop of T = wn^2 / (s (s + 2 zeta wn)) with this phase margin."""
    def margin(zeta):
        return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))

    if not pm_deg > 0:
        raise LoopError(f"a phase margin of {pm_deg:.1f} deg has no second-order model")
    if pm_deg >= margin(1.0):
        return 0.0
    zeta = optimize.brentq(lambda value: margin(value) - pm_deg, 1e-9, 1.0, xtol=1e-12)
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


@dataclass(frozen=True)
class StepComparison:
    simulated: StepFigures
    predicted: StepFigures
    model_overshoot: float
    deviation: float      # largest difference of the normalized responses, of the step
    failures: tuple


def judge_step(simulated, predicted, model_overshoot, deviation):
    """Reasons why the simulated step does not match the prediction, if any."""
    failures = []
    if not deviation <= DEVIATION_MAX:
        failures.append(f"the responses differ by {deviation:.1%} of the step, more than {DEVIATION_MAX:.0%}")
    if not simulated.settle_s > 0:
        failures.append("the simulated response never leaves the settling band")
    elif not abs(predicted.settle_s / simulated.settle_s - 1) <= SETTLE_MAX:
        failures.append(f"settling takes {simulated.settle_s * 1e9:.1f} ns, predicted "
                        f"{predicted.settle_s * 1e9:.1f} ns, more than {SETTLE_MAX:.0%} apart")
    if not abs(simulated.overshoot - model_overshoot) <= OVERSHOOT_MAX:
        failures.append(f"overshoot {simulated.overshoot:.1%}, second-order model {model_overshoot:.1%}, "
                        f"more than {OVERSHOOT_MAX:.0%} of the step apart")
    return tuple(failures)


def compare_step(times, values, start, frequency, loop, pm_deg):
    """Simulated closed-loop step against the step predicted from T(f)."""
    simulated = step_figures(times, values, start)
    instants = np.asarray(times, dtype=float)
    instants = instants[instants > start] - start
    response = closed_loop_step(frequency, loop, instants)
    predicted = step_figures(np.concatenate([[0.0], instants]), np.concatenate([[0.0], response]), 0.0)

    before = float(np.interp(start, times, values))
    measured = (np.asarray(values, dtype=float)[np.asarray(times) > start] - before) / simulated.step
    deviation = float(np.max(np.abs(measured - response / predicted.step)))
    model = second_order_overshoot(pm_deg)
    return StepComparison(simulated, predicted, model, deviation, judge_step(simulated, predicted, model, deviation))


# ---------------------------------------------------------------- runs

def run(record, corner_name, folder, cell=None):
    """Loop gain of the CM loop at one corner."""
    corner = corners.get(corner_name)
    deck, _ = write_bench(record, corner, folder, "ac", cell)

    began = time.perf_counter()
    printed = spice.run(deck, folder)
    # ngspice runs on one thread, so its wall time stands for its core time
    minutes = (time.perf_counter() - began) / 60
    missing = [name for name, _ in OPERATING if name not in printed]
    if missing:
        raise LoopError(f"{corner_name}: no {', '.join(missing)} in the ngspice output")
    try:
        check_injections(printed)
        frequency, *vectors = read_loop(Path(folder) / LOOP_DATA)
        loop = loop_gain(*vectors)
        figures = loop_figures(frequency, loop)
    except LoopError as error:
        raise LoopError(f"{corner_name}: {error}") from None
    return {"corner": corner_name, "dc_db": figures.dc_db, "unity_hz": figures.unity_hz, "pm_deg": figures.pm_deg,
            **{name: printed[name] for name, _ in OPERATING}, "core_minutes": minutes,
            "frequency": frequency, "loop": loop}


def run_corners(record, names, folder, jobs=2, cell=None):
    if not 1 <= jobs <= 2:
        raise ValueError("the CM loop runs on one or two workers")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, record, name, Path(folder) / name, cell) for name in names]
        return [future.result() for future in futures]


def run_step(record, result, folder, cell=None):
    """Closed-loop CM step at the corner of `result`, against the step its T(f) predicts."""
    corner = corners.get(result["corner"])
    deck, probe = write_bench(record, corner, folder, "step", cell)

    began = time.perf_counter()
    spice.run(deck, folder, figures_expected=False)
    minutes = (time.perf_counter() - began) / 60
    data_time, vectors = measure.read_waveforms(Path(folder) / STEP_DATA)
    control = measure.vector(vectors, probe)
    # the prediction is for an ideal step, placed at the middle of the ramp
    comparison = compare_step(data_time, control, STEP_AT + STEP_RISE / 2, result["frequency"], result["loop"],
                              result["pm_deg"])
    return comparison, minutes


# ---------------------------------------------------------------- command

def print_loop(results):
    print(f"{'corner':<10}{'DC gain dB':>11}{'unity MHz':>11}{'PM deg':>8}"
          f"{'v(M_P)':>8}{'v(VCM)':>8}{'v(CMC)':>8}{'core-min':>10}")
    for result in results:
        print(f"{result['corner']:<10}{result['dc_db']:>11.2f}{result['unity_hz'] / 1e6:>11.2f}"
              f"{result['pm_deg']:>8.1f}{result['mp_v']:>8.3f}{result['vcm_v']:>8.3f}{result['cmc_v']:>8.3f}"
              f"{result['core_minutes']:>10.3f}")


def print_step(comparison, minutes):
    simulated, predicted = comparison.simulated, comparison.predicted
    print(f"step at {STEP_CORNER}, {STEP_A * 1e6:g} uA into each mixer node, v(CMC), {minutes:.3f} core-min")
    print(f"{'':<22}{'simulated':>10}{'predicted':>10}")
    print(f"{'overshoot %':<22}{simulated.overshoot * 100:>10.2f}{predicted.overshoot * 100:>10.2f}"
          f"   second-order model {comparison.model_overshoot * 100:.2f}")
    print(f"{'1% settling ns':<22}{simulated.settle_s * 1e9:>10.1f}{predicted.settle_s * 1e9:>10.1f}")
    print(f"{'largest difference':<22}{comparison.deviation * 100:>9.2f}% of the step")
    for failure in comparison.failures:
        print(f"step: {failure}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scurel cm-loop")
    parser.add_argument("--record", default="build/csbpf/design.json")
    parser.add_argument("--folder", default="build/cmloop")
    parser.add_argument("--corners", default=",".join(corners.load()))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--step", action="store_true",
                        help=f"also run the closed-loop CM step of the schematic at {STEP_CORNER} against the step "
                             f"T(f) predicts")
    parser.add_argument("--extracted", help="also run this extracted csbpf_gm netlist")
    args = parser.parse_args(argv)

    try:
        record = sizing.read_record(args.record)
        views = {"schematic": None}
        if args.extracted:
            views["extracted"] = Path(args.extracted).read_text()
        results = {view: run_corners(record, args.corners.split(","), Path(args.folder) / view, args.jobs, cell)
                   for view, cell in views.items()}
        least = {view: worst(found) for view, found in results.items()}
    except (LoopError, spice.SimulationError, corners.CornerError, FileNotFoundError, ValueError) as error:
        print(f"cm-loop: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"cm-loop: the design record {args.record} has no {error}", file=sys.stderr)
        return 2

    status = 0
    for view, found in results.items():
        print(f"==== {view}")
        print_loop(found)
        print(f"worst corner {least[view]['corner']}, phase margin {least[view]['pm_deg']:.1f} deg "
              f"(limit {MIN_PM_DEG:g})")
        print(f"pm_min = {least[view]['pm_deg']:.4g}")
        if not passes(least[view]):
            status = 1

        # Step against the prediction, on the schematic only. On an extracted
        # cell the waveforms agreed within 2.19% of the step, but a slow tail
        # of 0.3% put the 1% settling 23% off (gm-cell report, section 6).
        if args.step and view == "schematic":
            by_corner = {result["corner"]: result for result in found}
            if STEP_CORNER not in by_corner:
                print(f"cm-loop: the step runs at {STEP_CORNER}, which was not run", file=sys.stderr)
                return 2
            try:
                comparison, minutes = run_step(record, by_corner[STEP_CORNER],
                                               Path(args.folder) / view / f"{STEP_CORNER}_step", views[view])
            except (LoopError, measure.MeasurementError, spice.SimulationError) as error:
                print(f"cm-loop: {view} step: {error}", file=sys.stderr)
                return 2
            print_step(comparison, minutes)
            if comparison.failures:
                status = 1
        print()
    return status


if __name__ == "__main__":
    sys.exit(main())
