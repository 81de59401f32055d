# ----------------------------------------------------------------------
# gmid.py   gm/ID tables of the SG13G2 lv devices
# ----------------------------------------------------------------------

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import corners as spec
from . import filter as csfilter
from . import netlist, spice

KIT       = "ihp-sg13g2"
FOLDER    = Path("build/gmid")
TEMPLATE  = "gmid_sweep.spice.j2"

CELLS     = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS   = ("tt", "slow", "slow_cold", "fast")
LENGTHS   = (0.13, 0.18, 0.26, 0.5, 1.0)     # um
WIDTH     = 5.0                              # um, reference device
FINGERS   = 2
VGS       = (0.0, 1.2, 0.005)                # V, start stop step
VDS       = (0.1, 1.2, 0.1)                  # V
RON       = (0.2, 0.6, 0.01)                 # V, source of the on switch
RON_VDS   = 0.01                             # V
OUTPUTS   = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
SLACK     = 1e-9                             # grid edge tolerance
DIGITS    = 6

QUANTITIES = {"id_w": "A/um", "gm_id": "1/V", "gm_gds": "1", "ft": "Hz", "cgg_w": "F/um"}


class GmidError(RuntimeError):
    """A table that is missing, garbled, incomplete, for another kit, or a point off its grid."""


def grid(start, stop, step):
    return np.round(start + step * np.arange(round((stop - start) / step) + 1), 9)


# ---------------------------------------------------------------- sweep

def deck(device, corner, length):
    ron = dict(_span(RON), vds=f"{RON_VDS:g}") if device == "nmos" else None
    return netlist.render(TEMPLATE, cell=CELLS[device], corner=corner.name, length=f"{length:g}",
                          lib_lines=corner.lib_lines(), sign=1 if device == "nmos" else -1,
                          width=f"{WIDTH:g}", fingers=FINGERS, vdd=f"{corner.vdd:g}", ron=ron,
                          outputs=OUTPUTS, vgs=_span(VGS), vds=_span(VDS))


def _span(values):
    return dict(zip(("start", "stop", "step"), (f"{value:g}" for value in values)))


