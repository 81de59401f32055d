# ----------------------------------------------------------------------
# gmop.py   Mixer-node load of the gm-cell at the corners
# ----------------------------------------------------------------------

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from . import corners, extracted, gmcell, netlist, sizing, spice

LOSS_LIMIT_US = 150.0      # real admittance per mixer node at the LO
LO_HZ         = 200e6
LOW_HZ        = 1e6
LOAD_PF       = 16.0       # per mixer node, keeps the CM loop stable in the AC run
INPUT_V       = 0.6
JOBS          = 2
EQUAL_SLACK   = 1e-6       # uS or fF, deck summary against its parts
ESTIMATE_BAND = 0.10       # added capacitance, estimate against the extracted cell

# drain-connected devices on M_P and on M_N
DRAINS = (
    ("inverter NMOS", "nmos", "xmnp", "xmnn"),
    ("inverter PMOS", "pmos", "xmpp", "xmpn"),
    ("CM NMOS",       "nmos", "xmcp", "xmcn"),
)
NODES   = ("mp", "mn")
DEVICES = [{"name": name, "kind": kind} for _, kind, *names in DRAINS for name in names]

NODE_FIGURES   = [f"{quantity}_{node}_{unit}" for node in NODES
                  for quantity, unit in (("g", "us"), ("g", "low_us"), ("c", "ff"))]
DEVICE_FIGURES = [f"{quantity}_{device['name']}_{unit}" for device in DEVICES
                  for quantity, unit in (("gds", "us"), ("id", "ua"))]
FIGURES        = (["v_mp", "v_mn", "v_cm", "supply_ua"] + DEVICE_FIGURES + NODE_FIGURES
                  + ["loss_us", "output_ff", "min_conductance_us"])


class LoadError(RuntimeError):
    """The bench's figures are incomplete or do not agree with each other."""


# ---------------------------------------------------------------- deck

def deck(corner, devices=None, vcm="vcm"):
    devices = devices or [device | {"instances": [device["name"]]} for device in DEVICES]
    return netlist.render("gm_op.spice.j2", corner=corner, devices=devices, vcm=vcm, input_v=INPUT_V,
                          bias_ua=gmcell.REFERENCE_UA, load_pf=LOAD_PF, lo_hz=LO_HZ, low_hz=LOW_HZ)


def extracted_devices(record, cell):
    """Drain devices of the mixer nodes as fingers of the extracted cell, and its V_CM node."""
    lines = extracted.subckt(cell, "csbpf_gm")
    schematic = extracted.mosfets(extracted.subckt(netlist.gm_cell(record), "csbpf_gm"))
    found = extracted.fingers_of(extracted.mosfets(lines), schematic, [device["name"].upper() for device in DEVICES])
    devices = [device | {"instances": [finger.lower() for finger in found[device["name"].upper()]]}
               for device in DEVICES]
    return devices, extracted.node_of(lines, "VCM").lower()


def run(record, corner_name, folder, cell=None):
    """Operating point and mixer-node load of csbpf_gm at one corner.

    cell is the text of an extracted csbpf_gm to run in place of the schematic.
    """
    corner = corners.get(corner_name)
    folder = Path(folder)
    try:
        schematic = netlist.gm_cell(record)
    except (KeyError, jinja2.UndefinedError) as error:
        raise LoadError(f"the design record has no gm-cell entry {error}") from None
    devices, vcm = None, "vcm"
    if cell is not None:
        try:
            devices, vcm = extracted_devices(record, cell)
        except extracted.ExtractedError as error:
            raise LoadError(f"extracted gm-cell: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "csbpf_gm.spice").write_text(schematic if cell is None else cell)
    path = folder / "gm_op.sp"
    path.write_text(deck(corner, devices, vcm))

    began = time.perf_counter()
    printed = spice.run(path, folder)
    # the wall time of a one-thread run is taken as its core time
    minutes = (time.perf_counter() - began) / 60
    return {"corner": corner_name, "vdd": corner.vdd, "temp": corner.temp, "core_minutes": minutes,
            **read(printed, path)}


def run_corners(record, names, folder, cell=None):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run, record, name, Path(folder) / name, cell) for name in names]
        return [future.result() for future in futures]


