# ----------------------------------------------------------------------
# startup.py   Phase generator start-up bench at the corners
# ----------------------------------------------------------------------

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners, measure, phases, sizing, spice
from . import filter as csfilter

ROOT       = Path(__file__).resolve().parent.parent
DECK       = ROOT / "benches" / "startup.sp"
MAX_CYCLES = 10.0
FS         = 1.6e9


def write_includes(record, corner, folder):
    """corner.inc and load.inc of a phase generator deck with lumped line loads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(corner.lib_lines())
    load = max(record["phases"]["loads"]["lines_ff"].values())
    (folder / "load.inc").write_text(f".param vdd = {corner.vdd:g}\n.param cline = {load:.2f}f\n")
    return folder


def run(record, corner_name, folder, schematic):
    """Start-up after every release of the bench at one corner."""
    corner = corners.get(corner_name)
    folder = write_includes(record, corner, folder)

    began = time.perf_counter()
    spice.run(DECK, folder, files=[(schematic, "csbpf.spice")], figures_expected=False)
    data_time, vectors = measure.read_waveforms(folder / "startup.txt")
    phases = [measure.vector(vectors, f"v(p{k})") for k in range(8)]
    try:
        starts = measure.startup(data_time, phases, measure.vector(vectors, "v(rstb)"), corner.vdd, FS,
                                 settle=sizing.settle_s(record))
        slowest = measure.slowest_start(starts, MAX_CYCLES).cycles
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{corner_name}: {error}") from None
    # ngspice runs on one thread, so its wall time stands for its core time
    return {"corner": corner_name, "startup_cycles": slowest, "releases": len(starts),
            "cycles": [start.cycles for start in starts], "core_minutes": (time.perf_counter() - began) / 60}


def run_corners(record, names, folder, schematic, jobs=2):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, record, name, Path(folder) / name, schematic) for name in names]
        return [future.result() for future in futures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scurel startup")
    parser.add_argument("--record", default="build/csbpf/design.json")
    parser.add_argument("--phases", default="build/csbpf/phases.json")
    parser.add_argument("--schematic", default="build/spice/csbpf.spice")
    parser.add_argument("--folder", default="build/runs/startup")
    parser.add_argument("--corners", default=",".join(corners.load()))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        record = sizing.read_record(args.record) | {"phases": phases.read(args.phases)}
        results = run_corners(record, args.corners.split(","), args.folder, args.schematic, args.jobs)
    except (measure.MeasurementError, spice.SimulationError, corners.CornerError, phases.DriverError,
            csfilter.TargetError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2
    print(f"{'corner':<10}{'releases':>9}{'CK periods to the first full set':>36}{'core-min':>10}")
    for result in results:
        cycles = " ".join(f"{value:.2f}" for value in result["cycles"])
        print(f"{result['corner']:<10}{result['releases']:>9}{cycles:>36}{result['core_minutes']:>10.2f}")
    print(f"startup_cycles = {max(result['startup_cycles'] for result in results):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