def _columns(path):
    try:
        lines = Path(path).read_text().splitlines()
        names = [name.lower() for name in lines[0].split()]
        table = np.loadtxt(lines[1:], ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise GmidError(f"{path}: {error}") from None
    if table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise GmidError(f"{path}: columns do not match the header, or a value is not a number")
    return {name: table[:, column] for column, name in enumerate(names)}


def _column(columns, name, path):
    if name not in columns:
        raise GmidError(f"{path} holds no {name}")
    return columns[name]


def simulate(device, corner, length, folder):
    """One device, corner and length: quantities on the (VDS, VGS) grid, and the run's wall time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sweep.sp"
    path.write_text(deck(device, corner, length))
    started = time.perf_counter()
    spice.run(path, folder)
    seconds = time.perf_counter() - started

    # operating sweep, VGS inner
    vgs, vds = grid(*VGS), grid(*VDS)
    data = folder / "sweep.dat"
    columns = _columns(data)
    instance = f"@n.xm.n{CELLS[device]}"
    sign = 1 if device == "nmos" else -1
    shape = (len(vds), len(vgs))
    try:
        swept_vgs = sign * _column(columns, "v(g)", data).reshape(shape)
        swept_vds = sign * _column(columns, "v(d)", data).reshape(shape)
        op = {name: _column(columns, f"{instance}[{name}]", data).reshape(shape) for name in OUTPUTS}
    except ValueError:
        raise GmidError(f"{data} holds {len(columns['v(g)'])} points, the grid {shape[0] * shape[1]}") from None
    if not (np.allclose(swept_vgs, vgs[None, :], atol=SLACK) and np.allclose(swept_vds, vds[:, None], atol=SLACK)):
        raise GmidError(f"{data} is not on the VGS, VDS grid")
    # Gate-induced drain leakage turns gm slightly negative near VGS = 0 at high VDS in
    # the cold corners, so the sign of gm is checked from mid-supply up only.
    if np.any(op["ids"] <= 0) or np.any(op["gds"] <= 0) or np.any(op["gm"][:, vgs >= 0.6] <= 0):
        raise GmidError(f"{data}: ids, gds or the on-state gm is not positive; a sign is swapped")

    # PSP's cgg is intrinsic only, so the overlaps are added to match the AC gate capacitance.
    cgg = op["cgg"] + op["cgsol"] + op["cgdol"]
    quantities = {"id_w": op["ids"] / WIDTH, "gm_id": op["gm"] / op["ids"], "gm_gds": op["gm"] / op["gds"],
                  "ft": op["gm"] / (2 * math.pi * cgg), "cgg_w": cgg / WIDTH}

    # on-resistance
    ron = None
    if device == "nmos":
        data = folder / "ron.dat"
        columns = _columns(data)
        source, current = _column(columns, "v(sr)", data), _column(columns, f"@n.xr.n{CELLS[device]}[ids]", data)
        if len(source) != len(grid(*RON)) or not np.allclose(source, grid(*RON), atol=SLACK):
            raise GmidError(f"{data} is not on the source voltage grid")
        if np.any(current <= 0):
            raise GmidError(f"{data}: the on current is not positive everywhere")
        ron = RON_VDS / current * WIDTH
    return quantities, ron, seconds


def _rounded(array):
    array = np.asarray(array, dtype=float)
    return np.array([float(f"{value:.{DIGITS}g}") for value in array.ravel()]).reshape(array.shape).tolist()


def sweep(out=FOLDER, jobs=2, devices=tuple(CELLS), corners=CORNERS, lengths=LENGTHS):
    """Sweep every device, corner and length, write the tables and the manifest, and return it."""
    spice.kit_root()   # refuses a kit that PDK names and the tool does not know, before any run
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "manifest.json").unlink(missing_ok=True)
    chosen = {name: spec.get(name) for name in corners}
    tasks = [(device, name, length) for device in devices for name in corners for length in lengths]

    def work(task):
        device, name, length = task
        return simulate(device, chosen[name], length, out / "runs" / f"{device}_{name}_l{length:g}")

    started = time.perf_counter()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(tasks, pool.map(work, tasks)))
    wall = time.perf_counter() - started

    # one table per device and corner
    files = []
    for device in devices:
        for name in corners:
            corner = chosen[name]
            parts = [results[(device, name, length)] for length in lengths]
            table = {"kit": KIT, "device": device, "cell": CELLS[device], "corner": name,
                     "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                     "width_um": WIDTH, "fingers": FINGERS, "lengths_um": list(lengths),
                     "vds": grid(*VDS).tolist(), "vgs": grid(*VGS).tolist(), "units": QUANTITIES,
                     "quantities": {quantity: _rounded([part[0][quantity] for part in parts])
                                    for quantity in QUANTITIES}}
            if device == "nmos":
                table["ron"] = {"v_source": grid(*RON).tolist(), "vds": RON_VDS, "vgate": corner.vdd,
                                "lengths_um": list(lengths), "ohm_um": _rounded([part[1] for part in parts])}
            files.append(f"{device}_{name}.json")
            (out / files[-1]).write_text(json.dumps(table))

    # manifest last, so a broken sweep leaves none
    core_minutes = sum(part[2] for part in results.values()) / 60
    manifest = {"kit": KIT, "kit_root": str(spice.kit_root()), "library": "cornerMOSlv.lib",
                "cells": {device: CELLS[device] for device in devices},
                "corners": {name: {"process": chosen[name].process, "vdd": chosen[name].vdd,
                                   "temp": chosen[name].temp} for name in corners},
                "grid": {"vgs": list(VGS), "vds": list(VDS), "lengths_um": list(lengths),
                         "width_um": WIDTH, "fingers": FINGERS,
                         "ron": {"v_source": list(RON), "vds": RON_VDS, "gate": "corner vdd", "body": 0.0}},
                "bias": "body at source; PMOS in magnitudes (VSG, VSD)",
                "source": "PSP103 operating point: ids, gm, gds, cgg + cgsol + cgdol",
                "units": QUANTITIES, "tables": files, "runs": len(tasks), "jobs": jobs,
                "core_minutes": round(core_minutes, 3), "wall_minutes": round(wall / 60, 3)}
    (out / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return manifest


# ---------------------------------------------------------------- tables

def _weights(axis, x, name):
    if not axis[0] - SLACK <= x <= axis[-1] + SLACK:
        raise GmidError(f"{name} {x:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    if len(axis) == 1:
        return [(0, 1.0)]
    index = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
    fraction = (x - axis[index]) / (axis[index + 1] - axis[index])
    return [(index, 1 - fraction), (index + 1, fraction)]


def _stretch(row):
    """First and last index of the longest monotonic run of `row`, the earlier one on a tie."""
    signs = np.sign(np.diff(row))
    runs, start = [], 0
    for index in range(1, len(signs) + 1):
        if index == len(signs) or signs[index] != signs[start]:
            if signs[start] != 0:
                runs.append((index - start, -start))
            start = index
    if not runs:
        raise GmidError("the curve has no monotonic stretch")
    length, first = max(runs)
    return -first, -first + length


def _array(values, shape, path, name):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise GmidError(f"{path}: {name} is not an array of numbers") from None
    if array.shape != shape or not np.all(np.isfinite(array)):
        raise GmidError(f"{path}: {name} has shape {array.shape}, the grid {shape}, or a value is not finite")
    return array


def _axis(values, path, name):
    if not isinstance(values, list) or not values:
        raise GmidError(f"{path}: the {name} axis is not a list of numbers")
    axis = _array(values, (len(values),), path, name)
    if np.any(np.diff(axis) <= 0):
        raise GmidError(f"{path}: the {name} axis is empty or does not rise")
    return axis


class Table:
    """gm/ID table of one device at one corner, on the reference width."""

    def __init__(self, data, path):
        self.path, self.device, self.corner = path, data["device"], data["corner"]
        self.finger_um = float(data["width_um"]) / int(data["fingers"])
        self.lengths = _axis(data["lengths_um"], path, "lengths_um")
        self.vds = _axis(data["vds"], path, "vds")
        self.vgs = _axis(data["vgs"], path, "vgs")
        shape = (len(self.lengths), len(self.vds), len(self.vgs))
        quantities = data["quantities"]
        if not isinstance(quantities, dict):
            raise GmidError(f"{path}: quantities is not a table")
        for name in QUANTITIES:
            if name not in quantities:
                raise GmidError(f"{path} holds no {name}")
        self.quantities = {name: _array(quantities[name], shape, path, name) for name in QUANTITIES}
        self.ron = None
        if self.device == "nmos":
            ron = data["ron"]
            self.ron_lengths = _axis(ron["lengths_um"], path, "ron lengths_um")
            self.ron_source = _axis(ron["v_source"], path, "v_source")
            self.ron = _array(ron["ohm_um"], (len(self.ron_lengths), len(self.ron_source)), path, "ohm_um")

    def curve(self, quantity, length_um, vds):
        """The VGS axis and `quantity` along it at one length and VDS."""
        if quantity not in self.quantities:
            raise GmidError(f"no quantity {quantity!r}; the table holds {', '.join(self.quantities)}")
        values = self.quantities[quantity]
        row = sum(weight_l * weight_d * values[i, j]
                  for i, weight_l in _weights(self.lengths, length_um, "L (um)")
                  for j, weight_d in _weights(self.vds, vds, "VDS (V)"))
        return self.vgs, row

    def value(self, quantity, length_um, vds, vgs):
        axis, row = self.curve(quantity, length_um, vds)
        return float(sum(weight * row[k] for k, weight in _weights(axis, vgs, "VGS (V)")))

    def vgs_at(self, quantity, target, length_um, vds):
        """VGS at which `quantity` reaches `target`, on the longest monotonic stretch of its curve."""
        axis, row = self.curve(quantity, length_um, vds)
        first, last = _stretch(row)
        values, voltages = row[first:last + 1], axis[first:last + 1]
        if values[0] > values[-1]:
            values, voltages = values[::-1], voltages[::-1]
        if not values[0] <= target <= values[-1]:
            raise GmidError(f"{quantity} {target:g} is not reached at L {length_um:g} um, VDS {vds:g} V "
                            f"({values[0]:.4g} to {values[-1]:.4g} from VGS {axis[first]:g} to {axis[last]:g} V)")
        return float(np.interp(target, values, voltages))

    def ron_ohm_um(self, v_source, length_um=0.13):
        if self.ron is None:
            raise GmidError(f"{self.path} holds no on-resistance")
        return float(sum(weight_l * weight_s * self.ron[i, j]
                         for i, weight_l in _weights(self.ron_lengths, length_um, "L (um)")
                         for j, weight_s in _weights(self.ron_source, v_source, "source voltage (V)")))


def load(device, corner, folder=FOLDER, kit=KIT):
    if device not in CELLS:
        raise GmidError(f"no device {device!r}; the tables hold {', '.join(CELLS)}")
    path = Path(folder) / f"{device}_{corner}.json"
    if not path.is_file():
        raise GmidError(f"no table {path}; `python -m scurel gmid` writes it")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GmidError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise GmidError(f"{path} is not a table")
    if data.get("kit") != kit:
        raise GmidError(f"{path} was swept for kit {data.get('kit')!r}, not {kit}")
    if data.get("device") != device or data.get("corner") != corner:
        raise GmidError(f"{path} holds {data.get('device')} at {data.get('corner')}, not {device} at {corner}")
    try:
        return Table(data, path)
    except (KeyError, TypeError) as error:
        raise GmidError(f"{path} is incomplete: {error!r}") from None


def ron_ohm_um(corner, v_source, length_um=0.13, folder=FOLDER):
    """R_on * W of the NMOS in ohm um, gate at the corner's vdd and body at 0 V."""
    return load("nmos", corner, folder).ron_ohm_um(v_source, length_um)


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="scurel gmid")
    parser.add_argument("--out", default=str(FOLDER), help="folder of the tables (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default %(default)s)")
    parser.add_argument("--kit", default=KIT, help="kit of the tables (default %(default)s)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        csfilter.check_kit(args.kit)
    except csfilter.TargetError as error:
        print(f"scurel gmid: {error}", file=sys.stderr)
        return 2
    try:
        manifest = sweep(args.out, args.jobs)
        rows = [(name, ron_ohm_um(name, 0.3, 0.13, args.out)) for name in CORNERS]
    except (GmidError, spice.SimulationError, spec.CornerError) as error:
        print(f"scurel gmid: {error}", file=sys.stderr)
        return 1
    print("R_on*W of the NMOS at source 0.3 V, L 0.13 um:")
    for name, value in rows:
        print(f"  {name:<10} {value:8.0f} ohm um")
    print(f"{len(manifest['tables'])} tables in {args.out}, {manifest['runs']} runs, "
          f"{manifest['core_minutes']:.2f} core-minutes on {args.jobs} jobs")
    return 0
