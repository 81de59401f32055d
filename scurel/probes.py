# ----------------------------------------------------------------------
# probes.py   Second-simulation benches for the sizing
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from . import corners, netlist, spice

SWING     = 0.02    # V, initial V_r - V_h
DELAY_PS  = 50
TAIL_PS   = 200     # after the end of the gate's fall
STEP_PS   = 1

INVERTER_FIGURES = ("gm_n", "gm_p", "gds_n", "gds_p", "id_n", "id_p")

# ---------------------------------------------------------------- pair settling

@dataclass(frozen=True)
class Share:
    """V_r - V_h of one run, before the gate rises, as it starts to fall and after."""
    swing: float
    start: float
    held: float
    final: float
    gate_on_ps: float


def pair_runs(corner, width_um, fingers, length_um, c_h_ff, c_r_ff, v_cm, on_ps, folder,
              edge_ps=20, swings=(SWING, -SWING)):
    """One transient per initial swing of V_r over V_h; Share per swing."""
    corner = corners.get(corner)
    if on_ps <= edge_ps:
        raise ValueError(f"on time {on_ps:g} ps must exceed the {edge_ps:g} ps edge")
    stop = DELAY_PS + on_ps + edge_ps + TAIL_PS
    times = dict(edge=f"{edge_ps:g}p", delay=f"{DELAY_PS:g}p", flat=f"{on_ps - edge_ps:g}p",
                 on=f"{on_ps:g} ps", step=f"{STEP_PS:g}p", stop=f"{stop:g}p",
                 start=f"{DELAY_PS / 2:g}p", held=f"{DELAY_PS + on_ps:g}p", read=f"{stop - TAIL_PS / 4:g}p")
    shares = []
    for swing in swings:
        run_folder = Path(folder) / f"swing_{swing * 1e3:+g}mV"
        run_folder.mkdir(parents=True, exist_ok=True)
        deck = run_folder / "pair_settling.sp"
        deck.write_text(netlist.render("pair_settling.spice.j2", corner=corner, v_cm=v_cm, swing=swing,
                                       c_h=f"{c_h_ff:g}f", c_r=f"{c_r_ff:g}f", width=width_um,
                                       length=length_um, fingers=fingers, **times))
        figures = _figures(spice.run(deck, run_folder), ("start", "held", "final", "gate_on_ps"), deck)
        if abs(figures["start"] - swing) > 1e-3 * SWING:
            raise spice.SimulationError(f"{deck} started at {figures['start']:g} V, not {swing:g} V")
        shares.append(Share(swing, **figures))
    return shares


def pair_residual(corner, width_um, fingers, length_um, c_h_ff, c_r_ff, v_cm, on_ps, folder, edge_ps=20):
    """Fraction of the charge-sharing step left across the switch after the pulse."""
    plus, minus = pair_runs(corner, width_um, fingers, length_um, c_h_ff, c_r_ff, v_cm, on_ps, folder, edge_ps)

    # Injection and feedthrough at turn-off move V_r - V_h by far more than the
    # residual, so the +swing and -swing runs are differenced. What is left is
    # the part linear in the swing, which includes the signal-dependent share
    # of the injected charge.
    return (plus.final - minus.final) / (plus.start - minus.start)


# ---------------------------------------------------------------- inverter

def inverter_op(corner, wn_um, wp_um, length_um, vgs_n, vsg_p, v_out, folder, length_p_um=None, fingers=(1, 1)):
    """gm, gds (S) and drain current (A) of each inverter device, from op and a 1 MHz AC run.

    length_um is the NMOS length, and the PMOS length too unless length_p_um is given.
    fingers holds the NMOS and PMOS finger counts.
    """
    corner = corners.get(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "inverter_op.sp"
    deck.write_text(netlist.render("inverter_op.spice.j2", corner=corner, wn=wn_um, wp=wp_um, length_n=length_um,
                                   length_p=length_um if length_p_um is None else length_p_um,
                                   fingers_n=fingers[0], fingers_p=fingers[1],
                                   vgs_n=vgs_n, vsg_p=vsg_p, v_out=v_out))
    return _figures(spice.run(deck, folder), INVERTER_FIGURES, deck)


def _figures(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise spice.SimulationError(f"{deck} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}
