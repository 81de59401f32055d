# ----------------------------------------------------------------------
# gap.py   Hand estimate of the phase gap from gate delays
# ----------------------------------------------------------------------

import math

import numpy as np

from . import corners
from .gmid import SLACK, GmidError
from .primitives import switch_drain_ff

LN2           = math.log(2)
LN9           = math.log(9)     # 10 to 90 % of an RC step
SWING_POINTS  = 25
VDS_LINEAR    = 0.1             # V, gate capacitance taken in the linear region
EXTEND_MAX_V  = 0.15            # furthest a lookup may run past the table's last VGS or VDS


class GapError(ValueError):
    """A record entry that the estimate needs is missing or garbled."""


# ---------------------------------------------------------------- record

def _size(entry, where):
    """Width and finger count of one device entry of the record."""
    if not isinstance(entry, dict) or "w_um" not in entry or "fingers" not in entry:
        raise GapError(f"{where} holds no w_um and fingers")
    width, fingers = entry["w_um"], entry["fingers"]
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0:
        raise GapError(f"{where}: width {width!r} is not a positive number")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise GapError(f"{where}: finger count {fingers!r} is not a positive integer")
    return float(width), fingers


def _pair(entry, where):
    if not isinstance(entry, dict):
        raise GapError(f"{where} is not a device pair")
    return {side: _size(entry.get(side), f"{where}.{side}") for side in ("n", "p")}


def read(record):
    """Sizes, length and largest line load from the record's phases section."""
    try:
        phases = record["phases"]
        cells, stages = phases["cells"], phases["driver"]["stages"]
        length, lines = phases["length_um"], phases["loads"]["lines_ff"]
    except (KeyError, TypeError) as error:
        raise GapError(f"the record's phases section is incomplete: {error!r}") from None
    if not isinstance(length, (int, float)) or isinstance(length, bool) or not length > 0:
        raise GapError(f"phases.length_um {length!r} is not a positive number")
    if not isinstance(stages, list) or len(stages) % 2 != 1:
        raise GapError(f"the estimate covers a driver of an odd number of stages, the record lists {stages!r}")
    if not isinstance(lines, dict) or not lines:
        raise GapError("phases.loads.lines_ff lists no line")
    loads = list(lines.values())
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in loads):
        raise GapError(f"phases.loads.lines_ff holds a load that is not a positive number: {lines!r}")
    try:
        sizes = {name: _pair(cells[name], f"phases.cells.{name}")
                 for name in ("latch_input", "latch_gate", "latch_keeper", "phase_gate")}
    except (KeyError, TypeError) as error:
        raise GapError(f"phases.cells holds no {error}") from None
    sizes["driver"] = [_pair(stage, f"phases.driver.stages[{index}]") for index, stage in enumerate(stages)]
    return sizes, float(length), float(max(loads))


# ---------------------------------------------------------------- device figures

def lookup(table, quantity, length_um, vds, vgs):
    """Table value, carried on along the last grid step up to EXTEND_MAX_V past its top.

    The fast corner's supply lies above the last VGS and VDS of the
    sweep, so its on-state figures need the extension.
    """
    for name, axis, value in (("VGS", table.vgs, vgs), ("VDS", table.vds, vds)):
        if value - axis[-1] > EXTEND_MAX_V + SLACK:
            raise GmidError(f"{name} {value:g} V lies more than {EXTEND_MAX_V:g} V above the table's "
                            f"last point ({axis[-1]:g} V)")
    inside_vgs, inside_vds = min(vgs, table.vgs[-1]), min(vds, table.vds[-1])
    top = table.value(quantity, length_um, inside_vds, inside_vgs)
    value = top
    if vgs > table.vgs[-1]:
        below = table.value(quantity, length_um, inside_vds, table.vgs[-2])
        value += (top - below) / (table.vgs[-1] - table.vgs[-2]) * (vgs - table.vgs[-1])
    if vds > table.vds[-1]:
        below = table.value(quantity, length_um, table.vds[-2], inside_vgs)
        value += (top - below) / (table.vds[-1] - table.vds[-2]) * (vds - table.vds[-1])
    return float(value)


def resistance_ohm_um(table, length_um, vdd):
    """R*W of an on device, the mean of VDS/ID over the output's swing from VDD to VDD/2."""
    swing = np.linspace(vdd / 2, vdd, SWING_POINTS)
    current = np.array([lookup(table, "id_w", length_um, vds, vdd) for vds in swing])
    if np.any(current <= 0):
        raise GmidError(f"{table.path}: ID/W is not positive over the swing")
    return float(np.mean(swing / current))


