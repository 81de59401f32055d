# ----------------------------------------------------------------------
# measure.py   Filter figures from ngspice waveform data
# ----------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PHASES        = 8
WIDTH_SLACK   = 100e-12       # s over Ts, the widest pulse
FULL_ON       = 0.9           # of VDD, where a rotation switch is taken as on
RISE_SPACING  = (0.5, 1.5)    # LO periods between rises of one phase
WHOLE_SLACK   = 1e-12         # s off a whole number of LO periods
SET_SLACK     = 100e-12       # s either side of Ts between rises of a start-up set
CM_TOLERANCE  = 1e-3          # V, output common mode against its value in the window
CM_POINTS     = 64            # samples per LO period for the common-mode mean
SETTLED       = 1e-3          # of the largest V_C tone, left once one pole is taken out
POLE_POINTS   = 16            # least steps before the window for the pole
POLE_PASSES   = 20            # Gauss-Newton passes on the pole


class MeasurementError(RuntimeError):
    """The data cannot give a figure, or a check on them failed."""


# ---------------------------------------------------------------- waveform files

def read_waveforms(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames).

    Returns the time array and a dict of lower-case vector name -> array.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # header
    names = [name.lower() for name in lines[0].split()]
    if not names or _is_number(names[0]):
        raise MeasurementError(f"{path}: no header line with vector names")
    if names[0] != "time":
        raise MeasurementError(f"{path}: the first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a vector name is repeated in the header")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")

    # rows
    rows = [line.split() for line in lines[1:]]
    for number, words in enumerate(rows, start=2):
        if len(words) != len(names):
            raise MeasurementError(f"{path}: row {number} holds {len(words)} columns, the header {len(names)}")
    try:
        table = np.array([word for words in rows for word in words], dtype=float)
    except ValueError:
        table = None
    if table is None or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: {_first_non_number(rows)}")
    table = table.reshape(len(rows), len(names))

    # wrdata prints 8 decimals unless numdgt is raised, and time points closer
    # than that come out equal. Benches should set numdgt=12 to avoid this.
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise MeasurementError(f"{path}: time does not rise at row {row}")
    return time, {name: table[:, column] for column, name in enumerate(names) if column > 0}


def vector(vectors, name):
    """One vector by name, or an error that names it."""
    try:
        return vectors[name.lower()]
    except KeyError:
        raise MeasurementError(f"no vector {name} in the data") from None


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _first_non_number(rows):
    for number, words in enumerate(rows, start=2):
        for word in words:
            if not _is_number(word) or not math.isfinite(float(word)):
                return f"row {number} holds {word!r}, not a number"
    return "a value is not a number"


# ---------------------------------------------------------------- crossings and pulses

