# ----------------------------------------------------------------------
# proof.py   Ideal-switch ngspice proof of the filter code
# ----------------------------------------------------------------------

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import filter as csfilter
from . import measure, model, netlist, spice

PHASES = csfilter.PHASES
TEMPLATE = "ideal_88.spice.j2"
DATA = "waves.dat"
GAP = 10        # phase gap, a tenth of the step

# ---------------------------------------------------------------- cases

@dataclass
class Case:
    """One ideal-switch run: capacitors in F, tones on a coherent grid."""
    name: str
    fs: float
    f_if: float
    c_h: float
    c_r: float
    grid: float
    wanted: tuple
    image: int
    settle_steps: int
    integrating: bool
    gm: float = 1e-3
    ron: float = 1.0
    inputs: tuple = ()

    @property
    def steps(self):
        return round(self.fs / self.grid)

    @property
    def a(self):
        return csfilter.history_ratio(self.c_h, self.c_r)

    def tones(self):
        return measure.Tones(fs=self.fs, f_if=self.f_if, steps=self.steps,
                             wanted=self.wanted, image=self.image,
                             amplitudes={bin_: 1.0 for bin_ in (*self.wanted, self.image)})

    def core(self):
        return model.Core(fs=self.fs, c_h=self.c_h, c_r=self.c_r, gm=self.gm, integrating=self.integrating)


def paper_case():
    """The paper's example, C_R 1 pF, C_H 31.4 pF, fs 8 GHz, with ideal packets."""
    fs, c_h, c_r = 8e9, 31.4e-12, 1e-12
    f_if = csfilter.centre_88(csfilter.history_ratio(c_h, c_r), fs)
    return Case("paper", fs, f_if, c_h, c_r, grid=10e6, wanted=(2, 3, 4), image=-3,
                settle_steps=800, integrating=False)


def design_case(f_if, fs=1.6e9, c_tot=4e-12, gm=3e-3, integrating=True):
    """A design point, on a grid of IF/2."""
    a = csfilter.solve_ratio_88(f_if, fs)
    radius = abs(csfilter.pole_88(a))
    grid = f_if / 2
    steps = round(fs / grid)
    # turn-on transient down to 0.1%, in whole windows
    settle = math.ceil(math.log(1000) / (1 - radius) / steps) * steps
    return Case(f"design_{f_if / 1e6:g}MHz", fs, f_if, a * c_tot, (1 - a) * c_tot, grid=grid,
                wanted=(1, 2, 3), image=-3, settle_steps=settle, integrating=integrating, gm=gm)


# ---------------------------------------------------------------- deck

def charges(case):
    """Differential charge of every step for unit-amplitude tones."""
    core = case.core()
    ts = 1 / case.fs
    n = np.arange(case.settle_steps + case.steps)
    flo = case.fs / PHASES
    inputs = case.inputs or [flo - bin_ * case.grid for bin_ in (*case.wanted, case.image)]
    total = np.zeros(n.size)
    for f_in in inputs:
        total += np.real(model.packet(core, f_in) * np.exp(2j * math.pi * f_in * n * ts))
    return total