# ---------------------------------------------------------------- figures

def loss_us(figures):
    """Larger real admittance of the two mixer nodes at the LO."""
    return max(figures[f"g_{node}_us"] for node in NODES)


def output_ff(figures):
    return max(figures[f"c_{node}_ff"] for node in NODES)


def least_conductance_us(figures):
    """Least drain conductance on a mixer node, or node conductance at either frequency."""
    names = [f"gds_{device['name']}_us" for device in DEVICES] + [name for name in NODE_FIGURES if name[:2] == "g_"]
    return min(figures[name] for name in names)


def read(printed, source):
    """Every figure of the bench, finite, with its summary lines matching their parts."""
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise LoadError(f"{source} printed no {', '.join(missing)}")
    bad = [name for name in FIGURES if not math.isfinite(printed[name])]
    if bad:
        raise LoadError(f"{source} printed {', '.join(bad)} as a non-finite number")
    figures = {name: printed[name] for name in FIGURES}
    for name, value in (("loss_us", loss_us(figures)), ("output_ff", output_ff(figures)),
                        ("min_conductance_us", least_conductance_us(figures))):
        if abs(figures[name] - value) > EQUAL_SLACK:
            raise LoadError(f"{source}: {name} is {figures[name]:g}, its parts give {value:g}")
    return figures


# ---------------------------------------------------------------- limits

def worst(results):
    """The corner of the largest loss, the earlier one on a tie."""
    if not results:
        raise LoadError("no corner was run")
    return max(results, key=lambda result: result["loss_us"])


def misses(results):
    """One line per limit that a corner misses."""
    lines = []
    for result in results:
        if result["loss_us"] >= LOSS_LIMIT_US:
            lines.append(f"{result['corner']}: loss {result['loss_us']:.2f} uS, limit below {LOSS_LIMIT_US:g} uS")
        if result["min_conductance_us"] < 0:
            lines.append(f"{result['corner']}: negative conductance {result['min_conductance_us']:.3f} uS")
    return lines


def output_error(estimate_ff, bench_ff):
    """Relative error of the tool's output capacitance against the bench."""
    if not bench_ff > 0:
        raise LoadError(f"bench output capacitance {bench_ff:g} fF is not positive")
    return estimate_ff / bench_ff - 1


# ---------------------------------------------------------------- tables

def print_corner(result):
    print(f"{result['corner']} ({result['vdd']:g} V, {result['temp']:g} C)")
    print(f"  {'':<24}{'M_P':>10}{'M_N':>10}")
    rows = [("node voltage V", "v_mp", "v_mn", ".4f"),
            (f"G at {LO_HZ / 1e6:g} MHz uS", "g_mp_us", "g_mn_us", ".2f"),
            (f"G at {LOW_HZ / 1e6:g} MHz uS", "g_mp_low_us", "g_mn_low_us", ".2f"),
            (f"C at {LO_HZ / 1e6:g} MHz fF", "c_mp_ff", "c_mn_ff", ".2f")]
    for label, _, positive, negative in DRAINS:
        rows.append((f"gds {label} uS", f"gds_{positive}_us", f"gds_{negative}_us", ".2f"))
        rows.append((f"I_D {label} uA", f"id_{positive}_ua", f"id_{negative}_ua", ".2f"))
    for label, positive, negative, form in rows:
        print(f"  {label:<24}{result[positive]:>10{form}}{result[negative]:>10{form}}")
    print(f"  {'V_CM V':<24}{result['v_cm']:>10.4f}")
    print(f"  {'supply uA':<24}{result['supply_ua']:>10.1f}")
    print(f"  loss_us = {result['loss_us']:.2f}  min_conductance_us = {result['min_conductance_us']:.2f}  "
          f"output_ff = {result['output_ff']:.2f}")