def crossings(time, values, level):
    """Rising and falling times through `level`, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    change = np.flatnonzero(above[1:] != above[:-1])
    before, after = values[change], values[change + 1]
    instants = time[change] + (level - before) * (time[change + 1] - time[change]) / (after - before)
    rising = above[change + 1]
    return instants[rising], instants[~rising]


def pulses(time, values, level):
    """(rise, fall) rows for every rise in the data, with a NaN fall where the data end high."""
    rises, falls = crossings(time, values, level)
    # rises and falls alternate, so each rise owns the first fall after it
    index = np.searchsorted(falls, rises, side="right")
    ends = np.full(len(rises), np.nan)
    found = index < len(falls)
    ends[found] = falls[index[found]]
    return np.column_stack([rises, ends])


def edges(time, values, rows, vdd):
    """Time from VDD/2 up to FULL_ON VDD and back down, for each (rise, fall) at VDD/2.

    A pulse that never reaches FULL_ON VDD gets an infinite edge time.
    """
    high = pulses(time, values, FULL_ON * vdd)
    found = []
    for rise, fall in rows:
        inside = high[(high[:, 0] >= rise) & (high[:, 0] <= fall)]
        inside = inside[~np.isnan(inside[:, 1])]
        inside = inside[inside[:, 1] <= fall]
        if len(inside) == 0:
            found.append(math.inf)
            continue
        found.append(float((inside[0, 0] - rise) + (fall - inside[-1, 1])))
    return found


def pulse_check(time, phases, vdd, fs, start, stop, *, settle):
    """Check one pulse per LO period on every phase and return the (rise, fall) list of each.

    Every pulse must hold a rotation switch on for `settle` seconds (5.3 of
    its time constants at the worst corner), so its width at VDD/2 must
    cover `settle` and its own edges between VDD/2 and FULL_ON VDD.
    """
    if len(phases) != PHASES:
        raise MeasurementError(f"{len(phases)} phase waveforms, expected {PHASES}")
    if not (math.isfinite(settle) and 0 < settle < 1.0 / fs):
        raise MeasurementError(f"settling time {settle * 1e12:.4g} ps is not inside one step")
    time = np.asarray(time, dtype=float)
    step = 1.0 / fs
    period = PHASES * step
    if not stop - start >= period:
        raise MeasurementError(f"window of {(stop - start) * 1e9:.3f} ns is shorter than one LO period")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the data")
    cycles = round((stop - start) / period)
    level = vdd / 2
    wide = step + WIDTH_SLACK
    inside = (time >= start) & (time < stop)

    # dead ring
    found = [pulses(time, values, level) for values in phases]
    in_window = [rows[(rows[:, 0] >= start) & (rows[:, 0] < stop)] for rows in found]
    if all(len(rows) == 0 for rows in in_window):
        if all(np.all(np.asarray(values)[inside] <= level) for values in phases):
            raise MeasurementError("dead ring: every phase stays low in the window")
        raise MeasurementError("no phase rises in the window")

    checked = []
    for k, (values, rows) in enumerate(zip(phases, in_window)):
        name = f"P{k}"

        # count
        if len(rows) == 0:
            state = "high" if np.all(np.asarray(values)[inside] > level) else "low"
            raise MeasurementError(f"{name} is stuck {state} in the window")
        if len(rows) != cycles:
            raise MeasurementError(f"{name} shows {len(rows)} pulses in the window, expected {cycles}")

        # spacing
        spacing = np.diff(rows[:, 0]) / period
        bad = np.flatnonzero((spacing < RISE_SPACING[0]) | (spacing > RISE_SPACING[1]))
        if len(bad):
            at = rows[bad[0] + 1, 0]
            raise MeasurementError(f"{name} rises at {at * 1e9:.3f} ns, {spacing[bad[0]]:.2f} LO periods after "
                                   f"its previous rise")

        # width
        for rise, fall in rows:
            if math.isnan(fall):
                raise MeasurementError(f"{name} rises at {rise * 1e9:.3f} ns and has not fallen by the end of the data")
            if fall - rise > wide:
                raise MeasurementError(f"{name} pulse at {rise * 1e9:.3f} ns is {(fall - rise) * 1e12:.1f} ps wide, "
                                       f"over {wide * 1e12:.0f} ps")
        for (rise, fall), edge in zip(rows, edges(time, values, rows, vdd)):
            if math.isinf(edge):
                raise MeasurementError(f"{name} pulse at {rise * 1e9:.3f} ns never reaches {FULL_ON:g} VDD")
            if fall - rise < settle + edge:
                raise MeasurementError(f"{name} pulse at {rise * 1e9:.3f} ns is {(fall - rise) * 1e12:.1f} ps wide, "
                                       f"under the {settle * 1e12:.1f} ps of settling and {edge * 1e12:.1f} ps of edges")
        checked.append([(float(rise), float(fall)) for rise, fall in rows])
    return checked


def full_on(time, phases, checked, vdd):
    """Least time any listed pulse spends above FULL_ON VDD, in s."""
    least = math.inf
    for values, rows in zip(phases, checked):
        for (rise, fall), edge in zip(rows, edges(time, values, rows, vdd)):
            least = min(least, fall - rise - edge)
    if math.isinf(least):
        raise MeasurementError("no pulse listed")
    return least


# ---------------------------------------------------------------- gap and overlap

def _partner(fall, rises, step, name):
    """The rise nearest to `fall`, which must lie within half a step of it."""
    nearest = rises[np.argmin(np.abs(rises - fall))]
    if abs(nearest - fall) > step / 2:
        raise MeasurementError(f"{name} does not rise within half a step of the fall at {fall * 1e9:.3f} ns, "
                               f"so the phase order is wrong")
    return nearest


def pair_gaps(pulses, fs):
    """Least fall-to-next-rise gap of each adjacent pair P_k, P_(k+1), and the longest overlap, in s.

    A fall of P_k is left out when every listed rise of P_(k+1) lies more than
    half a step before it, because its partner then rises after the window.
    A pair with no fall left has an infinite gap.
    """
    step = 1.0 / fs
    gaps, overlap = [], 0.0
    for k in range(PHASES):
        following = (k + 1) % PHASES
        this = np.asarray(pulses[k], dtype=float).reshape(-1, 2)
        rises = np.asarray(pulses[following], dtype=float).reshape(-1, 2)
        if len(this) == 0 or len(rises) == 0:
            raise MeasurementError(f"no pulses listed for P{k} or P{following}")

        gap = math.inf
        for fall in this[:, 1]:
            if rises[-1, 0] < fall - step / 2:
                continue
            rise = _partner(fall, rises[:, 0], step, f"P{following}")
            gap = min(gap, rise - fall)
        gaps.append(float(gap))

        # both above VDD/2
        common = (np.minimum.outer(this[:, 1], rises[:, 1]) - np.maximum.outer(this[:, 0], rises[:, 0]))
        overlap = max(overlap, float(common.max()))
    return gaps, overlap


def phase_gap_overlap(pulses, fs):
    """Least fall-to-next-rise gap and longest overlap of adjacent phases, in s."""
    gaps, overlap = pair_gaps(pulses, fs)
    gap = min(gaps)
    if math.isinf(gap):
        raise MeasurementError("no adjacent pair of pulses lies inside the window")
    return gap, overlap


# ---------------------------------------------------------------- sample instants

def step_times_from_phases(time, phases, vdd, fs, start, steps):
    """One sample instant per step, in the gap after the phase that ends it.

    The steps are the pulses that rise in [start, start + steps Ts). Each
    instant is the midpoint between the VDD/2 fall of the pulse and the
    VDD/2 rise of the next phase.
    """
    time = np.asarray(time, dtype=float)
    step = 1.0 / fs
    stop = start + steps * step
    found = [pulses(time, values, vdd / 2) for values in phases]

    owned = []
    for k, rows in enumerate(found):
        for rise, fall in rows[(rows[:, 0] >= start) & (rows[:, 0] < stop)]:
            owned.append((rise, fall, k))
    owned.sort()
    if len(owned) != steps:
        raise MeasurementError(f"{len(owned)} phase pulses rise in the window, expected {steps} steps")

    instants = np.empty(steps)
    for index, (rise, fall, k) in enumerate(owned):
        following = (k + 1) % PHASES
        if math.isnan(fall) or len(found[following]) == 0:
            raise MeasurementError(f"the data end before the step of P{k} at {rise * 1e9:.3f} ns is over")
        instants[index] = (fall + _partner(fall, found[following][:, 0], step, f"P{following}")) / 2
    if np.any(np.diff(instants) <= 0):
        raise MeasurementError("the step sample instants do not rise")
    return instants


def grid_times(t0, fs, steps, offset=0.0):
    """Sample instants t0 + n Ts + offset for benches with ideal phases."""
    return t0 + np.arange(steps) / fs + offset


def sample(time, values, instants):
    """Values at the instants, linearly interpolated."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError(f"sample instants reach {instants.min() * 1e9:.3f} to {instants.max() * 1e9:.3f} ns, "
                               f"the data {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    return np.interp(instants, time, values)