def packet_lines(case, charge):
    """PWL points per history node, a trapezoid in the middle of each step."""
    ts = 1 / case.fs
    ramp, flat = ts / 20, ts / 4
    nodes = [[(0.0, 0.0)] for _ in range(PHASES)]
    for step, q in enumerate(charge):
        current = q / 2 / (flat + ramp)
        start = step * ts + 0.3 * ts
        for node, sign in ((step % PHASES, 1), ((step + PHASES // 2) % PHASES, -1)):
            points = nodes[node]
            points += [(start, 0.0), (start + ramp, sign * current),
                       (start + ramp + flat, sign * current), (start + 2 * ramp + flat, 0.0)]
    lines = []
    for points in nodes:
        pairs = [f"{time:.6e} {value:.6e}" for time, value in points]
        lines.append([" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)])
    return lines


def deck(case, data=DATA):
    ts = 1 / case.fs
    stop = (case.settle_steps + case.steps) * ts + ts / 2
    return netlist.render(TEMPLATE, name=case.name, c_h=f"{case.c_h:.6e}", c_r=f"{case.c_r:.6e}",
                          ts=f"{ts:.6e}", gap=f"{ts / GAP:.6e}", edge=f"{ts / 50:.6e}", ron=f"{case.ron:.6g}",
                          packets=packet_lines(case, charges(case)), step=f"{ts / 50:.4e}",
                          stop=f"{stop:.6e}", max_step=f"{ts / 10:.4e}", data=data)


# ---------------------------------------------------------------- run

@dataclass
class Comparison:
    case: str
    quantity: str
    simulated: float
    code: float
    limit: float
    relative: bool = False

    @property
    def difference(self):
        if self.relative:
            return 100 * (self.simulated - self.code) / self.code
        return self.simulated - self.code

    @property
    def passed(self):
        return abs(self.difference) <= self.limit


def simulate(case, folder):
    """Per-step samples of OUT0..OUT7 over the window, from ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{case.name}.sp"
    path.write_text(deck(case))
    spice.run(path, folder)
    time, vectors = measure.read_waveforms(folder / DATA)
    ts = 1 / case.fs
    start = case.settle_steps * ts
    phases = [measure.vector(vectors, f"v(p{k})") for k in range(PHASES)]
    # The phases are drawn pulses, so each must keep its drawn top, less one edge.
    measure.pulse_check(time, phases, 1.0, case.fs, start, start + case.steps * ts,
                        settle=(1 - 1 / GAP) * ts - ts / 50)

    # end of every step, in the middle of the gap
    instants = measure.grid_times(start, case.fs, case.steps, offset=ts)
    return np.column_stack([measure.sample(time, measure.vector(vectors, f"v(h{h})"), instants)
                            for h in range(PHASES)])


def paper_comparisons(folder):
    """Paper example against eq. 8 and H88 (ideal packets)."""
    case = paper_case()
    measured = measure.response_figures(simulate(case, folder), case.tones(), case.f_if)
    label = "paper 8/8"
    rows = [
        Comparison(label, "fc (MHz), eq. 8", measured["fc_hz"] / 1e6, case.f_if / 1e6, 1.0, relative=True),
        Comparison(label, "image rejection (dB), H88", measured["image_rejection_db"],
                   csfilter.image_rejection_db(case.a, case.fs), 0.5),
    ]
    scale = case.gm / case.fs / (case.c_h + case.c_r) / 2
    tones = case.tones()
    for bin_ in (*case.wanted, case.image):
        f_out = tones.hz(bin_)
        code = scale * abs(csfilter.transfer_88(2 * math.pi * f_out / case.fs, case.a))
        rows.append(Comparison(label, f"|H| at {f_out / 1e6:+g} MHz (dB), H88",
                               20 * math.log10(measured["h"][f_out]), 20 * math.log10(code), 0.5))
    return rows


def design_comparisons(f_if, folder):
    """A design point against the step model and the closed-form gain."""
    case = design_case(f_if)
    measured = measure.response_figures(simulate(case, folder), case.tones(), case.f_if)
    core = case.core()
    closed = csfilter.gain_constant(case.a, case.fs, f_if) * case.gm / case.fs / (case.c_h + case.c_r)
    label = f"8/8 at {f_if / 1e6:g} MHz"
    return [
        Comparison(label, "fc (MHz), step model", measured["fc_hz"] / 1e6,
                   model.centre_hz(core, f_if, _offsets(case)) / 1e6, 0.2, relative=True),
        Comparison(label, "image rejection (dB), step model", measured["image_rejection_db"],
                   model.image_rejection_db(core, f_if), 0.5),
        Comparison(label, "gain (dB), step model", measured["gain_db"], model.gain_db(core, f_if), 0.1),
        Comparison(label, "gain (dB), closed form", measured["gain_db"], 20 * math.log10(closed), 0.1),
    ]


def settling_comparison(folder, time_constants=4.6):
    """Centre with slow switches against the model's settling residue."""
    case = design_case(20e6, integrating=False)
    series = case.c_h * case.c_r / (case.c_h + case.c_r)
    on_time = (1 - 1 / GAP) / case.fs
    case.ron = on_time / (time_constants * series)
    case.name = "settling"
    measured = measure.response_figures(simulate(case, folder), case.tones(), case.f_if)
    core = dataclasses.replace(case.core(), settle=math.exp(-time_constants))
    return Comparison(f"8/8, {time_constants:g} tau", "fc (MHz), step model", measured["fc_hz"] / 1e6,
                      model.centre_hz(core, case.f_if, _offsets(case)) / 1e6, 0.05, relative=True)


def harmonic_comparisons(folder, f_if=20e6):
    """I-channel output at IF for single tones at fLO - IF and 3 fLO -/+ IF."""
    flo = 1.6e9 / PHASES
    amplitudes = {}
    for f_in in (flo - f_if, 3 * flo - f_if, 3 * flo + f_if):
        case = dataclasses.replace(design_case(f_if), name=f"tone_{f_in / 1e6:g}MHz", inputs=(f_in,))
        samples = simulate(case, Path(folder) / case.name)
        spectrum = measure.spectrum(samples[:, 0] - samples[:, PHASES // 2])
        amplitudes[f_in] = 2 * abs(spectrum[round(f_if / case.grid)])
    core = design_case(f_if).core()
    wanted = model.Response(core, flo - f_if).differential(0, f_if)
    rows = []
    for f_in in (3 * flo - f_if, 3 * flo + f_if):
        code = 20 * math.log10(wanted / model.Response(core, f_in).differential(0, f_if))
        rows.append(Comparison(f"8/8 at {f_if / 1e6:g} MHz", f"HR3 at {f_in / 1e6:g} MHz (dB), step model",
                               20 * math.log10(amplitudes[flo - f_if] / amplitudes[f_in]), code, 0.2))
    return rows


def _offsets(case):
    return tuple(bin_ * case.grid - case.f_if for bin_ in case.wanted)


# ---------------------------------------------------------------- tables

def equation_rows():
    """The filter table of the code: (case, a, fIF, image rejection, HR3, HR5)."""
    paper_a = csfilter.history_ratio(31.4e-12, 1e-12)
    rows = []
    for label, n in (("paper 8/8, fs 8 GHz", 8), ("paper 8/16, fs 8 GHz", 16)):
        rows.append((label, paper_a, csfilter.centre_mn(paper_a, 8e9, n),
                     csfilter.image_rejection_db(paper_a, 8e9, 8, n),
                     csfilter.harmonic_rejection_db(paper_a, 8e9, 8, n, 3),
                     csfilter.harmonic_rejection_db(paper_a, 8e9, 8, n, 5)))

    # design point, harmonics from the step model at 3 fLO -/+ IF
    a = csfilter.solve_ratio_88(20e6, 1.6e9)
    core = model.Core(fs=1.6e9, c_h=a, c_r=1 - a)
    flo = 1.6e9 / PHASES
    wanted = model.Response(core, flo - 20e6).differential(0, 20e6)
    harmonics = [20 * math.log10(wanted / model.Response(core, 3 * flo + sign * 20e6).differential(0, 20e6))
                 for sign in (-1, 1)]
    rows.append(("design 8/8, fs 1.6 GHz", a, csfilter.centre_88(a, 1.6e9),
                 csfilter.image_rejection_db(a, 1.6e9), *harmonics))
    return rows


def print_tables(folder):
    """Print the code's table and the ideal-switch comparison; True if all agree."""
    print("Filter equations (eqs. 8, 16 and 17; design-point harmonics from the step model)")
    print(f"{'case':<24}{'a':>9}{'fIF MHz':>10}{'image dB':>10}{'HR3 dB':>9}{'HR5 dB':>9}")
    for label, a, f_if, image, third, fifth in equation_rows():
        print(f"{label:<24}{a:9.5f}{f_if / 1e6:10.2f}{image:10.1f}{third:9.1f}{fifth:9.1f}")
    print("The design-point HR3 and HR5 columns are the step model at 580 and 620 MHz.")
    print("The paper prints 22 dB for the 3rd and 5th harmonic of its 8/16 example.")
    a = csfilter.solve_ratio_88(20e6, 1.6e9)
    print(f"design point pole radius {abs(csfilter.pole_88(a)):.4f}, "
          f"-3 dB bandwidth {csfilter.bandwidth_88(a, 1.6e9) / 1e6:.1f} MHz")

    print()
    print("Ideal-switch ngspice runs against the code")
    print(f"{'case':<16}{'quantity':<36}{'ngspice':>10}{'code':>10}{'diff':>9}{'limit':>8}")
    rows = paper_comparisons(Path(folder) / "paper")
    for f_if in (20e6, 10e6, 40e6):
        rows += design_comparisons(f_if, Path(folder) / f"design_{f_if / 1e6:g}")
    rows += harmonic_comparisons(Path(folder) / "harmonic")
    rows.append(settling_comparison(Path(folder) / "settling"))
    for row in rows:
        unit = "%" if row.relative else "dB" if "dB" in row.quantity else ""
        verdict = "" if row.passed else "  FAIL"
        print(f"{row.case:<16}{row.quantity:<36}{row.simulated:10.4f}{row.code:10.4f}"
              f"{row.difference:9.4f}{row.limit:6.2g} {unit:<2}{verdict}")
    return all(row.passed for row in rows)
