# ----------------------------------------------------------------------
# phases.py   Phase generator sizes and phase line loads
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path

from . import parasitics

LENGTH_UM          = 0.13
FINGER_MAX_UM      = 2.5
PMOS_RATIO         = 2.0
STAGE_EFFORT       = 2.0
FIRST_WN_UM        = 2.0
ROUTE_ALLOWANCE_FF = 40.0     # generator to core routes, not drawn yet
LINE_ROTATION      = 8
LINE_MIXER         = 2

# fixed cells, (NMOS, PMOS) width in um
# The set stage's NAND pull-up matches the rise of the other stages' NOR.
# With 2.0 um the P6 to P7 gap was 42.5 ps at tt against 37.1 ps on every
# other pair, and 2.8 um gave 24.2 ps (lumped line loads).
CELLS = {
    "latch_input":  (2.0, 4.0),
    "latch_gate":   (1.2, 4.5),
    "latch_set":    (2.0, 2.25),
    "latch_keeper": (0.5, 0.5),
    "phase_gate":   (3.0, 2.0),
    "clock_in":     (2.0, 4.0),
    "clock_out":    (8.0, 16.0),
    "reset":        (2.0, 4.0),
    "ring":         (4.0, 8.0),     # RING and EN, each across the array
    "enable":       (4.0, 4.0),
}


class DriverError(ValueError):
    """No driver chain of a sensible length fits the phase line load."""


def device(width_um, length_um=LENGTH_UM):
    """Total width, length and finger count, no finger wider than FINGER_MAX_UM."""
    width = round(width_um, 2)
    return {"w_um": float(width), "l_um": float(round(length_um, 3)),
            "fingers": max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))}


def pair(nmos_um, pmos_um, length_um=LENGTH_UM):
    return {"n": device(nmos_um, length_um), "p": device(pmos_um, length_um)}


# ---------------------------------------------------------------- loads

def gate_ff_per_um(devices, corner="tt", vdd=1.2):
    """Gate capacitance per um of an on switch and of an inverter's NMOS width."""
    nmos, pmos = devices.table("nmos", corner), devices.table("pmos", corner)
    switch = nmos.value("cgg_w", LENGTH_UM, 0.1, vdd) * 1e15
    inverter = switch + PMOS_RATIO * pmos.value("cgg_w", LENGTH_UM, 0.1, vdd) * 1e15
    return switch, inverter


def line_loads(record, devices, wiring=None):
    """Capacitance on every phase line: switch gates, core wiring and the route allowance."""
    switches = record["switches"]
    per_um, _ = gate_ff_per_um(devices)
    gate_um = LINE_ROTATION * switches["rotation"]["w_um"] + LINE_MIXER * switches["mixer"]["w_um"]
    wiring = wiring if wiring is not None else parasitics.phase_wiring_ff(record)
    lines = {}
    for k in range(8):
        name = f"P{k}"
        if name not in wiring:
            raise DriverError(f"no wiring figure for {name}")
        lines[name] = float(gate_um * per_um + wiring[name] + ROUTE_ALLOWANCE_FF)
    return {"gate_um": gate_um, "gate_ff": gate_um * per_um,
            "wiring_ff": {name: float(value) for name, value in wiring.items()},
            "route_allowance_ff": ROUTE_ALLOWANCE_FF, "lines_ff": lines}


# ---------------------------------------------------------------- driver

def size_driver(load_ff, inverter_ff_um, first_wn_um=FIRST_WN_UM, effort=STAGE_EFFORT):
    """Odd inverter chain from the phase gate to the line, stage effort near `effort`.

    The phase gate inverts, so the chain needs an odd number of stages.
    """
    if not (load_ff > 0 and inverter_ff_um > 0 and first_wn_um > 0):
        raise DriverError(f"load {load_ff} fF and {inverter_ff_um} fF/um must be positive")
    total = load_ff / (first_wn_um * inverter_ff_um)
    if total <= 1:
        raise DriverError(f"load {load_ff:.1f} fF is below the first stage's own input")
    stages = min((1, 3, 5, 7), key=lambda count: abs(math.log(total) / count - math.log(effort)))
    ratio = total ** (1 / stages)
    chain = [pair(first_wn_um * ratio ** index, PMOS_RATIO * first_wn_um * ratio ** index)
             for index in range(stages)]
    return {"stages": chain, "effort": float(ratio), "load_ff": float(load_ff)}


def size(record, devices, wiring=None):
    """Phase generator sizes for the record: fixed cells and the driver for the largest line."""
    loads = line_loads(record, devices, wiring)
    _, inverter = gate_ff_per_um(devices)
    driver = size_driver(max(loads["lines_ff"].values()), inverter)
    return {"length_um": LENGTH_UM, "cells": {name: pair(*widths) for name, widths in CELLS.items()},
            "driver": driver, "loads": loads}


def write(sizes, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizes, indent=1) + "\n")


def read(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise DriverError(f"no phase generator sizes at {path}; run scurel phases first") from None
    except json.JSONDecodeError as error:
        raise DriverError(f"{path} is not JSON: {error}") from None