def stage(resistance_ohm, load_ff, input_ps):
    """50 % delay and 10 to 90 % transition of one RC stage, in ps."""
    step = LN2 * resistance_ohm * load_ff * 1e-3
    return math.hypot(step, input_ps / 2), LN9 * resistance_ohm * load_ff * 1e-3


# ---------------------------------------------------------------- estimate

def hand_gap(record, devices, corner="tt"):
    """Gap between P_k falling and P_(k+1) rising, from switch-level delays, in ps.

    Every switching device is a resistor, the mean of VDS/ID at VGS = VDD
    over the output's swing from VDD to VDD/2, from the corner's tables at
    the record's length. Devices in series add. Every node is a lumped
    capacitor: the on-state gate capacitance (VDS 0.1 V) of every gate it
    drives, and the drain capacitance of every device on it from
    primitives.switch_drain_ff, whose figures were taken from an NMOS and
    serve for the PMOS too. No wiring is counted. ID/W and Cgg/W of the
    table's 2.5 um fingers serve for every finger width.

    A stage's step delay is ln2 R C. A slow input adds to it as
    sqrt(step^2 + (t_in/2)^2), t_in being the input's 10 to 90 % time,
    which is taken from the driving stage's own step (ln9 R C). The event
    starts with the fall of X_(k+1) through the latch's two input NMOS.
    The stack nodes of the falling phase gate are already low, while the
    node under its top NMOS follows the rising output and is charged with
    it. Stage k+1 is a cleared latch (NOR output) and both lines carry the
    record's largest line load. A supply above the tables' last VGS and
    VDS (the fast corner) continues their last grid step, and the figures
    give that extension in volts.
    """
    sizes, length, line_ff = read(record)
    vdd = corners.get(corner).vdd
    nmos, pmos = devices.table("nmos", corner), devices.table("pmos", corner)
    r_n, r_p = resistance_ohm_um(nmos, length, vdd), resistance_ohm_um(pmos, length, vdd)
    c_n = lookup(nmos, "cgg_w", length, VDS_LINEAR, vdd) * 1e15
    c_p = lookup(pmos, "cgg_w", length, VDS_LINEAR, vdd) * 1e15

    def gates(pair):
        return c_n * pair["n"][0] + c_p * pair["p"][0]

    def drains(*parts):
        return sum(switch_drain_ff(*part) for part in parts)

    latch_input, latch_gate = sizes["latch_input"], sizes["latch_gate"]
    keeper, gate = sizes["latch_keeper"], sizes["phase_gate"]
    driver = sizes["driver"]

    # node loads
    x_ff = (gates(latch_gate) + gates(gate)
            + drains(latch_input["n"], latch_input["p"], keeper["n"], keeper["p"]))
    l_ff = (gates(latch_input) + gates(keeper) + gates(gate)
            + drains(latch_gate["p"], latch_gate["n"], latch_gate["n"]))
    pb_ff = gates(driver[0]) + drains(gate["n"], gate["p"], gate["p"], gate["p"])
    stack_ff = 2 * switch_drain_ff(*gate["n"])
    outputs = [gates(following) + drains(stage_["n"], stage_["p"]) for stage_, following in zip(driver, driver[1:])]
    outputs.append(line_ff + drains(driver[-1]["n"], driver[-1]["p"]))

    # X_(k+1) falls
    _, x_edge = stage(2 * r_n / latch_input["n"][0], x_ff, 0.0)

    # L_(k+1) rises, PB_(k+1) falls
    nor, l_edge = stage(2 * r_p / latch_gate["p"][0], l_ff, x_edge)
    nand_fall, pb_fall_edge = stage(3 * r_n / gate["n"][0], pb_ff, l_edge)

    # PB_k rises
    nand_rise, pb_rise_edge = stage(r_p / gate["p"][0], pb_ff + stack_ff, x_edge)

    # drivers, each stage pulling the other way from the one before
    def chain(edge, pull_up):
        total = 0.0
        for index, (pair, load) in enumerate(zip(driver, outputs)):
            up = pull_up == (index % 2 == 0)
            delay, edge = stage((r_p / pair["p"][0]) if up else (r_n / pair["n"][0]), load, edge)
            total += delay
        return total

    rise = chain(pb_fall_edge, pull_up=True)
    fall = chain(pb_rise_edge, pull_up=False)

    return {
        "nor_ps":          nor,
        "nand_fall_ps":    nand_fall,
        "nand_rise_ps":    nand_rise,
        "driver_rise_ps":  rise,
        "driver_fall_ps":  fall,
        "gap_ps":          nor + nand_fall - nand_rise + rise - fall,
        "x_edge_ps":       x_edge,
        "extension_v":     float(max(0.0, *(vdd - table.vgs[-1] for table in (nmos, pmos)),
                                     *(vdd - table.vds[-1] for table in (nmos, pmos)))),
    }