def print_summary(results):
    print(f"{'corner':<10}{'loss uS':>9}{'min G uS':>10}{'C fF':>8}{'M_P V':>8}{'V_CM V':>8}"
          f"{'supply uA':>11}{'core-min':>10}")
    for result in results:
        print(f"{result['corner']:<10}{result['loss_us']:>9.2f}{result['min_conductance_us']:>10.2f}"
              f"{result['output_ff']:>8.1f}{result['v_mp']:>8.4f}{result['v_cm']:>8.4f}"
              f"{result['supply_ua']:>11.1f}{result['core_minutes']:>10.3f}")


def print_views(views):
    """Schematic and extracted side by side at every corner."""
    names = list(views)
    print(f"{'corner':<10}" + "".join(f"{label:>{9 * len(names)}}" for label in
                                      ("loss uS", "min G uS", "C fF", "I N uA", "I P uA", "I CM uA", "supply uA")))
    print(f"{'':<10}" + "".join(f"{name[:8]:>9}" for name in names) * 7)
    for index, result in enumerate(views[names[0]]):
        row = [views[name][index] for name in names]
        cells = []
        for key, form in (("loss_us", ".2f"), ("min_conductance_us", ".2f"), ("output_ff", ".1f"),
                          ("id_xmnp_ua", ".1f"), ("id_xmpp_ua", ".1f"), ("id_xmcp_ua", ".1f"), ("supply_ua", ".1f")):
            cells += [f"{item[key]:>9{form}}" for item in row]
        print(f"{result['corner']:<10}" + "".join(cells))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scurel gm-op")
    parser.add_argument("--record", default="build/csbpf/design.json")
    parser.add_argument("--folder", default="build/gmop")
    parser.add_argument("--corners", default=None, help="comma-separated, all of the specification by default")
    parser.add_argument("--extracted", help="also run this extracted csbpf_gm netlist")
    args = parser.parse_args(argv)

    try:
        record = sizing.read_record(args.record)
        names = args.corners.split(",") if args.corners else list(corners.load())
        views = {"schematic": run_corners(record, names, Path(args.folder) / "schematic")}
        if args.extracted:
            cell = Path(args.extracted).read_text()
            views["extracted"] = run_corners(record, names, Path(args.folder) / "extracted", cell)
    except (FileNotFoundError, ValueError, LoadError, spice.SimulationError) as error:
        print(f"gm-op: {error}", file=sys.stderr)
        return 2

    lines = []
    for view, results in views.items():
        print(f"==== {view}")
        for result in results:
            print_corner(result)
            print()
        print_summary(results)
        heaviest = worst(results)
        print(f"worst corner {heaviest['corner']}: loss_us = {heaviest['loss_us']:.2f} "
              f"(limit below {LOSS_LIMIT_US:g})")
        print(f"core-minutes {sum(result['core_minutes'] for result in results):.3f} on {JOBS} threads")
        print()
        lines += [f"{view} {line}" for line in misses(results)]
    if len(views) > 1:
        print_views(views)
        print()

    typical = {view: next((result for result in results if result["corner"] == "tt"), None)
               for view, results in views.items()}
    if typical["schematic"]:
        estimate = gmcell.output_ff(record["gm_cell"], record["bias"])
        print(f"output_ff at tt: schematic {typical['schematic']['output_ff']:.1f} fF, gmcell.output_ff "
              f"{estimate:.1f} fF ({100 * output_error(estimate, typical['schematic']['output_ff']):+.1f}%)")
    if typical.get("extracted"):
        wiring = record["gm_cell"].get("wiring_ff")
        if wiring is None:
            lines.append("the design record holds no drawn wiring of the gm-cell (gm_cell.wiring_ff)")
        else:
            estimate = gmcell.output_ff(record["gm_cell"], record["bias"]) + wiring
            error = output_error(estimate, typical["extracted"]["output_ff"])
            print(f"output_ff at tt: extracted {typical['extracted']['output_ff']:.1f} fF, estimate with the "
                  f"drawn wiring {estimate:.1f} fF ({100 * error:+.1f}%, band {100 * ESTIMATE_BAND:g}%)")
            if abs(error) > ESTIMATE_BAND:
                lines.append(f"the estimate of the added capacitance is {100 * error:+.1f}% off the extracted cell")

    for line in lines:
        print(f"gm-op: {line}", file=sys.stderr)
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