# ---------------------------------------------------------------- spectra

def complex_output(samples):
    """V_C = sum of OUT_h exp(+j h pi/4) for a (steps, 8) array."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != PHASES:
        raise MeasurementError(f"output samples of shape {samples.shape}, expected (steps, {PHASES})")
    return samples @ np.exp(1j * np.arange(PHASES) * np.pi / 4)


def spectrum(signal):
    """FFT over the number of points, so a complex tone reads its own amplitude."""
    signal = np.asarray(signal)
    return np.fft.fft(signal) / len(signal)


@dataclass(frozen=True)
class Tones:
    """Coherent tone plan, with bins in units of fs/steps on the V_C axis."""
    fs: float
    f_if: float
    steps: int
    wanted: tuple
    image: int
    amplitudes: dict

    def __post_init__(self):
        if self.steps % PHASES:
            raise MeasurementError(f"{self.steps} steps do not hold whole LO periods")
        if len(self.wanted) < 3 or min(self.wanted) < 0 or len(set(self.wanted)) != len(self.wanted):
            raise MeasurementError(f"wanted bins {self.wanted}: at least three distinct bins at or above zero "
                                   f"are needed")
        if self.image >= 0:
            raise MeasurementError(f"image bin {self.image} is not below zero")
        missing = [b for b in (*self.wanted, self.image) if not self.amplitudes.get(b, 0) > 0]
        if missing:
            raise MeasurementError(f"no positive input amplitude for bins {missing}")

    @classmethod
    def default(cls, fs=1.6e9, f_if=20e6, amplitude=1.0, steps=None):
        """Wanted tones one bin below, at and above IF, the image at exactly -IF.

        The window defaults to whole LO periods with the grid nearest to IF.
        """
        if steps is None:
            steps = PHASES * max(1, round(fs / f_if / PHASES))
        centre = max(1, round(f_if * steps / fs))
        wanted = (centre - 1, centre, centre + 1)
        image = -centre
        return cls(fs, f_if, steps, wanted, image, {b: amplitude for b in (*wanted, image)})

    @property
    def grid(self):
        return self.fs / self.steps

    def hz(self, b):
        """Frequency of bin b on the V_C axis."""
        return b * self.grid

    def input_hz(self, b):
        """Input tone that lands on bin b (fLO - f for wanted, fLO + |f| for image)."""
        return self.fs / PHASES - b * self.grid


# ---------------------------------------------------------------- response figures

@dataclass(frozen=True)
class FirstOrder:
    """1/|H|^2 = A - B cos(w - theta), w in rad per step."""
    big_a: float
    big_b: float
    theta: float
    fs: float

    @property
    def centre_hz(self):
        return self.theta * self.fs / (2 * math.pi)

    def magnitude(self, f):
        w = 2 * math.pi * f / self.fs
        return 1.0 / math.sqrt(self.big_a - self.big_b * math.cos(w - self.theta))


def fit_first_order(frequencies, magnitudes, fs):
    """Least-squares first-order band-pass through |H| at three or more tones."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if len(frequencies) < 3:
        raise MeasurementError("the first-order fit needs at least three tones")
    if not np.all(magnitudes > 0):
        raise MeasurementError("a fitted tone has no response")
    w = 2 * np.pi * frequencies / fs
    basis = np.column_stack([np.ones_like(w), -np.cos(w), -np.sin(w)])
    (big_a, b_cos, b_sin), *_ = np.linalg.lstsq(basis, 1.0 / magnitudes ** 2, rcond=None)
    big_b = math.hypot(b_cos, b_sin)
    # a flat response leaves B at rounding noise, not at zero
    if not (big_b > 1e-9 * abs(big_a) and big_a > big_b):
        raise MeasurementError(f"the tones do not fit a first-order band-pass (A = {big_a:.4g}, B = {big_b:.4g})")
    return FirstOrder(float(big_a), big_b, math.atan2(b_sin, b_cos), fs)


def pole_transient(samples, steps, lead, scale):
    """Turn-on transient of the differential outputs along one filter pole.

    `samples` holds `lead` steps before a window of `steps` and the window
    itself. The tones repeat with the window, so x(n + steps) - x(n) holds
    nothing but the transient. Its complex output gives the pole, and each
    differential output its own share. Returns the transient of every step
    of the record, the pole and the residue over `scale`. A residue above
    SETTLED is an error.
    """
    pairs = samples[:, :PHASES // 2] - samples[:, PHASES // 2:]
    n = np.arange(len(pairs))
    if lead < 1:
        return np.zeros_like(pairs), None, 0.0
    if lead < POLE_POINTS:
        raise MeasurementError(f"{lead} steps before the window, at least {POLE_POINTS} are needed for the pole")
    difference = pairs[steps:steps + lead] - pairs[:lead]
    rotation = np.exp(1j * np.arange(PHASES // 2) * np.pi / 4)
    complex_difference = difference @ rotation
    limit = SETTLED * scale
    if np.max(np.abs(complex_difference)) <= limit:
        return np.zeros_like(pairs), None, float(np.max(np.abs(complex_difference)) / scale)

    # pole by linear prediction, refined on the decay
    early, late = complex_difference[:-1], complex_difference[1:]
    pole = np.vdot(early, late) / np.vdot(early, early)
    for _ in range(POLE_PASSES):
        basis = pole ** np.arange(lead)
        weight = np.vdot(basis, complex_difference) / np.vdot(basis, basis)
        derivative = weight * np.arange(lead) * pole ** np.maximum(np.arange(lead) - 1, 0)
        residual = complex_difference - weight * basis
        pole = pole + np.vdot(derivative, residual) / np.vdot(derivative, derivative)
    if not 0 < abs(pole) < 1:
        raise MeasurementError(f"the outputs do not settle: the transient's pole has a radius of {abs(pole):.4g}")
    basis = pole ** np.arange(lead)
    weight = np.vdot(basis, complex_difference) / np.vdot(basis, basis)

    # The pole's own sidebands at multiples of fLO are far from every tone,
    # so the residue is averaged over one LO period before it is judged.
    residue = np.convolve(complex_difference - weight * basis, np.ones(PHASES) / PHASES, mode="valid")
    left = np.max(np.abs(residue))
    if left > limit:
        raise MeasurementError(f"the outputs are not settled: {left / scale:.2e} of the tones' scale stays "
                               f"unexplained by one pole before the window, more than {SETTLED:g}")

    # each pair's share, with the conjugate pole for a real output
    growth = pole ** steps - 1
    columns = np.column_stack([growth * pole ** np.arange(lead), np.conj(growth * pole ** np.arange(lead))])
    shares, *_ = np.linalg.lstsq(columns, difference.astype(complex), rcond=None)
    transient = np.real(np.column_stack([pole ** n, np.conj(pole) ** n]) @ shares)
    return transient, complex(pole), float(left / scale)


def _imbalance(v_c, tones):
    """Leak of each V_C bin onto its mirror, from wanted tones whose mirror holds no tone."""
    occupied = {*tones.wanted, tones.image}
    free = [b for b in tones.wanted if b != 0 and -b not in occupied]
    if not free:
        return 0.0
    tone = np.array([v_c[b % tones.steps] for b in free])
    mirror = np.array([v_c[-b % tones.steps] for b in free])
    return np.sum(mirror * tone) / np.sum(np.abs(tone) ** 2)


def _tone_values(v_c, tones):
    """V_C at every tone, with the output imbalance's leak between mirror bins taken out."""
    leak = _imbalance(v_c, tones)
    values = {}
    for b in (*tones.wanted, tones.image):
        measured = v_c[b % tones.steps]
        mirror = v_c[-b % tones.steps]
        if b == 0 or -b in (*tones.wanted, tones.image):
            measured = (measured - leak * np.conj(mirror)) / (1 - abs(leak) ** 2)
        values[b] = measured
    return values, leak


def wanted_share(own, other, pair):
    """Share of the wanted tone in what a pair carries beside a mirror tone at the same frequency."""
    if abs(own + other) < abs(own) / 2:
        raise MeasurementError(f"the mirror tone cancels more than half of the wanted tone on output pair {pair}")
    return abs(own) / abs(own + other)


def response_figures(samples, tones, f_ref, lead=0):
    """Centre, image rejection and gain from per-step OUT0..OUT7 samples.

    The samples hold `lead` steps before the window and the window itself.
    With a lead, the turn-on transient is taken out along the filter pole.
    """
    samples = np.asarray(samples, dtype=float)
    if not f_ref > 0:
        raise MeasurementError(f"reference IF {f_ref} Hz is not positive")
    if lead < 0 or samples.shape != (lead + tones.steps, PHASES):
        raise MeasurementError(f"output samples of shape {samples.shape}, expected ({lead + tones.steps}, {PHASES})")

    # transient along the pole
    window = samples[lead:]
    scale = np.max(np.abs(spectrum(complex_output(window))))
    transient, pole, residue = pole_transient(samples, tones.steps, lead, scale)
    pairs = window[:, :PHASES // 2] - window[:, PHASES // 2:] - transient[lead:]
    v_c = spectrum(pairs @ np.exp(1j * np.arange(PHASES // 2) * np.pi / 4))

    values, leak = _tone_values(v_c, tones)
    magnitudes = {b: abs(values[b]) / tones.amplitudes[b] for b in (*tones.wanted, tones.image)}
    fit = fit_first_order([tones.hz(b) for b in tones.wanted], [magnitudes[b] for b in tones.wanted], tones.fs)
    fc = fit.centre_hz

    # wanted tone at +IF, or the nearest one moved along the fit
    nearest = min(tones.wanted, key=lambda b: abs(tones.hz(b) - tones.f_if))
    if math.isclose(tones.hz(nearest), tones.f_if, rel_tol=1e-9):
        shift = 1.0
    else:
        shift = fit.magnitude(tones.f_if) / fit.magnitude(tones.hz(nearest))
    wanted = magnitudes[nearest] * shift

    # image at -IF, or moved back to it along the fit
    image = magnitudes[tones.image]
    if tones.image != -nearest or shift != 1.0:
        image *= fit.magnitude(-tones.f_if) / fit.magnitude(tones.hz(tones.image))
    if not image > 0:
        raise MeasurementError("the image tone gives no response")

    # Weakest differential output. A tone on the mirror bin reaches the same
    # real frequency, so each pair's phasor is scaled by the wanted tone's
    # share of the two, which an output's own gain error leaves unchanged.
    mirror = values.get(-nearest, 0.0) if -nearest in (*tones.wanted, tones.image) else 0.0
    amplitudes = []
    for h in range(PHASES // 2):
        turn = np.exp(1j * h * np.pi / 4)
        phasor = spectrum(pairs[:, h])[nearest % tones.steps]
        share = wanted_share(values[nearest] / (4 * turn), np.conj(mirror) * turn / 4, h)
        amplitudes.append(2 * abs(phasor) * share)
    weakest = int(np.argmin(amplitudes))
    output = amplitudes[weakest] * shift / tones.amplitudes[nearest]
    if not output > 0:
        raise MeasurementError("the differential outputs carry no IF tone")

    return {
        "fc_hz":              fc,
        "fc_error_pct":       100 * abs(fc - f_ref) / f_ref,
        "image_rejection_db": 20 * math.log10(wanted / image),
        "gain_db":            20 * math.log10(output),
        "weakest_output":     weakest,
        "pole":               pole,
        "residue":            residue,
        "imbalance":          abs(leak),
        "h":                  {tones.hz(b): value for b, value in magnitudes.items()},
    }


# ---------------------------------------------------------------- common mode

def cm_settling(time, outputs, fs, start, stop, tolerance=CM_TOLERANCE):
    """End of the last LO period before `start` whose output common mode is off
    by more than `tolerance` from the same period one window later, in s.

    The tones of a coherent window repeat with the window, so in steady state
    the common mode does too, even where the tones move it. The common mode is
    the mean of OUT0..OUT7 over each whole LO period, counted back from
    `start`. A common mode still moving in the last period before `start` is
    an error.
    """
    time = np.asarray(time, dtype=float)
    if len(outputs) != PHASES:
        raise MeasurementError(f"{len(outputs)} outputs given, {PHASES} needed for the common mode")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the data")
    period = PHASES / fs
    window = stop - start
    common = np.mean([np.asarray(values, dtype=float) for values in outputs], axis=0)

    def mean(end):
        return np.mean(np.interp(end - period + period * (np.arange(CM_POINTS) + 0.5) / CM_POINTS, time, common))

    count = int(math.floor(min(window, start - time[0]) / period + 1e-9))
    if count < 1:
        raise MeasurementError("no whole LO period lies before the window")
    ends = start - period * np.arange(count)
    off = [abs(mean(end) - mean(end + window)) > tolerance for end in ends]
    settled = float(ends[off.index(True)]) if any(off) else float(ends[-1] - period)
    if settled > start - WHOLE_SLACK:
        raise MeasurementError(f"the output common mode is still moving by more than {tolerance * 1e3:g} mV "
                               f"in the last LO period before the window opens at {start * 1e9:.2f} ns")
    return settled


# ---------------------------------------------------------------- supply

def supply_ma(time, current, start, stop):
    """Mean current delivered by VDD over [start, stop] in mA, from i(vdd)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not stop > start:
        raise MeasurementError(f"supply window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"supply window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    mean = np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start)
    # ngspice counts the source current as positive into the + terminal
    if not mean < 0:
        raise MeasurementError(f"VDD absorbs {mean * 1e3:.4g} mA on average instead of delivering current")
    return -mean * 1e3


# ---------------------------------------------------------------- phase generator runs

def _phase_run(time, vectors, vdd, fs, start, stop, settle, probe=""):
    """Figures of one run and window: pair gaps and overlap in s, supply in mA, widths in s."""
    phases = [vector(vectors, f"v({probe}p{k})") for k in range(PHASES)]
    current = vector(vectors, "i(vdd)")
    checked = pulse_check(time, phases, vdd, fs, start, stop, settle=settle)
    gaps, overlap = pair_gaps(checked, fs)
    if math.isinf(min(gaps)):
        raise MeasurementError("no adjacent pair of pulses lies inside the window")
    widths = [fall - rise for rows in checked for rise, fall in rows]
    return {"gaps": gaps, "overlap": overlap, "supply": supply_ma(time, current, start, stop),
            "narrowest": min(widths), "widest": max(widths), "full_on": full_on(time, phases, checked, vdd)}


def phase_figures(runs, vdd, fs, start, stop, *, settle, names=None, probe=""):
    """Worst phase figures over (time, vectors) runs, such as one run per CK duty.

    `probe` is the instance path of the phase nets, such as "xdut.".
    The runs may share one data set, each (time, vectors, start, stop) with
    a window of its own, in place of one (time, vectors) per run.
    """
    if not runs:
        raise MeasurementError("no phase generator run given")
    period = PHASES / fs
    names = names or [f"run {n}" for n in range(1, len(runs) + 1)]

    found = []
    for name, run in zip(names, runs):
        time, vectors, first, last = run if len(run) == 4 else (*run, start, stop)
        if abs(last - first - round((last - first) / period) * period) > WHOLE_SLACK:
            raise MeasurementError(f"window of {(last - first) * 1e9:.4f} ns is not a whole number of LO periods")
        try:
            found.append(_phase_run(time, vectors, vdd, fs, first, last, settle, probe))
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
    pairs = [min(run["gaps"][k] for run in found) for k in range(PHASES)]
    figures = {
        "phase_gap_ps":     min(pairs) * 1e12,
        "phase_overlap_ps": max(run["overlap"] for run in found) * 1e12,
        "supply_ma":        max(run["supply"] for run in found),
        "pulse_min_ps":     min(run["narrowest"] for run in found) * 1e12,
        "pulse_max_ps":     max(run["widest"] for run in found) * 1e12,
        "full_on_min_ps":   min(run["full_on"] for run in found) * 1e12,
    }
    figures.update({f"gap_p{k}_ps": value * 1e12 for k, value in enumerate(pairs)})
    return figures


# ---------------------------------------------------------------- start-up

@dataclass(frozen=True)
class Start:
    """First full set of the ring after one RSTB release."""
    release: float      # s
    cycles: float       # CK periods from the release to the fall of the eighth pulse
    first_phase: int


def _held_low(time, phases, level, begin, end):
    """Every phase at or below `level` over [begin, end]."""
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    for k, values in enumerate(phases):
        high = np.flatnonzero(np.interp(points, time, values) > level)
        if len(high):
            raise MeasurementError(f"P{k} is above VDD/2 at {points[high[0]] * 1e9:.3f} ns while RSTB is low")


def _first_set(found, step, settle):
    """Index of the first eight (rise, fall, k, edges) pulses P_k .. P_(k+7) in ring order, or None."""
    wide = step + WIDTH_SLACK
    for index in range(len(found) - PHASES + 1):
        run = found[index:index + PHASES]
        rises = np.array([row[0] for row in run])
        widths = np.array([row[1] - row[0] for row in run])
        least = np.array([settle + row[3] for row in run])
        order = all(row[2] == (run[0][2] + m) % PHASES for m, row in enumerate(run))
        spaced = np.all(np.abs(np.diff(rises) - step) <= SET_SLACK)
        if order and spaced and np.all((widths >= least) & (widths <= wide)):
            return index
    return None


def _start(time, phases, vdd, fs, release, end, settle):
    """Start of the ring in the segment [release, end), then one token to the end."""
    step = 1.0 / fs
    period = PHASES * step
    found = []
    for k, values in enumerate(phases):
        rows = [row for row in pulses(time, values, vdd / 2) if release <= row[0] < end]
        found += [(rise, fall, k, edge) for (rise, fall), edge in zip(rows, edges(time, values, rows, vdd))]
    found.sort(key=lambda row: row[0])
    first = _first_set(found, step, settle)
    if first is None:
        raise MeasurementError(f"the ring did not start after the release at {release * 1e9:.3f} ns "
                               f"({len(found)} pulses, no full set of eight)")
    rise, _, phase, _ = found[first]
    last_fall = found[first + PHASES - 1][1]

    # one token
    cycles = math.floor((end - step - rise) / period)
    if cycles < 1:
        raise MeasurementError(f"less than one LO period follows the first set at {rise * 1e9:.3f} ns "
                               f"before RSTB falls or the data end")
    # The window opens half a step before the first rise, so that neither
    # of its edges lands on a rise of the ring.
    try:
        pulse_check(time, phases, vdd, fs, rise - step / 2, rise - step / 2 + cycles * period, settle=settle)
    except MeasurementError as error:
        raise MeasurementError(f"after the release at {release * 1e9:.3f} ns: {error}") from None
    return Start(float(release), float((last_fall - release) / (2 * step)), phase)


def slowest_start(starts, max_cycles):
    """The slowest start, which must not take more than max_cycles CK periods."""
    if not starts:
        raise MeasurementError("no release in the data")
    slowest = max(starts, key=lambda start: start.cycles)
    if slowest.cycles > max_cycles:
        raise MeasurementError(f"the ring takes {slowest.cycles:.4g} CK periods to start after the release at "
                               f"{slowest.release * 1e9:.3f} ns, more than {max_cycles:g}")
    return slowest


def startup(time, phases, rstb, vdd, fs, *, settle):
    """One Start per rise of RSTB, with every phase held low while RSTB is low."""
    if len(phases) != PHASES:
        raise MeasurementError(f"{len(phases)} phase waveforms, expected {PHASES}")
    time = np.asarray(time, dtype=float)
    rstb = np.asarray(rstb, dtype=float)
    step = 1.0 / fs
    level = vdd / 2
    if not rstb[0] < level:
        raise MeasurementError(f"the data begin with RSTB at {rstb[0]:.3f} V, not low")
    releases, resets = crossings(time, rstb, level)
    if len(releases) == 0:
        raise MeasurementError("RSTB never rises, so there is no release")

    # reset
    begins = [time[0], *(resets + step)]
    for index, release in enumerate(releases):
        if not begins[index] < release:
            raise MeasurementError(f"RSTB is low for less than one step before the release at "
                                   f"{release * 1e9:.3f} ns")
        _held_low(time, phases, level, begins[index], release)
    if len(resets) == len(releases) and begins[-1] < time[-1]:
        _held_low(time, phases, level, begins[-1], time[-1])

    # releases
    ends = [*resets, time[-1]]
    return [_start(time, phases, vdd, fs, release, ends[index], settle) for index, release in enumerate(releases)]


# ---------------------------------------------------------------- command line

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasurementError(message)


def response(args):
    if not (args.fs > 0 and args.vdd > 0 and args.steps > 0):
        raise MeasurementError("--fs, --vdd and --steps must be positive")
    if not 0 < args.f_if < args.fs / PHASES:
        raise MeasurementError(f"IF {args.f_if:g} Hz is outside (0, fs/8)")
    tones = Tones.default(args.fs, args.f_if, args.amplitude, args.steps)
    probe = args.probe.lower()

    time, vectors = read_waveforms(args.data)
    outputs = [vector(vectors, f"v(out{h})") for h in range(PHASES)]
    phases = [vector(vectors, f"v({probe}p{k})") for k in range(PHASES)]
    current = vector(vectors, "i(vdd)")

    if args.lead < 0:
        raise MeasurementError("--lead must not be negative")
    stop = args.start + args.steps / args.fs
    checked = pulse_check(time, phases, args.vdd, args.fs, args.start, stop, settle=args.settle)
    gap, overlap = phase_gap_overlap(checked, args.fs)

    # a second window for the phases only, such as one at the other end of the CK duty
    if args.phase_window:
        first, last = args.phase_window
        period = PHASES / args.fs
        if abs(last - first - round((last - first) / period) * period) > WHOLE_SLACK:
            raise MeasurementError(f"phase window of {(last - first) * 1e9:.4f} ns is not a whole number of LO periods")
        more = pulse_check(time, phases, args.vdd, args.fs, first, last, settle=args.settle)
        more_gap, more_overlap = phase_gap_overlap(more, args.fs)
        gap, overlap = min(gap, more_gap), max(overlap, more_overlap)
    settled = cm_settling(time, outputs, args.fs, args.start, stop)
    first = args.start - args.lead / args.fs
    if first < time[0]:
        raise MeasurementError(f"the lead of {args.lead} steps begins before the data")
    instants = step_times_from_phases(time, phases, args.vdd, args.fs, first, args.lead + args.steps)
    samples = np.column_stack([sample(time, values, instants) for values in outputs])
    figures = response_figures(samples, tones, args.f_if, args.lead)
    return {
        "fc_error_pct":       figures["fc_error_pct"],
        "image_rejection_db": figures["image_rejection_db"],
        "gain_db":            figures["gain_db"],
        "supply_ma":          supply_ma(time, current, args.start, stop),
        "phase_gap_ps":       gap * 1e12,
        "phase_overlap_ps":   overlap * 1e12,
        "fc_mhz":             figures["fc_hz"] / 1e6,
        "cm_settled_ns":      settled * 1e9,
    }



def phase_command(args):
    if not (args.fs > 0 and args.vdd > 0):
        raise MeasurementError("--fs and --vdd must be positive")
    runs = [read_waveforms(path) for path in args.data]
    return phase_figures(runs, args.vdd, args.fs, args.start, args.stop, settle=args.settle, names=args.data,
                         probe=args.probe.lower())


def startup_command(args):
    if not (args.fs > 0 and args.vdd > 0 and args.max_cycles > 0):
        raise MeasurementError("--fs, --vdd and --max-cycles must be positive")
    time, vectors = read_waveforms(args.data)
    phases = [vector(vectors, f"v({args.probe.lower()}p{k})") for k in range(PHASES)]
    starts = startup(time, phases, vector(vectors, "v(rstb)"), args.vdd, args.fs, settle=args.settle)
    slowest = slowest_start(starts, args.max_cycles)
    return {"startup_cycles": slowest.cycles, "releases": len(starts)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = _Parser(prog="scurel measure")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("response", help="filter figures from a response run")
    run.add_argument("data", help="wrdata file with v(out0..7), v(p0..7) and i(vdd)")
    run.add_argument("--fs", type=float, default=1.6e9, help="step rate in Hz")
    run.add_argument("--if", dest="f_if", type=float, default=20e6, help="target IF in Hz")
    run.add_argument("--vdd", type=float, default=1.2, help="phase high level in V")
    run.add_argument("--amplitude", type=float, required=True, help="differential input amplitude in V")
    run.add_argument("--start", type=float, required=True, help="window start in s")
    run.add_argument("--steps", type=int, default=80, help="steps in the window")
    run.add_argument("--lead", type=int, default=0, help="steps before the window that give the turn-on transient")
    run.add_argument("--probe", default="", help="instance path of the phase nets, such as xdut.")
    run.add_argument("--settle", type=float, required=True, help="least time in s a pulse holds a rotation switch on")
    run.add_argument("--phase-window", nargs=2, type=float, metavar=("T0", "T1"),
                     help="a second window in s for the phase gap and overlap only")
    run.set_defaults(run=response)

    run = commands.add_parser("phases", help="phase generator figures over one or more runs")
    run.add_argument("data", nargs="+", help="wrdata files with v(p0..7) and i(vdd)")
    run.add_argument("--fs", type=float, default=1.6e9, help="step rate in Hz")
    run.add_argument("--vdd", type=float, default=1.2, help="phase high level in V")
    run.add_argument("--start", type=float, required=True, help="window start in s")
    run.add_argument("--stop", type=float, required=True, help="window stop in s")
    run.add_argument("--probe", default="", help="instance path of the phase nets, such as xdut.")
    run.add_argument("--settle", type=float, required=True, help="least time in s a pulse holds a rotation switch on")
    run.set_defaults(run=phase_command)

    run = commands.add_parser("startup", help="ring start-up after every RSTB release")
    run.add_argument("data", help="wrdata file with v(p0..7) and v(rstb)")
    run.add_argument("--fs", type=float, default=1.6e9, help="step rate in Hz")
    run.add_argument("--vdd", type=float, default=1.2, help="phase and RSTB high level in V")
    run.add_argument("--max-cycles", type=float, required=True, help="start-up limit in CK periods")
    run.add_argument("--probe", default="", help="instance path of the phase nets, such as xdut.")
    run.add_argument("--settle", type=float, required=True, help="least time in s a pulse holds a rotation switch on")
    run.set_defaults(run=startup_command)

    try:
        args = parser.parse_args(argv)
        figures = args.run(args)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise MeasurementError(f"no finite value for {', '.join(bad)}")
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
